"""Drift of the forward path over the supply and temperature box, with the loop frozen at its lock point.

The loop capacitor is tied to VDD, so a frozen loop holds VDD - VCTRL (the drop) while VDD and the
temperature move. For each process, each corner of the box as the locking condition and each period, the
band is picked by line.search at line.search_level, the lock point is the drop where the running-clock
delay equals the period, and at every other corner of the box we read the delay at that drop and the drop
at which the same band locks again. Each re-lock point is placed on VBP (the bias cell
alone at that corner) and held against the lower and upper trips, both the nominal fixed drops below VDD
and the vpre cell's own taps.

Runs, each corner of the box in its own folder, two at a time: first edges at the search level (read as
the loop bench's preset reads them), first edges over the drop grid for the bands picked, then a running clock at each lock point at every corner
(the drift in ps), then a running clock at each estimated re-lock point (its residual).

With --search-on-taps the bands are read at the VCTRL that puts VBP on the vpre cell's own VLO at each
corner, with line.search_level's delay added, in place of line.search_level's VCTRL.

Usage: python3 aids/drift.py [--processes tt ss ff] [--periods 312.5 416.7] [--workers 2] [--search-on-taps]
"""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import line  # noqa: E402
import pump  # noqa: E402
import pumpmeas  # noqa: E402
import sim  # noqa: E402

PROCESSES = {"tt": "tt_0v70_25c", "ss": "ss_0v665_105c", "ff": "ff_0v735_0c"}
BOX = [(0.665, 0.0), (0.665, 105.0), (0.735, 0.0), (0.735, 105.0)]
DROPS = [round(0.24 + 0.02 * k, 2) for k in range(12)]     # VDD - VCTRL grid, volts
STEP_FIRST = "1p"
TSTOP_FIRST = 3e-9


# ARITHMETIC

def drop_for(drops, delays, target):
    """Drop where a tuning curve reaches `target` (ps), log-linear between grid points; None outside it.

    The delay falls as the drop rises (VCTRL falls). Points with no delay (no far-end edge) are left out,
    and the curve must be monotonic over the rest."""
    pairs = sorted((float(u), float(d)) for u, d in zip(drops, delays) if d is not None)
    if len(pairs) < 2:
        raise ValueError("fewer than two points on the tuning curve")
    u, d = np.array(pairs).T
    if np.any(d <= 0) or np.any(np.diff(d) >= 0):
        raise ValueError(f"tuning curve not falling with the drop: {np.round(d, 1).tolist()}")
    if not d[-1] <= target <= d[0]:
        return None
    return float(np.interp(np.log(target), np.log(d[::-1]), u[::-1]))


def delay_at(drops, delays, drop):
    """Delay (ps) of a tuning curve at `drop`, log-linear between grid points; None outside it."""
    pairs = sorted((float(u), float(d)) for u, d in zip(drops, delays) if d is not None)
    u, d = np.array(pairs).T
    if not u[0] <= drop <= u[-1]:
        return None
    return float(np.exp(np.interp(drop, u, np.log(d))))


def slope(drops, delays, drop):
    """d(delay)/d(drop) in ps/V of a tuning curve at `drop`, from the grid points either side."""
    pairs = sorted((float(u), float(d)) for u, d in zip(drops, delays) if d is not None)
    u, d = np.array(pairs).T
    k = min(max(int(np.searchsorted(u, drop)) - 1, 0), len(u) - 2)
    return float((d[k + 1] - d[k]) / (u[k + 1] - u[k]))


def trip_room(vbp, vdd, taps=None):
    """VBP above the lower trip and below the upper one (volts): the nominal drops below VDD, or the
    vpre cell's (VHI, VLO) where given."""
    if taps is None:
        levels = pumpmeas.clamp_levels(vdd)
        return vbp - levels.vlo, levels.vhi - vbp
    return vbp - taps[1], taps[0] - vbp


def drift_row(period, lock, held, relock):
    """One locking condition against one other corner. `lock` is (vdd, drop) at the lock point, `held` the
    delay (ps) at the other corner at that drop, `relock` (vdd, drop, vbp, taps) there. Returns the drift in
    ps, the VCTRL move (mV, positive up) the loop must make, and the re-lock point's room to each trip."""
    for name, value in (("lock", lock), ("held", held), ("relock", relock)):
        if value is None:
            raise ValueError(f"no {name} figure")
    vdd_b, drop_b, vbp_b, taps_b = relock
    lo, hi = trip_room(vbp_b, vdd_b)
    lo_cell, hi_cell = trip_room(vbp_b, vdd_b, taps_b)
    return {"drift_ps": held - period, "move_mv": (lock[1] - drop_b) * 1e3,
            "room_lo_mv": lo * 1e3, "room_hi_mv": hi * 1e3,
            "room_lo_cell_mv": lo_cell * 1e3, "room_hi_cell_mv": hi_cell * 1e3}


def worst(rows):
    """Worst figures over rows of drift_row: the drift and VCTRL move each way and the least room."""
    if not rows:
        raise ValueError("no rows")
    out = {}
    for key in ("drift_ps", "move_mv"):
        out[f"{key}_max"] = max(r[key] for r in rows)
        out[f"{key}_min"] = min(r[key] for r in rows)
    for key in ("room_lo_mv", "room_hi_mv", "room_lo_cell_mv", "room_hi_cell_mv"):
        out[key] = min(r[key] for r in rows)
    return out


# RUNS

class Condition:
    """One corner of the box at one process, with its own run folder."""

    def __init__(self, process, vdd, temp, tag=""):
        self.process, self.vdd, self.temp = process, vdd, temp
        self.corner = sim.Corner(PROCESSES[process], vdd=vdd, temp=temp)
        self.key = (process, vdd, temp)
        self.tag = tag
        self.folder = sim.run_folder(f"drift-{process}-v{vdd:g}-t{temp:g}{tag}")
        self.first = {}          # (band, drop): first-edge delay, ps

    def __str__(self):
        return f"{self.process} {self.vdd:.3f} V {self.temp:g} C"

    def vctrl(self, drop):
        return self.vdd - drop

    def first_edges(self, points, name):
        todo = [(b, u) for b, u in points if (b, u) not in self.first]
        if todo:
            got = line.step_runs(self.corner, self.folder, [(b, self.vctrl(u)) for b, u in todo], TSTOP_FIRST,
                                 name, STEP_FIRST)
            for b, u in todo:
                self.first[(b, u)] = got[(b, self.vctrl(u))][0]

    def curve(self, band):
        """The band's first-edge curve from the largest drop down, up to its first point with no edge or
        a delay that no longer rises: a dying line's delays are left out."""
        drops, delays = [], []
        for u in sorted((u for b, u in self.first if b == band), reverse=True):
            d = self.first[(band, u)]
            if d is None or (delays and d <= delays[-1]):
                break
            drops.append(u)
            delays.append(d)
        return drops[::-1], delays[::-1]

    def clocked(self, points, period_ps, name):
        """Running-clock delay (ps) at each (band, drop), None where no clock passes. The first-edge
        guess comes from the band's grid."""
        volts = [(b, self.vctrl(u)) for b, u in points]
        guesses = {(b, self.vctrl(u)): delay_at(*self.curve(b), u) for b, u in points}
        if any(g is None for g in guesses.values()):
            raise ValueError(f"{self}: a running-clock point off its band's grid")
        got = line.clocked_runs(self.corner, self.folder, volts, period_ps * 1e-12, guesses, name, lost_ok=True)
        return {p: got[v] for p, v in zip(points, volts)}

    def levels(self):
        """The bias cell's VBP against VCTRL and the vpre cell's taps, each alone at this corner."""
        dc = sim.run_folder(f"drift-{self.process}-v{self.vdd:g}-t{self.temp:g}{self.tag}/dc")
        include = sim.cells_include(dc, ["rbias", "vpre"])
        self.bias = line.bias_curve(self.corner, dc, include, "rbias", "drift")[:2]
        taps = pump.vpre_levels(self.corner, dc, include, "vpre", "taps")
        self.taps = (taps["VHI"], taps["VLO"])

    def vbp(self, drop):
        x, vbp = self.bias
        return float(np.interp(self.vctrl(drop), x, vbp))


def parallel(pool, work, items):
    return list(pool.map(work, items))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--processes", nargs="+", default=list(PROCESSES))
    ap.add_argument("--periods", type=float, nargs="+", default=[line.T_MIN_PS, line.T_MAX_PS])
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--search-on-taps", action="store_true", help="read the bands at the vpre cell's VLO")
    a = ap.parse_args()
    started = time.time()
    tag = "-taps" if a.search_on_taps else ""
    conds = [Condition(p, v, t, tag) for p in a.processes for v, t in BOX]
    pool = ThreadPoolExecutor(a.workers)

    # SEARCH LEVEL AND BIAS
    # line.search_level gives VCTRL and the delay added to the read there; it is read as a drop below
    # VDD, so that every corner of the box reads at its own supply.
    def search_reads(c):
        c.levels()
        v, h = line.search_level(c.corner)
        if a.search_on_taps:
            v = line.vctrl_for(*c.bias, c.taps[1])
        c.search = (round(c.vdd - v, 6), h)
        c.first_edges([(b, c.search[0]) for b in range(line.BANDS)], "search")
    parallel(pool, search_reads, conds)
    picks = {}
    for c in conds:
        d_search = [np.inf if c.first[(b, c.search[0])] is None else c.first[(b, c.search[0])] + c.search[1]
                    for b in range(line.BANDS)]
        for T in a.periods:
            picks[c.key, T] = line.search(d_search, T)
        print(f"# {c}: search at drop {c.search[0]:.3f} V, +{c.search[1]:g} ps: "
              f"{[round(float(d), 1) for d in d_search]}, bands {[picks[c.key, T] for T in a.periods]}", flush=True)

    # TUNING CURVES, FIRST EDGE
    bands = {p: sorted({b for (k, T), b in picks.items() if k[0] == p and b is not None}) for p in a.processes}
    parallel(pool, lambda c: c.first_edges([(b, u) for b in bands[c.process] for u in DROPS], "grid"), conds)
    for c in conds:
        for b in bands[c.process]:
            print(f"# {c} band {b}: " + " ".join(f"{u:.2f}:{d:.1f}" if d else f"{u:.2f}:none"
                                                  for u, d in zip(*c.curve(b))), flush=True)

    # LOCK POINTS, RUNNING CLOCK AT EVERY CORNER
    # Each corner runs every lock point of its process, so the drift in ps is a difference of two running-
    # clock reads at one drop, and the lock corner's own read gives the residual of the lock point.
    lock_est = {}
    for c in conds:
        for T in a.periods:
            b = picks[c.key, T]
            lock_est[c.key, T] = None if b is None else drop_for(*c.curve(b), T)
    def held_reads(c):
        out = {}
        for T in a.periods:
            points = sorted({(picks[o.key, T], lock_est[o.key, T]) for o in conds
                             if o.process == c.process and lock_est[o.key, T] is not None})
            points = [p for p in points if delay_at(*c.curve(p[0]), p[1]) is not None]
            if points:
                got = c.clocked(points, T, f"held_t{T:.0f}")
                out |= {(T,) + p: d for p, d in got.items()}
        c.held = out
    parallel(pool, held_reads, conds)

    # RE-LOCK POINTS
    # The shift of the running clock from the first edge, read at the lock point's drop at this corner,
    # is added to the corner's first-edge curve before its re-lock drop is solved, then one running-clock
    # read there gives the residual, taken out along the curve's slope.
    plan, lost = {}, []
    for c in conds:
        for o in conds:
            if o.process != c.process or o is c:
                continue
            for T in a.periods:
                b, u = picks[o.key, T], lock_est[o.key, T]
                if b is None or u is None:
                    continue
                if c.held.get((T, b, u)) is None or o.held.get((T, b, u)) is None:
                    lost.append(f"{o} band {b} at drop {u:.4f} V, T={T:.1f} ps: no clock at {c} or {o}")
                    continue
                shift = c.held[(T, b, u)] - delay_at(*c.curve(b), u)
                plan[c.key, o.key, T] = (b, u, shift, drop_for(*c.curve(b), T - shift))
    def relock_reads(c):
        c.relock = {}
        for T in a.periods:
            points = sorted({(v[0], round(v[3], 5)) for k, v in plan.items()
                             if k[0] == c.key and k[2] == T and v[3] is not None})
            if points:
                got = c.clocked(points, T, f"relock_t{T:.0f}")
                c.relock |= {(T,) + p: d for p, d in got.items()}
    parallel(pool, relock_reads, conds)
    pool.shutdown()

    # TABLE
    by_key = {c.key: c for c in conds}
    rows, table = {}, []
    for (kb, ka, T), (b, u, shift, u_est) in sorted(plan.items()):
        cb, ca = by_key[kb], by_key[ka]
        lock_read = ca.held.get((T, b, u))
        if lock_read is None:
            continue
        held = cb.held[(T, b, u)] - (lock_read - T)
        if u_est is None:
            read, u_b, resid = None, None, None
        else:
            read = cb.relock.get((T, b, round(u_est, 5)))
            resid = None if read is None else read - T
            u_b = None if read is None else u_est - resid / slope(*cb.curve(b), u_est)
        lock_drop = u - (lock_read - T) / slope(*ca.curve(b), u)
        row = {"process": ca.process, "lock": f"{ca.vdd:.3f}/{ca.temp:g}", "at": f"{cb.vdd:.3f}/{cb.temp:g}",
               "period": T, "band": b, "lock_drop": lock_drop, "lock_resid": lock_read - T,
               "lock_vbp": ca.vbp(lock_drop), "relock_drop": u_b, "relock_resid": resid}
        row["lock_room_lo_mv"] = trip_room(row["lock_vbp"], ca.vdd)[0] * 1e3
        row["lock_room_lo_cell_mv"] = trip_room(row["lock_vbp"], ca.vdd, ca.taps)[0] * 1e3
        if u_b is not None:
            row |= drift_row(T, (ca.vdd, lock_drop), held, (cb.vdd, u_b, cb.vbp(u_b), cb.taps))
            row["relock_vbp"] = cb.vbp(u_b)
            rows.setdefault(ca.process, []).append(row)
        else:
            row["drift_ps"] = held - T
        table.append(row)

    keys = ["process", "period", "band", "lock", "at", "lock_drop", "lock_resid", "lock_vbp", "lock_room_lo_mv",
            "lock_room_lo_cell_mv",
            "drift_ps", "relock_drop", "relock_resid", "relock_vbp", "move_mv", "room_lo_mv", "room_hi_mv",
            "room_lo_cell_mv", "room_hi_cell_mv"]
    out = Path(sim.run_folder("drift")) / f"drift{tag}.csv"
    with open(out, "w") as fh:
        fh.write(",".join(keys) + "\n")
        for r in table:
            fh.write(",".join("" if r.get(k) is None else (f"{r[k]:.4f}" if isinstance(r[k], float) else str(r[k]))
                              for k in keys) + "\n")
    print(f"# table: {out}")
    for c in conds:
        for T in a.periods:
            if picks[c.key, T] is None:
                print(f"# {c} T={T:.1f} ps: no band reads early at the search level")
            elif lock_est[c.key, T] is None:
                print(f"# {c} T={T:.1f} ps: band {picks[c.key, T]} does not reach the period on the drop grid")
    for note in lost:
        print(f"# lost: {note}")
    for r in table:
        if r.get("relock_drop") is None:
            print(f"# {r['process']} T={r['period']:.1f} band {r['band']} lock {r['lock']} at {r['at']}: "
                  f"drift {r['drift_ps']:+.1f} ps, no re-lock point in the band's grid")
    for c in conds:
        print(f"# {c}: vpre taps VHI {c.taps[0]:.4f} V (VDD - {c.vdd - c.taps[0]:.4f}), "
              f"VLO {c.taps[1]:.4f} V (VDD - {c.vdd - c.taps[1]:.4f})")
    for p, got in rows.items():
        w = worst(got)
        for key, value in w.items():
            print(f"{p}_{key} = {value:.4g}")
    for p in sorted({r["process"] for r in table}):
        for key in ("lock_room_lo_mv", "lock_room_lo_cell_mv"):
            print(f"{p}_{key} = {min(r[key] for r in table if r['process'] == p):.4g}")
    every = [r for got in rows.values() for r in got]
    if every:
        for key, value in worst(every).items():
            print(f"{key} = {value:.4g}")
    sim.emit_times(started)


if __name__ == "__main__":
    main()
