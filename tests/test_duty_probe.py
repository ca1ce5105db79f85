import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "aids"))
import duty  # noqa: E402
import duty_probe  # noqa: E402

T = 400e-12
STAGE = (CASES / "duty_probe_stage.spice").read_text()


def devices(text):
    return [line.split() for line in text.split("\n") if line[:1] == "N"]


# DEVICE GROUPS

def test_groups_of_the_stage():
    found = {words[0]: duty_probe.stage_group(" ".join(words)) for words in devices(STAGE)}
    assert found == {"N1": "pair", "N2": "pair", "N3": "tail", "N4": "load", "N5": "load", "N6": "load",
                     "N7": "load", "NI0": "band", "NS0P": "band", "NPS0P": "band", "NK0P": "band"}


def test_only_the_picked_group_keeps_its_offsets():
    text = duty_probe.seeded_copy(STAGE, "dstage", "dstage_x", 7, ["dstage:pair"])
    seeded = [w[0] for w in devices(text) if any(p.startswith("delvtrand=") for p in w)]
    assert seeded == ["N1", "N2"]
    full, shifts = duty_probe.mismatch.mismatch_copy(STAGE, "dstage", "dstage_x", 7)
    assert f"delvtrand={shifts['N1']:.6f}" in text and f"delvtrand={shifts['N3']:.6f}" not in text


def test_unknown_cell_seeds_nothing():
    text = duty_probe.seeded_copy(STAGE, "dstage", "dstage_x", 7, ["rx"])
    assert "delvtrand" not in text


# LARGER DEVICES

def test_drawn_larger_adds_units_after_their_original():
    core, switches, caps = duty_probe.ATTEMPTS["stage"]["dstage"]
    text = duty_probe.drawn_larger(STAGE, core, switches, caps)
    names = [w[0] for w in devices(text)]
    assert names[:4] == ["N1", "N1B", "N1C", "N1D"]
    assert len(names) == 7 * duty_probe.UNITS + 4
    fins = {w[0]: w[6] for w in devices(text)}
    assert fins["N1D"] == "nfin=4" and fins["NS0P"] == "nfin=8" and fins["NK0P"] == "nfin=4"
    assert fins["NI0"] == "nfin=1"
    assert "{4e-15*cfac}" in text and "{1.8e-15*cfac}" in text and "{cwire*cfac*kwire_ld}" in text


def test_pair_attempt_leaves_the_rest():
    text = duty_probe.drawn_larger(STAGE, *duty_probe.ATTEMPTS["pair"]["dstage"])
    names = [w[0] for w in devices(text)]
    assert names.count("N3") == 1 and "N2D" in names and "N3B" not in names
    assert "{1.0e-15*cfac}" in text


# MEASUREMENT

def test_tap_duty_and_offset_of_known_waves():
    t, waves = duty.read_far(CASES / "duty_far.txt", ("s1", "s2", "n"))
    half = np.full_like(t, 0.35)
    got, offset = duty_probe.tap_figures(t, waves["s1"], half, T)
    assert got == pytest.approx(45.0, abs=0.01)
    assert offset == pytest.approx(-35.0, abs=3.0)
    got, offset = duty_probe.tap_figures(t, half, waves["s1"], T)
    assert got == pytest.approx(55.0, abs=0.01)
    assert offset == pytest.approx(35.0, abs=3.0)
    assert duty_probe.tap_figures(t, waves["s2"], half, T)[0] == pytest.approx(55.0, abs=0.01)


def test_tap_with_a_lost_pulse_reads_nan():
    t, waves = duty.read_far(CASES / "duty_far.txt", ("s1",))
    keep = t < 600e-12
    got, _ = duty_probe.tap_figures(t[keep], waves["s1"][keep], np.full(keep.sum(), 0.35), T)
    assert np.isnan(got)


def test_garbled_tap_raises():
    t, waves = duty.read_far(CASES / "duty_far.txt", ("s1",))
    bad = waves["s1"].copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        duty_probe.tap_figures(t, bad, np.full_like(t, 0.35), T)
    with pytest.raises(ValueError):
        duty_probe.tap_figures(t, waves["s1"][:-3], np.full(len(t) - 3, 0.35), T)
