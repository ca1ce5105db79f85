import json
import math
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Lock, ReadOnly, RisingEdge
from cocotb.utils import get_sim_time

from model import Loop
from model.harness import Harness
from model.lockrun import HOLD_CYCLES, LOCK_LIMIT_US, lock_error


def note(case, text):
    """Keep a line of figures for the bench's printout of this case."""
    path = os.environ.get("LOGIC_NOTES")
    if path:
        with open(path, "a") as fh:
            fh.write(json.dumps({"case": case, "note": text}) + "\n")


def value(signal):
    v = signal.value
    return int(v) if v.is_resolvable else None


class Core:
    """The core alone: its control inputs are driven directly."""

    def __init__(self, dut):
        self.dut = dut
        self.clk = dut.clk

    def pins(self):
        d = self.dut
        return dict(clk=d.clk, dec=d.dec, clhi=d.clhi, cllo=d.cllo, band_th=d.band_th, turbo=d.turbo,
                    force_up=d.force_up, pump_en=d.pump_en, preset=d.preset)

    def hold_reset(self, regs):
        d = self.dut
        d.rst_n.value = 0
        d.enable.value = 0
        d.relock.value = 0
        d.band_cfg.value = 0
        for name, default in Top.DEFAULTS.items():
            getattr(d, name).value = regs.get(name, default)

    async def release(self, harness):
        await self.edges(4)
        self.dut.rst_n.value = 1

    async def enable(self, relock=False, band=0):
        await RisingEdge(self.clk)
        self.dut.relock.value = int(relock)
        self.dut.band_cfg.value = band
        self.dut.enable.value = 1

    async def disable(self):
        await RisingEdge(self.clk)
        self.dut.enable.value = 0
        await self.edges(2)

    async def edges(self, count):
        for _ in range(count):
            await RisingEdge(self.clk)

    async def host_error(self):
        return self.err()

    async def host_status(self):
        return {"locked": self.locked(), "lol": self.lol(), "err": self.err(), "near_clamp": None}

    async def host_net_count(self):
        return value(self.dut.net_count)

    def locked(self):
        return value(self.dut.locked)

    def lol(self):
        return value(self.dut.lol)

    def err(self):
        return value(self.dut.err)

    def state(self):
        return value(self.dut.state)


_pclk = {}


class Top:
    """The whole logic, set up and read back through its register bus on PCLK as a host would."""

    PCLK_PS = 10000
    CTRL, BAND, PRESET_COUNT, BIAS_WAIT, N_H, ACQ_LIMIT, STATUS, HEARTBEAT, LOCK_TIME, NET_COUNT = range(10)
    DEFAULTS = {"preset_count": 16, "bias_wait": 16, "n_h": 4, "acq_limit": 192}

    def __init__(self, dut):
        self.dut = dut
        self.clk = dut.CLK_L
        self.core = dut.core
        self.regs = {}
        self._bus = Lock()

    def pins(self):
        d = self.dut
        return dict(clk=d.CLK_L, dec=d.dec, clhi=d.clhi, cllo=d.cllo, band_th=d.band_th, turbo=d.turbo,
                    force_up=d.force_up, pump_en=d.pump_en, preset=d.preset)

    def hold_reset(self, regs):
        d = self.dut
        d.PRESETn.value = 0
        d.ADDR.value = 0
        d.WDATA.value = 0
        d.WR.value = 0
        d.RD.value = 0
        self.regs = {name: value for name, value in regs.items() if value != self.DEFAULTS.get(name)}
        # one PCLK for the whole test, though a test may reset the logic more than once
        if _pclk.get("task") is None or _pclk["task"].done():
            _pclk["task"] = cocotb.start_soon(Clock(d.PCLK, self.PCLK_PS, unit="ps").start())

    async def release(self, harness):
        await self.edges(4)
        await FallingEdge(self.dut.PCLK)
        self.dut.PRESETn.value = 1
        names = {"preset_count": self.PRESET_COUNT, "bias_wait": self.BIAS_WAIT, "n_h": self.N_H,
                 "acq_limit": self.ACQ_LIMIT}
        for name, data in self.regs.items():
            await self.write(names[name], data)

    async def write(self, addr, data):
        async with self._bus:
            d = self.dut
            await FallingEdge(d.PCLK)
            d.ADDR.value = addr
            d.WDATA.value = data
            d.WR.value = 1
            await FallingEdge(d.PCLK)
            d.WR.value = 0

    async def read(self, addr):
        async with self._bus:
            d = self.dut
            await FallingEdge(d.PCLK)
            d.ADDR.value = addr
            d.RD.value = 1
            await RisingEdge(d.PCLK)
            await ReadOnly()
            data = value(d.RDATA)
            await FallingEdge(d.PCLK)
            d.RD.value = 0
            return data

    async def enable(self, relock=False, band=0):
        if relock:
            await self.write(self.BAND, band)
        await self.write(self.CTRL, 1 | (2 if relock else 0))

    async def disable(self):
        await self.write(self.CTRL, 0)
        for _ in range(64):
            await RisingEdge(self.clk)
            if self.state() == 0:
                break

    async def edges(self, count):
        for _ in range(count):
            await RisingEdge(self.clk)

    async def host_status(self):
        word = await self.read(self.STATUS)
        if word is None:
            return None
        return {"state": word & 7, "locked": (word >> 3) & 1, "lol": (word >> 4) & 1, "err": (word >> 5) & 3,
                "near_clamp": (word >> 7) & 3, "no_ref": (word >> 9) & 1, "band": (word >> 12) & 7}

    async def host_error(self):
        for _ in range(8):
            status = await self.host_status()
            if status and status["err"]:
                return status["err"]
        return 0 if status else None

    async def host_net_count(self):
        return await self.read(self.NET_COUNT)

    def locked(self):
        return value(self.core.locked)

    def lol(self):
        return value(self.core.lol)

    def err(self):
        return value(self.core.err)

    def state(self):
        return value(self.core.state)


def adapter(dut):
    return Top(dut) if hasattr(dut, "PCLK") else Core(dut)


def check_bands(side, fits):
    """The fits must hold one row for each band the logic can select."""
    lines = len(side.pins()["band_th"])
    if fits["bands"] != lines + 1:
        raise ValueError(f"fits of {fits['bands']} bands ({fits.get('corner')}, {fits.get('generator')}) on "
                         f"a logic of {lines + 1} bands")


def search_regs(fits, period_s):
    """Register values a host would set from the fits: PRESET held past the fitted settling time."""
    clk_l_ns = 16 * period_s * 1e9
    needed = math.ceil(fits["pump"]["preset_settle_ns"] / clk_l_ns) + 1
    return {"preset_count": min(255, max(Top.DEFAULTS["preset_count"], needed))}


async def wait_lock(side, harness, limit_us, t0=None, host=False, until=None):
    """Wait for LOCKED (the pin, or the host's status read), then hold it HOLD_CYCLES and check D."""
    loop = harness.loop
    period = loop.period_s
    t0 = get_sim_time(unit="us") if t0 is None else t0
    row = {"fref": 1 / period, "locked": False, "lock_time_us": None, "locked_delay_ps": None, "err": None}
    for _ in range(math.ceil(limit_us * 1e-6 / (16 * period))):
        await RisingEdge(side.clk)
        if until and until(side):
            row["err"] = "stopped where the case asked"
            break
        if side.err():
            row["err"] = f"logic error {side.err()} in state {side.state()} (band {loop.band})"
            break
        if host:
            status = await side.host_status()
            is_locked = bool(status and status["locked"])
        else:
            is_locked = side.locked() == 1
        if is_locked:
            row["lock_time_us"] = get_sim_time(unit="us") - t0
            break
    else:
        row["err"] = f"no lock within {limit_us} us (state {side.state()}, band {loop.band})"

    if row["lock_time_us"] is not None:
        start = len(harness.trace)
        for _ in range(HOLD_CYCLES):
            await RisingEdge(side.clk)
            if not side.locked():
                row["err"] = f"lock lost {(len(harness.trace) - start) // 4} updates after LOCKED"
                break
        held = harness.trace[start:]
        delay = sum(r.delay_ps for r in held) / max(1, len(held))
        row["locked_delay_ps"] = delay
        if row["err"] is None:
            row["err"] = lock_error(delay, period * 1e12)
        row["locked"] = row["err"] is None
    row["band"] = loop.band
    row["v"] = loop.v
    return row


async def lock_from_reset(dut, fits, fref, alpha=None, relock=False, band=0, regs=None, trace=None,
                          limit_us=LOCK_LIMIT_US, keep=False, extra_cycles=0, until=None):
    """Reset, enable and wait for LOCKED, then hold it HOLD_CYCLES; the model's locked D is checked.
    With keep, the harness goes on running (harness.task) for the case to use and cancel."""
    period = 1 / fref
    loop = Loop(fits, period, alpha)
    side = adapter(dut)
    check_bands(side, fits)
    side.hold_reset({**search_regs(fits, period), **(regs or {})})
    harness = Harness(loop, trace=[] if trace is None else trace, **side.pins())
    cycles = math.ceil(limit_us * 1e-6 / (16 * period)) + HOLD_CYCLES + 64 + extra_cycles
    harness.task = cocotb.start_soon(harness.run(cycles))
    try:
        await side.release(harness)
        t0 = get_sim_time(unit="us")
        await side.enable(relock, band)
        row = await wait_lock(side, harness, limit_us, t0, until=until)
    finally:
        if not keep:
            harness.task.cancel()
    return row, harness, side
