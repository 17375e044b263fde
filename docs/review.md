# Design review: findings, the test or run that shows each, and their state

Figures are from one sign-off run, `signoff run signoff/bunker_rail.toml` at commit 9fdbacf,
with the core (ota, pass, drive) as its extracted layout (Magic, capacitance only) and the
bias, divider and tap tree as schematics (they are not drawn); signoff labels such a mixed run
"schematic". Another run is named where used. No figure comes from the model.

## First review of the plan (DR1 to DR9)

| finding | test or run | result | state |
|---|---|---|---|
| DR1 start-up overshoot: the gate cannot follow a 10 us VIN ramp | startup bench, every corner (rows startup_time, startup_peak); startramp bench at 100 us, 200 us and 1 ms ramps, every corner (own row startup_slow_peak, <= 1.98 V); `make startup-ramps` (tt); the startup and whole decks fail the run above 1.98 V (benches/post.py, tests/test_measure.py::test_whole_figures) | 10 us: peak 1.800 V at every corner, t_171 61 / 82 / 42 us (tt / ss_cold / ff_hot). Slower ramps: worst peak 1.903 V (ff_hot) | handled: start-up gate clamp in the pass block, disarmed by the drive's leaker once the bias runs; the drive's slope path carries later ramps |
| DR2 divider taps one segment off; spans reversed | codes bench, every corner (rows trim_span_up, trim_span_down, trim_step); trim/tests/test_procedure.py; scripts/gen_divider.py's check of the string | span +7.24 / -6.72 %, step 0.483 % at tt; VOUT at code 16 = 1.8000 V (whole bench, tt) | handled |
| DR3 an ideal sink at VIN = 0 drives VOUT negative | startup deck: load collapses below ~0.2 V; benches/post.py fails the run if VOUT starts below -10 mV and prints vout_t0_mv | vout_t0_mv = -0.14 mV at tt | handled |
| DR4 bias headroom at ss_cold on the 1 ms ramp | bias bench at ss_cold, tramp = 1 ms (row bias_startup) | delay_us = -248.7 us | handled |
| DR5 the bias bench judged against its own final value lets a dead bias pass | bias bench fails unless the final tail current is within 0.5x to 2x of 4 n UT ln 4 / R and the start-up devices draw < 10 nA; planted fault tests/faults/bias_startup_cut.patch | fault caught by spec:bias_startup (faults check of the run) | handled |
| DR6 the trim procedure and command benches had no failure path | trim/tests/test_procedure.py; benches/trim_bench.py exits 1 and prints no figure unless every reading returned | pytest passes (`make test`) | handled |
| DR7 the low end of Cc and Rz cannot hold 45 deg at ff_hot with no load | loop bench, every corner, 0 and 1 mA (row phase_margin) | worst 64.6 deg (ff_hot, 0 A); Cc as extracted 47.3 pF (docs/layout.md) | handled |
| DR8 the balance condition across the kit's model bins; offset sigma understated | M3, M4 (two fingers each) and the pass device are one 18/1 unit, ratio by finger count; offset bench at every corner (row sys_offset); hand calculation in docs/design-notes.md | sys_mv +0.003 / -0.165 / +0.654 mV (tt / ss_cold / ff_hot); untrimmed spread over 20 samples -0.62 to +0.55 % | handled |
| DR9 quiescent current read before VOUT settles reads low | iq bench reads IIN over the last 200 us and fails unless VOUT is within 0.1 % and IIN flat | iq 4.81 uA at tt | handled |

## Second review of the plan (S1, S2)

| case | test or run | result | state |
|---|---|---|---|
| S1 a moderate VIN ramp takes the loop out of dropout with the gate parked low | startramp bench at 100 us, 200 us, 1 ms, every corner, own row startup_slow_peak <= 1.98 V | worst 1.903 V (ff_hot, 200 us) | handled |
| S2 a VIN rise while regulating (2.0 to 3.3 V at 0.33 V/us) finds the clamp's trigger below conduction | linestep bench, every corner, own rows line_step_peak <= 1.98 V and line_step_dip >= 1.62 V | peak 1.977 / 1.957 / 2.000 V, dip >= 1.758 V; the clamp is now disarmed while regulating and the drive's slope path holds the gate | open at ff_hot (20 mV over): signoff/pending, attempts in docs/failures.md |

## Review of the first whole circuit (R1 to R7)

| finding | test or run | result | state |
|---|---|---|---|
| R1 the loop bench loses the phase margin at cold corners with high gain | loop sweep from 1 mHz (benches/loop.sp), the measurement's check of the lowest point kept; own row phase_margin_high_vin (VIN 5.5 V, 0 and 1 mA, every corner); `signoff sim signoff/bunker_rail.toml loop --corner ss_cold --at vdd=5.5` (docs/crossings.md) | every corner prints pm_deg at 5.5 V: worst 64.6 deg (ff_hot, 0 A); ss_cold 81.0 / 124.3 deg | handled |
| R2 load release drives VOUT over the tap tree's 1.8 V devices | release bench, every corner, own rows release_peak <= 1.98 V, release_dip >= 1.62 V | peak 2.065 / 1.993 / 2.130 V, dip 1.607 / 1.752 / 1.647 V (was 2.24 V then 1.40 V at tt); the booster's throw of the gate to VIN is gone | open: signoff/pending, three attempts in docs/failures.md |
| R3 a 1 us load step pulls VOUT out of the domain's window | loadstep bench, every corner, own rows loadstep_dip >= 1.62 V, loadstep_peak <= 1.98 V | minimum 1.476 / 1.529 / 1.409 V (was 1.46 / 1.52 / 1.38 V); peak <= 1.805 V | open: signoff/pending, three attempts in docs/failures.md |
| R4 a line step drives VOUT far outside its window | line bench (VIN 2.0 -> 5.5 -> 2.0 V in 10 us edges), 0 and 1 mA, every corner, own rows line_peak, line_dip | VOUT within 1.622 to 1.974 V at tt and ss_cold (was -0.25 to 2.96 V at tt); ff_hot peaks 1.997 V; at the crossings (docs/crossings.md) slow devices at 125 C give 1.578 to 2.022 V, kept as own rows line_dip_hot, line_peak_hot | dip met at the three corners, open at 125 C with slow devices; peak open at ff_hot and 125 C: signoff/pending |
| R5 the line-step row checks the peak and misses the dip after it | own row line_step_dip >= 1.62 V (linestep bench's vmin_v, from the start of the rise) | 1.766 / 1.772 / 1.758 V (was 0.80 V, 125 C) | handled |
| R6 the overshoot booster cycles as a relaxation oscillator at 1 mA | booster removed; line bench at 1 mA and small-step bench (own row smallstep_ring <= 30 %) | line bench: 4 to 8 turning points of more than 5 mV in each whole record (start-up and both edges; read from the run's line.dat, 50 ns resampling), no cycling; small steps overshoot 11.2 / 1.6 / 12.2 % | handled |
| R7 PSRR at 1 kHz is the loop gain alone | psrr bench, every corner (stretch row psrr_1khz) | 47.0 / 44.3 / 42.8 dB (was 26.7 / 24.3 / 28.9 dB) | handled: the slope path is a feed-forward of the Miller current |

## Review of the plan for the gate drive and the layout (P1 to P5)

| finding | test or run | result | state |
|---|---|---|---|
| P1 drive current injected at the gate crosses Rz | the drive's push and pull go 9 units into RZM (9 x CSL = Cc) and 1 push unit into the gate (ip/drive/drive.sch); line bench at 1 mA, every corner | VOUT at 1 mA stays within 1.62 to 2.00 V through both 10 us edges (was -0.25 to 2.58 V) | handled |
| P2 the start-up clamp stays armed while regulating | leaker MLK on the drive's bias node PR, ~3 uA against CT dVIN/dt = 0.35 uA, nothing at BST = VIN; line and linestep benches; startup rows at ss_cold | no clamp action in the line bench at any corner (with a weaker leaker VOUT fell to -0.06 V at ss_cold, docs/failures.md); startup at ss_cold 82 us | handled |
| P3 a linear VOUT-rise trigger slows start-up | the drive has no VOUT trigger (only the VIN slope path); startup rows on the extracted core | t_171 61 / 82 / 42 us on the extracted core | handled (no VOUT trigger was kept: docs/failures.md records the one tried) |
| P4 the offset budget for standing currents is optimistic | replica of the drive's output chain into D1 (ip/drive/drive.sch); offset bench at every corner (row sys_offset) | sys_mv +0.003 / -0.165 / +0.654 mV; without the replica +2.66 mV at tt (prototype, docs/failures.md) | handled |
| P5 an undershoot sensor referenced to VIN reads a VIN rise as a VOUT fall | the drive senses only VIN's slope, with a VSS-referenced class-AB pair (MNS, MCG); no VOUT sensor is in the design | line bench with the drive fitted (R4 row) | handled (no VOUT sensor) |
