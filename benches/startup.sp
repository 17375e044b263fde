* startup: VIN from 0 to 3.3 V in 10 us (fixed by the specification), 100 uA load.
* The load collapses below ~0.2 V: a real load draws nothing at 0 V, and an ideal sink would
* pull VOUT negative through the tap tree's junctions. benches/post.py startup prints
* t_171_us (from the start of the ramp until VOUT first passes 1.71 V) and vpeak_v; it fails
* the run if VOUT ever exceeds 1.98 V or starts below -10 mV.
.include ip/core.spice
.include ip/bunker_rail.spice
vin vsup 0 pwl 0 0 10u 3.3
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail
bload VOUT 0 i = 100u * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT) v(BOR_N)
tran 0.1u 500u 0 0.1u
wrdata startup.dat v(VOUT) v(BOR_N)
.endc
.end
