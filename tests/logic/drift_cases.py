import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge

from dut import lock_from_reset
from model import load
from model.drift import END_HOLD_US, Drift, band_changes, clamp_room_mv, loss_events, ramp_cycles
from model.lockrun import HOLD_CYCLES, lock_error


def condition(fits):
    return f"{fits['corner']}, {fits['vdd']:g} V, {fits['temp']:g} C"


async def drift_run(dut, start, end, fref, ramp_us, regs=None):
    period = 1 / fref
    period_ps = period * 1e12
    ramp, hold = ramp_cycles(ramp_us, period), ramp_cycles(END_HOLD_US, period)
    drift = Drift(start, end)
    row = {"start": condition(start), "end": condition(end), "fref": fref, "ramp_us": ramp_us, "ramped": False}

    # LOCK ON THE START FITS
    lock, harness, side = await lock_from_reset(dut, start, fref, regs=regs, keep=True,
                                                extra_cycles=ramp + hold + 8)
    loop, trace = harness.loop, harness.trace
    row |= {"band_lock": lock["band"], "vctrl_lock_v": lock["v"], "err": None}
    if not lock["locked"]:
        harness.task.cancel()
        row["err"] = f"no lock on the start fits: {lock['err']}"
        return row
    # the hold after LOCKED rose took HOLD_CYCLES cycles of four updates
    first_lock = len(trace) - 4 * HOLD_CYCLES

    # RAMP, THEN HOLD AT THE END
    locked, lol, bands = [side.locked()], [side.lol()], [loop.band]
    room_v, room_lo, room_hi = [], [], []
    seen, logic_err, first_loss = len(trace), None, None
    for k in range(1, ramp + hold + 1):
        await RisingEdge(side.clk)
        # The room is taken while LOCKED is high: a search after a loss presets VCTRL below the lower trip.
        # The updates since the last edge ran on the clamps set then.
        if k <= ramp + 1 and locked[-1] == 1:
            for r in trace[seen:]:
                room_v.append(r.v)
                room_lo.append(loop.clamp_lo)
                room_hi.append(loop.clamp_hi)
        seen = len(trace)
        drift.apply(loop, k / ramp)
        locked.append(side.locked())
        lol.append(side.lol())
        bands.append(loop.band)
        if first_loss is None and ((locked[-2] == 1 and locked[-1] != 1) or (lol[-1] and not lol[-2])):
            first_loss = k / ramp
        if side.err() and logic_err is None:
            logic_err = f"logic error {side.err()} in state {side.state()} at {k} cycles into the ramp"
    end_updates = trace[-4 * hold:]
    harness.task.cancel()

    delay_end = sum(r.delay_ps for r in end_updates) / len(end_updates)
    row |= {"ramped": True, "lol_events": loss_events(locked, lol), "band_changes": band_changes(bands),
            "band_end": loop.band, "vctrl_end_v": loop.v, "clamp_room_mv": clamp_room_mv(room_v, room_lo, room_hi),
            "worst_error_ps": max(abs(r.delay_ps - r.period_ps) for r in trace[first_lock:]),
            "delay_end_ps": delay_end, "locked_end": side.locked(), "first_loss_x": first_loss}
    if logic_err:
        row["err"] = logic_err
    elif side.locked() != 1:
        row["err"] = f"not locked at the end (state {side.state()}, band {loop.band})"
    else:
        row["err"] = lock_error(delay_end, period_ps)
    return row


@cocotb.test()
async def drift_cases(dut):
    ramp_us = float(os.environ["DRIFT_RAMP_US"])
    regs = {"n_h": int(os.environ["DRIFT_N_H"])} if os.environ.get("DRIFT_N_H") else None
    rows = []
    for start_path, end_path in json.loads(os.environ["DRIFT_RAMPS"]):
        start, end = load(start_path), load(end_path)
        for fref in json.loads(os.environ["DRIFT_FREFS"]):
            row = await drift_run(dut, start, end, fref, ramp_us, regs)
            row |= {"start_path": start_path, "end_path": end_path, "n_h": (regs or {}).get("n_h")}
            rows.append(row)
            dut._log.info(f"drift {Path(start_path).stem} to {Path(end_path).stem} at {fref / 1e9:.3f} GHz: {row}")
            with open(os.environ["DRIFT_OUT"], "w") as fh:
                json.dump(rows, fh, indent=1)
