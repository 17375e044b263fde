* loop: the macro's blocks one by one, injection between the tree's FB and the core's
vin vsup 0 {vdd}
rin vsup VIN 1
.include benches/pins_code16.sp
xshift VIN 0 VOUT SLEEP BOR_N NBIAS SLP SLPN lshift
xbias VIN 0 NBIAS SLPN bias
xcore VIN 0 NBIAS SLP SLPN VREF FBO VOUT core
xdiv  VOUT 0 SLPN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 divider
xtree VOUT 0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FBT taptree
xbor  VIN 0 VOUT VREF T0 T3 NBIAS SLP BOR_N bor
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
* load, collapsing below ~0.2 V: the sleep deck reaches its operating point by a power-up
bload VOUT 0 i = {iload} * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
.control
set num_threads=1
* operating point by a 4 ms power-up, supplies ramped over 1 ms: the level shifter, the
* flag and the bias have more than one DC state, and Newton from a guess found wrong ones
optran 0 0 0 1u 4m 1m
set wr_singlescale
set wr_vecnames
op
let vop = v(VOUT)
* the mode at the operating point: SLP over VIN, 0 active, 1 sleep
let mode = v(SLP) / v(VIN)
wrdata loop_op.dat vop mode
ac dec 40 1m 100meg
* return ratio: the signal that comes back at FBT for a unit injection, sign-flipped
let lg = -v(FBT)/v(FBO)
wrdata loop.dat lg
.endc
