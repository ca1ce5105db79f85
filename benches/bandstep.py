#!/usr/bin/env python3
import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import line  # noqa: E402
import pump  # noqa: E402
import pumpmeas  # noqa: E402
import searchlevel  # noqa: E402
import sim  # noqa: E402

FREF = 2.4e9              # the slowest reference makes the longest search
CLK_L_DIVIDE = 16
# The logic holds a band for its settle cycle and two read cycles. With the pump off the read cycles only
# add the loop capacitor's leak, so the bench holds each band for the settle cycle alone (--hold 3 runs
# the logic's whole hold).
HOLD_CYCLES = 1
# The dividers start from rest with a glitch or two on CLK_L, so the shift register counts CLK_L edges
# only from ARMED on, and B0 rises at the first edge after it.
ARMED = 3e-9
FIRST_EDGE = 1
T0 = 40e-12               # first reference edge
# Steps of T/100 first, then T/200. The runs stop on a time step too small as the dividers switch: at
# T/50 at ss 0 C and ff 105 C, at T/100 at ff 0 C and tt 0 C in their first 2 ns. T/200 has run wherever
# T/100 stopped.
STEPS_PER_PERIOD = 100
SPARE_CYCLES = 4          # CLK_L cycles the run may take to start before it is stopped
AVERAGE_PERIODS = 1       # VCTRL is averaged over this many reference periods before each read
R_LOGIC = 2e3             # output resistance of the logic's drivers
R_VPRE = 2e3
R_TAP = 100e3
CORE = sim.ROOT / "netlist" / "dll_core.spice"
CELLS = ["rx", "dstage", "rbias", "cp", "salatch", "tspc_div4", "pumpctl", "d2s", "clkbuf"]


class BandStepError(ValueError):
    pass


# SCHEDULE AND READS

def flop_taps(hold, bands=pumpmeas.BANDS, first=FIRST_EDGE):
    """Shift-register stage (1 = first CLK_L edge) that raises each of B0..B(bands-2), and the stage that
    ends the run, one hold after the top band is entered."""
    if hold < 1 or first < 1:
        raise BandStepError("a band is held for one CLK_L cycle at least")
    taps = [first + hold * k for k in range(bands - 1)]
    return taps, taps[-1] + hold


def rising_times(t, v, level):
    t, v = np.asarray(t, float), np.asarray(v, float)
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def mean_before(t, v, when, span):
    """Time average of v over [when - span, when], trapezoidal; the span must lie inside the waveform."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    start = when - span
    if span <= 0 or start < t[0] or when > t[-1]:
        raise BandStepError(f"average over {start * 1e9:.3f}-{when * 1e9:.3f} ns outside the run")
    inside = (t > start) & (t < when)
    tt = np.concatenate([[start], t[inside], [when]])
    vv = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(when, t, v)]])
    return float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2 / span)


def band_changes(clk_edges, band_edges, cycle):
    """(change, read) time pairs, one a band change: the CLK_L edge that launched the B line's rise and the
    next CLK_L edge, where the logic starts to read the band. Each B line must rise after its own CLK_L
    edge, in order, within a quarter cycle of it. The read edge may come late: a band that drops far-end
    edges stretches CLK_L, and the logic waits for it."""
    clk_edges = np.asarray(clk_edges, float)
    pairs = []
    for k, rise in enumerate(band_edges):
        if rise is None:
            raise BandStepError(f"B{k} never rose")
        before = clk_edges[clk_edges <= rise]
        if not len(before) or rise - before[-1] > cycle / 4:
            raise BandStepError(f"B{k} rose at {rise * 1e9:.3f} ns with no CLK_L edge a quarter cycle before")
        launch = before[-1]
        after = clk_edges[clk_edges > launch + cycle / 2]
        if not len(after):
            raise BandStepError(f"no CLK_L edge after B{k}'s at {launch * 1e9:.3f} ns")
        if pairs and launch <= pairs[-1][0]:
            raise BandStepError(f"B{k} rose before the band below it")
        pairs.append((float(launch), float(after[0])))
    return pairs


def peak_change(t, v, change, read, span):
    """Largest excursion of v (V, signed) between a change and its read from v's average over `span`
    before the change."""
    before = mean_before(t, v, change, span)
    inside = (np.asarray(t) >= change) & (np.asarray(t) <= read)
    if not np.any(inside):
        raise BandStepError(f"no points between {change * 1e9:.3f} and {read * 1e9:.3f} ns")
    moved = np.asarray(v, float)[inside] - before
    return float(moved[np.argmax(np.abs(moved))])


def vctrl_steps(t, vctrl, pairs, span):
    """VCTRL's change (V) across each band change: the average over `span` ending at the read less the one
    ending at the change."""
    return [mean_before(t, vctrl, read, span) - mean_before(t, vctrl, change, span) for change, read in pairs]


# DECK

def pump_rest(c, folder, vctrl, levels):
    """cp's inner nodes at rest in band 0 with VCTRL held at `vctrl`, {node: volts}, VBN and VBP as the
    bias cell gives them there. Where the free trim loop finds no operating point, VR is tied to VCTRL."""
    x, vbp, vbn = line.bias_curve(c, folder, sim.cells_include(folder, ["rbias"]), "rbias", "rest")
    text = sim.netlist_text(["cp"])
    nets = {"UPP": "0", "DNP": "0", "TURBO": "0", "PRESET": "0", "VCTRL": "vctrl", "VBN": "vbn", "VBP": "vbp",
            "VPRE": "vpre", "VHI": "vhi", "VLO": "vlo", "CLHI": "clhi", "CLLO": "cllo", "VDD": "vdd", "VSS": "0"}
    nets |= {f"B{k}": "0" for k in range(3)}
    body = f"""* bandstep bench: cp at rest, VCTRL {vctrl:.4f} V
{c.header()}{sim.cells_include(folder, ["cp"])}vsup vdd 0 {{vdd}}
vforce vctrl 0 {vctrl:.5f}
vvbn vbn 0 {np.interp(vctrl, x, vbn):.5f}
vvbp vbp 0 {np.interp(vctrl, x, vbp):.5f}
{"".join(f"v{n.lower()} {n.lower()} 0 {v:.5f}{chr(10)}" for n, v in levels.items())}{line.instance("xcp", "cp", line.ports(text, "cp"), nets)}"""
    tries = [("rest", body + ".option rshunt=1e12\n.control\nop\nprint all\n.endc\n", ""),
             ("rest_tied", body + "vtie xcp.vr vctrl 0\n.option rshunt=1e12\n.control\nop\nprint all\n.endc\n",
              "with VR tied to VCTRL")]
    log = sim.ngspice_first(folder, tries)
    found = {f"xcp.{name}": float(value) for name, value in
             re.findall(r"(?m)^xcp\.([^\s#]+)\s*=\s*([-+0-9.eE]+)\s*$", log)}
    if len(found) < 20 or abs(found.get("xcp.vr", -1) - vctrl) > 0.02:
        sys.exit(f"bandstep: cp at rest has {len(found)} nodes, VR {found.get('xcp.vr')} V ({folder}/rest.log)")
    return found


def deck(c, cells, vctrl, levels, state, fref, hold, tstop, step):
    T = 1 / fref
    vlo, vhi = c.params["ref_vcm"] - c.params["ref_vpp"] / 2, c.params["ref_vcm"] + c.params["ref_vpp"] / 2
    ramp = c.params["ref_t2080"] / 0.6
    ref = sim.reference(f"pulse({vlo} {vhi} {T0} {ramp} {ramp} {T / 2 - ramp} {T})",
                        f"pulse({vhi} {vlo} {T0} {ramp} {ramp} {T / 2 - ramp} {T})")
    taps, last = flop_taps(hold)
    lines = [f"b{k}" for k in range(pumpmeas.BANDS - 1)]
    flops = "\n".join(f"aff{n} q{n - 1} dclk NULL NULL q{n} NULL flop" for n in range(1, last + 1))
    outputs = [f"q{n}" for n in taps] + [f"q{last}"]
    return f"""* bandstep bench: {c.name}, {c.temp:g} C, fref {fref:g}, VCTRL {vctrl:.4f} V, pump off
{c.header()}{cells}.include "{CORE}"
vdd vdd 0 {{vdd}}
{ref}vvp vpre_src 0 {levels["VPRE"]:.5f}
rvp vpre_src vpre {R_VPRE:g}
vhi vhi_src 0 {levels["VHI"]:.5f}
rhi vhi_src vhi {R_TAP:g}
vlo vlo_src 0 {levels["VLO"]:.5f}
rlo vlo_src vlo {R_TAP:g}
xdll refp refn far vctrl {" ".join(lines)} 0 0 0 0 vpre vhi vlo clk_l dec0 dec1 dec2 dec3 clhi cllo vdd 0 dll_core

* BAND LINES
* A shift register on CLK_L raises B0..B6 in turn every {hold} cycles, as the search's registered
* outputs do; the XSPICE delays are set, their default being 1 ns.
varm armed 0 pwl(0 0 {ARMED:.4g} 0 {ARMED + 10e-12:.4g} {c.vdd:g})
aclk [clk_l armed] [dclk q0] tologic
.model tologic adc_bridge in_low={c.vdd / 2:g} in_high={c.vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12
{flops}
.model flop d_dff clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0
aout [{" ".join(outputs)}] [{" ".join("l" + n for n in lines)} fin] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={c.vdd:g} out_undef={c.vdd / 2:g} t_rise=15e-12 t_fall=15e-12
{"".join(f"r{n} l{n} {n} {R_LOGIC:g}{chr(10)}" for n in lines)}
* The whole core has no operating point, so the run starts from rest with the supply on, the loop
* capacitor at the search level and the pump at its own rest there.
.ic v(vdd)={c.vdd:.4f} v(vctrl)={vctrl:.5f} {" ".join(f"v(xdll.{n})={v:.5g}" for n, v in state.items())}
* XSPICE devices cut the transient's trtol to 1, at which the run stopped on a time step too small at
* 0.1 ns (ss 0 C); the default of 7 is set back.
.option method=trap klu xtrtol=7
.tran {step:.4g} {tstop:.5g} 0 {step:.4g} uic
.control
set wr_singlescale
set wr_vecnames
stop when v(fin) > {c.vdd / 2:g}
run
wrdata bandstep.dat v(vctrl) v(clk_l) v(xdll.vbp) v(xdll.vbn) v(fin) {" ".join(f"v({n})" for n in lines)}
rusage time
.endc
"""


def main():
    ap = argparse.ArgumentParser(description="VCTRL across the search's band changes, pump off")
    ap.add_argument("--corner")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--fref", type=float)
    ap.add_argument("--hold", type=int, default=HOLD_CYCLES, help="CLK_L cycles a band is held")
    a = ap.parse_args()
    c = sim.Corner(a.corner, **({"temp": a.temp} if a.temp is not None else {}))
    fref = a.fref or c.env("fref", FREF)
    folder = sim.run_folder(f"bandstep-{c.name}-t{c.temp:g}-{fref / 1e9:g}g-h{a.hold}")
    T = 1 / fref
    cycle = CLK_L_DIVIDE * T

    found = line.search_level(c, folder)
    vctrl = found.volts[0]
    print(f"# {searchlevel.describe(found)}", flush=True)
    levels = pump.vpre_levels(c, folder, sim.cells_include(folder, ["vpre"]))

    _, last = flop_taps(a.hold)
    tstop = ARMED + (last + SPARE_CYCLES) * cycle
    state = pump_rest(c, folder, vctrl, levels)
    cells = sim.cells_include(folder, CELLS, merge=True)
    tries = [(name, lambda n=n: deck(c, cells, vctrl, levels, state, fref, a.hold, tstop, T / n), what)
             for name, n, what in (("bandstep", STEPS_PER_PERIOD, ""),
                                   ("bandstep_fine", 2 * STEPS_PER_PERIOD, f"at T/{2 * STEPS_PER_PERIOD}"))]
    sim.ngspice_first(folder, tries)

    names = ["v(vctrl)", "v(clk_l)", "v(xdll.vbp)", "v(xdll.vbn)", "v(fin)"]
    names += [f"v(b{k})" for k in range(pumpmeas.BANDS - 1)]
    t, w = sim.read_wrdata(Path(folder) / "bandstep.dat")
    missing = [n for n in names if n not in w]
    if missing or not all(np.all(np.isfinite(w[n])) for n in names):
        sys.exit(f"bandstep: columns {missing} missing, or values not finite, in {folder}/bandstep.dat")
    half = c.vdd / 2
    if not len(rising_times(t, w["v(fin)"], half)):
        sys.exit("bandstep: the run stopped before the top band's hold ended")
    clk = rising_times(t, w["v(clk_l)"], half)
    rises = []
    for k in range(pumpmeas.BANDS - 1):
        edges = rising_times(t, w[f"v(b{k})"], half)
        rises.append(float(edges[0]) if len(edges) else None)
    span = AVERAGE_PERIODS * T
    try:
        pairs = band_changes(clk, rises, cycle)
        steps = vctrl_steps(t, w["v(vctrl)"], pairs, span)
        first = mean_before(t, w["v(vctrl)"], pairs[0][0], span)
        last = mean_before(t, w["v(vctrl)"], pairs[-1][1], span)
        bias = {n: [peak_change(t, w[f"v(xdll.{n})"], *pair, span) for pair in pairs] for n in ("vbp", "vbn")}
    except BandStepError as exc:
        sys.exit(f"bandstep: {exc}")

    print(f"# VCTRL {vctrl:.5f} V at the start, {first:.5f} V before the first band change")
    for k, ((change, read), dv) in enumerate(zip(pairs, steps)):
        print(f"# band {k} to {k + 1}: CLK_L edge {change * 1e9:.3f} ns, read {read * 1e9:.3f} ns, "
              f"VCTRL {dv * 1e3:+.4f} mV; VBP and VBN peak {bias['vbp'][k] * 1e3:+.2f} and "
              f"{bias['vbn'][k] * 1e3:+.2f} mV off their mean, the line's ripple included")
    sim.emit("vctrl_v", vctrl)
    sim.emit("clk_l_cycle_max_ns", max(read - change for change, read in pairs) * 1e9)
    sim.emit("step_max_mv", max(abs(x) for x in steps) * 1e3)
    sim.emit("drift_mv", (last - first) * 1e3)
    sim.emit("drift_mv_per_us", (last - first) / (pairs[-1][1] - pairs[0][0]) * 1e-3)


if __name__ == "__main__":
    started = time.time()
    main()
    sim.emit_times(started)
