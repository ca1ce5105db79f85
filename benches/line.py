#!/usr/bin/env python3
"""line bench: forward-path delay D_total(band, VCTRL) and the band search's cover of 2.4-3.2 GHz.

Forward path REFP/REFN -> rx -> vcdl (rbias + 11 dstage) -> d2s -> clkbuf -> spine far end, on the corner
from sim.Corner().  D_total = far end's rising VDD/2 crossing - reference's rising differential zero
crossing.

Tuning curves: a first edge from rest for each band and each VCTRL on a grid over the pump's clamp window.
Band ends and the search reads: a running reference clock, each band's lower end and its delay at the
search level at T_min, and its upper end at T_max; the delay of a settled edge is used (architecture §7).
The search level is the lower trip on VBP, mapped to VCTRL through the bias cell's sweep, plus the
climb's worst latency and N_H fine steps at each band's fine step on the pump at the trip (searchlevel).
A third run at the 3.2 GHz lock point gives the gain (VCTRL +-5 mV) and the line's power.
Dead level: each band's highest VCTRL on a 5 mV grid up to VDD that passes a running clock at T_min and
at T_max, VDD tried first and the rest bisected.

Figures: cover_margin_ps, overlap_pct, band0_margin_ps, headroom_ps, dmin_b<k>_ps, dmax_b<k>_ps,
gain_ps_per_mv, line_power_mw, rx_power_mw, rx_delay_ps, clocked_shift_ps, dead_b<k>_v, dead_margin_mv,
vdd_dead_bands, search_v (band 0), search_v_b<k>, search_ps_b<k>, search_trip_v, search_steps,
search_step_mv_b0, floor_v, top_v. CSV of D_total against VCTRL per band: line_dtotal.csv in the
run folder.

With --mismatch (bench line_mismatch), 20 seeds of the receiver, bias and line, each instance its own
draw, band 0 read at the seed's own trip plus the nominal climb: band0_margin_ps_worst, top_reach_ps_worst,
top_dead_seeds, search_v_nominal, search_steps; with --dead also dead_margin_mv_worst
and vdd_dead_seeds.
"""

import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mismatch  # noqa: E402
import pump  # noqa: E402
import pumpmeas  # noqa: E402
import searchlevel  # noqa: E402
import sim  # noqa: E402

BANDS = 4                 # BAND[2:0] thermometer on B0..B2
N_POINTS = 4              # VCTRL grid points per band for the tuning curves, floor and top included
H_PS = 20.0               # h: the top band must reach T_max + h (architecture §3, R4)
T_MIN_PS, T_MAX_PS = 312.5, 416.7
N_PERIODS = 41            # periods checked for cover, T_MIN..T_MAX
GAIN_DV = 0.005           # VCTRL step each side of the lock point for the gain
SETTLE_EDGES = 1          # reference edges before the one that is timed with a running clock
FREF_POWER = 3.2e9
T0 = 40e-12               # reference edge start
STEP = "0.5p"             # max time step: edges are timed
STEP_CLOCKED = "1p"       # max time step with a running clock (crossings interpolated)
# The tuning curves' first edges at 1 ps steps lie 0.05-0.09 ps above those at 0.5 ps (ss 0 C, the sixteen
# grid points), at 0.58 of the run time. Every row reads the running-clock runs, not these.
STEP_CURVES = "1p"
DEAD_GRID = 0.005         # VCTRL grid of the dead-level search
DEAD_PERIODS = (7, 6)     # reference periods at T_MIN, then at T_MAX, in one transient
DEAD_CHECKED = 3          # the last periods of each part that must carry a full-swing far-end edge
# Far-end edges at 5 ps steps lie within 2 ps of those at 2 ps (tt 0 C, band 3, 0.40-0.42 V), at 0.55 of
# the run time. The search reads only whether each edge is there.
STEP_DEAD = "5p"
# 3 sigma of the upper trip is taken as 60 mV until the pump bench measures it on the new comparators.
TRIP_3SIGMA = 0.060


def clamp_range(c):
    """The VCTRL window the pump holds the loop in at this corner's supply: VPRE (the search floor and lowest
    lock point) to the top of the line's tuning, fixed drops below VDD."""
    return pumpmeas.lock_window(c.vdd)


def search_level(c, folder):
    """VCTRL at which the search reads each band (searchlevel.Level), on the nominal part: the lower trip on
    VBP, mapped to VCTRL through the bias cell's sweep, then the climb's latency and N_H at each band's
    fine UP step measured on the pump at the trip."""
    cells = sim.netlist_text(["rx", "dstage", "rbias", "cp", "vpre"])
    x, vbp, vbn = bias_curve(c, folder, sim.cells_include(folder, ["rx", "dstage", "rbias"]), "rbias", "search")
    lo_trip, _, on_vbp, vpre = trips(c, folder, cells, 0, float(np.interp(pumpmeas.clamp_levels(c.vdd).top, x, vbn)))
    trip_v = vctrl_for(x, vbp, lo_trip) if on_vbp else lo_trip
    return searchlevel.level(trip_v, fine_steps(c, folder, trip_v, x, vbn), start_v=vpre)


def fine_steps(c, folder, v, bias_v, bias_vbn):
    """Each band's fine UP step (mV) of the nominal pump with VCTRL at v, from the pump bench's step run
    (one slot a band) with VBN from the bias sweep (bias_v, bias_vbn) and the one-shot's pulse widths."""
    sub = pump.sub_folder(folder, "steps")
    texts = pump.cell_texts(["cp", "vpre", "pumpctl"])
    vbn = lambda level: float(np.interp(level, bias_v, bias_vbn))
    widths = pump.pulse_widths(c, sub, texts)
    taps = pump.vpre_level(c, sub, texts, 0)
    start = pump.start_state(c, sub, texts, (0, 0, v), taps, vbn)
    got = pump.steps(c, sub, texts, 0, [(b, 0, v) for b in range(BANDS)], widths, taps, vbn, start, "fine")
    return [got[(b, 0, v)][0] * 1e3 for b in range(BANDS)]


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
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
{ref}xrx refp refn rxp rxn vbp vbn vddr 0 {names["rx"]}
xline rxp rxn lp ln vctrl vbp vbn b0 b1 b2 vddl 0 {names["vcdl"]}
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


def band_levels(c, band):
    return [c.vdd if k < band else 0.0 for k in range(BANDS - 1)]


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
        ctl += [f"alter vctrl dc={v:.5f}", f"alter vb0 dc={b[0]}", f"alter vb1 dc={b[1]}", f"alter vb2 dc={b[2]}",
                f"stop when {stop}", f"tran {step} {tstop:.4g} 0 {step}", "delete all",
                f"wrdata {f} v(far) v(ldif) v(rdif)", "destroy all"]
    ctl += [".endc", ".end"]
    run_deck(folder, head + "\n".join(ctl) + "\n", name)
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
        ctl += [f"alter vctrl dc={v:.5f}", f"alter vb0 dc={b[0]}", f"alter vb1 dc={b[1]}", f"alter vb2 dc={b[2]}",
                f"tran {step} {tstop_of(band, v):.5g} 0 {step}", f"wrdata {f} v(far)", "destroy all"]
    ctl += [".endc", ".end"]
    run_deck(folder, head + "\n".join(ctl) + "\n", name)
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


def upper_ends(c, folder, grid, guesses):
    """Each band's upper end with the reference at T_max: at the top of the window, or, where the line
    no longer passes that clock, at the highest grid level that does. Returns ({band: D ps}, {band: V})."""
    ends, levels = {}, {}
    todo = list(range(BANDS))
    for v in sorted(grid, reverse=True):
        if not todo:
            break
        got = clocked_runs(c, folder, [(b, v) for b in todo], T_MAX_PS * 1e-12, guesses,
                           f"ends_tmax_{v * 1e3:.0f}mv", lost_ok=True)
        for b in [b for b in todo if got[(b, v)] is not None]:
            ends[b], levels[b] = got[(b, v)], v
            todo.remove(b)
    if todo:
        raise ValueError(f"bands {todo} pass no clock at {T_MAX_PS} ps anywhere in the window")
    return ends, levels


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


def dead_runs(c, folder, points, lead, name, copies=None):
    """One ngspice run, a transient with the reference at T_MIN then T_MAX for each (band, vctrl);
    returns {(band, v): (passes at T_MIN, passes at T_MAX)}.

    The T_MIN check ends `lead` (s, the shortest delay of the path) after the first T_MAX edge, so every
    far-end edge it counts still comes from a T_MIN period."""
    head, _, _, ramp = deck_head(c, folder, schedule=dead_schedule(), copies=copies)
    switch = T0 + DEAD_PERIODS[0] * T_MIN_PS * 1e-12
    tstop = switch + DEAD_PERIODS[1] * T_MAX_PS * 1e-12
    files = point_runs(c, folder, head, points, STEP_DEAD, lambda band, v: tstop, name)
    out = {}
    for p, f in zip(points, files):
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


def dead_margin_mv(dead, trip_hi):
    """Smallest over bands of the highest passing level minus the upper trip plus its 3 sigma, in mV."""
    if not dead:
        raise ValueError("no band's dead level")
    return (min(dead.values()) - trip_hi - TRIP_3SIGMA) * 1e3


def vdd_dead_bands(at_vdd):
    """Bands that pass no clock at VCTRL = VDD at T_MIN or at T_MAX."""
    if not at_vdd:
        raise ValueError("no band's run at VDD")
    return sum(not all(p) for p in at_vdd.values())


def dead_grid(c):
    """VCTRL levels of the dead-level search: DEAD_GRID apart from the top of the window, down to its floor
    and up to VDD, which closes the grid."""
    floor, top = clamp_range(c)
    below = np.arange(top, floor - 1e-9, -DEAD_GRID)[::-1]
    above = np.arange(top + DEAD_GRID, c.vdd - 1e-9, DEAD_GRID)
    return [float(v) for v in np.concatenate((below, above, [c.vdd]))]


class Bisection:
    """Search for the highest level of a rising grid that passes, for a test that passes below some level
    and fails above it. The top is tried first, then the grid is halved, and the bottom, taken to pass,
    is tried too where the answer lands on it."""

    def __init__(self, count):
        if count < 2:
            raise ValueError("a grid of fewer than two levels")
        self.lo, self.hi, self.tried = 0, count - 1, {}

    def next(self):
        """The index to try next, or None when the answer is known."""
        if not self.tried:
            return self.hi
        if self.tried.get(self.hi) is True:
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
        elif index == 0:
            raise ValueError("the lowest level of the grid fails too")
        else:
            self.hi = index

    def result(self):
        """Index of the highest passing level."""
        if self.next() is not None:
            raise ValueError("bisection not finished")
        return self.hi if self.tried.get(self.hi) else self.lo


def dead_levels(c, folder, lead, copies=None, name="dead"):
    """Each band's highest grid level that passes a clock at both T_MIN and T_MAX, and whether each band
    passes at VDD (at T_MIN, at T_MAX). The bands' searches run side by side, one ngspice run a step."""
    grid = dead_grid(c)
    searches = {b: Bisection(len(grid)) for b in range(BANDS)}
    at_vdd = {}
    for step in range(len(grid)):
        asks = {b: k for b, s in searches.items() if (k := s.next()) is not None}
        if not asks:
            break
        got = dead_runs(c, folder, [(b, grid[k]) for b, k in asks.items()], lead, f"{name}_{step}", copies)
        for b, k in asks.items():
            if k == len(grid) - 1:
                at_vdd[b] = got[(b, grid[k])]
            try:
                searches[b].record(k, all(got[(b, grid[k])]))
            except ValueError as e:
                raise ValueError(f"band {b} passes no clock at {grid[0]:.4f} V: {e}") from e
    return {b: grid[s.result()] for b, s in searches.items()}, at_vdd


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


def timed_runs(c, folder, copies, band, v, period, name):
    """Delay (ps) of reference edge SETTLE_EDGES through the seeded path with the clock at `period`, as the
    nominal bench reads its band ends: a first edge for the guess, then the running clock. None where the
    line passes no clock.

    The first guess of the operating point puts the line's low side at this VCTRL: with the window's
    floor there, seed 5 at ss 0 C (VCTRL 0.323 V) found no operating point, with or without the shunt."""
    points = [(band, v)]
    first = step_runs(c, folder, points, 3e-9, f"{name}_first", STEP_MISMATCH, copies, low=v)
    guesses = {p: d for p, (d, _) in first.items()}
    lost = [p for p, d in guesses.items() if d is None]
    if lost:
        raise ValueError(f"no far-end edge within 3 ns at {lost}")
    return clocked_runs(c, folder, points, period, guesses, name, lost_ok=True, step=STEP_MISMATCH,
                        copies=copies, low=v)[(band, v)]


def seed_figures(c, folder, cells, seed, nominal, dead_check):
    """One seed (0: nominal cells, `nominal` None): its trips on VBP, VCTRL for each, band 0 at the search
    level above its own lower trip, the top band's reach, and with dead_check each band's dead level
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
    v_search = found.volts[0]
    out = dict(lo_vbp=lo_vbp, hi_vbp=hi_vbp, v_trip=v_trip, v_search=v_search, v_top=v_top, on_vbp=on_vbp,
               offset_mv=(float(np.interp(levels.top, x, vbp)) - levels.top) * 1e3,
               trips=(lo_trip, hi_trip), search=found)
    pair = copies if seed else None
    d0 = timed_runs(c, folder, pair, 0, v_search, T_MIN_PS * 1e-12, f"band0_s{seed}")
    if d0 is None:
        raise ValueError(f"seed {seed}: band 0 passes no clock at the search level {v_search:.4f} V")
    out["band0_margin_ps"] = T_MIN_PS - d0

    d3 = timed_runs(c, folder, pair, BANDS - 1, v_top, T_MAX_PS * 1e-12, f"top_s{seed}")
    out["top_reach_ps"] = None if d3 is None else d3 - (T_MAX_PS + H_PS)
    if dead_check:
        # A VBP that never reaches the trip plus 3 sigma below VDD leaves VDD as the level to check
        need = hi_vbp + TRIP_3SIGMA
        v_dead = vctrl_for(x, vbp, need) if need < vbp.max() else c.vdd
        # the lead is the path's shortest delay, band 0 at the trip, below the search level
        lead = timed_runs(c, folder, pair, 0, v_trip, T_MIN_PS * 1e-12, f"band0_trip_s{seed}")
        if lead is None:
            raise ValueError(f"seed {seed}: band 0 passes no clock at its lower trip {v_trip:.4f} V")
        dead, out["vdd"] = dead_levels(c, folder, 0.9 * lead * 1e-12, pair, f"dead_s{seed}")
        out["dead_margin_mv"] = (min(dead.values()) - v_dead) * 1e3
        out["v_dead"] = v_dead
    return out


def search(d_search, T):
    """Architecture §3: from band 0 up, a band reads early if its delay at the search level is in (T/2, T);
    keep the highest early band, stop at the first late band after it; late bands before any early one
    are skipped. Returns the band, or None where no band reads early."""
    picked = None
    for b, d in enumerate(d_search):
        if T / 2 < d < T:
            picked = b
        elif picked is not None:
            break
    return picked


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


def main_mismatch(c, seeds, dead_check):
    folder = sim.run_folder(f"line_mismatch-{c.name}-t{c.temp:g}-v{c.vdd:g}{'-dead' if dead_check else ''}")
    cells = sim.netlist_text(["rx", "dstage", "rbias", "cp", "vpre", "d2s", "clkbuf"])
    nominal = seed_figures(c, folder, cells, 0, None, dead_check)
    print(f"# nominal {searchlevel.describe(nominal['search'])}", flush=True)
    print(f"# nominal: band 0 margin {nominal['band0_margin_ps']:.1f} ps, top reach {reach(nominal)}", flush=True)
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
              f"{r['band0_margin_ps']:.1f} ps, top reach {reach(r)}"
              f"{dead}", flush=True)

    # A seed whose top band passes no clock at T_max at its top has no reach; it is counted, and the worst
    # reach is taken over the seeds that have one.
    reaches = [r["top_reach_ps"] for r in results.values() if r["top_reach_ps"] is not None]
    sim.emit("band0_margin_ps_worst", min(r["band0_margin_ps"] for r in results.values()))
    sim.emit("band0_margin_ps_nominal", nominal["band0_margin_ps"])
    sim.emit("search_v_nominal", nominal["v_search"])
    sim.emit("search_steps", nominal["search"].steps, "{:d}")
    sim.emit("search_step_mv_b0", nominal["search"].step_mv[0])
    sim.emit("top_dead_seeds", len(results) - len(reaches))
    if len(results) > 1:
        for key, name in (("lo_vbp", "trip_lo"), ("hi_vbp", "trip_hi")):
            sim.emit(f"{name}_sigma_mv", float(np.std([r[key] for r in results.values()], ddof=1)) * 1e3)
        sim.emit("vbp_offset_sigma_mv", float(np.std([r["offset_mv"] for r in results.values()], ddof=1)))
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


def main():
    c, a = arguments()
    if a.mismatch:
        main_mismatch(c, a.seeds, a.dead)
        return
    folder = sim.run_folder(f"line-{c.name}-t{c.temp:g}-v{c.vdd:g}-k{c.params['kwire_ld']:g}")
    floor, top = clamp_range(c)

    # SEARCH LEVEL
    found = search_level(c, folder)
    print(f"# {searchlevel.describe(found)}", flush=True)
    reads = list(enumerate(found.volts))

    # TUNING CURVES, FIRST EDGE
    grid = [float(v) for v in np.linspace(floor, top, N_POINTS)]
    points = [(b, v) for b in range(BANDS) for v in grid]
    res = step_runs(c, folder, points, 3e-9, "sweep", STEP_CURVES)
    missing = [p for p, (d, _) in res.items() if d is None]
    if missing:
        sys.exit(f"no far-end edge within 3 ns at {missing[:3]}")
    first = {p: d for p, (d, _) in res.items()}
    with open(Path(folder) / "line_dtotal.csv", "w") as fh:
        fh.write("band,vctrl_v,d_total_ps,d_rx_ps\n")
        for (b, v) in [(b, v) for b in range(BANDS) for v in grid]:
            fh.write(f"{b},{v:.4f},{first[(b, v)]:.3f},{res[(b, v)][1]:.3f}\n")
    for b in range(BANDS):
        if np.any(np.diff([first[(b, v)] for v in grid]) <= 0):
            sys.exit(f"band {b}: D_total not monotonic in VCTRL (line_dtotal.csv)")

    # BAND ENDS AND SEARCH LEVEL, RUNNING CLOCK
    # Each band's lower end (and the search level) with the reference at T_min, its upper end at T_max:
    # the ends the cover rests on at either end of the range. At T_min the upper ends of the slow bands
    # do not pass the clock at all, so they are not read there. A running clock needs only a guess of
    # its first edge, so the search levels take theirs from the curves (exponential between grid points)
    # instead of first-edge runs of their own.
    guesses = dict(first)
    for b, v in reads:
        guesses.setdefault((b, v), float(np.exp(np.interp(v, grid, np.log([first[(b, g)] for g in grid])))))
    low_ends = clocked_runs(c, folder, list(dict.fromkeys([(b, floor) for b in range(BANDS)] + reads)),
                            T_MIN_PS * 1e-12, guesses, "ends_tmin")
    high_ends, high_levels = upper_ends(c, folder, grid, first)
    dmin = [low_ends[(b, floor)] for b in range(BANDS)]
    dmax = [high_ends[b] for b in range(BANDS)]
    d_search = [low_ends[p] for p in reads]

    margins, headroom = [], []
    for T in np.linspace(T_MIN_PS, T_MAX_PS, N_PERIODS):
        b = search(d_search, T)
        if b is None:
            margins.append(-100.0)
            headroom.append(-100.0)
            continue
        margins.append(min(T - dmin[b], dmax[b] - T))
        headroom.append(T - dmin[b])
    overlap = min((dmax[b] - dmin[b + 1]) / min(dmax[b] - dmin[b], dmax[b + 1] - dmin[b + 1]) * 100
                  for b in range(BANDS - 1))

    # LOCK POINT AT 3.2 GHZ
    # The band the search picks at T_min; its running-clock curve must reach T_min, or the bench stops.
    b_lock = search(d_search, T_MIN_PS)
    if b_lock is None:
        sys.exit("no band picked at 3.2 GHz: no lock point for gain and power")
    shift = low_ends[(b_lock, floor)] - first[(b_lock, floor)]
    curve = [first[(b_lock, v)] + shift for v in grid]
    v_lock = curve_point(grid, curve, T_MIN_PS)
    if v_lock is None:
        sys.exit(f"3.2 GHz lock point outside band {b_lock}: {curve[0]:.1f} to {curve[-1]:.1f} ps")
    gain_res = step_runs(c, folder, [(b_lock, v_lock - GAIN_DV), (b_lock, v_lock + GAIN_DV)], 3e-9, "gain")
    d_lo, d_hi = gain_res[(b_lock, v_lock - GAIN_DV)][0], gain_res[(b_lock, v_lock + GAIN_DV)][0]
    if d_lo is None or d_hi is None:
        sys.exit("no far-end edge in the gain runs")
    gain = (d_hi - d_lo) / (2 * GAIN_DV * 1e3)

    # POWER AT THE LOCK POINT, 3.2 GHZ
    per = 1 / FREF_POWER
    head, ramp = clocked_head(c, folder, per)
    bl = band_levels(c, b_lock)
    n_cyc = int(np.ceil((T_MIN_PS * 1e-12 + 3 * per) / per)) + 1
    tstop = T0 + n_cyc * per
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", f"alter vctrl dc={v_lock:.5f}",
           f"alter vb0 dc={bl[0]}", f"alter vb1 dc={bl[1]}", f"alter vb2 dc={bl[2]}",
           f"tran {STEP} {tstop:.5g} 0 {STEP}",
           f"meas tran iline avg i(vddl) from={tstop - 2 * per:.5g} to={tstop:.5g}",
           f"meas tran irx avg i(vddr) from={tstop - 2 * per:.5g} to={tstop:.5g}",
           ".endc", ".end"]
    m = sim.measures(run_deck(folder, head + "\n".join(ctl) + "\n", "clocked"))
    if "iline" not in m or "irx" not in m:
        sys.exit("power measures missing in clocked.log")
    p_line = -m["iline"] * c.vdd * 1e3
    p_rx = -m["irx"] * c.vdd * 1e3

    # DEAD LEVEL AND VCTRL = VDD
    dead, at_vdd = dead_levels(c, folder, min(first.values()) * 1e-12)
    trip_hi = pumpmeas.clamp_levels(c.vdd).vhi

    sim.emit("cover_margin_ps", min(margins))
    sim.emit("overlap_pct", overlap)
    sim.emit("band0_margin_ps", T_MIN_PS - d_search[0])
    sim.emit("headroom_ps", min(headroom))
    for b in range(BANDS):
        sim.emit(f"dmin_b{b}_ps", dmin[b])
        sim.emit(f"dmax_b{b}_ps", dmax[b])
        sim.emit(f"dmax_b{b}_v", high_levels[b])
    sim.emit("lock_band_3g2", b_lock)
    sim.emit("lock_vctrl_3g2_v", v_lock)
    sim.emit("gain_ps_per_mv", gain)
    sim.emit("line_power_mw", p_line)
    sim.emit("rx_power_mw", p_rx)
    sim.emit("rx_delay_ps", max(drx for _, drx in res.values()))
    ends = low_ends | {(b, high_levels[b]): d for b, d in high_ends.items()}
    shifts = [d - first[p] for p, d in ends.items() if p in first]
    sim.emit("clocked_shift_ps", max(shifts, key=abs))
    for b in range(BANDS):
        sim.emit(f"dead_b{b}_v", dead[b])
    sim.emit("dead_margin_mv", dead_margin_mv(dead, trip_hi))
    sim.emit("vdd_dead_bands", vdd_dead_bands(at_vdd))
    sim.emit("floor_v", floor)
    sim.emit("search_v", found.volts[0])
    for b in range(BANDS):
        sim.emit(f"search_v_b{b}", found.volts[b])
        sim.emit(f"search_ps_b{b}", d_search[b])
    sim.emit("search_trip_v", found.trip_v)
    sim.emit("search_steps", found.steps, "{:d}")
    sim.emit("search_step_mv_b0", found.step_mv[0])
    sim.emit("top_v", top)


if __name__ == "__main__":
    started = time.time()
    main()
    sim.emit_times(started)
