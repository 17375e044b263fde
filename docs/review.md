# Design review: findings, the test or run that shows each, and their state

Figures are from the sign-off run on the schematic (`signoff run signoff/bunker_rail.toml`)
unless another run is named; none comes from a layout or the model.

## First review of the plan (DR1 to DR9)

| finding | test or run | result | state |
|---|---|---|---|
| DR1 start-up overshoot: the gate cannot follow a 10 us VIN ramp | startup bench, every corner (rows startup_time, startup_peak); startramp bench at 100 us, 200 us and 1 ms ramps, every corner (own row startup_slow_peak, <= 1.98 V); recorded runs at tt: `make startup-ramps`; the startup and whole decks fail the run above 1.98 V (scripts/post.py, tests/test_measure.py::test_whole_figures) | 10 us: peak 1.800 / 1.800 / 1.800 V, t_171 114 / 168 / 74 us (tt / ss_cold / ff_hot). Slower ramps at tt: peak 1.800 V (100 us), 1.893 V (200 us), 1.895 V (1 ms); worst at any corner 1.913 V (ff_hot, 1 ms) | handled: start-up gate clamp in the pass block, overshoot booster in the ota |
| DR2 divider taps one segment off; spans reversed | codes bench, every corner (rows trim_span_up, trim_span_down, trim_step); tests/test_trim.py (the trim law on the designed string, dies needing codes 19 and 12); the divider generator's check of the string (scripts/gen_divider.py prints R, Rtop, Rbottom) | span +7.24 / -6.72 %, step 0.483 % at tt; VOUT at code 16 = 1.8000 V (whole bench, tt) | handled |
| DR3 an ideal sink at VIN = 0 drives VOUT negative | startup deck: load collapses below ~0.2 V; scripts/post.py fails the run if VOUT starts below -10 mV and prints vout_t0_mv (tests/test_measure.py::test_startup_figures) | vout_t0_mv = -0.16 mV at tt (startup bench, `signoff sim`, tt) | handled |
| DR4 bias headroom at ss_cold on the 1 ms ramp | bias bench at ss_cold, tramp = 1 ms (row bias_startup) | delay_us = -248.7 us; the current reaches 90% at VIN = 1.30 V (bias bench, `signoff sim`, ss_cold) | handled |
| DR5 the bias bench judged against its own final value lets a dead bias pass | bias bench fails unless the final tail current is within 0.5x to 2x of 4 n UT ln 4 / R (R from a bench copy of the resistor) and the start-up devices draw < 10 nA; planted fault tests/faults/bias_startup_cut.patch (faults check) | fault caught by spec:bias_startup (no delay_us at ss_cold, 10 us ramp, in the sign-off run); in a scratch run of the patched copy it was caught at tt and ss_cold, not at ff_hot, where leakage starts the core | handled |
| DR6 the trim procedure and command benches had no failure path | tests/test_trim.py: missing, garbled, NaN, out-of-window readings, a clipped code, a verify that still misses after the step, the parser's strictness; scripts/trim_bench.py exits 1 and prints no figure unless every reading returned; one scratch folder per run | 74 tests pass (pytest) | handled |
| DR7 the low end of Cc and Rz cannot hold 45 deg at ff_hot with no load | loop bench at ff_hot, 0 A (row phase_margin) | Cc = 45 pF, Rz = 44.6 kohm: PM 72.8 deg at ff_hot 0 A (worst of all corners and loads) | handled |
| DR8 the balance condition across the kit's model bins; offset sigma understated | M3, M4 and the pass device are one 18/1 um unit (one bin), ratio by finger count; offset bench at every corner (row sys_offset); hand calculation in docs/design-notes.md | sys_mv -0.18 / -0.01 / +0.35 mV (ss_cold / tt / ff_hot); hand figure +0.02 mV at tt; untrimmed spread over 20 samples -0.65 to +0.41 % | handled |
| DR9 quiescent current read before VOUT settles reads low | iq bench reads IIN over the last 200 us and fails unless VOUT there is within 0.1% of its final value and IIN is flat; prints vout_read_v and iin_change_pct (tests/test_measure.py::test_iq_reads_settled_current) | iq 3.72 uA, VOUT 1.8089 V at the read point, IIN change 1.5e-5 % over 200 us (iq bench, tt) | handled |

## Second review of the plan

| case | test or run | result | state |
|---|---|---|---|
| S1 a moderate VIN ramp (0 to 3.3 V in 200 us) takes the loop out of dropout with the gate parked low; with a clamp of gain N C = Cc + Cgate VOUT would reach ~2.0 V | startramp bench at 200 us (and 100 us, 1 ms), every corner, own row startup_slow_peak <= 1.98 V | 1.893 / 1.830 / 1.904 V (tt / ss_cold / ff_hot). With the booster's output cut (scratch copy, tt): 1.903 V at 200 us, 1.921 V at 1 ms: the clamp here has N C = 100 pF, about 1.7 times Cc + Cgate, so the case did not reach 1.98 V in this design even without the booster | handled by the clamp's margin and the booster; kept as a row |
| S2 a VIN rise while regulating (2.0 to 3.3 V at 0.33 V/us) finds the clamp's trigger below conduction | linestep bench, every corner, own row line_step_peak <= 1.98 V | 2.44 / 2.62 / 2.27 V (tt / ss_cold / ff_hot; `signoff sim`, 50 ns maximum step): the case holds. A feed-forward variant (docs/attempts/line_step_feedforward.diff, docs/failures.md) reached 1.91 V in a scratch copy of the first-cut design but slowed start-up at ss_cold toward the 200 us limit; not merged | open: in signoff/pending |
