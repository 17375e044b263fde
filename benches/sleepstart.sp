* sleepstart: start-up with SLEEP already high, 10 us VIN ramp to 3.3 V, 10 uA
* then a load step 10 -> 100 uA in 1 us at 2 ms, still in sleep
* VIN fixed at 3.3 V: the startup row's ramp
.include ip/core.spice
.include ip/bunker_rail.spice
* supply
vin vsup 0 pwl 0 0 10u 3.3
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail
.param sleep=1
.param sleep0=1
* load, collapsing below ~0.2 V as VIN starts at 0
vlset lset 0 pwl 0 10u 2m 10u {2m + 1u} 100u
bload VOUT 0 i = v(lset) * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(BOR_N)
tran 0.2u 2.5m 0 0.5u
wrdata sleepstart.dat v(VOUT) v(BOR_N)
.endc
.end
