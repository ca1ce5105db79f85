# Design failures

Each entry: symptom, cause, fix. Newest at the end of its section. Runs named are those that showed it.

## Behavioural loop (aids/behav, closing the loop before the transistors)

- **Operating point failed at t = 0.** Symptom: "Transient op failed, timestep too small" in the first
  behavioural loop run. Cause: behavioural sources divided by v(VDD), which is 0 during source stepping.
  Fix: divide by the parameter vdd, never by a node.
- **Shorted behavioural source in the line.** Symptom: "instance b.x1.x2.bn is a shorted ASRC". Cause:
  the stage outputs of a trial line were named b1, b2, which SPICE reads as the band lines B1, B2 (names
  are case-blind). Fix: line nodes named p<k>/n<k>; band lines only B0..B2.
- **Dividers stopped after a few cycles.** Symptom: one evaluation at 1.9 ns, then none (`loop.py
  --behav ...`). Cause: first, XSPICE flip-flops whose data is their own inverted output did not
  toggle until about 1 ns into the run, and the adc bridges' band between in_low and in_high gave unknown
  states that never cleared; then analog master-slave flip-flops built of unity-gain sources lost swing
  each cycle (no regeneration) and stopped toggling after 7 updates. Fix: analog master-slave flip-flops
  whose inversions are limiting (tanh) sources, which restore the swing.
- **Behavioural loop locked.** Not a failure: with every block behavioural, typical corner, 3.2 GHz, the
  loop locks. First closure (a trial line of ten behavioural stages, pump at 5 µA, 2 kΩ preset): start
  −27 ps, lock at update 15, static +2.7 ps, dither 3.0 ps p-p, step 1.47 ps. With the models as they
  are now (preset 500 Ω, regenerating latch model) and the real `netlist/vcdl.spice` around the
  behavioural stages, `python3 benches/loop.py --behav rx,dstage,rbias,cp,salatch,tspc_div4,pumpctl,d2s,clkbuf
  --band 1 --vpre 0.38`: start −50.7 ps, lock at update 15, static +3.3 ps, dither 4.9 ps p-p (the
  behavioural pump is not fitted to the line's gain: step 4.1 ps).

## Transistor blocks

### Line, receiver and bias (rx, dstage, rbias, vcdl)
- **Operating point failed at about 40 % of the line bench's points.** Symptom: "Transient op failed,
  timestep too small". Cause: the band-capacitor nodes behind switches that were off floated, held only
  by leakage. Fix: a keeper device holds each off node at a rail.
- **Band loads remembered the signal.** Symptom: with a running 3.2 GHz clock band 2 was 26 ps (VCTRL
  0.35 V) to 48 ps (0.42 V) faster than the first edge from rest; band 0 was not. Cause: the NMOS-only
  band switch could not pass the top of the 0.3–0.7 V swing, so the switched capacitor's charge depended
  on history. Fix: a transmission gate and a local inverter for each band; the shift is now −1.7 ps at
  the lock point (line bench `clocked_shift_ps`, tt).
- **Band steps too large after that fix.** Symptom: D_min ratios of adjacent bands 1.50–1.53 (target
  < 1.5). Cause: the switched capacitors became fully effective. Fix: 0.45, 0.75 and 1.05 fF, and the top
  of the VCTRL range lowered from 0.45 to 0.42 V, where the tuning was also too steep; ratios 1.39–1.45.
- **Whole forward path: no operating point at 0 °C.** Symptom: the line bench stopped with "Transient op
  failed" and NaN on every node once the converter and buffer were in the path (ss and ff at 0 °C);
  each block alone converged. Cause: gmin and source stepping pass the whole chain through its trip
  point, and the large buffer stages (up to 640 fins) did not converge there. Fix: the bench holds the
  converter's output, the spine's near and far ends at 0 V (their state with the reference low) for the
  operating point only (`.ic`); the loop bench starts from 0 V (uic) and is not affected.
- **The line dies far below the upper trip and passes no clock at VDD.** Symptom: the line bench's
  dead-level search at tt 0 °C finds the highest level that passes both T_min and T_max at 0.480,
  0.455, 0.430 and 0.400 V in bands 0 to 3, against the upper trip plus 3 sigma at 0.540 V
  (`dead_margin_mv` −140), and no band passes a clock at VCTRL = VDD (`vdd_dead_bands` 4), `signoff sim
  signoff/deskew_dll.toml line --corner tt_0v70_25c --at temp=0` at commit 14965aa. Runs by hand of the
  same transients show band 3 at 0.41 V losing the T_min clock while it still passes T_max, and at
  0.42 V making only three full-swing far-end edges in the last 2.1 ns. Cause: the dead line of
  design review D2. The swing falls with VCTRL until the VBN floor holds it, and at that swing the
  stages no longer pass a clock. Fix: not in the bench. The dead line is removed in the line's cells,
  and the bench prints the dead level of every band at every corner.
- **A pass check that let a dropped edge through.** Symptom: the first version of the dead-level check
  read band 3 at 0.42 V, tt 0 °C, as passing T_max, with two full-swing edges in its three-period
  window and 822 ps from the edge before them. Cause: it asked for one edge fewer than the periods
  and allowed gaps of up to 1.25 periods at either end of the window, which gaps of 0.93, 1.09 and
  0.98 periods meet. Fix: as many edges as periods in the window, with that case in the tests.
- **Under mismatch the top band passes no clock at its top, and reaches short of T_max + h.** Symptom:
  the line's mismatch run (receiver, bias and each stage seeded, 20 seeds, trips from the seeded vpre
  and clamp comparators) finds the top band passing no clock at T_max at the seed's top of tuning on
  18 of 20 seeds at ss 0 °C, the nominal cells included, and on 1 of 20 at ff 105 °C (seed 8, VCTRL
  0.429 V). At ff 105 °C the reach of the others is −64.7 ps at the worst seed against 18.3 ps for
  the nominal cells (design review C3), while band 0 keeps 160.8 ps of margin (41.6 ps at ss 0 °C).
  Runs: `signoff sim signoff/deskew_dll.toml line_mismatch --corner ss_0v665_105c --at temp=0` at
  commit fcb0b4a and `--corner ff_0v735_0c --at temp=105` at 5714cf1. Cause: the dead line (above)
  and the bias error, 26.4-28.6 mV sigma of VBP against VCTRL at the top, which moves each seed's top
  along the tuning curve. Fix: not in the bench. The dead line is removed in the line's cells, and
  the top band's reach is the band plan's (design review C3).
- **A seeded line with no operating point.** Symptom: seed 5 at ss 0 °C stopped in the first-edge run
  of band 0 ("Transient op failed"), with and without the 1 Tohm shunt. Cause: the first guess puts
  the line's low side at the window's floor (0.265 V), and this seed's search level sits at VCTRL
  0.323 V (its lower trip 37 mV above the nominal one on VBP, its VBP 22 mV below VCTRL). Fix: the
  mismatch run guesses the low side at the point's own VCTRL (the same deck then converged).

### Detector, dividers and pump control (salatch, tspc_div4, pumpctl)
- **Aperture +8.5 ps in the first cut.** Cause: 4-fin pair, 4-fin tail and precharge devices on the
  internal nodes: the tail node started near 0.54 V and the internal nodes from VDD, so the latch was slow
  to decide. Fix: 16-fin SLVT pair, 20-fin SLVT tail, internal nodes precharged only through the
  cross-coupled NMOS: +0.10 ps at tt (`python3 aids/latch_aperture.py`).
- **Decision depended on the previous one** (0.5–1.5 ps hysteresis). Cause: the set/reset latch and the
  completion gate hung directly on the latch outputs, with gate capacitance that followed the stored
  state. Fix: a small inverter on each output, NOR set/reset latch and AOI22 completion gate behind
  them; hysteresis ≤ 0.1 ps.
- **Second divider divided by 2.** Cause: in the first TSPC stage the data transistor sat next to the
  storage node; with CK low for two cycles a rising input shared charge and flipped the next stage. Fix:
  clock transistor next to the storage node in stage 1 and next to the output in stage 3.
- **DEC register: 3 of 15 captures wrong.** Cause: the same charge sharing in stage 3. Fix: clock PMOS
  next to the output.
- **No operating point for the divider bench.** Cause: the Johnson loop runs through dynamic nodes and has
  no DC solution. Fix: benches start from 0 V (uic), which also tests self-start.
- **Mismatch σ ≈ 2.2 ps over 5 seeds (3σ above 4 ps).** Cause: the pair was one device a side carrying
  the full 15 mV. Fix: each side of the pair drawn as 4 devices of 4 fins: σ ≈ 0.70 ps over 11 seeds (a
  design-aid run, not the detector bench).

### Pump, converter, buffer (cp, d2s, clkbuf, spine)
- **"Model type mismatch", then an empty netlist.** Cause: PMOS instances named P…, another element
  type in ngspice. Fix: every device name starts with N.
- **Divider resistors on the wrong nets in cp.** Cause: resistors placed on the same coordinates as
  capacitor labels, which merged the nets. Fix: resistors moved clear; netlist rechecked.
- **Converter duty 52.4 % at a 0.15 V swing.** Cause: a 1:2 pull-down mirror. Fix: 1:1 mirror and a
  smaller output NMOS: 49.5–50.1 % at tt (`python3 aids/fwd_tail.py`).
- **PRESET took 12.6 ns to settle within 0.1 mV.** Cause: 4-fin switches against 450 fF. Fix: 8 fins:
  6.3 ns at tt.
- **Up and down steps differ by 24–36 %** at VCTRL 0.5 V and in band 3 (within 16 % at 0.3–0.4 V, band
  0). Cause: no room for cascodes at 0.7 V, so the output sources see other drain voltages than their
  mirrors; charge shared from the source nodes weighs more at low current. Fix: not done yet (options:
  a replica amplifier that sets the down mirror's drain to VCTRL, or steering the current into a VCTRL
  follower between pulses). The loop at tt locks inside 0.30–0.42 V, where the match is within 16 %.
- **Far-end edge 12.5 ps at ss against R7's 8 ps.** Cause: the spine model alone (50 Ω, 150 fF, five
  sections) gives 7.1 ps at ss with an ideal 1 Ω driver. Fix: none within the locked spine; stays open
  (R7 in the review table).

### Loop on transistors
- **The loop started late, not early.** Symptom: the first transistor run at tt, 3.2 GHz began +24.9 ps
  from lock (VPRE 0.30 V meant −27 ps) and locked from above; at 2.4 GHz it began +128.7 ps away and
  declared lock only at update 53. Cause: the run starts from 0 V (uic), so the loop capacitor tied to
  VDD starts with VCTRL at VDD, and the pump's preset switch needs about 6 ns to bring it to VPRE; the
  bench released PRESET after 2 ns. Fix: PRESET held 6 ns with PUMP_EN = 0, as in reset; both runs now
  start at −27 ps and lock at update 15.
- **Swaps that broke lock.** Closing the loop one block at a time on transistors (the latch, the dividers
  and the pump control each alone; then receiver, line and bias together; then pump, converter and
  buffer, which left no behavioural block) broke lock once: with the transistor pump control (the rest
  behavioural) the bench's decision read found both UP and DOWN above VDD/2 in one window and scored
  the update as no decision, so no reversal was counted. Cause: the bench took a level, not the pulse's area. Fix: each
  update's sign is the larger of the UP and DOWN pulse areas, and none below 10 ps at full swing.
  The behavioural latch also had a dead band (its sample was not regenerated), which held the error at
  +3 ps for 10 updates with the transistor line; fixed with a limiting output stage in the model.
- **The loop stopped at ff, 2.4 GHz.** Symptom: ngspice ended with "timestep too small" at the
  receiver's output (xdll.linn; once xdll.vbn, once xdll.se) between 1 and 31 ns into the run; with gear
  integration, a 1 TΩ shunt, looser tolerances and other presets it stopped too. The forward path alone,
  at the same corner, band and VCTRL, ran 30 ns clean. Cause: not found; at ff 0 °C the line's outputs
  swing to within a millivolt of VDD, where the load devices' drain-source voltage crosses zero.
  Fix (bench): where ngspice stops that way the bench reruns at 400 steps a cycle, which completed
  (lock at update 15, static −0.21 ps, dither 4.07 ps p-p: a miss of the dither row, on the pending list).
- **Pump clamps outside the line's range.** Symptom: the pump clamped VCTRL at 0.19–0.56 V while the
  line bench swept 0.30–0.42 V (where the line works and its tuning is not too steep), so the line
  bench's "clamps included" was not true, and at ff 105 °C the top band ended at 374.5 ps, short of
  416.7 ps (cover margin −42.2 ps). Cause: the two blocks were sized to different assumptions. Fix: the
  clamp divider set to VLO 0.295 V and VHI 0.425 V at 0.7 V (measured 0.288 and 0.432 V in turbo,
  `python3 aids/cp_step.py`), and the line bench sweeps 0.30–0.42 V scaled with VDD as the divider
  is: ff 105 °C cover margin +1.1 ps.

## Repairs after the first loop's review

### Pump under mismatch (cp, vpre, pumpctl; pump bench)
- **Up and down steps differed, and the ratio spread under mismatch.** Cause: charge shared from the
  source nodes, channel-length mismatch between the mirrors, and single-device mirrors. Fix: both
  sources run all the time and are steered into a node VR between pulses; a trim loop holds VR at VCTRL
  by moving the down current, which removes the systematic error and most of the source mismatch.
- **Trim loop ran away, VR 0.1–0.3 V above VCTRL.** Cause: with the preamplifier saturated the trim
  pair went into triode. Fix: SLVT level shifters and loads, preamplifier load 150 kΩ.
- **Trim loop stuck in a dead state in one seed.** Cause: single-device bias mirrors gave a preamplifier
  tail of about three times nominal. Fix: every bias mirror split.
- **Offset between VR and VCTRL.** Cause: mismatch between the pulse switch and the steering switch
  changes the drop across them. Fix: each switch drawn as four devices.
- **Trim range used up at the top of the window.** Cause: unsplit down diode, down source and turbo
  legs. Fix: split them.
- **CLHI never rose.** Cause: the comparator tails followed VBN, which nearly stops the pump at the top
  of the window. Fix: a fixed tail bias from a resistor to VDD.
- **CLLO did not switch at a low input.** Cause: the comparator's output only reaches its tail node.
  Fix: skewed inverters behind it. At ff 105 °C the upper comparator still did not trip in
  one seed: it needs a real second stage.
- **VPRE spread ±60–100 mV.** Cause: a beta multiplier and mirrors in weak inversion. Fix: a VGS/R
  drop with no mirror in its path, buffered by a unity-gain amplifier; VPRE σ is now 7–17 mV, set by the
  amplifier's offset.
- **One-shot pulse 148 ps at ss with seven delay stages.** Fix: five stages (58–119 ps over corners).
- **First pulse after a start from 0 V 10 ps longer.** Cause: the delay chain is not yet at rest. Fix:
  the bench measures the second pulse.
- **Trim loop operating points did not converge.** Fix: a 1 kΩ bench-side hold of VCTRL and retries.
  At ss 0 °C the nominal step run still stopped with "timestep too small" at VCTRL (see the second round below).
- **Preset runs stalled in ngspice** at the preset edge, at an inner stack node of vpre. Three attempts
  (VR tied to VCTRL, a start from initial conditions, gear integration) did not cure it. Cause: a 20 ps
  PRESET edge with no bound on the time step, the case the model bench had met at the pump's PBIAS.
  Fix: a 100 ps PRESET edge, steps of at most 20 ps and a 1 TΩ shunt in the preset run. Every
  condition but ff 105 °C now runs; there ngspice still stops at the same node.
- **Preset 130 ns at ss 0 °C** (80 ns allowed by the logic's PRESET count). Cause: the vpre amplifier
  slews about 14 mV/ns into the loop capacitor. Fixed in the second round below.
- **Up:down ratio 1.46 at ff 0 °C (seed 3).** Cause: the nominal part is already at 1.16 with the
  58 ps pulse at ff. Four more attempts in the second round below.

### Bias amplifier under mismatch (rbias)
The split amplifier was built and measured on the rbias bench, then not kept in the loop; the landed
cell stays, with the wire loads of VBP and VBN now scaled by kwire_ld.
- Attempt 1: 12 stacks two high in the pair, RVT mirror two high. tt 25 °C 22.5 mV at 3σ (σ 7.0),
  ss 105 °C 53.6 mV, against 19.5 mV.
- Attempt 2: 16 and 16 stacks. tt 21.3 mV, ss 105 °C 34.5 mV (bottom of the window +14 mV systematic,
  the pair's drain-side device leaves saturation).
- Attempt 3: 16 stacks two high in the pair, LVT mirror three high, 20-fin tail, replica and VBP
  buffer drawn as four copies, 30 fF on VBN (194 devices). Met at 0 °C (17.6, 18.2, 17.9 mV at tt, ss,
  ff), missed at 105 °C (21.8, 22.8, 22.1 mV). Settling τ 0.03–0.08 ns.
- Attempt 4: attempt 3 plus 17 output-side mirror stacks as a trim. tt 105 °C 21.8 mV, ss 105 °C
  29.0 mV. Reverted.
- **Why attempt 3 was not kept.** Its power is five times the landed cell's (0.26 against 0.05 mW at
  mid-window, tt), and every deck holding the line needed four to six times the Newton iterations for
  its operating point (one first-edge point at tt 0 °C: 33.8 s against 5.8 s), which took the line,
  model and compare benches past their time. Cause of the miss: a one-stage amplifier at 0.7 V, with a
  systematic offset of −4.5 to −6.5 mV from finite gain. Next step: a second gain stage or a level
  shift at the output, with fewer copies of the replica.
- **VBN rang after the split** (t85 1.8 ns at the top of the window at 0 °C). Cause: the wide mirror
  put a slow pole at its diode node. Fix: 30 fF on VBN.
- **Line level still offset after the amplifier split** (σ 23–25 mV). Cause: the single-device replica
  and VBP buffer. Four copies brought it to 12.7–16.3 mV.
- **The 21-copy DC deck hung** in gmin stepping. Fix: the bench solves the nominal operating point
  first and uses it as a node set for every copy.

With the clamp comparators on VBP the amplifier's offset moves only VCTRL, and the row that counts is
the line's low level against VBP (project row level_vbp, at most 10 mV σ over the window and the
pump's range). We worked it on the rbias bench's own deck, swept over the pump's range with the VBP
buffer replaced by copies in a script outside the project (DC only, 20 seeds on every rbias
transistor, probe stage nominal).
- **One half replica (the landed buffer) misses by far.** 26.9 mV σ at tt 25 °C, worst at 0.43–0.46 V.
  Cause: VBP and the stage's low level move in opposite directions for a buffer error, because the
  stage's VBP-gated load turns the drop in VBP into a rise of the level. Per 15 mV at 0.42 V the buffer
  tail (NB3) moves the level against VBP by +33 mV, each load (NB4, NB5) by −13 mV and the input
  device by less than 1.3 mV. The stage's own tail and loads move it by −30, +13 and +14 mV, and those
  belong to the line's mismatch run.
- **16 copies missed at 0 °C.** 10.13 mV at tt, 10.31 at ss and 9.94 at ff (0 °C), 9.13–9.35 mV at
  105 °C.
- **20 copies were not taken.** 8.79 and 8.61 mV at tt 0 and 105 °C. The ss 0 °C run had not finished
  after 3 minutes and was stopped, so the other corners were not run.
- **24 copies kept.** Tails, loads and one input device of 96 fins on shared nodes, so the nominal
  cell is unchanged and merged decks see four devices. In the bench (signoff sim, one point at a time)
  the row reads 8.72–9.58 mV over the six points and τ 0.064–0.109 ns. The buffer now carries 24
  times a stage's current: the nominal cell takes 0.61–1.19 mW at the bottom of the window
  (before: 0.06 mW at ss 105 °C to 0.11 mW at ff 0 °C).
- **The line's own stages add more than the buffer.** With the 24 copies and eleven probe stages per
  seed, each stage its own draw and the level taken as the mean of their low levels (tt 0 °C, a
  script outside the project, 292 s of ngspice), the line's level against VBP spreads 9.2 mV σ at
  0.30 V, 14.8 mV at 0.41 V and 22.7 mV at 0.52 V, against 5.7, 8.6 and 9.4 mV for the buffer alone.
  The stages' share (about 12 mV at the top of the window) is set by their tails and loads, not by
  VBP, so the row leaves it to the line's mismatch run.
- **The bench's range sweep hung.** With the new cell the rbias bench had not finished after 8 minutes
  at tt 0 °C, in a DC sweep that started at the bottom of the pump's range right after the window's
  sweep. Fix: both parts of the range are swept out from the window's bottom, and the node set also
  holds the probe stage's inner nets. The three sweeps then took 9 s instead of 107 s.

### Loop bench with the logic
- **ngspice stopped at ff, 2.4 GHz at 9.54 ns (design review A11).** The node ngspice names is the
  first one that fails its test after twelve step cuts, so it changes with the solver (bb0 with the
  default, linn with KLU): it is not the cause. After a failed Newton solve ngspice retries from the
  failed iterate, so every smaller step fails too. First trigger: DEC3, a net with no capacitance,
  which overshot VDD by 50 mV and fell 0.57 V in one 2.08 ps step; fixed by the wire loads on DEC0..3
  and the other nets of dll_core that had none, and the logic's input pins in the bench. Second
  trigger: the latch's tail node dropping 0.27 V in one step as it starts to evaluate. Fix so far: a
  step of at most 1.56 ps (200 steps a cycle at 3.2 GHz) at every frequency, so 2.4 GHz runs at 267
  steps a cycle. The latch trigger is fixed in "Loop bench time step" below.
- **Start error read −143 ps.** Cause: the core holds band 0 with the pump off until its first CLK_L
  edge after reset. Fix: the start error is read at the first update with a pump pulse.
- **First-edge runs at ss 105 °C stopped at the start of the transient** (bands 2 and 3 at VPRE,
  "timestep too small", after a singular matrix at the converter's output stage). Cause not found;
  seen with the split bias cell.

### Model and compare benches
- **`model` was not a package in tests.** Cause: benches/model.py hid the model package when
  benches/ came first on the path. Fix: the root comes first.
- **Whole-core operating point failed (NaN).** Fix: start with initial conditions, VDD and VCTRL set.
- **VCTRL started at 1.02 V with initial conditions.** Cause: the loop capacitor to VDD took VDD as
  0 V at t = 0. Fix: VDD in the initial conditions too.
- **Holding VCTRL with an ideal switch failed the pump's operating point.** Fix: a 100 Ω bench-side
  hold released by a PWL source.
- **Preset run edge stopped ngspice** with a 10 ps PRESET edge. Fix: a 100 ps edge and a 20 ps step.
- **Linear interpolation of the line between measured points was 28 ps off** near the lock points.
  Fix: a polynomial in log-delay through the points.
- **ff 0 °C single-pulse run stopped** at node vpre. Fixed in the second round below (the bench's VPRE source carries the vpre cell's output capacitor).
- **The fits' preset run stops at the pump's PBIAS** at tt 105 °C and ff 0 °C, and does not settle in
  100 ns at ss 0 °C (closing CI run). A trial with a 5 ns hold before PRESET and a 200 ns run
  (`signoff sim … model` at tt 105, ff 0, ss 0 °C) stopped at the PRESET edge at ff 0 and ss 0 °C, and at
  tt 105 °C it got past the preset only to stop at the fit's range check (band 0's table ends at
  262.6 ps, short of the 269.1 ps band 1's search reading asks for, as at ff 105 °C). Reverted; fixed in the second round below.
  The table's range is the band plan's (band-plan-top, case-S1-drift).

### Logic
- **Relock lost VCTRL.** Symptom: the logic bench's relock case missed, PRESET held for 64 updates
  between the lock and the relock. Cause: IDLE asserted PRESET, so a disable followed by a relock
  started TRACK from VPRE. Fix: IDLE keeps PRESET and the band as they were.
- **Yosys took 225 s in FSM extraction** on the search-step register. Fix: `fsm_encoding = "none"` on it.

### Pump under mismatch, second round (cp, vpre; pump and pump_preset benches)
Fixed:

- **No figure at ff 105 C: the upper comparator never tripped in one seed (pending row pump-comparator).**
  Cause: the comparator's output CUO only falls to its tail node, and the skewed inverter behind it did
  not switch in one seed. Fix: a real second gain stage in both clamp comparators (a PMOS common-source
  stage copying the upper comparator's load with a current-sink load of half the tail current, and the
  mirror image in the lower comparator). All 20 seeds trip at ff 105 C (trips-only script and the pump
  bench); clamp_margin_mv 21.8 mV there. One attempt. Note that the lower trip now spreads 17 mV
  (one sigma of trip minus tap, every condition) and sits 8.6 mV below its tap on average, so the low
  side sets clamp_margin_mv: 0.73 mV at ss 0 C, 4.3 mV at tt 0 C, 4.6 mV at ss 105 C, 7.8 mV at ff 0 C
  (mean minus 3 sigma; the worst seeds keep 20-26 mV). The row is met, with little to spare. The second stage's own mismatch (two devices a side) is a likely part of it;
  not split further for lack of time.
- **Preset runs stopped in ngspice (ff 105 C at an inner node of vpre) and measured the wrong end point.**
  Cause: a bench artefact. The run started with `uic`, so every capacitor to VDD (the loop capacitor
  among them) saw the supply step from 0 V at t = 0 and VCTRL started at 0.92 V at 0.735 V supply; the
  stop at xvp.nr1m00 came 0.25 ns into that start, not at the PRESET edge. The tie of VR to VCTRL that
  had been added against an earlier stop fed the steered UP and DN currents into VCTRL, so the old run
  settled 84 mV below VPRE at ff 105 C. Fix: the preset run starts from an operating point, with VCTRL
  and VR held by the bench's 1 kohm hold until PRESET rises, and vpre's nodes held at its own operating
  point while that point is found (the whole deck has no operating point from zero at 0 C: the off
  stacks of vpre's reference leave their middle nodes with no DC path; vpre alone converges only
  through source stepping with rshunt). Two attempts (no hold of VR: no operating point; `.nodeset`:
  no operating point at ss 0 C; `.ic` without `uic`: runs at every condition tried).
- **Preset 130 ns at ss 0 C against 80 ns.** With the bench fixed (no steered current into VCTRL) the
  honest figure was worse: about 110 ns, the vpre amplifier slewing about 5.4 mV/ns with a tail of about
  2.7 uA (a copy of the weak-inversion reference, two thirds lower at ss 0 C than at tt), and a
  small-signal time constant of about 13 ns. Fix: the buffer's bias diode is fed by a resistor (RB), so
  its current falls by about a third from tt to ss 0 C, and the tail is 6 times the diode. vpre draws
  14.6 uA at tt 25 C as before (14.64 before, 14.63 after) and 10.3 uA at ss 0 C (5.7 before).
  Attempt 1, RB 320 kohm: ss 0 C 69.6 ns, ff 105 C 28.6 ns (hand runs of the bench). Attempt 2, RB
  260 kohm: the final figures in the report.
- **Nominal step run at ss 0 C: "timestep too small" at VCTRL.** Cause, as far as found: with
  trapezoidal integration the pulse gates (DNG, DNGR: 0.15 fF wire loads plus gates) ring from -0.05 to
  0.76 V after each DOWN pulse once ngspice takes 25-50 ps steps, and a run stops at the end of a DOWN
  pulse some slots later; which pulse depends on the step history (315 ns, 172 ns, 86 ns in three runs
  of the same deck). Fix: a run that stops runs once more with steps of at most 10 ps (half an edge),
  which ran the failing seed through (134 s instead of about 25 s). Attempts:
  1. Gear integration for every transient: the nominal run passes, seed 13 at ss 0 C still stops at the
     end of a DOWN pulse. Worse, gear reads small steps up to 10 % off: at tt 0 C nominal, band 3 fine
     at the top of the window, gear gives a ratio of 0.867, trapezoidal 0.958 and trapezoidal with
     10 ps steps 0.993, and the worst seed at tt 0 C fell from 0.775 (CI, trapezoidal) to 0.684. Gear was
     dropped again; the ff 0 C and ff 105 C figures of that attempt (1.434 and 0.681) are gear figures.
  2. Maximum step 20 ps: still stops (at 401 ns). 3. Maximum step 10 ps: runs. trtol = 1 changes
     nothing (same steps within 0.1 %).
  4. A leakage-only node as the cause: the band-leg nodes SL0-SL2 float when their leg is off (ngspice
     warns of a singular matrix at NPS2's internal drain); tying each to PBIAS through an off-leg PMOS
     changed nothing (seed 5 stops at 143.18 ns either way). Not kept.
  5. Damped trapezoidal steps (xmu = 0.45): steps within 1 % of plain trapezoidal, seed 5 runs through,
     seeds 0 and 2 still stop (at 315 ns and 57 ns). Not kept.
  With trapezoidal steps three of the first six seeds at ss 0 C stop and run again (about 2 min each
  with 10 ps steps), so the bench at ss 0 C needs more than its 25 minutes: under signoff it was stopped
  after 9 minutes with 5 seeds done. Run directly (`SIGNOFF_DIR=/tmp/pump/r/d_ss0 python3 benches/pump.py
  --corner ss_0v665_105c --temp 0`) it took 1666 s with 7 of 21 step runs repeated, and gave
  updown_ratio_max 1.247, updown_ratio_min 0.786, clamp_margin_mv 0.73 mV. Not fixed:
  the cause at the switch is not found.
  Stronger pulse-gate drivers and the nested switching below stop ngspice at the first pulse, even
  with gear; the sharper the edge on a switch gate next to the nearly bare nodes XU and XD, the more
  often a run stops. The nodes carry 0.15 fF of wire each in the netlist.
Not fixed:

- **Up:down ratio above 1.33 at ff 0 C (seed 3) and below 0.75 at ff 105 C (seed 8).** Final figures are
  in the report. The systematic part is about
  1.10-1.16 at ff 0 C nominal and is not an edge effect of the short pulse: a 100 ps pulse gives
  1.09-1.12 (58 ps: 1.06-1.16). A probe of one update shows XU rising to 0.66 V and XD falling to
  0.12 V at the end of each pulse: the steering switch is driven by the inverse of the pulse switch's
  gate, one inverter later, so both switches are open for a gate delay as a pulse ends and the source
  current charges XU or XD, part of which reaches VCTRL. Capacitance on XU and XD moves the ratio at the
  top of the window strongly (5 fF: 0.55 in band 3, 15 fF: 0.11), so the switch-over charge, not the
  currents, sets the top-of-window ratio. Attempts, each at ff 0 C on the nominal part and seed 3:
  1. Transmission-gate pulse and steering switches: the injected charge is then the same sign for UP
     and DN, up - down = +0.3 mV; ratio 9.75 at the top of band 3. Reverted.
  2. Sources and diodes as two-device stacks (lower output conductance against the VR - VCTRL offset):
     seed 3 from 1.43 to 1.21, nominal 1.05-1.20, but every step 23 % smaller (the reference leaves
     saturation), which the loop's gain would feel. Not kept.
  3. Pulse gate drivers twice as strong: ngspice stops at the first UP pulse. Not evaluated.
  4. Nested switching (pulse switch driven two stages after the NAND, steering switch opened by a
     NOR/NAND of both gates, so the steering switch opens after the pulse switch closes and closes
     before it opens): ngspice stops at the first UP pulse, and at the first DOWN pulse with 10 ps
     steps. Not evaluated.
  The next step is nested switching that ngspice can integrate, or a layout-based XU/XD capacitance
  with the ratio taken at every corner.
- **Clamp taps from the pump's own VDD-referenced reference.** Not done; the taps still come from VDD
  and VPRE. A VGS / R reference as in vpre cannot reach VLO = VDD - 0.466 V: its follower needs
  VGS(NR1) + drop <= VDD, and VGS is about 0.24 V at tt and 0.25 V at ss 0 C. With an SLVT reference
  device (RKR 110 kohm, string 128k / 143k / 23k) the drops were right at tt 25 C (0.220 / 0.466 V),
  tt 105 C, ss 105 C and ff 0 C, but there was no operating point at ss 0 C and tt 0 C, and at ff 105 C
  a second, low-current state (KX 21 mV) was found. Two attempts (LVT stack: the follower saturates at
  the rail; SLVT: as above). A mirrored copy of the reference current into a sink under the string would
  give the headroom at the cost of mirror mismatch (estimated 15-20 mV sigma on VLO against 66 mV of
  nominal margin).
- **Pump bench at ss 0 °C took 1571 s in CI, against 420-452 s elsewhere.** Cause: 7 of its 21 steps
  runs stop ("time step too small" at VCTRL some 10 ps after a DOWN pulse ends, where trapezoidal
  rings on the pulse gates) and ran again with 10 ps steps, 150-220 s each. A 20 ps cap stops at the
  same instant; a 25 ps cap passes by chance; trtol = 1 stops earlier; gear passes but is the method
  the bench left for its error. Fix: the first retry damps trapezoidal toward backward Euler
  (xmu = 0.4, 17 s on seed 2); only a run that stops again takes the 10 ps steps (seed 11 of 21 at
  ss 0 °C). Ratios on seeds 2 and 5 at ss 0 °C are within 3.0 % of a run with 5 ps steps; the 10 ps
  retry was 3.9-5.6 % off. The whole bench at ss 0 °C: 946 s with the machine loaded about 5.
- **A 12 ns settling slot moved the ratios (not kept).** To shorten the bench, the slot's settling time
  was cut from 25 to 12 ns after a check on saved 5 ps runs: with no pulse, the bench's own step reading
  (drift fitted over 3 ns and taken out) 12 ns after the hold lets go read at most 0.2 % of the smallest
  step. The whole bench then read 0.630-2.045 at ss 0 °C (seed 3: 0.869-2.045 against 1.055-1.171 with
  25 ns) and 0.846-1.414 at ff 0 °C. Cause: VCTRL's slope settles long before the trim loop and the
  pump's bias do, and the steps follow the bias, which the no-pulse check cannot see. Back to 25 ns.
  Whether 25 ns is enough (seeds 0-3, by hand): 40 ns moves the ratios at ff 0 °C by under 1 % (seed 3
  1.465 to 1.469) but at ss 0 °C by up to 8 % (seed 3 1.171 to 1.267, seed 0 1.058 to 1.034), so the
  ss 0 °C figures are not settled at 25 ns either. Not changed in this round: the ratio rows stay
  pending, and the bench's settling and step error are to be taken up with them.
- **The up:down ratio carries the transient's step error (not fixed).** Symptom, found while timing
  the retry: on seed 3 at ff 0 °C, the worst seed of updown_ratio_max, the highest ratio reads 1.465
  with the steps ngspice picks, 1.481 with 10 ps steps, 1.380 with 5 ps and 1.370 with 2.5 ps, and
  1.285 with reltol = 1e-4 alone. The small steps (about 0.7 mV) are read as the difference of two
  VCTRL samples, so the step error of one pulse's charge shows directly. The converged figure, 1.37,
  still misses 1.33. The lowest ratio, seed 8 at ff 105 °C, reads 0.662 as printed and 0.646 with
  5 ps steps, so that miss is not the step's. Fix: none yet. A 5 ps cap is 17 times the run (314 s
  against 18 s); breakpoints every 5 ps from 40 ps before each pulse starts to 180 ps after read 1.394
  at three times the run. Neither fits 20 seeds at six conditions in CI today, so the bench prints the
  figure as it is and the pending list gives the converged one.
- **Pump bench over its run-time line (3215 core-s over its six points in the closing CI run, against
  2400; 649 s at ss 0 °C).** Where the time went, by hand at tt 0 °C on seed 1: the step transient took
  73 % of a seed, the trip sweeps 24 % and VPRE 3 %. Inside the step transient the 25 ns settling of
  each slot ran at the 200 ps default cap and took 58 % of the points. Fixes:
  1. Steps of up to 500 ps in the step transient: 3387 to 2106 points and 22.5 to 14.0 s for seed 1,
     every ratio within 0.1 % (1 ns: 1706 points, within 0.2 %, not taken because the drift fit over
     3 ns would keep only about three points).
  2. Both trips from one 1 mV sweep with no separate operating point: 6.3 to 5.6 s for seed 1, and the
     trips now read to 1 mV instead of 2. Every analysis starts from its own operating point and the
     points near a trip cost the most, so a 1 mV sweep costs what a 2 mV one does. A coarse 8 mV sweep
     followed by a 1 mV one around the crossing took 10.1 s and was dropped.
  3. The one-shot run at the pump control bench's 1.5 ps cap and the leakage runs at 200 ps.
  Result with the machine loaded 7 to 8 on 8 cores: tt 0 °C 589.7 core-s, ss 0 °C 1013.1 core-s.
  Back to back at tt 0 °C on the nominal cells and two seeds, the old bench took 152.5 core-s and this
  one 106.0. The ratios and the clamp margin stay as in CI within 0.002 and 0.4 mV (datasheet). At
  ss 0 °C seven step runs stopped and ran again damped, and seed 7 stopped damped as well and took
  248 s at 10 ps steps, a quarter of the bench.
- **The last retry of a step run took ten times the run.** Every stop seen at ss 0 °C was 10 ps after
  the end of a DOWN pulse (28.38 ns into its slot, four of four logs). Fix: the retry holds steps of at
  most 10 ps only across each pulse, from 20 ps before it to 200 ps after its end, by breakpoints of a
  source on a node of its own: 54 s for seed 7. Its ratios are not those of the other runs: seed 7
  reads 0.941-1.134 against 0.907-1.019 with 10 ps steps everywhere, and seed 1 at tt 0 °C, which
  passes the first run, reads 0.837-1.004 against 0.839-1.018, single conditions up to 8 % apart. An
  earlier hand run with breakpoints every 5 ps came within 2 % of the converged ratio (1.394 against
  1.370); whether 10 ps breakpoints come as near was not checked.

### Loop bench time step (design review A11)
- **ngspice stopped at the latch's evaluation at ff 0 °C, 2.4 GHz with a 2.08 ps step (T/200).**
  Short repro: the loop deck at T/200 to 12 ns (46-60 s) stopped at 2.148 ns, and with the signoff
  preset (VPRE 0.3932 V) at 5.296 ns, "timestep too small ... cause unrecorded".
  Cause, numerical: with `set ngdebug` ngspice reports the Newton solution as NaN ("node vpre is nan"
  in the loop, "node xlat.tl is nan" in the latch alone); the failed solve left NaN in the iterate
  every smaller step restarts from, so no step recovers. A copy of the kit's BSIM-CMG built with
  OpenVAF that prints every evaluation outside -0.4..1.2 V shows the first iterate of the failing step
  sending dn to -0.61 V (from 0.59 V) and tl negative, then dn to +1.68 V, then tens to hundreds of
  volts: plain Newton without voltage limiting (the Verilog-A model has no $limit) diverging on the
  latch's internal nodes.
  Cause, physical: at a large input difference the evaluation moves tl, dp and dn 0.2-0.3 V inside one
  2 ps step. These nodes join 16 to 52 fins of diffusion, but carried one wire load each (0.13 fF at ff):
  the kit's cards give the diffusion no junction or fringe capacitance (cfs = cfd = 0, no junction
  parameters) and the cells give no junction areas.
  The latch alone reproduces it: smooth FB edges (tanh, 1-6 ps), EN high, six held reference
  differences, four step phases, 2.08 ps steps: 27 of 504 cases stop, all at a large reference
  difference, none at balance.
  Fix: wire loads on the straps along the common-centroid row, one for each pair of devices they join:
  tl 4 (the eight input devices and NTCK), dp and dn 2 each. Latch-alone scan 0 of 504; the loop repro
  at either preset runs past 12 ns; whole runs at T/200 complete and hold lock at ff 0 °C and ss 105 °C,
  2.4 GHz (`signoff sim ... loop --at fref=2.4e9`).
  Cost: the latch samples later, so the static error moves by about the same amount
  (aids/latch_aperture.py, aperture_offset_ps before -> after: ff 0 °C -0.15 -> +1.15, tt +0.10 -> +1.70,
  ss 105 °C -0.60 -> +1.35, ss 0 °C +1.15 -> +2.90; static error ff 2.4 GHz -0.80 -> -1.96 ps,
  ss 2.4 GHz -0.43 -> -2.69 ps).
  Attempts (latch-alone scan, cases stopped; aperture screen at ff; loop repro):
  1. tl 2 wire loads: 9 of 145 (no change).
  2. tl +0.26 fF: 9 of 145.
  3. tl 4 wire loads: 2 of 176; sampling instant +0.62 ps at ff (-0.12 ps in the same screen before).
  4. ten +0.5 fF: 14 of 145 (worse: the clock device's source stays low).
  5. dp, dn +0.5 fF: 3 of 145.
  6. tl 5 wire loads: 0 of 504; sampling instant +0.90 ps at ff, +1.25 at tt, +0.45 at ss 105 °C,
     +2.35 at ss 0 °C (aid); the whole ff 2.4 GHz run stopped at 8.62 ns, the loop repro at 5.296 ns with
     dp falling 0.22 V in one step. Dropped.
  7. tl 5 wire loads with NTCK at 28 fins, to win the sampling instant back: 7 of 176, +0.38 ps at ff.
     The stop and the sampling instant both follow the tail's fall rate, so no clock device size
     gets both.
  8. 50 ohm source impedance and 10 fF on REFP and REFN (no bench has one): 8 of 176 (no change).
  9. tl 5, dp and dn 2 wire loads: loop repro past 12 ns. Not pursued (more tail load than 10).
  10. tl 4, dp and dn 2 wire loads: 0 of 504, loop repro past 12 ns at both presets, whole runs at
     ff and ss 2.4 GHz complete; sampling instant +1.15 ps at ff (aid). Kept on a branch until the
     sampling instant's move was judged, since it moves the static error.
- **The ss 105 °C, 2.4 GHz run starts late (+32.7 ps in the last CI run, +32.8 ps here), not early.**
  Cause: the preset has not settled when reset is released. VCTRL is 47 mV above VPRE at 6 ns
  (203, 144, 101, 69 and 47 mV at 2-6 ns, a time constant of about 2.8 ns) and still 45 mV above it at
  the first update (0.310 V against VPRE 0.265 V and a lock point of 0.283 V), so the loop starts past
  lock. It is not the preset rule misjudging the band (the datasheet says so). At ff it is 5 mV, at tt
  21 mV. Not fixed: a longer hold (T_RELEASE) costs run time in every loop run.

### Model and compare benches, second round
- **Model rate too high against the transistors (compare, ss 2.4 GHz 27.8 %).** Symptom: the model's
  fine UP rate was 1.34 ps per update against 1.05 on transistors, and the model was high at every
  compare point (6-17 %). Cause: the whole-core runs (compare, and the single-pulse alpha run) started
  with uic from 0 V inside cp, so the trim loop's VR started at 0 V and was still slewing during the
  rate window (30 to 82 mV over 6 ns, with VCTRL at 363 mV). The pump's steps in the core were 20 %
  smaller than in the pump runs (0.51 against 0.65 mV a pulse in band 1 at ss 105 C), while VBN in the
  core matched rbias alone within 0.1 mV and the pulse width matched (119.5 ps). Fix (attempt 1, one
  attempt at the row): the whole-core runs start from cp's own operating point at the run's band and
  VCTRL, with VR at VCTRL. Result: 0.2-5.2 % at every corner and both frequencies (final runs below).
- **Fits' preset run stopped at cp's PBIAS** (tt 105, ff 0, ff 105 C). Attempts, in order:
  1. The pump bench's way (VR tied to VCTRL, PRESETB started high, 5 ns hold, trapezoidal): passes at
     tt 0, tt 105, ss 105 C; stops at the PRESET edge at ff 0 C and at 1.07 ns at ff 105 C.
  2. Plus cp's own operating point (VCTRL held at VDD, VR tied) as the initial state: ff 105 C reaches
     the PRESET edge and stops there (5.13 ns).
  3. Plus gear integration: passes at ff 0, ff 105 and ss 0 C, but stops at the edge at tt 105 C. With
     gear, maximum steps of 30, 50 or 200 ps stop it within the first nanosecond.
  4. VR left free, VR driven by a copy of VCTRL (VCVS), the tie's current taken off VCTRL again (CCCS),
     a 100 ohm or a 1 ohm tie let go 2 ns after the edge, no tie without cp's operating point: all stop
     at cp's PBIAS, at 6-30 ps or at the edge.
  Kept: attempt 1, and attempt 3 when it stops (the bench prints the retry). The tie passes the pump's
  idle currents, which the trim loop no longer balances, into VCTRL: the tied run ends off the vpre
  cell's own level by -29.1 mV at ff 105, -15.8 at tt 105, -8.7 at ff 0, -4.7 at ss 105, -1.2 at tt 0
  and +17.3 mV at ss 0 C. The fall is mapped linearly onto the vpre cell's own level, where the free
  trim loop leaves VCTRL. Not fixed in the circuit: a free trim loop at the PRESET edge still stops
  ngspice. Note for the pump: millivolts from the idle currents suggest a high output resistance of vpre.
- **Preset did not settle within 0.1 mV in 100 ns at ss 0 C.** Cause: the vpre amplifier slews VCTRL
  down at about 5 mV/ns and then settles with a tail of about 20 ns (VCTRL still falling 0.1 mV/ns at
  150 ns). Fix: the run lasts 150 ns, and 300 ns where it has not settled by then (ss 0 C only: 217.8
  ns to 0.1 mV). The model now follows the measured fall (preset_curve in the fits) instead of an
  exponential from the settling time, which put VCTRL 12 mV above VPRE after 80 ns at ss 0 C where the
  run shows 58 mV.
- **Band 0's table too short at ff 105 C** (194.2 ps, 215.4 ps asked). Fix: a band short of the
  longest period the search can give it (its next band's reading, plus h) is measured further, one level
  at a time (at most two) where the exponential through its two highest points reaches that need, and
  never above the measured upper clamp. A band the line cannot take there is passed over for the next
  one, as the logic's acquisition does when it meets the clamp; the bench prints such a band. ff 105 C:
  one more level at 0.492 V (band 0 223.8 ps); tt 105 C also took one more level. No band was short at
  the clamp in the final runs.
- **Clamp sweep's operating point failed at ss 0 C** (the first run that got this far there). Fix: VR
  tied to VCTRL in the clamp sweep, as in the pump bench's trip sweep; the trim loop plays no part in
  the trips.
- **Compare's transistor run stopped at VPRE at ff 2.4 GHz** (13.1 ns, time step too small). Cause: the
  bench's VPRE source (2 kohm) had no capacitance. Fix: the vpre cell's own output capacitor (20 fF
  times cfac) on the bench's VPRE. Result: ff 2.4 GHz 5.2 %.
- **Model bench's preset run stopped at ff 105 °C after the vpre change** (time step too small at the
  PRESET edge in cp, also in its gear retry). Cause: the bench's own preset deck, which tied VR to
  VCTRL and started with `uic`. Fix: the model bench runs the pump bench's preset deck (operating point
  with VCTRL and VR held until PRESET rises, the trim loop free after it) and takes the fall and the
  level from it, so the mapping onto the vpre cell's level is gone.
- **Line table's operating point failed at ss 0 °C** in band 2 at 0.252 V, below VPRE (model bench,
  after the vpre change moved VPRE and so the table's first level). The guess of the line's nodes did
  not help, with or without it. Fix: a 1 Tohm shunt on every node of the forward-path decks.

### Pump control under mismatch (salatch, tspc_div4, pumpctl; pumpctl bench)
- **Bench timed out after 10 minutes.** Cause: the bench now runs the nominal cells and 20 seeded
  copies (about 3900 BSIM-CMG transistors) in one 26.4 ns transient. The step sits at its cap
  throughout (the models give ngspice no useful truncation-error control), and each transistor costs
  about 5 us an iteration. Attempt 1: cap raised from 0.5 to 2 ps and the time-out to 60 minutes:
  tt and ss ran in 29.5 and 28.0 minutes, and the nominal figures moved by at most 0.3 (pulse 79.1 to
  79.2 ps, idle level 29.5 to 29.2 mV at tt). Attempt 2 below. Not fixed: the bench is nowhere near a
  few minutes.
- **ngspice stops with a 2 ps step cap at ff.** Symptom: "Timestep too small" at the first FB edges
  (100 ps, trouble at xd1_n.na, with 21 copies; 725 ps at xd1_n.xa with two copies). 5 ps stops tt
  too (0.7 ns, trap; 20.7 ns, gear), and 10 or 20 ps stop during the start from 0 V. Attempt 2: cap
  1.5 ps, the time-out 90 minutes: the whole ff run (21 copies) passed in 33.9 minutes, and the
  nominal tt figures at 1.5 ps equal those at 0.5 ps (pulse 79.1 ps, idle 29.5 mV). The closing CI
  run ran all three corners at 1.5 ps (1990-2128 s each).
- **Idle level of 670 mV in 5 of 20 seeds at ss (no row reads it).** Cause: the first divider
  self-starts in any of its four phases. A copy that starts in the last phase evaluates one cycle
  later, so the last pulse of the forced phase (about 125 ps at ss) crosses TB, though it is counted
  in its own phase and ends 26 ps before FORCE_UP falls. Fix (bench): idle levels are read from the
  control change (FORCE_UP or PUMP_EN falling) on. The saved ss waves then give 33.4 mV at worst. Not
  a cell failure. The seeds cover start phases 0 to 3 (printed per seed).
- **CI over its 60 minutes (63 minutes in the closing CI run of the second round).** Cause: the three
  pumpctl runs (one transient of 21 copies each, 1990-2128 s) started after the locked benches, about 19
  minutes in, and ran on three cores while five stood idle for the last 20 minutes. A run's cost is set
  by its 1.5 ps step cap and grows with its copies (2 copies 105 s, 3 copies 177 s at tt on one core).
  Attempts, by hand at one corner each:
  1. Cap 3 ps on 21 copies, as the A11 latch loads might now allow: stops at tt (0.73 ns, xd1_n.ya) and
     ff (0.30 ns, enf2_s3). With the core level's wire loads on the nets the bench left bare (CKU, CKUB,
     ENF, the second divider's ENF and CLK_LB, Q, QB, DONE) ff still stops at 3.2 ns (xd1_n.ya), and
     with trapezoidal damped (xmu 0.4) at 3 and 4 ps tt and ff stop in the first 2 ns at the first
     divider's internal nodes. In groups of five seeds at 3 ps, 5 of 8 runs at tt and ff stop. Dropped:
     the cap stays 1.5 ps; the wire loads stay, as the core has them.
  2. Twenty seeds in four groups of five, one run each (signoff's seed_group), the nominal cells first
     in group 1: 581-690 s a group at ff on a machine shared with other runs. Every row as in the one run
     of the closing CI run (7 forced UP pulses and no DOWN in every seed); one-shot 55.5-60.3 ps over
     the seeds against 55.4-60.2, nominal 57.5 ps both; idle level 27.6 mV nominal, 29.0 worst seed,
     against 24.6 and 26.2 (the added wire loads). The four cost a little more than the one run but
     spread over the free cores.
  3. The free phase after FORCE_UP shortened from 7 updates to 3: three DOWN pulses show the free
     decisions back as well as seven, and the run is 19 % shorter. The forced phase keeps its 7 updates
     (case S3) and the disabled phase its alternating pattern.
  4. Gear instead of trapezoidal. At 5 ps it stops at the first FB edges (tt, ff); at 3 ps groups of
     five seeds pass at tt, ss and ff in 232-428 s with the machine loaded about 10, against 521-567 s
     for trapezoidal at 1.5 ps with it loaded 8. The counts are the same in every copy; the one-shot
     reads 0.5-1.5 ps longer and the idle levels lower (21.1 against 27.6 mV nominal at ff). A group
     that holds the nominal cells stops at ff (1.66 ns, the nominal first divider's node na). Kept: the
     nominal cells alone in seed group 0 (39-43 s at gear 3 ps by hand, every corner), the seeds in
     groups 1-4 at gear 3 ps, and a run that stops runs again with trapezoidal at 1.5 ps. In the
     closing CI run 3 of the 4 seed groups at ff stopped (the first divider's node na or ya, in seeds 1,
     11 and 16, at 1.66, 16.0 and 1.04 ns) and ran again; tt and ss ran at gear throughout. Not known:
     why the first divider's internal nodes stop Newton at ff with steps over 1.5 ps; every stop seen,
     trapezoidal or gear, was at one of them.
  Result: the bench took 3460 s of core time in the closing CI run (6134 s before), and the whole CI
  2960 s.
- **Pump control bench over its run-time line (3657 core-s in the closing CI run, against 2400).**
  Cause: a run costs its copies times its time points, and the points are set by the 3 ps cap and by
  the edges of every copy in it. A run of five seeds took 191-517 s (54-60 s a copy at tt) where the
  nominal copy alone took 40-42 s, and three of the four seed groups at ff stopped and ran all five
  copies again at trapezoidal 1.5 ps. Fix:
  1. One copy a run (signoff's mismatch_seed, 0 for the nominal cells and 1-20 for the seeds), so a
     stop repeats one copy.
  2. 48 FB cycles instead of 68: one start update instead of two (the nominal first divider's first
     ENF comes at 2.6 cycles, and every seed evaluates 7 times in the forced phase at tt and ff), one
     free update instead of three and three disabled ones (early, late, early) instead of five. The
     nominal copy at tt has 6194 points against 8744.
  3. KLU: the same points about 6 % faster (nominal cells at tt, twice each way).
  Seeds 1-5 at tt by hand, back to back on the same machine: 357.1 core-s for the old group of five,
  43.0-45.8 s a seed alone (219.2 s for the five). All 21 runs at tt took 938.3 core-s with the
  machine loaded about 7. The reference now reaches each copy through sim.reference. The one-shot
  and idle figures stay within 0.4 ps and 0.2 mV of CI at tt and ff, except the nominal idle level at
  tt, 26.1 mV against 27.2 mV.
- **Seeds stop at ff with gear at 3 ps, at the reference pin.** Seeds 2, 3, 13, 15, 16, 17 and 19 of 20
  at ff stop at an FB edge of an early decision in the disabled phase (11.66 to 12.29 ns of 15.1 ns),
  with trouble at the copy's reference pin (refp_s2 and so on), which now sits behind 50 ohm and 20 fF
  and takes the latch's kickback. With itl4 = 40 seed 16 stops at the same instant. Each runs again
  with trapezoidal at 1.5 ps, 92.8-107.3 s for the seed in all against 39.6-46.1 s for the others, so
  the ff corner took 1332.5 core-s against 938.3 at tt (machine loaded about 7). The stops cost about
  450 core-s. Not fixed; the cause is not known.

### Pump fault
- **The first pump fault was no catch.** Symptom: with the upper clamp string's bottom on VSS (VHI at
  0.45 VDD, just above VPRE) the model bench stopped in its fits ("no lock point at 3.2 GHz on the fits
  in band 2 or the next") before any lock run, and earlier at a bench that exited when a loop did not
  lock. A bench that stops is a crash to the fault check, not a failing row. Cause: the bench treated a
  loop that cannot lock as an error. Fix: a loop that runs and does not lock gets the run's length
  (12 us) as its lock time, a lower bound; steps are not quoted where the fits have no lock point. The
  fault kept is the lower clamp string on VDD, which leaves the fits whole and stops every lock: 12 us
  at all six conditions in the closing CI run.

### Model and compare benches, third round (design review D10, D11)
- **Fine down step 1.32 times the up step at ss 105 °C** (model bench in the closing CI run: 1.31 and
  1.73 ps at 3.2 GHz, while no pump bench seed there is below 0.827 up:down). Cause: the pump step
  run changed TURBO half a slot (125 ps) after a DOWN pulse started, inside the 119 ps pulse and its
  17 ps edges, so the switching charge of the turbo legs went into that step; each band change fell
  at the end of a step's read window. Fix: every band and TURBO change has an idle slot of its own
  (200 ps, the change 50 ps into it), TURBO toggles once in each band, and the bench exits when a pulse
  overlaps an idle slot or a control changes outside one. The steps are mapped by each pulse's own
  polarity and TURBO level, not by position. Result: 1.308 and 1.304 ps at 3.2 GHz, 1.352 and
  1.382 ps at 2.4 GHz; the fine down:up ratio of the pump runs went from 1.23-1.69 to 0.99-1.09
  over the bands (`signoff sim signoff/deskew_dll.toml model --corner ss_0v665_105c --at temp=105`).
- **Latch offset read with EN high every cycle and from one side** (closing CI run: switching point
  +0.25 ps at ss 105 °C), while the loop enables the latch one cycle in four. Fix: EN high one cycle
  in four, changing 20 ps after FB falls as ENF does; the offset swept up and back down at 0.5 ps;
  the reference through the upstream buffer's 50 ohm and 20 fF, with the offset taken at the pins (the
  pin crossing lags the source by 1.34 ps). Result at ss 105 °C: +1.59 ps from both sides,
  so the model's offset went from -0.25 to +1.59 ps, and the lock time did not move (0.838 us). A
  sweep at 1 ps steps gave the same 29 decisions as one at 0.5 ps, in 28 s instead of 64 s (by hand,
  same corner).
- **Compare run started up to 17 ps off lock** (closing CI run: start error -10.1 ps at ff 2.4 GHz after
  five fine updates). With the step back eight updates after the first step, such a start leaves the
  second step's window in dither, where the rate means nothing. Cause: the tables hold first-edge
  delays, and a running clock's delay is 1.8-2.7 % shorter (single-pulse runs: 0.982 at ss 105 °C,
  0.973 at ff 0 °C). Fix: the run starts where the table delay times that measured ratio is the
  period, settles one fine update, and takes one turbo update between the two steps; every control
  change falls at 0.9 T after a reference edge, where no pump pulse runs, and the bench exits if one
  does (the single-pulse run's PUMP_EN edges moved there from 0.75 T). Result at ff 2.4 GHz: the first
  sampled error -7.7 ps instead of about -17, and both windows on their slopes (up 1.8 %, down 1.0 %,
  `signoff sim signoff/deskew_dll.toml compare --corner ff_0v735_0c --at fref=2.4e9`).

### Detector aperture and offset (salatch; detector bench)
- **The aperture falls about 2 ps from 0 to 105 °C, more than a reference-side RC can follow.**
  Symptom: on the real far-end waveform (detector bench, `--nominal`, 3.2 GHz) the nominal latch
  switched +1.05 ps (ff 0 °C), −0.94 (ff 105 °C), +1.91 (tt 0 °C), −0.31 (tt 105 °C), +2.98 (ss 0 °C)
  and +1.08 ps (ss 105 °C) after FB's 50 % crossing at its clock pin. Cause: the tail turns on and the
  pair integrates faster when hot at 0.7 V, by 1.9-2.2 ps over the temperature range at every process,
  while ideal passives follow only rfac and cfac (×0.72 at ff, ×1.32 at ss). A delay on the reference
  side can only move the switching point earlier, and ff 105 °C already sits at −0.94 ps, so a ±1 ps
  window would need almost no delay there and about 2 ps at ss 0 °C.
  Attempts:
  1. Ideal RC on each input, 250 Ω and 3.5 fF (about 1 ps at tt): +0.63, −1.56, +0.96, −1.15, +1.62,
     −0.22 ps in the order above (by hand: the bench's nominal sweep, as `--nominal` runs it, on each
     point's recorded tail). ±1.6 ps is the least an RC leaves, because more R moves ff 105 °C out as fast as it
     brings ss 0 °C in.
  2. An NMOS pass device as the R (SLVT, LVT and RVT, 2-8 fins, gate at VDD, 0-2 fF), its delay alone
     into the pair's 16-fin gate load at the six points (a sizing deck by hand, not kept): SLVT and LVT are as fast or slower when hot,
     RVT is 1.1-3.2 ps faster when hot but spreads from 3.7 to 12.7 ps over process (8 fins). None
     follows the aperture, and an RVT device in parallel with the ideal R moves the delay by less than
     0.1 ps over temperature.
  3. With the pair split (next entry) the aperture moved 0.2-0.6 ps later, and the RC was raised to
     390 Ω and 3.5 fF (about 1.5 ps at tt): +0.26, −1.50, +0.62, −1.37, +1.42, −0.49 ps (0.1 ps
     steps, hysteresis at most 0.02 ps). Kept. Even a delay that followed the process exactly would
     leave ±1.1 ps at tt, whose aperture falls 2.2 ps with temperature; closing ±1 ps needs a delay that
     falls about 2 ps from 0 to 105 °C with little process spread, or a latch whose sampling instant
     moves less with temperature.
- **Detector offset 4.22 ps at ss 0 °C (row 3, 4 ps).** Symptom: mean +1.43 ps, sigma 0.93 ps over 40
  seeds (detector bench by hand, the 250 Ω RC, 38-device latch). Cause: the random part. A copy per
  device with +15 mV on that device alone (ss 0 °C, 0.25 ps steps) gave about 0.24 ps for each of the
  eight pair devices, 0.25-0.5 ps for each cross-coupled NMOS, 0.27 ps for the clocked tail and
  0.23 ps for one cross-coupled PMOS, nothing measurable for the rest: the pair carries about half of
  the variance and the cross-coupled NMOS a third. Fix: the pair drawn as 8 devices of 2 fins a side
  (the same 16 fins, so the same strap lengths and wire loads) and each cross-coupled NMOS as 2 devices
  of 1 fin, 48 devices in all. Result at ss 0 °C: 3.35 ps (mean +1.25, sigma 0.70 ps), and 3.29 ps at
  ff 105 °C (mean −1.64, sigma 0.55 ps), both with eight steps; with the bench as kept (six steps) the
  six points read 1.72-3.65 ps, tt 105 °C the highest (by hand at each point; `signoff sim` at
  tt 105 °C gave the same 3.65 ps).
  Functional margins of the final cell, 20 seeds on the same drive (`--margins 20`, every window after
  a forced late and a forced early decision): every decision resolved and DONE rose once per enabled
  edge at ss 0 °C and ff 105 °C, and no forced window read wrong. At ss 0 °C seed 14 read late after
  a late decision and early after an early one at +0.93 ps; its switching point is +0.946 ps, and a
  sweep up and down in 0.05 ps steps there reads no hysteresis, so the window fell inside the step
  where the decision is a toss-up rather than on a reversal.
- **Detector bench over its time budget.** Symptom: 519-548 core-s a point at ss 0 °C and ff 105 °C
  with the machine loaded about 8, against about 400. Cause: 41 copies of 48 devices at the latch's
  2 ps step cap cost about 35 µs a device-step, 46 s for each EN window of four periods; 3 ps stops
  ngspice at the pins when EN rises, with trapezoidal and with gear. Fix: six steps about the nominal
  switching point instead of eight (the maximum-likelihood fit of the switching intervals keeps the
  figure within 0.17 ps rms of exact switching points, 200 random trials of the bench's steps), a
  tail run of 14 periods, KLU, and 2 ps steps for the lock point's first-edge reads. The warm-up
  window stays: starting from 0 V, DONE rose 2-4 times in it in every copy. Result: 397-457 core-s a
  point with the machine loaded 7-8, 2581 core-s over the six points, still about 8 % over 2400. Not
  tried yet: starting the run a period or two into the warm-up window, which would save about 7 %.

### Duty at the load (rx, vcdl, d2s, clkbuf; duty and duty_nominal benches)
- **Duty under mismatch far outside row 6.** Symptom: with every device of the receiver, bias, line,
  converter and buffer seeded (40 copies, each cell instance its own draw, VCTRL held at the nominal
  path's lock point), the duty at the far end spreads over 20.6-69.2 % at ff 0 C, 3.2 GHz (mean
  48.74 %, sigma 9.69 %, |mean - 50| + 3 sigma = 30.3 % against 3 %), over 28.1-64.8 % at ss 105 C,
  2.4 GHz (25.5 %), both `python3 benches/duty.py --corner ... --temp ... --fref ...` by hand, and
  over 26.1-65.8 % at tt 105 C, 3.2 GHz (27.3 %, `signoff sim signoff/deskew_dll.toml duty --corner
  tt_0v70_25c --at temp=105 --at fref=3.2e9`). At ss 0 C, 3.2 GHz two of the 40 copies pass no clock to
  the far end (seed 3 held low, seed 26 held high) and seed 24 reads 88.0 %, so the row reads 48.4 %
  (`signoff sim` the same way). Probes of eight seeds at tt 25 C, 3.2 GHz (band 2, VCTRL 0.319 V): sigma 9.95 % with every block seeded,
  10.3 % with only the receiver, bias and line seeded, 1.47 % with only the converter and buffer
  seeded.
  Cause: mostly the mismatch of the receiver, bias and line (the probes above). The converter and
  buffer alone (3 sigma about 4.4 %) also miss their own budget of 1.5 %. Fix: not done. The line's share needs a
  change of the line (larger or split stage devices, which cost speed and power, or the duty-cycle
  corrector that the specification lists as later work), so no change of the converter or buffer
  alone can meet the row. No attempt has been recorded yet, and the row stays pending.
- **Operating point of the copies took most of the run.** Symptom: forty copies in one deck spent
  120 s of a 150 s run (KLU) in the operating point, with only nine iterations. Twenty copies spent
  12 s there with KLU and 60 s with Sparse 1.3, 21 s of which went to its matrix ordering. Cause: ngspice's handling of
  .nodeset grows much faster than the circuit (about 330 nodesets a copy, from the nominal path's
  operating point). With only the .ic on the converter's output and the spine, eight copies needed
  gmin stepping (9221 iterations). With the nodesets cut to the nets at the cells' level, forty copies
  were stopped after ten minutes still in the operating point. Fix: the seeds run in groups of ten copies, one transient
  each, with every nodeset kept, and KLU as the solver.
- **Operating point of the nominal path failed at 0 C.** Symptom: "Transient op failed" at tt 0 C
  (NaN on every node). Cause: not found. The line bench meets the same failure and holds the same
  nodes. Fix: the converter's output and the spine held low by .ic, with a first guess of every stage
  on the side the held reference gives. A plain `op` ignores the .ic, so the copies' first guess comes
  from a one-step transient of the nominal path.
- **A copy's pulse cut off by the end of the run.** Symptom: at ss 0 C, 3.2 GHz the bench stopped with
  "no falling edge after the rising edge at 7.41717e-10 s" (seed 26, in the `signoff sim` run above).
  Cause: the copy was losing its clock in the line. Its far end gave a 112 ps high pulse and a 57 ps
  low one, then rose at 742 ps and stayed high to the end of the three periods. Fix: a group with a pulse
  that is not complete runs again over five periods, and the copy then reads as held high (a lost
  clock, counted at 100 %). The rerun made that point cost 447 core-s.
- **Duty bench over its time budget.** Symptom: the run-time table of "Deskew DLL: architecture" (section
  6) allows at most 3 minutes a run; by hand, with the machine loaded about 8, a point took 504 core-s
  with the forty copies in one deck (ff 0 C, 3.2 GHz). Cause: about 15 400 transistors for three periods at a
  3 ps cap, plus the copies' operating point (above). Attempts: (1) four transients of ten copies:
  379 and 383 core-s at ff 0 C, 3.2 GHz, 430 at ss 0 C, 2.4 GHz and 326 at tt 105 C, 3.2 GHz, with
  the statistic within 0.03 % of the one-deck run (30.36 against 30.34 % at ff 0 C) and the seeds'
  extremes within 0.09 %; kept. (2) A 4 ps cap: 359 core-s at ff 0 C,
  3.2 GHz, with 15 % fewer time points but more iterations at each, and the statistic 0.07 % higher;
  not kept for a 5 % saving. (3) The search's first edges at 2 ps instead of 1 ps: the pick fell from
  60 to 34 s at ss 0 C, 3.2 GHz, and the lock point moved by 0.2 mV; kept. Not met: a point costs
  326-447 core-s, about 4500 for the twelve points of row 6. Forty seeds and every condition stay.
- **Copies drawn on merged devices under signoff.** Symptom: at tt 0 C, 3.2 GHz the duty bench read
  24.784 % under `signoff sim signoff/deskew_dll.toml duty --corner tt_0v70_25c --at temp=0 --at
  fref=3.2e9` and 25.117 % by hand (`python3 benches/duty.py --corner tt_0v70_25c --temp 0 --fref
  3.2e9`), from the same code. Cause: under signoff the cells' netlist ($SIGNOFF_NETLIST) is the run
  folder's cells.spice, and `sim.cells_include` writes that same file with parallel devices merged. The
  search's first decks rewrote it, so the copies made after them drew one offset for NB4 and NB5 of
  rbias (and for every other merged group) where the schematic draws two. Fix: the duty bench reads the
  cells' netlist before it builds any deck. The same run then read 25.117 %. `sim.write_cells` now
  writes a merged copy to cells_merged.spice and merges only where a bench asks for it (the loop, the
  model bench's whole-core runs), so signoff's netlist in the run folder is never rewritten.
- **Where the spread comes from.** Symptom: the row reads 25.1-59.9 % in CI, and the blocks' shares were
  known only for two groups. Runs: `python3 aids/duty_probe.py --name NAME --pick PICK` (tt 25 C,
  3.2 GHz, seeds 1-8, the duty bench's deck, band 2 at VCTRL 0.3182 V from preset.pick), each copy with
  the draws of the duty bench and only the picked devices keeping theirs. The aid also reads the
  differential duty at the receiver's output and after every stage.

| Seeded | σ of the duty | \|mean − 50\| + 3σ | σ after stage 11 |
|---|---|---|---|
| every block | 9.73 % | 34.6 % | 10.28 % |
| receiver (`--pick rx`) | 0.94 % | 3.39 % | 0.93 % |
| line's bias (`--pick rbias`) | 0.09 % | 0.52 % | 0.00 % |
| eleven stages (`--pick dstage`) | 6.87 % | 23.2 % | 6.89 % |
| input pairs (`--pick dstage:pair`) | 4.25 % | 15.0 % | 4.22 % |
| tails (`--pick dstage:tail`) | 0.06 % | 0.51 % | 0.00 % |
| symmetric loads (`--pick dstage:load`) | 3.69 % | 12.2 % | 3.56 % |
| band switches (`--pick dstage:band`) | 0.02 % | 0.37 % | 0.01 % |
| converter and buffer (`--pick d2s --pick clkbuf`) | 1.45 % | 4.83 % | 0.00 % |

  Cause: the stages' input pairs and loads. A V_T offset in an input pair moves the differential input
  level at which the stage switches. The output's rising crossing then comes Vos/S late and its falling
  crossing Vos/S early, where S is the input's differential slope at its crossing, so the high pulse
  grows by 2 Vos/S. At this point every tap swings ±0.375 V with S = 11.7 mV/ps, and σ(Vos) of a pair is
  21 mV, which gives 3.6 ps or 1.16 % of the period for each stage. Each stage restores the full swing,
  so an offset is not amplified as a voltage along the line. It is passed on as a time error, and the
  eleven stages add as independent draws (√11 × 1.16 = 3.9 %, against 4.25 % with the pairs alone). The
  taps show this growth (pairs alone: 0.31 % after stage 1, 1.9 % after stage 3, 4.1 % after stage 6,
  4.2 % after stage 11). A load offset moves the low level and the pull-up current of one side, which
  acts in the same way. The tails and the band switches act on both sides alike and add almost nothing.
  With every block seeded the spread (9.73 %) is larger than the shares added in quadrature (7.1 %),
  because a copy whose own bias draw slows its line has slower edges, so the same offsets cost it more
  time. Seeds 3 and 8, whose far ends rise at 763 and 744 ps against 631-724 ps for the others, read
  34.9 and 29.9 %. Note that the sampling error of σ from eight seeds is about 25 %. To meet the row the
  total σ must be about 0.9 % or less. Drawing a device as M units divides its share by about √M, so the
  line alone would need M of about 60-100 (6.9 % down to 0.7-0.9 %), and the converter and buffer
  (1.45 % alone) need about 2.6 times their area as well.
- **Attempt 1: input pairs drawn four times larger.** Fix tried: N1 and N2 of every stage drawn as four
  units of 4 fins (16 fins a side, each unit its own draw), the rest of the stage unchanged. Figure at
  the probe: band 1 at 0.3512 V, σ 5.11 %, mean 47.48 %, |mean − 50| + 3σ = 17.8 % (σ after stage 11
  5.05 %), `python3 aids/duty_probe.py --name a1 --units pair`. Cost: 452 transistors a path copy
  against 386, 99.6 core-s for the probe against 80.9. The larger pairs load the stage before them, so
  the line is slower and the search picks band 1 instead of 2 at tt 25 C, 3.2 GHz. Line bench at tt 0 C
  (`signoff sim signoff/deskew_dll.toml line --corner tt_0v70_25c --at temp=0` in a scratch copy of the
  branch with the attempt drawn in the schematics): cover margin 20.66 ps, overlap 79.75 %, band 0
  margin 97.63 ps, line and bias power 0.315 mW at the 3.2 GHz lock point (band 1, 0.3463 V), bands
  194.9-432.3, 241.9-557.3, 305.7-722.3 and 383.0-638.7 ps (band 3 up to 0.38 V only). CI reads 22.1 ps,
  71.6 %, 129.3 ps, 0.40 mW and 163-343, 214-481, 285-660 and 374-609 ps for the landed line. The gain
  is larger than the pairs' share alone predicts (about 9.0 %, from the shares above), which is within
  the sampling error of eight seeds and the changed draws (the new units shift the order of the draws in
  each stage). Not kept: the loads are left as the next largest share, and the row is missed. The three
  attempts ran in a scratch copy of the branch with the schematics changed (each added unit a copy of
  the device's instance). `--units` gives the same netlists line for line and reproduced the figures of
  all three attempts exactly.
- **Attempt 2: the stage drawn four times larger.** Fix tried: N1-N7 of every stage as four units each,
  the band switches at four times their fins and the band capacitors at four times their value, so every
  node keeps its RC (the wire loads stay). Figure at the probe: band 2 at 0.3367 V, σ 2.14 %, mean
  47.14 %, |mean − 50| + 3σ = 9.27 % (σ after stage 11 2.98 %), `python3 aids/duty_probe.py --name a2
  --units stage`. On seeds 9-16 (`--seeds 9-16`): σ 3.70 %, 12.1 %, against 10.48 % and 32.6 % without
  the change. At ss 105 C, 2.4 GHz (`--corner ss_0v665_105c --fref 2.4e9`, band 2 at 0.3101 V): σ
  2.11 %, 9.21 %, with every copy passing the clock, where the landed line loses it in seeds 3 and 8 and
  reads σ 23.6 %, 84.4 % (band 1 at 0.3610 V). At ff 0 C, 2.4 GHz, the worst point in CI (`--corner
  ff_0v735_0c --fref 2.4e9`, band 3 at 0.4137 V, near the top of the window): σ 6.48 %, 24.7 %, with
  seed 3 at 31.0 % (its far end rises at 1142 ps, 110-310 ps after the others), where the landed line
  (band 3 at 0.4017 V) loses the clock in seeds 3 and 8 and reads σ 24.6 %, 86.0 %. Cost:
  617 transistors a path copy, 113.6 core-s for the probe. Line bench at tt 0 C, the same way: cover
  margin 21.81 ps, overlap 73.95 %, band 0 margin 134.5 ps, line and bias power 1.211 mW (three times
  the landed line) at the 3.2 GHz lock point (band 2, 0.3327 V), bands 158.0-327.1, 201.8-445.4,
  265.3-610.8 and 348.0-818.8 ps, with band 3 now passing a clock up to 0.42 V. Row 1 holds there.
  Adding the line's 0.81 mW to the loop's 0.984 mW in CI gives about 1.8 mW against row 7's 2 mW (an
  estimate, no loop was run). Best of the three, and still three times the limit. Not kept.
- **Attempt 3: stage, receiver and converter drawn four times larger.** Fix tried: attempt 2, and every
  transistor of the receiver and the converter as four units, aimed at the next two shares. Figure at
  the probe: band 2 at 0.3429 V, σ 4.15 %, mean 47.20 %, |mean − 50| + 3σ = 15.2 %, σ 0.41 % at the
  receiver's output and 3.52 % after stage 11, `python3 aids/duty_probe.py --name a3 --units all`. Cost:
  686 transistors a path copy, 150.5 core-s for the probe. Line bench at tt 0 C, the same way: cover
  margin 21.49 ps, overlap 74.01 %, band 0 margin 143.9 ps, line and bias power 1.138 mW and receiver
  power 0.184 mW (0.049 mW in attempt 2) at the 3.2 GHz lock point (band 2, 0.3395 V), bands
  148.6-317.8, 192.3-435.7, 255.6-600.6 and 337.9-808.4 ps. The converter's power is not read by the
  line bench. Seed 3 (its line is the slowest, far end at 792 ps) reads 39.0 % and sets most of σ. The
  receiver's share fell as expected, but the result is worse than attempt 2, whose stages carry the same
  draws. Not kept.
- **Row 6 stays pending.** The spread is a random walk of time errors over the eleven stages, each 2
  Vos/S, and area reduces it only as its square root. The best attempt (2) reads 9.2-12.1 % at tt 25 C
  (3.2 GHz) and ss 105 C (2.4 GHz) and 24.7 % at ff 0 C (2.4 GHz), with four times the line's area. A corrector at the load
  would have to cover about ±29 % of the period at 3 sigma with the landed line (3 × 9.73 %), which is
  more than a trim of the converter's threshold can give. A threshold anywhere within the ±0.375 V swing
  moves each crossing by at most about 32 ps at 11.7 mV/ps, so the pulse by at most about ±20 % of the
  period. With attempt 2's line it would have to cover about ±10 %, and its own comparison of the far
  end's mean against VDD/2 turns an offset Vos into Vos/VDD of duty (3 % for one pair of 21 mV σ), so
  its input pair must also be drawn large. No corrector was built or run in this round.

### Ripple bench and the model's ripple run
- **4 ps steps read the ripple 12 % low.** Symptom: at tt 25 °C, 3.2 GHz, band 2 with VCTRL at
  0.3192 V, the edge movement over one ripple period read 1.658 ps with a 4 ps maximum step against
  1.879 ps at 1 ps and 1.841 ps at 2 ps, and the mean delay moved by 1.75 ps (runs by hand of the ripple
  bench's run function). Cause: the integration, not the crossing reader, because cubic interpolation
  of the 4 ps points read 1.594 ps. Fix: 3 ps steps, which read 1.846 ps at the same point. With no
  ripple the 4 ps run read 0.0001 ps, so the series carries no step noise of its own.
- **The model bench's first supply sensitivity counted the first edge from rest.** Symptom: at tt
  0 °C, 2.4 GHz, the first version read -0.106 ps/mV, and its edge series showed the window before the
  supply step holding the edge from rest (418.1 ps) and one settled edge (414.6 ps), against 414.2 ps
  after the step (model bench by hand). Cause: the window before the step started at the run's start,
  and it took edges that were launched before the ramp but still in the path during it. Fix: that
  window starts after the settling time and ends one path delay before the ramp. At tt 25 °C, 3.2 GHz
  the fixed run reads -0.0980 ps/mV, where the ripple bench reads 1.95 ps p-p at the same lock point
  (0.0975 ps/mV).
- **The ripple's slope passes the plan's budget at ss, 2.4 GHz.** Symptom: in the ripple bench's sweep
  (`signoff sim signoff/deskew_dll.toml ripple`, all twelve points, commit 716788c) the far end moved
  5.71 ps p-p at up to 1.55 ps an update at ss 105 °C, 2.4 GHz, and 4.22 ps at 1.13 ps an update at
  ss 0 °C, against the plan's 4 ps and 0.8 ps an update (architecture §4). Row 5 (6 ps) is met with
  0.3 ps to spare. Cause: at both temperatures the search reads band 2 at 416.0 ps, 0.7 ps below the
  period, so the loop sits 10 to 18 mV above the floor, where the path moves 0.21 to 0.29 ps per mV
  of VDD against 0.04 to 0.14 at every other lock point. Not fixed: the model with the ss 105 °C fits
  kept lock at 0.284 ps/mV at both frequencies (hand run), and lost it first at 0.45 ps/mV at 3.2 GHz.
- **The model locks a band lower than the transistor search rule.** Symptom: in the model bench's
  sweep (all six points, commit 7044027) the model locks one band below the ripple bench's band at
  tt 105 °C (both frequencies), ss 0 and 105 °C at 2.4 GHz and ff 105 °C at 3.2 GHz. Its ripple runs
  then see 0.125 to 0.138 ps/mV at ss 2.4 GHz, where the ripple bench reads 0.21 to 0.29. Cause: the
  model reads each band at the vpre cell's own level (0.290 V at ss 105 °C), and the line, loop and
  ripple benches read it at VDD - 0.40 V (0.265 V). Not fixed: left open (signoff/pending).

- **The ripple moved the far end 6.91 ps p-p at the bottom of the window.** Symptom: the bench
  ripple_bottom (VCTRL at the lower trip, the heaviest band whose delay there lies within the period
  range, the reference at that delay) read 6.91 ps at ss 105 °C (band 3, 0.2693 V, 391.8 ps) and 6.17 ps
  at ff 105 °C (band 7, 0.2892 V, 413.7 ps) against 6 ps, by hand at 3cd7b09; the bench read only the
  search rule's lock point and the band's highest lock point before. Cause: a supply step of 20 mV at
  that point (by hand, each segment of the path timed) moved the line by 0.195 ps/mV and the converter
  and buffer by 0.127 ps/mV. The line's share came from the bias: VBP followed VDD by 81 % only. In a
  DC sweep of rbias alone with VCTRL a fixed drop below VDD, the replica's low level sat 22 mV above
  VCTRL at ss 105 °C and fell 0.31 mV for each mV that VDD rose, because the replica's tail and input
  device left saturation at the bottom of the window (0.2 V across the tail at 0.42 V on VBN). A behavioural
  amplifier of gain 300 in its place still left 8.7 mV. Fix tried: the tails of the stages, the replica
  and the VBP buffer's copies from 4 to 8 fins (the receiver's from 8 to 16). The low level then sits
  within 1 mV of VCTRL, the line's own sensitivity falls under 0.01 ps/mV, and the bench reads 0.44 to
  2.41 ps over the six points (by hand at e8ccf53). Not kept (below): the row stays missed at 6.91 ps.
- **The bias error had compressed the search's climb.** Symptom: attempt 1, the tails doubled with the
  pump's current kept (its reference stack 2 and 2 fins), read the cover margin at ss 105 °C at
  -18.52 ps against -10.29 ps before, and the tracking margin at -24.16 against -15.87 ps (line bench
  by hand). Attempt 2, the tails at 6 fins and the stack 3 and 1, read -15.69 and -21.31 ps. Both worsen
  listed misses by over a tenth and were left out. Cause: before, VBP moved 0.67-0.74 times VCTRL near
  the bottom of the window at 105 °C and 0.90-0.93 times at 0 °C (DC sweeps of the old and new rbias),
  so the search's 15 fine steps climbed less far in VBP, and in delay, than they do with an exact bias.
  Attempt 3: the pump's reference stack at 4 and 1 fins, about 0.8 of the current of
  attempt 1, so the fine step climbs as far in VBP at ss 105 °C as before. By hand at e8ccf53 the line
  bench reads cover margins of -10.70 ps (ss 105 °C), 27.29 (ss 0 °C), 32.87 (tt 0 °C), 11.21 (tt 105 °C)
  and 30.45 ps (ff 105 °C), and tracking margins of -16.35, -37.19, -3.35, -12.61 and -34.96 ps, against
  -10.29, 16.6, 38.8, 11.2, 30.5 and -15.87, -44.53, -13.4, -12.6, -34.6 ps before.
- **Tracking at ff 0 °C was worse with attempt 3.** Symptom: the line bench reads the tracking margin
  at ff 0 °C at -24.54 ps against -11.2 ps before (by hand at e8ccf53), and the model's drift ramps on
  the new box fits lose lock twice there (ff 3.2 GHz from 0.735 V 0 °C), where they kept it before; at
  ff 105 °C they lose it once against twice. The worst figure of each tracking row does not worsen:
  -37.19 against -44.53 ps (ss 0 °C), and 2 losses of lock and 7 band changes at one point, as before.
  Cause: the old bias compressed VBP against VCTRL at the bottom of the window by 0.90-0.93 at 0 °C and
  0.67-0.74 at 105 °C, and one pump current cannot match both, so at 0 °C h is now about 0.87 of what it
  was and the search leaves some lock points nearer their band's lower end. Not fixed: a pump current
  between attempts 1 and 3 would, by their two runs (not run itself), move ss 105 °C's cover margin
  back toward attempt 1's -18.5 ps.
- **Attempt 3 took the duty at the load and the line's level against VBP out of bounds.** Symptom:
  in the CI run of fdeaf5e (attempt 3 with its box fits) every row met before held except two: the duty
  at the load read 31.3 to 59.0 % over the twelve points (worst ss 0 °C, 2.4 GHz) against 24.9 to
  41.1 % before, and level_vbp read 9.99 to 11.31 mV σ against at most 10 mV (8.72 to 9.58 before).
  The same run met row 5 at every point of both ripple benches (2.77 ps at worst on the ripple bench)
  and the lock, dither, static error and power rows (1.664 mW at tt 3.2 GHz). Cause of the duty, read
  with `aids/duty_probe.py` by hand at ss 0 °C, 2.4 GHz, seeds 1-8, on the landed cells (4d27e77) and on
  attempt 3 (fdeaf5e): with only the input pairs, only the loads, only the tails, or only the receiver,
  converter and buffer seeded, the two read the same within 0.02 % σ (pairs 4.15 %, loads 4.57-4.59 %).
  With every device of the path but rbias seeded, attempt 3 reads 10.51 % σ against 8.63 %. The two
  part from the fourth stage on, where the DC offset that the pairs and loads build up passes 33 mV σ,
  and the last taps' offset reads 71-79 mV σ against 56-67 mV. So with the tails held in saturation a
  stage passes a large DC offset on with more gain; that is a reading of the taps, not a run of one stage.
  With rbias seeded as well the two read 21.99 and 19.83 % σ. The rise in level_vbp is not analysed.
  Not kept: the duty is a
  listed miss that worsened by over a tenth, so the cells are those of 3cd7b09 again and the ripple
  row stays missed with its three attempts.

### Run time (design review D14, E3, E4)
- **The loop bench was 40 % of CI's core time.** Symptom: six runs of 1497-1814 s on a clean 8-core
  clone (review D14), 10 139 core-s against a line of 6000. Cause: a locked window of 37 updates after
  a start 25 ps from lock, at the T/200 step every cell survives. Fix: the run stops 7 CLK_L cycles
  after LOCKED (25 locked updates, of which the 6-in-16 count, the static error and the dither are
  read) and starts 15 ps from lock; the step stays at T/200. Result: 43-44 updates a run instead of
  about 63, 1112 core-s at tt 3.2 GHz and 1193 at ss 3.2 GHz by hand with the machine loaded about 7,
  still above the line of about 1000 a run. About a fifth of each run is the 6 ns reset hold and the
  wait for the core's first CLK_L edge, in which the core holds its reset outputs; that wait goes with
  the loop bench's reset edge, which comes with the logic's repairs.
- **CI over its time budget with the new benches.** Symptom: the closing CI run of 7b996c7 took 5424 s
  and 35 228 core-s against 75 minutes and 8 core-hours; the loop runs took 1258-1575 core-s each
  (about 45 µs per device-step), duty 4537, compare 3786 and pump 3483 core-s. Cause: the new benches'
  device counts (forty forward paths in the duty bench, 41 latches in the detector bench) at the step
  caps the cells survive, and the loop's reset wait. Not fixed in this round: the detector and ripple
  benches came within their lines, the others are listed with their figures (`signoff/pending`,
  bench-time).

- **Parallel devices cost as much as separate ones.** Symptom: the pump's 261 transistor lines were 31 %
  of the loop's 839, but its sources are drawn as groups of equal parallel devices so that each group
  matches under `delvtrand` (84 distinct devices). Cause: ngspice evaluates every instance, and the
  nominal runs carry the split that only the mismatch runs need. Fix: `sim.merge_parallel` simulates
  each group of a nominal cell (same nets, model and length) as one device of its summed fins wherever a
  bench writes its cells; mismatch copies are never merged. BSIM-CMG scales with NFIN, so the merge is
  exact (tests/test_merge.py, and the loop at tt 3.2 GHz reads the same static error and dither to
  0.001 ps). The loop drops to 646 devices and the run from 1383 to 1052 core-s (by hand, machine
  loaded about 5, against a run of the unchanged bench beside it); KLU then takes it to 1021. The model
  bench's tt 0 °C point took 218 core-s and the compare bench's tt 3.2 GHz point 423 (by hand, against
  358 and 665 in the closing CI run).
- **Merged devices lose an operating point.** Symptom: with every bench's cells merged, the model bench
  stopped at ss 0 °C in its pump step run ("Transient op failed, timestep too small", trouble at
  xcp.pbias; `signoff sim signoff/deskew_dll.toml model --corner ss_0v665_105c --at temp=0`), and the
  same deck with the cells as drawn found its operating point. Cause: the merge is exact for the
  devices, but it changes the matrix ngspice solves on its way to an operating point, so a deck that
  converged only narrowly may no longer. Fix: the merge is asked for by the bench, and only the runs
  that start from `.ic` (the loop, the model bench's whole-core runs) and the pump bench, which was run
  with it at all six conditions, take merged cells. The model bench then passed at ss 0 °C, ff 105 °C,
  tt 0 °C and tt 105 °C by hand.
- **A start from an unsettled preset.** Symptom: at ss 105 °C 2.4 GHz the loop's first driven update
  reads +45 ps where the others read about the start offset, and the run needs 52 updates against
  43–48. With the start moved from 15 to 10 ps short of lock, tt and ff saved one to four updates a
  run, but ss 2.4 GHz read +50.6 ps (56 updates) and ss 3.2 GHz +43.9 ps instead of −7.8 (56 updates
  instead of 44), 286 updates over the six runs against 278 (CI run of 4579aab); the start went back
  to 15 ps. Cause: the preset from VDD has not settled when the bench releases the reset at 6 ns (VCTRL
  37 mV above VPRE at ss), so a start nearer lock puts the first update past it, and the first turbo
  steps are small while the trim loop's VR comes up. Not fixed: a release that waits for the preset
  costs every other run the same wait; it goes with the loop bench's reset edge (design review D13).
- **Pump bench over its line (3483 core-s over six points in the closing CI run, 508-585 s a point and
  756 at ss 0 °C, against 400).** Where the time went, on seed 1 at tt 0 °C by ngspice's iteration
  counts: the step transient took 7204 Newton iterations (957 of them in its operating point), the trip
  sweep 2823, and the VPRE point 2691 on the smaller vpre cell, where both gmin stepping methods fail
  before source stepping. In the step run the 25 ns settling took 45 % of the points and the pulses 38 %,
  and every slot began with VCTRL and VR held at a level 120 mV from the last one. Fixes:
  1. The trip sweep keeps only the 66 transistors with a drain or source on a net of the clamp
     comparators (VCTRL is driven and VR tied to it). Seeds 1-3 at tt 0 °C trip within 10 nV of the
     whole cell in 1.0-1.5 s instead of 5.3-7.4 s.
  2. VPRE by source stepping first: 168 iterations instead of 2691, VPRE within 20 nV.
  3. One step run a level, with the fine steps from band 0 up and then the turbo steps from band 3
     down, so TURBO never falls inside a run and VR is held only at its start. Each run finds its
     operating point with cp's nodes held at the nominal cells' rest state: 4398 iterations instead of
     5343, every ratio within 0.01 %. Steps of up to 2 ns while the trim loop settles, with a
     breakpoint where each drift fit starts: every ratio within 0.2 % of 500 ps.
  4. The hold at a new level is 5 ns instead of 2. A 2 ns hold is four time constants of 1 kΩ on
     C_loop and left VCTRL 1.4-2.0 mV short of the top of the window (seed 1 at tt and ss 0 °C). The
     old bench's slots had the same hold.

  Result (`signoff sim`, two runs at once, machine load 3.5-5 on 8 cores): 275 core-s at tt 0 °C, 275
  at tt 105 °C, 316 at ss 0 °C (10 of 42 step runs stopped once and ran again damped), 251 at
  ss 105 °C, 256 at ff 0 °C and 276 at ff 105 °C, 1649 in all. At 1.5 times for CI's load that is
  about 2470 against the line of 2400, and 376-473 s a point against 400.
  The ratios are now settled. Against a reference that runs each condition of seed 1 alone from an
  operating point with the trim loop closed, the new runs are within 0.51 % at tt 0 °C and 0.84 % at
  ss 0 °C, while the old bench was up to 6.6 % and 11.2 % off. Its slots released VR at VCTRL, about
  10 mV from where the seed's trim loop settles, and 25 ns did not remove that.
  Tried and not kept: 12 ns settling for the turbo slots and 35 ns at a run's start (3.2 % off at
  ss 0 °C for 3 % fewer iterations), 200 ps control edges (ngspice stopped at tt 0 °C), damped
  trapezoidal from the start (ratios up to 2.7 % from plain trapezoidal at tt 0 °C, with no converged
  figure to choose between them), a start with VR free (no operating point for seed 2 at tt 0 °C),
  breakpoints every 500 ps across each slot's reading (more points, not fewer). What is left is the
  pulses (57 % of the points, set by their breakpoints) and, at ss 0 °C, the stopped runs (about a
  quarter of the time there).
- **pump_preset over its line (848 core-s over six points in the closing CI run, 120-164 s a point,
  against about 70).** Cause: two preset runs of 155 ns at steps of at most 20 ps, 7750 points each.
  Fix: 20 ps steps by breakpoints from the start to 3 ns past the PRESET edge and up to 200 ps after
  it. With the 20 ps steps ending 1 ns past the edge, ngspice stopped at xvp.nr1m00 (ss 0 °C, 1.3 ns
  past the edge, and tt 0 °C, 1.1 ns into the start). Result (`signoff sim`, two runs at once): 13.6
  core-s at tt 0 °C, 23.8 at tt 105 °C, 19.4 and 21.2 at ss 0 and 105 °C, 20.7 and 18.5 at ff 0 and
  105 °C, 117 in all. One run stopped (tt 105 °C from the trip, 0.1 ns past the edge, inside the
  20 ps steps) and ran again damped. The settling reads 0-0.3 ns longer than in CI at 20 ps.
- **Duty bench over its line.** Symptom: the closing CI run measured the duty bench at 4537 core-s over
  its twelve points against the 3000 of the run-time budget, 278-484 s a point and 833 at ff 0 C, 2.4
  GHz. By hand at that point (`python3 benches/duty.py --corner ff_0v735_0c --temp 0 --fref 2.4e9`, two
  runs at once) it took 791 core-s, 404 of them in three groups of ten run again over five periods, and
  264 at tt 0 C, 3.2 GHz (280 in CI). Cause: a group ran again whole for one copy whose pulse the three
  periods cut (copies losing the clock in the line, and copies with up to 2.4 periods of delay). Every
  group also ran to the end of its three periods, although the second pulses end well before it (between
  753 and 928 ps of 999 at tt 0 C, 3.2 GHz). The step sat at the 3 ps cap almost everywhere (297 of 383
  steps, the rest after the reference's breakpoints), so the span and the device count set the cost. A
  deck of ten took 3.67 Newton iterations a time point against 3.2-3.3 for one copy alone, because its
  steps follow every copy's edges, and 2.6 s for its operating point against 0.1 s. A looser reltol
  (2e-3) saved 2 % of the iterations and gear cost 40 % more. The pick ran seven first edges where the
  rule needs four to seven (five at most points). Fix: each copy runs in a transient of its own at the
  same cap, which stops once the reading is settled (the second pulse complete with an edge in the last
  of the three periods, or no edge in it). A copy whose pulse the three periods cut runs on to five in
  the same transient, and the search reads only the bands and curve points its rule needs (the same band
  and lock point as preset.pick at tt 0 C, 3.2 GHz and ff 0 C, 2.4 GHz). Result: every point by `signoff
  sim signoff/deskew_dll.toml duty --corner ... --at temp=... --at fref=...` at commit 9612d4c, two runs
  at once with the machine loaded about 4: 193-265 core-s a point and 2773 over the twelve, with no copy
  run again. Every figure is within 0.04 % of the closing CI run's, with as many lost clocks at every
  point. The same bench before the change took 264 core-s here against 280 in CI at tt 0 C, 3.2 GHz,
  which puts the new twelve points at about 2940 core-s under CI's load. Scaled by 1.5 as for runs made
  alone, they come to about 4160.

### Search from the low preset (dll_ctrl; model and logic benches, design review D1, E5)
- **Clamp sweep with no operating point.** Symptom: the model bench's clamp sweep, with the nominal rbias
  added so that the trips are read in VCTRL terms through VBP, stopped at its first point (VCTRL
  0.105 V, trouble at xcp.pbias) and then ran for minutes with gmin stepping (`signoff sim
  signoff/deskew_dll.toml model --corner tt_0v70_25c --at temp=0`, stopped by hand). Cause: rbias's VBN,
  which falls with VCTRL, also fed cp, and cp's bias has no operating point at the bottom of the sweep.
  Fix: rbias makes VBP alone, and cp's VBN is held at rbias's level for the lower end of the lock window,
  as in the earlier sweep of cp alone. VBN plays no part in the trips. Result: 0.2332 and 0.4793 V at tt
  0 °C, the same as the fits made from cp alone, in 14 s against 12.5 s for the sweep of cp alone (both
  decks by hand at that corner).

### Clamp window on VBP (cp, vpre; pump and pump_preset benches, design review D1, E5)
- **VPRE 0.52 V below VDD could not come from the reference string.** The string carries the reference
  current into NR2's drain (VPB), which sits 0.43 V below VDD at tt 0 °C and only about 10 mV above RX,
  so a tap 0.52 V down does not fit, and a mirrored copy of the current under the string would bring its
  mismatch into every tap. Fix: the string stays where it was and is only split, with VHI after RS1 and
  VLO (the old VPI, 0.40 V down) after RS3, and the buffer gets a gain of 1.33 below VDD from a
  600k/200k divider between VDD and VPRE. The reference loop is unchanged, and its operating point
  converged at all six conditions on the nominal cell (VLO 0.360–0.422 V below VDD, VPRE 0.471–0.549 V
  below, VHI 0.198–0.232 V below) and on every seed of the pump bench runs below. The divider's 0.65 µA
  offsets the buffer by about 10 mV (FB against VLO).
- **Preset slower with the deeper VPRE.** Symptom: 54.3 ns from VDD at tt 0 °C with the buffer tail at
  6 times its diode (hand run of the preset bench), against 40.9 ns for the old 0.40 V drop, because the
  swing is 30 % larger and the loop gain 25 % lower. Fix: the tail drawn as 6 devices, 12 times the
  diode. Result: 31.1 ns at tt 0 °C and 45.3 ns at ss 0 °C (hand runs); a current kick on VPRE with
  the preset switch open shows one undershoot of about a tenth of the peak and no ringing at ff 0 °C,
  ss 0 °C and tt 105 °C.
- **Preset runs stopped in ngspice where VBP crosses a trip.** Symptom: "timestep too small" blamed on
  vpre's NR1M00 at 7.1 ns and 12.9 ns past the PRESET edge at tt 0 °C, which is where VBP falls through
  the upper and then the lower trip and the comparator's output swings; the node itself stays at rest.
  Caps of 50 ps and 100 ps, gear, rshunt = 1e9 and abstol = 1e-11 all stop at the same instant, and the
  old retry (damped, then 10 ps everywhere) took 62 s for one run. Fix: a run that stops runs again
  with 10 ps steps from 1 ns before to 2 ns after each time it stopped, at most three times (38.6 s for
  the same run, two stops).
- **The pump starves at the top of its widened range.** Symptom: at VCTRL = VHI + 87 mV (0.567 V at tt
  0 °C) the nominal fine steps are 0.047–0.066 mV up and 0.009–0.024 mV down, a ratio of 2.8–5.1, and
  the seeds read -2.7 to 21.6 (`signoff sim signoff/deskew_dll.toml pump --corner tt_0v70_25c --at
  temp=0`); at VLO and below the nominal ratios are 0.93–1.04. Cause: VBN sits at rbias's floor there
  (0.214 V), so the pump current is about 1/30 of that at the lower trip, and the charge the switches
  put on VCTRL as a pulse ends (design review D3) is then as large as the step. A settling time of
  400 ns instead of 25 and 50 ns gives the same steps, so the trim loop is settled. Not fixed: the
  switch-over work (D3) and the VBN floor being raised for the line (D2) are the routes. Note that a part
  whose VCTRL is that high has its VBP at the upper trip, so only its DOWN step is needed there.
- **A slip on the lower tap no longer moves a pump row.** The search level is now counted from the lower
  trip itself, so the lower margin reads the steps and not where the trip sits, and the old fault (the
  lower tap string returned to VDD) has no equivalent that the pump's margins see. The pump fault is now
  the buffer's feedback gates left on VPRE, which puts VPRE on VLO and is caught by the nominal preset
  margin (-91.2 mV at tt 0 °C, hand run on a patched copy).
- **The taps spread 2-3 times wider at 105 °C.** Symptom: the lower trip spreads 33.8 mV sigma at ff
  105 °C and 28.8 mV at tt 105 °C, against 17.2-19.8 mV at the other four conditions, and VPRE 29.7
  and 22.4 mV (pump bench at d1435fe, `signoff sim ... pump --corner ff_0v735_0c --at temp=105`). The
  comparators are not the cause: with the offsets of seeds 6 and 7 at ff 105 °C kept on NR1 and NR2
  alone, VLO moves by -31.8 and +26.8 mV, within 2.1 mV of the whole cell, and the buffer or NRB alone
  moves it by less than 2 mV. Cause, as far as found: NR1 runs in weak inversion, and NRB's current
  rises with the drop that NR1's VGS sets, so the reference loop's gain comes close to one when hot and
  NR1's offset is multiplied by about three to four. The old VPRE (the same node) had the same spread
  (23.1 mV at ff 105 °C in the closing CI run). Not fixed in this round: NR1 drawn wider, or NRB run
  further into strong inversion, would cut the loop gain. The lower margin (search room, 1.5 mV at ff
  105 °C) sees this spread only through the steps, but the search level on VBP moves with it.
- **Pump bench over its run-time line.** Symptom: 446-617 core-s a point and 3082 over the six
  (against 2400), and pump_preset 35-69 core-s a point and 316 over the six (against about 130), by hand
  with two runs at once. Cause: four step levels a seed instead of two, the preset's retries around
  the trip crossings, and the fine steps that pump_preset now reads for the search room. Not fixed:
  the range's top level, where the switch-over charge sets every ratio until D3 is done, costs about a
  quarter of the pump bench.

- **No operating point at ss 0 C once the bias cell had its 24 half replicas.** Symptom: in the CI run
  of 5d97bb8 the model bench's clamp sweep (cp with VR tied, and the nominal rbias making VBP from the
  swept VCTRL) and the pump preset bench's run from the upper trip stopped at their operating points at
  ss 0 C, so every row of those two runs there had no value and the pump fault could not be judged.
  Both had passed at every point on the bias cell of one half replica. Cause: the larger bias cell
  moved ngspice's path to a solution of the whole deck. Fix: the model bench now sweeps VBP on the clamp
  comparators' own transistors, as the pump and line benches do, and maps each trip to VCTRL through
  the bias cell's own sweep; the preset run, where its start has no operating point, runs again with
  the bias cell held at its own point for the start, as vpre's is. Source stepping alone did not help.
  Both passed at ss 0 C by hand (`signoff sim ... model` and `pump_preset --corner ss_0v665_105c --at
  temp=0`).

### Dead line (dstage, rbias floor, vcdl; aids/line_pass.py, aids/floor_dc.py)
- **The line passes no clock at the top of the window and above it.** Symptom: with the reference
  running and VCTRL held (`python3 aids/line_pass.py --corner C --temp T --bands 0 1 2 3 --periods 312.5
  416.7 --bisect`, the line bench's forward path, a point passing when the converter's output rises in
  each of the last three periods and the line swings by half of VDD), no band passes at VCTRL = VDD at
  any process and temperature, at either period. The highest passing level on a 5 mV grid lies below the
  upper trip for band 3 everywhere, and inside the lock window for band 3 at ss 0 C (0.335 V at T_min,
  0.360 V at T_max, top 0.385 V), band 3 at ss 105 C (0.350 V at T_min), band 2 at ss 0 C (0.370 V at
  T_min) and band 3 at tt 0 C (0.405 V at T_min, top 0.420 V). The swing of a dying line falls stage by stage (band 2, tt 0 C, 0.50 V, T_max:
  0.168 V differential after stage 1, 0.126 V after stage 3, 0.002 V after stage 6).
  Cause: two parts. Inside the window, a stage at cold or slow silicon near the top has too little
  gain at the clock's frequency for its delay, so the swing decays along the line once a band's delay
  passes a fixed share of the period. Band 3 still passes at 837 ps at T_max (ss 0 C, 0.345 V, line
  bench in CI), and at T_min it passes at 453 ps (ff 105 C, 0.455 V) and 530 ps (ss 0 C, 0.265 V) and
  dies within 50-70 mV above those levels. At ss 0 C the load devices reach their threshold near the top
  of the window, so bands 2 and 3 cross that delay inside it.
  Above the window, the floor holds VBN at 0.198-0.219 V, where a tail carries 1-5 % of its current at
  the top of the window at 0 C and 9-19 % at 105 C (`python3 aids/floor_dc.py divider 80e3`). At ff
  105 C the line and bias draw 80 uA at VDD against 352 uA at the top of the window, and no band passes
  there. Fix: not found. Attempts are below.
- **Attempt 1: a higher divider floor.** RF2 altered in the probe (`--alter "alter
  @r.xline.xbias.rf2[resistance]=R"`, which sets R without rfac, VCTRL = VDD, T_min). At ss 0 C a floor
  of 0.308 V (400 kOhm) passes bands 0 and 1 (band 0 at 579 ps) and 0.345 V (1 MOhm) passes bands 0 to
  2, while band 3 stays dead. At ff 105 C a divider of 300 kOhm already gives 0.352 V, and band 3 then
  reads 367 ps at VDD against the 437 ps (T_max + h) that the top band must reach. A follower on a
  fraction of VDD moves the floor 55-60 mV the wrong way between ss 0 C and ff 105 C (0.262 against
  0.321 V at 200 kOhm), because VDD and the follower's gate-source voltage barely change while the
  tails' threshold does. Not kept.
- **Attempt 2: a floor that follows the tails' threshold.** The follower's gate from two stacked
  diodes (slvt on lvt) fed by a resistor from VDD, so the floor sits near an lvt gate voltage at a set
  current (`python3 aids/floor_dc.py stack R`). The floor current then follows the current at the top
  of the window across process and temperature (floor/top 0.25-0.33 at 300 kOhm, 0.41-0.52 at 150 kOhm,
  0.56-0.79 at 80 kOhm, against 0.02-0.19 today). The follower is soft, about one e-fold of its current
  per 35 mV, and it fights the amplifier's output inside the window. The tail current at the top of
  the window rose 2-8 % (300 kOhm), 12-20 % (150 kOhm) and 35-50 % (80 kOhm) above today's, so the top of
  every band's tuning moves. Band 0 at ss 0 C needs about 0.75 of the top current to pass at T_min.
  Not kept.
- **Attempt 3: where a floor could sit at all.** For band 3 at ff 105 C, T_min, the line passes at
  VBN 0.317 V (0.455 V, 453 ps, 352 uA) and is dying at 0.283 V (0.50 V, 228 uA), while at ss 0 C band 3
  needs about 0.36 V at T_min and at least 250 uA. A floor on the line's current must sit within about
  +-15 % of 290 uA at every corner, which is about +-5 mV of VBN, to pass band 3 at ss 0 C and still let
  the top band reach T_max + h at ff 105 C. No follower or divider does that, and 15 mV sigma on every
  device takes it away in any case. The in-window death at ss 0 C is not reached by a floor at all,
  because a floor below the top of the window flattens the tuning there and caps VBP below the upper
  trip, where the clamp comparators would never see it. Not kept. What remains open is more gain per
  stage near threshold (the load, which the replica must follow), more stages, or a band plan that
  keeps the slow bands out of the window's top at cold and slow corners.

### Clamp trips under mismatch (cp comparators, vpre; pump and pump_preset benches, design review F1, F8)
- **The trips and VPRE spread too wide for band 0.** Symptom (pump bench, 20 seeds, at d2ce7c5): the
  lower trip 17.2-19.8 mV sigma at 0 C and ss 105 C and 28.8 / 33.8 mV at tt / ff 105 C, the upper trip
  14.9-20.2 mV, VPRE 8.7-9.9 mV and 22.4 / 29.7 mV at tt / ff 105 C. Causes, from probes that shift one
  transistor at a time by 15 mV (the bench's own vpre operating point and 1 mV trip sweep, by hand):
  - Comparators: the mirror loads, two bare 1-fin devices a side at the pair's current density, reach
    the input almost one to one (13-16 mV sigma); the pairs of 6 a side give 10 mV; tails and second
    stages 1-3 mV.
  - vpre: at 0 and 25 C NRB outdrives NR1, RY rides high and NR2 is fully on (about 10 mV across it),
    so the taps are the string's ratio of VDD and NR1 and NRB move VLO by under 0.7 mV sigma. At 105 C
    (tt and ff, ss at the edge) NR1 sinks NRB's current below that point, the reference loop takes
    over, and NR1's offset reaches VLO multiplied (5.2 mV per device at tt 105 C, 17-20 mV sigma for the
    group at tt and ff). The buffer gives 9 mV sigma of VPRE at every condition (pair 16 + 16 copies
    about 7 mV, loads 4 columns each about 5.5 mV, through the gain of 1.33).
- **Fix (kept).** Comparators: pairs of 24 copies a side at the old tail current (6 before), loads of 4
  copies a side (2 before) on a 50 kOhm source resistor of their own (RDU1, RDU2, RDL1, RDL2; about
  0.8 times 1/gm at tt, so a load's offset reaches the trip at about half), and each second stage as a copy of a load side, 4 devices on its own 50 kOhm (RDU3,
  RDL3) so that the copy, and the trips, hold. Tails, sinks and the bias are unchanged, so the current
  is too. vpre: NRB at 2 fins a device (1 before), so that it outdrives NR1 at every corner and
  temperature and the taps are the string's ratio everywhere, as they were at 0 and 25 C; buffer pair
  32 + 32 copies (16 + 16), loads 8 columns of 2 each (4 columns), RF2 193 kOhm (200) to take back the
  5 mV the larger load put on VPRE. The taps at 105 C move to their 0 C levels: VLO 0.401 V below VDD
  at tt 105 C (0.372 before), 0.421 V at ff 105 C (0.360), 0.381 V at ss 105 C (0.375). Result
  (pump bench, 20 seeds, six points): lower trip 6.7-7.4 mV sigma, upper 5.9-6.3 mV, VPRE 5.7-6.1 mV;
  every clamp and preset row that was met still is, with more room (clamp_margin_mv 4.0-13.0 mV
  against 1.5-5.2). At tt 25 C vpre draws 24.55 uA (24.08) and the comparators with their bias
  5.30 uA (5.22).
- **The pump bench costs about 2.4 times as much (not fixed).** 401-500 core-s a point against
  163-206 (2566 core-s over the six points against 1044), with two runs at once. The step runs take
  the same time points but about twice the Newton iterations (seed 5 at tt 105 C: 4062 against 2146 in
  one step run, 4.9 s against 2.0 s). Cutting the lower comparator's pair back to 16 copies a side
  gives 2484 iterations and back to 20 gives 3160 (the same deck by hand), so the larger pairs, which
  sit still with VBP held between the taps, are what ngspice iterates on; no cause found inside them.
  The merged netlist (nominal loop runs) has the same 84 devices in cp as before.
- **Attempt 1: NR1 wider (16 columns of 2).** The reference loop moved the taps: VLO 61 mV below VDD at
  tt 105 C (probe), because a wider NR1 needs less VGS for NRB's current. Not kept.
- **Attempt 2: buffer pair of 48 + 48 copies.** VPRE sigma about 6.3 mV (probe), but an operating
  point of vpre failed at ss 0 C with one device shifted (source stepping, then gmin stepping), so a
  seed of the bench could find none. Not kept.
- **Attempt 3: buffer loads 4 columns of 3 in series.** VPRE sigma 8.3 and 9.6 mV at tt and ss 105 C
  (20 seeds by hand with the bench's readers) and VPRE's drop 10-15 mV smaller at 105 C: the longer
  loads run out of headroom. Not kept.
- **Attempt 4: comparator loads and second stages on 100 kOhm.** Trips 7.3 / 8.1 mV sigma (lower /
  upper) at ff 105 C (20 seeds by hand), against 6.0 / 7.0 mV with 50 kOhm: the degenerated second
  stage needs a larger swing of the first stage's output for its sink's offset. Not kept.
- **Attempt 5: second stages left bare (loads on 200 kOhm).** The second stage no longer copies the
  load and both trips move about 7 mV toward the window's middle (0.3044 / 0.4734 V against 0.2975 /
  0.4804 V at tt 25 C, probe). Not kept.
- **Attempt 6: pairs of 32 copies a side.** At ff 105 C one seed's comparator output never crossed in
  the sweep (hand run); not looked into further. Not kept.
- **Attempt 7: tails of 8 and sinks of 4 (twice the comparators' current).** 6.4 / 5.8 mV at ff 105 C,
  but 11.9 uA against 7.9 uA for the comparators and their bias there. Not kept for the power.

- **The model bench's step run stopped at ss 0 °C with the split comparators.** Symptom: `python3
  benches/model.py --corner ss_0v665_105c --temp 0` at 9d0e9ef stopped in its pump step run at 0.33 ps
  ("timestep too small" on a source's branch), after the operating point had needed gmin stepping. The
  same deck with source stepping, without the shunt, with gear, with KLU, with half the step or with
  itl4 = 100 stopped as well, within 11 ps. Cause: the comparators' sources now sit on 50 kOhm, and
  near their operating point the branch currents do not settle to the default current tolerance of
  1 pA. Fix: where the run stops it is run again with abstol = 0.1 nA, which moves a fine step's charge
  by far less than its 1.5 mV. With it the bench finished at ss 0 °C (155 core-s).

- **Band 0 under mismatch at ss 0 °C, attempt 1 at the row band0_margin_seeds_ss (20 ps).** The split
  trips were run through the line mismatch run (20 seeds, ss 0 °C). At the old proxy level (each seed's
  lower trip plus 20 ps) the worst seed rose from 16.6 ps (closing CI run of 60f6df7) to 42.7 ps (by hand
  at 2b22e73, lower trip 6.4 mV sigma). At the search level the logic makes (the trip plus 31 fine
  steps, 45 mV at ss 0 °C) it rose from -54.8 ps (old trips, 420299d) to -15.5 ps (by hand at 9d0e9ef,
  nominal 20.2 ps). Still a miss: what is left is the line's own spread against VBP (VBP against VCTRL
  26.8 mV sigma) on band 0's steep bottom, where 45 mV of climb already takes 50 ps of band 0. Kept,
  because it takes the trips' share out; the rest belongs to the band plan (design review F1).

### Drift over the supply and temperature box (aids/drift.py; loop bench with --supply-step)
We measured the forward path's drift as a frozen loop sees it: the loop capacitor is tied to VDD, so
VDD − VCTRL (the drop) holds while VDD and the temperature move. At each process (tt, ss, ff), with each
corner of the box (0.665 and 0.735 V, 0 and 105 °C) as the locking condition and at T_min and T_max, the
band is the one line.search picks at today's line.search_level (the lower trip at VDD − 0.40 V, plus
20 ps), and the lock point is read with a running clock. At every other corner we read the delay at the
same drop and the drop at which the same band locks again, and place that point on VBP through the bias
cell alone. Run: `python3 aids/drift.py` at c930557 (1644 core-s, two runs at once).

| Process | Drift at the held drop | VCTRL move to re-lock | Least room above the lower trip, nominal / vpre cell | Least room below the upper trip, nominal / vpre cell |
|---|---|---|---|---|
| tt | −27.0 to +44.9 ps | −19.9 to +19.7 mV | 20.9 / 2.7 mV | 138.7 / 144.7 mV |
| ss | −61.0 to +116.9 ps | −32.3 to +36.8 mV | 16.6 / −1.7 mV | 73.5 / 75.2 mV |
| ff | −68.2 to +152.8 ps | −37.2 to +37.3 mV | 26.7 / 1.4 mV | 74.8 / 97.1 mV |

The largest drifts belong to lock points high in their band (ff, T_max, band 3, 0.294 V below VDD),
where the delay depends strongly on temperature, and they leave 70-105 mV to either trip. What sets h
is the drift of the delay at the lower trip itself, which the search reads: over the box it rises by at
most 11.6-16.3 ps a band (first edges at VDD − 0.40 V, largest in the slowest band at each process), so
h = 20 ps covers the line's own drift against trips that are fixed drops below VDD. The upper side keeps
at least 73 mV at every re-lock point.

- **The vpre cell's taps are not fixed drops below VDD.** Symptom: at tt 25 °C VLO reads 0.2838, 0.2989
  and 0.3145 V at 0.665, 0.70 and 0.735 V, and VHI 0.4553, 0.4794 and 0.5037 V (loop bench's taps,
  `make loop-supply` at 951da17), so VLO follows 0.44 and VHI 0.69 of a supply change. Over the box the
  cell alone puts VLO 0.355 V (ff, 0.665 V, 105 °C) to 0.422 V (0.735 V, 0 °C) below VDD and VHI 0.195 to
  0.232 V below (drift aid). In the frozen loop's frame the lower trip therefore moves by up to 66 mV
  over the box (ff), more than the line's own drift near it. Cause: the string's drop below VDD follows the
  supply and the temperature, close to fixed fractions of VDD. Not fixed here: the cell and the
  datasheet's level table, which gives fixed drops, are outside this work.
- **Re-lock points fall to the vpre cell's lower tap.** Symptom: against the cell's own VLO the least
  room at a re-lock point is −1.7 mV at ss (T_max, band 2, locked at 0.735 V and 0 or 105 °C, held to
  0.665 V 0 °C), so every DOWN would be blocked there, and 2.7 mV at tt and 1.4 mV at ff. Reading the
  bands at the cell's own VLO instead (`python3 aids/drift.py --search-on-taps` at 3a1ba6e, 1995 core-s)
  changes the picks but not the worst rows (−1.75 mV), because a re-lock point depends only on the
  corner, the band and the period. Cause: a part that searched at 0.735 V locks about h above a trip
  that lies 0.42 V below VDD, and at 0.665 V 0 °C the trip sits 0.38 V below it, so the 40 mV the trip
  moves takes all of h. Not fixed. An h that covered the taps' movement would have to reject band 2 at
  0.735 V 0 °C, where it reads 346.5 ps at the tap against T_max, so h would be about 70 ps, which band
  0's margin cannot pay. Taps that are fixed drops below VDD over the box are the fix we propose.
- **A 35 mV supply drop during lock leaves 1.2 mV above the lower tap (tt, 3.2 GHz).** Symptom: locked
  in band 2 (the search rule's pick) at VCTRL 0.3207 V, the supply steps 8 updates after LOCKED over
  1 ns and 24 updates are watched (`make loop-supply` at 951da17, 363 and 371 core-s). With −35 mV the
  far end is at worst 5.7 ps late and back in its dither after 4 updates (final −1.4 ps), VCTRL settles
  at 0.281 V and VBP passes within 1.2 mV of VLO, which falls only 15 mV with the supply. No update is
  blocked and LOL stays low. With +35 mV the worst error is −5.1 ps, the loop is back after 3 updates
  (final −1.6 ps) and VBP keeps 25 mV above VLO. The same drop with the taps held at their 0.70 V levels
  (`python3 benches/loop.py --corner tt_0v70_25c --fref 3.2e9 --supply-step -35 --hold-taps` at ec76da5,
  382 core-s) loses lock as F10 of "Deskew DLL: design review" describes: VCTRL 0.285 V, VBP 9.3 mV below
  VLO, 23 of 24 updates blocked at the clamp, the far end 4.4 ps late at the end, LOL set. Cause: the
  lock point sits about h above the lower trip, and the drop takes VBP down 35 mV while the trip moves
  15 mV (the cell's taps) or not at all (held). With taps that are fixed drops below VDD the trip would
  move with VBP, and of the 24.5 mV that VBP had above VLO before the step about 20 mV would remain (the
  re-lock point lies 4.4 mV further below VDD than the lock point). Not fixed here.

### One search level (line, line mismatch, model, logic and preset benches; design review F7, F8)
- **Band 0 read below the level the search makes.** Symptom: at ss 0 °C the line bench read band 0 with
  69.2 ps of margin and the model bench with 35.4 ps (d2ce7c5, `python3 benches/line.py --corner
  ss_0v665_105c --temp 0`). Cause: the line bench, its mismatch run and the preset read each band at the
  window's floor (or the seed's lower trip) plus 20 ps of delay, while the logic climbs until it sees CLLO
  fall through its two flops, 8 to 11 fine steps past the trip, and then takes the N_H = 20 forced steps.
  Fix: one level for every bench, the lower trip on VBP as VCTRL (through the bias cell's sweep) plus 11
  and 20 fine steps of each band's own fine UP step, measured on the pump at the trip (a pump step run of
  one slot a band, 3.3 core-s at ss 0 °C). The model bench takes the same rule on its fits. Note that the
  step that crosses the trip can land up to one more step above it, about 1.5 mV at ss 0 °C. Result
  (f0cec8f): at ss 0 °C the level is 0.3247 V (trip 0.2796 V, 1.455 mV a step in band 0) and band 0 reads
  293.1 ps, a margin of 19.38 ps on the line bench and 19.48 ps on the fits (0.3239 V), so the rows
  band0_margin and band0_margin_search (20 ps) now miss at ss 0 °C; at tt 25 °C the margin is 109.2 ps
  (127.5 before). The model's own climb, with its fitted steps falling above the trip, reads 35.4 ps at ss
  0 °C, because it crossed 8 steps past the trip there.
- **Worst seed far past T at the real level.** Symptom: the line mismatch run at ss 0 °C, 20 seeds, reads
  band 0's worst margin at -54.8 ps (seed 18), with seven seeds below the 20 ps line and five below 0,
  against 16.6 ps at the trip plus 20 ps in the closing CI run of 60f6df7 (`python3 benches/line.py
  --mismatch --corner ss_0v665_105c --temp 0` at 420299d, each seed climbing by the nominal pump's steps).
  Cause: the lower trip's spread (17.7 mV σ) and the line's own spread against VBP, now with 45 mV of
  climb on top. At ff 105 °C the worst seed keeps 117.4 ps (nominal 144.3 ps). Fix: not in this work;
  design review F8's band plan (N_H from the drift less the latency) and F1's bands are where it is taken
  up.
- **Little cover left at 105 °C.** Symptom: at the real level the cover margin falls at 105 °C, from 20.8
  to 1.0 ps at ss, from 20.0 to 6.8 ps at tt and from 33.3 to 6.6 ps at ff (closing CI run of 60f6df7
  against `python3 benches/line.py --corner ... --temp 105` at 88b0a19), while it holds or rises at 0 °C
  (ss 73.2, tt 31.5, ff 37.3 ps). Band 0's margin is 40.4 ps at ss 105 °C (65.5 before). Cause: the search
  keeps a band until the next one reads late, so band b must reach band b + 1's read at its search level,
  not its floor plus 20 ps. At T = 341.2 ps band 1 reads 341.4 ps, late, and band 0 ends at 342.2 ps at
  the top of its tuning. Fix: none here; the band overlap from the drift (design review F1, F10) covers
  it.
- **Model and transistors picked different bands.** Symptom: the model read the bands at the vpre cell's
  level and the benches at the window's floor plus 20 ps, so at four conditions the model locked one band
  lower (design review F7). Fix: both take the level above. Result: the model bench's pick on its fits and
  the rule's pick on first-edge transistor runs at the same level agree at 2.4 and 3.2 GHz at all six
  conditions (band_pick_equal = 1, `python3 benches/model.py --corner ... --temp ...` at bbea338, f0cec8f
  and f8735f0), with the reads 0.6 ps apart at most.
- **The worst seed locks at 2T.** Symptom: the logic bench's case search_worst_seed_ss_0c (band 0 late at
  the worst seed's margin, bands 1 and 2 late, band 3 early at 560 ps) locks band 3 at D = 623.6 ps, 2.00
  T. Cause: the detector reads early in (3T/2, 2T) as in (T/2, T), and no band before band 3 reads early,
  so the search takes band 3 and acquisition stops at the first late decision near 2T. Fix: not in the
  logic yet (rtl is unchanged by this work); the case runs as a listed miss of the logic bench, printed
  and counted in listed_misses instead of failures.
- **The nominal band 2 sits on 3T/2 at ss 0 °C.** At the real level the nominal part's band 2 reads 470.9
  ps at ss 0 °C against 3T/2 = 468.75 ps at 3.2 GHz, so it reads early there. The search is not misled
  while band 0 reads early first (band 1 at 367.1 ps is late and stops it), but a seed that moves band 0
  past T meets a band that reads early at about 2T.
- **Line bench cost.** The reads at the search level are four running-clock transients more at T_min
  (about 18 core-s at ss 0 °C) and the level's measurement 3.3 core-s. Their first-edge guesses come from
  the tuning curves (exponential between grid points), and the tuning curves' first edges run at 1 ps
  steps, 0.05-0.09 ps above those at 0.5 ps at ss 0 °C. Result: 341.1 core-s at ss 0 °C and 312.5 at tt 25
  °C, against 366.3 and 330.7 before (d2ce7c5, both by hand, two runs at once). The figures that do not
  rest on the search reads are unchanged, and rx_delay_ps and clocked_shift_ps move by at most 0.06 ps.
  The cover margin rises from 21.1 to 73.2 ps at ss 0 °C and from 22.5 to 27.7 ps at tt 25 °C, and at tt
  25 °C the 3.2 GHz pick moves from band 2 to band 1.

### Band plan, first study
The study runs a copy of the stage, the bias cell and the line, built in the run folder by
`aids/band_plan.py` on the line bench's forward path, one copy of the line per band with the band's
loads tied on. Each band is read with a running clock at the lower trip (T_min) and at the top of
tuning (T_max), and its dead level is searched on a 10 mV grid from the lower trip to VDD. The copy of
today's stage reads the line bench's band ends to 0.1 ps at ff 105 C (`--plan today --dead none`).
- **Today's window is too steep for 1.6:1.** Symptom: first-edge sweeps of today's bands 0 and 3
  (the line bench's `step_runs`, by hand) tune 2.11:1 and 2.46:1 at ss 0 C from the lower trip to
  VDD - 0.28 V, and 1.49:1 and 1.68:1 at ff 105 C. Cause: the load devices are near threshold at the
  top of the window at cold and slow corners. Fix: the top of tuning at VDD - 0.335 V in plans `eight`
  to `eight_c` (at most 1.47:1 at tt 0 C) and VDD - 0.325 V in `eight_e` (at most 1.60:1, ss 0 C).
- **Attempt 1 (plan `eight`): the two lightest bands do not overlap at ff 105 C.** Symptom: band 0
  139.5-168.1 ps (1.21:1) and band 1 170.5-209.2 ps, overlap -8 % (-2.4 ps), `python3
  aids/band_plan.py --plan eight --corner ff_0v735_0c --temp 105 --dead none`. Cause: the seven pairs
  of off switches load every output, so band 0 reads 139.5 ps against 125.1 ps with today's three, and
  at the lowered top band 0 tunes only 1.21:1 at ff 105 C while the first step was 1.22x. Fix: fixed
  load 1.0 to 0.8 fF and smaller light steps.
- **Attempt 2 (plan `eight_b`): still no overlap of bands 0 and 1 at ff 105 C.** Symptom: step 1.199
  against band 0's 1.20:1, overlap 0.2 % (0.0 ps), same command with `--plan eight_b`. Cause: the
  first switched step (0.23 fF) is worth about 115 ps/fF at ff 105 C, against 60-90 ps/fF for the
  larger steps. Fix: first step 0.18 fF, second 0.25 fF.
- **Plan `eight_b` and `eight_c`: the heaviest bands pass no clock at ss 0 C.** Symptom: band 7
  passes no clock at T_min even at the lower trip (it passes T_max there), and its first edge from
  rest takes 887 ps. Band 6 gives no settled edge in the end-reading run at the trip (one period of
  settling) but passes both periods up to 0.295 V in the dead-level runs (seven periods), so its
  missing ends are the short settling of that run. Cause: the top band must
  reach T_max + h + 3 sigma (about 550 ps) at ff 105 C, and the same load is 1.8 times slower at ss
  0 C at the trip, where a line of eleven stages passes a clock only up to roughly 2 to 2.5 T_min (the
  dead levels at ss and tt 0 C sit where a band's delay reaches roughly 600-800 ps). No load step moves
  this. Fix: not found on this stage. These bands are never picked at ss 0 C (the search stops at
  band 2 or 3), so the search reads no band that has no clock at its search level.
- **Plan `eight_c`: the picked bands die below the upper trip plus 60 mV.** Symptom: with the upper
  trip 40 mV above the top (VDD - 0.295 V), the dead margin of the bands the search picks reads
  -55 mV at tt 0 C (band 4 dead at 0.410 V), -45 mV at ss 0 C (band 2, 0.385 V), -65 mV at ff 0 C
  (band 6, 0.435 V), -5 mV at tt 105 C, +5 mV at ss 105 C and -25 mV at ff 105 C (band 6, 0.475 V).
  Over every band it reads -45 to -135 mV, and at ss 0 and 105 C band 7 fails even at the lower
  trip. Cause: the dead level is set by the band's delay against the period (above), so it falls by
  about 20 mV per band, and 60 mV of trip spread on top of the 40 mV gap leaves a band picked near
  T_max no room. Fix: not found. With the upper trip's spread as the pump bench now measures it
  (6 mV sigma, 19 mV at 3 sigma) the picked bands' margin is -14 mV at tt 0 C, -4 mV at ss 0 C,
  -24 mV at ff 0 C and +16 to +46 mV at 105 C.
- **Plan `eight_c`: bands 0 and 1 overlap by 7.8 % at ff 105 C.** Symptom: band 0 133.3-159.8 ps,
  band 1 157.8-192.1 ps, overlap 7.8 % (2.1 ps), `python3 aids/band_plan.py --plan eight_c --corner
  ff_0v735_0c --temp 105`. Cause: with the fixed load at 0.8 fF the 0.18 fF step is still worth
  1.18x while band 0 tunes 1.20:1. Fix: first step 0.14 fF (plan `eight_e`).
- **Plan `eight_c`: the picked bands barely overlap at 105 C.** Symptom: at ss 105 C every band tunes
  only 1.19-1.24:1 across the 65 mV window, and bands 1 and 2, which the search picks there, overlap by
  9 % (5 ps), bands 0 and 1 by -1.3 % (`--plan eight_c --corner ss_0v665_105c --temp 105`); at tt
  105 C the bands tune 1.20-1.28:1 and bands 0-1 and 6-7 overlap by 5-6 % (2 and 7 ps). Cause: at 105 C
  the loads sit further above threshold at the top, so the window that tunes 1.46:1 at ss 0 C tunes
  1.2:1 at ss 105 C, and the hot corners, not ff 105 C alone, set the largest step. Fix: plan
  `eight_e`, the top of tuning 10 mV higher (VDD - 0.325 V), which the cold corners' 1.47:1 leaves room
  for.
- **Plan `eight_e` (kept as the study's plan): every row but the dead level.** With the top of tuning
  at VDD - 0.325 V the bands tune at most 1.60:1 (ss 0 C) and 1.23-1.35:1 at 105 C, every pair with
  both ends read overlaps by at least 22 % and 9.5 ps, band 0's margin is 50.1 ps at ss 105 C and
  53.2 ps at ss 0 C, and the top band reaches 150.7 ps past T_max + h at ff 105 C (`python3
  aids/band_plan.py --plan eight_e --corner C --temp T --dead none`). Its upper trip is 10 mV higher
  than `eight_c`'s on the same dead levels, so the picked bands' dead margin reads -15 to -75 mV
  against the upper trip plus 60 mV, and -34 to +26 mV with 19 mV. Band 7 at tt 0 C and bands 6 and 7
  at ss 0 and 105 C give no settled edge at one or both ends. Fix: not found (above).

### Eight-band line on the line bench and its mismatch run (benches/line.py; line and line_mismatch benches)
The line bench and its mismatch run now read the eight bands of plan `eight_e` on the product's cells.
Band ends are read at the levels the pump clamps to, the measured lower trip and the top of tuning on
VBP, mapped to VCTRL. Figures below are by hand (`python3 benches/line.py ...` and `signoff sim
signoff/deskew_dll.toml line --corner C --at temp=T`) at the commits named.

- **Band 0 is read near the top of its tuning at ss 0 °C (rows band0_margin, band_cover).** Symptom:
  band 0 reads 300.6 ps at the search level, a margin of 11.9 ps against 20 (`signoff sim ... line
  --corner ss_0v665_105c --at temp=0` at cff8f6e). Band 1 reads 360.6 ps there, above band 0's top of
  331.4 ps, so the search keeps band 0 for periods up to 360 ps that band 0 cannot reach, and the cover
  margin reads -28.0 ps. Cause: the climb's 11 steps and N_H = 20 fine steps of the pump's lowest
  current level (1.47 mV) put the level 45.6 mV above the lower trip (0.2784 V), in a window of 60.7 mV
  up to the top of tuning (0.3391 V). Band 0 itself has 72 ps of margin at the trip. Fix: not in the
  bench. About 5 mV less climb makes the nominal row, and the seeds need about 20 mV less (below), so
  N_H nearer the drift less the latency (design review F8) or a smaller fine step at the pump's lowest
  level is what is left.
- **Under mismatch the search level passes the top of band 0 (rows band0_margin_seeds_ss and
  lock_clock_seeds_ss).** Symptom: the worst of 20 seeds reads -25.5 ps at ss 0 °C (nominal 11.6 ps,
  sigma 16.4 ps), and 7 of 20 seeds read band 0 late at 3.2 GHz, so their search picks no band there
  (`python3 benches/line.py --mismatch --corner ss_0v665_105c --temp 0` at 0e552a4). Each seed's
  window from its lower trip to its top of tuning is 44-70 mV in VCTRL (VBP against VCTRL 25.8 mV
  sigma), and the 45.6 mV climb reaches its top in seed 1. Every lock point that a pick gives passes a
  clock. Fix: as above.
- **The top band dies at ss and under mismatch at ff 105 °C (rows top_dead_seeds_ss and
  top_dead_seeds_ff).** Symptom: band 7 passes no clock at T_max at the top of tuning in the nominal
  part and in 20 of 20 seeds at ss 0 °C, and in 5 of 20 seeds at ff 105 °C, where the nominal part
  reaches 158.3 ps past T_max + h and the worst live seed 47.8 ps (top sigma 41.8 ps; `--corner
  ff_0v735_0c --temp 105` at cff8f6e). At ss 0 °C band 7 passes no clock at T_min at its lower trip
  either, so the overlap of bands 6 and 7 is not read and band_overlap prints -100 %. Cause: the dead
  line of the Band plan study; band 7 carries 4.09 fF for the reach at ff 105 °C and is 1.8 times slower
  at ss 0 °C. Fix: not found; a lighter top band at ss would miss the reach at ff.
- **One seed's line passes no full clock at its lock point (row lock_clock_seeds_ff).** Symptom: seed
  15 at ff 105 °C picks band 6 at T_max, and at its lock point (0.3387 V, read at 391.9 ps) the far end
  misses a full-swing edge in the last three of six periods (same run). Cause: not analysed; band 6 is
  the heaviest band picked there and the seed's top band is dead too. Fix: none tried.
- **Dead levels on the 20 mV grid (rows dead_margin and vdd_dead_bands).** Symptom: -80 mV at ff 105 °C
  (band 7 dead at 0.430 V against 0.510 V, bands 0 and 1 pass at VDD, 6 bands dead at VDD; 73401bd),
  and band 7 passes nowhere on the grid at ss 0 °C (-200 mV as an upper bound, 8 bands dead at VDD).
  Cause and attempts as in "Dead line" and "Band plan, first study".

### N_H on the eight-band line (dll_regs; line bench and line mismatch run, design review F8)
- **Band 0 read near its top at ss 0 °C (rows band0_margin, band_cover, band0_margin_seeds_ss).**
  Symptom: with N_H = 20 the search level sat 45.6 mV above the lower trip in a window of 60.7 mV, band
  0 read 300.6 ps there (margin 11.9 ps against 20) and band 1 read 360.6 ps, above band 0's top of
  331.4 ps (band_cover -28.0 ps); the worst of 20 seeds read -25.5 ps. Cause: the eight-band plan lowered
  the top of tuning by 45 mV, so the window at ss 0 °C is about half of the four-band one, while h stayed
  at 31 fine steps (11 of latency and 20 forced). Attempts, with the latency counted toward h (design
  review F8), all at ss 0 °C (`signoff sim signoff/deskew_dll.toml line --corner ss_0v665_105c --at
  temp=0` and `... line_mismatch ...`, by hand on bands8 at 12b0c23 and aab2d47):
  - N_H = 8 (h 19 fine steps): band 0 at 272.7 ps (margin 39.8 ps), band_cover 5.9 ps, worst seed
    12.6 ps against 20. Not kept.
  - N_H = 4 (h 15 fine steps, 22 mV, 28 ps of band 0): margin 47.7 ps, band_cover 16.3 ps, worst seed
    23.3 ps. Kept.
  A lock at 2T is silent and stays, while a lock point near the lower trip shows on the clamp status and
  ends in a fresh search, so band 0's margin under mismatch comes first. The tracking room against the
  drift over the supply and temperature box (S1) was not yet a row then (it is now, "Tracking over the
  supply and temperature box on the eight-band line"); every h above leaves less room than that drift.
- **Later bands read at their own pump level's climb.** Symptom: the line bench read band k at the
  lower trip plus 19 steps of band k's own pump level (0.2898-0.3064 V at ss 0 °C), as if every band
  preset and climbed. Cause: the search level's definition was left from the four-band logic; the
  eight-band logic climbs in band 0 alone and reads every later band at the same VCTRL. Fix: the search
  level gives every band band 0's level (`benches/searchlevel.py`), as the preset pick already did.
### VCTRL across the search's band changes (whole core, pump off; bandstep bench)

We step B0..B6 from band 0 to band 7 on the core's own CLK_L, one settle cycle a band, with VCTRL
started at band 0's search level and the pump off. No band change moves VCTRL by more than 0.0016 mV
at any of the six conditions (three corners at 0 and 105 °C), so the row has no failure of its own.
What went wrong on the way:

- **The transient stops on a time step too small.** Symptom: at steps of at most T/50 (8.3 ps at
  2.4 GHz) ngspice stopped at ff 105 °C at 0.89 ns, "trouble with node refp" (the reference edge after
  the first far-end edge, as ENF opens), and at ss 0 °C at 26.5 ns. T/75 stopped at ff 105 °C
  (1.74 ns), gear at T/50 at 15 ps, and T/100 at ff 0 °C (1.74 ns) and tt 0 °C (1.12 ns). In the last
  accepted points both dividers and pump control switch within one step. Cause: not found. REFP's
  source (50 ohm and 20 fF, about 1 ps) on the latch's input pair and the dividers' fast nodes are the
  likely stiff part. Fix: steps of T/100, and T/200 where that run stops, which ran at all six
  conditions (`signoff sim signoff/deskew_dll.toml bandstep --corner C --at temp=T` at 0edcbf1 and
  later).
- **The dividers' start glitches count as CLK_L edges.** Symptom: at ss 105 °C two CLK_L glitches at
  4 and 32 ps from rest raised B0 at 0.07 ns, and the bench stopped because the average before that
  change lies before the run (at 4a867a7). Fix: the shift register counts CLK_L edges only from 3 ns
  on (437d22b).
- **Band 7 drops far-end edges at band 0's search level at ss.** Symptom: at 2.4 GHz the CLK_L cycle
  after the change into band 7 is 14.24 ns at ss 0 °C and 8.01 ns at ss 105 °C, against 16 T = 6.67 ns
  (and 7.19 ns after the change into band 6 at ss 0 °C), so the line passes about half the reference's
  edges there. The logic waits for CLK_L, so band 7 is read late, and VCTRL is unaffected (+0.0001 mV).
  Cause: the dead top band (see "The top band dies at ss" above). Fix: none for this row. The search
  enters band 7 only after band 6 reads early, or when every band below it reads late.
### Model bench on eight bands (benches/model.py; model and compare benches)
The model bench now fits the eight bands of plan `eight_e`. The pump run steps cp's four current levels
once each, and every band takes the tables of its own level. Figures are by hand at 086b8d0 with
`signoff sim signoff/deskew_dll.toml model --corner C --at temp=T`.

- **Band 0 is read near the top of its tuning at ss 0 °C (row band0_margin_search).** Symptom: 12.87 ps
  against 20 at ss 0 °C (156.8 ps at ff 105 °C). Band 0 reads 299.6 ps on the fits and 299.5 ps on the
  transistors at 0.3225 V, which is the fitted lower trip (0.2791 V) plus 31 fine steps of 1.399 mV.
  Cause: the same as on the line bench (11.9 ps there, "Eight-band line on the line bench and its
  mismatch run", first entry). Fix: not in the bench.
- **The logic reads every band at band 0's level, and the one search level does not (no row).**
  Symptom: at ss 0 °C and 2.4 GHz the search rule at the one search level picks band 2 on both the fits
  and the transistors (band_model_2g4 = band_line_2g4 = 2), but the logic around the model locks in
  band 1 (0.3441 V, 415.3 ps). Cause: since the eight-band logic, a search pass takes PRESET, the climb
  and the N_H steps once, in band 0, and then reads one band after another at the VCTRL that this leaves
  (rtl/dll_ctrl.sv, SETTLE_STEP and READ_STEP). `searchlevel.band_steps` instead gives each band the
  fine step of its own pump level, so at ss 0 °C bands 2 to 7 are read 12 to 26 mV below the logic's
  level (0.3105, 0.3036 and 0.2965 V against 0.3225 V). Band 2 reads 404.8 ps at 0.3105 V, which is
  early at 416.7 ps, and 436.2 ps at 0.3225 V, which is late. The logic locks one band below the
  rule's pick at 2.4 GHz at tt 0 °C (band 3 against 4) and ff 0 °C (5 against 6) as well, and in the
  rule's band at 105 °C and at 3.2 GHz everywhere (model bench at every condition of its
  rows). Fix: not made here. The level belongs to benches/searchlevel.py, which the line, preset and
  model benches share. Note that the pump bench already gives every pump level band 0's UP step
  (`pump.fine_tables`). The level was then mended there: every band is read at band 0's level (aab2d47).
- **The pump run's top point at the default current tolerance (run time).** Symptom: the pump part took
  448 s of the model bench's 678 core-s at tt 105 °C and 225 s of 422 at ff 0 °C, against 37-77 s at
  the other conditions (086b8d0). Cause: the run went first at ngspice's default abstol of 1 pA and
  fell back to 0.1 nA only when it stopped. At most points it stops near 0 s, but at the top point
  (0.95 of the range between the clamps) it ran through at small steps. Fix: the 0.1 nA run goes first
  and the default is the fallback (b74135b). At tt 105 °C every figure is the same and the bench takes
  250 core-s. At ff 0 °C it takes 232 core-s, and the steps move by at most 0.001 ps, the leakage from
  -8.4e-5 to -8.8e-5 mV an update and the ripple sensitivity at 2.4 GHz from -0.0399 to -0.0358 ps/mV,
  with the rows unchanged.

### Row 1 at ss on the eight-band line (dstage band loads; line bench)
- **Band cover at ss 105 °C and band overlap at ss.** Symptom: in the CI run of c2f7bbd the cover
  margin reads -10.6 ps at ss 105 °C, and the overlap prints -100 % at ss 0 and 105 °C. At ss 105 °C the
  window tunes each band only 1.21-1.30:1, bands 0 and 1 overlap by 8.7 ps, and the search level (15 fine
  steps of 1.87 mV above the lower trip) reads band 1 at 294.7 ps against band 0's top of 284.2 ps, so
  band 0 is picked for periods it cannot reach. The overlap is not read because band 7 passes no clock
  at ss even at its lower trip. Cause: the band plan's steps of 1.18-1.20x leave too little overlap at
  the hot slow corner once h is spent in the band above, and the top band's 4.09 fF for the reach at
  ff 105 °C is too much for a stage at ss. The four-band line met row 1 there (8.9 ps, 39.9 %). Fix: not
  found this round. Smaller steps need more bands than the 3-bit band field holds, a lighter top band
  gives up the top reach at ff 105 °C (47.8 ps at the worst seed), and h cannot come lower than the
  climb's 11 steps of latency and one forced cycle (N_H at its least, 4). What remains is a slower climb
  with less latency, or a band plan for the hot corners with a window that tunes wider there.
- **The loop bench had no preset at ss 105 °C, 2.4 GHz.** Symptom: in the CI run of c2f7bbd the loop
  run stopped before its transient with "lock point outside band 2: 325.9 to 412.1 ps against 416.7
  ps". Cause: the cover gap above, at the one point where the period falls in it: band 3 reads late at
  the search level on its first edge, so the rule picks band 2, which tops out 4.6 ps short at the top
  of tuning. The logic does not stop there: its acquisition goes on up to the upper trip, where the
  pump stops UP steps, and the model locks band 2 there (model bench in the same run). Fix: the preset
  carries the picked band's curve on to the upper trip when it tops out short at the top of tuning, and
  where it is still short there, starts the loop in the band above, as the logic's acquisition retry
  does (ca05b4b and the commit after it). The lock point then lies above the top of tuning, outside the
  window that row 1 reads, so row 1 stays missed there.

### Tracking over the supply and temperature box on the eight-band line (line bench, track_margin_ps)
The line bench now reads the bands that its search picks over T_min to T_max again at the other corners
of the supply and temperature box (0.665 and 0.735 V, 0 and 105 °C) at its process, each corner in its
own window (the vpre cell's trips and the top of tuning through that corner's bias sweep). The row
track_margin holds the lock point's least distance to its band's ends there. Runs by hand, one point
each, with `signoff sim signoff/deskew_dll.toml line` at bce95dc (ss 105 °C) and 39649fa (tt 0 °C and
ff 105 °C), 2 ps steps except the first ss run:

| Point | Bands picked | Room to the lower end | Room to the upper end | track_margin_ps | Core-s |
|---|---|---|---|---|---|
| ss 105 °C | 1-3 | 8.4 ps (band 3, 0.665 V 0 °C) | −16.2 ps (band 1, 0.735 V 105 °C) | −16.2 (−15.9 at 2 ps steps) | 994 at 1 ps, 682 at 2 ps |
| tt 0 °C | 2-4 | 8.9 ps (band 3, 0.665 V 0 °C) | −13.4 ps (band 3, 0.735 V 105 °C) | −13.4 | 665 |
| ff 105 °C | 5-6 | −34.6 ps (band 6, 0.665 V 0 °C) | 32.0 ps (band 5, 0.665 V 105 °C) | −34.6 | 464 |

- **No band holds its lock point over the whole box.** Symptom: track_margin_ps reads −13.4 to
  −34.6 ps at the three points run. At tt 0 °C a lock in band 3 at 377.6 ps needs more than band 3
  reaches at 0.735 V 105 °C (364.2 ps at the top of tuning). At ff 105 °C a lock in band 6 at 375.0 ps
  falls below band 6's lower end at 0.665 V 0 °C (409.6 ps). At ss 105 °C band 1 cannot hold the periods
  in the cover gap (row 1) even here. Cause: over the box a band's ends move by −95 to +111 ps
  (track_drift_min_ps and track_drift_max_ps over the three points), most of it with temperature at
  the top of a band and with supply at its bottom, while adjacent bands overlap by 9 to 73 ps (ss
  105 °C) and h is 19 to 45 ps of band delay (ss 105 °C and tt 0 °C). The search leaves the lock point anywhere between h above the lower end and the
  top, so only an overlap of about twice the drift would keep every lock point in its band (design
  review R4 asks for an overlap of at least 2h with h from the drift). On this line that is an overlap
  of about 200 ps, against a window that tunes 1.2:1 to 1.6:1 a band. Fix: none this round, and no
  attempt yet. The routes are a band change while locked that keeps the far end's phase, a line whose
  delay drifts less with temperature at a held VBP, or trips that are fixed drops below VDD
  (vpre-fixed-drop), which would widen the window at 0.665 V by about 19 mV of VCTRL.
- **Every point in CI.** The CI run of 7f3728c reads track_margin_ps at −44.5 ps (ss 0 °C), −34.6
  (ff 105 °C), −15.9 (ss 105 °C), −13.4 (tt 0 °C), −12.6 (tt 105 °C) and −11.2 ps (ff 0 °C). The room
  below the lock point is short at tt 105 °C and ff (from 0.735 V to 0.665 V the bottoms rise), and the
  room above it at tt 0 °C and ss (from 0 °C to 105 °C the tops fall).
- **2 ps steps for the running reads.** The line bench's running reads take 2 ps steps now (the seeded
  run already did). At ss 105 °C every band end reads within 0.3 ps of the 1 ps run (cover −10.29
  against −10.56 ps, track margin −15.87 against −16.17 ps), and the whole point with the box's reads
  costs 682 core-s against 612 without them at 1 ps in the CI run of c2f7bbd.

### Drift ramps across the supply and temperature box (model bench, rows drift_lol and drift_band_changes; design review S1, F10)
The model and the logic lock on the box fits of one corner of the box (0.665 or 0.735 V, 0 or 105 °C, at
the corner's process) and then follow the tables linearly to the opposite corner over 20 µs, with VCTRL
moved by the supply's change because the loop capacitor is tied to VDD, and hold 2 µs there. Box fits
from `make fits-box` at 30bb707 (committed in 57cbfee). All twelve ramps at 2.4 and 3.2 GHz were run by
hand with `model.drift.drift_runs` at c6e1c7e (24 runs, 26 s on one core).

- **Pump steps run without an operating point at ss 0.735 V 0 °C.** Symptom: the first `make fits-box`
  (69c1458) gave no fits there. "Transient op failed, timestep too small", trouble at xcp.pbias, with
  both current tolerances. Cause: ngspice's gmin and source stepping do not find cp's bias loop from the
  default start at that condition. Fix: a third try starts from cp's own operating point at rest, given
  as a nodeset (f35291b). Every other condition takes the first try as before.
- **Lock is lost on five of the six points at N_H = 4.** Symptom: per point the sums over its four runs
  read as follows.

  | Point | Loss-of-lock events | Band changes | Least clamp room while locked |
  |---|---|---|---|
  | tt 0 °C | 1 | 7 | −1.3 mV |
  | tt 105 °C | 1 | 7 | −1.2 mV |
  | ss 0 °C | 1 | 4 | −0.9 mV |
  | ss 105 °C | 1 | 4 | −1.4 mV |
  | ff 0 °C | 0 | 0 | 0.1 mV |
  | ff 105 °C | 2 | 7 | −1.6 mV |

  The losses are tt 2.4 GHz from 0.735 V at either temperature (band 5), ss 3.2 GHz from 0.665 V 0 °C
  (band 0) and from 0.735 V 105 °C (band 2), and ff 3.2 GHz from 0.735 V 105 °C (band 5). After each
  loss the logic searches again from band 0 and locks one band lower (two bands higher at ss from
  0.665 V), so every run ends locked. Cause: the picked band's lock point at the far corner lies
  outside that corner's trips. It lies 8.3 to 26.7 mV below the lower trip in the four runs that fall
  from 0.735 V, and band 0 cannot reach 312.5 ps at all at ss 0.735 V 105 °C. Across a diagonal the lock
  point moves 41 to 106 mV, while each trip moves at most 42 mV with the supply, and the search places
  the lock point within h of the lower trip. Four of the runs that keep lock come within 0.6 mV of a
  trip.
- **N_H alone does not give room both ways.** The same 24 runs with N_H written as 8, 12 and 16 (study
  by hand, `drift_runs(..., n_h=N)`) lose lock on 5, 3 and 3 points. A larger h lifts the lock points
  of the falling ramps off the lower trip, but it picks lower bands, which then reach the upper trip on
  the rising ramps (tt 2.4 GHz from 0.665 V 0 °C at N_H = 8 and more). Not fixed here. The band plan's
  overlap and the taps' movement with the supply (see the drift entry above) decide the room.
