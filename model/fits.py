import json
import math
import re
from pathlib import Path

PUMP_STEPS = ("up_fine_mv", "dn_fine_mv", "up_turbo_mv", "dn_turbo_mv")


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where}: not a finite number ({value!r})")
    return float(value)


def _grid(values, where):
    if not isinstance(values, list) or len(values) < 2:
        raise ValueError(f"{where}: needs a list of at least two voltages")
    grid = [_number(v, where) for v in values]
    if any(b <= a for a, b in zip(grid, grid[1:])):
        raise ValueError(f"{where}: not ascending")
    return grid


def _table(rows, bands, length, where, positive=False):
    if not isinstance(rows, list) or len(rows) != bands:
        raise ValueError(f"{where}: needs one row for each of {bands} bands")
    for band, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != length:
            raise ValueError(f"{where}[{band}]: needs {length} values, one for each VCTRL point")
        for value in row:
            if _number(value, f"{where}[{band}]") <= 0 and positive:
                raise ValueError(f"{where}[{band}]: step magnitudes must be > 0")
    return rows


def _section(fits, name):
    part = fits.get(name)
    if not isinstance(part, dict):
        raise ValueError(f"fits: section '{name}' missing")
    return part


def _key(part, key, where):
    if key not in part:
        raise ValueError(f"{where}: '{key}' missing")
    return part[key]


def validate(fits):
    """Check a fits dictionary; raise ValueError on anything missing or out of shape."""
    if not isinstance(fits, dict):
        raise ValueError("fits: not a JSON object")
    for key in ("generator", "corner", "vdd", "temp", "bands", "line", "pump", "alpha", "offset_ps",
                "updates_per_clk"):
        _key(fits, key, "fits")
    if not isinstance(fits["corner"], str) or not isinstance(fits["generator"], str):
        raise ValueError("fits: generator and corner must be strings")
    vdd = _number(fits["vdd"], "fits.vdd")
    _number(fits["temp"], "fits.temp")
    bands = fits["bands"]
    if isinstance(bands, bool) or not isinstance(bands, int) or bands < 2:
        raise ValueError(f"fits.bands: {bands!r} is not a band count")
    if fits["updates_per_clk"] != 4:
        raise ValueError(f"fits.updates_per_clk: {fits['updates_per_clk']!r}, the logic takes 4")
    alpha = _number(fits["alpha"], "fits.alpha")
    if not 0 < alpha <= 1:
        raise ValueError(f"fits.alpha: {alpha} outside (0, 1]")
    offset = _number(fits["offset_ps"], "fits.offset_ps")
    sides = [key for key in ("offset_rising_ps", "offset_falling_ps") if key in fits]
    if len(sides) == 1:
        raise ValueError(f"fits: {sides[0]} without the other side's offset")
    if sides:
        rising = _number(fits["offset_rising_ps"], "fits.offset_rising_ps")
        falling = _number(fits["offset_falling_ps"], "fits.offset_falling_ps")
        if abs((rising + falling) / 2 - offset) > 0.01:
            raise ValueError(f"fits.offset_ps: {offset} is not the mean of {rising} and {falling}")
    if "commit" in fits:
        commit = fits["commit"]
        if not isinstance(commit, dict) or set(commit) != {"head", "clean"}:
            raise ValueError("fits.commit: needs exactly 'head' and 'clean'")
        if not isinstance(commit["head"], str) or not re.fullmatch(r"[0-9a-f]{40}", commit["head"]):
            raise ValueError(f"fits.commit.head: {commit['head']!r} is not a commit")
        if not isinstance(commit["clean"], bool):
            raise ValueError(f"fits.commit.clean: {commit['clean']!r} is not true or false")

    line = _section(fits, "line")
    grid = _grid(_key(line, "vctrl_v", "line"), "line.vctrl_v")
    delays = _table(_key(line, "delay_ps", "line"), bands, len(grid), "line.delay_ps", positive=True)
    for band, row in enumerate(delays):
        if any(b <= a for a, b in zip(row, row[1:])):
            raise ValueError(f"line.delay_ps[{band}]: delay must rise with VCTRL")

    pump = _section(fits, "pump")
    grid = _grid(_key(pump, "vctrl_v", "pump"), "pump.vctrl_v")
    for name in PUMP_STEPS:
        _table(_key(pump, name, "pump"), bands, len(grid), f"pump.{name}", positive=True)
    leak = _key(pump, "leak_mv_per_update", "pump")
    if not isinstance(leak, list) or len(leak) != len(grid):
        raise ValueError("pump.leak_mv_per_update: needs one value for each VCTRL point")
    for value in leak:
        _number(value, "pump.leak_mv_per_update")
    lo = _number(_key(pump, "clamp_lo_v", "pump"), "pump.clamp_lo_v")
    hi = _number(_key(pump, "clamp_hi_v", "pump"), "pump.clamp_hi_v")
    vpre = _number(_key(pump, "vpre_v", "pump"), "pump.vpre_v")
    settle = _number(_key(pump, "preset_settle_ns", "pump"), "pump.preset_settle_ns")
    if not 0 < lo < hi < vdd:
        raise ValueError(f"pump: clamps {lo} and {hi} V out of order or outside the supply")
    if not 0 < vpre < vdd:
        raise ValueError(f"pump.vpre_v: {vpre} V outside the supply")
    if settle <= 0:
        raise ValueError(f"pump.preset_settle_ns: {settle} must be > 0")
    if "preset_curve" in pump:
        curve = pump["preset_curve"]
        if not isinstance(curve, dict):
            raise ValueError("pump.preset_curve: not an object")
        times = _grid(_key(curve, "t_ns", "pump.preset_curve"), "pump.preset_curve.t_ns")
        levels = _key(curve, "vctrl_v", "pump.preset_curve")
        if not isinstance(levels, list) or len(levels) != len(times):
            raise ValueError("pump.preset_curve.vctrl_v: needs one value for each time")
        for value in levels:
            if not 0 <= _number(value, "pump.preset_curve.vctrl_v") <= vdd * 1.05:
                raise ValueError(f"pump.preset_curve.vctrl_v: {value} V outside the supply")
    return fits


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise ValueError(f"fits file {path}: {exc.strerror or exc}") from exc
    try:
        fits = json.loads(text)
    except json.JSONDecodeError as exc:
        raise ValueError(f"fits file {path}: not JSON ({exc})") from exc
    try:
        return validate(fits)
    except ValueError as exc:
        raise ValueError(f"fits file {path}: {exc}") from exc
