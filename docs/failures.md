# Design failures

Each entry: symptom, cause, fix. Newest at the end of its section. Runs named are those that showed it.

## Behavioural loop (benches/behav, closing the loop before the transistors)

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
- **Behavioural loop locked.** Not a failure: with every block behavioural, typical corner, 3.2 GHz,
  band 1, VPRE 0.38 V: start −27 ps, lock declared at update 15, static error +2.7 ps, dither 3.0 ps p-p,
  mean step 1.47 ps, one evaluation per 4 cycles (run: `python3 benches/loop.py --behav
  rx,dstage,rbias,cp,salatch,tspc_div4,pumpctl,d2s,clkbuf --band 1 --vpre 0.38`, with a trial line of ten
  behavioural stages in place of netlist/vcdl.spice).

## Transistor blocks
