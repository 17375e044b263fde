* dropout: VIN 2.0 V (fixed by the specification) and 1 mA, settled. VIN ramps from 0 to
* 2.0 V in 10 us (the 1 mA load collapses below ~0.2 V), VOUT read over 700..800 us and
* required flat within 1 mV there. benches/post.py dropout prints vout_v.
.include ip/core.spice
.include ip/bunker_rail.spice
vin vsup 0 pwl 0 0 10u 2.0
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail
bload VOUT 0 i = 1m * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(xdut.xcore.gate)
tran 0.5u 800u
wrdata dropout.dat v(VOUT) v(xdut.xcore.gate)
.endc
.end
