from collections import namedtuple

from cocotb.triggers import ReadOnly, RisingEdge, Timer

Update = namedtuple("Update", "cycle band v delay_ps period_ps late turbo force_up pump_en preset")


class HarnessError(RuntimeError):
    pass


def _bit(signal, name):
    value = signal.value
    if not value.is_resolvable:
        raise HarnessError(f"{name} = {value} at a CLK_L edge")
    return int(value)


class Harness:
    """Drives CLK_L at fref/16 and closes the loop model around the logic.

    After each rising edge of CLK_L the harness reads the logic's pins, runs four model updates with
    them and drives DEC[3:0] (dec[0] newest), CLHI and CLLO for the next edge.
    """

    def __init__(self, loop, clk, dec, clhi, cllo, band_th, turbo, force_up, pump_en, preset, trace=None):
        self.loop = loop
        self.clk = clk
        self.dec = dec
        self.clhi = clhi
        self.cllo = cllo
        self.pins = {"band_th": band_th, "turbo": turbo, "force_up": force_up, "pump_en": pump_en,
                     "preset": preset}
        self.trace = trace              # list to append one record an update, or None
        self.cycles = 0
        self.last_pins = {}
        self.stops = []                 # (duration, VCTRL before, VCTRL after) of each stop
        self.task = None
        self.stopped = False
        self._stop_request = None
        self._time_ps = 0.0

    def stop(self, duration_s):
        """Hold CLK_L low for duration_s after the next falling edge (or from the start), as with the
        reference stopped."""
        self._stop_request = float(duration_s)

    def read_pins(self):
        bits = {name: _bit(signal, name) for name, signal in self.pins.items()}
        thermometer = bits.pop("band_th")
        band = bin(thermometer).count("1")
        if thermometer != (1 << band) - 1:
            raise HarnessError(f"band_th = {thermometer:b} is not a thermometer code")
        if band >= self.loop.bands:
            raise HarnessError(f"band {band} beyond the fitted {self.loop.bands} bands")
        return band, bits

    def _half_ps(self, fraction):
        # keep the mean period exact although each delay is rounded to whole ps
        start = round(self._time_ps)
        self._time_ps += fraction * 16 * self.loop.period_s * 1e12
        return max(1, round(self._time_ps) - start)

    def _apply(self, band, bits):
        self.loop.band = band
        self.last_pins = dict(bits, band=band)
        word = 0
        for _ in range(4):
            late = self.loop.update(bool(bits["turbo"]), bool(bits["force_up"]), bool(bits["pump_en"]),
                                    bool(bits["preset"]))
            word = (word << 1) | int(late)
            if self.trace is not None:
                self.trace.append(Update(self.cycles, band, self.loop.v, self.loop.delay_ps(),
                                         self.loop.period_s * 1e12, int(late), bits["turbo"], bits["force_up"],
                                         bits["pump_en"], bits["preset"]))
        self.dec.value = word
        self.clhi.value = int(self.loop.clhi)
        self.cllo.value = int(self.loop.cllo)

    async def run(self, max_cycles):
        self.clk.value = 0
        self.dec.value = 0
        self.clhi.value = int(self.loop.clhi)
        self.cllo.value = int(self.loop.cllo)
        await Timer(self._half_ps(0.5), unit="ps")
        for _ in range(max_cycles):
            if self._stop_request is not None:
                duration, self._stop_request = self._stop_request, None
                self.stopped = True
                await Timer(round(duration * 1e12), unit="ps")
                before = self.loop.v
                self.loop.drift(duration)
                self.stops.append((duration, before, self.loop.v))
                self.stopped = False

            high = self._half_ps(0.5)
            self.clk.value = 1
            await ReadOnly()
            band, bits = self.read_pins()
            # drive the new decisions a quarter period after the edge, clear of its hold window
            settle = max(1, high // 2)
            await Timer(settle, unit="ps")
            self._apply(band, bits)
            self.cycles += 1
            await Timer(max(1, high - settle), unit="ps")
            self.clk.value = 0
            await Timer(self._half_ps(0.5), unit="ps")

    async def edges(self, count):
        for _ in range(count):
            await RisingEdge(self.clk)
