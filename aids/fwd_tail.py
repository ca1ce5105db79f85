"""Forward-path tail: d2s + clkbuf + spine from an ideal line-swing differential source.

Design aid for the converter and buffer (architecture section 2; design review R7). The source is what
the line's last stage gives: each side swings from VDD down to a low level near VCTRL (0.35 V here,
or the value given with --vlow), with 15 ps 20-80 % edges (25 ps linear ramps), at 3.2 and 2.4 GHz.
Figures, per frequency (suffix _3g2 / _2g4):
  delay_ps     input crossing (INP = INN, rising INP) to the far end's VDD/2, rising edge
  delay_fall_ps  the same for the falling edge
  d2s_delay_ps   input crossing to the d2s output's VDD/2, mean of both edges
  edge_far_ps  far-end 20-80 % time, the slower of rise and fall
  duty_pct     far-end high time / period at VDD/2
  power_mw     average supply power of d2s + clkbuf + spine (the source is ideal, not counted)
  power_d2s_mw   the d2s's share of it (its own supply)
Usage: python3 aids/fwd_tail.py [corner] [--vlow V]
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sim  # noqa: E402

RAMP = 25e-12          # linear ramp: 15 ps between 20 % and 80 %
NCYC, SKIP = 10, 4     # periods simulated, periods skipped before measuring


def deck(c, f, vlow):
    T = 1.0 / f
    vdd = c.vdd
    half = T / 2 - RAMP
    spine = sim.ROOT / "netlist" / "spine.spice"
    return f"""fwd_tail: d2s + clkbuf + spine, {f/1e9:g} GHz
{c.header()}{sim.cells_include(FOLDER, ["d2s", "clkbuf"])}.include "{spine}"
vsup vdd 0 {{vdd}}
vsupd vddd 0 {{vdd}}
* line-swing source: INP and INN swing between VDD and vlow, opposite in phase
vinp inp 0 pulse({vdd} {vlow} {T/2 - RAMP/2} {RAMP} {RAMP} {half} {T})
vinn inn 0 pulse({vlow} {vdd} {T/2 - RAMP/2} {RAMP} {RAMP} {half} {T})
xd2s inp inn d2so vddd 0 d2s
xbuf d2so near vdd 0 clkbuf
xsp near far 0 spine
.option method=trap
.tran 0.5p {NCYC * T} 0 0.5p
.control
run
wrdata fwd.txt v(inp) v(inn) v(far) i(vsup) v(d2so) i(vsupd)
.endc
"""


def crossings(t, y, level, rising):
    s = np.sign(y - level)
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return np.array([t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]) for i in idx])


def measure(c, f, vlow):
    global FOLDER
    T = 1.0 / f
    FOLDER = sim.run_folder(f"pump-fwd_tail-{c.name}-{f/1e9:g}g")
    sim.ngspice(FOLDER, deck(c, f, vlow))
    d = np.loadtxt(FOLDER / "fwd.txt")
    t, vp, vn, vf, isup, vo = d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7], d[:, 9]
    isup = isup + d[:, 11]
    id2s = d[:, 11]
    t0 = SKIP * T
    diff = vp - vn
    in_r = crossings(t, diff, 0.0, True)
    in_f = crossings(t, diff, 0.0, False)
    far_r = crossings(t, vf, c.vdd / 2, True)
    far_f = crossings(t, vf, c.vdd / 2, False)
    in_r, in_f = in_r[in_r > t0], in_f[in_f > t0]

    def lag(src, dst):
        return np.mean([dst[dst > x][0] - x for x in src if np.any(dst > x)])

    delay = lag(in_r, far_r)
    delay_f = lag(in_f, far_f)
    d2s_r = lag(in_r, crossings(t, vo, c.vdd / 2, True))
    d2s_f = lag(in_f, crossings(t, vo, c.vdd / 2, False))
    r20, r80 = crossings(t, vf, 0.2 * c.vdd, True), crossings(t, vf, 0.8 * c.vdd, True)
    f80, f20 = crossings(t, vf, 0.8 * c.vdd, False), crossings(t, vf, 0.2 * c.vdd, False)
    rise = lag(r20[r20 > t0], r80)
    fall = lag(f80[f80 > t0], f20)
    fr = far_r[far_r > t0]
    highs = [far_f[far_f > x][0] - x for x in fr[:-1] if np.any(far_f > x)]
    duty = 100 * np.mean(highs) / T
    n0 = int(np.searchsorted(t, t0))
    n1 = int(np.searchsorted(t, (NCYC - 1) * T))
    power = -c.vdd * np.trapezoid(isup[n0:n1], t[n0:n1]) / (t[n1] - t[n0])
    p_d2s = -c.vdd * np.trapezoid(id2s[n0:n1], t[n0:n1]) / (t[n1] - t[n0])
    return delay, delay_f, max(rise, fall), duty, power, (d2s_r + d2s_f) / 2, p_d2s


def main():
    ap = argparse.ArgumentParser(description="converter, buffer and spine from an ideal line-swing source")
    ap.add_argument("corner", nargs="?")
    ap.add_argument("--vlow", type=float, default=0.35, help="low level of the input swing (V)")
    a = ap.parse_args()
    vlow = a.vlow
    c = sim.Corner(a.corner)
    for f, tag in ((3.2e9, "3g2"), (2.4e9, "2g4")):
        delay, delay_f, edge, duty, power, d2s, p_d2s = measure(c, f, vlow)
        sim.emit(f"delay_ps_{tag}", delay * 1e12)
        sim.emit(f"delay_fall_ps_{tag}", delay_f * 1e12)
        sim.emit(f"d2s_delay_ps_{tag}", d2s * 1e12)
        sim.emit(f"edge_far_ps_{tag}", edge * 1e12)
        sim.emit(f"duty_pct_{tag}", duty)
        sim.emit(f"power_mw_{tag}", power * 1e3)
        sim.emit(f"power_d2s_mw_{tag}", p_d2s * 1e3)


if __name__ == "__main__":
    main()
