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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=16 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {M1 tap input, output side. 2.5/16, 40 um2: 1.8 mV sigma for the pair; weak inversion at 20 nA} 40 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 0 0 0 {name=M2 L=16 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=B}
C {lab_pin.sym} 440 30 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=VREF}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
T {M2 VREF input, diode side; twin of M1, a common-centroid pair when drawn} 460 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=M3 L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=VOUT}
C {lab_pin.sym} 860 30 0 0 {name=l10 lab=B}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=B}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VOUT}
T {M3 mirror diode, lvt: B sits ~0.45 V under VOUT, headroom down to VOUT 1.5 V; 32 um2} 880 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=M4 L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=VOUT}
C {lab_pin.sym} 1280 30 0 0 {name=l14 lab=A}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=B}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VOUT}
T {M4 mirror output: pulls A to VOUT (bad) whenever the tap side carries less than VREF side} 1300 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 0 0 0 {name=MT L=6 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 1700 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1660 0 0 0 {name=l19 lab=NBIAS}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=VSS}
T {MT tail ~52 nA: the delay on a slow slope sets it; 6/6 spreads less over corners than a narrow gate} 1720 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=MTS L=6 W=6 nf=1 mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} 20 250 0 0 {name=l22 lab=NST}
C {lab_pin.sym} -20 220 0 0 {name=l23 lab=NBIAS}
C {lab_pin.sym} 20 220 0 0 {name=l24 lab=VSS}
T {MTS sleep tail, six copies of MT: this gate falls x7.4 in sleep, so 1 + 6 holds the tail within 6 %} 40 260 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 220 0 0 {name=MSWT L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 190 0 0 {name=l25 lab=NST}
C {lab_pin.sym} 440 250 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 400 220 0 0 {name=l27 lab=SLP}
C {lab_pin.sym} 440 220 0 0 {name=l28 lab=VSS}
T {MSWT source switch of MTS, gate at VIN level: ~45 nA, microvolts across it} 460 260 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MR L=8 W=1.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l29 lab=PB}
C {lab_pin.sym} 20 470 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} -20 440 0 0 {name=l31 lab=NBIAS}
C {lab_pin.sym} 20 440 0 0 {name=l32 lab=VSS}
T {MR reference of PB, ~7 nA: sets Ir; 1.25/8 rises at 125 C just enough to hold the check flat} 40 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 440 0 0 {name=MRS L=8 W=1.25 nf=1 mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 410 0 0 {name=l33 lab=PB}
C {lab_pin.sym} 440 470 0 0 {name=l34 lab=NSR}
C {lab_pin.sym} 400 440 0 0 {name=l35 lab=NBIAS}
C {lab_pin.sym} 440 440 0 0 {name=l36 lab=VSS}
T {MRS sleep copies of MR (x6): this gate falls x7.0 to x7.5 in sleep} 460 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 440 0 0 {name=MSWR L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 410 0 0 {name=l37 lab=NSR}
C {lab_pin.sym} 860 470 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 820 440 0 0 {name=l39 lab=SLP}
C {lab_pin.sym} 860 440 0 0 {name=l40 lab=VSS}
T {MSWR switch of MRS; a switch a group, so no path opens between TAIL, PB and GOOD} 880 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 440 0 0 {name=MPB L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 410 0 0 {name=l41 lab=VOUT}
C {lab_pin.sym} 1280 470 0 0 {name=l42 lab=PB}
C {lab_pin.sym} 1240 440 0 0 {name=l43 lab=PB}
C {lab_pin.sym} 1280 440 0 0 {name=l44 lab=VOUT}
T {MPB diode of PB; 8 um2 keeps the Ir mismatch near 8 %, ~15 mV on the VREF check} 1300 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 440 0 0 {name=MPR L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 410 0 0 {name=l45 lab=VOUT}
C {lab_pin.sym} 1700 470 0 0 {name=l46 lab=VK}
C {lab_pin.sym} 1660 440 0 0 {name=l47 lab=PB}
C {lab_pin.sym} 1700 440 0 0 {name=l48 lab=VOUT}
T {MPR Ir into VK, the 1:1 copy of MPB} 1720 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPP L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=VOUT}
C {lab_pin.sym} 20 690 0 0 {name=l50 lab=PU}
C {lab_pin.sym} -20 660 0 0 {name=l51 lab=PB}
C {lab_pin.sym} 20 660 0 0 {name=l52 lab=VOUT}
T {MPP pull-up of GOOD, 4 x MPB in W/L on a short gate: ~30 nA, a light load on PB} 40 700 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MC L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l53 lab=PU}
C {lab_pin.sym} 20 910 0 0 {name=l54 lab=GOOD}
C {lab_pin.sym} -20 880 0 0 {name=l55 lab=A}
C {lab_pin.sym} 20 880 0 0 {name=l56 lab=VOUT}
T {MC switch at A, regular pfet: trips ~0.9 V under VOUT, near the good level of A; L 0.35 leaks pA} 40 920 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 880 0 0 {name=MI2 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 850 0 0 {name=l57 lab=GOOD}
C {lab_pin.sym} 440 910 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 400 880 0 0 {name=l59 lab=NBIAS}
C {lab_pin.sym} 440 880 0 0 {name=l60 lab=VSS}
T {MI2 pull-down of GOOD, ~6 nA: a fifth of MPP; flows only while GOOD is high} 460 920 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 880 0 0 {name=MI2S L=4 W=0.42 nf=1 mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 850 0 0 {name=l61 lab=GOOD}
C {lab_pin.sym} 860 910 0 0 {name=l62 lab=NSI}
C {lab_pin.sym} 820 880 0 0 {name=l63 lab=NBIAS}
C {lab_pin.sym} 860 880 0 0 {name=l64 lab=VSS}
T {MI2S sleep copies of MI2 (x6): the narrow gate falls x6.9 in sleep} 880 920 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 880 0 0 {name=MSWI L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 850 0 0 {name=l65 lab=NSI}
C {lab_pin.sym} 1280 910 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1240 880 0 0 {name=l67 lab=SLP}
C {lab_pin.sym} 1280 880 0 0 {name=l68 lab=VSS}
T {MSWI switch of MI2S} 1300 920 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 880 0 0 {name=MLK L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 850 0 0 {name=l69 lab=GOOD}
C {lab_pin.sym} 1700 910 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1660 880 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1700 880 0 0 {name=l72 lab=VSS}
T {MLK leaker, gate on VSS: off-current only; holds GOOD low (bad) while PB carries nothing} 1720 920 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1100 0 0 {name=MV1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l73 lab=VK}
C {lab_pin.sym} 20 1130 0 0 {name=l74 lab=VK1}
C {lab_pin.sym} -20 1100 0 0 {name=l75 lab=VREF}
C {lab_pin.sym} 20 1100 0 0 {name=l76 lab=VSS}
T {MV1..MV10 VREF check, 0.42/20 x 10 in series: Vgs at Ir ~1.10 V at every corner} 40 1140 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 1100 0 0 {name=MV2 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 1070 0 0 {name=l77 lab=VK1}
C {lab_pin.sym} 440 1130 0 0 {name=l78 lab=VK2}
C {lab_pin.sym} 400 1100 0 0 {name=l79 lab=VREF}
C {lab_pin.sym} 440 1100 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1100 0 0 {name=MV3 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 1070 0 0 {name=l81 lab=VK2}
C {lab_pin.sym} 860 1130 0 0 {name=l82 lab=VK3}
C {lab_pin.sym} 820 1100 0 0 {name=l83 lab=VREF}
C {lab_pin.sym} 860 1100 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 1100 0 0 {name=MV4 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 0 {name=l85 lab=VK3}
C {lab_pin.sym} 1280 1130 0 0 {name=l86 lab=VK4}
C {lab_pin.sym} 1240 1100 0 0 {name=l87 lab=VREF}
C {lab_pin.sym} 1280 1100 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 1100 0 0 {name=MV5 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 0 {name=l89 lab=VK4}
C {lab_pin.sym} 1700 1130 0 0 {name=l90 lab=VK5}
C {lab_pin.sym} 1660 1100 0 0 {name=l91 lab=VREF}
C {lab_pin.sym} 1700 1100 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1320 0 0 {name=MV6 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l93 lab=VK5}
C {lab_pin.sym} 20 1350 0 0 {name=l94 lab=VK6}
C {lab_pin.sym} -20 1320 0 0 {name=l95 lab=VREF}
C {lab_pin.sym} 20 1320 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 1320 0 0 {name=MV7 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 1290 0 0 {name=l97 lab=VK6}
C {lab_pin.sym} 440 1350 0 0 {name=l98 lab=VK7}
C {lab_pin.sym} 400 1320 0 0 {name=l99 lab=VREF}
C {lab_pin.sym} 440 1320 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1320 0 0 {name=MV8 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 1290 0 0 {name=l101 lab=VK7}
C {lab_pin.sym} 860 1350 0 0 {name=l102 lab=VK8}
C {lab_pin.sym} 820 1320 0 0 {name=l103 lab=VREF}
C {lab_pin.sym} 860 1320 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 1320 0 0 {name=MV9 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 1290 0 0 {name=l105 lab=VK8}
C {lab_pin.sym} 1280 1350 0 0 {name=l106 lab=VK9}
C {lab_pin.sym} 1240 1320 0 0 {name=l107 lab=VREF}
C {lab_pin.sym} 1280 1320 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 1320 0 0 {name=MV10 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1700 1290 0 0 {name=l109 lab=VK9}
C {lab_pin.sym} 1700 1350 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1660 1320 0 0 {name=l111 lab=VREF}
C {lab_pin.sym} 1700 1320 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1540 0 0 {name=CK model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1510 0 0 {name=l113 lab=VK}
C {lab_pin.sym} 0 1570 0 0 {name=l114 lab=VOUT}
T {CK 5 x 5 MIM, ~50 fF from VK to VOUT: VK starts high (VREF bad) on a power-up until MV pulls it down} 40 1580 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1540 0 0 {name=MKP L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1510 0 0 {name=l115 lab=VOUT}
C {lab_pin.sym} 440 1570 0 0 {name=l116 lab=VKB}
C {lab_pin.sym} 400 1540 0 0 {name=l117 lab=VK}
C {lab_pin.sym} 440 1540 0 0 {name=l118 lab=VOUT}
T {MKP VK inverter; L 1 for pA leakage} 460 1580 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1540 0 0 {name=MKN L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1510 0 0 {name=l119 lab=VKB}
C {lab_pin.sym} 860 1570 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 820 1540 0 0 {name=l121 lab=VK}
C {lab_pin.sym} 860 1540 0 0 {name=l122 lab=VSS}
T {MKN VK inverter} 880 1580 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=MNP1 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l123 lab=VOUT}
C {lab_pin.sym} 20 1790 0 0 {name=l124 lab=BAD}
C {lab_pin.sym} -20 1760 0 0 {name=l125 lab=GOOD}
C {lab_pin.sym} 20 1760 0 0 {name=l126 lab=VOUT}
T {MNP1 NAND of GOOD and VKB, BAD high = bad; L 0.35: below 0.1 nA off at 125 C} 40 1800 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1760 0 0 {name=MNP2 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1730 0 0 {name=l127 lab=VOUT}
C {lab_pin.sym} 440 1790 0 0 {name=l128 lab=BAD}
C {lab_pin.sym} 400 1760 0 0 {name=l129 lab=VKB}
C {lab_pin.sym} 440 1760 0 0 {name=l130 lab=VOUT}
T {MNP2 NAND} 460 1800 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1760 0 0 {name=MNN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1730 0 0 {name=l131 lab=BAD}
C {lab_pin.sym} 860 1790 0 0 {name=l132 lab=NX}
C {lab_pin.sym} 820 1760 0 0 {name=l133 lab=GOOD}
C {lab_pin.sym} 860 1760 0 0 {name=l134 lab=VSS}
T {MNN1 NAND; minimum gate, the least load on GOOD} 880 1800 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1760 0 0 {name=MNN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1730 0 0 {name=l135 lab=NX}
C {lab_pin.sym} 1280 1790 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 1240 1760 0 0 {name=l137 lab=VKB}
C {lab_pin.sym} 1280 1760 0 0 {name=l138 lab=VSS}
T {MNN2 NAND} 1300 1800 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=MDP L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l139 lab=VOUT}
C {lab_pin.sym} 20 2010 0 0 {name=l140 lab=DLY}
C {lab_pin.sym} -20 1980 0 0 {name=l141 lab=BAD}
C {lab_pin.sym} 20 1980 0 0 {name=l142 lab=VOUT}
T {MDP fast reset of DLY: charges CD in ~0.1 us and overrides the keeper MK} 40 2020 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 420 1980 0 0 {name=RD1 W=0.35 L=205 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1950 0 0 {name=l143 lab=DLY}
C {lab_pin.sym} 420 2010 0 0 {name=l144 lab=RD1}
C {lab_pin.sym} 400 1980 0 0 {name=l145 lab=VSS}
T {RD1..RD4 4 x 0.35/205 res_high_po, ~0.83 Mohm: RD x CD ~5 us, ~6 us to the INV1 trip} 460 2020 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 840 1980 0 0 {name=RD2 W=0.35 L=205 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1950 0 0 {name=l146 lab=RD1}
C {lab_pin.sym} 840 2010 0 0 {name=l147 lab=RD2}
C {lab_pin.sym} 820 1980 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 1980 0 0 {name=RD3 W=0.35 L=205 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1950 0 0 {name=l149 lab=RD2}
C {lab_pin.sym} 1260 2010 0 0 {name=l150 lab=RD3}
C {lab_pin.sym} 1240 1980 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1680 1980 0 0 {name=RD4 W=0.35 L=205 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1950 0 0 {name=l152 lab=RD3}
C {lab_pin.sym} 1680 2010 0 0 {name=l153 lab=RD4}
C {lab_pin.sym} 1660 1980 0 0 {name=l154 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MDN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l155 lab=RD4}
C {lab_pin.sym} 20 2230 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} -20 2200 0 0 {name=l157 lab=BAD}
C {lab_pin.sym} 20 2200 0 0 {name=l158 lab=VSS}
T {MDN switch at the foot of RD, source on VSS: RD x CD alone sets the slope} 40 2240 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2200 0 0 {name=CD L=20 W=20 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2170 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 440 2230 0 0 {name=l160 lab=VSS}
C {lab_pin.sym} 400 2200 0 0 {name=l161 lab=DLY}
C {lab_pin.sym} 440 2200 0 0 {name=l162 lab=VSS}
T {CD MOS cap 20 x 20 x 2, ~6.2 pF: within 1 % over the corners, where MIM moves 12 %} 460 2240 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2420 0 0 {name=MIP L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2390 0 0 {name=l163 lab=VOUT}
C {lab_pin.sym} 20 2450 0 0 {name=l164 lab=DLYB}
C {lab_pin.sym} -20 2420 0 0 {name=l165 lab=DLY}
C {lab_pin.sym} 20 2420 0 0 {name=l166 lab=VOUT}
T {MIP INV1, weak PMOS (L 8): trip near Vtn, which rises where RD rises and evens the deglitch} 40 2460 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2420 0 0 {name=MIN L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2390 0 0 {name=l167 lab=DLYB}
C {lab_pin.sym} 440 2450 0 0 {name=l168 lab=VSS}
C {lab_pin.sym} 400 2420 0 0 {name=l169 lab=DLY}
C {lab_pin.sym} 440 2420 0 0 {name=l170 lab=VSS}
T {MIN INV1, strong NMOS: 3/0.5 sets the trip at Vtn plus a little} 460 2460 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2420 0 0 {name=MK L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2390 0 0 {name=l171 lab=DLY}
C {lab_pin.sym} 860 2450 0 0 {name=l172 lab=VSS}
C {lab_pin.sym} 820 2420 0 0 {name=l173 lab=DLYB}
C {lab_pin.sym} 860 2420 0 0 {name=l174 lab=VSS}
T {MK keeper: holds DLY low while BOR_N is low and snaps the slow edge; off while BOR_N is high} 880 2460 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2420 0 0 {name=MOP L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2390 0 0 {name=l175 lab=VOUT}
C {lab_pin.sym} 1280 2450 0 0 {name=l176 lab=BOR_N}
C {lab_pin.sym} 1240 2420 0 0 {name=l177 lab=DLYB}
C {lab_pin.sym} 1280 2420 0 0 {name=l178 lab=VOUT}
T {MOP output driver: 0.5 pF in a few ns} 1300 2460 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2420 0 0 {name=MON L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2390 0 0 {name=l179 lab=BOR_N}
C {lab_pin.sym} 1700 2450 0 0 {name=l180 lab=VSS}
C {lab_pin.sym} 1660 2420 0 0 {name=l181 lab=DLYB}
C {lab_pin.sym} 1700 2420 0 0 {name=l182 lab=VSS}
T {MON output driver; L 0.5 keeps its off-current small at 125 C} 1720 2460 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=MS0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2610 0 0 {name=l183 lab=T0}
C {lab_pin.sym} 20 2670 0 0 {name=l184 lab=INP}
C {lab_pin.sym} -20 2640 0 0 {name=l185 lab=DLYB}
C {lab_pin.sym} 20 2640 0 0 {name=l186 lab=VOUT}
T {MS0 tap switch: T0 onto INP while BOR_N is high; pfet_01v8, pA off-current at 125 C} 40 2680 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2640 0 0 {name=MS3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2610 0 0 {name=l187 lab=T3}
C {lab_pin.sym} 440 2670 0 0 {name=l188 lab=INP}
C {lab_pin.sym} 400 2640 0 0 {name=l189 lab=BOR_N}
C {lab_pin.sym} 440 2640 0 0 {name=l190 lab=VOUT}
T {MS3 tap switch: T3 onto INP while BOR_N is low (rising threshold)} 460 2680 0 0 0.16 0.16 {}
C {capa.sym} 0 2860 0 0 {name=CW1 value=2f m=1}
C {lab_pin.sym} 0 2830 0 0 {name=l191 lab=A}
C {lab_pin.sym} 0 2890 0 0 {name=l192 lab=VSS}
T {CW1 wire load of A (short, between M1, M4 and MC)} 40 2900 0 0 0.16 0.16 {}
C {capa.sym} 420 2860 0 0 {name=CW2 value=5f m=1}
C {lab_pin.sym} 420 2830 0 0 {name=l193 lab=INP}
C {lab_pin.sym} 420 2890 0 0 {name=l194 lab=VSS}
T {CW2 wire load of INP and the tap switches} 460 2900 0 0 0.16 0.16 {}
C {capa.sym} 840 2860 0 0 {name=CW3 value=10f m=1}
C {lab_pin.sym} 840 2830 0 0 {name=l195 lab=VREF}
C {lab_pin.sym} 840 2890 0 0 {name=l196 lab=VSS}
T {CW3 wire load of VREF along M2 and the MV column} 880 2900 0 0 0.16 0.16 {}
C {capa.sym} 1260 2860 0 0 {name=CW4 value=10f m=1}
C {lab_pin.sym} 1260 2830 0 0 {name=l197 lab=NBIAS}
C {lab_pin.sym} 1260 2890 0 0 {name=l198 lab=VSS}
T {CW4 wire load of NBIAS across the cell} 1300 2900 0 0 0.16 0.16 {}
C {capa.sym} 1680 2860 0 0 {name=CW5 value=1f m=1}
C {lab_pin.sym} 1680 2830 0 0 {name=l199 lab=GOOD}
C {lab_pin.sym} 1680 2890 0 0 {name=l200 lab=VSS}
T {CW5 wire load of GOOD} 1720 2900 0 0 0.16 0.16 {}
C {capa.sym} 0 3080 0 0 {name=CW6 value=5f m=1}
C {lab_pin.sym} 0 3050 0 0 {name=l201 lab=VK}
C {lab_pin.sym} 0 3110 0 0 {name=l202 lab=VSS}
T {CW6 wire load of VK} 40 3120 0 0 0.16 0.16 {}
C {capa.sym} 420 3080 0 0 {name=CW7 value=5f m=1}
C {lab_pin.sym} 420 3050 0 0 {name=l203 lab=PB}
C {lab_pin.sym} 420 3110 0 0 {name=l204 lab=VSS}
T {CW7 wire load of PB} 460 3120 0 0 0.16 0.16 {}
C {capa.sym} 840 3080 0 0 {name=CW8 value=10f m=1}
C {lab_pin.sym} 840 3050 0 0 {name=l205 lab=BOR_N}
C {lab_pin.sym} 840 3110 0 0 {name=l206 lab=VSS}
T {CW8 wire load of BOR_N to the cell edge} 880 3120 0 0 0.16 0.16 {}
