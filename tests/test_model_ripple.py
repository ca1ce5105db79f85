import json
import math
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT))

from model import Loop, load  # noqa: E402
from model.ripple import Ripple, loss_of_lock_events, ripple_runs, sensitivity  # noqa: E402

T_S = 1 / 3.2e9


def eight_bands(fits):
    """The four-band typical fits spread over the line's eight bands: band 2k is old band k, band 2k + 1
    lies halfway between old bands k and k + 1 on a log scale (the top one as far above old band 3), and
    both take old band k's pump steps, as pump level k."""
    delays = fits["line"]["delay_ps"]
    spread = []
    for k, row in enumerate(delays):
        above = delays[k + 1] if k + 1 < len(delays) else [d * d / lower for d, lower in zip(row, delays[k - 1])]
        spread += [row, [round(math.sqrt(d * up), 1) for d, up in zip(row, above)]]
    fits["line"]["delay_ps"] = spread
    for name in ("up_fine_mv", "dn_fine_mv", "up_turbo_mv", "dn_turbo_mv"):
        fits["pump"][name] = [row for row in fits["pump"][name] for _ in range(2)]
    fits["bands"] = 2 * len(delays)
    fits["generator"] += "; spread over eight bands by tests/test_model_ripple.py"
    return fits


def with_supply(tmp_path, sens_ps_per_mv, name="fits.json"):
    fits = eight_bands(json.loads((CASES / "fits_nominal.json").read_text()))
    fits["supply"] = {"fref_hz": [2.4e9, 3.2e9], "sens_ps_per_mv": [-0.05, sens_ps_per_mv], "band": [3, 2],
                      "vctrl_v": [0.32, 0.32]}
    path = tmp_path / name
    path.write_text(json.dumps(fits))
    return path


# RIPPLE ON THE MODEL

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


# SENSITIVITY IN THE FITS

def test_sensitivity_by_frequency(tmp_path):
    fits = json.loads(with_supply(tmp_path, -0.12).read_text())
    assert sensitivity(fits, 3.2e9) == pytest.approx(-0.12)
    assert sensitivity(fits, 2.4e9) == pytest.approx(-0.05)


@pytest.mark.parametrize("change", [
    lambda f: f.pop("supply"),
    lambda f: f["supply"].update(sens_ps_per_mv=[-0.05]),
    lambda f: f["supply"].update(sens_ps_per_mv=[-0.05, "x"]),
    lambda f: f["supply"].update(sens_ps_per_mv=[-0.05, float("nan")]),
    lambda f: f["supply"].update(fref_hz=[2.4e9, 3.0e9]),
])
def test_sensitivity_missing_or_garbled_fails(tmp_path, change):
    fits = json.loads(with_supply(tmp_path, -0.12).read_text())
    change(fits)
    with pytest.raises(ValueError):
        sensitivity(fits, 3.2e9)


# LOSS OF LOCK

def test_loss_of_lock_events_counts_falls():
    assert loss_of_lock_events([1, 1, 1, 1]) == 0
    assert loss_of_lock_events([1, 0, 0, 1, 1, 0, 1]) == 2
    assert loss_of_lock_events([1, 1, 1, 0]) == 1


@pytest.mark.parametrize("samples", [[], [1, None, 1], [1, 2, 1], [0, 1, 1]])
def test_loss_of_lock_events_garbled_fails(samples):
    with pytest.raises(ValueError):
        loss_of_lock_events(samples)


# RTL AROUND THE MODEL

def test_ripple_run_that_cannot_run_fails(tmp_path):
    rows = ripple_runs(with_supply(tmp_path, -0.1), [3.2e9], tmp_path, sources=[tmp_path / "missing.sv"])
    assert len(rows) == 1 and rows[0]["locked"] is False and rows[0]["err"]


def test_ripple_run_without_a_sensitivity_fails(tmp_path):
    path = with_supply(tmp_path, -0.1)
    fits = json.loads(path.read_text())
    fits.pop("supply")
    path.write_text(json.dumps(fits))
    rows = ripple_runs(path, [3.2e9], tmp_path)
    assert len(rows) == 1 and rows[0]["locked"] is False and "did not finish" in rows[0]["err"]


def test_ripple_run_locks_and_counts(tmp_path):
    small, = ripple_runs(with_supply(tmp_path, -0.1, "small.json"), [3.2e9], tmp_path / "a")
    large, = ripple_runs(with_supply(tmp_path, -0.6, "large.json"), [3.2e9], tmp_path / "b")
    # 2 ps p-p is tracked: what the far end keeps is about the dither
    assert small["locked"] and small["lol_events"] == 0 and small["edge_pp_ps"] < 3.5
    assert small["sens_ps_per_mv"] == pytest.approx(-0.1)
    # 12 ps p-p slews up to 2.3 ps an update, past the fine step: lock is lost and the far end moves
    assert large["lol_events"] > 0 and large["edge_pp_ps"] > 5


# THE MODEL BENCH'S RIPPLE PART

def bench_with(monkeypatch, rows):
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench_ripple", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    monkeypatch.setattr(bench.ripple, "supply_sensitivity", lambda *a: -0.1 if a[5] > 400 else -0.12)
    monkeypatch.setattr(bench, "ripple_runs", lambda path, frefs, folder: rows)
    return bench


def figures(text):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in text.splitlines() if "=" in line
                                              and not line.startswith("#"))}


LOCKS = [{"fref": 2.4e9, "locked": True, "band": 1, "v": 0.35}, {"fref": 3.2e9, "locked": True, "band": 1, "v": 0.35}]


def locked(fref, events, pp, band=1, v=0.352):
    return {"fref": fref, "locked": True, "err": None, "lol_events": events, "edge_pp_ps": pp, "band": band,
            "v": v}


def test_ripple_figures_take_the_sum_and_the_worst(monkeypatch, capsys, tmp_path):
    rows = [locked(2.4e9, 0, 2.7), locked(3.2e9, 2, 3.1)]
    for order in (rows, rows[::-1]):
        bench = bench_with(monkeypatch, order)
        assert bench.ripple_mode(None, tmp_path, {}, tmp_path / "fits.json", LOCKS) is None
        got = figures(capsys.readouterr().out)
        assert got["ripple_lol_events"] == 2 and got["ripple_pp_ps"] == pytest.approx(3.1)
        assert got["ripple_sens_ps_per_mv_2g4"] == pytest.approx(-0.1)
        assert got["ripple_sens_ps_per_mv_3g2"] == pytest.approx(-0.12)
    written = json.loads((tmp_path / "fits.json").read_text())["supply"]
    assert written["fref_hz"] == [2.4e9, 3.2e9] and written["sens_ps_per_mv"] == [-0.1, -0.12]


def test_no_lock_prints_no_total_and_is_no_crash(monkeypatch, capsys, tmp_path):
    rows = [locked(2.4e9, 0, 2.7), {"fref": 3.2e9, "locked": False, "err": "no lock within 12.0 us"}]
    bench = bench_with(monkeypatch, rows)
    assert bench.ripple_mode(None, tmp_path, {}, tmp_path / "fits.json", LOCKS) is None
    got = figures(capsys.readouterr().out)
    assert "ripple_lol_events" not in got and "ripple_lol_events_2g4" in got


def test_lock_away_from_the_measured_point_gives_no_figure(monkeypatch, capsys, tmp_path):
    rows = [locked(2.4e9, 0, 2.7, band=2), locked(3.2e9, 0, 2.9, v=0.37)]
    bench = bench_with(monkeypatch, rows)
    assert bench.ripple_mode(None, tmp_path, {}, tmp_path / "fits.json", LOCKS) is None
    out = capsys.readouterr().out
    assert "ripple_lol_events" not in figures(out) and "band 2" in out and "0.370 V" in out


def test_ripple_run_that_did_not_finish_fails_the_bench(monkeypatch, capsys, tmp_path):
    rows = [{"fref": 2.4e9, "locked": False, "err": "run did not finish: no result written"},
            locked(3.2e9, 0, 3.1)]
    bench = bench_with(monkeypatch, rows)
    assert "did not finish" in bench.ripple_mode(None, tmp_path, {}, tmp_path / "fits.json", LOCKS)
    assert "ripple_lol_events" not in figures(capsys.readouterr().out)


def test_a_frequency_the_lock_runs_did_not_lock_gets_no_run(monkeypatch, capsys, tmp_path):
    asked = []
    bench = bench_with(monkeypatch, [locked(2.4e9, 0, 2.7)])
    monkeypatch.setattr(bench, "ripple_runs", lambda path, frefs, folder: asked.extend(frefs) or [locked(2.4e9, 0, 2.7)])
    locks = [LOCKS[0], {"fref": 3.2e9, "locked": False, "band": 0, "v": 0.7}]
    assert bench.ripple_mode(None, tmp_path, {}, tmp_path / "fits.json", locks) is None
    out = capsys.readouterr().out
    assert asked == [2.4e9] and "ripple_lol_events" not in figures(out) and "3.2 GHz: no lock" in out
