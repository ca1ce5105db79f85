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
