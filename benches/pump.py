#!/usr/bin/env python3
"""pump bench: the charge pump (cp) with the real VPRE (vpre), the line's bias (rbias) and the pulse width
of the pump control's one-shot (pumpctl), at one corner and temperature.

Mismatch: 20 fixed seeds (1..20), each a copy of the cp and vpre netlists with delvtrand drawn from a
Gaussian of sigma 15 mV for every transistor. rbias and pumpctl stay nominal (the pulse is common to UP
and DOWN).

The pump has four current levels (pumpmeas.PUMP_LEVELS, its legs B0..B2, which the core ties to the line's
B1, B3 and B5), so pump level k serves line bands 2k and 2k+1. The step figures carry the level as _b<k>.

Figures: updown_ratio_max, updown_ratio_min (worst seed, the pump's range, every pump level, fine and turbo),
clamp_margin_lo_mv (the search level's room above the lower trip: band 0's N_H fine UP steps, less the
strongest fine DOWN step), clamp_margin_hi_mv (the upper trip above the top of tuning), clamp_margin_mv (the
smaller), each the smaller of worst seed and mean - 3 sigma, trip_sigma_mv, and for information the nominal
steps, leakage per update, taps, trips, VPRE and the pulse width. With --preset (bench pump_preset):
preset_settle_ns, to 0.5 mV from VDD and from the upper trip, the nominal part's trips and margins, and
preset_count_margin_ns, the PRESET count's hold at 3.2 GHz less the worse settling.

    python3 benches/pump.py [--preset] [--corner ss_0v665_105c] [--temp 0] [--seeds 20]
"""

import argparse
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mismatch  # noqa: E402
import pumpmeas  # noqa: E402
import searchlevel  # noqa: E402
import sim  # noqa: E402

SEEDS = len(mismatch.SEEDS)  # seeds 1..20
MISMATCHED = ("cp", "vpre")
LEVELS = pumpmeas.PUMP_LEVELS   # cp's legs B0..B2 at each pump level
UPDATE = 1.25e-9          # one update at 3.2 GHz (4 reference cycles)
EDGE = 20e-12             # pulse and control edges, 0-100 %
HOLD = 5e-9               # the bench holds VCTRL and VR at a new level this long (1 kohm hold switches,
                          # ten time constants on C_loop: a 2 ns hold left VCTRL 1.4-2.0 mV short of the top)
SETTLE = 25e-9            # then lets the trim loop settle after a pump level or turbo change
SETTLE_LEVEL = 50e-9      # or at the start and after a change of level, where VR is held with VCTRL and
                          # starts off by the trim loop's offset (about 10 mV on seed 1 at tt 0 C)
LEAD = 10e-12             # a step is read from LEAD before its pulse starts ...
AFTER = 400e-12           # ... to AFTER after it
DRIFT = 3e-9              # drift fitted over this long before the UP pulse and taken out of both steps
GAP = 50e-12              # from the end of one slot's reading to the next slot's control edges
ROOM_SPAN = 0.02          # pump_preset reads the fine steps this far each side of the lower trip
TOL_PRESET = 0.5e-3
# The core holds PRESET for the PRESET count in CLK_L cycles (fref / 16), so the count is shortest in time
# at the fastest reference: 5 ns a cycle at 3.2 GHz.
CLK_L_SHORTEST = 16 / 3.2e9
PRESET_RUN = 150e-9
PRESET_AT = 5e-9           # the bench lets go of VCTRL and raises PRESET
PRESET_EDGE = 100e-12     # a 20 ps PRESET edge or steps over 20 ps stop ngspice at that edge
# Steps of at most 20 ps, by breakpoints, from the start to PRESET_NEAR past the PRESET edge, and of up to
# 200 ps while VCTRL settles. With 20 ps steps ending 1 ns past the edge, ngspice stopped at xvp.nr1m00
# (ss 0 C, 1.3 ns past the edge; tt 0 C, 1.1 ns into the start). At tt 0 C the settling reads
# 40.90 / 29.30 ns from VDD and from the trip, against 40.80 / 29.20 ns with 100 ps steps and
# 40.8 / 29.1 ns in CI at 20 ps.
PRESET_EDGE_STEP = 20e-12
PRESET_NEAR = 3e-9
PRESET_STEP_MAX = 200e-12
TRIP_SPAN = 0.08           # trip sweeps reach this far each side of the taps
TRIP_STEP = 0.001
# The trip sweeps keep only the transistors with a drain or source on these nets of cp. VBP is driven by
# the sweep and VCTRL and VR are held, so the pump's sources, switches and trim loop reach the comparators
# only through gates.
CLAMP_NETS = {"CB", "PC", "CUT", "CUO", "CUD", "HIBAD", "HIOK", "CLHI", "CLT", "CLO", "CLD", "LOOK", "CLLO"}
LEAK_RUN = 12e-9
ONESHOT_STEP = 1.5e-12    # the pump control bench's trapezoidal cap, where its one-shot reads as at 0.5 ps
VBN_LOAD = 25e-15         # gate load of the line's tails on VBN
VBP_LOAD = 25e-15
# Trapezoidal with the steps ngspice picks. The ratios carry its step error: on seed 3 at ff 0 C (the
# worst seed there) the highest ratio reads 1.465, against 1.370 with steps of at most 2.5 ps and 1.380
# with 5 ps, and reltol = 1e-4 alone reads 1.285 (runs by hand). A 5 ps cap costs about 17 times the
# run, too much for 20 seeds at six conditions in CI, so the figure is printed as it is and the
# converged one stands in the pending list. rshunt: 1 Tohm from every node to ground (0.4 pA on VCTRL)
# lets the trim loop's operating point converge.
TRAN_OPTIONS = ".option method=trap rshunt=1e12"
# Steps of up to 2 ns while the trim loop settles, with a breakpoint where each drift fit starts so that
# the fit keeps at least four points. On seed 1 at tt 0 C and ss 0 C every ratio is within 0.2 % of a
# run at 500 ps, with a third fewer points. Near each pulse the steps are set by the pulse's breakpoints
# and the truncation error, not by this cap.
STEP_MAX = 2e-9
# A run that stops ("time step too small" at VCTRL some 10 ps after a DOWN pulse ends, at ss 0 C, where
# trapezoidal integration rings on the pulse gates) runs again with trapezoidal damped toward backward
# Euler (xmu = 0.4): about as fast as the first run, and its ratios on seeds 2 and 5 at ss 0 C are
# within 3.0 % of a run with 5 ps steps, where runs with 10 ps steps are 3.9-5.6 % off. A run that
# stops again runs with steps of at most half an edge. In a step run only the pulses get them, from a
# breakpoint every RETRY_STEP from each pulse to RETRY_AFTER past its end, because the whole run at
# 10 ps took 248 s for seed 7 at ss 0 C and this one 54 s. Its ratios differ from the other runs' by up
# to 8 % (seed 1 at tt 0 C against the first run, seed 7 at ss 0 C up to 11 % against 10 ps steps).
RETRY_XMU = 0.4
RETRY_STEP = EDGE / 2
RETRY_AFTER = 200e-12
# The preset runs stop where VBP crosses the upper trip on its way down and the comparator's output
# swings (tt 0 C, 7.1 ns past the PRESET edge, blamed on vpre's node NR1M00). Caps of 50 and 100 ps
# everywhere and gear stop there too. A run that stops runs again with steps of at most RETRY_STEP from
# STOP_BEFORE before that time to STOP_AFTER after it (13.5 s, against 45 s for 10 ps steps everywhere).
STOP_BEFORE = 1e-9
STOP_AFTER = 2e-9
STOP_TRIES = 3


# NETLISTS
def cell_texts(cells):
    """{cell: subcircuit text} of the given cells, from signoff's netlist or build/netlist."""
    text = sim.netlist_text(cells)
    blocks = {m[1].lower(): m[0] for m in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text)}
    missing = [c for c in cells if c not in blocks]
    if missing:
        sys.exit(f"cells {missing} not in the netlist")
    return {c: blocks[c] for c in cells}


def cells_include(folder, texts, seed, cells, keep=None):
    """A cells file of `cells` for one seed (0 = nominal); returns its .include line. With keep, only the
    transistors of cp for which keep(line) is true stay, with the offsets they draw in the whole cell."""
    parts = [mismatch.mismatch_copy(texts[c], c, c, 1000 * seed + MISMATCHED.index(c))[0]
             if seed and c in MISMATCHED else texts[c] for c in cells]
    if keep:
        parts = ["\n".join(line for line in part.split("\n") if line[:1].upper() != "N" or keep(line))
                 if c == "cp" else part for c, part in zip(cells, parts)]
    tag = "_clamps" if keep else ""
    path = Path(folder) / f"cells_{'_'.join(cells)}{tag}_s{seed}.spice"
    path.write_text(sim.merge_parallel("\n".join(parts)) + "\n")
    return f'.include "{path}"\n'


def on_clamp_nets(line):
    """True for a transistor line of cp whose drain or source is a net of the clamp comparators."""
    nets = line.split()[1:4:2]
    return any(net.upper() in CLAMP_NETS for net in nets)


def sub_folder(folder, name):
    sub = Path(folder) / name
    sub.mkdir(exist_ok=True)
    (sub / ".spiceinit").write_text((Path(folder) / ".spiceinit").read_text())
    return sub


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5e} {v:.6g}" for t, v in points) + ")"


def breakpoints(windows, spacing=None, name="break"):
    """Deck lines for a source on a node of its own whose corners lie every `spacing` (RETRY_STEP unless
    given) across each (start, stop) window: ngspice takes a time point at every corner."""
    spacing = spacing or RETRY_STEP
    corners = []
    for start, stop in windows:
        corners += list(np.arange(start, stop + spacing / 2, spacing))
    if not corners:
        raise ValueError("no window for breakpoints")
    points = [(t, 1e-3 * (k % 2)) for k, t in enumerate(np.unique(corners))]
    return f"v{name} {name} 0 {pwl(points)}\nr{name} {name} 0 1e9\n"


def run_with_retry(folder, deck, name, windows=()):
    """One ngspice run; if it fails, again with the held level 0.2 mV higher (the trim loop's operating
    point sometimes stalls at one exact level) and trapezoidal damped (RETRY_XMU); if that fails too,
    with transient steps of at most RETRY_STEP, across the given (start, stop) windows only if any."""
    changed = re.sub(r"(?m)^(vs vs 0|vset vctrl 0) ([-+.\deE]+)$",
                     lambda m: f"{m[1]} {float(m[2]) + 2e-4:.6f}", deck)
    title, rest = changed.split("\n", 1)
    damped = f"{title}\n.option xmu={RETRY_XMU:g}\n{rest}"
    if windows:
        fine = re.sub(r"(?m)^(\.tran )", lambda m: breakpoints(windows) + m[1], changed, count=1)
        what = f"with a step of at most {RETRY_STEP * 1e12:g} ps across each pulse"
    else:
        fine = re.sub(r"(?m)^(\.tran \S+ \S+)( 0 \S+)?$", rf"\1 0 {RETRY_STEP:.3e}", changed, count=1)
        what = f"with steps of at most {RETRY_STEP * 1e12:g} ps"
    return sim.ngspice_first(folder, [(name, deck, ""), (name + "_again", damped, "damped"),
                                      (name + "_fine", fine, what)])


def run_near_stops(folder, deck, name, tries=STOP_TRIES):
    """One ngspice run; where it stops for a time step too small, again with steps of at most RETRY_STEP
    around each time it stopped, at most `tries` times."""
    windows = []
    for k in range(tries + 1):
        run = f"{name}_near{k}" if k else name
        text = re.sub(r"(?m)^(\.tran )", lambda m: breakpoints(windows, name="near") + m[1], deck, count=1) \
            if windows else deck
        try:
            return sim.ngspice(folder, text, name=run)
        except SystemExit:
            log = Path(folder) / f"{run}.log"
            found = re.search(r"Timestep too small; time = ([-+.\deE]+),", log.read_text()) if log.exists() else None
            if k == tries or not found:
                raise
            stop = float(found[1])
            windows.append((max(0.0, stop - STOP_BEFORE), stop + STOP_AFTER))
            print(f"# {run}: ngspice stopped at {stop * 1e9:.3f} ns (see {log}); running it again with steps "
                  f"of at most {RETRY_STEP * 1e12:g} ps around that time", flush=True)


def pump_instance(**sources):
    """The cp instance and its control sources: each is 0 V unless given (a value or a pwl)."""
    levels = dict(upp=0, dnp=0, turbo=0, b0=0, b1=0, b2=0, preset=0)
    unknown = set(sources) - set(levels)
    if unknown:
        raise ValueError(f"no cp control pin {sorted(unknown)}")
    levels |= sources
    lines = [f"v{net} {net} 0 {value}" for net, value in levels.items()]
    lines.append("xcp upp dnp turbo b0 b1 b2 vbn vbp preset vpre vhi vlo vctrl clhi cllo vdd 0 cp")
    return "\n".join(lines) + "\n"


def hold(level, control, trim=True):
    """The bench's 1 kohm hold of VCTRL at `level` while `control` is high, and of VR with it: on the
    same control (trim=True) or on a control of its own (trim a value or a pwl)."""
    lines = [f"vs vs 0 {level}", f"vhold hold 0 {control}", "shold vctrl vs hold 0 hold_switch"]
    if trim is True:
        lines.append("shr xcp.vr vs hold 0 hold_switch")
    elif trim is not False:
        lines += [f"vholdr holdr 0 {trim}", "shr xcp.vr vs holdr 0 hold_switch"]
    lines.append(".model hold_switch sw vt=0.5 vh=0 ron=1k roff=1e13")
    return "\n".join(lines) + "\n"


# PULSE WIDTH OF THE ONE-SHOT
def pulse_widths(c, folder, texts):
    """UPP and DNP widths (s) at VDD/2 from pumpctl driven by DONE, with Q low, then high.

    Three DONE pulses, 1 ns apart: UP, UP, DOWN. The first comes out of the start from 0 V with the
    delay chain not yet at rest, so the second UP pulse is the one measured."""
    deck = f"""* pump bench: one-shot width
{c.header()}{cells_include(folder, texts, 0, ["pumpctl"])}
vsup vdd 0 {{vdd}}
vdone done 0 pulse(0 {{vdd}} 0.6n 15p 15p 250p 1n)
vq q 0 pwl(0 0 2.1n 0 2.12n {{vdd}})
venf enf 0 0
vfu force_up 0 0
vpe pump_en 0 {{vdd}}
xpc q done enf force_up pump_en upp dnp dec0 dec1 dec2 dec3 vdd 0 pumpctl
cup upp 0 1f
cdn dnp 0 1f
.option method=trap
.tran 0.5p 3n 0 {ONESHOT_STEP * 1e12:g}p uic
.control
run
wrdata oneshot.txt v(upp) v(dnp)
.endc
"""
    sim.ngspice(folder, deck, name="oneshot")
    t, (up, dn) = pumpmeas.read_columns(Path(folder) / "oneshot.txt", 2)
    h = c.vdd / 2
    widths = []
    for v, count in ((up, 2), (dn, 1)):
        s = v > h
        rise, fall = np.nonzero(~s[:-1] & s[1:])[0], np.nonzero(s[:-1] & ~s[1:])[0]
        if len(rise) != count or len(fall) != count:
            sys.exit("one-shot: expected two UP pulses and one DOWN pulse")
        cross = lambda i: t[i] + (h - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        widths.append(cross(fall[-1]) - cross(rise[-1]))
    return widths


# LEVELS: VBN ALONG VCTRL, VPRE, CLAMP TAPS AND TRIPS
def vbn_curve(c, folder, texts):
    """VBN of the nominal rbias along VCTRL, as a function of VCTRL (volts)."""
    deck = f"""* pump bench: rbias VBN along VCTRL
{c.header()}{cells_include(folder, texts, 0, ["rbias"])}
vsup vdd 0 {{vdd}}
vset vctrl 0 {c.vdd / 2}
xrb vctrl vbp vbn vdd 0 rbias
.control
dc vset 0.1 {c.vdd - 0.05:.4f} 0.01
wrdata vbn.txt v(vbn)
.endc
"""
    sim.ngspice(folder, deck, name="vbn")
    x, (vbn,) = pumpmeas.read_columns(Path(folder) / "vbn.txt", 1)
    return lambda v: float(np.interp(v, x, vbn))


def bias_state(c, folder, texts, vctrl):
    """Node voltages of the nominal rbias alone with VCTRL at `vctrl`, {node: volts}, named as in the
    preset run (instance xrb on vctrl, vbp, vbn)."""
    deck = f"""* pump bench: rbias at rest, VCTRL {vctrl:.4f} V
{c.header()}{cells_include(folder, texts, 0, ["rbias"])}
vsup vdd 0 {{vdd}}
vset vctrl 0 {vctrl:.6f}
xrb vctrl vbp vbn vdd 0 rbias
cvbn vbn 0 {VBN_LOAD}
cvbp vbp 0 {VBP_LOAD}
.control
op
print all
.endc
"""
    log = sim.ngspice(folder, deck, name="bias_state")
    nodes = {m[1].lower(): float(m[2]) for m in re.finditer(r"(?m)^(xrb\.\S+|vbp|vbn)\s*=\s*(\S+)", log)}
    if "vbp" not in nodes or "vbn" not in nodes:
        sys.exit(f"no rbias node voltages in {folder}/bias_state.log")
    return nodes


def vpre_level(c, folder, texts, seed):
    """The seed's VPRE and its reference taps VHI and VLO, {name: volts} (vpre alone, unloaded)."""
    levels = vpre_levels(c, folder, cells_include(folder, texts, seed, ["vpre"]), name="vpre")
    return {name.lower(): volts for name, volts in levels.items()}


def tap_sources(taps, vbp=None):
    """Deck lines driving cp's VPRE, VHI and VLO at the seed's levels, and VBP if given. The step runs hold
    VBP midway between the taps, so neither clamp acts wherever VCTRL is."""
    lines = [f"vv{name} {name} 0 {taps[name]:.6f}" for name in ("vpre", "vhi", "vlo")]
    if vbp is not None:
        lines += [f"vvbp vbp 0 {vbp:.6f}", f"cvbp vbp 0 {VBP_LOAD}"]
    return "\n".join(lines) + "\n"


def mid_window(taps):
    return (taps["vhi"] + taps["vlo"]) / 2


def trips(c, folder, texts, seed, taps, vbn, clamps_only=True, anywhere=False):
    """The seed's clamp trips on VBP, cp alone on the seed's taps. One sweep of VBP runs from TRIP_SPAN
    below VLO to TRIP_SPAN above VHI, and each trip is read within TRIP_SPAN of its tap (a trip outside
    its window raises), or with `anywhere` at its comparator's one crossing of the whole sweep."""
    hi_tap, lo_tap = taps["vhi"], taps["vlo"]
    # One sweep at 1 mV costs less than an operating point and two 2 mV sweeps, because every analysis
    # starts from a fresh operating point and the points near a trip dominate, not their number.
    deck = f"""* pump bench: clamp trips, seed {seed}
{c.header()}{cells_include(folder, texts, seed, ["cp"], keep=on_clamp_nets if clamps_only else None)}
vsup vdd 0 {{vdd}}
{tap_sources(taps)}vvbn vbn 0 {vbn:.6f}
vset vbp 0 {mid_window(taps):.6f}
vctl vctrl 0 {mid_window(taps):.6f}
{pump_instance()}* VR tied to VCTRL: the trim loop plays no part in the trips and would slow every point of the sweep
vtie xcp.vr vctrl 0
.option rshunt=1e12
.control
dc vset {lo_tap - TRIP_SPAN:.4f} {hi_tap + TRIP_SPAN:.4f} {TRIP_STEP}
wrdata sweep.txt v(clhi) v(cllo)
.endc
"""
    run_with_retry(folder, deck, "trips")
    x, (clhi, cllo) = pumpmeas.read_columns(Path(folder) / "sweep.txt", 2)
    if anywhere:
        return dict(trip_hi=pumpmeas.only_trip(x, clhi, c.vdd / 2), trip_lo=pumpmeas.only_trip(x, cllo, c.vdd / 2))
    return dict(trip_hi=pumpmeas.window_trip(x, clhi, hi_tap - TRIP_SPAN, hi_tap + TRIP_SPAN, c.vdd / 2),
                trip_lo=pumpmeas.window_trip(x, cllo, lo_tap - TRIP_SPAN, lo_tap + TRIP_SPAN, c.vdd / 2))


# STEPS: ONE TRANSIENT, ONE SLOT PER CONDITION
def slot_order(conditions):
    """The conditions in the order the step run takes them: level by level, and within a level the fine
    steps from pump level 0 up, then the turbo steps from the top level down. The trim loop settles slowest
    when TURBO falls, so that happens only where the level changes and VR is held again."""
    if len(set(conditions)) != len(conditions):
        raise ValueError("repeated conditions")
    levels = list(dict.fromkeys(v for _, _, v in conditions))
    ordered = []
    for level in levels:
        ordered += sorted((c for c in conditions if c[2] == level), key=lambda c: (c[1], c[0] * (1 - 2 * c[1])))
    return ordered


def schedule(c, conditions, widths, vbn):
    """PWL sources for a run of slots, one per (pump level, turbo, vctrl) condition, taken in this order. Each
    slot sets its controls, holds VCTRL and VR at the start and when the level changes, lets go, waits
    for the trim loop to settle, then gives one UP pulse and, one update later, one DOWN pulse. Returns
    the sources and the (UP, DOWN) start times."""
    src = {k: [] for k in ("hold", "holdr", "vs", "vbn", "turbo", "b0", "b1", "b2")}
    src |= {"upp": [(0.0, 0.0)], "dnp": [(0.0, 0.0)]}
    times = []
    s = 0.0
    for k, (current, turbo, vctrl) in enumerate(conditions):
        levels_now = {"vs": vctrl, "vbn": vbn(vctrl), "turbo": c.vdd * turbo,
                      **{f"b{i}": c.vdd * LEVELS[current][i] for i in range(3)}}
        if k == 0:
            for key, value in levels_now.items():
                src[key] = [(0.0, value)]
            src["hold"] = [(0.0, 1.0), (HOLD, 1.0), (HOLD + 1e-12, 0.0)]
            src["holdr"] = list(src["hold"])
            t_up = HOLD + SETTLE_LEVEL
        else:
            new_level = vctrl != conditions[k - 1][2]
            for key, value in levels_now.items():
                last = src[key][-1][1]
                src[key] += [(s, last), (s + EDGE, value)]
            if new_level:
                pulse = [(s, 0.0), (s + 1e-12, 1.0), (s + HOLD, 1.0), (s + HOLD + 1e-12, 0.0)]
                src["hold"] += pulse
                src["holdr"] += pulse
            t_up = s + HOLD + (SETTLE_LEVEL if new_level else SETTLE)
        t_dn = t_up + UPDATE
        for key, t0, w in (("upp", t_up, widths[0]), ("dnp", t_dn, widths[1])):
            a, b = t0 - EDGE / 2, t0 + w - EDGE / 2
            src[key] += [(a, 0.0), (a + EDGE, c.vdd), (b, c.vdd), (b + EDGE, 0.0)]
        times.append((t_up, t_dn))
        s = t_dn + AFTER + GAP
    return src, times


def start_state(c, folder, texts, condition, taps, vbn):
    """Node voltages of the nominal cp at rest, {node: volts}, with VCTRL and VR held at the condition's
    level: the seeds' step runs start from them."""
    current, turbo, level = condition
    controls = {"turbo": c.vdd * turbo, **{f"b{i}": c.vdd * LEVELS[current][i] for i in range(3)}}
    deck = f"""* pump bench: cp at rest
{c.header()}{cells_include(folder, texts, 0, ["cp"])}
vsup vdd 0 {{vdd}}
{tap_sources(taps, mid_window(taps))}vvbn vbn 0 {vbn(level):.6f}
{hold(f"{level:.6f}", "1")}{pump_instance(**controls)}{TRAN_OPTIONS}
.control
op
print all
.endc
"""
    log = sim.ngspice(folder, deck, name="start_state")
    nodes = {m[1].lower(): float(m[2]) for m in re.finditer(r"(?m)^(xcp\.\S+)\s*=\s*(\S+)", log)}
    if len(nodes) < 20:
        sys.exit(f"no cp node voltages in {folder}/start_state.log")
    return nodes


def steps(c, folder, texts, seed, conditions, widths, taps, vbn, start=None, name="steps"):
    """{condition: (up, down)} step magnitudes (volts), leakage taken out, from one transient. With start
    ({node: volts}), the run's operating point is found with cp's nodes held there."""
    conditions = slot_order(conditions)
    level = conditions[0][2]
    ic = "" if not start else ".ic " + " ".join(
        [f"v({node})={volts:.6f}" for node, volts in start.items() if node != "xcp.vr"] +
        [f"v(xcp.vr)={level:.6f}", f"v(vctrl)={level:.6f}"]) + "\n"
    src, times = schedule(c, conditions, widths, vbn)
    tstop = times[-1][1] + AFTER + GAP
    deck = f"""* pump bench: steps, seed {seed}
{c.header()}{cells_include(folder, texts, seed, ["cp"])}
vsup vdd 0 {{vdd}}
* the taps at the seed's own levels, VBN as the nominal rbias gives it
{tap_sources(taps, mid_window(taps))}vvbn vbn 0 {pwl(src['vbn'])}
cvbn vbn 0 {VBN_LOAD}
{hold(pwl(src['vs']), pwl(src['hold']), pwl(src['holdr']))}{pump_instance(**{k: pwl(src[k]) for k in ("upp", "dnp", "turbo", "b0", "b1", "b2")})}{breakpoints([(t_up - DRIFT, t_up - DRIFT) for t_up, _ in times], name="drift")}{ic}{TRAN_OPTIONS}
.tran 200p {tstop:.5e} 0 {STEP_MAX:.3e}
.control
run
wrdata {name}.txt v(vctrl)
.endc
"""
    pulses = [(t0 - EDGE, t0 + w + RETRY_AFTER) for pair in times for t0, w in zip(pair, widths)]
    run_with_retry(folder, deck, name, pulses)
    t, (v,) = pumpmeas.read_columns(Path(folder) / f"{name}.txt", 1)
    out = {}
    for cond, (t_up, t_dn) in zip(conditions, times):
        leak = pumpmeas.drift_per_update(t, v, t_up - DRIFT, t_up - LEAD, 1.0)   # volts per second
        ups, downs = pumpmeas.signed_steps(t, v - leak * t, [t_up], [t_dn], LEAD, AFTER)
        out[cond] = (ups[0], downs[0])
    return out


# NOMINAL ONLY: LEAKAGE AND PRESET
def leakage(c, folder, texts, points, vbn, taps):
    """Drift of VCTRL per update (volts, signed) with no pulses, pump level 0, fine, at each VCTRL point."""
    out = {}
    for k, v0 in enumerate(points):
        deck = f"""* pump bench: leakage at {v0:.3f} V
{c.header()}{cells_include(folder, texts, 0, ["cp"])}
vsup vdd 0 {{vdd}}
{tap_sources(taps, mid_window(taps))}vvbn vbn 0 {vbn(v0):.6f}
{hold(f"{v0:.6f}", "pwl(0 1 0.1n 1 0.101n 0)", trim=False)}{pump_instance()}{TRAN_OPTIONS}
.tran 200p {LEAK_RUN:.4e}
.control
run
wrdata leak{k}.txt v(vctrl)
.endc
"""
        run_with_retry(folder, deck, f"leak{k}")
        t, (v,) = pumpmeas.read_columns(Path(folder) / f"leak{k}.txt", 1)
        out[v0] = pumpmeas.drift_per_update(t, v, 2e-9, LEAK_RUN, UPDATE)
    return out


def source_stepping_first(folder, deck, name):
    """ngspice on a deck with vpre, from source stepping first and with the default if that fails. Both
    gmin stepping methods fail on vpre and take 2700 iterations before source stepping (168 without them,
    VPRE within 20 nV on seed 1 at tt 0 C)."""
    title, rest = deck.split("\n", 1)
    return sim.ngspice_first(folder, [(name, f"{title}\n.option gminsteps=0\n{rest}", ""),
                                      (f"{name}_again", deck, "with gmin stepping")])


def vpre_levels(c, folder, include, cell="vpre", name="vpre_levels"):
    """{"VPRE", "VHI", "VLO": volts} of vpre cell `cell` (defined by the `include` lines) alone at its
    operating point."""
    deck = (f"* vpre levels: {cell}\n{c.header()}{include}vsup vdd 0 {{vdd}}\nxvp vpre vhi vlo vdd 0 {cell}\n"
            ".control\nop\nprint v(vpre) v(vhi) v(vlo)\n.endc\n")
    log = source_stepping_first(folder, deck, name)
    found = {m[1].upper(): float(m[2]) for m in re.finditer(r"(?im)^v\((vpre|vhi|vlo)\)\s*=\s*(\S+)\s*$", log)}
    if set(found) != {"VPRE", "VHI", "VLO"}:
        sys.exit(f"no vpre levels in {folder}/{name}.log")
    return found


def vpre_state(c, folder, texts):
    """Node voltages of the nominal vpre at rest, {node: volts}, for the preset run's initial conditions."""
    deck = f"""* pump bench: vpre at rest
{c.header()}{cells_include(folder, texts, 0, ["vpre"])}
vsup vdd 0 {{vdd}}
xvp vpre vhi vlo vdd 0 vpre
.control
op
print all
.endc
"""
    log = source_stepping_first(folder, deck, "vpre_state")
    nodes = {m[1].lower(): float(m[2]) for m in re.finditer(r"(?m)^(xvp\.\S+|vpre|vhi|vlo)\s*=\s*(\S+)", log)}
    if "vpre" not in nodes or len(nodes) < 5:
        sys.exit(f"no vpre node voltages in {folder}/vpre_state.log")
    return nodes


def preset_settle(c, folder, texts, start, state):
    """Time (s) for PRESET to bring VCTRL from `start` to within TOL_PRESET of where it ends, with the
    real vpre cell and the nominal rbias. The run starts from its operating point with VCTRL and VR held
    at `start`; vpre's nodes are held at `state` while that point is found."""
    ic = " ".join(f"v({node})={volts:.6f}" for node, volts in state.items())
    deck = f"""* pump bench: preset from {start:.3f} V
{c.header()}{cells_include(folder, texts, 0, ["cp", "vpre", "rbias"])}
vsup vdd 0 {{vdd}}
xvp vpre vhi vlo vdd 0 vpre
xrb vctrl vbp vbn vdd 0 rbias
cvbn vbn 0 {VBN_LOAD}
cvbp vbp 0 {VBP_LOAD}
{hold(f"{start:.6f}", f"pwl(0 1 {PRESET_AT:.4e} 1 {PRESET_AT + 1e-12:.4e} 0)")}{pump_instance(preset=f"pwl(0 0 {PRESET_AT:.4e} 0 {PRESET_AT + PRESET_EDGE:.4e} {{vdd}})", turbo="{vdd}")}* vpre's own operating point, held for the start only: the whole deck's has no solution from zero
* at 0 C, where the off stacks of its reference leave their middle nodes with no DC path
.ic {ic}
{breakpoints([(0.0, PRESET_AT + PRESET_EDGE + PRESET_NEAR)], PRESET_EDGE_STEP, "edge")}{TRAN_OPTIONS}
.tran 1p {PRESET_AT + PRESET_RUN:.4e} 0 {PRESET_STEP_MAX:.3e}
.control
run
wrdata preset.txt v(vctrl)
.endc
"""
    try:
        run_near_stops(folder, deck, "preset")
    except SystemExit:
        # With the bias cell's 24 half replicas the start from VHI found no operating point at ss 0 C; the
        # bias cell's own point at the start level is then held too, as vpre's is.
        print(f"# preset: no operating point (see {folder}/preset.log); running it again with the bias cell "
              "held at its own operating point for the start", flush=True)
        held = " ".join(f"v({node})={volts:.6f}" for node, volts in bias_state(c, folder, texts, start).items())
        run_near_stops(folder, deck.replace(f".ic {ic}\n", f".ic {ic} {held}\n", 1), "preset_bias")
    t, (v,) = pumpmeas.read_columns(Path(folder) / "preset.txt", 1)
    return pumpmeas.settle_time(t, v, PRESET_AT, TOL_PRESET)


# MAIN
def corner_from_args():
    ap = argparse.ArgumentParser(description="pump bench")
    ap.add_argument("--corner")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--seeds", type=int, default=SEEDS)
    a = ap.parse_args()
    changes = {"temp": a.temp} if a.temp is not None else {}
    c = sim.Corner(a.corner, **changes) if (a.corner or changes) else sim.Corner()
    return c, a.seeds


def search_steps():
    """N_H, the forced fine UP updates of the search after the lower comparator releases, as the logic
    resets it, rounded up to whole CLK_L cycles of four updates as the core runs it."""
    return searchlevel.forced_updates(searchlevel.reset_defaults()["N_H"])


def fine_tables(results, below):
    """Levels up to `below` and {pump level: steps} of the fine UP and DOWN steps there, for search_room.
    Only band 0 climbs and takes the N_H steps, and every later band is read at the level it leaves, so
    every pump level's UP entry is pump level 0's; the DOWN entries are each level's own."""
    fine = {cond: s for cond, s in results.items() if cond[1] == 0 and cond[2] <= below + 1e-9}
    levels = sorted({v for _, _, v in fine})
    first = pumpmeas.pump_level(0)
    up = {k: [fine[first, 0, v][0] for v in levels] for k in range(len(LEVELS))}
    down = {k: [fine[k, 0, v][1] for v in levels] for k in range(len(LEVELS))}
    return levels, up, down


def main():
    c, n_seeds = corner_from_args()
    folder = sim.run_folder(f"pump-{c.name}-t{c.temp:g}")
    print(f"# pump bench at {c.name}, {c.vdd:g} V, {c.temp:g} C; mismatch: delvtrand sigma "
          f"{mismatch.SIGMA_VT * 1e3:g} mV on every transistor of cp and vpre, seeds 1..{n_seeds}")
    texts = cell_texts(["cp", "vpre", "rbias", "pumpctl"])
    widths = pulse_widths(c, folder, texts)
    levels = pumpmeas.clamp_levels(c.vdd)
    low, high = pumpmeas.pump_range(c.vdd)
    n_h = search_steps()

    vbn = vbn_curve(c, folder, texts)
    results = {}
    for seed in range(n_seeds + 1):
        sub = sub_folder(folder, f"s{seed}")
        taps = vpre_level(c, sub, texts, seed)
        if seed == 0:
            start = start_state(c, sub, texts, (0, 0, low), taps, vbn)
        lv = dict(taps=taps, **trips(c, sub, texts, seed, taps, vbn(mid_window(taps))))
        # The seed's own lower trip is a level, so that its search room is read there
        points = [low, lv["trip_lo"], levels.top, high]

        # One step run a level, so that a run which stops is run again for its own level only
        lv["steps"] = {}
        for k, level in enumerate(points):
            conditions = [(current, turbo, float(level)) for current in range(len(LEVELS)) for turbo in (0, 1)]
            lv["steps"] |= steps(c, sub, texts, seed, conditions, widths, taps, vbn, start, f"steps{k}")
        lv["room"] = pumpmeas.search_room(*fine_tables(lv["steps"], lv["trip_lo"]), lv["trip_lo"], n_h)
        results[seed] = lv
        worst = [pumpmeas.signed_ratio(*s) for s in lv["steps"].values()]
        print(f"# seed {seed}: vpre {taps['vpre']:.4f} V, taps {taps['vlo']:.4f} / {taps['vhi']:.4f} V, "
              f"trips {lv['trip_lo']:.4f} / {lv['trip_hi']:.4f} V, search room {lv['room'] * 1e3:.1f} mV, "
              f"ratio {min(worst):.3f} to {max(worst):.3f}", flush=True)

    nominal = results.pop(0)
    sub = sub_folder(folder, "nominal")
    leak = leakage(c, sub, texts, [low, nominal["trip_lo"], levels.top, high], vbn, nominal["taps"])

    seeds = results.values()
    lo, hi = pumpmeas.worst_ratios(pumpmeas.signed_ratio(*s) for r in seeds for s in r["steps"].values())
    margin, m_lo, m_hi = pumpmeas.clamp_margin([r["room"] for r in seeds], [r["trip_hi"] for r in seeds],
                                               levels.top)
    for (current, turbo, v), (up, dn) in nominal["steps"].items():
        tag = f"{'turbo' if turbo else 'fine'}_b{current}_v{round(v * 1000):03d}"
        sim.emit(f"up_mv_{tag}", up * 1e3)
        sim.emit(f"dn_mv_{tag}", dn * 1e3)
    for v, drift in leak.items():
        sim.emit(f"leak_mv_per_update_v{round(v * 1000):03d}", drift * 1e3, "{:.3g}")
    sim.emit("pulse_up_ps", widths[0] * 1e12)
    sim.emit("pulse_dn_ps", widths[1] * 1e12)
    sim.emit("range_lo_v", low)
    sim.emit("range_hi_v", high)
    sim.emit("vpre_v", nominal["taps"]["vpre"])
    sim.emit("vlo_v", nominal["taps"]["vlo"])
    sim.emit("vhi_v", nominal["taps"]["vhi"])
    sim.emit("clamp_lo_v", nominal["trip_lo"])
    sim.emit("clamp_hi_v", nominal["trip_hi"])
    sim.emit("top_v", levels.top)
    sim.emit("search_steps", n_h, "{:d}")
    sim.emit("vpre_sigma_mv", pumpmeas.spread([r["taps"]["vpre"] for r in seeds]) * 1e3)
    sim.emit("trip_lo_sigma_mv", pumpmeas.spread([r["trip_lo"] for r in seeds]) * 1e3)
    sim.emit("trip_hi_sigma_mv", pumpmeas.spread([r["trip_hi"] for r in seeds]) * 1e3)
    sim.emit("trip_sigma_mv", max(pumpmeas.spread([r[k] for r in seeds]) for k in ("trip_lo", "trip_hi")) * 1e3)
    # VPRE is on VCTRL and the lower trip on VBP, so this room must also hold the bias error
    sim.emit("preset_room_mv", pumpmeas.low_tail([r["trip_lo"] - r["taps"]["vpre"] for r in seeds]) * 1e3)
    sim.emit("clamp_margin_lo_mv", m_lo * 1e3)
    sim.emit("clamp_margin_hi_mv", m_hi * 1e3)
    sim.emit("clamp_margin_mv", margin * 1e3)
    sim.emit("updown_ratio_max", hi)
    sim.emit("updown_ratio_min", lo)
    below = [pumpmeas.signed_ratio(*s) for r in seeds for (_, _, v), s in r["steps"].items() if v < levels.vhi]
    sim.emit("updown_ratio_max_below_vhi", max(below))
    sim.emit("updown_ratio_min_below_vhi", min(below))


def preset_hold(settle, count):
    """The PRESET count against a settling time (s): the cycles the core holds PRESET for the count (at
    least three), the cycles the settling needs, and the hold and its margin over the settling (s), all at
    the fastest reference."""
    if not (math.isfinite(settle) and settle > 0) or int(count) != count or count < 0:
        raise ValueError(f"settling {settle} s or PRESET count {count} not usable")
    cycles = searchlevel.RULES.preset_cycles(count)
    hold = cycles * CLK_L_SHORTEST
    return {"cycles": cycles, "needed": math.ceil(settle / CLK_L_SHORTEST), "hold": hold, "margin": hold - settle}


def main_preset():
    """Bench pump_preset: the preset settling alone, nominal, from VDD and from the upper trip, and the
    nominal part's clamp margins, each trip at its comparator's one crossing of the sweep. The worse
    settling is held against the PRESET count of the logic's reset values, at 3.2 GHz."""
    c, _ = corner_from_args()
    folder = sim.run_folder(f"pump_preset-{c.name}-t{c.temp:g}")
    texts = cell_texts(["cp", "vpre", "rbias", "pumpctl"])
    levels = pumpmeas.clamp_levels(c.vdd)
    sub = sub_folder(folder, "s0")
    taps = vpre_level(c, sub, texts, 0)
    vbn = vbn_curve(c, sub, texts)
    found = trips(c, sub, texts, 0, taps, vbn(mid_window(taps)), anywhere=True)

    # Fine steps of every pump level on each side of the lower trip, for the search room
    widths = pulse_widths(c, sub, texts)
    around = [found["trip_lo"] - ROOM_SPAN, found["trip_lo"] + ROOM_SPAN]
    start = start_state(c, sub, texts, (0, 0, around[0]), taps, vbn)
    fine = {}
    for k, level in enumerate(around):
        fine |= steps(c, sub, texts, 0, [(current, 0, level) for current in range(len(LEVELS))], widths, taps, vbn,
                      start, f"steps{k}")
    room = pumpmeas.search_room(*fine_tables(fine, around[1]), found["trip_lo"], search_steps())
    sim.emit("vpre_v", taps["vpre"])
    sim.emit("clamp_lo_v", found["trip_lo"])
    sim.emit("clamp_hi_v", found["trip_hi"])
    sim.emit("clamp_margin_nominal_lo_mv", room * 1e3)
    sim.emit("clamp_margin_nominal_hi_mv", (found["trip_hi"] - levels.top) * 1e3)
    sim.emit("clamp_margin_nominal_mv", min(room, found["trip_hi"] - levels.top) * 1e3)
    sim.emit("preset_margin_nominal_mv", (found["trip_lo"] - taps["vpre"] - pumpmeas.BIAS_SPREAD) * 1e3)

    state = vpre_state(c, sub_folder(folder, "preset"), texts)
    from_vdd = preset_settle(c, sub_folder(folder, "preset_vdd"), texts, c.vdd, state)
    from_hi = preset_settle(c, sub_folder(folder, "preset_vhi"), texts, found["trip_hi"], state)
    sim.emit("preset_from_vdd_ns", from_vdd * 1e9)
    sim.emit("preset_from_vhi_ns", from_hi * 1e9)
    sim.emit("preset_settle_ns", max(from_vdd, from_hi) * 1e9)

    held = preset_hold(max(from_vdd, from_hi), searchlevel.reset_defaults()["PRESET_COUNT"])
    sim.emit("preset_count_cycles", held["cycles"], "{:d}")
    sim.emit("preset_count_needed", held["needed"], "{:d}")
    sim.emit("preset_hold_ns", held["hold"] * 1e9)
    sim.emit("preset_count_margin_ns", held["margin"] * 1e9)


if __name__ == "__main__":
    started = time.time()
    if "--preset" in sys.argv:
        sys.argv.remove("--preset")
        main_preset()
    else:
        main()
    sim.emit_times(started)
