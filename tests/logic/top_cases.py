import copy
import json
import math
import os
import sys

import cocotb
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

from dut import Top, lock_from_reset, note, search_regs, value, wait_lock
from model import Loop, load
from model.harness import Harness
from model.lockrun import HOLD_CYCLES, lock_error
from model.search import CLIMB_LIMIT, climbs, preset_cycles, search_level

sys.path.append(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
import pumpmeas  # noqa: E402

NOMINAL = os.environ.get("LOGIC_NOMINAL", "")
CORNERS = json.loads(os.environ.get("LOGIC_FITS", "[]"))
FREFS = (2.4e9, 2.8e9, 3.2e9)
H_PS = 20.0
LEAK_HOT_MV = 0.018         # per update at 2.4 GHz
VPRE_BELOW_TRIP = 0.12      # VDD - 0.52 V against the lower trip at VDD - 0.40 V


def widened(fits, bands):
    """A typical set of fewer bands spread over `bands`. Band b takes the delay b * n / bands of the way
    along the n rows, geometric between them and beyond the top row at the ratio of the last two, and the
    pump's steps at its current level. With n = 4 the even bands are the rows as written and the pump's
    rows are its four levels, as in the line."""
    fits = copy.deepcopy(fits)
    count = fits["bands"]
    if count == bands:
        return fits
    rows = [[math.log(d) for d in row] for row in fits["line"]["delay_ps"]]
    delays = []
    for band in range(bands):
        place = band * count / bands
        low = min(int(place), count - 2)
        weight = place - low
        delays.append([math.exp(a + weight * (b - a)) for a, b in zip(rows[low], rows[low + 1])])
    fits["line"]["delay_ps"] = delays
    pump = fits["pump"]
    levels = [pumpmeas.pump_level(band) for band in range(bands)]
    if max(levels) >= count:
        raise ValueError(f"the pump has {max(levels) + 1} levels, the set {count} rows of steps")
    for name in ("up_fine_mv", "dn_fine_mv", "up_turbo_mv", "dn_turbo_mv"):
        pump[name] = [list(pump[name][level]) for level in levels]
    fits["bands"] = bands
    return fits


def nominal():
    """The hand-written typical set, over the line's bands."""
    return widened(load(NOMINAL), pumpmeas.BANDS)


def ghz(fref):
    return f"{fref / 1e9:.1f}".replace(".", "g")


def with_ratio(fits, ratio):
    """Down steps set so that up:down = ratio at every point."""
    fits = copy.deepcopy(fits)
    pump = fits["pump"]
    for kind in ("fine", "turbo"):
        pump[f"dn_{kind}_mv"] = [[up / ratio for up in row] for row in pump[f"up_{kind}_mv"]]
    return fits


def lock_ok(row):
    assert row["locked"], f"no lock at {row['fref'] / 1e9:g} GHz: {row['err']}"
    return (f"{row['fref'] / 1e9:g} GHz: lock in {row['lock_time_us']:.2f} us, band {row['band']}, "
            f"D - T {row['locked_delay_ps'] - 1e12 / row['fref']:+.1f} ps")


async def hold(side, cycles, check):
    for _ in range(cycles):
        await RisingEdge(side.clk)
        check()


# LOCK FROM RESET, EACH CORNER'S FITS
def lock_case(name, path, fref):
    async def case(dut):
        row, _, _ = await lock_from_reset(dut, load(path), fref)
        note(f"lock_{name}_{ghz(fref)}", lock_ok(row))
    case.__name__ = case.__qualname__ = f"lock_{name}_{ghz(fref)}"
    return cocotb.test()(case)


for _name, _path in CORNERS:
    for _fref in FREFS:
        globals()[f"lock_{_name}_{ghz(_fref)}"] = lock_case(_name, _path, _fref)


# LOCK FROM THE LOW PRESET
def low_preset(fits, drop=VPRE_BELOW_TRIP):
    """VPRE placed `drop` below the fitted lower trip, so that every search climbs to the trip."""
    fits = copy.deepcopy(fits)
    pump = fits["pump"]
    pump["vpre_v"] = pump["clamp_lo_v"] - drop
    pump.pop("preset_curve", None)
    return fits


def check_climbs(trace, fits, regs):
    """Every search pass climbs from below the lower trip, and the first pass reads band 0 where the
    model's own search level puts it."""
    passes = climbs(trace, regs["n_h"])
    assert passes, "no search pass in the trace"
    lo = fits["pump"]["clamp_lo_v"]
    for k, c in enumerate(passes):
        assert c.updates > 0, f"pass {k} did not climb"
        assert trace[c.start - 1].v < lo < trace[c.start + c.updates - 1].v, \
            f"pass {k} climbed from {trace[c.start - 1].v:.4f} to {trace[c.start + c.updates - 1].v:.4f} V, " \
            f"not across the trip at {lo:.4f} V"

    first = passes[0]
    period = trace[0].period_ps * 1e-12
    before = first.start // 4 - preset_cycles(regs["preset_count"])
    level = search_level(Loop(fits, period), 0, regs["preset_count"], regs["n_h"], before=before)
    end = trace[first.start + 4 * (level.climb_cycles + level.force_cycles) - 1]
    assert 4 * level.climb_cycles == first.updates, \
        f"the logic climbed {first.updates} updates, the model's search {4 * level.climb_cycles}"
    assert abs(end.v - level.v) < 1e-9, f"band 0 read at {end.v:.5f} V, the model's search at {level.v:.5f} V"
    return passes


def low_preset_case(name, path, fref):
    async def case(dut):
        fits = low_preset(load(path))
        regs = {**Top.DEFAULTS, **search_regs(fits, 1 / fref)}
        trace = []
        row, _, _ = await lock_from_reset(dut, fits, fref, trace=trace)
        text = lock_ok(row)
        passes = check_climbs(trace, fits, regs)
        note(f"lock_low_preset_{name}_{ghz(fref)}",
             f"{text}; {len(passes)} climbs of {min(c.updates for c in passes)}-{max(c.updates for c in passes)} "
             f"updates, {max(c.rise_mv for c in passes):.0f} mV at most, "
             f"{sum(c.updates for c in passes) * 4 / fref * 1e6:.2f} us in all")
    case.__name__ = case.__qualname__ = f"lock_low_preset_{name}_{ghz(fref)}"
    return cocotb.test()(case)


for _name, _path in CORNERS:
    for _fref in (2.4e9, 3.2e9):
        globals()[f"lock_low_preset_{_name}_{ghz(_fref)}"] = low_preset_case(_name, _path, _fref)


@cocotb.test()
async def retry_climbs_again(dut):
    """3.2 GHz with a gap between two bands and the low preset: the lower band runs out of acquisition,
    and the retry in the band above climbs from the preset again before its N_H steps."""
    fits, band = gap_fits(3.2e9)
    fits = low_preset(fits)
    trace = []
    await lock_from_reset(dut, fits, 3.2e9, trace=trace, limit_us=4.0)
    passes = climbs(trace, Top.DEFAULTS["n_h"])
    acquired = [k for k, r in enumerate(trace) if r.turbo and r.force_up and r.pump_en and not r.preset]
    assert acquired, "no acquisition in the run"
    retries = [c for c in passes if c.start > acquired[0]]
    assert retries, "no search pass after the first acquisition"
    retry = retries[0]
    assert trace[acquired[0]].band == band, f"acquired in band {trace[acquired[0]].band}, not {band}"
    assert trace[retry.start].band == band + 1, f"the retry searched band {trace[retry.start].band}"
    assert retry.updates > 0 and trace[retry.start - 1].v < fits["pump"]["clamp_lo_v"], "the retry did not climb"
    note("retry_climbs_again", f"band {band + 1} after acquisition in band {band}: "
                               f"climb of {retry.updates} updates ({retry.rise_mv:.0f} mV)")


@cocotb.test()
async def cal_climb_never_releases(dut):
    """Fine steps too small to reach the lower trip: the climb runs out and the host reads error 2."""
    fits = low_preset(nominal())
    pump = fits["pump"]
    pump["up_fine_mv"] = [[1e-3] * len(row) for row in pump["up_fine_mv"]]
    pump["leak_mv_per_update"] = [0.0] * len(pump["vctrl_v"])
    trace = []
    row, harness, side = await lock_from_reset(dut, fits, 3.2e9, keep=True, trace=trace, limit_us=4.0)
    assert row["lock_time_us"] is None, "locked though VCTRL never left the preset"
    assert side.err() == 2, f"error code {side.err()}, 2 (acquisition) expected"
    code = await side.host_error()
    assert code == 2, f"host reads error code {code}, 2 expected"
    harness.task.cancel()
    climbed = sum(1 for r in trace if r.force_up and r.pump_en and not r.turbo and not r.preset)
    assert climbed == 4 * CLIMB_LIMIT, f"{climbed} climb updates before the error, {4 * CLIMB_LIMIT} expected"
    note("cal_climb_never_releases", f"error 2 after {climbed // 4} climb cycles, host reads {code}")


def crossing_v(loop, band, target_ps):
    """VCTRL at which `band` reads target_ps on the fitted grid, or None."""
    grid = loop.fits["line"]["vctrl_v"]
    low, high = grid[0], grid[-1]
    if not loop.delay_ps(band, low) <= target_ps <= loop.delay_ps(band, high):
        return None
    for _ in range(60):
        mid = (low + high) / 2
        low, high = (mid, high) if loop.delay_ps(band, mid) < target_ps else (low, mid)
    return (low + high) / 2


def gap_fits(fref, margin_ps=8.0):
    """The typical set with the clamps moved so that, at fref, the highest band that can be given a gap
    tops out margin_ps short of T and the band above bottoms out margin_ps past it. Returns (fits, band)."""
    fits = nominal()
    loop = Loop(fits, 1 / fref)
    period_ps = 1e12 / fref
    for band in reversed(range(fits["bands"] - 1)):
        top = crossing_v(loop, band, period_ps - margin_ps)
        bottom = crossing_v(loop, band + 1, period_ps + margin_ps)
        if top is not None and bottom is not None and bottom < top - 0.01:
            fits["pump"]["clamp_hi_v"] = top
            fits["pump"]["clamp_lo_v"] = bottom
            return fits, band
    raise ValueError(f"no pair of bands can be given a gap at {fref / 1e9:g} GHz")


# LOOP GAIN AND UNEQUAL STEPS
async def lock_and_hold(dut, fits, fref, alpha, cycles=256):
    row, harness, side = await lock_from_reset(dut, fits, fref, alpha, keep=True)
    text = lock_ok(row)

    def check():
        assert side.locked() == 1 and side.lol() == 0, "lock lost while held"
    await hold(side, cycles, check)
    harness.task.cancel()
    return text


@cocotb.test()
async def lock_alpha_1(dut):
    notes = [await lock_and_hold(dut, with_ratio(nominal(), 0.8), f, 1.0) for f in (2.4e9, 3.2e9)]
    note("lock_alpha_1", "up:down 0.8; " + "; ".join(notes))


@cocotb.test()
async def lock_alpha_0p7(dut):
    notes = [await lock_and_hold(dut, with_ratio(nominal(), 0.8), f, 0.7) for f in (2.4e9, 3.2e9)]
    note("lock_alpha_0p7", "up:down 0.8; " + "; ".join(notes))


@cocotb.test()
async def lock_ratio_1p33(dut):
    notes = [await lock_and_hold(dut, with_ratio(nominal(), 1.33), f, 0.7, 512) for f in (2.4e9, 3.2e9)]
    note("lock_ratio_1p33", "up:down 1.33, alpha 0.7; " + "; ".join(notes))


@cocotb.test()
async def lock_ratio_0p75(dut):
    notes = [await lock_and_hold(dut, with_ratio(nominal(), 0.75), f, 0.7, 512) for f in (2.4e9, 3.2e9)]
    note("lock_ratio_0p75", "up:down 0.75, alpha 0.7; " + "; ".join(notes))


# SEARCH CASES
@cocotb.test()
async def search_late_band_below_half_period(dut):
    """At 2.4 GHz band 0 at its search level is below T/2, so it reads late and must be skipped."""
    fits, fref = nominal(), 2.4e9
    trace = []
    row, _, _ = await lock_from_reset(dut, fits, fref, trace=trace)
    period_ps = 1e12 / fref
    band0 = [r for r in trace if r.band == 0 and not r.pump_en and not r.preset]
    assert band0, "band 0 never read with the pump off"
    assert all(r.delay_ps < period_ps / 2 for r in band0), "band 0 not below T/2 at its search level"
    assert sum(r.late for r in band0) > len(band0) / 2, "band 0 below T/2 did not read late"
    text = lock_ok(row)
    assert row["band"] > 0
    note("search_late_band_below_half_period",
         f"band 0 read at {max(r.delay_ps for r in band0):.0f} ps < T/2 ({period_ps / 2:.0f} ps); {text}")


def two_period_fits(scale=1.9):
    """Every band's delay scaled by `scale`: at 3.2 GHz the lower bands read between T and 3T/2 (late,
    skipped), and a higher one between 3T/2 and 2T (early)."""
    fits = nominal()
    fits["line"]["delay_ps"] = [[d * scale for d in row] for row in fits["line"]["delay_ps"]]
    return fits


@cocotb.test()
async def search_lock_at_two_periods_refused(dut):
    fits = two_period_fits()
    reads = search_reads(fits, 3.2e9)
    assert reads[0] > 312.5 and any(1.5 * 312.5 < d < 625.0 for d in reads), \
        f"bands at the search level read {[round(d) for d in reads]} ps, not late first and early near 2T"
    row, _, _ = await lock_from_reset(dut, fits, 3.2e9)
    assert row["lock_time_us"] is not None, f"the logic did not lock at all: {row['err']}"
    assert not row["locked"] and "T/2" in (row["err"] or ""), f"lock at 2T accepted: {row}"
    note("search_lock_at_two_periods_refused", f"refused: {row['err']}")


# The worst of 20 seeds at ss 0 C, 3.2 GHz (design review F8): band 0's margin below T_min at the search
# level the logic makes, from the line mismatch run (by hand at aab2d47 with N_H 4, eight bands). A seed moves
# every band alike, since the bands share the stages and VBP, so each band's row is scaled as band 0's. The
# rest of the fits are the model bench's at ss 0 C.
WORST_SEED_FITS = os.environ.get("LOGIC_WORST_SEED") or os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                                                    "..", "cases", "fits_ss_0c.json")
WORST_SEED_MARGIN_PS = 23.29
T_MIN_PS = 312.5


def search_reads(fits, fref):
    """Each band's delay where the logic's first search reads it: the first pass's level (preset, climb
    and N_H from reset), at which every later band is read as well."""
    regs = {**Top.DEFAULTS, **search_regs(fits, 1 / fref)}
    loop = Loop(fits, 1 / fref)
    level = search_level(loop, 0, regs["preset_count"], regs["n_h"], before=regs["bias_wait"])
    return [loop.delay_ps(band, level.v) for band in range(fits["bands"])]


def first_reads(trace, bands):
    """Each band's delay at the first update it is read with the pump off, or None."""
    reads = [None] * bands
    for r in trace:
        if not r.pump_en and not r.preset and reads[r.band] is None:
            reads[r.band] = r.delay_ps
    return reads


def worst_seed_fits(fits, fref, margin_ps=WORST_SEED_MARGIN_PS):
    """The fits with every band slowed alike, so that band 0 reads T_min - margin_ps where the logic's
    first search reads it."""
    fits = copy.deepcopy(fits)
    scale = (T_MIN_PS - margin_ps) / search_reads(fits, fref)[0]
    fits["line"]["delay_ps"] = [[d * scale for d in row] for row in fits["line"]["delay_ps"]]
    return fits


@cocotb.test()
async def search_worst_seed_ss_0c(dut):
    """Band 0 at the worst seed's margin at ss 0 C and 3.2 GHz, every band slowed alike: band 0 reads late,
    and the search may skip to a band early near 2T. The logic must not lock with |D - T| > T/2."""
    fref = 3.2e9
    period_ps = 1e12 / fref
    fits = worst_seed_fits(load(WORST_SEED_FITS), fref)
    target = T_MIN_PS - WORST_SEED_MARGIN_PS
    trace = []
    row, _, _ = await lock_from_reset(dut, fits, fref, trace=trace)
    reads = first_reads(trace, fits["bands"])
    assert reads[0] is not None and abs(reads[0] - target) < 2.0, \
        f"band 0 first read at {reads[0]} ps, not at {target:.1f} ps"
    text = ", ".join("-" if d is None else f"{d:.0f}" for d in reads)
    if row["lock_time_us"] is not None:
        assert lock_error(row["locked_delay_ps"], period_ps) is None, \
            f"bands read at {text} ps; band {row['band']} locked at D - T " \
            f"{row['locked_delay_ps'] - period_ps:+.0f} ps: {row['err']}"
    note("search_worst_seed_ss_0c", f"bands read at {text} ps; {row['err'] or lock_ok(row)}")


@cocotb.test()
async def cal_out_of_range(dut):
    """1.0 GHz: every band at its search level is below T/2 and reads late, so no band is early."""
    row, harness, side = await lock_from_reset(dut, nominal(), 1.0e9, limit_us=20, keep=True)
    assert row["lock_time_us"] is None, "locked with no early band"
    assert side.err() == 1, f"error code {side.err()}, 1 (out of range) expected"
    await side.edges(8)
    assert harness.last_pins.get("pump_en") == 0, "pump still on in ERROR"
    code = await side.host_error()
    assert code == 1, f"host reads error code {code}, 1 expected"
    harness.task.cancel()
    note("cal_out_of_range", f"error 1 in state {side.state()}, host reads {code}")


@cocotb.test()
async def cal_acquisition_error(dut):
    """2.4 GHz with the upper clamp at 0.318 V and every band faster, so that the top band tops out 15 ps
    short of T there: the top band is early and can never reach T."""
    fits = nominal()
    fits["pump"]["clamp_hi_v"] = 0.318
    top = fits["bands"] - 1
    scale = (1e12 / 2.4e9 - 15.0) / Loop(fits, 1 / 2.4e9).delay_ps(top, 0.318)
    fits["line"]["delay_ps"] = [[d * scale for d in row] for row in fits["line"]["delay_ps"]]
    trace = []
    row, harness, side = await lock_from_reset(dut, fits, 2.4e9, keep=True, trace=trace)
    assert row["lock_time_us"] is None, "locked though no band reaches T"
    assert side.err() == 2, f"error code {side.err()}, 2 (acquisition) expected"
    code = await side.host_error()
    assert code == 2, f"host reads error code {code}, 2 expected"
    harness.task.cancel()
    top = max(r.v for r in trace if r.pump_en)
    note("cal_acquisition_error", f"error 2 after VCTRL reached {top:.4f} V in band {max(r.band for r in trace)}, "
                                  f"host reads {code}")


# REFERENCE STOPPED
@cocotb.test()
async def ref_stopped_during_search(dut):
    """CLK_L stops for 2 us in SEARCH; the bus must answer on PCLK and the loop lock after it returns."""
    fits, fref = nominal(), 3.2e9
    row, harness, side = await lock_from_reset(dut, fits, fref, keep=True, until=lambda s: s.state() == 2)
    assert side.state() == 2, f"never reached SEARCH (state {side.state()})"
    harness.stop(2e-6)
    await Timer(1, unit="us")
    assert harness.stopped, "CLK_L did not stop"
    status = await side.host_status()
    assert status is not None, "bus did not answer with CLK_L stopped"
    assert not status["locked"], "LOCKED reported during search with the reference stopped"
    assert status["no_ref"] == 1 and status["err"] == 3, f"no reference not reported: {status}"
    await Timer(1.2, unit="us")
    row = await wait_lock(side, harness, 6.0)
    text = lock_ok(row)
    harness.task.cancel()
    note("ref_stopped_during_search", f"bus answered and read no reference while stopped; after 2 us: {text}")


@cocotb.test()
async def ref_stopped_while_locked(dut):
    """CLK_L stops for 3 us in lock: the PCLK watchdog clears LOCKED, the bus answers, VCTRL leaks, and
    the loop locks again from the leaked VCTRL once the reference returns."""
    fits, fref = copy.deepcopy(nominal()), 3.2e9
    # about 11 mV/us, the pump's leakage at 105 C
    fits["pump"]["leak_mv_per_update"] = [LEAK_HOT_MV] * len(fits["pump"]["vctrl_v"])
    row, harness, side = await lock_from_reset(dut, fits, fref, keep=True)
    lock_ok(row)
    before = await side.host_status()
    assert before and before["locked"], f"host does not read LOCKED before the stop: {before}"
    harness.stop(3e-6)
    await Timer(2.5, unit="us")
    assert harness.stopped
    during = await side.host_status()
    assert during is not None, "bus did not answer with CLK_L stopped"
    assert not during["locked"], "PCLK watchdog did not clear LOCKED with CLK_L stopped"
    assert during["no_ref"] == 1 and during["err"] == 3, f"no reference not reported: {during}"
    assert value(dut.locked) == 0, "LOCKED pin still high with CLK_L stopped"
    await Timer(1, unit="us")
    await side.edges(2)
    assert len(harness.stops) == 1, "CLK_L did not resume"
    _, v_stop, v_resume = harness.stops[0]
    leaked_mv = (v_resume - v_stop) * 1e3
    expected_mv = LEAK_HOT_MV * 3e-6 / (4 / 2.4e9)
    assert abs(leaked_mv - expected_mv) < 0.05 * expected_mv + 1.0, \
        f"VCTRL moved {leaked_mv:.1f} mV while stopped, {expected_mv:.1f} mV of leakage expected"
    row = await wait_lock(side, harness, 6.0, host=True)
    text = lock_ok(row)
    harness.task.cancel()
    note("ref_stopped_while_locked", f"LOCKED cleared by the watchdog, VCTRL leaked {leaked_mv:.1f} mV; "
                                     f"again {text}")


# LOSS OF LOCK
@cocotb.test()
async def phase_step_past_range(dut):
    """Locked at 2.4 GHz, the period steps to 3.2 GHz: the band cannot reach, so loss of lock (sticky),
    TRACK, 64 late updates at the lower clamp, SEARCH, and a new lock in a lower band."""
    fits = nominal()
    row, harness, side = await lock_from_reset(dut, fits, 2.4e9, keep=True, extra_cycles=4000)
    lock_ok(row)
    old_band = harness.loop.band
    assert harness.loop.delay_ps(old_band, fits["pump"]["clamp_lo_v"]) > 312.5, \
        f"band {old_band} reaches 312.5 ps at the lower clamp"
    harness.loop.period_s = 1 / 3.2e9
    seen = []
    for _ in range(2000):
        await RisingEdge(side.clk)
        seen.append((side.state(), side.lol(), side.locked()))
        if any(s == 2 for s, _, _ in seen) and side.locked() == 1:
            break
    states = [s for s, _, _ in seen]
    assert any(lol for _, lol, _ in seen), "no loss of lock after the step"
    first_lol = next(i for i, (_, lol, _) in enumerate(seen) if lol)
    assert 4 in states[first_lol:], "not back to TRACK after loss of lock"
    assert 2 in states[first_lol:], "no re-search after 64 updates of one sign at the clamp"
    assert seen[-1][2] == 1, "no new lock after the re-search"
    assert harness.loop.band < old_band, f"locked again in band {harness.loop.band}, from band {old_band}"
    assert side.lol() == 1, "LOL not sticky through the new lock"
    await side.edges(8)
    assert value(dut.lol) == 1, "host LOL not set"
    await side.write(side.CTRL, 0b101)
    await side.edges(8)
    assert value(dut.lol) == 0, "host LOL not cleared by the host's write"
    start = len(harness.trace)
    await side.edges(HOLD_CYCLES)
    assert side.locked() == 1, "lock lost after the new lock"
    harness.task.cancel()
    delay = sum(r.delay_ps for r in harness.trace[start:]) / (len(harness.trace) - start)
    refused = lock_error(delay, 312.5)
    assert refused is None, refused
    text = f"D - T {delay - 312.5:+.1f} ps"
    note("phase_step_past_range", f"band {old_band} -> {harness.loop.band}, LOL sticky until the host "
                                  f"cleared it; {text}")


# RELOCK MODE
@cocotb.test()
async def relock_mode(dut):
    """After a lock the period steps by +10 ps; the host restarts in relock mode with the same band:
    TRACK at once from the present VCTRL, no preset, no search."""
    fits = nominal()
    row, harness, side = await lock_from_reset(dut, fits, 3.2e9, keep=True, extra_cycles=2000)
    lock_ok(row)
    band = harness.loop.band
    v0 = harness.loop.v
    start = len(harness.trace)
    await side.disable()
    harness.loop.period_s = 1 / 3.2e9 + 10e-12
    await side.enable(relock=True, band=band)
    seen = []
    for _ in range(200):
        await RisingEdge(side.clk)
        seen.append(side.state())
        if side.locked() == 1:
            break
    harness.task.cancel()
    assert side.locked() == 1, f"no lock in relock mode within 200 cycles (states {set(seen)})"
    assert set(seen) <= {0, 4, 5}, f"relock mode went through states {set(seen)}"
    presets = sum(r.preset for r in harness.trace[start:])
    moved_mv = (harness.trace[start + 4 * 4].v - v0) * 1e3 if len(harness.trace) > start + 16 else None
    assert presets == 0, f"PRESET held for {presets} updates between the lock and the relock"
    assert harness.loop.band == band
    assert moved_mv is not None and abs(moved_mv) < 5, f"VCTRL moved {moved_mv} mV before TRACK"
    note("relock_mode", f"TRACK from {v0:.4f} V in band {band} with no preset, locked after {len(seen)} cycles")


# DRIFT AND UNEQUAL STEPS
@cocotb.test()
async def drift_h_over_10us(dut):
    """The forward delay drifts +h, then -h, then back over 10 us (h = 20 ps): no loss of lock."""
    fref = 2.8e9
    cycles = math.ceil(10e-6 * fref / 16)
    row, harness, side = await lock_from_reset(dut, nominal(), fref, keep=True, extra_cycles=cycles + 100)
    lock_ok(row)
    t0 = get_sim_time(unit="us")
    worst = 0.0
    for _ in range(cycles):
        await RisingEdge(side.clk)
        x = (get_sim_time(unit="us") - t0) / 10.0
        harness.loop.extra_delay_ps = H_PS * (4 * x if x < 0.25 else 2 - 4 * x if x < 0.75 else 4 * x - 4)
        worst = max(worst, abs(harness.loop.phase_ps()))
        assert side.lol() == 0 and side.locked() == 1, \
            f"lock lost at {x * 10:.2f} us, drift {harness.loop.extra_delay_ps:+.1f} ps"
    harness.task.cancel()
    note("drift_h_over_10us", f"{cycles} cycles, largest |D - T| {worst:.1f} ps, no loss of lock")


async def no_false_near_clamp(dut, ratio, name):
    fits = with_ratio(nominal(), ratio)
    fref = 3.2e9
    cycles = math.ceil(5e-6 * fref / 16)
    row, harness, side = await lock_from_reset(dut, fits, fref, alpha=0.7, keep=True, extra_cycles=cycles + 100)
    lock_ok(row)
    flagged = 0
    for k in range(cycles // 50):
        await side.edges(50)
        assert not harness.loop.clhi and not harness.loop.cllo, "VCTRL reached a clamp"
        status = await side.host_status()
        assert status is not None, "bus did not answer"
        flagged += bool(status["near_clamp"])
    net = await side.host_net_count()
    net = net - 65536 if net is not None and net >= 32768 else net
    harness.task.cancel()
    assert flagged == 0, f"near clamp reported {flagged} times with VCTRL clear of both clamps"
    note(name, f"up:down {ratio}, 5 us locked, net up-down count {net}, near clamp never reported")


@cocotb.test()
async def unequal_steps_no_false_near_clamp_1p33(dut):
    await no_false_near_clamp(dut, 1.33, "unequal_steps_no_false_near_clamp_1p33")


@cocotb.test()
async def unequal_steps_no_false_near_clamp_0p75(dut):
    await no_false_near_clamp(dut, 0.75, "unequal_steps_no_false_near_clamp_0p75")


@cocotb.test()
async def cal_gap_between_bands(dut):
    """3.2 GHz with the clamps set so that one band tops out below T and the band above bottoms out above
    it. Calibration cannot succeed, and LOCKED must never be reported."""
    fits, band = gap_fits(3.2e9)
    pump = fits["pump"]
    loop_check = Loop(fits, 1 / 3.2e9)
    assert loop_check.delay_ps(band, pump["clamp_hi_v"]) < 312.5 < loop_check.delay_ps(band + 1, pump["clamp_lo_v"])
    row, harness, side = await lock_from_reset(dut, fits, 3.2e9, limit_us=12.0)
    assert row["lock_time_us"] is None, f"LOCKED reported with no band reaching T: {row}"
    note("cal_gap_between_bands", f"gap between bands {band} and {band + 1} ({pump['clamp_lo_v']:.4f}-"
                                  f"{pump['clamp_hi_v']:.4f} V); no lock in 12 us, in state {side.state()} band "
                                  f"{row['band']} at the end")


@cocotb.test()
async def ref_absent_at_reset(dut):
    """Reset is released and the loop enabled before the reference runs: the bus answers with
    "no reference", and the loop locks once CLK_L starts 2 us later."""
    fits, fref = nominal(), 3.2e9
    side = Top(dut)
    side.hold_reset(search_regs(fits, 1 / fref))
    harness = Harness(Loop(fits, 1 / fref), trace=[], **side.pins())
    harness.stop(2e-6)
    started = get_sim_time(unit="us") + 2.0
    harness.task = cocotb.start_soon(harness.run(math.ceil(8e-6 * fref / 16)))
    await Timer(100, unit="ns")
    dut.PRESETn.value = 1
    await side.enable()
    await Timer(1, unit="us")
    status = await side.host_status()
    assert status is not None, "bus did not answer before the reference ran"
    assert status["no_ref"] == 1 and status["err"] == 3 and not status["locked"], f"status {status}"
    row = await wait_lock(side, harness, 6.0, t0=started)
    harness.task.cancel()
    text = lock_ok(row)
    note("ref_absent_at_reset", f"no reference read before CLK_L ran; from its start, {text}")
