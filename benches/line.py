#!/usr/bin/env python3
"""line bench: forward-path delay D_total(band, VCTRL) and the band search's cover of 2.4-3.2 GHz.

Forward path REFP/REFN -> rx -> vcdl (rbias + 11 dstage, bands on B0..B6) -> d2s -> clkbuf -> spine far end,
on the corner from sim.Corner().  D_total = far end's rising VDD/2 crossing - reference's rising differential
zero crossing.

Band ends and the search reads, each a running reference from rest: every band's lower end at the lower
trip and its delay at the search level at T_min, and its upper end at the top of tuning at T_max (at a
lower level where the line passes no clock there); the delay of edge SETTLE_EDGES is used, tracked from the
run's own first edge (architecture §7). The search level is the lower trip on VBP, mapped to VCTRL through
the bias cell's sweep, plus the climb's worst latency and N_H fine steps at each band's fine step on the
pump at the trip (searchlevel). Dead level: each band's highest VCTRL on a DEAD_GRID grid through the upper
trip plus 3 sigma up to VDD that passes a running clock at T_min and at T_max; VDD is tried for every band,
the heaviest band is bisected, and the others are bisected only where they fail just above it.

Tracking: the bands the search picks here over T_min..T_max are read again at the other corners of the
supply and temperature box (0.665 and 0.735 V, 0 and 105 C) at this process, each corner in its own window
(its trips and top of tuning through its own bias sweep), as the ends are read here. track_margin_ps is the
least distance of a lock point to its band's ends there, over the periods, with the band picked here.

Figures: cover_margin_ps, overlap_pct, overlap_ps, band0_margin_ps, headroom_ps, ratio_max, dmin_b<k>_ps,
dmax_b<k>_ps, dmax_b<k>_v, search_ps_b<k>, track_margin_ps, track_room_low_ps, track_room_high_ps,
track_drift_min_ps, track_drift_max_ps, band_line_2g4, band_line_3g2, top_reach_ps, top_3sigma_ps,
top_margin_ps, rx_delay_ps, clocked_shift_ps, dead_b<k>_v, dead_margin_mv, dead_margin_trip_mv,
vdd_dead_bands, search_v (band 0), search_v_b<k>, search_trip_v, search_steps, search_step_mv_b0, floor_v,
top_v.

With --mismatch (bench line_mismatch), 20 seeds of the receiver, bias and line, each instance its own
draw, read at the seed's own search level: band0_margin_ps_worst, top_reach_ps_worst, top_dead_seeds,
lock_dead_seeds (seeds whose line passes no clock at its lock point at T_min or T_max in the band its search
picks, or that have no lock point), search_v_nominal, search_steps; with --dead also dead_margin_mv_worst
and vdd_dead_seeds.
"""

import re
import sys
import time
from pathlib import Path

import numpy as np

# Added only where missing, so the model package at the root keeps its place ahead of benches/model.py
if str(Path(__file__).resolve().parent) not in sys.path:
    sys.path.insert(0, str(Path(__file__).resolve().parent))
import mismatch  # noqa: E402
import pump  # noqa: E402
import pumpmeas  # noqa: E402
import searchlevel  # noqa: E402
import sim  # noqa: E402

BANDS = pumpmeas.BANDS
H_PS = 20.0               # h: the top band must reach T_max + h (architecture §3, R4)
T_MIN_PS, T_MAX_PS = 312.5, 416.7
N_PERIODS = 41            # periods checked for cover, T_MIN..T_MAX
SETTLE_EDGES = 1          # reference edges before the one that is timed with a running clock
T0 = 40e-12               # reference edge start
STEP = "0.5p"             # max time step: edges are timed
# With a running clock 2 ps steps read every end within 0.3 ps of 1 ps ones (ss 105 C, crossings
# interpolated) in two thirds of the time.
STEP_CLOCKED = "2p"       # max time step with a running clock
# A running read takes its first edge from its own run. Its guess sets only the run's length, and a run
# that ends before the timed edge is run again from the first edge it found.
GUESS_STEP = 1.19         # first-edge delay of a band against the band below it, for the guesses
GUESS_SPARE = 1.1
TRACK = 1 / 3             # an edge must arrive within this share of a period of the edge before it
TOP_FALLBACKS = 3         # levels below the top, evenly down to the lower trip, for an upper end at T_max
TOP_SLOPE_DV = 0.010      # the top band's slope at its top, for the 3 sigma estimate of its reach
# The top band's 3 sigma at its top, estimated from the line's level against VBP (the rbias bench's
# level_vbp, 8.7-9.6 mV sigma, taken as 10 mV) times the slope at the top, and the stages' own spread,
# about 4 % of the delay (the line mismatch run, band 0 at ss 0 C). The mismatch run reads the seeds.
LEVEL_SIGMA_V = 0.010
STAGE_SIGMA = 0.04
# The dead-level grid holds the upper trip plus 3 sigma itself, so the sign of the margin is exact. On
# a grid this coarse a dead level reads up to 20 mV low, never high.
DEAD_GRID = 0.020
DEAD_PERIODS = (7, 6)     # reference periods at T_MIN, then at T_MAX, in one transient
DEAD_CHECKED = 3          # the last periods of each part that must carry a full-swing far-end edge
# Far-end edges at 5 ps steps lie within 2 ps of those at 2 ps (tt 0 C, band 3, 0.40-0.42 V), at 0.55 of
# the run time. The search reads only whether each edge is there.
STEP_DEAD = "5p"
# 3 sigma of the upper trip is taken as 60 mV until the pump bench measures it on the new comparators.
TRIP_3SIGMA = 0.060
# Supply and temperature corners of the box over which the loop must track (design review S1)
BOX = [(0.665, 0.0), (0.665, 105.0), (0.735, 0.0), (0.735, 105.0)]
BOX_SPARE = 1.4           # a band's first edge at another corner of the box against here, at most


def clamp_range(c):
    """The VCTRL window the pump holds the loop in at this corner's supply: VPRE (the search floor and lowest
    lock point) to the top of the line's tuning, fixed drops below VDD."""
    return pumpmeas.lock_window(c.vdd)


def search_level(c, folder):
    """VCTRL at which the search reads each band (searchlevel.Level), on the nominal part: the lower trip on
    VBP, mapped to VCTRL through the bias cell's sweep, then the climb's latency and N_H at each band's
    fine UP step measured on the pump at the trip."""
    return window(c, folder)[0]


def window(c, folder):
    """The nominal part's search level (searchlevel.Level) and the VCTRL levels the pump clamps to: the
    lower trip, the top of tuning and the upper trip, each the VCTRL that puts VBP on it (the trips as the
    comparators read them)."""
    trip_v, top, trip_hi, vpre, (x, vbn) = window_levels(c, folder)
    found = searchlevel.level(trip_v, fine_steps(c, folder, trip_v, x, vbn), start_v=vpre)
    return found, trip_v, top, trip_hi


def window_levels(c, folder):
    """The lower trip, the top of tuning and the upper trip in VCTRL, VPRE, and the bias sweep (VCTRL, VBN)."""
    cells = sim.netlist_text(["rx", "dstage", "rbias", "cp", "vpre"])
    levels = pumpmeas.clamp_levels(c.vdd)
    x, vbp, vbn = bias_curve(c, folder, sim.cells_include(folder, ["rx", "dstage", "rbias"]), "rbias", "search")
    lo_trip, hi_trip, on_vbp, vpre = trips(c, folder, cells, 0, float(np.interp(levels.top, x, vbn)))
    mapped = (lambda level: vctrl_for(x, vbp, level)) if on_vbp else (lambda level: level)
    return mapped(lo_trip), vctrl_for(x, vbp, levels.top), mapped(hi_trip), vpre, (x, vbn)


def fine_steps(c, folder, v, bias_v, bias_vbn):
    """Each band's fine UP step (mV) of the nominal pump with VCTRL at v: the pump bench's step run, one
    slot for each of the pump's current levels, with VBN from the bias sweep (bias_v, bias_vbn) and the
    one-shot's pulse widths, mapped to the bands."""
    sub = pump.sub_folder(folder, "steps")
    texts = pump.cell_texts(["cp", "vpre", "pumpctl"])
    vbn = lambda level: float(np.interp(level, bias_v, bias_vbn))
    widths = pump.pulse_widths(c, sub, texts)
    taps = pump.vpre_level(c, sub, texts, 0)
    start = pump.start_state(c, sub, texts, (0, 0, v), taps, vbn)
    levels = range(len(pumpmeas.PUMP_LEVELS))
    got = pump.steps(c, sub, texts, 0, [(k, 0, v) for k in levels], widths, taps, vbn, start, "fine")
    return searchlevel.band_steps([got[(k, 0, v)][0] * 1e3 for k in levels])


def deck_head(c, folder, period=None, schedule=None, copies=None, low=None):
    """The forward path's deck up to its analysis: a first edge at T0, with `period` (s) a reference
    running from T0, or with `schedule` a reference running through its (period, count) parts. With
    `copies`, (text, names) of seeded cells, the receiver and line are those copies. `low` is the line's
    low level in the first guess of the operating point (the window's floor if not given)."""
    vlo = c.params["ref_vcm"] - c.params["ref_vpp"] / 2
    vhi = c.params["ref_vcm"] + c.params["ref_vpp"] / 2
    ramp = c.params["ref_t2080"] / 0.6          # 0-100 % of a linear edge with that 20-80 % time
    if schedule is not None:
        ref = sim.reference(*clock_pwl(vlo, vhi, T0, ramp, schedule)[:2])
    elif period is None:
        ref = sim.reference(f"pwl(0 {vlo} {T0} {vlo} {T0 + ramp} {vhi})", f"pwl(0 {vhi} {T0} {vhi} {T0 + ramp} {vlo})")
    else:
        ref = sim.reference(f"pulse({vlo} {vhi} {T0} {ramp} {ramp} {period / 2 - ramp} {period})",
                            f"pulse({vhi} {vlo} {T0} {ramp} {ramp} {period / 2 - ramp} {period})")
    cells = ["rx", "dstage", "rbias", "d2s", "clkbuf"]
    text = "* line bench: forward path delay\n" + c.header() + sim.cells_include(folder, cells)
    names = {"rx": "rx", "vcdl": "vcdl"}
    if copies is not None:
        path = Path(folder) / f"copies_{copies[1]['vcdl']}.spice"
        path.write_text(copies[0] + "\n")
        text += f'.include "{path}"\n'
        names = copies[1]
    text += f'.include "{sim.ROOT / "netlist" / "vcdl.spice"}"\n'
    text += f'.include "{sim.ROOT / "netlist" / "spine.spice"}"\n'
    text += f"""
* separate supplies: line + bias (vddl), receiver (vddr), converter + buffer (vddo)
vddl vddl 0 {{vdd}}
vddr vddr 0 {{vdd}}
vddo vddo 0 {{vdd}}
vctrl vctrl 0 {clamp_range(c)[0]}
{band_sources()}{ref}xrx refp refn rxp rxn vbp vbn vddr 0 {names["rx"]}
xline rxp rxn lp ln vctrl vbp vbn {band_nets()} vddl 0 {names["vcdl"]}
eld ldif 0 lp ln 1
erd rdif 0 rxp rxn 1
"""
    text += "xd2s lp ln se vddo 0 d2s\nxbuf se near vddo 0 clkbuf\nxsp near far 0 spine\n"
    # With the reference low the converter's output is low. Holding it there for the operating point
    # lets the buffer's stages start from the rails: without it the operating point fails (NaN) at
    # 0 C, where gmin and source stepping pass the whole chain through its trip point.
    text += ".ic v(se)=0 v(near)=0 v(far)=0\n"
    # and a first guess for the line's nodes in the same state (REFP low: every stage's P side low,
    # N side high): without it the operating point still failed at tt 0 C at some points.
    inner = sorted(set(re.findall(r"\b(l\d+[pn])\b", (sim.ROOT / "netlist" / "vcdl.spice").read_text())))
    low = clamp_range(c)[0] if low is None else low
    guess = {"rxp": low, "rxn": c.vdd, "lp": low, "ln": c.vdd}
    guess |= {f"xline.{n}": low if n.endswith("p") else c.vdd for n in inner}
    text += ".nodeset " + " ".join(f"v({n})={v:g}" for n, v in guess.items()) + "\n"
    text += ".option method=trap\n"
    return text, vlo, vhi, ramp


def clocked_head(c, folder, period, copies=None, low=None):
    """deck_head with the reference running at `period` (s) from T0."""
    head, _, _, ramp = deck_head(c, folder, period, copies=copies, low=low)
    return head, ramp


def run_deck(folder, text, name):
    """ngspice on one deck; where its operating point fails, once more with 1 Tohm from every node to ground.

    Neither deck alone starts at every point: the shunt cured band 2 below VPRE at ss 0 C (model bench's
    table) and broke the sweep at ss 0 C that starts without it."""
    def shunted():
        out = text.replace(".option method=trap\n", ".option method=trap rshunt=1e12\n", 1)
        if out == text:
            sys.exit(f"{name}: no options line to add the shunt to")
        return out
    return sim.ngspice_first(folder, [(name, text, ""),
                                      (f"{name}_shunt", shunted, "with a 1 Tohm shunt on every node")])


def start_deck(folder, text, name):
    """run_deck with the operating point found by source stepping first.

    Source stepping reaches the same operating point as gmin stepping (within 2 uV, ss 0 C, band 0 at the
    lower trip) in 0.7 s against 1.9 s, a third of a short read. Where it fails the deck runs as
    run_deck runs it."""
    fast = text.replace(".option method=trap\n", ".option method=trap gminsteps=0\n", 1)
    if fast == text:
        return run_deck(folder, text, name)
    try:
        return sim.ngspice(folder, fast, name=name)
    except SystemExit:
        print(f"# {name}: ngspice stopped with source stepping (see {folder}/{name}.log); running it again "
              "with gmin stepping", flush=True)
        return run_deck(folder, text, f"{name}_gmin")


def band_levels(c, band):
    """Volts on B0..B6 in band `band`."""
    return [c.vdd * k for k in pumpmeas.band_lines(band)]


def band_nets():
    return " ".join(f"b{k}" for k in range(BANDS - 1))


def band_sources():
    return "".join(f"vb{k} b{k} 0 0\n" for k in range(BANDS - 1))


def band_alters(c, band):
    """ngspice alter commands that set the band lines for band `band`."""
    return [f"alter vb{k} dc={v}" for k, v in enumerate(band_levels(c, band))]


def crossing(t, y, level, after):
    """First rising crossing of level after time `after` (linear interpolation), or None."""
    idx = np.nonzero((t[:-1] >= after) & (y[:-1] < level) & (y[1:] >= level))[0]
    if len(idx) == 0:
        return None
    i = idx[0]
    return t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


def rising_crossings(t, y, level):
    """Every rising crossing of level (linear interpolation)."""
    a, b = y[:-1] - level, y[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def settled_delay(far_edges, ref_edges, k, guess, period):
    """Delay of reference edge k to the far-end edge nearest ref_edges[k] + guess (all in seconds).

    The guess is the first-edge delay. A running clock moves the delay by far less than a quarter period;
    more than that means a lost or an extra edge, which raises."""
    if k >= len(ref_edges) or not len(far_edges):
        raise ValueError("no reference or far-end edge to time")
    target = ref_edges[k] + guess
    far = far_edges[np.argmin(np.abs(far_edges - target))]
    if abs(far - target) > period / 4:
        raise ValueError(f"far-end edge {far:.4g} s is {abs(far - target) * 1e12:.1f} ps from where reference "
                         f"edge {k} should arrive")
    return far - ref_edges[k]


def step_runs(c, folder, points, tstop, name, step=None, copies=None, low=None):
    """One ngspice run: a first-edge transient for each (band, vctrl); returns {(band, v): (D_path, D_rx)}."""
    step = step or STEP
    head, vlo, vhi, ramp = deck_head(c, folder, copies=copies, low=low)
    tref = T0 + ramp / 2
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    files = []
    for i, (band, v) in enumerate(points):
        b = band_levels(c, band)
        stop = f"v(far) > {0.9 * c.vdd:.4f}"
        f = f"{name}_{i}.dat"
        files.append(f)
        ctl += [f"alter vctrl dc={v:.5f}", *band_alters(c, band),
                f"stop when {stop}", f"tran {step} {tstop:.4g} 0 {step}", "delete all",
                f"wrdata {f} v(far) v(ldif) v(rdif)", "destroy all"]
    ctl += [".endc", ".end"]
    start_deck(folder, head + "\n".join(ctl) + "\n", name)
    out = {}
    for (band, v), f in zip(points, files):
        d = np.loadtxt(Path(folder) / f, skiprows=1, ndmin=2)
        t = d[:, 0]
        trx = crossing(t, d[:, -1], 0.0, tref)
        tend = crossing(t, d[:, 1], c.vdd / 2, tref)
        out[(band, v)] = (None if tend is None else (tend - tref) * 1e12,
                          None if trx is None else (trx - tref) * 1e12)
    return out


def point_runs(c, folder, head, points, step, tstop_of, name):
    """One ngspice run of the deck `head`: a transient for each (band, vctrl) in turn, to tstop_of(band, v)
    (s) at steps of at most `step`; returns the wrdata file of v(far) of each, in order."""
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    files = []
    for i, (band, v) in enumerate(points):
        b = band_levels(c, band)
        f = f"{name}_{i}.dat"
        files.append(f)
        ctl += [f"alter vctrl dc={v:.5f}", *band_alters(c, band),
                f"tran {step} {tstop_of(band, v):.5g} 0 {step}", f"wrdata {f} v(far)", "destroy all"]
    ctl += [".endc", ".end"]
    start_deck(folder, head + "\n".join(ctl) + "\n", name)
    return files


def clocked_runs(c, folder, points, period, guesses, name, lost_ok=False, step=STEP_CLOCKED, copies=None,
                 low=None):
    """One ngspice run: the reference running at `period` (s) for each (band, vctrl); returns {(band, v): D}
    in ps, the delay of reference edge SETTLE_EDGES. `guesses` holds the first-edge delays (ps). With
    lost_ok, a point where the line does not pass the clock gives None instead of an error."""
    head, ramp = clocked_head(c, folder, period, copies, low)
    ref = T0 + ramp / 2 + period * np.arange(SETTLE_EDGES + 1)
    files = point_runs(c, folder, head, points, step,
                       lambda band, v: ref[-1] + guesses[(band, v)] * 1e-12 + period / 4, name)
    out = {}
    for (band, v), f in zip(points, files):
        d = np.loadtxt(Path(folder) / f, skiprows=1, ndmin=2)
        far = rising_crossings(d[:, 0], d[:, 1], c.vdd / 2)
        try:
            out[(band, v)] = settled_delay(far, ref, SETTLE_EDGES, guesses[(band, v)] * 1e-12, period) * 1e12
        except ValueError as e:
            if not lost_ok:
                raise ValueError(f"band {band}, VCTRL {v:.3f} V, period {period * 1e12:.1f} ps: {e}") from e
            out[(band, v)] = None
    return out


class ShortRun(Exception):
    """The run ended before the timed edge could arrive: first holds the delay of the first edge that came
    through (s, None where none did) and timed the reference edge to be timed."""

    def __init__(self, first, timed):
        super().__init__("run too short for the timed edge")
        self.first, self.timed = first, timed


def running_delay(far, ref, period, t_end, k=SETTLE_EDGES, wait=None, anchor=None):
    """(delay of the timed reference edge, delay of the first edge that came through) in seconds from the
    far end's rising crossings of a run with the reference running from rest; None where an edge is lost.

    The first far-end edge answers reference edge 0, or with `anchor` (s, the first edge from rest) the
    reference edge that puts it nearest the anchor: a slow line can swallow its first pulses. The edge
    timed is k edges after that one. Each later edge must arrive within TRACK of a period of where the
    edge before it puts it, so a running clock may settle by more than a quarter period over a few edges.
    A run that ends too early raises ShortRun; one with no far-end edge `wait` (s, FIRST_STOP unless given)
    after reference edge 0 has lost the clock."""
    wait = FIRST_STOP if wait is None else wait
    far, ref = np.asarray(far, float), np.asarray(ref, float)
    after = far[far > ref[0]]
    if not len(after):
        if t_end >= ref[0] + wait:
            return None, None
        raise ShortRun(None, k)
    start = 0 if anchor is None else int(np.clip(np.round((after[0] - ref[0] - anchor) / period), 0, None))
    first = delay = after[0] - ref[start]
    if anchor is not None and abs(first - anchor) > TRACK * period:
        return None, first
    timed = start + k
    for j in range(start + 1, timed + 1):
        if j >= len(ref):
            raise ShortRun(first, timed)
        target = ref[j] + delay
        if target + TRACK * period > t_end:
            raise ShortRun(first, timed)
        edge = far[np.argmin(np.abs(far - target))]
        if abs(edge - target) > TRACK * period:
            return None, first
        delay = edge - ref[j]
    return delay, first


def running_reads(c, folder, points, period, guesses, name, step=STEP_CLOCKED, copies=None, low=None,
                  spare=GUESS_SPARE):
    """Delay (ps) of reference edge SETTLE_EDGES with the reference running at `period` (s), and the first
    edge's (ps), for each (band, vctrl): {(band, v): (settled or None, first or None)}, None where the
    line passes no clock. `guesses` (ps) set each run's length. A first edge that lands off its guess by
    more than TRACK of a period is placed by a first edge from rest (step_runs); a run too short is run
    again from the first edge it found, or to FIRST_STOP past reference edge 0 where it found none."""
    head, ramp = clocked_head(c, folder, period, copies, low)
    ref = T0 + ramp / 2 + period * np.arange(MAX_EDGES)
    out, todo, lengths, anchors = {}, list(points), {}, {}
    for p in points:
        if guesses[p] is None:
            lengths[p] = ref[0] + FIRST_STOP + 1e-12
            continue
        # a line slower than a period may swallow its first pulses, so its run waits for later edges
        later = min(int(guesses[p] * 1e-12 // period), MAX_EDGES - 1 - SETTLE_EDGES)
        lengths[p] = ref[SETTLE_EDGES + later] + spare * guesses[p] * 1e-12 + TRACK * period + 1e-12
    for attempt in range(3):
        if not todo:
            break
        files = point_runs(c, folder, head, todo, step, lambda band, v: lengths[(band, v)],
                           name if not attempt else f"{name}_{attempt}")
        waves = {p: np.loadtxt(Path(folder) / f, skiprows=1, ndmin=2) for p, f in zip(todo, files)}
        crossings = {p: rising_crossings(d[:, 0], d[:, 1], c.vdd / 2) for p, d in waves.items()}
        odd = [p for p in todo if p not in anchors and guesses[p] is not None and len(crossings[p])
               and crossings[p][crossings[p] > ref[0]].size
               and abs(crossings[p][crossings[p] > ref[0]][0] - ref[0] - guesses[p] * 1e-12) > TRACK * period]
        if odd:
            rest = step_runs(c, folder, odd, FIRST_STOP, f"{name}_{attempt}_rest", step, copies, low)
            anchors |= {p: None if rest[p][0] is None else rest[p][0] * 1e-12 for p in odd}
        again = []
        for p in todo:
            if p in anchors and anchors[p] is None:
                out[p] = (None, None)
                continue
            try:
                settled, first = running_delay(crossings[p], ref, period, waves[p][-1, 0],
                                               anchor=anchors.get(p))
                out[p] = tuple(None if d is None else d * 1e12 for d in (settled, first))
            except ShortRun as short:
                if attempt == 2 or short.timed >= MAX_EDGES:
                    out[p] = (None, None if short.first is None else short.first * 1e12)
                    continue
                lengths[p] = ref[0] + FIRST_STOP + 1e-12 if short.first is None else \
                    ref[short.timed] + short.first + period / 2
                again.append(p)
        todo = again
    return out


MAX_EDGES = 12            # reference edges a running read may wait for
FIRST_STOP = 3e-9         # the longest first edge any band is waited for


def log_guess(v, v0, d0, v1, d1):
    """Delay at v on the straight line through two points of log(delay) against VCTRL."""
    if v1 == v0:
        return d0
    return float(d0 * (d1 / d0) ** ((v - v0) / (v1 - v0)))


def band_reads(c, folder, floor, top, volts):
    """Every band's running reads: the lower end with the reference at T_min at the lower trip, the delay
    at the search level `volts` (one a band) at T_min, and the upper end at T_max at the top of tuning,
    or where the line passes no clock there, at the highest of TOP_FALLBACKS levels below it that passes.
    Returns {"low", "search", "high", "high_v", "first_low", "first_high", "rx"} of lists by band."""
    bands = range(BANDS)
    start = step_runs(c, folder, [(0, floor)], FIRST_STOP, "first_b0", STEP_CLOCKED)[(0, floor)]
    if start[0] is None:
        sys.exit(f"band 0: no far-end edge within {FIRST_STOP * 1e9:g} ns at the lower trip")
    low = running_reads(c, folder, [(b, floor) for b in bands], T_MIN_PS * 1e-12,
                        {(b, floor): start[0] * GUESS_STEP ** b for b in bands}, "ends_tmin")
    first_low = [low[(b, floor)][1] or start[0] * GUESS_STEP ** b for b in bands]

    # The top of band 0 sets the guesses of the others' tops.
    top0 = running_reads(c, folder, [(0, top)], T_MAX_PS * 1e-12, {(0, top): 1.5 * first_low[0]}, "ends_tmax_b0")
    ratio = (top0[(0, top)][1] or 1.5 * first_low[0]) / first_low[0]
    high = top0 | running_reads(c, folder, [(b, top) for b in bands if b], T_MAX_PS * 1e-12,
                                {(b, top): first_low[b] * ratio * 1.02 ** b for b in bands if b}, "ends_tmax")
    high_v = {b: top for b in bands if high[(b, top)][0] is not None}
    first_high = {b: high[(b, top)][1] for b in bands}
    for k in range(1, TOP_FALLBACKS + 1):
        # a band with no lower end has no overlap to read, so its upper end is not looked for lower down
        lost = [b for b in bands if b not in high_v and low[(b, floor)][0] is not None]
        if not lost:
            break
        v = top - k * (top - floor) / TOP_FALLBACKS
        guesses = {(b, v): log_guess(v, floor, first_low[b], top, first_high[b] or ratio * first_low[b])
                   for b in lost}
        got = running_reads(c, folder, list(guesses), T_MAX_PS * 1e-12, guesses, f"ends_tmax_{v * 1e3:.0f}mv")
        for (b, _), (d, _) in got.items():
            if d is not None:
                high[(b, v)], high_v[b] = got[(b, v)], v

    # The search level lies above the lower trip, so a band whose lower end reads T_max or more (or no
    # clock) reads late at every period and is not read there.
    guesses = {(b, v): log_guess(v, floor, first_low[b], top, first_high[b] or ratio * first_low[b])
               for b, v in zip(bands, volts) if low[(b, floor)][0] is not None and low[(b, floor)][0] < T_MAX_PS}
    search = running_reads(c, folder, list(guesses), T_MIN_PS * 1e-12, guesses, "search_tmin")
    return {"low": [low[(b, floor)][0] for b in bands],
            "search": [search.get((b, v), (None,))[0] for b, v in zip(bands, volts)],
            "high": [high[(b, high_v[b])][0] if b in high_v else None for b in bands],
            "high_v": [high_v.get(b) for b in bands],
            "first_low": [low[(b, floor)][1] for b in bands],
            "first_high": [first_high[b] for b in bands],
            "rx": start[1]}


def clock_pwl(vlo, vhi, start, ramp, schedule):
    """PWL values of the reference pair running through `schedule`, (period, count) parts in turn, with
    the first rising edge starting at `start`. Returns (vp, vn, mid-points of the rising edges)."""
    t, points, edges = start, [(0.0, vlo)], []
    for period, count in schedule:
        if ramp >= period / 2 or count < 1:
            raise ValueError(f"no clock of {count} periods of {period:.4g} s with {ramp:.4g} s edges")
        for _ in range(int(count)):
            points += [(t, vlo), (t + ramp, vhi), (t + period / 2, vhi), (t + period / 2 + ramp, vlo)]
            edges.append(t + ramp / 2)
            t += period
    points.append((t, vlo))
    swap = vlo + vhi
    vp = "pwl(" + " ".join(f"{x:.6g} {y:.6g}" for x, y in points) + ")"
    vn = "pwl(" + " ".join(f"{x:.6g} {swap - y:.6g}" for x, y in points) + ")"
    return vp, vn, np.array(edges)


def full_swing_edges(t, y, vdd):
    """Rising VDD/2 crossings of y that come from below 10 % of VDD and go on above 90 % of it."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2:
        raise ValueError("waveform missing or garbled")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))) or np.any(np.diff(t) <= 0):
        raise ValueError("waveform not finite or its time does not rise")
    edges, low, pending = [], False, None
    for k in range(1, len(t)):
        if y[k] < 0.1 * vdd:
            low, pending = True, None
        elif low and y[k - 1] < vdd / 2 <= y[k]:
            pending = t[k - 1] + (vdd / 2 - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1])
        if pending is not None and y[k] > 0.9 * vdd:
            edges.append(pending)
            low, pending = False, None
    return np.array(edges)


def passes_clock(t, y, vdd, period, stop, periods=DEAD_CHECKED):
    """True if y carries a full-swing rising edge for every reference period of the `periods` before
    `stop`: as many edges as periods in that window, consecutive edges 0.75 to 1.25 periods apart, and
    none missing at either end."""
    edges = full_swing_edges(t, y, vdd)
    start = stop - periods * period
    if not (t[0] < start and stop <= t[-1] + period / 100):
        raise ValueError(f"waveform {t[0]:.4g}..{t[-1]:.4g} s does not hold the window before {stop:.4g} s")
    edges = edges[(edges >= start) & (edges < stop)]
    if len(edges) < periods:
        return False
    gaps = np.diff(np.concatenate(([start], edges, [stop])))
    inner = gaps[1:-1]
    return bool(np.all((inner > 0.75 * period) & (inner < 1.25 * period))
                and gaps[0] < 1.25 * period and gaps[-1] < 1.25 * period)


def dead_schedule():
    """The reference of a dead-level run, (period s, count) parts: T_MIN, then T_MAX."""
    return [(T_MIN_PS * 1e-12, DEAD_PERIODS[0]), (T_MAX_PS * 1e-12, DEAD_PERIODS[1])]


def dead_runs(c, folder, points, lead, name, copies=None, quick=False):
    """One ngspice run, a transient with the reference at T_MIN then T_MAX for each (band, vctrl);
    returns {(band, v): (passes at T_MIN, passes at T_MAX)}.

    The T_MIN check ends `lead` (s, the shortest delay of the path) after the first T_MAX edge, so every
    far-end edge it counts still comes from a T_MIN period. With `quick` the run ends there, and a point
    that passes at T_MIN is run again whole; one that fails reads (False, None)."""
    head, _, _, ramp = deck_head(c, folder, schedule=dead_schedule(), copies=copies)
    switch = T0 + DEAD_PERIODS[0] * T_MIN_PS * 1e-12
    tstop = switch + DEAD_PERIODS[1] * T_MAX_PS * 1e-12
    out, whole = {}, list(points)
    if quick:
        files = point_runs(c, folder, head, points, STEP_DEAD, lambda band, v: switch + lead + 1e-12,
                           f"{name}_tmin")
        whole = []
        for p, f in zip(points, files):
            t, far = read_far(Path(folder) / f)
            if passes_clock(t, far, c.vdd, T_MIN_PS * 1e-12, switch + lead):
                whole.append(p)
            else:
                out[p] = (False, None)
    if whole:
        files = point_runs(c, folder, head, whole, STEP_DEAD, lambda band, v: tstop, name)
        for p, f in zip(whole, files):
            t, far = read_far(Path(folder) / f)
            out[p] = (passes_clock(t, far, c.vdd, T_MIN_PS * 1e-12, switch + lead),
                      passes_clock(t, far, c.vdd, T_MAX_PS * 1e-12, tstop))
    return out


def read_far(path):
    """Time and v(far) of a dead-level run's wrdata file; a missing or garbled file raises."""
    if not Path(path).exists():
        raise FileNotFoundError(f"no waveform {path}")
    t, waves = sim.read_wrdata(path)
    if "v(far)" not in waves:
        raise ValueError(f"{path}: no v(far) column")
    return t, waves["v(far)"]


def dead_margin_mv(dead, trip_hi, below=None):
    """Smallest over bands of the highest passing level minus the upper trip plus its 3 sigma, in mV. A band
    that passes nowhere on the grid (None) counts at `below`, a level under the grid's lowest."""
    if not dead:
        raise ValueError("no band's dead level")
    if None in dead.values() and below is None:
        raise ValueError("a band passes nowhere on the grid and no level below it is given")
    return (min(below if v is None else v for v in dead.values()) - trip_hi - TRIP_3SIGMA) * 1e3


def vdd_dead_bands(at_vdd):
    """Bands that pass no clock at VCTRL = VDD at T_MIN or at T_MAX."""
    if not at_vdd:
        raise ValueError("no band's run at VDD")
    return sum(not all(p) for p in at_vdd.values())


def dead_grid(c, need=None):
    """VCTRL levels of the dead-level search: DEAD_GRID apart through `need` (the upper trip plus 3 sigma
    unless given), from the lower trip up to VDD, which closes the grid."""
    floor, _ = clamp_range(c)
    need = pumpmeas.clamp_levels(c.vdd).vhi + TRIP_3SIGMA if need is None else need
    below = need - DEAD_GRID * np.arange(int(np.floor((need - floor) / DEAD_GRID + 1e-9)) + 1)
    above = need + DEAD_GRID * np.arange(1, int(np.ceil((c.vdd - need) / DEAD_GRID - 1e-9)))
    return [float(v) for v in np.concatenate((below[::-1], above, [c.vdd]))]


class Bisection:
    """Search for the highest level of a rising grid that passes, for a test that passes below some level
    and fails above it. The top is tried first, then the grid is halved, and the bottom is tried too where
    the answer lands on it. A failing bottom raises, or with `below` gives the answer None (the level lies
    under the grid)."""

    def __init__(self, count, below=False):
        if count < 2 and not below:
            raise ValueError("a grid of fewer than two levels")
        if count < 1:
            raise ValueError("an empty grid")
        self.lo, self.hi, self.tried, self.below = 0, count - 1, {}, below

    def next(self):
        """The index to try next, or None when the answer is known."""
        if not self.tried:
            return self.hi
        if self.tried.get(self.hi) is True or self.tried.get(0) is False:
            return None
        if self.hi - self.lo > 1:
            return (self.lo + self.hi) // 2
        if self.lo == 0 and 0 not in self.tried:
            return 0
        return None

    def record(self, index, passed):
        self.tried[index] = bool(passed)
        if passed:
            self.lo = index
        elif index == 0 and not self.below:
            raise ValueError("the lowest level of the grid fails too")
        else:
            self.hi = index

    def result(self):
        """Index of the highest passing level, or None under the grid."""
        if self.next() is not None:
            raise ValueError("bisection not finished")
        if self.tried.get(0) is False:
            return None
        return self.hi if self.tried.get(self.hi) else self.lo


def dead_levels(c, folder, lead, copies=None, name="dead", need=None):
    """Each band's dead level on dead_grid: the highest level that passes a clock at T_MIN and at T_MAX.
    Returns (levels, bounds, at_vdd): {band: level} where searched (None under the grid), {band: level}
    for bands known to pass there, above the lowest band's level, and at VDD (at T_MIN, at T_MAX).

    Only the lowest dead level sets the margin, so the heaviest band, which dies lowest, is bisected first,
    and each other band is tried one grid level above the lowest level so far and bisected only where it
    fails there. Every band is tried at VDD, T_MIN first, since most die there."""
    grid = dead_grid(c, need)
    top = len(grid) - 1
    at_vdd = dead_runs(c, folder, [(b, grid[top]) for b in range(BANDS)], lead, f"{name}_vdd", copies, quick=True)
    at_vdd = {b: at_vdd[(b, grid[top])] for b in range(BANDS)}
    levels, bounds, lowest = {}, {}, None           # lowest: grid index, -1 under the grid
    for b in reversed(range(BANDS)):
        if all(at_vdd[b]):
            levels[b] = grid[top]
            lowest = top if lowest is None else lowest
            continue
        if lowest is None:
            search = Bisection(len(grid), below=True)
        else:
            check = lowest + 1
            if check < top:
                got = dead_runs(c, folder, [(b, grid[check])], lead, f"{name}_b{b}_check", copies)
                if all(got[(b, grid[check])]):
                    bounds[b] = grid[check]
                    continue
            search = Bisection(check + 1, below=True)
        search.record(search.hi, False)
        for step in range(len(grid)):
            k = search.next()
            if k is None:
                break
            got = dead_runs(c, folder, [(b, grid[k])], lead, f"{name}_b{b}_{step}", copies)
            search.record(k, all(got[(b, grid[k])]))
        k = search.result()
        levels[b] = None if k is None else grid[k]
        k = -1 if k is None else k
        lowest = k if lowest is None else min(lowest, k)
    return levels, bounds, at_vdd


# MISMATCH RUN
STEP_MISMATCH = "2p"
BIAS_STEP = 0.002          # VCTRL step of the seeded bias sweep
TRIP_STEP = 0.001
# A seed's trips are swept on the clamp comparators' transistors alone (pump.on_clamp_nets), with the
# offsets each draws in the whole cell: the rest of cp (the trim loop above all) has no operating point
# on some seeds with its sources idle, and plays no part in the trips.


def seed_copies(cells, seed):
    """Renamed copies of the receiver, the bias and each stage of the line, every instance with its own
    draw (instance j of seed s from seed 1000 s + j, the receiver j = 0). Returns (text, names), names
    holding the receiver's, the line's and the bias cell's subckts."""
    line_text = (sim.ROOT / "netlist" / "vcdl.spice").read_text()
    parts, cells_of = [], {}
    for j, (inst, cell) in enumerate(mismatch.instances(line_text, "vcdl"), start=1):
        cells_of[inst] = f"{cell}_s{seed}_{inst}"
        parts.append(mismatch.mismatch_copy(cells, cell, cells_of[inst], 1000 * seed + j)[0])
    parts.append(mismatch.level_copy(line_text, "vcdl", f"s{seed}", cells_of))
    parts.append(mismatch.mismatch_copy(cells, "rx", f"rx_s{seed}", 1000 * seed)[0])
    bias = [cells_of[inst] for inst, cell in mismatch.instances(line_text, "vcdl") if cell == "rbias"]
    if len(bias) != 1:
        raise ValueError(f"{len(bias)} bias instances in vcdl")
    return "\n".join(parts), {"rx": f"rx_s{seed}", "vcdl": f"vcdl_s{seed}", "rbias": bias[0]}


def ports(text, name):
    return [w.upper() for w in mismatch.subckt_body(text, name)[0].split()[2:] if "=" not in w]


def instance(inst, cell, cell_ports, nets):
    """One instance line, each pin from `nets` by port name."""
    missing = [p for p in cell_ports if p not in nets]
    if missing:
        raise ValueError(f"{cell}: ports {missing} not connected")
    return f"{inst} {' '.join(nets[p] for p in cell_ports)} {cell}\n"


def bias_curve(c, folder, text, name, tag):
    """VCTRL, VBP and VBN of bias subckt `name` alone, swept from below the pump's range to VDD."""
    lo = pumpmeas.pump_range(c.vdd)[0] - 0.05
    deck = f"""* line bench: bias sweep {tag}
{c.header()}{text}
vsup vdd 0 {{vdd}}
vset vctrl 0 {lo:.4f}
xb vctrl vbp vbn vdd 0 {name}
.control
dc vset {lo:.4f} {c.vdd:.4f} {BIAS_STEP}
wrdata bias_{tag}.txt v(vbp) v(vbn)
.endc
"""
    sim.ngspice(folder, deck, name=f"bias_{tag}")
    x, (vbp, vbn) = pumpmeas.read_columns(Path(folder) / f"bias_{tag}.txt", 2)
    return x, vbp, vbn


def vctrl_for(vctrl, vbp, level):
    """VCTRL at which a bias sweep puts VBP on `level`; VBP must cross the level exactly once."""
    try:
        return pumpmeas.only_trip(vctrl, vbp, level)
    except ValueError as e:
        raise ValueError(f"VBP level {level:.4f} V along the bias sweep: {e}") from e


def trips(c, folder, cells, seed, vbn):
    """The lower and upper trips of the seed's cp and vpre (0: nominal), on the net the comparators sense,
    whether that net is VBP, and the seed's VPRE. vpre is solved alone and its outputs drive cp."""
    cp_ports = ports(cells, "cp")
    on_vbp = "VBP" in cp_ports
    texts = {}
    for j, cell in ((200, "cp"), (201, "vpre")):
        text = "\n".join(mismatch.subckt_body(cells, cell))
        if seed:
            text = mismatch.mismatch_copy(text, cell, cell, 1000 * seed + j)[0]
        if cell == "cp":
            text = "\n".join(row for row in text.split("\n") if row[:1].upper() != "N" or pump.on_clamp_nets(row))
        path = Path(folder) / f"{cell}_s{seed}.spice"
        path.write_text(text + "\n")
        texts[cell] = f'.include "{path}"\n'
    taps = pump.vpre_levels(c, folder, texts["vpre"], name=f"vpre_s{seed}")

    sensed = "vbp" if on_vbp else "vctrl"
    nets = {"UPP": "0", "DNP": "0", "TURBO": "0", "B0": "0", "B1": "0", "B2": "0", "PRESET": "0", "VBN": "vbn",
            "VBP": "vbp", "VCTRL": "vctrl", "CLHI": "clhi", "CLLO": "cllo", "VDD": "vdd", "VSS": "0"}
    nets |= {p: p.lower() for p in taps}
    sources = "".join(f"v{p.lower()} {p.lower()} 0 {v:.6f}\n" for p, v in taps.items())
    held = "vhold vctrl 0 {:.4f}\n".format(pumpmeas.clamp_levels(c.vdd).top) if on_vbp else ""
    lo, hi = pumpmeas.pump_range(c.vdd)
    deck = f"""* line bench: clamp trips, seed {seed}
{c.header()}{texts["cp"]}
vsup vdd 0 {{vdd}}
vvbn vbn 0 {vbn:.5f}
vset {sensed} 0 {(lo + hi) / 2:.4f}
{sources}{held}{instance("xcp", "cp", cp_ports, nets)}.option rshunt=1e12
.control
dc vset {lo - 0.1:.4f} {hi + 0.1:.4f} {TRIP_STEP}
wrdata trips_s{seed}.txt v(clhi) v(cllo)
.endc
"""
    title, rest = deck.split("\n", 1)
    sim.ngspice_first(folder, [(f"trips_s{seed}", deck, ""),
                               (f"trips_s{seed}_again", f"{title}\n.option gminsteps=0\n{rest}",
                                "from source stepping")])
    x, (clhi, cllo) = pumpmeas.read_columns(Path(folder) / f"trips_s{seed}.txt", 2)
    return pumpmeas.only_trip(x, cllo, c.vdd / 2), pumpmeas.only_trip(x, clhi, c.vdd / 2), on_vbp, taps["VPRE"]


def timed_runs(c, folder, copies, band, v, period, guess, name, step=STEP_MISMATCH):
    """Running read (settled ps, first ps, each None where lost) through the seeded path, with `guess` (ps)
    for the run's length, which covers a seed GUESS_SEED_SPARE slower than the guess.

    The first guess of the operating point puts the line's low side at this VCTRL: with the window's
    floor there, seed 5 at ss 0 C (VCTRL 0.323 V) found no operating point, with or without the shunt."""
    return running_reads(c, folder, [(band, v)], period, {(band, v): guess}, name, step, copies, low=v,
                         spare=GUESS_SEED_SPARE)[(band, v)]


def lock_check(c, folder, copies, band, v, period, guess, name):
    """(passes, delay ps) of the path at (band, v) with the reference running at `period`: whether the far
    end makes a full-swing edge in each of the last DEAD_CHECKED periods, and the delay of the last edge
    timed (None where lost)."""
    head, ramp = clocked_head(c, folder, period, copies, low=v)
    count = int(np.ceil(GUESS_SPARE * guess * 1e-12 / period)) + DEAD_CHECKED + 1
    tstop = T0 + count * period
    f = point_runs(c, folder, head, [(band, v)], STEP_DEAD, lambda b, x: tstop, name)[0]
    t, far = read_far(Path(folder) / f)
    passed = passes_clock(t, far, c.vdd, period, tstop)
    ref = T0 + ramp / 2 + period * np.arange(count)
    timed = count - 2
    while ref[timed] + guess * 1e-12 * GUESS_SPARE + TRACK * period > t[-1] and timed > 0:
        timed -= 1
    try:
        delay, _ = running_delay(rising_crossings(t, far, c.vdd / 2), ref, period, t[-1], k=timed)
    except ShortRun:
        delay = None
    return passed, None if delay is None else delay * 1e12


LOCK_TOL_PS = 10.0        # a lock point read further than this from its period is found once more


GUESS_SEED_SPARE = 1.25   # a seed's delay against the nominal part's, for the length of its runs


class Reads:
    """One part's running reads at its search level (T_min) and at its top (T_max), each run once. Band 0
    (its margin) and the top band (its reach) are read at STEP_MISMATCH; the other bands only place the
    search's pick and the lock point, at STEP_DEAD, whose edges lie within 2 ps of those at 2 ps."""

    def __init__(self, c, folder, copies, volts, top, guess, tag):
        self.c, self.folder, self.copies, self.volts, self.top = c, folder, copies, volts, top
        self.guess, self.tag, self.got = guess, tag, {}

    def search(self, band):
        if ("search", band) not in self.got:
            self.got[("search", band)] = timed_runs(self.c, self.folder, self.copies, band, self.volts[band],
                                                    T_MIN_PS * 1e-12, self.guess("search", band),
                                                    f"search_b{band}_{self.tag}", self.step(band))
        return self.got[("search", band)][0]

    def high(self, band):
        if ("top", band) not in self.got:
            self.got[("top", band)] = timed_runs(self.c, self.folder, self.copies, band, self.top,
                                                 T_MAX_PS * 1e-12, self.guess("top", band),
                                                 f"top_b{band}_{self.tag}", self.step(band))
        return self.got[("top", band)][0]

    @staticmethod
    def step(band):
        return STEP_MISMATCH if band in (0, BANDS - 1) else STEP_DEAD

    def first(self, kind, band):
        return self.got.get((kind, band), (None, None))[1]


def scan(reads, T):
    """search() from band 0 up, each band read only when the search reaches it."""
    return search((reads.search(b) for b in range(BANDS)), T)


def seed_pick(reads, T, start):
    """The band the search picks at T on a seed's reads at its search level, read from `start` (the
    nominal part's pick) down or up. The bands share the stages and add load in turn, so a seed's delays
    rise with the band, and the bands below the highest one under T read under it too; where two reads
    do not rise the bands are read from band 0 up, as the search does."""
    def late(b):
        d = reads.search(b)
        return d is None or d >= T

    b = min(max(start, 0), BANDS - 1)
    if late(b):
        while b >= 0 and late(b):
            b -= 1
    else:
        while b + 1 < BANDS and not late(b + 1):
            b += 1
    read = sorted(k for kind, k in reads.got if kind == "search")
    known = [reads.search(k) for k in read]
    rising = all(x is None or y is None or x < y for x, y in zip(known, known[1:]))
    if not rising:
        return scan(reads, T)
    if b < 0 or reads.search(b) <= T / 2:
        return None
    return b


def lock_point(reads, band, T, slope):
    """VCTRL of the lock at T in `band`: from the seed's read at its search level along the nominal part's
    slope of log(delay) (per volt) in that band."""
    d = reads.search(band)
    return reads.volts[band] + float(np.log(T / d)) / slope


def seed_figures(c, folder, cells, seed, nominal, dead_check):
    """One seed (0: nominal cells, `nominal` None): its trips on VBP, VCTRL for each, band 0 at the search
    level above its own lower trip, the top band's reach, the band its search picks at T_min and T_max and
    whether its line passes a clock at its lock point there, and with dead_check each band's dead level
    against the upper trip plus 3 sigma and whether it passes a clock at VDD."""
    levels = pumpmeas.clamp_levels(c.vdd)
    if seed:
        copies = seed_copies(cells, seed)
    else:
        copies = ("", {"rx": "rx", "vcdl": "vcdl", "rbias": "rbias"})
    include = sim.cells_include(folder, ["rx", "dstage", "rbias"]) if not seed else ""
    x, vbp, vbn = bias_curve(c, folder, include + copies[0], copies[1]["rbias"], f"s{seed}")
    lo_trip, hi_trip, on_vbp, vpre = trips(c, folder, cells, seed, float(np.interp(levels.top, x, vbn)))
    if on_vbp:
        lo_vbp, hi_vbp = lo_trip, hi_trip
    elif not seed:
        lo_vbp, hi_vbp = levels.vlo, levels.vhi
    else:
        lo_vbp = levels.vlo + lo_trip - nominal["trips"][0]
        hi_vbp = levels.vhi + hi_trip - nominal["trips"][1]
    v_trip, v_top = vctrl_for(x, vbp, lo_vbp), vctrl_for(x, vbp, levels.top)

    # Seeds climb by the nominal pump's steps: the pump is not drawn here, so the fine step's own spread
    # (design review D4) is left out of the seeded level.
    step_mv = nominal["search"].step_mv if seed else fine_steps(c, folder, v_trip, x, vbn)
    found = searchlevel.level(v_trip, step_mv, start_v=vpre)
    out = dict(lo_vbp=lo_vbp, hi_vbp=hi_vbp, v_trip=v_trip, v_search=found.volts[0], v_top=v_top,
               on_vbp=on_vbp, offset_mv=(float(np.interp(levels.top, x, vbp)) - levels.top) * 1e3,
               trips=(lo_trip, hi_trip), search=found)
    pair = copies if seed else None

    if seed:
        # Where the nominal part gave no first edge the seed's run waits FIRST_STOP for one.
        def guess(kind, band):
            if (kind, band) in nominal["reads"].got:
                return nominal["reads"].first(kind, band)
            return nominal["guess"](kind, band)
    else:
        start = step_runs(c, folder, [(0, found.volts[0])], FIRST_STOP, "first_s0", STEP_MISMATCH,
                          low=found.volts[0])[(0, found.volts[0])][0]
        if start is None:
            raise ValueError(f"nominal band 0: no far-end edge at its search level {found.volts[0]:.4f} V")

        def guess(kind, band):
            return start * GUESS_STEP ** band * (1.5 if kind == "top" else 1.0)
        out["guess"] = guess
    reads = out["reads"] = Reads(c, folder, pair, found.volts, v_top, guess, f"s{seed}")

    d0 = reads.search(0)
    if d0 is None:
        raise ValueError(f"seed {seed}: band 0 passes no clock at the search level {found.volts[0]:.4f} V")
    out["band0_margin_ps"] = T_MIN_PS - d0
    top = reads.high(BANDS - 1)
    out["top_reach_ps"] = None if top is None else top - (T_MAX_PS + H_PS)

    # LOCK POINTS
    out["picks"], out["locks"] = {}, {}
    for T in (T_MIN_PS, T_MAX_PS):
        if seed:
            band = seed_pick(reads, T, nominal["picks"][T])
        else:
            band = scan(reads, T)
        out["picks"][T] = band
        if band is None:
            out["locks"][T] = ("no band picked", None, None)
            continue
        slope = nominal["slope"](band) if seed else None
        if not seed:
            high = reads.high(band)
            if high is None:
                raise ValueError(f"nominal band {band} passes no clock at T_max at its top")
            slope = float(np.log(high / reads.search(band))) / (v_top - found.volts[band])
        v = lock_point(reads, band, T, slope)
        if v > v_top:
            # The slope puts the lock above the top: the band is read there to see whether it reaches T.
            passed, d = lock_check(c, folder, pair, band, v_top, T * 1e-12, T, f"lock_{T:.0f}_top_s{seed}")
            if d is None or d < T - LOCK_TOL_PS:
                out["locks"][T] = ("lock point above the top", v_top, d)
                continue
            if d <= T + LOCK_TOL_PS:
                out["locks"][T] = ("passes" if passed else "no clock", v_top, d)
                continue
            v = found.volts[band] + (v_top - found.volts[band]) * float(
                np.log(T / reads.search(band)) / np.log(d / reads.search(band)))
        passed, d = lock_check(c, folder, pair, band, v, T * 1e-12, T, f"lock_{T:.0f}_s{seed}")
        if passed and d is not None and abs(d - T) > LOCK_TOL_PS:
            v = min(v + float(np.log(T / d)) / slope, v_top)
            passed, d = lock_check(c, folder, pair, band, v, T * 1e-12, T, f"lock_{T:.0f}_s{seed}_again")
        out["locks"][T] = ("passes" if passed else "no clock", v, d)
    if not seed:
        slopes = {}

        def slope_of(band):
            if band not in slopes:
                high = reads.high(band)
                if high is None:
                    raise ValueError(f"nominal band {band} passes no clock at T_max at its top")
                slopes[band] = float(np.log(high / reads.search(band))) / (v_top - found.volts[band])
            return slopes[band]
        out["slope"] = slope_of

    if dead_check:
        # A VBP that never reaches the trip plus 3 sigma below VDD leaves VDD as the level to check
        need = hi_vbp + TRIP_3SIGMA
        v_dead = vctrl_for(x, vbp, need) if need < vbp.max() else c.vdd
        # the lead is the path's shortest delay, band 0 at the trip, below the search level
        lead = timed_runs(c, folder, pair, 0, v_trip, T_MIN_PS * 1e-12, d0, f"band0_trip_s{seed}")[0]
        if lead is None:
            raise ValueError(f"seed {seed}: band 0 passes no clock at its lower trip {v_trip:.4f} V")
        dead, _, out["vdd"] = dead_levels(c, folder, 0.9 * lead * 1e-12, pair, f"dead_s{seed}", need=v_dead)
        low = dead_grid(c, v_dead)[0] - DEAD_GRID
        out["dead_margin_mv"] = (min(low if v is None else v for v in dead.values()) - v_dead) * 1e3
        out["v_dead"] = v_dead
    return out


def lock_fails(r):
    """The seed's lock points at T_min and T_max that have no clock, or no lock point at all."""
    return [T for T, (state, _, _) in r["locks"].items() if state != "passes"]


def search(d_search, T):
    """Architecture §3: from band 0 up, a band reads early if its delay at the search level is in (T/2, T);
    keep the highest early band, stop at the first late band after it; late bands before any early one
    are skipped. A band that passes no clock there (None) reads late. Returns the band, or None where no
    band reads early."""
    picked = None
    for b, d in enumerate(d_search):
        if d is not None and T / 2 < d < T:
            picked = b
        elif picked is not None:
            break
    return picked


def cover(d_search, dmin, dmax):
    """(cover margin, headroom) in ps over N_PERIODS periods from T_min to T_max: for each period the
    band the search picks and the period's distance to its ends (-100 where no band is picked or the
    band's end is not read), and to its lower end alone."""
    margins, headroom = [], []
    for T in np.linspace(T_MIN_PS, T_MAX_PS, N_PERIODS):
        b = search(d_search, T)
        if b is None or dmin[b] is None or dmax[b] is None:
            margins.append(-100.0)
            headroom.append(-100.0)
            continue
        margins.append(min(T - dmin[b], dmax[b] - T))
        headroom.append(T - dmin[b])
    return min(margins), min(headroom)


def overlaps(dmin, dmax):
    """Each adjacent pair's overlap, (per cent of the narrower band's span, ps), None where an end is not
    read."""
    out = []
    for b in range(len(dmin) - 1):
        ends = (dmin[b], dmax[b], dmin[b + 1], dmax[b + 1])
        if any(e is None for e in ends):
            out.append(None)
            continue
        ps = dmax[b] - dmin[b + 1]
        out.append((ps / min(dmax[b] - dmin[b], dmax[b + 1] - dmin[b + 1]) * 100, ps))
    return out


def box_corners(c):
    """The corners of the supply and temperature box at this process, other than this run's own condition."""
    return [(v, t) for v, t in BOX if abs(v - c.vdd) > 1e-6 or abs(t - c.temp) > 1e-6]


def picks(d_search):
    """The band the search picks at each of the N_PERIODS periods (None where none reads early)."""
    return {float(T): search(d_search, T) for T in np.linspace(T_MIN_PS, T_MAX_PS, N_PERIODS)}


def track_margin(picked, ends, side=None):
    """The least distance (ps) of a lock point to its band's ends at the other corners of the box, with
    the band the search picked here: (margin, period, corner, band). `ends` holds {corner: (dmin, dmax)},
    each a list by band; a missing end (no clock) counts -100. With side "low" or "high", the distance to
    that end alone."""
    worst = None
    for T, b in picked.items():
        for corner, (low, high) in ends.items():
            if b is None or low[b] is None or high[b] is None:
                margin = -100.0
            else:
                margin = {"low": T - low[b], "high": high[b] - T}.get(side, min(T - low[b], high[b] - T))
            if worst is None or margin < worst[0]:
                worst = (margin, T, corner, b)
    return worst


def box_ends(c, folder, bands, first_low, first_high):
    """The ends of `bands` at each other corner of the box, read as the band ends are read here: the lower
    end at T_min at that corner's lower trip and the upper end at T_max at its top of tuning (or where the
    line passes no clock there, the highest of TOP_FALLBACKS levels below it that passes). The first-edge
    reads of this run (ps, by band) set the runs' lengths. Returns {(vdd, temp): (dmin, dmax, window)}."""
    out = {}
    for vdd, temp in box_corners(c):
        there = sim.Corner(c.name, vdd=vdd, temp=temp, **c.params)
        sub = pump.sub_folder(folder, f"box_{vdd * 1e3:.0f}mv_{temp:g}c")
        floor, top, trip_hi, _, _ = window_levels(there, sub)
        low = running_reads(there, sub, [(b, floor) for b in bands], T_MIN_PS * 1e-12,
                            {(b, floor): first_low[b] for b in bands}, "ends_tmin", spare=BOX_SPARE)
        high, lost = {}, list(bands)
        for k in range(TOP_FALLBACKS + 1):
            v = top - k * (top - floor) / TOP_FALLBACKS
            got = running_reads(there, sub, [(b, v) for b in lost], T_MAX_PS * 1e-12,
                                {(b, v): first_high[b] for b in lost}, f"ends_tmax_{k}", spare=BOX_SPARE)
            high |= {b: got[(b, v)][0] for b in lost if got[(b, v)][0] is not None}
            lost = [b for b in lost if b not in high]
            if not lost:
                break
        dmin = [low[(b, floor)][0] if b in bands else None for b in range(BANDS)]
        dmax = [high.get(b) for b in range(BANDS)]
        out[(vdd, temp)] = (dmin, dmax, (floor, top, trip_hi))
    return out


def top_sigma(delay, slope_ps_per_mv):
    """3 sigma (ps) of the top band's delay at its top: the line's level against VBP times the slope there,
    and the stages' own spread."""
    return 3 * float(np.hypot(slope_ps_per_mv * LEVEL_SIGMA_V * 1e3, STAGE_SIGMA * delay))


def curve_point(volts, delays, target):
    """VCTRL where a monotonic tuning curve reaches `target` (linear between points); None outside it."""
    volts, delays = np.asarray(volts, float), np.asarray(delays, float)
    if np.any(np.diff(delays) <= 0):
        raise ValueError("tuning curve is not monotonic in VCTRL")
    if not delays[0] <= target <= delays[-1]:
        return None
    return float(np.interp(target, delays, volts))


def arguments():
    """Under signoff: the corner from its environment.  By hand: --corner, --temp, --vdd, --kwire-ld."""
    import argparse
    ap = argparse.ArgumentParser(description="line bench")
    ap.add_argument("--corner")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--vdd", type=float, help="supply at the corner's process (drift study, case S1)")
    ap.add_argument("--kwire-ld", type=float)
    ap.add_argument("--mismatch", action="store_true", help="the seeded run (bench line_mismatch)")
    ap.add_argument("--dead", action="store_true", help="with --mismatch: each seed's dead level against its "
                    "upper trip plus 3 sigma, and its line at VDD")
    ap.add_argument("--seeds", type=int, default=len(mismatch.SEEDS))
    a = ap.parse_args()
    changes = {k: v for k, v in (("temp", a.temp), ("vdd", a.vdd), ("kwire_ld", a.kwire_ld)) if v is not None}
    return (sim.Corner(a.corner, **changes) if (a.corner or changes) else sim.Corner()), a


def reach(r):
    return "none (no clock at T_max)" if r["top_reach_ps"] is None else f"{r['top_reach_ps']:.1f} ps"


def locks(r):
    return ", ".join(f"{T:.0f} ps band {r['picks'][T]}: {state}" + ("" if v is None else f" at {v:.4f} V")
                     + ("" if d is None else f" ({d:.1f} ps)") for T, (state, v, d) in r["locks"].items())


def main_mismatch(c, seeds, dead_check):
    folder = sim.run_folder(f"line_mismatch-{c.name}-t{c.temp:g}-v{c.vdd:g}{'-dead' if dead_check else ''}")
    cells = sim.netlist_text(["rx", "dstage", "rbias", "cp", "vpre", "d2s", "clkbuf"])
    nominal = seed_figures(c, folder, cells, 0, None, dead_check)
    print(f"# nominal {searchlevel.describe(nominal['search'])}", flush=True)
    print(f"# nominal: band 0 margin {nominal['band0_margin_ps']:.1f} ps, top reach {reach(nominal)}; "
          f"{locks(nominal)}", flush=True)
    if not nominal.get("on_vbp", False):
        print("# trips: offsets of today's clamp comparators (on VCTRL, taps from VPRE) added to the nominal "
              "levels on VBP")
    results = {}
    for seed in list(mismatch.SEEDS)[:seeds]:
        r = results[seed] = seed_figures(c, folder, cells, seed, nominal, dead_check)
        dead = "" if not dead_check else (f", dead margin {r['dead_margin_mv']:.0f} mV, bands dead at VDD "
                                          f"{[b for b, ok in r['vdd'].items() if not all(ok)]}")
        print(f"# seed {seed}: trips on VBP {r['lo_vbp']:.4f} / {r['hi_vbp']:.4f} V, VCTRL {r['v_trip']:.4f} / "
              f"{r['v_top']:.4f} V, search level {r['v_search']:.4f} V, band 0 margin "
              f"{r['band0_margin_ps']:.1f} ps, top reach {reach(r)}; {locks(r)}{dead}", flush=True)

    # A seed whose top band passes no clock at T_max at its top has no reach; it is counted, and the worst
    # reach is taken over the seeds that have one.
    reaches = [r["top_reach_ps"] for r in results.values() if r["top_reach_ps"] is not None]
    sim.emit("band0_margin_ps_worst", min(r["band0_margin_ps"] for r in results.values()))
    sim.emit("band0_margin_ps_nominal", nominal["band0_margin_ps"])
    sim.emit("search_v_nominal", nominal["v_search"])
    sim.emit("search_steps", nominal["search"].steps, "{:d}")
    sim.emit("search_step_mv_b0", nominal["search"].step_mv[0])
    sim.emit("top_dead_seeds", len(results) - len(reaches))
    sim.emit("lock_dead_seeds", sum(bool(lock_fails(r)) for r in results.values()))
    sim.emit("lock_dead_nominal", len(lock_fails(nominal)), "{:d}")
    sim.emit("lock_unpicked_seeds", sum(any(r["locks"][T][0] != "no clock" for T in lock_fails(r))
                                        for r in results.values()))
    errors = [abs(d - T) for r in results.values() for T, (state, _, d) in r["locks"].items()
              if d is not None and state in ("passes", "no clock")]
    if errors:
        sim.emit("lock_error_ps_worst", max(errors))
    if len(results) > 1:
        for key, name in (("lo_vbp", "trip_lo"), ("hi_vbp", "trip_hi")):
            sim.emit(f"{name}_sigma_mv", float(np.std([r[key] for r in results.values()], ddof=1)) * 1e3)
        sim.emit("vbp_offset_sigma_mv", float(np.std([r["offset_mv"] for r in results.values()], ddof=1)))
        sim.emit("band0_sigma_ps", float(np.std([r["band0_margin_ps"] for r in results.values()], ddof=1)))
        if len(reaches) > 1:
            sim.emit("top_sigma_ps", float(np.std(reaches, ddof=1)))
    if nominal["top_reach_ps"] is not None:
        sim.emit("top_reach_ps_nominal", nominal["top_reach_ps"])
    if dead_check:
        sim.emit("dead_margin_mv_worst", min(r["dead_margin_mv"] for r in results.values()))
        sim.emit("dead_margin_mv_nominal", nominal["dead_margin_mv"])
        sim.emit("vdd_dead_seeds", sum(vdd_dead_bands(r["vdd"]) > 0 for r in results.values()))
    # With no reach on any seed the figure is left out, so its rows fail as not measured.
    if reaches:
        sim.emit("top_reach_ps_worst", min(reaches))
    else:
        print("# no seed's top band passes a clock at T_max at its top: top_reach_ps_worst not printed")


def fmt(x, spec="{:.1f}"):
    return "-" if x is None else spec.format(x)


def main():
    c, a = arguments()
    if a.mismatch:
        main_mismatch(c, a.seeds, a.dead)
        return
    folder = sim.run_folder(f"line-{c.name}-t{c.temp:g}-v{c.vdd:g}-k{c.params['kwire_ld']:g}")

    # SEARCH LEVEL AND WINDOW
    # The ends are read at the levels the pump clamps to: the measured lower trip and the top of tuning,
    # on VBP, as VCTRL.
    found, floor, top, trip_hi = window(c, folder)
    print(f"# {searchlevel.describe(found)}", flush=True)
    print(f"# window in VCTRL: lower trip {floor:.4f} V, top of tuning {top:.4f} V, upper trip {trip_hi:.4f} V "
          f"(nominal levels on VBP {pumpmeas.clamp_levels(c.vdd).vlo:.4f}, {pumpmeas.clamp_levels(c.vdd).top:.4f}, "
          f"{pumpmeas.clamp_levels(c.vdd).vhi:.4f} V)", flush=True)

    # BAND ENDS AND SEARCH READS, RUNNING CLOCK
    reads = band_reads(c, folder, floor, top, found.volts)
    dmin, dmax, d_search = reads["low"], reads["high"], reads["search"]
    print("# band  low_ps  search_ps  high_ps  high_v  ratio")
    for b in range(BANDS):
        ratio = None if dmin[b] is None or dmax[b] is None else dmax[b] / dmin[b]
        print(f"# {b:>3}  {fmt(dmin[b]):>6}  {fmt(d_search[b]):>9}  {fmt(dmax[b]):>7}  "
              f"{fmt(reads['high_v'][b], '{:.4f}'):>6}  {fmt(ratio, '{:.3f}'):>5}", flush=True)
    margin, headroom = cover(d_search, dmin, dmax)
    laps = overlaps(dmin, dmax)
    print("# overlaps: " + ", ".join(f"{b}-{b + 1} " + ("not read" if lap is None else f"{lap[0]:.1f} % "
                                                          f"({lap[1]:.1f} ps)") for b, lap in enumerate(laps)))
    ratios = [h / l for l, h in zip(dmin, dmax) if l is not None and h is not None]

    # TRACKING OVER THE SUPPLY AND TEMPERATURE BOX
    # The bands picked here, read again at the box's other corners, each in that corner's own window
    picked_here = picks(d_search)
    used = sorted({b for b in picked_here.values() if b is not None})
    guess_low = {b: reads["first_low"][b] or dmin[b] for b in used}
    guess_high = {b: reads["first_high"][b] or dmax[b] or 1.5 * guess_low[b] for b in used}
    box = box_ends(c, folder, used, guess_low, guess_high)
    drifts = []
    for (vdd, temp), (low, high, (floor_e, top_e, hi_e)) in box.items():
        print(f"# box {vdd:.3f} V, {temp:g} C: window {floor_e:.4f} to {top_e:.4f} V, upper trip {hi_e:.4f} V; "
              + ", ".join(f"band {b} {fmt(low[b])} to {fmt(high[b])} ps" for b in used), flush=True)
        drifts += [e - h for b in used for e, h in ((low[b], dmin[b]), (high[b], dmax[b]))
                   if e is not None and h is not None]
    track = track_margin(picked_here, {k: v[:2] for k, v in box.items()})

    # TOP BAND'S REACH
    last = BANDS - 1
    reach = slope = None
    if reads["high_v"][last] == top:
        near = step_runs(c, folder, [(last, top - TOP_SLOPE_DV)], FIRST_STOP, "top_slope", STEP_CLOCKED)
        if near[(last, top - TOP_SLOPE_DV)][0] is not None and reads["first_high"][last] is not None:
            slope = (reads["first_high"][last] - near[(last, top - TOP_SLOPE_DV)][0]) / (TOP_SLOPE_DV * 1e3)
        reach = dmax[last] - (T_MAX_PS + H_PS)

    # DEAD LEVEL AND VCTRL = VDD
    # The dead level is held against the higher of the measured and the nominal upper trip.
    trip_hi = max(trip_hi, pumpmeas.clamp_levels(c.vdd).vhi)
    need = trip_hi + TRIP_3SIGMA
    grid = dead_grid(c, need)
    dead, bounds, at_vdd = dead_levels(c, folder, 0.9 * reads["first_low"][0] * 1e-12, need=need)
    for b in range(BANDS):
        state = (f"{dead[b]:.3f} V" if dead.get(b) is not None else f"under {grid[0]:.3f} V" if b in dead
                 else f"at least {bounds[b]:.3f} V")
        print(f"# band {b}: dead level {state}, at VDD {'passes' if all(at_vdd[b]) else 'dead'}")

    # FIGURES
    sim.emit("cover_margin_ps", margin)
    if None in laps:
        print(f"# bands {[b for b, lap in enumerate(laps) if lap is None]} and the next: an end not read, "
              "overlap_pct and overlap_ps print -100")
    sim.emit("overlap_pct", min(-100.0 if lap is None else lap[0] for lap in laps))
    sim.emit("overlap_ps", min(-100.0 if lap is None else lap[1] for lap in laps))
    margin_t, period_t, corner_t, band_t = track
    print(f"# least tracking room: {period_t:.1f} ps in band {band_t} at {corner_t[0]:.3f} V, {corner_t[1]:g} C")
    sim.emit("track_margin_ps", margin_t)
    for side in ("low", "high"):
        sim.emit(f"track_room_{side}_ps", track_margin(picked_here, {k: v[:2] for k, v in box.items()}, side)[0])
    if drifts:
        sim.emit("track_drift_min_ps", min(drifts))
        sim.emit("track_drift_max_ps", max(drifts))
    sim.emit("band0_margin_ps", T_MIN_PS - d_search[0] if d_search[0] is not None else -100.0)
    sim.emit("headroom_ps", headroom)
    if ratios:
        sim.emit("ratio_max", max(ratios))
    for b in range(BANDS):
        for key, name in (("low", "dmin"), ("high", "dmax"), ("search", "search_ps")):
            if reads[key][b] is not None:
                sim.emit(f"{name}_b{b}" + ("" if key == "search" else "_ps"), reads[key][b])
        if reads["high_v"][b] is not None:
            sim.emit(f"dmax_b{b}_v", reads["high_v"][b])
    for fref in (2.4e9, 3.2e9):
        picked = search(d_search, 1e12 / fref)
        sim.emit(f"band_line_{fref / 1e9:.1f}".replace(".", "g"), -1 if picked is None else picked, "{:d}")
    if reach is not None:
        sim.emit("top_reach_ps", reach)
        if slope is not None:
            sim.emit("top_slope_ps_per_mv", slope)
            sim.emit("top_3sigma_ps", top_sigma(dmax[last], slope))
            sim.emit("top_margin_ps", reach - top_sigma(dmax[last], slope))
    else:
        print("# the top band passes no clock at T_max at its top: top_reach_ps not printed")
    sim.emit("rx_delay_ps", reads["rx"])
    shifts = [s - f for s, f in zip(dmin + dmax, reads["first_low"] + reads["first_high"])
              if s is not None and f is not None]
    sim.emit("clocked_shift_ps", max(shifts, key=abs))
    for b in range(BANDS):
        if dead.get(b) is not None:
            sim.emit(f"dead_b{b}_v", dead[b])
    sim.emit("dead_margin_mv", dead_margin_mv(dead, trip_hi, below=grid[0] - DEAD_GRID))
    sim.emit("dead_margin_trip_mv", dead_margin_mv(dead, trip_hi, below=grid[0] - DEAD_GRID) + TRIP_3SIGMA * 1e3)
    sim.emit("vdd_dead_bands", vdd_dead_bands(at_vdd))
    sim.emit("floor_v", floor)
    sim.emit("search_v", found.volts[0])
    for b in range(BANDS):
        sim.emit(f"search_v_b{b}", found.volts[b])
    sim.emit("search_trip_v", found.trip_v)
    sim.emit("search_steps", found.steps, "{:d}")
    sim.emit("search_step_mv_b0", found.step_mv[0])
    sim.emit("top_v", top)
    sim.emit("trip_hi_v", trip_hi)


if __name__ == "__main__":
    started = time.time()
    main()
    sim.emit_times(started)
