import json
import os

import cocotb

from dut import lock_from_reset
from model import load


@cocotb.test()
async def lock_cases(dut):
    fits = load(os.environ["LOCKRUN_FITS"])
    alpha = float(os.environ["LOCKRUN_ALPHA"]) if os.environ.get("LOCKRUN_ALPHA") else None
    rows = []
    for fref in json.loads(os.environ["LOCKRUN_FREFS"]):
        row, _, _ = await lock_from_reset(dut, fits, fref, alpha)
        rows.append(row)
        dut._log.info(f"fref {fref / 1e9:.3f} GHz: {row}")
        with open(os.environ["LOCKRUN_OUT"], "w") as fh:
            json.dump(rows, fh, indent=1)
