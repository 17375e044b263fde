# bunker-rail: design notes

Figures here are from the schematic (xschem netlists of the leaf cells with kit junction
areas and estimated wire loads), simulated with `signoff sim` at the corner named; the run
is named beside each figure. No figure here comes from a layout or from the model.

## Loop

Two-stage Miller amplifier: the ota (NMOS pair M1/M2 at 1.2 V, PMOS mirror M3/M4 of two
pass unit fingers each, tail of eight bias units, 2 uA) drives the pass gate; the PMOS pass device is the inverting second
stage. fb drives the diode side (M1), VREF the output side (M2): fb up raises the gate and
lowers the pass current. Cc = 45 pF (nine 5 pF MIM units) from the gate to VOUT through
Rz = 44.6 kohm of res_high_po (0.35 x 48 um), so the zero stays in the left half plane
(Rz > 1/gm_pass ~ 18 kohm at the 2 uA no-load current, also at 0.9x res at ff_hot).

Operating point at tt, 3.3 V, 100 uA (scratch deck of the whole macro, settled transient,
device values printed by ngspice, schematic): gm2 = 18.5 uS, gds2 = 9.8 nS, gds4 = 120 nS
(two fingers of 60 nS), so the first-stage gain A1 = gm2/(gds2 + gds4) = 142 (43.1 dB,
inside the plan's 40 to 46 dB); the pass device carries 102.0 uA with gm = 2.01 mS and gds =
10.0 uS. (The first cut had a 1 uA tail and one-finger M3/M4: gm2 = 9.36 uS, the same A1.)

## Balance condition and systematic offset

The balance condition of the two-stage amplifier (textbook op-amp chapter, section 6.5)
is applied to the pass stage: (W/L)pass/(W/L)M4 = Ipass/IM4 at the 100 uA mid-load point.
M3, M4 and every pass finger are the same 18/1 um unit, so they fall in one kit model bin
(the 5 V PMOS bins by width and length: 15 to 20 um and 1 to 2 um here), and the ratio is a
finger count: M4 is two fingers carrying 1 uA (half the 2 uA tail), 0.5 uA a finger, and
Ipass/IM4 = (100 uA load + 2 uA divider)/1 uA = 204 pass fingers / 2 M4 fingers. The pass
device is one kit instance of that finger with mult = 204 (the kit's mismatch scales with
mult); a single device with nf fingers selects its bin by its total width, a different bin
(ngspice refused W = 2000 nf = 200 at L = 0.5 as having no model bin, in a scratch deck),
so nf is not used.

With equal finger geometry VSG4 = VSGpass at equal current per finger, except for
channel-length modulation: VSD4 = VSG4 = 0.971 V while VSDpass = VIN - VOUT = 1.500 V at
3.3 V. In the manner of the textbook's Example 6.6-1 (section 6.6), with lambda taken as
each device's own output slope gds/ID at its operating point (M4: 0.125 /V, pass:
0.098 /V; mean 0.112 /V):

- at VSG4 the pass fingers would carry 1 + 0.112 x (1.500 - 0.971) = 1.059 times their
  share, 108.0 uA instead of 102.0 uA;
- to carry 102.0 uA the gate must rise by dVSG = 6.0 uA / gm_pass = 6.0 uA / 2.01 mS = 3.0 mV;
- referred to the input through A1 = 143: Vos = 3.0 mV / 143 = +0.021 mV (fb above VREF).

(These device figures are from the first cut's operating point with a 1 uA tail and
one-finger M4; with the 2 uA tail and two-finger M4 each finger's current, VSD4 = 0.971 V
(VIN - D1 = 3.300 - 2.329 V) and A1 = 142 are the same, so the hand figure is unchanged.)

Simulated (offset bench, sign-off run on the schematic at the first cut, no mismatch):
offset.sys_mv = -0.010 mV at tt, -0.176 mV at ss_cold (2.0 V, -40 C) and +0.345 mV at ff_hot
(5.5 V, 125 C); with the 2 uA tail and the gate drive: +0.003 / -0.165 / +0.673 mV (sign-off run on the
schematic at f8b4c1d) and +0.003 / -0.165 / +0.654 mV (sign-off run on the extracted core at
9fdbacf, README). At tt both the hand figure and the simulation lie within 0.03 mV of zero, where
effects the hand calculation leaves out (the pair's drain voltages, the mirror's own
output conductance at unequal currents) are of the same size. At ff_hot VSDpass = 3.7 V:
the same calculation gives 1 + 0.112 x 2.73 = 1.31, dVSG ~ 16 mV at the hotter corner's
gm, and ~0.1 to 0.4 mV at the input.

The first cut used a 10/0.5 um unit. Its output slope was four times larger (M4:
0.51 /V) and A1 was 37.5: sys_mv was +0.36 mV at tt but +3.9 mV at ff_hot, and the load
recovery at ff_hot 1.07% (doc/failures.md).

Away from the balance point the offset follows the pass current: at no load the pass
finger runs at 2/204 of M4's current density, at 1 mA at about 10 times it. Simulated
(offset bench, sign-off run at the first cut): offset.drift_mv (0 A minus 1 mA) = 2.28 mV at
tt, 1.70 mV at ss_cold, 6.08 mV at ff_hot (reported row); with the gate drive 2.45 / 1.74 /
7.20 mV (schematic at f8b4c1d), 2.45 / 1.74 / 7.19 mV (extracted core at 9fdbacf).

## Start-up clamp and transient gate drive

Operating points below are from a scratch deck of the whole macro (settled transient at
100 uA, device currents printed by ngspice) run with `signoff sim --schematic` at each corner
on the schematic as committed; they are not a sign-off figure.

- Start-up gate clamp (pass block): MIM CT (~1 pF) holds the clamp diode MCD's drain (BST)
  while VIN rises, so CT dVIN/dt flows through MCD and MCL (50 fingers of 4/1, 100 x MCD)
  copies it onto the gate: ~100 pF x dVIN/dt, about 1.7 x (Cc + Cgate) (47 pF extracted + ~12 pF). It acts only before
  the bias runs: the drive's leaker MLK (2 x 18/1 on the drive's PMOS bias node PR, ~70 x
  MRP's ~50 nA) then holds BST at VIN against CT dVIN/dt (0.35 uA at 0.35 V/us) with a
  tenfold margin, and draws nothing at BST = VIN (design review P2).
- Line drive (drive block), the budget of the architecture's "Transient gate drive": a VIN
  slope needs (Cc + Cgate,VOUT) dVIN/dt into the Cc side of Rz and the gate, both ways and
  with no dead band. The sense cap CSL is one Cc unit (5 pF), so its current is Cc/9 x
  dVIN/dt at every res/cap corner, and MNS (rise) and MCG (fall) split it as a translinear
  class-AB pair biased from the replica stack MRB1/MRB2: idle 7.0 / 3.3 / 14 nA each at tt /
  ss_cold / ff_hot, so a slope of either sign moves one of them out of its idle at once.
  The push mirror puts 9 x the rise current into RZM (9 x 5 pF = Cc: RZM and the gate rise
  together and no drive current crosses Rz, P1) and 1 x into the gate (its capacitance to
  VOUT; its capacitance to VIN needs none); the pull mirror takes 9 x the fall current from
  RZM. Both edges also move Cc's Miller current, Cc dVIN/dt ~16 uA, into VOUT, which the
  pass cannot sink at no load; MNOV (11 units on a rise, two more than the Cc share for the
  pass drains' junction coupling from VIN) and MPFV (9 units on a fall) return it at VOUT.
  With the gate following VIN at mid frequencies the drive is also a feed-forward: PSRR at
  1 kHz went from 24 to 29 dB (loop gain alone, R7) to 43 to 47 dB (sign-off run on the
  schematic at f8b4c1d; 42.8 to 47.0 dB on the extracted core at 9fdbacf, README).
- Idle at the gate (P4): the push and pull outputs each carry ~75 nA of idle at tt (9 or 10
  units of ~7.5 nA); they differ by ~2.4 nA, and with gm1 = 18.5 uS (tt) that alone is
  0.13 mV. The replica chain (the same devices with no sense cap) puts the same idle
  difference into the mirror's diode node D1, which sits at the gate's voltage at the
  balance point (2.329 V against 2.330 V at tt), so the ota sees no net standing current:
  sys_mv +0.00 / -0.16 / +0.67 mV at tt / ss_cold / ff_hot (sign-off run on the schematic at
  f8b4c1d; +0.00 / -0.16 / +0.65 mV on the extracted core at 9fdbacf).
- Tail: 2 uA (eight bias units). Start-up is slew-limited (t_171 x I_tail was 100 to
  120 us uA over 20 mismatch samples with the 1 uA tail, doc/crossings.md); with 2 uA it
  takes 40 to 79 us. M3 and M4 are two pass unit fingers each, so M4 still carries 0.5 uA a
  finger, the pass finger's current at 100 uA: the balance condition holds as before.
- Not covered: fast load events (release, 1 us load step) and the line rise at ff_hot; see
  doc/failures.md and signoff/pending.

## Sleep mode

Sleep keeps the domain regulated up to 100 uA, so we scale every standing current of the
loop by about the same factor and keep the loop's shape. The level shifter (ip/lshift)
gives SLP and SLPN in the VIN domain; it has no static current and reads active until
BOR_N is high, so the regulator starts and recovers from a brown-out in active mode.

| part | active | sleep | how |
|---|---|---|---|
| bias | 0.25 uA a branch | 1/8 | RS1..RS28 (7 R, the same unit as R1..R4) switched in by MSR; V(NS) stays n UT ln K |
| ota tail | 8 units, 2 uA | 2 units, ~62 nA | MTS opens the sources of M5C..H |
| divider | 7.2 Mohm string + 1.05 Mohm bleeder, ~2 uA | string alone, ~0.25 uA | MBL opens the bleeder |
| drive, leaker bias | MRN, ~50 nA | MRN + MRNL, ~50 nA | MRNL (7 x MRN) switched in by SLP (Q1) |
| drive, slope path | MRNQ, sensor idle ~7 nA | MRNQS alone, ~1/20 | MSWQ opens MRNQ |
| flag | ~70 nA | the same | its own sleep units (ip/bor) |

- Loop. The tail falls to 1/32 and the pass device's minimum current to 1/8, so the
  crossover falls to ~1 kHz while the output pole at no load falls to ~8 kHz; with
  1/gm_pass ~150 kohm against Rz the zero lies in the right half plane near 30 kHz, far
  above the crossover. The sleeploop bench shows 76.5 to 90.6 deg at the three corners (row
  sleep_phase_margin, run S of the datasheet: CI at b29ca6a, extracted core).
- Divider. We chose one tapped string for both modes with a switched bleeder: one trim law,
  and the flag's taps T0 and T3 carry current in both modes (Q3). The string's Thevenin
  resistance at FB is ~1.6 Mohm, a pole near the crossover that cost 17 deg at ff_hot, no
  load (scratch loop, schematic). CFF (42 x 42 um MIM, VOUT to FB) and CFB (25 x 25 um,
  FB to VSS) make the divider capacitive above ~30 kHz, which gave the margin back.
- Noise. The string's thermal noise at FB is sqrt(4kT x 1.6 Mohm) ~ 160 nV/rtHz, 1.5 x at
  VOUT, which would raise the divider's share from ~22 to ~57 uV rms (10 Hz to 100 kHz) if
  nothing shunted it; CFF does above ~30 kHz. The noise bench at ss_cold reads 42.6 uV rms
  (10 Hz to 100 kHz, 100 uA) against 37.9 uV rms for the 900 kohm string, the divider giving
  38.5 of 54.1 uV rms over 10 Hz to 1 MHz (datasheet, run N). At tt and ff_hot the kit gives
  the fully-on thick-oxide switches negative thermal noise and the bench fails, so we have no
  figure there.
- Mode changes. At nA idles the drive's sense node SL, which carries CSL (5 pF), settles
  in ~0.1 to 1 ms while the replica's sense node followed at once, so on entering sleep
  the replica's idle at D1 and the real one at the gate parted for ~1 ms: VOUT sagged
  ~50 mV (scratch, tt). CSLR, a twin of CSL on the replica's node (to VSS, so the replica
  still senses no slope), and CVB (~2 pF) on VB, which spreads the idle's step over ~20 us,
  leave ~10 mV at tt (scratch, schematic).
- Fast power-up (C1). During a 1 us ramp to 5.5 V the tap tree, supplied from VOUT, is
  still off while VOUT is low, so FB lagged VOUT and the loop saw the overshoot late: 2.47 to
  2.70 V (scratch, schematic of the landed design). CFF carries VOUT to FB at once; the
  same ramp peaks at 1.85 to 1.92 V (scratch) and the rows fastup_peak hold it.
- Tail boost. MTB1 and MTB2 copy the slope sensor's current (2 x) into the ota's tail on
  a VIN rise or fall, so the loop corrects the drive's residual faster: the active line
  rows at ff_hot and at 125 C, open since the drive landed, came inside 1.98 V in scratch
  runs (schematic). At 3 x the no-load line dip at ss_cold fell to 1.59 V.

## Level shifter and flag

- Level shifter (ip/lshift). SLEEP feeds an inverter supplied from VOUT whose trip sits
  near VOUT/2; a latch on the VOUT side holds the mode (it comes up active: CA ties A to
  VOUT at power-up) and a cross-coupled latch in the VIN domain gives SLP and SLPN. Nothing
  conducts at rest. The latch's set input is a NOR of SLEEP's complement and the flag's, so
  the regulator is active while BOR_N is low, and MBD (~2.5 nA from NBIAS) with CBD holds
  off sleep for ~0.3 ms after BOR_N rises, until VOUT has settled. Without that delay a
  start-up with SLEEP high entered sleep with the loop still slewing, VOUT stalled near the
  threshold and BOR_N chattered (11 edges at ss_cold).
- Flag (ip/bor). An NMOS pair compares T0 (0.7147 VOUT) with VREF while BOR_N is high and T3
  (0.7057 VOUT) while it is low, so it falls at VREF / 0.7147 = 1.679 V and rises at VREF /
  0.7057 = 1.700 V plus the pair's offset; a 6 us deglitch on the falling side (RD, CD) lets
  the in-window line dips pass and adds ~10 mV on the 1.8 V/ms slope. A stack of ten long
  devices gated by VREF holds the flag low below ~1.1 V of VREF (Q5). The flag draws ~70 nA
  from VOUT in both modes at tt (its design benches, the cell alone, schematic): its tail and its bias lines take sleep units switched by SLP.

## Trimmed spread over VIN and temperature

The trim removes the offset at 27 C and 3.3 V; what is left is each die's drift. We ran 40
mismatch samples of the whole macro at tt (scratch decks, schematic, op at 27 C / 3.3 V and
at -40 / 125 C x 2.0 / 5.5 V, 100 uA) with and without the drive's idle (VB held off):

| drive idle | sigma of the trimmed error at 125 C, 5.5 V | at -40 C, 2.0 V | worst of 40 |
|---|---|---|---|
| as designed | 0.139 % | 0.078 % | 0.379 % |
| half | 0.079 % | 0.042 % | 0.286 % |
| off | 0.005 % | 0.006 % | 0.138 % |

The drive's push and pull idles and their replica at D1 cancel only on average: each of the
38 output units mismatches by ~10% in weak inversion, and the residual, a few nA into the
gate or D1, is read as offset through gm1. The idle grows ~3x from 27 to 125 C and with VIN
at 5.5 V (the sensor's common-gate device sees VIN less a diode), so the residual the trim
removed at 27 C / 3.3 V returns. Halving the idle halves the drift but lifts the line peaks
at ff_hot by ~25 mV (scratch), and a lower idle broke the no-load line dips at tt and
ss_cold; we kept the idle. Larger output units (sigma / sqrt(area)) are the mend that costs
no speed; they change every row of the drive's layout and are left for its redraw.
