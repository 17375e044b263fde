* brownout: VIN sags below the specified range while regulating and comes back. No row: the
* figures are for the datasheet (the specification's supply range starts at 2.0 V; the
* brown-out flag is later work). VIN ramps from 0 to {vdd} in 10 us through 1 ohm and
* regulates at 100 uA (the load collapses below ~0.2 V, since VIN starts at 0) until 600 us;
* then VIN falls to 1.2 V in 50 us (600 to 650 us), is held there 200 us, rises back to
* {vdd} in 10 us (850 to 860 us) and is held to 1300 us. benches/post.py brownout prints
* vmin_v (lowest VOUT from 600 us on, the sag), vmax_v (highest VOUT from 600 us on, the
* return), vend_v, and t_back_us (time from the start of VIN's return until VOUT stays
* within 1% of its final value); it fails the run unless VOUT is flat within 2 mV over
* 550..600 us and within 5 mV over the last 50 us. Maximum time step 50 ns, as in the line deck.
.include ip/core.spice
.include ip/bunker_rail.spice
vin vsup 0 pwl 0 0 10u {vdd} 600u {vdd} 650u 1.2 850u 1.2 860u {vdd}
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail
bload VOUT 0 i = 100u * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(xdut.xcore.gate)
tran 0.1u 1300u 0 0.05u
wrdata brownout.dat v(VOUT) v(xdut.xcore.gate)
.endc
.end
