import json
import math
import os

import cocotb
from cocotb.triggers import RisingEdge

from dut import lock_from_reset
from model import load
from model.ripple import RIPPLE_US, Ripple, loss_of_lock_events, sensitivity


@cocotb.test()
async def ripple_cases(dut):
    fits = load(os.environ["RIPPLE_FITS"])
    rows = []
    for fref in json.loads(os.environ["RIPPLE_FREFS"]):
        sens = sensitivity(fits, fref)
        cycles = math.ceil(RIPPLE_US * 1e-6 * fref / 16)
        row, harness, side = await lock_from_reset(dut, fits, fref, keep=True, extra_cycles=cycles + 8)
        out = {"fref": fref, "sens_ps_per_mv": sens, "locked": row["locked"], "err": row["err"], "band": row["band"],
               "v": row["v"]}
        if row["locked"]:
            Ripple(sens).attach(harness.loop)
            start = len(harness.trace)
            locked = []
            for _ in range(cycles):
                await RisingEdge(side.clk)
                locked.append(side.locked())
            delays = [r.delay_ps for r in harness.trace[start:]]
            out |= {"lol_events": loss_of_lock_events(locked), "edge_pp_ps": max(delays) - min(delays),
                    "updates": len(delays)}
        harness.task.cancel()
        rows.append(out)
        dut._log.info(f"ripple at {fref / 1e9:.3f} GHz: {out}")
        with open(os.environ["RIPPLE_OUT"], "w") as fh:
            json.dump(rows, fh, indent=1)
