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

Operating point at tt, 3.3 V, 100 uA (the loop bench's deck from the sign-off run, `.op` at
100 uA, device values printed by ngspice): gm2 = 9.36 uS, gds2 = 5.5 nS, gds4 = 60.0 nS, so
the first-stage gain A1 = gm2/(gds2 + gds4) = 143 (43.1 dB, inside the plan's 40 to 46 dB);
the pass device carries 102.0 uA with gm = 2.01 mS and gds = 10.0 uS.

## Balance condition and systematic offset

The balance condition of the two-stage amplifier (textbook op-amp chapter, section 6.5)
is applied to the pass stage: (W/L)pass/(W/L)M4 = Ipass/IM4 at the 100 uA mid-load point.
M3, M4 and every pass finger are the same 18/1 um unit, so they fall in one kit model bin
(the 5 V PMOS bins by width and length: 15 to 20 um and 1 to 2 um here), and the ratio is a
finger count: Ipass/IM4 = (100 uA load + 2 uA divider)/0.5 uA = 204 fingers. The pass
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

Simulated (offset bench, sign-off run on the schematic, no mismatch): offset.sys_mv =
-0.010 mV at tt, -0.176 mV at ss_cold (2.0 V, -40 C) and +0.345 mV at ff_hot (5.5 V,
125 C). At tt both the hand figure and the simulation lie within 0.03 mV of zero, where
effects the hand calculation leaves out (the pair's drain voltages, the mirror's own
output conductance at unequal currents) are of the same size. At ff_hot VSDpass = 3.7 V:
the same calculation gives 1 + 0.112 x 2.73 = 1.31, dVSG ~ 16 mV at the hotter corner's
gm, and ~0.1 to 0.4 mV at the input.

The first cut used a 10/0.5 um unit. Its output slope was four times larger (M4:
0.51 /V) and A1 was 37.5: sys_mv was +0.36 mV at tt but +3.9 mV at ff_hot, and the load
recovery at ff_hot 1.07% (docs/failures.md).

Away from the balance point the offset follows the pass current: at no load the pass
finger runs at 2/204 of M4's current density, at 1 mA at about 10 times it. Simulated
(offset bench, sign-off run): offset.drift_mv (0 A minus 1 mA) = 2.28 mV at tt, 1.70 mV at
ss_cold, 6.08 mV at ff_hot (reported row).

## Start-up and overshoot protection

- Start-up gate clamp (pass block): MIM CT (2 pF) holds the clamp diode MCD's drain (BST)
  while VIN rises, so CT dVIN/dt flows through MCD and MCL copies it 50 times onto the
  gate: 100 pF x dVIN/dt, about 1.7 times Cc + Cgate (45 + ~12 pF). From 0 V (bias not yet up) BST starts at 0, so
  the clamp holds the gate at VIN during a fast ramp; it draws nothing at rest, where the
  ota's leaker MLK (a ~nA copy of the booster comparator's current) returns BST to VIN.
- Overshoot booster (ota): comparator pair MC1/MC2 with one bias unit of tail; MPX takes
  I(MC1) - 3 I(MC2) once positive (fb - VREF > nUT ln 3 ~ 40 mV, VOUT ~ 1.86 V at code 16)
  and MPB copies it 100 times onto the gate. It draws no current from VIN at rest besides
  its 0.25 uA tail.
- What is not covered: a VIN rise while regulating (linestep bench) still overshoots; see
  docs/failures.md and signoff/pending.
