import numpy as np
import pytest

from conftest import CASES

import loop


def wave(name):
    d = np.loadtxt(CASES / name, delimiter=",", comments="#", ndmin=2)
    return d[:, 0], d[:, 1]


def sign_cases():
    rows = []
    for line in (CASES / "loop_signs.csv").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, rev, run, lock, fewest, signs = line.split(",")
            rows.append((name, int(rev), int(run), int(lock), int(fewest), [int(s) for s in signs.split()]))
    return rows


# EDGES

def test_crossings_of_a_known_ramp():
    t, v = wave("loop_ramp.csv")
    assert np.allclose(loop.crossings(t, v, 0.35), [105e-12, 505e-12])
    assert np.allclose(loop.crossings(t, v, 0.35, rising=False), [305e-12, 705e-12])


def test_rise_times_of_a_known_ramp():
    t, v = wave("loop_ramp.csv")
    assert np.allclose(loop.rise_times(t, v, 0.14, 0.56), [6e-12, 6e-12])


def test_swapped_edge_is_caught():
    t, v = wave("loop_swapped.csv")
    with pytest.raises(ValueError):
        loop.rise_times(t, v, 0.14, 0.56)


def test_missing_case_file_raises():
    with pytest.raises(OSError):
        wave("no_such_wave.csv")


# PHASE ERROR

def test_wrap_to_half_period():
    T = 400e-12
    assert np.allclose(loop.wrap([-250e-12, -150e-12, 0.0, 150e-12, 250e-12], T),
                       [150e-12, -150e-12, 0.0, 150e-12, -150e-12])


def test_phase_error_takes_nearest_reference_edge():
    T = 400e-12
    ref = np.arange(10) * T
    far = ref[2:5] + np.array([-30e-12, 5e-12, 190e-12])
    assert np.allclose(loop.phase_errors(far, ref, T), [-30e-12, 5e-12, 190e-12])


def test_phase_error_wraps_an_edge_past_half_period():
    T = 400e-12
    ref = np.arange(10) * T
    assert np.allclose(loop.phase_errors([3 * T + 210e-12], ref, T), [-190e-12])


def test_phase_error_without_reference_raises():
    with pytest.raises(ValueError):
        loop.phase_errors([1e-9], [], 400e-12)


# COUNTS

@pytest.mark.parametrize("name,rev,run,lock,fewest,signs", sign_cases())
def test_reversal_and_run_counts(name, rev, run, lock, fewest, signs):
    assert loop.reversals(signs).sum() == rev
    assert loop.longest_run(signs) == run
    found = loop.first_lock(signs)
    assert (found if found is not None else -1) == lock
    assert loop.fewest_reversals(signs) == fewest


def test_no_pulse_breaks_runs_and_reversals():
    assert loop.reversals([1, 0, -1]).sum() == 0
    assert loop.longest_run([1, 1, 0, 1, 1]) == 2


def test_fewest_reversals_needs_a_full_window():
    with pytest.raises(ValueError):
        loop.fewest_reversals([1, -1] * 7)


# DECK

@pytest.mark.parametrize("fref", [2.4e9, 2.8e9, 3.2e9])
def test_step_is_two_hundredth_of_the_own_period(fref):
    corner = loop.sim.Corner("ff_0v735_0c")
    text = loop.deck(corner, fref, 0.4, (0.515, 0.335), "", "netlist", "core.vvp")
    tran = [line.split() for line in text.splitlines() if line.startswith(".tran")]
    assert len(tran) == 1
    step, stop, start, tmax = (float(x) for x in tran[0][1:5])
    assert step == pytest.approx(1 / fref / 200, rel=1e-9)
    assert tmax == pytest.approx(step, rel=1e-9)
    assert stop > loop.T_RELEASE + loop.MAX_UPDATES * 4 / fref
