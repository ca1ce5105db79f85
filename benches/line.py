#!/usr/bin/env python3
"""line bench: forward-path delay D_total(band, VCTRL) and the band search's cover of 2.4-3.2 GHz.

Forward path REFP/REFN -> rx -> vcdl (rbias + 11 dstage) -> d2s -> clkbuf -> spine far end, on the corner
from sim.Corner().  D_total = far end's rising VDD/2 crossing - reference's rising differential zero
crossing.

Tuning curves: a first edge from rest for each band and each VCTRL on a grid over the pump's clamp window.
Band ends and the search level: a running reference clock, each band's lower end and search level at T_min
and its upper end at T_max; the delay of a settled edge is used (architecture §7).
A third run at the 3.2 GHz lock point gives the gain (VCTRL +-5 mV) and the line's power.

Figures: cover_margin_ps, overlap_pct, band0_margin_ps, headroom_ps, dmin_b<k>_ps, dmax_b<k>_ps,
gain_ps_per_mv, line_power_mw, rx_power_mw, rx_delay_ps, clocked_shift_ps, search_v, floor_v, top_v.
CSV of D_total against VCTRL per band: line_dtotal.csv in the run folder.
"""

import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pumpmeas  # noqa: E402
import sim  # noqa: E402

BANDS = 4                 # BAND[2:0] thermometer on B0..B2
N_POINTS = 4              # VCTRL grid points per band for the tuning curves, floor and top included
H_PS = 20.0               # h: the search reads a band at floor + h (architecture §3, R4)
T_MIN_PS, T_MAX_PS = 312.5, 416.7
N_PERIODS = 41            # periods checked for cover, T_MIN..T_MAX
GAIN_DV = 0.005           # VCTRL step each side of the lock point for the gain
SETTLE_EDGES = 1          # reference edges before the one that is timed with a running clock
FREF_POWER = 3.2e9
T0 = 40e-12               # reference edge start
STEP = "0.5p"             # max time step: edges are timed
STEP_CLOCKED = "1p"       # max time step with a running clock (crossings interpolated)


def clamp_range(c):
    """The VCTRL window the pump holds the loop in at this corner's supply: VPRE (the search floor and lowest
    lock point) to the top of the line's tuning, fixed drops below VDD."""
    return pumpmeas.lock_window(c.vdd)


def search_level(c):
    """VCTRL at which the search reads a band, and the delay (ps) still to be added to the reading there.

    The search presets VCTRL to VPRE and forces N_H fine updates before it reads. This bench has no pump, so
    those updates are taken as h = H_PS of delay on top of the reading at VPRE. The model bench reads band 0
    at VPRE plus N_H fitted fine steps (its band0_margin_ps)."""
    floor, _ = clamp_range(c)
    return floor, H_PS


def deck_head(c, folder, period=None):
    """The forward path's deck up to its analysis: a first edge at T0, or with `period` (s) a reference
    running from T0."""
    vlo = c.params["ref_vcm"] - c.params["ref_vpp"] / 2
    vhi = c.params["ref_vcm"] + c.params["ref_vpp"] / 2
    ramp = c.params["ref_t2080"] / 0.6          # 0-100 % of a linear edge with that 20-80 % time
    if period is None:
        ref = sim.reference(f"pwl(0 {vlo} {T0} {vlo} {T0 + ramp} {vhi})", f"pwl(0 {vhi} {T0} {vhi} {T0 + ramp} {vlo})")
    else:
        ref = sim.reference(f"pulse({vlo} {vhi} {T0} {ramp} {ramp} {period / 2 - ramp} {period})",
                            f"pulse({vhi} {vlo} {T0} {ramp} {ramp} {period / 2 - ramp} {period})")
    cells = ["rx", "dstage", "rbias", "d2s", "clkbuf"]
    text = "* line bench: forward path delay\n" + c.header() + sim.cells_include(folder, cells)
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
{ref}xrx refp refn rxp rxn vbp vbn vddr 0 rx
xline rxp rxn lp ln vctrl vbp vbn b0 b1 b2 vddl 0 vcdl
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
    low = clamp_range(c)[0]
    guess = {"rxp": low, "rxn": c.vdd, "lp": low, "ln": c.vdd}
    guess |= {f"xline.{n}": low if n.endswith("p") else c.vdd for n in inner}
    text += ".nodeset " + " ".join(f"v({n})={v:g}" for n, v in guess.items()) + "\n"
    text += ".option method=trap\n"
    return text, vlo, vhi, ramp


def clocked_head(c, folder, period):
    """deck_head with the reference running at `period` (s) from T0."""
    head, _, _, ramp = deck_head(c, folder, period)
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


def step_runs(c, folder, points, tstop, name, step=None):
    """One ngspice run: a first-edge transient for each (band, vctrl); returns {(band, v): (D_path, D_rx)}."""
    step = step or STEP
    head, vlo, vhi, ramp = deck_head(c, folder)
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


def clocked_runs(c, folder, points, period, guesses, name, lost_ok=False):
    """One ngspice run: the reference running at `period` (s) for each (band, vctrl); returns {(band, v): D}
    in ps, the delay of reference edge SETTLE_EDGES. `guesses` holds the first-edge delays (ps). With
    lost_ok, a point where the line does not pass the clock gives None instead of an error."""
    head, ramp = clocked_head(c, folder, period)
    ref = T0 + ramp / 2 + period * np.arange(SETTLE_EDGES + 1)
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    files = []
    for i, (band, v) in enumerate(points):
        b = band_levels(c, band)
        tstop = ref[-1] + guesses[(band, v)] * 1e-12 + period / 4
        f = f"{name}_{i}.dat"
        files.append(f)
        ctl += [f"alter vctrl dc={v:.5f}", f"alter vb0 dc={b[0]}", f"alter vb1 dc={b[1]}", f"alter vb2 dc={b[2]}",
                f"tran {STEP_CLOCKED} {tstop:.5g} 0 {STEP_CLOCKED}", f"wrdata {f} v(far)", "destroy all"]
    ctl += [".endc", ".end"]
    run_deck(folder, head + "\n".join(ctl) + "\n", name)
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


def corner_from_args():
    """Under signoff: the corner from its environment.  By hand: --corner, --temp, --vdd, --kwire-ld."""
    import argparse
    ap = argparse.ArgumentParser(description="line bench")
    ap.add_argument("--corner")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--vdd", type=float, help="supply at the corner's process (drift study, case S1)")
    ap.add_argument("--kwire-ld", type=float)
    a = ap.parse_args()
    changes = {k: v for k, v in (("temp", a.temp), ("vdd", a.vdd), ("kwire_ld", a.kwire_ld)) if v is not None}
    return sim.Corner(a.corner, **changes) if (a.corner or changes) else sim.Corner()


def main():
    c = corner_from_args()
    folder = sim.run_folder(f"line-{c.name}-t{c.temp:g}-v{c.vdd:g}-k{c.params['kwire_ld']:g}")
    floor, top = clamp_range(c)
    v_search, h_ps = search_level(c)

    # TUNING CURVES, FIRST EDGE
    grid = [float(v) for v in np.linspace(floor, top, N_POINTS)]
    extra = [] if v_search in grid else [v_search]
    points = [(b, v) for b in range(BANDS) for v in grid + extra]
    res = step_runs(c, folder, points, 3e-9, "sweep")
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
    # do not pass the clock at all, so they are not read there.
    low_ends = clocked_runs(c, folder, [(b, v) for b in range(BANDS) for v in sorted({floor, v_search})],
                            T_MIN_PS * 1e-12, first, "ends_tmin")
    high_ends, high_levels = upper_ends(c, folder, grid, first)
    dmin = [low_ends[(b, floor)] for b in range(BANDS)]
    dmax = [high_ends[b] for b in range(BANDS)]
    d_search = [low_ends[(b, v_search)] + h_ps for b in range(BANDS)]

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
    shifts = [d - first[p] for p, d in ends.items()]
    sim.emit("clocked_shift_ps", max(shifts, key=abs))
    sim.emit("floor_v", floor)
    sim.emit("search_v", v_search)
    sim.emit("top_v", top)


if __name__ == "__main__":
    started = time.time()
    main()
    sim.emit_times(started)
