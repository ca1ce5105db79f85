import json
from pathlib import Path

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


# SETTLED READING OF ONE COPY

def test_settled_reading_of_a_whole_run():
    t, waves = far()
    assert duty.settled_duty(t, waves["s1"], 0.35, T, 1200e-12, 2000e-12) == pytest.approx((45.0, False), abs=0.01)
    assert duty.settled_duty(t, waves["s2"], 0.35, T, 1200e-12, 2000e-12) == pytest.approx((55.0, False), abs=0.01)


def test_run_stopped_after_the_pulse_reads_as_the_whole_run():
    t, waves = far()
    keep = t <= 760e-12
    for tag in ("s1", "s2"):
        stopped = duty.settled_duty(t[keep], waves[tag][keep], 0.35, T, 1000e-12, 2000e-12)
        whole = duty.settled_duty(t, waves[tag], 0.35, T, 1000e-12, 2000e-12)
        assert stopped == pytest.approx(whole)


def test_run_stopped_before_the_last_period_is_not_settled():
    t, waves = far()
    keep = t <= 700e-12
    assert duty.settled_duty(t[keep], waves["s1"][keep], 0.35, T, 1200e-12, 2000e-12) is None
    keep = t <= 600e-12
    assert duty.settled_duty(t[keep], waves["s1"][keep], 0.35, T, 700e-12, 2000e-12) is None


def test_held_far_end_is_a_lost_clock_either_way():
    t, waves = far()
    stopped = np.where(t < 700e-12, waves["s2"], 0.0)
    assert duty.settled_duty(t, stopped, 0.35, T, 1200e-12, 2000e-12) == (0.0, True)
    assert duty.settled_duty(t, 0.7 - stopped, 0.35, T, 1200e-12, 2000e-12) == (100.0, True)
    assert duty.settled_duty(t, np.zeros_like(t), 0.35, T, 1000e-12, 2000e-12) == (0.0, True)


def test_pulse_cut_by_the_short_run_needs_the_long_one():
    t, waves = far()
    assert duty.settled_duty(t, waves["s1"], 0.35, T, 600e-12, 2000e-12) is None
    assert duty.settled_duty(t, waves["s1"], 0.35, T, 600e-12, 1280e-12) == pytest.approx((45.0, False), abs=0.01)


def test_pulse_cut_by_both_runs_raises():
    t, waves = far()
    keep = t <= 600e-12
    with pytest.raises(ValueError):
        duty.settled_duty(t[keep], waves["s1"][keep], 0.35, T, 550e-12, 600e-12)


def test_settled_reading_fails_on_bad_input():
    t, waves = far()
    bad = waves["s1"].copy()
    bad[700] = np.nan
    with pytest.raises(ValueError):
        duty.settled_duty(t, bad, 0.35, T, 1200e-12, 2000e-12)
    with pytest.raises(ValueError):
        duty.settled_duty(t, waves["s1"], 0.35, T, 2000e-12, 1200e-12)
    with pytest.raises(ValueError):
        duty.settled_duty(t[:-1], waves["s1"], 0.35, T, 1200e-12, 2000e-12)


# STOPPING RUN IN NGSPICE

WAVES = dict(line.split(None, 1) for line in (CASES / "duty_stop_waves.txt").read_text().splitlines())


def stopped_wave(tmp_path, wave):
    import sim
    c = sim.Corner("tt_0v70_25c")
    out = tmp_path / "far.dat"
    text = f"* stopping run\nvfar far_t 0 {WAVES[wave]}\n" + duty.stopping_run(c, 3.2e9, "t", out)
    sim.ngspice(tmp_path, text, wave)
    t, waves = duty.read_far(out, ["t"])
    end, end_long = duty.run_end(c, 3.2e9, duty.SPAN), duty.run_end(c, 3.2e9, duty.SPAN_LONG)
    return t, duty.settled_duty(t, waves["t"], 0.35, 312.5e-12, end, end_long)


def test_run_ends_are_three_and_five_periods_after_the_first_edge():
    import sim
    c = sim.Corner("tt_0v70_25c")
    assert duty.run_end(c, 3.2e9, duty.SPAN) == pytest.approx(999.1667e-12, abs=1e-15)
    assert duty.run_end(c, 3.2e9, duty.SPAN_LONG) == pytest.approx(1624.1667e-12, abs=1e-15)


def test_run_stops_after_the_second_pulse(tmp_path):
    t, got = stopped_wave(tmp_path, "settled")
    assert 807e-12 < t[-1] < 812e-12
    assert got == pytest.approx((48.0, False), abs=0.01)


def test_fast_copy_runs_on_to_an_edge_in_the_last_period(tmp_path):
    t, got = stopped_wave(tmp_path, "fast")
    assert 728e-12 < t[-1] < 733e-12
    assert got == pytest.approx((48.0, False), abs=0.01)


def test_pulse_cut_by_the_short_run_runs_to_the_long_end(tmp_path):
    t, got = stopped_wave(tmp_path, "cut")
    assert t[-1] == pytest.approx(1624.1667e-12, abs=1e-15)
    assert got == pytest.approx((92.8, False), abs=0.01)


def test_held_far_end_stops_at_the_short_end(tmp_path):
    for wave, answer in (("dead", 0.0), ("high", 100.0)):
        t, got = stopped_wave(tmp_path, wave)
        assert 999.1e-12 < t[-1] < 1003e-12
        assert got == (answer, True)


# LOCK POINT

def fake_line(monkeypatch, base, slope=2000.0):
    """line.step_runs on a made-up line whose delay (ps) is base[band] plus slope ps/V above the floor, and
    a search level at the floor in every band; a read with no edge before its tstop gives None. The bands
    past those of `base` read 2 ns, late. Returns the list of points read."""
    import line
    import pumpmeas
    import searchlevel
    import sim
    floor, _ = line.clamp_range(sim.Corner("tt_0v70_25c"))
    base = list(base) + [2000.0] * (pumpmeas.BANDS - len(base))
    runs = []
    monkeypatch.setattr(line, "search_level",
                        lambda c, folder: searchlevel.Level([floor] * 4, floor, [1.0] * 4, 31, 11, 20))

    def step_runs(c, folder, points, tstop, name, step=None):
        tref = line.T0 + c.params["ref_t2080"] / 0.6 / 2
        out = {}
        for band, v in points:
            runs.append((band, round(v, 6)))
            d = base[band] + slope * (v - floor)
            out[(band, v)] = (d if tref + d * 1e-12 < tstop else None, 10.0)
        return out
    monkeypatch.setattr(line, "step_runs", step_runs)
    return runs


READS = json.loads((CASES / "preset_reads.json").read_text())


@pytest.mark.parametrize("case", READS["cases"], ids=lambda c: c["name"])
def test_lock_point_is_the_preset_pick(monkeypatch, tmp_path, case):
    import preset
    import sim
    c = sim.Corner("tt_0v70_25c")
    base = list(case["d_search"])
    lazy = fake_line(monkeypatch, base)
    if case["band"] is None:
        with pytest.raises(preset.PresetError):
            preset.lock_point(c, 3.2e9, tmp_path)
        return
    got = preset.lock_point(c, 3.2e9, tmp_path)
    full = fake_line(monkeypatch, base)
    band, _, lock_v = preset.pick(c, 3.2e9, tmp_path)
    assert got == (band, lock_v) and band == case["band"]
    assert set(lazy) <= set(full)


def test_lock_point_reads_only_what_the_rule_needs(monkeypatch, tmp_path):
    import line
    import preset
    import sim
    c = sim.Corner("tt_0v70_25c")
    runs = fake_line(monkeypatch, [120.0, 170.0, 240.0, 325.0])
    band, lock_v = preset.lock_point(c, 3.2e9, tmp_path)
    assert band == 2
    floor, top = line.clamp_range(c)
    step = (top - floor) / 3
    assert runs == [(0, 0.3), (1, 0.3), (2, 0.3), (3, 0.3), (2, round(floor + step, 6)), (2, round(floor + 2 * step, 6))]
    assert lock_v == pytest.approx(floor + 72.5 / 2000.0)


def test_lock_point_below_the_band_raises(monkeypatch, tmp_path):
    import preset
    import sim
    fake_line(monkeypatch, [120.0, 170.0, 240.0, 325.0], slope=100.0)
    with pytest.raises(preset.PresetError):
        preset.lock_point(sim.Corner("tt_0v70_25c"), 3.2e9, tmp_path)


# SEEDS, EACH IN A RUN OF ITS OWN

def fake_seed_runs(monkeypatch, cut):
    """sim.ngspice writing the test waves (s1, s2) for each run; `cut` maps a run's name to the time (s) at
    which its wave stops. Returns the names of the runs."""
    import re
    import sim
    t, waves = far()
    runs = []

    def fake_ngspice(folder, deck, name="run"):
        runs.append(name)
        out, tag = re.search(r"wrdata (\S+) v\(far_(\w+)\)", deck).groups()
        keep = t <= cut.get(name, t[-1])
        rows = "\n".join(f"{a:.6e} {b:.6e}" for a, b in zip(t[keep], waves[tag][keep]))
        Path(out).write_text(f"time v(far_{tag})\n{rows}\n")
        return "log"
    monkeypatch.setattr(sim, "ngspice", fake_ngspice)
    monkeypatch.setattr(duty, "nominal_op", lambda *args: {"lp_op": 0.3})
    monkeypatch.setattr(duty, "SEEDS", [1, 2])
    return runs


def test_only_the_copy_whose_run_stopped_short_runs_again(monkeypatch, tmp_path):
    import sim
    runs = fake_seed_runs(monkeypatch, {"seed_2": 600e-12})
    duties, lost = duty.seed_duties(sim.Corner("tt_0v70_25c"), tmp_path, 2.5e9, 2, 0.32, CELLS)
    assert runs == ["seed_1", "seed_2", "seed_2_long"]
    assert duties == pytest.approx({"s1": 45.0, "s2": 55.0}, abs=0.01) and lost == []


def test_a_copy_the_long_run_cannot_settle_stops_the_bench(monkeypatch, tmp_path):
    import sim
    fake_seed_runs(monkeypatch, {"seed_2": 600e-12, "seed_2_long": 600e-12})
    with pytest.raises(SystemExit):
        duty.seed_duties(sim.Corner("tt_0v70_25c"), tmp_path, 2.5e9, 2, 0.32, CELLS)
