# Deskew DLL — zero-delay clock spine for a stacked-memory PHY (ASAP7)

A deskew delay-locked loop for each channel's clock spine in the PHY of a wide stacked-memory
interface: 2.4 to 3.2 GHz reference, ASAP7 predictive models, 0.7 V ±5 %, 0 to 105 °C. The output
buffer and the spine sit inside the loop, so the spine's far end is aligned with the reference one
period late (zero-delay buffer), and the loop keeps correcting after lock to track voltage and
temperature. Requirements: "Deskew DLL specification"; architecture: "Deskew DLL: architecture".

```
REFP/N ─┬─► rx ─► vcdl: rbias + 11 × dstage, B0..B2 ─► d2s ─► clkbuf ─► spine 150 fF ─┬─► CLKOUT (far end)
        │           ▲ VBP, VBN                                                          │ FB (return RC)
        │          rbias ◄─ VCTRL ◄─ cp (fine / turbo, C_loop to VDD, PRESET to VPRE ◄─ vpre)
        │                             ▲ UPP / DNP (one-shot)     │ CLHI, CLLO           │
        └──────────► salatch (data) ── clock = FB, tail enabled by EN ◄─────────────────┤
                        │ Q, DONE        tspc_div4 on FB ─► EN (ENF), CKU ─► tspc_div4 ─► CLK_L
                     pumpctl ◄─ FORCE_UP, PUMP_EN                                 │
                        │ DEC0..DEC3                                               ▼
                     logic (rtl/): dll_ctrl on CLK_L ◄─► dll_regs on PCLK ◄─► host bus
```

## Status and results

This is the first closed loop: every analog block is first-cut transistors, and the whole loop locks
on transistors at every corner and both ends of the frequency range. Its dither misses the limit at
ff, 2.4 GHz. The logic, the model, the bring-up code and most benches are not built yet. Every miss
and every missing part is listed in `signoff/pending`.

At the typical corner (tt, 0.70 V, 25 °C), every analog block on transistors (607 devices):

| Figure | Limit | 3.2 GHz | 2.4 GHz |
|---|---|---|---|
| lock reached and held (`loop.lock_held`) | 1 | 1 | 1 |
| static phase error, reference pins to far end | ±10 ps | +0.10 ps | −0.11 ps |
| locked dither, peak to peak | ≤ 4 ps | 1.52 ps | 1.62 ps |
| power, locked (logic not included) | ≤ 2 mW at 3.2 GHz | 0.949 mW | 0.833 mW |
| reversals in any 16 locked updates (R1) | ≥ 6 | 16 | 16 |
| latch evaluations per 4 cycles (R2) | 1 | 1.00 | 1.00 |
| mean step per locked update (R5) | 1.2–1.6 ps (plan) | 0.99 ps | 1.38 ps |
| far-end 20–80 % edge (R7) | ≤ 8 ps at ss (plan) | 8.67 ps | 8.72 ps |
| start error / lock declared at update | ≈ −25 ps | −26.6 ps / 17 | −26.9 ps / 15 |

Runs: `python3 benches/loop.py --corner tt_0v70_25c --fref 3.2e9` (`make loop`) and `--fref 2.4e9`,
64 updates after PRESET, 200 steps a cycle, 716 s and 704 s of wall time on one core (machine shared).

Forward path (`make line`, tt 25 °C; `signoff sim signoff/deskew_dll.toml line --corner tt_0v70_25c
--at temp=0` and `temp=105`):

| Figure | Limit | 0 °C | 25 °C | 105 °C |
|---|---|---|---|---|
| cover margin, 2.4–3.2 GHz (row 1) | ≥ 0 ps | 20.4 ps | 21.5 ps | 20.8 ps |
| band overlap (row 1) | ≥ 10 % | 71.7 % | 65.8 % | 41.5 % |
| band 0 at floor + h below T_min (R3) | ≥ 20 ps (plan) | 128.8 ps | 128.2 ps | 127.1 ps |
| downward headroom at lock (R4) | ≥ drift (open) | 20.4 ps | 21.5 ps | 20.8 ps |

The closing CI run (`bash .ci/run` on a fresh clone, 8 cores, 1453 s) ended SIGNOFF OPEN: 16 of
the 28 rows pass: every row of the project restricted to the typical corner, the pump-control rows,
the locked rows band_cover, band_overlap, loop_lock and static_phase_error at every corner, and power
(a typical-corner row). The tt figures above are the same in that run. Its loop runs took 664–717 s each, the ff 2.4 GHz one 1274 s (it reruns at 400
steps a cycle, see `doc/failures.md`). The slow and fast corners' figures are in
`doc/datasheet.md`; the lock transient and the tuning curves are in `doc/img/` (`make plots`).

## Commands

    make loop     # the transistor loop at typical, 3.2 GHz, with the logic's core; prints its figures
    make test     # the tests: unit tests, then the sign-off, whole, then the open items (what .ci/run calls)

Other targets: `make netlists` (xschem netlists of the cells into build/netlist), `make unit` (the
unit tests alone), `make line` (the forward path's tuning at typical), `make plots` (the datasheet's
plots from the last hand runs).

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
