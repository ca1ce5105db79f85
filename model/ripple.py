import json
import math
from pathlib import Path

from .lockrun import frequency_rows

RIPPLE_PP_MV = 20.0
RIPPLE_HZ = 50e6
RIPPLE_US = 2.0             # ripple run after the first lock


class Ripple:
    """Supply ripple on the model's forward delay: the fitted delay sensitivity to VDD times the ripple,
    moved on by one update's time at every update once attached."""

    def __init__(self, sens_ps_per_mv, pp_mv=RIPPLE_PP_MV, hz=RIPPLE_HZ):
        if not math.isfinite(sens_ps_per_mv):
            raise ValueError(f"ripple sensitivity {sens_ps_per_mv!r} is not a number")
        self.sens_ps_per_mv = float(sens_ps_per_mv)
        self.pp_mv, self.hz = float(pp_mv), float(hz)
        self.t = 0.0

    def delay_ps(self, t):
        return self.sens_ps_per_mv * self.pp_mv / 2 * math.sin(2 * math.pi * self.hz * t)

    def attach(self, loop):
        """Wrap loop.update so that each update sees the ripple at its own time. The harness calls
        update four times a CLK_L cycle, so a drift set once a cycle would sample 50 MHz only four times."""
        update = loop.update

        def rippled(*args, **kwargs):
            loop.extra_delay_ps = self.delay_ps(self.t)
            self.t += kwargs.get("dt_s") or 4 * loop.period_s
            return update(*args, **kwargs)

        loop.update = rippled
        return loop


def loss_of_lock_events(locked):
    """Falls of LOCKED in a series of samples that starts in lock; an unknown sample fails."""
    if not locked or any(s not in (0, 1) for s in locked):
        raise ValueError(f"LOCKED samples missing or unknown: {list(locked)[:8]}")
    if locked[0] != 1:
        raise ValueError("the series does not start in lock")
    return sum(1 for a, b in zip(locked, locked[1:]) if a == 1 and b == 0)


def sensitivity(fits, fref):
    """The forward delay's sensitivity to VDD at `fref` (ps/mV), from the fits' supply section."""
    part = fits.get("supply") if isinstance(fits, dict) else None
    if not isinstance(part, dict):
        raise ValueError("fits: section 'supply' missing")
    frefs, sens = part.get("fref_hz"), part.get("sens_ps_per_mv")
    if not isinstance(frefs, list) or not isinstance(sens, list) or len(frefs) != len(sens):
        raise ValueError("fits.supply: fref_hz and sens_ps_per_mv must be lists of one length")
    for f, value in zip(frefs, sens):
        if isinstance(f, (int, float)) and abs(f - fref) < 1.0:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"fits.supply: sensitivity {value!r} at {fref / 1e9:g} GHz is not a number")
            return float(value)
    raise ValueError(f"fits.supply: no sensitivity at {fref / 1e9:g} GHz")


def ripple_runs(fits_path, frefs, workdir, sources=None, toplevel="dll_logic"):
    """Lock from reset, then RIPPLE_US of ripple at the fits' sensitivity, model and RTL in one run, at
    each reference frequency. A frequency with no row gets one saying why."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / "ripple_runs.json"
    env = {"RIPPLE_FITS": str(Path(fits_path).resolve()), "RIPPLE_FREFS": json.dumps([float(f) for f in frefs]),
           "RIPPLE_OUT": str(out.resolve())}
    return frequency_rows("ripple_cases", env, out, frefs, workdir, sources, toplevel, {"locked": False})
