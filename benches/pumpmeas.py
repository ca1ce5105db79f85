"""Charge pump levels and measurements, shared by the pump, line, loop and model benches.

clamp_levels(vdd), lock_window(vdd) and pump_range(vdd) give the nominal levels of the clamp window. The rest are
plain functions of waveforms and lists, with no ngspice in them.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# LEVELS (FIXED DROPS BELOW VDD)
# The clamp comparators sense VBP, the level every stage's load follows, against taps of the vpre
# cell's reference string (cells/vpre.sch, cells/cp.sch). The lower trip is the search floor: PRESET
# takes VCTRL to VPRE, below the lower trip, and forced UP steps climb until the lower comparator
# releases. VPRE sits low enough that every part starts below its trip: 3 sigma of the bias error
# (VBP against VCTRL) and of the comparator together is about 90 mV. The line tunes up to D_TOP below
# VDD. The pump works over the window widened by BIAS_SPREAD each side, 3 sigma of the line's level
# against VCTRL (23-29 mV sigma in the rbias bench), because the trips hold VBP and not VCTRL.
# The eight-band line tunes at most about 1.6:1 a band from the lower trip to its top of tuning, 0.325 V
# below VDD, and the upper trip sits 40 mV above that top (Band plan study, "Plan").
D_LO = 0.40
D_HI = 0.285
D_TOP = 0.325
D_PRE = 0.52
BIAS_SPREAD = 0.087


# BANDS
# The line has eight bands, thermometer-coded on B0..B6. The pump scales its current with three band legs
# that the core ties to B1, B3 and B5, so it has four current levels, one for each pair of bands.
BANDS = 8
PUMP_LEVELS = ((0, 0, 0), (1, 0, 0), (1, 1, 0), (1, 1, 1))   # the pump's legs (B1, B3, B5 of the line)


def band_lines(band):
    """B0..B6 of band `band` (1 = high): band k has B0..B(k-1) high."""
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} outside 0..{BANDS - 1}")
    return [1 if k < band else 0 for k in range(BANDS - 1)]


def pump_level(band):
    """The pump's current level (index into PUMP_LEVELS) in line band `band`."""
    lines = band_lines(band)
    return lines[1] + lines[3] + lines[5]


@dataclass(frozen=True)
class ClampLevels:
    vpre: float      # preset level of VCTRL, below every part's lower trip
    vlo: float       # lower trip on VBP: the search floor and lowest lock point; DN is blocked at or below it
    vhi: float       # upper trip on VBP: UP is blocked at or above it
    top: float       # highest lock point: top of the line's tuning


def clamp_levels(vdd):
    """Nominal levels (volts) at supply vdd (volts)."""
    if not 0.5 < vdd < 1.0:
        raise ValueError(f"supply {vdd} V outside the range the levels are drawn for")
    return ClampLevels(vpre=vdd - D_PRE, vlo=vdd - D_LO, vhi=vdd - D_HI, top=vdd - D_TOP)


def lock_window(vdd):
    """(lowest, highest) lock point at supply vdd: the lower trip up to the top of the line's tuning."""
    levels = clamp_levels(vdd)
    return levels.vlo, levels.top


def pump_range(vdd):
    """(lowest, highest) VCTRL the pump must work at: the trips widened by the bias error's 3 sigma."""
    levels = clamp_levels(vdd)
    return levels.vlo - BIAS_SPREAD, levels.vhi + BIAS_SPREAD


# WAVEFORMS
def read_columns(path, count):
    """Columns of an ngspice wrdata file (time, value pairs): returns t and `count` value arrays."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no waveform {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise ValueError(f"unreadable waveform {path}: {err}") from err
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite values")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{path}: time goes backwards")
    return t, [data[:, 2 * k + 1] for k in range(count)]


def value_at(t, v, when):
    """v at time `when`, interpolated; the time must lie inside the waveform."""
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"time {when:.4g} s outside the waveform {t[0]:.4g}..{t[-1]:.4g} s")
    return float(np.interp(when, t, v))


def step(t, v, before, after):
    """Change of v from time `before` to time `after` (volts)."""
    return value_at(t, v, after) - value_at(t, v, before)


def signed_steps(t, v, up_starts, down_starts, lead=10e-12, settle=400e-12):
    """UP and DOWN steps (volts, positive where UP raises v and DOWN lowers it) from a VCTRL waveform with
    pulses starting at the given times, each read from `lead` before its pulse starts to `settle` after."""
    ups = [step(t, v, s - lead, s + settle) for s in up_starts]
    downs = [-step(t, v, s - lead, s + settle) for s in down_starts]
    return ups, downs


def pulse_steps(t, v, up_starts, down_starts, lead=10e-12, settle=400e-12):
    """signed_steps, where a step of the wrong sign raises, since it means swapped pulses or a dead pump."""
    ups, downs = signed_steps(t, v, up_starts, down_starts, lead, settle)
    bad = [x for x in ups + downs if not x > 0]
    if bad:
        raise ValueError(f"pump step of the wrong sign or zero: up {ups}, down {downs}")
    return ups, downs


def drift_per_update(t, v, start, stop, update):
    """Signed drift of v (volts) per update period `update`, from a straight-line fit over start..stop."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3 or stop <= start:
        raise ValueError("too few points for a drift fit")
    slope = np.polyfit(t[inside], v[inside], 1)[0]
    return float(slope * update)


def settle_time(t, v, start, tol, final=None, hold=5e-9):
    """Time from `start` until v stays within tol of its final value (the last point, unless given).

    The waveform must end with at least `hold` seconds inside the band, else it has not settled."""
    final = float(v[-1]) if final is None else float(final)
    after = t >= start
    tt, vv = t[after], v[after]
    if len(tt) < 2:
        raise ValueError("no waveform after the start")
    outside = np.nonzero(np.abs(vv - final) > tol)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(tt) - 1 or tt[-1] - tt[last] < hold:
        raise ValueError(f"not settled within {tol * 1e3:g} mV by the end of the run")
    return float(tt[last + 1] - start)


def trip_level(x, y, threshold):
    """x where the logic output y first crosses threshold along the sweep x (interpolated).

    Raises if y never crosses: a comparator that does not trip inside the sweep has no level."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    above = y > threshold
    idx = np.nonzero(above[:-1] != above[1:])[0]
    if len(idx) == 0:
        raise ValueError("the output never crosses the threshold inside the sweep")
    i = idx[0]
    return float(x[i] + (threshold - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def only_trip(x, y, threshold):
    """trip_level of y where it crosses threshold exactly once along the sweep; raises otherwise."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2 or not np.all(np.isfinite(y)):
        raise ValueError("sweep missing, garbled or not finite")
    above = y > threshold
    crossings = np.count_nonzero(above[:-1] != above[1:])
    if crossings != 1:
        raise ValueError(f"the output crosses the threshold {crossings} times along the sweep, not once")
    return trip_level(x, y, threshold)


def window_trip(x, y, start, stop, threshold):
    """trip_level of y within start <= x <= stop of a longer sweep."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    inside = (x >= start) & (x <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"the sweep does not cover {start:.4f}..{stop:.4f} V")
    return trip_level(x[inside], y[inside], threshold)


# STATISTICS OVER SEEDS
def ratio(up, down):
    """Up:down step ratio; both are magnitudes and must be positive."""
    if not (up > 0 and down > 0) or not (math.isfinite(up) and math.isfinite(down)):
        raise ValueError(f"step magnitudes must be positive: up {up}, down {down}")
    return up / down


def signed_ratio(up, down):
    """Up:down ratio where the UP step may have either sign (a dead UP source reads zero or below and
    fails any ratio limit); the DOWN step must be positive."""
    if not down > 0 or not (math.isfinite(up) and math.isfinite(down)):
        raise ValueError(f"DOWN step must be positive: up {up}, down {down}")
    return up / down


def worst_ratios(ratios):
    """(lowest, highest) of a collection of up:down ratios."""
    values = [float(r) for r in ratios]
    if not values or not all(math.isfinite(r) for r in values):
        raise ValueError(f"no usable ratios in {values}")
    return min(values), max(values)


def low_tail(values):
    """min(worst value, mean - 3 sigma) of per-seed values: the smaller of the two."""
    values = np.asarray(values, float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need at least two finite values")
    return float(min(values.min(), values.mean() - 3 * values.std(ddof=1)))


def search_room(levels, up_fine, dn_fine, trip, n_h):
    """Room (volts) left above the lower trip by a search level n_h fine UP steps above it, after one fine
    DOWN step from there: the weakest band's UP step and the strongest band's DOWN step at the trip.
    up_fine and dn_fine map each band to its step at each of `levels` (rising). The steps are read at the
    trip geometrically from the two levels nearest it, because the pump current falls about exponentially
    along VCTRL; a trip up to half the levels' span outside them is extrapolated."""
    levels = np.asarray(levels, float)
    if len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise ValueError("step levels must rise and be at least two")
    reach = (levels[-1] - levels[0]) / 2
    if not levels[0] - reach <= trip <= levels[-1] + reach:
        raise ValueError(f"lower trip {trip:.4f} V too far outside the step levels {levels[0]:.4f}..{levels[-1]:.4f} V")
    if n_h < 1 or sorted(up_fine) != sorted(dn_fine) or not up_fine:
        raise ValueError("need N_H >= 1 and UP and DOWN steps for the same bands")
    k = min(max(int(np.searchsorted(levels, trip, side="right")) - 1, 0), len(levels) - 2)
    share = (trip - levels[k]) / (levels[k + 1] - levels[k])
    at_trip = {}
    for name, table in (("up", up_fine), ("dn", dn_fine)):
        for band, values in table.items():
            values = np.asarray(values, float)
            if values.shape != levels.shape:
                raise ValueError(f"band {band}: one {name} step a level")
            pair = values[k:k + 2]
            if not np.all(pair > 0):
                raise ValueError(f"band {band}: {name} steps around the trip must be positive: {pair}")
            at_trip[name, band] = float(pair[0] * (pair[1] / pair[0]) ** share)
    up = min(v for (name, _), v in at_trip.items() if name == "up")
    down = max(v for (name, _), v in at_trip.items() if name == "dn")
    return n_h * up - down


def clamp_margin(room_lo, trip_hi, top):
    """Margins (volts) of the clamp window, overall and per side, from per-seed values: the search room
    above the lower trip (search_room) and the upper trip above the top of tuning. Each side takes
    low_tail of its per-seed margins."""
    room_lo, trip_hi = (np.asarray(a, float) for a in (room_lo, trip_hi))
    if len(room_lo) != len(trip_hi):
        raise ValueError("per-seed lists of different lengths")
    low = low_tail(room_lo)
    high = low_tail(trip_hi - top)
    return min(low, high), low, high


def spread(values):
    """One-sigma spread over seeds (sample standard deviation)."""
    values = np.asarray(values, float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need at least two finite values")
    return float(values.std(ddof=1))
