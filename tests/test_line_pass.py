import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "aids"))
import line_pass  # noqa: E402
import sim  # noqa: E402

T = 400e-12
TSTOP = line_pass.line.T0 + line_pass.FILL + (line_pass.CHECK + 1) * T


def judged(name):
    return line_pass.judge(sim.Corner("tt_0v70_25c"), CASES / name, T, TSTOP, False, 0.0)


def test_running_clock_passes():
    info = judged("line_pass_clock.txt")
    assert info["pass"] and info["rises"] == line_pass.CHECK
    assert info["swing"] == pytest.approx(0.70, abs=1e-6)
    assert info["iline"] == pytest.approx(300.0, rel=1e-6)
    # the far end first rises within one sample of 500 ps, the reference edge is at T0
    assert 450.0 <= info["first"] <= 470.0


def test_clock_lost_before_the_end_is_dead():
    info = judged("line_pass_lost.txt")
    assert not info["pass"] and info["rises"] == 1


def test_small_line_swing_is_dead_with_every_edge():
    info = judged("line_pass_small_swing.txt")
    assert info["rises"] == line_pass.CHECK
    assert info["swing"] == pytest.approx(0.20, abs=1e-6) and not info["pass"]


def test_garbled_wave_raises():
    with pytest.raises(ValueError):
        judged("line_pass_garbled.txt")


def test_missing_wave_raises():
    with pytest.raises(OSError):
        judged("line_pass_none.txt")
