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

## Status

Every analog block is on transistors, and the logic (`rtl/`) now runs in the transistor loop through
ngspice's d_cosim: it drops TURBO, declares lock and watches for loss of lock, starting in relock mode
from a band and VPRE that the loop bench picks by the search rule. The loop model (`model/`) is fitted
from block benches at each corner and closes the logic with cocotb from reset. The pump was rebuilt for
the specification's mismatch (a trim loop against the systematic up/down error, split devices, VPRE a
fixed drop below VDD with the clamp window divided from it, clamp status to the logic, a one-shot
pulse). The model bench locks the model with the logic at every corner and both temperatures, and
agrees with the transistor loop at every corner; pump control passes its rows on 20 mismatch seeds.

What is met, what is not, and every figure with the run that made it are in `doc/datasheet.md`; each
finding of the design reviews and its status is in `doc/design_review.rst`; design failures are in
`doc/failures.md`. Every miss and every part not built yet (detector, ripple, duty, noise and flow
benches, bring-up code, two faults, the band plan for drift) is listed in `signoff/pending`.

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
