* whole: the whole macro from a VIN ramp, code 16, load plateaus 0 / 100 uA / 1 mA.
* VIN ramps from 0 to {vdd} in 10 us through 1 ohm; VREF 1.20 V through 10 kohm from t = 0;
* TRIM = 10000 (code 16) from vlogic sources through 1 kohm with 10 ns edges.
* The load is a bench current sink that collapses below ~0.2 V (VIN starts at 0, so a real
* load draws nothing there). Plateaus: 0 A to 0.6 ms, 100 uA to 1.2 ms, 1 mA to 1.8 ms.
* benches/post.py whole reads whole.dat and prints vout_0_v vout_100u_v vout_1m_v err_max_pct;
* it fails the run if VOUT ever exceeds 1.98 V (the tap tree's supply).
.include ip/core.spice
.include ip/bunker_rail.spice

vin vsup 0 pwl 0 0 10u {vdd}
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail
* load: I(t) x smooth collapse of VOUT below 0.2 V
vlset lset 0 pwl 0 0 600u 0 610u 100u 1200u 100u 1210u 1m 1800u 1m
bload VOUT 0 i = v(lset) * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) i(vin)
tran 0.2u 1800u
wrdata whole.dat v(VOUT)
.endc
.end
