import math

import numpy as np
import pytest

from conftest import CASES

import ripple

T = 312.5e-12
RIPPLE_PERIOD = 20e-9
DELAY = 300e-12
AMPLITUDE = 1.5e-12        # delay moves +-1.5 ps


def sine_edges(amplitude=AMPLITUDE, count=90):
    ref = 40e-12 + T * np.arange(count)
    far = ref + DELAY + amplitude * np.sin(2 * math.pi * ref / RIPPLE_PERIOD)
    return ref, far


# EDGE SERIES AND FIGURES

def test_sine_gives_its_peak_to_peak_and_slope():
    ref, far = sine_edges()
    times, delays = ripple.edge_series(ref, far, DELAY, T, far[-1] + T / 4)
    series = ripple.one_ripple_period(times, delays * 1e12, 1e-9, RIPPLE_PERIOD, T)
    assert len(series) == 64
    assert ripple.peak_to_peak(series) == pytest.approx(3.0, rel=0.01)
    # over 4 cycles a sine of amplitude A moves by at most 2 A sin(pi 4T / P)
    expected = 2 * 1.5 * math.sin(math.pi * 4 * T / RIPPLE_PERIOD)
    assert ripple.slope_per_update(series) == pytest.approx(expected, rel=0.01)
    assert np.mean(series) == pytest.approx(300.0, abs=0.05)


def test_series_pairs_each_far_edge_with_its_own_reference_edge():
    # a delay longer than the period: each far-end edge lands after the next reference edge
    ref = 40e-12 + T * np.arange(10)
    far = ref + 400e-12
    times, delays = ripple.edge_series(ref, far, 390e-12, T, far[-1] + T / 4)
    assert np.allclose(delays, 400e-12)
    assert np.allclose(times, ref)


def test_series_drops_reference_edges_past_the_run():
    ref, far = sine_edges(count=20)
    times, _ = ripple.edge_series(ref, far[:-3], DELAY, T, far[-4] + T / 4)
    assert len(times) == 17


def test_lost_far_edge_fails():
    ref, far = sine_edges(count=20)
    far = np.delete(far, 7)
    with pytest.raises(ripple.RippleError):
        ripple.edge_series(ref, far, DELAY, T, far[-1] + T / 4)


def test_far_edges_out_of_order_fail():
    ref, far = sine_edges(count=20)
    far[[4, 5]] = far[[5, 4]]
    with pytest.raises(ripple.RippleError):
        ripple.edge_series(ref, far, DELAY, T, far[-1] + T / 4)


def test_nan_edge_fails():
    ref, far = sine_edges(count=20)
    far[3] = np.nan
    with pytest.raises(ripple.RippleError):
        ripple.edge_series(ref, far, DELAY, T, far[-1] + T / 4)


def test_short_series_does_not_cover_a_ripple_period():
    ref, far = sine_edges(count=40)
    times, delays = ripple.edge_series(ref, far, DELAY, T, far[-1] + T / 4)
    with pytest.raises(ripple.RippleError):
        ripple.one_ripple_period(times, delays, 1e-9, RIPPLE_PERIOD, T)


def test_peak_to_peak_and_slope_need_a_series():
    with pytest.raises(ripple.RippleError):
        ripple.peak_to_peak([])
    with pytest.raises(ripple.RippleError):
        ripple.peak_to_peak([1.0, float("nan")])
    with pytest.raises(ripple.RippleError):
        ripple.slope_per_update([1.0, 2.0, 3.0, 4.0])


def test_slope_takes_either_sign():
    rising = [0.0, 0.0, 0.0, 0.0, 0.5, 0.0, 0.0, 0.0, 0.0]
    falling = [-x for x in rising]
    assert ripple.slope_per_update(rising) == pytest.approx(0.5)
    assert ripple.slope_per_update(falling) == pytest.approx(0.5)


def test_worst_point_in_both_orders():
    assert ripple.worst([1.84, 2.61]) == pytest.approx(2.61)
    assert ripple.worst([2.61, 1.84]) == pytest.approx(2.61)
    with pytest.raises(ripple.RippleError):
        ripple.worst([])


# HIGHEST LOCK POINT

def test_highest_lock_period_is_the_next_band_read():
    reads = [184.4, 234.8, 305.7, 397.0]
    assert ripple.highest_lock_period(reads, 2) == pytest.approx(397.0, abs=0.1)
    assert ripple.highest_lock_period(reads, 3) == pytest.approx(416.7, abs=0.1)


def test_band_never_picked_fails():
    with pytest.raises(ripple.RippleError):
        ripple.highest_lock_period([184.4, 234.8, 305.7, 397.0], 0)


# LOOP CAPACITOR AND WAVEFORMS

def test_loop_capacitor_from_the_pump():
    text = (CASES / "ripple_cp.spice").read_text()
    assert ripple.loop_capacitor(text) == ("VDD", "VCTRL", "{500f*cfac}", "m=1")


@pytest.mark.parametrize("name", ["ripple_cp_two_caps.spice", "ripple_cp_no_cap.spice"])
def test_loop_capacitor_not_one_fails(name):
    with pytest.raises(ripple.RippleError):
        ripple.loop_capacitor((CASES / name).read_text())


def test_loop_capacitor_missing_cell_fails():
    with pytest.raises(ripple.RippleError):
        ripple.loop_capacitor((CASES / "ripple_cp.spice").read_text(), "vpre")


def test_waveform_columns_by_name():
    t, far, refp = ripple.read_waveform(CASES / "ripple_wave.txt", ["v(far)", "v(refp)"])
    assert len(t) == 120
    assert far[-1] == pytest.approx(0.119)
    assert np.all(refp == 0.2)


@pytest.mark.parametrize("name", ["ripple_nan_wave.txt", "garbled_wave.csv", "no_such_file.txt"])
def test_garbled_or_missing_waveform_fails(name):
    with pytest.raises(ripple.RippleError):
        ripple.read_waveform(CASES / name, ["v(far)"])


# SUPPLY SENSITIVITY

def test_step_sensitivity_known_answer():
    times = 40e-12 + T * np.arange(12)
    delays = np.where(times < 2e-9, 300.0, 298.0)
    assert ripple.step_sensitivity(times, delays, 0.5e-9, 2.1e-9, 3 * T, 20.0) == pytest.approx(-0.1)
    # the sign follows the step
    assert ripple.step_sensitivity(times, delays[::-1], 0.5e-9, 2.1e-9, 3 * T, 20.0) == pytest.approx(0.1)


def test_step_sensitivity_without_edges_fails():
    times = 40e-12 + T * np.arange(4)
    with pytest.raises(ripple.RippleError):
        ripple.step_sensitivity(times, np.full(4, 300.0), 0.5e-9, 2.1e-9, 3 * T, 20.0)
    with pytest.raises(ripple.RippleError):
        ripple.step_sensitivity(times, np.full(4, 300.0), 0.0, 0.0, 3 * T, 0.0)


# BOTTOM OF THE WINDOW

def test_bottom_band_is_the_heaviest_within_the_range():
    # eight bands read at the lower trip; bands 5 and above lie past T_max
    delays = [160.0, 200.0, 250.0, 300.0, 395.2, 470.0, 560.0, 650.0]
    assert ripple.bottom_band(delays) == 4


def test_bottom_band_skips_a_band_below_t_min_and_one_with_no_edge():
    assert ripple.bottom_band([250.0, 330.0, None, 500.0]) == 1


def test_bottom_band_takes_the_range_ends():
    assert ripple.bottom_band([312.5, 416.7, 420.0]) == 1


def test_no_band_within_the_range_fails():
    with pytest.raises(ripple.RippleError, match="no band"):
        ripple.bottom_band([200.0, 300.0, 450.0, None])
