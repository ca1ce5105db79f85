import math
from pathlib import Path

import numpy as np

import loop
import pumpmeas
from line import crossing
from loop import crossings


class MeasureError(ValueError):
    pass


# FILES

def read_columns(path, columns):
    """A table of numbers as ngspice's wrdata or a CSV writes it (one header line allowed), columns wide."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise MeasureError(f"{path}: {exc.strerror or exc}") from exc
    rows = []
    for number, text in enumerate(lines):
        fields = text.replace(",", " ").split()
        if not fields or text.lstrip().startswith("#"):
            continue
        try:
            row = [float(f) for f in fields]
        except ValueError:
            if number == 0 and not rows:
                continue
            raise MeasureError(f"{path}:{number + 1}: not a row of numbers") from None
        if len(row) != columns:
            raise MeasureError(f"{path}:{number + 1}: {len(row)} columns, {columns} expected")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return table


# PHASE

def wrap(value, period):
    """Fold a phase into [-T/2, T/2)."""
    if not period > 0:
        raise MeasureError(f"period {period} must be > 0")
    return loop.wrap(value, period)


def least_squares_rate(values):
    """Slope of values against their index (units per update)."""
    y = np.asarray(values, float)
    if y.ndim != 1 or len(y) < 2 or not np.all(np.isfinite(y)):
        raise MeasureError("rate: needs two or more finite values")
    x = np.arange(len(y), dtype=float)
    return float(np.polyfit(x, y, 1)[0])


def rate_error_pct(model, transistor):
    if not (math.isfinite(model) and math.isfinite(transistor)) or transistor == 0:
        raise MeasureError(f"rate error: transistor rate {transistor} cannot be the reference")
    return abs(model - transistor) / abs(transistor) * 100


# EDGES

def edge_errors(ref_edges, far_edges, period):
    """Far-end edge minus the nearest reference edge, wrapped to one period (one value per far edge)."""
    ref, far = np.asarray(ref_edges, float), np.asarray(far_edges, float)
    if len(ref) == 0 or len(far) == 0:
        raise MeasureError("edge errors: no reference or no far-end edges")
    if not period > 0:
        raise MeasureError(f"period {period} must be > 0")
    return loop.phase_errors(far, ref, period)


def sampled_edges(far_edges, done_edges, lag_max):
    """For each latch decision (DONE rising) the far-end edge that clocked it: the last one within lag_max before."""
    far = np.asarray(far_edges, float)
    picked = []
    for td in np.asarray(done_edges, float):
        before = far[(far <= td) & (far >= td - lag_max)]
        if len(before) == 0:
            raise MeasureError(f"no far-end edge within {lag_max * 1e12:.0f} ps before the decision at {td * 1e9:.3f} ns")
        picked.append(before[-1])
    return np.array(picked)


def path_delays(ref_edges, far_edges, delay_guess, span):
    """Delay of each far-end edge from the reference edge that launched it, the one nearest far - delay_guess.

    Only edges whose launch lies within +-span of the guess are taken; the others raise."""
    ref, far = np.asarray(ref_edges, float), np.asarray(far_edges, float)
    if len(ref) == 0 or len(far) == 0:
        raise MeasureError("path delays: no reference or no far-end edges")
    launch = far - delay_guess
    k = np.abs(launch[:, None] - ref[None, :]).argmin(axis=1)
    if np.any(np.abs(ref[k] - launch) > span):
        raise MeasureError("path delays: a far-end edge has no reference edge near its guessed launch")
    return far - ref[k]


# PUMP

def drift_rate(t, v, start, stop):
    """Straight-line dV/dt of a VCTRL waveform over start..stop (V/s)."""
    return pumpmeas.drift_per_update(t, v, start, stop, 1.0)


def pump_step(t, v, before, after, drift=0.0):
    """Change of VCTRL from `before` to `after` across one pump pulse, less the drift (V/s) over that time."""
    if not after > before:
        raise MeasureError("step: the after time must follow the before time")
    return pumpmeas.step(t, v, before, after) - drift * (after - before)


# TABLES

def log_poly_table(points, values, grid, beyond=0.0):
    """Values on `grid` from the polynomial through (points, log values): for delays and pump steps, which
    grow or fall about exponentially with VCTRL, so linear tables between a few points would be far off.
    The grid may reach `beyond` times the points' span past either end."""
    x, y = np.asarray(points, float), np.asarray(values, float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2 or np.any(np.diff(x) <= 0):
        raise MeasureError("table: needs two or more ascending points with a value each")
    if not (np.all(np.isfinite(y)) and np.all(y > 0)):
        raise MeasureError(f"table: values must be finite and > 0 ({y.tolist()})")
    grid = np.asarray(grid, float)
    scale = x[-1] - x[0]
    if grid.min() < x[0] - beyond * scale - 1e-9 or grid.max() > x[-1] + beyond * scale + 1e-9:
        raise MeasureError("table: grid reaches beyond the measured points")
    coef = np.polyfit((x - x[0]) / scale, np.log(y), len(x) - 1)
    return np.exp(np.polyval(coef, (grid - x[0]) / scale))


# BIAS AND LINE SETTLING

def alpha(delays, pulse_index, next_index, settled, baseline=None):
    """Share of a delay step that the next update's sampled edge sees.

    delays: delay of successive edges; pulse_index: the sampled edge whose decision made the pulse;
    next_index: the sampled edge of the next update; settled: edges after the step has settled.
    baseline: earlier edges (the pulse edge included) whose straight-line trend, the leakage, is taken
    off every edge; without it the pulse edge alone is the baseline."""
    d = np.asarray(delays, float)
    settled = list(settled)
    if not np.all(np.isfinite(d)):
        raise MeasureError("alpha: delays not finite")
    if not settled or not 0 <= pulse_index < next_index < min(settled) or max(settled) >= len(d):
        raise MeasureError("alpha: edges out of order or missing")
    if baseline is not None:
        baseline = list(baseline)
        if len(baseline) < 2 or max(baseline) > pulse_index:
            raise MeasureError("alpha: the baseline needs two or more edges up to the pulse edge")
        slope, offset = np.polyfit(baseline, d[baseline], 1)
        d = d - (offset + slope * np.arange(len(d)))
    else:
        d = d - d[pulse_index]
    full = d[settled].mean() - d[pulse_index]
    if full == 0:
        raise MeasureError("alpha: the pulse did not move the delay")
    return float((d[next_index] - d[pulse_index]) / full)


__all__ = ["MeasureError", "read_columns", "wrap", "least_squares_rate", "rate_error_pct", "edge_errors", "sampled_edges",
           "path_delays", "drift_rate", "pump_step", "log_poly_table", "alpha", "crossing",
           "crossings"]
