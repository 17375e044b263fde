* bunker_rail: 1.80 V capless LDO macro
.subckt bunker_rail VIN VOUT VSS VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N
xshift VIN VSS VOUT SLEEP BOR_N NBIAS SLP SLPN lshift
xbias  VIN VSS NBIAS SLPN bias
xcore  VIN VSS NBIAS SLP SLPN VREF FB VOUT core
xdiv   VOUT VSS SLPN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 divider
xtree  VOUT VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FB taptree
xbor   VIN VSS VOUT VREF T0 T3 NBIAS SLP BOR_N bor
* load: twenty 5 pF MIM units, no m=
XCL1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL5 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL6 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL7 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL8 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL9 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL10 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL11 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL12 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL13 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL14 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL15 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL16 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL17 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL18 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL19 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCL20 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
.ends bunker_rail
