import numpy as np
import pytest

from conftest import CASES

import duty

T = 400e-12
CELLS = (CASES / "duty_cells.spice").read_text()


def far(tags=("s1", "s2", "n")):
    return duty.read_far(CASES / "duty_far.txt", tags)


# DUTY OF ONE PULSE

def test_settled_pulse_of_known_waves():
    t, waves = far()
    assert duty.pulse_duty(t, waves["s1"], 0.35, T) == pytest.approx(45.0, abs=0.01)
    assert duty.pulse_duty(t, waves["s2"], 0.35, T) == pytest.approx(55.0, abs=0.01)
    assert duty.pulse_duty(t, waves["n"], 0.35, T) == pytest.approx(50.0, abs=0.01)


def test_first_pulse_is_the_unsettled_one():
    t, waves = far()
    assert duty.pulse_duty(t, waves["s1"], 0.35, T, skip=0) == pytest.approx(37.5, abs=0.01)


def test_inverted_wave_gives_the_low_time():
    t, waves = far()
    assert duty.pulse_duty(t, 0.7 - waves["s1"], 0.35, T) == pytest.approx(55.0, abs=0.01)


def test_pulse_cut_off_by_the_end_of_the_run_raises():
    t, waves = far()
    keep = t < 600e-12
    with pytest.raises(ValueError):
        duty.pulse_duty(t[keep], waves["s1"][keep], 0.35, T)


def test_too_few_edges_raise():
    t, waves = far()
    with pytest.raises(ValueError):
        duty.pulse_duty(t, waves["s1"], 0.35, T, skip=3)
    with pytest.raises(ValueError):
        duty.pulse_duty(t, np.zeros_like(t), 0.35, T)


def test_garbled_wave_raises():
    t, waves = far()
    bad = waves["s1"].copy()
    bad[500] = np.nan
    with pytest.raises(ValueError):
        duty.pulse_duty(t, bad, 0.35, T)
    with pytest.raises(ValueError):
        duty.pulse_duty(t[::-1], waves["s1"], 0.35, T)
    with pytest.raises(ValueError):
        duty.pulse_duty(t[:-1], waves["s1"], 0.35, T)


# STATISTIC

def test_known_mean_and_sigma():
    mean, sigma, error = duty.duty_error([49.0, 51.0])
    assert mean == pytest.approx(50.0)
    assert sigma == pytest.approx(np.sqrt(2.0))
    assert error == pytest.approx(3 * np.sqrt(2.0))


def test_error_is_the_same_below_and_above_fifty():
    low = duty.duty_error([48.0, 49.0, 50.0])
    high = duty.duty_error([52.0, 51.0, 50.0])
    assert low[0] == pytest.approx(49.0) and high[0] == pytest.approx(51.0)
    assert low[2] == pytest.approx(4.0) and high[2] == pytest.approx(4.0)


def test_order_of_seeds_does_not_matter():
    assert duty.duty_error([47.0, 50.0, 52.5]) == pytest.approx(duty.duty_error([52.5, 50.0, 47.0]))


def test_missing_or_bad_duties_raise():
    for bad in ([], [50.0], [49.0, float("nan")]):
        with pytest.raises(ValueError):
            duty.duty_error(bad)


# READERS

def test_missing_column_raises():
    with pytest.raises(ValueError):
        far(("s1", "s3"))


def test_missing_file_raises():
    with pytest.raises(OSError):
        duty.read_far(CASES / "no_such_far.txt", ["s1"])


def test_garbled_file_raises():
    with pytest.raises(ValueError):
        duty.read_far(CASES / "garbled_wave.csv", ["s1"])


def test_operating_point_reader():
    op = duty.read_op(CASES / "duty_op.txt")
    assert op == {"b0": pytest.approx(0.7), "lp_n": pytest.approx(0.32281151253), "xline_n.x3.t": pytest.approx(0.1)}


def test_operating_point_reader_fails_on_bad_files():
    with pytest.raises(ValueError):
        duty.read_op(CASES / "garbled_wave.csv")
    with pytest.raises(OSError):
        duty.read_op(CASES / "no_such_op.txt")


def test_nodesets_rename_the_nominal_copy():
    text = duty.nodesets({"lp_op": 0.3, "xline_op.x3.t": 0.1, "vctrl": 0.32, "ref_src_n": 0.55}, "s7")
    assert "v(lp_s7)=0.3" in text and "v(xline_s7.x3.t)=0.1" in text
    assert "vctrl" not in text and "ref_src" not in text
    with pytest.raises(ValueError):
        duty.nodesets({"vctrl": 0.32}, "s7")


# MISMATCH COPIES

def test_every_instance_gets_its_own_draw():
    text, names = duty.path_copy(CELLS, 3)
    stages = duty.line_instances()
    subckts = [line.split()[1] for line in text.split("\n") if line.lower().startswith(".subckt")]
    assert len(subckts) == len(set(subckts)) == len(stages) + 4
    assert names == {"vcdl": "vcdl_s3", "rx": "rx_s3", "d2s": "d2s_s3", "clkbuf": "clkbuf_s3"}
    offsets = [float(line.split("delvtrand=")[1]) for line in text.split("\n") if "delvtrand=" in line]
    devices = sum(1 for line in CELLS.split("\n") if line[:1] == "N")
    per_path = devices + (len(stages) - 2) * 2      # dstage has two devices in the test cells
    assert len(offsets) == per_path and len(set(offsets)) == per_path


def test_line_copy_uses_the_renamed_stages():
    text, _ = duty.path_copy(CELLS, 2)
    vcdl = text[text.index(".subckt vcdl_s2"):]
    vcdl = vcdl[:vcdl.lower().index(".ends")]
    rows = [row.split() for row in vcdl.split("\n")[1:] if row[:1].lower() == "x"]
    assert rows and all(row[-1] == f"{'rbias' if row[0] == 'xbias' else 'dstage'}_s2_{row[0]}" for row in rows)


def test_seeds_differ_and_repeat():
    first, _ = duty.path_copy(CELLS, 1)
    again, _ = duty.path_copy(CELLS, 1)
    other, _ = duty.path_copy(CELLS, 2)
    assert first == again
    draws = lambda text: [line.split("delvtrand=")[1] for line in text.split("\n") if "delvtrand=" in line]
    assert draws(first) != draws(other)


def test_missing_cell_raises():
    with pytest.raises(ValueError):
        duty.path_copy(CELLS.replace(".subckt d2s", ".subckt d2x"), 1)


# LOST CLOCK

def test_held_low_or_high_is_a_lost_clock():
    t, waves = far()
    assert duty.held_duty(t, np.zeros_like(t), 0.35, 800e-12) == 0.0
    assert duty.held_duty(t, np.full_like(t, 0.7), 0.35, 800e-12) == 100.0
    assert duty.held_duty(t, waves["s1"], 0.35, 800e-12) is None


def test_clock_that_stops_counts_as_held():
    t, waves = far()
    stopped = np.where(t < 700e-12, waves["s2"], 0.0)
    assert duty.held_duty(t, stopped, 0.35, 800e-12) == 0.0
    assert duty.held_duty(t, stopped, 0.35, 400e-12) is None


def test_held_reader_fails_on_bad_input():
    t, waves = far()
    with pytest.raises(ValueError):
        duty.held_duty(t, waves["s1"], 0.35, t[-1] + 1e-12)
    with pytest.raises(ValueError):
        duty.held_duty(t, waves["s1"][:-1], 0.35, 0.0)


def test_copy_duties_count_lost_clocks_and_raise_on_a_cut_pulse():
    t, waves = far()
    waves["s3"] = np.zeros_like(t)
    duties, lost = duty.copy_duties(t, waves, 0.35, T)
    assert duties == pytest.approx({"s1": 45.0, "s2": 55.0, "n": 50.0, "s3": 0.0}, abs=0.01)
    assert lost == ["s3"]
    keep = t < 600e-12
    with pytest.raises(ValueError):
        duty.copy_duties(t[keep], {"s1": waves["s1"][keep]}, 0.35, T)
