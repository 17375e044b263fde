* brownout: VIN sags below the supply range while regulating and comes back
* VIN 0 -> {vtop} in 10 us through 1 ohm; regulating at {iload} to 250 us (the load collapses
* below ~0.2 V, since VIN starts at 0); VIN falls to {vdip} in 10 us (250..260 us), is held
* 200 us and comes back to {vtop} in 10 us (460..470 us), the startup row's ramp; recorded to
* 570 us. benches/post.py brownout prints vpeak_v (highest VOUT from the start of the return),
* vmin_v (lowest VOUT from the start of the sag), vsag_v (VOUT at the end of the sag), vend_v
* and t_back_us (from the start of the return until VOUT stays within 1% of vend_v); it fails
* the run unless VOUT is flat within 2 mV over 230..250 us. Maximum time step 0.1 us.
.include ip/core.spice
.include ip/bunker_rail.spice
.param vtop=3.3
.param vdip=1.6
.param iload=100u
vin vsup 0 pwl 0 0 10u {vtop} 250u {vtop} 260u {vdip} 460u {vdip} 470u {vtop}
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail
bload VOUT 0 i = {iload} * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT)
tran 0.1u 570u 0 0.1u
wrdata brownout.dat v(VOUT)
.endc
.end
