import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic_reset  # noqa: E402


def test_rtl_has_no_unknown_output(tmp_path):
    assert logic_reset.run(tmp_path) == 0


def test_counts_planted_unknowns(tmp_path):
    # lol from an unreset flop, band_th[2:0] undriven; Icarus pads the stand-in's three band lines with 0
    assert logic_reset.run(tmp_path, [CASES / "logic_reset_planted.sv"]) == 4


def test_missing_source_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        logic_reset.run(tmp_path, [CASES / "no_such_module.sv"])


def test_missing_testbench_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        logic_reset.run(tmp_path, testbench=CASES / "no_such_tb.sv")


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module dll_logic (input logic PCLK\n")
    with pytest.raises(RuntimeError, match="iverilog failed"):
        logic_reset.run(tmp_path, [broken])


def test_missing_result_fails(tmp_path):
    with pytest.raises(RuntimeError, match="reset_x_outputs"):
        logic_reset.run(tmp_path, [CASES / "logic_reset_no_result.sv"])


def test_wider_band_lines_than_watched_fail(tmp_path):
    planted = (CASES / "logic_reset_planted.sv").read_text()
    wide = tmp_path / "wide.sv"
    wide.write_text(planted.replace("output wire  [2:0]  band_th", "output wire  [8:0]  band_th"))
    assert wide.read_text() != planted
    with pytest.raises(RuntimeError, match="band_th of dll_logic has 9 bits"):
        logic_reset.run(tmp_path, [wide])
