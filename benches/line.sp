* line: VIN steps across the whole input range while regulating (design review R4, R6).
* VIN is fixed here, not {vdd}: the row spans the specification's supply range, 2.0 to
* 5.5 V, at every corner. VIN ramps from 0 to 2.0 V in 10 us through 1 ohm and regulates at
* {iload} (0 or 1 mA; the load collapses below ~0.2 V, since VIN starts at 0) until 600 us;
* then 2.0 -> 5.5 V in 10 us (600 to 610 us), held 200 us, 5.5 -> 2.0 V in 10 us (810 to
* 820 us), held 300 us to 1120 us. benches/post.py line prints vmax_v and vmin_v (highest
* and lowest VOUT from 600 us to the end) and vbefore_v; it fails the run unless VOUT is
* flat within 2 mV over 550..600 us and within 5 mV over the last 50 us. The pass gate is
* written for the record. Maximum time step 50 ns, as in the linestep deck.
.include ip/core.spice
.include ip/bunker_rail.spice
vin vsup 0 pwl 0 0 10u 2.0 600u 2.0 610u 5.5 810u 5.5 820u 2.0
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 bunker_rail
bload VOUT 0 i = {iload} * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(xdut.xcore.gate)
tran 0.1u 1120u 0 0.05u
wrdata line.dat v(VOUT) v(xdut.xcore.gate)
.endc
.end
