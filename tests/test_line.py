import json

import numpy as np
import pytest

from conftest import CASES

import line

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
