import importlib.util
import json

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LISTED = {"known": "a fault of the design"}


def test_a_listed_miss_is_counted_apart():
    failures, listed, lines = bench.tally({"a": None, "b": "assert 1", "known": "lock at 2T"}, {}, LISTED)
    assert (failures, listed) == (1, 1)
    assert "case known: listed miss, a fault of the design (lock at 2T)" in lines


def test_a_listed_case_that_passes_says_so():
    failures, listed, lines = bench.tally({"known": None}, {"known": "locked"}, LISTED)
    assert (failures, listed) == (0, 0)
    assert lines == ["case known: pass (locked), listed as a miss"]


def test_a_listed_case_that_did_not_run_fails():
    failures, listed, lines = bench.tally({"a": None}, {}, LISTED)
    assert (failures, listed) == (1, 0)
    assert lines[-1] == "case known: listed as a miss and not run"


def test_the_worst_seed_case_is_no_longer_listed():
    # it passes on the eight-band line with N_H 4 (band 0 read early at the worst seed's margin)
    assert "search_worst_seed_ss_0c" not in bench.LISTED_MISSES


# BAND COUNT
def fits_file(tmp_path, name, bands):
    fits = json.loads((ROOT / "tests" / "cases" / "fits_nominal.json").read_text())
    fits["bands"] = bands
    fits["line"]["delay_ps"] = [fits["line"]["delay_ps"][0]] * bands
    for step in ("up_fine_mv", "dn_fine_mv", "up_turbo_mv", "dn_turbo_mv"):
        fits["pump"][step] = [fits["pump"][step][0]] * bands
    path = tmp_path / name
    path.write_text(json.dumps(fits))
    return path


def test_logic_bands_read_from_the_top(tmp_path):
    assert bench.logic_bands() == bench.pumpmeas.BANDS
    top = tmp_path / "top.sv"
    top.write_text("module dll_logic #(\n  parameter int NBANDS   = 6,\n  parameter int WATCHDOG = 64\n) ();\n")
    assert bench.logic_bands(top) == 6


@pytest.mark.parametrize("text", ["module dll_logic #(parameter int WATCHDOG = 64) ();",
                                  "parameter int NBANDS = 8;\nparameter int NBANDS = 4;"])
def test_logic_bands_not_found_once_raises(tmp_path, text):
    top = tmp_path / "top.sv"
    top.write_text(text)
    with pytest.raises(ValueError):
        bench.logic_bands(top)


def test_band_mismatch_named_each_way(tmp_path):
    four, eight = fits_file(tmp_path, "four.json", 4), fits_file(tmp_path, "eight.json", 8)
    assert bench.band_mismatches([eight], 8, 8) == []
    wrong = bench.band_mismatches([eight, four], 8, 8)
    assert len(wrong) == 1 and "four.json: 4 bands" in wrong[0]
    wrong = bench.band_mismatches([four, eight], 4, 4)
    assert len(wrong) == 1 and "eight.json: 8 bands" in wrong[0]
    wrong = bench.band_mismatches([], 8, 4)
    assert wrong == ["the line has 4 bands, the logic NBANDS = 8"]


def test_band_mismatch_on_garbled_fits_raises(tmp_path):
    with pytest.raises(ValueError):
        bench.band_mismatches([ROOT / "tests" / "cases" / "fits_garbled.json"], 8, 8)
