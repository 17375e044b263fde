* loop: loop gain of the regulator by voltage injection at fb, at {iload}.
* The OTA's fb input is a MOS gate, so a series voltage source between the tap tree's output
* and the OTA input breaks the loop exactly. To reach that point the deck instantiates the
* blocks of bunker_rail one by one (as ip/bunker_rail.spice does), with the injection source
* between the tap tree's FB and the core's FB. VIN = {vdd}; the operating point is guided by
* .nodeset to the running state of the bias (the beta multiplier also has a zero-current
* state), and benches/post.py loop fails unless VOUT at that point lies within 5% of 1.80 V.
* Prints pm_deg, ugf_hz, gm_db (gain margin, where the phase reaches -180 deg), and vout_op_v.
* The sweep starts at 1 mHz: cold corners with high loop gain (~90 dB at ss, 5.5 V, -40 C,
* 1 mA) put the dominant pole near 0.5 Hz, and the measurement wants the flat part of the
* curve (phase within 45 deg of 0) at the lowest frequency.
.include ip/core.spice
.include ip/bunker_rail.spice
vin vsup 0 {vdd}
rin vsup VIN 1
.include benches/pins_code16.sp
xbias VIN 0 NBIAS bias
xcore VIN 0 NBIAS VREF FBO VOUT core
xdiv  VOUT 0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 divider
xtree VOUT 0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FBT taptree
* injection: FBO = FBT + vinj
vinj FBO FBT dc 0 ac 1
XCL1 VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL2 VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL3 VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL4 VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL5 VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL6 VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL7 VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL8 VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL9 VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL10 VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL11 VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL12 VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL13 VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL14 VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL15 VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL16 VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL17 VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL18 VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL19 VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL20 VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
iload VOUT 0 {iload}
.nodeset v(NBIAS)=0.6 v(VOUT)=1.8 v(FBT)=1.2 v(FBO)=1.2
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vop = v(VOUT)
wrdata loop_op.dat vop vop
ac dec 40 1m 100meg
* return ratio: the signal that comes back at FBT for a unit injection, sign-flipped
let lg = -v(FBT)/v(FBO)
wrdata loop.dat lg
.endc
.end
