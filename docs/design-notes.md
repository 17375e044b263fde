# bunker-rail: design notes

Figures here are from the schematic (xschem netlists of the leaf cells with kit junction
areas and estimated wire loads), simulated with `signoff sim` at the corner named; the run
is named beside each figure. No figure here comes from a layout or from the model.

## Loop

Two-stage Miller amplifier: the ota (NMOS pair M1/M2 at 1.2 V, PMOS mirror M3/M4, tail of
four bias units, 1 uA) drives the pass gate; the PMOS pass device is the inverting second
stage. fb drives the diode side (M1), VREF the output side (M2): fb up raises the gate and
lowers the pass current. Cc = 45 pF (nine 5 pF MIM units) from the gate to VOUT through
Rz = 44.6 kohm of res_high_po (0.35 x 48 um), so the zero stays in the left half plane
(Rz > 1/gm_pass ~ 18 kohm at the 2 uA no-load current, also at 0.9x res at ff_hot).

Operating point at tt, 3.3 V, 100 uA (loop bench deck, `.op`, device values printed from
ngspice): gm2 = 9.45 uS, gds2 = 5.4 nS, gds4 = 0.246 uS, so the first-stage gain
A1 = gm2/(gds2 + gds4) = 37.5 (31.5 dB), below the plan's ~40 to 46 dB because the L = 0.5 um
mirror device is short; the pass device carries 102 uA with gm = 1.90 mS and gds = 43.7 uS.

## Balance condition and systematic offset

The balance condition of the two-stage amplifier (textbook op-amp chapter, section 6.5)
is applied to the pass stage: (W/L)pass/(W/L)M4 = Ipass/IM4 at the 100 uA mid-load point.
M3, M4 and every pass finger are the same 10/0.5 um unit (one kit model bin: at L = 0.5 um
the 5 V PMOS bins by width, 7 to 15 um here), so the ratio is a finger count:
Ipass/IM4 = (100 uA load + 2 uA divider)/0.5 uA = 204 fingers. The pass device is one kit
instance of that finger with mult = 204 (the kit's mismatch scales with mult); a single
device with nf = 204 would select the kit's bin by its total width (2 mm), a different bin,
so nf is not used (ngspice refused W = 2000 nf = 200 as having no model bin; run in a
scratch deck).

With equal finger geometry, VSG4 = VSGpass at equal current per finger, except for
channel-length modulation: VSD4 = VSG4 = 0.868 V while VSDpass = VIN - VOUT = 1.50 V at
3.3 V. In the manner of the textbook's Example 6.6-1 (section 6.6), with lambda taken as
each device's own output slope gds/ID at its operating point (M4: 0.51 /V, pass:
0.43 /V; mean 0.47 /V):

- at VSG4 the pass fingers would carry (1 + 0.47 x (1.50 - 0.868)) = 1.30 times their
  share, 132 uA instead of 102 uA;
- to carry 102 uA the gate must rise by dVSG = 30 uA / gm_pass = 30 uA / 1.90 mS = 15.9 mV;
- referred to the input through A1 = 37.5: Vos = 15.9 mV / 37.5 = +0.42 mV, of the sign
  fb above VREF (the gate must be raised).

Simulated (offset bench, tt, schematic, no mismatch): offset.sys_mv = +0.363 mV. The hand
figure is within 20% of it; the linear lambda model overstates a short device's current
change over 0.63 V.

Away from the balance point the offset follows the pass current: at no load the pass
finger runs at 2/204 of M4's current density, at 1 mA at about 10 times it. Simulated
(offset bench, tt): +5.90 mV at 0 A, -3.15 mV at 1 mA, offset.drift_mv = 9.06 mV
(reported row). At ff_hot (5.5 V, 125 C) the pass device's VSD is 3.7 V and the no-load
offset grows (whole bench, ff_hot: VOUT 1.824 V at 0 A).

## Start-up and overshoot protection

- Start-up gate clamp (pass block): MIM CT (2 pF) holds the clamp diode MCD's drain (BST)
  while VIN rises, so CT dVIN/dt flows through MCD and MCL copies it 50 times onto the
  gate: 100 pF x dVIN/dt, twice Cc + Cgate. From 0 V (bias not yet up) BST starts at 0, so
  the clamp holds the gate at VIN during a fast ramp; it draws nothing at rest, where the
  ota's leaker MLK (a ~nA copy of the booster comparator's current) returns BST to VIN.
- Overshoot booster (ota): comparator pair MC1/MC2 with one bias unit of tail; MPX takes
  I(MC1) - 3 I(MC2) once positive (fb - VREF > nUT ln 3 ~ 40 mV, VOUT ~ 1.86 V at code 16)
  and MPB copies it 100 times onto the gate. It draws no current from VIN at rest besides
  its 0.25 uA tail.
- What is not covered: a VIN rise while regulating (linestep bench) still overshoots; see
  docs/failures.md and signoff/pending.
