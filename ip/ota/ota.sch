v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: error amplifier (NMOS pair, PMOS mirror of pass unit fingers, 2 uA tail from NBIAS). Ports VIN VSS NBIAS INP(VREF) INN(fb) OUT(gate) D1 (mirror diode node, for the drive's idle replica)} -300 -420 0 0 0.35 0.35 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -340 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=NBIAS}
C {iopin.sym} -300 -300 0 0 {name=p4 lab=INP}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=INN}
C {iopin.sym} -300 -260 0 0 {name=p6 lab=OUT}
C {iopin.sym} -300 -240 0 0 {name=p7 lab=D1}
C {iopin.sym} -300 -220 0 0 {name=p8 lab=SLPN}
C {iopin.sym} -300 -200 0 0 {name=p9 lab=TAIL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {M1 fb input, diode side. 20/2: weak inversion at 1 uA; WL 40 um2 for ~2 mV sigma Vt; gate at 1.2 V leaves ~0.4 V on the tail} 40 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 0 0 0 {name=M2 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
T {M2 VREF input, output side; the twin of M1, common-centroid pair when drawn} 460 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 0 0 0 {name=M3A L=1 W=18 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=VIN}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=D1}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=D1}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VIN}
T {M3A/M3B mirror diode: two unit fingers of the pass device (18/1, one kit bin), 0.5 uA each, the pass finger's current at 100 uA load (102 uA / 204): VSG3 = VSGpass there (balance condition)} 880 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 0 0 0 {name=M3B L=1 W=18 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=VIN}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=D1}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=D1}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VIN}
T {M3B second diode finger} 1300 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 220 0 0 {name=M4A L=1 W=18 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=VIN}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=D1}
C {lab_pin.sym} 20 250 0 0 {name=l19 lab=OUT}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=VIN}
T {M4A/M4B mirror output: two pass unit fingers; pass/M4 = 204/2 fingers = Ipass/IM4 = 102 uA / 1 uA at the 100 uA point} 40 260 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 220 0 0 {name=M4B L=1 W=18 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 190 0 0 {name=l21 lab=VIN}
C {lab_pin.sym} 400 220 0 0 {name=l22 lab=D1}
C {lab_pin.sym} 440 250 0 0 {name=l23 lab=OUT}
C {lab_pin.sym} 440 220 0 0 {name=l24 lab=VIN}
T {M4B second output finger} 460 260 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 220 0 0 {name=M5A L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 190 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 820 220 0 0 {name=l26 lab=NBIAS}
C {lab_pin.sym} 860 250 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 860 220 0 0 {name=l28 lab=VSS}
T {M5A-H tail: eight bias units give 2 uA, 1 uA a side, the pass finger's density in M3/M4} 880 260 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 220 0 0 {name=M5B L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 190 0 0 {name=l29 lab=TAIL}
C {lab_pin.sym} 1240 220 0 0 {name=l30 lab=NBIAS}
C {lab_pin.sym} 1280 250 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1280 220 0 0 {name=l32 lab=VSS}
T {M5B tail unit} 1300 260 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=M5C L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l33 lab=TAIL}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=NBIAS}
C {lab_pin.sym} 20 470 0 0 {name=l35 lab=TS}
C {lab_pin.sym} 20 440 0 0 {name=l36 lab=VSS}
T {M5C tail unit, off in sleep} 40 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 440 0 0 {name=M5D L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 410 0 0 {name=l37 lab=TAIL}
C {lab_pin.sym} 400 440 0 0 {name=l38 lab=NBIAS}
C {lab_pin.sym} 440 470 0 0 {name=l39 lab=TS}
C {lab_pin.sym} 440 440 0 0 {name=l40 lab=VSS}
T {M5D tail unit} 460 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 440 0 0 {name=M5E L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 410 0 0 {name=l41 lab=TAIL}
C {lab_pin.sym} 820 440 0 0 {name=l42 lab=NBIAS}
C {lab_pin.sym} 860 470 0 0 {name=l43 lab=TS}
C {lab_pin.sym} 860 440 0 0 {name=l44 lab=VSS}
T {M5E tail unit} 880 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 440 0 0 {name=M5F L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 410 0 0 {name=l45 lab=TAIL}
C {lab_pin.sym} 1240 440 0 0 {name=l46 lab=NBIAS}
C {lab_pin.sym} 1280 470 0 0 {name=l47 lab=TS}
C {lab_pin.sym} 1280 440 0 0 {name=l48 lab=VSS}
T {M5F tail unit} 1300 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 660 0 0 {name=M5G L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=TAIL}
C {lab_pin.sym} -20 660 0 0 {name=l50 lab=NBIAS}
C {lab_pin.sym} 20 690 0 0 {name=l51 lab=TS}
C {lab_pin.sym} 20 660 0 0 {name=l52 lab=VSS}
T {M5G tail unit} 40 700 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 660 0 0 {name=M5H L=2 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 630 0 0 {name=l53 lab=TAIL}
C {lab_pin.sym} 400 660 0 0 {name=l54 lab=NBIAS}
C {lab_pin.sym} 440 690 0 0 {name=l55 lab=TS}
C {lab_pin.sym} 440 660 0 0 {name=l56 lab=VSS}
T {M5H tail unit} 460 700 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 660 0 0 {name=MTS L=1 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=lts1 lab=TS}
C {lab_pin.sym} 820 660 0 0 {name=lts2 lab=SLPN}
C {lab_pin.sym} 860 690 0 0 {name=lts3 lab=VSS}
C {lab_pin.sym} 860 660 0 0 {name=lts4 lab=VSS}
T {MTS sleep switch of M5C-H: in sleep M5A, M5B alone give 1/32 of the active tail} 880 700 0 0 0.16 0.16 {}
