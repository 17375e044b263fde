# The Verilog-A model

`model/bunker_rail.va` is one module with the macro's pins (VIN VOUT VSS VREF TRIM4..TRIM0),
continuous-time only, compiled by `make model` (openvaf) to `build/model/bunker_rail.osdi`,
which `[spice] osdi` in signoff/bunker_rail.toml loads. Its equations, in the file's header:

| part | equation | parameters |
|---|---|---|
| trim code | c = sum 2^i s(V(TRIMi) - vtrim), s a tanh step of width vtw | vtrim = vlogic / 2 |
| divider | k = k16 - seg (c - 16); I(VOUT) = VOUT / rdiv | k16, seg, rdiv |
| first stage | I(gate) = ilim tanh(gm1 (k VOUT - VREF) / ilim) - (V(gate) - (VIN - vsg1)) / ro1 | gm1, ilim, ro1, vsg1 |
| pass device | EKV, forward minus reverse: is (F(vp) - F(vp - VSD)) (1 + lambda abs(VSD)), vp = (VSG - vt0 + sigma VSD) / np, F(x) = ln^2(1 + e^(x / 2UT)) | is, vt0, np, sigma, lambda |
| Miller network | gate - rz - rzm - cc - VOUT; cgs gate-VIN; cgd gate-VOUT | rz, cc, cgs, cgd |
| load | cl from VOUT to VSS (the macro's own 100 pF) | cl |
| gate drive | dVIN/dt through one pole taud, times kg, kr, ko into gate, rzm and VOUT (zero while VIN is still) | kg, kr, ko, taud |
| quiescent | I(VIN -> VSS) = iq | iq |

It has no start-up clamp, no zero-current bias state and no gate-drive limits: it is a model
of the regulating macro, not of its start-up or of its large line events.

## Where the parameters come from

The `model` command bench (benches/model_bench.py; fits in model/fit.py, tests in
tests/test_model_fit.py and tests/test_model_va.py) runs at each corner, with the corner's
header and the cells bias, core (the extracted layout), divider and tap tree:

- **dc**: VOUT held at 1.80 V, FB = VREF = 1.20 V, the pass gate forced by a source on the
  core's gate node and swept from VIN - 2 V to VIN: the pass current (one VSG sweep), the
  first stage's current into the gate (ro1 and vsg1 from a line over the gate's range from
  1 uA, below the ~2 uA the divider draws at no load, to 2 mA of pass current) and the
  quiescent current at the balance point.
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
- **divider**: divider and tap tree, VOUT held, the tap share FB / VOUT at all 32 codes
  (line fit) and the string current.
- **load**: the load capacitors listed in ip/bunker_rail.spice, at 1 kHz.

The parameters are written into the run's own folder (params.json, model.spice) and read
back from there; nothing from another run or corner is read. Then benches/ramp.sp runs twice,
on the transistors and with the model in the macro's place, and benches/post.py measures both
undershoots. The model's own loop is opened through its VREF response (its feedback is the
exact tap share k, so L = kT / (1 - kT) with T = VOUT / VREF) at 0 and 1 mA, at the fit's
temperature.

## Agreement and parameters at the three corners

Run: `signoff sim signoff/bunker_rail.toml model --corner tt,ss_cold,ff_hot -j 3` on the
model bench of commit 397aeca (extracted core; bias, divider and tap tree schematic; signoff
labels the run "schematic"). The transistors' phase margins are those of the loop bench in
the sign-off run at 9fdbacf (extracted core, the same circuit).

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| load-ramp undershoot, transistors (mV) | 9.898 | 9.059 | 11.490 |
| load-ramp undershoot, model (mV) | 9.744 | 9.019 | 11.150 |
| undershoot_err_pct (row model_undershoot, <= 20 %) | 1.55 | 0.44 | 2.96 |
| phase margin at 0 / 1 mA, model (deg; own row model_phase_margin, >= 45) | 73.4 / 122.6 | 81.7 / 120.5 | 63.3 / 124.6 |
| phase margin at 0 / 1 mA, transistors (deg, loop bench) | 73.1 / 123.8 | 81.5 / 120.9 | 64.6 / 125.7 |
| gm1 (uS) / ilim (uA) | 18.43 / 1.91 | 16.25 / 1.32 | 20.99 / 2.88 |
| ro1 (Mohm) / vsg1 (V) | 7.08 / 0.973 | 9.96 / 1.136 | 2.70 / 0.759 |
| pass: is (mA) / vt0 (V) / np / lambda (1/V) | 1.05 / 1.071 / 1.74 / 0.23 | 0.63 / 1.212 / 1.74 / 0.39 | 1.64 / 0.885 / 1.74 / 0.17 |
| EKV fit, rms error of ln I | 0.037 | 0.041 | 0.040 |
| Rz (kohm) / Cc (pF) | 48.7 / 47.4 | 52.1 / 52.8 | 45.6 / 42.1 |
| Cgs / Cgd (pF) | 4.81 / 2.15 | 4.76 / 2.21 | 4.86 / 2.17 |
| CL (pF) | 100.6 | 112.6 | 89.2 |
| k16 / seg | 0.66666 / 0.003000 | 0.66662 / 0.003008 | 0.66665 / 0.002988 |
| drive: kg / kr / ko (pF), taud (us) | 4.1 / 55.8 / -56.7, 20.0 | 4.1 / 56.1 / -57.9, 38.4 | 4.5 / 57.5 / -53.5, 11.4 |
| iq (uA) | 2.80 | 1.84 | 4.60 |

The undershoot is made in the first ~10 us of the ramp, while the pass device is still in
weak inversion: its VSG must rise by about n UT ln 2 as the load doubles, the gate moves
through Cc, and the first stage needs gm1 x a few mV for that current. The model has each of
these terms from the block benches, which is why it agrees within 3%.

Where the model departs: the phase margin agrees within 1.3 deg at each corner and load
(these runs). An earlier version of the bench ran the model's loop at 27 C whatever the
corner (73 to 74 deg at 0 A everywhere); the loop deck now sets the fit's temperature. The
model's pass law is fitted in ln I, so its output conductance at VOUT 1.8 V is off by up to
2x near 1 mA, which moves its PSRR below 1 kHz (docs/records.md). The drive's slope path is
linear with one pole, so large line steps, where the drive saturates and its sense node must
first leave its idle, are outside the model. The first stage has no internal pole and Cgs,
Cgd, Rz and Cc are constants. The long records on the model, with transistor points beside
them, are in docs/records.md.

## The second circuit fault

tests/faults/cc_one_unit.patch sizes Cc as one 50 x 50 um MIM unit in the schematic and in
layout/core.tcl alike (LVS matches: `signoff run signoff/core.toml --only lvs` on a patched
copy passed). The model bench fits Cc from the gate node's admittance, and the model's phase
margin at 0 A falls below the own row model_phase_margin (at least 45 deg). In the `.ci/run`
of commit e71dc49 on a clean clone the fault gave 22.8 / 27.5 / 19.5 deg at tt / ss_cold /
ff_hot and was caught (as was the bias fault), while the undershoot error stayed at 5.7 /
2.7 / 5.6%, so the agreement row alone would not have caught it. (A first run, at c57dfa1,
whose model loop ran at 27 C at every corner, gave 22.7 to 23.6 deg.)
