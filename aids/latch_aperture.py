#!/usr/bin/env python3
"""Latch aperture (design aid, not a signoff bench): where the salatch's decision flips, as the
reference's rising zero crossing is stepped around the 50 % crossing of an ideal FB clock.

The latch runs as in the loop: EN is high for one cycle in four and changes 20 ps after a falling
FB edge.  Each tested offset is evaluated twice, once right after a forced late decision (reference
20 ps early) and once after a forced early one (20 ps late), so a decision that depends on the last
one shows up as hysteresis.  Offsets are reference crossing minus FB 50 % crossing: a positive
aperture_offset_ps means the latch samples after FB's 50 % point.

    python3 aids/latch_aperture.py [--corner tt_0v70_25c] [--kwire_ld 2] [--temp 0] [--seed N]

--seed adds a fixed-seed delvtrand (sigma 15 mV) to every transistor of a copy of the netlist.
Prints aperture_offset_ps, aperture_hysteresis_ps and done_ps (DONE rise after FB, mean).
"""

import argparse
from pathlib import Path
import random
import re
import sys

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sim  # noqa: E402

T = 312.5e-12          # 3.2 GHz
T0 = 100e-12           # first FB 50 % crossing
TR_FB = 10e-12         # FB edge, 0-100 %
PRE = 20.0             # ps: reference offset of the forcing evaluations


def mismatch(text, seed, sigma=0.015):
    """A copy of the netlist with a fixed-seed threshold offset on every transistor (N lines)."""
    rnd = random.Random(seed)
    lines = []
    for line in text.split("\n"):
        if re.match(r"^N\w+\s", line):
            line += f" delvtrand={rnd.gauss(0.0, sigma):.5f}"
        lines.append(line)
    return "\n".join(lines)


def run(c, offsets, tag, seed=None):
    vcm, vpp, t2080 = c.params["ref_vcm"], c.params["ref_vpp"], c.params["ref_t2080"]
    tedge = t2080 / 0.6                      # 0-100 % of a linear edge
    groups = []
    for o in offsets:
        groups += [(-PRE, 0), (o, 1), (PRE, 0), (o, 2)]
    refp, refn, en = [(0, vcm - vpp/2)], [(0, vcm + vpp/2)], [(0, 0)]
    for g, (o, _) in enumerate(groups):
        for j in range(4):
            tc = T0 + (4*g + j)*T + o*1e-12
            for t, s in ((tc - tedge/2, -1), (tc + tedge/2, 1), (tc + T/2 - tedge/2, 1), (tc + T/2 + tedge/2, -1)):
                refp.append((t, vcm + s*vpp/2))
                refn.append((t, vcm - s*vpp/2))
        ten = T0 + (4*g + 1)*T + T/2 + 20e-12      # EN opens the rising edge of cycle 4g+2
        en += [(ten, 0), (ten + 10e-12, 1), (ten + T, 1), (ten + T + 10e-12, 0)]
    n = 4*len(groups)
    pwl = lambda pts: " ".join(f"{t*1e12:.4f}p {v:.5f}" for t, v in pts)
    folder = sim.run_folder(f"detector-aperture-{c.name}-t{c.temp:g}-k{c.params['kwire_ld']:g}-s{seed}-{tag}")
    cells = sim.cells_include(folder, ["salatch"])
    if seed is not None:
        path = folder / "cells.spice"
        path.write_text(mismatch(path.read_text(), seed))
    deck = f"""salatch aperture, {c.name}
{c.header()}{cells}
VDD vdd 0 {{vdd}}
VCK clk 0 PULSE(0 {{vdd}} {(T0 - TR_FB/2)*1e12:.4f}p {TR_FB*1e12}p {TR_FB*1e12}p {(T/2 - TR_FB)*1e12:.4f}p {T*1e12}p)
VEN en 0 PWL({" ".join(f"{t*1e12:.4f}p {{{v}*vdd}}" for t, v in en)})
VP inp 0 PWL({pwl(refp)})
VN inn 0 PWL({pwl(refn)})
XL inp inn clk en q qb done vdd 0 salatch
* loads of the pump control's inputs and wire
CQ q 0 0.3f
CQB qb 0 0.3f
CD done 0 0.5f
.ic v(q)=0 v(qb)={{vdd}}
.option method=trap
.tran 0.5p {(T0 + n*T)*1e12:.1f}p 0 0.5p
.control
run
wrdata {folder}/ap.dat v(q) v(done)
.endc
"""
    sim.ngspice(folder, deck)
    d = np.loadtxt(folder / "ap.dat")
    t, q, done = d[:, 0], d[:, 1], d[:, 3]
    res, bad, tdone = {1: [], 2: []}, 0, []
    for g, (o, kind) in enumerate(groups):
        k = 4*g + 2
        qk = q[np.searchsorted(t, T0 + k*T + 0.45*T)] > c.vdd/2
        if kind:
            res[kind].append((o, qk))
        else:
            bad += qk != (o < 0)
        seg = (t > T0 + k*T - 10e-12) & (t < T0 + k*T + T/2)
        if done[seg].max() > c.vdd/2:
            tdone.append(t[seg][np.argmax(done[seg] > c.vdd/2)] - T0 - k*T)
    flips = {}
    for kind, r in res.items():
        f = [(r[i][0] + r[i+1][0])/2 for i in range(len(r) - 1) if r[i][1] != r[i+1][1]]
        if len(f) != 1 or not r[0][1] or r[-1][1]:   # one flip, late (Q=1) for early references
            sys.exit(f"no single flip after {'late' if kind == 1 else 'early'} decisions: {r}")
        flips[kind] = f[0]
    if bad:
        sys.exit(f"{bad} forcing evaluations gave the wrong decision")
    return flips, np.mean(tdone)*1e12


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--kwire_ld", type=float, default=None)
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--seed", type=int, default=None)
    a = ap.parse_args()
    changes = {"kwire_ld": a.kwire_ld} if a.kwire_ld is not None else {}
    if a.temp is not None:
        changes["temp"] = a.temp
    c = sim.Corner(a.corner, **changes)
    coarse, _ = run(c, np.arange(-10.0, 10.01, 1.0), "coarse", a.seed)
    mid = round((coarse[1] + coarse[2])/2 * 2)/2
    fine, tdone = run(c, mid + np.arange(-1.0, 1.01, 0.1), "fine", a.seed)
    sim.emit("aperture_offset_ps", (fine[1] + fine[2])/2, "{:.2f}")
    sim.emit("aperture_hysteresis_ps", fine[1] - fine[2], "{:.2f}")
    sim.emit("done_ps", tdone, "{:.1f}")


if __name__ == "__main__":
    main()
