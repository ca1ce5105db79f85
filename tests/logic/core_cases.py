import itertools

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from dut import value

EARLY, LATE = 0, 1


async def start(dut, relock=True, band=2):
    cocotb.start_soon(Clock(dut.clk, 5000, unit="ps").start())
    dut.rst_n.value = 0
    dut.enable.value = 0
    dut.relock.value = 0
    dut.band_cfg.value = 0
    dut.dec.value = 0
    dut.clhi.value = 0
    dut.cllo.value = 0
    dut.preset_count.value = 2
    dut.bias_wait.value = 4
    dut.n_h.value = 16
    dut.acq_limit.value = 64
    await Timer(20, unit="ns")
    await RisingEdge(dut.clk)
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)
    dut.relock.value = int(relock)
    dut.band_cfg.value = band
    dut.enable.value = 1


async def feed(dut, decisions, watch=None):
    """Drive decisions four an edge (dec[3] oldest); watch(dut) is called after every edge."""
    decisions = list(decisions)
    if len(decisions) % 4:
        raise ValueError("decisions come four a CLK_L cycle")
    seen = []
    for i in range(0, len(decisions), 4):
        a, b, c, d = decisions[i:i + 4]
        dut.dec.value = (a << 3) | (b << 2) | (c << 1) | d
        await RisingEdge(dut.clk)
        await ReadOnly()
        if watch:
            seen.append(watch(dut))
        await Timer(100, unit="ps")
    return seen


def pattern(runs, count):
    """count decisions made of repeated runs, e.g. runs = [(LATE, 3), (EARLY, 3)]."""
    cycle = itertools.cycle([sign for sign, n in runs for _ in range(n)])
    return [next(cycle) for _ in range(count)]


def reversals(decisions):
    return sum(a != b for a, b in zip(decisions, decisions[1:]))


async def lock_with_alternation(dut, cycles=16):
    seen = await feed(dut, pattern([(LATE, 1), (EARLY, 1)], 4 * cycles), watch=lambda d: value(d.locked))
    assert 1 in seen, "alternating decisions (15 reversals in 16) did not lock"


@cocotb.test()
async def core_five_reversals_never_lock(dut):
    """UUUDDD: exactly 5 reversals in any 16 updates, a two-update loop; it must never lock."""
    await start(dut)
    decisions = pattern([(EARLY, 3), (LATE, 3)], 4 * 96)
    assert all(reversals(decisions[i:i + 16]) == 5 for i in range(len(decisions) - 16))
    seen = await feed(dut, decisions, watch=lambda d: (value(d.locked), value(d.turbo)))
    assert all(locked == 0 for locked, _ in seen), "locked on 5 reversals in 16"
    assert all(turbo == 1 for _, turbo in seen), "turbo dropped on 5 reversals in 16"


@cocotb.test()
async def core_six_reversals_lock(dut):
    """UUDDD: exactly 6 reversals in any 16 updates; it must lock and drop turbo."""
    await start(dut)
    decisions = pattern([(EARLY, 2), (LATE, 3)], 4 * 32)
    assert all(reversals(decisions[i:i + 16]) == 6 for i in range(len(decisions) - 16))
    seen = await feed(dut, decisions, watch=lambda d: (value(d.locked), value(d.turbo)))
    assert (1, 0) in seen, "no lock with turbo off on 6 reversals in 16"


@cocotb.test()
async def core_seven_same_then_reversal_keeps_lock(dut):
    """Runs of 7 late between single early updates: never 8 of one sign, so no loss of lock."""
    await start(dut)
    await lock_with_alternation(dut)
    seen = await feed(dut, pattern([(LATE, 7), (EARLY, 1)], 4 * 64),
                      watch=lambda d: (value(d.lol), value(d.locked)))
    assert all(lol == 0 for lol, _ in seen), "LOL set without 8 updates of one sign"
    assert all(locked == 1 for _, locked in seen), "LOCKED dropped without 8 updates of one sign"


@cocotb.test()
async def core_eight_same_sets_sticky_lol(dut):
    """8 late in a row: LOL set and LOCKED cleared; LOL stays set through the next lock."""
    await start(dut)
    await lock_with_alternation(dut)
    seen = await feed(dut, [EARLY] + [LATE] * 8 + [EARLY] * 3, watch=lambda d: (value(d.lol), value(d.locked)))
    assert seen[-1] == (1, 0) or (1, 0) in seen, f"no loss of lock after 8 late: {seen}"
    await lock_with_alternation(dut, 24)
    assert value(dut.lol) == 1, "LOL not sticky: cleared by the next lock"
    assert value(dut.locked) == 1


@cocotb.test()
async def core_clamp_64_same_searches(dut):
    """After loss of lock, 64 early updates with VCTRL on the upper clamp send the core back to SEARCH."""
    await start(dut)
    await lock_with_alternation(dut)
    await feed(dut, [LATE] * 12)
    assert value(dut.lol) == 1 and value(dut.locked) == 0
    dut.clhi.value = 1
    seen = await feed(dut, [EARLY] * (4 * 20), watch=lambda d: (value(d.preset), value(d.pump_en)))
    assert (1, 0) in seen, "no re-search (PRESET, pump off) after 80 early updates at the clamp"
