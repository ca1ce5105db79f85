import json
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
import fitmeas as fm  # noqa: E402

# the model package ahead of benches/model.py, the model bench
sys.path.insert(0, str(ROOT))

from model.fits import load  # noqa: E402

T0, T1 = 312.5e-12, 322.5e-12


def vctrl_case():
    table = fm.read_columns(CASES / "vctrl_steps.csv", 2)
    return table[:, 0], table[:, 1]


def edge_case():
    table = fm.read_columns(CASES / "edges_period_step.csv", 2)
    kind, times = table[:, 0], table[:, 1]
    return times[kind == 0], times[kind == 1], times[kind == 2]


# PUMP STEPS AND DRIFT

def test_drift_is_the_known_slope():
    t, v = vctrl_case()
    assert fm.drift_rate(t, v, 0.1e-9, 0.9e-9) == pytest.approx(-20.0, rel=1e-3)


def test_steps_have_size_and_sign():
    t, v = vctrl_case()
    up = fm.pump_step(t, v, 0.98e-9, 1.48e-9, drift=-20.0)
    down = fm.pump_step(t, v, 1.48e-9, 1.98e-9, drift=-20.0)
    assert up == pytest.approx(1.0e-3, abs=2e-6)
    assert down == pytest.approx(-1.2e-3, abs=2e-6)


def test_drift_left_in_would_show():
    t, v = vctrl_case()
    assert fm.pump_step(t, v, 0.98e-9, 1.48e-9) == pytest.approx(1.0e-3 - 20.0 * 0.5e-9, abs=2e-6)


def test_step_outside_the_waveform_fails():
    t, v = vctrl_case()
    with pytest.raises(ValueError):
        fm.pump_step(t, v, 1.5e-9, 2.5e-9)
    with pytest.raises(fm.MeasureError):
        fm.pump_step(t, v, 1.5e-9, 1.0e-9)


# TABLES

def test_log_table_follows_an_exponential_delay():
    points = np.linspace(0.25, 0.45, 5)
    delay = 120.0 * np.exp(8.0 * points)
    grid = np.linspace(0.25, 0.45, 41)
    assert fm.log_poly_table(points, delay, grid) == pytest.approx(120.0 * np.exp(8.0 * grid), rel=1e-9)


def test_log_table_refuses_bad_steps():
    with pytest.raises(fm.MeasureError):
        fm.log_poly_table([0.3, 0.4], [1.0, -0.5], [0.35])
    with pytest.raises(fm.MeasureError):
        fm.log_poly_table([0.3, 0.4], [1.0, 0.5], [0.45])
    assert fm.log_poly_table([0.3, 0.4], [1.0, 0.5], [0.41], beyond=0.15)[0] == pytest.approx(0.5 ** 1.1)
    with pytest.raises(fm.MeasureError):
        fm.log_poly_table([0.4, 0.3], [1.0, 0.5], [0.35])


# ALPHA

def test_alpha_of_the_known_share():
    d = fm.read_columns(CASES / "delays_alpha.csv", 2)[:, 1]
    assert fm.alpha(d, 10, 14, range(18, 22), baseline=range(2, 11)) == pytest.approx(0.85, abs=1e-6)


def test_alpha_without_the_leakage_trend_is_off():
    d = fm.read_columns(CASES / "delays_alpha.csv", 2)[:, 1]
    assert fm.alpha(d, 10, 14, range(18, 22)) != pytest.approx(0.85, abs=1e-3)


def test_alpha_refuses_edges_out_of_order():
    d = fm.read_columns(CASES / "delays_alpha.csv", 2)[:, 1]
    with pytest.raises(fm.MeasureError):
        fm.alpha(d, 14, 10, range(18, 22))
    with pytest.raises(fm.MeasureError):
        fm.alpha(d, 10, 14, range(20, 30))


# EDGES AND RATES

def test_wrap_folds_into_half_a_period():
    assert fm.wrap(200.0, 312.5) == pytest.approx(-112.5)
    assert fm.wrap(-200.0, 312.5) == pytest.approx(112.5)
    assert fm.wrap(10.0, 312.5) == pytest.approx(10.0)
    with pytest.raises(fm.MeasureError):
        fm.wrap(1.0, 0.0)


def test_rate_after_a_period_step():
    ref, far, done = edge_case()
    sampled = fm.sampled_edges(far, done, T0 / 2)
    errors = fm.edge_errors(ref, sampled, T0) * 1e12
    first = np.nonzero(sampled > ref[20] + T0 / 2)[0][0]
    assert errors[first - 1] == pytest.approx(0.4, abs=0.02)
    assert errors[first] == pytest.approx(-9.6, abs=0.02)
    assert fm.least_squares_rate(errors[first:first + 6]) == pytest.approx(1.3, abs=0.01)


def test_path_delays_of_the_period_step():
    ref, far, _ = edge_case()
    delays = fm.path_delays(ref, far, T0, T0 / 2) * 1e12
    assert delays[0] == pytest.approx(312.9, abs=0.02)
    assert delays.max() == pytest.approx(312.9 + 8 * 1.3, abs=0.05)


def test_rate_error_catches_a_factor_of_two_and_a_sign():
    assert fm.rate_error_pct(1.3, 1.3) == pytest.approx(0.0)
    assert fm.rate_error_pct(2.6, 1.3) == pytest.approx(100.0)
    assert fm.rate_error_pct(0.65, 1.3) == pytest.approx(50.0)
    assert fm.rate_error_pct(-1.3, 1.3) == pytest.approx(200.0)
    with pytest.raises(fm.MeasureError):
        fm.rate_error_pct(1.3, 0.0)


def test_least_squares_rate_of_a_known_slope():
    assert fm.least_squares_rate(2.0 - 1.3 * np.arange(6)) == pytest.approx(-1.3)
    with pytest.raises(fm.MeasureError):
        fm.least_squares_rate([1.0])
    with pytest.raises(fm.MeasureError):
        fm.least_squares_rate([1.0, float("nan"), 2.0])


def test_a_decision_with_no_edge_before_it_fails():
    ref, far, done = edge_case()
    with pytest.raises(fm.MeasureError):
        fm.sampled_edges(far, done - 100e-12, 20e-12)


# INPUT FILES

def test_missing_file_fails():
    with pytest.raises(fm.MeasureError):
        fm.read_columns(CASES / "no_such_wave.csv", 2)


def test_garbled_file_fails():
    with pytest.raises(fm.MeasureError):
        fm.read_columns(CASES / "garbled_wave.csv", 2)


def test_wrong_column_count_fails():
    with pytest.raises(fm.MeasureError):
        fm.read_columns(CASES / "vctrl_steps.csv", 3)


# FITS WRITTEN BY THE BENCH

FITS = sorted((CASES / "fits").glob("*_t*.json"))


@pytest.mark.parametrize("path", FITS, ids=[p.stem for p in FITS])
def test_bench_fits_load(path):
    fits = load(path)
    assert fits["generator"].startswith("benches/model.py")
    assert path.stem == f"{fits['corner']}_t{fits['temp']:g}"
    assert 0.7 <= fits["alpha"] <= 1
    line = np.array(fits["line"]["delay_ps"])
    assert np.all(np.diff(line, axis=0) > 0), "bands must add delay"
    pump = fits["pump"]
    # VPRE is the low preset, below the lower trip, from which the search climbs
    assert pump["vpre_v"] < pump["clamp_lo_v"] < pump["clamp_hi_v"]


@pytest.mark.parametrize("path", FITS, ids=[p.stem for p in FITS])
def test_bench_fits_have_the_lines_bands(path):
    import pumpmeas
    fits = load(path)
    assert fits["bands"] == pumpmeas.BANDS, f"{fits['bands']} bands in {path.name}, the line has {pumpmeas.BANDS}"
    # bands of one pump level share the pump's current, so their steps
    for name in ("up_fine_mv", "dn_fine_mv", "up_turbo_mv", "dn_turbo_mv"):
        rows = fits["pump"][name]
        first = {}
        for band, row in enumerate(rows):
            first.setdefault(pumpmeas.pump_level(band), row)
            assert row == first[pumpmeas.pump_level(band)], f"{name}[{band}]"


def test_fits_without_a_section_fail(tmp_path):
    fits = json.loads(FITS[0].read_text()) if FITS else {}
    fits.pop("pump", None)
    path = tmp_path / "fits.json"
    path.write_text(json.dumps(fits))
    with pytest.raises(ValueError):
        load(path)


# COMMIT AND LATCH SIDES

def stamped(tmp_path, **changes):
    fits = json.loads((CASES / "fits_nominal.json").read_text())
    fits.update(changes)
    path = tmp_path / "fits.json"
    path.write_text(json.dumps(fits))
    return path


def test_fits_with_their_commit_load(tmp_path):
    fits = load(stamped(tmp_path, commit={"head": "0123456789abcdef0123456789abcdef01234567", "clean": True}))
    assert fits["commit"]["clean"] is True


@pytest.mark.parametrize("commit", [{"head": "0123456", "clean": True},
                                    {"head": "0123456789abcdef0123456789abcdef01234567"},
                                    {"head": "0123456789abcdef0123456789abcdef01234567", "clean": "yes"},
                                    "0123456789abcdef0123456789abcdef01234567"])
def test_a_garbled_commit_fails(tmp_path, commit):
    with pytest.raises(ValueError):
        load(stamped(tmp_path, commit=commit))


def test_latch_sides_must_give_the_offset(tmp_path):
    offset = json.loads((CASES / "fits_nominal.json").read_text())["offset_ps"]
    assert load(stamped(tmp_path, offset_rising_ps=offset + 0.5, offset_falling_ps=offset - 0.5))
    with pytest.raises(ValueError):
        load(stamped(tmp_path, offset_rising_ps=offset + 0.5, offset_falling_ps=offset + 1.5))
    with pytest.raises(ValueError):
        load(stamped(tmp_path, offset_rising_ps=offset))


def test_the_logic_bench_reads_the_commit(tmp_path, monkeypatch, capsys):
    import importlib.util
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    logic = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(logic)
    head = "89abcdef0123456789abcdef0123456789abcdef"
    stamped(tmp_path, commit={"head": head, "clean": False}).rename(tmp_path / "tt_0v70_25c_t0.json")
    monkeypatch.setattr(logic, "FITS_DIR", tmp_path)
    assert [name for name, _ in logic.corner_fits()] == ["tt_0v70_25c_t0"]
    assert f"commit {head[:12]} with local changes" in capsys.readouterr().out


def test_the_generator_stamps_a_commit_the_fits_accept(tmp_path):
    from model.write_fits import commit
    made = commit()
    assert load(stamped(tmp_path, commit=made))["commit"] == made
