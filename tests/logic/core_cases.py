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


# BANDS READ AT ONE LEVEL
IDLE_PINS = (0, 0, 0, 0)          # preset, pump_en, force_up, turbo
ACQUIRE_PINS = (0, 1, 1, 1)


def band_of(dut):
    thermometer = value(dut.band_th)
    band = bin(thermometer).count("1")
    assert thermometer == (1 << band) - 1, f"band_th = {thermometer:b} is not a thermometer code"
    return band


def bands(dut):
    return len(dut.band_th) + 1


async def scan(dut, late, cycles, cllo=None):
    """A fresh search with every decision late in the bands of `late` (a set) and early elsewhere.
    `cllo(seen)` sets CLLO for the next edge from the pins so far (low if not given). Returns per edge
    (state, band, (preset, pump_en, force_up, turbo), err) from the first BIAS_WAIT cycle on."""
    await start(dut, relock=False)
    seen = []
    for _ in range(cycles):
        await RisingEdge(dut.clk)
        await ReadOnly()
        pins = (value(dut.preset), value(dut.pump_en), value(dut.force_up), value(dut.turbo))
        band = band_of(dut)
        if value(dut.state) != 0 or seen:
            seen.append((value(dut.state), band, pins, value(dut.err)))
        await Timer(100, unit="ps")
        dut.dec.value = 0b1111 if band in late else 0
        dut.cllo.value = int(bool(cllo and cllo(seen)))
    return seen


def runs(rows):
    """Run lengths of consecutive equal rows: [(row, count), ...]."""
    out = []
    for row in rows:
        if out and out[-1][0] == row:
            out[-1][1] += 1
        else:
            out.append([row, 1])
    return [tuple(r) for r in out]


def after_first_pass(seen):
    """The search's edges from the first pass's first forced cycle, and those after its last one, up to
    and including the eight edges after the search ends."""
    forced = [k for k, (_, _, pins, _) in enumerate(seen) if pins == (0, 1, 1, 0)]
    assert forced, "no forced cycle in the search"
    last = forced[0]
    while last + 1 < len(seen) and seen[last + 1][2] == (0, 1, 1, 0):
        last += 1
    end = next((k for k in range(last + 1, len(seen)) if seen[k][0] != 2), len(seen))
    return seen[forced[0]:end], seen[last + 1:end + 8]


@cocotb.test()
async def core_band_change_never_presets(dut):
    """Bands 0 and 1 late, 2 and 3 early, 4 late: only the first pass presets and climbs. Every later band
    gets one settle and two read cycles with the pump off at the same VCTRL, and the final pass goes back to
    band 3 for one settle cycle and then acquires, all without PRESET."""
    seen = await scan(dut, {0, 1} | set(range(4, bands(dut))), 60)
    first, rest = after_first_pass(seen)
    assert all(pins[0] == 0 for _, _, pins, _ in first), "PRESET asserted after the first pass's climb began"
    search = [(band, pins) for state, band, pins, _ in rest if state == 2]
    expected = [((0, IDLE_PINS), 3), ((1, IDLE_PINS), 3), ((2, IDLE_PINS), 3), ((3, IDLE_PINS), 3),
                ((4, IDLE_PINS), 3), ((3, IDLE_PINS), 1)]
    assert runs(search) == expected, f"search after the first pass, (band, pins) and cycles: {runs(search)}"
    acquire = [(state, band, pins) for state, band, pins, _ in rest if state != 2][:8]
    assert len(acquire) == 8 and all(row == (3, 3, ACQUIRE_PINS) for row in acquire), \
        f"not acquiring in band 3 after the final pass: {runs(acquire)[:3]}"


@cocotb.test()
async def core_top_band_early_acquires_at_once(dut):
    """Every band early: each is read in turn at the same level, and the top band acquires straight after
    its read, with no PRESET after the first pass."""
    top = bands(dut) - 1
    seen = await scan(dut, set(), 40 + 3 * top)
    first, rest = after_first_pass(seen)
    assert all(pins[0] == 0 for _, _, pins, _ in first), "PRESET asserted after the first pass's climb began"
    search = [(band, pins) for state, band, pins, _ in rest if state == 2]
    assert runs(search) == [((b, IDLE_PINS), 3) for b in range(top + 1)], f"search: {runs(search)}"
    acquire = [(state, band, pins) for state, band, pins, _ in rest if state != 2][:8]
    assert len(acquire) == 8 and all(row == (3, top, ACQUIRE_PINS) for row in acquire), \
        f"not acquiring in band {top}: {runs(acquire)[:3]}"


@cocotb.test()
async def core_every_band_late_errors(dut):
    """Every band late: each is read once without PRESET, then error 1 with the pump off."""
    top = bands(dut) - 1
    seen = await scan(dut, set(range(top + 1)), 40 + 3 * top)
    first, rest = after_first_pass(seen)
    search = [(band, pins) for state, band, pins, _ in rest if state == 2]
    assert runs(search) == [((b, IDLE_PINS), 3) for b in range(top + 1)], f"search: {runs(search)}"
    assert all(pins[0] == 0 for state, _, pins, _ in first if state == 2), "PRESET asserted in the scan"
    assert seen[-1][0] == 6 and seen[-1][3] == 1, f"state {seen[-1][0]}, error {seen[-1][3]}: error 1 expected"
    assert seen[-1][2][1] == 0, "pump on in ERROR"


@cocotb.test()
async def core_acquire_retry_presets_and_climbs(dut):
    """Band 2 early and band 3 late, and acquisition in band 2 never sees a late decision: the retry in
    band 3 presets again and climbs while CLLO is high (VCTRL sits at the top of the window), then N_H,
    then acquires with no read."""
    limit_cycles = 64 // 4

    def cllo(seen):
        # high from the retry's PRESET for its first five climb cycles
        retry = [k for k, (state, band, pins, _) in enumerate(seen) if state == 2 and band == 3 and pins[0]]
        if not retry:
            return False
        climbed = sum(1 for state, _, pins, _ in seen[retry[0]:] if pins == (0, 1, 1, 0))
        return climbed < 5

    seen = await scan(dut, {0, 1} | set(range(3, bands(dut))) - {2}, 120, cllo)
    acquiring = [k for k, (state, band, _, _) in enumerate(seen) if state == 3 and band == 2]
    assert acquiring, "never acquired in band 2"
    retry = seen[acquiring[-1] + 1:]
    assert len(acquiring) == limit_cycles, f"{len(acquiring)} cycles of acquisition in band 2, {limit_cycles} expected"
    pattern_seen = runs([(state, band, pins) for state, band, pins, _ in retry])
    assert pattern_seen[0] == ((2, 3, (1, 0, 0, 0)), 3), f"the retry does not preset band 3: {pattern_seen[:3]}"
    assert pattern_seen[1] == ((2, 3, (0, 1, 1, 0)), 7 + 4), \
        f"the retry's climb (5 cycles and 2 of latency) and N_H (4 cycles): {pattern_seen[1]}"
    assert pattern_seen[2][0] == (3, 3, ACQUIRE_PINS), f"not acquiring in band 3 after the retry: {pattern_seen[2]}"
