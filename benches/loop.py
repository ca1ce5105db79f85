#!/usr/bin/env python3
"""Bench `loop`: the whole deskew loop on transistors, with the logic's core in it through d_cosim.

The preset band and VPRE come from preset.pick (the search rule on a short forward-path run), VPRE about
START_PS short of the lock point. The core (rtl/dll_ctrl.sv in benches/cosim/dll_ctrl_loop.sv) is held in
reset while the pump presets VCTRL to VPRE; it then starts in relock mode, straight into TRACK with the
preset band, and drops TURBO, declares LOCKED and watches for loss of lock on its own. It is clocked by
the transistor CLK_L and reads DEC0..DEC3 and CLHI/CLLO. The run stops a fixed number of CLK_L cycles
after LOCKED, or after MAX_UPDATES updates. The time step is at most T/200 of the run's own reference.

Figures: lock_update (updates from reset release to LOCKED), lock_held (LOCKED rose and stayed, LOL never
set), lock_update_count (the bench's own 6-in-16 reversal count, a cross-check), and over the locked
window (from SETTLE updates after LOCKED): static_error_ps, dither_pp_ps, power_mw, reversals_16,
evals_per_4, step_fine_ps, edge_far_ps. The locked figures are printed only where at least MIN_LOCKED
updates followed; otherwise their rows fail.

Run by hand:  python3 benches/loop.py [--fref 3.2e9] [--corner tt_0v70_25c] [--temp T] [--band B --vpre V]
              [--seed S] [--supply-step MV]
(--seed: every transistor of every instance with its own delvtrand draw, from the nominal preset).
--supply-step moves VDD and VPRE by MV over STEP_RAMP, STEP_AFTER updates after LOCKED, and the clamp taps
to the vpre cell's own levels at the new supply (--hold-taps keeps them where they were). The run goes on
STEP_WATCH updates after the step and prints step_* figures in place of the locked-window ones.
"""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mismatch  # noqa: E402
import preset  # noqa: E402
import pump  # noqa: E402
import pumpmeas  # noqa: E402
import sim  # noqa: E402

MAX_UPDATES = 80        # updates after reset release, at most (architecture §5)
START_PS = 15.0         # VPRE this far short of the lock point: a few turbo steps from it
STOP_AFTER = 7          # CLK_L cycles (4 updates each) after LOCKED before the run stops
SETTLE = 3              # fine updates after LOCKED before the locked window opens
MIN_LOCKED = 24         # locked updates the run must show before its locked figures are printed
STEPS_PER_CYCLE = 200   # largest time step: T/200 of the run's reference, edges are timed
T_RELEASE = 6e-9        # reset held 6 ns: the pump's preset settles VCTRL to VPRE, bias and dividers start
R_LOGIC = 2e3           # output resistance of the logic's drivers
C_PIN = 0.5e-15         # input pin of the logic
R_VPRE = 2e3            # VPRE source (in the product the vpre cell)
R_TAP = 100e3           # VHI and VLO sources: about the string's Thevenin resistance, gates only
STEP_AFTER = 8         # updates after LOCKED before the supply step starts
STEP_WATCH = 24        # updates after the step before the run stops
STEP_RAMP = 1e-9
COSIM = sim.ROOT / "benches" / "cosim" / "dll_ctrl_loop.sv"
BEHAV = sim.ROOT / "aids" / "behav"
CELLS = ["rx", "dstage", "rbias", "cp", "salatch", "tspc_div4", "pumpctl", "d2s", "clkbuf", "vpre"]
RTL = sim.ROOT / "rtl" / "dll_ctrl.sv"


# MEASUREMENT

def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation), rising or falling."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def wrap(x, period):
    """x folded into [-period/2, period/2)."""
    return (np.asarray(x, float) + period / 2) % period - period / 2


def phase_errors(far_edges, ref_edges, period):
    """Far-end edge minus the nearest reference edge, wrapped to +-period/2."""
    ref_edges = np.asarray(ref_edges, float)
    if not len(ref_edges):
        raise ValueError("no reference edges")
    near = ref_edges[np.abs(np.asarray(far_edges, float)[:, None] - ref_edges[None, :]).argmin(axis=1)]
    return wrap(np.asarray(far_edges, float) - near, period)


def rise_times(t, v, low, high):
    """Low-to-high crossing times of each rising edge. Every high crossing must follow its own low crossing;
    an edge out of order (a high crossing with no low one since the last edge) raises."""
    lows, highs = crossings(t, v, low), crossings(t, v, high)
    out, last = [], -np.inf
    for h in highs:
        before = lows[(lows < h) & (lows > last)]
        if not len(before):
            raise ValueError(f"rising edge at {h:.6g} s has no {low:g} V crossing before it")
        out.append(h - before[-1])
        last = h
    return np.array(out)


def reversals(signs):
    """1 where an update's sign differs from the one before (both non-zero), else 0; first entry 0."""
    s = np.asarray(signs)
    return np.r_[0, (s[1:] * s[:-1] < 0).astype(int)]


def first_lock(signs, need=6, window=16):
    """Index of the first update that closes a window of `window` updates with >= `need` reversals."""
    rev = reversals(signs)
    for n in range(window - 1, len(rev)):
        if rev[n - window + 2:n + 1].sum() >= need:
            return n
    return None


def longest_run(signs):
    """Most consecutive updates of one (non-zero) sign."""
    best = run = 0
    last = 0
    for s in signs:
        run = run + 1 if s == last and s != 0 else (1 if s != 0 else 0)
        last = s
        best = max(best, run)
    return best


def fewest_reversals(signs, window=16):
    """Fewest reversals in any `window` consecutive updates (reversals between them: window - 1 pairs)."""
    rev = reversals(signs)
    if len(rev) < window:
        raise ValueError(f"{len(rev)} updates, fewer than {window}")
    return min(rev[k + 1:k + window].sum() for k in range(len(rev) - window + 1))


def pulse_signs(t, done_edges, upp, dnp, period, vdd):
    """Sign of the pump pulse that each evaluation started: +1 up, -1 down, 0 none."""
    signs = []
    for td in done_edges:
        w = (t >= td - period / 4) & (t <= td + period)
        up, dn = np.trapezoid(upp[w], t[w]), np.trapezoid(dnp[w], t[w])
        floor = 10e-12 * vdd                       # a pulse is at least 10 ps at full swing; glitches are not
        signs.append(0 if max(up, dn) < floor else 1 if up > dn else -1)
    return np.array(signs)


# DECK

def cells_text(folder, behav):
    """The cells for this run: signoff's netlist (all transistors), or build/netlist with some swapped."""
    if not behav:
        return sim.cells_include(folder, merge=True)
    if "SIGNOFF_NETLIST" in os.environ:
        sys.exit("behavioural blocks are for hand runs only")
    return sim.write_cells(folder, [(BEHAV / f"{c}.spice").read_text() if c in behav else
                                    sim.cell_text(sim.ROOT / "build" / "netlist" / f"{c}.spice") for c in CELLS], merge=True)


def clamp_taps(corner, folder, seed=None, name="taps"):
    """VHI and VLO of the vpre cell at this corner and temperature, from its operating point alone.

    The loop takes the clamp references from sources at these levels, as it takes VPRE from its own
    source: the cell's VPRE output is the low preset, which relock mode never uses. With `seed`, the cell
    is drawn as in seeded_core."""
    cell, cells = "vpre", sim.cells_include(folder, ["vpre"])
    if seed is not None:
        cell = f"vpre_s{seed}"
        (Path(folder) / "vpre_seeded.spice").write_text(
            mismatch.mismatch_copy(sim.netlist_text(["vpre"]), "vpre", cell, 1000 * seed + 200)[0] + "\n")
        cells += f'.include "{Path(folder) / "vpre_seeded.spice"}"\n'
    found = pump.vpre_levels(corner, folder, cells, cell, name)
    vhi, vlo = found["VHI"], found["VLO"]
    if not 0 < vlo < vhi < corner.vdd:
        sys.exit(f"clamp taps out of order: VLO {vlo:.4f} V, VHI {vhi:.4f} V")
    return vhi, vlo


def seeded_core(folder, netdir, seed):
    """The core with every transistor of every instance drawn on its own (mismatch.core_copy): its
    .include lines and subckt name."""
    netdir = Path(netdir)
    text, name = mismatch.core_copy(sim.netlist_text(CELLS), (netdir / "vcdl.spice").read_text(),
                                    (netdir / "dll_core.spice").read_text(), seed)
    (Path(folder) / "core_seeded.spice").write_text(text)
    return f'.include "{netdir}/spine.spice"\n.include "{Path(folder) / "core_seeded.spice"}"\n', name


def compile_core(folder, band, stop_after=STOP_AFTER):
    """The logic's core with its wrapper, compiled for d_cosim in the run folder."""
    out = Path(folder) / "core.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(out), "-s", "dll_ctrl_loop", f"-Pdll_ctrl_loop.NBANDS={pumpmeas.BANDS}",
           f"-Pdll_ctrl_loop.BAND={band}", f"-Pdll_ctrl_loop.STOP_AFTER={stop_after}", str(COSIM), str(RTL)]
    done = subprocess.run(cmd, capture_output=True, text=True)
    if done.returncode != 0 or not out.exists():
        sys.exit(f"iverilog failed: {done.stderr.strip()[:400]}")
    return out


def deck(corner, fref, vpre, taps, cells, netdir, vvp, core=None, updates=MAX_UPDATES):
    """The loop's deck; `core` = (include lines, subckt name) replaces netlist's dll_core."""
    core_include, core_name = core or (f'.include "{netdir}/dll_core.spice"\n', "dll_core")
    T = 1.0 / fref
    vdd, p = corner.vdd, corner.params
    vlo, vhi = p["ref_vcm"] - p["ref_vpp"] / 2, p["ref_vcm"] + p["ref_vpp"] / 2
    tr = p["ref_t2080"] / 0.6                     # linear ramp: 20-80 % is 60 % of it
    t_stop = T_RELEASE + (updates + 1.5) * 4 * T
    step = T / STEPS_PER_CYCLE
    lines = [f"b{k}" for k in range(pumpmeas.BANDS - 1)]
    logic_in = "clk_l rst dec3 dec2 dec1 dec0 clhi cllo"
    logic_out = " ".join(f"l{n}" for n in reversed(lines)) + " lturbo lforce lpumpen lpreset locked lol finish"
    driven = (*lines, "turbo", "force", "pumpen", "preset")
    drivers = "\n".join(f"R{n} l{n} {n} {R_LOGIC:g}" for n in driven)
    pins = "\n".join(f"Cpin{k} {n} 0 {C_PIN:g}" for k, n in enumerate(logic_in.split()))
    ref = sim.reference(f"PULSE({vlo} {vhi} {T/4} {tr} {tr} {T/2 - tr} {T})",
                        f"PULSE({vhi} {vlo} {T/4} {tr} {tr} {T/2 - tr} {T})")
    return f"""* loop bench: {corner.name}, fref = {fref:g}, VPRE = {vpre:g} V
{corner.header()}{cells}{core_include}.option method=trap klu
Vdd vdd 0 PWL(0 0 200e-12 {vdd})
{ref}Vvp vpre_src 0 {vpre}
Rvp vpre_src vpre {R_VPRE:g}
Vhi vhi_src 0 {taps[0]:.5f}
Rhi vhi_src vhi {R_TAP:g}
Vlo vlo_src 0 {taps[1]:.5f}
Rlo vlo_src vlo {R_TAP:g}
xdll refp refn far vctrl {' '.join(lines)} turbo force pumpen preset vpre vhi vlo clk_l dec0 dec1 dec2 dec3 clhi cllo vdd 0 {core_name}
* LOGIC CORE
* reset held while the pump presets VCTRL; the bridges' delays are set (their default is 1 ns)
Vrst rst 0 PWL(0 0 {T_RELEASE} 0 {T_RELEASE + 20e-12} {vdd})
abin [{logic_in}] [{' '.join('d_' + n for n in logic_in.split())}] tologic
.model tologic adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12
acore [{' '.join('d_' + n for n in logic_in.split())}] [{' '.join('d_' + n for n in logic_out.split())}] core
.model core d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12
aout [{' '.join('d_' + n for n in logic_out.split())}] [{logic_out}] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=15e-12 t_fall=15e-12
{drivers}
{pins}
* the supply ramps up in 200 ps from 0 V (uic): a power-up, which the dividers must survive
.tran {step} {t_stop} 0 {step} uic
.control
set wr_singlescale
set wr_vecnames
stop when v(finish) > {vdd / 2:g}
run
wrdata loop.dat v(far) v(refp) v(refn) v(xdll.done) v(xdll.upp) v(xdll.dnp) v(vctrl) i(vdd) v(turbo) v(locked) v(lol)
.endc
"""


def with_supply_step(text, corner, fref, dv, vpre, taps, taps_after):
    """The loop deck with VDD, VPRE and the clamp taps stepped together, STEP_AFTER updates after LOCKED rises.

    A timer node charges at 1 V/us while LOCKED is high, so the step lands at a fixed time after LOCKED
    without the bench knowing that time in advance. The taps step to the vpre cell's own levels at the new
    supply, VPRE by dv."""
    at = STEP_AFTER * 4 / fref * 1e6
    edits = [(f"Vdd vdd 0 PWL(0 0 200e-12 {corner.vdd})", f"Vdd vdd vstep PWL(0 0 200e-12 {corner.vdd})"),
             (f"Vvp vpre_src 0 {vpre}", f"Vvp vpre_src vpre_step {vpre}"),
             (f"Vhi vhi_src 0 {taps[0]:.5f}", f"Vhi vhi_src vhi_step {taps[0]:.5f}"),
             (f"Vlo vlo_src 0 {taps[1]:.5f}", f"Vlo vlo_src vlo_step {taps[1]:.5f}"),
             ("wrdata loop.dat ", "wrdata step.dat v(stp) v(xdll.vbp) v(vhi) v(vlo) v(clhi) v(cllo)\nwrdata loop.dat ")]
    for old, new in edits:
        if text.count(old) != 1:
            raise ValueError(f"supply step: '{old}' not found once in the loop deck")
        text = text.replace(old, new)
    step = f"""* SUPPLY STEP
Btmr 0 tmr I = 1e-6 * u(v(locked) - {corner.vdd / 2:g})
Ctmr tmr 0 1e-12
Rtmr tmr 0 1e15
Bstp stp 0 V = min(max((v(tmr) - {at:.6g}) / {STEP_RAMP * 1e6:g}, 0), 1)
Estep vstep 0 stp 0 {dv:g}
Evp vpre_step 0 stp 0 {dv:g}
Ehi vhi_step 0 stp 0 {taps_after[0] - taps[0]:.6g}
Elo vlo_step 0 stp 0 {taps_after[1] - taps[1]:.6g}
"""
    return text.replace("* LOGIC CORE\n", step + "* LOGIC CORE\n", 1)


# ANALYSIS

def analyse(folder, corner, fref):
    T, vdd = 1.0 / fref, corner.vdd
    d = np.loadtxt(Path(folder) / "loop.dat", skiprows=1, ndmin=2)
    if d.shape[1] != 12 or not np.all(np.isfinite(d)):
        raise ValueError("loop.dat: wrong column count or non-finite values")
    t, far, refp, refn, done, upp, dnp, vctrl, idd, turbo, locked, lol = (d[:, k] for k in range(12))
    ref_edges = crossings(t, refp - refn, 0.0)
    far_edges = crossings(t, far, vdd / 2)
    far_edges = far_edges[far_edges > T_RELEASE]
    dones = crossings(t, done, vdd / 2)
    dones = dones[dones > T_RELEASE]
    if len(dones) < 2 or not len(far_edges):
        raise ValueError("no updates after reset release")
    phi = phase_errors(far_edges, ref_edges, T)
    signs = pulse_signs(t, dones, upp, dnp, T, vdd)
    phis = np.array([phi[far_edges <= td][-1] if (far_edges <= td).any() else np.nan for td in dones])
    # the first updates after release have no pump pulse and the line still in band 0 (the core's reset
    # state), so the start is the first update the core drives
    driven = np.nonzero(signs != 0)[0]
    if not len(driven):
        raise ValueError("no pump pulse after reset release")
    out = {"updates": len(signs), "start_error_ps": phis[driven[0]] * 1e12, "first_driven": int(driven[0])}
    span = far_edges[(far_edges > dones[0] - T / 2) & (far_edges < dones[-1] - T / 2)]
    out["evals_per_4"] = 4.0 * (len(dones) - 1) / len(span) if len(span) else 0.0

    run = t > T_RELEASE
    lock_rise = crossings(t[run], locked[run], vdd / 2)
    lock = int(np.sum(dones < lock_rise[0])) if len(lock_rise) else None
    out["lock_update"] = lock if lock is not None else -1
    own = first_lock(signs)
    out["lock_update_count"] = own if own is not None else -1
    after = t > (lock_rise[0] + 50e-12 if len(lock_rise) else t[-1])
    out["lock_held"] = int(lock is not None and after.any() and locked[after].min() > vdd / 2
                           and lol[run].max() < vdd / 2)
    turbo_fall = crossings(t[run], turbo[run], vdd / 2, rising=False)
    out["turbo_off_update"] = int(np.sum(dones < turbo_fall[0])) if len(turbo_fall) else -1

    series = np.c_[np.arange(len(signs)), dones * 1e9, phis * 1e12, signs, np.interp(dones, t, vctrl),
                   np.interp(dones, t, turbo) > vdd / 2, np.interp(dones, t, locked) > vdd / 2]
    if lock is None or len(signs) - (lock + SETTLE) < MIN_LOCKED:
        out["locked_updates"] = max(0, len(signs) - (lock + SETTLE)) if lock is not None else 0
        out["short"] = True
        return out, series
    first = lock + SETTLE
    out["locked_updates"] = len(signs) - first
    t0, t1 = dones[first], dones[-1]
    sel = (far_edges >= t0) & (far_edges <= t1)
    out["static_error_ps"] = phi[sel].mean() * 1e12
    out["dither_pp_ps"] = (phi[sel].max() - phi[sel].min()) * 1e12
    w = (t >= t0) & (t <= t1)
    out["power_mw"] = -np.trapezoid(idd[w], t[w]) / (t1 - t0) * vdd * 1e3
    out["reversals_16"] = fewest_reversals(signs[first:])
    out["longest_run"] = longest_run(signs[first:])
    out["step_fine_ps"] = np.mean(np.abs(np.diff(phis[first:]))) * 1e12
    rises = rise_times(t[w], far[w], 0.2 * vdd, 0.8 * vdd)
    out["edge_far_ps"] = np.mean(rises) * 1e12
    return out, series


def step_figures(folder, corner, fref, dv):
    """Figures of the supply step: far-end error, VCTRL and VBP against the taps, blocked updates and LOL."""
    T = 1.0 / fref
    d = np.loadtxt(Path(folder) / "loop.dat", skiprows=1, ndmin=2)
    t, far, refp, refn, done, upp, dnp, vctrl = (d[:, k] for k in range(8))
    locked, lol = d[:, 10], d[:, 11]
    ts, waves = sim.read_wrdata(Path(folder) / "step.dat")
    stp, vbp, vhi, vlo, clhi, cllo = (np.interp(t, ts, waves[k]) for k in
                                      ("v(stp)", "v(xdll.vbp)", "v(vhi)", "v(vlo)", "v(clhi)", "v(cllo)"))
    moved = np.nonzero(stp > 1e-3)[0]
    if not len(moved):
        return {"step_done": 0}
    t_step = t[moved[0]]
    ref_edges = crossings(t, refp - refn, 0.0)
    far_edges = crossings(t, far, corner.vdd / 2)
    far_edges = far_edges[far_edges > T_RELEASE]
    phi = phase_errors(far_edges, ref_edges, T) * 1e12
    dones = crossings(t, done, corner.vdd / 2)
    dones = dones[dones > t_step]
    signs = pulse_signs(t, dones, upp, dnp, T, corner.vdd)
    high = corner.vdd / 2
    blocked = sum(1 for td, s in zip(dones, signs)
                  if (s < 0 and np.interp(td, t, cllo) > high) or (s > 0 and np.interp(td, t, clhi) > high))

    before = (far_edges > t_step - 4 * 4 * T) & (far_edges <= t_step)
    after = far_edges > t_step
    last = far_edges > t[-1] - 4 * 4 * T
    if not after.any() or not last.any():
        raise ValueError("no far-end edges after the supply step")
    peak = phi[after][np.argmax(np.abs(phi[after]))]
    w = t > t_step
    pre = (t > t_step - 4 * T) & (t <= t_step)
    return {"step_done": 1, "step_mv": dv * 1e3, "step_at_ns": t_step * 1e9, "updates_after_step": len(dones),
            "step_pre_error_ps": phi[before].mean() if before.any() else float("nan"),
            "step_peak_error_ps": peak, "step_final_error_ps": phi[last].mean(),
            "step_vctrl_pre_v": vctrl[pre].mean(), "step_vctrl_final_v": vctrl[-1],
            "step_drop_pre_v": corner.vdd - vctrl[pre].mean(), "step_drop_final_v": corner.vdd + dv - vctrl[-1],
            "step_vbp_final_v": vbp[-1],
            "step_vbp_lo_margin_mv": (vbp[w] - vlo[w]).min() * 1e3,
            "step_vbp_hi_margin_mv": (vhi[w] - vbp[w]).min() * 1e3,
            "step_vbp_lo_final_mv": (vbp[-1] - vlo[-1]) * 1e3, "step_vbp_hi_final_mv": (vhi[-1] - vbp[-1]) * 1e3,
            "step_blocked_updates": blocked, "step_lol": int(lol[w].max() > high),
            "step_locked_at_end": int(locked[-1] > high)}


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner")
    ap.add_argument("--temp", type=float, help="temperature (C) in place of the corner's")
    ap.add_argument("--fref", type=float)
    ap.add_argument("--band", type=int)
    ap.add_argument("--vpre", type=float)
    ap.add_argument("--behav", default="", help="comma-separated cells to take from aids/behav (hand runs)")
    ap.add_argument("--netdir", default=str(sim.ROOT / "netlist"), help="folder of the levels above the cells")
    ap.add_argument("--seed", type=int, help="every transistor of every instance drawn from this fixed seed")
    ap.add_argument("--supply-step", type=float, metavar="MV",
                    help="move the supply by MV (mV) STEP_AFTER updates after LOCKED (case F10)")
    ap.add_argument("--hold-taps", action="store_true", help="with --supply-step: VHI and VLO do not move")
    a = ap.parse_args()
    corner = sim.Corner(a.corner, **({"temp": a.temp} if a.temp is not None else {}))
    fref = a.fref or corner.env("fref", 3.2e9)
    if (a.band is None) != (a.vpre is None):
        sys.exit("give both --band and --vpre, or neither")
    own = a.band is not None and f"-b{a.band}-v{a.vpre:g}"
    behav = [c for c in a.behav.split(",") if c]
    if a.seed is not None and behav:
        sys.exit("a seeded run takes the cells as drawn")
    folder = sim.run_folder(f"loop-{corner.name}" + (f"-t{a.temp:g}" if a.temp is not None else "")
                            + f"-{fref / 1e9:g}g" + (own or "")
                            + ("-behav" if behav else "") + (f"-s{a.seed}" if a.seed is not None else "")
                            + (f"-step{a.supply_step:+g}mv" if a.supply_step is not None else "")
                            + ("-held" if a.hold_taps else ""))
    start = time.time()

    if own:
        band, vpre, lock_v = a.band, a.vpre, float("nan")
    else:
        try:
            band, vpre, lock_v = preset.pick(corner, fref, folder, START_PS)
        except preset.PresetError as e:
            sys.exit(f"no preset: {e}")
    print(f"preset_band = {band}")
    print(f"vpre_v = {vpre:.4f}")
    if own:
        print("# preset given by hand")
    else:
        print(f"lock_v = {lock_v:.4f}")

    taps = clamp_taps(corner, folder, a.seed)
    print(f"vhi_v = {taps[0]:.4f}")
    print(f"vlo_v = {taps[1]:.4f}")
    # The step run stops STEP_WATCH updates after the step, so its core counts more CLK_L cycles
    stepped = a.supply_step is not None
    stop_after = (STEP_AFTER + STEP_WATCH) // 4 if stepped else STOP_AFTER
    updates = MAX_UPDATES + 4 * max(0, stop_after - STOP_AFTER)
    vvp = compile_core(folder, band, stop_after)
    if a.seed is None:
        text = deck(corner, fref, vpre, taps, cells_text(folder, behav), a.netdir, vvp, updates=updates)
    else:
        print(f"# mismatch seed {a.seed}: every transistor of every instance, sigma {mismatch.SIGMA_VT * 1e3:g} mV")
        text = deck(corner, fref, vpre, taps, sim.cells_include(folder, CELLS), a.netdir, vvp,
                    seeded_core(folder, a.netdir, a.seed), updates=updates)
    if stepped:
        dv = a.supply_step * 1e-3
        after = sim.Corner(corner.name, vdd=corner.vdd + dv, temp=corner.temp)
        taps_after = taps if a.hold_taps else clamp_taps(after, folder, a.seed, "taps_after")
        print(f"vhi_after_v = {taps_after[0]:.4f}")
        print(f"vlo_after_v = {taps_after[1]:.4f}")
        text = with_supply_step(text, corner, fref, dv, vpre, taps, taps_after)
    sim.ngspice(folder, text, "loop")
    out, series = analyse(folder, corner, fref)
    np.savetxt(Path(folder) / "updates.csv", series, delimiter=",",
               header="update,t_ns,error_ps,sign,vctrl_v,turbo,locked", fmt="%.6g")
    for key in ("updates", "start_error_ps", "lock_update", "lock_update_count", "turbo_off_update",
                "locked_updates"):
        print(f"{key} = {out[key]:.4g}")
    print(f"lock_held = {out['lock_held']}")
    if stepped:
        for key, value in step_figures(folder, corner, fref, dv).items():
            print(f"{key} = {value:.4g}")
        print("# locked-window figures left out: the window holds the supply step")
        sim.emit_times(start)
        return
    if out.get("short"):  # no locked window: the locked figures are not printed, so their rows fail
        sim.emit_times(start)
        return
    for key in ("static_error_ps", "dither_pp_ps", "power_mw", "reversals_16", "evals_per_4", "step_fine_ps",
                "edge_far_ps", "longest_run"):
        sim.emit(key, float(out[key]))
    sim.emit_times(start)


if __name__ == "__main__":
    main()
