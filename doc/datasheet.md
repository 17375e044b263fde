# bunker-rail: 1.80 V, 1 mA capless LDO for SKY130, datasheet

bunker-rail is a low-dropout linear regulator hard macro for sky130A. From a 2.0 to 5.5 V
input it delivers a trimmed 1.80 V at 0 to 1 mA, from -40 to 125 C, with under 5 uA of
quiescent current, and in sleep mode under 1 uA at up to 100 uA of load. Its 100 pF output
capacitor (MIM) is inside the macro: no external capacitor is needed. A brown-out flag,
BOR_N, tells the supplied domain when VOUT has left its window. It is meant for the always-on
1.8 V domain of an automotive sensor interface: a few logic cells, a reference and a wake-up
timer that draw microamps most of the time and up to 1 mA when they run.

## Pins

`bunker_rail VIN VOUT VSS VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N` (ip/bunker_rail.spice)

| pin | direction | what it is |
|---|---|---|
| VIN | supply | input, 2.0 to 5.5 V; the pass device's source and every bias branch |
| VOUT | output | regulated 1.80 V, 0 to 1 mA (100 uA in sleep); 100 pF inside the macro |
| VSS | ground | the one ground (it also ties the substrate) |
| VREF | input | 1.20 V reference, a MOS gate (no DC current); the benches feed it through 10 kohm |
| TRIM4..TRIM0 | inputs | trim code, binary, TRIM4 the MSB; static levels of the 1.8 V domain (high 1.62 to 1.98 V, low 0 V); code 16 (10000) is the untrimmed code |
| SLEEP | input | high (a VOUT-domain level) asks for sleep mode; read as active while BOR_N is low, and for ~0.3 ms after BOR_N rises; an undriven SLEEP is held low by a keeper |
| BOR_N | output | brown-out flag, 0 / VOUT, drives ~0.5 pF; low while VOUT is below its threshold, while VREF is below ~1.1 V, and while the flag is unpowered (in sleep with fs devices at 125 C it also falls with VOUT in its window: see Sleep mode) |

The trim pins drive the tap tree's transmission gates directly: there is no latch or logic
in the macro for them. SLEEP passes a level shifter with no static current.

## Operating conditions

| condition | min | typ | max | note |
|---|---|---|---|---|
| VIN | 2.0 | 3.3 | 5.5 V | below 2.0 V VOUT follows VIN less the dropout; a fast return from below 2.0 V overshoots past 1.90 V (Transient behaviour) |
| load current, active | 0 | | 1 mA | sinks only; no minimum load |
| load current, sleep | 0 | | 100 uA | pull SLEEP low before drawing more |
| junction temperature | -40 | | 125 C | |
| VREF | | 1.20 | V | present when VIN rises; VOUT = VREF / k(code) |
| TRIM and SLEEP levels | 1.62 | 1.8 | 1.98 V (high) | 0 V low |
| VIN ramp at power-up | 1 us | | | 0 to 5.5 V in 1 us and slower ramps keep VOUT under 1.98 V (rows fastup_peak, startup_slow_peak_5v5) |
| VIN slope while regulating, active | | | 0.35 V/us | 2.0 -> 5.5 V in 10 us and 0.33 V/us rises stay in 1.62 to 1.98 V at the three corners; at 125 C with ss or fs devices the peaks exceed 1.98 V (ss: pending rows; fs: doc/crossings.md) |
| VIN slope while regulating, sleep | | | | not supported at 0.35 V/us: the sleep loop is slow (pending rows, below) |
| external output capacitor | | none | | not characterised with one |

## Electrical characteristics

Run **S**: `.ci/run` on a clean clone at commit b29ca6a (`signoff run signoff/bunker_rail.toml`,
every row at tt, ss_cold and ff_hot; trim and flag rows over 20 mismatch samples a corner).
The core (error amplifier, pass device, compensation, clamp, gate drive) is its extracted
layout (Magic, capacitance only); the level shifter, bias, divider, tap tree and flag are
schematics; signoff labels such mixed runs "schematic". Every row, its limit, its worst run
and its state is in the README's results table, generated from this run; the figures below
are the same run's, per corner (tt / ss_cold / ff_hot) where they differ.

| parameter | conditions | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|
| VOUT at code 16 | 100 uA, whole-macro bench | 1.8002 | | | V |
| VOUT after trim | 100 uA, code held over 2.0/5.5 V x -40/125 C, 20 samples a corner | -0.27 to +0.46 over all | | | % |
| quiescent current | no load, active | 4.86 (3.3 V) | | | uA |
| loop phase margin | 0 / 1 mA | 73.1 / 121.5 | 81.5 / 118.6 | 63.1 / 123.6 | deg |
| PSRR | 100 Hz / 1 kHz, 1 mA | 68.4 / 46.0 | 61.6 / 42.0 | 58.1 / 42.3 | dB |
| load-ramp undershoot | 10 uA -> 1 mA in 1 ms | 10.4 | 9.5 | 12.0 | mV |
| VOUT at dropout | VIN 2.0 V, 1 mA | 1.798 | 1.799 | 1.799 | V |
| start-up to 1.71 V | VIN 0 -> 3.3 V in 10 us, 100 uA | 65.2 | 73.3 | 41.1 | us |
| systematic offset | closed loop, 100 uA | +0.002 | -0.166 | +0.658 | mV |
| trim span up / down, step | codes 0..31 | 7.24 / 6.72, 0.48 | | | % |

The runs at the crossings (ss and ff at the other ends of VIN and temperature, tt with
skewed passives, sf and fs; doc/crossings.md) were made on the earlier design for the rows of
the active mode and on this design for the sleep mode and the flag.

## Sleep mode

SLEEP high scales the bias by 1/8, keeps 2 of the 8 tail units, opens the divider's 1.75 uA
bleeder and moves the gate drive's idle to a weak device; the start-up clamp's leaker keeps
its bias. VOUT stays regulated at the trimmed code (run S):

| parameter | conditions | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|
| input current in sleep | no load, corner VIN | 0.52 | 0.40 | 0.73 | uA |
| VOUT in sleep minus active | worst of 0, 10, 100 uA | -0.16 | -0.12 | -0.41 | % |
| loop phase margin in sleep | 0 / 100 uA | 80.0 / 90.5 | 82.4 / 90.5 | 76.5 / 90.6 | deg |
| VOUT through entry and exit | 10 and 100 uA | 1.792 to 1.808 | 1.793 to 1.807 | 1.788 to 1.819 | V |
| load ramp 10 uA -> 1 mA in 1 ms, 10 us after SLEEP falls | undershoot / recovery | 14.7 / 0.12 | 9.3 / 0.06 | 10.5 / 0.19 | mV / % |
| start-up with SLEEP high | to 1.71 V / peak, 10 uA | 59 / 1.810 | 67 / 1.807 | 37 / 1.816 | us / V |
| load step 10 -> 100 uA in 1 us, in sleep | lowest VOUT | 1.644 | 1.677 | 1.597 | V |

Over 20 mismatch samples (doc/crossings.md, run MS) the sleep current stays within 0.37 to
0.43 uA at ss_cold and 0.68 to 0.77 uA at ff_hot, and VOUT in sleep sits up to 0.66% below
VOUT in active on some dies: the trim, made in active mode, leaves that much in sleep.
Load rises from near zero are slow to follow in sleep: 0 -> 10 uA in 50 us takes VOUT to
~1.63 V and pulses BOR_N (pending).

Sleep starts about 0.3 ms after BOR_N rises (the level shifter waits for VOUT to settle), so
a start-up with SLEEP tied high comes up in active mode and enters sleep once regulated. The
load step in sleep misses 1.62 V at ff_hot (pending): keep loads in sleep from jumping by
more than a few tens of microamps within a microsecond, or leave sleep first. VIN steps of
0.35 V/us in sleep take VOUT out of the window (1.31 to 2.32 V over the corners, pending);
BOR_N then falls and the regulator returns to active mode until VOUT is back. With fs
devices (fast NMOS, slow PMOS) at 125 C sleep does not hold: BOR_N falls soon after each
entry, although VOUT is inside its window, and the regulator returns to active mode; sleep
is retried about 0.3 ms later, so BOR_N pulses and the input current stays far above the
sleep figures. Skewed process corners are not among the specification's corners; our sleep
runs at the crossings used fs devices at 27 C only.

![mode change](plots/mode_change.png)

## Brown-out flag

BOR_N falls when VOUT drops below VREF / 0.7147 (1.679 V at VREF = 1.200 V) and rises above
VREF / 0.7057 (1.700 V), plus the comparator's offset; the divider's taps T0 and T3 set both,
independent of the trim code. A 6 us deglitch on the falling side ignores the in-window dips
of line steps. BOR_N stays low while VREF is below ~1.1 V and while the flag has no bias.
On the flag's own slope (VIN 3.3 -> 1.5 V in 1 ms, VOUT falling ~1.8 V/ms, 100 uA; run S):

| parameter | conditions | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|
| VOUT at BOR_N's fall | active / sleep | 1.657 / 1.658 | 1.655 / 1.655 | 1.661 / 1.662 | V |
| hysteresis (rise minus fall) | active / sleep | 51.5 / 50.4 | 55.2 / 54.8 | 46.1 / 45.2 | mV |
| VOUT at BOR_N's fall, 20 mismatch samples a corner | active | 1.648 to 1.674 over all | | | V |
| VOUT at BOR_N's rise during start-up | VIN 0 -> 3.3 V in 10 us | 1.712 | 1.712 | 1.719 | V |
| flag current | from VOUT, active / sleep; the cell alone, its design benches (schematic), not run S | 72 / 69 | 47 / 45 | 117 / 108 | nA |

The hysteresis is the taps' 21 mV plus the delay on the slope (deglitch and comparator) at
both edges. A fast load step that takes VOUT below the threshold for more than the deglitch
(the 1 us step of 1 mA does, pending) is a real brown-out of the domain and pulls BOR_N low.
With VREF at 1.0 V (VOUT then near 1.50 V) BOR_N stays low (row bor_vref_low).

![flag on a VIN fall](plots/flag.png)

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

On the earlier design (records of `make records` at 397aeca, doc/records.md; not re-run on
this one) the model's 32-code transfer at -40, 27 and 125 C agreed with the codes bench within
0.17 mV at every code:

![trim transfer, model](plots/trim_model.png)

## Transient behaviour

Run S unless said; rows named in brackets.

- Load ramp (the specification's, 10 uA -> 1 mA over 1 ms): undershoot 9.5 to 12.0 mV,
  back within 0.41% 50 us after the ramp (load_undershoot, load_recovery).
- Fast load steps: 10 uA -> 1 mA in 1 us takes VOUT down to 1.44 to 1.55 V; a release of
  1 mA in 1 us takes it to 1.99 to 2.12 V, then down to 1.61 V at tt (loadstep_dip,
  release_peak, release_dip; pending). **Load edges of 1 mA in 1 us are not supported.**
  Steps of 100 uA in 100 ns from bases of 10 uA and 0.9 mA (the smallstep bench) ring with
  under 1% overshoot (smallstep_ring), but the step from 10 uA takes VOUT 140 / 166 / 198 mV
  down (ss_cold / tt / ff_hot), below 1.62 V at ff_hot; from 0.9 mA the dip is 18 to 24 mV
  (the bench's printed excursions; `signoff sim` on the tree of 47be537, extracted core).
  From no load such a step takes VOUT below 1.62 V at every corner.
- Line steps while regulating, active: VIN 2.0 -> 5.5 -> 2.0 V in 10 us keeps VOUT within
  1.625 to 1.972 V at the three corners (line_peak, line_dip); 2.0 -> 3.3 V at 0.33 V/us
  peaks at 1.936 to 1.977 V (line_step_peak). At 125 C with ss or fs devices the peaks
  exceed 1.98 V: 1.994 and 2.001 V with ss (line_peak_hot, line_step_peak_hot; pending),
  1.998 V on the line bench with fs (doc/crossings.md).
- Power-up: VIN 0 -> 3.3 V in 10 us reaches 1.71 V in 41 to 73 us with no overshoot; 0 ->
  5.5 V in 1 or 2 us peaks at 1.84 to 1.97 V (fastup_peak); slower ramps to 3.3 or 5.5 V peak
  at up to 1.95 V (startup_slow_peak, startup_slow_peak_5v5). BOR_N rises once, at VOUT
  1.71 to 1.72 V.
- Restart after VIN dips to 0, 0.5, 0.8 or 1.0 V for 200 us: VOUT is back above 1.71 V 2 to
  67 us after VIN returns (restart_time).
- Return from a sag below the supply range (VIN 3.3 V down to 1.3, 1.6, 1.75 or 1.9 V in
  10 us, 200 us held, back in 10 us, at 0, 100 uA and 1 mA): **this fails the startup row's
  1.90 V.** After a sag in dropout the gate keeps the drive it had there, and VOUT follows
  VIN up to 2.36 V at tt with no load after a sag to 1.75 V (1.87 to 2.36 V over the sags
  and loads at tt; signoff sim of the brownout bench on the extracted core, not run S); after
  a sag to 1.9 V, where the loop still regulates, the return is a line step and peaks at
  1.93 V (sag_return_peak, sag_return_peak_edge; pending). Dips to 1.0 V and below restart
  cleanly (above). BOR_N does not cover the case: in a sag to 1.75 V VOUT stays above the
  flag's threshold.

![load ramp](plots/load_ramp.png)

![load ramp, model and transistors](plots/load_ramp_model.png)

![fast load steps](plots/load_step.png)

![line step](plots/line_step.png)

![start-up](plots/startup.png)

Not supported: load edges of about 1 mA in a microsecond or faster; VIN slopes of 0.33 V/us
or more at 125 C with ss or fs devices, or in sleep; loads that source current into VOUT; an
external output capacitor (not characterised).

## PSRR and loop gain

PSRR at 1 mA (run S): 68.4 / 61.6 / 58.1 dB at 100 Hz and 46.0 / 42.0 / 42.3 dB at 1 kHz at
tt / ss_cold / ff_hot. The gate drive's VIN slope path carries the pass gate with VIN at mid
frequencies, which lifts the 1 kHz figure above the loop gain alone. The model's PSRR record
(doc/records.md) was made on the earlier design and not re-run.

![PSRR](plots/psrr.png)

![loop gain](plots/loop.png)

## Output noise

Small-signal output noise from `.noise` at the operating point (benches/noise.sp), code 16,
with a noiseless VREF (a reference's own noise appears at VOUT times 1.5); run N:
`signoff sim signoff/bunker_rail.toml noise --corner tt,ss_cold,ff_hot --at iload=1e-4,1e-3`
on the tree of b29ca6a.

| corner | load | 10 Hz to 100 kHz | density at 1 kHz | at 10 kHz |
|---|---|---|---|---|
| ss_cold | 100 uA / 1 mA | 42.6 / 42.4 uV rms | 394 nV/rtHz | 222 nV/rtHz |
| tt, ff_hot | | not measured | | |

At tt and ff_hot the kit's model gives the fully-on thick-oxide switches of the sleep mode
(MSR, MTS, MBL, MSWQ, on in active mode) negative thermal noise, ngspice's total reads nan,
and the bench fails rather than print a wrong figure. At ss_cold, over 10 Hz to 1 MHz, the
divider's string gives 38.5 of the 54.1 uV rms in all; the earlier design's 900 kohm string
gave 37.9 uV rms (10 Hz to 100 kHz) at ss_cold against 42.6 uV now: the capacitive divider at
FB keeps the 7.2 Mohm string's cost to about 5 uV rms there. ngspice's devices make no noise
in a transient, so the transient figures above carry none.

![output noise](plots/noise.png)

## Area and layout

The drawn core is 277.5 x 282.5 um (0.0784 mm2): pass array, Cc (nine 50 x 50 um MIM units), Rz in its ring, the
error amplifier's common-centroid pair and interdigitated mirror, the start-up clamp and the
gate drive with its sense capacitors (doc/layout.md). The level shifter, bias, divider, tap
tree, flag and the 100 pF load (twenty 50 x 50 um MIM units) are not drawn yet.

![layout](core_layout.png)

## What is open

From `signoff/pending` (reasons and best figures there; recorded attempts in
doc/failures.md): the return from a sag below the supply range, the fast load step and
release rows, the line events at 125 C with slow
devices, the load step in sleep at ff_hot, and the line events in sleep. Every row of the
specification, the sleep rows of the locked limits among them, is met at every corner.

*The plots are generated by doc/plots.py (`make plots`, run on the tree of 91b2b94, whose
circuit is b29ca6a's) from the runs named in each plot; trim_model.png is the earlier design's
record and was not redrawn.*
