import math
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "aids"))
import band_plan  # noqa: E402


def test_band_loads_are_thermometer_sums():
    assert band_plan.band_loads([0.2, 0.3, 0.5]) == pytest.approx([0.0, 0.2, 0.5, 1.0])


def test_band_load_step_must_be_positive():
    with pytest.raises(ValueError):
        band_plan.band_loads([0.2, 0.0])


def test_window_from_drops():
    plan = band_plan.Plan([0.5], drop_top=0.335, drop_trip_hi=0.295)
    assert band_plan.window(plan, 0.70) == pytest.approx((0.30, 0.365, 0.405))


def test_window_out_of_order_raises():
    plan = band_plan.Plan([0.5], drop_top=0.25, drop_trip_hi=0.30)
    with pytest.raises(ValueError):
        band_plan.window(plan, 0.70)


def test_ratios_and_overlaps():
    low, high = [100.0, 150.0], [160.0, 240.0]
    assert band_plan.ratios(low, high) == pytest.approx([1.6, 1.6])
    (fraction, ps), = band_plan.overlaps(low, high)
    assert ps == pytest.approx(10.0)
    assert fraction == pytest.approx(10.0 / 60.0)


def test_overlaps_need_two_bands():
    with pytest.raises(ValueError):
        band_plan.overlaps([100.0], [150.0])


def test_ratios_need_both_ends():
    with pytest.raises(ValueError):
        band_plan.ratios([100.0, 150.0], [160.0])


def test_band0_margin():
    assert band_plan.band0_margin(250.0, h=30.0) == pytest.approx(32.5)


def test_top_reach_and_three_sigma():
    reach, three_sigma = band_plan.top_reach(500.0, 2.0, h=30.0)
    assert reach == pytest.approx(500.0 - 446.7)
    level = 2.0 * band_plan.LEVEL_SIGMA_V * 1e3
    assert three_sigma == pytest.approx(3 * math.hypot(level, band_plan.STAGE_SIGMA * 500.0))


def test_log_interp_and_lock_level():
    assert band_plan.log_interp(0.35, 0.30, 100.0, 0.40, 400.0) == pytest.approx(200.0)
    assert band_plan.lock_level(0.30, 100.0, 0.40, 400.0, 200.0) == pytest.approx(0.35)
    assert band_plan.lock_level(0.30, 100.0, 0.40, 400.0, 500.0) is None


def test_log_interp_rejects_a_missing_delay():
    with pytest.raises(ValueError):
        band_plan.log_interp(0.35, 0.30, 0.0, 0.40, 400.0)


def test_dead_grid_ends_at_vdd():
    grid = band_plan.dead_grid(0.30, 0.345, step=0.01)
    assert grid == pytest.approx([0.30, 0.31, 0.32, 0.33, 0.34, 0.345])


def test_stage_switches_follow_the_band():
    plan = band_plan.Plan([0.2, 0.3], switch_fins=[2, 3])
    rows = band_plan.stage_text(plan, 1, "st").split("\n")
    on = next(r for r in rows if r.startswith("NS0P"))
    off = next(r for r in rows if r.startswith("NS1P"))
    assert on.split()[2] == "VDD" and off.split()[2] == "VSS"
    assert "nfin=3" in off
    assert next(r for r in rows if r.startswith("NK1P")).split()[2] == "VDD"


def test_picked_bands_follow_the_search():
    # at T_min band 2 is the highest early band; at T_max band 0 reads late (below T/2) and band 4 is picked
    assert band_plan.picked_bands([202.0, 236.0, 275.0, 320.0, 377.0, 446.0, 529.0, 645.0]) == [2, 3, 4]


def test_picked_bands_skip_a_band_with_no_clock():
    assert band_plan.picked_bands([259.0, 310.0, 365.0, 427.0, None]) == [1, 2]


def test_picked_bands_need_delays():
    with pytest.raises(ValueError):
        band_plan.picked_bands([])
