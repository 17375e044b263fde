* psrr: ac 1 in series with VIN, 1 mA load, VIN = {vdd}
.include ip/core.spice
.include ip/bunker_rail.spice
vin vsup 0 dc {vdd} ac 1
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail
* load, collapsing below ~0.2 V: the operating point comes from a power-up
bload VOUT 0 i = 1m * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
.control
set num_threads=1
* operating point by a 4 ms power-up, supplies ramped over 1 ms (several DC states)
optran 0 0 0 1u 4m 1m
set wr_singlescale
set wr_vecnames
op
let vop = v(VOUT)
wrdata psrr_op.dat vop vop
ac dec 20 10 100k
let h = v(VOUT)/v(vsup)
wrdata psrr.dat h
.endc
.end
