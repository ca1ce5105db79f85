# Review table

One line for each finding of "Deskew DLL: design review" (R1–R11) and each case of the second review of
the plan (S1–S3): the finding, the test or run that covers it, and its status. A figure names the run
that made it. "Not built yet" items are on `signoff/pending`.

## Design review (R1–R11)

| # | Finding | Covered by | Status |
|---|---|---|---|
| R1 | Update latency off by one: a two-update loop never declares lock | loop bench: `reversals_16` (row one_update_loop_tt, ≥ 6) and `step_fine_ps`; rbias settling run (line work: VBN 85 % in ≈ 40 ps, line low level in 65–85 ps after a 10 mV VCTRL step, tt and ss 0 °C) | met at tt: 16 of 16 at 3.2 GHz, 15 of 16 at 2.4 GHz (`python3 benches/loop.py --corner tt_0v70_25c --fref 3.2e9` / `2.4e9`); α fit (compare bench) not built yet |
| R2 | Enable races the edge it gates | loop bench `evals_per_4` (row one_evaluation_per_update_tt); pumpctl bench `evals_per_4`, `enf_bad_edges` (ENF edges while FB is high) | met at tt: 1.00 at 2.4 and 3.2 GHz (loop runs above); pumpctl bench 1 evaluation per 4 cycles and 0 bad ENF edges at tt, ss, ff (`python3 benches/pumpctl.py --corner …`); detector bench with the real far-end waveform not built yet |
| R3 | Band search can lock at 2T | line bench `band0_margin_ps` | tt 25 °C: 128.2 ps; ss 0 °C 36.1 ps, ss 105 °C 48.2 ps, ff 105 °C 175.2 ps (`signoff sim … line --corner … --at temp=…`); doubled wire loads and the bring-up's frequency check not run / not built yet |
| R4 | Lock lands on a band's floor; drift forces a re-search | line bench `headroom_ps` | open: 21.5 ps at tt (3.2 GHz lock point), about h; the drift at fixed VCTRL is larger (second review, S1); model drift run not built yet |
| R5 | 50 MHz ripple trips loss of lock | pump's step constant in ps: `step_fine_ps` in the loop bench; ripple bench | partly: fine step 1.00 ps (3.2 GHz) and 1.35 ps (2.4 GHz) at tt; the pump's step follows VBN and the band only about 2.2:1 from band 0 to 3 (pump work); ripple bench not built yet |
| R6 | No reference: the logic and its bus stop | logic bench, bring-up | not built yet (logic, register block, bring-up) |
| R7 | Detector aperture moves with the corner | loop bench `edge_far_ps`; latch aperture design aid | tt: far-end edge 8.7 ps in the loop (limit 8 ps at ss: the converter/buffer bench gives 12.5 ps at ss, and the spine model alone 7.1 ps, so R7's 8 ps at ss is open); aperture 0.10 ps at tt, −0.60 ss 105 °C, +1.15 ss 0 °C, +1.30 tt with doubled wire loads (`python3 aids/latch_aperture.py`) |
| R8 | Line range too narrow | line bench `cover_margin_ps`, `overlap_pct`, per-band D_min/D_max | met at tt 25 °C (21.5 ps, 65.8 %), ss 0 and 105 °C; missed at ff 105 °C: −42.2 ps (top band reaches 374.5 ps, short of 416.7 ps) |
| R9 | CI cannot fit 30 minutes | CI prints each bench's wall time (`.ci/walltimes.py`) | closing CI run on 8 cores: 1453 s in all, loop runs 664–717 s each and 1274 s at ff 2.4 GHz (rerun at 400 steps a cycle); CI prints each run's wall time |
| R10 | Corners and frequencies miss the worst case | locked rows at temp 0 and 105 °C | line bench runs at every corner at 0 and 105 °C; detector, ripple, duty and the model's sweep not built yet |
| R11 | Compare bench stepped the reference phase | compare bench | not built yet |

## Second review of the plan (S1–S3)

Cases found by reading the plan and the specification; each was run where a block exists.

| # | Case | Covered by | Status |
|---|---|---|---|
| S1 | The search leaves only h = 20 ps of downward range, less than supply and temperature drift | line bench at the typical process at 0.665 V 105 °C and 0.735 V 0 °C (`python3 benches/line.py --vdd 0.665 --temp 105`, `--vdd 0.735 --temp 0`) | held, still open: at the 3.2 GHz lock point (band 2, VCTRL 0.3215 V, 312.4 ps) the delay at fixed VCTRL moves +32.2 ps at 0.665 V 105 °C and −44.3 ps at 0.735 V 0 °C, against 21.5 ps of downward headroom; h must come from the measured drift (about 80 ps from cold and high supply to hot and low), which the logic's N_h and the line bench's h will carry; on the pending list |
| S2 | The model's detector does not wrap at half a period, so cold starts never test the search | model and logic bench | not built yet: the rule (wrap φ + offset into ±T/2 before the sign; a logic-bench start with a late band below T/2) is in the model's and the logic's pending rows |
| S3 | FORCE_UP may also force the decisions that ACQUIRE reads | pumpctl bench on transistors (salatch + two tspc_div4 + pumpctl), reference late, FORCE_UP on for 7 updates: rows forced_up_pulses, forced_no_down, forced_dec_raw, dec_order, pump_disabled | fixed in the design: DEC is a shift register fed from the raw Q; FORCE_UP acts on UPP/DNP only. 7 UP pulses, 0 DOWN, DEC0 late 7 of 7, 0 DEC errors at tt, ss 105 °C and ff 0 °C (`python3 benches/pumpctl.py --corner …`) |
