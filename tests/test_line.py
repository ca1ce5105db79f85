import json

import numpy as np
import pytest

from conftest import CASES

import line
import sim

READS = json.loads((CASES / "preset_reads.json").read_text())


def test_search_unequal_reads_in_both_orders():
    T = READS["period_ps"]
    rising = [170.0, 250.0, 330.0, 400.0]
    assert line.search(rising, T) == 1
    assert line.search(rising[::-1], T) == 3


def test_curve_point_interpolates():
    c = READS["curve"]
    assert line.curve_point(c["volts"], c["delays"], READS["period_ps"]) == pytest.approx(c["lock_v"])


def test_curve_point_outside_is_none():
    c = READS["curve"]
    assert line.curve_point(c["volts"], c["delays"], 450.0) is None
    assert line.curve_point(c["volts"], c["delays"], 200.0) is None


def test_curve_point_not_monotonic_raises():
    with pytest.raises(ValueError):
        line.curve_point([0.3, 0.35, 0.4], [250.0, 240.0, 300.0], 260.0)


def test_rising_crossings_of_a_known_ramp():
    d = np.loadtxt(CASES / "loop_ramp.csv", delimiter=",", comments="#")
    assert np.allclose(line.rising_crossings(d[:, 0], d[:, 1], 0.35), [105e-12, 505e-12])


def test_settled_delay_matches_its_reference_edge():
    T = 312.5e-12
    ref = 50e-12 + T * np.arange(3)
    far = ref + 700e-12 + np.array([0.0, 2e-12, 3e-12])
    assert line.settled_delay(far, ref, 2, 700e-12, T) == pytest.approx(703e-12)


def test_settled_delay_lost_edge_raises():
    T = 312.5e-12
    ref = 50e-12 + T * np.arange(3)
    far = ref[:2] + 700e-12
    with pytest.raises(ValueError):
        line.settled_delay(far, ref, 2, 700e-12, T)


# PASSING A CLOCK
VDD = 0.7
T = 312.5e-12


def square(t, period, first, lo=0.0, hi=VDD, edge=15e-12, stop=None):
    """A far end with rising edges at first + k period (0-100 % linear edges), high for half a period,
    held low after `stop`."""
    phase = np.mod(t - first, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    y = lo + (hi - lo) * (rise - fall)
    y[t < first] = lo
    if stop is not None:
        y[t >= stop] = lo
    return y


TIME = np.arange(0, 3e-9, 1e-12)


def test_full_swing_edges_of_a_known_clock():
    y = square(TIME, T, 100e-12)
    edges = line.full_swing_edges(TIME, y, VDD)
    assert np.allclose(edges[:3], 100e-12 + 7.5e-12 + T * np.arange(3), atol=0.2e-12)


def test_live_clock_passes():
    assert line.passes_clock(TIME, square(TIME, T, 100e-12), VDD, T, 2.9e-9)


def test_dead_clock_fails():
    assert not line.passes_clock(TIME, square(TIME, T, 100e-12, lo=0.25, hi=0.45), VDD, T, 2.9e-9)
    assert not line.passes_clock(TIME, np.zeros_like(TIME), VDD, T, 2.9e-9)


def test_clock_that_dies_part_way_fails():
    y = square(TIME, T, 100e-12, stop=2.4e-9)
    assert line.passes_clock(TIME, y, VDD, T, 2.3e-9)
    assert not line.passes_clock(TIME, y, VDD, T, 2.9e-9)


def test_missing_edge_fails():
    y = square(TIME, T, 100e-12)
    missing = (TIME > 100e-12 + 6 * T - 5e-12) & (TIME < 100e-12 + 7 * T - 5e-12)
    y[missing] = 0.0
    assert not line.passes_clock(TIME, y, VDD, T, 100e-12 + 8.5 * T)


def test_two_edges_in_three_periods_fail():
    # edges 0.93 and 1.09 periods apart with the window's ends inside 1.25 periods: one edge is missing
    start = 1.5e-9
    edges = start + np.array([-1.2, 0.93, 2.02]) * T
    y = np.zeros_like(TIME)
    for e in edges:
        y[(TIME >= e) & (TIME < e + T / 2)] = VDD
    assert len(line.full_swing_edges(TIME, y, VDD)) == 3
    assert not line.passes_clock(TIME, y, VDD, T, start + 3 * T)


def test_half_swing_edge_fails():
    y = square(TIME, T, 100e-12)
    one = (TIME > 100e-12 + 6 * T - 5e-12) & (TIME < 100e-12 + 7 * T - 5e-12)
    y[one] *= 0.8
    assert not line.passes_clock(TIME, y, VDD, T, 100e-12 + 8.5 * T)


def test_clock_at_the_wrong_period_fails():
    assert not line.passes_clock(TIME, square(TIME, 2 * T, 100e-12), VDD, T, 2.9e-9)
    assert not line.passes_clock(TIME, square(TIME, T / 2, 100e-12), VDD, T, 2.9e-9)
    assert not line.passes_clock(TIME, square(TIME, 416.7e-12, 100e-12), VDD, T, 2.9e-9)


def test_window_outside_the_waveform_raises():
    with pytest.raises(ValueError):
        line.passes_clock(TIME, square(TIME, T, 100e-12), VDD, T, 3.5e-9)
    with pytest.raises(ValueError):
        line.passes_clock(TIME, square(TIME, T, 100e-12), VDD, T, 0.5e-9)


def test_garbled_waveform_raises():
    y = square(TIME, T, 100e-12)
    y[1000] = np.nan
    with pytest.raises(ValueError):
        line.passes_clock(TIME, y, VDD, T, 2.9e-9)
    with pytest.raises(ValueError):
        line.passes_clock(TIME[::-1], y, VDD, T, 2.9e-9)


def test_read_far_garbled_or_missing_raises(tmp_path):
    with pytest.raises(ValueError):
        line.read_far(CASES / "line_far_garbled.txt")
    with pytest.raises(FileNotFoundError):
        line.read_far(tmp_path / "none.dat")


def test_read_far_then_passes(tmp_path):
    path = tmp_path / "far.dat"
    y = square(TIME, T, 100e-12)
    np.savetxt(path, np.column_stack((TIME, y)), header="time v(far)", comments="")
    t, far = line.read_far(path)
    assert line.passes_clock(t, far, VDD, T, 2.9e-9)


def test_clock_pwl_runs_both_periods():
    vp, vn, edges = line.clock_pwl(0.15, 0.55, 40e-12, 40e-12, [(T, 3), (416.7e-12, 2)])
    assert np.allclose(np.diff(edges), [T, T, T, 416.7e-12])
    assert edges[0] == pytest.approx(60e-12)
    first = [float(x) for x in vp[4:-1].split()[:6]]
    assert first == pytest.approx([0.0, 0.15, 40e-12, 0.15, 80e-12, 0.55])
    assert [float(x) for x in vn[4:-1].split()[:6]] == pytest.approx([0.0, 0.55, 40e-12, 0.55, 80e-12, 0.15])


def test_clock_pwl_edges_too_slow_raise():
    with pytest.raises(ValueError):
        line.clock_pwl(0.15, 0.55, 40e-12, 200e-12, [(T, 3)])


# DEAD-LEVEL SEARCH
def run_bisection(count, threshold):
    search = line.Bisection(count)
    calls = []
    while (k := search.next()) is not None:
        calls.append(k)
        search.record(k, k <= threshold)
    return search.result(), calls


@pytest.mark.parametrize("threshold", [0, 1, 17, 55, 56])
def test_bisection_finds_the_highest_passing_level(threshold):
    found, calls = run_bisection(57, threshold)
    assert found == threshold
    assert calls[0] == 56
    assert len(calls) <= 8


def test_bisection_top_passing_takes_one_run():
    assert run_bisection(57, 56)[1] == [56]


def test_bisection_bottom_failing_raises():
    with pytest.raises(ValueError):
        run_bisection(57, -1)


def test_dead_grid_spans_window_and_vdd():
    c = sim.Corner("ss_0v665_105c", temp=0)
    grid = line.dead_grid(c)
    floor, top = line.clamp_range(c)
    assert grid[0] == pytest.approx(floor)
    assert grid[-1] == pytest.approx(c.vdd)
    assert top in grid
    assert max(np.diff(grid)) <= line.DEAD_GRID + 1e-12
    assert min(np.diff(grid)) > 0


def test_dead_margin_takes_the_lowest_band_in_both_orders():
    levels = {0: 0.70, 1: 0.70, 2: 0.50, 3: 0.62}
    trip = 0.48
    expected = (0.50 - 0.48 - line.TRIP_3SIGMA) * 1e3
    assert line.dead_margin_mv(levels, trip) == pytest.approx(expected)
    reordered = dict(zip(levels, list(levels.values())[::-1]))
    assert line.dead_margin_mv(reordered, trip) == pytest.approx(expected)
    with pytest.raises(ValueError):
        line.dead_margin_mv({}, trip)


def test_vdd_dead_bands_counts_either_period():
    assert line.vdd_dead_bands({0: (True, True), 1: (True, False), 2: (False, True), 3: (False, False)}) == 3
    assert line.vdd_dead_bands({0: (True, True), 1: (True, True)}) == 0
    with pytest.raises(ValueError):
        line.vdd_dead_bands({})


# MISMATCH RUN
CELLS = (CASES / "duty_cells.spice").read_text()


def test_seed_copies_draw_per_instance():
    text, names = line.seed_copies(CELLS, 3)
    stages = [f"dstage_s3_x{k}" for k in range(1, 12)]
    for name in stages + ["rbias_s3_xbias", "rx_s3", "vcdl_s3"]:
        assert f".subckt {name} " in text
    assert names == {"rx": "rx_s3", "vcdl": "vcdl_s3", "rbias": "rbias_s3_xbias"}
    bodies = [text.split(f".subckt {name} ")[1].split(".ends")[0] for name in stages[:2]]
    draws = [[w for w in body.split() if w.startswith("delvtrand=")] for body in bodies]
    assert draws[0] and draws[0] != draws[1]
    assert line.seed_copies(CELLS, 3)[0] == text
    assert line.seed_copies(CELLS, 4)[0] != text


def test_vctrl_for_maps_vbp_back():
    vctrl = np.linspace(0.2, 0.7, 51)
    vbp = vctrl + 0.012
    assert line.vctrl_for(vctrl, vbp, 0.312) == pytest.approx(0.300)
    with pytest.raises(ValueError):
        line.vctrl_for(vctrl, vbp, 0.1)
    folded = np.concatenate((vbp[:30], vbp[29::-1][:21]))
    with pytest.raises(ValueError):
        line.vctrl_for(vctrl, folded, 0.45)


def test_dead_levels_bisects_every_band_side_by_side(monkeypatch):
    c = sim.Corner("tt_0v70_25c", temp=0)
    grid = line.dead_grid(c)
    limits = {0: c.vdd, 1: grid[37], 2: grid[12], 3: grid[0]}   # highest passing level of each band
    runs = []

    def fake(corner, folder, points, lead, name, copies=None):
        runs.append(points)
        return {(b, v): (v <= limits[b] + 1e-9, v <= limits[b] + 1e-9 or b == 2) for b, v in points}

    monkeypatch.setattr(line, "dead_runs", fake)
    levels, at_vdd = line.dead_levels(c, "unused", 150e-12)
    assert levels == pytest.approx(limits)
    assert at_vdd[0] == (True, True) and at_vdd[2] == (False, True)
    assert line.vdd_dead_bands(at_vdd) == 3
    assert runs[0] == [(b, c.vdd) for b in range(line.BANDS)]
    assert all(b != 0 for points in runs[1:] for b, _ in points)
    assert len(runs) <= 9


def test_dead_levels_band_dead_at_the_floor_raises(monkeypatch):
    c = sim.Corner("tt_0v70_25c", temp=0)
    monkeypatch.setattr(line, "dead_runs", lambda corner, folder, points, lead, name, copies=None:
                        {p: (p[0] != 1, True) for p in points})
    with pytest.raises(ValueError):
        line.dead_levels(c, "unused", 150e-12)
