import numpy as np
import pytest

from conftest import ROOT

import searchlevel
from model import Loop
from model.search import search_level as model_search_level


def test_every_band_is_read_at_band_0s_trip_plus_eleven_and_twenty_steps():
    found = searchlevel.level(0.250, [2.0, 1.5, 1.0, 0.5], n_h=20)
    assert (found.latency, found.forced, found.steps) == (11, 20, 31)
    assert found.volts == pytest.approx([0.312] * 4, abs=1e-12)
    assert found.trip_v == 0.250


def test_twice_the_step_rises_twice_as_far_and_always_up():
    one = searchlevel.level(0.25, [1.0], n_h=20).volts[0] - 0.25
    two = searchlevel.level(0.25, [2.0], n_h=20).volts[0] - 0.25
    assert one > 0 and two == pytest.approx(2 * one)


def test_n_h_rounds_up_to_whole_cycles_of_four():
    assert [searchlevel.forced_updates(n) for n in (0, 1, 4, 20, 21)] == [4, 4, 4, 20, 24]
    assert searchlevel.level(0.25, [1.0], n_h=21).steps == 11 + 24


def test_preset_above_the_trip_has_no_latency():
    found = searchlevel.level(0.25, [1.0], n_h=20, start_v=0.27)
    assert (found.latency, found.steps) == (0, 20)
    assert found.volts[0] == pytest.approx(0.29)
    below = searchlevel.level(0.25, [1.0], n_h=20, start_v=0.20)
    assert below.volts[0] == pytest.approx(0.281)


@pytest.mark.parametrize("steps", [[], [1.0, -1.0], [1.0, 0.0], [np.nan], [[1.0, 2.0]]])
def test_garbled_steps_raise(steps):
    with pytest.raises(ValueError):
        searchlevel.level(0.25, steps, n_h=20)


def test_missing_trip_raises():
    with pytest.raises(ValueError):
        searchlevel.level(float("nan"), [1.0], n_h=20)


def test_n_h_from_the_register_block():
    assert searchlevel.reset_defaults()["N_H"] == 4
    assert searchlevel.level(0.25, [1.0]).forced == 4


def test_garbled_or_missing_register_block_fails(tmp_path):
    garbled = tmp_path / "regs.sv"
    garbled.write_text("localparam logic [7:0] N_H_DEFAULT = 8'd20;\n")
    with pytest.raises(SystemExit):
        searchlevel.reset_defaults(garbled)
    twice = tmp_path / "twice.sv"
    twice.write_text((ROOT / "rtl" / "dll_regs.sv").read_text() + "\nlocalparam logic [7:0] N_H_DEFAULT = 8'd9;\n")
    with pytest.raises(SystemExit):
        searchlevel.reset_defaults(twice)
    with pytest.raises(FileNotFoundError):
        searchlevel.reset_defaults(tmp_path / "none.sv")


def climb_fits(vpre, trip, step_mv):
    grid = [0.15 + 0.01 * k for k in range(36)]
    steps = [[step_mv] * len(grid) for _ in range(4)]
    return {"generator": "tests/test_searchlevel.py", "corner": "tt_0v70_25c", "vdd": 0.7, "temp": 25, "bands": 4,
            "alpha": 1.0, "offset_ps": 0.0, "updates_per_clk": 4,
            "line": {"vctrl_v": grid, "delay_ps": [[200 + 1000 * (v - 0.15) + 100 * b for v in grid] for b in range(4)]},
            "pump": {"vctrl_v": grid, "up_fine_mv": steps, "dn_fine_mv": steps, "up_turbo_mv": steps,
                     "dn_turbo_mv": steps, "leak_mv_per_update": [0.0] * len(grid), "clamp_lo_v": trip,
                     "clamp_hi_v": 0.49, "vpre_v": vpre, "preset_settle_ns": 10.0}}


@pytest.mark.parametrize("offset", [0.1, 1.1, 2.1, 3.1])
def test_the_model_climb_ends_within_a_step_below_the_worst_latency(offset):
    # the trip a little past each of the four updates of a cycle: the model's climb, which follows the logic,
    # ends 8 to 11 whole steps past the trip, never above the shared level plus the step that crosses it
    step = 1.0
    trip = 0.200 + 4 * 10 * step * 1e-3 + offset * step * 1e-3
    level = model_search_level(Loop(climb_fits(0.200, trip, step), 1 / 3.2e9), 0, 16, 20)
    shared = searchlevel.level(trip, [step], n_h=20).volts[0]
    past = round((level.v - trip) * 1e3 / step - 20 - 0.5)
    assert 8 <= past <= 11
    assert shared - 3 * step * 1e-3 - 1e-9 <= level.v <= shared + step * 1e-3 + 1e-9


def test_band_steps_follow_the_pump_levels():
    assert searchlevel.band_steps([1.0, 2.0, 3.0, 4.0]) == [1.0, 1.0, 2.0, 2.0, 3.0, 3.0, 4.0, 4.0]
    with pytest.raises(ValueError):
        searchlevel.band_steps([1.0, 2.0, 3.0])
