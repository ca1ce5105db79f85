import importlib.util

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CELLS = CASES / "cells_vbp_clamps.spice"


@pytest.fixture
def pump(tmp_path, monkeypatch):
    import sim
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CELLS))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    p = bench.Pump(sim.Corner("tt_0v70_25c"), tmp_path, CELLS.read_text())
    p.bias()
    return p


def test_taps_come_from_the_vpre_string(pump):
    assert pump.clamp_taps() == pytest.approx({"VHI": 0.48, "VLO": 0.30}, abs=1e-4)


def test_trips_are_read_in_vctrl_terms_through_vbp(pump):
    # VBP sits 10 mV above VCTRL, so each trip lies 10 mV below its tap
    pump.clamp_taps()
    lo, hi = pump.clamps(0.18)
    assert lo == pytest.approx(0.29, abs=1e-3)
    assert hi == pytest.approx(0.47, abs=1e-3)


def test_pump_runs_drive_vbp_and_the_taps(pump):
    pump.clamp_taps()
    lines = dict(line.split(None, 1) for line in pump.sources(0.35).splitlines())
    assert lines["vvbp"] == "vbp 0 0.36000"
    assert lines["vvhi"] == "vhi 0 0.48000"
    assert lines["vvlo"] == "vlo 0 0.30000"
    text = pump.head("ports", ["cp"])
    assert "xcp upp dnp turbo leg0 leg1 leg2 vbn vbp preset vpre vhi vlo vctrl clhi cllo vdd 0 cp" in text


def test_a_vpre_cell_without_taps_leaves_cp_its_own(tmp_path):
    import sim
    text = CELLS.read_text().replace(".subckt vpre VPRE VHI VLO VDD VSS", ".subckt vpre VPRE VDD VSS")
    p = bench.Pump(sim.Corner("tt_0v70_25c"), tmp_path, text)
    assert p.clamp_taps() == {}
    p.vbn_v, p.vbn, p.vbp = [0.2, 0.5], [0.1, 0.25], [0.21, 0.51]
    with pytest.raises(SystemExit, match="no VHI tap"):
        p.sources(0.35)


# PUMP STEPS A PUMP LEVEL

def test_sources_of_the_line_and_the_pump_legs():
    assert bench.line_sources(0.7, 3).splitlines() == [f"vb{k} b{k} 0 {0.7 if k < 3 else 0:g}" for k in range(7)]
    # band 5 is pump level 2: the legs the core ties to B1 and B3 are high, B5's is low
    assert bench.leg_sources(0.7, bench.pm.pump_level(5)).splitlines() == ["vleg0 leg0 0 0.7", "vleg1 leg1 0 0.7",
                                                                           "vleg2 leg2 0 0"]


def test_pump_steps_come_one_a_pump_level(tmp_path, monkeypatch):
    import sim
    cells = CASES / "cp_legs.spice"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    p = bench.Pump(sim.Corner("tt_0v70_25c"), tmp_path, cells.read_text())
    p.bias()
    p.clamp_taps()
    steps, drift = p.steps(0.35, 0.18, 50e-12, 10e-12)
    assert steps.shape == (4, len(bench.pm.PUMP_LEVELS))
    # a 50 ps pulse of 1 uA on 1 pF at level 0, fine: 0.05 mV
    assert steps[0, 0] == pytest.approx(0.05, rel=0.02)
    for kind, scale in enumerate((1.0, 0.8, 4.0, 3.2)):
        assert steps[kind] / steps[0, 0] == pytest.approx([scale * g for g in (1, 2, 4, 8)], rel=0.02)
    assert abs(drift) < 1e3
