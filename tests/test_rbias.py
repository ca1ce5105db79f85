import math

import numpy as np
import pytest

import biasmeas
from conftest import CASES

CELL = (CASES / "rbias_cell.spice").read_text()


# STATISTICS

def test_offset_stats_known_values():
    s = biasmeas.offset_stats([1.0, 2.0, 3.0, 4.0, 5.0])
    assert s["mean"] == pytest.approx(3.0)
    assert s["sigma"] == pytest.approx(math.sqrt(2.5))
    assert s["three_sigma"] == pytest.approx(3.0 + 3 * math.sqrt(2.5))


def test_offset_stats_takes_the_size_of_a_negative_mean():
    s = biasmeas.offset_stats([-1.0, -2.0, -3.0, -4.0, -5.0])
    assert s["mean"] == pytest.approx(-3.0)
    assert s["three_sigma"] == pytest.approx(3.0 + 3 * math.sqrt(2.5))


def test_offset_stats_refuses_bad_input():
    with pytest.raises(ValueError):
        biasmeas.offset_stats([1.0])
    with pytest.raises(ValueError):
        biasmeas.offset_stats([1.0, float("nan"), 2.0])


def test_worst_point_either_order():
    low = biasmeas.offset_stats([0.0, 1.0, 2.0])
    high = biasmeas.offset_stats([0.0, 5.0, 10.0])
    assert biasmeas.worst_point({0.30: low, 0.40: high})[0] == 0.40
    assert biasmeas.worst_point({0.30: high, 0.40: low})[0] == 0.30
    with pytest.raises(ValueError):
        biasmeas.worst_point({})


# SETTLING

def step_case():
    d = biasmeas.read_wrdata(CASES / "rbias_step.txt", ["v(vbn)"])
    return d["x"], d["v(vbn)"]


def test_settle_time_of_a_first_order_step():
    t, y = step_case()
    expected = 0.1e-9 * math.log(1 / 0.15)
    up = biasmeas.settle_time(t, y, 0.3e-9, t_end=1.2e-9)
    down = biasmeas.settle_time(t, y, 1.3e-9, t_end=2.2e-9)
    assert up == pytest.approx(expected, rel=0.02)
    assert down == pytest.approx(expected, rel=0.02)
    assert biasmeas.tau_from_settle(up) == pytest.approx(0.1e-9, rel=0.02)


def test_settle_time_sees_ringing():
    t = np.linspace(0, 5e-9, 5001)
    tau, period = 0.5e-9, 0.4e-9
    y = np.where(t > 0.1e-9, 1 - np.exp(-(t - 0.1e-9) / tau) * np.cos(2 * np.pi * (t - 0.1e-9) / period), 0.0)
    # the envelope exp(-x / tau) falls to 0.15 at x = tau ln(1 / 0.15); the last exit is the last peak before it
    envelope_end = tau * math.log(1 / 0.15)
    got = biasmeas.settle_time(t, y, 0.1e-9, t_end=5e-9)
    assert envelope_end - period / 2 - 0.05e-9 < got <= envelope_end + 0.01e-9
    assert biasmeas.overshoot(t, y, 0.1e-9, 5e-9) == pytest.approx(math.exp(-period / 2 / tau), rel=0.02)


def test_overshoot_of_a_clean_step_is_zero():
    t, y = step_case()
    assert biasmeas.overshoot(t, y, 0.3e-9, 1.2e-9) == pytest.approx(0.0, abs=1e-3)


def test_settle_time_refuses_bad_input():
    t, y = step_case()
    with pytest.raises(ValueError):
        biasmeas.settle_time(t, y, 0.3e-9, t_end=0.4e-9)       # still moving at the end of the window
    with pytest.raises(ValueError):
        biasmeas.settle_time(t, np.full_like(y, 0.3), 0.3e-9)  # no step
    with pytest.raises(ValueError):
        biasmeas.settle_time(t[::-1], y, 0.3e-9)               # time runs backwards
    with pytest.raises(ValueError):
        biasmeas.settle_time(t, np.where(t > 1e-9, np.nan, y), 0.3e-9)


# READER

def test_reader_refuses_bad_files(tmp_path):
    with pytest.raises(ValueError):
        biasmeas.read_wrdata(CASES / "rbias_step.txt", ["v(vbp)"])
    with pytest.raises(ValueError):
        biasmeas.read_wrdata(CASES / "rbias_garbled.txt", ["v(vbn)"])
    with pytest.raises(FileNotFoundError):
        biasmeas.read_wrdata(tmp_path / "none.dat", ["v(vbn)"])


# LINE LEVEL AGAINST VBP

def two_sweeps():
    """Three seeds: at the window's 0.30 V point the level sits 1, 2 and 3 mV above VBP; above the
    window the spread doubles."""
    vbp = {"s1": np.array([0.300, 0.450]), "s2": np.array([0.301, 0.452]), "s3": np.array([0.299, 0.448])}
    low = {"s1": vbp["s1"] + [0.001, 0.002], "s2": vbp["s2"] + [0.002, 0.004], "s3": vbp["s3"] + [0.003, 0.006]}
    window = ({"low": {k: low[k][:1] for k in low}, "vbp": {k: vbp[k][:1] for k in vbp}}, np.array([0.30]))
    above = ({"low": {k: low[k][1:] for k in low}, "vbp": {k: vbp[k][1:] for k in vbp}}, np.array([0.45]))
    return {"window": window, "above": above}


def test_level_spread_known_values():
    table = biasmeas.level_spread(two_sweeps(), ["s1", "s2", "s3"])
    assert table[("window", 0.30)]["mean"] == pytest.approx(2.0)
    assert table[("window", 0.30)]["sigma"] == pytest.approx(1.0)
    assert table[("above", 0.45)]["mean"] == pytest.approx(4.0)
    assert table[("above", 0.45)]["sigma"] == pytest.approx(2.0)


def test_level_spread_sign_follows_the_level():
    table = biasmeas.level_spread(two_sweeps(), ["s1", "s2", "s3"], upper="vbp", lower="low")
    assert table[("window", 0.30)]["mean"] == pytest.approx(-2.0)


def test_widest_point_either_order():
    narrow = biasmeas.offset_stats([0.0, 1.0, 2.0])
    wide = biasmeas.offset_stats([10.0, 10.5, 20.0])
    assert biasmeas.widest_point({("window", 0.30): narrow, ("above", 0.45): wide})[0] == ("above", 0.45)
    assert biasmeas.widest_point({("window", 0.30): wide, ("above", 0.45): narrow})[0] == ("window", 0.30)
    with pytest.raises(ValueError):
        biasmeas.widest_point({})


def test_widest_point_takes_sigma_not_mean():
    offset = biasmeas.offset_stats([30.0, 30.1, 30.2])
    spread = biasmeas.offset_stats([-5.0, 0.0, 5.0])
    assert biasmeas.widest_point({0.30: offset, 0.40: spread})[0] == 0.40


def test_level_spread_refuses_bad_input():
    sweeps = two_sweeps()
    with pytest.raises(ValueError):
        biasmeas.level_spread(sweeps, ["s1", "s2", "s4"])          # a seed with no copy
    del sweeps["window"][0]["vbp"]["s2"]
    with pytest.raises(ValueError):
        biasmeas.level_spread(sweeps, ["s1", "s2", "s3"])          # VBP missing for one seed
    sweeps = two_sweeps()
    sweeps["above"][0]["low"]["s1"] = np.array([0.45, 0.46])
    with pytest.raises(ValueError):
        biasmeas.level_spread(sweeps, ["s1", "s2", "s3"])          # more values than points
    sweeps = two_sweeps()
    sweeps["window"][0]["low"]["s3"] = np.array([np.nan])
    with pytest.raises(ValueError):
        biasmeas.level_spread(sweeps, ["s1", "s2", "s3"])
