import json

import numpy as np
import pytest

from conftest import CASES

import line
import pumpmeas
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


def test_dead_grid_holds_the_need_level_from_the_trip_to_vdd():
    c = sim.Corner("ss_0v665_105c", temp=0)
    need = pumpmeas.clamp_levels(c.vdd).vhi + line.TRIP_3SIGMA
    grid = line.dead_grid(c)
    floor, _ = line.clamp_range(c)
    assert need in grid
    assert floor <= grid[0] < floor + line.DEAD_GRID
    assert grid[-1] == pytest.approx(c.vdd)
    assert max(np.diff(grid)) <= line.DEAD_GRID + 1e-12
    assert min(np.diff(grid)) > 0
    assert min(abs(v - 0.401) for v in line.dead_grid(c, 0.401)) < 1e-12


def test_bisection_below_the_grid_reads_none():
    search = line.Bisection(9, below=True)
    calls = []
    while (k := search.next()) is not None:
        calls.append(k)
        search.record(k, False)
    assert search.result() is None
    assert calls[0] == 8 and calls[-1] == 0 and len(calls) <= 5


def test_bisection_of_one_failing_level():
    search = line.Bisection(1, below=True)
    search.record(0, False)
    assert search.next() is None and search.result() is None


def test_dead_margin_counts_a_band_under_the_grid_at_the_level_given():
    trip = 0.38
    assert line.dead_margin_mv({0: 0.50, 1: None}, trip, below=0.245) == pytest.approx(
        (0.245 - 0.38 - line.TRIP_3SIGMA) * 1e3)
    with pytest.raises(ValueError):
        line.dead_margin_mv({0: 0.50, 1: None}, trip)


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


def fake_dead(limits, runs, vdd, fail_tmax=()):
    """dead_runs on made-up bands: band b passes at and below limits[b] (None: nowhere); bands in
    fail_tmax pass T_min at VDD but not T_max. Quick runs read T_min alone."""
    def run(corner, folder, points, lead, name, copies=None, quick=False):
        runs.append((list(points), quick))
        out = {}
        for b, v in points:
            ok = limits[b] is not None and v <= limits[b] + 1e-9
            tmin = ok or (b in fail_tmax and v == vdd)
            out[(b, v)] = (False, None) if quick and not tmin else (tmin, ok)
        return out
    return run


def test_dead_levels_bisect_the_heaviest_band_and_check_the_rest_once(monkeypatch):
    c = sim.Corner("tt_0v70_25c", temp=0)
    grid = line.dead_grid(c)
    limits = {0: c.vdd, 1: grid[-2], 2: grid[12], 3: grid[9], 4: grid[8], 5: grid[6], 6: grid[5], 7: grid[4]}
    runs = []
    monkeypatch.setattr(line, "dead_runs", fake_dead(limits, runs, c.vdd, fail_tmax=(1,)))
    levels, bounds, at_vdd = line.dead_levels(c, "unused", 150e-12)
    assert runs[0] == ([(b, c.vdd) for b in range(line.BANDS)], True)
    assert levels[7] == pytest.approx(grid[4]) and levels[0] == pytest.approx(c.vdd)
    assert set(bounds) == {1, 2, 3, 4, 5, 6}
    assert all(bounds[b] == pytest.approx(grid[5]) for b in bounds)
    assert at_vdd[0] == (True, True) and at_vdd[1] == (True, False) and at_vdd[7] == (False, None)
    assert line.vdd_dead_bands(at_vdd) == 7
    assert line.dead_margin_mv(levels | bounds, pumpmeas.clamp_levels(c.vdd).vhi) == pytest.approx(
        (grid[4] - pumpmeas.clamp_levels(c.vdd).vhi - line.TRIP_3SIGMA) * 1e3)
    assert len(runs) <= 1 + 6 + 6


def test_dead_levels_find_a_lighter_band_lower_still(monkeypatch):
    c = sim.Corner("ss_0v665_105c", temp=105)
    grid = line.dead_grid(c)
    limits = {b: grid[10] for b in range(line.BANDS)} | {7: grid[6], 3: grid[2]}
    runs = []
    monkeypatch.setattr(line, "dead_runs", fake_dead(limits, runs, c.vdd))
    levels, bounds, _ = line.dead_levels(c, "unused", 150e-12)
    assert levels[7] == pytest.approx(grid[6]) and levels[3] == pytest.approx(grid[2])
    assert 3 not in bounds and 7 not in bounds
    assert min(list(levels.values()) + list(bounds.values())) == pytest.approx(grid[2])


def test_dead_levels_band_dead_everywhere_reads_none(monkeypatch):
    c = sim.Corner("ss_0v665_105c", temp=0)
    grid = line.dead_grid(c)
    limits = {b: grid[8] for b in range(line.BANDS)} | {7: None}
    runs = []
    monkeypatch.setattr(line, "dead_runs", fake_dead(limits, runs, c.vdd))
    levels, bounds, _ = line.dead_levels(c, "unused", 150e-12)
    assert levels[7] is None
    assert all(bounds[b] == pytest.approx(grid[0]) for b in range(line.BANDS - 1))
    assert line.dead_margin_mv(levels | bounds, 0.38, below=grid[0] - line.DEAD_GRID) < 0


# RUNNING READS
def clock_edges(period, count, delays):
    ref = 40e-12 + period * np.arange(count)
    far = np.array([r + d for r, d in zip(ref, delays) if d is not None])
    return far, ref


def test_running_delay_follows_a_clock_that_settles_more_than_a_quarter_period():
    period = 312.5e-12
    far, ref = clock_edges(period, 3, [700e-12, 610e-12, 605e-12])
    settled, first = line.running_delay(far, ref, period, 2e-9)
    assert first == pytest.approx(700e-12) and settled == pytest.approx(610e-12)


def test_running_delay_lost_edge_reads_none():
    period = 312.5e-12
    far, ref = clock_edges(period, 3, [400e-12, None, None])
    assert line.running_delay(far, ref, period, 3e-9) == (None, pytest.approx(400e-12))


def test_running_delay_short_run_raises_with_the_first_edge():
    period = 312.5e-12
    far, ref = clock_edges(period, 2, [400e-12, 395e-12])
    with pytest.raises(line.ShortRun) as short:
        line.running_delay(far[:1], ref, period, 0.6e-9)
    assert short.value.first == pytest.approx(400e-12)
    with pytest.raises(line.ShortRun) as short:
        line.running_delay(np.array([]), ref, period, 0.3e-9)
    assert short.value.first is None
    assert line.running_delay(np.array([]), ref, period, ref[0] + line.FIRST_STOP) == (None, None)


def test_running_delay_places_a_swallowed_first_pulse_by_the_first_edge_from_rest():
    period = 312.5e-12
    far, ref = clock_edges(period, 5, [None, 570e-12, 560e-12, 558e-12, 557e-12])
    assert line.running_delay(far, ref, period, 3e-9)[0] == pytest.approx(period + 560e-12)
    settled, first = line.running_delay(far, ref, period, 3e-9, anchor=600e-12)
    assert first == pytest.approx(570e-12) and settled == pytest.approx(560e-12)
    assert line.running_delay(far, ref, period, 3e-9, anchor=570e-12 + period / 2)[0] is None


def test_running_delay_short_run_names_the_edge_it_waits_for():
    period = 312.5e-12
    far, ref = clock_edges(period, 4, [None, None, 650e-12, 640e-12])
    with pytest.raises(line.ShortRun) as short:
        line.running_delay(far[:1], ref, period, ref[2] + 700e-12, anchor=660e-12)
    assert short.value.timed == 3 and short.value.first == pytest.approx(650e-12)


# ROWS FROM THE READS
def test_band_lines_of_eight_bands():
    c = sim.Corner("tt_0v70_25c")
    assert line.band_levels(c, 0) == [0.0] * 7
    assert line.band_levels(c, 3) == [c.vdd] * 3 + [0.0] * 4
    assert line.band_alters(c, 7)[-1] == f"alter vb6 dc={c.vdd}"
    assert line.band_nets() == "b0 b1 b2 b3 b4 b5 b6"


def test_search_reads_a_band_without_a_clock_late():
    assert line.search([250.0, None, 330.0], 312.5) == 0
    assert line.search([None, 250.0, 300.0, 330.0], 312.5) == 2


def test_cover_and_overlaps_of_three_bands():
    dmin, dmax = [200.0, 240.0, 290.0], [300.0, 360.0, 440.0]
    d_search = [230.0, 275.0, 330.0]
    margin, headroom = line.cover(d_search, dmin, dmax)
    periods = np.linspace(line.T_MIN_PS, line.T_MAX_PS, line.N_PERIODS)
    picks = [line.search(d_search, T) for T in periods]
    assert margin == pytest.approx(min(min(T - dmin[b], dmax[b] - T) for T, b in zip(periods, picks)))
    assert headroom == pytest.approx(min(T - dmin[b] for T, b in zip(periods, picks)))
    laps = line.overlaps(dmin, dmax)
    assert laps[0] == pytest.approx((60 / 100 * 100, 60.0))
    assert laps[1] == pytest.approx((70 / 120 * 100, 70.0))
    assert line.overlaps([200.0, None], [300.0, 400.0]) == [None]
    assert line.cover([230.0, 275.0], [200.0, None], [300.0, 400.0])[0] == -100.0


# TRACKING OVER THE BOX
def test_box_corners_leave_out_the_run_s_own_condition():
    assert line.box_corners(sim.Corner("ss_0v665_105c", temp=105)) == [(0.665, 0.0), (0.735, 0.0), (0.735, 105.0)]
    assert len(line.box_corners(sim.Corner("tt_0v70_25c", temp=0))) == 4


def test_track_margin_takes_the_band_picked_here_at_every_other_corner():
    d_search = [250.0, 330.0]
    picked = line.picks(d_search)
    assert set(picked.values()) == {0, 1}
    wide = ([200.0, 280.0], [400.0, 500.0])
    assert line.track_margin(picked, {(0.665, 0.0): wide})[0] == pytest.approx(
        min(min(T - wide[0][b], wide[1][b] - T) for T, b in picked.items()))
    # band 0 tops out at 340 ps at the hot corner while it is picked up to 330 ps here
    short = ([200.0, 280.0], [340.0, 500.0])
    margin, period, corner, band = line.track_margin(picked, {(0.665, 0.0): wide, (0.735, 105.0): short})
    assert (corner, band) == ((0.735, 105.0), 0)
    assert margin == pytest.approx(340.0 - max(T for T, b in picked.items() if b == 0))
    assert line.track_margin(picked, {(0.665, 0.0): ([200.0, None], [400.0, 500.0])})[0] == -100.0


def test_top_sigma_adds_the_level_and_the_stages():
    assert line.top_sigma(500.0, 2.0) == pytest.approx(3 * np.hypot(20.0, 20.0))


# MISMATCH SEARCH
class FakeReads:
    def __init__(self, delays):
        self.delays, self.got = delays, {}

    def search(self, band):
        self.got[("search", band)] = (self.delays[band], None)
        return self.delays[band]


@pytest.mark.parametrize("start", range(8))
@pytest.mark.parametrize("T", [312.5, 350.0, 416.7])
def test_seed_pick_agrees_with_the_search_from_any_start(start, T):
    delays = [150.0 * 1.19 ** b for b in range(8)]
    reads = FakeReads(delays)
    assert line.seed_pick(reads, T, start) == line.search(delays, T)


def test_seed_pick_reads_few_bands_from_the_nominal_pick():
    reads = FakeReads([150.0 * 1.19 ** b for b in range(8)])
    assert line.seed_pick(reads, 312.5, 4) == 4
    assert sorted(b for _, b in reads.got) == [4, 5]


def test_seed_pick_falls_back_to_the_scan_on_reads_that_do_not_rise():
    delays = [250.0, 200.0, 330.0, 400.0, 450.0, 500.0, 550.0, 600.0]
    reads = FakeReads(delays)
    assert line.seed_pick(reads, 312.5, 1) == line.search(delays, 312.5)


def test_scan_reads_only_up_to_the_first_late_band_after_an_early_one():
    reads = FakeReads([150.0 * 1.19 ** b for b in range(8)])
    assert line.scan(reads, 312.5) == 4
    assert sorted(b for _, b in reads.got) == [0, 1, 2, 3, 4, 5]


def test_seed_pick_with_every_band_short_or_long_is_none():
    assert line.seed_pick(FakeReads([100.0 + b for b in range(8)]), 312.5, 3) is None
    assert line.seed_pick(FakeReads([400.0 + b for b in range(8)]), 312.5, 3) is None


def test_start_deck_tries_source_stepping_then_gmin_stepping(monkeypatch):
    from conftest import stopping_ngspice
    deck = "* deck\n.option method=trap\n.tran 1p 1n\n"
    runs = stopping_ngspice(monkeypatch, 0)
    line.start_deck("/tmp/x", deck, "t")
    assert runs == [("t", "* deck\n.option method=trap gminsteps=0\n.tran 1p 1n\n")]
    runs = stopping_ngspice(monkeypatch, 1)
    line.start_deck("/tmp/x", deck, "t")
    assert [name for name, _ in runs] == ["t", "t_gmin"] and runs[1][1] == deck
    runs = stopping_ngspice(monkeypatch, 3)
    with pytest.raises(SystemExit):
        line.start_deck("/tmp/x", deck, "t")
    assert [name for name, _ in runs] == ["t", "t_gmin", "t_gmin_shunt"]
