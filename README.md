# Deskew DLL — zero-delay clock spine for a stacked-memory PHY (ASAP7)

A deskew delay-locked loop for each channel's clock spine in the PHY of a wide stacked-memory
interface: 2.4 to 3.2 GHz reference, ASAP7 predictive models, 0.7 V ±5 %, 0 to 105 °C. The output
buffer and the spine sit inside the loop, so the spine's far end is aligned with the reference one
period late (zero-delay buffer), and the loop keeps correcting after lock to track voltage and
temperature. Requirements: "Deskew DLL specification"; architecture: "Deskew DLL: architecture".

```
REFP/N ─┬─► rx ─► vcdl: rbias + 11 × dstage, B0..B6 ─► d2s ─► clkbuf ─► spine 150 fF ─┬─► CLKOUT (far end)
        │           ▲ VBP, VBN                                                          │ FB (return RC)
        │          rbias ◄─ VCTRL ◄─ cp (fine / turbo, C_loop to VDD, PRESET to VPRE ◄─ vpre)
        │                             ▲ UPP / DNP (one-shot)     │ CLHI, CLLO           │
        └──────────► salatch (data) ── clock = FB, tail enabled by EN ◄─────────────────┤
                        │ Q, DONE        tspc_div4 on FB ─► EN (ENF), CKU ─► tspc_div4 ─► CLK_L
                     pumpctl ◄─ FORCE_UP, PUMP_EN                                 │
                        │ DEC0..DEC3                                               ▼
                     logic (rtl/): dll_ctrl on CLK_L ◄─► dll_regs on PCLK ◄─► host bus
```

## Results

Each row's worst figure over the specification's corners (tt 0.70 V, ss 0.665 V, ff 0.735 V; 0 and
105 °C; 2.4 and 3.2 GHz where the row says so), from the schematic netlists in ngspice or from the loop
model where it says so, on the eight-band line. Run: CI (`bash .ci/run` on a fresh clone of commit
4d27e77, 8 cores, env -i with an empty HOME), which read every figure below as the CI run of 7f3728c
did on the same cells.

| Row of the specification | Worst figure | Limit | Status |
|---|---|---|---|
| 1. Band cover margin / overlap (line bench) | −10.3 ps (ss 105 °C) / not read at ss (top band dead) | ≥ 0 ps / ≥ 10 % | **not met** at ss |
| 2. Static phase error (transistor loop) | −2.01 ps | ±10 ps | met |
| 3. Detector offset, \|mean\| + 3σ (40 seeds) | 3.66 ps | ≤ 4 ps | met |
| 4. Locked dither (transistor loop) | 3.30 ps p-p | ≤ 4 ps | met |
| 5. Supply ripple, 20 mV 50 MHz (forward path) | 3.36 ps p-p | ≤ 6 ps | met |
| 5. Supply ripple at the bottom of the window (bench ripple_bottom) | 6.91 ps p-p (ss 105 °C) | ≤ 6 ps | **not met** at ss 105 °C and ff 105 °C |
| 6. Duty cycle at the load, \|mean − 50\| + 3σ (40 seeds) | 41.1 % | ≤ 3 % | **not met** |
| 7. Power at tt, 3.2 GHz (transistor loop, band 2: the preset rule's band; band 3, the search's pick there, not run by the loop bench) | 1.372 mW | ≤ 2 mW | met in band 2 |
| 8. Lock time from reset (model) | 0.578 µs | ≤ 3 µs (stretch 1.5) | met (stretch met) |
| Model against transistors, ±10 ps period step | 12.2 % | ≤ 20 % | met |
| Lock on transistors at every corner and frequency | 6 of 6 | all | met |
| VCTRL across a band change of the search (bandstep bench) | 0.0013 mV | ≤ 1 mV | met |
| Line passes a clock up to the upper trip + 3σ and at VDD (design review D2) | −200 mV; 6–8 bands dead at VDD | ≥ 0 mV | **not met** |
| Band 0 inside T_min at the search level, worst of 20 seeds at ss (design review D1, F8) | 23.3 ps | ≥ 20 ps | met |
| Lock point inside its band over the supply and temperature box (line bench, design review S1) | −44.5 ps (ss 0 °C) | ≥ 0 ps | **not met** |
| Model ramp corner to opposite corner of the box: losses of lock / band changes | 2 / 7 (ff 105 °C, tt) | 0 / 0 | **not met** |
| Random jitter (stretch) | not built | ≤ 1 ps rms | open |
| Bring-up code | not built | 0 failures | open |
| Routed logic: setup, hold, route | not built | ≥ 0 ps, 0 | open |
| CI run time on 8 cores (core time) | 3 191 s (24 792 core-s; 27 972 + 720 in the slower run of 7f3728c) | 75 min (8 core-hours) | met |

Every figure with the run that made it is in `doc/datasheet.md`; each finding of the design reviews and
its status is in `doc/design_review.rst`; design failures are in `doc/failures.md`. Every miss and every
part not built yet is listed in `signoff/pending`, which CI prints.

## Commands

    make loop     # the transistor loop at typical, 3.2 GHz, with the logic's core; prints its figures
    make test     # the tests: unit tests, then the sign-off, whole, then the open items (what .ci/run calls)

Other targets: `make netlists` (xschem netlists of the cells into build/netlist), `make unit` (the
unit tests alone), `make line` (the forward path's tuning at typical), `make fits` (the logic bench's
fits in tests/cases/fits, from the model bench), `make fits-box` (the model's drift ramps' fits at the
corners of the supply and temperature box, tests/cases/fits_box), `make plots` (the datasheet's plots from the last hand
runs).

## Tools this project needs

- `signoff`, the project's sign-off (`signoff help`). `make test` runs `signoff run
  signoff/deskew_dll.toml`; its last line is the verdict, and **only SIGNOFF PASS is signed off**.
  SIGNOFF OPEN means every failing item is on the list of open items, `signoff/pending`, which CI
  prints; CI passes on PASS or OPEN only.
- ngspice 45 with OSDI (BSIM-CMG) and d_cosim, xschem, Icarus Verilog, Python 3 with NumPy, pytest and
  cocotb (matplotlib for `make plots`), and the ASAP7 kit under `$PDK_ROOT/asap7`. `.ci/run` installs
  the Python packages and Icarus where they are missing.

## Layout of the repository

| Folder | What |
|---|---|
| `cells/` | the leaf cells as xschem schematics (`rx dstage rbias cp vpre salatch tspc_div4 pumpctl d2s clkbuf`), the project's ASAP7 device symbols in `cells/sym` |
| `netlist/` | the levels above, hand-written SPICE: `vcdl.spice` (bias + line), `spine.spice`, `dll_core.spice` (the loop) |
| `rtl/` | the logic: `dll_ctrl.sv` (core on CLK_L), `dll_regs.sv` (registers on PCLK), `dll_logic.sv` (top) |
| `model/` | the sampled loop model, its fit reader and the cocotb harness that closes the logic around it |
| `benches/` | the sign-off benches and the measurement modules they share; `benches/cosim` and `benches/logic` hold their SystemVerilog |
| `tests/` | unit tests of the measurement code and the model, cocotb cases of the logic bench (`tests/logic`), inputs in `tests/cases`, the deliberate fault patches in `tests/faults` |
| `aids/` | design aids and bench-only behavioural blocks, not sign-off benches |
| `signoff/` | the sign-off configuration, the locked limits it includes, and `pending` |
| `doc/` | datasheet, design review table, design failures, plots |
