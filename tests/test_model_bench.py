import importlib.util
import math

import numpy as np
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LEVELS = [0.30, 0.34, 0.38, 0.42]


def exponential(d0, rise_per_v):
    return [d0 * math.exp(rise_per_v * (v - LEVELS[0])) for v in LEVELS]


def line_fits(rows, grid, clamp_hi=0.48, vpre=0.30):
    table = [[float(np.interp(v, LEVELS, row)) for v in grid] for row in rows]
    return {"line": {"vctrl_v": list(grid), "delay_ps": table}, "pump": {"vpre_v": vpre, "clamp_hi_v": clamp_hi}}


# FURTHER LINE LEVELS
def test_no_level_when_every_band_reaches():
    rows = [exponential(100 * 1.4 ** b, 8.0) for b in range(4)]
    assert bench.next_level(LEVELS, rows, 0.30, 0.49) is None


def test_level_puts_the_short_band_on_its_need():
    # band 0 ends at 127 ps and band 1 reads 140 + h at VPRE, so band 0 needs 140 + 2h = 180 ps
    rows = [exponential(100, 2.0), exponential(140, 10.0), exponential(300, 10.0), exponential(400, 10.0)]
    level = bench.next_level(LEVELS, rows, 0.30, 0.7)
    need = 140 + 2 * bench.line.H_PS
    assert level == pytest.approx(0.30 + math.log(need / 100) / 2.0 + bench.LEVEL_OVER, abs=1e-6)


def test_level_stops_at_the_ceiling():
    rows = [exponential(100, 1.0), exponential(300, 1.0), exponential(400, 1.0), exponential(500, 1.0)]
    assert bench.next_level(LEVELS, rows, 0.30, 0.45) == pytest.approx(0.45)
    assert bench.next_level(LEVELS + [0.45], [row + [row[-1] * 1.05] for row in rows], 0.30, 0.45) is None


# LOCK POINT AND CLAMP
def test_lock_point_in_the_searched_band():
    rows = [exponential(150 * 1.35 ** b, 5.0) for b in range(4)]
    fits = line_fits(rows, np.linspace(0.30, 0.42, 13))
    band, v = bench.lock_point(fits, 1 / 300e-12)
    assert band == bench.line.search(bench.search_reads(fits), 300.0)
    assert float(np.interp(v, fits["line"]["vctrl_v"], fits["line"]["delay_ps"][band])) == pytest.approx(300, abs=0.5)


def test_band_short_at_the_clamp_is_passed_over():
    # band 0 reaches 190 ps at most; 195 ps reads band 1 late (its reading is 180 + 20), so the search
    # picks band 0, which cannot give it, and the logic moves on to band 1
    rows = [[150, 165, 180, 190], [180, 200, 230, 260], [300, 330, 370, 420], [420, 470, 530, 600]]
    fits = line_fits(rows, LEVELS, clamp_hi=0.42)
    assert bench.line.search(bench.search_reads(fits), 195.0) == 0
    band, _ = bench.lock_point(fits, 1 / 195e-12)
    assert band == 1
    assert any(note.startswith("band 0 ") for note in bench.reach(fits, 0.42))
