* fastup: VIN 0 -> 5.5 V in {tramp} (1 or 2 us) at {iload}
* VIN fixed at 5.5 V: the fastest power-up of the top of the supply range
.include ip/core.spice
.include ip/bunker_rail.spice
.param tramp=1u
* supply
vin vsup 0 pwl 0 0 {tramp} 5.5
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail
* load, collapsing below ~0.2 V as VIN starts at 0
bload VOUT 0 i = {iload} * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT)
* 20 ns step through the ramp
tran 20n 100u 0 20n
wrdata fastup.dat v(VOUT)
.endc
.end
