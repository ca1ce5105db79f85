# Deskew DLL — zero-delay clock spine for a stacked-memory PHY (ASAP7)

A deskew delay-locked loop for each channel's clock spine in the PHY of a wide stacked-memory
interface: 2.4 to 3.2 GHz reference, ASAP7 predictive models, 0.7 V ±5 %, 0 to 105 °C. The output
buffer and the spine sit inside the loop, so the spine's far end is aligned with the reference one
period late (zero-delay buffer), and the loop keeps correcting after lock to track voltage and
temperature. Requirements: "Deskew DLL specification"; architecture: "Deskew DLL: architecture".

```
REFP/N ─┬─► rx ─► vcdl: rbias + N × dstage, B0..B2 ─► d2s ─► clkbuf ─► spine 150 fF ─┬─► CLKOUT (far end)
        │           ▲ VBP, VBN                                                       │ FB
        │          rbias ◄─ VCTRL ◄─ cp (fine / turbo, C_loop to VDD, PRESET to VPRE)│
        │                             ▲ UPP / DNP                                    │
        └──────────► salatch (data) ── clock = FB, tail enabled by EN ◄──────────────┤
                        │ Q, DONE        tspc_div4 on FB ─► EN (ENF), CKU ─► tspc_div4 ─► CLK_L
                     pumpctl ◄─ FORCE_UP, PUMP_EN
                        │ DEC0..DEC3 ─► logic (not built yet)
```

## Status and results

This is the first closed loop (issue "First closed loop"): every analog block is first-cut
transistors, and the loop is judged at the typical corner. The slow and fast corners, the logic, the
model, the bring-up code and most benches are not built yet; all of it is listed in `signoff/pending`.

RESULTS_TABLE

## Commands

    make loop     # the transistor loop at typical, 3.2 GHz; prints its figures
    make test     # the tests: the sign-off, whole, then the open items (what .ci/run calls)

Other targets: `make netlists` (xschem netlists of the cells into build/netlist), `make line` (the
forward path's tuning at typical), `make plots` (the datasheet's plots from the last hand runs).

## Tools this project needs

- `signoff`, the project's sign-off (`signoff help`). `make test` runs `signoff run
  signoff/deskew_dll.toml`; its last line is the verdict, and **only SIGNOFF PASS is signed off**.
  SIGNOFF OPEN means every failing item is on the list of open items, `signoff/pending`, which CI
  prints; CI passes on PASS or OPEN only.
- ngspice 45 with OSDI (BSIM-CMG), xschem, Python 3 with NumPy (matplotlib for `make plots`), and the
  ASAP7 kit under `$PDK_ROOT/asap7`.

## Layout of the repository

| Folder | What |
|---|---|
| `cells/` | the nine leaf cells as xschem schematics (`rx dstage rbias cp salatch tspc_div4 pumpctl d2s clkbuf`), the project's ASAP7 device symbols in `cells/sym` |
| `netlist/` | the levels above, hand-written SPICE: `vcdl.spice` (bias + line), `spine.spice`, `dll_core.spice` (the loop) |
| `benches/` | the benches (`loop.py`, `line.py`, `pumpctl.py`), design aids, and bench-only behavioural models in `benches/behav/` |
| `signoff/` | the sign-off configuration, the locked limits it includes, and `pending` |
| `docs/` | datasheet, design review table, design failures, plots |
