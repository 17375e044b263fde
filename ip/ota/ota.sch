v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: error amplifier (NMOS pair, PMOS mirror of pass unit fingers, tail from NBIAS) with overshoot booster. Ports VIN VSS NBIAS INP(VREF) INN(fb) OUT(gate) BST} -300 -420 0 0 0.35 0.35 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -340 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=NBIAS}
C {iopin.sym} -300 -300 0 0 {name=p4 lab=INP}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=INN}
C {iopin.sym} -300 -260 0 0 {name=p6 lab=OUT}
C {iopin.sym} -300 -240 0 0 {name=p7 lab=BST}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {M1 fb input, diode side. 20/2: weak inversion at 0.5 uA (gm = I/nUT ~14 uS); WL 40 um2 for ~2 mV sigma Vt; gate at 1.2 V leaves ~0.4 V on the tail} 40 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 0 0 0 {name=M2 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
T {M2 VREF input, output side; the twin of M1, common-centroid pair when drawn} 460 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 0 0 0 {name=M3 L=1 W=18 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=D1}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=D1}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=VIN}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VIN}
T {M3 mirror diode: one unit finger of the pass device (18/1, same kit bin: W 15-20 um, L 1-2 um), so VSG3 = VSGpass at equal current density (balance condition); L = 1 um rather than 0.5 um cuts the output conductance that sets the systematic offset at 5.5 V} 880 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 0 0 0 {name=M4 L=1 W=18 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=D1}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 lab=VIN}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VIN}
T {M4 mirror output: one pass unit finger 18/1; pass/M4 = 204 fingers = Ipass/IM4 = 102 uA / 0.5 uA at the 100 uA point} 1300 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=M5A L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=NBIAS}
C {lab_pin.sym} 20 250 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=VSS}
T {M5A-D tail: four copies of the bias unit 10/2 (0.25 uA each) give 1 uA; L = 2 for a flat mirror} 40 260 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 220 0 0 {name=M5B L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 190 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} 400 220 0 0 {name=l22 lab=NBIAS}
C {lab_pin.sym} 440 250 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 440 220 0 0 {name=l24 lab=VSS}
T {M5B tail unit} 460 260 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 220 0 0 {name=M5C L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 190 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 820 220 0 0 {name=l26 lab=NBIAS}
C {lab_pin.sym} 860 250 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 860 220 0 0 {name=l28 lab=VSS}
T {M5C tail unit} 880 260 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 220 0 0 {name=M5D L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 190 0 0 {name=l29 lab=TAIL}
C {lab_pin.sym} 1240 220 0 0 {name=l30 lab=NBIAS}
C {lab_pin.sym} 1280 250 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1280 220 0 0 {name=l32 lab=VSS}
T {M5D tail unit} 1300 260 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MC1 L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l33 lab=YB}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 20 470 0 0 {name=l35 lab=CT}
C {lab_pin.sym} 20 440 0 0 {name=l36 lab=VSS}
T {MC1 booster comparator, fb side: one bias unit; its current rises toward the comparator tail when fb exceeds VREF} 40 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 440 0 0 {name=MC2 L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 410 0 0 {name=l37 lab=PD}
C {lab_pin.sym} 400 440 0 0 {name=l38 lab=INP}
C {lab_pin.sym} 440 470 0 0 {name=l39 lab=CT}
C {lab_pin.sym} 440 440 0 0 {name=l40 lab=VSS}
T {MC2 booster comparator, VREF side} 460 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 440 0 0 {name=MCT L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 410 0 0 {name=l41 lab=CT}
C {lab_pin.sym} 820 440 0 0 {name=l42 lab=NBIAS}
C {lab_pin.sym} 860 470 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 860 440 0 0 {name=l44 lab=VSS}
T {MCT comparator tail: one bias unit, 0.25 uA (the only standing cost of the booster)} 880 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 440 0 0 {name=MPD L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 470 0 0 {name=l45 lab=PD}
C {lab_pin.sym} 1240 440 0 0 {name=l46 lab=PD}
C {lab_pin.sym} 1280 410 0 0 {name=l47 lab=VIN}
C {lab_pin.sym} 1280 440 0 0 {name=l48 lab=VIN}
T {MPD diode of MC2 current: L = 4 keeps DIBL small, so the 1:3 ratio below holds at 5.5 V} 1300 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 660 0 0 {name=MPM1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l49 lab=YB}
C {lab_pin.sym} -20 660 0 0 {name=l50 lab=PD}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=VIN}
C {lab_pin.sym} 20 660 0 0 {name=l52 lab=VIN}
T {MPM1-3: 3 I(MC2) into YB against I(MC1); YB leaves VIN only when I(MC1) > 3 I(MC2), i.e. fb - VREF > nUT ln 3 ~ 40 mV (VOUT ~ 1.86 V), beyond a 3 sigma loop offset} 40 700 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 660 0 0 {name=MPM2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 690 0 0 {name=l53 lab=YB}
C {lab_pin.sym} 400 660 0 0 {name=l54 lab=PD}
C {lab_pin.sym} 440 630 0 0 {name=l55 lab=VIN}
C {lab_pin.sym} 440 660 0 0 {name=l56 lab=VIN}
T {MPM2 threshold unit} 460 700 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 660 0 0 {name=MPM3 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 690 0 0 {name=l57 lab=YB}
C {lab_pin.sym} 820 660 0 0 {name=l58 lab=PD}
C {lab_pin.sym} 860 630 0 0 {name=l59 lab=VIN}
C {lab_pin.sym} 860 660 0 0 {name=l60 lab=VIN}
T {MPM3 threshold unit} 880 700 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 660 0 0 {name=MPX L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 690 0 0 {name=l61 lab=YB}
C {lab_pin.sym} 1240 660 0 0 {name=l62 lab=YB}
C {lab_pin.sym} 1280 630 0 0 {name=l63 lab=VIN}
C {lab_pin.sym} 1280 660 0 0 {name=l64 lab=VIN}
T {MPX diode: carries I(MC1) - 3 I(MC2) once positive; off (VSG = 0) at rest, so the booster draws nothing from VIN at rest} 1300 700 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 880 0 0 {name=MPB L=0.5 W=1 nf=1 mult=100 m=100
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l65 lab=OUT}
C {lab_pin.sym} -20 880 0 0 {name=l66 lab=YB}
C {lab_pin.sym} 20 850 0 0 {name=l67 lab=VIN}
C {lab_pin.sym} 20 880 0 0 {name=l68 lab=VIN}
T {MPB booster output, 100 x MPX: up to ~25 uA into the pass gate on overshoot; small gate area (100 x 0.5 um2) keeps YB fast} 40 920 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 880 0 0 {name=MLK L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 910 0 0 {name=l69 lab=BST}
C {lab_pin.sym} 400 880 0 0 {name=l70 lab=PD}
C {lab_pin.sym} 440 850 0 0 {name=l71 lab=VIN}
C {lab_pin.sym} 440 880 0 0 {name=l72 lab=VIN}
T {MLK leaker: a weak (~nA) copy of I(MC2) that returns the pass block start-up clamp diode (BST) to VIN once the bias runs} 460 920 0 0 0.16 0.16 {}
C {capa.sym} 840 880 0 0 {name=CW1 value=20f m=1}
C {lab_pin.sym} 840 850 0 0 {name=l73 lab=OUT}
C {lab_pin.sym} 840 910 0 0 {name=l74 lab=VSS}
T {CW1 estimated wire load of the gate route to the pass array (leaves when drawn)} 880 920 0 0 0.16 0.16 {}
C {capa.sym} 1260 880 0 0 {name=CW2 value=5f m=1}
C {lab_pin.sym} 1260 850 0 0 {name=l75 lab=D1}
C {lab_pin.sym} 1260 910 0 0 {name=l76 lab=VSS}
T {CW2 estimated wire load, mirror gate line} 1300 920 0 0 0.16 0.16 {}
C {capa.sym} 0 1100 0 0 {name=CW3 value=5f m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l77 lab=TAIL}
C {lab_pin.sym} 0 1130 0 0 {name=l78 lab=VSS}
T {CW3 estimated wire load, tail node} 40 1140 0 0 0.16 0.16 {}
