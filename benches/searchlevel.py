import importlib.util
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

import pumpmeas

ROOT = Path(__file__).resolve().parent.parent
REGS = ROOT / "rtl" / "dll_regs.sv"

Level = namedtuple("Level", "volts trip_v step_mv steps latency forced")


def _model_search():
    # Loaded by its path: on a bench's import path benches/model.py comes before the model package.
    spec = importlib.util.spec_from_file_location("model_search_rules", ROOT / "model" / "search.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


RULES = _model_search()


def reset_defaults(path=REGS):
    """The logic's reset values of BIAS_WAIT, the PRESET count and N_H, read from the register block."""
    text = Path(path).read_text()
    found = {}
    for name, value in re.findall(r"localparam\s+logic\s+\[7:0\]\s+(\w+)_DEFAULT\s*=\s*8'd(\d+)\s*;", text):
        if name in found:
            sys.exit(f"{name}_DEFAULT given twice in {path}")
        found[name] = int(value)
    missing = [name for name in ("BIAS_WAIT", "PRESET_COUNT", "N_H") if name not in found]
    if missing:
        sys.exit(f"reset defaults {missing} not found in {path}")
    return found


def forced_updates(n_h):
    """The N_H forced fine UP updates as the core runs them, whole CLK_L cycles of four."""
    return RULES.UPDATES_PER_CYCLE * RULES.force_cycles(n_h)


def latency_steps():
    """Fine steps the climb takes past the lower trip before the logic sees CLLO fall, at most: the rest
    of the cycle in which VCTRL passes the trip, then one cycle a synchroniser flop."""
    return RULES.UPDATES_PER_CYCLE * (RULES.SYNC_CYCLES + 1) - 1


def band_steps(level_mv):
    """Each line band's fine step from the pump's step at each of its current levels (PUMP_LEVELS order)."""
    if len(level_mv) != len(pumpmeas.PUMP_LEVELS):
        raise ValueError(f"{len(level_mv)} steps for {len(pumpmeas.PUMP_LEVELS)} pump levels")
    return [float(level_mv[pumpmeas.pump_level(b)]) for b in range(pumpmeas.BANDS)]


def level(trip_v, step_mv, n_h=None, start_v=None):
    """VCTRL at which the search reads each band: the lower trip (VCTRL that puts VBP on it), then the
    worst latency of the synchroniser and the N_H forced updates, at band 0's fine UP step at the trip
    (mV of VCTRL an update; `step_mv` gives one a band). Only band 0 presets and climbs, and every later
    band is read at the same VCTRL with the pump off, so every band gets band 0's level. A preset level
    `start_v` above the trip leaves no climb, and the N_H updates start from there."""
    n_h = reset_defaults()["N_H"] if n_h is None else n_h
    steps = np.asarray(step_mv, float)
    if steps.ndim != 1 or not len(steps):
        raise ValueError("one fine step a band")
    if not np.all(np.isfinite(steps) & (steps > 0)):
        raise ValueError(f"fine UP steps must be positive: {steps.tolist()}")
    if not np.isfinite(trip_v) or (start_v is not None and not np.isfinite(start_v)):
        raise ValueError("no lower trip or preset level")
    latency, forced = latency_steps(), forced_updates(n_h)
    base = float(trip_v)
    if start_v is not None and start_v > trip_v:
        latency, base = 0, float(start_v)
    count = latency + forced
    volts = [float(base + count * steps[0] * 1e-3)] * len(steps)
    return Level(volts, float(trip_v), steps.tolist(), count, latency, forced)


def describe(found):
    start = "lower trip" if found.latency else "preset level above the lower trip"
    base = found.volts[0] - found.steps * found.step_mv[0] * 1e-3
    return (f"search level: {start} {base:.4f} V + {found.latency} + {found.forced} fine steps "
            f"({', '.join(f'{s:.3f}' for s in found.step_mv)} mV by band) = "
            f"{', '.join(f'{v:.4f}' for v in found.volts)} V")
