* startramp: VIN 0 -> {vtop} in {tramp}, slower than the startup row, at {iload}
* out of dropout, the gate parked low: the overshoot must stay below 1.98 V
.include ip/core.spice
.include ip/bunker_rail.spice
.param vtop=3.3
.param iload=100u
* supply
vin vsup 0 pwl 0 0 {tramp} {vtop}
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail
* load, collapsing below ~0.2 V as VIN starts at 0
bload VOUT 0 i = {iload} * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
.csparam tstop = {tramp + 400u}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT)
tran 0.2u $&tstop
wrdata startramp.dat v(VOUT)
.endc
.end
