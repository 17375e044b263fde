* linestep: VIN 2.0 -> 3.3 V at 0.33 V/us while regulating at 100 uA
* VIN fixed: the startup row's slope, from the bottom of the supply range
.include ip/core.spice
.include ip/bunker_rail.spice
.param tev=600u
.param tmax=50n
.csparam tmaxs={tmax}
* supply
vin vsup 0 pwl 0 0 10u 2.0 {tev} 2.0 {tev + 4u} 3.3
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail
* load
bload VOUT 0 i = 100u * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
.csparam tstop={tev + 300u}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(BOR_N)
* 50 ns step: a 14 us step read the first cut's peak 80 mV low
tran 0.1u $&tstop 0 $&tmaxs
wrdata linestep.dat v(VOUT) v(BOR_N)
.endc
.end
