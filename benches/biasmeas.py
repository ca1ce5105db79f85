"""Measurements of the rbias bench: offset statistics over seeds, settling."""

import math

from pathlib import Path

import numpy as np

SETTLE_FRACTION = 0.85    # design review R1: 85 % of a step within the update


# STATISTICS

def offset_stats(values):
    """mean, sample sigma and |mean| + 3 sigma of one offset over the seeds (any unit)."""
    x = np.asarray(values, dtype=float)
    if x.ndim != 1 or len(x) < 2:
        raise ValueError("need at least two seeds")
    if not np.all(np.isfinite(x)):
        raise ValueError("offset is not finite for some seed")
    mean, sigma = float(x.mean()), float(x.std(ddof=1))
    return {"mean": mean, "sigma": sigma, "three_sigma": abs(mean) + 3 * sigma}


def worst_point(table):
    """Of {vctrl: offset_stats(...)}, the point with the largest |mean| + 3 sigma: (vctrl, stats)."""
    if not table:
        raise ValueError("no window points")
    return max(table.items(), key=lambda item: item[1]["three_sigma"])


def level_spread(sweeps, seeds, upper="low", lower="vbp"):
    """Offset statistics of (upper - lower) over the seeds, in mV, at every point of every sweep.

    `sweeps` is {sweep: ({signal: {copy: volts over the sweep}}, vctrl axis)}; returns
    {(sweep, vctrl): offset_stats(...)}."""
    out = {}
    for sweep, (data, axis) in sweeps.items():
        for signal in (upper, lower):
            missing = [k for k in seeds if k not in data.get(signal, {})]
            if missing:
                raise ValueError(f"{sweep}: no {signal} for {missing[:3]}")
            if any(len(data[signal][k]) != len(axis) for k in seeds):
                raise ValueError(f"{sweep}: {signal} does not match the sweep's points")
        for i, v in enumerate(axis):
            out[(sweep, float(v))] = offset_stats([(data[upper][k][i] - data[lower][k][i]) * 1e3 for k in seeds])
    return out


def widest_point(table):
    """Of {point: offset_stats(...)}, the point with the largest sigma: (point, stats)."""
    if not table:
        raise ValueError("no points")
    return max(table.items(), key=lambda item: item[1]["sigma"])


# SETTLING

def settle_time(t, y, t_step, fraction=SETTLE_FRACTION, t_end=None):
    """Time from t_step until y stays within (1 - fraction) of its step from the final value.

    The initial value is y at t_step, the final one the mean of the window's last fifth (t_end defaults
    to the last sample).  A signal still moving by more than half the band in that fifth, or a step
    smaller than 1 uV, raises."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if len(t) != len(y) or len(t) < 3 or not np.all(np.diff(t) > 0):
        raise ValueError("time axis is not increasing")
    if not np.all(np.isfinite(y)):
        raise ValueError("signal is not finite")
    t_end = t[-1] if t_end is None else t_end
    if not t[0] <= t_step < t_end <= t[-1]:
        raise ValueError("step time outside the record")
    tail = (t >= t_end - (t_end - t_step) / 5) & (t <= t_end)
    if np.count_nonzero(tail) < 3:
        raise ValueError("too few samples to judge the final value")
    start, final = float(np.interp(t_step, t, y)), float(np.mean(y[tail]))
    step = final - start
    if abs(step) < 1e-6:
        raise ValueError("no step seen")
    band = (1 - fraction) * abs(step)
    if np.ptp(y[tail]) > band / 2:
        raise ValueError("not settled by the end of the window")
    window = (t > t_step) & (t <= t_end)
    tw, err = t[window], np.abs(y[window] - final)
    outside = np.nonzero(err > band)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    # interpolate the last exit from the band
    e0, e1 = err[k], err[k + 1]
    crossing = tw[k] + (e0 - band) / (e0 - e1) * (tw[k + 1] - tw[k])
    return float(crossing - t_step)


def overshoot(t, y, t_step, t_end):
    """Largest excursion beyond the final value, as a fraction of the step (0 for a clean first-order step)."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if not t[0] <= t_step < t_end <= t[-1]:
        raise ValueError("step time outside the record")
    start, final = float(np.interp(t_step, t, y)), float(np.interp(t_end, t, y))
    step = final - start
    if abs(step) < 1e-6:
        raise ValueError("no step seen")
    window = (t > t_step) & (t <= t_end)
    return max(0.0, float(np.max((y[window] - final) / step)))


def tau_from_settle(t_settle, fraction=SETTLE_FRACTION):
    """The single-pole time constant that settles to `fraction` in t_settle."""
    return t_settle / math.log(1 / (1 - fraction))


# READER

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames): {name: array}, 'x' for the scale."""
    path = Path(path)
    lines = path.read_text().strip().split("\n")
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    head = lines[0].split()
    rows = np.array([[float(v) for v in line.split()] for line in lines[1:]])
    if rows.ndim != 2 or rows.shape[1] != len(head):
        raise ValueError(f"{path}: rows do not match the header")
    cols = {h.lower(): rows[:, i] for i, h in enumerate(head)}
    out = {"x": rows[:, 0]}
    for name in names:
        key = name.lower()
        if key not in cols:
            raise ValueError(f"{path}: no column {name}")
        out[name] = cols[key]
    return out
