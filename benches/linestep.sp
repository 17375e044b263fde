* linestep: regulating at VIN 2.0 V and 100 uA, VIN then rises to 3.3 V at 0.33 V/us (the
* slope of the startup row). The start-up clamp is disarmed by then (the drive's leaker holds
* its node at VIN), so the loop and the drive's slope path hold VOUT; VOUT must stay within
* 1.62 to 1.98 V. benches/post.py linestep prints vpeak_v and vmin_v (from the start of the
* rise). The maximum time step is 50 ns: with ngspice's default, fast swings of the gate are
* undersampled and the peak reads differently (a scratch run of the first-cut design read
* 2.43 V at a 14 us step against 2.35 V at 50 ns, tt).
.include ip/core.spice
.include ip/bunker_rail.spice
vin vsup 0 pwl 0 0 10u 2.0 600u 2.0 604u 3.3
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 bunker_rail
bload VOUT 0 i = 100u * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT)
tran 0.1u 900u 0 0.05u
wrdata linestep.dat v(VOUT)
.endc
.end
