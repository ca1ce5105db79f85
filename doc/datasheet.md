# Deskew DLL datasheet

A zero-delay-buffer deskew DLL for one channel's clock spine, 2.4–3.2 GHz, ASAP7 predictive models,
0.7 V ±5 %, 0–105 °C. The receiver, line, converter, buffer and spine sit inside the loop, so the
spine's far end lands on the reference's next rising edge. Pre-layout: every figure is from schematic
netlists in ngspice, or from the loop model where it says so, and names the run that made it. The
eight-band line's figures are from `bash .ci/run` on a fresh clone of c2f7bbd (8 cores), "the CI run of
c2f7bbd", the tracking over the supply and temperature box from "the CI run of 7f3728c", the ripple
at the bottom of the window and the run time from "the CI run of 4d27e77", and a few by hand where a section says so; runs named only "CI" are the closing run on the
four-band line (864f66f), for blocks the band plan did not change (pump control, bias). The per-row
table is `build/signoff/deskew_dll/spec/table.md` after a run. Power figures are the analog loop's; the logic's
is not included until the flow reports it. Open items are in `signoff/pending`.

## Ports of the core (`netlist/dll_core.spice`)

| Port | Dir | Function |
|---|---|---|
| REFP, REFN | in | differential reference, 0.35 V common mode, 0.4 V p-p per side, 25 ps 20–80 % at the source; every bench drives it through the upstream buffer's 50 Ω per side with 20 fF of wire and pin at each pin |
| FAR | out | the spine's far end (CLKOUT); it returns to the latch and dividers through an RC (200 Ω, 6 fF) |
| B0..B6 | in | band, thermometer (band k: B0..B(k−1) high), eight bands; driven from the core's own VDD, as every ripple figure assumes (a band line on another supply changes the switched load with the ripple) |
| TURBO | in | 1: turbo pump step (acquisition), 0: fine step (locked) |
| FORCE_UP | in | 1: every pump pulse is UP; the decisions on DEC stay raw |
| PUMP_EN | in | 0: no pump pulse |
| PRESET, VPRE | in | PRESET = 1 pulls VCTRL to VPRE, the low preset (VDD − 0.52 V from the `vpre` cell) |
| VHI, VLO | in | clamp references, taps of the `vpre` cell's string (VDD − 0.285 V and VDD − 0.40 V), gates only |
| VCTRL | inout | control voltage on the loop capacitor (500 fF, tied to VDD) |
| CLK_L | out | logic clock, FAR ÷ 16 (150–200 MHz) |
| DEC0..DEC3 | out | the last four raw decisions, 1 = late, DEC0 newest |
| CLHI, CLLO | out | clamp status: VBP, the line's own level, at the upper (UP blocked) or lower (DOWN blocked) trip |
| VDD, VSS | | supply |

The logic drives B0..B6, TURBO, FORCE_UP, PUMP_EN and PRESET from the core's own VDD.

## Blocks

| Cell | Devices | What it is |
|---|---|---|
| rx | 7 | symmetric-load differential pair on the line's bias |
| dstage (× 11) | 49 | symmetric-load stage with a fixed 0.8 fF and seven switched band capacitors per output (0.14–1.23 fF, each behind a pass gate with a keeper to ground); the band lines' complements come from one inverter set in `vcdl` |
| rbias | 83 | replica half-stage and amplifier (VBN sets the replica's low level to VCTRL), VBP from 24 half replicas on shared nodes (the line's level within 10 mV σ of VBP), VBN floor |
| cp | 345 | steered up and down sources into VR between pulses; a trim loop holds VR at VCTRL by moving the down current; three band legs on B1, B3 and B5 (four current levels, one for each pair of bands); turbo legs; clamp comparators on VBP against VHI and VLO (input pairs of 24 copies a side, loads and second stages of 4 on 50 kΩ) with full-swing CLHI and CLLO; PRESET switch; 500 fF to VDD |
| vpre | 124 | a string from VDD tapped for VHI and VLO, its bias device sized to outdrive the reference device at every corner and temperature, so the taps are the string's ratio; VPRE buffered with a gain of 1.33 below VDD |
| salatch | 48 | StrongARM latch on FB, 390 Ω and 3.5 fF on each reference input, input pair as 8 devices a side, SR latch, completion (DONE) |
| tspc_div4 (× 2) | 30 | TSPC ÷4, self-starting; ENF = one-cycle window on CK's falling edge |
| pumpctl | 84 | decision to one pump pulse, a one-shot of fixed width from DONE; DEC shift register of the raw decision |
| d2s | 16 | differential to CMOS |
| clkbuf | 8 | tapered inverters to the spine |
| spine | — | 5-section RC ladder, 50 Ω and 150 fF (corner parameters) |

The loop is 1204 transistors (counted in the netlists, the vpre cell not included).
The vpre cell is outside it in the loop bench, which drives VPRE through 2 kΩ to preset by rule, and
VHI and VLO from sources at the cell's own taps at the corner (an operating point of the cell alone).

The clamp comparators sense VBP, the level that every stage's load follows, against taps of the vpre
cell's string, so the bias amplifier's offset moves only VCTRL and not the bands. The levels are fixed
drops below VDD and move with VCTRL's own reference (the loop capacitor is tied to VDD):

| Level | Below VDD | At 0.70 V | Use |
|---|---|---|---|
| upper trip (VHI, on VBP) | 0.285 V | 0.415 V | UP blocked at or above it |
| top of tuning | 0.325 V | 0.375 V | highest lock point |
| lower trip (VLO, on VBP) | 0.40 V | 0.30 V | search floor and lowest lock point; DOWN blocked at or below it |
| VPRE | 0.52 V | 0.18 V | preset, below every part's lower trip |

The search presets VCTRL to VPRE and climbs with forced fine steps until the lower comparator releases,
so the search level is the lower trip plus N_H fine steps and the synchroniser's latency. Because the
trips hold VBP, the pump must work over VCTRL from the lower trip less 87 mV to the upper trip plus
87 mV, 3σ of the line's level against VCTRL (`benches/pumpmeas.py`). Each pump pulse is a one-shot of 58 ps (ff 0 °C) to
119 ps (ss 105 °C), so the step in ps does not follow the period.

## Logic

The logic (`rtl/`, SystemVerilog) has two clock domains. The core (`dll_ctrl`) runs on CLK_L, the
loop's own divided clock, so it exists only while edges cross the line. The register block
(`dll_regs`) runs on the host's PCLK, so the bus keeps answering when the reference stops. `dll_logic`
joins the two and holds the CLK_L reset synchroniser (asserted at once by PRESETn, released on the
second CLK_L edge).

At each CLK_L rising edge the core reads DEC[3:0] (DEC3 oldest, 1 = late) as four updates in order.
Its controls are registered, so a change takes effect on the next four updates.

| State | Outputs | Leaves when |
|---|---|---|
| IDLE (reset, ENABLE = 0) | PRESET = 1, PUMP_EN = 0, TURBO = 1, band 0 after reset | ENABLE = 1: BIAS_WAIT, or TRACK in relock mode |
| BIAS_WAIT | PRESET = 1 | BIAS_WAIT cycles |
| SEARCH | in band 0 only: PRESET for the PRESET count (at least 3 cycles), forced fine UP updates while the synchronised CLLO is high (at most 255 cycles, then error 2), ⌈N_H/4⌉ cycles of FORCE_UP with fine steps; then in every band from band 0 up, at that VCTRL with the pump off: one settle cycle, 8 decisions | first late band after an early one (the chosen band is the highest early one, set with one settle cycle); no early band: error 1 |
| ACQUIRE | TURBO and FORCE_UP from the search level in the chosen band | first late decision; ACQ_LIMIT updates without one: next band once, preset and climbed again, then error 2 |
| TRACK | turbo steps | ≥ 6 reversals among the last 16 updates (history cleared on entry); 64 of one sign with the matching clamp status: SEARCH |
| LOCKED | fine steps, LOCKED = 1 | 8 updates of one sign: LOL (sticky), TRACK |

The search level is the lower trip plus N_H fine steps plus the two-flop synchroniser's latency (8 to
11 fine steps), all at band 0's fine step; every band is read there, so VCTRL must hold across a band
change (row band_change_vctrl, bench bandstep). A band whose delay is below T/2 reads late at its search level and is skipped, so the search never
starts acquisition toward a lock at 2T. In relock mode the core goes from IDLE straight to TRACK with
the BAND register and the present VCTRL.

Ports of `dll_logic` (parameters NBANDS = 8, WATCHDOG = 64):

| Port | Dir | Width | Function |
|---|---|---|---|
| PCLK, PRESETn | in | 1 | host clock; reset of both domains |
| ADDR, WDATA, WR, RD | in | 4, 16, 1, 1 | register bus; a write takes effect at a PCLK edge |
| RDATA | out | 16 | read data while RD = 1, else 0 |
| CLK_L | in | 1 | logic clock from the second divider |
| dec, clhi, cllo | in | 4, 1, 1 | decisions and the pump's clamp status |
| band_th, turbo, force_up, pump_en, preset | out | 3, 1, 1, 1, 1 | to the line and the pump, registered on CLK_L |
| locked | out | 1 | reported LOCKED (PCLK domain, cleared by the watchdog) |
| lol | out | 1 | sticky loss of lock (PCLK domain, cleared by CTRL.LOL_CLEAR) |

Register map:

| Addr | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | CTRL | RW | [0] ENABLE, [1] RELOCK, [2] LOL_CLEAR (write 1, reads 0) | 0 |
| 0x1 | BAND | RW | [2:0] band for relock | 0 |
| 0x2 | PRESET_COUNT | RW | [7:0] CLK_L cycles | 16 |
| 0x3 | BIAS_WAIT | RW | [7:0] CLK_L cycles | 16 |
| 0x4 | N_H | RW | [7:0] forced updates, rounded up to fours | 4 |
| 0x5 | ACQ_LIMIT | RW | [7:0] updates | 192 |
| 0x6 | STATUS | RO | [2:0] state, [3] LOCKED, [4] LOL, [6:5] error, [7] CLHI, [8] CLLO, [9] NOREF, [10] BUSY, [14:12] band | 0 |
| 0x7 | HEARTBEAT | RO | [15:0] Gray count of CLK_L | – |
| 0x8 | LOCK_TIME | RO | [15:0] updates from ENABLE to the first lock | 0 |
| 0x9 | NET_COUNT | RO | [15:0] signed up − down count since ACQUIRE, diagnostic | 0 |
| 0xA | LOL_COUNT | RO | [7:0] loss-of-lock events | 0 |

State codes: 0 idle, 1 bias wait, 2 search, 3 acquire, 4 track, 5 locked, 6 error. Error codes: 1 out
of range, 2 acquisition, 3 no reference (shown while NOREF is set). A write to CTRL rewrites ENABLE and
RELOCK too, so a LOL clear must carry the present bits. BUSY is set while a write has not yet reached
CLK_L. The configuration word crosses to CLK_L whole by a toggle handshake through 2-flop
synchronisers, and a snapshot of the core's status crosses back the same way; the heartbeat crosses
as a Gray count. NOREF is set after 64 PCLK cycles without a heartbeat step and clears the reported
LOCKED. The clamp status comes from the pump's comparators, never from NET_COUNT, which drifts in a
held lock when the up and down steps differ.


## Loop

Loop bench (`benches/loop.py`): every cell on transistors, the logic's core (`rtl/dll_ctrl.sv`)
through d_cosim on the transistor CLK_L, DEC and clamp status, starting in relock mode from a band and
VPRE picked by the search rule from the bench's own forward-path run (`benches/preset.py`), about
15 ps short of lock. The reference comes through the upstream buffer's 50 Ω and 20 fF per pin. The run
stops 7 CLK_L cycles after LOCKED, at most 80 updates, so the locked window holds 25 updates. The time
step is T/200 of the run's own reference. Parallel devices run as one device each, with KLU. The clamp references come from sources at the vpre cell's own taps at the corner. Runs: CI.

| Corner | f | Preset band / start | Lock (RTL / bench count) | Static error | Dither p-p | Power | Reversals in 16 | Step | Far-end edge | Core time |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.4 GHz | 4 / +17.1 ps | 12 / 15 | −1.55 ps | 3.30 ps | 1.373 mW | 12 | 1.61 ps | 9.2 ps | 614 s |
| tt | 3.2 GHz | 2 (preset rule) / −13.3 ps | 16 / 15 | −1.49 ps | 2.80 ps | 1.372 mW | 13 | 1.37 ps | 9.1 ps | 632 s |
| ss | 2.4 GHz | 2 (preset rule) / +57.5 ps | 28 / 24 | −1.17 ps | 2.73 ps | 0.963 mW | 14 | 1.37 ps | 13.3 ps | 636 s (by hand) |
| ss | 3.2 GHz | 1 / −8.2 ps | 16 / 15 | −1.12 ps | 2.78 ps | 1.209 mW | 14 | 1.39 ps | 13.3 ps | 611 s |
| ff | 2.4 GHz | 6 / −17.8 ps | 16 / 15 | −2.01 ps | 1.80 ps | 2.045 mW | 15 | 1.58 ps | 6.5 ps | 700 s |
| ff | 3.2 GHz | 4 / −15.6 ps | 15 / 15 | −1.74 ps | 2.96 ps | 1.931 mW | 11 | 1.45 ps | 6.5 ps | 685 s |

Every run reached lock and held it to the end (LOCKED from the RTL, no loss of lock), with one latch
evaluation per 4 cycles. Limits: static error ±10 ps (row 2), dither ≤ 4 ps (row 4), power ≤ 2 mW at
typical and 3.2 GHz (row 7); reversals ≥ 6 (design review R1). Runs: the CI run of c2f7bbd, except ss
2.4 GHz, which had no preset in that run and is by hand at d7e365b (`signoff sim signoff/deskew_dll.toml
loop --corner ss_0v665_105c --at fref=2.4e9`). There the preset rule picks band 2, which tops out 4.6 ps
short of the period at the top of tuning, and the loop locks above the top of tuning at 0.3425 V, below
the upper trip (0.394 V), as the acquisition does (row 1 is missed there, "Forward path"). The first
updates of each run are at band 0 with the pump off: the core holds its reset outputs until its first
CLK_L edge, then applies the preset band. A run that starts late (tt and ss 2.4 GHz) has a preset that
has not settled at release. The far-end edge at ss is above the plan's 8 ps (design review R7, open).
At tt 25 °C, 3.2 GHz and at ss 105 °C, 2.4 GHz the figures are in band 2, the preset rule's band (first edges with the climb's worst latency). The logic's own search, run on transistors with a running clock, picks band 3 at both points; the loop bench does not run band 3 there, where the lock sits lower in its tuning and the loop draws more power. On the eight-band line the lock points sit lower in lighter bands' tuning than on the four-band line,
so the loop draws 1.372 mW at tt 3.2 GHz (1.215 mW before); the fast corner reads more, and row 7
judges typical only.

### Loop under mismatch

`make loop-seeds` runs the loop bench with every transistor of every instance drawn on its own
(`benches/loop.py --seed S`, σ = 15 mV), from the nominal part's preset band and VPRE, seven runs at
once. Runs: `make loop-seeds` by hand at d2ce7c5 on the four-band line, 8 cores shared with other work;
not run again on the eight-band line.

| Corner | f | Seed | Preset band / start | Lock (RTL / bench count) | Static error | Dither p-p | Power | Fewest reversals in 16 | Core time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.2 GHz | 1 | 2 / −7.1 ps | 15 / 15 | −1.35 ps | 2.83 ps | 1.682 mW | 14 | 470 s |
| tt | 3.2 GHz | 2 | 2 / – | never started | – | – | – | – | – |
| tt | 3.2 GHz | 3 | 2 / +72.5 ps | 24 / 20 | −1.04 ps | 2.65 ps | 1.702 mW | 15 | 559 s |
| tt | 3.2 GHz | 4 | 2 / −32.1 ps | 24 / 19 | −1.01 ps | 2.17 ps | 1.626 mW | 14 | 549 s |
| tt | 3.2 GHz | 5 | 2 / −43.4 ps | 27 / 23 | −1.77 ps | 1.81 ps | 1.533 mW | 14 | 588 s |
| ss 105 °C | 3.2 GHz | 6 | 0 / – | never started | – | – | – | – | – |
| ff 0 °C | 2.4 GHz | 7 | 3 / +82.4 ps | 35 / 31 | −0.70 ps | 1.90 ps | 1.411 mW | 15 | 697 s |

Five of seven runs locked and held to the end. Seeds 2 and 6 never started. Their loop capacitor
powers up at VDD, where the seeded line passes no clock, so CLK_L never runs, and the core, whose reset
is held low from time 0, takes its reset values (PRESET = 1) only on a clock edge. In the nominal runs a
divider's power-up glitch gives that edge. The same two decks with only a real PRESETn edge added
(high until 0.3 ns, low from 0.32 ns, released at 6 ns; by hand) locked: seed 2 with a start of
−6.1 ps, static error −0.10 ps, dither 2.23 ps p-p and 8 reversals in 16; seed 6 with −21.4 ps, −1.70 ps,
2.43 ps p-p and 13. The fix is the asynchronous preset with a real PRESETn edge in every loop run
(design review F2), which the loop bench does not have yet. Both misses stay listed on
`signoff/pending` (loop-seeds).

### Supply step during lock

`make loop-supply` runs the loop bench at tt, 3.2 GHz, with the supply (VDD and VPRE, the clamp taps
moving to the vpre cell's own levels at the new supply) stepped by −35 mV and by +35 mV over 1 ns,
8 updates after LOCKED, and watches 24 updates after the step (`benches/loop.py --supply-step MV`).
Runs: `make loop-supply` by hand at ccb9a9a, on the four-band line.

| Step | Preset band / lock VCTRL | Worst error after the step | Error at the end | VBP above the lower tap, closest | Blocked updates | Loss of lock | Core time |
|---|---|---|---|---|---|---|---|
| −35 mV | 1 / 0.376 V | −3.4 ps | −1.7 ps | 55.7 mV | 0 | no | 387 s |
| +35 mV | 1 / 0.376 V | −5.5 ps | −2.2 ps | 79.2 mV | 0 | no | 386 s |

On the eight-band line with N_H = 4 (`make loop-supply` by hand at c686527) the loop starts in band 2
and locks at 0.355 V, lower in its band's tuning:

| Step | Preset band / lock VCTRL | Worst error after the step | Error at the end | VBP above the lower tap / below the upper, closest | Blocked updates | Loss of lock | Core time |
|---|---|---|---|---|---|---|---|
| −35 mV | 2 / 0.355 V | +2.7 ps | −1.7 ps | 35.2 mV / – | 0 | no | 582 s |
| +35 mV | 2 / 0.355 V | −6.7 ps | −1.4 ps | – / 38.6 mV | 0 | no | 581 s |

Both steps keep lock with no blocked update. The drop takes VCTRL to 0.318 V and the rise to 0.393 V,
above the top of tuning, so a 35 mV step uses about half of the room on either side of this lock
point. The drift over the whole supply and temperature box is held by the rows below.

Both steps keep lock. Before the search level was read where the logic makes it, the bench locked this
case in band 2 at 0.321 V, and the same −35 mV step left VBP 1.2 mV above the lower tap (at 951da17).
With the taps held at their 0.70 V levels instead, that lock point lost lock, as design review F10
describes (Design failures, "Drift over the supply and temperature box"). The vpre cell's taps follow
about 0.44 (VLO) and 0.69 (VHI) of a supply change, so they are not the fixed drops below VDD that the
level table gives (`signoff/pending`, vpre-fixed-drop).

### Tracking over the supply and temperature box

Two rows hold the drift that the loop must track at each process (design review S1, F10). The line
bench reads the bands that its search picks again at the other corners of the box (0.665 and 0.735 V,
0 and 105 °C), each in that corner's own window, and prints the lock point's least distance to its
band's ends there (track_margin_ps). The model bench locks the model with the logic on the fits of one
corner of the box and follows the tables to the opposite corner over 20 µs, with VCTRL moved by the
supply's change, then holds 2 µs (rows drift_lol and drift_band_changes, both 0). Its box fits come
from `make fits-box` at 30bb707 and are committed with their generator.

| Point | track_margin_ps (room below / above) | Drift of the picked bands' ends | Model ramps: losses of lock / band changes / least clamp room |
|---|---|---|---|
| tt 0 °C | −13.4 (8.9 / −13.4) | −94.7 to +35.6 ps | 1 / 7 / −1.31 mV |
| tt 105 °C | −12.6 (−12.6 / 10.0) | −20.4 to +95.2 ps | 1 / 7 / −1.21 mV |
| ss 0 °C | −44.5 (42.0 / −44.5) | −84.7 to −5.5 ps | 1 / 4 / −0.89 mV |
| ss 105 °C | −15.9 (9.7 / −15.9) | −50.3 to +98.4 ps | 1 / 4 / −1.37 mV |
| ff 0 °C | −11.2 (−11.2 / 7.3) | −110.2 to +72.1 ps | 0 / 0 / 0.13 mV |
| ff 105 °C | −34.6 (−34.6 / 32.0) | +0.4 to +110.5 ps | 2 / 7 / −1.61 mV |

All figures are from the CI run of 7f3728c. Every model run ends locked with |D − T| ≤ T/2, but no
band holds its lock point over the whole box. From a cold corner the tops fall by up to 95 ps at
105 °C, and from 0.735 V the bottoms rise by up to 111 ps at 0.665 V, against band overlaps of 9 to
73 ps. Raising N_H lifts the lock points off the lower trip but picks lower bands, which then reach the
upper trip (N_H of 8, 12 and 16 leave 5, 3 and 3 points with a loss in the model's ramps, by hand at
c6e1c7e), so N_H stays 4. The rows are on `signoff/pending` (Design failures, "Tracking over the supply
and temperature box on the eight-band line" and "Drift ramps across the supply and temperature box").

## Forward path

The line has eight bands (plan `eight_e` of the "Band plan study"): a fixed 0.8 fF and switched steps of
0.14, 0.25, 0.35, 0.53, 0.67, 0.92 and 1.23 fF on each output of every stage. The window runs from the
lower trip (VBP at VDD − 0.40 V) to the top of tuning (VDD − 0.325 V), with the upper trip at
VDD − 0.285 V. Line bench (`benches/line.py`): band ends with a running clock, the lower ends and the
search level at T_min and the upper ends at T_max, at the levels the pump clamps to. The search level
is the lower trip plus the climb's worst latency (11 fine steps) and N_H = 4 forced steps of band 0's
pump level, and every band is read there. h is the search level's distance above the lower trip in
band 0's delay. The dead levels are the highest VCTRL on a 20 mV grid at which every reference period
at T_min and at T_max gives a full-swing far-end edge ("Line above the window"). Runs: CI.

| Corner | Temp | Cover margin | Overlap | Band 0 margin | Search level | h (band 0) | Largest ratio | Pick at 2.4, 3.2 GHz | Top margin | Dead margin | Bands dead at VDD | Core time |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 0.70 V | 0 °C | 38.8 ps | 63.2 % | 125.7 ps | 0.3207 V | 38.8 ps | 1.60 | band 4, 2 | 324.2 ps | −140 mV | 8 | 586 s |
| tt 0.70 V | 105 °C | 11.2 ps | 38.5 % | 132.0 ps | 0.3171 V | 31.6 ps | 1.38 | band 4, 3 | 223.2 ps | −140 mV | 8 | 523 s |
| ss 0.665 V | 0 °C | 16.3 ps | not read (band 7 dead) | 47.7 ps | 0.3005 V | 32.4 ps | 1.46 | band 2, 0 | band 7 dead | −200 mV | 8 | 717 s |
| ss 0.665 V | 105 °C | −10.6 ps | not read (band 7 dead) | 63.0 ps | 0.2974 V | 24.3 ps | 1.30 | band 3, 1 | band 7 dead | −200 mV | 8 | 612 s |
| ff 0.735 V | 0 °C | 50.5 ps | 70.5 % | 175.5 ps | 0.3440 V | 50.5 ps | 1.78 | band 6, 4 | 95.3 ps | −100 mV | 8 | 522 s |
| ff 0.735 V | 105 °C | 30.5 ps | 50.2 % | 178.1 ps | 0.3388 V | 35.4 ps | 1.47 | band 6, 5 | 46.4 ps | −80 mV | 6 | 502 s |

| Band | tt 0 °C | tt 105 °C | ss 0 °C | ss 105 °C | ff 0 °C | ff 105 °C |
|---|---|---|---|---|---|---|
| 0 | 168–250 | 168–215 | 241–331 | 234–284 | 121–191 | 124–165 |
| 1 | 198–301 | 197–256 | 285–400 | 276–338 | 142–231 | 144–196 |
| 2 | 235–365 | 232–306 | 342–486 | 327–407 | 167–280 | 169–235 |
| 3 | 279–440 | 274–365 | 407–584 | 387–486 | 196–336 | 197–279 |
| 4 | 334–533 | 325–439 | 484–701 | 458–581 | 232–405 | 232–333 |
| 5 | 401–642 | 388–529 | 568–829 | 534–694 | 278–493 | 277–403 |
| 6 | 482–764 | 464–636 | 652–855 (0.319 V) | 621–796 | 337–601 | 335–491 |
| 7 | 570–889 | 546–752 | dead | dead | 410–731 | 404–595 |

Each band's ends in ps, the lower end at the lower trip at T_min and the upper end at the top of tuning
at T_max (where the line passes no clock at the top, the highest level that passes is given in
brackets); "dead" means no clock at either end.

Limits: cover margin ≥ 0 and overlap ≥ 10 % (specification, row 1), band 0 margin ≥ 20 ps (project
row, design review R3 and C2), top margin ≥ 0 at ff (project row, the top band's reach past T_max + h
less 3σ), dead margin ≥ 0 and no band dead at VDD (project rows, pending). Row 1 is missed at ss: at
105 °C the window tunes each band only 1.21–1.30:1 and band 0 is picked for periods up to band 1's
read at the search level, 10.6 ps past its own top, and the top band passes no clock at ss, so the
overlap of bands 6 and 7 is not read (Design failures, "Row 1 at ss on the eight-band line"). The
largest tuning ratio is 1.78:1 (ff 0 °C), above the plan's 1.6:1.

### Line above the window

The line must pass a clock in every band at T_min and T_max up to the upper trip plus 3σ of the trip,
and at VCTRL = VDD, where the loop capacitor starts at power-up (design review D2, E1). It does not.
The line bench tries every band at VDD, bisects the heaviest band's dead level on a 20 mV grid and
tries the others one grid level above it (rows dead_margin and vdd_dead_bands, pending). Runs: CI.

| Corner | Temp | Band 7's dead level | Other bands | Top of tuning / upper trip (VCTRL) | Bands dead at VDD |
|---|---|---|---|---|---|
| tt 0.70 V | 0 °C | 0.335 V | pass at 0.355 V | 0.374 / 0.415 V | 8 |
| tt 0.70 V | 105 °C | 0.335 V | pass at 0.355 V | 0.373 / 0.415 V | 8 |
| ss 0.665 V | 0 °C | below 0.272 V (no clock at its lower trip) | pass at 0.272 V | 0.339 / 0.392 V | 8 |
| ss 0.665 V | 105 °C | below 0.273 V | pass at 0.273 V, band 3 not | 0.338 / 0.393 V | 8 |
| ff 0.735 V | 0 °C | 0.410 V | pass at 0.430 V | 0.409 / 0.450 V | 8 |
| ff 0.735 V | 105 °C | 0.430 V | pass at 0.450 V, bands 0 and 1 at VDD | 0.409 / 0.450 V | 6 |

Near the load's threshold a stage has too little gain at the clock frequency for its delay, so the
swing decays stage by stage, and above the window the VBN floor leaves only a small tail current. The
top band, which carries 4.09 fF for the reach at ff 105 °C, dies first: inside the window at tt and at
its lower trip at ss. Three floor designs were tried and none kept, and the band plan could not keep the
top band alive at ss without giving up the reach at ff 105 °C (Design failures, "Dead line", "Band plan,
first study"). In the product the logic's asynchronous reset is planned to assert PRESET, which takes
VCTRL to VPRE without a clock (design review F2).

### Forward path under mismatch

The line mismatch run (bench `line_mismatch`, `benches/line.py --mismatch`) draws every transistor of
the receiver, the bias cell and each of the eleven stages on its own (σ = 15 mV, seeds 1–20), and each
seed's trips from its own vpre cell and clamp comparators, swept on VBP. For each seed the bias cell's
sweep gives the VCTRL that puts its VBP on each level; band 0 is read at the seed's own search level
(its lower trip plus the 15 nominal fine steps) at T_min, the top band at the seed's top of tuning at
T_max, and each seed's search picks a band at T_min and at T_max whose lock point must pass a clock.
Each seed's dead level runs only by hand (`make line-mismatch`). Runs: the CI run of c2f7bbd.

| Corner | Temp | Band 0 margin, worst seed (nominal) | Top band's reach, worst seed (nominal) | Seeds with no clock at the top | Seeds with no clock at their lock point | Trip σ, lower / upper | VBP − VCTRL σ | Core time |
|---|---|---|---|---|---|---|---|---|
| ss 0.665 V | 0 °C | 23.3 ps (47.3) | none (top band dead) | 20 of 20 | 0 of 20 | 6.4 / 6.6 mV | 25.8 mV | 1 354 s |
| ss 0.665 V | 105 °C | 45.5 ps (62.7) | none (top band dead) | 20 of 20 | 2 of 20 (lock point above the top) | 6.7 / 6.6 mV | 26.3 mV | 1 249 s |
| ff 0.735 V | 105 °C | 168.0 ps (177.6) | +47.8 ps (+158.3) | 5 of 20 | 1 of 20 | 6.1 / 6.6 mV | 24.8 mV | 1 279 s |

Limits (project rows): band 0 margin ≥ 20 ps, top reach ≥ 0 ps, no seed without a clock at the top or
at its lock point. The top reach is read over the seeds that pass a clock there. On the four-band line
the worst seed's band 0 margin was −15.5 ps at ss 0 °C and the worst top reach −42.1 ps at ff 105 °C.

## Detector

Detector bench (`benches/detector.py`): one run of the product's tail at the search rule's lock point
(receiver, line, converter, buffer, spine, FB return, one latch, both dividers and pump control as the
load) records the far end and ENF. Then 40 latch copies (seeds 1–40 of `delvtrand`, σ = 15 mV on every
transistor) and the nominal cell run in one transient, each clocked through its own FB return by a
replay of the recorded far end and ENF, and each with its own 50 Ω and 20 fF to the reference source.
The reference is stepped once per EN window, six steps about the nominal switching point. The far end
is replayed rather than shared because 41 returns on one far end would slow FB by many ps, while the
far end's 150 fF of spine hardly moves with one latch's kickback. Mean and σ are the maximum-likelihood
normal fit to each copy's switching interval; the offset is the reference at the pins less FB's 50 %
crossing at the clock pin, at 3.2 GHz. The latch carries 390 Ω and 3.5 fF on each reference input
against its aperture. Runs: the CI run of c2f7bbd.

| Corner | Temp | \|mean\| + 3σ | Mean | σ | Nominal | Core time |
|---|---|---|---|---|---|---|
| tt | 0 °C | 2.21 ps | +0.53 ps | 0.563 ps | +0.49 ps | 219 s |
| tt | 105 °C | 3.66 ps | −1.41 ps | 0.749 ps | −1.52 ps | 221 s |
| ss | 0 °C | 3.21 ps | +1.22 ps | 0.662 ps | +1.57 ps | 227 s |
| ss | 105 °C | 3.00 ps | −0.65 ps | 0.784 ps | −0.45 ps | 224 s |
| ff | 0 °C | 1.74 ps | +0.02 ps | 0.571 ps | +0.41 ps | 225 s |
| ff | 105 °C | 3.36 ps | −1.76 ps | 0.533 ps | −1.60 ps | 215 s |

Limit: 4 ps (row 3), met at every corner at 0 and 105 °C. The nominal sampling instant still falls about
2 ps from 0 to 105 °C at every process, which the RC cannot follow, so it spans more than the plan's
±1 ps (Design failures, "Detector aperture and offset"). Splitting the input pair into 8 devices a side
and each cross-coupled NMOS into 2 took ss 0 °C from 4.22 ps to within the row.

## Supply ripple

Ripple bench (`benches/ripple.py`): the forward path open loop (receiver, bias and line, converter,
buffer and spine) on one supply carrying 20 mV p-p at 50 MHz. VCTRL sits on the pump's loop capacitor
(500 fF, tied to VDD), charged to its point, so it moves with VDD as in the product. The pump's own
devices are left out because its switches are off between pulses (an idle cp on VCTRL moved the figure
by 1 % at tt, 3.2 GHz, by hand). The band and the lock point come from the search rule at the corner
and period. The second point is the band's highest lock point, the longest period of the range that the
search still gives the band, run at that period; where it lies within 5 ps of the period it is the lock
point again and gets no run. Each run times the far-end edge against its reference edge at the pins over
one whole ripple period, after 0.5 ns of settling. The slope is the largest change over one update (four
reference cycles). Runs: CI.

| Corner | Temp | f | Band | Lock point | p-p / slope | Highest lock point: p-p / slope | Core time |
|---|---|---|---|---|---|---|---|
| tt | 0 °C | 2.4 GHz | 4 | 0.335 V | 1.70 / 0.48 ps | same point | 119 s |
| tt | 0 °C | 3.2 GHz | 2 | 0.350 V | 1.58 / 0.35 ps | 317.6 ps, 0.352 V: 1.39 / 0.27 | 208 s |
| tt | 105 °C | 2.4 GHz | 4 | 0.359 V | 1.92 / 0.50 ps | same point | 120 s |
| tt | 105 °C | 3.2 GHz | 3 | 0.331 V | 2.16 / 0.41 ps | 357.6 ps, 0.367 V: 1.70 / 0.38 | 197 s |
| ss | 0 °C | 2.4 GHz | 2 | 0.315 V | 2.81 / 0.73 ps | same point | 130 s |
| ss | 0 °C | 3.2 GHz | 0 | 0.328 V | 2.79 / 0.60 ps | 317.6 ps, 0.331 V: 2.77 / 0.59 | 226 s |
| ss | 105 °C | 2.4 GHz | 2 | 0.342 V | 2.98 / 0.78 ps | same point | 106 s (by hand at d7e365b) |
| ss | 105 °C | 3.2 GHz | 1 | 0.315 V | 3.36 / 0.72 ps | 342.8 ps, 0.340 V: 2.96 / 0.69 | 214 s |
| ff | 0 °C | 2.4 GHz | 6 | 0.349 V | 0.81 / 0.22 ps | same point | 124 s |
| ff | 0 °C | 3.2 GHz | 4 | 0.369 V | 0.91 / 0.19 ps | 329.0 ps, 0.378 V: 0.92 / 0.20 | 212 s |
| ff | 105 °C | 2.4 GHz | 6 | 0.366 V | 1.20 / 0.31 ps | same point | 128 s |
| ff | 105 °C | 3.2 GHz | 5 | 0.340 V | 1.88 / 0.38 ps | 378.0 ps, 0.393 V: 1.03 / 0.24 | 205 s |

Limit: 6 ps p-p (row 5), met at every point (3.36 ps at worst, ss 105 °C 3.2 GHz); the slope stays
within the plan's 0.8 ps per update. At ss 105 °C, 2.4 GHz the lock point lies above the top of tuning
in band 2, where the acquisition takes it ("Forward path"). Runs: the CI run of c2f7bbd, except that
point, which had no lock point in that run.

The ripple table's and the duty table's points at tt, 3.2 GHz and at ss 105 °C, 2.4 GHz take the
preset rule's band as the loop bench does ("Loop"); the logic's own search picks band 3 at both.

**Bottom of the window** (bench `ripple_bottom`, `benches/ripple.py --bottom`): the same run with VCTRL
at the lower trip (the vpre cell's trip on VBP, mapped to VCTRL through the bias sweep), in the
heaviest band whose first-edge delay there lies within the period range, the reference at that delay.
Every level of the window from the lower trip up is a lock point a part holds in use. Runs: the CI run
of 4d27e77, one run a point (the same figures by hand at 3cd7b09, whose cells it carries).

| Corner | Temp | Band | VCTRL | Reference | p-p | Core time |
|---|---|---|---|---|---|---|
| tt | 0 °C | 5 | 0.2922 V | 406.6 ps | 2.85 ps | 114 s |
| tt | 105 °C | 5 | 0.2812 V | 394.7 ps | 5.88 ps | 130 s |
| ss | 0 °C | 3 | 0.2784 V | 411.9 ps | 4.09 ps | 132 s |
| ss | 105 °C | 3 | 0.2693 V | 391.8 ps | **6.91 ps** | 125 s |
| ff | 0 °C | 6 | 0.3044 V | 339.7 ps | 1.98 ps | 113 s |
| ff | 105 °C | 7 | 0.2892 V | 413.7 ps | **6.17 ps** | 107 s |

Limit: 6 ps p-p (row 5, project row supply_ripple_bottom), missed at ss 105 °C and ff 105 °C
(`signoff/pending`). At the bottom of the window the replica's tail leaves saturation and VBP follows
VDD by 81 % only (ss 105 °C), so the line moves 0.195 ps/mV with VDD on top of the converter's and
buffer's 0.127 ps/mV (Design failures, "Ripple bench and the model's ripple run").

The model bench measures the path's sensitivity to VDD where its own lock runs at 2.4 and 3.2 GHz end,
adds it to the fits, and runs the model with the RTL through 2 µs of the same ripple after lock
(`ripple_lol`, project row, 0 loss-of-lock events). The table below is from the four-band line (closing CI run of
864f66f); on the eight-band line every condition again has 0 loss-of-lock events (CI run of c2f7bbd),
and the sensitivities have not been compared again with the ripple bench's (`signoff/pending`,
model-ripple-band).

| Condition | Sensitivity 2.4 / 3.2 GHz | Far-end p-p in the model | Loss-of-lock events |
|---|---|---|---|
| tt 0 °C | −0.095 / −0.072 ps/mV | 2.69 / 2.83 ps | 0 |
| tt 105 °C | −0.087 / −0.088 ps/mV | 2.47 / 2.17 ps | 0 |
| ss 0 °C | −0.131 / −0.137 ps/mV | 3.64 / 3.36 ps | 0 |
| ss 105 °C | −0.139 / −0.138 ps/mV | 2.75 / 2.54 ps | 0 |
| ff 0 °C | −0.041 / −0.047 ps/mV | 2.61 / 2.31 ps | 0 |
| ff 105 °C | −0.089 / −0.073 ps/mV | 2.04 / 2.04 ps | 0 |

## Duty cycle at the load

Duty bench (`benches/duty.py`): the receiver, line, converter, buffer and spine with the band and VCTRL
the search rule picks at the corner and period (VCTRL held there), each path's reference through its own
50 Ω and 20 fF, the far end loaded by the FB return. Under mismatch every transistor of every cell
instance draws its own offset (seeds 1–40). Each copy runs in a transient of its own (3 ps step cap,
KLU) that stops once its reading is settled. The duty is the second far-end pulse's width at VDD/2 over
the period, and a copy whose far end stops switching for the last of three periods (of five where three
cut its pulse) counts as 0 or 100 %. The nominal bench (`duty_nominal`) runs the path without mismatch
at a 1 ps cap.

| Corner | Temp | f | \|mean − 50\| + 3σ | Mean | σ | Lost clocks | Core time |
|---|---|---|---|---|---|---|---|
| tt | 0 °C | 2.4 GHz | 37.61 % | 48.23 % | 11.95 % | 1 of 40 | 216 s |
| tt | 0 °C | 3.2 GHz | 38.88 % | 48.34 % | 12.41 % | 1 of 40 | 179 s |
| tt | 105 °C | 2.4 GHz | 40.54 % | 47.98 % | 12.84 % | 1 of 40 | 208 s |
| tt | 105 °C | 3.2 GHz | 25.65 % | 49.01 % | 8.22 % | 0 of 40 | 172 s |
| ss | 0 °C | 2.4 GHz | 39.53 % | 48.30 % | 12.61 % | 1 of 40 | 215 s |
| ss | 0 °C | 3.2 GHz | 40.25 % | 48.53 % | 12.93 % | 1 of 40 | 179 s |
| ss | 105 °C | 2.4 GHz | 41.14 % | 47.91 % | 13.01 % | 1 of 40 | 176 s (by hand at d7e365b) |
| ss | 105 °C | 3.2 GHz | 25.23 % | 48.81 % | 8.02 % | 0 of 40 | 180 s |
| ff | 0 °C | 2.4 GHz | 28.24 % | 48.79 % | 9.01 % | 0 of 40 | 240 s |
| ff | 0 °C | 3.2 GHz | 37.07 % | 48.27 % | 11.78 % | 1 of 40 | 186 s |
| ff | 105 °C | 2.4 GHz | 30.93 % | 48.79 % | 9.91 % | 0 of 40 | 215 s |
| ff | 105 °C | 3.2 GHz | 24.86 % | 49.20 % | 8.02 % | 0 of 40 | 174 s |

Row 6 (50 ± 3 % at 3σ) is not met at any point: 24.9–41.1 % on the eight-band line against 24.8–55.0 %
on the four-band line (closing CI run of 60f6df7). With VCTRL held at the nominal lock point, one copy
of 40 passes no clock at seven of the twelve points and none at the other five, against up to 4 of 40
before; the points with a lost copy read 37–41 % and the others 25–31 %. The nominal path holds the
plan's 1 % systematic budget: 0.06–0.46 % at 3.2 GHz over the three corners (`duty_nominal`). Runs:
the CI run of c2f7bbd, except ss 105 °C 2.4 GHz, which had no lock point in that run.

The spread comes from the line's stages. Eight-seed probes on the four-band line at tt 25 °C, 3.2 GHz
(`aids/duty_probe.py`, by hand) with one block seeded at a time give σ 4.25 % for the stages' input pairs and 3.69 % for their
symmetric loads. The receiver gives 0.94 % and the converter and buffer 1.45 %. The bias, the tails and
the band switches each stay below 0.1 %. A V_T offset in a stage moves its switching level, so the high
pulse changes by 2 Vos/S (S = 11.7 mV/ps at every tap), and the eleven stages add as independent draws.
With every stage drawn four times larger, the probe read 9.2–12.1 % at tt 25 °C (3.2 GHz) and ss 105 °C
(2.4 GHz), and 24.7 % at ff 0 °C (2.4 GHz), at three times the line's power. Sizing alone would need
about 60–100 times the stage's area. Row 6 therefore stays open for the duty-cycle corrector that the
specification names as later work (`signoff/pending`, duty_cycle).

## Pump control

Pump control bench (`benches/pumpctl.py`): latch, both dividers and pump control on an ideal FB clock
at 3.2 GHz, the reference through the upstream buffer's 50 Ω and 20 fF per pin, each net loaded as the
core level loads it. One copy runs at a time: mismatch seed 0 is the nominal cells, and seeds 1–20 of
`delvtrand` (σ = 15 mV on every transistor of the four cells) run one each. Seven updates with FORCE_UP
give 7 UP pulses, 0 DOWN and 7 raw late decisions in DEC0; the free update gives 1 DOWN pulse; 0 DEC
captures differ from the last four raw decisions; 0 pulses with PUMP_EN = 0; one evaluation per 4
cycles and no ENF edge while FB is high (design review S3, R2). Every one of these holds on the nominal
copy and on every seed at tt, ss and ff. The runs integrate with gear at steps of at most 3 ps and KLU;
a run that stops runs again with trapezoidal at 1.5 ps (7 of the 20 seeds at ff, none at tt and ss). Runs: CI.

| Corner | One-shot, nominal | Over seeds: range | Worst UP − DOWN width in one copy | Idle level, nominal / worst seed | Core time, 21 runs |
|---|---|---|---|---|---|
| tt | 80.1 ps | 76.7–84.2 ps | 2.1 ps | 26.1 / 28.6 mV | 810 s |
| ss | 119.5 ps | 114.5–126.2 ps | 3.3 ps | 28.8 / 32.0 mV | 768 s |
| ff | 58.6 ps | 55.3–61.4 ps | 1.6 ps | 22.4 / 28.9 mV | 1240 s |

The first divider self-starts in any of its four phases, and the seeds cover all four. The pump bench
keeps pump control nominal, so its up:down ratio leaves out the UP − DOWN width difference above.

## Pump under mismatch

Pump bench (`benches/pump.py`): 20 fixed seeds (1–20) of `delvtrand`, σ = 15 mV on every transistor of
cp and vpre. Each seed has four step levels: both ends of the pump's range (the lower trip less 87 mV and
the upper trip plus 87 mV), its own lower trip and the top of tuning, fine steps from band 0 up and turbo
steps from band 3 down, with VBP held between the taps so that no clamp acts. Both trips come from one
sweep of VBP in 1 mV steps on the comparators' own transistors. The lower margin is the search room
above each seed's own lower trip (N_H = 20 fine UP steps of the weakest band, less one fine DOWN step of
the strongest band), the upper margin the upper trip above the top of tuning, each the smaller of the
worst seed and the mean less 3σ. pump_preset reads the preset settling to 0.5 mV with the real vpre
from VDD and from the upper trip, the nominal part's trips and search room, and the nominal preset
margin, the lower trip less VPRE less 87 mV. Runs: CI.

| Corner | Temp | Up:down max / min, range | Below the upper trip | Margin lower / upper | Trip σ lower / upper | VPRE (σ) | Trips, nominal | Pulse | Preset from VDD / trip, nominal margins lower / upper, preset margin | Core time |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 0.70 V | 0 °C | 21.610 / −2.652 | 1.256 / 0.779 | 6.0 / 39.8 mV | 6.7 / 6.3 mV | 0.178 V (6.0 mV) | 0.297 / 0.478 V | 77 ps | 27.8 / 21.7 ns, 13.0 / 58.1 mV, 32.0 mV | 461 s |
| tt 0.70 V | 105 °C | 1.929 / −0.818 | 1.194 / 0.814 | 8.9 / 41.0 mV | 7.0 / 6.1 mV | 0.182 V (5.8 mV) | 0.299 / 0.479 V | 86 ps | 28.2 / 22.9 ns, 15.2 / 58.6 mV, 30.4 mV | 454 s |
| ss 0.665 V | 0 °C | 23.160 / −1.899 | 1.274 / 0.827 | 4.0 / 50.9 mV | 7.1 / 6.3 mV | 0.170 V (6.1 mV) | 0.282 / 0.455 V | 109 ps | 40.7 / 32.1 ns, 10.0 / 69.5 mV, 25.1 mV | 535 s |
| ss 0.665 V | 105 °C | 2.223 / −0.705 | 1.188 / 0.863 | 6.5 / 52.0 mV | 7.4 / 6.2 mV | 0.175 V (5.8 mV) | 0.285 / 0.455 V | 119 ps | 41.3 / 34.1 ns, 11.9 / 69.9 mV, 22.3 mV | 431 s |
| ff 0.735 V | 0 °C | 16.790 / −2.555 | 1.436 / 0.793 | 9.1 / 29.0 mV | 6.7 / 6.1 mV | 0.186 V (5.9 mV) | 0.312 / 0.503 V | 58 ps | 18.7 / 14.5 ns, 18.2 / 47.8 mV, 38.7 mV | 430 s |
| ff 0.735 V | 105 °C | 1.375 / −0.864 | 1.301 / 0.658 | 13.0 / 30.3 mV | 6.7 / 5.9 mV | 0.190 V (5.7 mV) | 0.314 / 0.502 V | 65 ps | 18.8 / 15.1 ns, 21.1 / 47.5 mV, 37.8 mV | 447 s |

Limits (project rows): up:down within 0.75–1.33, clamp margins ≥ 0, preset margin ≥ 0, preset settling
≤ 80 ns (the logic's PRESET count of 16 CLK_L cycles at 200 MHz). Below the upper trip the ratios are
those of the window before the change (1.474 at ff 0 °C, 0.658 at ff 105 °C). At the top of the range
VBN sits at the bias cell's floor, the pump current is about 1/30 of that at the lower trip, and the
charge the sources put on the switch nodes as a pulse ends sets every ratio (design review D3, later
work; Design failures, "Pump under mismatch, second round" and "Clamp window on VBP").

On the eight-band line (CI run of c2f7bbd) the bench steps the pump's four current levels, and the
lower margin counts the climb's latency and N_H = 4 fine steps. The up:down ratio over the widened
range reads 2.249–10.43 (max) and −0.706 to 0.593 (min), and below the upper trip 1.107–1.224 and
0.826–0.919, within 0.75–1.33 at every point; the margin, preset and settling rows pass at every
point. The table above is from the four-band line.

The table is the closing CI run of 864f66f, after the clamp comparators' and the vpre cell's devices were
split (Design failures, "Clamp trips under mismatch"). Before the split (closing CI run of 60f6df7) the
trips spread 17.1–33.8 mV σ (lower) and 14.9–20.2 mV σ (upper), VPRE 8.7–29.7 mV σ, and the taps
29–34 mV σ at 105 °C at tt and ff. At 105 °C the taps now sit at their cold levels. The bench's core time
rose about 2.4 times, because the larger comparator pairs double ngspice's iterations a step.

## Bias under mismatch

The rbias bench (`benches/rbias.py`) takes 20 seeds on the bias cell, each with a matched line stage as
a probe, over the window and the pump's range. The VBP buffer is drawn as 24 copies of the half replica
on shared nodes, so the line's low level follows VBP within 10 mV σ (project row level_vbp). The clamp
comparators sense VBP, so the amplifier's own offset (REP − VCTRL, project row bias_offset, pending)
moves only VCTRL, which the pump's widened range carries. The copies raise the cell's power to
0.61–1.19 mW at the bottom of the window. The line's own stages add to the spread of its level against
VBP; that share is judged by the line's mismatch run ("Forward path under mismatch"). Runs: CI.

| Corner | Temp | Level − VBP σ (limit 10 mV) | REP − VCTRL, \|mean\| + 3σ | Level − VCTRL σ | τ | Cell power | Core time |
|---|---|---|---|---|---|---|---|
| tt 0.70 V | 0 °C | 9.42 mV | 85.6 mV | 26.3 mV | 0.076 ns | 0.86 mW | 27 s |
| tt 0.70 V | 105 °C | 8.72 mV | 91.0 mV | 23.8 mV | 0.097 ns | 0.86 mW | 27 s |
| ss 0.665 V | 0 °C | 9.58 mV | 87.0 mV | 26.8 mV | 0.091 ns | 0.63 mW | 27 s |
| ss 0.665 V | 105 °C | 8.78 mV | 97.4 mV | 25.0 mV | 0.108 ns | 0.61 mW | 27 s |
| ff 0.735 V | 0 °C | 9.24 mV | 84.7 mV | 25.7 mV | 0.064 ns | 1.17 mW | 29 s |
| ff 0.735 V | 105 °C | 8.73 mV | 87.7 mV | 22.3 mV | 0.085 ns | 1.19 mW | 29 s |

## Model

The model (`model/`) is a sampled loop: φ[n] = D(band, V[n]) − T, the decision is the sign of
φ + offset wrapped into ±T/2, and V[n+1] = V[n] + α·ΔV(d[n]) + (1 − α)·ΔV(d[n−1]) + leakage, with
unequal up and down steps, fine and turbo, fitted against V and band, the clamps, forced UP, the pump
off, the preset time, and four updates per CLK_L cycle. The model bench (`benches/model.py`) measures
the fits on transistors at the corner, writes them as JSON and runs the model with the RTL (cocotb,
Icarus) from reset at 2.4, 2.6, 2.8, 3.0 and 3.2 GHz; a lock with |D − T| > T/2 fails. The pump step
run gives every band and TURBO change an idle slot of its own and stops if a pump pulse overlaps one.
The latch offset is read with EN high one cycle in four, as ENF gives it, over a sweep up and back
down at 0.5 ps; the fits keep the switching point from each side and the model uses their mean. The
reference comes through the upstream buffer's 50 Ω and 20 fF, and the offset is taken at the pins.

The compare bench runs the same fits, then the whole transistor loop from where its running-clock delay
is the period (TURBO off), steps the reference period by +10 ps and, eight updates later, back by
−10 ps, with one turbo update between. The model starts from the transistors' error before each step.
The rates are least-squares slopes of the far-end error over updates 1–6 after each step, and the
agreement figure is the worse of the two. Runs: CI.

| Condition | Lock time (worst of five) | Fine step up / down at 3.2 GHz | Turbo up / down | α | Latch offset | VPRE, preset to 0.1 mV | Trips in VCTRL terms | Climb | Band 0 margin at the search level | Band at 2.4, 3.2 GHz: model / rule on transistors | Core time |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 0 °C | 0.565 µs | 1.53 / 1.57 ps | 4.21 / 4.20 ps | 1.00 | +0.95 ps | 0.178 V, 32.5 ns | 0.292 / 0.413 V | 132 mV | 125.5 ps | 4, 2 / 4, 2 | 279 s |
| tt 105 °C | 0.545 µs | 1.27 / 1.29 ps | 3.50 / 3.50 ps | 1.01 | −1.05 ps | 0.182 V, 33.3 ns | 0.281 / 0.414 V | 124 mV | 131.3 ps | 4, 3 / 4, 3 | 292 s |
| ss 0 °C | 0.552 µs | 1.76 / 1.76 ps | 4.92 / 4.77 ps | 1.01 | +1.33 ps | 0.170 V, 47.5 ns | 0.279 / 0.393 V | 123 mV | 46.8 ps | 2, 0 / 2, 0 | 319 s |
| ss 105 °C | 0.512 µs | 1.40 / 1.41 ps | 3.88 / 3.82 ps | 1.01 | −0.17 ps | 0.175 V, 49.0 ns | 0.270 / 0.394 V | 112 mV | 62.0 ps | 2, 1 / 2, 1 | 339 s |
| ff 0 °C | 0.578 µs | 1.46 / 1.56 ps | 3.98 / 3.99 ps | 1.01 | +0.12 ps | 0.186 V, 21.5 ns | 0.305 / 0.433 V | 140 mV | 175.2 ps | 6, 4 / 6, 4 | 255 s |
| ff 105 °C | 0.552 µs | 1.26 / 1.34 ps | 3.47 / 3.49 ps | 1.01 | −1.38 ps | 0.190 V, 22.1 ns | 0.289 / 0.435 V | 131 mV | 177.6 ps | 6, 5 / 6, 5 | 253 s |

Lock time limit: 3 µs (row 8), met at every condition, and the stretch aim of 1.5 µs is met too, since
only band 0 presets and climbs (the climb column) and every later band is read after one settle cycle.
Every locked D was within 2 ps of T. The band 0 margin (project row, design review C2) reads band 0 on
the fits at the one search level that the line bench also reads: the fitted lower trip, then the climb's
worst latency of 11 fitted fine steps and the N_H = 4 forced steps. The model's band and the search
rule's band on transistor first edges at the same level agree at every condition (row band_pick_equal).
The line bench's own picks, from running-clock reads, agree at every condition but one: at ss 105 °C
and 2.4 GHz it picks band 3, which reads 414.8 ps there against the period's 416.7 ps, where the first
edge reads late and the model picks band 2 (the cover gap of row 1, "Forward path"). The pump steps are
measured once at each of the pump's four current levels and given to both bands of each level. A loop
that runs and does not lock is given the run's length (12 µs) as its lock time. The deliberate pump
fault (the vpre buffer's feedback on its output, so VPRE sits at the lower tap) is caught by the pump
preset bench's nominal preset margin. Runs: the CI run of c2f7bbd.

| Corner | f | Rate +10 ps: transistors / model | Error | Rate −10 ps: transistors / model | Error | α |
|---|---|---|---|---|---|---|
| tt | 2.4 GHz | 1.625 / 1.644 ps/update | 1.2 % | −1.784 / −1.739 | 2.5 % | 1.01 |
| tt | 3.2 GHz | 1.421 / 1.427 ps/update | 0.4 % | −1.635 / −1.436 | 12.2 % | 1.01 |
| ss | 2.4 GHz | 1.402 / 1.429 ps/update | 1.9 % | −1.524 / −1.456 | 4.5 % | 1.01 |
| ss | 3.2 GHz | 1.450 / 1.464 ps/update | 1.0 % | −1.530 / −1.460 | 4.6 % | 1.01 |
| ff | 2.4 GHz | 1.601 / 1.569 ps/update | 2.0 % | −1.749 / −1.602 | 8.4 % | 1.01 |
| ff | 3.2 GHz | 1.495 / 1.490 ps/update | 0.3 % | −1.667 / −1.622 | 2.7 % | 1.01 |

Agreement limit: 20 % at both signs. The whole-core runs start from cp's own
operating point at their band and VCTRL; started from 0 V, the trim node was still slewing and the
transistor steps came out up to a fifth smaller, which had put the model 6-28 % high.

## Logic bench

`benches/logic.py` closes the RTL (Icarus) around the model with cocotb. Its cases, each printed by
name: lock from reset at 2.4, 2.8 and 3.2 GHz with the fits the model bench wrote at tt 0 °C,
ss 105 °C and ff 0 °C (`tests/cases/fits`, generated files); α = 1 and 0.7; up:down 1.33 and 0.75; a late band
below T/2 (skipped); a lock at 2T (refused); out of range and acquisition errors; a gap between bands;
the reference stopped during search, while locked and absent at reset; a period step past the range
(LOL, back to TRACK, then SEARCH after 64 updates at a clamp); relock mode; ±20 ps of drift over
10 µs; unequal steps with no false near-clamp; and five directed cases on the core alone (5 reversals
in 16 never lock, 6 do, 7 of one sign then a reversal keeps lock, 8 of one sign set a sticky LOL, 64
at a clamp search again), the search's climb (CLLO released after 1, 5 or 17 cycles, then exactly
⌈N_H/4⌉ forced cycles; no climb with CLLO low; a climb that never releases ends in error 2 after 255
cycles), lock from a preset 0.12 V below the fitted lower trip at each corner's fits, and the retry's
climb. The Icarus reset test counts outputs of `dll_logic` still unknown after
reset. A case with band 0 at the worst seed's margin at ss 0 °C, 3.2 GHz (23.3 ps, from the line mismatch run with N_H 4, on the model bench's ss 0 °C fits) must not lock with |D − T| > T/2. On the eight-band line it reads band 0 at 289 ps and band 1 late at 345 ps and locks band 0 at D − T = −1.4 ps, so it is no longer a listed miss (it locked band 3 at 2.00 T on the four-band line). Two core cases cover the eight-band search: a band change never presets, and the acquisition retry presets and climbs again. Run: CI, failures = 0, listed_misses = 0, reset_x_outputs = 0; the deliberate logic fault (loss-of-lock counter never cleared) makes the bench fail in signoff's fault check.

## Run time

Every bench prints its wall time and its core time (the CPU time of its ngspice runs, each one thread),
and CI prints both for every run with the total. CI run of 4d27e77 (fresh clone, 8 cores, every bench in
parallel), core-seconds against the lines of the run-time budget (architecture §8):

| Bench | Runs | Core time | Line | Wall time a run |
|---|---|---|---|---|
| loop | 6 | 3 415 s | 6 000 | 519–651 s |
| line_mismatch | 3 | 3 280 s | none of its own | 1 056–1 148 s |
| line | 6 | 3 008 s | 2 400 | 431–563 s |
| pump | 6 | 2 985 s | 2 400 | 480–541 s |
| compare | 6 | 1 899 s | 3 000 | 295–355 s |
| duty | 12 | 1 804 s | 3 000 | 126–174 s |
| bandstep | 6 | 1 750 s | none of its own | 171–526 s |
| ripple | 12 | 1 616 s | 2 400 with ripple_bottom | 97–180 s |
| model | 6 | 1 338 s | 2 000 | 197–268 s |
| pumpctl | 63 | 1 210 s | 2 400 | 14–43 s |
| detector | 6 | 1 120 s | 2 400 | 179–193 s |
| ripple_bottom | 6 | 720 s | in ripple's | 106–132 s |
| rbias | 6 | 212 s | 700 with pump_preset and logic | 31–38 s |
| pump_preset | 6 | 119 s | in rbias's | 13–29 s |
| duty_nominal | 3 | 99 s | none of its own | 29–36 s |
| logic | 1 | 5 s | in rbias's | 5 s |
| faults | 10 | 212 s | 2 100 | 3–41 s |

The whole of `bash .ci/run` took 3 191 s against the budget's 75 minutes (the specification aims at
30), and the benches and the fault check took 24 792 core-s against 8 core-hours (28 800). The cells
and benches are those of the CI run of 7f3728c (3 629 s, 27 972 core-s) plus the bench ripple_bottom;
the same benches took 14 % less core time in this run than in that one on the same netlists, so the
difference is the speed of the machine in each run (its load was not recorded), and the margin to the budget is taken from the slower run: 27 972 + 720 = 28 692 core-s, within the
budget with 108 to spare. The line bench's reads of the
supply and temperature box cost about what its running reads saved by taking 2 ps steps instead of
1 ps, and the model's drift ramps add about 5 core-s a point, because their fits are committed (`make
fits-box`, 3 854 core-s by hand at 30bb707). Against the four-band line's closing run (864f66f: 2 029
s, 15 855 core-s) the eight bands double the line bench's reads and the model bench's line fits, the
line mismatch run gains ss 105 °C and each seed's lock point, and the bandstep bench is new. The line,
pump and line mismatch runs are over their own lines (`signoff/pending`, bench-time).

## Plots

- `doc/img/tuning.png`: total forward delay against VCTRL for every band, from a first edge, at tt
  0.70 V 0 °C, on the four-band line (closing CI run of 60f6df7). The line bench no longer writes the
  tuning curves it was drawn from; the eight-band line's ends are in "Forward path".
- `doc/img/lock.png`: lock transient at tt, 3.2 GHz, with the logic in the loop: far-end error at each
  update and VCTRL, TURBO off and LOCKED marked, from the CI run of c2f7bbd. The first updates sit at
  band 0 with the pump off, until the core's first CLK_L edge.

Both are generated by `doc/plots.py` from the named run's files
(`python3 doc/plots.py LINE_DTOTAL_CSV UPDATES_CSV`).

## Not yet characterised

Bring-up, random jitter (.noise), the routed logic and its power, each seed's dead level, the loop with every transistor drawn on the
eight-band line, and every margin with the wire loads doubled. Row 6 (duty cycle) is built and not met,
row 1 is missed at ss, the tracking rows are missed ("Tracking over the supply and temperature box"),
and the line passes no clock above its dead levels ("Line above the window").
See `signoff/pending`.
