# Deskew DLL datasheet

A zero-delay-buffer deskew DLL for one channel's clock spine, 2.4–3.2 GHz, ASAP7 predictive models,
0.7 V ±5 %, 0–105 °C. The receiver, line, converter, buffer and spine sit inside the loop, so the
spine's far end lands on the reference's next rising edge. Pre-layout: every figure is from schematic
netlists in ngspice, or from the loop model where it says so, and names the run that made it. The runs
named "CI" are the closing run of `bash .ci/run` on a fresh clone (8 cores); its per-row table is
`build/signoff/deskew_dll/spec/table.md` after a run. Power figures are the analog loop's; the logic's
is not included until the flow reports it. Open items are in `signoff/pending`.

## Ports of the core (`netlist/dll_core.spice`)

| Port | Dir | Function |
|---|---|---|
| REFP, REFN | in | differential reference at the pins, 0.35 V common mode, 0.4 V p-p per side, 25 ps 20–80 % |
| FAR | out | the spine's far end (CLKOUT); it returns to the latch and dividers through an RC (200 Ω, 6 fF) |
| B0, B1, B2 | in | band, thermometer (band k: B0..B(k−1) high), four bands |
| TURBO | in | 1: turbo pump step (acquisition), 0: fine step (locked) |
| FORCE_UP | in | 1: every pump pulse is UP; the decisions on DEC stay raw |
| PUMP_EN | in | 0: no pump pulse |
| PRESET, VPRE | in | PRESET = 1 pulls VCTRL to VPRE; in the product VPRE comes from the `vpre` cell |
| VCTRL | inout | control voltage on the loop capacitor (500 fF, tied to VDD) |
| CLK_L | out | logic clock, FAR ÷ 16 (150–200 MHz) |
| DEC0..DEC3 | out | the last four raw decisions, 1 = late, DEC0 newest |
| CLHI, CLLO | out | clamp status: VCTRL at the upper (UP blocked) or lower (DOWN blocked) trip |
| VDD, VSS | | supply |

## Blocks

| Cell | Devices | What it is |
|---|---|---|
| rx | 7 | symmetric-load differential pair on the line's bias |
| dstage (× 11) | 31 | symmetric-load stage with three switched band capacitors per output |
| rbias | 14 | replica half-stage and amplifier (VBN sets the replica's low level to VCTRL), VBP from a half replica, VBN floor |
| cp | 257 | steered up and down sources into VR between pulses; a trim loop holds VR at VCTRL by moving the down current; turbo legs; clamp comparators with full-swing CLHI and CLLO; PRESET switch; 500 fF to VDD |
| vpre | 73 | VDD minus a VGS/R drop, buffered by a unity-gain amplifier (≤ 2 kΩ output), the preset level |
| salatch | 38 | StrongARM latch on FB, SR latch, completion (DONE) |
| tspc_div4 (× 2) | 30 | TSPC ÷4, self-starting; ENF = one-cycle window on CK's falling edge |
| pumpctl | 84 | decision to one pump pulse, a one-shot of fixed width from DONE; DEC shift register of the raw decision |
| d2s | 16 | differential to CMOS |
| clkbuf | 8 | tapered inverters to the spine |
| spine | — | 5-section RC ladder, 50 Ω and 150 fF (corner parameters) |

The loop is 825 transistors; the vpre cell is outside it in the benches, which drive VPRE through
2 kΩ to preset by rule.

The pump's clamp window and VPRE are a fixed drop below VDD, so they move with VCTRL's own reference
(the loop capacitor is tied to VDD). At 0.70 V the window the line is read over is 0.30–0.42 V
(`benches/pumpmeas.py`: VPRE = VDD − 0.40 V, top = VDD − 0.28 V); the clamps trip outside it
(0.230 and 0.483 V at tt 0 °C, model bench, CI). Each pump pulse is a one-shot of 58 ps (ff 0 °C) to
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
| SEARCH | per band: PRESET for the PRESET count, ⌈N_H/4⌉ cycles of FORCE_UP with fine steps, one idle cycle, 8 decisions with the pump off | first late band after an early one (the highest early band is kept); no early band: error 1 |
| ACQUIRE | chosen band preset again and forced up by N_H, then TURBO and FORCE_UP | first late decision; ACQ_LIMIT updates without one: next band once, then error 2 |
| TRACK | turbo steps | ≥ 6 reversals among the last 16 updates (history cleared on entry); 64 of one sign with the matching clamp status: SEARCH |
| LOCKED | fine steps, LOCKED = 1 | 8 updates of one sign: LOL (sticky), TRACK |

A band whose delay is below T/2 reads late at its search level and is skipped, so the search never
starts acquisition toward a lock at 2T. In relock mode the core goes from IDLE straight to TRACK with
the BAND register and the present VCTRL.

Ports of `dll_logic` (parameters NBANDS = 4, WATCHDOG = 64):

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
| 0x1 | BAND | RW | [1:0] band for relock | 0 |
| 0x2 | PRESET_COUNT | RW | [7:0] CLK_L cycles | 16 |
| 0x3 | BIAS_WAIT | RW | [7:0] CLK_L cycles | 16 |
| 0x4 | N_H | RW | [7:0] forced updates, rounded up to fours | 20 |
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
25 ps short of lock. The run stops 10 CLK_L cycles after LOCKED, at most 80 updates. Steps are at
most 1.56 ps. Runs: CI.

| Corner | f | Preset band / start | Lock (RTL / bench count) | Static error | Dither p-p | Power | Reversals in 16 | Step | Far-end edge |
|---|---|---|---|---|---|---|---|---|---|
| tt 0.70 V 25 °C | 3.2 GHz | 2 / −22.7 ps | 19 / 15 | −1.19 ps | 2.50 ps | 0.982 mW | 12 | 1.20 ps | 9.1 ps |
| tt 0.70 V 25 °C | 2.4 GHz | 3 / −27.1 ps | 20 / 17 | −0.86 ps | 1.99 ps | 0.857 mW | 15 | 1.22 ps | 9.1 ps |
| ss 0.665 V 105 °C | 3.2 GHz | 0 / −16.4 ps | 16 / 15 | −0.36 ps | 2.57 ps | 0.684 mW | 12 | 1.21 ps | 13.3 ps |
| ss 0.665 V 105 °C | 2.4 GHz | 2 / +32.7 ps | 20 / 17 | −0.43 ps | 2.30 ps | 0.719 mW | 13 | 1.09 ps | 13.3 ps |
| ff 0.735 V 0 °C | 3.2 GHz | 3 / −26.8 ps | 19 / 17 | −0.69 ps | 2.31 ps | 1.183 mW | 11 | 1.10 ps | 6.5 ps |
| ff 0.735 V 0 °C | 2.4 GHz | 3 / −33.4 ps | 20 / 19 | −0.80 ps | 2.95 ps | 0.855 mW | 11 | 1.32 ps | 6.5 ps |

Every run reached lock and held it to the end (LOCKED from the RTL, no loss of lock), with one latch
evaluation per 4 cycles. Limits: static error ±10 ps (row 2), dither ≤ 4 ps (row 4), power ≤ 2 mW at
typical and 3.2 GHz (row 7); reversals ≥ 6 (design review R1). The RTL declares lock one CLK_L cycle
(four updates) after the bench's own 6-in-16 count, because DEC reaches it a cycle late. The first
updates of each run are at band 0 with the pump off: the core holds its reset outputs until its first
CLK_L edge, then applies the preset band. The ss 2.4 GHz run started late (+32.7 ps), not early: the
preset by rule misjudged that band's lock point. The far-end edge at ss is above the plan's 8 ps
(design review R7, open).
## Forward path

Line bench (`benches/line.py`): band ends with a running clock, the lower ends and the search level at
T_min and the upper ends at T_max, over the pump's window. Where the line passes no clock at the top of
the window (band 3, and band 2 at ss 0 °C) the upper end is read at the highest grid level that
passes, given in brackets. Runs: CI.

| Corner | Temp | Cover margin | Overlap | Band 0 margin | Headroom | D_min–D_max by band (ps) | 3.2 GHz lock |
|---|---|---|---|---|---|---|---|
| tt 0.70 V | 0 °C | 22.1 ps | 71.6 % | 129.3 ps | 22.1 ps | 163–343, 214–481, 285–660, 374–609 (0.38 V) | band 2, 0.317 V |
| tt 0.70 V | 105 °C | 21.1 ps | 41.6 % | 127.3 ps | 21.1 ps | 165–250, 215–339, 283–461, 367–603 | band 2, 0.333 V |
| ss 0.665 V | 0 °C | 20.1 ps | 50.7 % | 70.5 ps | 20.1 ps | 222–471, 292–651, 391–623 (0.345 V), 505–837 (0.345 V) | band 1, 0.279 V |
| ss 0.665 V | 105 °C | 20.3 ps | 39.8 % | 66.8 ps | 20.3 ps | 226–340, 295–463, 389–620, 498–666 (0.345 V) | band 0, 0.365 V |
| ff 0.735 V | 0 °C | 38.2 ps | 71.8 % | 169.8 ps | 38.2 ps | 123–254, 160–355, 211–493, 274–655 | band 3, 0.359 V |
| ff 0.735 V | 105 °C | 32.4 ps | 41.8 % | 168.3 ps | 43.8 ps | 124–185, 160–251, 208–339, 269–449 | band 3, 0.379 V |

Limits: cover margin ≥ 0 and overlap ≥ 10 % (specification, row 1), band 0 margin ≥ 20 ps (project
row, design review R3 and C2). The band 0 margin reads band 0 at VPRE plus h = 20 ps. Line and bias
power at the 3.2 GHz lock point is 0.40 mW at tt 0 °C.

## Pump control

Pump control bench (`benches/pumpctl.py`): latch, both dividers and pump control on an ideal FB clock
at 3.2 GHz, the reference late. Seven updates with FORCE_UP give 7 UP pulses, 0 DOWN and 7 raw late
decisions in DEC0; seven free updates give 7 DOWN pulses; 0 DEC captures differ from the last four raw
decisions; 0 pulses with PUMP_EN = 0; one evaluation per 4 cycles and no ENF edge while FB is high, at
tt, ss and ff (design review S3, R2). The one-shot pulse is 79.1 ps (tt), 118.9 ps (ss) and 57.4 ps
(ff). Runs: CI.

## Pump under mismatch

Pump bench (`benches/pump.py`): 20 fixed seeds (1–20) of `delvtrand`, σ = 15 mV on every transistor of
cp and vpre; the up:down ratio is the worst over the seeds, over the window in every band, fine and
turbo. The clamp margin is the nearest trip outside the window (VPRE to the top), the smaller of the
worst seed and the mean less 3σ. Preset settling (`pump_preset`) is to 0.5 mV with the real vpre, from
VDD and from the upper trip. Runs: CI.

| Corner | Temp | Up:down max | Up:down min | Clamp margin | VPRE (σ) | Trips, nominal | Pulse | Preset from VDD / trip |
|---|---|---|---|---|---|---|---|---|
| tt 0.70 V | 0 °C | 1.270 | 0.775 | 21.9 mV | 0.298 V (7.8 mV) | 0.229 / 0.482 V | 77 ps | 61.5 / 37.9 ns |
| tt 0.70 V | 105 °C | 1.184 | 0.824 | 38.4 mV | 0.325 V (16.7 mV) | 0.246 / 0.507 V | 86 ps | 48.0 / 35.1 ns |
| ss 0.665 V | 0 °C | no figure | no figure | no figure | | | | **130.3** / 81.0 ns |
| ss 0.665 V | 105 °C | 1.143 | 0.827 | 26.7 mV | 0.289 V (8.5 mV) | 0.219 / 0.465 V | 119 ps | 76.5 / 55.2 ns |
| ff 0.735 V | 0 °C | **1.465** | 0.888 | 13.7 mV | 0.313 V (7.0 mV) | 0.241 / 0.508 V | 58 ps | 31.2 / 18.4 ns |
| ff 0.735 V | 105 °C | no figure | no figure | no figure | | | | no figure |

Limits (project rows): up:down within 0.75–1.33, clamp margin ≥ 0, preset settling ≤ 80 ns (the
logic's PRESET count of 16 CLK_L cycles at 200 MHz). At ss 0 °C ngspice stops in the nominal step run;
at ff 105 °C the upper comparator does not trip in one seed, and the preset run stops at vpre's edge.
The ratio misses at ff 0 °C, where the nominal part is already at 1.16 with the short pulse.

## Bias under mismatch

The rbias bench (`benches/rbias.py`) takes 20 seeds on the bias cell, each with a matched line stage as
a probe, over the window. The landed cell is kept: REP − VCTRL is 84.6–97.4 mV at |mean| + 3σ over
corners and temperatures (σ 25.8–27.6 mV) against the project row's 19.5 mV, and the line's low level
spreads 23–29 mV σ. Settling meets τ ≤ 0.3 ns everywhere (0.030–0.050 ns). A split amplifier that met
0 °C but not 105 °C was built and not kept (`doc/failures.md`). Runs: CI.

## Model

The model (`model/`) is a sampled loop: φ[n] = D(band, V[n]) − T, the decision is the sign of
φ + offset wrapped into ±T/2, and V[n+1] = V[n] + α·ΔV(d[n]) + (1 − α)·ΔV(d[n−1]) + leakage, with
unequal up and down steps, fine and turbo, fitted against V and band, the clamps, forced UP, the pump
off, the preset time, and four updates per CLK_L cycle. The model bench (`benches/model.py`) measures
the fits on transistors at the corner, writes them as JSON and runs the model with the RTL (cocotb,
Icarus) from reset at 2.4, 2.6, 2.8, 3.0 and 3.2 GHz; a lock with |D − T| > T/2 fails. The compare
bench runs the same fits, then the whole transistor loop from lock (TURBO off) and the model from the
same point through a +10 ps step of the reference period; the rates are least-squares slopes of the
far-end error over updates 1–6. Runs: CI.

| Condition | Lock time (worst of five) | Fine step up / down at 3.2 GHz | Turbo up / down | α | Latch offset | Preset |
|---|---|---|---|---|---|---|
| tt 0 °C | 0.926 µs | 1.28 / 1.39 ps | 3.56 / 3.65 ps | 1.02 | −0.25 ps | 59.4 ns |
| ss 105 °C | 0.852 µs | 1.31 / 1.72 ps | 3.62 / 3.43 ps | 1.02 | −1.25 ps | 74.2 ns |

Lock time limit: 3 µs (row 8; stretch 1.5 µs). The other four conditions gave no figure: at tt 105 °C
and ff 0 °C the fits' preset run stops at the pump's PBIAS, at ss 0 °C the preset does not settle
within 100 ns, and at ff 105 °C band 0's fitted table does not reach the delay band 1's search reading
asks for. Every locked D was within 1.1 ps of T.

| Corner | f | Rate, transistors | Rate, model | Error | α |
|---|---|---|---|---|---|
| tt | 3.2 GHz | 1.157 ps/update | 1.230 ps/update | 6.3 % | 1.03 |
| tt | 2.4 GHz | 1.088 | 1.262 | 16.0 % | 1.03 |
| ss | 3.2 GHz | 1.095 | 1.283 | 17.2 % | 1.02 |
| ss | 2.4 GHz | 1.049 | 1.341 | **27.8 %** | 1.02 |
| ff | both | no figure (the fits' preset run stops) | | | |

Agreement limit: 20 %. The model is faster than the transistors at every point; at ss 2.4 GHz it misses.
## Logic bench

`benches/logic.py` closes the RTL (Icarus) around the model with cocotb. Its 28 cases, each printed by
name: lock from reset at 2.4, 2.8 and 3.2 GHz with the fits the model bench wrote at tt 0 °C and
ss 105 °C (`tests/cases/fits`, generated files); α = 1 and 0.7; up:down 1.33 and 0.75; a late band
below T/2 (skipped); a lock at 2T (refused); out of range and acquisition errors; a gap between bands;
the reference stopped during search, while locked and absent at reset; a period step past the range
(LOL, back to TRACK, then SEARCH after 64 updates at a clamp); relock mode; ±20 ps of drift over
10 µs; unequal steps with no false near-clamp; and five directed cases on the core alone (5 reversals
in 16 never lock, 6 do, 7 of one sign then a reversal keeps lock, 8 of one sign set a sticky LOL, 64
at a clamp search again). The Icarus reset test counts outputs of `dll_logic` still unknown after
reset. Run: CI, failures = 0 (28 of 28 cases pass), reset_x_outputs = 0; the deliberate logic fault (loss-of-lock counter never cleared) makes the bench fail in signoff's fault check.

## Run time

Wall time of each bench run in the closing CI run (8 cores, all benches in parallel): loop 1219–1821 s
(the ff and tt 2.4 GHz runs longest), compare 397–480 s, pump 548–670 s, line 226–422 s, model
265–275 s, pumpctl 200–211 s, pump_preset 91–106 s, rbias 30–38 s, logic 9 s. Runs that stopped early
print no wall time. The whole of `bash .ci/run` took 2317 s. Each bench's `minutes` is at least twice
its wall time here.

## Plots

- `doc/img/tuning.png`: total forward delay against VCTRL for every band, from a first edge.
- `doc/img/lock.png`: lock transient at tt, 3.2 GHz, with the logic in the loop: far-end error at each
  update and VCTRL, TURBO off and LOCKED marked.

Both are generated by `doc/plots.py` from the named run's files.

## Not yet characterised

Detector offset under mismatch, supply ripple, duty cycle under mismatch, bring-up, random jitter
(.noise), the routed logic and its power, and every margin with the wire loads doubled. See
`signoff/pending`.
