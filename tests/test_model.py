import json
import math
import sys

import pytest

from conftest import CASES, ROOT

# the model package ahead of benches/model.py, the model bench
sys.path.insert(0, str(ROOT))

from model import Loop, load, wrap_ps  # noqa: E402
from model.lockrun import lock_error  # noqa: E402

T_S = 1 / 3.2e9
T_PS = T_S * 1e12


@pytest.fixture
def linear():
    return load(CASES / "fits_linear.json")


def at_phase(fits, phase_ps, band=1, **kw):
    """A loop in band 1 of the linear fits, placed phase_ps from lock (2 ps/mV, 200 ps at 0.2 V)."""
    loop = Loop(fits, T_S, **kw)
    loop.band = band
    loop.v = 0.2 + (T_PS + phase_ps - 100 - 100 * band) / 2000
    return loop


def rate(loop, n, **pins):
    pins = {"turbo": False, "force_up": False, "pump_en": True, "preset": False, **pins}
    start = loop.phase_ps()
    for _ in range(n):
        loop.update(**pins)
    return (loop.phase_ps() - start) / n


# STEP AND GAIN
def test_fine_rate_up_and_down(linear):
    assert rate(at_phase(linear, -40), 10) == pytest.approx(1.0, abs=1e-9)     # 0.5 mV x 2 ps/mV
    assert rate(at_phase(linear, +40), 10) == pytest.approx(-0.8, abs=1e-9)    # 0.4 mV x 2 ps/mV


def test_turbo_rate(linear):
    assert rate(at_phase(linear, -60), 10, turbo=True) == pytest.approx(3.0, abs=1e-9)
    assert rate(at_phase(linear, +60), 10, turbo=True) == pytest.approx(-2.4, abs=1e-9)


def test_alpha_splits_a_step_over_two_updates(linear):
    loop = at_phase(linear, -40, alpha=0.7)
    assert rate(loop, 1) == pytest.approx(0.7, abs=1e-9)
    assert rate(loop, 1) == pytest.approx(1.0, abs=1e-9)
    loop.update(False, False, False, False)
    assert loop.phase_ps() == pytest.approx(-40 + 0.7 + 1.0 + 0.3, abs=1e-9)


def test_decision_sign(linear):
    assert at_phase(linear, +3).update(False, False, True, False) is True
    assert at_phase(linear, -3).update(False, False, True, False) is False


def test_offset_moves_the_decision(linear):
    fits = dict(linear, offset_ps=5.0)
    assert at_phase(fits, -3).late() is True
    assert at_phase(fits, -7).late() is False


# PINS
def test_force_up_steps_up_and_reports_raw(linear):
    loop = at_phase(linear, +20)
    assert loop.update(False, True, True, False) is True
    assert loop.phase_ps() == pytest.approx(21.0, abs=1e-9)


def test_pump_off_holds(linear):
    loop = at_phase(linear, -20)
    assert rate(loop, 5, pump_en=False) == 0


def test_leak_per_update_and_stopped(linear):
    fits = json.loads(json.dumps(linear))
    fits["pump"]["leak_mv_per_update"] = [0.01] * 3
    loop = at_phase(fits, -20)
    v0 = loop.v
    for _ in range(10):
        loop.update(False, False, False, False)
    # quoted per update at 2.4 GHz: 0.75 of that at 3.2 GHz
    assert loop.v - v0 == pytest.approx(0.075e-3, rel=1e-6)
    loop.drift(100 * 4 / 2.4e9)
    assert loop.v - v0 == pytest.approx(1.075e-3, rel=1e-6)


def test_clamps_block_and_report(linear):
    loop = at_phase(linear, -20)
    loop.v = linear["pump"]["clamp_hi_v"]
    loop.band = 0
    assert loop.clhi and not loop.cllo and not loop.late()
    loop.update(False, False, True, False)
    assert loop.v == linear["pump"]["clamp_hi_v"]
    loop.v = linear["pump"]["clamp_lo_v"]
    loop.band = 2
    assert loop.cllo and loop.late()
    loop.update(False, False, True, False)
    assert loop.v == linear["pump"]["clamp_lo_v"]
    loop.update(False, True, True, False)
    assert loop.v == pytest.approx(linear["pump"]["clamp_lo_v"] + 0.5e-3)


def test_preset_settles_in_the_fitted_time(linear):
    settle = linear["pump"]["preset_settle_ns"] * 1e-9
    loop = Loop(linear, T_S)
    assert loop.v == linear["vdd"]
    for _ in range(100):
        loop.update(False, False, True, True, dt_s=settle / 100)
    assert abs(loop.v - 0.3) < 0.1e-3 * 1.01
    half = Loop(linear, T_S)
    for _ in range(50):
        half.update(False, False, True, True, dt_s=settle / 100)
    assert abs(half.v - 0.3) > 1e-3


def test_preset_follows_the_measured_fall(linear):
    # VCTRL slews down at 5 mV/ns from VDD and reaches VPRE (0.3 V) after 80 ns
    fits = json.loads(json.dumps(linear))
    vdd = fits["vdd"]
    times = [0.0, (vdd - 0.3) / 5e-3, 200.0]
    fits["pump"]["preset_curve"] = {"t_ns": times, "vctrl_v": [vdd, 0.3, 0.3]}
    loop = Loop(load_dict(fits), T_S)
    loop.update(False, False, True, True, dt_s=10e-9)
    assert loop.v == pytest.approx(vdd - 0.05)
    loop.v = 0.32
    loop.update(False, False, True, True, dt_s=2e-9)
    assert loop.v == pytest.approx(0.31)
    loop.update(False, False, True, True, dt_s=10e-9)
    assert loop.v == pytest.approx(0.3)


def test_preset_from_below_the_fall_is_exponential(linear):
    fits = json.loads(json.dumps(linear))
    fits["pump"]["preset_curve"] = {"t_ns": [0.0, 100.0], "vctrl_v": [fits["vdd"], 0.3]}
    loop = Loop(load_dict(fits), T_S)
    loop.v = 0.25
    loop.update(False, False, True, True, dt_s=loop.preset_tau_s)
    assert loop.v == pytest.approx(0.3 - 0.05 / math.e)


def load_dict(fits):
    from model.fits import validate
    return validate(fits)


# WRAP AND 2T
def test_wrap_edges():
    assert wrap_ps(T_PS / 2, T_PS) == pytest.approx(T_PS / 2)
    assert wrap_ps(-T_PS / 2, T_PS) == pytest.approx(T_PS / 2)
    assert wrap_ps(T_PS, T_PS) == pytest.approx(0, abs=1e-9)
    assert wrap_ps(-0.75 * T_PS, T_PS) == pytest.approx(0.25 * T_PS)


@pytest.mark.parametrize("delay_over_t, late", [(0.3, True), (0.49, True), (0.51, False), (0.9, False),
                                                (1.1, True), (1.49, True), (1.6, False), (2.1, True)])
def test_band_below_half_period_reads_late(linear, delay_over_t, late):
    loop = at_phase(linear, delay_over_t * T_PS - T_PS, band=0)
    assert loop.late() is late


@pytest.mark.parametrize("delay_over_t, refused", [(1.0, False), (1.45, False), (0.55, False),
                                                   (1.55, True), (2.0, True), (0.45, True)])
def test_lock_at_two_periods_refused(delay_over_t, refused):
    error = lock_error(delay_over_t * T_PS, T_PS)
    assert (error is not None) is refused
    if refused:
        assert "T/2" in error


# FIT FILES
def test_nominal_fits_load():
    fits = load(CASES / "fits_nominal.json")
    loop = Loop(fits, T_S)
    assert 300 < loop.delay_ps(2, 0.32) < 320


def test_missing_fits_raise(tmp_path):
    with pytest.raises(ValueError):
        load(tmp_path / "none.json")


def test_garbled_fits_raise():
    with pytest.raises(ValueError):
        load(CASES / "fits_garbled.json")


@pytest.mark.parametrize("change", [
    lambda f: f.pop("alpha"),
    lambda f: f["pump"].pop("dn_fine_mv"),
    lambda f: f["line"]["delay_ps"].pop(),
    lambda f: f["line"]["vctrl_v"].reverse(),
    lambda f: f["pump"]["up_turbo_mv"][2].__setitem__(1, -1.5),
    lambda f: f["pump"].__setitem__("clamp_lo_v", 0.5),
    lambda f: f.__setitem__("alpha", 0.0),
    lambda f: f["pump"]["leak_mv_per_update"].__setitem__(0, math.nan),
])
def test_damaged_fits_raise(tmp_path, change):
    fits = json.loads((CASES / "fits_linear.json").read_text())
    change(fits)
    path = tmp_path / "fits.json"
    path.write_text(json.dumps(fits))
    with pytest.raises(ValueError):
        load(path)


def test_lock_run_that_cannot_run_fails(tmp_path):
    from model.lockrun import lock_runs
    rows = lock_runs(CASES / "fits_nominal.json", [3.2e9], tmp_path, sources=[tmp_path / "missing.sv"])
    assert len(rows) == 1 and rows[0]["locked"] is False and rows[0]["err"]
