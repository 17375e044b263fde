v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bor: brown-out flag} -300 -460 0 0 0.35 0.35 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=VOUT}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=VREF}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=T0}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=T3}
C {iopin.sym} -300 -280 0 0 {name=p7 lab=NBIAS}
C {iopin.sym} -300 -260 0 0 {name=p8 lab=SLP}
C {iopin.sym} -300 -240 0 0 {name=p9 lab=BOR_N}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=8 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=TL}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {M1 tap input, output side. 5/8: weak inversion at 15 nA, 40 um2 for 1.8 mV sigma of the pair} 40 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 0 0 0 {name=M2 L=8 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=B}
C {lab_pin.sym} 440 30 0 0 {name=l6 lab=TL}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=VREF}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
T {M2 VREF input, diode side; twin of M1, common-centroid pair when drawn} 460 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M3 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=VOUT}
C {lab_pin.sym} 860 30 0 0 {name=l10 lab=B}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=B}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VOUT}
T {M3 mirror diode. pfet_01v8 4/8: half the Vt spread of the lvt device, 32 um2} 880 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=M4 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=VOUT}
C {lab_pin.sym} 1280 30 0 0 {name=l14 lab=A}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=B}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VOUT}
T {M4 mirror output; with no tap current it pulls A to VOUT, the bad state} 1300 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 0 0 0 {name=MT L=2 W=1.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=TL}
C {lab_pin.sym} 1700 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1660 0 0 0 {name=l19 lab=NBIAS}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=VSS}
T {MT tail, 1/8 of the bias unit 10/2: ~30 nA in active mode} 1720 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=MTS L=2 W=1.25 nf=1 mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l21 lab=TL}
C {lab_pin.sym} 20 250 0 0 {name=l22 lab=NS}
C {lab_pin.sym} -20 220 0 0 {name=l23 lab=NBIAS}
C {lab_pin.sym} 20 220 0 0 {name=l24 lab=VSS}
T {MTS sleep tail: seven copies of MT, on with SLP, so 8 x (unit/8) / 8 = the active tail} 40 260 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 220 0 0 {name=MR L=4 W=0.625 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 190 0 0 {name=l25 lab=PB}
C {lab_pin.sym} 440 250 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 400 220 0 0 {name=l27 lab=NBIAS}
C {lab_pin.sym} 440 220 0 0 {name=l28 lab=VSS}
T {MR reference for PB, ~7.5 nA: sets the VREF check current Ir} 460 260 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 220 0 0 {name=MRS L=4 W=0.625 nf=1 mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 190 0 0 {name=l29 lab=PB}
C {lab_pin.sym} 860 250 0 0 {name=l30 lab=NS}
C {lab_pin.sym} 820 220 0 0 {name=l31 lab=NBIAS}
C {lab_pin.sym} 860 220 0 0 {name=l32 lab=VSS}
T {MRS sleep copies of MR (x7), same law as the tail} 880 260 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 220 0 0 {name=MPB L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 190 0 0 {name=l33 lab=VOUT}
C {lab_pin.sym} 1280 250 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 1240 220 0 0 {name=l35 lab=PB}
C {lab_pin.sym} 1280 220 0 0 {name=l36 lab=VOUT}
T {MPB PMOS diode of PB; PB exists only while the bias runs} 1300 260 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 220 0 0 {name=MPR L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 190 0 0 {name=l37 lab=VOUT}
C {lab_pin.sym} 1700 250 0 0 {name=l38 lab=VK}
C {lab_pin.sym} 1660 220 0 0 {name=l39 lab=PB}
C {lab_pin.sym} 1700 220 0 0 {name=l40 lab=VOUT}
T {MPR Ir = Iref into VK, 1:1 copy of MPB} 1720 260 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPP L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l41 lab=VOUT}
C {lab_pin.sym} 20 470 0 0 {name=l42 lab=P}
C {lab_pin.sym} -20 440 0 0 {name=l43 lab=PB}
C {lab_pin.sym} 20 440 0 0 {name=l44 lab=VOUT}
T {MPP 4 x MPB: up to 30 nA to raise C2 quickly; flows only as I2 when C2 is high} 40 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 440 0 0 {name=MC L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 410 0 0 {name=l45 lab=P}
C {lab_pin.sym} 440 470 0 0 {name=l46 lab=C2}
C {lab_pin.sym} 400 440 0 0 {name=l47 lab=A}
C {lab_pin.sym} 440 440 0 0 {name=l48 lab=VOUT}
T {MC switch at A: minimum gate, the least load on A} 460 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 440 0 0 {name=MI2 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 410 0 0 {name=l49 lab=C2}
C {lab_pin.sym} 860 470 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 820 440 0 0 {name=l51 lab=NBIAS}
C {lab_pin.sym} 860 440 0 0 {name=l52 lab=VSS}
T {MI2 C2 pull-down, ~6 nA (1/40 unit): below MPP by 4x at every corner} 880 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 440 0 0 {name=MI2S L=4 W=0.42 nf=1 mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 410 0 0 {name=l53 lab=C2}
C {lab_pin.sym} 1280 470 0 0 {name=l54 lab=NS}
C {lab_pin.sym} 1240 440 0 0 {name=l55 lab=NBIAS}
C {lab_pin.sym} 1280 440 0 0 {name=l56 lab=VSS}
T {MI2S sleep copies of MI2 (x7)} 1300 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=MLK L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 410 0 0 {name=l57 lab=C2}
C {lab_pin.sym} 1700 470 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1660 440 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1700 440 0 0 {name=l60 lab=VSS}
T {MLK leaker: off-current only, holds C2 low (bad) when PB has no current} 1720 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 660 0 0 {name=MSW L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l61 lab=NS}
C {lab_pin.sym} 20 690 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} -20 660 0 0 {name=l63 lab=SLP}
C {lab_pin.sym} 20 660 0 0 {name=l64 lab=VSS}
T {MSW sleep source switch of the x7 copies; gate at VIN level, ~40 nA through it} 40 700 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 660 0 0 {name=MV1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 630 0 0 {name=l65 lab=VK}
C {lab_pin.sym} 440 690 0 0 {name=l66 lab=V1}
C {lab_pin.sym} 400 660 0 0 {name=l67 lab=VREF}
C {lab_pin.sym} 440 660 0 0 {name=l68 lab=VSS}
T {MV1..MV10 VREF check, 0.42/20 x 10 in series: Vgs at Ir = 1.10 V near the zero-TC point} 460 700 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 660 0 0 {name=MV2 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l69 lab=V1}
C {lab_pin.sym} 860 690 0 0 {name=l70 lab=V2}
C {lab_pin.sym} 820 660 0 0 {name=l71 lab=VREF}
C {lab_pin.sym} 860 660 0 0 {name=l72 lab=VSS}
T {MV2} 880 700 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 660 0 0 {name=MV3 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 630 0 0 {name=l73 lab=V2}
C {lab_pin.sym} 1280 690 0 0 {name=l74 lab=V3}
C {lab_pin.sym} 1240 660 0 0 {name=l75 lab=VREF}
C {lab_pin.sym} 1280 660 0 0 {name=l76 lab=VSS}
T {MV3} 1300 700 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 660 0 0 {name=MV4 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 630 0 0 {name=l77 lab=V3}
C {lab_pin.sym} 1700 690 0 0 {name=l78 lab=V4}
C {lab_pin.sym} 1660 660 0 0 {name=l79 lab=VREF}
C {lab_pin.sym} 1700 660 0 0 {name=l80 lab=VSS}
T {MV4} 1720 700 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 880 0 0 {name=MV5 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l81 lab=V4}
C {lab_pin.sym} 20 910 0 0 {name=l82 lab=V5}
C {lab_pin.sym} -20 880 0 0 {name=l83 lab=VREF}
C {lab_pin.sym} 20 880 0 0 {name=l84 lab=VSS}
T {MV5} 40 920 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 880 0 0 {name=MV6 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 850 0 0 {name=l85 lab=V5}
C {lab_pin.sym} 440 910 0 0 {name=l86 lab=V6}
C {lab_pin.sym} 400 880 0 0 {name=l87 lab=VREF}
C {lab_pin.sym} 440 880 0 0 {name=l88 lab=VSS}
T {MV6} 460 920 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 880 0 0 {name=MV7 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 850 0 0 {name=l89 lab=V6}
C {lab_pin.sym} 860 910 0 0 {name=l90 lab=V7}
C {lab_pin.sym} 820 880 0 0 {name=l91 lab=VREF}
C {lab_pin.sym} 860 880 0 0 {name=l92 lab=VSS}
T {MV7} 880 920 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 880 0 0 {name=MV8 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 850 0 0 {name=l93 lab=V7}
C {lab_pin.sym} 1280 910 0 0 {name=l94 lab=V8}
C {lab_pin.sym} 1240 880 0 0 {name=l95 lab=VREF}
C {lab_pin.sym} 1280 880 0 0 {name=l96 lab=VSS}
T {MV8} 1300 920 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 880 0 0 {name=MV9 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 850 0 0 {name=l97 lab=V8}
C {lab_pin.sym} 1700 910 0 0 {name=l98 lab=V9}
C {lab_pin.sym} 1660 880 0 0 {name=l99 lab=VREF}
C {lab_pin.sym} 1700 880 0 0 {name=l100 lab=VSS}
T {MV9} 1720 920 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1100 0 0 {name=MV10 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l101 lab=V9}
C {lab_pin.sym} 20 1130 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} -20 1100 0 0 {name=l103 lab=VREF}
C {lab_pin.sym} 20 1100 0 0 {name=l104 lab=VSS}
T {MV10} 40 1140 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1100 0 0 {name=MKP L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1070 0 0 {name=l105 lab=VOUT}
C {lab_pin.sym} 440 1130 0 0 {name=l106 lab=VKB}
C {lab_pin.sym} 400 1100 0 0 {name=l107 lab=VK}
C {lab_pin.sym} 440 1100 0 0 {name=l108 lab=VOUT}
T {MKP VK inverter, long L for little leakage} 460 1140 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=MKN L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1070 0 0 {name=l109 lab=VKB}
C {lab_pin.sym} 860 1130 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 820 1100 0 0 {name=l111 lab=VK}
C {lab_pin.sym} 860 1100 0 0 {name=l112 lab=VSS}
T {MKN VK inverter} 880 1140 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1100 0 0 {name=MNP1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 0 {name=l113 lab=VOUT}
C {lab_pin.sym} 1280 1130 0 0 {name=l114 lab=BADI}
C {lab_pin.sym} 1240 1100 0 0 {name=l115 lab=C2}
C {lab_pin.sym} 1280 1100 0 0 {name=l116 lab=VOUT}
T {MNP1 NAND of C2 and VKB: BADI high = bad} 1300 1140 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1100 0 0 {name=MNP2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 0 {name=l117 lab=VOUT}
C {lab_pin.sym} 1700 1130 0 0 {name=l118 lab=BADI}
C {lab_pin.sym} 1660 1100 0 0 {name=l119 lab=VKB}
C {lab_pin.sym} 1700 1100 0 0 {name=l120 lab=VOUT}
T {MNP2 NAND} 1720 1140 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MNN1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l121 lab=BADI}
C {lab_pin.sym} 20 1350 0 0 {name=l122 lab=NX}
C {lab_pin.sym} -20 1320 0 0 {name=l123 lab=C2}
C {lab_pin.sym} 20 1320 0 0 {name=l124 lab=VSS}
T {MNN1 NAND} 40 1360 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1320 0 0 {name=MNN2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1290 0 0 {name=l125 lab=NX}
C {lab_pin.sym} 440 1350 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 400 1320 0 0 {name=l127 lab=VKB}
C {lab_pin.sym} 440 1320 0 0 {name=l128 lab=VSS}
T {MNN2 NAND} 460 1360 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1320 0 0 {name=MDP L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1290 0 0 {name=l129 lab=VOUT}
C {lab_pin.sym} 860 1350 0 0 {name=l130 lab=DG}
C {lab_pin.sym} 820 1320 0 0 {name=l131 lab=BADI}
C {lab_pin.sym} 860 1320 0 0 {name=l132 lab=VOUT}
T {MDP fast reset of DG: charges CD in ~0.1 us and overrides MK} 880 1360 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1320 0 0 {name=MDN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1290 0 0 {name=l133 lab=DG}
C {lab_pin.sym} 1280 1350 0 0 {name=l134 lab=RD0}
C {lab_pin.sym} 1240 1320 0 0 {name=l135 lab=BADI}
C {lab_pin.sym} 1280 1320 0 0 {name=l136 lab=VSS}
T {MDN slow discharge of DG through RD: the deglitch} 1300 1360 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1320 0 0 {name=RD1 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1290 0 0 {name=l137 lab=RD0}
C {lab_pin.sym} 1680 1350 0 0 {name=l138 lab=RD1}
C {lab_pin.sym} 1660 1320 0 0 {name=l139 lab=VSS}
T {RD1..RD6 6 x 0.35/250 res_high_po, ~1.5 Mohm: RD x CD ~ 9.5 us, ~7 us to the INV1 trip} 1720 1360 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 0 1540 0 0 {name=RD2 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1510 0 0 {name=l140 lab=RD1}
C {lab_pin.sym} 0 1570 0 0 {name=l141 lab=RD2}
C {lab_pin.sym} -20 1540 0 0 {name=l142 lab=VSS}
T {RD2} 40 1580 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 420 1540 0 0 {name=RD3 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1510 0 0 {name=l143 lab=RD2}
C {lab_pin.sym} 420 1570 0 0 {name=l144 lab=RD3}
C {lab_pin.sym} 400 1540 0 0 {name=l145 lab=VSS}
T {RD3} 460 1580 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 840 1540 0 0 {name=RD4 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1510 0 0 {name=l146 lab=RD3}
C {lab_pin.sym} 840 1570 0 0 {name=l147 lab=RD4}
C {lab_pin.sym} 820 1540 0 0 {name=l148 lab=VSS}
T {RD4} 880 1580 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1540 0 0 {name=RD5 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1510 0 0 {name=l149 lab=RD4}
C {lab_pin.sym} 1260 1570 0 0 {name=l150 lab=RD5}
C {lab_pin.sym} 1240 1540 0 0 {name=l151 lab=VSS}
T {RD5} 1300 1580 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1540 0 0 {name=RD6 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1510 0 0 {name=l152 lab=RD5}
C {lab_pin.sym} 1680 1570 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 1660 1540 0 0 {name=l154 lab=VSS}
T {RD6} 1720 1580 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=CD L=20 W=20 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 20 1790 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} -20 1760 0 0 {name=l157 lab=DG}
C {lab_pin.sym} 20 1760 0 0 {name=l158 lab=VSS}
T {CD MOS cap 20 x 20 x 2, ~6.3 pF: within 1% over the corners, unlike MIM} 40 1800 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1760 0 0 {name=MIP L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1730 0 0 {name=l159 lab=VOUT}
C {lab_pin.sym} 440 1790 0 0 {name=l160 lab=DGB}
C {lab_pin.sym} 400 1760 0 0 {name=l161 lab=DG}
C {lab_pin.sym} 440 1760 0 0 {name=l162 lab=VOUT}
T {MIP INV1: DG to DGB, L = 1 limits the crowbar on the slow edge} 460 1800 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1760 0 0 {name=MIN L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1730 0 0 {name=l163 lab=DGB}
C {lab_pin.sym} 860 1790 0 0 {name=l164 lab=VSS}
C {lab_pin.sym} 820 1760 0 0 {name=l165 lab=DG}
C {lab_pin.sym} 860 1760 0 0 {name=l166 lab=VSS}
T {MIN INV1} 880 1800 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1760 0 0 {name=MK L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1730 0 0 {name=l167 lab=DG}
C {lab_pin.sym} 1280 1790 0 0 {name=l168 lab=VSS}
C {lab_pin.sym} 1240 1760 0 0 {name=l169 lab=DGB}
C {lab_pin.sym} 1280 1760 0 0 {name=l170 lab=VSS}
T {MK keeper: holds DG low while BOR_N is low, snaps the slow edge; off while BOR_N is high} 1300 1800 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1760 0 0 {name=MOP L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1730 0 0 {name=l171 lab=VOUT}
C {lab_pin.sym} 1700 1790 0 0 {name=l172 lab=BOR_N}
C {lab_pin.sym} 1660 1760 0 0 {name=l173 lab=DGB}
C {lab_pin.sym} 1700 1760 0 0 {name=l174 lab=VOUT}
T {MOP output driver: 0.5 pF in a few ns} 1720 1800 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=MON L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l175 lab=BOR_N}
C {lab_pin.sym} 20 2010 0 0 {name=l176 lab=VSS}
C {lab_pin.sym} -20 1980 0 0 {name=l177 lab=DGB}
C {lab_pin.sym} 20 1980 0 0 {name=l178 lab=VSS}
T {MON output driver; L = 0.5 keeps its leakage small at 125 C} 40 2020 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1980 0 0 {name=MS0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1950 0 0 {name=l179 lab=T0}
C {lab_pin.sym} 440 2010 0 0 {name=l180 lab=INP}
C {lab_pin.sym} 400 1980 0 0 {name=l181 lab=DGB}
C {lab_pin.sym} 440 1980 0 0 {name=l182 lab=VOUT}
T {MS0 tap switch: T0 onto INP while BOR_N is high (falling threshold)} 460 2020 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1980 0 0 {name=MS3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1950 0 0 {name=l183 lab=T3}
C {lab_pin.sym} 860 2010 0 0 {name=l184 lab=INP}
C {lab_pin.sym} 820 1980 0 0 {name=l185 lab=BOR_N}
C {lab_pin.sym} 860 1980 0 0 {name=l186 lab=VOUT}
T {MS3 tap switch: T3 onto INP while BOR_N is low (rising threshold)} 880 2020 0 0 0.16 0.16 {}
C {capa.sym} 1260 1980 0 0 {name=CW1 value=5f m=1}
C {lab_pin.sym} 1260 1950 0 0 {name=l187 lab=A}
C {lab_pin.sym} 1260 2010 0 0 {name=l188 lab=VSS}
T {CW1 wire load of A} 1300 2020 0 0 0.16 0.16 {}
C {capa.sym} 1680 1980 0 0 {name=CW2 value=5f m=1}
C {lab_pin.sym} 1680 1950 0 0 {name=l189 lab=INP}
C {lab_pin.sym} 1680 2010 0 0 {name=l190 lab=VSS}
T {CW2 wire load of INP and the two tap lines} 1720 2020 0 0 0.16 0.16 {}
C {capa.sym} 0 2200 0 0 {name=CW3 value=10f m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l191 lab=VREF}
C {lab_pin.sym} 0 2230 0 0 {name=l192 lab=VSS}
T {CW3 wire load of VREF along M2 and the MV column} 40 2240 0 0 0.16 0.16 {}
C {capa.sym} 420 2200 0 0 {name=CW4 value=10f m=1}
C {lab_pin.sym} 420 2170 0 0 {name=l193 lab=NBIAS}
C {lab_pin.sym} 420 2230 0 0 {name=l194 lab=VSS}
T {CW4 wire load of NBIAS across the cell} 460 2240 0 0 0.16 0.16 {}
C {capa.sym} 840 2200 0 0 {name=CW5 value=5f m=1}
C {lab_pin.sym} 840 2170 0 0 {name=l195 lab=C2}
C {lab_pin.sym} 840 2230 0 0 {name=l196 lab=VSS}
T {CW5 wire load of C2} 880 2240 0 0 0.16 0.16 {}
C {capa.sym} 1260 2200 0 0 {name=CW6 value=5f m=1}
C {lab_pin.sym} 1260 2170 0 0 {name=l197 lab=VK}
C {lab_pin.sym} 1260 2230 0 0 {name=l198 lab=VSS}
T {CW6 wire load of VK} 1300 2240 0 0 0.16 0.16 {}
C {capa.sym} 1680 2200 0 0 {name=CW7 value=5f m=1}
C {lab_pin.sym} 1680 2170 0 0 {name=l199 lab=PB}
C {lab_pin.sym} 1680 2230 0 0 {name=l200 lab=VSS}
T {CW7 wire load of PB} 1720 2240 0 0 0.16 0.16 {}
C {capa.sym} 0 2420 0 0 {name=CW8 value=10f m=1}
C {lab_pin.sym} 0 2390 0 0 {name=l201 lab=BOR_N}
C {lab_pin.sym} 0 2450 0 0 {name=l202 lab=VSS}
T {CW8 wire load of BOR_N to the cell edge} 40 2460 0 0 0.16 0.16 {}
