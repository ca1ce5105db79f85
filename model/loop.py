import math

import numpy as np

from .fits import validate

SETTLED_MV = 0.1        # preset_settle_ns is the time to come within this of VPRE, starting from VDD
LEAK_UPDATE_S = 4 / 2.4e9   # leak_mv_per_update is quoted per update at the longest period


def wrap_ps(value, period_ps):
    """Fold a phase into (-T/2, T/2]."""
    folded = math.fmod(value + period_ps / 2, period_ps)
    if folded <= 0:
        folded += period_ps
    return folded - period_ps / 2


class Loop:
    """The loop sampled once an update (four reference cycles), with V the loop capacitor's VCTRL."""

    def __init__(self, fits, period_s, alpha=None, v=None):
        validate(fits)
        self.fits = fits
        self.period_s = float(period_s)
        self.alpha = float(fits["alpha"] if alpha is None else alpha)
        if not 0 < self.alpha <= 1:
            raise ValueError(f"alpha {self.alpha} outside (0, 1]")
        self.offset_ps = float(fits["offset_ps"])
        self.bands = fits["bands"]

        line, pump = fits["line"], fits["pump"]
        self._line_v = np.asarray(line["vctrl_v"], float)
        self._delay = np.asarray(line["delay_ps"], float)
        self._pump_v = np.asarray(pump["vctrl_v"], float)
        self._steps = {(up, turbo): np.asarray(pump[f"{'up' if up else 'dn'}_{'turbo' if turbo else 'fine'}_mv"],
                                               float) * 1e-3
                       for up in (True, False) for turbo in (True, False)}
        self._leak = np.asarray(pump["leak_mv_per_update"], float) * 1e-3
        self.clamp_lo = float(pump["clamp_lo_v"])
        self.clamp_hi = float(pump["clamp_hi_v"])
        self.vpre = float(pump["vpre_v"])
        vdd = float(fits["vdd"])
        swing = max(abs(vdd - self.vpre), 2 * SETTLED_MV * 1e-3)
        self.preset_tau_s = pump["preset_settle_ns"] * 1e-9 / math.log(swing / (SETTLED_MV * 1e-3))
        curve = pump.get("preset_curve")
        if curve:
            # VCTRL falls the same way from wherever it starts on the measured fall from VDD
            self._preset_t = np.asarray(curve["t_ns"], float) * 1e-9
            self._preset_v = np.minimum.accumulate(np.asarray(curve["vctrl_v"], float))
        else:
            self._preset_t = self._preset_v = None

        # power-up: the loop capacitor is tied to VDD
        self.v = vdd if v is None else float(v)
        self.band = 0
        self.extra_delay_ps = 0.0       # forward-path drift added by a testbench
        self._pending = 0.0             # (1 - alpha) of the last step, felt at the next update
        self.last_step_v = 0.0
        self.updates = 0

    # LINE
    def delay_ps(self, band=None, v=None):
        band = self.band if band is None else band
        v = self.v if v is None else v
        if not 0 <= band < self.bands:
            raise ValueError(f"band {band} outside 0..{self.bands - 1}")
        grid, row = self._line_v, self._delay[band]
        # linear beyond the ends of the fitted grid
        if v < grid[0]:
            delay = row[0] + (v - grid[0]) * (row[1] - row[0]) / (grid[1] - grid[0])
        elif v > grid[-1]:
            delay = row[-1] + (v - grid[-1]) * (row[-1] - row[-2]) / (grid[-1] - grid[-2])
        else:
            delay = np.interp(v, grid, row)
        return float(delay) + self.extra_delay_ps

    def phase_ps(self):
        return self.delay_ps() - self.period_s * 1e12

    def late(self):
        return wrap_ps(self.phase_ps() + self.offset_ps, self.period_s * 1e12) > 0

    # PUMP
    def step_v(self, up, turbo, band=None, v=None):
        band = self.band if band is None else band
        v = self.v if v is None else v
        return float(np.interp(v, self._pump_v, self._steps[(bool(up), bool(turbo))][band]))

    def leak_v(self, dt_s):
        return float(np.interp(self.v, self._pump_v, self._leak)) * dt_s / LEAK_UPDATE_S

    @property
    def clhi(self):
        return self.v >= self.clamp_hi

    @property
    def cllo(self):
        return self.v <= self.clamp_lo

    # UPDATE
    def update(self, turbo, force_up, pump_en, preset, dt_s=None):
        """One update; returns the raw decision (True = late), which FORCE_UP does not change."""
        dt_s = 4 * self.period_s if dt_s is None else dt_s
        late = self.late()
        step = 0.0
        if preset:
            self.v = self.preset_v(dt_s)
            self._pending = 0.0
        else:
            up = bool(force_up) or not late
            if pump_en:
                if up and not self.clhi:
                    step = self.step_v(True, turbo)
                elif not up and not self.cllo:
                    step = -self.step_v(False, turbo)
            self.v += self.alpha * step + self._pending
            self._pending = (1 - self.alpha) * step
            self.v += self.leak_v(dt_s)
        self.last_step_v = step
        self.updates += 1
        return late

    def preset_v(self, dt_s):
        """VCTRL after dt_s of PRESET: along the measured fall from VDD where there is one and VCTRL is on
        it, else exponentially towards VPRE with the time constant of the fitted settling time."""
        t, curve = self._preset_t, self._preset_v
        if t is not None and curve[-1] < self.v <= curve[0]:
            # the curve falls, so np.interp takes it reversed
            start = float(np.interp(self.v, curve[::-1], t[::-1]))
            if start + dt_s <= t[-1]:
                return float(np.interp(start + dt_s, t, curve))
            dt_s -= t[-1] - start
            v = float(curve[-1])
        else:
            v = self.v
        return self.vpre + (v - self.vpre) * math.exp(-dt_s / self.preset_tau_s)

    def drift(self, dt_s):
        """Leakage alone over dt_s, with the reference stopped and no update."""
        self.v += self._pending + self.leak_v(dt_s)
        self._pending = 0.0
