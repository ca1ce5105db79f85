import numpy as np
import pytest

from conftest import CASES

import detector

VDD = 0.7
T = 312.5e-12


def clock(t, first, period=T, edge=10e-12, high=VDD):
    """A clock of linear edges, rising through high / 2 at first + k * period."""
    phase = (t - first + edge / 2) % period
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (up - down)


# CROSSINGS

def test_crossings_known_answer():
    t = np.arange(0, 4 * T, 0.5e-12)
    rising = detector.crossings(t, clock(t, 100e-12), VDD / 2)
    falling = detector.crossings(t, clock(t, 100e-12), VDD / 2, rising=False)
    assert rising == pytest.approx(100e-12 + T * np.arange(4), abs=1e-15)
    assert falling == pytest.approx(100e-12 + T / 2 + T * np.arange(4), abs=1e-15)


def test_one_crossing_needs_exactly_one():
    t = np.arange(0, 4 * T, 0.5e-12)
    v = clock(t, 100e-12)
    assert detector.one_crossing(t, v, VDD / 2, 0, T) == pytest.approx(100e-12, abs=1e-15)
    with pytest.raises(ValueError):
        detector.one_crossing(t, v, VDD / 2, 0, 2 * T)
    with pytest.raises(ValueError):
        detector.one_crossing(t, v, VDD / 2, 110e-12, 120e-12)


def test_garbled_wave_fails():
    t = np.arange(0, T, 1e-12)
    v = clock(t, 100e-12)
    v[50] = np.nan
    with pytest.raises(ValueError):
        detector.crossings(t, v, VDD / 2)
    with pytest.raises(ValueError):
        detector.crossings(t, v[:-1], VDD / 2)


# DECISIONS AND SWITCHING POINT

def test_decision_levels():
    t = np.array([0.0, 1e-9])
    assert detector.decision(t, np.array([VDD, VDD]), 0.5e-9, VDD) == 1
    assert detector.decision(t, np.array([0.02, 0.02]), 0.5e-9, VDD) == 0
    with pytest.raises(ValueError):
        detector.decision(t, np.array([0.3, 0.3]), 0.5e-9, VDD)


def test_switching_point_midway_in_either_order():
    deltas = np.array([4, -4, 2.5, -2.5, 1.5, -1.5, 1, -1, 0.5, -0.5, 0]) * 1e-12
    late = (deltas < 0.7e-12).astype(int)
    assert detector.switching_point(deltas, late) == pytest.approx(0.75e-12)
    assert detector.switching_point(deltas[::-1], late[::-1]) == pytest.approx(0.75e-12)
    late = (deltas < -2.0e-12).astype(int)
    assert detector.switching_point(deltas, late) == pytest.approx(-2.0e-12)


def test_switching_point_sign():
    """Late decisions (Q = 1) below the switching point, early above: the swapped pattern must fail."""
    deltas = np.arange(-3, 3.1, 1.0) * 1e-12
    with pytest.raises(ValueError):
        detector.switching_point(deltas, (deltas > 0.5e-12).astype(int))


@pytest.mark.parametrize("decisions", [[1, 1, 0, 1, 0], [1, 1, 1, 1, 1], [0, 0, 0, 0, 0], [1, 2, 0, 0, 0],
                                       [1, 1, 0, 0]])
def test_switching_point_bad_patterns(decisions):
    with pytest.raises(ValueError):
        detector.switching_point(np.arange(5) * 1e-12, decisions)


# SWITCHING INTERVALS AND THEIR FIT

def test_switching_interval_known_answer():
    deltas = np.array(detector.AROUND_PS) * 1e-12
    late = (deltas < 0.7e-12).astype(int)
    assert detector.switching_interval(deltas, late) == pytest.approx((0.6e-12, 1.6e-12))
    assert detector.switching_interval(deltas[::-1], late[::-1]) == pytest.approx((0.6e-12, 1.6e-12))
    assert detector.switching_interval(deltas, np.ones(6, int)) == (3.0e-12, np.inf)
    assert detector.switching_interval(deltas, np.zeros(6, int)) == (-np.inf, -3.0e-12)


@pytest.mark.parametrize("decisions", [[1, 1, 0, 1, 0], [0, 1, 1, 1, 1], [1, 2, 0, 0, 0], [1, 1, 0, 0]])
def test_switching_interval_bad_patterns(decisions):
    with pytest.raises(ValueError):
        detector.switching_interval(np.arange(5) * 1e-12, decisions)


def test_normal_cdf():
    assert detector.normal_cdf([0.0, 1.0, -1.0, 3.0]) == pytest.approx([0.5, 0.841345, 0.158655, 0.998650], abs=1e-6)


def binned(points, steps):
    """Switching intervals of the given points on the given steps."""
    out = []
    for p in points:
        late = (steps < p).astype(int)
        out.append(detector.switching_interval(steps, late))
    return out


def test_interval_fit_fine_steps_give_the_sample_figures():
    points = np.random.default_rng(3).normal(1.4e-12, 0.9e-12, 40)
    steps = np.arange(-4, 7, 0.01) * 1e-12
    mean, sigma, worst = detector.interval_fit(binned(points, steps))
    assert mean == pytest.approx(points.mean(), abs=0.02e-12)
    assert sigma == pytest.approx(points.std(ddof=1), rel=0.02)
    assert worst == pytest.approx(abs(mean) + 3 * sigma)


@pytest.mark.parametrize("centre", [1.4e-12, -1.4e-12])
def test_interval_fit_coarse_steps_and_either_sign(centre):
    """The bench's own steps about the true centre: mean and sigma within a fifth of sigma of the points'."""
    points = np.random.default_rng(5).normal(centre, 0.9e-12, 40)
    steps = centre + np.array(detector.AROUND_PS) * 1e-12
    mean, sigma, worst = detector.interval_fit(binned(points, steps))
    assert mean == pytest.approx(points.mean(), abs=0.18e-12)
    assert sigma == pytest.approx(points.std(ddof=1), abs=0.18e-12)
    assert worst == pytest.approx(abs(points.mean()) + 3 * points.std(ddof=1), abs=0.6e-12)
    assert np.sign(mean) == np.sign(centre)


def test_interval_fit_sigma_is_not_halved_or_doubled():
    steps = np.arange(-6, 6, 0.5) * 1e-12
    narrow = detector.interval_fit(binned(np.random.default_rng(7).normal(0, 0.5e-12, 40), steps))[1]
    wide = detector.interval_fit(binned(np.random.default_rng(7).normal(0, 1.0e-12, 40), steps))[1]
    assert wide / narrow == pytest.approx(2.0, rel=0.15)


@pytest.mark.parametrize("intervals", [[], [(0.0, 1e-12)], [(0.0, 1e-12), (np.nan, 1e-12)],
                                       [(1e-12, 0.0), (0.0, 1e-12)], [(1e-12, np.inf), (2e-12, np.inf)],
                                       [(-np.inf, np.inf), (0.0, 1e-12)]])
def test_interval_fit_needs_intervals(intervals):
    with pytest.raises(ValueError):
        detector.interval_fit(intervals)


# WINDOWS OF ONE COPY

def copy_waves(aperture, decisions, offsets, pin_delay=1e-12, step=0.25e-12):
    """Waves of an ideal copy: FB, a reference at its pins and a Q that follows the given decisions."""
    window = 4 * T
    far_edge = detector.ENABLED_AT * T
    t = np.arange(0, len(offsets) * window, step)
    fb = clock(t, far_edge)
    pins = np.zeros_like(t)
    q = np.zeros_like(t)
    for k, o in enumerate(offsets):
        inside = (t >= k * window) & (t < (k + 1) * window)
        pins[inside] = clock(t[inside], far_edge + o + pin_delay, high=0.4) - 0.2
        q[t >= k * window + far_edge + 20e-12] = VDD * decisions[k]
    done = np.zeros_like(t)
    for k in range(len(offsets)):
        done += clock(t, k * 4 * T + far_edge + 20e-12, period=100 * T) * (t < (k + 1) * 4 * T) * (t >= k * 4 * T)
    source = far_edge + 4 * T * np.arange(len(offsets)) + np.array(offsets)
    return t, q, done, fb, pins, source


def test_copy_windows_known_answer():
    offsets = np.array([-3, 2, -1, 1]) * 1e-12
    decisions = [1, 0, 1, 0]
    t, q, done, fb, pins, source = copy_waves(0.0, decisions, offsets)
    deltas, dec, dones = detector.copy_windows(t, q, done, fb, pins, source, T, VDD)
    assert deltas == pytest.approx(offsets + 1e-12, abs=0.02e-12)
    assert dec.tolist() == decisions
    assert dones.tolist() == [1, 1, 1, 1]
    assert detector.switching_point(deltas, dec) == pytest.approx(1e-12, abs=0.02e-12)
    assert detector.switching_interval(deltas, dec) == pytest.approx((0.0, 2e-12), abs=0.02e-12)


def test_copy_windows_missing_fb_edge_fails():
    offsets = np.array([-3, 2]) * 1e-12
    t, q, done, fb, pins, source = copy_waves(0.0, [1, 0], offsets)
    fb[t > 4 * T] = 0
    with pytest.raises(ValueError):
        detector.copy_windows(t, q, done, fb, pins, source, T, VDD)


def test_check_done():
    ok = (None, None, np.array([0, 1, 1]))
    detector.check_done({"s1": ok})
    for bad in ([0, 1, 2], [1, 0, 1]):
        with pytest.raises(ValueError):
            detector.check_done({"s1": ok, "s2": (None, None, np.array(bad))})


# REPLAY AND NETLIST

def test_simplify_keeps_the_wave():
    t = np.arange(0, T, 0.1e-12)
    v = clock(t, 100e-12, edge=20e-12) + 0.01 * np.sin(t / 30e-12)
    keep = detector.simplify(t, v, 2e-3)
    assert keep[0] == 0 and keep[-1] == len(t) - 1
    assert len(keep) < len(t) / 20
    assert np.max(np.abs(np.interp(t, t[keep], v[keep]) - v)) <= 2e-3


def test_read_columns(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" time v(q_n) v(fb_n)\n 0 0 0.7\n 1e-12 0.1 0.6\n")
    w = detector.read_columns(good, ["v(q_n)", "v(fb_n)"])
    assert w["v(fb_n)"].tolist() == [0.7, 0.6]
    with pytest.raises(ValueError):
        detector.read_columns(good, ["v(q_s1)"])
    with pytest.raises(ValueError):
        detector.read_columns(tmp_path / "none.dat", ["v(q_n)"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text((CASES / "detector_garbled.txt").read_text())
    with pytest.raises(ValueError):
        detector.read_columns(garbled, ["v(q_n)", "v(fb_n)"])


def test_tail_and_return_from_the_core():
    text = detector.core_text()
    tail = detector.tail_subckt(text)
    assert "xcp" not in tail.lower() and ".subckt dll_tail" in tail and tail.rstrip().endswith(".ends dll_tail")
    lines = detector.return_lines(text, "s3")
    assert "fb_s3" in lines and " far " in f" {lines} " and "FB " not in lines
    with pytest.raises(ValueError):
        detector.tail_subckt(text.replace("xcp ", "xpump "))


# TAIL RECORDING AND REFERENCE STEPS

def tail_waves(settled=True):
    """Far end, FB 1.2 ps behind it and an ENF window that opens every fourth rising edge."""
    t = np.arange(0, (detector.SETTLE_CYCLES + 9) * T, 0.25e-12)
    far = clock(t, 100e-12, edge=12e-12)
    if not settled:
        far = clock(t, 100e-12 + 0.01 * t, edge=12e-12)
    fb = clock(t, 101.2e-12, edge=12e-12)
    enf = np.zeros_like(t)
    for k in range(2, detector.SETTLE_CYCLES + 9, 4):
        enf += VDD * ((t > 100e-12 + (k - 0.5) * T + 30e-12) & (t < 100e-12 + (k + 0.5) * T + 30e-12))
    return t, far, fb, enf


def test_record_tail_known_answer():
    t, far, fb, enf = tail_waves()
    tw, far_w, enf_w, far_edge, fb_return, rise = detector.record_tail(t, far, fb, enf, T, VDD)
    assert tw[0] >= 0 and tw[-1] <= 4 * T + 1e-15
    assert far_edge == pytest.approx(detector.ENABLED_AT * T - 1.2e-12, abs=0.01e-12)
    assert fb_return == pytest.approx(1.2e-12, abs=0.01e-12)
    assert rise == pytest.approx(0.6 * 12e-12, abs=0.01e-12)
    assert np.interp(far_edge, tw, enf_w) > VDD / 2


def test_record_tail_unsettled_or_without_enf_fails():
    t, far, fb, enf = tail_waves(settled=False)
    with pytest.raises(ValueError):
        detector.record_tail(t, far, fb, enf, T, VDD)
    t, far, fb, enf = tail_waves()
    with pytest.raises(ValueError):
        detector.record_tail(t, far, fb, np.zeros_like(enf), T, VDD)


def test_reference_edges_move_the_enabled_crossing():
    class Corner:
        params = {"ref_vcm": 0.35, "ref_vpp": 0.4, "ref_t2080": 25e-12}
    offsets = np.array([-8, 3, -3]) * 1e-12
    vp, vn, enabled = detector.reference_edges(Corner(), 4 * T, T, 547e-12, offsets)
    assert enabled == pytest.approx(547e-12 + 4 * T * np.arange(3) + offsets)
    assert vp.startswith("PWL(") and vn.startswith("PWL(")
    times = [float(x[:-1]) for x in vp[4:-1].split()[0::2]]
    assert np.all(np.diff(times) >= 0)
