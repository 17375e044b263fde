* loadstep: fast load step while regulating (design review R3). VIN ramps from 0 to {vdd}
* in 10 us through 1 ohm; the load, 10 uA from t = 0, collapses below ~0.2 V (VIN starts at
* 0, so a real load draws nothing there). VOUT settles at 10 uA until 600 us; the load then
* rises from 10 uA to 1 mA in 1 us (600 to 601 us) and holds until 1000 us, 400 us after
* the step. benches/post.py loadstep prints vmin_v and vmax_v (lowest and highest VOUT from
* 600 us to the end) and vbefore_v; it fails the run unless VOUT is flat within 2 mV over
* 550..600 us and within 5 mV over the last 50 us. The pass gate is written for the record.
* Maximum time step 50 ns: the gate's fast swings are undersampled with ngspice's default.
.include ip/core.spice
.include ip/bunker_rail.spice
vin vsup 0 pwl 0 0 10u {vdd}
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail
vlset lset 0 pwl 0 10u 600u 10u 601u 1m
bload VOUT 0 i = v(lset) * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(xdut.xcore.gate)
tran 0.1u 1000u 0 0.05u
wrdata loadstep.dat v(VOUT) v(xdut.xcore.gate)
.endc
.end
