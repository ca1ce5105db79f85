#!/usr/bin/env python3
"""Pump control bench: salatch + two tspc_div4 + pumpctl on transistors, one corner a run.

An ideal FB clock (PULSE, 10 ps edges, 3.2 GHz) clocks the latch and the first divider (its ENF
enables the latch, its Q4 = CKU clocks the second divider, whose Q4 = CLK_L).  The ideal
differential reference at the pins (the corner's swing, common mode and 20-80 % edge) crosses 30 ps
before FB's rising 50 % crossing, so every decision is "late" (Q = 1).  The run starts from all nodes at 0 V
(uic), so the dividers' self-start is part of it.  Sequence, in updates of 4
FB cycles: 2 to start, 7 with FORCE_UP = 1, 7 with FORCE_UP = 0, 5 with PUMP_EN = 0.  During the
last 5 the reference alternates early/late by windows of 4 cycles, so DEC's shift order is checked
on a decision pattern that is not constant.  FORCE_UP and PUMP_EN change 60 ps after a falling FB
edge, as the logic's outputs do (CLK_L changes on falling-edge phases).

    python3 benches/pumpctl.py [--corner ss_0v665_105c]

Prints forced_upp (= forced_updates), forced_dnp (0), forced_dec_late (= forced_updates),
free_dnp (= free_updates), free_upp (0), disabled_pulses (0), evals_per_4 (1), dec_errors (0:
captures where DEC0..DEC3 differ from the last four raw decisions), idle_max_mv (highest level of
the output that must stay low), pulse_ps (mean UPP/DNP width at VDD/2), enf_bad_edges (ENF edges
while FB is high: 0), power_uw (VDD power of the four cells), fb_load_ff (charge FB delivers on a
rising edge / VDD), clk_l_mhz.
"""

import argparse
import time

import numpy as np

import sim

T = 312.5e-12
T0 = 100e-12            # FB rising 50 % crossing of cycle 0
TR = 10e-12             # FB edges, 0-100 %
LEAD = 30e-12           # reference crossing before FB's crossing (late decisions)
START, NA, NB, NC = 2, 7, 7, 5          # updates in each phase
EARLY_C = [1, 0, 1, 1, 0]               # phase C windows: 1 = reference 30 ps after FB (early)


def edges(t, v, level, rising=True):
    s = v > level
    i = np.where(~s[:-1] & s[1:])[0] if rising else np.where(s[:-1] & ~s[1:])[0]
    return t[i] + (level - v[i]) * (t[i+1] - t[i]) / (v[i+1] - v[i])


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    c = sim.Corner(ap.parse_args().corner)
    vcm, vpp, t2080 = c.params["ref_vcm"], c.params["ref_vpp"], c.params["ref_t2080"]
    tedge = t2080 / 0.6
    ncyc = 4 * (START + NA + NB + NC)
    c_a, c_b, c_c = 4*START, 4*(START + NA), 4*(START + NA + NB)     # first cycle of each phase
    refp, refn = [(0, vcm - vpp/2)], [(0, vcm + vpp/2)]
    for k in range(ncyc):
        early = k >= c_c and EARLY_C[(k - c_c)//4]
        tc = T0 + k*T + (LEAD if early else -LEAD)
        for t, s in ((tc - tedge/2, -1), (tc + tedge/2, 1), (tc + T/2 - tedge/2, 1), (tc + T/2 + tedge/2, -1)):
            refp.append((t, vcm + s*vpp/2))
            refn.append((t, vcm - s*vpp/2))
    pwl = lambda pts: " ".join(f"{t*1e12:.4f}p {v:.5f}" for t, v in pts)
    t_fu = T0 + (c_b - 1)*T + T/2 + 60e-12      # FORCE_UP 1 -> 0
    t_pe = T0 + (c_c - 1)*T + T/2 + 60e-12      # PUMP_EN 1 -> 0
    step = lambda t1: f"PWL(0 {{vdd}} {t1*1e12:.3f}p {{vdd}} {t1*1e12 + 10:.3f}p 0)"
    tstop = T0 + ncyc*T
    folder = sim.run_folder(f"detector-pumpctl-{c.name}")
    deck = f"""pump control bench, {c.name}
{c.header()}{sim.cells_include(folder, ["salatch", "tspc_div4", "pumpctl"])}
VDD vdd 0 {{vdd}}
VFB fb 0 PULSE(0 {{vdd}} {(T0 - TR/2)*1e12:.4f}p {TR*1e12}p {TR*1e12}p {(T/2 - TR)*1e12:.4f}p {T*1e12}p)
VP refp 0 PWL({pwl(refp)})
VN refn 0 PWL({pwl(refn)})
VFU force_up 0 {step(t_fu)}
VPE pump_en 0 {step(t_pe)}
XD1 fb cku ckub enf vdd 0 tspc_div4
XD2 cku clk_l clk_lb enf2 vdd 0 tspc_div4
XL refp refn fb enf q qb done vdd 0 salatch
XP q done enf force_up pump_en upp dnp dec0 dec1 dec2 dec3 vdd 0 pumpctl
* loads: pump switch gates, logic inputs, wire
CUP upp 0 0.5f
CDN dnp 0 0.5f
CD0 dec0 0 0.3f
CD1 dec1 0 0.3f
CD2 dec2 0 0.3f
CD3 dec3 0 0.3f
CCL clk_l 0 1f
* the dividers hold state on dynamic nodes and form loops with no DC solution: start from 0 V
.option method=trap
.tran 0.5p {tstop*1e12:.1f}p 0 0.5p uic
.control
run
wrdata {folder}/pc.dat v(fb) v(q) v(done) v(enf) v(upp) v(dnp) v(dec0) v(dec1) v(dec2) v(dec3) v(clk_l) i(vdd) i(vfb)
.endc
"""
    sim.ngspice(folder, deck)
    d = np.loadtxt(folder / "pc.dat")
    t = d[:, 0]
    v = {n: d[:, 2*i + 1] for i, n in enumerate("fb q done enf upp dnp dec0 dec1 dec2 dec3 clk_l idd ifb".split())}
    h = c.vdd / 2
    ta, tb, tc_, te = (T0 + k*T - T/2 for k in (c_a, c_b, c_c, ncyc))
    inside = lambda x, lo, hi: int(np.sum((x >= lo) & (x < hi)))
    done_r = edges(t, v["done"], h)
    up_r, up_f = edges(t, v["upp"], h), edges(t, v["upp"], h, False)
    dn_r, dn_f = edges(t, v["dnp"], h), edges(t, v["dnp"], h, False)
    enf_r = edges(t, v["enf"], h)
    at = lambda name, x: v[name][np.searchsorted(t, x)] > h

    # raw decisions: Q just before the falling FB edge of each evaluation
    evals = [x for x in done_r if x >= ta]
    dec_raw = [at("q", T0 + np.floor((x - T0)/T + 0.5)*T + 0.45*T) for x in evals]
    forced = [x for x in evals if x < tb]
    forced_late = 0
    for x in forced:
        nxt = enf_r[enf_r > x]
        forced_late += bool(len(nxt) and at("dec0", nxt[0] + 150e-12))
    dec_errors = 0
    for i in range(3, len(evals)):
        nxt = enf_r[enf_r > evals[i]]
        if len(nxt) and nxt[0] + 150e-12 < te:
            got = [at(f"dec{j}", nxt[0] + 150e-12) for j in range(4)]
            dec_errors += got != [dec_raw[i - j] for j in range(4)]
    widths = [f[f > r][0] - r for rs, f in ((up_r, up_f), (dn_r, dn_f)) for r in rs[rs >= ta] if np.any(f > r)]
    idle = max(v["dnp"][(t >= ta) & (t < tb)].max(), v["upp"][(t >= tb) & (t < tc_)].max(),
               v["upp"][(t >= tc_) & (t < te)].max(), v["dnp"][(t >= tc_) & (t < te)].max())
    # ENF may change only while FB is low
    fb_hi = lambda x: v["fb"][np.searchsorted(t, x)] > h
    enf_bad = sum(fb_hi(x) for x in np.concatenate([enf_r, edges(t, v["enf"], h, False)]) if x >= ta)
    # supply power of the four cells (phases A to C) and the charge FB delivers on its rising edges
    win = (t >= ta) & (t < te)
    power = -np.trapezoid(v["idd"][win], t[win]) / (t[win][-1] - t[win][0]) * c.vdd
    fb_q = []
    for k in range(c_a, ncyc):
        e = (t >= T0 + k*T - T/4) & (t < T0 + k*T + T/4)
        fb_q.append(-np.trapezoid(v["ifb"][e], t[e]))
    cl = edges(t, v["clk_l"], h)
    cl = cl[cl >= ta]

    sim.emit("forced_updates", len(forced))
    sim.emit("forced_upp", inside(up_r, ta, tb))
    sim.emit("forced_dnp", inside(dn_r, ta, tb))
    sim.emit("forced_dec_late", forced_late)
    sim.emit("free_updates", inside(done_r, tb, tc_))
    sim.emit("free_dnp", inside(dn_r, tb, tc_))
    sim.emit("free_upp", inside(up_r, tb, tc_))
    sim.emit("disabled_pulses", inside(up_r, tc_, te) + inside(dn_r, tc_, te))
    sim.emit("evals_per_4", len(evals) / ((te - ta) / T / 4))
    sim.emit("dec_errors", dec_errors)
    sim.emit("idle_max_mv", idle * 1e3, "{:.1f}")
    sim.emit("pulse_ps", np.mean(widths) * 1e12 if widths else float("nan"), "{:.1f}")
    sim.emit("enf_bad_edges", enf_bad)
    sim.emit("power_uw", power * 1e6, "{:.1f}")
    sim.emit("fb_load_ff", np.mean(fb_q) / c.vdd * 1e15, "{:.2f}")
    sim.emit("clk_l_mhz", 1e-6 / np.mean(np.diff(cl)) if len(cl) > 1 else float("nan"), "{:.1f}")


if __name__ == "__main__":
    started = time.time()
    main()
    print(f"wall_s = {time.time() - started:.1f}")
