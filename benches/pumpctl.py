#!/usr/bin/env python3
"""Pump control bench: salatch + two tspc_div4 + pumpctl on transistors, nominal and 20 mismatch seeds, one corner a run.

An ideal FB clock (PULSE, 10 ps edges, 3.2 GHz) clocks the latch and the first divider (its ENF
enables the latch, its Q4 = CKU clocks the second divider, whose Q4 = CLK_L).  The ideal
differential reference at the pins (the corner's swing, common mode and 20-80 % edge) crosses 30 ps
before FB's rising 50 % crossing, so every decision is "late" (Q = 1).  The run starts from all nodes at 0 V
(uic), so the dividers' self-start is part of it.  Sequence, in updates of 4
FB cycles: 2 to start, 7 with FORCE_UP = 1, 3 with FORCE_UP = 0, 5 with PUMP_EN = 0.  During the
last 5 the reference alternates early/late by windows of 4 cycles, so DEC's shift order is checked
on a decision pattern that is not constant.  FORCE_UP and PUMP_EN change 60 ps after a falling FB
edge, as the logic's outputs do (CLK_L changes on falling-edge phases).

One transient holds several copies of the four cells on the one drive: one copy per seed, with
delvtrand (sigma 15 mV) on every transistor of the latch, both dividers and pump control (cell j of
seed s draws from seed 1000*s + j).  The 20 seeds run in four groups of five, one run each (signoff's
seed_group, 1..4): a run's time is set by its largest time step and grows with its copies, so four
runs of five seeds cost about what one run of twenty does and take a quarter as long.  Seed group 0
is the nominal cells alone, with their own VDD and a 0 V probe on FB for power and FB load.

    python3 benches/pumpctl.py [--corner ss_0v665_105c] [--seed-group 0..4]

Nominal figures (group 0): forced_upp (= forced_updates), forced_dnp (0), forced_dec_late (= forced_updates),
free_dnp (= free_updates), free_upp (0), disabled_pulses (0), evals_per_4 (1), dec_errors (0:
captures where DEC0..DEC3 differ from the last four raw decisions), idle_max_mv (highest level of
the output that must stay low), pulse_ps (mean UPP/DNP width at VDD/2), enf_bad_edges (ENF edges
while FB is high: 0), power_uw (VDD power of the four cells), fb_load_ff (charge FB delivers on a
rising edge / VDD), clk_l_mhz.  Over the run's seeds (groups 1-4): the worst seed of each functional figure
(<figure>_seed_min or _seed_max) and the one-shot width's mean, sigma, least and greatest
(pulse_ps_seed_*), and the greatest UP-DOWN width difference within one copy (pulse_updn_ps_seed_max);
each seed's one-shot width as pulse_ps_s<seed>, for the spread over all 20.
"""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mismatch  # noqa: E402
import sim  # noqa: E402

T = 312.5e-12
T0 = 100e-12            # FB rising 50 % crossing of cycle 0
TR = 10e-12             # FB edges, 0-100 %
LEAD = 30e-12           # reference crossing before FB's crossing (late decisions)
START, NA, NB, NC = 2, 7, 3, 5          # updates in each phase (NB: three free updates show the DOWN pulses back)
EARLY_C = [1, 0, 1, 1, 0]               # phase C windows: 1 = reference 30 ps after FB (early)
# Integration: gear with steps of at most 3 ps. Trapezoidal needs 1.5 ps: at 2-4 ps it stops at the
# dividers' internal nodes in the first 5 ns, damped (xmu 0.4) as well, and gear stops at 5 ps. Gear at
# 3 ps takes about 45 % of the time of trapezoidal at 1.5 ps, gives the same counts in every copy, reads
# the one-shot 0.7 ps (tt) to 1.5 ps (ff) longer and the idle levels lower (22 against 29 mV worst at
# ff), as a damped method does (seeds 6-10 at tt and ff, by hand). A run that stops runs again with
# trapezoidal at 1.5 ps.
METHOD, TMAX = "gear", 3e-12
FALLBACK_METHOD, FALLBACK_TMAX = "trap", 1.5e-12
GROUPS = 4               # seed groups of one run each under signoff
CELLS = ("salatch", "tspc_div4", "pumpctl")
NODES = ("q", "done", "enf", "upp", "dnp", "dec0", "dec1", "dec2", "dec3", "clk_l")
NCYC = 4 * (START + NA + NB + NC)
C_A, C_B, C_C = 4*START, 4*(START + NA), 4*(START + NA + NB)     # first cycle of each phase
TA, TB, TC, TE = (T0 + k*T - T/2 for k in (C_A, C_B, C_C, NCYC))
T_FU = T0 + (C_B - 1)*T + T/2 + 60e-12     # FORCE_UP 1 -> 0
T_PE = T0 + (C_C - 1)*T + T/2 + 60e-12     # PUMP_EN 1 -> 0


# MEASUREMENT
def edges(t, v, level, rising=True):
    s = v > level
    i = np.where(~s[:-1] & s[1:])[0] if rising else np.where(s[:-1] & ~s[1:])[0]
    return t[i] + (level - v[i]) * (t[i+1] - t[i]) / (v[i+1] - v[i])


def widths(t, v, level):
    """Pulse widths at `level` of every pulse that starts in phase A or later."""
    rise, fall = edges(t, v, level), edges(t, v, level, False)
    return [fall[fall > r][0] - r for r in rise[rise >= TA] if np.any(fall > r)]


def copy_figures(t, fb, w, vdd):
    """Functional figures of one copy from its waves `w` ({node: array} for NODES) on the time grid t."""
    missing = [n for n in NODES if n not in w]
    if missing:
        raise KeyError(f"no wave for {missing}")
    h = vdd / 2
    inside = lambda x, lo, hi: int(np.sum((x >= lo) & (x < hi)))
    at = lambda name, x: w[name][np.searchsorted(t, x)] > h
    done_r = edges(t, w["done"], h)
    up_r, dn_r = edges(t, w["upp"], h), edges(t, w["dnp"], h)
    enf_r = edges(t, w["enf"], h)

    # raw decisions: Q just before the falling FB edge of each evaluation
    evals = [x for x in done_r if x >= TA]
    dec_raw = [at("q", T0 + np.floor((x - T0)/T + 0.5)*T + 0.45*T) for x in evals]
    forced = [x for x in evals if x < TB]
    forced_late = 0
    for x in forced:
        nxt = enf_r[enf_r > x]
        forced_late += bool(len(nxt) and at("dec0", nxt[0] + 150e-12))
    dec_errors = 0
    for i in range(3, len(evals)):
        nxt = enf_r[enf_r > evals[i]]
        if len(nxt) and nxt[0] + 150e-12 < TE:
            got = [at(f"dec{j}", nxt[0] + 150e-12) for j in range(4)]
            dec_errors += got != [dec_raw[i - j] for j in range(4)]
    up_w, dn_w = widths(t, w["upp"], h), widths(t, w["dnp"], h)

    # Idle levels are read from the control change on. A divider that starts in its last phase puts the
    # phase's last pulse so late that its tail crosses TB or TC, though it is counted in its own phase.
    idle = max(w["dnp"][(t >= TA) & (t < TB)].max(), w["upp"][(t >= T_FU) & (t < TC)].max(),
               w["upp"][(t >= T_PE) & (t < TE)].max(), w["dnp"][(t >= T_PE) & (t < TE)].max())

    # ENF may change only while FB is low
    fb_hi = lambda x: fb[np.searchsorted(t, x)] > h
    enf_bad = sum(fb_hi(x) for x in np.concatenate([enf_r, edges(t, w["enf"], h, False)]) if x >= TA)
    cl = edges(t, w["clk_l"], h)
    cl = cl[cl >= TA]
    return {
        "forced_updates": len(forced),
        "forced_upp": inside(up_r, TA, TB),
        "forced_dnp": inside(dn_r, TA, TB),
        "forced_dec_late": forced_late,
        "free_updates": inside(done_r, TB, TC),
        "free_dnp": inside(dn_r, TB, TC),
        "free_upp": inside(up_r, TB, TC),
        "disabled_pulses": inside(up_r, TC, TE) + inside(dn_r, TC, TE),
        "evals_per_4": len(evals) / ((TE - TA) / T / 4),
        "eval_phase": int(np.floor((evals[0] - T0)/T + 0.5)) % 4 if evals else -1,
        "dec_errors": dec_errors,
        "idle_max_mv": idle * 1e3,
        "pulse_ps": np.mean(up_w + dn_w) * 1e12 if up_w + dn_w else float("nan"),
        "pulse_up_ps": np.mean(up_w) * 1e12 if up_w else float("nan"),
        "pulse_dn_ps": np.mean(dn_w) * 1e12 if dn_w else float("nan"),
        "enf_bad_edges": enf_bad,
        "clk_l_mhz": 1e-6 / np.mean(np.diff(cl)) if len(cl) > 1 else float("nan"),
    }


SEED_WORST = (    # figure, the worst end over seeds
    ("forced_updates", "min"), ("forced_upp", "min"), ("forced_upp", "max"), ("forced_dnp", "max"),
    ("forced_dec_late", "min"), ("free_updates", "min"), ("free_dnp", "min"), ("free_dnp", "max"),
    ("free_upp", "max"), ("disabled_pulses", "max"), ("evals_per_4", "min"), ("evals_per_4", "max"),
    ("dec_errors", "max"), ("idle_max_mv", "max"), ("enf_bad_edges", "max"), ("clk_l_mhz", "min"),
    ("clk_l_mhz", "max"),
)


def seed_group(group):
    """The seeds of a seed group: 1..GROUPS take five each in order, 0 (the nominal cells) none."""
    seeds = list(mismatch.SEEDS)
    if group == 0:
        return []
    if not 1 <= group <= GROUPS:
        raise ValueError(f"seed group {group} is not 0..{GROUPS}")
    size = len(seeds) // GROUPS
    return seeds[(group - 1) * size:group * size]


def seed_summary(per_seed, count=len(mismatch.SEEDS)):
    """Worst seed of each functional figure and the one-shot width's spread over the seeds."""
    if len(per_seed) != count:
        raise ValueError(f"{len(per_seed)} seeds measured, {count} expected")
    out = {}
    for name, end in SEED_WORST:
        values = [f[name] for f in per_seed]
        if not all(np.isfinite(values)):
            raise ValueError(f"{name} not measured in every seed")
        out[f"{name}_seed_{end}"] = min(values) if end == "min" else max(values)
    pulse = np.array([f["pulse_ps"] for f in per_seed])
    updn = np.array([abs(f["pulse_up_ps"] - f["pulse_dn_ps"]) for f in per_seed])
    if not (np.all(np.isfinite(pulse)) and np.all(np.isfinite(updn))):
        raise ValueError("a seed has no UP or no DOWN pulse to measure")
    out.update(pulse_ps_mean=pulse.mean(), pulse_ps_sigma=pulse.std(ddof=1), pulse_ps_seed_min=pulse.min(),
               pulse_ps_seed_max=pulse.max(), pulse_updn_ps_seed_max=updn.max())
    return out


def read_waves(path, copies):
    """Time, FB, the nominal copy's currents and {copy: {node: array}} from the run's wrdata file."""
    path = Path(path)
    with open(path) as f:
        head = [h.lower() for h in f.readline().split()]
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if len(head) < 2 or data.shape[1] != len(head):
        raise ValueError(f"{path}: rows do not match the header")
    col = {h: data[:, i] for i, h in enumerate(head)}

    def get(name):
        if name not in col:
            raise ValueError(f"{path}: no column {name}")
        return col[name]
    waves = {tag: {n: get(f"v({n}_{tag})") for n in NODES} for tag in copies}
    return data[:, 0], get("v(fb)"), get("i(vddn)"), get("i(vfbn)"), waves


# DECK
def copy_tags(seeds, nominal=True):
    return ["n"] * nominal + [f"s{s}" for s in seeds]


def mismatch_cells(text, seeds):
    """The seeds' copies of the four cell instances: {seed: (latch, divider 1, divider 2, pumpctl)} and the text."""
    parts, names = [], {}
    for s in seeds:
        names[s] = (f"salatch_s{s}", f"tspc_div4_s{s}a", f"tspc_div4_s{s}b", f"pumpctl_s{s}")
        for j, (cell, name) in enumerate(zip(("salatch", "tspc_div4", "tspc_div4", "pumpctl"), names[s])):
            parts.append(mismatch.mismatch_copy(text, cell, name, 1000*s + j)[0])
    return names, "\n".join(parts) + "\n"


def instances(tag, names, fb="fb", vdd="vdd"):
    latch, div1, div2, ctl = names
    x = f"_{tag}"
    return f"""XD1{x} {fb} cku{x} ckub{x} enf{x} {vdd} 0 {div1}
XD2{x} cku{x} clk_l{x} clk_lb{x} enf2{x} {vdd} 0 {div2}
XL{x} refp refn {fb} enf{x} q{x} qb{x} done{x} {vdd} 0 {latch}
XP{x} q{x} done{x} enf{x} force_up pump_en upp{x} dnp{x} dec0{x} dec1{x} dec2{x} dec3{x} {vdd} 0 {ctl}
CUP{x} upp{x} 0 0.5f
CDN{x} dnp{x} 0 0.5f
CD0{x} dec0{x} 0 0.3f
CD1{x} dec1{x} 0 0.3f
CD2{x} dec2{x} 0 0.3f
CD3{x} dec3{x} 0 0.3f
CCL{x} clk_l{x} 0 1f
CWK{x} cku{x} 0 {{cwire*cfac}}
CWKB{x} ckub{x} 0 {{cwire*cfac}}
CWE{x} enf{x} 0 {{cwire*cfac}}
CWE2{x} enf2{x} 0 {{cwire*cfac}}
CWLB{x} clk_lb{x} 0 {{cwire*cfac}}
CWQ{x} q{x} 0 {{cwire*cfac}}
CWQB{x} qb{x} 0 {{cwire*cfac}}
CWD{x} done{x} 0 {{cwire*cfac}}
"""


def deck(c, folder, seeds, nominal=True, method=METHOD, tmax=TMAX):
    vcm, vpp, t2080 = c.params["ref_vcm"], c.params["ref_vpp"], c.params["ref_t2080"]
    tedge = t2080 / 0.6
    refp, refn = [(0, vcm - vpp/2)], [(0, vcm + vpp/2)]
    for k in range(NCYC):
        early = k >= C_C and EARLY_C[(k - C_C)//4]
        tc = T0 + k*T + (LEAD if early else -LEAD)
        for t, s in ((tc - tedge/2, -1), (tc + tedge/2, 1), (tc + T/2 - tedge/2, 1), (tc + T/2 + tedge/2, -1)):
            refp.append((t, vcm + s*vpp/2))
            refn.append((t, vcm - s*vpp/2))
    pwl = lambda pts: " ".join(f"{t*1e12:.4f}p {v:.5f}" for t, v in pts)
    step = lambda t1: f"PWL(0 {{vdd}} {t1*1e12:.3f}p {{vdd}} {t1*1e12 + 10:.3f}p 0)"
    tstop = T0 + NCYC*T

    names, copies_text = mismatch_cells(sim.netlist_text(CELLS), seeds)
    (Path(folder) / "mismatch.spice").write_text(copies_text)
    body = instances("n", ("salatch", "tspc_div4", "tspc_div4", "pumpctl"), fb="fb_n", vdd="vdd_n") if nominal else ""
    body += "".join(instances(f"s{s}", names[s]) for s in names)
    probes = " ".join(f"v({n}_{tag})" for tag in copy_tags(seeds, nominal) for n in NODES)
    return f"""pump control bench, {c.name}
{c.header()}{sim.cells_include(folder, list(CELLS))}.include "{Path(folder) / "mismatch.spice"}"
VDD vdd 0 {{vdd}}
VDDN vdd_n 0 {{vdd}}
VFB fb 0 PULSE(0 {{vdd}} {(T0 - TR/2)*1e12:.4f}p {TR*1e12}p {TR*1e12}p {(T/2 - TR)*1e12:.4f}p {T*1e12}p)
VFBN fb_n fb 0
VP refp 0 PWL({pwl(refp)})
VN refn 0 PWL({pwl(refn)})
VFU force_up 0 {step(T_FU)}
VPE pump_en 0 {step(T_PE)}
* copies; loads: pump switch gates, logic inputs, and the core level's wire load on each net it owns
{body}
* the dividers hold state on dynamic nodes and form loops with no DC solution: start from 0 V
.option method={method}
.tran 0.5p {tstop*1e12:.1f}p 0 {tmax*1e12:g}p uic
* keep only the probes
.save v(fb) i(vddn) i(vfbn) {probes}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {folder}/pc.dat v(fb) i(vddn) i(vfbn) {probes}
.endc
"""


def simulate(c, folder, seeds, nominal):
    """The run at METHOD and TMAX; if ngspice stops, once more at FALLBACK_METHOD and FALLBACK_TMAX."""
    sim.ngspice_first(folder, [
        ("run", deck(c, folder, seeds, nominal), ""),
        ("run_again", lambda: deck(c, folder, seeds, nominal, FALLBACK_METHOD, FALLBACK_TMAX),
         f"with {FALLBACK_METHOD} and steps of at most {FALLBACK_TMAX * 1e12:g} ps")])


# MAIN
def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--seed-group", type=int, default=None,
                    help="0: the nominal cells (default by hand); 1..4: five seeds each")
    a = ap.parse_args()
    c = sim.Corner(a.corner)
    group = a.seed_group if a.seed_group is not None else int(c.env("seed_group", 0))
    seeds = seed_group(group)
    nominal = group == 0
    folder = sim.run_folder(f"detector-pumpctl-{c.name}-g{group}")
    print(f"# pumpctl bench at {c.name}, {c.vdd:g} V, {c.temp:g} C, seed group {group}: "
          + ("the nominal cells" if nominal else f"seeds {seeds[0]}..{seeds[-1]}; mismatch: delvtrand sigma "
             f"{mismatch.SIGMA_VT * 1e3:g} mV on every transistor of salatch, both tspc_div4 and pumpctl"))
    simulate(c, folder, seeds, nominal)
    tags = copy_tags(seeds, nominal)
    t, fb, idd, ifb, waves = read_waves(folder / "pc.dat", tags)
    figures = {tag: copy_figures(t, fb, waves[tag], c.vdd) for tag in tags}
    for s in seeds:
        f = figures[f"s{s}"]
        print(f"# seed {s}: upp {f['forced_upp']}/{f['free_upp']}, dnp {f['forced_dnp']}/{f['free_dnp']}, "
              f"dec late {f['forced_dec_late']}, dec errors {f['dec_errors']}, disabled {f['disabled_pulses']}, "
              f"evals/4 {f['evals_per_4']:.3f} in phase {f['eval_phase']}, pulse {f['pulse_up_ps']:.1f}/{f['pulse_dn_ps']:.1f} ps, "
              f"idle {f['idle_max_mv']:.1f} mV, clk_l {f['clk_l_mhz']:.1f} MHz")

    if nominal:
        # supply power of the nominal cells (phases A to C) and the charge FB delivers on its rising edges
        win = (t >= TA) & (t < TE)
        power = -np.trapezoid(idd[win], t[win]) / (t[win][-1] - t[win][0]) * c.vdd
        fb_q = []
        for k in range(C_A, NCYC):
            e = (t >= T0 + k*T - T/4) & (t < T0 + k*T + T/4)
            fb_q.append(-np.trapezoid(ifb[e], t[e]))
        f = figures["n"]
        for name in ("forced_updates", "forced_upp", "forced_dnp", "forced_dec_late", "free_updates", "free_dnp",
                     "free_upp", "disabled_pulses", "evals_per_4", "dec_errors"):
            sim.emit(name, f[name])
        sim.emit("idle_max_mv", f["idle_max_mv"], "{:.1f}")
        sim.emit("pulse_ps", f["pulse_ps"], "{:.1f}")
        sim.emit("enf_bad_edges", f["enf_bad_edges"])
        sim.emit("power_uw", power * 1e6, "{:.1f}")
        sim.emit("fb_load_ff", np.mean(fb_q) / c.vdd * 1e15, "{:.2f}")
        sim.emit("clk_l_mhz", f["clk_l_mhz"], "{:.1f}")
        return
    for name, value in seed_summary([figures[f"s{s}"] for s in seeds], len(seeds)).items():
        sim.emit(name, value, "{:.1f}" if "_ps" in name or "_mv" in name or "_mhz" in name else "{:.4g}")
    for s in seeds:
        sim.emit(f"pulse_ps_s{s}", figures[f"s{s}"]["pulse_ps"], "{:.2f}")


if __name__ == "__main__":
    started = time.time()
    main()
    sim.emit_times(started)
