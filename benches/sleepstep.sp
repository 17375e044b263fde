* sleepstep: into sleep and back at {iload}, then the load ramp 10 us after wake-up
* entry at 300 us, exit at 2.3 ms; ramp {iload} -> 1 mA over 1 ms from 2.31 ms
.include ip/core.spice
.include ip/bunker_rail.spice
* supply
vin vsup 0 pwl 0 0 10u {vdd}
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail
.param sleep=1
.param tsleep=300u
.param twake=2.3m
* load
vlset lset 0 pwl 0 {iload} 2.31m {iload} 3.31m 1m
bload VOUT 0 i = v(lset) * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(BOR_N)
tran 0.2u 3.6m 0 0.5u
wrdata sleepstep.dat v(VOUT) v(BOR_N)
.endc
.end
