#!/usr/bin/env python3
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
# Updates of 4 FB cycles in each phase: start, FORCE_UP, free, PUMP_EN = 0. The run's cost follows its
# length at the 3 ps cap, so each phase is as short as its check allows: one update for the dividers to
# self-start from 0 V (the nominal first divider's first ENF comes at 2.6 cycles), seven forced updates
# (case S3), one free update to show the DOWN pulse back, and three disabled ones whose early, late,
# early pattern checks DEC's shift order.
START, NA, NB, NC = 1, 7, 1, 3
EARLY_C = [1, 0, 1]                     # 1 = reference 30 ps after FB (early)
# Integration: gear with steps of at most 3 ps. Trapezoidal needs 1.5 ps: at 2-4 ps it stops at the
# dividers' internal nodes in the first 5 ns, damped (xmu 0.4) as well, and gear stops at 5 ps. Gear at
# 3 ps takes about 45 % of the time of trapezoidal at 1.5 ps, gives the same counts in every copy, reads
# the one-shot 0.7 ps (tt) to 1.5 ps (ff) longer and the idle levels lower (22 against 29 mV worst at
# ff), as a damped method does (seeds 6-10 at tt and ff, by hand). A run that stops runs again with
# trapezoidal at 1.5 ps.
# KLU solves the same points about 6 % faster here (nominal cells at tt, twice each way).
METHOD, TMAX = "gear", 3e-12
FALLBACK_METHOD, FALLBACK_TMAX = "trap", 1.5e-12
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


def copy_seed(seed):
    """The seed of a run's copy: 0 for the nominal cells, else one of the fixed seeds."""
    if seed != 0 and seed not in mismatch.SEEDS:
        raise ValueError(f"mismatch seed {seed} is not 0 or {mismatch.SEEDS[0]}..{mismatch.SEEDS[-1]}")
    return seed


def seed_summary(per_seed, count):
    """Worst seed of each functional figure and of the one-shot width, over the run's seeds."""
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
    out.update(pulse_ps_seed_min=pulse.min(), pulse_ps_seed_max=pulse.max(), pulse_updn_ps_seed_max=updn.max())
    return out


def read_waves(path, copies):
    """Time, FB, the supply and FB probe currents and {copy: {node: array}} from the run's wrdata file."""
    t, col = sim.read_wrdata(path)

    def get(name):
        if name not in col:
            raise ValueError(f"{path}: no column {name}")
        return col[name]
    waves = {tag: {n: get(f"v({n}_{tag})") for n in NODES} for tag in copies}
    return t, get("v(fb)"), get("i(vddn)"), get("i(vfbn)"), waves


# DECK
def copy_tag(seed):
    return f"s{seed}" if seed else "n"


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
XL{x} refp{x} refn{x} {fb} enf{x} q{x} qb{x} done{x} {vdd} 0 {latch}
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


def deck(c, folder, seed, method=METHOD, tmax=TMAX):
    vcm, vpp, t2080 = c.params["ref_vcm"], c.params["ref_vpp"], c.params["ref_t2080"]
    tedge = t2080 / 0.6
    refp, refn = [(0, vcm - vpp/2)], [(0, vcm + vpp/2)]
    for k in range(NCYC):
        early = k >= C_C and EARLY_C[(k - C_C)//4]
        tc = T0 + k*T + (LEAD if early else -LEAD)
        for t, s in ((tc - tedge/2, -1), (tc + tedge/2, 1), (tc + T/2 - tedge/2, 1), (tc + T/2 + tedge/2, -1)):
            refp.append((t, vcm + s*vpp/2))
            refn.append((t, vcm - s*vpp/2))
    pwl = lambda pts: "PWL(" + " ".join(f"{t*1e12:.4f}p {v:.5f}" for t, v in pts) + ")"
    step = lambda t1: f"PWL(0 {{vdd}} {t1*1e12:.3f}p {{vdd}} {t1*1e12 + 10:.3f}p 0)"
    tstop = T0 + NCYC*T

    tag = copy_tag(copy_seed(seed))
    if seed:
        names, copies_text = mismatch_cells(sim.netlist_text(CELLS), [seed])
        names = names[seed]
    else:
        names, copies_text = ("salatch", "tspc_div4", "tspc_div4", "pumpctl"), ""
    (Path(folder) / "mismatch.spice").write_text(copies_text)
    probes = " ".join(f"v({n}_{tag})" for n in NODES)
    return f"""pump control bench, {c.name}
{c.header()}{sim.cells_include(folder, list(CELLS))}.include "{Path(folder) / "mismatch.spice"}"
VDDN vdd_n 0 {{vdd}}
VFB fb 0 PULSE(0 {{vdd}} {(T0 - TR/2)*1e12:.4f}p {TR*1e12}p {TR*1e12}p {(T/2 - TR)*1e12:.4f}p {T*1e12}p)
VFBN fb_n fb 0
{sim.reference(pwl(refp), pwl(refn), pins=((f"refp_{tag}", f"refn_{tag}"),))}VFU force_up 0 {step(T_FU)}
VPE pump_en 0 {step(T_PE)}
* loads: pump switch gates, logic inputs, and the core level's wire load on each net it owns
{instances(tag, names, fb="fb_n", vdd="vdd_n")}
* the dividers hold state on dynamic nodes and form loops with no DC solution: start from 0 V
.option method={method} klu
.tran 0.5p {tstop*1e12:.1f}p 0 {tmax*1e12:g}p uic
.save v(fb) i(vddn) i(vfbn) {probes}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {folder}/pc.dat v(fb) i(vddn) i(vfbn) {probes}
.endc
"""


def simulate(c, folder, seed):
    """The run at METHOD and TMAX; if ngspice stops, once more at FALLBACK_METHOD and FALLBACK_TMAX."""
    sim.ngspice_first(folder, [
        ("run", deck(c, folder, seed), ""),
        ("run_again", lambda: deck(c, folder, seed, FALLBACK_METHOD, FALLBACK_TMAX),
         f"with {FALLBACK_METHOD} and steps of at most {FALLBACK_TMAX * 1e12:g} ps")])


# MAIN
def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--mismatch-seed", type=int, default=None, help="0: the nominal cells (default by hand); 1..20")
    a = ap.parse_args()
    c = sim.Corner(a.corner)
    seed = copy_seed(a.mismatch_seed if a.mismatch_seed is not None else int(c.env("mismatch_seed", 0)))
    tag = copy_tag(seed)
    folder = sim.run_folder(f"pumpctl-{c.name}-{tag}")
    print(f"# pumpctl bench at {c.name}, {c.vdd:g} V, {c.temp:g} C: "
          + (f"seed {seed}, delvtrand sigma {mismatch.SIGMA_VT * 1e3:g} mV on every transistor of salatch, both "
             "tspc_div4 and pumpctl" if seed else "the nominal cells"))
    simulate(c, folder, seed)
    t, fb, idd, ifb, waves = read_waves(folder / "pc.dat", [tag])
    f = copy_figures(t, fb, waves[tag], c.vdd)
    print(f"# upp {f['forced_upp']}/{f['free_upp']}, dnp {f['forced_dnp']}/{f['free_dnp']}, "
          f"dec late {f['forced_dec_late']}, dec errors {f['dec_errors']}, disabled {f['disabled_pulses']}, "
          f"evals/4 {f['evals_per_4']:.3f} in phase {f['eval_phase']}, pulse {f['pulse_up_ps']:.1f}/{f['pulse_dn_ps']:.1f} ps, "
          f"idle {f['idle_max_mv']:.1f} mV, clk_l {f['clk_l_mhz']:.1f} MHz")

    if seed:
        for name, value in seed_summary([f], 1).items():
            sim.emit(name, value, "{:.1f}" if "_ps" in name or "_mv" in name or "_mhz" in name else "{:.4g}")
        sim.emit(f"pulse_ps_s{seed}", f["pulse_ps"], "{:.2f}")
        return

    # power of the nominal cells (phases A to C) and the charge FB delivers on its rising edges
    win = (t >= TA) & (t < TE)
    power = -np.trapezoid(idd[win], t[win]) / (t[win][-1] - t[win][0]) * c.vdd
    fb_q = []
    for k in range(C_A, NCYC):
        e = (t >= T0 + k*T - T/4) & (t < T0 + k*T + T/4)
        fb_q.append(-np.trapezoid(ifb[e], t[e]))
    for name in ("forced_updates", "forced_upp", "forced_dnp", "forced_dec_late", "free_updates", "free_dnp",
                 "free_upp", "disabled_pulses", "evals_per_4", "dec_errors"):
        sim.emit(name, f[name])
    sim.emit("idle_max_mv", f["idle_max_mv"], "{:.1f}")
    sim.emit("pulse_ps", f["pulse_ps"], "{:.1f}")
    sim.emit("enf_bad_edges", f["enf_bad_edges"])
    sim.emit("power_uw", power * 1e6, "{:.1f}")
    sim.emit("fb_load_ff", np.mean(fb_q) / c.vdd * 1e15, "{:.2f}")
    sim.emit("clk_l_mhz", f["clk_l_mhz"], "{:.1f}")


if __name__ == "__main__":
    started = time.time()
    main()
    sim.emit_times(started)
