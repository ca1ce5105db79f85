"""Preset band and VPRE for a transistor loop run, by the search rule, from a short forward-path run.

pick(corner, fref, folder) -> (band, vpre_v, lock_v)
lock_point(corner, fref, folder, step) -> (band, lock_v), the same pick from only the runs the rule reads

  band    the band the search of architecture §3 picks at this corner and period: each band's delay at the
          search level read from a first edge; the highest early band before the first late one after it,
          or the band above it where the picked band tops out short of the period at the upper trip (the
          acquisition's retry); between the top of tuning and the upper trip the acquisition goes on.
          Only band 0 presets and climbs (line.search_level: the lower trip, the climb's latency and N_H
          fine steps), and the logic reads every later band at that same VCTRL with the pump off
  lock_v  VCTRL where that band's delay equals the period
  vpre_v  VCTRL where the delay is START_PS short of the period, so the loop starts with its far end
          early and must add delay, as after acquisition; at least the lower clamp

The search level's measurement (bias sweep, clamp trips, one pump step run), then two ngspice runs in
`folder` (eleven or twelve first-edge transients), and a third for the retry's band. A period no band
reads early at, or a lock point outside the band the loop ends in, raises PresetError: the run has no preset, and no other
condition's preset stands in for it.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import line  # noqa: E402
import pumpmeas  # noqa: E402

START_PS = 25.0      # start error, far end early
CURVE_POINTS = 4     # picked band's tuning curve, lower to upper end of the window
STEP = "1p"          # first-edge delays within about 0.1 ps of the line bench's 0.5 ps steps


class PresetError(RuntimeError):
    pass


def choose(d_search, curve_v, curve_d, period_ps, start_ps=START_PS):
    """The rule without the simulator: band from the delays at the search level, then lock_v and vpre_v on
    the picked band's curve (VCTRL rising, delays in ps). Returns (band, vpre_v, lock_v)."""
    band = line.search(d_search, period_ps)
    if band is None:
        raise PresetError(f"no band reads early at {period_ps:.1f} ps: {np.round(d_search, 1).tolist()}")
    return (band,) + on_curve(band, curve_v, curve_d, period_ps, start_ps)


def on_curve(band, curve_v, curve_d, period_ps, start_ps=START_PS):
    """(vpre_v, lock_v) on band `band`'s curve."""
    lock_v = line.curve_point(curve_v, curve_d, period_ps)
    if lock_v is None:
        raise PresetError(f"lock point outside band {band}: {curve_d[0]:.1f} to {curve_d[-1]:.1f} ps "
                          f"against {period_ps:.1f} ps")
    vpre_v = line.curve_point(curve_v, curve_d, period_ps - start_ps)
    if vpre_v is None:   # lock point within START_PS of the curve's low end: start from its bottom
        vpre_v = float(curve_v[0])
    return vpre_v, lock_v


def above_top(corner, folder, band, volts, delays, period_ps, step=STEP, name="preset"):
    """The picked band's curve carried on from the top of tuning to the upper trip, where the pump stops
    the acquisition's UP steps, up to the first point past the period or the first with no far-end edge."""
    print(f"# band {band} tops at {delays[-1]:.1f} ps at the top of tuning, short of {period_ps:.1f} ps: the "
          "acquisition goes on up to the upper trip", flush=True)
    volts, delays = list(volts), list(delays)
    upper = pumpmeas.clamp_levels(corner.vdd).vhi
    for k, v in enumerate(np.linspace(volts[-1], upper, CURVE_POINTS)[1:]):
        d = line.step_runs(corner, folder, [(band, float(v))], 3e-9, f"{name}_above{k}", step)[(band, float(v))][0]
        if d is None:
            break
        volts.append(float(v))
        delays.append(d)
        if d >= period_ps:
            break
    return volts, delays


def short_of_period(band, curve_d, period_ps):
    """True where the picked band tops out short of the period up to the upper trip. The logic's
    acquisition then never reads late there, and after ACQ_LIMIT updates it presets, climbs and acquires
    once more in the band above, so that band is where the loop locks."""
    if curve_d[-1] >= period_ps or band + 1 >= pumpmeas.BANDS:
        return False
    print(f"# band {band} tops at {curve_d[-1]:.1f} ps, short of {period_ps:.1f} ps: the acquisition retries "
          f"in band {band + 1}", flush=True)
    return True


def search_points(found):
    """(band, VCTRL) of every band's read: band 0's search level (`found`, a searchlevel.Level), where the
    logic reads each later band as well."""
    return [(band, float(found.volts[0])) for band in range(pumpmeas.BANDS)]


def band_curve(corner, folder, period_ps, search_step, curve_step, name="preset", found=None):
    """The band the search rule picks at `period_ps` from first-edge reads at the search level (`found`, a
    searchlevel.Level, measured if not given), and that band's tuning over the window: (band, d_search,
    volts, delays), delays in ps."""
    floor, top = line.clamp_range(corner)
    found = found or line.search_level(corner, folder)
    levels = search_points(found)

    reads = line.step_runs(corner, folder, levels, 3e-9, f"{name}_search", search_step)
    if any(d is None for d, _ in reads.values()):
        raise PresetError("no far-end edge in the search-level runs")
    d_search = [reads[p][0] for p in levels]
    band = line.search(d_search, period_ps)
    if band is None:
        raise PresetError(f"no band reads early at {period_ps:.1f} ps: {np.round(d_search, 1).tolist()}")

    volts = [float(v) for v in np.linspace(floor, top, CURVE_POINTS)]
    runs = line.step_runs(corner, folder, [(band, v) for v in volts if (band, v) not in reads], 3e-9,
                          f"{name}_curve", curve_step)
    runs |= {p: r for p, r in reads.items() if p[0] == band}
    if any(runs[(band, v)][0] is None for v in volts):
        raise PresetError(f"no far-end edge on band {band}'s curve")
    return band, d_search, volts, [runs[(band, v)][0] for v in volts]


def follow_acquisition(corner, folder, band, volts, delays, period_ps, step=STEP, name="preset"):
    """(band, volts, delays) of the band the acquisition locks in, from the picked band's curve over the
    window: that band's curve on to the upper trip where it tops out short of the period, else the band
    above over the window (the retry)."""
    if delays[-1] >= period_ps:
        return band, volts, delays
    above_v, above_d = above_top(corner, folder, band, volts, delays, period_ps, step, name)
    if not short_of_period(band, above_d, period_ps):
        return band, above_v, above_d
    band += 1
    runs = line.step_runs(corner, folder, [(band, v) for v in volts], 3e-9, f"{name}_retry", step)
    if any(runs[(band, v)][0] is None for v in volts):
        raise PresetError(f"no far-end edge on band {band}'s curve")
    return band, list(volts), [runs[(band, v)][0] for v in volts]


def pick(corner, fref, folder, start_ps=START_PS, found=None):
    """(band, vpre_v, lock_v) for `corner` (sim.Corner) at reference frequency `fref` (Hz), VPRE `start_ps`
    short of the lock point."""
    period_ps = 1e12 / fref
    band, d_search, volts, delays = band_curve(corner, folder, period_ps, STEP, STEP, found=found)
    band, volts, delays = follow_acquisition(corner, folder, band, volts, delays, period_ps)
    vpre_v, lock_v = on_curve(band, volts, delays, period_ps, start_ps)
    return band, vpre_v, lock_v


def lock_point(c, fref, folder, step=STEP, found=None):
    """(band, lock_v) as pick finds them, from the same first edges and the same curve points, with
    only the runs that the rule reads: bands from 0 up to the first late band after an early one, a band's
    read stopped once it is late, and the picked band's curve from the floor up to the first point past
    the period."""
    period_ps = 1e12 / fref
    floor, top = line.clamp_range(c)
    found = found or line.search_level(c, folder)
    tref = line.T0 + c.params["ref_t2080"] / 0.6 / 2

    # SEARCH LEVEL, BAND BY BAND
    # A read with no far-end edge by late_at is late, since the rule needs its delay only below T.
    late_at = tref + (period_ps + 10.0) * 1e-12
    reads, d_search = {}, []
    for b, v in search_points(found):
        reads[b] = line.step_runs(c, folder, [(b, v)], late_at, f"pick_band{b}", step)[(b, v)][0]
        d_search.append(np.inf if reads[b] is None else reads[b])
        if line.search(d_search, period_ps) is not None and not period_ps / 2 < d_search[-1] < period_ps:
            break
    band = line.search(d_search, period_ps)
    if band is None:
        raise PresetError(f"no band reads early at {period_ps:.1f} ps: {np.round(d_search, 1).tolist()}")

    # PICKED BAND, FLOOR UP
    volts = [float(v) for v in np.linspace(floor, top, CURVE_POINTS)]
    delays = []
    for k, v in enumerate(volts):
        d = reads[band] if v == found.volts[0] else None
        if d is None:
            d = line.step_runs(c, folder, [(band, v)], 3e-9, f"pick_curve{k}", step)[(band, v)][0]
        if d is None:
            raise PresetError(f"no far-end edge on band {band}'s curve")
        delays.append(d)
        if d >= period_ps:
            break
    band, volts, delays = follow_acquisition(c, folder, band, volts[:len(delays)], delays, period_ps, step, "pick")
    lock_v = line.curve_point(volts, delays, period_ps)
    if lock_v is None:
        raise PresetError(f"lock point outside band {band}: {delays[0]:.1f} to {delays[-1]:.1f} ps "
                                 f"against {period_ps:.1f} ps")
    return band, lock_v
