import numpy as np
import pytest

import fitmeas as fm

VDD = 0.7
T = 312.5e-12


def logic(t, intervals):
    """A 0/VDD waveform with 10 ps edges, high over each (start, end)."""
    v = np.zeros_like(t)
    for start, end in intervals:
        v = np.maximum(v, VDD * np.clip(np.minimum(t - start, end - t) / 10e-12 + 0.5, 0, 1))
    return v


# CLAMPS

def clamp_sweep(lo=0.23, hi=0.52):
    v = np.linspace(0.10, 0.60, 1001)
    clhi = VDD / (1 + np.exp(-(v - hi) / 0.002))
    cllo = VDD / (1 + np.exp((v - lo) / 0.002))
    return v, clhi, cllo


def test_clamp_trips_of_a_known_sweep():
    lo, hi = fm.clamp_trips(*clamp_sweep(), VDD / 2)
    assert lo == pytest.approx(0.23, abs=1e-4)
    assert hi == pytest.approx(0.52, abs=1e-4)


def test_swapped_clamp_outputs_fail():
    v, clhi, cllo = clamp_sweep()
    with pytest.raises(fm.MeasureError):
        fm.clamp_trips(v, cllo, clhi, VDD / 2)


def test_trips_in_the_wrong_places_fail():
    # each output turns the right way, but the lower trip lies above the upper one
    with pytest.raises(fm.MeasureError):
        fm.clamp_trips(*clamp_sweep(lo=0.50, hi=0.30), VDD / 2)


def test_garbled_clamp_sweeps_fail():
    v, clhi, cllo = clamp_sweep()
    with pytest.raises(fm.MeasureError):
        fm.clamp_trips(v, np.zeros_like(v), cllo, VDD / 2)
    bad = cllo.copy()
    bad[10] = np.nan
    with pytest.raises(fm.MeasureError):
        fm.clamp_trips(v, clhi, bad, VDD / 2)
    with pytest.raises(fm.MeasureError):
        fm.clamp_trips(v[:-1], clhi, cllo, VDD / 2)


# PUMP STEP RUN

SLOT, LEAD, WIDTH, DRIFT = 250e-12, 20e-12, 120e-12, -20.0
STEPS = {"up_fine_mv": [0.50, 0.60], "dn_fine_mv": [0.55, 0.70], "up_turbo_mv": [1.50, 1.80],
         "dn_turbo_mv": [1.40, 1.90]}


def step_run(order=("band", "up", "dn", "turbo on", "up", "dn", "turbo off"), turbo_delay=SLOT / 4):
    """A step run of two bands: VCTRL moves by STEPS over each pulse and drifts at DRIFT."""
    t = np.arange(0, 0.5e-9 + 2 * len(order) * SLOT, 1e-12)
    slots, idle, ups, downs, turbo_on = [], [], [], [], []
    moves, start = [], 0.5e-9
    turbo = False
    for b in range(2):
        for kind in order:
            if kind.startswith("turbo"):
                turbo = kind == "turbo on"
                turbo_on.append((start + turbo_delay, turbo))
            if kind in ("up", "dn"):
                slots.append((start, start + SLOT, b))
                (ups if kind == "up" else downs).append((start, start + WIDTH))
                size = STEPS[f"{kind}_{'turbo' if turbo else 'fine'}_mv"][b] * 1e-3
                moves.append((start + WIDTH / 2, size if kind == "up" else -size))
            else:
                idle.append((start, start + SLOT))
            start += SLOT
    v = 0.35 + DRIFT * t
    for when, size in moves:
        v += size * np.clip((t - when) / 50e-12 + 0.5, 0, 1)
    highs = []
    for when, on in turbo_on:
        if on:
            begin = when
        else:
            highs.append((begin, when))
    return t, v, slots, idle, logic(t, ups), logic(t, downs), logic(t, highs)


def table_of(run):
    t, v, slots, _, upp, dnp, turbo = run
    ups, downs = fm.pulses(t, upp, VDD / 2), fm.pulses(t, dnp, VDD / 2)
    return fm.step_table(t, v, slots, ups, downs, lambda x: np.interp(x, t, turbo) > VDD / 2, 2, LEAD, DRIFT)


def test_step_table_of_known_steps():
    table = table_of(step_run())
    for name, row in STEPS.items():
        assert table[name] == pytest.approx(row, abs=1e-4), name


def test_step_table_takes_the_pulse_not_the_position():
    table = table_of(step_run(order=("band", "dn", "up", "turbo on", "dn", "up", "turbo off")))
    for name, row in STEPS.items():
        assert table[name] == pytest.approx(row, abs=1e-4), name


def test_drift_is_taken_off_each_step():
    t, v, slots, _, upp, dnp, turbo = step_run()
    ups, downs = fm.pulses(t, upp, VDD / 2), fm.pulses(t, dnp, VDD / 2)
    kept = fm.step_table(t, v, slots, ups, downs, lambda x: np.interp(x, t, turbo) > VDD / 2, 2, LEAD)
    assert kept["up_fine_mv"][0] == pytest.approx(0.50 - 20.0 * SLOT * 1e3, abs=1e-4)


def test_a_turbo_change_inside_a_pulse_is_caught():
    t, _, _, idle, upp, dnp, turbo = step_run(turbo_delay=-SLOT / 2)
    pulses = fm.pulses(t, upp, VDD / 2) + fm.pulses(t, dnp, VDD / 2)
    assert fm.outside_slots(fm.changes(t, turbo, VDD / 2), idle)
    assert not fm.idle_overlaps(pulses, idle)
    t, _, _, idle, upp, dnp, turbo = step_run()
    assert not fm.outside_slots(fm.changes(t, turbo, VDD / 2), idle)


def test_a_pulse_in_an_idle_slot_is_caught():
    t, _, _, idle, upp, dnp, _ = step_run()
    late = [(s + SLOT + 10e-12, e + SLOT + 10e-12) for s, e in fm.pulses(t, dnp, VDD / 2)]
    assert len(fm.idle_overlaps(late, idle)) == 4


def test_busy_windows_of_a_pulse_train():
    t = np.arange(0, 2e-9, 1e-12)
    v = logic(t, [(0.5e-9, 0.62e-9), (1.2e-9, 1.32e-9)])
    windows = [(0.40e-9, 0.45e-9), (0.60e-9, 0.70e-9), (1.30e-9, 1.31e-9), (1.00e-9, 1.10e-9)]
    assert fm.busy(t, v, VDD / 2, windows) == [windows[1], windows[2]]
    assert fm.busy(t, v, VDD / 2, windows[::-1]) == [windows[2], windows[1]]
    with pytest.raises(fm.MeasureError):
        fm.busy(t, v, VDD / 2, [(1.9e-9, 2.1e-9)])
    with pytest.raises(fm.MeasureError):
        fm.busy(t, v[:-1], VDD / 2, windows)


def test_garbled_step_runs_fail():
    t, v, slots, _, upp, dnp, turbo = step_run()
    at = lambda x: np.interp(x, t, turbo) > VDD / 2
    ups, downs = fm.pulses(t, upp, VDD / 2), fm.pulses(t, dnp, VDD / 2)
    with pytest.raises(fm.MeasureError):      # a pulse runs over its slot's end
        fm.step_table(t, v, slots, [(s, s + SLOT) for s, _ in ups], downs, at, 2, LEAD, DRIFT)
    with pytest.raises(fm.MeasureError):      # a pulse missing
        fm.step_table(t, v, slots, ups[1:], downs, at, 2, LEAD, DRIFT)
    with pytest.raises(fm.MeasureError):      # VCTRL falls on UP pulses
        fm.step_table(t, v, slots, downs, ups, at, 2, LEAD, DRIFT)
    with pytest.raises(fm.MeasureError):      # a run that ends inside a pulse
        fm.pulses(t, np.where(t > t[-1] - 5e-12, VDD, upp), VDD / 2)


# LATCH

def latch_run(decisions, cycles_per_evaluation=4, extra_done=None):
    """Clock every cycle, EN high one cycle in four, DONE 40 ps after each enabled edge, Q set to the
    decision there and held."""
    count = cycles_per_evaluation * (len(decisions) + 1)
    t = np.arange(0, count * T, 0.5e-12)
    edges = 0.1e-9 + np.arange(count) * T
    clk = logic(t, [(e, e + T / 2) for e in edges])
    enabled = edges[cycles_per_evaluation - 1::cycles_per_evaluation][:len(decisions)]
    en = logic(t, [(e - T / 2 + 20e-12, e + T / 2 + 20e-12) for e in enabled])
    dones = [(e + 40e-12, e + T / 2) for e in enabled] + ([extra_done] if extra_done else [])
    done = logic(t, dones)
    q = np.zeros_like(t)
    for e, late in zip(enabled, decisions):
        q = np.where(t > e + 35e-12, VDD if late else 0.0, q)
    return t, clk, en, done, q, enabled


def test_latch_decisions_of_a_known_run():
    decisions = [False, True, True, False, True]
    t, clk, en, done, q, enabled = latch_run(decisions)
    found = fm.latch_decisions(t, clk, en, done, q, VDD, T)
    assert [late for _, late in found] == decisions
    assert [e for e, _ in found] == pytest.approx(enabled.tolist(), abs=1e-13)


def test_latch_evaluations_with_en_low_or_no_done_fail():
    t, clk, en, done, q, enabled = latch_run([False, True], extra_done=(0.1e-9 + 40e-12, 0.1e-9 + T / 2))
    with pytest.raises(fm.MeasureError):
        fm.latch_decisions(t, clk, en, done, q, VDD, T)
    t, clk, en, done, q, enabled = latch_run([False, True])
    with pytest.raises(fm.MeasureError):
        fm.latch_decisions(t, clk, en, np.zeros_like(done), q, VDD, T)
    with pytest.raises(fm.MeasureError):
        fm.latch_decisions(t, clk, en[:-1], done, q, VDD, T)


OFFSETS = np.arange(-3.0, 3.01, 0.5)


def test_switch_point_on_a_rising_and_a_falling_sweep():
    assert fm.switch_point(OFFSETS, OFFSETS > 0.8) == pytest.approx(0.75)
    assert fm.switch_point(OFFSETS[::-1], OFFSETS[::-1] > -1.2) == pytest.approx(-1.25)


def test_swapped_decisions_fail():
    with pytest.raises(fm.MeasureError):
        fm.switch_point(OFFSETS, OFFSETS < 0.8)
    with pytest.raises(fm.MeasureError):
        fm.switch_point(OFFSETS[::-1], OFFSETS[::-1] < 0.8)


def test_both_sides_of_a_sweep_with_hysteresis():
    # the rising sweep turns late above +1.0 ps, the falling one early below 0
    sweep = np.concatenate([OFFSETS, OFFSETS[-2::-1]])
    late = np.concatenate([OFFSETS > 1.1, OFFSETS[-2::-1] > -0.1])
    assert fm.latch_sweeps(sweep, late) == pytest.approx((1.25, -0.25))
    sweep = np.concatenate([OFFSETS, OFFSETS[-2::-1]])
    late = np.concatenate([OFFSETS > -0.1, OFFSETS[-2::-1] > 1.1])
    assert fm.latch_sweeps(sweep, late) == pytest.approx((-0.25, 1.25))


def test_garbled_latch_sweeps_fail():
    with pytest.raises(fm.MeasureError):          # two turns
        fm.switch_point(OFFSETS, (OFFSETS > 0.8) ^ (OFFSETS > 2.2))
    with pytest.raises(fm.MeasureError):          # no turn
        fm.switch_point(OFFSETS, OFFSETS > 5)
    with pytest.raises(fm.MeasureError):          # not monotonic
        fm.switch_point(np.r_[OFFSETS, 0.0], np.r_[OFFSETS > 0.8, True])
    with pytest.raises(fm.MeasureError):          # a decision short
        fm.latch_sweeps(np.r_[OFFSETS, OFFSETS[-2::-1]], OFFSETS > 0.8)


# COMPARE

def two_steps(first=-10.0, rate=1.3, start=0.4):
    """Sampled edges every 4 T with errors: settled at `start`, a step of `first` ps at update 5, recovered
    at `rate` ps a update, then the opposite step at update 15."""
    times = 0.1e-9 + 4 * T * np.arange(26)
    errors, e = [], start
    for k in range(26):
        if k in (5, 15):
            e += first if k == 5 else -first
        errors.append(e)
        if k >= 5:
            e -= np.sign(e) * min(rate, abs(e))
    return times, np.array(errors), times[4] + T, times[14] + T


def test_step_responses_of_both_steps():
    times, errors, t_up, t_down = two_steps()
    before, series = fm.step_response(times, errors, t_up, T, 6)
    assert before == pytest.approx(0.4)
    assert series[0] == pytest.approx(-9.6)
    assert fm.least_squares_rate(series) == pytest.approx(1.3)
    before, series = fm.step_response(times, errors, t_down, T, 6)
    assert series[0] == pytest.approx(before + 10.0)
    assert fm.least_squares_rate(series) == pytest.approx(-1.3)


def test_steps_in_the_other_order():
    times, errors, t_down, t_up = two_steps(first=10.0)
    assert fm.least_squares_rate(fm.step_response(times, errors, t_down, T, 6)[1]) == pytest.approx(-1.3)
    assert fm.least_squares_rate(fm.step_response(times, errors, t_up, T, 6)[1]) == pytest.approx(1.3)


def test_worst_rate_error_in_both_orders():
    assert fm.worst_rate_error([(1.3, 1.2), (1.0, 1.2)]) == pytest.approx(100 * 0.2 / 1.2)
    assert fm.worst_rate_error([(1.0, 1.2), (1.3, 1.2)]) == pytest.approx(100 * 0.2 / 1.2)
    assert fm.worst_rate_error([(-1.3, -1.3), (1.3, -1.3)]) == pytest.approx(200.0)
    with pytest.raises(fm.MeasureError):
        fm.worst_rate_error([])


def test_garbled_step_responses_fail():
    times, errors, t_up, t_down = two_steps()
    with pytest.raises(fm.MeasureError):          # too few updates after the step
        fm.step_response(times, errors, times[-3], T, 6)
    with pytest.raises(fm.MeasureError):          # no update before it
        fm.step_response(times, errors, times[0] - T, T, 6)
    with pytest.raises(fm.MeasureError):
        fm.step_response(times[::-1], errors, t_up, T, 6)
    with pytest.raises(fm.MeasureError):
        fm.step_response(times, errors[:-1], t_up, T, 6)


# ALPHA

def test_pulse_edge_is_the_last_edge_before_the_pulse():
    far = 5e-12 + T * np.arange(12)
    assert fm.pulse_edge(far, far[7] + 60e-12, T) == 7
    assert fm.pulse_edge(far, far[3] + 60e-12, T) == 3


def test_pulse_edge_without_a_near_edge_fails():
    far = 5e-12 + T * np.arange(12)
    with pytest.raises(fm.MeasureError):
        fm.pulse_edge(far, far[0] - 10e-12, T)
    with pytest.raises(fm.MeasureError):
        fm.pulse_edge(far, far[3] + 60e-12, 40e-12)
    with pytest.raises(fm.MeasureError):
        fm.pulse_edge(far[::-1], far[3] + 60e-12, T)


def test_single_pulse_shape():
    t = np.arange(0, 2e-9, 0.5e-12)
    upp = logic(t, [(1.0e-9, 1.12e-9)])
    start, width, edge = fm.single_pulse(t, upp, np.zeros_like(t), VDD)
    assert start == pytest.approx(1.0e-9, abs=1e-13)
    assert width == pytest.approx(120e-12, abs=1e-13)
    assert edge == pytest.approx(10e-12, abs=1e-13)


def test_a_down_pulse_is_not_the_single_up_pulse():
    t = np.arange(0, 2e-9, 0.5e-12)
    pulse = logic(t, [(1.0e-9, 1.12e-9)])
    with pytest.raises(fm.MeasureError):
        fm.single_pulse(t, np.zeros_like(t), pulse, VDD)
    with pytest.raises(fm.MeasureError):
        fm.single_pulse(t, pulse, pulse, VDD)
    with pytest.raises(fm.MeasureError):
        fm.single_pulse(t, logic(t, [(0.5e-9, 0.6e-9), (1.0e-9, 1.12e-9)]), np.zeros_like(t), VDD)
