# The Verilog-A model

`model/bunker_rail.va` is one module with the macro's pins, continuous-time only, compiled by
`make model` (openvaf) to `build/model/bunker_rail.osdi`, which `[spice] osdi` in
signoff/bunker_rail.toml loads. Its equations, in the file's header:

| part | equation | parameters |
|---|---|---|
| trim code | c = sum 2^i u((V(TRIMi) - vtrim) / vtw), u(x) = (1 + tanh x) / 2 | vtrim = vlogic / 2 |
| divider | k = k16 - seg (c - 16); I(VOUT) = VOUT / rdiv | k16, seg, rdiv (rdivs) |
| flag's supply | I(VOUT) = VOUT / rflag | rflag (rflags) |
| first stage | I(gate) = ilim tanh(gm1 (k VOUT - VREF) / ilim) - (V(gate) - (VIN - vsg1)) / ro1 | gm1, ilim, ro1, vsg1 (and each with s) |
| pass device | EKV, forward minus reverse: is (F(vp) - F(vp - VSD)) (1 + lambda abs(VSD)), vp = (VSG - vt0 + sigma VSD) / np, F(x) = ln^2(1 + e^(x / 2UT)) | is, vt0, np, sigma, lambda |
| Miller network | gate - rz - rzm - cc - VOUT; cgs gate-VIN; cgd gate-VOUT | rz, cc, cgs, cgd |
| load | cl from VOUT to VSS (the macro's own 100 pF) | cl |
| gate drive | dVIN/dt through one pole taud, times kg, kr, ko into gate, rzm and VOUT; dVIN/dt itself times cdg, cdr, cdo (zero while VIN is still) | kg, kr, ko, taud, cdg, cdr, cdo (and each with s) |
| quiescent | I(VIN -> VSS) = iq | iq (iqs) |
| mode | m = u((V(SLEEP) - VOUT / 2) / vtw) f; each sleep parameter blended x + m (xs - x) | |
| flag | ds/dt = (g - s) / tau; g = u((ksel VOUT - VREF) / vcw) u((VREF - vrok) / vrw); ksel = kt3 + (kt0 - kt3) f; f = u((s - 1/2) / 0.05); BOR_N = f VOUT through rbo | kt0, kt3, tdg, tdr, vrok, vrw, vcw, rbo |

It has no start-up clamp, no zero-current bias state and no gate-drive limits: it is a model
of the regulating macro, not of its start-up or of its large line events.

## Sleep

In sleep the circuit keeps its loop and its gate and cuts its currents: the bias cell's
resistor is switched x8, so NBIAS carries 1/8; the first stage's tail keeps 2 of its 8 units
on that 1/8 (~1/32 of the active 2 uA); the drive's slope path idles on MRNQS alone (MNS
0.26 nA against 6.1 nA active, tt) while its leaker keeps its active ~50 nA; the divider's bleeder (~1.75 uA) is off, leaving the 7.2 Mohm tapped
string (~0.25 uA). The pass device, Cc, Rz, the load and the tap shares do not change. So the
model has one set of parameters for the pass device and the network, and a second set for
what the mode switches:

- first stage: gm1s, ilims, ro1s, vsg1s;
- divider: rdivs, the string alone (rdiv is the string in parallel with the bleeder);
- quiescent: iqs;
- the slope drive: kgs, krs, kos, cdgs, cdrs, cdos and its own pole tauds (each mode's sensor
  is a state of its own, so the poles do not have to be blended);
- the flag's supply: rflags (its tails are held within ~6% by their sleep copies).

The mode m is a smooth step of SLEEP against VOUT / 2, the level shifter's trip in the VOUT
domain, times the flag's logic state f: the level shifter reads active until BOR_N is high,
so m stays 0 while the flag is low, whatever SLEEP is. We blend conductances and currents
linearly (gm1, ilim, 1/ro1, vsg1, 1/rdiv, 1/rflag, iq), which is what switching units off
does. The change of mode is instantaneous in the model; in the circuit the bias settles over
some microseconds.

## The flag

BOR_N is the flag's logic state f times VOUT, through rbo (1 kohm). The state s is a
continuous-time relaxation towards g, the comparator's verdict:

- the comparator reads k_sel VOUT against VREF with k_sel = kt0 (tap T0, 0.7146) while the
  flag is high and kt3 (T3, 0.7056) while it is low, as the cell switches its input tap by
  BOR_N. So the flag falls at VOUT = VREF / kt0 (1.679 V) and rises at VREF / kt3 (1.701 V):
  21.4 mV of hysteresis, the rising threshold above the falling one. Its width vcw is 1 mV
  at the tap, the comparator's resolution;
- g is gated by VREF being present: u((VREF - vrok) / vrw), so at VREF 0.9 V the flag stays
  low, though VOUT then regulates at 1.35 V with its taps above VREF; unpowered (VOUT at 0)
  g is 0;
- s falls with the deglitch's time constant tdg and rises with tdr. The cell's deglitch acts
  on the falling edge only (RD x CD discharged through MDN; MDP recharges CD in ~0.1 us), so
  the rising edge takes the comparator's own delay. The output f is a sharp step of s at 1/2,
  like the cell's inverter after CD: an edge comes tau ln 2 after a step, not as a slow
  exponential, and a glitch shorter than the deglitch pulls s part way and lets it go back;
- k_sel follows f, not s, so during the deglitch the comparator still reads T0, as the cell
  does.

OpenVAF has no cross, timer, transition or absdelay, and these are not needed: the state is
a node (flg) with a capacitive equation, tdg ds/dt = (g - s) (w + (1 - w) tdg / tdr), where w
is a smooth step of s - g that picks the falling rate.

## The slope drive

The drive's sensor (CSL into the class-AB pair MNS / MCG at SL) turns dVIN/dt into currents
that its output mirrors push into the gate, rzm and VOUT. The model gives each node, per volt
of VIN,

    I = jw (K / (1 + jw taud) + Cd)

K through the sensor's pole, which the three nodes share, and a direct term Cd that does not
pass the sensor; each mode has its own K, Cd and pole. The direct terms are new. The law
before them, K jw / (1 + jw taud), stopped fitting the drive in sleep:

- Symptom. On the circuit of commit 8e7572e the model bench failed at tt: "drive: one-pole
  law misses the data by 0.152 (relative rms)", against the bound 0.15. It was the sleep
  drive (the message now names the mode); the active drive fitted within 0.007, and ss_cold
  and ff_hot passed at 0.131 and 0.144. On 1675e76 the one-pole law gives 0.131 / 0.084 /
  0.160 in sleep at tt / ss_cold / ff_hot, the ss_cold fit with its pole at 0.2 us, that is
  with no sensor at all.
- Cause. Since 97940fc the slope path's sleep idle comes from MRNQS alone. MNS idles at
  0.51 nA in sleep on 8e7572e and 0.26 nA on 1675e76, against 2.6 nA on aa3672d (scratch .op,
  tt). The sensor's pole in sleep fell from ~2.7 kHz (tauds 58 us) to 470 Hz (339 us) and
  then 220 Hz (711 us). Above it the drive's own current falls away, and near the band's top
  (30 kHz) two currents that it used to cover show:
  - at the gate, a flat ~1.5 pF that is not the drive. With the drains of the drive's output
    devices moved to held nodes (scratch), the gate keeps 1.84 pF while rzm and VOUT keep
    0.09 and -0.54 pF. Most of it is the pass device, whose capacitances are not
    reciprocal: alone at the 1 mA gate (tt), its gate answers VOUT with 0.78 pF while VOUT
    answers the gate with 2.24 pF. The bench takes Cgd as Ct - Cgs from the gate bench, the
    second. In the one-pole fit the gate's miss grew from 0.05 of the scale at 1.4 kHz to
    0.79 at 24 kHz (tt, 1675e76).
  - at rzm and VOUT, the output mirrors' own answer to VIN: with CSL removed (scratch) they
    still give +2.2 to 2.3 and -2.6 to -2.7 pF, flat to 30 kHz when active and rolling off
    near 3 kHz in sleep. The mirrors' poles at the sleep idle also make the sensor's fall steeper than one
    pole (a second pole near 10 kHz in a two-pole fit, 8e7572e). rzm's miss was 0.09 at
    340 Hz and 0.26 at 24 kHz.
- Not the tail boost. The AC bench holds FB at VREF, so the pair splits the boost's current
  (MTB1, MTB2) evenly and the mirror returns M1's half to the gate. With MTB1 and MTB2
  replaced by their DC currents (scratch), the gate's current changed by at most 0.07 pF in
  sleep and 0.2 pF active, and rzm's and VOUT's by 1e-4 pF.
- Fix. A direct term Cd for each node. The sleep fits now miss by 0.062 / 0.039 / 0.091 and
  the active ones by 0.002 / 0.008 / 0.006 (tt / ss_cold / ff_hot), under the same bound
  0.15. cdg comes out at 1.51 to 1.54 pF in sleep at every corner and 1.44 / 1.43 / 1.03 pF
  active; at ff_hot the active pole (11 us) sits near the top of the band, where K and Cd
  trade. A second shared pole, for the mirrors, gained little (0.070 against 0.081 at tt on
  8e7572e) and was degenerate when active, so we left it out. The fit now refuses a pole more
  than 4x outside the band (10 Hz to 30 kHz), where K and Cd cannot be told apart.

## Where the parameters come from

The `model` command bench (benches/model_bench.py; fits in model/fit.py, tests in
tests/test_model_fit.py and tests/test_model_va.py) runs at each corner, with the corner's
header and the cells lshift, bias, core (the extracted layout), divider, tap tree and bor.
Active mode is SLP at 0 and SLPN at VIN, sleep the other way round, from sources in place of
the level shifter:

- **dc**: VOUT held at 1.80 V, FB = VREF = 1.20 V, the pass gate forced by a source on the
  core's gate node and swept from VIN - 2 V to VIN: the pass current (one VSG sweep), the
  first stage's current into the gate (ro1 and vsg1 from a line over the gate's range from
  1 uA to 2 mA of pass current) and the quiescent current at the balance point.
- **sweeps**: VOUT swept at five gate voltages across that range (the pass device's VSD
  dependence; with the dc sweep, the EKV fit in ln I over 0.3 uA..3 mA); FB swept +-300 mV
  around VREF with the gate at its 100 uA voltage (gm1 and ilim from a tanh fit).
- **gate**: AC admittance of the gate node at the gate voltages of 20 uA and 1 mA, 100 Hz to
  100 MHz: G + jw Ct + jw Cc / (1 + jw Rz Cc) fitted; Cgs from the VIN source's current;
  Cgd = Ct - Cgs. Rz and Cc are taken at 20 uA (the load ramp's undershoot is made at its
  start), Cgs and Cgd as the mean of the two points.
- **drive**: VIN, gate and rzm moved together by AC sources (VOUT held), 10 Hz to 30 kHz;
  the capacitors' and the pass device's own currents are removed and the rest is fitted as
  jw (K / (1 + jw taud) + Cd) per node with one shared pole (the slope drive, above).
- **divider**: divider and tap tree, VOUT held, SLPN at VIN: the tap share FB / VOUT at all
  32 codes (line fit), the current, and T0's and T3's shares (kt0, kt3); then code 16 with
  SLPN at 0 (rdivs, and the shares again: the bench fails if a share moves by more than
  0.1% between the modes, since the model has one of each).
- **load**: the load capacitors listed in ip/bunker_rail.spice, at 1 kHz.
- **sleep_dc, sleep_stage, sleep_drive**: dc, the FB sweep (gate at its 10 uA voltage) and
  drive again in sleep. ro1s and vsg1s come from the line over the gate's range from 0.1 uA
  (below the ~0.3 uA the string and the flag draw) to 200 uA (twice the 100 uA sleep load);
  iqs at the balance point VIN - vsg1s; the drive at the active bench's 1 mA gate, so the
  same Cgd, Cc and gds are taken off. The fit fails unless ilims and gm1s lie below a
  quarter, and iqs and the divider current below half, of their active values (a bench that
  did not sleep).
- **flag, sleep_flag**: the bor cell on the bias cell, VOUT held at 1.80 V, both taps at
  VREF + dt from sources. dt steps from +50 mV to -50 mV at 100 us and back at 200 us: tdg
  and tdr are the time constants that give the model's edges (0.3 and 0.7 of VOUT, the
  benches' logic edges) the cell's delays after those steps (fit.flag_tau). Then VREF sweeps
  1.2 -> 0.8 -> 1.2 V at 0.4 mV/us with dt = +50 mV: vrok is the mean of the VREF at the fall
  and at the rise. The flag's supply current is read while it is high (rflag, rflags). The
  bench fails unless BOR_N gives exactly one fall and one rise at the steps and on the sweep.
- **fixed design values**: vcw = 1 mV (the comparator's resolution at the tap), vrw = 10 mV
  (the VREF check's width; the cell's check has ~50 to 70 mV of lag between its fall and rise
  on the sweep, which the model does not have), rbo = 1 kohm, vtw = 20 mV; they are written
  with the fitted ones.

The parameters are written into the run's own folder (params.json, model.spice) and read
back from there; nothing from another run or corner is read. Then benches/ramp.sp runs twice,
on the transistors and with the model in the macro's place (SLEEP low through 1 kohm, BOR_N
on 0.5 pF, as every bench), and benches/post.py measures both undershoots. The model's own
loop is opened through its VREF response (its feedback is the exact tap share k, so
L = kT / (1 - kT) with T = VOUT / VREF) at 0 and 1 mA, and in sleep at 0 and 100 uA
(pm_sleep_deg, no row), at the fit's temperature; the sleep loop's operating point gives the
model's sleep input current (sleep_iq_model_ua).

## Agreement and parameters at the three corners

Model figures and fitted parameters of the runs `signoff sim signoff/bunker_rail.toml model
--corner C --out build/model-runs/C`, C = tt, ss_cold, ff_hot one at a time, on the circuit
of commit 1675e76 with this model and bench. Transistor figures beside them are from the
loop, sleeploop and sleep benches of the same circuit (provenance at the end).

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| VIN (V), temperature (C) | 3.3, 27 | 2.0, -40 | 5.5, 125 |
| load-ramp undershoot, transistors (mV) | 10.370 | 9.522 | 11.998 |
| load-ramp undershoot, model (mV) | 9.703 | 9.037 | 11.038 |
| undershoot_err_pct (row model_undershoot, <= 20 %) | 6.43 | 5.09 | 8.00 |
| phase margin at 0 / 1 mA, model (deg; own row model_phase_margin, >= 45) | 74.7 / 122.7 | 82.9 / 120.3 | 64.7 / 125.0 |
| phase margin at 0 / 1 mA, transistors (deg, loop bench) | 73.1 / 121.5 | 81.5 / 118.6 | 63.1 / 123.6 |
| phase margin in sleep at 0 / 100 uA, model (deg) | 81.1 / 91.0 | 83.2 / 90.9 | 78.1 / 91.1 |
| phase margin in sleep at 0 / 100 uA, transistors (deg, sleeploop bench) | 80.0 / 90.5 | 82.5 / 90.5 | 76.5 / 90.6 |
| gm1 (uS) / ilim (uA) | 18.43 / 1.911 | 16.12 / 1.309 | 21.15 / 2.901 |
| ro1 (Mohm) / vsg1 (V) | 7.14 / 0.973 | 10.13 / 1.136 | 2.69 / 0.759 |
| pass: is (mA) / vt0 (V) / np / lambda (1/V) | 1.05 / 1.071 / 1.74 / 0.23 | 0.64 / 1.212 / 1.74 / 0.39 | 1.64 / 0.885 / 1.75 / 0.17 |
| EKV fit, rms error of ln I | 0.037 | 0.041 | 0.039 |
| Rz (kohm) / Cc (pF) | 48.7 / 47.4 | 52.1 / 52.8 | 45.7 / 42.2 |
| Cgs / Cgd (pF) | 4.78 / 2.13 | 4.74 / 2.18 | 4.84 / 2.15 |
| CL (pF) | 100.6 | 112.6 | 89.2 |
| k16 / seg | 0.66660 / 0.003000 | 0.66659 / 0.003001 | 0.66608 / 0.003000 |
| drive: kg / kr / ko (pF), taud (us) | 2.85 / 55.4 / -54.5, 21.6 | 3.13 / 54.1 / -54.8, 44.8 | 4.01 / 58.3 / -52.2, 11.1 |
| drive: cdg / cdr / cdo (pF); fit rms | 1.44 / -2.55 / 0.40; 0.002 | 1.43 / -2.20 / 0.44; 0.008 | 1.03 / -2.78 / 0.46; 0.006 |
| iq (uA) / divider current at 1.80 V (uA) | 2.78 / 2.007 | 1.81 / 1.870 | 4.63 / 2.150 |

Sleep fit and flag:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm1s (uS) / ilims (nA) | 0.590 / 63.0 | 0.506 / 42.7 | 0.720 / 99.7 |
| ro1s (Mohm) / vsg1s (V) | 174 / 0.800 | 259 / 0.994 | 61 / 0.520 |
| iqs (uA) / string current at 1.80 V (uA) | 0.203 / 0.251 | 0.127 / 0.230 | 0.333 / 0.274 |
| drive in sleep: kgs / krs / kos (pF), tauds (us) | 3.81 / 49.9 / -64.8, 711 | 3.27 / 46.4 / -64.3, 1224 | 5.25 / 60.5 / -64.2, 383 |
| drive in sleep: cdgs / cdrs / cdos (pF); fit rms | 1.51 / -0.25 / -0.20; 0.062 | 1.54 / -0.05 / -0.09; 0.039 | 1.53 / -0.93 / -0.08; 0.091 |
| flag's supply current, active / sleep (nA) | 72.3 / 69.4 | 46.6 / 44.7 | 116.9 / 108.7 |
| kt0 / kt3; thresholds VREF / kt0, VREF / kt3 (V) | 0.71461 / 0.70561; 1.6792 / 1.7007 | 0.71461 / 0.70560; 1.6792 / 1.7007 | 0.71410 / 0.70509; 1.6804 / 1.7019 |
| flag edge delay after a 50 mV step, fall / rise (us) | 7.66 / 0.81 | 8.89 / 0.94 | 7.71 / 0.86 |
| tdg / tdr (us) | 10.40 / 1.10 | 12.07 / 1.27 | 10.47 / 1.17 |
| VREF at the flag's fall / rise on the sweep (V); vrok | 1.067 / 1.125; 1.096 | 1.089 / 1.157; 1.123 | 1.066 / 1.114; 1.090 |
| sleep input current at no load, model (uA) | 0.523 | 0.402 | 0.717 |

The sleep fit holds at the operating point. At tt the model's VOUT in sleep at 0, 10 and
100 uA is 1.8017 / 1.7993 / 1.7977 V against the sleep bench's 1.8016 / 1.7992 / 1.7977 V,
and its input current at no load 0.523 uA against 0.523 uA. On this circuit we have the
sleep bench at tt only.

## Where the model departs

- **The feedback network.** The model's feedback is the exact tap share at every frequency.
  The transistors' FB is not, since the string is 7.2 Mohm: FB / VOUT (divider and tap tree,
  AC on VOUT, tt) is 0.6666 at DC, falls to 0.618 near 100 kHz (the string's own
  capacitance) and rises to 0.727 to 0.731 above 10 MHz (CFF against CFB). The loop's crossover at 0 A is 27 to
  37 kHz (loop bench), inside that dip, so the transistors regulate a load ramp with a few
  percent less feedback than the model. With FB driven by an ideal k16 VOUT (a scratch deck
  of the blocks, the ramp unchanged, on the circuit of aa3672d), the transistors' undershoot
  was 9.930 / 9.104 / 11.637 mV, within 1.7 / 0.4 / 3.8% of that model's, the agreement the
  model had before the string grew. The phase margin agrees within 1.8 deg at every corner
  and load, and within 1.6 deg in sleep.
- **Start-up.** A 10 us VIN ramp at no load takes the model's VOUT to VIN (the first stage
  slews the gate at ilim / Cc, 0.04 V/us, and the model has no clamp); the ramp deck's
  600 us of settling hides it. The flag still rises at VREF / kt3 on the way up.
- **The flag's delays** are time constants from one 50 mV step; the cell's comparator slews
  on ~50 nA, so its delay grows at a smaller overdrive, and the edge's VOUT on a slow ramp
  (the bor bench's 1.8 V/ms) is set by that delay more than by the threshold. The VREF check
  has no lag in the model: one level, the mean of the cell's fall and rise.
- **The slope drive in sleep.** One pole and the direct terms leave rzm's current off by
  up to 0.28 (tt) and 0.51 (ff_hot) of the scale at 24 kHz, the output mirrors' own poles at
  the sleep idle; the active drive fits within 0.008. The direct terms stand for the pass
  device's unequal gate-drain capacitances only when VIN moves: the model keeps one cgd.
- **The tail boost** is not in the model. MTB1 and MTB2 add twice the sensor's current to
  the first stage's tail while VIN moves, so in the circuit ilim grows during a line edge;
  the model's ilim stays. The AC bench cannot see it (the slope drive, above), and no row of
  the model covers a line edge.
- As before: the pass law is fitted in ln I, so its output conductance at VOUT 1.8 V is off by
  up to 2x near 1 mA (PSRR below 1 kHz, doc/records.md); the drive's slope path is linear,
  one pole and a direct term; the first stage has no internal pole; Cgs, Cgd, Rz and Cc are
  constants.

## The second circuit fault

tests/faults/cc_one_unit.patch sizes Cc as one 50 x 50 um MIM unit in the schematic and in
layout/core.tcl alike (LVS matches: `signoff run signoff/core.toml --only lvs` on a patched
copy passed). The model bench fits Cc from the gate node's admittance, and the model's phase
margin at 0 A falls below the own row model_phase_margin (at least 45 deg). In the `.ci/run`
of commit e71dc49 on a clean clone the fault gave 22.8 / 27.5 / 19.5 deg at tt / ss_cold /
ff_hot and was caught (as was the bias fault), while the undershoot error stayed at 5.7 /
2.7 / 5.6%, so the agreement row alone would not have caught it. (A first run, at c57dfa1,
whose model loop ran at 27 C at every corner, gave 22.7 to 23.6 deg.) Not re-run on the
sleep circuit.

## Provenance

- Model figures and parameters: `make netlists layout model`, then `signoff sim
  signoff/bunker_rail.toml model --corner tt --out build/model-runs/tt` and the same for
  ss_cold and ff_hot, one at a time, on commit 1675e76 (whose model/fit.py already held an
  earlier state of this change) with this change's model, fits and bench (uncommitted). Each
  run's folder holds params.json, model.spice and every block bench's deck and log. The
  model's defaults are the tt fit, 4 digits.
- Transistors' phase margins, active and in sleep, and the sleep bench at tt: the loop,
  sleeploop and sleep benches of a full `signoff run signoff/bunker_rail.toml` on the same
  tree (build/signoff/bunker_rail/spec/), not started by us; its model bench gave the figures
  above to the last digit.
- The model's VOUT in sleep at 0 / 10 / 100 uA: .op of the model with each corner's
  parameters from the runs above, pins as the benches (scratch decks).
- The failing drive fit: the same command at tt on commit 8e7572e (build/model-runs/probe-tt,
  and probe-ss_cold, probe-ff_hot). The scratch decks of the slope drive (the idle .op, the
  drive's outputs held, CSL removed, MTB1 and MTB2 replaced by their DC currents, a second
  pole) copy the sleep_drive and drive decks of those runs and of build/model-runs/tt, on
  their header and extracted cells; the pass device alone is the schematic's device at the
  drive bench's gate, on the tt header.
- FB / VOUT and the ideal-feedback undershoots: scratch decks of the blocks on the circuit of
  aa3672d, the ramp of benches/ramp.sp.
