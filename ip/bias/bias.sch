v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: weak-inversion beta multiplier, K = 4, cascoded against VIN, with a start-up branch that draws no current at rest.
Branch 1: M4 (PMOS, saturated) and its cascode M4K on M1 (NMOS diode, NBIAS).
Branch 2: M3 (PMOS diode) on the cascode M2K, on M2A..M2D (NMOS, saturated), on R1..R4.
Each branch holds one diode, one saturated device, a cascode and the IR drop: no PMOS diode stacked on an NMOS diode.
Below ~3 V the cascodes sit in triode and take a few mV (VC follows VIN); above it VC clamps and the cascodes
share VIN with M2 and M4, so no device of the core sees VIN - 1 V (impact ionisation and DIBL at 5.5 V, 125 C).
Start-up: C1 holds SG at VSS while VIN rises, so MS1 injects into NBIAS and MS3 pulls VC up; once the core
conducts, MS2 charges SG to VIN and both injectors turn off.} -40 -900 0 0 0.3 0.3 {}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -670 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -640 0 0 {name=p3 lab=NBIAS}
C {iopin.sym} -300 -610 0 0 {name=p4 lab=SLPN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -500 0 0 {name=M3 W=10 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l1 lab=PG}
C {lab_pin.sym} 20 -530 0 0 {name=l2 lab=VIN}
C {lab_pin.sym} 20 -500 0 0 {name=l3 lab=VIN}
C {lab_pin.sym} 20 -470 0 0 {name=l4 lab=PG}
T {M3: 10/4 PMOS diode of branch 2;
W/L 2.5 keeps it near weak inversion
(VSG ~ |Vtp|: headroom at ss, -40 C);
L=4 against mismatch} -10 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -500 0 0 {name=M4 W=10 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 -500 0 0 {name=l5 lab=PG}
C {lab_pin.sym} 220 -530 0 0 {name=l6 lab=VIN}
C {lab_pin.sym} 220 -500 0 0 {name=l7 lab=VIN}
C {lab_pin.sym} 220 -470 0 0 {name=l8 lab=D4}
T {M4: 10/4, same unit as M3 (1:1 mirror)
into the M1 diode through M4K} 190 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -300 0 0 {name=M4K W=20 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l9 lab=PG}
C {lab_pin.sym} 220 -330 0 0 {name=l10 lab=D4}
C {lab_pin.sym} 220 -300 0 0 {name=l11 lab=VIN}
C {lab_pin.sym} 220 -270 0 0 {name=l12 lab=NBIAS}
T {M4K: 20/0.5 cascode of M4, gate on PG;
W/L 16x M3's puts its VSG ~0.2 V below
M3's, so M4 keeps 0.15 to 0.33 V VSD
and VIN falls across M4K} 190 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -500 0 0 {name=M5 W=2.5 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -500 0 0 {name=l13 lab=PG}
C {lab_pin.sym} 420 -530 0 0 {name=l14 lab=VIN}
C {lab_pin.sym} 420 -500 0 0 {name=l15 lab=VIN}
C {lab_pin.sym} 420 -470 0 0 {name=l16 lab=VC}
T {M5: 2.5/4, a quarter of M3: pull-up of
the cascode gate VC; no current flows
until VC reaches the MC1..MC3 clamp} 390 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -500 0 0 {name=MS2 W=10 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 -500 0 0 {name=l17 lab=PG}
C {lab_pin.sym} 620 -530 0 0 {name=l18 lab=VIN}
C {lab_pin.sym} 620 -500 0 0 {name=l19 lab=VIN}
C {lab_pin.sym} 620 -470 0 0 {name=l20 lab=SG}
T {MS2: 10/4, copy of M3: once the core
conducts it charges C1 (SG) to VIN, then
sits in triode at VSD = 0, no current} 590 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -500 0 0 {name=MS1 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 -500 0 0 {name=l21 lab=SG}
C {lab_pin.sym} 820 -530 0 0 {name=l22 lab=VIN}
C {lab_pin.sym} 820 -500 0 0 {name=l23 lab=VIN}
C {lab_pin.sym} 820 -470 0 0 {name=l24 lab=NBIAS}
T {MS1: 0.42/8 injector, VIN to NBIAS while
SG is low; narrow and long so that it
pushes a few uA at most at 5.5 V and
leaks far below 10 nA with VSG = 0} 790 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -500 0 0 {name=MS3 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 -500 0 0 {name=l25 lab=SG}
C {lab_pin.sym} 1020 -530 0 0 {name=l26 lab=VIN}
C {lab_pin.sym} 1020 -500 0 0 {name=l27 lab=VIN}
C {lab_pin.sym} 1020 -470 0 0 {name=l28 lab=VC}
T {MS3: 0.42/8, as MS1: pulls VC up while
SG is low, so M2K conducts before M5
has any current to give} 990 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -500 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -530 0 0 {name=l29 lab=SG}
C {lab_pin.sym} 1200 -470 0 0 {name=l30 lab=VSS}
T {C1: 20x20 MIM, ~0.8 pF: holds SG near
VSS against the coupling of MS1, MS2
and MS3 to VIN while VIN rises} 1190 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -300 0 0 {name=M2K W=10 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l31 lab=VC}
C {lab_pin.sym} 620 -330 0 0 {name=l32 lab=PG}
C {lab_pin.sym} 620 -300 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 620 -270 0 0 {name=l34 lab=D2}
T {M2K: 10/2 cascode of M2A..M2D, gate
on VC: at 5.5 V it holds D2 near 2.3 V,
so neither it nor M2 sees over ~2.5 V} 590 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=10 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l35 lab=NBIAS}
C {lab_pin.sym} 20 -30 0 0 {name=l36 lab=NBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l38 lab=VSS}
T {M1: 10/2, the NBIAS diode; the unit
that the OTA tail repeats 4 times; L=2
for matching and low CLM in the tail} -10 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M2A W=10 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l39 lab=NBIAS}
C {lab_pin.sym} 220 -30 0 0 {name=l40 lab=D2}
C {lab_pin.sym} 220 0 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 220 30 0 0 {name=l42 lab=NS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M2B W=10 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l43 lab=NBIAS}
C {lab_pin.sym} 420 -30 0 0 {name=l44 lab=D2}
C {lab_pin.sym} 420 0 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 420 30 0 0 {name=l46 lab=NS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M2C W=10 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l47 lab=NBIAS}
C {lab_pin.sym} 620 -30 0 0 {name=l48 lab=D2}
C {lab_pin.sym} 620 0 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 620 30 0 0 {name=l50 lab=NS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=M2D W=10 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l51 lab=NBIAS}
C {lab_pin.sym} 820 -30 0 0 {name=l52 lab=D2}
C {lab_pin.sym} 820 0 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 820 30 0 0 {name=l54 lab=NS}
T {M2A..M2D: 4 separate instances of the M1 unit,
K = 4 by count (no m=), each with its own
mismatch draw; weak inversion sets
V(NS) = n UT ln K, n ~1.45 (body at VSS)} 190 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -200 0 0 {name=MC1 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l55 lab=VC}
C {lab_pin.sym} 1020 -230 0 0 {name=l56 lab=VC}
C {lab_pin.sym} 1020 -200 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1020 -170 0 0 {name=l58 lab=S1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MC2 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l59 lab=S1}
C {lab_pin.sym} 1020 -30 0 0 {name=l60 lab=S1}
C {lab_pin.sym} 1020 0 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1020 30 0 0 {name=l62 lab=S2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=MC3 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l63 lab=S2}
C {lab_pin.sym} 1020 170 0 0 {name=l64 lab=S2}
C {lab_pin.sym} 1020 200 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1020 230 0 0 {name=l66 lab=VSS}
T {MC1..MC3: 0.42/8 NMOS diodes in series,
the clamp of VC: 3.6 to 3.9 V at 5.5 V,
above VIN below ~3.3 V (then off, VC = VIN);
narrow and long for a high VGS at 0.1 uA} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l67 lab=NS}
C {lab_pin.sym} 0 330 0 0 {name=l68 lab=N1}
C {lab_pin.sym} -20 300 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=R2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 270 0 0 {name=l70 lab=N1}
C {lab_pin.sym} 200 330 0 0 {name=l71 lab=N2}
C {lab_pin.sym} 180 300 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l73 lab=N2}
C {lab_pin.sym} 400 330 0 0 {name=l74 lab=N3}
C {lab_pin.sym} 380 300 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l76 lab=N3}
C {lab_pin.sym} 600 330 0 0 {name=l77 lab=N4}
C {lab_pin.sym} 580 300 0 0 {name=l78 lab=VSS}
T {R1..R4: 4 identical res_high_po 0.35/50 in series,
~200 kohm at tt: 0.25 uA a branch, I = n UT ln 4 / R;
minimum width for the least area at this value} -10 350 0 0 0.2 0.2 {}
C {capa.sym} 900 -600 0 0 {name=CW1 value=50f m=1}
C {lab_pin.sym} 900 -630 0 0 {name=lw1 lab=NBIAS}
C {lab_pin.sym} 900 -570 0 0 {name=lw2 lab=VSS}
T {CW1 NBIAS route to the core, as the core's own NBIAS extracts (56 fF)} 920 -560 0 0 0.16 0.16 {}
C {capa.sym} 1100 -600 0 0 {name=CW2 value=20f m=1}
C {lab_pin.sym} 1100 -630 0 0 {name=lw3 lab=PG}
C {lab_pin.sym} 1100 -570 0 0 {name=lw4 lab=VSS}
T {CW2 PG line, as the core's local nets extract (10 to 35 fF)} 1120 -560 0 0 0.16 0.16 {}
C {capa.sym} 1300 -600 0 0 {name=CW3 value=20f m=1}
C {lab_pin.sym} 1300 -630 0 0 {name=lw5 lab=NS}
C {lab_pin.sym} 1300 -570 0 0 {name=lw6 lab=VSS}
T {CW3 NS line, as the core's local nets extract} 1320 -560 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=RS1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 470 0 0 {name=lrs1a lab=N4}
C {lab_pin.sym} 0 530 0 0 {name=lrs1b lab=NR1}
C {lab_pin.sym} -20 500 0 0 {name=lrs1c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=RS2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 470 0 0 {name=lrs2a lab=NR1}
C {lab_pin.sym} 200 530 0 0 {name=lrs2b lab=NR2}
C {lab_pin.sym} 180 500 0 0 {name=lrs2c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 500 0 0 {name=RS3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 470 0 0 {name=lrs3a lab=NR2}
C {lab_pin.sym} 400 530 0 0 {name=lrs3b lab=NR3}
C {lab_pin.sym} 380 500 0 0 {name=lrs3c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 500 0 0 {name=RS4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 470 0 0 {name=lrs4a lab=NR3}
C {lab_pin.sym} 600 530 0 0 {name=lrs4b lab=NR4}
C {lab_pin.sym} 580 500 0 0 {name=lrs4c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 500 0 0 {name=RS5 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 470 0 0 {name=lrs5a lab=NR4}
C {lab_pin.sym} 800 530 0 0 {name=lrs5b lab=NR5}
C {lab_pin.sym} 780 500 0 0 {name=lrs5c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 500 0 0 {name=RS6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 470 0 0 {name=lrs6a lab=NR5}
C {lab_pin.sym} 1000 530 0 0 {name=lrs6b lab=NR6}
C {lab_pin.sym} 980 500 0 0 {name=lrs6c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=RS7 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 470 0 0 {name=lrs7a lab=NR6}
C {lab_pin.sym} 1200 530 0 0 {name=lrs7b lab=NR7}
C {lab_pin.sym} 1180 500 0 0 {name=lrs7c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 500 0 0 {name=RS8 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 470 0 0 {name=lrs8a lab=NR7}
C {lab_pin.sym} 1400 530 0 0 {name=lrs8b lab=NR8}
C {lab_pin.sym} 1380 500 0 0 {name=lrs8c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 500 0 0 {name=RS9 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 470 0 0 {name=lrs9a lab=NR8}
C {lab_pin.sym} 1600 530 0 0 {name=lrs9b lab=NR9}
C {lab_pin.sym} 1580 500 0 0 {name=lrs9c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 500 0 0 {name=RS10 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 470 0 0 {name=lrs10a lab=NR9}
C {lab_pin.sym} 1800 530 0 0 {name=lrs10b lab=NR10}
C {lab_pin.sym} 1780 500 0 0 {name=lrs10c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 500 0 0 {name=RS11 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 470 0 0 {name=lrs11a lab=NR10}
C {lab_pin.sym} 2000 530 0 0 {name=lrs11b lab=NR11}
C {lab_pin.sym} 1980 500 0 0 {name=lrs11c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 500 0 0 {name=RS12 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 470 0 0 {name=lrs12a lab=NR11}
C {lab_pin.sym} 2200 530 0 0 {name=lrs12b lab=NR12}
C {lab_pin.sym} 2180 500 0 0 {name=lrs12c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 500 0 0 {name=RS13 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 470 0 0 {name=lrs13a lab=NR12}
C {lab_pin.sym} 2400 530 0 0 {name=lrs13b lab=NR13}
C {lab_pin.sym} 2380 500 0 0 {name=lrs13c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 500 0 0 {name=RS14 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 470 0 0 {name=lrs14a lab=NR13}
C {lab_pin.sym} 2600 530 0 0 {name=lrs14b lab=NR14}
C {lab_pin.sym} 2580 500 0 0 {name=lrs14c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 650 0 0 {name=RS15 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 620 0 0 {name=lrs15a lab=NR14}
C {lab_pin.sym} 0 680 0 0 {name=lrs15b lab=NR15}
C {lab_pin.sym} -20 650 0 0 {name=lrs15c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 650 0 0 {name=RS16 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 620 0 0 {name=lrs16a lab=NR15}
C {lab_pin.sym} 200 680 0 0 {name=lrs16b lab=NR16}
C {lab_pin.sym} 180 650 0 0 {name=lrs16c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 650 0 0 {name=RS17 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 620 0 0 {name=lrs17a lab=NR16}
C {lab_pin.sym} 400 680 0 0 {name=lrs17b lab=NR17}
C {lab_pin.sym} 380 650 0 0 {name=lrs17c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 650 0 0 {name=RS18 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 620 0 0 {name=lrs18a lab=NR17}
C {lab_pin.sym} 600 680 0 0 {name=lrs18b lab=NR18}
C {lab_pin.sym} 580 650 0 0 {name=lrs18c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 650 0 0 {name=RS19 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 620 0 0 {name=lrs19a lab=NR18}
C {lab_pin.sym} 800 680 0 0 {name=lrs19b lab=NR19}
C {lab_pin.sym} 780 650 0 0 {name=lrs19c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 650 0 0 {name=RS20 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 620 0 0 {name=lrs20a lab=NR19}
C {lab_pin.sym} 1000 680 0 0 {name=lrs20b lab=NR20}
C {lab_pin.sym} 980 650 0 0 {name=lrs20c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 650 0 0 {name=RS21 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 620 0 0 {name=lrs21a lab=NR20}
C {lab_pin.sym} 1200 680 0 0 {name=lrs21b lab=NR21}
C {lab_pin.sym} 1180 650 0 0 {name=lrs21c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 650 0 0 {name=RS22 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 620 0 0 {name=lrs22a lab=NR21}
C {lab_pin.sym} 1400 680 0 0 {name=lrs22b lab=NR22}
C {lab_pin.sym} 1380 650 0 0 {name=lrs22c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 650 0 0 {name=RS23 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 620 0 0 {name=lrs23a lab=NR22}
C {lab_pin.sym} 1600 680 0 0 {name=lrs23b lab=NR23}
C {lab_pin.sym} 1580 650 0 0 {name=lrs23c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 650 0 0 {name=RS24 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 620 0 0 {name=lrs24a lab=NR23}
C {lab_pin.sym} 1800 680 0 0 {name=lrs24b lab=NR24}
C {lab_pin.sym} 1780 650 0 0 {name=lrs24c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 650 0 0 {name=RS25 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 620 0 0 {name=lrs25a lab=NR24}
C {lab_pin.sym} 2000 680 0 0 {name=lrs25b lab=NR25}
C {lab_pin.sym} 1980 650 0 0 {name=lrs25c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 650 0 0 {name=RS26 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 620 0 0 {name=lrs26a lab=NR25}
C {lab_pin.sym} 2200 680 0 0 {name=lrs26b lab=NR26}
C {lab_pin.sym} 2180 650 0 0 {name=lrs26c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 650 0 0 {name=RS27 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 620 0 0 {name=lrs27a lab=NR26}
C {lab_pin.sym} 2400 680 0 0 {name=lrs27b lab=NR27}
C {lab_pin.sym} 2380 650 0 0 {name=lrs27c lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 650 0 0 {name=RS28 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 620 0 0 {name=lrs28a lab=NR27}
C {lab_pin.sym} 2600 680 0 0 {name=lrs28b lab=VSS}
C {lab_pin.sym} 2580 650 0 0 {name=lrs28c lab=VSS}
T {RS1..RS28: the sleep part of R, 7 R in the same unit as R1..R4, so R and its tempco scale x8 and the branches carry 1/8 in sleep} -10 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=MSR W=10 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=lsr1 lab=N4}
C {lab_pin.sym} 780 300 0 0 {name=lsr2 lab=SLPN}
C {lab_pin.sym} 820 330 0 0 {name=lsr3 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=lsr4 lab=VSS}
T {MSR: 10/1 shorts RS in active; ~300 ohm at 2.0 V, ss, -40 C against R's 200 kohm} 840 340 0 0 0.2 0.2 {}
C {capa.sym} 1500 -600 0 0 {name=CW4 value=20f m=1}
C {lab_pin.sym} 1500 -630 0 0 {name=lw7 lab=N4}
C {lab_pin.sym} 1500 -570 0 0 {name=lw8 lab=VSS}
T {CW4 N4, the switch's line along the sleep resistors} 1520 -560 0 0 0.16 0.16 {}
