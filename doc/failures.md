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
  Fix: skewed inverters behind it. Still open at ff 105 °C, where the upper comparator does not trip in
  one seed: it needs a real second stage.
- **VPRE spread ±60–100 mV.** Cause: a beta multiplier and mirrors in weak inversion. Fix: a VGS/R
  drop with no mirror in its path, buffered by a unity-gain amplifier; VPRE σ is now 7–17 mV, set by the
  amplifier's offset.
- **One-shot pulse 148 ps at ss with seven delay stages.** Fix: five stages (58–119 ps over corners).
- **First pulse after a start from 0 V 10 ps longer.** Cause: the delay chain is not yet at rest. Fix:
  the bench measures the second pulse.
- **Trim loop operating points did not converge.** Fix: a 1 kΩ bench-side hold of VCTRL and retries.
  Still open at ss 0 °C, where the nominal step run stops with "timestep too small" at VCTRL.
- **Preset runs stalled in ngspice** at the preset edge, at an inner stack node of vpre. Three attempts
  (VR tied to VCTRL, a start from initial conditions, gear integration) did not cure it. Cause: a 20 ps
  PRESET edge with no bound on the time step, the case the model bench had met at the pump's PBIAS.
  Fix: a 100 ps PRESET edge, steps of at most 20 ps and a 1 TΩ shunt in the preset run. Every
  condition but ff 105 °C now runs; there ngspice still stops at the same node.
- **Preset 130 ns at ss 0 °C** (80 ns allowed by the logic's PRESET count). Cause: the vpre amplifier
  slews about 14 mV/ns into the loop capacitor. Not fixed.
- **Up:down ratio 1.46 at ff 0 °C (seed 3).** Cause: the nominal part is already at 1.16 with the
  58 ps pulse at ff. Not fixed.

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

### Loop bench with the logic
- **ngspice stopped at ff, 2.4 GHz at 9.54 ns (design review A11).** The node ngspice names is the
  first one that fails its test after twelve step cuts, so it changes with the solver (bb0 with the
  default, linn with KLU): it is not the cause. After a failed Newton solve ngspice retries from the
  failed iterate, so every smaller step fails too. First trigger: DEC3, a net with no capacitance,
  which overshot VDD by 50 mV and fell 0.57 V in one 2.08 ps step; fixed by the wire loads on DEC0..3
  and the other nets of dll_core that had none, and the logic's input pins in the bench. Second
  trigger: the latch's tail node dropping 0.27 V in one step as it starts to evaluate. Fix so far: a
  step of at most 1.56 ps (200 steps a cycle at 3.2 GHz) at every frequency, so 2.4 GHz runs at 267
  steps a cycle; the latch trigger is open.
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
- **ff 0 °C single-pulse run stopped** at node vpre. Open.
- **The fits' preset run stops at the pump's PBIAS** at tt 105 °C and ff 0 °C, and does not settle in
  100 ns at ss 0 °C (closing CI run). A trial with a 5 ns hold before PRESET and a 200 ns run
  (`signoff sim … model` at tt 105, ff 0, ss 0 °C) stopped at the PRESET edge at ff 0 and ss 0 °C, and at
  tt 105 °C it got past the preset only to stop at the fit's range check (band 0's table ends at
  262.6 ps, short of the 269.1 ps band 1's search reading asks for, as at ff 105 °C). Reverted; open.
  The table's range is the band plan's (band-plan-top, case-S1-drift).

### Logic
- **Relock lost VCTRL.** Symptom: the logic bench's relock case missed, PRESET held for 64 updates
  between the lock and the relock. Cause: IDLE asserted PRESET, so a disable followed by a relock
  started TRACK from VPRE. Fix: IDLE keeps PRESET and the band as they were.
- **Yosys took 225 s in FSM extraction** on the search-step register. Fix: `fsm_encoding = "none"` on it.
