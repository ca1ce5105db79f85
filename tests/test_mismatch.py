"""The mismatch copies that the pump, rbias and pumpctl benches run their seeds on."""

import numpy as np
import pytest

import mismatch
from conftest import CASES

CELL = (CASES / "rbias_cell.spice").read_text()


def test_copy_renames_and_seeds_every_transistor():
    text, shifts = mismatch.mismatch_copy(CELL, "rbias", "rbias_s3", 3)
    lines = text.split("\n")
    assert lines[0].startswith(".subckt rbias_s3 VCTRL VBP VBN VDD VSS")
    devices = [line for line in lines if line.startswith("N")]
    assert len(devices) == 4 and all(line.count("delvtrand=") == 1 for line in devices)
    assert set(shifts) == {"NR4[1]", "NR4[0]", "NA1", "NA2"}
    assert "RF1 VDD VFG {70e3*rfac} m=1" in lines and "delvtrand" not in text.split("RF1")[1]
    assert lines[-1].strip() == ".ends"
    for line in devices:
        assert float(line.split("delvtrand=")[1]) == pytest.approx(shifts[line.split()[0]], abs=1e-6)


def test_copy_leaves_other_cells_alone():
    text, _ = mismatch.mismatch_copy(CELL, "rbias", "rbias_s1", 1)
    assert "NX" not in text and "other" not in text


def test_seeds_are_fixed_and_distinct():
    a = mismatch.mismatch_copy(CELL, "rbias", "x", 5)[1]
    b = mismatch.mismatch_copy(CELL, "rbias", "x", 5)[1]
    c = mismatch.mismatch_copy(CELL, "rbias", "x", 6)[1]
    assert a == b and a != c


def test_draws_have_the_specified_sigma():
    x = mismatch.draws(1, 20000)
    assert np.std(x) == pytest.approx(0.015, rel=0.03)
    assert abs(np.mean(x)) < 0.001


def test_copy_refuses_bad_input():
    with pytest.raises(ValueError):
        mismatch.mismatch_copy(CELL, "nocell", "x", 1)
    with pytest.raises(ValueError):
        mismatch.mismatch_copy(CELL, "passive", "x", 1)
    seeded, _ = mismatch.mismatch_copy(CELL, "rbias", "rbias", 1)
    with pytest.raises(ValueError):
        mismatch.mismatch_copy(seeded, "rbias", "x", 2)
    with pytest.raises(ValueError):
        mismatch.mismatch_copy(CELL.replace(".ends\n.subckt other", ".subckt other"), "rbias", "x", 1)


def test_copy_in_place_keeps_the_name_and_the_pump_seeding():
    text = ".subckt cp A B\nN1 A B 0 0 nmos_lvt nfin=1 l=20n\nR1 A B 1k\nN2 B A 0 0 nmos_lvt nfin=1 l=20n\n.ends"
    one, shifts = mismatch.mismatch_copy(text, "cp", "cp", 1000)
    lines = one.split("\n")
    assert lines[0] == ".subckt cp A B" and "delvtrand" not in lines[2]
    expected = np.random.default_rng(1000).normal(0.0, 0.015, 2)
    assert [shifts["N1"], shifts["N2"]] == pytest.approx(list(expected), abs=1e-6)


# LEVELS ABOVE THE CELLS

LINE = """.subckt vcdl INP OUTP VBP
xbias VBP rbias
x1 INP l1 VBP rbias
x2 l1 OUTP VBP rbias
.ends vcdl
"""
CORE = """.subckt dll_core REFP FAR VBP
xline REFP n1 VBP vcdl
xsp n1 FAR spine
xcp n1 VBP rbias
.ends dll_core
"""


def test_core_copy_draws_every_instance_on_its_own():
    text, name = mismatch.core_copy(CELL, LINE, CORE, 4)
    assert name == "dll_core_s4"
    subckts = [row.split()[1] for row in text.split("\n") if row.lower().startswith(".subckt")]
    assert subckts == ["rbias_s4_xbias", "rbias_s4_x1", "rbias_s4_x2", "vcdl_s4", "rbias_s4_xcp", "dll_core_s4"]
    core = "\n".join(mismatch.subckt_body(text, "dll_core_s4"))
    assert "vcdl_s4" in core and " spine" in core and "rbias_s4_xcp" in core
    line = "\n".join(mismatch.subckt_body(text, "vcdl_s4"))
    assert all(f"rbias_s4_{inst}" in line for inst in ("xbias", "x1", "x2"))
    draws = [row.split("delvtrand=")[1] for row in text.split("\n") if "delvtrand=" in row]
    devices = sum(1 for row in mismatch.subckt_body(CELL, "rbias") if row[:1].upper() == "N")
    assert len(draws) == len(set(draws)) == 4 * devices


def test_core_copy_refuses_a_level_without_instances():
    with pytest.raises(ValueError):
        mismatch.core_copy(CELL, ".subckt vcdl A\nr1 A 0 1\n.ends vcdl\n", CORE, 1)
