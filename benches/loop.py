#!/usr/bin/env python3
"""Bench `loop`: the whole deskew loop on transistors at one corner and one reference frequency.

The loop starts from a preset band with VCTRL held at VPRE, about 25 ps short of the lock point (the far
end early, so the loop must add delay, as acquisition does). PRESET is released, the bench drives TURBO
on for the first N_TURBO updates and off after (the logic does this once it exists), PUMP_EN = 1 and
FORCE_UP = 0 (as in reset, PUMP_EN = 0 while PRESET is held). From the far end's rising VDD/2
crossings and the reference's rising differential zero crossings, measured on every input cycle, it
prints:

  lock_held        1 if >= 6 reversals among 16 consecutive updates were reached (after TURBO is off)
                   and no 8 updates of one sign followed to the end
  static_error_ps  mean far-end-minus-reference error over the locked window (wrapped to +-T/2)
  dither_pp_ps     peak-to-peak of that error over the locked window
  power_mw         mean VDD power over the locked window (the reference sources are not on VDD)
  reversals_16     fewest reversals in any 16 consecutive locked updates (design review R1)
  evals_per_4      latch evaluations per 4 input cycles, from DONE (R2)
  step_fine_ps     mean |change of error| per locked update (R5)
  edge_far_ps      far-end 20-80 % rise time, mean over the locked window (R7)
  wall_s           wall time of the simulation
The locked figures are printed only where at least 32 updates followed the lock (architecture §5);
otherwise their rows fail. The locked window starts SETTLE updates after lock is declared: at lock up
to one turbo step can be left, which the architecture (§4, lock row) removes within 3 fine updates.

Run by hand:  python3 benches/loop.py [--fref 3.2e9] [--corner tt_0v70_25c] [--behav cp,salatch]
Under signoff the corner and fref come from the environment.
"""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

N_UPDATES = 64          # updates after PRESET is released (<= 80, architecture §6)
N_TURBO = 12            # updates with TURBO on, then off
SETTLE = 3              # fine updates after lock before the locked window opens
MIN_LOCKED = 32         # locked updates the run must show before its locked figures are printed
STEPS_PER_CYCLE = 200   # time steps a cycle: edges are timed
START_PS = 25.0         # intended start error, far end early

# Preset band and VPRE at each corner and frequency: the band the search of architecture §3 picks and a
# VCTRL about START_PS short of the lock point, read off the line bench's tuning curves
# (`python3 benches/line.py`, D_total against VCTRL per band) and the loop runs' lock points. The loop's own figures do not rest on
# these numbers: the bench measures where it starts and reports it as start_error_ps.
PRESETS = {
    ("tt_0v70_25c", 3.2e9): (2, 0.300),     # lock near 0.322 V, 1.4 ps/mV
    ("tt_0v70_25c", 2.4e9): (3, 0.308),     # lock near 0.323 V
    ("ss_0v665_105c", 3.2e9): (0, 0.342),   # lock near 0.367 V, 1.3 ps/mV; the preset ends ~6 mV above VPRE
    ("ss_0v665_105c", 2.4e9): (1, 0.342),   # lock near 0.364 V, 1.5 ps/mV
    ("ff_0v735_0c", 3.2e9): (3, 0.345),     # lock near 0.361 V, 1.6 ps/mV
    ("ff_0v735_0c", 2.4e9): (3, 0.400),     # lock near 0.41 V, close to the top clamp
}
BEHAV = sim.ROOT / "aids" / "behav"
CELLS = ["rx", "dstage", "rbias", "cp", "salatch", "tspc_div4", "pumpctl", "d2s", "clkbuf"]


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation), rising or falling."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def cells_text(folder, behav):
    """The cells for this run: signoff's netlist (all transistors), or build/netlist with some swapped."""
    if not behav:
        return sim.cells_include(folder)
    if "SIGNOFF_NETLIST" in os.environ:
        sys.exit("behavioural blocks are for hand runs only")
    return sim.write_cells(folder, [(BEHAV / f"{c}.spice").read_text() if c in behav else
                                    sim.cell_text(sim.ROOT / "build" / "netlist" / f"{c}.spice") for c in CELLS])


def deck(corner, fref, band, vpre, cells, netdir, steps=STEPS_PER_CYCLE):
    T = 1.0 / fref
    vdd, p = corner.vdd, corner.params
    vlo, vhi = p["ref_vcm"] - p["ref_vpp"] / 2, p["ref_vcm"] + p["ref_vpp"] / 2
    tr = p["ref_t2080"] / 0.6                     # linear ramp: 20-80 % is 60 % of it
    t_rel = 6e-9                                  # PRESET held 6 ns: the pump's preset switch settles VCTRL
                                                  # to VPRE (6.3 ns to 0.1 mV at tt), bias and dividers start
    t_turbo = t_rel + (N_TURBO + 0.5) * 4 * T
    t_stop = t_rel + (N_UPDATES + 0.5) * 4 * T
    th = [vdd if band > k else 0.0 for k in range(3)]
    step = T / steps
    return f"""* loop bench: {corner.name}, fref = {fref:g}, band {band}, VPRE = {vpre:g} V
{corner.header()}{cells}.include "{netdir}/dll_core.spice"
.option method=trap
Vdd vdd 0 PWL(0 0 200e-12 {vdd})
Vrp refp 0 PULSE({vlo} {vhi} {T/4} {tr} {tr} {T/2 - tr} {T})
Vrn refn 0 PULSE({vhi} {vlo} {T/4} {tr} {tr} {T/2 - tr} {T})
Vb0 b0 0 {th[0]}
Vb1 b1 0 {th[1]}
Vb2 b2 0 {th[2]}
Vtu turbo 0 PWL(0 {vdd} {t_turbo} {vdd} {t_turbo + 20e-12} 0)
Vfu force_up 0 0
Vpe pump_en 0 PWL(0 0 {t_rel} 0 {t_rel + 20e-12} {vdd})
Vpr preset 0 PWL(0 {vdd} {t_rel} {vdd} {t_rel + 20e-12} 0)
Vvp vpre 0 {vpre}
xdll refp refn far vctrl b0 b1 b2 turbo force_up pump_en preset vpre clk_l dec0 dec1 dec2 dec3 vdd 0 dll_core
* the supply ramps up in 200 ps from 0 V (uic): a power-up, which the dividers must survive
.tran {step} {t_stop} 0 {step} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat v(far) v(refp) v(refn) v(xdll.done) v(xdll.upp) v(xdll.dnp) v(vctrl) i(vdd) v(turbo)
.endc
""", t_rel, t_turbo


def analyse(folder, corner, fref, t_rel, t_turbo):
    T, vdd = 1.0 / fref, corner.vdd
    d = np.loadtxt(Path(folder) / "loop.dat", skiprows=1)
    t, far, refp, refn, done, upp, dnp, vctrl, idd = (d[:, k] for k in range(9))
    ref_edges = crossings(t, refp - refn, 0.0)
    far_edges = crossings(t, far, vdd / 2)
    far_edges = far_edges[far_edges > t_rel]

    def error(te):
        k = np.argmin(np.abs(ref_edges - te))
        return ((te - ref_edges[k]) + T / 2) % T - T / 2

    phi = np.array([error(te) for te in far_edges])
    dones = crossings(t, done, vdd / 2)
    dones = dones[dones > t_rel]
    signs, phis, times = [], [], []
    for td in dones:
        w = (t >= td - T / 4) & (t <= td + T)      # the pump pulse that this evaluation started
        up, dn = np.trapezoid(upp[w], t[w]), np.trapezoid(dnp[w], t[w])
        floor = 10e-12 * vdd                       # a pulse is at least 10 ps at full swing; glitches are not
        signs.append(0 if max(up, dn) < floor else 1 if up > dn else -1)
        before = far_edges[far_edges <= td]
        phis.append(error(before[-1]) if len(before) else np.nan)
        times.append(td)
    signs, phis, times = np.array(signs), np.array(phis), np.array(times)
    out = {"updates": len(signs), "start_error_ps": phis[0] * 1e12 if len(phis) else np.nan}
    span = far_edges[(far_edges > dones[0] - T / 2) & (far_edges < dones[-1] - T / 2)] if len(dones) > 1 else []
    out["evals_per_4"] = 4.0 * (len(dones) - 1) / len(span) if len(span) else 0.0
    rev = np.r_[0, (signs[1:] * signs[:-1] < 0).astype(int)]
    lock = None
    for n in range(len(signs)):
        if times[n] > t_turbo and n >= 15 and rev[n - 15:n + 1].sum() >= 6:
            lock = n
            break
    out["lock_update"] = lock if lock is not None else -1
    held = 0
    if lock is not None:
        run, last, held = 0, 0, 1
        for s in signs[lock:]:
            run = run + 1 if s == last and s != 0 else 1
            last = s
            if run >= 8:
                held = 0
    out["lock_held"] = held
    series = np.c_[np.arange(len(signs)), times * 1e9, phis * 1e12, signs, np.interp(times, t, vctrl)]
    if lock is None or len(signs) - lock < MIN_LOCKED:
        out["locked_updates"] = 0
        return out, series
    first = lock + SETTLE
    out["locked_updates"] = len(signs) - first
    t0, t1 = times[first], times[-1]
    sel = (far_edges >= t0) & (far_edges <= t1)
    out["static_error_ps"] = phi[sel].mean() * 1e12
    out["dither_pp_ps"] = (phi[sel].max() - phi[sel].min()) * 1e12
    w = (t >= t0) & (t <= t1)
    out["power_mw"] = -np.trapezoid(idd[w], t[w]) / (t1 - t0) * vdd * 1e3
    lr = rev[first + 1:]
    out["reversals_16"] = min(lr[k:k + 16].sum() for k in range(0, len(lr) - 15)) if len(lr) >= 16 else 0
    out["step_fine_ps"] = np.mean(np.abs(np.diff(phis[first:]))) * 1e12
    r20 = crossings(t, far, 0.2 * vdd)
    r80 = crossings(t, far, 0.8 * vdd)
    rises = [b - a[a < b][-1] for b in r80[(r80 > t0) & (r80 < t1)] for a in [r20] if (a < b).any()]
    out["edge_far_ps"] = np.mean(rises) * 1e12
    return out, series


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner")
    ap.add_argument("--fref", type=float)
    ap.add_argument("--band", type=int)
    ap.add_argument("--vpre", type=float)
    ap.add_argument("--behav", default="", help="comma-separated cells to take from aids/behav")
    ap.add_argument("--netdir", default=str(sim.ROOT / "netlist"), help="folder of the levels above the cells")
    a = ap.parse_args()
    corner = sim.Corner(a.corner)
    fref = a.fref or corner.env("fref", 3.2e9)
    band, vpre = PRESETS.get((corner.name, fref), (a.band, a.vpre))
    band = a.band if a.band is not None else band
    vpre = a.vpre if a.vpre is not None else vpre
    if band is None or vpre is None:  # no silent stand-in: another condition needs its own preset
        sys.exit(f"no preset band and VPRE for {corner.name} at {fref:g} Hz: give --band and --vpre")
    behav = [c for c in a.behav.split(",") if c]
    own = (a.band is not None or a.vpre is not None) and f"-b{band}-v{vpre:g}"
    folder = sim.run_folder(f"loop-{corner.name}-{fref/1e9:g}g" + (own or "") + ("-behav" if behav else ""))
    cells = cells_text(folder, behav)
    start = time.time()
    for steps in (STEPS_PER_CYCLE, 2 * STEPS_PER_CYCLE):
        text, t_rel, t_turbo = deck(corner, fref, band, vpre, cells, a.netdir, steps)
        try:
            sim.ngspice(folder, text, "loop" if steps == STEPS_PER_CYCLE else f"loop{steps}")
            break
        except SystemExit as failed:
            # At ff, 2.4 GHz ngspice has stopped with "timestep too small" in the receiver at 200 steps
            # a cycle (doc/failures.md); the same run at 400 steps a cycle completes. Any other failure,
            # or a second one, ends the bench with an error.
            if "Timestep too small" not in str(failed) or steps != STEPS_PER_CYCLE:
                raise
            print(f"# ngspice stopped at {STEPS_PER_CYCLE} steps a cycle (loop.log); rerun at {2 * STEPS_PER_CYCLE}")
    wall = time.time() - start
    print(f"steps_per_cycle = {steps}")
    out, series = analyse(folder, corner, fref, t_rel, t_turbo)
    np.savetxt(Path(folder) / "updates.csv", series, delimiter=",", header="update,t_ns,error_ps,sign,vctrl_v", fmt="%.6g")
    for key in ("updates", "start_error_ps", "lock_update", "locked_updates"):
        print(f"{key} = {out[key]:.4g}")
    print(f"lock_held = {out['lock_held']}")
    if not out["locked_updates"]:  # no locked window: the locked figures are not printed, so their rows fail
        print(f"wall_s = {wall:.1f}")
        return
    for key in ("static_error_ps", "dither_pp_ps", "power_mw", "reversals_16", "evals_per_4", "step_fine_ps", "edge_far_ps"):
        sim.emit(key, float(out[key]))
    print(f"wall_s = {wall:.1f}")


if __name__ == "__main__":
    main()
