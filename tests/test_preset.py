import json

import pytest

from conftest import CASES

import line
import preset
import pumpmeas

READS = json.loads((CASES / "preset_reads.json").read_text())


@pytest.mark.parametrize("case", READS["cases"], ids=lambda c: c["name"])
def test_search_rule(case):
    assert line.search(case["d_search"], READS["period_ps"]) == case["band"]


def test_choose_gives_band_lock_and_vpre():
    curve = READS["curve"]
    band, vpre, lock = preset.choose(READS["cases"][0]["d_search"], curve["volts"], curve["delays"],
                                     READS["period_ps"])
    assert band == 2
    assert lock == pytest.approx(curve["lock_v"])
    assert vpre == pytest.approx(curve["vpre_v"])
    assert vpre < lock


def test_no_early_band_raises():
    curve = READS["curve"]
    with pytest.raises(preset.PresetError):
        preset.choose([100.0, 120.0, 140.0, 150.0], curve["volts"], curve["delays"], READS["period_ps"])


def test_lock_outside_band_raises():
    curve = READS["curve"]
    with pytest.raises(preset.PresetError):
        preset.choose(READS["cases"][0]["d_search"], curve["volts"], [d - 100 for d in curve["delays"]],
                      READS["period_ps"])


def test_lock_near_the_floor_starts_at_the_floor():
    curve = READS["curve"]
    band, vpre, lock = preset.choose(READS["cases"][0]["d_search"], curve["volts"], curve["delays"], 260.0)
    assert vpre == curve["volts"][0]
    assert lock > vpre


def test_every_band_is_read_at_band_0s_level():
    import pumpmeas
    import searchlevel
    found = searchlevel.Level([0.31, 0.32, 0.33, 0.34], 0.28, [1.0, 0.9, 0.8, 0.7], 31, 11, 20)
    assert preset.search_points(found) == [(band, 0.31) for band in range(pumpmeas.BANDS)]
    assert pumpmeas.BANDS == 8


def test_a_band_short_of_the_period_hands_over_to_the_band_above():
    # ss 105 C, 2.4 GHz in the CI run of c2f7bbd: band 2 tops at 412.1 ps against 416.7 ps
    assert preset.short_of_period(2, [325.9, 360.0, 390.0, 412.1], 416.7)
    assert not preset.short_of_period(2, [325.9, 360.0, 390.0, 420.0], 416.7)
    assert not preset.short_of_period(pumpmeas.BANDS - 1, [600.0, 700.0], 800.0)
