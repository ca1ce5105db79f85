import json
import math
from pathlib import Path

import numpy as np

from .fits import validate
from .lockrun import run_cocotb

RAMP_US = 20.0              # slow against the loop's correction of about a ps an update
END_HOLD_US = 2.0           # held at the far corner after the ramp
BOX_VDD = (0.665, 0.735)
BOX_TEMPS = (0.0, 105.0)
DRIFT_FREFS = (2.4e9, 3.2e9)
BOX_DIR = Path(__file__).resolve().parent.parent / "tests" / "cases" / "fits_box"


def box_name(corner, vdd, temp):
    return f"{corner}_v{vdd:g}_t{temp:g}"


def box_path(corner, vdd, temp, folder=BOX_DIR):
    return Path(folder) / f"{box_name(corner, vdd, temp)}.json"


def box_ramps(temp):
    """The two ramps that start at `temp`, each from one supply to the other and across the box in
    temperature, as ((vdd, temp) at the start, (vdd, temp) at the end)."""
    low, high = BOX_VDD
    other = BOX_TEMPS[0] + BOX_TEMPS[1] - temp
    return [((low, temp), (high, other)), ((high, temp), (low, other))]


def _linear_rows(grid, rows, points):
    """Rows of a line table at `points`, linear beyond the grid's ends as the loop model takes them."""
    out = []
    for row in np.asarray(rows, float):
        values = np.interp(points, grid, row)
        low, high = points < grid[0], points > grid[-1]
        values[low] = row[0] + (points[low] - grid[0]) * (row[1] - row[0]) / (grid[1] - grid[0])
        values[high] = row[-1] + (points[high] - grid[-1]) * (row[-1] - row[-2]) / (grid[-1] - grid[-2])
        out.append(values)
    return np.array(out)


def _held_rows(grid, rows, points):
    """Rows of a pump table at `points`, held at their end values beyond the grid as np.interp holds them."""
    return np.array([np.interp(points, grid, row) for row in np.asarray(rows, float)])


class Drift:
    """The loop model's tables between two fits of one line, moved together by x from 0 (start) to 1 (end).

    Each pair of tables is put on the union of the two VCTRL grids first, each fit extended beyond its own
    grid as the loop model extends it, so x = 0 and x = 1 give exactly the two fits' loops."""

    STEPS = {(True, False): "up_fine_mv", (False, False): "dn_fine_mv", (True, True): "up_turbo_mv",
             (False, True): "dn_turbo_mv"}

    def __init__(self, start, end):
        validate(start)
        validate(end)
        if start["bands"] != end["bands"]:
            raise ValueError(f"fits of {start['bands']} and {end['bands']} bands cannot be drifted between")
        pair = (start, end)

        self.line_v = np.union1d(start["line"]["vctrl_v"], end["line"]["vctrl_v"])
        self.delay = np.array([_linear_rows(np.asarray(f["line"]["vctrl_v"], float), f["line"]["delay_ps"],
                                            self.line_v) for f in pair])
        self.pump_v = np.union1d(start["pump"]["vctrl_v"], end["pump"]["vctrl_v"])
        self.steps = {key: np.array([_held_rows(np.asarray(f["pump"]["vctrl_v"], float), f["pump"][name],
                                                self.pump_v) for f in pair]) * 1e-3
                      for key, name in self.STEPS.items()}
        self.leak = np.array([np.interp(self.pump_v, f["pump"]["vctrl_v"], f["pump"]["leak_mv_per_update"])
                              for f in pair]) * 1e-3

        # scalars of the loop model; alpha follows too, so that x = 1 is the end fit's loop
        self.ends = {
            "clamp_lo": [float(f["pump"]["clamp_lo_v"]) for f in pair],
            "clamp_hi": [float(f["pump"]["clamp_hi_v"]) for f in pair],
            "vpre": [float(f["pump"]["vpre_v"]) for f in pair],
            "offset_ps": [float(f["offset_ps"]) for f in pair],
            "alpha": [float(f["alpha"]) for f in pair],
        }
        self.vdd = [float(f["vdd"]) for f in pair]
        self.x = 0.0
        self.supply_v = self.vdd[0]

    def vdd_at(self, x):
        return (1 - x) * self.vdd[0] + x * self.vdd[1]

    def scalar(self, name, x):
        a, b = self.ends[name]
        return (1 - x) * a + x * b

    def apply(self, loop, x):
        """Set the loop's tables at x (clipped to 0..1) and move its VCTRL by the supply's change since the
        last call: the loop capacitor is tied to VDD."""
        x = min(1.0, max(0.0, float(x)))
        mix = lambda pair: (1 - x) * pair[0] + x * pair[1]
        loop._line_v = self.line_v
        loop._delay = mix(self.delay)
        loop._pump_v = self.pump_v
        loop._steps = {key: mix(table) for key, table in self.steps.items()}
        loop._leak = mix(self.leak)
        loop.clamp_lo = self.scalar("clamp_lo", x)
        loop.clamp_hi = self.scalar("clamp_hi", x)
        loop.vpre = self.scalar("vpre", x)
        loop.offset_ps = self.scalar("offset_ps", x)
        loop.alpha = self.scalar("alpha", x)
        supply = self.vdd_at(x)
        loop.v += supply - self.supply_v
        self.supply_v, self.x = supply, x
        return loop


def loss_events(locked, lol):
    """Loss-of-lock events in per-cycle samples of LOCKED and LOL that start in lock: a cycle in which
    LOCKED falls or LOL rises counts once. An unknown sample fails."""
    if not locked or len(locked) != len(lol):
        raise ValueError("LOCKED and LOL need samples of one length")
    if any(s not in (0, 1) for s in [*locked, *lol]):
        raise ValueError(f"LOCKED or LOL sample unknown: {list(locked)[:8]}, {list(lol)[:8]}")
    if locked[0] != 1:
        raise ValueError("the series does not start in lock")
    pairs = list(zip(locked, lol))
    return sum(1 for (a, p), (b, q) in zip(pairs, pairs[1:]) if (a and not b) or (q and not p))


def band_changes(bands):
    return sum(1 for a, b in zip(bands, bands[1:]) if a != b)


def clamp_room_mv(v, lo, hi):
    """Least distance of VCTRL to either clamp trip (mV), negative beyond a trip."""
    return 1e3 * min(min(x - a, b - x) for x, a, b in zip(v, lo, hi))


def ramp_cycles(ramp_us, period_s):
    return math.ceil(ramp_us * 1e-6 / (16 * period_s))


def drift_runs(ramps, frefs_hz, workdir, ramp_us=RAMP_US, n_h=None, sources=None, toplevel="dll_logic"):
    """Lock on each ramp's start fits, then ramp to its end fits, model and RTL in one run. `ramps` is a
    list of (start fits path, end fits path); n_h, where given, is written to the N_H register before the
    lock (a study by hand, never the bench). A ramp and frequency with no row gets one saying why."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / "drift_runs.json"
    out.unlink(missing_ok=True)
    pairs = [[str(Path(a).resolve()), str(Path(b).resolve())] for a, b in ramps]
    env = {"DRIFT_RAMPS": json.dumps(pairs), "DRIFT_FREFS": json.dumps([float(f) for f in frefs_hz]),
           "DRIFT_RAMP_US": str(ramp_us), "DRIFT_OUT": str(out.resolve())}
    if n_h is not None:
        env["DRIFT_N_H"] = str(int(n_h))
    try:
        outcome = run_cocotb(toplevel, "drift_cases", workdir, env, sources)
    except Exception as exc:
        outcome = {"drift_cases": f"{type(exc).__name__}: {exc}"}
    rows = json.loads(out.read_text()) if out.exists() else []
    done = {(row["start_path"], row["end_path"], row["fref"]) for row in rows}
    reason = "; ".join(f"{name}: {text}" for name, text in outcome.items() if text) or "no result written"
    for a, b in pairs:
        for fref in frefs_hz:
            if (a, b, float(fref)) not in done:
                rows.append({"start_path": a, "end_path": b, "start": Path(a).stem, "end": Path(b).stem,
                             "fref": float(fref), "ramped": False, "err": f"run did not finish: {reason}"})
    return rows
