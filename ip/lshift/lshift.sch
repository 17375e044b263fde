v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lshift: SLEEP level shifter} -300 -420 0 0 0.35 0.35 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -340 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=VOUT}
C {iopin.sym} -300 -300 0 0 {name=p4 lab=SLEEP}
C {iopin.sym} -300 -240 0 0 {name=p7 lab=BOR_N}
C {iopin.sym} -300 -220 0 0 {name=p8 lab=NBIAS}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=SLP}
C {iopin.sym} -300 -260 0 0 {name=p6 lab=SLPN}
T {input and buffer} -20 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MINP L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VOUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SLEEP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VOUT}
T {MINP lvt 0.42/2 against MINN 0.42/3: SLEEP trips at 0.46 to 0.50 VOUT in every corner} 40 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MINN L=3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=SB}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=SLEEP}
C {lab_pin.sym} 720 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=VSS}
T {MINN 0.42/3: the long channel moves the trip point up toward VOUT/2} 740 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=MK L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 lab=SLEEP}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=SB}
C {lab_pin.sym} 1420 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=VSS}
T {MK keeper while SB is high: thick 0.42/20, so the SLEEP driver fights at most 1.2 uA} 1440 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MBUP L=0.5 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l13 lab=VOUT}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=SB}
C {lab_pin.sym} 2120 30 0 0 {name=l15 lab=SP}
C {lab_pin.sym} 2120 0 0 0 {name=l16 lab=VOUT}
T {MBUP 1/0.5, with MBUP2 a NOR: S rises only with SLEEP high and BOR_N high} 2140 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MBUN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l17 lab=S}
C {lab_pin.sym} 2780 0 0 0 {name=l18 lab=SB}
C {lab_pin.sym} 2820 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l20 lab=VSS}
T {MBUN minimum width: S drives only the gate of MTH} 2840 40 0 0 0.16 0.16 {}
T {VOUT-side latch} -20 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MHA L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=VOUT}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=B}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=A}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=VOUT}
T {MHA lvt 0.42/8 holds A high: weak enough that MTH outpulls it ~1.6x at VOUT 1.62 V} 40 340 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 300 0 0 {name=MTH L=3.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l25 lab=A}
C {lab_pin.sym} 680 300 0 0 {name=l26 lab=S}
C {lab_pin.sym} 720 330 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 720 300 0 0 {name=l28 lab=VSS}
T {MTH thick 0.42/3.5 sets sleep: its high Vt loses to MHA below VOUT ~1.05 to 1.2 V} 740 340 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MPB L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l29 lab=VOUT}
C {lab_pin.sym} 1380 300 0 0 {name=l30 lab=A}
C {lab_pin.sym} 1420 330 0 0 {name=l31 lab=B}
C {lab_pin.sym} 1420 300 0 0 {name=l32 lab=VOUT}
T {MPB regular Vt: lags MHA as VOUT rises, so this latch comes up active} 1440 340 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MNB L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l33 lab=B}
C {lab_pin.sym} 2080 300 0 0 {name=l34 lab=A}
C {lab_pin.sym} 2120 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 2120 300 0 0 {name=l36 lab=VSS}
T {MNB minimum size: holds B low while A is high} 2140 340 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MRS L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l37 lab=B}
C {lab_pin.sym} 2780 300 0 0 {name=l38 lab=SBE}
C {lab_pin.sym} 2820 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 2820 300 0 0 {name=l40 lab=VSS}
T {MRS sets active from SBE: 0.42/1 outpulls MPB at least five times at VOUT 1.62 V} 2840 340 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 300 0 0 {name=CA W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3500 270 0 0 {name=l41 lab=A}
C {lab_pin.sym} 3500 330 0 0 {name=l42 lab=VOUT}
T {CA MIM 6x6 from A to VOUT: A rides up with VOUT ahead of B at power-up} 3540 340 0 0 0.16 0.16 {}
T {VIN-side latch} -20 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MPX L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l43 lab=VIN}
C {lab_pin.sym} -20 600 0 0 {name=l44 lab=Y}
C {lab_pin.sym} 20 630 0 0 {name=l45 lab=X}
C {lab_pin.sym} 20 600 0 0 {name=l46 lab=VIN}
T {MPX 0.42/8 weak hold: MNX overcomes it once B passes ~1.1 V, even at 5.5 V} 40 640 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 600 0 0 {name=MPY L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l47 lab=VIN}
C {lab_pin.sym} 680 600 0 0 {name=l48 lab=X}
C {lab_pin.sym} 720 630 0 0 {name=l49 lab=Y}
C {lab_pin.sym} 720 600 0 0 {name=l50 lab=VIN}
T {MPY same weak hold as MPX, for the complementary side} 740 640 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 600 0 0 {name=MNX L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l51 lab=X}
C {lab_pin.sym} 1380 600 0 0 {name=l52 lab=B}
C {lab_pin.sym} 1420 630 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=l54 lab=VSS}
T {MNX thick 4/0.5 on B: sinks over ten times the hold of MPX at B = 1.62 V} 1440 640 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 600 0 0 {name=MNY L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l55 lab=Y}
C {lab_pin.sym} 2080 600 0 0 {name=l56 lab=A}
C {lab_pin.sym} 2120 630 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 2120 600 0 0 {name=l58 lab=VSS}
T {MNY same as MNX, driven by A: returns the VIN latch to active} 2140 640 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 600 0 0 {name=MCX L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l59 lab=VIN}
C {lab_pin.sym} 2780 600 0 0 {name=l60 lab=X}
C {lab_pin.sym} 2820 630 0 0 {name=l61 lab=VIN}
C {lab_pin.sym} 2820 600 0 0 {name=l62 lab=VIN}
T {MCX MOS cap 4x4, X to VIN: X rides up with a VIN ramp, so power-up is active} 2840 640 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 600 0 0 {name=MCY L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3520 570 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 3480 600 0 0 {name=l64 lab=Y}
C {lab_pin.sym} 3520 630 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 3520 600 0 0 {name=l66 lab=VSS}
T {MCY MOS cap 4x4, Y to VSS: holds Y low while VIN ramps} 3540 640 0 0 0.16 0.16 {}
T {output inverters} -20 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=MOP L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l67 lab=VIN}
C {lab_pin.sym} -20 900 0 0 {name=l68 lab=X}
C {lab_pin.sym} 20 930 0 0 {name=l69 lab=SLP}
C {lab_pin.sym} 20 900 0 0 {name=l70 lab=VIN}
T {MOP 2/0.5: the 0.2 pF load rises in 6 ns at VIN 2.0 V, ss -40 C} 40 940 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 900 0 0 {name=MON L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=l71 lab=SLP}
C {lab_pin.sym} 680 900 0 0 {name=l72 lab=X}
C {lab_pin.sym} 720 930 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 720 900 0 0 {name=l74 lab=VSS}
T {MON 1/0.5, half of MOP: the fall is paced by the slow rise of X anyway} 740 940 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 900 0 0 {name=MOPN L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l75 lab=VIN}
C {lab_pin.sym} 1380 900 0 0 {name=l76 lab=Y}
C {lab_pin.sym} 1420 930 0 0 {name=l77 lab=SLPN}
C {lab_pin.sym} 1420 900 0 0 {name=l78 lab=VIN}
T {MOPN same inverter as MOP, for SLPN} 1440 940 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 900 0 0 {name=MONN L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l79 lab=SLPN}
C {lab_pin.sym} 2080 900 0 0 {name=l80 lab=Y}
C {lab_pin.sym} 2120 930 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 2120 900 0 0 {name=l82 lab=VSS}
T {MONN same inverter as MON, for SLPN} 2140 940 0 0 0.16 0.16 {}
T {wire loads} -20 1100 0 0 0.25 0.25 {}
C {capa.sym} 0 1200 0 0 {name=CW1 value=5f m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l83 lab=SB}
C {lab_pin.sym} 0 1230 0 0 {name=l84 lab=VSS}
T {CW1 estimated wire load of SB (input, buffer, keeper, MRS)} 20 1240 0 0 0.16 0.16 {}
C {capa.sym} 700 1200 0 0 {name=CW2 value=10f m=1}
C {lab_pin.sym} 700 1170 0 0 {name=l85 lab=A}
C {lab_pin.sym} 700 1230 0 0 {name=l86 lab=VSS}
T {CW2 estimated wire load of A (VOUT latch to MNY)} 720 1240 0 0 0.16 0.16 {}
C {capa.sym} 1400 1200 0 0 {name=CW3 value=10f m=1}
C {lab_pin.sym} 1400 1170 0 0 {name=l87 lab=B}
C {lab_pin.sym} 1400 1230 0 0 {name=l88 lab=VSS}
T {CW3 estimated wire load of B (VOUT latch to MNX)} 1420 1240 0 0 0.16 0.16 {}
C {capa.sym} 2100 1200 0 0 {name=CW4 value=5f m=1}
C {lab_pin.sym} 2100 1170 0 0 {name=l89 lab=X}
C {lab_pin.sym} 2100 1230 0 0 {name=l90 lab=VSS}
T {CW4 estimated wire load of X} 2120 1240 0 0 0.16 0.16 {}
C {capa.sym} 2800 1200 0 0 {name=CW5 value=5f m=1}
C {lab_pin.sym} 2800 1170 0 0 {name=l91 lab=Y}
C {lab_pin.sym} 2800 1230 0 0 {name=l92 lab=VSS}
T {CW5 estimated wire load of Y} 2820 1240 0 0 0.16 0.16 {}
C {capa.sym} 3500 1200 0 0 {name=CW6 value=10f m=1}
C {lab_pin.sym} 3500 1170 0 0 {name=l93 lab=SLP}
C {lab_pin.sym} 3500 1230 0 0 {name=l94 lab=VSS}
T {CW6 estimated wire load of SLP inside the cell} 3520 1240 0 0 0.16 0.16 {}
C {capa.sym} 4200 1200 0 0 {name=CW7 value=10f m=1}
C {lab_pin.sym} 4200 1170 0 0 {name=l95 lab=SLPN}
C {lab_pin.sym} 4200 1230 0 0 {name=l96 lab=VSS}
T {CW7 estimated wire load of SLPN inside the cell} 4220 1240 0 0 0.16 0.16 {}
T {flag gate} -20 1400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MBUP2 L=0.5 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=lMBUP2t lab=SP}
C {lab_pin.sym} -20 1500 0 0 {name=lMBUP2g lab=BORL}
C {lab_pin.sym} 20 1530 0 0 {name=lMBUP2d lab=S}
C {lab_pin.sym} 20 1500 0 0 {name=lMBUP2b lab=VOUT}
T {MBUP2 series half of the NOR, gate BORL} 40 1540 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1500 0 0 {name=MBUN2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1470 0 0 {name=lMBUN2t lab=S}
C {lab_pin.sym} 680 1500 0 0 {name=lMBUN2g lab=BORL}
C {lab_pin.sym} 720 1530 0 0 {name=lMBUN2d lab=VSS}
C {lab_pin.sym} 720 1500 0 0 {name=lMBUN2b lab=VSS}
T {MBUN2 holds S low while BOR_N is low} 740 1540 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1500 0 0 {name=MBIP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=lMBIPt lab=VOUT}
C {lab_pin.sym} 1380 1500 0 0 {name=lMBIPg lab=BOR_N}
C {lab_pin.sym} 1420 1530 0 0 {name=lMBIPd lab=BORL}
C {lab_pin.sym} 1420 1500 0 0 {name=lMBIPb lab=VOUT}
T {MBIP minimum: BORL drives two gates} 1440 1540 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=MBIN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 0 {name=lMBINt lab=BORL}
C {lab_pin.sym} 2080 1500 0 0 {name=lMBINg lab=BOR_N}
C {lab_pin.sym} 2120 1530 0 0 {name=lMBINd lab=BN}
C {lab_pin.sym} 2120 1500 0 0 {name=lMBINb lab=VSS}
T {MBIN on BOR_N, its current limited by MBD: BORL falls slowly} 2140 1540 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1500 0 0 {name=MSEP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 0 {name=lMSEPt lab=VOUT}
C {lab_pin.sym} 2780 1500 0 0 {name=lMSEPg lab=S}
C {lab_pin.sym} 2820 1530 0 0 {name=lMSEPd lab=SBE}
C {lab_pin.sym} 2820 1500 0 0 {name=lMSEPb lab=VOUT}
T {MSEP minimum: SBE drives MRS only} 2840 1540 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1500 0 0 {name=MSEN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1470 0 0 {name=lMSENt lab=SBE}
C {lab_pin.sym} 3480 1500 0 0 {name=lMSENg lab=S}
C {lab_pin.sym} 3520 1530 0 0 {name=lMSENd lab=VSS}
C {lab_pin.sym} 3520 1500 0 0 {name=lMSENb lab=VSS}
T {MSEN minimum, as MSEP} 3540 1540 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1760 0 0 {name=MBD L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=lMBDd lab=BN}
C {lab_pin.sym} -20 1760 0 0 {name=lMBDg lab=NBIAS}
C {lab_pin.sym} 20 1790 0 0 {name=lMBDs lab=VSS}
C {lab_pin.sym} 20 1760 0 0 {name=lMBDb lab=VSS}
T {MBD ~2.5 nA from NBIAS: sleep starts a few hundred us after BOR_N rises, once VOUT has settled} 40 1800 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1760 0 0 {name=CBD L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1730 0 0 {name=lCBDd lab=VSS}
C {lab_pin.sym} 680 1760 0 0 {name=lCBDg lab=BORL}
C {lab_pin.sym} 720 1790 0 0 {name=lCBDs lab=VSS}
C {lab_pin.sym} 720 1760 0 0 {name=lCBDb lab=VSS}
T {CBD MOS cap ~0.9 pF on BORL: with MBD's current the delay of sleep entry} 740 1800 0 0 0.16 0.16 {}
