#!/usr/bin/env python3
"""line bench: forward-path delay D_total(band, VCTRL) and the band search's cover of 2.4-3.2 GHz.

Forward path REFP/REFN -> rx -> vcdl (rbias + 11 dstage) -> d2s -> clkbuf -> spine far end, on the corner
from sim.Corner().  One ngspice run: for each band and each VCTRL on a grid over [VCTRL_FLOOR, VCTRL_TOP]
(the pump's clamps), a transient from the operating point with the reference low, one rising reference
edge, stopped once the far end is high.  D_total = far end's rising VDD/2 crossing - reference's rising
differential zero crossing.

A second run at the 3.2 GHz lock point: VCTRL +-5 mV for the gain, and the clocked path at 3.2 GHz for the
line's power and for the shift of the delay between a first edge and a running clock.

Figures (architecture §3 search, §4 budgets): cover_margin_ps, overlap_pct, band0_margin_ps, headroom_ps,
dmin_b<k>_ps, dmax_b<k>_ps, gain_ps_per_mv, line_power_mw, rx_delay_ps, clocked_shift_ps.
CSV of D_total against VCTRL per band: line_dtotal.csv in the run folder.
"""

import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

# The VCTRL working range: the charge pump's clamps hold VCTRL in [VCTRL_FLOOR, VCTRL_TOP] (volts) at
# 0.7 V. The clamps' levels come from a resistor divider of VDD (cp), so at another supply the range
# scales with VDD: clamp_range().
VCTRL_FLOOR = 0.30
VCTRL_TOP = 0.42


def clamp_range(c):
    """The pump's clamp levels at this corner's supply."""
    return VCTRL_FLOOR * c.vdd / 0.7, VCTRL_TOP * c.vdd / 0.7

BANDS = 4                 # BAND[2:0] thermometer on B0..B2
N_POINTS = 6              # VCTRL grid points per band, floor and top included
H_PS = 20.0               # h: the search reads a band at floor + h (architecture §3, R4)
T_MIN_PS, T_MAX_PS = 312.5, 416.7
N_PERIODS = 41            # periods checked for cover, T_MIN..T_MAX
GAIN_DV = 0.005           # VCTRL step each side of the lock point for the gain
FREF_POWER = 3.2e9
T0 = 40e-12               # reference edge start
STEP = "0.5p"             # max time step: edges are timed


def deck_head(c, folder):
    vlo = c.params["ref_vcm"] - c.params["ref_vpp"] / 2
    vhi = c.params["ref_vcm"] + c.params["ref_vpp"] / 2
    ramp = c.params["ref_t2080"] / 0.6          # 0-100 % of a linear edge with that 20-80 % time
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
vrp refp 0 pwl(0 {vlo} {T0} {vlo} {T0 + ramp} {vhi})
vrn refn 0 pwl(0 {vhi} {T0} {vhi} {T0 + ramp} {vlo})
xrx refp refn rxp rxn vbp vbn vddr 0 rx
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


def band_levels(c, band):
    return [c.vdd if k < band else 0.0 for k in range(BANDS - 1)]


def crossing(t, y, level, after):
    """First rising crossing of level after time `after` (linear interpolation), or None."""
    idx = np.nonzero((t[:-1] >= after) & (y[:-1] < level) & (y[1:] >= level))[0]
    if len(idx) == 0:
        return None
    i = idx[0]
    return t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


def step_runs(c, folder, points, tstop, name):
    """One ngspice run: a first-edge transient for each (band, vctrl); returns {(band, v): (D_path, D_rx)}."""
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
                f"stop when {stop}", f"tran {STEP} {tstop:.4g} 0 {STEP}", "delete all",
                f"wrdata {f} v(far) v(ldif) v(rdif)", "destroy all"]
    ctl += [".endc", ".end"]
    sim.ngspice(folder, head + "\n".join(ctl) + "\n", name=name)
    out = {}
    for (band, v), f in zip(points, files):
        d = np.loadtxt(Path(folder) / f, skiprows=1, ndmin=2)
        t = d[:, 0]
        trx = crossing(t, d[:, -1], 0.0, tref)
        tend = crossing(t, d[:, 1], c.vdd / 2, tref)
        out[(band, v)] = (None if tend is None else (tend - tref) * 1e12,
                          None if trx is None else (trx - tref) * 1e12)
    return out


def search(dmin, dmax, T):
    """Architecture §3: from band 0 up, early if D(b, floor) + h in (T/2, T); keep the highest early band,
    stop at the first late band after it; late bands before any early one are skipped."""
    picked = None
    for b in range(BANDS):
        if T / 2 < dmin[b] + H_PS < T:
            picked = b
        elif picked is not None:
            break
    return picked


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

    grid = np.linspace(*clamp_range(c), N_POINTS)
    points = [(b, float(v)) for b in range(BANDS) for v in grid]
    res = step_runs(c, folder, points, 3e-9, "sweep")
    missing = [p for p, (d, _) in res.items() if d is None]
    if missing:
        sys.exit(f"no far-end edge within 3 ns at {missing[:3]}")

    dtot = {p: d for p, (d, _) in res.items()}
    with open(Path(folder) / "line_dtotal.csv", "w") as fh:
        fh.write("band,vctrl_v,d_total_ps,d_rx_ps\n")
        for (b, v), (d, drx) in res.items():
            fh.write(f"{b},{v:.4f},{d:.3f},{drx:.3f}\n")

    dmin = [dtot[(b, float(grid[0]))] for b in range(BANDS)]
    dmax = [dtot[(b, float(grid[-1]))] for b in range(BANDS)]
    for b in range(BANDS):
        mono = all(dtot[(b, float(grid[i + 1]))] > dtot[(b, float(grid[i]))] for i in range(N_POINTS - 1))
        if not mono:
            print(f"# band {b}: D_total not monotonic in VCTRL")

    margins, headroom = [], []
    for T in np.linspace(T_MIN_PS, T_MAX_PS, N_PERIODS):
        b = search(dmin, dmax, T)
        if b is None:
            margins.append(-100.0)
            headroom.append(-100.0)
            continue
        margins.append(min(T - dmin[b], dmax[b] - T))
        headroom.append(T - dmin[b])
    overlap = min((dmax[b] - dmin[b + 1]) / min(dmax[b] - dmin[b], dmax[b + 1] - dmin[b + 1]) * 100
                  for b in range(BANDS - 1))

    # lock point for 3.2 GHz: the band the search picks for T_MIN, VCTRL where D_total = T_MIN
    b_lock = search(dmin, dmax, T_MIN_PS)
    if b_lock is None:
        sys.exit("no band picked at 3.2 GHz: no lock point for gain and power")
    curve = np.array([dtot[(b_lock, float(v))] for v in grid])
    v_lock = float(np.interp(T_MIN_PS, curve, grid)) if curve[0] <= T_MIN_PS <= curve[-1] else float(grid[0])
    gain_res = step_runs(c, folder, [(b_lock, v_lock - GAIN_DV), (b_lock, v_lock + GAIN_DV)], 3e-9, "gain")
    d_lo, d_hi = gain_res[(b_lock, v_lock - GAIN_DV)][0], gain_res[(b_lock, v_lock + GAIN_DV)][0]
    gain = (d_hi - d_lo) / (2 * GAIN_DV * 1e3)

    # clocked run at 3.2 GHz, lock point: power of line + bias and the delay of a settled edge
    head, vlo, vhi, ramp = deck_head(c, folder)
    per = 1 / FREF_POWER
    bl = band_levels(c, b_lock)
    head = head.replace(f"vrp refp 0 pwl(0 {vlo} {T0} {vlo} {T0 + ramp} {vhi})",
                        f"vrp refp 0 pulse({vlo} {vhi} {T0} {ramp} {ramp} {per / 2 - ramp} {per})")
    head = head.replace(f"vrn refn 0 pwl(0 {vhi} {T0} {vhi} {T0 + ramp} {vlo})",
                        f"vrn refn 0 pulse({vhi} {vlo} {T0} {ramp} {ramp} {per / 2 - ramp} {per})")
    n_cyc = int(np.ceil((T_MIN_PS * 1e-12 + 3 * per) / per)) + 1
    tstop = T0 + n_cyc * per
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", f"alter vctrl dc={v_lock:.5f}",
           f"alter vb0 dc={bl[0]}", f"alter vb1 dc={bl[1]}", f"alter vb2 dc={bl[2]}",
           f"tran {STEP} {tstop:.5g} 0 {STEP}",
           f"meas tran iline avg i(vddl) from={tstop - 2 * per:.5g} to={tstop:.5g}",
           f"meas tran irx avg i(vddr) from={tstop - 2 * per:.5g} to={tstop:.5g}",
           "wrdata clocked.dat v(far) v(ldif)", ".endc", ".end"]
    log = sim.ngspice(folder, head + "\n".join(ctl) + "\n", name="clocked")
    m = sim.measures(log)
    p_line = -m["iline"] * c.vdd * 1e3
    p_rx = -m["irx"] * c.vdd * 1e3
    d = np.loadtxt(Path(folder) / "clocked.dat", skiprows=1, ndmin=2)
    t, y = d[:, 0], d[:, 1]
    level = c.vdd / 2
    shift = None
    # last rising edge at the path's end, matched to the reference edge one step-measured delay before it
    ups = [x for x in (crossing(t, y, level, a) for a in np.arange(T0, tstop, per / 4)) if x is not None]
    if ups:
        t_end = max(ups)
        d_path = T_MIN_PS * 1e-12          # step-measured path delay at v_lock
        k = round((t_end - d_path - (T0 + ramp / 2)) / per)
        shift = (t_end - (T0 + ramp / 2 + k * per) - d_path) * 1e12

    sim.emit("cover_margin_ps", min(margins))
    sim.emit("overlap_pct", overlap)
    sim.emit("band0_margin_ps", T_MIN_PS - (dmin[0] + H_PS))
    sim.emit("headroom_ps", min(headroom))
    for b in range(BANDS):
        sim.emit(f"dmin_b{b}_ps", dmin[b])
        sim.emit(f"dmax_b{b}_ps", dmax[b])
    sim.emit("lock_band_3g2", b_lock)
    sim.emit("lock_vctrl_3g2_v", v_lock)
    sim.emit("gain_ps_per_mv", gain)
    sim.emit("line_power_mw", p_line)
    sim.emit("rx_power_mw", p_rx)
    sim.emit("rx_delay_ps", max(drx for _, drx in res.values()))
    if shift is not None:
        sim.emit("clocked_shift_ps", shift)


if __name__ == "__main__":
    started = time.time()
    main()
    print(f"wall_s = {time.time() - started:.1f}")
