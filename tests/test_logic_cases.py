import json
import math
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "tests" / "logic"))
import top_cases  # noqa: E402


def nominal():
    return json.loads((CASES / "fits_nominal.json").read_text())


def test_widened_keeps_the_rows_as_even_bands():
    four = nominal()
    eight = top_cases.widened(four, 8)
    assert eight["bands"] == 8 and len(eight["line"]["delay_ps"]) == 8
    for k in range(4):
        assert eight["line"]["delay_ps"][2 * k] == pytest.approx(four["line"]["delay_ps"][k], rel=1e-12)


def test_widened_odd_bands_lie_geometrically_between():
    four = nominal()
    rows = top_cases.widened(four, 8)["line"]["delay_ps"]
    old = four["line"]["delay_ps"]
    for k in range(3):
        assert rows[2 * k + 1] == pytest.approx([math.sqrt(a * b) for a, b in zip(old[k], old[k + 1])])
    # beyond the top row at the ratio of the last two
    assert rows[7] == pytest.approx([c * math.sqrt(c / b) for b, c in zip(old[2], old[3])])
    assert all(a < b for low, high in zip(rows, rows[1:]) for a, b in zip(low, high)), "bands must add delay"


def test_widened_pump_rows_follow_the_levels():
    four = nominal()
    pump = top_cases.widened(four, 8)["pump"]
    for name in ("up_fine_mv", "dn_fine_mv", "up_turbo_mv", "dn_turbo_mv"):
        assert [row[0] for row in pump[name]] == [four["pump"][name][b // 2][0] for b in range(8)]


def test_widened_same_count_is_a_copy():
    four = nominal()
    same = top_cases.widened(four, 4)
    assert same == four and same is not four


def test_widened_too_few_pump_rows_raises():
    two = nominal()
    two["bands"] = 2
    two["line"]["delay_ps"] = two["line"]["delay_ps"][:2]
    for name in ("up_fine_mv", "dn_fine_mv", "up_turbo_mv", "dn_turbo_mv"):
        two["pump"][name] = two["pump"][name][:2]
    with pytest.raises(ValueError):
        top_cases.widened(two, 8)
