* startramp: VIN from 0 to 3.3 V in {tramp} (slower ramps than the startup row: 100 us,
* 200 us, 1 ms), 100 uA load collapsing below ~0.2 V. Between the bias coming up and VIN
* passing 1.8 V the loop is in dropout and the gate sits low; the overshoot when it leaves
* dropout must stay below 1.98 V. benches/post.py startramp prints vpeak_v and t_171_us.
.include ip/core.spice
.include ip/bunker_rail.spice
vin vsup 0 pwl 0 0 {tramp} 3.3
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 bunker_rail
bload VOUT 0 i = 100u * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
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
