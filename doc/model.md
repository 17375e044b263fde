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
| gate drive | dVIN/dt through one pole taud, times kg, kr, ko into gate, rzm and VOUT (zero while VIN is still) | kg, kr, ko, taud (and each with s) |
| quiescent | I(VIN -> VSS) = iq | iq (iqs) |
| mode | m = u((V(SLEEP) - VOUT / 2) / vtw) f; each sleep parameter blended x + m (xs - x) | |
| flag | ds/dt = (g - s) / tau; g = u((ksel VOUT - VREF) / vcw) u((VREF - vrok) / vrw); ksel = kt3 + (kt0 - kt3) f; f = u((s - 1/2) / 0.05); BOR_N = f VOUT through rbo | kt0, kt3, tdg, tdr, vrok, vrw, vcw, rbo |

It has no start-up clamp, no zero-current bias state and no gate-drive limits: it is a model
of the regulating macro, not of its start-up or of its large line events.

## Sleep

In sleep the circuit keeps its loop and its gate and cuts its currents: the bias cell's
resistor is switched x8, so NBIAS carries 1/8; the first stage's tail keeps 2 of its 8 units
on that 1/8 (~1/32 of the active 2 uA); the drive's slope path idles on 1/8 while its leaker
keeps its active ~50 nA; the divider's bleeder (~1.75 uA) is off, leaving the 7.2 Mohm tapped
string (~0.25 uA). The pass device, Cc, Rz, the load and the tap shares do not change. So the
model has one set of parameters for the pass device and the network, and a second set for
what the mode switches:

- first stage: gm1s, ilims, ro1s, vsg1s;
- divider: rdivs, the string alone (rdiv is the string in parallel with the bleeder);
- quiescent: iqs;
- the slope drive: kgs, krs, kos and its own pole tauds (each mode's sensor is a state of its
  own, so the poles do not have to be blended);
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
  K jw / (1 + jw taud) per node with one shared pole.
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
of commit aa3672d with this model and bench. Transistor figures beside them are from the
loop and sleep benches of the same circuit (provenance at the end).

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| VIN (V), temperature (C) | 3.3, 27 | 2.0, -40 | 5.5, 125 |
| load-ramp undershoot, transistors (mV) | 10.470 | 9.571 | 12.288 |
| load-ramp undershoot, model (mV) | 9.758 | 9.064 | 11.197 |
| undershoot_err_pct (row model_undershoot, <= 20 %) | 6.80 | 5.30 | 8.88 |
| undershoot, transistors with ideal feedback k16 VOUT (mV) | 9.930 | 9.104 | 11.637 |
| phase margin at 0 / 1 mA, model (deg; own row model_phase_margin, >= 45) | 75.0 / 122.2 | 83.1 / 120.1 | 65.8 / 124.1 |
| phase margin at 0 / 1 mA, transistors (deg, loop bench) | 73.7 / 121.0 | 81.8 / 118.3 | 65.3 / 122.7 |
| phase margin in sleep at 0 / 100 uA, model (deg) | 81.4 / 90.9 | 83.2 / 90.9 | 79.2 / 91.1 |
| gm1 (uS) / ilim (uA) | 18.19 / 1.884 | 16.01 / 1.298 | 20.69 / 2.830 |
| ro1 (Mohm) / vsg1 (V) | 6.56 / 0.972 | 9.55 / 1.135 | 2.28 / 0.759 |
| pass: is (mA) / vt0 (V) / np / lambda (1/V) | 1.02 / 1.069 / 1.73 / 0.20 | 0.63 / 1.212 / 1.74 / 0.37 | 1.77 / 0.887 / 1.71 / 0.00 |
| EKV fit, rms error of ln I | 0.041 | 0.041 | 0.056 |
| Rz (kohm) / Cc (pF) | 48.7 / 47.3 | 52.2 / 52.8 | 45.8 / 41.9 |
| Cgs / Cgd (pF) | 4.78 / 2.13 | 4.74 / 2.18 | 4.81 / 2.17 |
| CL (pF) | 100.6 | 112.6 | 89.2 |
| k16 / seg | 0.66660 / 0.003000 | 0.66659 / 0.003001 | 0.66608 / 0.003000 |
| drive: kg / kr / ko (pF), taud (us) | 4.0 / 53.0 / -54.6, 7.5 | 4.2 / 53.9 / -55.7, 16.0 | 4.3 / 53.4 / -50.9, 4.0 |
| iq (uA) / divider current at 1.80 V (uA) | 3.31 / 2.007 | 2.02 / 1.870 | 5.85 / 2.150 |

Sleep fit and flag:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm1s (uS) / ilims (nA) | 0.578 / 61.6 | 0.502 / 41.9 | 0.694 / 95.9 |
| ro1s (Mohm) / vsg1s (V) | 107 / 0.805 | 188 / 0.996 | 25.4 / 0.553 |
| iqs (uA) / string current at 1.80 V (uA) | 0.317 / 0.251 | 0.172 / 0.230 | 0.639 / 0.274 |
| drive in sleep: kgs / krs / kos (pF), tauds (us); fit rms | 4.3 / 58.7 / -60.3, 58.0; 0.056 | 4.3 / 56.9 / -61.8, 124; 0.102 | 4.9 / 62.1 / -57.2, 28.3; 0.029 |
| flag's supply current, active / sleep (nA) | 72.3 / 69.4 | 46.6 / 44.7 | 116.9 / 108.7 |
| kt0 / kt3; thresholds VREF / kt0, VREF / kt3 (V) | 0.71461 / 0.70561; 1.6792 / 1.7007 | 0.71461 / 0.70560; 1.6792 / 1.7007 | 0.71410 / 0.70509; 1.6804 / 1.7019 |
| flag edge delay after a 50 mV step, fall / rise (us) | 7.66 / 0.81 | 8.89 / 0.94 | 7.71 / 0.86 |
| tdg / tdr (us) | 10.40 / 1.10 | 12.07 / 1.27 | 10.47 / 1.17 |
| VREF at the flag's fall / rise on the sweep (V); vrok | 1.067 / 1.125; 1.096 | 1.089 / 1.157; 1.123 | 1.066 / 1.114; 1.090 |
| sleep input current at no load, model / transistors (uA) | 0.638 / 0.640 | 0.447 / 0.447 | 1.025 / 1.046 |
| VOUT shift in sleep (worst of 0, 10, 100 uA), model / transistors (%) | -0.222 / -0.219 | -0.131 / -0.154 | -0.809 / -0.764 |

The sleep fit holds at the operating point: the model's VOUT in sleep at 0, 10 and 100 uA
lies within 1 mV of the sleep bench's at tt and ss_cold (1.8027 / 1.7989 / 1.7962 V against
1.8028 / 1.7988 / 1.7962 V at tt), and it finds the same two misses at ff_hot that the sleep
bench does (input current above 0.999 uA, shift beyond -0.5%): the sleep first stage's gain
gm1s ro1s falls from 62 at tt to 18 at ff_hot.

## Where the model departs

- **The feedback network.** The model's feedback is the exact tap share at every frequency.
  The transistors' FB is not, since the string is 7.2 Mohm: FB / VOUT (divider and tap tree,
  AC on VOUT, tt) is 0.6666 at DC, falls to 0.618 near 100 kHz (the string's own
  capacitance) and rises to 0.727 to 0.731 above 10 MHz (CFF against CFB). The loop's crossover at 0 A is 27 to
  37 kHz (loop bench), inside that dip, so the transistors regulate a load ramp with a few
  percent less feedback than the model. With FB driven by an ideal k16 VOUT (a scratch deck
  of the blocks, the ramp unchanged), the transistors' undershoot is 9.930 / 9.104 /
  11.637 mV, within 1.7 / 0.4 / 3.8% of the model's, the agreement the model had before the
  string grew. The phase margin still agrees within 1.8 deg at every corner and load.
- **Start-up.** A 10 us VIN ramp at no load takes the model's VOUT to VIN (the first stage
  slews the gate at ilim / Cc, 0.04 V/us, and the model has no clamp); the ramp deck's
  600 us of settling hides it. The flag still rises at VREF / kt3 on the way up.
- **The flag's delays** are time constants from one 50 mV step; the cell's comparator slews
  on ~50 nA, so its delay grows at a smaller overdrive, and the edge's VOUT on a slow ramp
  (the bor bench's 1.8 V/ms) is set by that delay more than by the threshold. The VREF check
  has no lag in the model: one level, the mean of the cell's fall and rise.
- **The pass law at ff_hot** fits lambda at its bound (0) with sigma +0.008: at 5.5 V and
  125 C the VSD dependence is carried by the DIBL term; the EKV rms error is 0.056 in ln I.
- As before: the pass law is fitted in ln I, so its output conductance at VOUT 1.8 V is off by
  up to 2x near 1 mA (PSRR below 1 kHz, doc/records.md); the drive's slope path is linear
  with one pole; the first stage has no internal pole; Cgs, Cgd, Rz and Cc are constants.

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
  ss_cold and ff_hot, one at a time, on commit aa3672d with this change's model, fits and
  bench (uncommitted). Each run's folder holds params.json, model.spice and every block
  bench's deck and log. The model's defaults are the tt fit, 4 digits.
- Transistors' phase margin: `signoff sim signoff/bunker_rail.toml loop --corner tt` and
  `--corner ss_cold,ff_hot -j 2` on the same tree, whose benches/loop_net.sp carried other
  uncommitted edits. The sleep loop at 0 A gave 80.4 deg at tt (model 81.4); at 100 uA the
  bench did not reach its regulating operating point.
- Sleep bench: `signoff sim signoff/bunker_rail.toml sleep --corner tt` and `--corner
  ss_cold,ff_hot -j 2`, the same tree.
- The model's VOUT in sleep at 0 / 10 / 100 uA: .op of the model with each corner's
  parameters from the runs above, pins as the benches (scratch decks).
- FB / VOUT and the ideal-feedback undershoots: scratch decks of the blocks on each run's
  header and cells (build/model-runs/C/spec/model/C/), the ramp of benches/ramp.sp.
