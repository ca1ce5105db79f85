import math

import numpy as np
import pytest

import pumpmeas
from conftest import CASES, stopping_ngspice


def steps_case():
    t, (v,) = pumpmeas.read_columns(CASES / "pump_steps.txt", 1)
    return t, v


def test_levels_are_fixed_drops_below_vdd():
    low, high = pumpmeas.clamp_levels(0.665), pumpmeas.clamp_levels(0.735)
    for name in ("vpre", "vlo", "vhi", "top"):
        assert getattr(high, name) - getattr(low, name) == pytest.approx(0.07, abs=1e-9)
    levels = pumpmeas.clamp_levels(0.70)
    assert levels.vlo == pytest.approx(0.30) and levels.top == pytest.approx(0.375)
    assert levels.vhi == pytest.approx(0.415)
    assert levels.vpre < levels.vlo < levels.top < levels.vhi
    assert levels.vlo - levels.vpre > 0.09
    assert pumpmeas.lock_window(0.70) == pytest.approx((0.30, 0.375))
    assert pumpmeas.pump_range(0.70) == pytest.approx((0.30 - pumpmeas.BIAS_SPREAD, 0.415 + pumpmeas.BIAS_SPREAD))


def test_levels_refuse_a_wrong_supply():
    with pytest.raises(ValueError):
        pumpmeas.clamp_levels(700)


def test_steps_known_answer():
    t, v = steps_case()
    ups, downs = pumpmeas.pulse_steps(t, v, [0.15e-9], [1.40e-9])
    assert ups[0] == pytest.approx(1.2e-3, rel=1e-3)
    assert downs[0] == pytest.approx(1.5e-3, rel=1e-3)
    assert pumpmeas.ratio(ups[0], downs[0]) == pytest.approx(0.8, rel=1e-3)


def test_swapped_pulses_raise():
    t, v = steps_case()
    with pytest.raises(ValueError):
        pumpmeas.pulse_steps(t, v, [1.40e-9], [0.15e-9])


def test_step_outside_the_waveform_raises():
    t, v = steps_case()
    with pytest.raises(ValueError):
        pumpmeas.pulse_steps(t, v, [1.7e-9], [0.15e-9])


def test_garbled_and_missing_inputs_raise():
    with pytest.raises(ValueError):
        pumpmeas.read_columns(CASES / "pump_garbled.txt", 1)
    with pytest.raises(FileNotFoundError):
        pumpmeas.read_columns(CASES / "no_such_file.txt", 1)
    with pytest.raises(ValueError):
        pumpmeas.read_columns(CASES / "pump_sweep.txt", 1)


def test_ratio_refuses_signed_or_zero_steps():
    for up, down in ((1.0, 0.0), (1.0, -1.0), (-1.0, 1.0), (math.nan, 1.0)):
        with pytest.raises(ValueError):
            pumpmeas.ratio(up, down)


def test_worst_ratios_either_order():
    assert pumpmeas.worst_ratios([0.9, 1.2, 0.8]) == (0.8, 1.2)
    assert pumpmeas.worst_ratios([0.8, 1.2, 0.9]) == (0.8, 1.2)
    assert pumpmeas.worst_ratios([0.9, -0.1, 1.2]) == (-0.1, 1.2)
    with pytest.raises(ValueError):
        pumpmeas.worst_ratios([])
    with pytest.raises(ValueError):
        pumpmeas.worst_ratios([0.9, math.nan])


def test_trip_levels_known_answer():
    x, (clhi, cllo) = pumpmeas.read_columns(CASES / "pump_sweep.txt", 2)
    assert pumpmeas.trip_level(x, clhi, 0.35) == pytest.approx(0.4925, abs=1e-4)
    assert pumpmeas.trip_level(x, cllo, 0.35) == pytest.approx(0.2275, abs=1e-4)
    with pytest.raises(ValueError):
        pumpmeas.trip_level(x, np.zeros_like(x), 0.35)


def test_low_tail_takes_the_smaller():
    spread = [0.050, 0.051, 0.049, 0.050, 0.090]      # mean - 3 sigma lies below the worst seed
    assert pumpmeas.low_tail(spread) == pytest.approx(np.mean(spread) - 3 * np.std(spread, ddof=1))
    outlier = [0.05] * 19 + [0.01]                    # the worst seed lies below mean - 3 sigma
    assert pumpmeas.low_tail(outlier) == pytest.approx(0.01)
    assert pumpmeas.low_tail(outlier[::-1]) == pytest.approx(0.01)
    with pytest.raises(ValueError):
        pumpmeas.low_tail([0.05])


def test_clamp_margin_sides():
    room = [0.012, 0.014, 0.013]     # search room above each seed's lower trip
    hi = [0.51, 0.50, 0.49]          # 60, 50 and 40 mV above the top
    total, low, high = pumpmeas.clamp_margin(room, hi, 0.45)
    assert low == pytest.approx(0.013 - 3 * 0.001, abs=1e-9)
    assert high == pytest.approx(0.050 - 3 * 0.010, abs=1e-9) and total == low
    total, low, high = pumpmeas.clamp_margin(room, [0.455, 0.456, 0.454], 0.45)
    assert total == high == pytest.approx(0.005 - 3 * 0.001, abs=1e-9)
    with pytest.raises(ValueError):
        pumpmeas.clamp_margin(room[:2], hi, 0.45)


def search_tables(up_low, up_mid, down=0.5e-3):
    levels = [0.20, 0.30, 0.40]
    up = {0: [up_low, up_mid, up_mid / 4], 1: [2 * up_low, 2 * up_mid, up_mid / 2]}
    dn = {0: [down] * 3, 1: [down / 2] * 3}
    return levels, up, dn


def test_search_room_known_answer():
    levels, up, dn = search_tables(2.0e-3, 1.0e-3)
    # at a level: 20 steps of the weakest band, less the strongest DOWN step
    assert pumpmeas.search_room(levels, up, dn, 0.30, 20) == pytest.approx(20 * 1.0e-3 - 0.5e-3)
    # halfway between two levels the step is their geometric mean
    assert pumpmeas.search_room(levels, up, dn, 0.25, 20) == pytest.approx(20 * math.sqrt(2) * 1e-3 - 0.5e-3)
    assert pumpmeas.search_room(levels, up, dn, 0.25, 10) < pumpmeas.search_room(levels, up, dn, 0.25, 20)


def test_search_room_takes_the_weakest_band_in_either_order():
    levels, up, dn = search_tables(2.0e-3, 1.0e-3)
    swapped = {0: up[1], 1: up[0]}
    assert pumpmeas.search_room(levels, swapped, dn, 0.30, 20) == pumpmeas.search_room(levels, up, dn, 0.30, 20)


def test_search_room_refuses_bad_inputs():
    levels, up, dn = search_tables(2.0e-3, 1.0e-3)
    with pytest.raises(ValueError):                  # trip far outside the levels
        pumpmeas.search_room(levels, up, dn, 0.60, 20)
    with pytest.raises(ValueError):                  # levels not rising
        pumpmeas.search_room(levels[::-1], up, dn, 0.30, 20)
    with pytest.raises(ValueError):                  # a dead UP source near the trip
        pumpmeas.search_room(*search_tables(2.0e-3, -1.0e-5), 0.28, 20)
    with pytest.raises(ValueError):
        pumpmeas.search_room(levels, up, {0: dn[0]}, 0.30, 20)
    with pytest.raises(ValueError):
        pumpmeas.search_room(levels, up, dn, 0.30, 0)


def test_signed_steps_keep_a_dead_up_source():
    t, v = steps_case()
    ups, downs = pumpmeas.signed_steps(t, v, [1.40e-9], [0.15e-9])     # swapped on purpose
    assert ups[0] == pytest.approx(-1.5e-3, rel=1e-3) and downs[0] == pytest.approx(-1.2e-3, rel=1e-3)
    assert pumpmeas.signed_ratio(-0.2e-3, 1.0e-3) == pytest.approx(-0.2)
    assert pumpmeas.signed_ratio(1.2e-3, 1.0e-3) == pytest.approx(1.2)
    for up, down in ((1.0, 0.0), (1.0, -1.0), (math.nan, 1.0)):
        with pytest.raises(ValueError):
            pumpmeas.signed_ratio(up, down)


def test_spread_is_the_sample_sigma():
    assert pumpmeas.spread([0.30, 0.31, 0.32]) == pytest.approx(0.01)
    with pytest.raises(ValueError):
        pumpmeas.spread([0.30])


def test_settle_time_known_answer():
    t, (v,) = pumpmeas.read_columns(CASES / "pump_preset.txt", 1)
    expected = 8e-9 * math.log(0.40 / 0.5e-3)
    assert pumpmeas.settle_time(t, v, 1e-9, 0.5e-3, final=0.30) == pytest.approx(expected, abs=0.6e-9)
    with pytest.raises(ValueError):
        pumpmeas.settle_time(t[t < 40e-9], v[t < 40e-9], 1e-9, 0.5e-3, final=0.30)


def test_drift_sign_and_scale():
    t = np.linspace(0, 10e-9, 101)
    v = 0.35 - 2e-3 * t / 1e-9           # -2 mV/ns
    assert pumpmeas.drift_per_update(t, v, 1e-9, 9e-9, 1.25e-9) == pytest.approx(-2.5e-3)


def test_pump_instance_drives_every_control_pin():
    import pump
    text = pump.pump_instance(preset="pwl(0 0 1n 0.7)", turbo="{vdd}")
    sources = {line.split()[1]: line.split(" ", 3)[3] for line in text.splitlines() if line.startswith("v")}
    assert sorted(sources) == sorted(["upp", "dnp", "turbo", "b0", "b1", "b2", "preset"])
    assert sources["preset"] == "pwl(0 0 1n 0.7)" and sources["turbo"] == "{vdd}" and sources["upp"] == "0"
    assert text.rstrip().endswith("vdd 0 cp")
    with pytest.raises(ValueError):
        pump.pump_instance(pulse="0")


def retry_decks(monkeypatch, failures):
    """The decks run_with_retry hands to ngspice when the first `failures` runs stop."""
    import pump
    decks = stopping_ngspice(monkeypatch, failures)
    deck = "* title\nvs vs 0 0.300000\n.tran 200p 6.888e-07\n.control\n"
    assert pump.run_with_retry("/tmp", deck, "steps") == "log"
    return decks


def test_retry_moves_the_level_and_damps_trapezoidal(monkeypatch):
    import pump
    decks = retry_decks(monkeypatch, 1)
    assert [name for name, _ in decks] == ["steps", "steps_again"]
    again = decks[1][1]
    assert "vs vs 0 0.300200" in again and "vs vs 0 0.300000" not in again
    assert again.split("\n")[:2] == ["* title", f".option xmu={pump.RETRY_XMU:g}"]
    assert "\n.tran 200p 6.888e-07\n" in again        # the step is not bounded yet


def test_second_retry_bounds_the_step_undamped(monkeypatch):
    import pump
    decks = retry_decks(monkeypatch, 2)
    assert [name for name, _ in decks] == ["steps", "steps_again", "steps_fine"]
    fine = decks[2][1]
    assert "vs vs 0 0.300200" in fine and "xmu" not in fine
    assert f".tran 200p 6.888e-07 0 {pump.RETRY_STEP:.3e}" in fine


def test_third_failure_stops_the_bench(monkeypatch):
    with pytest.raises(SystemExit):
        retry_decks(monkeypatch, 3)


def test_fine_retry_replaces_the_step_cap(monkeypatch):
    import pump
    decks = stopping_ngspice(monkeypatch, 2)
    deck = "* title\nvs vs 0 0.300000\n.tran 200p 6.888e-07 0 5.000e-10\n.control\n"
    pump.run_with_retry("/tmp", deck, "steps")
    fine = decks[2][1]
    assert f"\n.tran 200p 6.888e-07 0 {pump.RETRY_STEP:.3e}\n" in fine and "5.000e-10" not in fine


def test_window_trip_reads_each_comparator_in_its_own_window():
    x, (clhi, cllo) = pumpmeas.read_columns(CASES / "pump_sweep.txt", 2)
    assert pumpmeas.window_trip(x, clhi, 0.41, 0.57, 0.35) == pytest.approx(0.4925, abs=1e-4)
    assert pumpmeas.window_trip(x, cllo, 0.15, 0.31, 0.35) == pytest.approx(0.2275, abs=1e-4)
    with pytest.raises(ValueError):             # swapped comparators have no crossing in the window
        pumpmeas.window_trip(x, clhi, 0.15, 0.31, 0.35)
    with pytest.raises(ValueError):             # a window the sweep does not reach
        pumpmeas.window_trip(x, cllo, 0.70, 0.80, 0.35)


def test_only_trip_reads_each_comparator_over_the_whole_sweep():
    x, (clhi, cllo) = pumpmeas.read_columns(CASES / "pump_sweep.txt", 2)
    assert pumpmeas.only_trip(x, clhi, 0.35) == pytest.approx(0.4925, abs=1e-4)
    assert pumpmeas.only_trip(x, cllo, 0.35) == pytest.approx(0.2275, abs=1e-4)
    with pytest.raises(ValueError):             # a second crossing: no single trip
        pumpmeas.only_trip(x, np.r_[clhi[: len(x) // 2], clhi[len(x) // 2:][::-1]], 0.35)
    with pytest.raises(ValueError):             # never crosses
        pumpmeas.only_trip(x, np.zeros_like(x), 0.35)
    with pytest.raises(ValueError):             # garbled
        pumpmeas.only_trip(x, np.r_[clhi[:-1], np.nan], 0.35)


def test_fine_retry_of_a_step_run_holds_the_step_across_each_pulse(monkeypatch):
    import pump
    decks = stopping_ngspice(monkeypatch, 2)
    deck = "* title\nvs vs 0 0.300000\n.tran 200p 6.888e-07 0 5.000e-10\n.control\n"
    pump.run_with_retry("/tmp", deck, "steps", [(1e-9, 1.1e-9), (2e-9, 2.05e-9)])
    fine = decks[2][1]
    assert "\n.tran 200p 6.888e-07 0 5.000e-10\n" in fine            # the cap stays outside the pulses
    source = [line for line in fine.splitlines() if line.startswith("vbreak ")][0]
    times = [float(x) for x in source.split("pwl(")[1].rstrip(")").split()[::2]]
    assert len(times) == 11 + 6
    assert times[0] == pytest.approx(1e-9) and times[10] == pytest.approx(1.1e-9)
    assert max(np.diff(times[:11])) == pytest.approx(pump.RETRY_STEP)
    assert times[11] == pytest.approx(2e-9) and times[-1] == pytest.approx(2.05e-9)
    assert fine.index("vbreak ") < fine.index(".tran ")


def test_slot_order_lowers_turbo_only_at_a_new_level():
    import pump
    conditions = [(band, turbo, v) for v in (0.42, 0.30) for turbo in (1, 0) for band in (3, 1, 0, 2)]
    order = pump.slot_order(conditions)
    assert sorted(order) == sorted(conditions)
    assert order[0] == (0, 0, 0.42) and order[7] == (0, 1, 0.42) and order[8] == (0, 0, 0.30)
    for before, after in zip(order, order[1:]):
        if before[2] == after[2]:
            assert abs(before[0] - after[0]) + abs(before[1] - after[1]) == 1
            assert after[1] >= before[1]
    with pytest.raises(ValueError):
        pump.slot_order(conditions + conditions[:1])


def test_schedule_holds_vr_only_at_the_start_and_at_a_new_level():
    import pump
    import sim
    c = sim.Corner("tt_0v70_25c")
    conditions = pump.slot_order([(band, turbo, v) for v in (0.30, 0.42) for turbo in (0, 1) for band in range(4)])
    src, times = pump.schedule(c, conditions, (80e-12, 80e-12), lambda v: 0.4)
    for key, points in src.items():
        assert all(b[0] > a[0] for a, b in zip(points, points[1:])), key
    rises = lambda points: [t for (t, a), (_, b) in zip(points, points[1:]) if b > a] + ([0.0] if points[0][1] else [])
    assert len(rises(src["holdr"])) == 2 and sorted(rises(src["holdr"])) == sorted(rises(src["hold"]))
    waits = np.diff([0.0] + [t_dn + pump.AFTER + pump.GAP for _, t_dn in times])
    settles = [t_up - start for (t_up, _), start in zip(times, [0.0] + [t_dn + pump.AFTER + pump.GAP for _, t_dn in times])]
    assert settles[0] == pytest.approx(pump.HOLD + pump.SETTLE_LEVEL)
    assert settles[8] == pytest.approx(pump.HOLD + pump.SETTLE_LEVEL)
    assert settles[1] == pytest.approx(pump.HOLD + pump.SETTLE) and settles[15] == pytest.approx(pump.HOLD + pump.SETTLE)
    assert all(t_dn - t_up == pytest.approx(pump.UPDATE) for t_up, t_dn in times)
    assert len(waits) == 16


def test_clamp_netlist_keeps_the_comparators_with_their_offsets(tmp_path):
    import pump
    texts = {"cp": (CASES / "cp_clamps.spice").read_text()}
    whole = pump.cells_include(tmp_path, texts, 3, ["cp"]).split('"')[1]
    clamps = pump.cells_include(tmp_path, texts, 3, ["cp"], keep=pump.on_clamp_nets).split('"')[1]
    devices = lambda path: {line.split()[0]: line for line in open(path) if line[:1] == "N"}
    kept, full = devices(clamps), devices(whole)
    assert sorted(kept) == ["NCB0", "NCU10", "NCU11", "NOH"]
    assert all(kept[name] == full[name] and "delvtrand" in kept[name] for name in kept)
    assert "RCB VDD CB" in open(clamps).read()
    assert whole != clamps


def test_step_run_starts_from_the_given_state_at_its_own_level(monkeypatch, tmp_path):
    import pump
    import sim
    decks = stopping_ngspice(monkeypatch, 0)
    flat = lambda path, count: (np.linspace(0, 1e-6, 4001), [np.full(4001, 0.3)])
    monkeypatch.setattr(pump.pumpmeas, "read_columns", flat)
    monkeypatch.setattr(pump.pumpmeas, "signed_steps", lambda *a: ([1e-3], [1e-3]))
    texts = {"cp": (CASES / "cp_clamps.spice").read_text()}
    conditions = [(band, turbo, 0.42) for band in range(4) for turbo in (0, 1)]
    start = {"xcp.nbias": 0.2844, "xcp.vr": 0.3027, "xcp.pbias": 0.4511}
    taps = {"vpre": 0.18, "vlo": 0.30, "vhi": 0.48}
    out = pump.steps(sim.Corner("tt_0v70_25c"), tmp_path, texts, 3, conditions, (80e-12, 80e-12), taps,
                     lambda v: 0.4, start, "steps1")
    assert sorted(out) == sorted(conditions)
    (name, deck), = decks
    assert name == "steps1" and "wrdata steps1.txt" in deck
    ic = [line for line in deck.splitlines() if line.startswith(".ic ")][0].split()[1:]
    assert sorted(ic) == sorted(["v(xcp.nbias)=0.284400", "v(xcp.pbias)=0.451100", "v(xcp.vr)=0.420000",
                                 "v(vctrl)=0.420000"])
    source = [line for line in deck.splitlines() if line.startswith("vdrift ")][0]
    corners = [float(x) for x in source.split("pwl(")[1].rstrip(")").split()[::2]]
    assert len(corners) == len(conditions) and corners[0] == pytest.approx(pump.HOLD + pump.SETTLE_LEVEL - pump.DRIFT)
    # the clamps kept off: VBP midway between the seed's taps, the taps at the seed's levels
    assert "vvbp vbp 0 0.390000" in deck and "vvlo vlo 0 0.300000" in deck and "vvhi vhi 0 0.480000" in deck


def test_the_bench_steps_the_four_pump_levels():
    import pump
    assert pump.LEVELS == pumpmeas.PUMP_LEVELS and len(pump.LEVELS) == 4
    assert [pumpmeas.pump_level(band) for band in range(pumpmeas.BANDS)] == [0, 0, 1, 1, 2, 2, 3, 3]


def test_fine_tables_take_band_0s_up_step_for_every_pump_level():
    import pump
    results = {}
    for current in range(4):
        for turbo in (0, 1):
            for v in (0.28, 0.32, 0.40):
                results[current, turbo, v] = ((1.0 + current + 10 * turbo) * 1e-3, (0.5 + current) * 1e-3)
    levels, up, down = pump.fine_tables(results, 0.32)
    assert levels == [0.28, 0.32]
    assert up == {k: [1.0e-3, 1.0e-3] for k in range(4)}
    assert down == {k: [(0.5 + k) * 1e-3] * 2 for k in range(4)}
    # band 0's 20 UP steps less pump level 3's DOWN step; the stronger UP steps of levels 1-3 do not count
    assert pumpmeas.search_room(levels, up, down, 0.30, 20) == pytest.approx(20e-3 - 3.5e-3)


def test_search_steps_follow_the_logic_reset_value():
    import pump
    import searchlevel
    assert pump.search_steps() == searchlevel.reset_defaults()["N_H"] == 4


def test_preset_retry_holds_the_step_around_each_stop(monkeypatch, tmp_path):
    import pump
    import sim
    runs = []

    def stops(folder, deck, name="run"):
        runs.append((name, deck))
        if len(runs) <= 2:
            (tmp_path / f"{name}.log").write_text(
                f"doAnalyses: TRAN:  Timestep too small; time = {12.1 + 6 * (len(runs) - 1)}e-09, timestep = 2.5e-22\n")
            raise SystemExit("ngspice failed")
        return "log"

    monkeypatch.setattr(sim, "ngspice", stops)
    deck = "* title\n.tran 1p 1.55e-07 0 2.000e-10\n.control\n"
    assert pump.run_near_stops(tmp_path, deck, "preset") == "log"
    assert [name for name, _ in runs] == ["preset", "preset_near1", "preset_near2"]
    source = [line for line in runs[2][1].splitlines() if line.startswith("vnear ")][0]
    times = np.array([float(x) for x in source.split("pwl(")[1].rstrip(")").split()[::2]])
    first, second = times[times < 15e-9], times[times > 15e-9]
    assert first[0] == pytest.approx(11.1e-9) and first[-1] == pytest.approx(14.1e-9)
    assert second[0] == pytest.approx(17.1e-9) and second[-1] == pytest.approx(20.1e-9)
    assert max(np.diff(first)) <= pump.RETRY_STEP * 1.001 and max(np.diff(second)) <= pump.RETRY_STEP * 1.001
    assert "vnear " not in runs[0][1]


def test_preset_retry_gives_up(monkeypatch, tmp_path):
    import pump
    import sim

    def stops(folder, deck, name="run"):
        (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1e-22\n")
        raise SystemExit("ngspice failed")

    monkeypatch.setattr(sim, "ngspice", stops)
    with pytest.raises(SystemExit):
        pump.run_near_stops(tmp_path, "* title\n.tran 1p 1e-7\n", "preset")


def test_preset_hold_of_the_count_at_the_fastest_reference():
    import pump
    held = pump.preset_hold(31e-9, 16)
    assert held["cycles"] == 16 and held["needed"] == 7
    assert held["hold"] == pytest.approx(80e-9) and held["margin"] == pytest.approx(49e-9)
    # a count below three still holds three cycles, as the core does; a slow settling leaves no margin
    short = pump.preset_hold(31e-9, 2)
    assert short["cycles"] == 3 and short["margin"] == pytest.approx(15e-9 - 31e-9)
    for settle, count in ((math.nan, 16), (0.0, 16), (31e-9, 2.5), (31e-9, -1)):
        with pytest.raises(ValueError):
            pump.preset_hold(settle, count)
