import math
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT))

from model import Loop, load  # noqa: E402
from model.ripple import Ripple, loss_of_lock_events, ripple_runs  # noqa: E402

T_S = 1 / 3.2e9


def test_ripple_delay_is_a_sine_of_the_fitted_sensitivity():
    ripple = Ripple(-0.1)
    # 20 mV p-p at -0.1 ps/mV: -1 ps at a quarter period, +1 ps at three quarters
    assert ripple.delay_ps(5e-9) == pytest.approx(-1.0)
    assert ripple.delay_ps(15e-9) == pytest.approx(1.0)
    assert ripple.delay_ps(0.0) == pytest.approx(0.0)


def test_each_update_sees_the_ripple_at_its_own_time():
    loop = Loop(load(CASES / "fits_nominal.json"), T_S)
    Ripple(0.2).attach(loop)
    seen = []
    for _ in range(16):         # one ripple period is 16 updates at 3.2 GHz
        loop.update(turbo=False, force_up=False, pump_en=False, preset=False)
        seen.append(loop.extra_delay_ps)
    expected = [2.0 * math.sin(2 * math.pi * 50e6 * 4 * T_S * k) for k in range(16)]
    assert seen == pytest.approx(expected)
    assert max(seen) - min(seen) == pytest.approx(4.0, rel=0.01)


def test_ripple_needs_a_number():
    with pytest.raises(ValueError):
        Ripple(float("nan"))


def test_loss_of_lock_events_counts_falls():
    assert loss_of_lock_events([1, 1, 1, 1]) == 0
    assert loss_of_lock_events([1, 0, 0, 1, 1, 0, 1]) == 2
    assert loss_of_lock_events([1, 1, 1, 0]) == 1


@pytest.mark.parametrize("samples", [[], [1, None, 1], [1, 2, 1], [0, 1, 1]])
def test_loss_of_lock_events_garbled_fails(samples):
    with pytest.raises(ValueError):
        loss_of_lock_events(samples)


def test_ripple_run_that_cannot_run_fails(tmp_path):
    rows = ripple_runs(CASES / "fits_nominal.json", [{"fref": 3.2e9, "sens_ps_per_mv": -0.1}], tmp_path,
                       sources=[tmp_path / "missing.sv"])
    assert len(rows) == 1 and rows[0]["locked"] is False and rows[0]["err"]


def test_ripple_run_locks_and_counts(tmp_path):
    cases = [{"fref": 3.2e9, "sens_ps_per_mv": -0.1}, {"fref": 3.2e9, "sens_ps_per_mv": -0.6}]
    small, large = ripple_runs(CASES / "fits_nominal.json", cases[:1], tmp_path / "a") + \
        ripple_runs(CASES / "fits_nominal.json", cases[1:], tmp_path / "b")
    # 2 ps p-p is tracked: what the far end keeps is about the dither
    assert small["locked"] and small["lol_events"] == 0 and small["edge_pp_ps"] < 3.5
    # 12 ps p-p slews up to 2.3 ps an update, past the fine step: lock is lost and the far end moves
    assert large["lol_events"] > 0 and large["edge_pp_ps"] > 5


# THE MODEL BENCH'S RIPPLE PART

def bench_with(monkeypatch, rows):
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench_ripple", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    monkeypatch.setattr(bench, "lock_point", lambda fits, fref: (1, 0.35))
    monkeypatch.setattr(bench.ripple, "supply_sensitivity", lambda *a: -0.1 if a[5] > 400 else -0.12)
    monkeypatch.setattr(bench, "ripple_runs", lambda path, cases, folder: rows)
    return bench


def figures(text):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in text.splitlines() if "=" in line
                                              and not line.startswith("#"))}


def test_ripple_figures_take_the_sum_and_the_worst(monkeypatch, capsys, tmp_path):
    rows = [{"fref": 2.4e9, "locked": True, "err": None, "lol_events": 0, "edge_pp_ps": 2.7},
            {"fref": 3.2e9, "locked": True, "err": None, "lol_events": 2, "edge_pp_ps": 3.1}]
    bench = bench_with(monkeypatch, rows)
    assert bench.ripple_mode(None, tmp_path, {}, tmp_path / "fits.json") is None
    got = figures(capsys.readouterr().out)
    assert got["ripple_lol_events"] == 2 and got["ripple_pp_ps"] == pytest.approx(3.1)
    assert got["ripple_sens_ps_per_mv_2g4"] == pytest.approx(-0.1)
    assert got["ripple_sens_ps_per_mv_3g2"] == pytest.approx(-0.12)
    bench = bench_with(monkeypatch, rows[::-1])
    bench.ripple_mode(None, tmp_path, {}, tmp_path / "fits.json")
    got = figures(capsys.readouterr().out)
    assert got["ripple_lol_events"] == 2 and got["ripple_pp_ps"] == pytest.approx(3.1)


def test_no_lock_prints_no_total_and_is_no_crash(monkeypatch, capsys, tmp_path):
    rows = [{"fref": 2.4e9, "locked": True, "err": None, "lol_events": 0, "edge_pp_ps": 2.7},
            {"fref": 3.2e9, "locked": False, "err": "no lock within 12.0 us"}]
    bench = bench_with(monkeypatch, rows)
    assert bench.ripple_mode(None, tmp_path, {}, tmp_path / "fits.json") is None
    got = figures(capsys.readouterr().out)
    assert "ripple_lol_events" not in got and "ripple_lol_events_2g4" in got


def test_ripple_run_that_did_not_finish_fails_the_bench(monkeypatch, capsys, tmp_path):
    rows = [{"fref": 2.4e9, "locked": False, "err": "run did not finish: no result written"},
            {"fref": 3.2e9, "locked": True, "err": None, "lol_events": 0, "edge_pp_ps": 3.1}]
    bench = bench_with(monkeypatch, rows)
    assert "did not finish" in bench.ripple_mode(None, tmp_path, {}, tmp_path / "fits.json")
    assert "ripple_lol_events" not in figures(capsys.readouterr().out)
