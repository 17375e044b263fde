* offset: the error amplifier's systematic input offset in the closed loop, no mismatch:
* V(fb) - V(VREF at the OTA gate) on plateaus of 0, 100 uA and 1 mA (as in the whole bench).
* VREF draws no DC current, so the VREF pin after its 10 kohm is the OTA's gate voltage.
* benches/post.py offset prints sys_mv (at 100 uA) and drift_mv (0 A minus 1 mA), and the
* three values.
.include ip/core.spice
.include ip/bunker_rail.spice
vin vsup 0 pwl 0 0 10u {vdd}
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail
vlset lset 0 pwl 0 0 600u 0 610u 100u 1200u 100u 1210u 1m 1800u 1m
bload VOUT 0 i = v(lset) * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(xdut.fb) v(VREF)
tran 0.5u 1800u
let dv = v(xdut.fb) - v(VREF)
wrdata offset.dat v(VOUT) dv
.endc
.end
