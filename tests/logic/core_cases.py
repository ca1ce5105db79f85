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


# CLIMB FROM THE LOW PRESET
CLIMB, FORCE = 1, 2


async def search_pins(dut, falls_in, cycles):
    """Run a search with CLLO high until it falls in climb cycle `falls_in` (1-based; 0 for never, None
    for low from the start). Returns (step, force_up, pump_en, turbo, preset, err) at each edge from the
    first PRESET cycle of the search on, and the indices of the forced cycles among them."""
    await start(dut, relock=False)
    dut.cllo.value = 0 if falls_in is None else 1
    seen, climbed = [], 0
    for _ in range(cycles):
        await RisingEdge(dut.clk)
        await ReadOnly()
        pins = (value(dut.step), value(dut.force_up), value(dut.pump_en), value(dut.turbo), value(dut.preset),
                value(dut.err))
        if value(dut.state) == 2 or seen:
            seen.append(pins)
        if pins[1] and not pins[4]:
            climbed += 1
        await Timer(100, unit="ps")
        if falls_in and climbed == falls_in:
            dut.cllo.value = 0
    # the first pass only: its forced cycles run back to back up to the first pump-off cycle
    forced = []
    for k, p in enumerate(seen):
        if p[1] and not p[4]:
            forced.append(k)
        elif forced:
            break
    return seen, forced


def climb_case(falls_in):
    async def case(dut):
        seen, forced = await search_pins(dut, falls_in, 80)
        steps = [seen[k][0] for k in forced]
        climb = 0 if falls_in is None else falls_in + 2
        assert steps == [CLIMB] * climb + [FORCE] * 4, f"forced cycles by step: {steps}"
        assert seen[forced[0] - 1][4] == 1, "the climb does not follow PRESET"
        assert all(seen[k][1:4] == (1, 1, 0) for k in forced), "climb or N_H not as forced fine UP updates"
        after = seen[forced[-1] + 1]
        assert after[2] == 0 and after[4] == 0 and after[5] == 0, f"no read after N_H: {after}"
    case.__name__ = case.__qualname__ = climb_name(falls_in)
    return cocotb.test()(case)


def climb_name(falls_in):
    return "core_no_climb_when_cllo_low" if falls_in is None else f"core_climb_cllo_falls_in_cycle_{falls_in}"


for _falls in (None, 1, 5, 17):
    globals()[climb_name(_falls)] = climb_case(_falls)


@cocotb.test()
async def core_climb_that_never_releases_errors(dut):
    """CLLO stuck high: the climb stops after 255 cycles in error 2 with the pump off."""
    seen, forced = await search_pins(dut, 0, 300)
    assert len(forced) == 255 and all(seen[k][0] == CLIMB for k in forced), f"{len(forced)} climb cycles"
    assert value(dut.err) == 2, f"error {value(dut.err)}, 2 expected"
    assert value(dut.state) == 6 and value(dut.pump_en) == 0
