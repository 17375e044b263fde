* release: load release while regulating (design review R2). VIN ramps from 0 to {vdd} in
* 10 us through 1 ohm; the load, 1 mA from t = 0, collapses below ~0.2 V (VIN starts at 0,
* so a real load draws nothing there). VOUT settles at 1 mA until 600 us; the load then falls
* from 1 mA to 0 in 1 us (600 to 601 us) and stays at 0 until 1000 us, 400 us after the
* release, so the sag while the gate slews back (~50 us later in the first circuit) is in
* the record. benches/post.py release prints vmax_v and vmin_v (highest and lowest VOUT from
* 600 us to the end) and vbefore_v; it fails the run unless VOUT is flat within 2 mV over
* 550..600 us (regulating before the release) and within 5 mV over the last 50 us (the
* event is over, so the extremes are in the record). The pass gate is written for the record.
* Maximum time step 50 ns: the gate's fast swings are undersampled with ngspice's default.
.include ip/core.spice
.include ip/bunker_rail.spice
vin vsup 0 pwl 0 0 10u {vdd}
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail
vlset lset 0 pwl 0 1m 600u 1m 601u 0
bload VOUT 0 i = v(lset) * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(xdut.xcore.gate)
tran 0.1u 1000u 0 0.05u
wrdata release.dat v(VOUT) v(xdut.xcore.gate)
.endc
.end
