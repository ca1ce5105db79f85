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
| REFP, REFN | in | differential reference, 0.35 V common mode, 0.4 V p-p per side, 25 ps 20–80 % at the source; every bench drives it through the upstream buffer's 50 Ω per side with 20 fF of wire and pin at each pin |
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
| cp | 261 | steered up and down sources into VR between pulses; a trim loop holds VR at VCTRL by moving the down current; turbo legs; clamp comparators with full-swing CLHI and CLLO; PRESET switch; 500 fF to VDD |
| vpre | 73 | VDD minus a VGS/R drop, buffered by a unity-gain amplifier (≤ 2 kΩ output), the preset level |
| salatch | 48 | StrongARM latch on FB, 390 Ω and 3.5 fF on each reference input, input pair as 8 devices a side, SR latch, completion (DONE) |
| tspc_div4 (× 2) | 30 | TSPC ÷4, self-starting; ENF = one-cycle window on CK's falling edge |
| pumpctl | 84 | decision to one pump pulse, a one-shot of fixed width from DONE; DEC shift register of the raw decision |
| d2s | 16 | differential to CMOS |
| clkbuf | 8 | tapered inverters to the spine |
| spine | — | 5-section RC ladder, 50 Ω and 150 fF (corner parameters) |

The loop is 839 transistors (counted in the netlists); the vpre cell is outside it in the benches, which drive VPRE through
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
25 ps short of lock. The run stops 10 CLK_L cycles after LOCKED, at most 80 updates. The time step
is T/200 of the run's own reference. Runs: CI.

| Corner | f | Preset band / start | Lock (RTL / bench count) | Static error | Dither p-p | Power | Reversals in 16 | Step | Far-end edge |
|---|---|---|---|---|---|---|---|---|---|
| tt 0.70 V 25 °C | 3.2 GHz | 2 / −22.7 ps | 23 / 18 | −2.80 ps | 2.27 ps | 0.987 mW | 15 | 1.19 ps | 9.1 ps |
| tt 0.70 V 25 °C | 2.4 GHz | 3 / −26.9 ps | 20 / 17 | −2.83 ps | 1.94 ps | 0.861 mW | 15 | 1.18 ps | 9.2 ps |
| ss 0.665 V 105 °C | 3.2 GHz | 0 / −16.4 ps | 16 / 15 | −2.78 ps | 2.46 ps | 0.688 mW | 14 | 1.21 ps | 13.3 ps |
| ss 0.665 V 105 °C | 2.4 GHz | 2 / +32.8 ps | 20 / 18 | −2.69 ps | 2.24 ps | 0.723 mW | 12 | 1.07 ps | 13.3 ps |
| ff 0.735 V 0 °C | 3.2 GHz | 3 / −26.8 ps | 19 / 17 | −1.91 ps | 2.34 ps | 1.186 mW | 11 | 1.11 ps | 6.5 ps |
| ff 0.735 V 0 °C | 2.4 GHz | 3 / −33.3 ps | 20 / 19 | −2.06 ps | 3.05 ps | 0.857 mW | 11 | 1.33 ps | 6.5 ps |

Every run reached lock and held it to the end (LOCKED from the RTL, no loss of lock), with one latch
evaluation per 4 cycles. Limits: static error ±10 ps (row 2), dither ≤ 4 ps (row 4), power ≤ 2 mW at
typical and 3.2 GHz (row 7); reversals ≥ 6 (design review R1). The RTL declares lock one CLK_L cycle
(four updates) after the bench's own 6-in-16 count, because DEC reaches it a cycle late. The first
updates of each run are at band 0 with the pump off: the core holds its reset outputs until its first
CLK_L edge, then applies the preset band. The ss 2.4 GHz run starts late (+32.8 ps), not early: at
release the preset has not settled (VCTRL 45 mV above VPRE at the first update, past the lock point). The far-end edge at ss is above the plan's 8 ps
(design review R7, open). The static error moved by about −2 ps from the previous round, with the
latch's later sampling instant (wire loads on its tail and drains, design review A11).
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
at 3.2 GHz, the reference late, each net loaded as the core level loads it. Seed group 0 is the nominal
cells; groups 1–4 are seeds 1–20 of `delvtrand` (σ = 15 mV on every transistor of the four cells), five
copies on one drive in one transient a group. Seven updates with FORCE_UP give 7 UP pulses, 0 DOWN
and 7 raw late decisions in DEC0; three free updates give 3 DOWN pulses; 0 DEC captures differ from
the last four raw decisions; 0 pulses with PUMP_EN = 0; one evaluation per 4 cycles and no ENF edge
while FB is high (design review S3, R2). Every one of these holds on the nominal copy and on the worst
seed at tt, ss and ff. The runs integrate with gear at steps of at most 3 ps; at ff, seed groups 1, 3
and 4 stopped at a divider node and ran again with trapezoidal at 1.5 ps, which reads the one-shot
0.5–1.5 ps shorter and the idle level higher (Design failures, "Pump control under mismatch"). Runs: CI.

| Corner | One-shot, nominal | Over seeds: mean (σ), range | Worst UP − DOWN width in one copy | Idle level, nominal / worst seed | Wall time, nominal / a group |
|---|---|---|---|---|---|
| tt | 80.0 ps | 80.5 ps (2.5 ps), 76.9–84.2 ps | 2.0 ps | 27.2 / 28.0 mV | 40 / 268–302 s |
| ss | 119.6 ps | 120.4 ps (3.8 ps), 114.9–126.2 ps | 3.2 ps | 28.8 / 32.1 mV | 41 / 191–202 s |
| ff | 58.7 ps | 58.2 ps (1.8 ps), 55.5–61.3 ps | 1.4 ps | 21.1 / 28.9 mV | 42 / 193–517 s |

The first divider self-starts in any of its four phases, and the seeds cover all four. The pump bench
keeps pump control nominal, so its up:down ratio leaves out the UP − DOWN width difference above.

## Pump under mismatch

Pump bench (`benches/pump.py`): 20 fixed seeds (1–20) of `delvtrand`, σ = 15 mV on every transistor of
cp and vpre; the up:down ratio is the worst over the seeds, over the window in every band, fine and
turbo. The clamp margin is the nearest trip outside the window (VPRE to the top), the smaller of the
worst seed and the mean less 3σ. Preset settling (`pump_preset`) is to 0.5 mV with the real vpre, from
VDD and from the upper trip. Runs: CI.

| Corner | Temp | Up:down max | Up:down min | Clamp margin | VPRE (σ) | Trips, nominal | Pulse | Preset from VDD / trip |
|---|---|---|---|---|---|---|---|---|
| tt 0.70 V | 0 °C | 1.270 | 0.775 | 4.3 mV | 0.298 V (7.7 mV) | 0.232 / 0.478 V | 77 ps | 40.8 / 29.1 ns |
| tt 0.70 V | 105 °C | 1.184 | 0.825 | 12.7 mV | 0.325 V (17.8 mV) | 0.254 / 0.493 V | 86 ps | 38.7 / 29.6 ns |
| ss 0.665 V | 0 °C | 1.247 | 0.778 | 0.7 mV | 0.284 V (7.8 mV) | 0.221 / 0.457 V | 109 ps | 61.1 / 44.9 ns |
| ss 0.665 V | 105 °C | 1.143 | 0.827 | 4.6 mV | 0.289 V (8.5 mV) | 0.227 / 0.457 V | 119 ps | 58.5 / 45.2 ns |
| ff 0.735 V | 0 °C | **1.465** | 0.888 | 7.8 mV | 0.313 V (7.3 mV) | 0.245 / 0.502 V | 58 ps | 27.0 / 18.9 ns |
| ff 0.735 V | 105 °C | 1.298 | **0.662** | 21.8 mV | 0.369 V (23.1 mV) | 0.289 / 0.533 V | 65 ps | 25.0 / 19.1 ns |

Limits (project rows): up:down within 0.75–1.33, clamp margin ≥ 0, preset settling ≤ 80 ns (the
logic's PRESET count of 16 CLK_L cycles at 200 MHz). Both clamp comparators have a second gain stage,
so every seed trips. The ratio misses at ff: the nominal part is at 1.10–1.16 at ff 0 °C, set by the
charge the sources put on the switch nodes while both the pulse and the steering switch are open as a
pulse ends (four recorded attempts, Design failures, "Pump under mismatch, second round"). The ratios
carry the transient's own error: the worst seed at ff 0 °C reads 1.465 here and 1.37 with steps of at
most 2.5 ps, and at ss 0 °C a 40 ns settling slot reads up to 8 % higher than the bench's 25 ns (runs by
hand). At ss 0 °C seven step runs stopped ngspice and ran again with trapezoidal damped, and one of
them once more with 10 ps steps (649 s for that condition).

## Bias under mismatch

The rbias bench (`benches/rbias.py`) takes 20 seeds on the bias cell, each with a matched line stage as
a probe, over the window. The landed cell is kept: REP − VCTRL is 84.6–97.4 mV at |mean| + 3σ over
corners and temperatures (σ 25.8–27.6 mV) against the project row's 19.5 mV, and the line's low level
spreads 23–29 mV σ. Settling meets τ ≤ 0.3 ns everywhere (0.030–0.050 ns). A split amplifier that met
0 °C but not 105 °C was built and not kept (Design failures, "Bias amplifier under mismatch"). Runs: CI.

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

| Condition | Lock time (worst of five) | Fine step up / down at 3.2 GHz | Turbo up / down | α | Latch offset | Preset to 0.1 mV | Band 0 margin at the search level |
|---|---|---|---|---|---|---|---|
| tt 0 °C | 0.926 µs | 1.29 / 1.40 ps | 3.58 / 3.66 ps | 1.01 | +0.75 ps | 47.9 ns | 127.9 ps |
| tt 105 °C | 1.018 µs | 1.08 / 1.11 ps | 2.91 / 2.97 ps | 1.02 | −0.25 ps | 46.3 ns | 120.0 ps |
| ss 0 °C | 0.832 µs | 1.64 / 1.61 ps | 4.59 / 4.56 ps | 1.00 | +1.25 ps | 72.2 ns | 43.4 ps |
| ss 105 °C | 0.838 µs | 1.31 / 1.73 ps | 3.62 / 3.43 ps | 1.01 | −0.25 ps | 70.3 ns | 53.1 ps |
| ff 0 °C | 0.898 µs | 1.13 / 1.25 ps | 3.08 / 3.17 ps | 1.01 | +0.25 ps | 31.5 ns | 180.5 ps |
| ff 105 °C | 0.892 µs | 1.00 / 1.03 ps | 2.57 / 2.69 ps | 1.02 | −0.75 ps | 29.9 ns | 162.6 ps |

Lock time limit: 3 µs (row 8; stretch 1.5 µs), met at every condition. Every locked D was within 2 ps of
T. The band 0 margin (project row, design review C2) reads band 0 on the fits where the first search
reads it: VCTRL falls from VDD under PRESET for the logic's BIAS_WAIT and PRESET counts, then rises by
N_H fitted fine steps. The delays are first-edge ones, which a running clock shortens, so this margin
errs low against the line bench's. A loop that runs and does not lock is given the run's length (12 µs)
as its lock time. The deliberate pump fault (the lower clamp string on VDD) gives 12 µs at all six
conditions in the fault check of the closing CI run.

| Corner | f | Start error | Rate, transistors | Rate, model | Error | α |
|---|---|---|---|---|---|---|
| tt | 3.2 GHz | −1.9 ps | 1.223 ps/update | 1.225 ps/update | 0.2 % | 1.01 |
| tt | 2.4 GHz | −4.0 ps | 1.213 | 1.218 | 0.4 % | 1.01 |
| ss | 3.2 GHz | −2.9 ps | 1.269 | 1.287 | 1.4 % | 1.01 |
| ss | 2.4 GHz | −3.1 ps | 1.332 | 1.346 | 1.1 % | 1.01 |
| ff | 3.2 GHz | −4.1 ps | 1.118 | 1.133 | 1.4 % | 1.01 |
| ff | 2.4 GHz | −10.1 ps | 1.363 | 1.301 | 4.5 % | 1.01 |

Agreement limit: 20 %, met at every corner and both frequencies. The whole-core runs start from cp's own
operating point at their band and VCTRL; started from 0 V, the trim node was still slewing and the
transistor steps came out up to a fifth smaller, which had put the model 6-28 % high.

## Logic bench

`benches/logic.py` closes the RTL (Icarus) around the model with cocotb. Its 31 cases, each printed by
name: lock from reset at 2.4, 2.8 and 3.2 GHz with the fits the model bench wrote at tt 0 °C,
ss 105 °C and ff 0 °C (`tests/cases/fits`, generated files); α = 1 and 0.7; up:down 1.33 and 0.75; a late band
below T/2 (skipped); a lock at 2T (refused); out of range and acquisition errors; a gap between bands;
the reference stopped during search, while locked and absent at reset; a period step past the range
(LOL, back to TRACK, then SEARCH after 64 updates at a clamp); relock mode; ±20 ps of drift over
10 µs; unequal steps with no false near-clamp; and five directed cases on the core alone (5 reversals
in 16 never lock, 6 do, 7 of one sign then a reversal keeps lock, 8 of one sign set a sticky LOL, 64
at a clamp search again). The Icarus reset test counts outputs of `dll_logic` still unknown after
reset. Run: CI, failures = 0 (31 of 31 cases pass), reset_x_outputs = 0; the deliberate logic fault (loss-of-lock counter never cleared) makes the bench fail in signoff's fault check.

## Run time

Wall time of each bench run in the closing CI run (8 cores, all benches in parallel): loop 1035–1298 s,
compare 448–476 s, pump 414–492 s and 649 s at ss 0 °C, line 192–323 s, model 178–250 s, pumpctl
40–42 s for the nominal cells and 191–517 s a seed group, pump_preset 61–98 s, rbias 20–30 s, logic
10 s; the fault check took 395 s. The whole of `bash .ci/run` took 2960 s. The run before it, of
commit eab98a6 with the same benches, took 2647 s, and one of commit 572ec9d (pump control in four
groups at trapezoidal 1.5 ps, the nominal cells in group 1) took 3753 s with other runs of this round
on the machine for part of the time; its line and loop runs took 1.4–1.6 times as long as in the
eab98a6 run, so the machine's speed was not the same. Each bench's `minutes` is at least twice its
wall time here.

## Plots

- `doc/img/tuning.png`: total forward delay against VCTRL for every band, from a first edge.
- `doc/img/lock.png`: lock transient at tt, 3.2 GHz, with the logic in the loop: far-end error at each
  update and VCTRL, TURBO off and LOCKED marked.

Both are generated by `doc/plots.py` from the named run's files; the lock transient is from `make loop`
on a fresh clone of commit aa7ac7e. The cells, the loop bench and the logic are unchanged since, and
the closing CI run's tt 3.2 GHz loop prints the same figures.

## Not yet characterised

Detector offset under mismatch, supply ripple, duty cycle under mismatch, bring-up, random jitter
(.noise), the routed logic and its power, and every margin with the wire loads doubled. See
`signoff/pending`.
