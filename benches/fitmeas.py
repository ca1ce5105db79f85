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


# CLAMPS

def clamp_trips(v, clhi, cllo, level):
    """(lower, upper) trip of a rising VCTRL sweep: CLLO must fall through `level` exactly once and CLHI
    rise through it exactly once, with the lower trip below the upper one."""
    v, clhi, cllo = (np.asarray(a, float) for a in (v, clhi, cllo))
    if v.ndim != 1 or len(v) < 2 or clhi.shape != v.shape or cllo.shape != v.shape:
        raise MeasureError("clamps: VCTRL, CLHI and CLLO must be columns of one sweep")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(clhi)) and np.all(np.isfinite(cllo))):
        raise MeasureError("clamps: a value is not finite")
    if np.any(np.diff(v) <= 0):
        raise MeasureError("clamps: VCTRL must rise along the sweep")
    hi_up, hi_down = crossings(v, clhi, level), crossings(v, clhi, level, rising=False)
    lo_up, lo_down = crossings(v, cllo, level), crossings(v, cllo, level, rising=False)
    if len(hi_up) != 1 or len(hi_down):
        raise MeasureError(f"clamps: CLHI rises {len(hi_up)} and falls {len(hi_down)} times, one rise expected")
    if len(lo_down) != 1 or len(lo_up):
        raise MeasureError(f"clamps: CLLO falls {len(lo_down)} and rises {len(lo_up)} times, one fall expected")
    if not lo_down[0] < hi_up[0]:
        raise MeasureError(f"clamps: lower trip {lo_down[0]:.4f} V is not below the upper {hi_up[0]:.4f} V")
    return float(lo_down[0]), float(hi_up[0])


# PUMP STEP RUN

def pulses(t, v, level):
    """(start, end) of each high pulse of a logic waveform at `level`. A waveform that starts or ends high
    has a pulse with no start or no end, which raises."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or len(t) < 2 or not np.all(np.isfinite(v)):
        raise MeasureError("pulses: time and value columns must match and be finite")
    if v[0] > level or v[-1] > level:
        raise MeasureError("pulses: the waveform starts or ends high")
    starts, ends = crossings(t, v, level), crossings(t, v, level, rising=False)
    if len(starts) != len(ends) or np.any(ends <= starts):
        raise MeasureError("pulses: rising and falling edges do not pair up")
    return list(zip(starts.tolist(), ends.tolist()))


def changes(t, v, level):
    """Times at which a logic waveform crosses `level`, either way."""
    both = np.concatenate([crossings(t, v, level), crossings(t, v, level, rising=False)])
    return np.sort(both)


def step_table(t, vctrl, slots, ups, downs, turbo_at, bands, lead, drift=0.0):
    """Pump steps in mV, {"up_fine_mv": [band], ...}, from one run of pulses in slots.

    slots: (start, end, band) of each slot; ups, downs: (start, end) of the UP and DOWN pulses found in
    the run; turbo_at(time) gives TURBO's level as True or False. A slot with one pulse gives the step of
    that pulse, read from `lead` before the slot to `lead` before its end, less the drift (V/s). A slot
    with no pulse is idle. A pulse that does not lie inside a slot, a slot with two pulses, a step of the
    wrong sign, and a band and kind measured twice or never all raise."""
    table = {f"{d}_{k}_mv": [None] * bands for d in ("up", "dn") for k in ("fine", "turbo")}
    found = [(s, e, True) for s, e in ups] + [(s, e, False) for s, e in downs]
    placed = 0
    for start, end, band in slots:
        if not 0 <= band < bands:
            raise MeasureError(f"step table: band {band} outside 0..{bands - 1}")
        inside = [p for p in found if p[0] < end and p[1] > start]
        if not inside:
            continue
        if len(inside) > 1:
            raise MeasureError(f"step table: {len(inside)} pulses in the slot at {start * 1e9:.3f} ns")
        p_start, p_end, up = inside[0]
        if p_start < start or p_end > end - lead:
            raise MeasureError(f"step table: the pulse at {p_start * 1e9:.3f} ns runs over its slot's edge")
        name = f"{'up' if up else 'dn'}_{'turbo' if turbo_at(p_start) else 'fine'}_mv"
        if table[name][band] is not None:
            raise MeasureError(f"step table: {name} in band {band} measured twice")
        dv = pump_step(t, vctrl, start - lead, end - lead, drift) * 1e3
        if (dv if up else -dv) <= 0:
            raise MeasureError(f"step table: {name} in band {band} moved VCTRL by {dv:+.4f} mV, the wrong way")
        table[name][band] = abs(dv)
        placed += 1
    if placed != len(found):
        raise MeasureError(f"step table: {len(found) - placed} of {len(found)} pulses lie outside every slot")
    missing = [f"{name}[{b}]" for name, row in table.items() for b, x in enumerate(row) if x is None]
    if missing:
        raise MeasureError(f"step table: no pulse for {', '.join(missing)}")
    return table


def idle_overlaps(pulse_list, idle_slots):
    """(pulse start, slot start) of every pulse that overlaps one of the idle slots."""
    return [(ps, s) for ps, pe in pulse_list for s, e in idle_slots if ps < e and pe > s]


def busy(t, v, level, windows):
    """The (start, end) windows in which a logic waveform is above `level` at any point."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or len(t) < 2 or not np.all(np.isfinite(v)):
        raise MeasureError("busy: time and value columns must match and be finite")
    out = []
    for start, end in windows:
        if not t[0] <= start < end <= t[-1]:
            raise MeasureError(f"busy: window at {start * 1e9:.3f} ns lies outside the run")
        inside = v[(t > start) & (t < end)]
        if max(np.interp(start, t, v), np.interp(end, t, v), inside.max(initial=-np.inf)) > level:
            out.append((start, end))
    return out


def outside_slots(times, idle_slots):
    """Times (control changes) that lie in none of the idle slots."""
    return [x for x in times if not any(s <= x <= e for s, e in idle_slots)]


# LATCH

def latch_decisions(t, clk, en, done, q, vdd, period):
    """(clock edge, late) of each latch evaluation: every rising clock edge with EN high must give one DONE
    within half a period, and every edge with EN low none. Q is read halfway from DONE to the clock's fall;
    Q high means the reference was high at the edge, so the clock was late."""
    t = np.asarray(t, float)
    waves = [np.asarray(w, float) for w in (clk, en, done, q)]
    if t.ndim != 1 or len(t) < 2 or any(w.shape != t.shape or not np.all(np.isfinite(w)) for w in waves):
        raise MeasureError("latch: the waveforms must be finite columns of one run")
    clk, en, done, q = waves
    edges = crossings(t, clk, vdd / 2)
    dones = crossings(t, done, vdd / 2)
    out = []
    for edge in edges:
        mine = dones[(dones > edge) & (dones < edge + period / 2)]
        if np.interp(edge, t, en) > vdd / 2:
            if len(mine) != 1:
                raise MeasureError(f"latch: {len(mine)} DONE edges after the enabled edge at {edge * 1e9:.3f} ns")
            late = np.interp((mine[0] + edge + period / 2) / 2, t, q) > vdd / 2
            out.append((float(edge), bool(late)))
        elif len(mine):
            raise MeasureError(f"latch: DONE rose after the edge at {edge * 1e9:.3f} ns with EN low")
    if not out:
        raise MeasureError("latch: no evaluation in the run")
    return out


def switch_point(offsets, late):
    """Clock-minus-reference time at which one monotonic sweep of latch decisions turns: early to late as
    the offset rises, late to early as it falls. The midpoint of the two offsets either side of the turn."""
    x, d = np.asarray(offsets, float), np.asarray(late, bool)
    if x.ndim != 1 or len(x) < 2 or d.shape != x.shape or not np.all(np.isfinite(x)):
        raise MeasureError("switch point: needs two or more finite offsets, a decision each")
    if np.all(np.diff(x) > 0):
        rising = True
    elif np.all(np.diff(x) < 0):
        rising = False
    else:
        raise MeasureError("switch point: the offsets are not one monotonic sweep")
    turns = np.nonzero(d[1:] != d[:-1])[0]
    if len(turns) != 1 or d[0] == rising:
        order = "early to late" if rising else "late to early"
        raise MeasureError(f"switch point: decisions {d.astype(int).tolist()} are not one turn {order}")
    k = turns[0]
    return float((x[k] + x[k + 1]) / 2)


def latch_sweeps(offsets, late):
    """(rising, falling) switch points of a sweep that rises to its highest offset and falls back; the
    highest offset's decision belongs to both."""
    x = np.asarray(offsets, float)
    if x.ndim != 1 or len(x) < 4 or not np.all(np.isfinite(x)):
        raise MeasureError("latch sweeps: needs four or more finite offsets")
    top = int(x.argmax())
    late = list(late)
    if len(late) != len(x):
        raise MeasureError("latch sweeps: one decision for each offset")
    return switch_point(x[:top + 1], late[:top + 1]), switch_point(x[top:], late[top:])


# COMPARE

def step_response(times, errors, t_step, period, count):
    """(error before, errors of updates 1..count) around a reference step at t_step: update 1 is the first
    sampled edge more than half a period after the step."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    if times.shape != errors.shape or times.ndim != 1 or not np.all(np.isfinite(errors)):
        raise MeasureError("step response: one finite error for each sampled edge")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("step response: sampled edges out of order")
    after = np.nonzero(times > t_step + period / 2)[0]
    if len(after) < count or after[0] == 0:
        raise MeasureError(f"step response: {len(after)} sampled edges after the step at "
                           f"{t_step * 1e9:.3f} ns and {int(after[0] == 0) if len(after) else 0} before it; "
                           f"{count} after and one before needed")
    first = after[0]
    return float(errors[first - 1]), errors[first:first + count]


def worst_rate_error(pairs):
    """Largest rate_error_pct over (model, transistor) rate pairs."""
    pairs = list(pairs)
    if not pairs:
        raise MeasureError("rate error: no rates to compare")
    return max(rate_error_pct(m, tr) for m, tr in pairs)


# ALPHA

def pulse_edge(far_edges, pulse_start, lag_max):
    """Index of the far-end edge whose decision made a pump pulse: the last edge before the pulse, which
    must lie within lag_max of it."""
    far = np.asarray(far_edges, float)
    if far.ndim != 1 or not len(far) or np.any(np.diff(far) <= 0):
        raise MeasureError("pulse edge: far-end edges missing or out of order")
    before = np.nonzero(far < pulse_start)[0]
    if not len(before) or pulse_start - far[before[-1]] > lag_max:
        raise MeasureError(f"pulse edge: no far-end edge within {lag_max * 1e12:.0f} ps before the pulse "
                           f"at {pulse_start * 1e9:.3f} ns")
    return int(before[-1])


def single_pulse(t, upp, dnp, vdd):
    """(start, width, 0-100 % edge) of the one UP pulse of a run with no DOWN pulse."""
    ups, downs = pulses(t, upp, vdd / 2), pulses(t, dnp, vdd / 2)
    if len(ups) != 1 or downs:
        raise MeasureError(f"single pulse: {len(ups)} UP and {len(downs)} DOWN pulses, 1 and 0 expected")
    start, end = ups[0]
    r20, r80 = crossings(t, upp, 0.2 * vdd), crossings(t, upp, 0.8 * vdd)
    r20, r80 = r20[r20 <= start], r80[(r80 >= start) & (r80 < end)]
    if not len(r20) or not len(r80):
        raise MeasureError("single pulse: the UP pulse has no full rising edge")
    return start, end - start, float(r80[0] - r20[-1]) / 0.6


__all__ = ["MeasureError", "read_columns", "wrap", "least_squares_rate", "rate_error_pct", "edge_errors", "sampled_edges",
           "path_delays", "drift_rate", "pump_step", "log_poly_table", "alpha", "crossing",
           "crossings", "clamp_trips", "pulses", "changes", "step_table", "idle_overlaps", "outside_slots", "busy",
           "latch_decisions", "switch_point", "latch_sweeps", "step_response", "worst_rate_error",
           "pulse_edge", "single_pulse"]
