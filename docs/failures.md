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

## Line step still overshoots (open)
- Symptom: linestep bench (regulating at 2.0 V, 100 uA; VIN to 3.3 V at 0.33 V/us):
  VOUT peaks at 2.44 V at tt, 2.62 V at ss_cold, 2.27 V at ff_hot (`signoff sim`, schematic,
  50 ns maximum step; limit 1.98 V).
- Cause: at rest the leaker returns the clamp node BST to VIN, so VIN must rise by about
  |Vt| before the clamp's diode conducts; the booster fires at fb - VREF ~ 40 mV but its
  output node YB carries the gates of 100 MPB copies and slews too slowly at 0.25 uA, and
  it rings (the peak read with ngspice's default time step differed by up to 0.08 V, so the
  deck now fixes a 50 ns maximum step).
- Attempts recorded so far (scratch copies, first-cut 10/0.5 um unit unless said):
  1. Booster with a voltage-mode output (YB driving a PMOS pull-up): 2.06 V at tt with an
     ideal stand-in bias, then ringing down to 1.39 V (see above).
  2. Current-mode booster (the present one) with smaller MPB devices: 2.11 V at tt (stand-in
     bias), 2.44 V with the real blocks and the 18/1 unit.
  3. Feed-forward slope booster without dead band (docs/attempts/line_step_feedforward.diff:
     a 2 pF MIM from VIN into a biased NMOS sense diode, copied onto BST and into the Cc side
     of Rz; the start-up clamp moved to an internal node with a gate-controlled leaker):
     1.91 / 1.91 / 1.92 V at tt / ss_cold / ff_hot on the first-cut unit, but startup
     t_171 at ss_cold rose from 154 to 187 us (limit 200 us), and the present 18/1 unit
     already takes 168 us there; iq +0.25 uA. Not merged: the start-up row would lose its
     margin. A faster release of the clamp or a larger tail would be needed with it.
- Fix: not found yet; the row line_step_peak stands in signoff/pending.
