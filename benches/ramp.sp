* ramp: load from 10 uA to 1 mA over 1 ms. VIN ramps from 0 to {vdd} in 10 us (so the load
* collapses below ~0.2 V), settles at 10 uA until 600 us; the load ramps from 600 us to
* 1600 us and holds to 1850 us. benches/post.py ramp prints undershoot_mv (VOUT at 600 us
* minus the lowest VOUT after it) and recovery_pct (largest abs(VOUT - VOUT(600 us)) from 50
* to 200 us after the ramp ends, as % of VOUT(600 us)).
.include ip/core.spice
.include ip/bunker_rail.spice
vin vsup 0 pwl 0 0 10u {vdd}
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail
vlset lset 0 pwl 0 10u 600u 10u 1600u 1m 1850u 1m
bload VOUT 0 i = v(lset) * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT)
tran 0.5u 1850u
wrdata ramp.dat v(VOUT)
.endc
.end
