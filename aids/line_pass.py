"""Whether the forward path passes a running reference with VCTRL held, per band and period.

The deck is the line bench's own forward path (receiver, bias, line, converter, buffer and spine, the
reference through sim.reference). Each point is one transient with the reference running; a point
passes when the converter's output rises once in each of the last CHECK periods and the line's output
swings by at least MIN_SWING of VDD there. With --bisect the highest passing VCTRL between the lower
trip and VDD is found on a 5 mV grid, on the assumption that the line passes below a dead level and not
above it. VDD itself is run first and ends the search when it passes.

Usage: python3 aids/line_pass.py --corner ss_0v665_105c --temp 0 --bands 2 3 --periods 312.5 416.7
       [--vctrl 0.35 0.40 ...] [--bisect] [--stages]
"""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import line  # noqa: E402
import pumpmeas  # noqa: E402
import sim  # noqa: E402

FILL = 1.5e-9         # the line's longest delay, before the periods that are checked
CHECK = 3             # periods checked at the end of each run
MIN_SWING = 0.5       # line output swing (differential, peak to peak) against VDD
STEP = "2p"
GRID = 0.005


def point_deck(c, folder, period, points, name, stages, alters=()):
    head, ramp = line.clocked_head(c, folder, period)
    tstop = line.T0 + FILL + (CHECK + 1) * period
    probes = ["v(se)", "v(far)", "i(vddl)", "v(lp)", "v(ln)", "v(vbn)", "v(vbp)"]
    if stages:
        probes += [f"v(xline.l{k}{s})" for k in (1, 3, 6, 9) for s in "pn"]
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    files = []
    for i, (band, v) in enumerate(points):
        f = f"{name}_{i}.dat"
        files.append(f)
        ctl += list(alters) + [f"alter vctrl dc={v:.5f}", *line.band_alters(c, band),
                               f"tran {STEP} {tstop:.5g} 0 {STEP}", f"wrdata {f} {' '.join(probes)}", "destroy all"]
    ctl += [".endc", ".end"]
    line.run_deck(folder, head + "\n".join(ctl) + "\n", name)
    return files, tstop, ramp


def judge(c, path, period, tstop, stages, ramp):
    t, w = sim.read_wrdata(path)
    first = line.crossing(t, w["v(far)"], c.vdd / 2, line.T0)
    window = t >= tstop - CHECK * period
    rises = line.rising_crossings(t[window], w["v(se)"][window], c.vdd / 2)
    diff = w["v(lp)"][window] - w["v(ln)"][window]
    swing = float(diff.max() - diff.min())
    passed = len(rises) == CHECK and swing >= MIN_SWING * c.vdd
    info = {"pass": passed, "rises": len(rises), "swing": swing,
            "vbn": float(np.mean(w["v(vbn)"][window])), "vbp": float(np.mean(w["v(vbp)"][window])),
            "iline": float(-np.mean(w["i(vddl)"][window])) * 1e6,
            "first": None if first is None else (first - line.T0 - ramp / 2) * 1e12}
    if stages:
        for k in (1, 3, 6, 9):
            d = w[f"v(xline.l{k}p)"][window] - w[f"v(xline.l{k}n)"][window]
            info[f"l{k}"] = float(d.max() - d.min())
    return info


def run_points(c, folder, period, points, name, stages, alters=()):
    files, tstop, ramp = point_deck(c, folder, period, points, name, stages, alters)
    return {p: judge(c, Path(folder) / f, period, tstop, stages, ramp) for p, f in zip(points, files)}


def show(c, period, band, v, info):
    extra = " ".join(f"{k}={info[k]:.3f}" for k in ("l1", "l3", "l6", "l9") if k in info)
    print(f"{c.name} {c.temp:g}C T={period * 1e12:.1f}ps band {band} vctrl={v:.3f} "
          f"{'pass' if info['pass'] else 'DEAD'} rises={info['rises']} swing={info['swing']:.3f} "
          f"vbn={info['vbn']:.3f} vbp={info['vbp']:.3f} first={info['first'] or 0:.1f}ps "
          f"iline={info['iline']:.2f}uA {extra}", flush=True)


def bisect(c, folder, period, band, stages, low=None):
    """Highest passing VCTRL on the 5 mV grid from `low` (the lower trip unless given) to VDD. The lower
    end is taken to pass: the line bench reads every band there with a running clock."""
    low = pumpmeas.lock_window(c.vdd)[0] if low is None else low
    tag = f"b{band}_t{period * 1e12:.0f}"
    top = run_points(c, folder, period, [(band, c.vdd)], f"{tag}_vdd", stages)[(band, c.vdd)]
    show(c, period, band, c.vdd, top)
    if top["pass"]:
        return c.vdd, True
    lo, hi = 0, int(round((c.vdd - low) / GRID))
    for n in range(12):
        if hi - lo <= 1:
            break
        mid = (lo + hi) // 2
        v = low + mid * GRID
        info = run_points(c, folder, period, [(band, v)], f"{tag}_{n}", stages)[(band, v)]
        show(c, period, band, v, info)
        lo, hi = (mid, hi) if info["pass"] else (lo, mid)
    return (low + lo * GRID if lo else None), False


def main():
    ap = argparse.ArgumentParser(description="forward path with a running reference, VCTRL held")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--temp", type=float)
    ap.add_argument("--bands", type=int, nargs="+", default=[2, 3])
    ap.add_argument("--periods", type=float, nargs="+", default=[line.T_MIN_PS, line.T_MAX_PS])
    ap.add_argument("--vctrl", type=float, nargs="*")
    ap.add_argument("--bisect", action="store_true")
    ap.add_argument("--stages", action="store_true", help="also print the swing at stages 1, 3, 6, 9")
    ap.add_argument("--tag", default="")
    ap.add_argument("--alter", nargs="*", default=[], help="ngspice alter commands run before every point")
    a = ap.parse_args()
    c = sim.Corner(a.corner, **({"temp": a.temp} if a.temp is not None else {}))
    folder = sim.run_folder(f"line_pass-{c.name}-t{c.temp:g}{a.tag}")
    started = time.time()
    for ps in a.periods:
        period = ps * 1e-12
        if a.vctrl:
            points = [(b, v) for b in a.bands for v in a.vctrl]
            got = run_points(c, folder, period, points, f"scan_t{ps:.0f}", a.stages, a.alter)
            for (b, v), info in got.items():
                show(c, period, b, v, info)
        if a.bisect:
            for b in a.bands:
                highest, at_vdd = bisect(c, folder, period, b, a.stages)
                print(f"RESULT {c.name} {c.temp:g}C T={ps:.1f}ps band {b} passes_at_vdd={at_vdd} "
                      f"highest_v={'lower trip or below' if highest is None else f'{highest:.3f}'}", flush=True)
    sim.emit_times(started)


if __name__ == "__main__":
    main()
