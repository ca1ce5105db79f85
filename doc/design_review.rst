Design review table
===================

We keep one row for each finding of "Deskew DLL: design review": the plan's review (R1-R11), the second
reading of the plan (S1-S3), the review of the first loop (A1-A15), the review of the changes after it
(C1-C5), the review of the logic and model work (D1-D14), the review of the changes after that
(E1-E5) and the review of the window work (F1-F10). A row gives the failing case, its severity, the fix or the reason for none, the test or run
that covers it, and its status. Figures are not repeated here: the datasheet gives each one once, with
the run that made it, and the status column points to its section. Open items are also on
``signoff/pending``.

Severity: *high* breaks lock or a binding row at some corner, *medium* costs margin or hides a fault
from the benches, *low* is a matter of reading or run time.

Plan review (R1-R11)
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Two-update loop (UUUDDD): 5 reversals in 16, the lock rule never fires
     - high
     - One-update loop; bias settles >= 85 % of a turbo step within 3T + t_RX; alpha fitted, alpha < 0.7 fails
     - loop bench ``reversals_16``; model and compare benches ``alpha``; rbias bench settling
     - met: reversals_16 at least 11 in every loop run, alpha 1.02-1.03 where the model and compare benches ran (datasheet, "Loop" and "Model"); the rbias bench's settling meets tau <= 0.3 ns at every corner
   * - R2
     - Enable races the edge it gates
     - high
     - EN retimed on FB's falling edge, one rising edge per window
     - loop bench ``evals_per_4``; pumpctl bench; detector bench (the product tail's far end and ENF)
     - met at every corner (datasheet, "Loop" and "Detector")
   * - R3
     - Band search locks at 2T at ss, 3.2 GHz
     - high
     - Band 0 at its search level at least 20 ps below T_min at ss; f_ref checked by the bring-up
     - line bench ``band0_margin_ps`` (row band0_margin); logic bench 2T case
     - met: band0_margin row at every corner, 0 and 105 C (datasheet, "Forward path"); the bring-up's frequency check is not built yet
   * - R4
     - Lock lands on a band's floor, drift forces a re-search
     - medium
     - Search reads each band at floor + h (N_H forced-UP fine steps); overlap >= 2h
     - line bench headroom; logic bench drift case
     - partly: every bench reads each band at the one search level (the lower trip, the climb's worst latency of 11 fine steps and the N_H steps, F8) and the logic bench's drift case (+-20 ps over 10 us) keeps lock; h from the measured drift is the band plan's (case-S1-drift on the pending list)
   * - R5
     - 50 MHz ripple trips loss of lock
     - high
     - Pump step constant in ps per update
     - loop bench ``step_fine_ps``; ripple bench; ripple_bottom bench (the lower trip); model bench row ripple_lol; closed-loop transistor ripple run (not built yet)
     - partly: row 5 on the ripple bench and ripple_lol met at every corner and temperature (datasheet, "Supply ripple"); at the bottom of the window the replica's tail leaves saturation and the path moves 6.91 ps at ss 105 C; three attempts, none kept (``signoff/pending`` supply_ripple_bottom); where the preset rule picks band 2 at ss 105 C, 2.4 GHz (the logic's own search picks band 3 there) the slope per update is about one fine step, and the model can lock a band lower than the transistors (``signoff/pending`` model-ripple-band, ripple-closed-loop)
   * - R6
     - No reference: logic and bus stop, bring-up hangs
     - high
     - Register block on PCLK, toggle handshake, Gray heartbeat, PCLK watchdog
     - logic bench stopped-reference cases; bring-up (not built yet)
     - met in the logic bench: reference stopped during search and while locked, the bus answers on PCLK, the watchdog clears LOCKED (datasheet, "Logic"); bring-up not built yet
   * - R7
     - Detector aperture moves with the corner
     - medium
     - Far-end edge <= 8 ps at ss; LVT/SLVT pair
     - loop bench ``edge_far_ps``; detector bench
     - partly: row 3 met at every corner, 0 and 105 C, against FB's 50 % crossing (datasheet, "Detector"); the far-end edge at ss is above 8 ps and the aperture outside +-1 ps (``signoff/pending`` review-R7-edge, latch-aperture)
   * - R8
     - Line range too narrow
     - high
     - 11 stages, 4 bands, clamp window where the line tunes
     - line bench rows band_cover, band_overlap
     - met: band_cover and band_overlap at every corner, 0 and 105 C (datasheet, "Forward path")
   * - R9
     - CI cannot fit 30 minutes
     - low
     - Run-time table, loop <= 80 updates, long runs first
     - CI prints each bench's wall and core time and the total
     - open: the aim of 30 minutes is not met (3861 s in the closing run); the closing run's times are in the datasheet, "Run time" (D14)
   * - R10
     - Corners and frequencies miss the worst case
     - medium
     - Rows at 0 and 105 C, both frequencies
     - locked rows' ``at`` conditions
     - met: the detector bench at 0 and 105 C, the ripple and duty benches at 0 and 105 C and both frequencies, the ripple bench also at the band's highest lock point
   * - R11
     - The compare bench stepped the reference phase
     - high
     - Step the reference period by +10 ps at a rising edge
     - compare bench
     - partly: the compare bench steps the period; met at tt both frequencies and ss 3.2 GHz, missed at ss 2.4 GHz, no figure at ff (datasheet, "Model"; pending model_agreement)

Second reading of the plan (S1-S3)
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - Supply and temperature drift exceeds h = 20 ps of downward range
     - high
     - Clamp window and VPRE a fixed drop below VDD; h set from the drift in that frame (band plan)
     - line bench ``track_margin_ps`` over the box; model bench drift ramps corner to opposite corner
     - open: both rows are built and missed; over the box a band's ends move by up to 111 ps against overlaps of 9 to 73 ps, and no N_H gives room both ways (``signoff/pending`` track_margin, drift_lol, case-S1-drift)
   * - S2
     - The model's detector does not wrap at T/2, so cold starts never test the search
     - medium
     - Model wraps phi + offset into +-T/2; logic bench start with a late band below T/2
     - model unit tests; logic bench case
     - met: the model wraps phi + offset into +-T/2 (unit tests), and the logic bench's search_late_band_below_half_period case passes
   * - S3
     - FORCE_UP may also force the decisions that ACQUIRE reads
     - high
     - DEC is a shift register of the raw Q; FORCE_UP acts on UPP/DNP only
     - pumpctl bench rows forced_up_pulses, forced_no_down, forced_dec_raw, dec_order, pump_disabled
     - met at every corner (datasheet, "Pump control")

Review of the first loop (A1-A15)
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - A1
     - Lower clamp comparator trips inside the lock range in 3 of 12 seeds
     - high
     - Clamp window a fixed drop below VDD, clear of every lock point by 3 sigma; comparators split
     - pump bench ``clamp_margin_mv``
     - met: clamp_margin_mv at every corner and temperature, least at ss 0 C (datasheet, "Pump under mismatch"); both comparators have a second gain stage. The taps still divide from the VPRE port (pending pump-clamp-reference)
   * - A2
     - Up:down ratio 0.51-2.07 over 12 seeds
     - high
     - Mirrors split after the systematic error is removed
     - pump bench ``updown_ratio_max``, ``updown_ratio_min``; logic bench at the worst ratio
     - partly: ratio within 0.75-1.33 except ff 0 C (max 1.465; 1.37 on that seed with 2.5 ps steps) and ff 105 C (min 0.662), set by the switch-over charge on XU and XD, four recorded attempts; the bench's step error and its settling at ss 0 C are in Design failures, "Pump under mismatch, second round"; the logic bench locks at 0.75 and 1.33 in both orders (pending)
   * - A3
     - Bias amplifier offset -53 to +42 mV moves the whole tuning
     - high
     - Amplifier split to sigma <= 6.5 mV
     - rbias bench ``offset_3sigma_mv``
     - open: a split amplifier met 0 C but missed 105 C in four attempts and cost five times the power and four to six times the simulation time, so it was not kept; bias_offset on the pending list (Design failures, "Bias amplifier under mismatch"); since the window moved onto VBP (D1) the offset moves only VCTRL, which the pump's widened range carries
   * - A4
     - Pump pulse width follows the period
     - medium
     - One-shot pulse of fixed width from DONE
     - loop bench ``step_fine_ps`` and dither at every corner and frequency
     - fixed: the pulse is a one-shot of 58-119 ps over corners; step_fine_ps and dither in every loop run (datasheet, "Loop")
   * - A5
     - TURBO dropped on a timer, lock counted by the bench
     - high
     - The logic's core runs in the transistor loop through d_cosim
     - loop bench ``lock_update`` from the RTL's LOCKED
     - fixed: the loop bench runs rtl/dll_ctrl.sv through d_cosim; lock_update is the RTL's LOCKED, with the bench's own count beside it
   * - A6
     - Presets from a table of six conditions
     - medium
     - Preset band and VPRE by the search rule from the bench's own forward-path run
     - loop and compare benches at any condition
     - fixed: benches/preset.py picks band and VPRE by the search rule at any condition; the loop and compare benches use it
   * - A7
     - "Near clamp" inferred from the net up-down count
     - medium
     - Clamp comparator outputs go to the logic as status
     - logic bench case with unequal steps
     - fixed: CLHI and CLLO go to the logic; the logic bench's unequal-step cases raise no false near-clamp
   * - A8
     - Band ends measured from a first edge, inside the clamps
     - medium
     - Band ends with a running clock at T_min and T_max, at the real clamp levels
     - line bench
     - fixed: band ends with a running clock at T_min and T_max over the pump's window; where the line passes no clock at T_max (band 3 at the top), the highest level that passes is read and listed (band-plan-top)
   * - A9
     - Duty bench planned from an ideal source
     - medium
     - Duty bench driven by receiver and line at the lock point
     - duty bench: receiver, bias, line, converter and buffer seeded per instance, 40 seeds
     - fixed in the bench; row 6 not met: the stages' input pairs and loads set the spread, three sizing attempts recorded, best 9.2-24.7 % at the probe points, none kept (datasheet, "Duty cycle at the load"; ``signoff/pending`` duty_cycle)
   * - A10
     - No FB return wire
     - low
     - RC return with the estimated wire load in dll_core
     - loop bench static error
     - fixed: a two-section RC return (200 ohm, 6 fF) from the far end to the latch and dividers; in every loop run's static error
   * - A11
     - ngspice stops at ff 2.4 GHz; CI fails on a busier machine
     - high
     - Cause found and fixed in the circuit; every loop run at 200 steps a cycle; ``minutes`` at least twice the busy wall time
     - CI wall times
     - fixed: the first trigger (unloaded DEC nets) and the second (the latch's tail and drain nodes, which join 16-52 fins of diffusion with one wire load and no junction capacitance in the kit's cards) are loaded as drawn; every loop run steps T/200 of its own reference. The latch now samples 1.2-2.9 ps after FB's 50 % (pending latch-aperture)
   * - A12
     - kwire_ld misses VBP and VBN
     - low
     - ``{cwire*cfac*kwire_ld}`` on VBP and VBN
     - wire-load study (not run yet)
     - fixed: VBP and VBN carry {cwire*cfac*kwire_ld}; the wire-load study itself is not run yet
   * - A13
     - forced_up_pulses has no maximum
     - low
     - max = 7
     - pumpctl row forced_up_pulses
     - fixed: the row has min = max = 7
   * - A14
     - Figures repeated and stale
     - low
     - Figures once, in the datasheet; README and this table point there
     - reading
     - fixed in this table and the README
   * - A15
     - benches/ mixes sign-off benches, aids, plumbing, plots and models
     - low
     - Sign-off benches alone in benches/ (with their shared measurement modules); design aids and behavioural blocks in aids/, plots in doc/, CI plumbing in .ci/
     - reading
     - fixed

Review of the changes after the first loop (C1-C5)
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - VPRE from the 1.4 Mohm divider presets about 200 times slower
     - high
     - VPRE from a low-impedance source; PRESET held for a register count
     - pump bench ``preset_settle_ns``; model bench lock time with the preset time
     - met: vpre cell (buffered, fixed drop below VDD, tail biased from a resistor); preset_settle_ns met at every corner and temperature (datasheet, "Pump under mismatch"); the model bench follows the measured fall in lock_time
   * - C2
     - A larger h or a raised VPRE leads band 0 into a lock at 2T, which the model accepts
     - high
     - Model and logic benches fail any lock with abs(D - T) > T/2; band-0 margin at the real search level is a row; VLO lowered rather than VPRE raised
     - line bench row band0_margin; model bench row band0_margin_search (after the logic's preset, the climb to the fitted lower trip and N_H fitted fine steps); model and logic benches
     - met: band0_margin and band0_margin_search rows; the logic bench refuses a lock at 2T (search_lock_at_two_periods_refused) and lock_runs fails any abs(D - T) > T/2
   * - C3
     - The top band's reach at ff 105 C, 2.4 GHz cannot hold under mismatch
     - high
     - Amplifier held to the band-0 margin; the band plan gives the top band its reach
     - line mismatch run at ff 105 C (bench line_mismatch, 20 seeds, each instance its own draw, trips on VBP)
     - open: the top band reaches 42.1 ps short of T_max + h at the worst seed (nominal +18.4 ps, by hand at 3e7926d); the band plan's reach comes with the band plan for drift (``signoff/pending`` top_reach_seeds_ff)
   * - C4
     - The ratio row cannot be met by splitting while the systematic error stays
     - high
     - Systematic error removed first, then split by about 4
     - pump bench ratio rows; logic bench at the worst ratio
     - partly: the trim loop removes the systematic error of the currents; the switch-over charge at ff is left (ratio rows as A2)
   * - C5
     - The loop bench with the logic overruns 80 updates; CI cannot fit
     - high
     - Relock mode skips BIAS_WAIT and PRESET; A11 fixed at its cause; faults aimed at short benches
     - CI wall times
     - met: relock mode skips BIAS_WAIT, PRESET and SEARCH; the logic fault aims at the logic bench, the converter fault at the short nominal duty bench and the pump fault at the pump preset bench; pump control runs one copy a run at gear 3 ps; the detector's 40 seeds are latch copies on one replayed drive, one transient a point (run time: D14)

Review of the logic and model work (D1-D14)
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - The bias generator's error moves every band along VCTRL; band 0's margin at the search level is gone at about +31 to +49 mV at ss
     - high
     - Clamp comparators and the search level on VBP, the line's own level; VBP buffer split to 10 mV sigma; pump range widened by 3 sigma of the error each side
     - rbias bench row level_vbp; pump bench over the widened range; line mismatch run (bench line_mismatch) at ss 0 C and ff 105 C
     - partly: the clamp comparators sense VBP against taps of the vpre cell's string, the search climbs from a low VPRE until the lower comparator releases and then takes N_H steps (logic, model and logic bench follow), the VBP buffer is drawn as 24 half replicas (the line's level within 8.72-9.58 mV sigma of VBP, met), and the pump covers the window widened by 87 mV each side; band 0's margin at the worst seed is 16.6 ps at ss 0 C against 20 and 142.8 ps at ff 105 C (datasheet, "Forward path under mismatch"; ``signoff/pending`` band0_margin_seeds_ss)
   * - D2
     - A dead line inside the clamp window stops CLK_L; a part whose line is dead at VCTRL = VDD never starts
     - high
     - Remove the dead line at its cause; every band passes a clock up to the upper trip plus 3 sigma and at VCTRL = VDD
     - line bench rows dead_margin and vdd_dead_bands (5 mV grid, T_min and T_max, every corner); aids/line_pass.py
     - open: cause found (a stage's gain against its delay near the load's threshold, and a VBN floor far below the top of the window); three floor attempts, none kept (Design failures, "Dead line"); no band passes a clock at VCTRL = VDD at any point (``signoff/pending`` dead_margin, vdd_dead_bands, dead-line)
   * - D3
     - Switch-over charge sets the up:down ratio (1.10-1.16 nominal at ff 0 C)
     - high
     - Make-before-break drive, SLVT switches, dummies on VCTRL, estimated diffusion capacitance on XU and XD
     - pump bench ratio rows
     - open: comes after the specification's rows are built (ratio rows on ``signoff/pending``)
   * - D4
     - The pump's fine step spreads 13-20 % sigma (estimate)
     - medium
     - Reference and diode legs split; fine step over seeds; model runs dither at +3 sigma and ripple at -3 sigma of the step
     - pump bench, model bench
     - open: with D3 (``signoff/pending`` pump-step-spread)
   * - D5
     - The detector's systematic aperture takes most of row 3
     - high
     - Matched RC on the latch's reference inputs
     - detector bench at every corner, 0 and 105 C
     - partly: an RC on each reference input leaves the nominal aperture outside +-1 ps at ff 105 C and ss 0 C, because the aperture falls about 2 ps from 0 to 105 C and ideal passives follow only the process; row 3 met at every corner, 0 and 105 C (datasheet, "Detector"; ``signoff/pending`` latch-aperture)
   * - D6
     - The reference is an ideal source at the pins in every bench
     - medium
     - 50 ohm and 20 fF per side behind the source, one pin pair per load
     - every bench that takes the reference (``sim.reference``)
     - met: ``sim.reference`` in the loop, line, rbias, pump control, model, compare, detector, ripple and duty benches; the port table states the source (datasheet, "Ports of the core")
   * - D7
     - After a long reference stop the loop relocks at 2T and reports LOCKED from a stale snapshot
     - high
     - Sticky REF_LOST drives the CLK_L domain's asynchronous reset; a fresh search and a fresh snapshot after the host's clear
     - logic bench stop cases (not built yet)
     - open: comes with the logic's repairs and the bring-up code (``signoff/pending`` logic-ref-lost)
   * - D8
     - A calibration that cannot succeed searches forever with no error
     - high
     - Retry flag cleared only in IDLE and at lock; clamp rule with no lock since the search goes to error 2
     - logic bench case with a bound (not built yet)
     - open: with D7 (``signoff/pending`` logic-cal-error)
   * - D9
     - A disable and enable inside one crossing never reach the core
     - medium
     - Restart toggle in the configuration word
     - logic bench case, writes 20 ns apart (not built yet)
     - open: with D7 (``signoff/pending`` logic-restart)
   * - D10
     - The model's down step is wrong at ss 105 C (a control change inside a pump pulse)
     - medium
     - Idle slots for control changes, the bench fails on an overlap; compare at +10 and -10 ps
     - model bench; compare bench at both signs
     - met: every band and TURBO change in an idle slot of its own and an exit on an overlap; the fine down step at ss 105 C now reads as the up step; the compare bench steps the period by +10 ps and back, and its figure is the worse of the two (datasheet, "Model")
   * - D11
     - The model bench's readers are untested; the clamp fit sorts swapped trips; the latch offset is swept one way with EN every cycle
     - medium
     - Readers split with known-answer, swapped-order and garbled-input tests; no sort; EN one cycle in four, both directions
     - unit tests
     - met: readers in ``benches/fitmeas.py``, each with a known-answer, a swapped-order and a garbled-input test (``tests/test_fitmeas.py``); CLHI must rise and CLLO fall; the latch offset with EN one cycle in four, swept up and back
   * - D12
     - The logic bench runs on stale fits
     - low
     - Fits regenerated by their generator, stamped with the commit
     - reading
     - met: ``make fits`` writes the logic bench's fits from the model bench, each stamped with the commit that made it; the logic bench prints the stamp
   * - D13
     - Loss of lock at 9 updates; a reset test that cannot see the asynchronous reset
     - medium
     - Run count from 1; reset test with CLK_L still and a real PRESETn edge
     - logic bench directed case; reset test (not built yet)
     - open: with D7 (``signoff/pending`` logic-lol-count)
   * - D14
     - CI passes its time aim and cannot hold the remaining benches
     - low
     - Every bench costed before it is written; at most 8 core-hours of benches, CI within 75 minutes on 8 cores; shorter locked window and a start nearer lock in the loop bench
     - CI prints every bench's wall and core time and the total
     - met: every bench is costed and prints its core time, and CI prints each run's wall and core time and the total; the closing CI run took 3861 s and 28 408 core-s, within 75 minutes and 8 core-hours, with the pump's parallel sources merged in the nominal runs, the pump and duty benches redesigned and the pump fault on a short nominal row; six benches are still over their own lines (datasheet, "Run time"; ``signoff/pending`` bench-time)

Review of the changes after the logic and model work (E1-E5)
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - E1
     - A per-band upper trip below the dead level leaves no room (23-65 % of parts at tt 0 C, band 3)
     - high
     - Remove the dead line at its cause (as D2)
     - line bench row dead_margin: highest passing level against the upper trip plus 3 sigma, per band and corner
     - open: with D2; band 3 dies below the upper trip at every corner and inside the lock window at ss and at tt 0 C
   * - E2
     - A REF_LOST hold in the configuration word floats VCTRL or is lost in a crossing
     - high
     - REF_LOST drives the CLK_L domain's asynchronous reset for the whole stop
     - logic bench clear-before, clear-after and RELOCK cases (not built yet)
     - open: with D7
   * - E3
     - The first run-time budget cannot hold the remaining benches
     - low
     - Cost every bench at the measured rate before writing it; 8 core-hours, 75 minutes
     - CI prints every bench's core time and the total
     - met: every bench is costed and prints its core time, and CI prints each run's wall and core time and the total; the closing CI run took 3861 s and 28 408 core-s, within 75 minutes and 8 core-hours, with the pump's parallel sources merged in the nominal runs, the pump and duty benches redesigned and the pump fault on a short nominal row; six benches are still over their own lines (datasheet, "Run time"; ``signoff/pending`` bench-time)
   * - E4
     - A coarser step before lock is where ngspice stops
     - medium
     - Keep the validated step cap; save from the locked window and the start
     - loop runs complete at T/200 at every corner
     - met: the loop runs at T/200 of its own reference, pump control at gear with 3 ps steps, the duty bench at 3 ps and the pump bench's steps near its pulses as before; the loop saves from a locked window of 25 updates, a start 15 ps from lock and the pump's parallel sources run as one device each
   * - E5
     - A preset that servoes VBP puts its whole offset into the lower clamp margin
     - high
     - Search level from the lower trip itself (forced UP until the lower comparator on VBP releases)
     - pump bench clamp_margin_lo_mv and clamp_margin_hi_mv apart; pump_preset preset_margin_nominal_mv; logic bench climb cases
     - met: the search level is counted from the lower trip itself (CLIMB step of the logic), so the comparator's offset no longer enters the lower margin; VPRE sits 0.52 V below VDD with a nominal preset margin of 18.4-40.0 mV beyond 3 sigma of the bias error (pump benches by hand at d1435fe; datasheet, "Pump under mismatch")

Review of the window work (F1-F10)
----------------------------------

F2-F5 and F9 are planned after the band plan: the loop on its own parts, its power and the duty at the
load (F2-F5), and the logic's recovery from a lost reference or a dead line (F2, F9).

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - Four bands of about 1.3x steps, each tuned 1.5-1.7:1 at ff 105 C and 2.3:1 at tt and ss 0 C: the line dies inside the window (band 3, and band 2 at ss 0 C), every band below the upper trip plus 3 sigma; a seeded part misses band 0's margin at ss 0 C and the top reach at ff 105 C, and up to 4 of 40 seeded lines pass no clock at the nominal lock point
     - high
     - Switched loads carry the spread of process and temperature, each band tunes no more than about 1.6:1 at every corner, about 5-8 bands, an upward scan from band 0 with the later bands read at the same level; the trips' devices split
     - line bench and line mismatch run at the search level of F8 (band 0 margin at ss 0 and 105 C, top reach, overlap against drift, dead level, no seed without a clock at its lock point); model bench lock time
     - partly: eight bands (plan ``eight_e``, "Band plan study"), each at most 1.46-1.60:1 on the line bench, the window's top and upper trip lowered to 0.325 and 0.285 V below VDD, the later bands read at band 0's level, N_H 4; band 0 under mismatch (23.3 ps at the worst of 20 seeds) and the lock point's clock are met at ss 0 C, while the top band passes no clock at ss and in 5 of 20 seeds at ff 105 C, the dead level stays below the upper trip plus 3 sigma, and band 6 and 7 do not overlap at ss 0 C and row 1 is missed at ss 105 C, where band 0 tops out short of band 1's read at the search level (``signoff/pending`` band_cover, band_overlap, dead_margin, vdd_dead_bands, top_dead_seeds_ss, top_dead_seeds_ff, top_reach_seeds_ss, lock_clock_seeds_ss, lock_clock_seeds_ff; figures from the CI run of c2f7bbd); the trips' split is in "Clamp trips under mismatch" (Design failures)
   * - F2
     - Power-up leaves VCTRL at VDD, where no band passes a clock; a seeded part sat at VDD and never started
     - high
     - PRESETn and REF_LOST assert PRESET asynchronously; the watchdog treats a dead line as a lost reference; every loop run powers up from VDD with a real PRESETn edge
     - loop bench from VDD; logic bench cases (not built yet)
     - open: planned after the band plan (``signoff/pending`` vdd_dead_bands, logic-ref-lost)
   * - F3
     - Row 6 is out of reach on the whole forward path, and the converter and buffer have no row of their own
     - high
     - Row 6 stays on the whole path with its best figure; a supporting row seeds the converter and buffer alone, their devices split; the corrector is sized on the path the band plan leaves
     - duty bench, both figures (the supporting row not built yet)
     - open: planned after the band plan (``signoff/pending`` duty_cycle)
   * - F4
     - The loop bench drives VHI and VLO from sources at the vpre cell's taps, an ideal source between two of the IP's blocks
     - medium
     - The vpre cell on transistors in the loop; only the start voltage stays a bench source
     - loop deck
     - open: planned after the band plan
   * - F5
     - The VBP buffer's 24 half replicas take a third of the loop's power (1.66 mW at tt 3.2 GHz)
     - medium
     - Copies at half a stage's current with the same density; the power budget kept line by line, at most 1.6 mW with the logic
     - loop bench power; rbias bench level_vbp; the datasheet's power table
     - open: planned after the band plan
   * - F6
     - Every band pass presets and climbs, up to 0.9 us of the lock time; the stretch lock time is missed
     - low
     - Only the first band presets and climbs; later bands are read at the same level with the pump off; the PRESET count from the measured settling
     - model bench lock_time at every corner; bandstep bench (VCTRL across a band change, row band_change_vctrl)
     - met: only band 0 presets and climbs, every later band is read after one settle cycle at the same VCTRL, which moves by at most 0.0016 mV across a band change (bandstep bench by hand at every corner); the model's lock time is 0.39-0.58 us at every condition (model bench by hand on eight bands), inside the stretch 1.5 us
   * - F7
     - The model reads the bands at the vpre cell's level and the benches at a fixed drop, so at four conditions the model locks one band lower
     - medium
     - One search level for the model, the line bench and the logic bench (F8)
     - model bench band against the line bench rule's pick at every condition
     - met where run: the model bench prints band_model, band_line and band_pick_equal at 2.4 and 3.2 GHz (row band_pick_equal); equal at all six conditions by hand (Design failures, "One search level")
   * - F8
     - The climb runs 8-11 fine steps past the lower trip before the N_H steps, so band 0 is read 50-55 ps of delay above where the benches read it at ss 0 C, and the worst seed locks at 2T
     - high
     - One search level: the lower trip plus the synchroniser's latency in climb steps plus N_H fine steps, with the corner's steps; the latency counts toward h
     - line bench and line mismatch run at that level; model bench; logic bench case at the worst seed's margin
     - partly: one definition of the search level (``benches/searchlevel.py``), band 0's climb and every band read there, is read by the line bench, its mismatch run, the preset pick, the detector, the bandstep bench and the model bench; the latency counts toward h and N_H is 4, so band 0's margin at ss 0 C is 47.7 ps nominal and 23.3 ps at the worst of 20 seeds (line and line mismatch benches by hand, Design failures, "N_H on the eight-band line"); h is not set from the drift, because N_H of 8 to 16 does not give room both ways in the model's drift ramps (``signoff/pending`` case-S1-drift)
   * - F9
     - REF_LOST on the CLK_L reset would freeze the heartbeat, so the host cannot see the reference return
     - high
     - The heartbeat is reset by PRESETn alone; REF_LOST resets the core and the crossings
     - logic bench cases (not built yet)
     - open: planned after the band plan (``signoff/pending`` logic-ref-lost)
   * - F10
     - Locked at tt 3.2 GHz in band 2 at 0.318 V, a 35 mV supply drop puts VBP on the lower trip and the loop loses lock
     - high
     - h and the band overlap from the drift over the supply and temperature box (S1); the lock point at least the drift above the lower trip in the band the search picks
     - line bench ``track_margin_ps``; model bench drift ramps (rows drift_lol, drift_band_changes); transistor loop with a 35 mV drop and rise (outside CI)
     - partly: with the bands read at the one search level (F8) the loop at tt 3.2 GHz locks in band 1 on the four-band line and in band 2 at 0.355 V on the eight-band line, and a 35 mV drop and a 35 mV rise during lock both keep lock on both (``make loop-supply``, datasheet, "Supply step during lock"); N_H is 4, so h is the climb's latency and one forced cycle; the drift over the box is measured by hand (``aids/drift.py``), but the vpre cell's taps are not fixed drops below VDD (``signoff/pending`` vpre-fixed-drop); the tracking rows are built and missed: track_margin_ps −13.4 to −34.6 ps at three points by hand, and the model's ramps lose lock at five of six points (``signoff/pending`` track_margin, drift_lol, drift_band_changes)
