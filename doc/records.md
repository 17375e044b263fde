# Model records

Long records of the Verilog-A model (model/bunker_rail.va) beside transistor points. They
take too long for CI. `make records` runs them all (model/records.py, tests in
tests/test_records.py). It writes build/records/: psrr.csv, load.csv, line.csv and codes.csv
(one row per point or figure, with model, transistors, model minus transistors and a status;
a failed point is a row marked FAILED), psrr_curves.csv and summary.txt. The make target
fails if any run, point or figure fails.

**Not re-run on the sleep-mode design.** The records below are of the design at 397aeca: the
900 kohm divider, no capacitive divider at FB, no tail boost, and a one-pole slope drive in
the model. The model and the circuit have changed since (doc/model.md); the figures stand for
that design only.

**The run.** `make records` at commit 397aeca. The working tree had uncommitted changes that
these runs do not use: a noise bench and its plots (benches/noise.sp, benches/post.py,
signoff/bunker_rail.toml, doc/plots.py, tests/test_plots.py), signoff/pending and
doc/model.md. Wall time was 147 s on 8 cores. All six signoff calls exited 0. The summary
lists 0 failures.

**What each figure is.** *Model*: the Verilog-A model run with .op, .dc and .ac. These are
exact for the model: it has no zero-current state, so its operating point is the regulating
one. Every model point is checked to lie within 5% of 1.80 V. *Transistors*: the benches
named below, run through `signoff sim`. They use the extracted core (capacitance only), with
the bias, divider and tap tree as schematics; signoff labels these runs "schematic".

**Parameters.** The model bench (benches/model_bench.py) fits the parameters in the same
`make records` run:

| parameters | command | VIN and temperature of the fit | file |
|---|---|---|---|
| tt at -40, 27, 125 C | `signoff sim signoff/bunker_rail.toml model --corner tt --at temp=-40,27,125 -j 3` | 3.3 V, each temperature | build/records/signoff/params_tt/spec/model/tt_temp_{-40.0,27.0,125.0}/params.json |
| ss_cold, ff_hot | `signoff sim signoff/bunker_rail.toml model --corner ss_cold,ff_hot -j 2` | 2.0 V at -40 C; 5.5 V at 125 C | build/records/signoff/params_corners/spec/model/{ss_cold,ff_hot}/params.json |

The model decks use the benches' pin rules: VREF 1.20 V through 10 kohm, and the TRIM pins
from sources at 0 or the corner's vlogic through 1 kohm (code 16 unless stated). VIN goes
through 1 ohm, and the load is a current source. Each deck sets `.temp` to the temperature
of its parameters and has `set num_threads=1`. Each runs in its own folder under
build/records/model/.

## 1. PSRR

Model: `.ac` from 10 Hz to 10 MHz, 40 points a decade, at 0 and 1 mA. Each corner uses its
own parameters, VIN and temperature (tt 3.3 V 27 C, ss_cold 2.0 V -40 C, ff_hot 5.5 V
125 C). Transistors: `signoff sim signoff/bunker_rail.toml psrr --corner tt,ss_cold,ff_hot
-j 3`, at 1 mA only, from 10 Hz to 100 kHz. The bench prints the 100 Hz and 1 kHz figures.
The 10 kHz figure and the curve are read from its psrr.dat. PSRR = -20 log10 |VOUT/VIN|.

| corner, 1 mA | 100 Hz model / tr (dB) | 1 kHz | 10 kHz | lowest, 10 Hz..100 kHz | largest curve difference |
|---|---|---|---|---|---|
| tt | 65.9 / 69.2 (-3.3) | 44.7 / 47.0 (-2.3) | 14.5 / 14.7 (-0.2) | 4.1 / 3.8 at 100 kHz | -3.3 dB at 126 Hz |
| ss_cold | 72.1 / 61.4 (+10.7) | 42.2 / 44.3 (-2.1) | 11.4 / 11.3 (+0.1) | 3.8 / 3.6 | -15.4 dB at 355 Hz |
| ff_hot | 62.0 / 57.9 (+4.1) | 42.1 / 42.8 (-0.7) | 18.0 / 18.2 (-0.2) | 4.5 / 4.1 | +14.8 dB at 10 Hz |

Model only:

- **1 mA:** the lowest PSRR from 10 Hz to 10 MHz is 0.0 dB, at 3.5 to 3.8 MHz (all three
  corners).
- **0 mA:** PSRR at 100 Hz / 1 kHz / 10 kHz is 65.8 / 44.5 / 14.0 dB at tt, 71.4 / 42.0 /
  10.9 dB at ss_cold and 62.0 / 42.0 / 17.3 dB at ff_hot. The lowest is 2.0, 2.2 and 1.6 dB
  at 47 to 56 kHz.

**Result.** At 1 mA, model and transistors agree within 1 dB from 3 kHz to 100 kHz at every
corner. Below 1 kHz they do not. At tt the model is 2.3 to 3.3 dB low from 10 Hz to 1 kHz.
At ss_cold and ff_hot the transistors flatten at 59 to 61 dB below about 50 Hz, and the
model keeps rising to 76 dB (ss_cold) and 74 dB (ff_hot) at 10 Hz.

Where the model departs:

- **Low frequencies at ss_cold and ff_hot.** The transistors have a flat floor near 60 dB
  (about 1 mV of VOUT per V of VIN). At ss_cold there is also a notch near 355 Hz (74 dB).
  The model has no such floor. Its only DC VIN terms are:
  - ro1 against D1, which sits at VIN - vsg1;
  - the pass device's VSD law;
  - iq.

  Its first stage has a fixed gm1 and ilim and no VIN-dependent offset. These runs do not
  show which transistor path makes the floor.
- **The pass device's output conductance.** The record compares the model's law with the
  transistor VSD sweeps it was fitted to, at VOUT 1.80 V. These are the model bench's
  sweeps/dsweep.dat in the same runs; the rows are in psrr.csv. At the sweep's gate nearest
  1 mA (0.45, 0.52 and 0.41 mA in the transistors) the model's gds is 1.45x the
  transistors' at tt, 0.59x at ss_cold and 1.57x at ff_hot. Near 2 mA it is 1.9x, 0.45x and
  2.3x. The EKV fit weighs ln I, not its slope in VSD. The sign fits two of the PSRR
  departures: at tt the model has more gds and lower PSRR; at ss_cold it has less gds and
  higher PSRR below about 220 Hz. It does not fit ff_hot: there the model has more gds yet
  higher PSRR below about 330 Hz, so the floor there is something else.
- **Above 100 kHz.** No transistor curve exists there. The model's fall to 0 dB at 3.5 to
  3.8 MHz (VOUT follows VIN once the loop has no gain) is not checked. The gate drive is
  fitted only up to 30 kHz (one pole, linear) and is extrapolated above that. Its
  capacitances are constants from the 20 uA and 1 mA points. Its first stage has no internal
  pole. None of these shows from 10 kHz to 100 kHz at 1 mA, where the model agrees within
  1 dB.

## 2. Load regulation

Model: `.dc` of the load from 0 to 1 mA in 1 uA steps, at VIN 3.3 V. At each temperature it
uses the tt parameters fitted at that temperature. Transistors: `signoff sim
signoff/bunker_rail.toml whole --corner tt --at temp=-40,27,125 -j 3`. That bench gives
VOUT on the 0, 100 uA and 1 mA plateaus of a transient, each the mean of the last 50 us,
printed to 10 uV.

| tt, VIN 3.3 V | VOUT 0 / 0.1 / 1 mA, model (V) | transistors (V) | mV/mA model / tr | difference |
|---|---|---|---|---|
| -40 C | 1.80152 / 1.80013 / 1.79911 | 1.80155 / 1.80012 / 1.79915 | 2.41 / 2.40 | +0.01 (+0.3%) |
| 27 C | 1.80223 / 1.80007 / 1.79856 | 1.80231 / 1.80004 / 1.79863 | 3.67 / 3.68 | -0.01 (-0.3%) |
| 125 C | 1.80426 / 1.80027 / 1.79760 | 1.80453 / 1.80014 / 1.79776 | 6.66 / 6.77 | -0.11 (-1.7%) |

The model also gives VOUT at 10, 30 and 300 uA (load.csv). At 27 C it is 1.80127, 1.80074
and 1.79940 V: a quarter of the drop from 0 to 1 mA happens in the first 10 uA.

**Result.** Model 2.41 / 3.67 / 6.66 mV/mA against transistors 2.40 / 3.68 / 6.77 mV/mA at
-40 / 27 / 125 C (0.13 / 0.20 / 0.37% against 0.13 / 0.20 / 0.38%).

Where the model departs: at 0 A and 125 C. There the model reads 0.27 mV low, against
0.13 mV high at 100 uA and 0.16 mV low at 1 mA; at -40 and 27 C every point is within
0.08 mV. At 0 A the pass device carries only the divider's 1.9 uA (rdiv 950 kohm in the
125 C fit). The model bench fits ro1 and vsg1 over a gate range that starts at 1 uA, so this
point lies inside the fit. These runs do not show what makes the 0.27 mV.

## 3. Line regulation

Model: `.dc` of VIN from 2.0 to 5.5 V in 10 mV steps, at 100 uA and 1 mA. It uses the tt
parameters at 27 C, fitted at VIN 3.3 V, so ro1, vsg1, iq, the drive and the capacitances
are those of 3.3 V. Transistors: `signoff sim signoff/bunker_rail.toml whole --corner tt --at
vdd=2,5.5 -j 2`, plus the 3.3 V point from the 27 C run of record 2.

| tt, 27 C | VOUT at VIN 2.0 / 3.3 / 5.5 V, model (V) | transistors (V) | mV/V model / tr |
|---|---|---|---|
| 100 uA | 1.79996 / 1.80007 / 1.80019 | 1.79990 / 1.80004 / 1.80023 | +0.065 / +0.094 |
| 1 mA | 1.79841 / 1.79856 / 1.79873 | 1.79832 / 1.79863 / 1.79824 | +0.093 / -0.023 |

**Result.** The line regulation from 2.0 to 5.5 V is +0.065 mV/V (model) against +0.094
mV/V (transistors) at 100 uA, and +0.093 against -0.023 mV/V at 1 mA. Every point is within
0.5 mV.

Where the model departs: at 1 mA and 5.5 V (+0.49 mV). There the transistors' VOUT is not
monotonic in VIN: it rises 0.31 mV from 2.0 to 3.3 V, then falls 0.39 mV to 5.5 V. The
model's VOUT rises throughout (0.16 mV, then 0.17 mV). The transistor figures are read to
10 uV, so these slopes are good to about 0.005 mV/V.

## 4. The 32-code transfer

Model: 32 `.op` points in one deck, the TRIM sources altered between them, at 100 uA and VIN
3.3 V. At each temperature it uses the tt parameters fitted at that temperature. Every code
is checked as the codes bench checks it: the tap within 20 mV of VREF. Transistors:
`signoff sim signoff/bunker_rail.toml codes --corner tt --at temp=-40,27,125 -j 3`. That
bench reads codes_vout.txt, and its printed figures are checked against the file.

| tt | step min / max, model (mV) | transistors (mV) | span up / down, model (%) | transistors (%) | largest difference at a code |
|---|---|---|---|---|---|
| -40 C | 7.102 / 9.311 | 7.102 / 9.309 | 7.268 / 6.740 | 7.268 / 6.740 | 0.01 mV |
| 27 C | 7.079 / 9.272 | 7.079 / 9.270 | 7.239 / 6.717 | 7.239 / 6.717 | 0.04 mV |
| 125 C | 7.036 / 9.198 | 7.036 / 9.194 | 7.184 / 6.672 | 7.183 / 6.672 | 0.17 mV |

The smallest step is at codes 0 to 1 and the largest at codes 30 to 31, in both model and
transistors.

**Result.** Model and transistors agree within 0.17 mV at every code and temperature. The
spans agree within 0.002%.

The straight-line law in the code (k16 - seg (c - 16)) holds here. The model bench's
divider fit departs from its line by at most 3e-7 of VOUT (27 C). The largest difference
grows with temperature (0.01, 0.04, 0.17 mV). At code 16 the difference is +0.01, +0.04 and
+0.13 mV, so most of it is an offset common to the whole transfer, not the law in the code.

## Not run

- Transistor PSRR at 0 mA: the psrr bench holds 1 mA. Transistor PSRR above 100 kHz: its
  sweep ends there.
- Load, line and codes at ss_cold and ff_hot, and line regulation at -40 and 125 C and at
  0 A.
- Line regulation with parameters fitted at 2.0 or 5.5 V.
- Codes at any VIN but 3.3 V.
- Mismatch samples.
- The loop (phase margin): doc/model.md compares it with the loop bench; it is not
  repeated here.
- Transients (start-up, line and load steps). The model has no start-up clamp, no
  zero-current state and no gate-drive limits, and no record here exercises them.

## Failures

None in this run: summary.txt lists 0 failures, and every signoff call exited 0.
