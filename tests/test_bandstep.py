import numpy as np
import pytest

import bandstep

T = 1 / 2.4e9
CYCLE = 16 * T


def clock_edges(count=12, start=0.5e-9):
    return start + CYCLE * np.arange(count)


# SCHEDULE

def test_taps_step_one_band_a_hold():
    taps, last = bandstep.flop_taps(1)
    assert taps == [1, 2, 3, 4, 5, 6, 7]
    assert last == 8
    taps, last = bandstep.flop_taps(3, first=2)
    assert taps == [2, 5, 8, 11, 14, 17, 20]
    assert last == 23


def test_taps_refuse_a_hold_of_zero():
    with pytest.raises(bandstep.BandStepError):
        bandstep.flop_taps(0)


# READS

def test_rising_times_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 0.5, 1.0])
    assert bandstep.rising_times(t, v, 0.5).tolist() == pytest.approx([0.5, 3.0])


def test_mean_of_a_ramp_is_its_midpoint():
    t = np.linspace(0, 10e-9, 1001)
    v = 0.3 + 1e6 * t
    assert bandstep.mean_before(t, v, 6e-9, 2e-9) == pytest.approx(0.3 + 5e-3, abs=1e-12)


def test_mean_removes_a_ripple_of_one_period():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.3 + 2e-3 * np.sin(2 * np.pi * t / T)
    assert bandstep.mean_before(t, v, 7.3e-9, T) == pytest.approx(0.3, abs=2e-7)


def test_mean_outside_the_run_raises():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(bandstep.BandStepError):
        bandstep.mean_before(t, np.zeros_like(t), 0.5e-9, 1e-9)
    with pytest.raises(bandstep.BandStepError):
        bandstep.mean_before(t, np.zeros_like(t), 11e-9, 1e-9)


def test_changes_pair_each_band_edge_with_the_next_clk_edge():
    clk = clock_edges()
    rises = [clk[k + 1] + 40e-12 for k in range(7)]
    pairs = bandstep.band_changes(clk, rises, CYCLE)
    assert [p[0] for p in pairs] == pytest.approx(clk[1:8])
    assert [p[1] for p in pairs] == pytest.approx(clk[2:9])


def test_a_band_line_that_never_rose_raises():
    clk = clock_edges()
    rises = [clk[k + 1] + 40e-12 for k in range(7)]
    rises[4] = None
    with pytest.raises(bandstep.BandStepError, match="B4 never rose"):
        bandstep.band_changes(clk, rises, CYCLE)


def test_a_band_line_far_from_its_clk_edge_raises():
    clk = clock_edges()
    rises = [clk[k + 1] + 40e-12 for k in range(7)]
    rises[2] = clk[3] + CYCLE / 2
    with pytest.raises(bandstep.BandStepError):
        bandstep.band_changes(clk, rises, CYCLE)


def test_a_missing_read_edge_raises():
    clk = clock_edges(8)
    rises = [clk[k + 1] + 40e-12 for k in range(7)]
    with pytest.raises(bandstep.BandStepError, match="no CLK_L edge after B6"):
        bandstep.band_changes(clk, rises, CYCLE)


def test_a_late_read_edge_is_waited_for():
    clk = clock_edges(9)
    clk[8] += CYCLE
    rises = [clk[k + 1] + 40e-12 for k in range(7)]
    pairs = bandstep.band_changes(clk, rises, CYCLE)
    assert pairs[-1] == pytest.approx((clk[7], clk[8]))


def test_steps_read_a_staircase():
    clk = clock_edges()
    t = np.linspace(0, clk[-1], 200001)
    jumps = [0.2e-3, -0.5e-3, 0.1e-3, 0.0, 0.3e-3, -0.1e-3, 0.05e-3]
    v = np.full_like(t, 0.32)
    for k, dv in enumerate(jumps):
        v += dv * (t > clk[k + 1] + 60e-12)
    pairs = bandstep.band_changes(clk, [clk[k + 1] + 40e-12 for k in range(7)], CYCLE)
    steps = bandstep.vctrl_steps(t, v, pairs, T)
    assert steps == pytest.approx(jumps, abs=1e-9)


def test_peak_change_keeps_its_sign():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.4 - 5e-3 * np.exp(-((t - 6e-9) / 0.2e-9) ** 2)
    assert bandstep.peak_change(t, v, 5e-9, 8e-9, 1e-9) == pytest.approx(-5e-3, rel=1e-3)
