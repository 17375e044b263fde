# Design failures

Each entry: symptom, cause, fix. Figures are from the schematic (`signoff sim`, corner named)
or from scratch decks of the blocks run with ngspice 45 during design.

## Booster mirror copied the ota's diode current several times over
- Symptom: after a 10 us start-up ramp VOUT settled at 1.749 V instead of 1.80 V (tt,
  scratch deck with the first booster); the clamp node BST sat 0.8 V below VIN.
- Cause: the first overshoot booster mirrored the ota's M3 diode (10/0.5 um) into a
  threshold sink with a copy whose drain sat near 0 V: at VSD = 3.3 V instead of 0.87 V the
  short 5 V PMOS in weak inversion carries several times M3's current (drain-induced barrier
  lowering), so the booster fired at rest and held the gate up.
- Fix: the booster got its own comparator pair (MC1/MC2) with long (L = 4 um) mirror
  devices for its 1:3 threshold, and only a diode-and-copy output stage.

## Voltage-mode booster rang and undershot
- Symptom: with the comparator output YB driving a PMOS pull-up directly, a VIN step
  2.0 -> 3.3 V at 0.33 V/us made VOUT ring between 1.39 V and 1.96 V (tt, scratch deck).
- Cause: a switch with no current limit; the gate was slammed to VIN and released.
- Fix: current-mode output (MPX diode takes I(MC1) - 3 I(MC2), MPB copies it 100 x).

## Operating-point benches found code 0
- Symptom: loop bench VOUT at the operating point 1.688 V (tt).
- Cause: the TRIM4 source was a PWL starting at 0 V, so `.op` saw code 0 (tap T0).
- Fix: the TRIM pins are DC levels in benches/pins_code16.sp (static levels of the
  always-on domain).

## Systematic offset and load regulation at 5.5 V
- Symptom: sign-off run on the schematic with the first 10/0.5 um pass unit: offset.sys_mv
  = +3.92 mV at ff_hot (limit +-1 mV) and ramp.recovery_pct = 1.07% there (limit 1%).
- Cause: at L = 0.5 um the unit's output slope gds/ID was ~0.5 /V; at 5.5 V the pass device
  sits at VSD = 3.7 V against M4's 0.9 V, and the first-stage gain was only 37.5.
- Fix: unit finger 18/1 um for M3, M4 and the 204 pass fingers: slope ~0.1 /V, A1 = 143.
  Sign-off run: sys_mv -0.18 / -0.01 / +0.35 mV and recovery 0.10 / 0.14 / 0.35% at
  ss_cold / tt / ff_hot.

## Bias current rose with VIN at ff_hot (bias cell)
- Symptom: bias bench at ff_hot with the 1 ms ramp: delay_us = +42.8 us (limit 20 us).
- Cause: at 5.5 V the K = 4 NMOS and the PMOS mirror output see ~4.5 V; impact ionisation,
  DIBL and output conductance raised the current by 7% between 5.06 and 5.5 V, so 90% of
  the final value came late.
- Fix: PMOS cascode M4K on the mirror node, NMOS cascode M2K under a clamped gate VC
  (three diode-connected 0.42/8 NMOS), and injector MS3 to lift VC at start-up.
  Bias bench at ff_hot, 1 ms: delay_us = -15.4 us.

## Line step overshoot (first design, superseded by the drive)
- Symptom: linestep bench (regulating at 2.0 V, 100 uA; VIN to 3.3 V at 0.33 V/us):
  VOUT peaked at 2.44 V at tt, 2.62 V at ss_cold, 2.27 V at ff_hot (`signoff sim`, schematic,
  50 ns maximum step; limit 1.98 V), then dipped to 0.80 V (tt, 125 C, res high).
- Cause: at rest the leaker returned the clamp node BST to VIN, so VIN had to rise by about
  |Vt| before the clamp's diode conducted; the booster fired at fb - VREF ~ 40 mV but its
  output node YB carried the gates of 100 MPB copies and slewed too slowly, and it rang.
- Attempts on the first design (scratch copies, first-cut 10/0.5 um unit unless said):
  1. Booster with a voltage-mode output (YB driving a PMOS pull-up): 2.06 V at tt with an
     ideal stand-in bias, then ringing down to 1.39 V.
  2. Current-mode booster with smaller MPB devices: 2.11 V at tt (stand-in bias), 2.44 V
     with the real blocks and the 18/1 unit.
  3. Feed-forward slope booster without dead band (doc/attempts/line_step_feedforward.diff):
     1.91 / 1.91 / 1.92 V at tt / ss_cold / ff_hot on the first-cut unit, but startup t_171
     at ss_cold rose from 154 to 187 us; not merged.
- Fix: the transient gate drive below (leaf cell drive).

## Transient gate drive: what was tried
Runs in this section: a scratch prototype of the core (hand-typed SPICE of the same kit
devices as the schematics, with the schematics' wire loads) under `signoff sim` on a scratch
copy of the configuration, schematic level, tt unless said. Bench names are scratch copies of
the line (VIN 2.0 -> 5.5 -> 2.0 V in 10 us), release/loadstep and startup decks.

- Slope path into RZM alone. Symptom: line bench at 0 A, VOUT rose to 3.00 V on the rising
  edge while the pass was off (VSG 0.07 V). Cause: with RZM and the gate following VIN, Cc's
  Miller current Cc dVIN/dt (~16 uA) flows into VOUT, and at no load nothing sinks it (the
  pass only sources, the divider takes 2 uA). Fix: the drive returns that current at VOUT
  (MNOV on a rise, MPFV on a fall), one copy for each Cc unit.
- Tail boost from a VOUT slope sensor (class-AB MIM sensor on VOUT adding up to 30 x its
  current to the ota's tail). Symptom: load step 10 uA -> 1 mA: VOUT rang between 1.48 and
  1.85 V with a period of ~0.2 us (minimum 1.47 V). Cause: gm1 follows the tail, so while the
  boost is on the loop's crossover moves far past the output pole; the ringing keeps the
  sensor busy. Not kept.
- Leaker of the start-up clamp biased from the ota's mirror node D1. Symptom: startup t_171 at
  tt rose from 114 to 172 us. Cause: while VOUT is low fb < VREF, M1 carries nothing, D1 sits
  near VIN and the leaker is off, so the clamp held the gate up for 150 us. Fix: the leaker
  MLK is biased from the drive's own PMOS bias node PR.
- Idle of the class-AB outputs. Symptom: sys_mv +2.66 mV at tt with a 1 pF sensor and a mirror
  gain of 48, +1.33 mV with 2 pF and 24. Cause: the push and pull outputs' idle currents
  (gain x sensor idle) do not match (drain-induced barrier lowering at unequal VDS), and
  every nA at the gate is 0.1 mV with gm1 ~ 9 uS. Fix: a 5 pF sensor (one Cc unit) with a
  gain of 9, and a replica of the output chain without its sense cap whose idle goes into D1
  (at balance D1 sits at the gate's voltage): +0.00 mV at tt.
- Tail of 1.5 uA for start-up. Symptom: sys_mv +1.02 mV at ff_hot (+0.90 mV with the drive
  removed). Cause: the balance condition (pass/M4 = Ipass/IM4 at 100 uA) no longer held with
  0.75 uA in a one-finger M4. Fix: 2 uA tail with M3 and M4 of two unit fingers each, so M4
  again carries 0.5 uA a finger: +0.63 mV at ff_hot, start-up 60 / 80 / 41 us (tt / ss_cold /
  ff_hot).
- Start-up clamp fired during a line rise. Symptom: line bench at ss_cold, 1 mA: VOUT fell to
  -0.06 V and the gate went to VIN. Cause: the leaker's bias node PR could not follow
  0.35 V/us at -40 C, so BST lagged VIN and the clamp diode conducted (P2). Fix: CT from 2 to
  1 pF, MCL fingers from 2 to 4 um (clamp gain kept at 100 pF), two leaker fingers: the
  line bench's minimum at ss_cold became 1.66 V.
- Gate share on the pull side. Symptom: line bench at 0 A, VOUT rose to 1.99 V after the
  falling edge. Cause: the gate's capacitance is nearly all to VIN, so one pull unit on the
  gate over-pulled it (VSG +60 mV, ~7 uA from the pass into VOUT). Fix: no gate unit on the
  pull side: 1.90 V.
- Sensor idle. A higher idle starts the drive sooner on an edge (the sense node swings less):
  line peak at tt 2.008 -> 1.966 V (1 mA) going from ~2.5 to ~7 nA; at ~10 nA iq at tt was
  4.97 uA, too near the 5 uA stretch row, so ~7 nA was kept (4.83 uA).

## Line rise at ff_hot (open)
- Symptom: line and linestep benches at ff_hot: VOUT peaks at 1.986 V (line, 0 A), 1.988 V
  (line, 1 mA) and 1.991 V (linestep), against 1.98 V; tt and ss_cold pass (1.97 / 1.95 V).
- Cause: the peak comes in the first 1.5 us of the rise: the sense node must swing from its
  idle to its signal level (0.39 to 0.77 V at 125 C) before the drive acts, and meanwhile
  the gate lags VIN through Rz x Cgs; at 1 mA a 2 mV lag is ~30 uA more from the pass.
- Attempts recorded (ff_hot; (1) is the committed schematic at 8ab98e0, `signoff sim`, the others the scratch prototype): (1) sensor idle ~2.5 nA with a pull gate unit: 2.037 / 2.036 V
  (line 0 A / 1 mA), 2.039 V (linestep); (2) idle ~7 nA and no pull gate unit: 1.986 /
  1.988 / 1.991 V (kept); (3) sense devices W = 8 instead of 4: 1.994 / 1.997 / 2.000 V
  (more capacitance on the sense node); (4) one more VOUT return unit: 1.976 / 1.989 /
  1.991 V. The rows stay in signoff/pending with their best figures.

## Line events at 125 C with slow devices (open, from the crossings)
- Symptom: doc/crossings.md: on the extracted core the line bench at ss, 2.0 V, 125 C, 1 mA
  dips to 1.578 V and peaks at 2.022 V; linestep peaks at 2.028 V (limits 1.62 / 1.98 V).
  Kept as own rows line_dip_hot, line_peak_hot, line_step_peak_hot (tt and ss_cold at 125 C).
- Cause (read from the crossing run's line.dat, ss_2v0_hot, 1 mA): through the first 1.2 us
  of the falling edge VSG stays at 0.97 to 0.98 V, so the gate does follow VIN (through
  Cgs); it drags RZM down through Rz, and Cc pulls ~16 uA out of VOUT before the VOUT return
  MPFV, driven from the sense node, has started. The rising edge has the same timing.
- Attempt recorded (scratch prototype, ss_cold at 125 C, 1 mA): a passive MIM from VIN to the
  gate, to tie the gate to VIN without delay: 2.015 / 1.597 V (max / min) without it,
  2.017 / 1.597 V with 5 pF, 2.019 / 1.593 V with 10 pF: no gain, as the waveform says.
  With the line rows at ff_hot (above), four attempts on this start lag are recorded.

## Fast load events (open)
- Symptom: release bench (1 mA -> 0 in 1 us): VOUT peaks at 2.06 / 1.99 / 2.12 V (tt /
  ss_cold / ff_hot) and dips to 1.60 V at tt; loadstep bench (10 uA -> 1 mA in 1 us): VOUT
  falls to 1.49 / 1.54 / 1.42 V (limit window 1.62 to 1.98 V).
- Cause: the gate must move ~0.3 V within a few hundred ns; the only fast path from VOUT to
  the gate is the Miller network, slowed by Rz Cgs ~0.3 us, and the ota moves the gate at
  2 uA / (Cgate + Cc).
- Attempts recorded (scratch prototype, tt): (1) tail boost from a VOUT slope sensor: load
  step minimum 1.47 V with ringing (above); (2) a 5 pF MIM from VOUT straight to the gate (a
  Miller path without Rz; its zero at gm/Cf lies above 1 MHz): load step minimum 1.47 ->
  1.56 V, release peak unchanged (2.09 V), start-up +12 us, not kept; (3) the same with Rz
  reduced to 30 kohm: 1.57 V and 2.09 V, phase margin -4 deg; (4) a class-AB VOUT slope
  sensor driving the gate directly (one 5 pF MIM from VOUT to a VSS-referenced diode and
  common-gate pair, idle ~7 nA as in the drive, PMOS push and NMOS pull mirrors of gain N
  into the gate; no idle replica): schematic core at tt in a scratch copy (`signoff sim` on
  a configuration listing ota, pass and drive as schematics), base without it 1.489 V
  (loadstep) and 2.059 / 1.608 V (release peak / dip). N = 1: 1.529 V, 2.049 / 1.634 V;
  N = 4: 1.562 V, 2.046 / 1.669 V, sys_offset +1.24 mV, smallstep ring 21.7%, start-up
  61.9 us; N = 10: 1.596 V, 2.043 / 1.716 V, sys_offset +3.51 mV (the push and pull idles
  do not cancel), ring 22.2%. It lifts the step's dip by ~0.1 V and clears the release dip,
  but the release peak stays: the gate, pushed up, couples back into VOUT through Rz and Cc
  (a third of its swing), as the line drive's Miller return had to undo. Not kept: it needs
  an idle replica into D1, a Miller return at VOUT and a layout of the core; the direction
  is recorded for that work. The rows stay in signoff/pending with their best figures.

## Loop bench sweep started above the dominant pole (R1)
- Symptom: no phase margin printed at ss, 5.5 V, -40 C, 1 mA (phase at 1 Hz -62 deg).
- Cause: DC loop gain ~90 dB puts the dominant pole at 0.5 to 0.9 Hz, below the 1 Hz start,
  and the measurement rightly rejects a curve whose lowest point is already turning.
- Fix: the sweep starts at 1 mHz (benches/loop.sp); the check is kept.

## Start-up under mismatch at ss_cold (previous design)
- Symptom: startup t_171 at ss_cold over 20 mismatch samples: 121.6 to 212.7 us (sample 18
  over the 200 us limit), with the 1 uA tail (doc/crossings.md, earlier record).
- Cause: start-up is slew-limited (t_171 x I_tail ~ 100 to 120 us uA for every sample), and
  the tail follows the bias current's mismatch spread (0.71x to 1.15x at ss_cold).
- Fix: 2 uA tail (see above); t_171 at ss_cold is now 80 us nominal.

## Layout dummies counted as devices
- Symptom: the first LVS of the drawn core found one extra nfet and two extra pfets.
- Cause: end dummies had drain and source on the neighbour's strip but the gate on the rail,
  so LVS did not drop them as shorted devices.
- Fix: each dummy's gate joined to its outer strip.

## Clamp node routed onto a MIM bottom-plate strip (layout)
- Symptom: LVS of the drawn core put the leaker MLK's drain on VSS.
- Cause: the metal4 run of BST ended on the right-hand metal4 strip of the CT cell, which is
  that cell's bottom-plate (metal3) contact, tied to VSS, not its top plate.
- Fix: BST is routed over CT onto the top plate (layout/core.tcl).

## Model: a false operating point above VIN
- Symptom: the first compiled model (tests/test_model_va.py, closed loop at 100 uA, code 16)
  found its operating point at VOUT = 11.15 V with VIN at 3.3 V.
- Cause: the pass law's channel-length factor was (1 + lambda VSD); with VSD negative it
  turned negative and flipped the sign of the reverse current, so a large reverse VSD made a
  forward current again.
- Fix: (1 + lambda |VSD|) in model/bunker_rail.va and model/fit.py alike (the device is
  symmetric); the test now finds 1.80 V and the code steps.

## Model bench: DC sweeps fell back to gmin stepping
- Symptom: the model bench's pass and first-stage sweeps took 5 min at tt (every point of the
  sweep started gmin stepping).
- Cause: `set ngbehavior=hsa` (the .spiceinit that signoff gives its decks) on these DC sweeps
  of the extracted core; without it the same sweep converges point to point.
- Fix: the bench's DC sweeps run without that line (the currents of the pass gate sweep
  agreed within 0.1% both ways, tt, 401 points); its AC and ramp runs keep signoff's
  .spiceinit. The bench takes ~45 s a corner.

## Sleep loop's operating point found the wrong state
- Symptom: the sleeploop bench's `.op` came out in active mode, or at VOUT 0.92 V at
  ss_cold (gmin and source stepping failed), or at 1.9 to 2.0 V at 100 uA.
- Cause: the level shifter, the flag and the bias each have more than one DC state; an
  ideal 100 uA sink from t = 0 pulled VOUT negative in the operating point's own power-up.
- Fix: the deck finds its operating point by a 4 ms transient with the supplies ramped over
  1 ms (ngspice's optran), SLEEP high from t = 0; the load collapses below ~0.2 V as in the
  transient decks; the post checks SLP / VIN at the operating point against the mode.

## Sleep current at ff_hot over 1 uA, VOUT in sleep 0.76% low
- Symptom: sleep bench at ff_hot: 1.046 uA and a sleep-minus-active shift of -0.76% at
  100 uA (tt 0.64 uA, -0.22%).
- Cause: the slope path's idle in sleep came from a narrow device (1.3/2) whose current
  fell only 2 to 3 times when NBIAS fell eightfold; at 5.5 V and 125 C the push and pull
  outputs idled at 40 to 53 nA, as much as the sleep tail, and their imbalance at the gate
  and at D1, whose voltages part in sleep, set the offset.
- Fix: MRNQ is switched off in sleep and a weak long device (MRNQS, 2/16) keeps ~1/20 of
  the idle: 0.72 uA and VOUT within 0.5% at ff_hot (scratch, schematic). With no idle at
  all the pull path is dead and a VIN fall in sleep took VOUT to -0.15 V.

## Mode changes moved VOUT by tens of mV for up to 1 ms
- Symptom: entering sleep at 10 uA, VOUT sagged to 1.75 V and came back in ~1 ms; leaving
  it, VOUT rose to 1.83 V (1.865 V with the sleep idle switch) 10 us later, where the
  wake-up load ramp starts, so wake_ramp_recovery read 1.7% (tt, schematic).
- Cause: the sense node SL carries CSL (5 pF) and settles slowly at nA idles, while the
  replica's sense node had almost no capacitance and followed VB at once; at the exit VB
  stepped in ~2 us and kicked the push side.
- Fix: CSLR on the replica's sense node, CVB on VB: 1.792 to 1.806 V at tt (scratch).

## FB pole of the 7.2 Mohm string
- Symptom: phase margin at ff_hot, no load, fell from 64.6 to 47.1 deg (scratch loop).
- Cause: the string's ~1.6 Mohm at FB against FB's own ~0.2 pF.
- Fix: CFF / CFB, twice FB's lower leg: 64.7 deg at ff_hot (scratch loop, schematic).

## Tail boost at 3 x
- Symptom: with the sensor's current copied 3 x into the tail, the no-load line dip at
  ss_cold fell to 1.587 V (1.625 V at 2 x).
- Cause: on the rise the boosted ota pulls the gate up faster than the drive's Miller
  return can follow at no load.
- Fix: 2 x.

## Level shifter stayed in sleep as VOUT fell
- Symptom: with SLEEP tied to VOUT, the shifter held sleep while VOUT fell to 0 (all
  corners, scratch).
- Cause: its VOUT-side latch holds its state without a supply-level reference.
- Fix: the latch's set input is a NOR of SLEEP's complement and the flag's: the shifter
  reads active whenever BOR_N is low, so a brown-out ends in active mode.

## Line events in sleep (open)
- Symptom: line bench in sleep, VIN 2.0 -> 5.5 -> 2.0 V in 10 us edges: VOUT 1.23 to
  2.33 V; linestep in sleep: 2.1 to 2.3 V (schematic, scratch).
- Cause: the sleep loop crosses over at ~1 kHz. On the rise the gate lags by ~10 mV in the
  first microsecond (+35 uA at 100 uA into 100 pF); after the edge the pass moves from
  near triode at 2.0 V to saturation at 5.5 V and needs a different gate voltage, which the
  62 nA tail sets over ~100 us while VOUT sags.
- Attempts recorded (scratch, schematic, tt at 100 uA unless said): (1) slope idle scaled
  with the bias: 2.14 / 1.31 V (max / min); (2) the active idle kept in sleep: 2.06 /
  1.47 V, and 0.74 uA sleep current at tt; (3) the tail boost from the sensor (1 x):
  2.14 / 1.37 V; (4) the sleep idle on a weak long device (kept for Q4): 2.20 / 1.23 V,
  0.65 V at ff_hot. The rows stay in signoff/pending; a faster sleep loop costs current
  that Q4 does not leave.

## Model: the slope drive's one-pole law stopped fitting
- Symptom: the model bench failed at tt: "drive: one-pole law misses the data by 0.152
  (relative rms)" (bound 0.15), after the sleep idle moved to MRNQS.
- Cause: at the sleep idle (~0.3 nA) the sensor's pole fell to ~200 Hz, and above it the
  drive's own current died away while the pass device's and the output mirrors' direct
  capacitive answers to VIN stayed: the law had no term for them.
- Fix: I = jw (K / (1 + jw taud) + Cd) for each node, in both modes, and a check that the
  pole lies near the fitted band (doc/model.md).

## Noise bench at tt and ff_hot reads nan
- Symptom: noise bench at tt and ff_hot: "onoise_total.m.xdut.xbias.xmsr... = -nan".
- Cause: the kit's model gives a fully-on nfet_g5v0d10v5 negative thermal noise; the sleep
  mode added four such switches (MSR, MTS, MBL, MSWQ) that are on in active mode.
- Fix: none in the circuit yet; the bench refuses the figure, the datasheet gives ss_cold,
  where the figure is valid.

## Slope path's idle on the drawn core 2.6 x the schematic's
- Symptom: iq 5.42 uA on the extracted core against 4.90 uA on the schematic (tt).
- Cause: MRQ was W = 4 in the schematic but drawn as four 1/2 fingers of MRPQ's size; a
  narrow finger carries more than a quarter of a 4 um device, so the drawn mirror gave
  ~130 nA into VB against 50 nA.
- Fix: the schematic names the fingers (W = 1, mult = 2), MRQ is two fingers and MRNQ the
  minimum width: 4.86 uA (run S).

## VOUT overshoot on VIN's return from a sag in dropout (open)
- Symptom: brownout bench (VIN 3.3 V down to 1.3 to 1.9 V in 10 us, held 200 us, back in
  10 us): VOUT peaked at 2.360 V at tt with no load after a sag to 1.75 V, 2.251 V at
  100 uA (signoff sim, extracted core at faa560c); the startup row allows 1.90 V.
- Cause: in the sag the loop is saturated and the ota pulls the gate to its floor (tt,
  1.6 V, 100 uA: VSG 1.38 V against 0.97 V once regulating at 3.3 V). The pass keeps that
  excess drive while VIN comes back, so VOUT follows VIN until the ota has lifted the gate
  by the excess at its tail current. The start-up clamp stays disarmed: the bias runs down
  to ~1.2 V of VIN, so the leaker holds BST at VIN.
- Attempts 1 to 4 in scratch decks of the extracted core with devices added to its netlist
  (ngspice 45 with signoff's start-up file; sags to 1.3 / 1.6 / 1.75 V at 0 / 100 uA /
  1 mA; the worst peak over tt, ss_cold and ff_hot unless said), the fifth drawn:
  1. A PMOS from VOUT to the gate, gate on the leaker's bias node PR, well at VIN (its
     current falls e-fold per UT of VSD): 2.17 V (100 um), 2.02 V (200 um), 1.96 V (400 um,
     tt) down to 1.92 V (800 um); its gate capacitance on PR delayed the leaker, and the
     start-up at ss_cold, 1 mA, slowed from 73 to ~170 us.
  2. The same PMOS on a diode node of its own (PA, 50 nA): 1.93 V, but a symmetric device
     also conducts from the gate into VOUT whenever the gate sits within ~0.1 V of VIN: the
     fastup peak at ff_hot rose from 1.965 to 2.010 V.
  3. The start-up clamp re-armed by a VSD sensor pulling BST down: 1.80 to 1.89 V at tt, but
     with no load in the sag the clamp lifted the gate, Cc kicked VOUT above VIN, and the
     loop relaxed between 1.31 and 1.83 V with BOR_N pulsing. Re-arming the clamp by cutting
     the leaker alone leaves BST at VIN, and the clamp diode conducts only after VIN has
     risen by ~0.6 V, after the peak.
  4. The VSD sensor's current mirrored out of D1 (M4 lifts the gate, no path from the gate
     into VOUT): 1.89 to 1.92 V with a gain of 3; at ss_cold the line bench's falling edge
     (VIN back to 2.0 V, where VSD dips to tens of mV) then pulsed BOR_N twice and the
     release dip fell from 1.751 to 1.553 V; with the gain cut to 1 the sags peaked at
     2.12 V again.
  5. Attempt 4 with a filter, drawn into the core and run in CI at db39f0b (`.ci/run` on a
     clean clone): MAS (9 x 10/2 PMOS, source VOUT, well VIN, gate on a 50 nA diode) into a
     nanoamp diode with ~2 pF (MAF, CAF), out of D1 through one 10/2 (MAZ). The sags in
     dropout peaked at 1.836 to 1.875 V at the three corners (the row met), but met rows
     broke: line_dip 1.593 V at ff_hot and line_dip_hot 1.560 V (ss, 125 C), both at no load,
     line_flag 2 edges at tt, bor_falls_sleep and bor_rises_sleep 2 edges at ff_hot, and
     the trim and codes benches at ss_cold no longer settled at VIN 2.0 V, -40 C (VOUT moved
     0.69 mV over the last window). At no load VOUT also dipped on entering a sag (0.82 V at
     ss_cold for a sag to 1.3 V) as the sensor, with VSD negative, lifted the gate at once.
- Why it stays open: the sensor's threshold is UT ln(gain), so it scales with temperature
  (~80 mV at 27 C, ~110 mV at 125 C), while at VIN 2.0 V the loop regulates with VSD
  0.2 V and line and load edges take VSD to tens of mV. No threshold we tried both clears
  those edges at 125 C and catches a sag at -40 C; the filter that separated them by time
  is what left the ss_cold runs unsettled. The next step we see is a sensor referred to the
  pass's own saturation (a replica finger) instead of to a fixed VSD, with its lift capped a
  little above the tail. Not in the circuit; the row stays in signoff/pending.

## VIN's return from the edge of dropout (open)
- Symptom: brownout bench, sag to 1.9 V: VOUT peaks at 1.93 V at tt at every load
  (limit 1.90 V; signoff sim, extracted core at faa560c). The same bench with the sag at
  2.0 V, inside the supply range, peaks at 1.92 to 1.93 V (scratch).
- Cause: at 1.9 V the loop still regulates with VSD ~0.1 V, the pass at the edge of triode.
  As VIN rises the pass leaves triode (+7% of its current at constant VSG between VSD 0.1
  and 0.2 V, tt) while the slope drive lags VIN in the first ~0.3 us (VSG +5 mV), so VOUT
  rises ~130 mV before the ota and the drive catch it: the line-step overshoot of the
  line_step_peak row (1.936 to 1.977 V at 0.33 V/us, limit 1.98 V), seen against 1.90 V.
- Attempts: (1) the filtered anti-saturation path of attempt 5 above, which barely acts at
  VSD 0.1 V: 1.891 to 1.913 V over the corners and loads (CI at db39f0b, drawn core); scratch
  decks of the extracted core for the others: (2) the slope sensor's idle raised by a third (MRQ three
  fingers): 1.918 V at tt, 100 uA, against 1.928 V, at +1.6 mV of offset at ss_cold, 1 mA;
  (3) the tail boost removed: 1.936 V at tt, worse. The row stays in signoff/pending with
  its best figure; the start lag is the one recorded for the line rows at 125 C.
