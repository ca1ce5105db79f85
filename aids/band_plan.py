"""Band plan study: a parametrised copy of the delay stage and line, read band by band on the line
bench's forward path.

The copy lives in the run folder, never in cells/. Each band gets its own copy of the line with its
switched loads tied on or off inside the stage (the band lines are static, so the inverters and the
complement lines are left out), and each band runs in a folder of its own, two at a time. For each band
the study reads, with a running reference, the delay at the lower trip (T_min) and at the top of tuning
(T_max), and on a 10 mV grid the highest VCTRL that still passes a clock at T_min and T_max.

Usage: python3 aids/band_plan.py --plan eight_e --corner ss_0v665_105c --temp 0 [--dead grid|none]
       [--power] [--bands 6 7 --settle 4] [--again]
"""

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import line  # noqa: E402
import sim  # noqa: E402
from mismatch import subckt_body  # noqa: E402

T_MIN_PS, T_MAX_PS = line.T_MIN_PS, line.T_MAX_PS
H_PS = 30.0                 # h, the drift included
TRIP_3SIGMA = line.TRIP_3SIGMA
DEAD_GRID = 0.010
WORKERS = 2
STEP_FIRST = "1p"
FIRST_STOP = 5e-9

# The top band's 3 sigma at its top is taken from two parts: the line's level against VBP (the VBP
# buffer is to be split to 10 mV sigma) times the local slope, and the stages' own spread, which the
# line's mismatch run puts near 4 % of band 0's delay at ss 0 C.
LEVEL_SIGMA_V = 0.010
STAGE_SIGMA = 0.04


@dataclass
class Plan:
    steps_ff: list                 # switched load added by each band line, both outputs (fF)
    drop_top: float = 0.28         # top of tuning below VDD (V)
    drop_trip_hi: float = 0.22     # upper trip below VDD (V)
    drop_trip_lo: float = 0.40     # lower trip below VDD (V)
    fixed_ff: float = 1.0          # fixed load on each output (fF)
    pair_fins: int = 4
    tail_fins: int = 4
    load_fins: int = 2             # each half of the symmetric load
    switch_fins: list = field(default_factory=list)   # per step; 2 where not given
    note: str = ""

    @property
    def bands(self):
        return len(self.steps_ff) + 1

    def fins(self, step):
        return self.switch_fins[step] if step < len(self.switch_fins) else 2


PLANS = {
    "today": Plan([0.45, 0.75, 1.05], note="the product's stage and window"),
    "eight": Plan([0.34, 0.40, 0.48, 0.57, 0.68, 0.81, 0.96], drop_top=0.335, drop_trip_hi=0.295,
                  switch_fins=[2, 2, 2, 2, 3, 3, 4], note="eight bands stepping about 1.19x at ff 105 C"),
    "eight_b": Plan([0.23, 0.28, 0.35, 0.53, 0.67, 0.92, 1.23], drop_top=0.335, drop_trip_hi=0.295,
                    fixed_ff=0.8, switch_fins=[2, 2, 2, 2, 3, 4, 5],
                    note="steps of 1.17x at the light bands, 1.22x at the heavy ones (ff 105 C)"),
    "eight_c": Plan([0.18, 0.25, 0.35, 0.53, 0.67, 0.92, 1.23], drop_top=0.335, drop_trip_hi=0.295,
                    fixed_ff=0.8, switch_fins=[2, 2, 2, 2, 3, 4, 5],
                    note="as eight_b with the two lightest steps smaller"),
    "eight_e": Plan([0.14, 0.25, 0.35, 0.53, 0.67, 0.92, 1.23], drop_top=0.325, drop_trip_hi=0.285,
                    fixed_ff=0.8, switch_fins=[2, 2, 2, 2, 3, 4, 5],
                    note="as eight_c with the first step 0.14 fF and the window's top and upper trip 10 mV higher"),
}


# ARITHMETIC
def band_loads(steps_ff):
    """Switched load of each band on each output (fF): band k has steps 0..k-1 switched in."""
    if any(s <= 0 for s in steps_ff):
        raise ValueError("every load step must be positive")
    return [0.0] + list(np.cumsum(steps_ff))


def window(plan, vdd):
    """(lower trip, top of tuning, upper trip) in VCTRL at supply vdd."""
    lo, top, hi = vdd - plan.drop_trip_lo, vdd - plan.drop_top, vdd - plan.drop_trip_hi
    if not lo < top < hi < vdd:
        raise ValueError(f"window out of order: {lo:.3f}, {top:.3f}, {hi:.3f} V at VDD {vdd:.3f} V")
    return lo, top, hi


def ratios(low, high):
    """Each band's tuning ratio, top over lower trip."""
    if len(low) != len(high) or not low:
        raise ValueError("band ends missing")
    return [h / l for l, h in zip(low, high)]


def overlaps(low, high):
    """Overlap of each adjacent pair: (fraction of the narrower band, ps)."""
    if len(low) != len(high) or len(low) < 2:
        raise ValueError("at least two bands' ends are needed")
    out = []
    for b in range(len(low) - 1):
        ps = high[b] - low[b + 1]
        out.append((ps / min(high[b] - low[b], high[b + 1] - low[b + 1]), ps))
    return out


def band0_margin(low0, h=H_PS):
    return T_MIN_PS - (low0 + h)


def top_reach(top_delay, slope_ps_per_mv, h=H_PS):
    """The top band's reach above T_max + h, and the 3 sigma it must cover (ps)."""
    sigma = math.hypot(slope_ps_per_mv * LEVEL_SIGMA_V * 1e3, STAGE_SIGMA * top_delay)
    return top_delay - (T_MAX_PS + h), 3 * sigma


def log_interp(v, v0, d0, v1, d1):
    """Delay at v between two points of a tuning curve, linear in log(delay)."""
    if d0 <= 0 or d1 <= 0 or v1 == v0:
        raise ValueError("tuning points must be distinct with positive delays")
    return d0 * (d1 / d0) ** ((v - v0) / (v1 - v0))


def lock_level(v0, d0, v1, d1, target):
    """VCTRL where the log-linear curve through two points reaches target."""
    if not min(d0, d1) <= target <= max(d0, d1):
        return None
    return v0 + (v1 - v0) * math.log(target / d0) / math.log(d1 / d0)


def picked_bands(d_search, count=41):
    """Bands the search picks for some period from T_min to T_max, with each band read at its search
    level delay (ps, None where the band passes no clock there)."""
    if not d_search:
        raise ValueError("no band's search-level delay")
    levels = [math.inf if d is None else d for d in d_search]
    picked = {line.search(levels, T) for T in np.linspace(T_MIN_PS, T_MAX_PS, count)}
    return sorted(b for b in picked if b is not None)


def dead_grid(low, vdd, step=DEAD_GRID):
    """Levels from the lower trip up to VDD, `step` apart, VDD closing the grid."""
    levels = list(np.arange(low, vdd - 1e-9, step)) + [vdd]
    return [float(v) for v in levels]


# NETLISTS
def stage_text(plan, band, name):
    """The stage with band `band`'s loads switched in; switch gates tied to the rails."""
    loads = plan.steps_ff
    rows = [f".subckt {name} INP INN OUTP OUTN VBP VBN VDD VSS",
            f"N1 OUTN INP T VSS nmos_slvt nfin={plan.pair_fins} l=20n",
            f"N2 OUTP INN T VSS nmos_slvt nfin={plan.pair_fins} l=20n",
            f"N3 T VBN VSS VSS nmos_lvt nfin={plan.tail_fins} l=20n",
            f"N4 OUTP OUTP VDD VDD pmos_slvt nfin={plan.load_fins} l=20n",
            f"N5 OUTP VBP VDD VDD pmos_slvt nfin={plan.load_fins} l=20n",
            f"N6 OUTN OUTN VDD VDD pmos_slvt nfin={plan.load_fins} l=20n",
            f"N7 OUTN VBP VDD VDD pmos_slvt nfin={plan.load_fins} l=20n",
            f"CB1 OUTP VSS {{{plan.fixed_ff}e-15*cfac}}",
            f"CB2 OUTN VSS {{{plan.fixed_ff}e-15*cfac}}"]
    for k, cap in enumerate(loads):
        on = k < band
        gate, gate_bar = ("VDD", "VSS") if on else ("VSS", "VDD")
        fins = plan.fins(k)
        for side in "PN":
            out, node = f"OUT{side}", f"X{side}{k}"
            rows += [f"NS{k}{side} {out} {gate} {node} VSS nmos_slvt nfin={fins} l=20n",
                     f"NPS{k}{side} {out} {gate_bar} {node} VDD pmos_slvt nfin={fins} l=20n",
                     f"NK{k}{side} {node} {gate_bar} VSS VSS nmos_rvt nfin=1 l=20n",
                     f"C{side}{k} {node} VSS {{{cap}e-15*cfac}}",
                     f"CW_{node} {node} VSS {{cwire*cfac*kwire_ld}}"]
    rows += [f"CW_{n} {n} VSS {{cwire*cfac*kwire_ld}}" for n in ("OUTP", "OUTN", "T")]
    return "\n".join(rows + [".ends"])


def bias_text(plan, product, name):
    """The bias cell renamed, its replica and VBP copies sized as the plan's stage."""
    body = product.split("\n")
    out = []
    sizes = {"NR4": plan.load_fins, "NR5": plan.load_fins, "NR1": plan.pair_fins, "NR3": plan.tail_fins,
             "NB4": plan.load_fins, "NB5": plan.load_fins, "NB3": plan.tail_fins,
             "NB1": plan.pair_fins * sum(row.startswith("NB3_") for row in body)}
    for row in body:
        words = row.split()
        if words and words[0].lower() == ".subckt":
            row = row.replace(words[1], name, 1)
        elif words and words[0].split("_")[0] in sizes:
            fins = sizes[words[0].split("_")[0]]
            row = " ".join(f"nfin={fins}" if w.startswith("nfin=") else w for w in words)
        out.append(row)
    return "\n".join(out)


def line_text(plan, band, tag, bias_name):
    """The line for one band, with the product's ports and internal net names."""
    stage = f"dstage_{tag}_b{band}"
    lines = " ".join(f"B{k}" for k in range(line.BANDS - 1))
    rows = [f".subckt vcdl_{tag}_b{band} INP INN OUTP OUTN VCTRL VBP VBN {lines} VDD VSS",
            f"xbias VCTRL VBP VBN VDD VSS {bias_name}"]
    nets = ["INP INN"] + [f"l{k}p l{k}n" for k in range(1, 11)] + ["OUTP OUTN"]
    for k in range(11):
        rows.append(f"x{k + 1} {nets[k]} {nets[k + 1]} VBP VBN VDD VSS {stage}")
    return "\n".join(rows + [".ends"])


def copies(plan, band, tag):
    """(text, names) for line's deck_head: the band's stage, line and the sized bias cell."""
    bias_name = f"rbias_{tag}"
    product = "\n".join(subckt_body(sim.netlist_text(["rbias"]), "rbias"))
    text = "\n".join([stage_text(plan, band, f"dstage_{tag}_b{band}"), bias_text(plan, product, bias_name),
                      line_text(plan, band, tag, bias_name)])
    return text, {"rx": "rx", "vcdl": f"vcdl_{tag}_b{band}"}


# RUNS
def read_band(c, plan, band, tag, root, dead):
    """One band at one condition: first edges, clocked ends, slope at the top and the dead level."""
    folder = sim.run_folder(f"{root}/b{band}")
    pair = copies(plan, band, tag)
    lo, top, hi = window(plan, c.vdd)
    near = top - 0.010
    first = line.step_runs(c, folder, [(0, lo), (0, near), (0, top)], FIRST_STOP, "first", STEP_FIRST, pair, low=lo)
    guesses = {p: d for p, (d, _) in first.items()}
    if any(d is None for d in guesses.values()):
        return {"band": band, "error": "no first edge"}
    d_lo = line.clocked_runs(c, folder, [(0, lo)], T_MIN_PS * 1e-12, guesses, "low", lost_ok=True,
                             copies=pair, low=lo)[(0, lo)]
    d_top = line.clocked_runs(c, folder, [(0, top)], T_MAX_PS * 1e-12, guesses, "top", lost_ok=True,
                              copies=pair, low=top)[(0, top)]
    out = {"band": band, "low": d_lo, "top": d_top, "first_low": guesses[(0, lo)],
           "first_top": guesses[(0, top)], "slope": (guesses[(0, top)] - guesses[(0, near)]) / 10.0}
    if dead:
        out["dead"] = dead_level(c, folder, pair, 0.9 * guesses[(0, lo)] * 1e-12, lo)
    return out


def dead_level(c, folder, pair, lead, low):
    """Highest level of the grid from the lower trip to VDD passing at T_min and at T_max."""
    grid = dead_grid(low, c.vdd)
    search = line.Bisection(len(grid))
    for step in range(len(grid)):
        k = search.next()
        if k is None:
            break
        got = line.dead_runs(c, folder, [(0, grid[k])], lead, f"dead_{step}", pair)[(0, grid[k])]
        try:
            search.record(k, all(got))
        except ValueError:
            return None
    return grid[search.result()]


def power_at_lock(c, plan, tag, root, rows):
    """Line and bias power (mW) at the 3.2 GHz lock point of the band the search picks."""
    lo, top, _ = window(plan, c.vdd)
    d_search = [r["low"] + H_PS for r in rows]
    band = line.search(d_search, T_MIN_PS)
    if band is None:
        return None, None, None
    r = rows[band]
    shift = r["low"] - r["first_low"]
    v = lock_level(lo, r["first_low"] + shift, top, r["first_top"] + shift, T_MIN_PS)
    if v is None:
        return band, None, None
    folder = sim.run_folder(f"{root}/power")
    pair = copies(plan, band, tag)
    per = 1 / 3.2e9
    head, _ = line.clocked_head(c, folder, per, pair, low=v)
    tstop = line.T0 + (int(np.ceil((T_MIN_PS * 1e-12 + 3 * per) / per)) + 1) * per
    ctl = [".control", f"alter vctrl dc={v:.5f}", f"tran {line.STEP} {tstop:.5g} 0 {line.STEP}",
           f"meas tran iline avg i(vddl) from={tstop - 2 * per:.5g} to={tstop:.5g}", ".endc", ".end"]
    m = sim.measures(line.run_deck(folder, head + "\n".join(ctl) + "\n", "power"))
    if "iline" not in m:
        return band, v, None
    return band, v, -m["iline"] * c.vdd * 1e3


# REPORT
def fmt(x, spec="{:.1f}"):
    return "-" if x is None else spec.format(x)


def report(c, plan, rows, power):
    lo, top, hi = window(plan, c.vdd)
    need = hi + TRIP_3SIGMA
    print(f"# {c.name} {c.temp:g} C: VDD {c.vdd:.3f} V, lower trip {lo:.3f} V, top {top:.3f} V, "
          f"upper trip {hi:.3f} V, dead level needed {need:.3f} V")
    print("band  load_ff  low_ps  top_ps  ratio  dead_v  dead_margin_mv  picked")
    loads = band_loads(plan.steps_ff)
    by_band = {r["band"]: r for r in rows}
    whole = sorted(by_band) == list(range(plan.bands))
    picked = picked_bands([None if "error" in r or r["low"] is None else r["low"] + H_PS for r in rows]) if whole else []
    for r in rows:
        if "error" in r:
            print(f"{r['band']:>4}  {loads[r['band']]:7.2f}  {r['error']}")
            continue
        ratio = None if r["top"] is None or r["low"] is None else r["top"] / r["low"]
        dead = r.get("dead")
        margin = None if dead is None else (dead - need) * 1e3
        print(f"{r['band']:>4}  {loads[r['band']]:7.2f}  {fmt(r['low']):>6}  {fmt(r['top']):>6}  "
              f"{fmt(ratio, '{:.2f}'):>5}  {fmt(dead, '{:.3f}'):>6}  {fmt(margin, '{:.0f}'):>14}  "
              f"{'yes' if r['band'] in picked else ''}")
    ends = {r["band"]: (r["low"], r["top"]) for r in rows
            if "error" not in r and r["low"] is not None and r["top"] is not None}
    run = [b for b in sorted(ends) if b + 1 in ends]
    if ends:
        print(f"ratio_max = {max(top / low for low, top in ends.values()):.3f}")
    if run:
        laps = {b: overlaps(*zip(ends[b], ends[b + 1]))[0] for b in run}
        print("steps: " + ", ".join(f"{b}-{b + 1} {ends[b + 1][0] / ends[b][0]:.3f}" for b in run))
        print("overlaps: " + ", ".join(f"{b}-{b + 1} {f * 100:.0f} % ({ps:.0f} ps)" for b, (f, ps) in laps.items()))
        print(f"overlap_min_pct = {min(f for f, _ in laps.values()) * 100:.1f}")
        print(f"overlap_min_ps = {min(ps for _, ps in laps.values()):.1f}")
    if 0 in ends:
        print(f"band0_margin_ps = {band0_margin(ends[0][0]):.1f}")
    last = plan.bands - 1
    if last in ends:
        reach, three_sigma = top_reach(ends[last][1], by_band[last]["slope"])
        print(f"top_reach_ps = {reach:.1f}")
        print(f"top_3sigma_ps = {three_sigma:.1f}")
        print(f"top_slope_ps_per_mv = {by_band[last]['slope']:.2f}")
    deads = [r.get("dead") for r in rows]
    if whole and all(d is not None for d in deads) and "dead" in rows[0]:
        print(f"dead_margin_mv = {(min(deads) - need) * 1e3:.0f}")
    chosen = [by_band[b].get("dead") for b in picked]
    if picked and "dead" in rows[0]:
        worst = "-" if None in chosen else f"{(min(chosen) - need) * 1e3:.0f}"
        print(f"dead_margin_picked_mv = {worst}")
    if power is not None:
        band, v, mw = power
        print(f"lock_band_3g2 = {band}")
        if v is not None:
            print(f"lock_vctrl_3g2_v = {v:.4f}")
        if mw is not None:
            print(f"line_power_mw = {mw:.3f}")


def main():
    ap = argparse.ArgumentParser(description="band plan study on a copy of the line")
    ap.add_argument("--plan", required=True, choices=sorted(PLANS))
    ap.add_argument("--corner", required=True)
    ap.add_argument("--temp", type=float)
    ap.add_argument("--dead", choices=("grid", "none"), default="grid")
    ap.add_argument("--power", action="store_true", help="also the line's power at the 3.2 GHz lock point")
    ap.add_argument("--bands", type=int, nargs="*", help="only these bands")
    ap.add_argument("--again", action="store_true", help="report the last run's rows again, no simulation")
    ap.add_argument("--settle", type=int, default=line.SETTLE_EDGES,
                    help="reference periods before the timed edge in the end-reading runs")
    a = ap.parse_args()
    plan = PLANS[a.plan]
    c = sim.Corner(a.corner, **({"temp": a.temp} if a.temp is not None else {}))
    root = f"band_plan-{a.plan}-{c.name}-t{c.temp:g}"
    started = time.time()
    bands = a.bands if a.bands else list(range(plan.bands))

    def one(band):
        try:
            return read_band(c, plan, band, a.plan, root, a.dead == "grid")
        except (SystemExit, ValueError) as e:
            return {"band": band, "error": str(e)[:120]}

    # A slow band near its dead level needs more than one period to settle to its running swing.
    line.SETTLE_EDGES = a.settle
    tag = "" if not a.bands and a.settle == 1 else f"_s{a.settle}_b{'_'.join(map(str, bands))}"
    saved = sim.run_folder(root) / f"rows{tag}.json"
    if a.again:
        rows, power = json.loads(saved.read_text())
        report(c, plan, rows, power)
        return
    with ThreadPoolExecutor(WORKERS) as pool:
        rows = list(pool.map(one, bands))
    power = None
    if a.power and all("error" not in r and r["low"] is not None for r in rows) and len(rows) == plan.bands:
        power = power_at_lock(c, plan, a.plan, root, rows)
    saved.write_text(json.dumps([rows, power]))
    report(c, plan, rows, power)
    sim.emit_times(started)


if __name__ == "__main__":
    main()
