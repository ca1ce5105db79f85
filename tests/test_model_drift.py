import copy
import json
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT))

from model import Loop, load  # noqa: E402
from model.drift import (Drift, band_changes, box_path, box_ramps, clamp_room_mv, drift_runs,  # noqa: E402
                         loss_events)

T_S = 1 / 3.2e9


@pytest.fixture
def start():
    return load(CASES / "fits_linear.json")


@pytest.fixture
def end(start):
    """The linear fits at the other corner: 10 % slower on a shifted, finer grid, larger steps, other clamps,
    VPRE, offset, alpha and supply."""
    fits = copy.deepcopy(start)
    grid = [0.15, 0.3, 0.45, 0.7]
    fits["line"] = {"vctrl_v": grid, "delay_ps": [[1.1 * (100 * b + 2000 * (v - 0.1)) for v in grid]
                                                  for b in range(1, 5)]}
    pump = fits["pump"]
    pump["vctrl_v"] = [0.3, 0.5]
    for name, size in (("up_fine_mv", 0.7), ("dn_fine_mv", 0.6), ("up_turbo_mv", 2.1), ("dn_turbo_mv", 1.8)):
        pump[name] = [[size, size + 0.2] for _ in range(4)]
    pump["leak_mv_per_update"] = [-0.02, -0.04]
    pump |= {"clamp_lo_v": 0.27, "clamp_hi_v": 0.49, "vpre_v": 0.26}
    fits |= {"vdd": 0.735, "temp": 105.0, "alpha": 0.8, "offset_ps": 2.0}
    return fits


def loops(start, end, x):
    drifted = Loop(start, T_S)
    Drift(start, end).apply(drifted, x)
    return drifted, Loop(start, T_S), Loop(end, T_S)


POINTS = [0.05, 0.2, 0.27, 0.33, 0.41, 0.5, 0.66, 0.8]


# TABLES BETWEEN TWO FITS

@pytest.mark.parametrize("x", [0.0, 1.0])
def test_the_ends_are_the_two_fits(start, end, x):
    drifted, first, last = loops(start, end, x)
    same = first if x == 0 else last
    for v in POINTS:
        for band in range(4):
            assert drifted.delay_ps(band, v) == pytest.approx(same.delay_ps(band, v))
            for up in (True, False):
                for turbo in (True, False):
                    assert drifted.step_v(up, turbo, band, v) == pytest.approx(same.step_v(up, turbo, band, v))
        drifted.v = same.v = v
        assert drifted.leak_v(4 * T_S) == pytest.approx(same.leak_v(4 * T_S))
    for name in ("clamp_lo", "clamp_hi", "vpre", "offset_ps", "alpha"):
        assert getattr(drifted, name) == pytest.approx(getattr(same, name))


def test_between_the_ends_every_table_is_linear_in_x(start, end):
    drifted, first, last = loops(start, end, 0.25)
    mix = lambda a, b: 0.75 * a + 0.25 * b
    for v in POINTS:
        assert drifted.delay_ps(2, v) == pytest.approx(mix(first.delay_ps(2, v), last.delay_ps(2, v)))
        assert drifted.step_v(True, False, 2, v) == pytest.approx(mix(first.step_v(True, False, 2, v),
                                                                       last.step_v(True, False, 2, v)))
    assert drifted.clamp_hi == pytest.approx(mix(0.45, 0.49))
    assert drifted.offset_ps == pytest.approx(0.5)
    assert drifted.alpha == pytest.approx(0.95)


def test_vctrl_follows_the_supply_once_a_call(start, end):
    loop = Loop(start, T_S)
    loop.v = 0.3
    drift = Drift(start, end)
    drift.apply(loop, 0.0)
    assert loop.v == pytest.approx(0.3)
    for k in range(1, 5):
        drift.apply(loop, k / 4)
    assert loop.v == pytest.approx(0.3 + 0.035)
    # x stops at 1, and the supply with it
    drift.apply(loop, 1.5)
    assert loop.v == pytest.approx(0.335) and drift.x == 1.0


def test_fits_of_other_band_counts_refuse(start, end):
    end["bands"] = 3
    end["line"]["delay_ps"] = end["line"]["delay_ps"][:3]
    for name in ("up_fine_mv", "dn_fine_mv", "up_turbo_mv", "dn_turbo_mv"):
        end["pump"][name] = end["pump"][name][:3]
    with pytest.raises(ValueError, match="bands"):
        Drift(start, end)


# THE BOX

def test_the_ramps_from_both_temperatures_cover_all_four_diagonal_directions():
    cold, hot = box_ramps(0), box_ramps(105)
    assert cold == [((0.665, 0), (0.735, 105)), ((0.735, 0), (0.665, 105))]
    assert {(a, b) for a, b in cold + hot} == {(b, a) for a, b in cold + hot}


def test_box_file_names_carry_supply_and_temperature(tmp_path):
    assert box_path("ss_0v665_105c", 0.735, 105.0, tmp_path) == tmp_path / "ss_0v665_105c_v0.735_t105.json"


# COUNTS

def test_loss_events_count_a_falling_locked_or_a_rising_lol_once():
    assert loss_events([1, 1, 1], [0, 0, 0]) == 0
    assert loss_events([1, 0, 0, 1, 1], [0, 1, 1, 1, 1]) == 1
    assert loss_events([1, 0, 1, 1, 0], [0, 0, 0, 0, 1]) == 2
    assert loss_events([1, 1], [0, 1]) == 1
    assert loss_events([1, 0, 1, 0], [0, 1, 1, 1]) == 2


@pytest.mark.parametrize("locked, lol", [([], []), ([1, None], [0, 0]), ([1, 1], [0, 2]), ([0, 1], [0, 0]),
                                         ([1, 1], [0])])
def test_garbled_samples_fail(locked, lol):
    with pytest.raises(ValueError):
        loss_events(locked, lol)


def test_band_changes_and_clamp_room():
    assert band_changes([3, 3, 3]) == 0
    assert band_changes([3, 0, 1, 2, 3]) == 4
    assert clamp_room_mv([0.30, 0.42], [0.29, 0.29], [0.43, 0.43]) == pytest.approx(10.0)
    assert clamp_room_mv([0.28], [0.29], [0.43]) == pytest.approx(-10.0)


# RTL AROUND THE MODEL

def test_a_drift_run_that_cannot_run_fails(tmp_path):
    path = CASES / "fits_linear.json"
    rows = drift_runs([(path, path)], [2.4e9, 3.2e9], tmp_path, sources=[tmp_path / "missing.sv"])
    assert len(rows) == 2
    assert all(not r["ramped"] and r["err"].startswith("run did not finish") for r in rows)


def eight_band(tmp_path, name, slower):
    """The typical cold fits with every delay `slower` times longer and VDD 35 mV up, as a far corner."""
    fits = json.loads((CASES / "fits" / "tt_0v70_25c_t0.json").read_text())
    fits["line"]["delay_ps"] = [[round(d * slower, 3) for d in row] for row in fits["line"]["delay_ps"]]
    fits["vdd"] = round(fits["vdd"] + (0.035 if slower != 1 else 0), 3)
    path = tmp_path / name
    path.write_text(json.dumps(fits))
    return path


def test_a_small_drift_is_tracked_and_a_fast_one_is_not(tmp_path):
    start, end = eight_band(tmp_path, "start.json", 1.0), eight_band(tmp_path, "end.json", 1.03)
    slow, = drift_runs([(start, end)], [3.2e9], tmp_path / "slow")
    fast, = drift_runs([(start, end)], [3.2e9], tmp_path / "fast", ramp_us=0.05)
    assert slow["ramped"] and slow["err"] is None
    assert slow["lol_events"] == 0 and slow["band_changes"] == 0 and slow["band_end"] == slow["band_lock"]
    # the loop lowers VCTRL against the slower line although the supply lifts it
    assert slow["vctrl_end_v"] < slow["vctrl_lock_v"] + 0.035
    assert fast["ramped"] and fast["lol_events"] > 0
    assert fast["worst_error_ps"] > slow["worst_error_ps"]


# THE MODEL BENCH'S DRIFT PART

def bench_with(monkeypatch, rows, asked=None):
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench_drift", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)

    def runs(ramps, frefs, folder):
        if asked is not None:
            asked.extend((a.name, b.name, f) for a, b in ramps for f in frefs)
        return rows

    monkeypatch.setattr(bench, "drift_runs", runs)
    return bench


def box(tmp_path, temps=(0, 105)):
    fits = json.loads((CASES / "fits_linear.json").read_text())
    for vdd in (0.665, 0.735):
        for temp in temps:
            fits["commit"] = {"head": "0123456789abcdef0123456789abcdef01234567", "clean": True}
            box_path("tt_0v70_25c", vdd, temp, tmp_path).write_text(json.dumps(fits))
    return tmp_path


def corner(temp):
    from types import SimpleNamespace
    return SimpleNamespace(name="tt_0v70_25c", temp=float(temp))


def ramped(fref, events=0, changes=0, room=12.0, err=None):
    return {"start": "a", "end": "b", "fref": fref, "ramped": True, "err": err, "lol_events": events,
            "band_changes": changes, "band_lock": 3, "band_end": 3, "vctrl_lock_v": 0.33, "vctrl_end_v": 0.36,
            "clamp_room_mv": room, "worst_error_ps": 2.5}


def figures(text):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in text.splitlines() if "=" in line
                                              and not line.startswith("#"))}


def test_drift_figures_are_sums_and_the_least_room(monkeypatch, capsys, tmp_path):
    asked = []
    rows = [ramped(2.4e9, room=20.0), ramped(3.2e9, 1, 2, room=8.5), ramped(2.4e9), ramped(3.2e9, 0, 1)]
    bench = bench_with(monkeypatch, rows, asked)
    assert bench.drift_mode(corner(105), tmp_path, box(tmp_path)) is None
    out = capsys.readouterr().out
    got = figures(out)
    assert got["drift_lol_events"] == 1 and got["drift_band_changes"] == 3
    assert got["drift_clamp_room_mv"] == pytest.approx(8.5)
    assert "commit 0123456789ab" in out and out.count("# drift ") == 4
    assert [a[:2] for a in asked[::2]] == [("tt_0v70_25c_v0.665_t105.json", "tt_0v70_25c_v0.735_t0.json"),
                                           ("tt_0v70_25c_v0.735_t105.json", "tt_0v70_25c_v0.665_t0.json")]
    assert sorted({a[2] for a in asked}) == [2.4e9, 3.2e9]


def test_a_missing_box_file_fails_the_bench(monkeypatch, tmp_path):
    bench = bench_with(monkeypatch, [])
    with pytest.raises(SystemExit, match="v0.735_t105"):
        bench.drift_mode(corner(0), tmp_path, box(tmp_path, temps=(0,)))


def test_a_drift_run_that_did_not_finish_fails_the_bench(monkeypatch, capsys, tmp_path):
    rows = [ramped(2.4e9), {"start": "a", "end": "b", "fref": 3.2e9, "ramped": False,
                            "err": "run did not finish: no result written"}]
    bench = bench_with(monkeypatch, rows)
    assert "did not finish" in bench.drift_mode(corner(0), tmp_path, box(tmp_path))
    assert "drift_lol_events" not in figures(capsys.readouterr().out)


def test_no_lock_on_the_start_fits_leaves_no_figure(monkeypatch, capsys, tmp_path):
    rows = [ramped(2.4e9), {"start": "a", "end": "b", "fref": 3.2e9, "ramped": False,
                            "err": "no lock on the start fits: no lock within 12.0 us"}]
    bench = bench_with(monkeypatch, rows)
    assert bench.drift_mode(corner(0), tmp_path, box(tmp_path)) is None
    out = capsys.readouterr().out
    assert "drift_lol_events" not in figures(out) and "no lock on the start fits" in out


def test_an_end_off_lock_with_no_loss_seen_leaves_no_figure(monkeypatch, capsys, tmp_path):
    rows = [ramped(2.4e9), ramped(3.2e9, err="lock at 1.60 T")]
    bench = bench_with(monkeypatch, rows)
    assert bench.drift_mode(corner(0), tmp_path, box(tmp_path)) is None
    assert "drift_band_changes" not in figures(capsys.readouterr().out)


def test_a_point_off_the_box_temperatures_runs_no_drift(monkeypatch, capsys, tmp_path):
    asked = []
    bench = bench_with(monkeypatch, [], asked)
    assert bench.drift_mode(corner(25), tmp_path, box(tmp_path)) is None
    assert asked == [] and "no drift runs at 25 C" in capsys.readouterr().out
