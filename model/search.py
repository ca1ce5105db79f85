from collections import namedtuple

SYNC_CYCLES = 2             # flops on CLLO in the logic
CLIMB_LIMIT = 255           # climb cycles before the logic gives up with error 2
MIN_PRESET_CYCLES = 3
UPDATES_PER_CYCLE = 4

Level = namedtuple("Level", "v start_v climb_cycles climb_mv force_cycles preset_cycles")
Climb = namedtuple("Climb", "start updates rise_mv")


class ClimbError(RuntimeError):
    pass


def force_cycles(n_h):
    """N_H forced updates, rounded up to whole CLK_L cycles of four."""
    return max(1, (int(n_h) + 3) // 4)


def preset_cycles(preset_count):
    return max(MIN_PRESET_CYCLES, int(preset_count))


def search_level(loop, band, preset_count, n_h, before=0, climb_limit=CLIMB_LIMIT):
    """Run one search pass of the logic on the model: PRESET for `before` cycles and the PRESET count,
    the climb while the synchronised CLLO is high, then the N_H forced fine UP updates. Returns where the
    band is read. The logic reads CLLO as it was SYNC_CYCLES cycles before, so the climb goes on that
    long after VCTRL passes the lower trip."""
    loop.band = band
    cllo_after = []                 # CLLO after each cycle's updates

    def cycle(**pins):
        for _ in range(UPDATES_PER_CYCLE):
            loop.update(turbo=False, **pins)
        cllo_after.append(loop.cllo)

    presets = before + preset_cycles(preset_count)
    for _ in range(presets):
        cycle(force_up=False, pump_en=False, preset=True)

    # each cycle's decision sees CLLO from SYNC_CYCLES cycles back
    start = loop.v
    climbed = 0
    while cllo_after[-1 - SYNC_CYCLES]:
        if climbed == climb_limit:
            raise ClimbError(f"CLLO still high after {climb_limit} climb cycles at {loop.v:.4f} V "
                             f"(lower trip {loop.clamp_lo:.4f} V)")
        cycle(force_up=True, pump_en=True, preset=False)
        climbed += 1
    rise_mv = (loop.v - start) * 1e3

    forced = force_cycles(n_h)
    for _ in range(forced):
        cycle(force_up=True, pump_en=True, preset=False)
    return Level(loop.v, start, climbed, rise_mv, forced, presets)


def climbs(trace, n_h):
    """The climb of every search pass in a harness trace: each run of forced fine UP updates after a
    PRESET, less its N_H updates. Returns Climb(start index, updates, VCTRL rise in mV) a pass."""
    forced = UPDATES_PER_CYCLE * force_cycles(n_h)
    found = []
    k = 0
    while k < len(trace):
        if not trace[k].preset:
            k += 1
            continue
        while k < len(trace) and trace[k].preset:
            k += 1
        start = k
        while k < len(trace) and trace[k].force_up and trace[k].pump_en and not trace[k].turbo \
                and not trace[k].preset:
            k += 1
        if k == start:
            continue
        if k == len(trace):
            break                       # cut off by the end of the trace
        updates = k - start - forced
        if updates < 0:
            raise ClimbError(f"only {k - start} forced updates after the PRESET at update {start}, "
                             f"fewer than the {forced} of N_H")
        base = trace[start - 1].v
        found.append(Climb(start, updates, (trace[start + updates - 1].v - base) * 1e3 if updates else 0.0))
    return found
