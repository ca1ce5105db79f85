#!/usr/bin/env python3
"""Make the datasheet's plots from the last hand runs (`make line`, `make loop`): docs/img/*.png.

  tuning.png  total forward delay against VCTRL for every band, typical corner (line bench's CSV)
  lock.png    lock transient at typical, 3.2 GHz: far-end error at each update, and VCTRL (loop bench)
Generated files: this script writes them; `make plots` reruns it.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
IMG = ROOT / "docs" / "img"


def tuning(csv):
    d = np.genfromtxt(csv, delimiter=",", names=True)
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for band in np.unique(d["band"]):
        s = d["band"] == band
        ax.plot(d["vctrl_v"][s], d["d_total_ps"][s], marker=".", label=f"band {int(band)}")
    for T in (312.5, 416.7):
        ax.axhline(T, color="grey", lw=0.8, ls="--")
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("total forward delay (ps)")
    ax.set_title("Tuning curves, tt 0.70 V 25 °C (make line)", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(IMG / "tuning.png")


def lock(csv):
    d = np.genfromtxt(csv, delimiter=",", names=True)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=110, sharex=True)
    a1.plot(d["update"], d["error_ps"], marker=".")
    a1.axhline(0, color="grey", lw=0.8)
    a1.set_ylabel("far end − reference (ps)")
    a1.set_title("Lock transient, tt 0.70 V 25 °C, 3.2 GHz (make loop)", fontsize=9)
    a2.plot(d["update"], d["vctrl_v"] * 1e3, marker=".", color="C1")
    a2.set_ylabel("VCTRL (mV)")
    a2.set_xlabel("update (every 4 reference cycles)")
    sys.path.insert(0, str(ROOT / "benches"))
    from loop import N_TURBO
    for a in (a1, a2):
        a.grid(alpha=0.3)
        a.axvline(N_TURBO - 0.5, color="grey", lw=0.8, ls=":")
    a1.text(N_TURBO, a1.get_ylim()[0] * 0.9, " TURBO off", fontsize=7, color="grey")
    fig.tight_layout()
    fig.savefig(IMG / "lock.png")


if __name__ == "__main__":
    IMG.mkdir(parents=True, exist_ok=True)
    runs = ROOT / "build" / "runs"
    made = 0
    line_csv = runs / "line-tt_0v70_25c-t25-v0.7-k1" / "line_dtotal.csv"
    loop_csv = runs / "loop-tt_0v70_25c-3.2g" / "updates.csv"
    for path, maker in ((line_csv, tuning), (loop_csv, lock)):
        if path.exists():
            maker(path)
            made += 1
        else:
            print(f"missing {path}: run the bench first", file=sys.stderr)
    sys.exit(0 if made == 2 else 1)
