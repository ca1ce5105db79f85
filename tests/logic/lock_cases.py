import json
import os

import cocotb

from dut import Top, lock_from_reset
from model import load
from model.search import climbs


@cocotb.test()
async def lock_cases(dut):
    fits = load(os.environ["LOCKRUN_FITS"])
    alpha = float(os.environ["LOCKRUN_ALPHA"]) if os.environ.get("LOCKRUN_ALPHA") else None
    rows = []
    for fref in json.loads(os.environ["LOCKRUN_FREFS"]):
        trace = []
        row, _, _ = await lock_from_reset(dut, fits, fref, alpha, trace=trace)
        passes = climbs(trace, Top.DEFAULTS["n_h"])
        row["searches"] = len(passes)
        row["climb_updates"] = sum(c.updates for c in passes)
        row["climb_mv_max"] = max((c.rise_mv for c in passes), default=0.0)
        row["climb_us"] = row["climb_updates"] * 4 / fref * 1e6
        rows.append(row)
        dut._log.info(f"fref {fref / 1e9:.3f} GHz: {row}")
        with open(os.environ["LOCKRUN_OUT"], "w") as fh:
            json.dump(rows, fh, indent=1)
