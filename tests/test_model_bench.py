import importlib.util
import math

import numpy as np
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LEVELS = [0.30, 0.34, 0.38, 0.42]
BANDS = bench.pm.BANDS
FORCED = bench.searchlevel.forced_updates(bench.searchlevel.reset_defaults()["N_H"])
CLIMB = bench.searchlevel.latency_steps() + FORCED     # fine steps from the lower trip to the search level


def exponential(d0, rise_per_v):
    return [d0 * math.exp(rise_per_v * (v - LEVELS[0])) for v in LEVELS]


def line_fits(rows, grid, clamp_hi=0.48, level=0.30):
    """Fits whose search level is `level` in every band: 1 mV steps, the trip CLIMB of them below it."""
    table = [[float(np.interp(v, LEVELS, row)) for v in grid] for row in rows]
    steps = [[1.0] * len(grid) for _ in rows]
    return {"line": {"vctrl_v": list(grid), "delay_ps": table},
            "pump": {"vctrl_v": list(grid), "up_fine_mv": steps, "vpre_v": level - 0.08, "clamp_lo_v": level - CLIMB * 1e-3,
                     "clamp_hi_v": clamp_hi}}


# FURTHER LINE LEVELS
def test_no_level_when_every_band_reaches():
    rows = [exponential(100 * 1.4 ** b, 8.0) for b in range(BANDS)]
    assert bench.next_level(LEVELS, rows, 0.30, 0.49) is None


def test_level_puts_the_short_band_on_its_need():
    # band 0 ends at 127 ps and band 1 reads 140 + h at VPRE, so band 0 needs 140 + 2h = 180 ps
    rows = [exponential(100, 2.0), exponential(140, 10.0)] + [exponential(300 * 1.3 ** b, 10.0) for b in range(BANDS - 2)]
    level = bench.next_level(LEVELS, rows, 0.30, 0.7)
    need = 140 + 2 * bench.line.H_PS
    assert level == pytest.approx(0.30 + math.log(need / 100) / 2.0 + bench.LEVEL_OVER, abs=1e-6)


def test_level_stops_at_the_ceiling():
    rows = [exponential(100, 1.0)] + [exponential(300 + 100 * b, 1.0) for b in range(BANDS - 1)]
    assert bench.next_level(LEVELS, rows, 0.30, 0.45) == pytest.approx(0.45)
    assert bench.next_level(LEVELS + [0.45], [row + [row[-1] * 1.05] for row in rows], 0.30, 0.45) is None


# LOCK POINT AND CLAMP
def test_lock_point_in_the_searched_band():
    rows = [exponential(150 * 1.35 ** b, 5.0) for b in range(BANDS)]
    fits = line_fits(rows, np.linspace(0.30, 0.42, 13))
    band, v = bench.lock_point(fits, 1 / 300e-12)
    assert band == bench.line.search(bench.search_reads(fits), 300.0)
    assert float(np.interp(v, fits["line"]["vctrl_v"], fits["line"]["delay_ps"][band])) == pytest.approx(300, abs=0.5)


def test_band_short_at_the_clamp_is_passed_over():
    # band 0 reaches 190 ps at most; 195 ps reads band 1 late (200 ps at its search level), so the search
    # picks band 0, which cannot give it, and the logic moves on to band 1
    rows = [[150, 165, 180, 190], [180, 200, 230, 260], [300, 330, 370, 420], [420, 470, 530, 600]]
    rows += [[d * 1.4 ** b for d in rows[-1]] for b in range(1, BANDS - 3)]
    fits = line_fits(rows, LEVELS, clamp_hi=0.42, level=0.34)
    assert bench.line.search(bench.search_reads(fits), 195.0) == 0
    band, _ = bench.lock_point(fits, 1 / 195e-12)
    assert band == 1
    assert any(note.startswith("band 0 ") for note in bench.reach(fits, 0.42))


# SEARCH LEVEL OF BAND 0
def search_fits(step_mv=1.5, settle_ns=10.0, vpre=0.30, clamp_lo=0.21):
    grid = [0.20 + 0.01 * k for k in range(31)]
    rows = [[200 + 1000 * (v - 0.20) + 100 * b for v in grid] for b in range(BANDS)]
    steps = [[step_mv] * len(grid) for _ in range(BANDS)]
    return {"generator": "tests/test_model_bench.py", "corner": "tt_0v70_25c", "vdd": 0.7, "temp": 25, "bands": BANDS,
            "alpha": 1.0, "offset_ps": 0.0, "updates_per_clk": 4,
            "line": {"vctrl_v": grid, "delay_ps": rows},
            "pump": {"vctrl_v": grid, "up_fine_mv": steps, "dn_fine_mv": steps, "up_turbo_mv": steps,
                     "dn_turbo_mv": steps, "leak_mv_per_update": [0.0] * len(grid), "clamp_lo_v": clamp_lo,
                     "clamp_hi_v": 0.49, "vpre_v": vpre, "preset_settle_ns": settle_ns}}


DEFAULTS = {"BIAS_WAIT": 16, "PRESET_COUNT": 16, "N_H": 20}


def test_reset_defaults_come_from_the_rtl():
    d = bench.reset_defaults()
    assert d["N_H"] > 0 and d["PRESET_COUNT"] > 0 and d["BIAS_WAIT"] > 0


def test_search_level_above_the_trip_is_vpre_plus_n_h_fine_steps():
    level, margin = bench.band0_search(search_fits(), DEFAULTS, period_s=1 / 3.2e9)
    assert level.climb_cycles == 0
    assert level.v == pytest.approx(0.30 + 20 * 1.5e-3, abs=1e-4)
    assert margin == pytest.approx(312.5 - (200 + 1000 * (level.v - 0.20)), abs=0.01)


def test_search_climbs_to_the_trip_then_the_synchroniser_then_n_h():
    # 6 mV a cycle from 0.20 V: VCTRL passes 0.257 V in the tenth climb cycle, two more follow while
    # the logic's synchroniser catches up, then five cycles of N_H
    level, margin = bench.band0_search(search_fits(vpre=0.20, clamp_lo=0.257), DEFAULTS, period_s=1 / 3.2e9)
    assert level.climb_cycles == 12
    assert level.climb_mv == pytest.approx(72.0, abs=0.1)
    assert level.force_cycles == 5
    assert level.v == pytest.approx(0.20 + 0.072 + 0.030, abs=1e-4)
    assert margin == pytest.approx(312.5 - (200 + 1000 * (level.v - 0.20)), abs=0.01)


def test_a_climb_that_never_releases_fails():
    with pytest.raises(bench.ClimbError, match="still high after 255"):
        bench.band0_search(search_fits(step_mv=0.01, vpre=0.20, clamp_lo=0.257), DEFAULTS, period_s=1 / 3.2e9)


def test_n_h_rounds_up_to_whole_logic_cycles_and_a_slow_preset_costs_margin():
    fits = search_fits()
    level18, _ = bench.band0_search(fits, {**DEFAULTS, "N_H": 18}, period_s=1 / 3.2e9)
    assert level18.v == pytest.approx(0.30 + 20 * 1.5e-3, abs=1e-4)
    _, fast = bench.band0_search(fits, DEFAULTS, period_s=1 / 3.2e9)
    _, slow = bench.band0_search(search_fits(settle_ns=400.0), DEFAULTS, period_s=1 / 3.2e9)
    assert slow < fast - 5


# COMPARE START
def start_fits(running_ps, at_v=0.34, band=1):
    fits = line_fits([exponential(150 * 1.35 ** b, 5.0) for b in range(BANDS)], np.linspace(0.30, 0.42, 13))
    first = float(np.interp(at_v, fits["line"]["vctrl_v"], fits["line"]["delay_ps"][band]))
    fits["measured"] = {"alpha_band": band, "alpha_vctrl_v": at_v, "alpha_running_delay_ps": running_ps(first)}
    return fits


def test_compare_starts_where_the_running_delay_is_the_period():
    fits = start_fits(lambda first: 0.98 * first)
    band, v, ratio = bench.running_start(fits, 2, 1 / 300e-12)
    assert band == 2 and ratio == pytest.approx(0.98, abs=1e-6)
    grid, row = fits["line"]["vctrl_v"], fits["line"]["delay_ps"][2]
    assert 0.98 * float(np.interp(v, grid, row)) == pytest.approx(300.0, abs=0.01)


def test_a_running_delay_longer_than_the_first_edge_moves_the_start_down():
    _, v_short, _ = bench.running_start(start_fits(lambda first: 0.98 * first), 2, 1 / 300e-12)
    _, v_long, _ = bench.running_start(start_fits(lambda first: 1.02 * first), 2, 1 / 300e-12)
    assert v_long < v_short


def test_a_garbled_running_delay_fails():
    with pytest.raises(bench.preset.PresetError):
        bench.running_start(start_fits(lambda first: 0.5 * first), 2, 1 / 300e-12)
    with pytest.raises(bench.preset.PresetError):
        bench.running_start(start_fits(lambda first: first), 0, 1 / 600e-12)


def test_a_band_short_of_the_running_target_is_passed_over():
    # band 1 ends at 369 ps first-edge; a 364.6 ps period is 372 ps first-edge at a ratio of 0.98
    fits = start_fits(lambda first: 0.98 * first)
    assert max(fits["line"]["delay_ps"][1]) == pytest.approx(202.5 * math.exp(0.6), abs=0.01)
    assert bench.running_start(fits, 1, 1 / 364.6e-12)[0] == 2
    assert bench.running_start(fits, 1, 1 / 355e-12)[0] == 1


# SEARCH LEVEL ON THE FITS, AND THE BAND PICKS
LEVEL_STEPS = (2.0, 1.5, 1.0, 0.5)        # fine UP step of each pump level (mV)


def level_fits():
    grid = [0.20 + 0.01 * k for k in range(31)]
    fits = search_fits(vpre=0.20, clamp_lo=0.25)
    fits["pump"]["up_fine_mv"] = [[LEVEL_STEPS[bench.pm.pump_level(b)]] * len(grid) for b in range(BANDS)]
    return fits


def test_fits_level_is_the_trip_plus_latency_and_n_h_steps_of_band_0():
    found = bench.fits_level(level_fits())
    assert (found.latency, found.forced, found.steps) == (11, FORCED, CLIMB)
    # band 0 climbs at its own pump level's step, and every later band is read at the same VCTRL
    assert found.volts == pytest.approx([0.25 + CLIMB * 2.0e-3] * BANDS, abs=1e-9)
    reads = bench.search_reads(level_fits())
    assert reads == pytest.approx([200 + 1000 * (v - 0.20) + 100 * b for b, v in enumerate(found.volts)], abs=1e-6)


def test_fits_level_from_a_preset_above_the_trip_has_no_climb():
    fits = level_fits()
    fits["pump"]["vpre_v"] = 0.27
    assert bench.fits_level(fits).volts[0] == pytest.approx(0.27 + FORCED * 2.0e-3, abs=1e-9)


def test_band_picks_compare_the_rule_on_fits_and_transistors(monkeypatch, capsys):
    fits = level_fits()
    volts = bench.fits_level(fits).volts
    # band 0 at 312 ps on the fits reads early at 3.2 GHz (312.5 ps) and band 1 late, so band 0 is picked;
    # 4 ps longer on transistors band 0 reads late and is skipped, and band 1 at 250 ps is picked
    fits["line"]["delay_ps"][0] = [312.0 + 1000 * (v - volts[0]) for v in fits["line"]["vctrl_v"]]
    transistors = [316.0, 250.0, 330.0, 400.0, 500.0, 600.0, 700.0, 800.0]
    monkeypatch.setattr(bench.line, "step_runs",
                        lambda c, folder, points, tstop, name, step=None: {p: (transistors[p[0]], 10.0) for p in points})
    bench.band_picks(None, None, fits)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert out["band_model_3g2"] == "0" and out["band_line_3g2"] == "1"
    assert out["band_pick_equal"] == "0"


def test_band_picks_with_no_edge_fail(monkeypatch):
    monkeypatch.setattr(bench.line, "step_runs",
                        lambda c, folder, points, tstop, name, step=None: {p: (None, None) for p in points})
    with pytest.raises(SystemExit):
        bench.band_picks(None, None, level_fits())


def test_bands_of_one_pump_level_must_share_their_steps():
    fits = level_fits()
    fits["pump"]["up_fine_mv"][3] = [1.4] * len(fits["pump"]["vctrl_v"])
    with pytest.raises(ValueError, match="pump level 1"):
        bench.fits_level(fits)


def test_fits_of_another_band_count_fail():
    fits = level_fits()
    fits["pump"]["up_fine_mv"] = fits["pump"]["up_fine_mv"][:4]
    with pytest.raises(ValueError, match="4 bands"):
        bench.fits_level(fits)
