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
    assert "xcp upp dnp turbo b0 b1 b2 vbn vbp preset vpre vhi vlo vctrl clhi cllo vdd 0 cp" in text


def test_a_vpre_cell_without_taps_leaves_cp_its_own(tmp_path):
    import sim
    text = CELLS.read_text().replace(".subckt vpre VPRE VHI VLO VDD VSS", ".subckt vpre VPRE VDD VSS")
    p = bench.Pump(sim.Corner("tt_0v70_25c"), tmp_path, text)
    assert p.clamp_taps() == {}
    p.vbn_v, p.vbn, p.vbp = [0.2, 0.5], [0.1, 0.25], [0.21, 0.51]
    with pytest.raises(SystemExit, match="no VHI tap"):
        p.sources(0.35)
