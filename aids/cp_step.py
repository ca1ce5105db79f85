"""Charge pump step bench (design aid): the cp cell with ideal 140 ps pulses, VBN held.

For VCTRL = 0.3, 0.4 and 0.5 V (set by PRESET to VPRE, then released), fine and turbo, each band
(B2..B0 thermometer 000, 001, 011, 111), one deck each:
  - drift per 1.25 ns with no pulse, over 2.5 ns after the preset's release has settled;
  - two UP pulses then two DN pulses, 1.25 ns apart (one update each), step in mV per pulse.
Then, band 0, turbo and fine: 200 continuous UPs then 200 DNs from 0.4 V (the clamp levels reached),
and PRESET from the lower clamp to VPRE = 0.5 V (settling time to within 0.1 mV).
Average power: fine, band 0, alternating UP / DN once every 1.25 ns.
Usage: python3 aids/cp_step.py [corner] [--vbn V]
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sim  # noqa: E402

TP = 140e-12       # pulse width (full width at half VDD; 20 ps edges)
TEDGE = 20e-12
TUPD = 1.25e-9     # one update: 4 reference cycles at 3.2 GHz
BANDS = ((0, 0, 0), (1, 0, 0), (1, 1, 0), (1, 1, 1))   # (B0, B1, B2)


def pulses(times):
    """PWL text of a train of pulses of width TP starting at `times`."""
    pts = ["0 0"]
    for t in times:
        pts += [f"{t:.4e} 0", f"{t + TEDGE:.4e} {{vdd}}", f"{t + TP:.4e} {{vdd}}", f"{t + TP + TEDGE:.4e} 0"]
    return "pwl(" + " ".join(pts) + ")"


def deck(c, folder, vbn, vpre, turbo, band, ups, dns, preset_on, tstop, vpre2=None, t_pre2=None):
    b = BANDS[band]
    pre = f"pwl(0 {{vdd}} {preset_on:.4e} {{vdd}} {preset_on + TEDGE:.4e} 0"
    if t_pre2 is not None:
        pre += f" {t_pre2:.4e} 0 {t_pre2 + TEDGE:.4e} {{vdd}}"
    pre += ")"
    vpre_src = f"{vpre}" if vpre2 is None else f"pwl(0 {vpre} {t_pre2 - 1e-9:.4e} {vpre} {t_pre2 - 0.9e-9:.4e} {vpre2})"
    return f"""cp_step: fine/turbo steps, drift, clamps, preset
{c.header()}{sim.cells_include(folder, ["cp"])}
vsup vdd 0 {{vdd}}
vbn vbn 0 {vbn}
vpre vpre 0 {vpre_src}
vpres preset 0 {pre}
vturbo turbo 0 {c.vdd * turbo}
vb0 b0 0 {c.vdd * b[0]}
vb1 b1 0 {c.vdd * b[1]}
vb2 b2 0 {c.vdd * b[2]}
vup upp 0 {pulses(ups)}
vdn dnp 0 {pulses(dns)}
xcp upp dnp turbo b0 b1 b2 vbn preset vpre vctrl clhi cllo vdd 0 cp
.option method=trap
.tran 1p {tstop:.4e} 0 1p
.control
run
wrdata cp.txt v(vctrl) i(vsup)
.endc
"""


def run(c, folder, **kw):
    sim.ngspice(folder, deck(c, folder, **kw))
    d = np.loadtxt(folder / "cp.txt")
    return d[:, 0], d[:, 1], d[:, 3]


def at(t, y, tx):
    return float(np.interp(tx, t, y))


def main():
    ap = argparse.ArgumentParser(description="pump step, drift, clamps and preset")
    ap.add_argument("corner", nargs="?")
    ap.add_argument("--vbn", type=float, default=0.45, help="VBN held by the bench (V)")
    a = ap.parse_args()
    vbn = a.vbn
    c = sim.Corner(a.corner)
    folder = sim.run_folder(f"pump-cp_step-{c.name}")
    t_rel = 10e-9                                 # preset released
    t_d0, t_d1 = 12e-9, 14.5e-9                   # drift window (2 updates)
    ups = [15e-9, 15e-9 + TUPD]
    dns = [15e-9 + 2 * TUPD, 15e-9 + 3 * TUPD]
    tstop = 15e-9 + 4 * TUPD + 0.5e-9
    for v0 in (0.3, 0.4, 0.5):
        for turbo, tname in ((0, "fine"), (1, "turbo")):
            for band in range(4):
                t, v, _ = run(c, folder, vbn=vbn, vpre=v0, turbo=turbo, band=band, ups=ups, dns=dns,
                              preset_on=t_rel, tstop=tstop)
                drift = (at(t, v, t_d1) - at(t, v, t_d0)) / 2
                before = lambda tp: at(t, v, tp - 0.05e-9)
                after = lambda tp: at(t, v, tp + TUPD - 0.05e-9)
                up = np.mean([after(x) - before(x) for x in ups])
                dn = np.mean([before(x) - after(x) for x in dns])
                tag = f"{tname}_b{band}_v{int(v0 * 100):03d}"
                sim.emit(f"up_mv_{tag}", up * 1e3)
                sim.emit(f"dn_mv_{tag}", dn * 1e3)
                sim.emit(f"drift_mv_{tag}", drift * 1e3, "{:.3g}")
                if turbo == 0 and band == 0 and v0 == 0.4:
                    pass
    # clamps and preset: 200 UPs, 200 DNs, then PRESET to 0.5 V
    n = 200
    t_up0 = 12e-9
    ups = [t_up0 + k * TUPD for k in range(n)]
    dns = [t_up0 + (n + k) * TUPD for k in range(n)]
    t_pre2 = t_up0 + 2 * n * TUPD + 2e-9
    for turbo, tname in ((1, "turbo"), (0, "fine")):
        t, v, _ = run(c, folder, vbn=vbn, vpre=0.4, turbo=turbo, band=0, ups=ups, dns=dns, preset_on=t_rel,
                      tstop=t_pre2 + 15e-9, vpre2=0.5, t_pre2=t_pre2)
        m_up = (t > t_up0) & (t < dns[0])
        m_dn = (t > dns[0]) & (t < t_pre2)
        sim.emit(f"clamp_hi_v_{tname}", float(v[m_up].max()))
        sim.emit(f"clamp_lo_v_{tname}", float(v[m_dn].min()))
        if turbo == 1:
            err = np.abs(v - 0.5)
            late = t > t_pre2
            outside = np.where(late & (err > 0.1e-3))[0]
            settle = t[outside[-1]] - t_pre2 if len(outside) else 0.0
            sim.emit("preset_settle_ns", settle * 1e9)
            sim.emit("preset_final_v", at(t, v, t[-1]))
    # power: fine, band 0, alternating UP / DN every update
    ups = [15e-9 + 2 * k * TUPD for k in range(4)]
    dns = [15e-9 + (2 * k + 1) * TUPD for k in range(4)]
    t, v, i = run(c, folder, vbn=vbn, vpre=0.4, turbo=0, band=0, ups=ups, dns=dns, preset_on=t_rel,
                  tstop=15e-9 + 8 * TUPD)
    m = (t >= 15e-9) & (t <= 15e-9 + 8 * TUPD)
    sim.emit("power_uw", -c.vdd * np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0]) * 1e6)


if __name__ == "__main__":
    main()
