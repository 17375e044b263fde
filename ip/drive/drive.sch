v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drive: transient gate drive. A class-AB VIN slope sensor drives RZM (the Cc side of Rz) and the gate with (Cc + Cgate) dVIN/dt both ways and returns Cc's Miller current at VOUT; a replica of its output chain cancels the idle at the ota's D1; the leaker disarms the start-up clamp once the bias runs. Ports VIN VSS NBIAS D1 GATE RZM VOUT BST} -300 -420 0 0 0.35 0.35 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -340 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=NBIAS}
C {iopin.sym} -300 -300 0 0 {name=p4 lab=D1}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=GATE}
C {iopin.sym} -300 -260 0 0 {name=p6 lab=RZM}
C {iopin.sym} -300 -240 0 0 {name=p7 lab=VOUT}
C {iopin.sym} -300 -220 0 0 {name=p8 lab=BST}
C {iopin.sym} -300 -200 0 0 {name=p9 lab=SLP}
C {iopin.sym} -300 -180 0 0 {name=p10 lab=SLPN}
C {iopin.sym} -300 -160 0 0 {name=p11 lab=TAIL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MRN L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=PR}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MRN drive bias: a 2/2 device on NBIAS, 1/5 of the bias unit 10/2, ~50 nA} 40 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 0 0 0 {name=MRP L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=VIN}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=PR}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=PR}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VIN}
T {MRP PMOS diode of the leaker bias; PR biases the leaker MLK} 460 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 0 0 0 {name=MRQ L=2 W=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=VIN}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=PQ}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=VB}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VIN}
T {MRQ two fingers of MRPQ's 1/2: ~45 nA into the VB stack in active} 880 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 0 0 0 {name=MRB1 L=2 W=30 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=VB}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=VB}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=RB}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
T {MRB1 replica of MCG over MNS at 7.5 x their width: VB sets the sensor idle to ~50 nA / 7.5, ~7 nA in each of MNS and MCG (a higher idle starts the drive sooner; the replica chain cancels its systematic part at D1)} 1300 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=MRB2 L=2 W=30 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=RB}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=RB}
C {lab_pin.sym} 20 250 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=VSS}
T {MRB2 replica of MNS (7.5 x)} 40 260 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 220 0 0 {name=CSL W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 420 190 0 0 {name=l21 lab=SL}
C {lab_pin.sym} 420 250 0 0 {name=l22 lab=VIN}
T {CSL VIN slope sensing cap, one 50x50 MIM unit (5 pF, the Cc unit, so the ratio holds at the res/cap corners): 1.75 uA at 0.35 V/us; top plate on SL, the bottom plate's substrate capacitance on VIN} 460 260 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 220 0 0 {name=MNS L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 190 0 0 {name=l23 lab=SL}
C {lab_pin.sym} 820 220 0 0 {name=l24 lab=SL}
C {lab_pin.sym} 860 250 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 860 220 0 0 {name=l26 lab=VSS}
T {MNS sensor diode: takes CSL dVIN/dt on a VIN rise; W = 4 stays near weak inversion up to ~2 uA, so SL swings little and the drive starts early} 880 260 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 220 0 0 {name=MCG L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 190 0 0 {name=l27 lab=PF}
C {lab_pin.sym} 1240 220 0 0 {name=l28 lab=VB}
C {lab_pin.sym} 1280 250 0 0 {name=l29 lab=SL}
C {lab_pin.sym} 1280 220 0 0 {name=l30 lab=VSS}
T {MCG common-gate sensor: takes CSL dVIN/dt on a VIN fall; MNS and MCG form a translinear class-AB pair (idle ~7 nA each), so there is no dead band either way} 1300 260 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MNO L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l31 lab=PU}
C {lab_pin.sym} -20 440 0 0 {name=l32 lab=SL}
C {lab_pin.sym} 20 470 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l34 lab=VSS}
T {MNO copy of MNS into the push mirror} 40 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 440 0 0 {name=MPU L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 410 0 0 {name=l35 lab=VIN}
C {lab_pin.sym} 400 440 0 0 {name=l36 lab=PU}
C {lab_pin.sym} 440 470 0 0 {name=l37 lab=PU}
C {lab_pin.sym} 440 440 0 0 {name=l38 lab=VIN}
T {MPU push mirror diode} 460 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 440 0 0 {name=MPOR L=2 W=1 nf=1 mult=9 m=9
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 410 0 0 {name=l39 lab=VIN}
C {lab_pin.sym} 820 440 0 0 {name=l40 lab=PU}
C {lab_pin.sym} 860 470 0 0 {name=l41 lab=RZM}
C {lab_pin.sym} 860 440 0 0 {name=l42 lab=VIN}
T {MPOR push into RZM, 9 units: 9 x CSL = 45 pF = Cc, so the Cc side of Rz follows a VIN rise and no drive current crosses Rz (P1)} 880 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 440 0 0 {name=MPOG L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 410 0 0 {name=l43 lab=VIN}
C {lab_pin.sym} 1240 440 0 0 {name=l44 lab=PU}
C {lab_pin.sym} 1280 470 0 0 {name=l45 lab=GATE}
C {lab_pin.sym} 1280 440 0 0 {name=l46 lab=VIN}
T {MPOG push into the gate, 1 unit: the gate's capacitance to VOUT and VSS on a rise (its capacitance to VIN needs none); the pull side has no gate unit: on a fall at no load one unit over-pulled the gate and VOUT rose to 1.99 V} 1300 480 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 660 0 0 {name=MNOV L=2 W=4 nf=1 mult=11 m=11
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l47 lab=VOUT}
C {lab_pin.sym} -20 660 0 0 {name=l48 lab=SL}
C {lab_pin.sym} 20 690 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 20 660 0 0 {name=l50 lab=VSS}
T {MNOV returns Cc's Miller current at VOUT on a VIN rise (the pass cannot sink it at no load): 11 units, two over the 9 of Cc, also take the junction coupling from VIN into VOUT (pass drains, MPFV)} 40 700 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 660 0 0 {name=MPF L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 630 0 0 {name=l51 lab=VIN}
C {lab_pin.sym} 400 660 0 0 {name=l52 lab=PF}
C {lab_pin.sym} 440 690 0 0 {name=l53 lab=PF}
C {lab_pin.sym} 440 660 0 0 {name=l54 lab=VIN}
T {MPF pull mirror diode, carries MCG's current} 460 700 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 660 0 0 {name=MPFO L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l55 lab=VIN}
C {lab_pin.sym} 820 660 0 0 {name=l56 lab=PF}
C {lab_pin.sym} 860 690 0 0 {name=l57 lab=NF}
C {lab_pin.sym} 860 660 0 0 {name=l58 lab=VIN}
T {MPFO copy of MPF into the NMOS pull diode} 880 700 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 660 0 0 {name=MPFV L=2 W=1 nf=1 mult=9 m=9
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 630 0 0 {name=l59 lab=VIN}
C {lab_pin.sym} 1240 660 0 0 {name=l60 lab=PF}
C {lab_pin.sym} 1280 690 0 0 {name=l61 lab=VOUT}
C {lab_pin.sym} 1280 660 0 0 {name=l62 lab=VIN}
T {MPFV supplies Cc's Miller current into VOUT on a VIN fall, 9 units} 1300 700 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 880 0 0 {name=MNF L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l63 lab=NF}
C {lab_pin.sym} -20 880 0 0 {name=l64 lab=NF}
C {lab_pin.sym} 20 910 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 20 880 0 0 {name=l66 lab=VSS}
T {MNF NMOS pull diode} 40 920 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 880 0 0 {name=MNOR L=2 W=1 nf=1 mult=9 m=9
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 850 0 0 {name=l67 lab=RZM}
C {lab_pin.sym} 400 880 0 0 {name=l68 lab=NF}
C {lab_pin.sym} 440 910 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 440 880 0 0 {name=l70 lab=VSS}
T {MNOR pull from RZM on a VIN fall, 9 units (9 x CSL = Cc)} 460 920 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 880 0 0 {name=MRNS L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 850 0 0 {name=l71 lab=SLR}
C {lab_pin.sym} 820 880 0 0 {name=l72 lab=SLR}
C {lab_pin.sym} 860 910 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 860 880 0 0 {name=l74 lab=VSS}
T {MRNS replica of MNS (no sense cap): the replica chain carries the output chain's idle only (P4)} 880 920 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 880 0 0 {name=MRCG L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 850 0 0 {name=l75 lab=PFR}
C {lab_pin.sym} 1240 880 0 0 {name=l76 lab=VB}
C {lab_pin.sym} 1280 910 0 0 {name=l77 lab=SLR}
C {lab_pin.sym} 1280 880 0 0 {name=l78 lab=VSS}
T {MRCG replica of MCG} 1300 920 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1100 0 0 {name=MRNO L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l79 lab=PUR}
C {lab_pin.sym} -20 1100 0 0 {name=l80 lab=SLR}
C {lab_pin.sym} 20 1130 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l82 lab=VSS}
T {MRNO replica of MNO} 40 1140 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 1100 0 0 {name=MRPU L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 1070 0 0 {name=l83 lab=VIN}
C {lab_pin.sym} 400 1100 0 0 {name=l84 lab=PUR}
C {lab_pin.sym} 440 1130 0 0 {name=l85 lab=PUR}
C {lab_pin.sym} 440 1100 0 0 {name=l86 lab=VIN}
T {MRPU replica of MPU} 460 1140 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1100 0 0 {name=MRPO L=2 W=1 nf=1 mult=10 m=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 1070 0 0 {name=l87 lab=VIN}
C {lab_pin.sym} 820 1100 0 0 {name=l88 lab=PUR}
C {lab_pin.sym} 860 1130 0 0 {name=l89 lab=D1}
C {lab_pin.sym} 860 1100 0 0 {name=l90 lab=VIN}
T {MRPO idle copy of MPOR + MPOG (10 units) into D1: at balance D1 sits at the gate's voltage, so the same VSD, drain-induced barrier lowering and junction leakage, and the ota sees no net standing current (P4)} 880 1140 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 1100 0 0 {name=MRPF L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 0 {name=l91 lab=VIN}
C {lab_pin.sym} 1240 1100 0 0 {name=l92 lab=PFR}
C {lab_pin.sym} 1280 1130 0 0 {name=l93 lab=PFR}
C {lab_pin.sym} 1280 1100 0 0 {name=l94 lab=VIN}
T {MRPF replica of MPF} 1300 1140 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1320 0 0 {name=MRPFO L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l95 lab=VIN}
C {lab_pin.sym} -20 1320 0 0 {name=l96 lab=PFR}
C {lab_pin.sym} 20 1350 0 0 {name=l97 lab=NFR}
C {lab_pin.sym} 20 1320 0 0 {name=l98 lab=VIN}
T {MRPFO replica of MPFO} 40 1360 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 1320 0 0 {name=MRNF L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 1290 0 0 {name=l99 lab=NFR}
C {lab_pin.sym} 400 1320 0 0 {name=l100 lab=NFR}
C {lab_pin.sym} 440 1350 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 440 1320 0 0 {name=l102 lab=VSS}
T {MRNF replica of MNF} 460 1360 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1320 0 0 {name=MRNOO L=2 W=1 nf=1 mult=9 m=9
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 1290 0 0 {name=l103 lab=D1}
C {lab_pin.sym} 820 1320 0 0 {name=l104 lab=NFR}
C {lab_pin.sym} 860 1350 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 860 1320 0 0 {name=l106 lab=VSS}
T {MRNOO idle copy of MNOR (9 units) from D1} 880 1360 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 1320 0 0 {name=MLK L=1 W=18 nf=1 mult=2 m=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 1290 0 0 {name=l107 lab=VIN}
C {lab_pin.sym} 1240 1320 0 0 {name=l108 lab=PR}
C {lab_pin.sym} 1280 1350 0 0 {name=l109 lab=BST}
C {lab_pin.sym} 1280 1320 0 0 {name=l110 lab=VIN}
T {MLK leaker, 2 x 18/1 on PR (~70 x MRP, ~3 uA at tt): returns the clamp node BST to VIN faster than CT dVIN/dt (0.35 uA) on any line step, so the start-up clamp is disarmed once the bias runs (P2); off before the bias runs, and draws nothing at BST = VIN} 1300 1360 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1540 0 0 {name=MRNL L=2 W=14 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=lMRNLd lab=PR}
C {lab_pin.sym} -20 1540 0 0 {name=lMRNLg lab=NBIAS}
C {lab_pin.sym} 20 1570 0 0 {name=lMRNLs lab=SL2}
C {lab_pin.sym} 20 1540 0 0 {name=lMRNLb lab=VSS}
T {MRNL 7 x MRN, on in sleep only: with NBIAS at 1/8 the leaker keeps its ~50 nA} 40 1580 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 1540 0 0 {name=MSWL L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 1510 0 0 {name=lMSWLd lab=SL2}
C {lab_pin.sym} 400 1540 0 0 {name=lMSWLg lab=SLP}
C {lab_pin.sym} 440 1570 0 0 {name=lMSWLs lab=VSS}
C {lab_pin.sym} 440 1540 0 0 {name=lMSWLb lab=VSS}
T {MSWL source switch of MRNL, on in sleep} 460 1580 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1540 0 0 {name=MRNQ L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 1510 0 0 {name=lMRNQd lab=PQ}
C {lab_pin.sym} 820 1540 0 0 {name=lMRNQg lab=NBIAS}
C {lab_pin.sym} 860 1570 0 0 {name=lMRNQs lab=QS}
C {lab_pin.sym} 860 1540 0 0 {name=lMRNQb lab=VSS}
T {MRNQ minimum width: with MRNQS ~22 nA, the slope path's idle in active mode} 880 1580 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 1540 0 0 {name=MRPQ L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 1510 0 0 {name=lMRPQs lab=VIN}
C {lab_pin.sym} 1240 1540 0 0 {name=lMRPQg lab=PQ}
C {lab_pin.sym} 1280 1570 0 0 {name=lMRPQd lab=PQ}
C {lab_pin.sym} 1280 1540 0 0 {name=lMRPQb lab=VIN}
T {MRPQ PMOS diode for MRQ, the finger MRQ repeats} 1300 1580 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1760 0 0 {name=MSWQ L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=lMSWQd lab=QS}
C {lab_pin.sym} -20 1760 0 0 {name=lMSWQg lab=SLPN}
C {lab_pin.sym} 20 1790 0 0 {name=lMSWQs lab=VSS}
C {lab_pin.sym} 20 1760 0 0 {name=lMSWQb lab=VSS}
T {MSWQ source switch of MRNQ, on in active} 40 1800 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 1760 0 0 {name=MRNQS L=16 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 1730 0 0 {name=lMRNQSd lab=PQ}
C {lab_pin.sym} 400 1760 0 0 {name=lMRNQSg lab=NBIAS}
C {lab_pin.sym} 440 1790 0 0 {name=lMRNQSs lab=VSS}
C {lab_pin.sym} 440 1760 0 0 {name=lMRNQSb lab=VSS}
T {MRNQS long and weak: a sleep idle of ~1/20 of the active one, enough for the pull path} 460 1800 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1760 0 0 {name=MTB1 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 1730 0 0 {name=lMTB1d lab=TAIL}
C {lab_pin.sym} 820 1760 0 0 {name=lMTB1g lab=SL}
C {lab_pin.sym} 860 1790 0 0 {name=lMTB1s lab=VSS}
C {lab_pin.sym} 860 1760 0 0 {name=lMTB1b lab=VSS}
T {MTB1 2 x MNS into the ota tail: the loop speeds up while VIN rises} 880 1800 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 1760 0 0 {name=MTB2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 1730 0 0 {name=lMTB2d lab=TAIL}
C {lab_pin.sym} 1240 1760 0 0 {name=lMTB2g lab=NF}
C {lab_pin.sym} 1280 1790 0 0 {name=lMTB2s lab=VSS}
C {lab_pin.sym} 1280 1760 0 0 {name=lMTB2b lab=VSS}
T {MTB2 2 x MNF into the ota tail while VIN falls} 1300 1800 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1760 0 0 {name=CSLR W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1680 1730 0 0 {name=lCSLRt lab=SLR}
C {lab_pin.sym} 1680 1790 0 0 {name=lCSLRb lab=VSS}
T {CSLR CSL's twin on the replica's sense node, to VSS: both sense nodes settle alike at a mode change} 1720 1800 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1760 0 0 {name=CVB W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 1730 0 0 {name=lCVBt lab=VB}
C {lab_pin.sym} 2100 1790 0 0 {name=lCVBb lab=VSS}
T {CVB ~2 pF on VB: its step at a mode change spreads over ~20 us, no kick at the gate} 2140 1800 0 0 0.16 0.16 {}
