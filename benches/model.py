#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
# the model package at the root, imported before this script's own folder (and its name) comes first
sys.path.insert(0, str(BENCHES.parent))
from model.drift import BOX_DIR, BOX_TEMPS, DRIFT_FREFS, box_path, box_ramps, drift_runs  # noqa: E402
from model.fits import load as load_fits  # noqa: E402
from model.lockrun import LOCK_LIMIT_US, lock_runs  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.ripple import ripple_runs  # noqa: E402
from model.search import ClimbError, search_level  # noqa: E402

sys.path.insert(0, str(BENCHES))
import sim  # noqa: E402
import line  # noqa: E402
import fitmeas as fm  # noqa: E402
import pumpmeas as pm  # noqa: E402
import preset  # noqa: E402
import pump as pump_bench  # noqa: E402
import ripple  # noqa: E402
import searchlevel  # noqa: E402

LINE_POINTS = 4               # measured VCTRL points a band
LINE_EXTRA = 2                # further levels at most, for bands short of their longest period
LEVEL_OVER = 0.005            # a further level lies this far over the estimate (V)
TABLE_ABOVE = 0.01            # tables end this far above the top of the lock window or the upper clamp (V)
TABLE_BELOW = 0.03            # and start this far below VPRE (V)
PUMP_MAX_STEP = "4p"          # pump runs: steps within 1 % of 2 ps ones
PUMP_AT = [0.05, 0.5, 0.95]   # pump runs, as shares of the tables' range within the clamps
STEP_SLOT = 0.25e-9           # pump runs: one pulse a slot
IDLE_SLOT = 0.2e-9            # and one control change a slot
STEP_LEAD = 20e-12            # a step is read from this long before its slot to this long before its end
CLAMP_MARGIN = 0.01           # pump runs stay this far inside the clamp trips (V)
TABLE_POINTS = 25             # VCTRL points of the written tables
T_LONGEST = 1 / 2.4e9
FREFS = [2.4e9, 2.6e9, 2.8e9, 3.0e9, 3.2e9]
T_FIT = 1 / 3.2e9             # latch timing for the pump and the single-pulse run: the shortest period
LEAK_UPDATE_S = 4 / 2.4e9     # leakage is quoted per update at the longest period
STEPS_PER_CYCLE = 160
ALPHA_STEPS_PER_CYCLE = 120  # delays move by a step of ps, not timed to a fraction of it
RVPRE = 2e3                   # bench's VPRE source impedance
SETTLED_V = 0.1e-3            # preset settled within this of its level
PRESET_CURVE_STEP = 2e-9      # the fits' preset curve: one point each
PERIOD_STEP = 10e-12          # compare: reference period step
SETTLE_UPDATES = 1            # compare: updates before the first step
RATE_UPDATES = 6              # compare: updates 1..6 after the step
EDGE = 10e-12                 # ideal logic edges, 0-100 %
FB_EDGE = 10e-12              # latch clock edge in the offset run, 0-100 %
EN_DELAY = 20e-12             # EN changes this long after FB falls, as the divider's ENF does
LATCH_RANGE = 2.5             # offset sweep: -2.5..+2.5 ps and back
LATCH_STEP = 0.5
LATCH_MAX_STEP = "1p"           # decisions as at 0.5 ps in half the time (ss 105 C)
PS = 1e12
RIPPLE_FREFS = [2.4e9, 3.2e9]
RIPPLE_V_TOLERANCE = 0.01     # the model's locked VCTRL against the point the sensitivity is taken at (V)


# NETLISTS

def subckt_ports(text, cell):
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if not m:
        return None
    return [p for p in m[1].split() if "=" not in p]


def instance(name, cell, ports, nets):
    if ports is None:
        sys.exit(f"no subcircuit {cell} in the netlist")
    missing = [p for p in ports if p.upper() not in nets]
    if missing:
        sys.exit(f"{cell}: this bench does not drive port(s) {', '.join(missing)}")
    return f"{name} " + " ".join(nets[p.upper()] for p in ports) + f" {cell}\n"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5e} {v:.5g}" for t, v in points) + ")"


def logic_pwl(vdd, changes, start=0):
    """A logic level with 10 ps edges at the given (time, level) changes."""
    pts, level = [(0.0, start * vdd)], start
    for t, new in changes:
        pts += [(t, level * vdd), (t + EDGE, new * vdd)]
        level = new
    return pwl(pts)


def line_sources(vdd, band):
    """Sources for the line's band lines B0..B6 in band `band`."""
    return "".join(f"vb{k} b{k} 0 {vdd * high:g}\n" for k, high in enumerate(pm.band_lines(band)))


def leg_sources(vdd, level):
    """Sources for cp's legs B0..B2 at pump level `level`. The core ties them to the line's B1, B3 and B5,
    so the pump alone sees only its current level."""
    return "".join(f"vleg{k} leg{k} 0 {vdd * high:g}\n" for k, high in enumerate(pm.PUMP_LEVELS[level]))


# PUMP

def hold(c, level, until):
    """VCTRL held at `level` through 100 ohm until `until`, then let go. Neither ngspice's ideal switch
    nor a pass gate will do: with either the operating point of cp fails (at 25 C and at 0 C)."""
    return (f"vstart vstart 0 {level:.5f}\nvhold hold 0 {pwl([(0, 1), (until, 1), (until + 10e-12, 0)])}\n"
            "bhold vctrl 0 i = (v(vctrl) - v(vstart)) * 0.01 * v(hold)\n")


class Pump:
    """cp alone, its UPP and DNP pulses shaped as pumpctl's in the whole core.

    VBN and VBP come from sources at the levels rbias gives for the run's VCTRL (rbias alone, swept), and
    VPRE and the clamp taps from sources at the vpre cell's levels: a pulse moves VCTRL by millivolts only,
    and the two cells would double the pump runs' device count. pumpctl is left out because its operating
    point fails at 0 C with its latch inputs held."""

    def __init__(self, c, folder, text):
        self.c, self.folder = c, folder
        self.ports = {cell: subckt_ports(text, cell) for cell in ("cp", "rbias", "vpre")}
        self.nets = {"UPP": "upp", "DNP": "dnp", "TURBO": "turbo", "B0": "leg0", "B1": "leg1", "B2": "leg2",
                     "VBN": "vbn", "VBP": "vbp", "PRESET": "preset", "VPRE": "vpre", "VHI": "vhi", "VLO": "vlo",
                     "VCTRL": "vctrl", "CLHI": "clhi", "CLLO": "cllo", "VDD": "vdd", "VSS": "0"}
        self.vbn_v = self.vbn = self.vbp = None
        self.taps = {}

    def head(self, title, cells, level=0):
        c = self.c
        text = f"* model bench: {title}\n" + c.header() + sim.cells_include(self.folder, cells)
        text += "vsup vdd 0 {vdd}\n" + leg_sources(c.vdd, level)
        if "cp" in cells:
            text += instance("xcp", "cp", self.ports["cp"], self.nets) + "rclhi clhi 0 1e9\nrcllo cllo 0 1e9\n"
        return text

    def vbn_at(self, v):
        return float(np.interp(v, self.vbn_v, self.vbn))

    def bias(self):
        """VBN and VBP against VCTRL from rbias alone."""
        c = self.c
        text = self.head("rbias VBN", ["rbias"])
        text += instance("xbias", "rbias", self.ports["rbias"], {"VCTRL": "vctrl", "VBP": "vbp", "VBN": "vbn",
                                                                  "VDD": "vdd", "VSS": "0"})
        text += f"vforce vctrl 0 0.3\n.option method=trap\n.control\nset wr_singlescale\n"
        text += f"dc vforce {0.2 * c.vdd:.4f} {0.8 * c.vdd:.4f} 0.005\nwrdata vbn.dat v(vbn) v(vbp)\n.endc\n"
        sim.ngspice(self.folder, text, "vbn")
        d = fm.read_columns(self.folder / "vbn.dat", 3)
        self.vbn_v, self.vbn, self.vbp = d[:, 0], d[:, 1], d[:, 2]

    def clamp_taps(self):
        """The vpre cell's clamp taps at rest, {"VHI": volts, "VLO": volts}; none for a vpre cell without
        them (cp then divides its taps from VPRE)."""
        wanted = [p for p in ("VHI", "VLO") if p in (self.ports["vpre"] or [])]
        if not wanted:
            return {}
        levels = pump_bench.vpre_levels(self.c, self.folder, sim.cells_include(self.folder, ["vpre"]), name="taps")
        taps = {port: levels[port] for port in wanted}
        self.taps = taps
        return taps

    def sources(self, v=None):
        """Sources for cp's VBP and clamp tap inputs where it has them: VBP at rbias's level for VCTRL = v
        (none without v), the taps at the vpre cell's."""
        ports = self.ports["cp"] or []
        lines = ""
        if "VBP" in ports and v is not None:
            lines += f"vvbp vbp 0 {float(np.interp(v, self.vbn_v, self.vbp)):.5f}\n"
        for port in ("VHI", "VLO"):
            if port in ports:
                if port not in self.taps:
                    sys.exit(f"cp has a {port} input and the vpre cell gives no {port} tap")
                lines += f"v{self.nets[port]} {self.nets[port]} 0 {self.taps[port]:.5f}\n"
        return lines

    def rest_state(self, band, v, vpre, vbn=None, tie_vr=False):
        """cp at rest with VCTRL forced to v in this band, as {node: volts} of its inner nodes for the
        initial conditions of a transient. The trim loop settles VR at VCTRL, or VR is tied to it."""
        c = self.c
        text = self.head(f"cp at rest, band {band}, VCTRL {v:.4f} V", ["cp"], pm.pump_level(band))
        vbn = self.vbn_at(v) if vbn is None else vbn
        text += f"vbn vbn 0 {vbn:.5f}\nvvp vpre 0 {vpre:.5f}\nvforce vctrl 0 {v:.5f}\n" + self.sources(v)
        text += "vup upp 0 0\nvdn dnp 0 0\nvtu turbo 0 0\nvpr preset 0 0\n" + ("vtie xcp.vr vctrl 0\n" if tie_vr else "")
        text += ".option rshunt=1e12\n.control\nop\nprint all\n.endc\n"
        try:
            log = sim.ngspice(self.folder, text, "rest")
        except SystemExit:
            if tie_vr:
                raise
            # the free trim loop's operating point can fail (as in the clamp sweep at ss 0 C)
            print(f"# cp at rest: ngspice stopped (see {self.folder}/rest.log); VR tied to VCTRL instead",
                  flush=True)
            return self.rest_state(band, v, vpre, vbn, tie_vr=True)
        found = {name: float(value) for name, value in
                 re.findall(r"(?m)^xcp\.(\S+)\s*=\s*([-+0-9.eE]+)\s*$", log)}
        if abs(found.get("vr", -1) - v) > 0.02:
            sys.exit(f"cp at rest: VR {found.get('vr')} V, not at VCTRL {v:.4f} V ({self.folder}/rest.log)")
        return found

    def preset(self):
        """Preset from VDD with the vpre cell, run as the pump bench runs it; returns the level VCTRL settles
        at, the settling time to 0.1 mV in ns and the fall as (ns from the PRESET edge, V) points."""
        c = self.c
        texts = pump_bench.cell_texts(["cp", "vpre", "rbias"])
        state = pump_bench.vpre_state(c, self.folder, texts)
        pump_bench.preset_settle(c, self.folder, texts, c.vdd, state)
        t, (v,) = pm.read_columns(self.folder / "preset.txt", 1)
        try:
            settle_ns = pm.settle_time(t, v, pump_bench.PRESET_AT, SETTLED_V) * 1e9
        except ValueError as exc:
            sys.exit(f"preset run: {exc} ({self.folder}/preset.log)")
        times = np.arange(0, t[-1] - pump_bench.PRESET_AT, PRESET_CURVE_STEP)
        curve = (times * 1e9, np.interp(pump_bench.PRESET_AT + times, t, v))
        return float(v[-1]), settle_ns, curve

    def clamps(self, vpre):
        """Clamp trips in VCTRL terms, the state the loop model keeps. cp's comparators alone (the
        transistors on their nets, pump.on_clamp_nets) compare a swept VBP with the vpre cell's taps, and
        the nominal rbias's sweep (bias) maps each trip to the VCTRL that puts VBP there. The status is
        read at VDD/2. The whole cp with rbias found no operating point at ss 0 C."""
        c = self.c
        text = f"* model bench: clamp levels\n{c.header()}"
        text += pump_bench.cells_include(self.folder, pump_bench.cell_texts(["cp"]), 0, ["cp"],
                                         keep=pump_bench.on_clamp_nets)
        text += "vsup vdd 0 {vdd}\n" + leg_sources(c.vdd, 0)
        text += instance("xcp", "cp", self.ports["cp"], self.nets) + "rclhi clhi 0 1e9\nrcllo cllo 0 1e9\n"
        text += f"vbn vbn 0 {self.vbn_at(pm.lock_window(c.vdd)[0]):.5f}\nvvp vpre 0 {vpre:.5f}\n" + self.sources()
        sensed = "vbp" if "VBP" in self.ports["cp"] else "vctrl"
        text += f"vforce {sensed} 0 0.35\n" + ("vctrl vctrl 0 0.35\n" if sensed == "vbp" else "")
        text += "vup upp 0 0\nvdn dnp 0 0\nvtu turbo 0 0\nvpr preset 0 0\n"
        text += f".option method=trap rshunt=1e12\n.control\nset wr_singlescale\n"
        text += f"dc vforce {0.15 * c.vdd:.4f} {0.85 * c.vdd:.4f} 0.0005\nwrdata clamps.dat v(clhi) v(cllo)\n.endc\n"
        sim.ngspice(self.folder, text, "clamps")
        d = fm.read_columns(self.folder / "clamps.dat", 3)
        lo, hi = fm.clamp_trips(d[:, 0], d[:, 1], d[:, 2], c.vdd / 2)
        if sensed == "vctrl":
            return lo, hi
        return self.vctrl_for_vbp(lo), self.vctrl_for_vbp(hi)

    def vctrl_for_vbp(self, level):
        """VCTRL at which the nominal rbias's sweep puts VBP on `level`; VBP must cross it exactly once."""
        above = self.vbp > level
        k = np.nonzero(above[:-1] != above[1:])[0]
        if len(k) != 1:
            sys.exit(f"rbias sweep: VBP crosses {level:.4f} V {len(k)} times, so the trip has no VCTRL")
        i = int(k[0])
        return float(self.vbn_v[i] + (level - self.vbp[i]) * (self.vbn_v[i + 1] - self.vbn_v[i])
                     / (self.vbp[i + 1] - self.vbp[i]))

    def steps(self, v0, vpre, width, edge):
        """One run from VCTRL held at v0: leakage, then at each pump level UP, DN fine and UP, DN turbo, from
        pulses of the width and 0-100 % edge (s) that pumpctl gave in the whole core. Two line bands share
        each level and cp sees nothing else of the band, so the run steps the levels, not the bands.

        Returns mV per pulse [up fine, dn fine, up turbo, dn turbo][pump level] and the drift in V/s."""
        c = self.c
        t_rel, leak0, leak1 = 0.2e-9, 0.4e-9, 1.0e-9
        levels, legs = len(pm.PUMP_LEVELS), len(pm.PUMP_LEVELS[0])

        # Slots: a pulse each, or one control change a quarter into an idle slot of its own. TURBO
        # toggles once at every level, so each level has its fine and turbo pulses on either side of it.
        slots, idle, moves, turbo = [], [], [], []
        t = leak1
        for current in range(levels):
            for kind in (["level"] if current else []) + ["up", "dn", "turbo", "up", "dn"]:
                if kind in ("up", "dn"):
                    slots.append((t, t + STEP_SLOT, current, kind == "up"))
                    t += STEP_SLOT
                    continue
                if kind == "level":
                    moves.append((t + IDLE_SLOT / 4, current))
                else:
                    turbo.append((t + IDLE_SLOT / 4, 1 - current % 2))
                idle.append((t, t + IDLE_SLOT))
                t += IDLE_SLOT
        tstop = t

        text = self.head(f"pump steps, VCTRL {v0:.3f} V", ["cp"])
        text = re.sub(r"(?m)^vleg\d+ .*\n", "", text)
        for k in range(legs):
            changes = [(t, pm.PUMP_LEVELS[current][k]) for t, current in moves]
            text += f"vleg{k} leg{k} 0 {logic_pwl(c.vdd, changes, pm.PUMP_LEVELS[0][k])}\n"
        text += f"vbn vbn 0 {self.vbn_at(v0):.5f}\nvvp vpre 0 {vpre:.5f}\nvpr preset 0 0\n" + self.sources(v0)
        text += hold(c, v0, t_rel)
        text += f"vtu turbo 0 {logic_pwl(c.vdd, turbo)}\n"
        for name, kind in (("upp", True), ("dnp", False)):
            pts = [(0.0, 0.0)]
            for t0, _, _, up in slots:
                if up == kind:
                    pts += [(t0, 0.0), (t0 + edge, c.vdd), (t0 + width, c.vdd), (t0 + width + edge, 0.0)]
            text += f"v{name} {name} 0 {pwl(pts)}\n"
        text += f".option method=trap rshunt=1e12\n.tran 1p {tstop:.4e} 0 {PUMP_MAX_STEP}\n"
        text += (".control\nset wr_singlescale\nrun\nwrdata steps.dat v(vctrl) v(upp) v(dnp) v(turbo) "
                 + " ".join(f"v(leg{k})" for k in range(legs)) + "\n.endc\n")
        # The run takes a current tolerance of 0.1 nA, far below a step's charge. With the default 1 pA the
        # split clamp comparators (sources on 50 kOhm) stop it near 0 s at most points, and where they do
        # not it reads the same steps to 0.1 uV in up to 60 times the time (top point at tt 105 C). The
        # default stays as the fallback.
        loose = text.replace(".option method=trap rshunt=1e12\n", ".option method=trap rshunt=1e12 abstol=1e-10\n", 1)

        # At ss 0.735 V 0 C the run's operating point fails with either tolerance (trouble at xcp.pbias).
        # cp's own operating point at rest there, given as a nodeset, lets it start.
        def from_rest():
            state = self.rest_state(0, v0, vpre)
            nodes = " ".join(f"v(xcp.{node})={volts:.5g}" for node, volts in state.items())
            return loose.replace("\n.tran ", f"\n.nodeset {nodes}\n.tran ", 1)

        sim.ngspice_first(self.folder, [("steps", loose, ""), ("steps_default", text, "with the default abstol"),
                                        ("steps_nodeset", from_rest, "from cp's operating point at rest")])
        d = fm.read_columns(self.folder / "steps.dat", 5 + legs)
        t, v = d[:, 0], d[:, 1]

        # a pulse in an idle slot, or a change outside one, would put the change's charge into a step
        level = c.vdd / 2
        ups, downs = fm.pulses(t, d[:, 2], level), fm.pulses(t, d[:, 3], level)
        overlaps = fm.idle_overlaps(ups + downs, idle)
        moved = fm.outside_slots(np.concatenate([fm.changes(t, d[:, k], level) for k in range(4, 5 + legs)]), idle)
        if overlaps or moved:
            sys.exit("pump steps: " + "; ".join(
                [f"the pulse at {p * 1e9:.3f} ns overlaps the idle slot at {s * 1e9:.3f} ns" for p, s in overlaps]
                + [f"a control changes at {x * 1e9:.3f} ns outside the idle slots" for x in moved]) + " (steps.dat)")

        drift = fm.drift_rate(t, v, leak0, leak1)
        table = fm.step_table(t, v, [(s, e, current) for s, e, current, _ in slots], ups, downs,
                              lambda x: np.interp(x, t, d[:, 4]) > level, levels, STEP_LEAD, drift)
        out = np.array([table[name] for name in ("up_fine_mv", "dn_fine_mv", "up_turbo_mv", "dn_turbo_mv")])
        return out, drift


# LATCH

def latch_run(c, folder, text, grid, name):
    """One transient of the latch clocked every cycle with EN high one cycle in four, the reference offset
    from FB by the values of `grid` (s) in turn, one evaluation each. Returns the evaluations as
    (FB-minus-reference at the pins in ps, late)."""
    T = T_FIT
    t0 = 0.2e-9
    vcm, vpp = c.params["ref_vcm"], c.params["ref_vpp"]
    ramp = c.params["ref_t2080"] / 0.6
    refp, refn, fb = [(0.0, vcm - vpp / 2)], [(0.0, vcm + vpp / 2)], [(0.0, 0.0)]
    en = []

    # group 0 lets the latch settle with EN low; group g evaluates grid[g - 1] at its last cycle
    offsets = [grid[0]] + list(grid)
    for g, off in enumerate(offsets):
        for k in range(4):
            tf = t0 + (4 * g + k) * T
            tr = tf - off                                 # reference crossing; off > 0: FB late
            for t, side in ((tr - ramp / 2, -1), (tr + ramp / 2, 1), (tr + T / 2 - ramp / 2, 1),
                            (tr + T / 2 + ramp / 2, -1)):
                refp.append((t, vcm + side * vpp / 2))
                refn.append((t, vcm - side * vpp / 2))
            fb += [(tf - FB_EDGE / 2, 0), (tf + FB_EDGE / 2, c.vdd), (tf + T / 2 - FB_EDGE / 2, c.vdd),
                   (tf + T / 2 + FB_EDGE / 2, 0)]
        if g:
            last = t0 + (4 * g + 3) * T
            en += [(last - T / 2 + EN_DELAY, 1), (last + T / 2 + EN_DELAY, 0)]
    tstop = t0 + 4 * len(offsets) * T

    deck = "* model bench: latch offset\n" + c.header() + sim.cells_include(folder, ["salatch"])
    deck += f"vsup vdd 0 {{vdd}}\n" + sim.reference(pwl(refp), pwl(refn))
    deck += f"vfb fb 0 {pwl(fb)}\nven en 0 {logic_pwl(c.vdd, en)}\n"
    deck += instance("xlat", "salatch", subckt_ports(text, "salatch"),
                     {"INP": "refp", "INN": "refn", "CLK": "fb", "EN": "en", "Q": "q", "QB": "qb", "DONE": "done",
                      "VDD": "vdd", "VSS": "0"})
    deck += f"cq q 0 1f\ncqb qb 0 1f\ncd done 0 1f\n.option method=trap\n.tran 0.25p {tstop:.4e} 0 {LATCH_MAX_STEP}\n"
    deck += f".control\nset wr_singlescale\nrun\nwrdata {name}.dat v(fb) v(en) v(done) v(q) v(refp) v(refn)\n.endc\n"
    sim.ngspice(folder, deck, name)
    d = fm.read_columns(folder / f"{name}.dat", 7)
    t = d[:, 0]
    evaluations = fm.latch_decisions(t, d[:, 1], d[:, 2], d[:, 3], d[:, 4], c.vdd, T)
    if len(evaluations) != len(grid):
        raise fm.MeasureError(f"latch: {len(evaluations)} evaluations for {len(grid)} offsets ({name}.dat)")
    ref = fm.crossings(t, d[:, 5] - d[:, 6], 0.0)
    edges = np.array([e for e, _ in evaluations])
    return fm.edge_errors(ref, edges, T) * PS, [late for _, late in evaluations]


def latch_offset(c, folder, text):
    """Switching points of the latch (FB minus reference at which its decision turns, ps), approached with
    the offset rising and with it falling. A sweep that finds no turn is run once more, moved towards it."""
    half = np.arange(-LATCH_RANGE, LATCH_RANGE + 1e-6, LATCH_STEP)
    centre = 0.0
    for attempt in range(2):
        grid = np.concatenate([half, half[-2::-1]]) + centre
        offsets, late = latch_run(c, folder, text, grid * 1e-12, f"latch{attempt}")
        np.savetxt(folder / f"latch{attempt}.csv", np.c_[offsets, late], delimiter=",",
                   header="fb_minus_ref_ps,late", fmt="%.4f")
        try:
            return fm.latch_sweeps(offsets, late)
        except fm.MeasureError as exc:
            if attempt or (any(late) and not all(late)):
                raise
            centre = (1 if not any(late) else -1) * (2 * LATCH_RANGE - 1)
            print(f"# latch: {exc}; sweeping again {centre:+g} ps over", flush=True)


# WHOLE LOOP ON TRANSISTORS

class Core:
    """dll_core at a preset band with VCTRL started at VPRE, the reference from a list of rising edges."""

    def __init__(self, c, folder, text, pump, netdir=None):
        self.c, self.folder, self.pump = c, folder, pump
        self.netdir = Path(netdir or sim.ROOT / "netlist")
        self.ports = subckt_ports((self.netdir / "dll_core.spice").read_text(), "dll_core")
        self.cells = [m for m in ["rx", "dstage", "rbias", "cp", "salatch", "tspc_div4", "pumpctl", "d2s",
                                  "clkbuf", "vpre"] if subckt_ports(text, m)]

    def run(self, name, rising, band, vpre, t_preset, turbo, force_up, pump_en, tstop, step):
        """rising: reference rising crossings; turbo, force_up, pump_en: (time, level) changes."""
        c = self.c
        vcm, vpp = c.params["ref_vcm"], c.params["ref_vpp"]
        ramp = c.params["ref_t2080"] / 0.6
        refp, refn = [(0.0, vcm - vpp / 2)], [(0.0, vcm + vpp / 2)]
        for k in range(len(rising) - 1):
            half = (rising[k + 1] - rising[k]) / 2
            for t, s in ((rising[k] - ramp / 2, -1), (rising[k] + ramp / 2, 1),
                         (rising[k] + half - ramp / 2, 1), (rising[k] + half + ramp / 2, -1)):
                refp.append((t, vcm + s * vpp / 2))
                refn.append((t, vcm - s * vpp / 2))
        nets = {"REFP": "refp", "REFN": "refn", "FAR": "far", "VCTRL": "vctrl",
                **{f"B{k}": f"b{k}" for k in range(pm.BANDS - 1)},
                "TURBO": "turbo", "FORCE_UP": "force_up", "PUMP_EN": "pump_en", "PRESET": "preset", "VPRE": "vpre",
                "VHI": "vhi", "VLO": "vlo",
                "CLK_L": "clk_l", "DEC0": "dec0", "DEC1": "dec1", "DEC2": "dec2", "DEC3": "dec3", "CLHI": "clhi",
                "CLLO": "cllo", "VDD": "vdd", "VSS": "0"}
        state = self.pump.rest_state(band, vpre, vpre)
        text = f"* model bench: whole loop, {name}, band {band}, VPRE {vpre:.4f} V\n" + c.header()
        text += sim.cells_include(self.folder, self.cells, merge=True) + f'.include "{self.netdir / "dll_core.spice"}"\n'
        text += "vsup vdd 0 {vdd}\n" + sim.reference(pwl(refp), pwl(refn))
        text += line_sources(c.vdd, band)
        text += f"vtu turbo 0 {logic_pwl(c.vdd, turbo[1:], turbo[0])}\n"
        text += f"vfu force_up 0 {logic_pwl(c.vdd, force_up[1:], force_up[0])}\n"
        text += f"vpe pump_en 0 {logic_pwl(c.vdd, pump_en[1:], pump_en[0])}\n"
        text += f"vpr preset 0 {logic_pwl(c.vdd, [(t_preset, 0)], 1)}\n"
        # VPRE's source has the vpre cell's output capacitor: without it ngspice stops at VPRE (ff 2.4 GHz)
        text += f"vvp vpre_src 0 {vpre:.5f}\nrvp vpre_src vpre {RVPRE:g}\ncvp vpre 0 {{20f*cfac}}\n"
        # the clamp references at the vpre cell's taps, as in the pump runs (gates only)
        taps = [p for p in ("VHI", "VLO") if p in self.ports]
        if taps and not self.pump.taps:
            self.pump.clamp_taps()
        for port in taps:
            if port not in self.pump.taps:
                sys.exit(f"dll_core has a {port} port and the vpre cell gives no {port} tap")
            text += f"v{nets[port]} {nets[port]} 0 {self.pump.taps[port]:.5f}\n"
        text += instance("xdll", "dll_core", self.ports, nets)
        # The operating point of the whole core fails (NaN, after minutes), so the run starts from rest with
        # the supply on, the loop capacitor charged to VPRE and cp at its own rest there; PRESET holds VCTRL
        # while the rest starts. From 0 V the trim loop's VR takes tens of ns to reach VCTRL, and until
        # then the pump's steps are up to a fifth smaller.
        text += f".ic v(vdd)={c.vdd:.4f} v(vctrl)={vpre:.5f} "
        text += " ".join(f"v(xdll.xcp.{node})={volts:.5g}" for node, volts in state.items()) + "\n"
        text += f".option method=trap klu\n.tran {step:.4e} {tstop:.5e} 0 {step:.4e} uic\n"
        text += (".control\nset wr_singlescale\nrun\n"
                 f"wrdata {name}.dat v(far) v(refp) v(refn) v(xdll.done) v(xdll.upp) v(xdll.dnp) v(vctrl)\n.endc\n")
        sim.ngspice(self.folder, text, name)
        d = fm.read_columns(self.folder / f"{name}.dat", 8)
        names = ["far", "refp", "refn", "done", "upp", "dnp", "vctrl"]
        return {"t": d[:, 0]} | {k: d[:, i + 1] for i, k in enumerate(names)}

    def edges(self, w):
        vdd = self.c.vdd
        return (fm.crossings(w["t"], w["refp"] - w["refn"], 0.0), fm.crossings(w["t"], w["far"], vdd / 2),
                fm.crossings(w["t"], w["done"], vdd / 2))

    def quiet(self, w, changes, where):
        """Exit if a pump pulse runs while a control changes."""
        windows = [(x - EDGE, x + 2 * EDGE) for x in changes]
        hit = fm.busy(w["t"], w["upp"], self.c.vdd / 2, windows) + fm.busy(w["t"], w["dnp"], self.c.vdd / 2, windows)
        if hit:
            sys.exit(f"a pump pulse runs while a control changes at "
                     f"{', '.join(f'{(s + EDGE) * 1e9:.3f} ns' for s, _ in hit)} ({where})")

    def alpha(self, band, vpre):
        """One turbo UP pulse at the 3.2 GHz lock point; share of its delay step seen by the next update."""
        T = T_FIT
        rising = [T / 4 + k * T for k in range(21)]
        t_rel = rising[1] + 0.75 * T
        window = (rising[4] + 0.9 * T, rising[8] + 0.9 * T)       # exactly one decision inside
        tstop = rising[18] + 0.3 * T
        w = self.run("alpha", rising, band, vpre, t_rel, turbo=[1], force_up=[1],
                     pump_en=[0, (window[0], 1), (window[1], 0)], tstop=tstop, step=T / ALPHA_STEPS_PER_CYCLE)
        self.quiet(w, window, "alpha.dat")
        ref, far, done = self.edges(w)
        start, width, edge = fm.single_pulse(w["t"], w["upp"], w["dnp"], self.c.vdd)
        far = far[far > t_rel]
        delays = fm.path_delays(ref, far, T, T / 2) * PS
        pulse = fm.pulse_edge(far, start, T)
        if len(far) < pulse + 10:
            sys.exit("single-pulse run: too few far-end edges after the pulse (alpha.dat)")
        base = [k for k in range(pulse + 1) if far[k] > t_rel + 0.4e-9]
        np.savetxt(self.folder / "alpha_edges.csv", np.c_[far * 1e9, delays], delimiter=",",
                   header=f"t_ns,delay_ps (pulse edge {pulse})", fmt="%.6g")
        a = fm.alpha(delays, pulse, pulse + 4, range(pulse + 8, pulse + 10), baseline=base)
        step_ps = delays[pulse + 8:pulse + 10].mean() - delays[pulse]
        return a, step_ps, (width, edge), float(delays[base].mean())


# FITS

def line_delays(c, folder, levels, name):
    """First-edge delays [band][level] in ps, or None if a band passes no edge within 3 ns at a level."""
    points = [(b, v) for b in range(pm.BANDS) for v in levels]
    res = line.step_runs(c, folder, points, 3e-9, name)
    if any(d is None for d, _ in res.values()):
        return None
    return [[res[(b, v)][0] for v in levels] for b in range(pm.BANDS)]


def needs(reads):
    """Each band's longest needed delay: the longest period the search gives it, plus h."""
    return [min(T_LONGEST * PS, reads[b + 1] if b + 1 < pm.BANDS else np.inf) + line.H_PS for b in range(pm.BANDS)]


def next_level(levels, measured, floor, ceiling):
    """The next VCTRL level to measure for bands short of their need, or None if none is short or the
    tables already reach the ceiling. Each short band's need is placed on the exponential through its
    two highest points; the level is the highest of these, 5 mV over, and within the ceiling."""
    if levels[-1] >= ceiling - 1e-6:
        return None
    reads = [float(fm.log_poly_table(levels, row, [floor])[0]) + line.H_PS for row in measured]
    wanted = []
    for row, need in zip(measured, needs(reads)):
        if row[-1] < need:
            slope = math.log(row[-1] / row[-2]) / (levels[-1] - levels[-2])
            wanted.append(levels[-1] + math.log(need / row[-1]) / slope + LEVEL_OVER)
    if not wanted:
        return None
    return float(min(max(max(wanted), levels[-1] + LEVEL_OVER), ceiling))


def measure_fits(c, folder, text, wall, fref_extra=None):
    """The fits at this corner; with fref_extra, one more pump run at that frequency's lock point."""
    pump = Pump(c, folder, text)
    pump.bias()
    pump.clamp_taps()
    vpre, settle_ns, preset_curve = pump.preset()
    wall["preset"] = time.time()
    lo, hi = pump.clamps(vpre)
    wall["clamps"] = time.time()

    # The tables run from just below the search floor (the lower trip, or VPRE where it lies above the
    # trip) to just above the pump's nominal lock window. Below them the model takes the line linearly
    # and the steps at their lowest value, which only the climb uses. A band that is short at the top of
    # the longest period the search can give it is measured further up, one level at a time, at most as
    # far as the measured upper clamp.
    floor = max(vpre, lo)
    bottom = floor - TABLE_BELOW
    # 2 ps steps read every first-edge delay 0.18-0.33 ps longer than 1 ps steps (ss 105 C), alike in
    # every band, so the gain and the steps in ps hardly move, in three quarters of the time
    line.STEP = "2p"
    line_v = [float(v) for v in np.linspace(bottom, pm.lock_window(c.vdd)[1] + TABLE_ABOVE, LINE_POINTS)]
    measured = line_delays(c, folder, line_v, "line")
    if measured is None:
        sys.exit(f"no far-end edge within 3 ns in a band at {np.round(line_v, 3).tolist()} V (line.log)")
    for extra in range(LINE_EXTRA):
        level = next_level(line_v, measured, floor, hi + TABLE_ABOVE)
        if level is None:
            break
        more = line_delays(c, folder, [level], f"line_up{extra}")
        if more is None:
            print(f"# no far-end edge within 3 ns in a band at {level:.3f} V: the tables end at {line_v[-1]:.3f} V")
            break
        line_v.append(level)
        measured = [row + added for row, added in zip(measured, more)]
    top = line_v[-1]
    grid = np.linspace(bottom, top, TABLE_POINTS)
    delay = [fm.log_poly_table(line_v, row, grid) for row in measured]
    for b, row in enumerate(delay):
        if np.any(np.diff(row) <= 0):
            sys.exit(f"band {b}: the fitted delay does not rise with VCTRL ({np.round(measured[b], 1).tolist()} ps)")
    line_fit = {"line": {"vctrl_v": grid.tolist(), "delay_ps": [row.tolist() for row in delay]},
                "pump": {"vpre_v": vpre, "clamp_lo_v": lo, "clamp_hi_v": hi}}
    wall["line"] = time.time()

    # alpha at the 3.2 GHz lock point, or as near it as the clamps let the pulse through; the run also
    # gives the pump pulse's shape for the pump runs below. The steps are not fitted yet, so the bands
    # are picked from reads at the floor plus h, which only places this run.
    band, v_lock = lock_point(line_fit, 1 / T_FIT, placement_reads(line_fit))
    core = Core(c, folder, text, pump)
    v_alpha = float(np.clip(v_lock, lo + CLAMP_MARGIN, hi - CLAMP_MARGIN))
    a, alpha_step, (width, edge), running_ps = core.alpha(band, v_alpha)
    if not 0 < a <= 1.2:
        sys.exit(f"alpha {a:.3f} from the single-pulse run is not a share of one step (alpha.dat)")
    wall["alpha"] = time.time()

    # pump runs inside the clamp window, where neither UP nor DN is blocked
    low, high = max(bottom, lo + CLAMP_MARGIN), min(top, hi - CLAMP_MARGIN)
    if not high > low:
        sys.exit(f"no room for pump runs between the clamps at {lo:.3f} and {hi:.3f} V")
    pump_v = {round(float(v), 5) for v in low + (high - low) * np.array(PUMP_AT)}
    if fref_extra:
        pump_v.add(round(float(np.clip(lock_point(line_fit, fref_extra, placement_reads(line_fit))[1], low, high)), 5))
    pump_v = sorted(pump_v)
    steps = np.zeros((4, len(pm.PUMP_LEVELS), len(pump_v)))
    drift = np.zeros(len(pump_v))
    for i, v in enumerate(pump_v):
        steps[:, :, i], drift[i] = pump.steps(v, vpre, width, edge)
    # beyond the pump runs the tables hold their end values: there the clamps block one of the two steps
    span = pump_v[-1] - pump_v[0]
    held = np.clip(grid, pump_v[0] - 0.15 * span, pump_v[-1] + 0.15 * span)
    # each band takes its pump level's table
    tables = {}
    for k, name in enumerate(["up_fine_mv", "dn_fine_mv", "up_turbo_mv", "dn_turbo_mv"]):
        by_level = [fm.log_poly_table(pump_v, row, held, beyond=0.15) for row in steps[k]]
        tables[name] = [by_level[pm.pump_level(b)] for b in range(pm.BANDS)]
    leak = np.interp(grid, pump_v, drift * LEAK_UPDATE_S * 1e3)
    wall["pump"] = time.time()

    switch_rising, switch_falling = latch_offset(c, folder, text)
    offset = -(switch_rising + switch_falling) / 2
    wall["latch"] = time.time()

    rounded = lambda rows, n: [[round(float(x), n) for x in row] for row in rows]
    fits = {"generator": "benches/model.py", "corner": c.name, "vdd": c.vdd, "temp": c.temp, "bands": pm.BANDS,
            "line": {"vctrl_v": [round(float(v), 5) for v in grid], "delay_ps": rounded(delay, 3)},
            "pump": {"vctrl_v": [round(float(v), 5) for v in grid]}
                    | {name: rounded(rows, 4) for name, rows in tables.items()}
                    | {"leak_mv_per_update": [round(float(x), 6) for x in leak],
                       "clamp_lo_v": round(lo, 5), "clamp_hi_v": round(hi, 5),
                       "vpre_v": round(vpre, 5), "preset_settle_ns": round(settle_ns, 3),
                       "preset_curve": {"t_ns": [round(float(x), 3) for x in preset_curve[0]],
                                        "vctrl_v": [round(float(x), 5) for x in preset_curve[1]]}},
            "alpha": round(min(a, 1.0), 4), "offset_ps": round(offset, 3), "updates_per_clk": 4,
            "offset_rising_ps": round(-switch_rising, 3), "offset_falling_ps": round(-switch_falling, 3),
            "measured": {"line_vctrl_v": [round(float(v), 5) for v in line_v], "line_delay_ps": rounded(measured, 3),
                         "pump_vctrl_v": pump_v, "pump_steps_mv": steps.round(4).tolist(),
                         "pump_level_of_band": [pm.pump_level(b) for b in range(pm.BANDS)],
                         "drift_v_per_s": drift.round(3).tolist(), "pulse_width_ps": round(width * PS, 2),
                         "pulse_edge_ps": round(edge * PS, 2), "alpha": round(a, 4),
                         "alpha_step_ps": round(float(alpha_step), 3), "alpha_band": band,
                         "alpha_vctrl_v": round(v_alpha, 5), "alpha_running_delay_ps": round(running_ps, 3)}}
    for note in reach(fits, hi):
        print(f"# {note}")
    return fits, pump


def search_floor(fits):
    """Where the search starts its N_H steps: the lower trip, which the climb reaches from a VPRE below it,
    or VPRE where that lies above the trip."""
    pump = fits["pump"]
    return max(pump["vpre_v"], pump.get("clamp_lo_v", 0.0))


def placement_reads(fits):
    """Each band's delay h above its delay at the search floor: where the line alone places a measurement
    before the pump's steps are fitted, never a search read."""
    grid, delay = fits["line"]["vctrl_v"], fits["line"]["delay_ps"]
    return [float(np.interp(search_floor(fits), grid, row)) + line.H_PS for row in delay]


def level_rows(fits, name):
    """The fits' pump table `name` as one row a pump level. The bands of one level share the pump's
    current, so their rows must agree."""
    rows = fits["pump"][name]
    if len(rows) != pm.BANDS:
        raise ValueError(f"pump.{name}: {len(rows)} bands, the line has {pm.BANDS}")
    found = {}
    for band, row in enumerate(rows):
        level = pm.pump_level(band)
        if level in found and not np.allclose(found[level], row, rtol=0, atol=1e-9):
            raise ValueError(f"pump.{name}: bands of pump level {level} have different steps")
        found.setdefault(level, row)
    return [found[level] for level in range(len(pm.PUMP_LEVELS))]


def fits_level(fits):
    """The search level (searchlevel.Level) on the fits: the fitted lower trip, VPRE, and each pump level's
    fitted fine UP step where the steps start (the trip, or VPRE where that lies above it), given to each
    band by searchlevel.band_steps."""
    pump = fits["pump"]
    trip = pump["clamp_lo_v"]
    start = max(trip, pump["vpre_v"])
    steps = [float(np.interp(start, pump["vctrl_v"], row)) for row in level_rows(fits, "up_fine_mv")]
    return searchlevel.level(trip, searchlevel.band_steps(steps), start_v=pump["vpre_v"])


def search_reads(fits, found=None):
    """Each band's delay at its search level on the fits (fits_level, unless `found` is given)."""
    grid, delay = fits["line"]["vctrl_v"], fits["line"]["delay_ps"]
    found = found or fits_level(fits)
    return [float(np.interp(v, grid, row)) for v, row in zip(found.volts, delay)]


def reach(fits, clamp_hi):
    """Bands whose line, as far as the tables or the upper clamp go, is short of the longest period the
    search can give them."""
    grid, delay = fits["line"]["vctrl_v"], fits["line"]["delay_ps"]
    reads = search_reads(fits)
    notes = []
    for b in range(pm.BANDS):
        longest = min(T_LONGEST * PS, reads[b + 1] if b + 1 < pm.BANDS else np.inf)
        end = float(np.interp(min(clamp_hi, grid[-1]), grid, delay[b]))
        if end < longest:
            notes.append(f"band {b} ends at {end:.1f} ps, short of {longest:.1f} ps: the logic passes it over "
                         "for the next band there")
    return notes


def lock_point(fits, fref, reads=None):
    """Band by the logic's search rule and the VCTRL where its delay is the period, both on the fits. A band
    whose line ends short of the period at the upper clamp is passed over for the next one, as the logic's
    acquisition does when it meets the clamp. `reads` are the delays the rule reads, search_reads's if not
    given."""
    T = PS / fref
    grid, delay = fits["line"]["vctrl_v"], fits["line"]["delay_ps"]
    band = line.search(search_reads(fits) if reads is None else reads, T)
    if band is None:
        raise preset.PresetError(f"no preset at {fref / 1e9:g} GHz on the fits: no band reads early at {T:.1f} ps")
    for b in range(band, min(band + 2, pm.BANDS)):
        v = line.curve_point(grid, delay[b], T)
        if v is not None and v <= fits["pump"]["clamp_hi_v"]:
            return b, v
    raise preset.PresetError(f"no lock point at {fref / 1e9:g} GHz on the fits in band {band} or the next")


def gain_ps_per_mv(fits, band, v):
    grid, row = np.array(fits["line"]["vctrl_v"]), np.array(fits["line"]["delay_ps"][band])
    k = int(np.clip(np.searchsorted(grid, v) - 1, 0, len(grid) - 2))
    return (row[k + 1] - row[k]) / (grid[k + 1] - grid[k]) / 1e3


def step_ps(fits, band, v, name):
    grid = fits["pump"]["vctrl_v"]
    return float(np.interp(v, grid, fits["pump"][name][band])) * gain_ps_per_mv(fits, band, v)


# SEARCH LEVEL

reset_defaults = searchlevel.reset_defaults


def band0_search(fits, defaults, period_s=T_FIT):
    """Band 0 where the first search reads it, on the fits: VCTRL falls from VDD under PRESET for BIAS_WAIT
    and the PRESET count, climbs by fitted fine steps until the logic sees CLLO fall, then takes the N_H
    forced fine UP updates. Returns the search level (model.search.Level) and T minus band 0's delay there
    in ps. The delays are first-edge ones, which a running clock shortens, so the margin errs low."""
    loop = Loop(fits, period_s)
    level = search_level(loop, 0, defaults["PRESET_COUNT"], defaults["N_H"], before=defaults["BIAS_WAIT"])
    return level, period_s * PS - loop.delay_ps(0)


def emit_fits(fits):
    for f, tag in ((2.4e9, "2g4"), (3.2e9, "3g2")):
        try:
            band, v = lock_point(fits, f)
        except preset.PresetError as missing:
            # no steps to quote there: the lock runs that follow will show what the loop does
            print(f"# steps at {f / 1e9:g} GHz: {missing}")
            continue
        for name in ("up_fine", "dn_fine", "up_turbo", "dn_turbo"):
            sim.emit(f"step_{name}_ps_{tag}", step_ps(fits, band, v, f"{name}_mv"))
    p = fits["pump"]
    leak = p["leak_mv_per_update"]
    sim.emit("leak_mv_per_update", max(leak, key=abs))
    sim.emit("clamp_lo_v", p["clamp_lo_v"])
    sim.emit("clamp_hi_v", p["clamp_hi_v"])
    sim.emit("vpre_v", p["vpre_v"])
    sim.emit("preset_settle_ns", p["preset_settle_ns"])
    sim.emit("offset_ps", fits["offset_ps"])
    sim.emit("offset_rising_ps", fits["offset_rising_ps"])
    sim.emit("offset_falling_ps", fits["offset_falling_ps"])
    sim.emit("alpha", fits["measured"]["alpha"])

    # BAND 0 AT THE SEARCH LEVEL
    # The model's own climb ends 8 to 11 steps past the trip by where it crosses; the margin is read at
    # the shared level, the worst of them.
    try:
        climb, climb_margin = band0_search(fits, reset_defaults())
    except ClimbError as exc:
        sys.exit(f"band 0 search level: {exc}")
    print(f"# band 0 in the model's search: from {climb.start_v:.4f} V a climb of {climb.climb_cycles} cycles "
          f"({climb.climb_mv:.1f} mV), then {4 * climb.force_cycles} forced updates to {climb.v:.4f} V, "
          f"margin {climb_margin:.1f} ps")
    found = fits_level(fits)
    print(f"# {searchlevel.describe(found)}")
    sim.emit("search_v", found.volts[0])
    sim.emit("search_steps", found.steps, "{:d}")
    sim.emit("search_step_mv_b0", found.step_mv[0])
    sim.emit("search_climb_v", climb.v)
    sim.emit("search_climb_mv", climb.climb_mv)
    sim.emit("band0_margin_ps", T_FIT * PS - search_reads(fits, found)[0])


# BAND PICK, MODEL AGAINST THE LINE

def band_picks(c, folder, fits):
    """The band the search rule picks on the fits' reads at 2.4 and 3.2 GHz, against the band it picks on
    the transistors' first-edge reads at the same level (one run, a first edge a band). A period at which
    no band reads early prints -1."""
    found = fits_level(fits)
    points = list(enumerate(found.volts))
    got = line.step_runs(c, folder, points, 3e-9, "search_reads")
    if any(d is None for d, _ in got.values()):
        sys.exit("no far-end edge within 3 ns at the search level (search_reads.log)")
    transistors = [got[p][0] for p in points]
    fitted = search_reads(fits, found)
    print("# reads at the search level, fits / transistors: "
          + ", ".join(f"band {b} {m:.1f} / {t:.1f} ps" for b, (m, t) in enumerate(zip(fitted, transistors))))
    equal = True
    for fref in RIPPLE_FREFS:
        tag = f"{fref / 1e9:.1f}".replace(".", "g")
        picks = [line.search(reads, PS / fref) for reads in (fitted, transistors)]
        sim.emit(f"band_model_{tag}", -1 if picks[0] is None else picks[0], "{:d}")
        sim.emit(f"band_line_{tag}", -1 if picks[1] is None else picks[1], "{:d}")
        equal = equal and picks[0] == picks[1]
    sim.emit("band_pick_equal", int(equal), "{:d}")


# MODES

def model_mode(folder, fits_path):
    """Lock runs from reset over FREFS; returns the failure text or None, and the runs."""
    runs = lock_runs(str(fits_path), FREFS, str(folder / "lock"))
    failed, times = [], []
    for r in runs:
        tag = f"{r['fref'] / 1e9:.1f}".replace(".", "g")
        err = r.get("err")
        if r["locked"] and not err:
            sim.emit(f"locked_delay_ps_{tag}", r["locked_delay_ps"])
            sim.emit(f"lock_time_us_{tag}", r["lock_time_us"])
            print(f"# {r['fref'] / 1e9:g} GHz: {r['searches']} search passes climbed {r['climb_updates']} updates "
                  f"({r['climb_mv_max']:.0f} mV at most), {r['climb_us']:.3f} us of the lock time")
            sim.emit(f"climb_us_{tag}", r["climb_us"])
            times.append(r["lock_time_us"])
        elif err and err.startswith("run did not finish"):
            failed.append(f"{r['fref'] / 1e9:g} GHz: {err}")
        else:
            # The loop ran and did not lock (or locked off one period): its lock time is longer than the
            # whole run, so the run's length is printed as a lower bound.
            print(f"# no lock at {r['fref'] / 1e9:g} GHz: {err or 'no lock'}; lock time over {LOCK_LIMIT_US:g} us")
            sim.emit(f"lock_time_us_{tag}", LOCK_LIMIT_US)
            times.append(LOCK_LIMIT_US)
    if len(runs) != len(FREFS):
        failed.append(f"{len(runs)} lock runs for {len(FREFS)} frequencies")
    if failed:
        return "; ".join(failed), runs
    sim.emit("lock_time_us", max(times))
    return None, runs


def ripple_mode(c, folder, fits, fits_path, locks):
    """The model and the logic through 2 us of supply ripple after lock at 2.4 and 3.2 GHz. The forward
    path's delay sensitivity to VDD is measured where the model's own lock runs (`locks`) ended, and added
    to the fits. Only a run that could not finish is a failure of the bench: where the loop does not lock,
    or locks away from the point the sensitivity was measured at, no figure is printed and the row fails
    on its own."""
    points, missing, failed = {}, [], []
    for fref in RIPPLE_FREFS:
        tag = f"{fref / 1e9:.1f}".replace(".", "g")
        lock = next((r for r in locks if abs(r["fref"] - fref) < 1.0), None)
        if lock is None or not lock["locked"]:
            missing.append(f"{fref / 1e9:g} GHz: no lock in the model's lock run")
            continue
        points[fref] = (int(lock["band"]), float(lock["v"]))
        band, v = points[fref]
        sens = ripple.supply_sensitivity(c, folder, f"ripple_sens_{tag}", band, v, PS / fref, PS / fref)
        sim.emit(f"ripple_sens_ps_per_mv_{tag}", sens)
        supply = fits.setdefault("supply", {"fref_hz": [], "sens_ps_per_mv": [], "band": [], "vctrl_v": []})
        for key, value in (("fref_hz", fref), ("sens_ps_per_mv", round(sens, 5)), ("band", band),
                           ("vctrl_v", round(v, 5))):
            supply[key].append(value)
    if points:
        Path(fits_path).write_text(json.dumps(fits, indent=1) + "\n")
    rows = ripple_runs(fits_path, list(points), folder / "ripple") if points else []
    for row in rows:
        tag = f"{row['fref'] / 1e9:.1f}".replace(".", "g")
        where = points.get(row["fref"])
        if row["locked"] and (row["band"] != where[0] or abs(row["v"] - where[1]) > RIPPLE_V_TOLERANCE):
            missing.append(f"{row['fref'] / 1e9:g} GHz: the model locked in band {row['band']} at {row['v']:.3f} V, "
                           f"the sensitivity is from band {where[0]} at {where[1]:.3f} V")
        elif row["locked"]:
            sim.emit(f"ripple_pp_ps_{tag}", row["edge_pp_ps"])
            sim.emit(f"ripple_lol_events_{tag}", row["lol_events"])
        elif (row["err"] or "").startswith("run did not finish"):
            failed.append(f"ripple at {row['fref'] / 1e9:g} GHz: {row['err']}")
        else:
            missing.append(f"{row['fref'] / 1e9:g} GHz: {row['err']}")
    if missing:
        print("# no ripple figure at " + "; ".join(missing))
    elif not failed:
        sim.emit("ripple_pp_ps", max(row["edge_pp_ps"] for row in rows))
        sim.emit("ripple_lol_events", sum(row["lol_events"] for row in rows))
    return "; ".join(failed) or None


def box_stamp(path):
    """The commit a box fits file was made at, as printed with the drift runs."""
    made = load_fits(path).get("commit")
    if made is None:
        return "no commit stamp"
    return f"commit {made['head'][:12]}" + ("" if made["clean"] else " with local changes")


def drift_mode(c, folder, box=BOX_DIR):
    """The model and the logic locked at one corner of the supply and temperature box at this process, then
    ramped to the opposite corner, from the committed box fits: the two ramps that start at this point's
    temperature, at 2.4 and 3.2 GHz. Returns the failure text or None. A run that did not lock on its
    start fits leaves no figure, and the rows fail on their own."""
    if c.temp not in BOX_TEMPS:
        print(f"# no drift runs at {c.temp:g} C: the box's ramps start at {' or '.join(f'{t:g}' for t in BOX_TEMPS)} C")
        return None
    ramps = [tuple(box_path(c.name, vdd, temp, box) for vdd, temp in ends)
             for ends in box_ramps(c.temp)]
    paths = sorted({p for ramp in ramps for p in ramp})
    missing = [p.name for p in paths if not p.exists()]
    if missing:
        sys.exit(f"drift: no box fits {', '.join(missing)} (make fits-box)")
    try:
        for p in paths:
            print(f"# box fits {p.stem}: {box_stamp(p)}")
    except ValueError as exc:
        sys.exit(f"drift: {exc}")

    rows = drift_runs(ramps, DRIFT_FREFS, folder / "drift")
    failed, no_figure = [], []
    for r in rows:
        where = f"{r['start']} to {r['end']} at {r['fref'] / 1e9:g} GHz"
        if not r["ramped"]:
            (failed if r["err"].startswith("run did not finish") else no_figure).append(f"drift {where}: {r['err']}")
            continue
        print(f"# drift {where}: {r['lol_events']} loss-of-lock events, {r['band_changes']} band changes, "
              f"band {r['band_lock']} at {r['vctrl_lock_v']:.4f} V to band {r['band_end']} at {r['vctrl_end_v']:.4f} V, "
              f"clamp room {r['clamp_room_mv']:.1f} mV while locked, worst |D - T| {r['worst_error_ps']:.2f} ps"
              + ("" if r.get("first_loss_x") is None else f", first loss {r['first_loss_x']:.2f} into the ramp")
              + (f"; {r['err']}" if r["err"] else ""))
        if r["err"] and not r["lol_events"]:
            no_figure.append(f"drift {where}: {r['err']} with no loss of lock seen")
    if no_figure:
        print("# no drift figure: " + "; ".join(no_figure))
    elif not failed:
        sim.emit("drift_lol_events", sum(r["lol_events"] for r in rows), "{:d}")
        sim.emit("drift_band_changes", sum(r["band_changes"] for r in rows), "{:d}")
        sim.emit("drift_clamp_room_mv", min(r["clamp_room_mv"] for r in rows))
    return "; ".join(failed) or None


def model_rate(fits, band, period, new_period, error_before):
    """The model from the transistors' error before a step: one update at the old period, then the
    phases of updates 1..RATE_UPDATES at the new one, and their rate."""
    model = Loop(fits, period)
    model.band = band
    grid, row = fits["line"]["vctrl_v"], fits["line"]["delay_ps"][band]
    model.v = float(np.interp(period * PS + error_before, row, grid))
    model.update(turbo=False, force_up=False, pump_en=True, preset=False)
    model.period_s = new_period
    phases = []
    for _ in range(RATE_UPDATES):
        phases.append(model.phase_ps())
        model.update(turbo=False, force_up=False, pump_en=True, preset=False)
    return phases, fm.least_squares_rate(phases)


def running_start(fits, band, fref):
    """Band and VCTRL where the running clock's delay is the period, and the ratio used. The tables hold
    first-edge delays, which a running clock shortens, so the period is scaled by the running-to-first-edge
    ratio that the single-pulse run measured at its own point. As in lock_point, a band that cannot reach
    it below the upper clamp is passed over for the next."""
    m, grid = fits["measured"], fits["line"]["vctrl_v"]
    first = float(np.interp(m["alpha_vctrl_v"], grid, fits["line"]["delay_ps"][m["alpha_band"]]))
    ratio = m["alpha_running_delay_ps"] / first
    if not 0.9 < ratio < 1.1:
        raise preset.PresetError(f"running-clock delay {ratio:.3f} of the first-edge one at the single-pulse point")
    for b in range(band, min(band + 2, pm.BANDS)):
        v = line.curve_point(grid, fits["line"]["delay_ps"][b], PS / fref / ratio)
        if v is not None and v <= fits["pump"]["clamp_hi_v"]:
            return b, v, ratio
    raise preset.PresetError(f"no running-clock lock point in band {band} or the next at {fref / 1e9:g} GHz")


def compare_mode(c, folder, text, fits, pump):
    fref = c.env("fref", 3.2e9)
    T = 1 / fref
    T_new = T + PERIOD_STEP
    band, v_start, ratio = running_start(fits, lock_point(fits, fref)[0], fref)
    print(f"# compare starts at {v_start:.4f} V in band {band}: running-clock delay {ratio:.4f} of the first-edge one")

    # The period steps up by PERIOD_STEP and back RATE_UPDATES + 2 updates later. Between the two the
    # loop takes one turbo update, so the second step starts near lock as the first does. Control changes
    # fall at 0.9 T after a reference edge, where no pump pulse runs.
    k_up = 2 + 4 * SETTLE_UPDATES
    k_down = k_up + 4 * (RATE_UPDATES + 2)
    rising = [T / 4 + k * T for k in range(k_up + 1)]
    rising += [rising[k_up] + k * T_new for k in range(1, k_down - k_up + 1)]
    rising += [rising[k_down] + k * T for k in range(1, 4 * RATE_UPDATES + 3)]
    t_up, t_down = rising[k_up], rising[k_down]
    t_rel = rising[1] + 0.75 * T
    t_pump = rising[2] + 0.9 * T
    turbo_on = rising[k_up + 4 * RATE_UPDATES + 1] - 0.1 * T_new
    turbo_off = turbo_on + 4 * T_new
    tstop = t_down + (4 * RATE_UPDATES + 0.8) * T
    core = Core(c, folder, text, pump)
    w = core.run("compare", rising, band, v_start, t_rel, turbo=[0, (turbo_on, 1), (turbo_off, 0)], force_up=[0],
                 pump_en=[0, (t_pump, 1)], tstop=tstop, step=T / STEPS_PER_CYCLE)
    core.quiet(w, [t_pump, turbo_on, turbo_off], "compare.dat")

    ref, far, done = core.edges(w)
    sampled = fm.sampled_edges(far, done[done > t_rel], T / 2)
    errors = fm.edge_errors(ref, sampled, T) * PS
    np.savetxt(folder / "compare_updates.csv", np.c_[sampled * 1e9, errors], delimiter=",",
               header="t_ns,error_ps", fmt="%.6g")
    results = {}
    for sign, t_step, before, after in (("up", t_up, T, T_new), ("down", t_down, T_new, T)):
        e0, series = fm.step_response(sampled, errors, t_step, T, RATE_UPDATES)
        phases, rate_model = model_rate(fits, band, before, after, e0)
        rate_tr = fm.least_squares_rate(series)
        print(f"# {sign} step, transistor errors, updates 0..{RATE_UPDATES}: "
              + " ".join(f"{e:.2f}" for e in [e0, *series]))
        print(f"# {sign} step, model phases, updates 1..{RATE_UPDATES}: " + " ".join(f"{p:.2f}" for p in phases))
        sim.emit(f"start_error_{sign}_ps", e0)
        sim.emit(f"rate_transistor_{sign}_ps", rate_tr)
        sim.emit(f"rate_model_{sign}_ps", rate_model)
        sim.emit(f"rate_error_{sign}_pct", fm.rate_error_pct(rate_model, rate_tr))
        results[sign] = (rate_model, rate_tr)
    sim.emit("rate_error_pct", fm.worst_rate_error(results.values()))


def main():
    ap = argparse.ArgumentParser(description="block fits, the model with the logic, and the model against the transistors")
    ap.add_argument("--compare", action="store_true", help="compare the model with the transistor loop")
    ap.add_argument("--corner")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--vdd", type=float, help="supply at the corner's process (the drift box's fits)")
    ap.add_argument("--fref", type=float, help="compare: reference frequency")
    ap.add_argument("--no-drift", action="store_true", help="model: leave out the drift runs (the fits' generator)")
    a = ap.parse_args()
    if a.fref:
        os.environ["SIGNOFF_FREF"] = str(a.fref)
    changes = {k: v for k, v in (("temp", a.temp), ("vdd", a.vdd)) if v is not None}
    c = sim.Corner(a.corner, **changes)
    mode = "compare" if a.compare else "model"
    tag = f"-{c.env('fref', 3.2e9) / 1e9:g}g" if a.compare else ""
    folder = sim.run_folder(f"{mode}-{c.name}-t{c.temp:g}-v{c.vdd:g}{tag}")
    started = time.time()
    wall = {"start": started}
    text = sim.netlist_text()

    try:
        fits, pump = measure_fits(c, folder, text, wall, c.env("fref", 3.2e9) if a.compare else None)
    except preset.PresetError as exc:
        sys.exit(f"fits: {exc}")
    if c.under_signoff:
        at = f"fref={c.env('fref', 3.2e9):g}" if a.compare else f"temp={c.temp:g}"
        command = f"signoff sim signoff/deskew_dll.toml {mode} --corner {c.name} --at {at}"
    else:
        command = "python3 benches/model.py " + " ".join(sys.argv[1:])
    fits["generator"] = f"benches/model.py, written by: {command}"
    fits_path = folder / f"fits_{c.name}_t{c.temp:g}.json"
    fits_path.write_text(json.dumps(fits, indent=1) + "\n")
    load_fits(fits_path)
    marks = list(wall.items())
    print("# wall time by part: " + ", ".join(f"{k} {v - p:.0f} s" for (_, p), (k, v) in zip(marks, marks[1:])))
    emit_fits(fits)
    sim.emit("alpha_step_ps", fits["measured"]["alpha_step_ps"])

    failure = None
    if mode == "model":
        band_picks(c, folder, fits)
        failure, locks = model_mode(folder, fits_path)
        failure = "; ".join(f for f in (failure, ripple_mode(c, folder, fits, fits_path, locks)) if f) or None
        if not a.no_drift:
            failure = "; ".join(f for f in (failure, drift_mode(c, folder)) if f) or None
    else:
        try:
            compare_mode(c, folder, text, fits, pump)
        except preset.PresetError as exc:
            sys.exit(f"compare: {exc}")
    sim.emit_times(started)
    if failure:
        sys.exit(f"model lock runs: {failure}")


if __name__ == "__main__":
    try:
        main()
    except (fm.MeasureError, ValueError) as exc:
        sys.exit(f"measurement failed: {exc}")
