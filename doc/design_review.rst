Design review
=============

Each finding of the reviews, its severity, the fix we made, the test or run that shows it,
and its state. Rows are named as in ``signoff/bunker_rail.toml`` and its locked limits; their
figures are in the README's results table, which the sign-off run generates. Severity: *high*
breaks a row or the supplied domain's window, *medium* breaks a check or a margin, *low* is a
record or a note.

First review of the plan (DR1 to DR9)
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 28 12

   * - finding
     - severity
     - fix
     - test or run
     - state
   * - DR1 start-up overshoot: the gate cannot follow a 10 us VIN ramp
     - high
     - start-up gate clamp in the pass block, disarmed by the drive's leaker once the bias
       runs; the slope drive carries later ramps
     - rows startup_time, startup_peak, startup_slow_peak; the startup and whole decks fail
       the run above 1.98 V (tests/test_measure.py::test_whole_figures)
     - handled
   * - DR2 divider taps one segment off; spans reversed
     - high
     - T0 at the top, code c selects T_c, Rtop = 0.2853 R, s = 0.003 R
     - rows trim_span_up, trim_span_down, trim_step, vout_tt; trim/tests
     - handled
   * - DR3 an ideal sink at VIN = 0 drives VOUT negative
     - medium
     - bench loads collapse below ~0.2 V where VIN starts at 0
     - startup post fails below -10 mV at t = 0 (figure vout_t0_mv)
     - handled
   * - DR4 bias headroom at ss_cold on the 1 ms ramp
     - medium
     - one diode, one saturated device and the IR drop in each branch
     - row bias_startup at ss_cold, 1 ms ramp
     - handled
   * - DR5 the bias bench judged against its own final value
     - high
     - the bench fails unless the final current lies within 0.5x to 2x of n UT ln K / R and
       the start-up branch draws < 10 nA
     - planted fault tests/faults/bias_startup_cut.patch, caught by spec:bias_startup
     - handled
   * - DR6 the trim procedure and command benches had no failure path
     - high
     - strict parsing, re-verify after a step, non-zero exit without a figure
     - trim/tests (missing, garbled and NaN readings, clipped code, failed run)
     - handled
   * - DR7 the low end of Cc and Rz cannot hold 45 deg at ff_hot, no load
     - high
     - Cc 45 pF, Rz 44.6 kohm
     - rows phase_margin, phase_margin_high_vin
     - handled
   * - DR8 balance condition across the kit's model bins
     - medium
     - M3, M4 and the pass device built of one 18/1 unit, ratio by finger count
     - row sys_offset with the hand calculation in doc/design-notes.md
     - handled
   * - DR9 quiescent current read before VOUT settles
     - medium
     - the iq and sleep posts read IIN only with VOUT settled within 0.1% and IIN flat
     - rows iq, sleep_iq; tests/test_measure.py, tests/test_sleep_bor.py
     - handled

Second review: the first whole circuit (S1, S2, R1 to R7)
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 28 12

   * - finding
     - severity
     - fix
     - test or run
     - state
   * - S1 a moderate VIN ramp leaves dropout with the gate parked low
     - medium
     - the slope drive follows slower ramps
     - row startup_slow_peak (and startup_slow_peak_5v5, C3)
     - handled
   * - S2, R5 a VIN rise while regulating; the dip after the peak
     - high
     - slope drive with tail boost; clamp disarmed while regulating
     - rows line_step_peak, line_step_dip, line_step_peak_hot
     - handled at the three corners; line_step_peak_hot open, signoff/pending
   * - R1 the loop bench lost the phase margin at cold, high-gain corners
     - medium
     - sweep from 1 mHz, the measurement's check kept
     - row phase_margin_high_vin
     - handled
   * - R2 load release drives VOUT over 1.98 V
     - high
     - none kept; attempts in doc/failures.md
     - rows release_peak, release_dip
     - open, signoff/pending
   * - R3 a 1 us load step pulls VOUT out of the window
     - high
     - none kept; attempts in doc/failures.md
     - row loadstep_dip
     - open, signoff/pending
   * - R4 a line step drives VOUT far outside its window
     - high
     - class-AB slope drive into RZM and the gate, Miller current returned at VOUT, tail
       boost from the sensor
     - rows line_peak, line_dip, line_peak_hot, line_dip_hot
     - handled at the three corners and for line_dip_hot; line_peak_hot open,
       signoff/pending
   * - R6 the booster cycled as a relaxation oscillator
     - high
     - booster removed
     - rows smallstep_ring, line_dip
     - handled
   * - R7 PSRR at 1 kHz was the loop gain alone
     - low
     - the slope drive is a feed-forward of the Miller current
     - stretch row psrr_1khz
     - handled

Plan for the gate drive and the layout (P1 to P5)
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 28 12

   * - finding
     - severity
     - fix
     - test or run
     - state
   * - P1 drive current injected at the gate crosses Rz
     - high
     - push and pull split 9 : 1 between RZM and the gate (9 x CSL = Cc)
     - rows line_peak, line_dip at 1 mA
     - handled
   * - P2 the start-up clamp stays armed while regulating
     - high
     - leaker MLK on the drive's PR, ~3.5 uA against CT dVIN/dt
     - rows line_dip, startup_time at ss_cold
     - handled
   * - P3 a linear VOUT-rise trigger slows start-up
     - medium
     - no VOUT trigger in the design
     - rows startup_time at ss_cold on the extracted core
     - handled
   * - P4 the offset budget for standing currents is optimistic
     - medium
     - replica of the drive's output chain into D1; since the sleep mode, CSLR makes the
       replica's sense node settle like the real one
     - row sys_offset; sleep_shift
     - handled
   * - P5 an undershoot sensor referenced to VIN reads a VIN rise as a VOUT fall
     - medium
     - no VOUT sensor in the design
     - row line_step_peak
     - handled

Sleep mode and brown-out flag (Q1 to Q5)
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 28 12

   * - finding
     - severity
     - fix
     - test or run
     - state
   * - Q1 in sleep the clamp fires on an in-range VIN rise
     - high
     - the leaker's bias keeps ~50 nA in sleep (MRNL switched in as NBIAS drops to 1/8)
     - rows line_peak_sleep, line_dip_sleep, line_step_peak_sleep, line_step_dip_sleep;
       BST stays at VIN in those runs
     - the clamp holds off; the rows themselves are open (doc/failures.md)
   * - Q2 the flag's threshold sits above in-window dips
     - high
     - falling threshold ~1.66 V with a ~6 us deglitch on the falling edge
     - rows bor_fall, bor_fall_mismatch, line_flag, line_step_flag, sleep_change_flag
     - handled
   * - Q3 a second sleep divider would leave the flag without taps
     - high
     - one 7.2 Mohm tapped string in both modes with a switched 1.75 uA bleeder; T0 and T3
       on it
     - rows bor_fall, bor_hysteresis at sleep 0 and 1
     - handled
   * - Q4 the sleep budget adds up only at tt
     - high
     - bias x 1/8, tail 2 of 8 units, slope path on a weak long device in sleep
     - locked row sleep_iq, own row sleep_iq_corners
     - handled
   * - Q5 the flag's threshold follows VREF
     - medium
     - VREF-present check (ten long devices gated by VREF, ~1.1 V); threshold stated as
       VREF / 0.7147 plus the offset in the datasheet
     - row bor_vref_low
     - handled

The landed circuit and core layout (C1 to C6, L1 to L5)
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 28 12

   * - finding
     - severity
     - fix
     - test or run
     - state
   * - C1 a fast power-up to 5.5 V overshoots far above 1.98 V
     - high
     - capacitive divider CFF / CFB at FB: the loop sees VOUT at once, not through the tap
       tree, which is starved while VOUT is low
     - row fastup_peak (1 and 2 us ramps, 0 and 100 uA)
     - handled
   * - C2 the bias's injector fires again on fast VIN rises
     - low
     - not changed
     - not run in this round
     - open, recorded
   * - C3 slow ramps to 5.5 V near the ceiling
     - medium
     - none needed
     - row startup_slow_peak_5v5
     - handled
   * - C4 a deep brown-out restarts on thin margin
     - medium
     - the margin shown
     - row restart_time (dips to 0, 0.5, 0.8, 1.0 V)
     - handled
   * - C5 the bias's NMOS cascode in triode at 2.0 V
     - low
     - not changed
     - not run in this round
     - open, recorded
   * - C6 the bias bench loaded NBIAS with a stale next stage
     - low
     - the bench loads NBIAS with the core and the flag
     - benches/bias.sp; rows bias_startup, bias_startup_mismatch
     - handled
   * - L1 uneven metal over the matched gates
     - medium
     - every strip drops below the ring: no metal over any gate of the pair or M3/M4
     - doc/layout.md (cover per finger)
     - handled
   * - L2 extraction counts part of each MIM twice
     - low
     - said in doc/layout.md, with the phase margin at the smaller Cc
     - loop run with the duplicated capacitance removed (doc/layout.md)
     - handled
   * - L3 the gate's load is eleven times the estimate
     - medium
     - VOUT strap off the pass fingers; new schematic wire loads scaled from the extraction
     - doc/layout.md (extracted GATE before and after)
     - partly: the pass's own drain strips keep ~200 fF
   * - L4 ports and edges make the top level harder
     - medium
     - FB pinned on the top edge, shielded; 1.2 um MIM halo
     - signoff/core.toml (KLayout and Magic DRC)
     - handled
   * - L5 the layout notes denied an electromigration rule
     - low
     - the kit's tech LEF figures cited with the 125 C derating
     - doc/layout.md, layout/core.tcl
     - handled

Findings after the sleep landing (B1, D1)
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 28 12

   * - finding
     - severity
     - fix
     - test or run
     - state
   * - B1 VIN's return from a sag in dropout overshoots to 2.36 V: the gate keeps its
       excess drive
     - high
     - none yet: five attempts in doc/failures.md; the drawn one broke met line and trim rows
     - rows sag_return_peak, sag_return_peak_edge (pending)
     - open
   * - D1 datasheet claimed more than holds: sleep and line events with fs devices at 125 C,
       small steps without their base load
     - low
     - datasheet states the fs cases and the small steps' base loads and dips
     - doc/datasheet.md; smallstep bench's printed excursions
     - handled
