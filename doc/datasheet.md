# Deskew DLL — datasheet (first closed loop)

Product: a zero-delay-buffer deskew DLL for one channel's clock spine, 2.4–3.2 GHz, ASAP7 predictive
models, 0.7 V ±5 %, 0–105 °C. Pre-layout: every figure here is from schematic netlists in ngspice.
Each figure names the run that made it. Status: the loop locks on transistors at every corner at 2.4
and 3.2 GHz and meets every row of the typical corner; its dither misses the limit at ff, 2.4 GHz; the
logic, the model and the bring-up code are not built yet (`signoff/pending`). Power figures are the
analog loop's: the logic's (0.1 mW in the plan) is not included until the flow reports it.

## Ports of the core (`netlist/dll_core.spice`)

| Port | Dir | Function |
|---|---|---|
| REFP, REFN | in | differential reference at the pins, 0.35 V common mode, 0.4 V p-p per side, 25 ps 20–80 % |
| FAR | out | the spine's far end (CLKOUT), aligned with the reference one period late; also the fed-back edge |
| B0, B1, B2 | in | band, thermometer (band k: B0..B(k−1) high); four bands, not the eight that BAND[2:0] allows |
| TURBO | in | 1: turbo pump step (acquisition), 0: fine step (locked) |
| FORCE_UP | in | 1: every pump pulse is UP (acquisition); the decisions on DEC stay raw |
| PUMP_EN | in | 0: no pump pulse |
| PRESET, VPRE | in | PRESET = 1 pulls VCTRL to VPRE |
| VCTRL | inout | control voltage on the loop capacitor (450 fF, tied to VDD) |
| CLK_L | out | logic clock, FAR ÷ 16 (150–200 MHz) |
| DEC0..DEC3 | out | the last four raw decisions, 1 = late, DEC0 newest |
| VDD, VSS | | supply |

## Blocks

| Cell | Devices | What it is |
|---|---|---|
| rx | 7 | symmetric-load differential pair on the line's bias, twice a line stage |
| dstage (× 11) | 31 | symmetric-load stage: SLVT pair, LVT tail at VBN, SLVT diode ∥ VBP loads; three band capacitors (0.45, 0.75, 1.05 fF) per output through transmission gates with keepers |
| rbias | 14 | replica half-stage + amplifier (VBN so that the replica's low level is VCTRL); VBP from a diode-loaded half replica; VBN floor ≈ 0.22 V |
| d2s | 16 | two NMOS-pair amplifiers with mirror loads, push-pull output, inverter |
| clkbuf | 8 | four LVT inverters tapered × 4 (NMOS 8/32/128/512 fins) |
| salatch | 38 | StrongARM (SLVT pair 4 × 4 fins a side, 20-fin tail on FB over the EN device), output inverters, NOR set/reset latch, AOI22 completion (DONE) |
| tspc_div4 (× 2) | 30 | 2-bit Johnson counter of TSPC flip-flops on CK's falling edge, self-starting; ENF = one-cycle window |
| pumpctl | 66 | UPP = DONE·PUMP_EN·(FORCE_UP + Q̄), DNP = DONE·PUMP_EN·F̄ORCE_UP·Q; DEC: 4-stage TSPC shift register of the raw Q |
| cp | 57 | current from VBN (two LVT references), PMOS diode with band legs; up source, down mirror; turbo legs; clamps by two comparators against a divider; PRESET switch (8 fins); 450 fF to VDD |
| spine | — | 5-section RC ladder, 50 Ω and 150 fF (corner parameters) |

The whole loop is 607 transistors.

## Performance at the typical corner (tt, 0.70 V, 25 °C)

| Parameter | Condition | Value | Limit | Run |
|---|---|---|---|---|
| Lock from −27 ps, held to the end | 3.2 / 2.4 GHz | yes / yes (lock at update 17 / 15) | yes | loop |
| Static phase error, pins to far end | 3.2 / 2.4 GHz | +0.10 / −0.11 ps | ±10 ps | loop |
| Locked dither, p-p | 3.2 / 2.4 GHz | 1.52 / 1.62 ps | ≤ 4 ps | loop |
| Power, locked, VDD | 3.2 / 2.4 GHz | 0.949 / 0.833 mW | ≤ 2 mW at 3.2 GHz | loop |
| Fine step per update | 3.2 / 2.4 GHz | 0.99 / 1.38 ps | 1.2–1.6 ps (plan) | loop |
| Turbo step (pump, band 0, 0.4 V) | | 2.7–2.8 × fine | ≤ 3 × fine | cp_step |
| Far-end 20–80 % edge | 3.2 GHz | 8.67 ps | ≤ 8 ps at ss (plan) | loop |
| Total forward delay, band 0 … 3 | VCTRL 0.30 → 0.42 V | 164–312, 215–434, 286–606, 377–827 ps | cover 312.5–416.7 ps | line |
| Cover margin / band overlap | 25 °C | 21.5 ps / 65.8 % | ≥ 0 ps / ≥ 10 % | line |
| Line gain at the 3.2 GHz lock point | band 2, 0.3214 V | 1.41 ps/mV | | line |
| Line + bias power / receiver power | 3.2 GHz | 0.391 / 0.054 mW | 0.7 / 0.15 mW (plan) | line |
| Converter + buffer + spine delay / power | 3.2 GHz | 49 ps / 0.488 mW | | fwd_tail |
| Duty at the far end, no mismatch | input low level 0.2–0.55 V | 49.3–50.1 % | 50 ± 3 % (with mismatch) | fwd_tail |
| Latch sampling instant against FB's 50 % | | +0.10 ps | ±1 ps (plan) | latch_aperture |
| Latch offset, 11 mismatch seeds (design aid) | σ = 15 mV a device | σ 0.70 ps, 3σ 2.1 ps | ≤ 4 ps at 3σ (40 seeds) | latch_aperture |
| FORCE_UP: UP pulses / DOWN / DEC0 late | 7 forced updates, reference late | 7 / 0 / 7 | 7 / 0 / 7 | pumpctl |
| Pump clamps, reached in turbo | | 0.288 / 0.432 V | | cp_step |
| Pump preset to 0.1 mV | | 6.0 ns | | cp_step |

Runs: loop = `python3 benches/loop.py --corner tt_0v70_25c --fref 3.2e9` (and `2.4e9`); line =
`python3 benches/line.py`; pumpctl = `python3 benches/pumpctl.py`; cp_step = `python3
aids/cp_step.py`; fwd_tail = `python3 aids/fwd_tail.py`; latch_aperture = `python3
aids/latch_aperture.py` (the last three are design aids, not sign-off benches).

## Other corners

Loop runs: `signoff sim signoff/deskew_dll.toml loop --corner CORNER --at fref=F -j 1` (64 updates,
one core each, machine shared).

| Corner | f | Start / lock at | Static error | Dither p-p | Power | Step | Far-end edge |
|---|---|---|---|---|---|---|---|
| ss 0.665 V 105 °C | 3.2 GHz | −23.2 ps / 19 | +0.91 ps | 0.83 ps | 0.657 mW | 0.72 ps | 12.6 ps |
| ss 0.665 V 105 °C | 2.4 GHz | −28.2 ps / 15 | +0.65 ps | 1.04 ps | 0.555 mW | 0.97 ps | 12.7 ps |
| ff 0.735 V 0 °C | 3.2 GHz | −24.3 ps / 15 | −0.00 ps | 2.50 ps | 1.150 mW | 1.26 ps | 6.2 ps |
| ff 0.735 V 0 °C | 2.4 GHz | −14.3 ps / 15 | −0.21 ps | **4.07 ps** (limit 4) | 0.830 mW | 2.05 ps | 6.2 ps |

The ff 2.4 GHz run is at 400 steps a cycle: at 200 ngspice stops in the receiver (doc/failures.md).
Its dither misses the limit because the pump's step is larger at ff (2.1 mV against 1.4 mV at tt):
the step is not yet constant in ps over corners (design review R5); on the pending list.

Forward path: `signoff sim signoff/deskew_dll.toml line --corner CORNER --at temp=T -j 1`.

| Corner | Temp | Cover margin | Overlap | Band 0 margin (R3) | Headroom (R4) | Bands D_min–D_max (ps) |
|---|---|---|---|---|---|---|
| tt 0.70 V | 0 °C | 20.4 ps | 71.7 % | 128.8 ps | 20.4 ps | 164–343, 215–482, 286–677, 378–928 |
| tt 0.70 V | 105 °C | 20.8 ps | 41.5 % | 127.1 ps | 20.8 ps | 165–249, 215–339, 284–465, 373–627 |
| ss 0.665 V | 0 °C | 22.1 ps | 74.5 % | 52.7 ps | 22.1 ps | 240–551, 319–784, 433–1116, 581–1547 |
| ss 0.665 V | 105 °C | 21.3 ps | 44.0 % | 57.3 ps | 21.3 ps | 235–368, 309–506, 416–703, 554–960 |
| ff 0.735 V | 0 °C | 59.7 ps | 68.7 % | 176.9 ps | 59.7 ps | 116–222, 149–309, 195–427, 253–577 |
| ff 0.735 V | 105 °C | 1.1 ps | 38.2 % | 172.7 ps | 56.5 ps | 120–174, 153–233, 198–314, 256–418 |

Every corner covers 2.4–3.2 GHz; at ff 105 °C only just (the top band ends at 417.8 ps). The line is
hot-fast at ff (temperature inversion at 0.735 V). With doubled wire loads (the wire-load study) and
with mismatch the line was not run.

Supply and temperature drift at the typical process (second review, case S1; `python3 benches/line.py
--vdd 0.665 --temp 105` and `--vdd 0.735 --temp 0`): at the 3.2 GHz lock point (band 2, 0.3215 V,
312.4 ps at 0.70 V 25 °C) the delay at fixed VCTRL is 344.6 ps at 0.665 V 105 °C (+32.2 ps) and
268.1 ps at 0.735 V 0 °C (−44.3 ps), against 21.5 ps of downward headroom: open.

## Plots

- `doc/img/tuning.png`: total forward delay against VCTRL for every band, tt (`make line`, then
  `make plots`).
- `doc/img/lock.png`: lock transient at tt, 3.2 GHz: far-end error at each update and VCTRL
  (`make loop`, then `make plots`).

Both are generated by `doc/plots.py`.

## Not yet characterised

Detector offset under mismatch, supply ripple, duty cycle under mismatch, lock time from reset (model),
random jitter (.noise), the logic's power (flow report). See `signoff/pending`.
