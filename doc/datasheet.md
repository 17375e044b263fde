# bunker-rail: 1.80 V, 1 mA capless LDO for SKY130 — datasheet

bunker-rail is a low-dropout linear regulator hard macro for sky130A. From a 2.0 to 5.5 V
input it delivers a trimmed 1.80 V at 0 to 1 mA, from -40 to 125 C, with about 5 uA of
quiescent current. Its 100 pF output capacitor (MIM) is inside the macro: no external
capacitor is needed. It is meant for the always-on 1.8 V domain of an automotive sensor
interface: a few logic cells, a reference and a wake-up timer that draw microamps most of
the time and up to 1 mA when they run.

How to read the figures. Each figure names the run that made it. Unless it says otherwise,
a figure is from the transistors, with the core (error amplifier, pass device, compensation,
start-up clamp and gate drive) as its extracted layout (Magic, capacitance only) and the
bias, divider and tap tree as schematics (xschem netlists with junction areas and estimated
wire loads); signoff labels such a mixed run "schematic". "Model" marks a figure of the
Verilog-A model (doc/model.md). Corners: tt (3.3 V, 27 C), ss_cold (2.0 V, -40 C, res and
cap high), ff_hot (5.5 V, 125 C, res and cap low); the crossings (ss and ff at the other
ends of VIN and temperature, tt with skewed passives, sf and fs) are in doc/crossings.md.

Runs named here:

- **S**: `.ci/run` on a clean clone at commit a05aa9b: `signoff run signoff/bunker_rail.toml`
  (every row at the three corners; the trim rows over 20 mismatch samples a corner). Its
  figures are those of the CI run at b9e0410 to the last digit (both spec/values.csv files
  compared). The circuit and layout are unchanged since; the benches changed only in
  comments and file locations.
- **X**: the crossings on the extracted core at commit c9c1eb1 (doc/crossings.md, runs
  XH-*). Since c9c1eb1 only comments changed in ip/ and none in layout/core.tcl.
- **M**: the model bench at commit 397aeca (doc/model.md); **R**: `make records` at
  397aeca (doc/records.md).
- **N**: `make plots` on the tree of commit 30d5c86 (its noise run: `signoff sim
  signoff/bunker_rail.toml noise --corner tt --at iload=1e-4,1e-3`; the other corners once by
  hand, same bench). **B**: `signoff sim signoff/bunker_rail.toml brownout --corner
  tt,ss_cold,ff_hot -j 3` at commit 30d5c86.
- The plots are drawn by doc/plots.py from the runs of `make plots` (transistor benches at
  the three corners, the model bench at tt, and the records of run R); each plot's footnote
  names its runs.

## Pins

`bunker_rail VIN VOUT VSS VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0` (ip/bunker_rail.spice)

| pin | direction | what it is |
|---|---|---|
| VIN | supply | input, 2.0 to 5.5 V; the pass device's source and every bias branch |
| VOUT | output | regulated 1.80 V, 0 to 1 mA; 100 pF inside the macro |
| VSS | ground | the one ground (it also ties the substrate) |
| VREF | input | 1.20 V reference, a MOS gate (no DC current); the benches feed it through 10 kohm |
| TRIM4..TRIM0 | inputs | trim code, binary, TRIM4 the MSB; static levels of the 1.8 V domain (high 1.62 to 1.98 V, low 0 V); code 16 (10000) is the untrimmed code |

The trim pins drive the tap tree's transmission gates directly: there is no latch or logic
in the macro. They may be driven by VOUT-domain logic. The codes bench holds each code 200 us
and finds VOUT settled (moving less than 0.1 mV) from 120 us into it; faster code changes
were not run.

## Operating conditions

| condition | min | typ | max | note |
|---|---|---|---|---|
| VIN | 2.0 | 3.3 | 5.5 V | below 2.0 V VOUT follows VIN less the dropout (brown-out, below) |
| load current | 0 | | 1 mA | sinks only; no minimum load (the divider draws ~2 uA) |
| junction temperature | -40 | | 125 C | |
| VREF | | 1.20 | V | must be present when VIN rises (the benches apply it from t = 0); VOUT = VREF / k(code) |
| TRIM levels | 1.62 | 1.8 | 1.98 V (high) | static levels; 0 V low |
| VIN slope while regulating | | | | not specified: at 0.33 V/us VOUT stays within 1.62 to 1.98 V at tt, ss_cold and the -40 C crossings, not at 125 C or with fs devices (transient behaviour, below) |
| external output capacitor | | none | | not characterised with one |

## Electrical characteristics

VIN = 3.3 V, 27 C, tt, code set by the trim procedure, unless stated. Min and max are over
the three corners (run S) and, where marked, the eight crossings (run X).

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| VOUT after trim | 100 uA; code held over 2.0/5.5 V x -40/125 C; 20 mismatch samples x 3 corners | -0.27 | | +0.35 | % of 1.80 V | S (trim) |
| VOUT untrimmed (code 16) | 100 uA, 3.3 V, 27 C; 20 samples x 3 corners | -0.62 | | +0.55 | % of 1.80 V | S (trim) |
| trim range above / below code 16 | codes 0..31, 100 uA | 7.17 / 6.66 | 7.24 / 6.72 | | % | X, S (codes) |
| trim step | adjacent codes | | 0.48 | 0.486 | % | X, S (codes) |
| quiescent current | no load, 3.3 V | 3.77 | 4.81 | 6.37 | uA | S (tt), X (iq at 3.3 V) |
| quiescent current | no load, 5.5 V, ff, 125 C | | | 6.84 | uA | X (locked corner ff_hot) |
| load regulation | 0 to 1 mA | 2.61 | 3.68 | 10.78 | mV | S (whole plateaus) |
| line regulation | 2.0 to 5.5 V (at 2.0, 3.3, 5.5 V), 100 uA / 1 mA | | 0.3 / 0.4 | | mV, largest change | R (transistor points, tt) |
| VOUT at dropout | VIN 2.0 V, 1 mA | 1.7972 | 1.7983 | | V | X, S (dropout) |
| PSRR | 100 Hz, 1 mA | 56.8 | 69.2 | | dB | X, S (psrr) |
| PSRR | 1 kHz, 1 mA | 39.9 | 47.0 | | dB | X, S (psrr) |
| PSRR | 10 kHz, 1 mA | 11.3 | 14.7 | 18.2 | dB | R (psrr.dat) |
| loop phase margin | 0 / 1 mA | 63.5 / 120.8 | 73.1 / 123.8 | | deg | X, S (loop) |
| systematic offset at the amplifier | closed loop, 100 uA, no mismatch | -0.17 | +0.003 | +0.65 | mV | S (offset) |
| start-up time to 1.71 V | VIN 0 -> 3.3 V in 10 us, 100 uA | | 61.1 | 82.0 | us | S, X (startup) |
| start-up peak | same | | 1.8000 | 1.8004 | V | S, X |
| load-ramp undershoot | 10 uA -> 1 mA in 1 ms | | 9.9 | 15.7 | mV | S, X (ramp) |
| recovery after the ramp | 50 to 200 us after it ends | | 0.15 | 0.41 | % | S (ramp) |
| output noise | 10 Hz to 100 kHz, 100 uA, VREF noiseless | 37.9 | 48.0 | 64.6 | uV rms | N |
| area, drawn core | ota + pass + Cc + Rz + clamp + drive | | 0.0737 | | mm2 | layout/core.tcl |

The sign-off table with every row, its limit and its state is in the README.

## Trim

The production trim procedure (trim/procedure.py) reads VOUT once at code 16 (100 uA, VIN
3.3 V, 27 C), computes the code from the divider's designed law (code up = VOUT up, 0.48% a
step), sets it and verifies it; if the verify misses by more than half a step plus 0.05%, it
takes one step toward 1.80 V and verifies again, and a second miss fails the die. The code is
then held across supply and temperature. On a tester, per die, with no simulator:

    $ python3 -m trim code 1.7750              # VOUT read at code 16
    19
    $ python3 -m trim verify 19 1.8010         # VOUT read at the code that was set
    pass: code 19, VOUT 1.801000 V, error +0.056% of 1.80 V (limit +/-0.278%)
    $ python3 -m trim verify 19 1.8060
    fail: code 19, VOUT 1.806000 V, error +0.333% of 1.80 V (limit +/-0.278%); next: set code 18 and verify again with --stepped

Whole lots go through `--csv FILE` (`die_id,reading`, or `die_id,code,reading` for verify)
and `--out FILE`. A missing, garbled or out-of-window reading, or a code that would leave
0..31, is named on stderr and nothing is written for that die (the other dies are); the exit
status is 0 when every die has a result and passed, 1 when a die fails trim, 2 when an input
could not be used. For example:

    $ python3 -m trim code abc
    trim: die on the command line: reading 'abc' is not a number          (exit 2)
    $ python3 -m trim code 3.9
    trim: die on the command line: reading 3.9 V lies outside the physical window -0.05 .. 3.35 V at VIN 3.3 V
    $ python3 -m trim code --csv tests/cases/trim/code_bad.csv      # (some of its lines)
    A1,19
    A10,13
    trim: tests/cases/trim/code_bad.csv row 2, die A2: reading missing
    trim: tests/cases/trim/code_bad.csv row 4, die A4: reading 'nan' is not finite
    trim: tests/cases/trim/code_bad.csv row 8, die A8: fails trim: trim code 32 (exact 32.05) from a reading of 1.670000 V at code 16 leaves 0..31

The trim bench runs this procedure on ngspice for each mismatch sample (benches/trim_bench.py).

![trim transfer](plots/trim.png)

The model's 32-code transfer at -40, 27 and 125 C agrees with the codes bench within 0.17 mV
at every code (run R):

![trim transfer, model](plots/trim_model.png)

## Transient behaviour

**Load ramp** (the specification's: 10 uA -> 1 mA over 1 ms). Undershoot 9.9 mV at tt, at
most 15.7 mV over the corners and crossings (limit 100 mV), made in the first ~10 us while
the pass device is in weak inversion; back within 0.41% 50 us after the ramp. The model
agrees within 3% on the undershoot at every corner (M).

![load ramp](plots/load_ramp.png)

![load ramp, model and transistors](plots/load_ramp_model.png)

**Fast load steps and release.** A step of 10 uA -> 1 mA in 1 us takes VOUT down to 1.476 V
at tt and 1.409 V at ff_hot (S, loadstep; 1.334 V at the crossing tt, 125 C, res high / cap
low); a release of 1 mA -> 0 in 1 us takes it up to 2.065 V at tt and 2.130 V at ff_hot,
then it sags to 1.607 V at tt while the gate comes back (S, release). Both leave the
1.8 V domain's window (1.62 to 1.98 V): **load edges of 1 mA in 1 us are not supported**.
Steps of 100 uA in 100 ns ring with at most 12.9% overshoot over the corners and crossings
(smallstep). Loads that ramp over a millisecond, like the specification's, are supported.

![fast load steps](plots/load_step.png)

**Line steps.** VIN 2.0 -> 3.3 V at 0.33 V/us while regulating at 100 uA: VOUT peaks at
1.977 V at tt and 1.957 V at ss_cold, 2.000 V at ff_hot (S, linestep), 2.015 / 2.028 V at
125 C with tt / ss devices; VIN 2.0 -> 5.5 -> 2.0 V in 10 us: 1.622 to 1.997 V at the three
corners, 1.578 to 2.022 V at 125 C with ss devices. Over the corners and crossings (runs S
and X) the 0.33 V/us rise stays under 1.98 V at tt, ss_cold and every -40 C crossing, and
goes over it at every 125 C point (up to 2.028 V, 48 mV over) and with fs devices at 27 C
(1.985 V); the full-range step also dips to 1.618 V at fs, 1 mA. Slower VIN edges were not
run as a sweep.

![line step](plots/line_step.png)

**Start-up.** From a 10 us VIN ramp to 3.3 V with 100 uA, VOUT passes 1.71 V after 61 us
(tt), at most 82 us (ss_cold), and does not overshoot (1.8004 V at most). Slower VIN ramps
(100 us, 200 us and 1 ms) peak at up to 1.903 V (S, startramp, own row, limit 1.98 V).

![start-up](plots/startup.png)

**Brown-out** (run B, no row). VIN falls from its corner value to 1.2 V in 50 us at 100 uA,
stays there 200 us and comes back in 10 us. While VIN is below 1.8 V the loop drives the pass
gate to about 0 V and VOUT follows VIN (lowest 1.180 to 1.197 V). On the return VOUT rises past
1.80 V before the loop takes the gate back: highest 1.916 V at tt (back to 3.3 V), 1.969 V
at ss_cold (2.0 V) and 2.027 V at ff_hot (5.5 V), then within 1% of 1.80 V 18 to 33 us after
VIN starts to return. The 2.027 V at ff_hot is over the 1.98 V ceiling of the 1.8 V domain,
as on the line steps: a VIN recovery from brown-out of about 0.4 V/us at 125 C is not
supported. There is no brown-out flag (later work).

Not supported: load edges of about 1 mA in a microsecond or faster; VIN slopes of 0.33 V/us
or more at 125 C or with fs devices; loads that source current into VOUT; an external output capacitor
(not characterised); sleep mode and a brown-out flag (later work).

## PSRR and loop gain

PSRR (run S, psrr bench, 1 mA): 69.2 / 61.4 / 57.9 dB at 100 Hz and 47.0 / 44.3 / 42.8 dB
at 1 kHz at tt / ss_cold / ff_hot; the gate drive's VIN slope path carries the pass gate
with VIN at mid frequencies, which lifts the 1 kHz figure above what the loop gain alone
gives. The model's PSRR from 10 Hz to 10 MHz at 0 and 1 mA (run R) agrees with the
transistors within 1 dB from 3 to 100 kHz, reads 2 to 3 dB low below 1 kHz at tt and misses
the transistors' ~60 dB floor below 100 Hz at ss_cold and ff_hot (doc/records.md).

![PSRR](plots/psrr.png)

![PSRR, model](plots/psrr_model.png)

![loop gain](plots/loop.png)

## Output noise

Small-signal output noise from `.noise` at the operating point (run N, benches/noise.sp),
code 16, with a noiseless VREF (a reference's own noise appears at VOUT times 1.5):

| corner | load | 10 Hz to 100 kHz | density at 1 kHz | at 10 kHz |
|---|---|---|---|---|
| tt | 100 uA / 1 mA | 48.0 / 47.9 uV rms | 407 nV/rtHz | 206 nV/rtHz |
| ss_cold | 100 uA / 1 mA | 37.9 / 37.7 uV rms | | |
| ff_hot | 100 uA / 1 mA | 64.6 / 64.5 uV rms | | |

At tt, 100 uA, over 10 Hz to 1 MHz (79.2 uV rms in all), the core gives 61 uV, the divider's
poly resistors 41 uV, the tap tree 26 uV and the bias 11 uV (each block's own rms).
ngspice's devices make no noise in a transient, so the transient figures above carry none;
these are the only noise figures.

![output noise](plots/noise.png)

## Area and layout

The drawn core is 262 x 281 um (0.0737 mm2): pass array, Cc (nine 50 x 50 um MIM units),
Rz in its ring, the error amplifier's common-centroid pair and interdigitated mirror, the
start-up clamp and the gate drive (doc/layout.md). The bias, divider, tap tree and the
100 pF load (twenty 50 x 50 um MIM units, about 0.055 mm2 at their pitch) are not drawn yet.

![layout](core_layout.png)

## What is open

From `signoff/pending` (reasons and best figures there; recorded attempts in
doc/failures.md): the fast load step and release rows, the full-range line step and the
0.33 V/us line step at ff_hot and at 125 C with slow devices, and one crossing (line dip at
fs). Every row of the specification is met at every corner. Not rows, but outside the 1.8 V
domain's window: the return from brown-out at ff_hot (2.027 V, above).

*The plots are generated by doc/plots.py (`make plots`) from the runs named in each plot.*
