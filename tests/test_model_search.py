from collections import namedtuple

import pytest

from model.search import ClimbError, climbs, force_cycles, preset_cycles

Record = namedtuple("Record", "v turbo force_up pump_en preset")


def preset(v, count):
    return [Record(v, 1, 0, 0, 1) for _ in range(count)]


def forced(v0, count, step=1e-3):
    return [Record(v0 + step * (k + 1), 0, 1, 1, 0) for k in range(count)]


def idle(v, count):
    return [Record(v, 0, 0, 0, 0) for _ in range(count)]


def test_cycles_of_n_h_and_preset():
    assert [force_cycles(n) for n in (0, 1, 4, 5, 20)] == [1, 1, 1, 2, 5]
    assert [preset_cycles(n) for n in (0, 2, 3, 16)] == [3, 3, 3, 16]


def test_each_pass_climbs_before_its_n_h_updates():
    # first pass: 12 forced updates with N_H = 8, so a climb of 4 (4 mV); second pass: no climb
    trace = preset(0.20, 8) + forced(0.20, 12) + idle(0.212, 8) + preset(0.25, 4) + forced(0.25, 8)
    trace += [Record(0.3, 1, 1, 1, 0)] * 4
    found = climbs(trace, 8)
    assert [(c.start, c.updates) for c in found] == [(8, 4), (32, 0)]
    assert found[0].rise_mv == pytest.approx(4.0)
    assert found[1].rise_mv == 0.0


def test_turbo_updates_after_the_pass_are_not_counted():
    trace = preset(0.20, 4) + forced(0.20, 10) + [Record(0.3, 1, 1, 1, 0)] * 20 + idle(0.3, 4)
    assert [c.updates for c in climbs(trace, 8)] == [2]


def test_a_pass_short_of_n_h_fails():
    trace = preset(0.20, 4) + forced(0.20, 6) + idle(0.206, 4)
    with pytest.raises(ClimbError, match="fewer than the 8"):
        climbs(trace, 8)


def test_a_pass_cut_off_by_the_trace_end_is_left_out():
    trace = preset(0.20, 4) + forced(0.20, 12) + idle(0.212, 4) + preset(0.2, 4) + forced(0.2, 3)
    assert [c.updates for c in climbs(trace, 8)] == [4]
