#!/usr/bin/env python3
import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import line  # noqa: E402
import mismatch  # noqa: E402
import preset  # noqa: E402
import pumpmeas  # noqa: E402
import sim  # noqa: E402

RIPPLE_PP = 0.020         # supply ripple, peak to peak (V)
RIPPLE_HZ = 50e6
SETTLE = 0.5e-9           # clock running before the measured ripple period
UPDATE_CYCLES = 4         # reference cycles an update
# Max time step of the ripple runs. At tt 3.2 GHz, 3 ps reads edge_pp within 2 % of 1 ps steps, and
# 4 ps reads it 12 % low.
STEP = "3p"
# First-edge steps: the search reads come within 0.5 ps of 1 ps steps at 2 ps (1.3 ps at 3 ps), and
# the band's curve only places VCTRL, within 0.7 mV at 3 ps.
SEARCH_STEP = "2p"
CURVE_STEP = "3p"
PERIOD_GRID_PS = 0.1      # periods tried for the band's highest lock point
SAME_POINT_PS = 5.0       # a highest lock point this near the period is the lock point again
T0 = 40e-12               # first reference edge
SENS_STEP = 0.02          # supply step of the sensitivity run (V)
SENS_RAMP = 0.3e-9
SENS_EDGES = 2            # edges averaged on each side of the step
CELLS = ["rx", "dstage", "rbias", "d2s", "clkbuf"]


class RippleError(ValueError):
    pass


# READERS

def loop_capacitor(text, cell="cp"):
    """The loop capacitor of `cell` as (port, port, value, rest of the line): the one capacitor on VCTRL."""
    try:
        body = "\n".join(mismatch.subckt_body(text, cell))
    except ValueError as exc:
        raise RippleError(str(exc)) from exc
    found = [m for m in re.finditer(r"(?im)^(C\S*)\s+(\S+)\s+(\S+)\s+(\{[^}]*\}|\S+)(.*)$", body)
             if "VCTRL" in (m[2].upper(), m[3].upper())]
    if len(found) != 1:
        raise RippleError(f"{len(found)} capacitors on VCTRL in {cell}, one expected")
    m = found[0]
    return m[2].upper(), m[3].upper(), m[4], m[5].strip()


def read_waveform(path, names):
    """Time and the named columns of an ngspice wrdata file with one time scale and vector names."""
    path = Path(path)
    if not path.exists():
        raise RippleError(f"no waveform {path}")
    with open(path) as fh:
        header = fh.readline().split()
    missing = [n for n in names if n not in header[1:]]
    if not header or header[0] != "time" or missing:
        raise RippleError(f"{path}: columns {header}, {names} wanted")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as exc:
        raise RippleError(f"{path}: {exc}") from exc
    if data.shape[1] != len(header) or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise RippleError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, or values not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RippleError(f"{path}: time does not rise")
    return [data[:, 0]] + [data[:, header.index(n)] for n in names]


def edge_series(ref_edges, far_edges, guess, period, t_end):
    """Far-end edge minus the reference edge that launched it, for every reference edge whose far-end edge
    is due before the run ends at t_end. The far-end edge is looked for `guess` after its reference edge,
    and one more than a quarter period away from there is a lost or an extra edge. Returns (reference
    times, delays)."""
    ref, far = np.asarray(ref_edges, float), np.asarray(far_edges, float)
    if len(ref) < 2 or len(far) < 2 or not (np.all(np.isfinite(ref)) and np.all(np.isfinite(far))):
        raise RippleError("too few reference or far-end edges")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(far) <= 0):
        raise RippleError("edge times out of order")
    keep = ref + guess + period / 4 <= t_end
    times, delays = [], []
    for t in ref[keep]:
        k = int(np.argmin(np.abs(far - (t + guess))))
        if abs(far[k] - t - guess) > period / 4:
            raise RippleError(f"no far-end edge within a quarter period of {(t + guess) * 1e9:.4f} ns")
        times.append(t)
        delays.append(far[k] - t)
    if len(delays) != len(set(np.round(np.array(times) + np.array(delays), 15))):
        raise RippleError("two reference edges took the same far-end edge")
    return np.array(times), np.array(delays)


def one_ripple_period(times, values, start, ripple_period, period):
    """The values of the reference edges within [start, start + ripple_period): every edge of the ripple
    period must be there."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    inside = (times >= start) & (times < start + ripple_period)
    expected = int(round(ripple_period / period))
    if inside.sum() < expected - 1:
        raise RippleError(f"{inside.sum()} edges in the ripple period from {start * 1e9:.3f} ns, "
                          f"{expected} expected")
    return values[inside]


def peak_to_peak(values):
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise RippleError("no series to take a peak to peak of")
    return float(values.max() - values.min())


def slope_per_update(values, cycles=UPDATE_CYCLES):
    """Largest change of the series over `cycles` consecutive reference cycles, either sign."""
    values = np.asarray(values, float)
    if values.size <= cycles or not np.all(np.isfinite(values)):
        raise RippleError(f"{values.size} values, more than {cycles} needed for a change over {cycles}")
    return float(np.abs(values[cycles:] - values[:-cycles]).max())


def worst(values):
    if not len(values):
        raise RippleError("no point to take the worst of")
    return float(max(values))


def step_sensitivity(times, delays, before, after, span, dv_mv):
    """Delay change per mV of supply (ps/mV): the mean delay of the edges in [after, after + span) less
    that of the edges in [before, before + span), over a supply step of dv_mv."""
    times, delays = np.asarray(times, float), np.asarray(delays, float)
    means = []
    for start in (before, after):
        inside = (times >= start) & (times < start + span)
        if inside.sum() < 2 or not np.all(np.isfinite(delays[inside])):
            raise RippleError(f"{inside.sum()} edges from {start * 1e9:.3f} ns, two or more needed")
        means.append(delays[inside].mean())
    if not dv_mv:
        raise RippleError("no supply step")
    return float((means[1] - means[0]) / dv_mv)


def bottom_band(delays, t_min_ps=line.T_MIN_PS, t_max_ps=line.T_MAX_PS):
    """The heaviest band whose delay at the lower trip (ps, None where no far-end edge came) lies within the
    specification's period range: its lock point there is the lowest level of the window."""
    inside = [band for band, d in enumerate(delays) if d is not None and t_min_ps <= d <= t_max_ps]
    if not inside:
        shown = ["none" if d is None else f"{d:.1f}" for d in delays]
        raise RippleError(f"no band's delay at the lower trip lies within {t_min_ps}-{t_max_ps} ps: {shown}")
    return max(inside)


def highest_lock_period(d_search, band, t_min_ps=line.T_MIN_PS, t_max_ps=line.T_MAX_PS):
    """Longest period of the specification's range for which the search picks `band` (ps)."""
    periods = np.arange(t_max_ps, t_min_ps - PERIOD_GRID_PS / 2, -PERIOD_GRID_PS)
    for T in periods:
        if line.search(d_search, T) == band:
            return float(T)
    raise RippleError(f"the search picks band {band} at no period from {t_min_ps} to {t_max_ps} ps")


# LOCK POINTS

def lock_points(c, folder, period_ps):
    """Band by the search rule at this period, the lock point, and the band's highest lock point as
    (VCTRL, period ps, first-edge delay ps) each. Both come from first-edge runs, as the loop bench's preset."""
    band, d_search, volts, delays = preset.band_curve(c, folder, period_ps, SEARCH_STEP, CURVE_STEP, "ripple")
    band, volts, delays = preset.follow_acquisition(c, folder, band, volts, delays, period_ps, CURVE_STEP, "ripple")
    _, lock_v = preset.on_curve(band, volts, delays, period_ps)

    high_ps = highest_lock_period(d_search, band)
    high_v = line.curve_point(volts, delays, high_ps)
    if high_v is None:
        print(f"# band {band} ends at {delays[-1]:.1f} ps, short of {high_ps:.1f} ps: its highest lock point "
              "is taken at the curve's last point")
        high_v, high_ps = volts[-1], delays[-1]
    points = [(lock_v, period_ps, float(np.interp(lock_v, volts, delays)))]
    # Within a few ps of the period the band's highest lock point sits a few mV from the lock point, inside
    # what the loop's own dither and drift cover, so it gets no run of its own.
    if abs(high_ps - period_ps) > SAME_POINT_PS:
        points.append((high_v, high_ps, float(np.interp(high_v, volts, delays))))
    return band, d_search, points


def bottom_point(c, folder):
    """The bottom of the window: VCTRL at the lower trip (the vpre cell's trip on VBP as the comparators read
    it, mapped to VCTRL through the bias sweep), every band read there from a first edge, and the heaviest
    band whose delay lies within the period range. Returns (band, VCTRL, its delay in ps, every band's)."""
    trip_v = line.window_levels(c, folder)[0]
    points = [(band, trip_v) for band in range(pumpmeas.BANDS)]
    reads = line.step_runs(c, folder, points, 3e-9, "bottom_reads", SEARCH_STEP)
    delays = [reads[p][0] for p in points]
    band = bottom_band(delays)
    return band, trip_v, delays[band], delays


# RIPPLE RUN

def deck(c, folder, band, vctrl, period, tstop, supply, step=STEP):
    """Forward path with VCTRL on the loop capacitor, charged to `vctrl`, the clock running from T0 and
    the supply source value `supply`."""
    text = sim.netlist_text(CELLS + ["cp"])
    node = {"VDD": "vdd", "VCTRL": "vctrl", "VSS": "0"}
    a, b, value, rest = loop_capacitor(text)
    if a not in node or b not in node:
        raise RippleError(f"the loop capacitor sits between {a} and {b}")
    vlo = c.params["ref_vcm"] - c.params["ref_vpp"] / 2
    vhi = c.params["ref_vcm"] + c.params["ref_vpp"] / 2
    ramp = c.params["ref_t2080"] / 0.6
    wide = period / 2 - ramp
    bands = ["vdd" if high else "0" for high in pumpmeas.band_lines(band)]

    out = "* ripple bench: forward path under supply ripple\n" + c.header() + sim.cells_include(folder, CELLS)
    out += f'.include "{sim.ROOT / "netlist" / "vcdl.spice"}"\n.include "{sim.ROOT / "netlist" / "spine.spice"}"\n'
    out += f"vsup vdd 0 {supply}\n"
    out += sim.reference(f"pulse({vlo} {vhi} {T0} {ramp} {ramp} {wide} {period})",
                         f"pulse({vhi} {vlo} {T0} {ramp} {ramp} {wide} {period})")
    # The pump's own devices on VCTRL are left out. With no pulse its switches are off, and an idle cp on
    # VCTRL moved edge_pp by 1 % at tt 3.2 GHz for 1.8 times the run time.
    out += f"Cloop {node[a]} {node[b]} {value} {rest}\n"
    out += "xrx refp refn rxp rxn vbp vbn vdd 0 rx\n"
    out += f"xline rxp rxn lp ln vctrl vbp vbn {' '.join(bands)} vdd 0 vcdl\n"
    out += "xd2s lp ln se vdd 0 d2s\nxbuf se near vdd 0 clkbuf\nxsp near far 0 spine\n"

    # Start from the reference's low state with VCTRL at its point: the buffer chain from the rails and
    # the line's nodes guessed, as the line bench does, or the operating point fails at 0 C.
    inner = sorted(set(re.findall(r"\b(l\d+[pn])\b", (sim.ROOT / "netlist" / "vcdl.spice").read_text())))
    guess = {"rxp": vctrl, "rxn": c.vdd, "lp": vctrl, "ln": c.vdd}
    guess |= {f"xline.{n}": vctrl if n.endswith("p") else c.vdd for n in inner}
    out += f".ic v(vctrl)={vctrl:.5f} v(se)=0 v(near)=0 v(far)=0\n"
    out += ".nodeset " + " ".join(f"v({n})={v:g}" for n, v in guess.items()) + "\n"
    out += f".option method=trap klu\n.tran 1p {tstop:.5g} 0 {step}\n"
    out += ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
    out += "wrdata ripple.dat v(far) v(refp) v(refn) v(vdd) v(vctrl)\nrusage time\n.endc\n"
    return out


def ripple_source(c, pp=RIPPLE_PP, hz=RIPPLE_HZ):
    return f"sin({c.vdd:g} {pp / 2:g} {hz:g} 0 0 0)"


def run_point(c, folder, name, band, vctrl, period_ps, guess_ps, pp=RIPPLE_PP, step=STEP):
    """One ripple run; returns the edge series over one whole ripple period (ps)."""
    period = period_ps * 1e-12
    ripple_period = 1 / RIPPLE_HZ
    tstop = T0 + SETTLE + ripple_period + guess_ps * 1e-12 + 0.5 * period
    sub = Path(folder) / name
    sub.mkdir(exist_ok=True)
    (sub / ".spiceinit").write_text((Path(folder) / ".spiceinit").read_text())
    sim.ngspice(sub, deck(c, sub, band, vctrl, period, tstop, ripple_source(c, pp), step), "ripple")
    t, far, refp, refn = read_waveform(sub / "ripple.dat", ["v(far)", "v(refp)", "v(refn)"])
    ref = line.rising_crossings(t, refp - refn, 0.0)
    edges = line.rising_crossings(t, far, c.vdd / 2)
    times, delays = edge_series(ref, edges, guess_ps * 1e-12, period, t[-1])
    np.savetxt(sub / "edges.csv", np.c_[times * 1e9, delays * 1e12], delimiter=",", header="t_ref_ns,delay_ps",
               fmt="%.6f")
    return one_ripple_period(times, delays * 1e12, T0 + SETTLE, ripple_period, period)


def supply_sensitivity(c, folder, name, band, vctrl, period_ps, guess_ps, dv=SENS_STEP, step=STEP):
    """Forward delay change per mV of VDD (ps/mV) with VCTRL on the loop capacitor at `vctrl` for the
    corner's VDD: the clock runs at VDD - dv/2, the supply ramps to VDD + dv/2, and edges that crossed
    the path wholly before and wholly after the ramp are compared. Ripple at 50 MHz is slow beside the
    bias's settling, so the step's figure holds for it."""
    period, guess = period_ps * 1e-12, guess_ps * 1e-12
    span = SENS_EDGES * period
    rise = T0 + SETTLE + span + guess
    after = rise + SENS_RAMP
    tstop = after + span + guess + period / 2
    low, high = c.vdd - dv / 2, c.vdd + dv / 2
    supply = f"pwl(0 {low:.5f} {rise:.5g} {low:.5f} {after:.5g} {high:.5f})"
    sub = Path(folder) / name
    sub.mkdir(exist_ok=True)
    (sub / ".spiceinit").write_text((Path(folder) / ".spiceinit").read_text())
    sim.ngspice(sub, deck(c, sub, band, vctrl - dv / 2, period, tstop, supply, step), "ripple")
    t, far, refp, refn = read_waveform(sub / "ripple.dat", ["v(far)", "v(refp)", "v(refn)"])
    ref = line.rising_crossings(t, refp - refn, 0.0)
    times, delays = edge_series(ref, line.rising_crossings(t, far, c.vdd / 2), guess, period, t[-1])
    return step_sensitivity(times, delays * 1e12, rise - guess - span, after, span, dv * 1e3)


def bottom(c, ripple_pp):
    """The bench ripple_bottom: the ripple run at the bottom of the window, the reference at the picked
    band's delay there, so the far end is aligned with the next reference edge. No period of the row sets
    it: the point follows from the corner alone."""
    folder = sim.run_folder(f"ripple_bottom-{c.name}-t{c.temp:g}")
    band, vctrl, delay, delays = bottom_point(c, folder)
    print("# lower trip at VCTRL {:.4f} V; bands read there: {} ps".format(
        vctrl, " ".join("none" if d is None else f"{d:.1f}" for d in delays)))
    series = run_point(c, folder, "bottom", band, vctrl, delay, delay, ripple_pp)
    sim.emit("band", band)
    sim.emit("vctrl_v", vctrl)
    sim.emit("period_ps", delay)
    sim.emit("delay_ps", float(series.mean()))
    sim.emit("edge_pp_ps", peak_to_peak(series))
    sim.emit("slope_ps_per_update", slope_per_update(series))


def main():
    ap = argparse.ArgumentParser(description="forward path under a 50 MHz supply ripple")
    ap.add_argument("--corner")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--fref", type=float)
    ap.add_argument("--ripple-pp", type=float, default=RIPPLE_PP, help="0 gives the run's own floor")
    ap.add_argument("--bottom", action="store_true", help="the bottom of the window (bench ripple_bottom)")
    a = ap.parse_args()
    if a.fref:
        os.environ["SIGNOFF_FREF"] = str(a.fref)
    c = sim.Corner(a.corner, **({"temp": a.temp} if a.temp is not None else {}))
    if a.bottom:
        return bottom(c, a.ripple_pp)
    fref = c.env("fref", 3.2e9)
    folder = sim.run_folder(f"ripple-{c.name}-t{c.temp:g}-{fref / 1e9:g}g")
    period_ps = 1e12 / fref

    try:
        band, d_search, points = lock_points(c, folder, period_ps)
    except preset.PresetError as exc:
        sys.exit(f"lock points: {exc}")
    print(f"# band {band}, search reads " + " ".join(f"{d:.1f}" for d in d_search) + " ps")

    figures = []
    for name, (vctrl, T, guess) in zip(["lock", "top"], points):
        series = run_point(c, folder, name, band, vctrl, T, guess, a.ripple_pp)
        figures.append((name, vctrl, T, peak_to_peak(series), slope_per_update(series), float(series.mean())))
    if len(points) == 1:
        print(f"# the band's highest lock point is within {SAME_POINT_PS:g} ps of this period: one run")

    for name, vctrl, T, pp, slope, mean in figures:
        sim.emit(f"vctrl_{name}_v", vctrl)
        sim.emit(f"period_{name}_ps", T)
        sim.emit(f"delay_{name}_ps", mean)
        sim.emit(f"edge_pp_{name}_ps", pp)
        sim.emit(f"slope_{name}_ps_per_update", slope)
    sim.emit("band", band)
    sim.emit("edge_pp_ps", worst([f[3] for f in figures]))
    sim.emit("slope_ps_per_update", worst([f[4] for f in figures]))


if __name__ == "__main__":
    started = time.time()
    try:
        main()
    except RippleError as exc:
        sys.exit(f"ripple: {exc}")
    sim.emit_times(started)
