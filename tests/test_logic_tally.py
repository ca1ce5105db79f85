import importlib.util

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


def test_the_worst_seed_case_is_listed():
    assert "search_worst_seed_ss_0c" in bench.LISTED_MISSES
