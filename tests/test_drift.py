import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "aids"))
import drift  # noqa: E402

DROPS = [0.25, 0.30, 0.35, 0.40, 0.45]
CURVE = [300.0 * np.exp(-(u - 0.40) / 0.1) for u in DROPS]


# TUNING CURVE

def test_drop_for_an_exponential_curve():
    assert drift.drop_for(DROPS, CURVE, 300.0) == pytest.approx(0.40)
    assert drift.drop_for(DROPS, CURVE, 300.0 * np.exp(0.5)) == pytest.approx(0.35)
    assert drift.drop_for(DROPS, CURVE, 100.0) is None


def test_delay_and_slope_between_points():
    assert drift.delay_at(DROPS, CURVE, 0.375) == pytest.approx(300.0 * np.exp(0.25))
    assert drift.delay_at(DROPS, CURVE, 0.50) is None
    line = [500.0 - 1000.0 * u for u in DROPS]
    assert drift.slope(DROPS, line, 0.33) == pytest.approx(-1000.0)


def test_missing_points_are_left_out():
    holes = [None] + CURVE[1:]
    assert drift.drop_for(DROPS, holes, 300.0) == pytest.approx(0.40)
    with pytest.raises(ValueError):
        drift.drop_for(DROPS, [None, None, None, None, 300.0], 300.0)


def test_rising_curve_raises():
    with pytest.raises(ValueError):
        drift.drop_for(DROPS, CURVE[::-1], 300.0)


# DRIFT AND ROOM

def test_drift_row_known_answer():
    row = drift.drift_row(312.5, (0.70, 0.35), 320.0, (0.665, 0.36, 0.30, (0.455, 0.284)))
    assert row["drift_ps"] == pytest.approx(7.5)
    assert row["move_mv"] == pytest.approx(-10.0)
    assert row["room_lo_mv"] == pytest.approx(35.0)
    assert row["room_hi_mv"] == pytest.approx(80.0)     # 0.665 - 0.285 - 0.30 V
    assert row["room_lo_cell_mv"] == pytest.approx(16.0)
    assert row["room_hi_cell_mv"] == pytest.approx(155.0)


def test_worst_takes_both_ways():
    rows = [drift.drift_row(312.5, (0.70, 0.35), d, (0.70, u, v, (0.48, 0.30)))
            for d, u, v in ((320.0, 0.36, 0.31), (300.0, 0.33, 0.40))]
    w = drift.worst(rows)
    assert (w["drift_ps_max"], w["drift_ps_min"]) == pytest.approx((7.5, -12.5))
    assert (w["move_mv_max"], w["move_mv_min"]) == pytest.approx((20.0, -10.0))
    assert w["room_lo_mv"] == pytest.approx(10.0)
    assert w["room_hi_mv"] == pytest.approx(15.0)     # 0.70 - 0.285 - 0.40 V


def test_missing_input_raises():
    with pytest.raises(ValueError):
        drift.drift_row(312.5, (0.70, 0.35), None, (0.665, 0.36, 0.30, (0.455, 0.284)))
    with pytest.raises(ValueError):
        drift.worst([])
