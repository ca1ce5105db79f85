#!/usr/bin/env python3

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import duty  # noqa: E402
import loop  # noqa: E402
import mismatch  # noqa: E402
import preset  # noqa: E402
import pumpmeas  # noqa: E402
import sim  # noqa: E402

SPAN = 3.0          # periods after the first reference edge, as in the duty bench
STAGES = 11
UNITS = 4           # parallel units of a device drawn larger, each its own draw

# Seeded parts: a cell, or a cell and a group of its devices (dstage only)
BLOCKS = ["rx", "rbias", "dstage", "d2s", "clkbuf"]
GROUPS = ["pair", "tail", "load", "band"]


# LARGER DEVICES

def drawn_larger(text, devices, fins=(), caps=()):
    """A cell's netlist with each transistor in `devices` drawn as UNITS parallel copies of itself, the
    transistors in `fins` at UNITS times their fins and the capacitors in `caps` at UNITS times their value.
    The copies follow their original line, so the order of the draws is that of the schematic."""
    out = []
    for line in text.split("\n"):
        name = line.split()[0] if line.strip() else ""
        if name in devices:
            first, rest = line.split(None, 1)
            out += [line] + [f"{first}{k} {rest}" for k in "BCDEFGH"[:UNITS - 1]]
        elif name in fins:
            out.append(re.sub(r"nfin=(\d+)", lambda m: f"nfin={int(m[1]) * UNITS}", line))
        elif name in caps:
            out.append(re.sub(r"\{([\d.]+)e-15", lambda m: f"{{{float(m[1]) * UNITS:g}e-15", line))
        else:
            out.append(line)
    return "\n".join(out)


STAGE_CORE = {"N1", "N2", "N3", "N4", "N5", "N6", "N7"}
STAGE_SWITCHES = {f"N{kind}{b}{side}" for kind in ("S", "PS", "K") for b in range(pumpmeas.BANDS - 1) for side in "PN"}
STAGE_CAPS = {"CB1", "CB2"} | {f"C{side}{b}" for side in "PN" for b in range(pumpmeas.BANDS - 1)}
ATTEMPTS = {
    "pair": {"dstage": ({"N1", "N2"}, (), ())},
    "stage": {"dstage": (STAGE_CORE, STAGE_SWITCHES, STAGE_CAPS)},
    "all": {"dstage": (STAGE_CORE, STAGE_SWITCHES, STAGE_CAPS), "rx": ({f"N{k}" for k in range(1, 8)}, (), ()),
            "d2s": ({"NA1", "NA2", "NPA1", "NPA2", "NTA", "NB1", "NB2", "NPB1", "NPB2", "NTB", "NP1", "NP2", "ND",
                     "NX", "NPI", "NI"}, (), ())},
}


def use_attempt(name):
    """Every netlist the benches' functions read from build/netlist goes through drawn_larger."""
    plain = sim.cell_text

    def changed(path):
        text = plain(path)
        cell = Path(path).stem
        return drawn_larger(text, *ATTEMPTS[name][cell]) if cell in ATTEMPTS[name] else text
    sim.cell_text = changed


# DEVICE GROUPS

def stage_group(line):
    """Group of one dstage transistor line, from what its gate and drain are tied to."""
    words = line.split()
    drain, gate, model = words[1].lower(), words[2].lower(), words[5].lower()
    if gate in ("inp", "inn"):
        return "pair"
    if gate == "vbn":
        return "tail"
    if model.startswith("pmos") and drain in ("outp", "outn") and gate in ("outp", "outn", "vbp"):
        return "load"
    return "band"


def selected(cell, line, picks):
    for pick in picks:
        name, _, group = pick.partition(":")
        if name == cell and (not group or stage_group(line) == group):
            return True
    return False


def seeded_copy(cells, cell, new_name, seed, picks):
    """mismatch.mismatch_copy with the offsets of unpicked devices removed, so every pick sees the same
    draws as the full copy."""
    text, _ = mismatch.mismatch_copy(cells, cell, new_name, seed)
    out = []
    for line in text.split("\n"):
        if "delvtrand=" in line and not selected(cell, line, picks):
            line = re.sub(r"\s+delvtrand=\S+", "", line)
        out.append(line)
    return "\n".join(out)


def path_copy(cells, seed, picks):
    """duty.path_copy with only the picked devices seeded (same draw per instance)."""
    parts, cells_of = [], {}
    for j, (inst, cell) in enumerate(duty.line_instances(), start=1):
        cells_of[inst] = f"{cell}_s{seed}_{inst}"
        parts.append(seeded_copy(cells, cell, cells_of[inst], 1000 * seed + j, picks))
    parts.append(duty.vcdl_copy(f"s{seed}", cells_of))
    names = {"vcdl": f"vcdl_s{seed}"}
    for j, cell in ((0, "rx"), (100, "d2s"), (101, "clkbuf")):
        names[cell] = f"{cell}_s{seed}"
        parts.append(seeded_copy(cells, cell, names[cell], 1000 * seed + j, picks))
    return "\n".join(parts), names


# MEASUREMENT

def nodes(tag):
    """(label, positive, negative) of the differential taps along one copy, then the far end."""
    taps = [("rx", f"rxp_{tag}", f"rxn_{tag}")]
    taps += [(f"s{k}", f"xline_{tag}.l{k}p", f"xline_{tag}.l{k}n") for k in range(1, STAGES)]
    taps += [(f"s{STAGES}", f"lp_{tag}", f"ln_{tag}")]
    return taps


def tap_figures(t, vp, vn, period):
    """(duty %, mean of vp - vn over the last period in mV) of one differential tap; NaN duty where its
    pulse is lost or cut off."""
    diff = np.asarray(vp, float) - np.asarray(vn, float)
    if diff.shape != np.shape(t) or not np.all(np.isfinite(diff)):
        raise ValueError("tap wave missing, garbled or not finite")
    offset = 1e3 * float(np.mean(diff[t >= t[-1] - period]))
    try:
        return duty.pulse_duty(t, diff, 0.0, period), offset
    except ValueError:
        return float("nan"), offset


def edge_times(t, v, level, skip=duty.SKIP):
    rises = loop.crossings(t, v, level)
    falls = loop.crossings(t, v, level, rising=False)
    if len(rises) <= skip:
        return float("nan"), float("nan")
    after = falls[falls > rises[skip]]
    return rises[skip], (after[0] if len(after) else float("nan"))


# MAIN

def main():
    ap = argparse.ArgumentParser(description="duty spread with only some blocks seeded")
    ap.add_argument("--corner", default="tt_0v70_25c")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--fref", type=float, default=3.2e9)
    ap.add_argument("--seeds", default="1-8")
    ap.add_argument("--pick", action="append", default=[],
                    help="block or dstage:group to seed (repeat); none seeds every block")
    ap.add_argument("--units", choices=sorted(ATTEMPTS), help="a design attempt: these devices drawn larger")
    ap.add_argument("--name", required=True)
    a = ap.parse_args()
    for pick in a.pick:
        name, _, group = pick.partition(":")
        if name not in BLOCKS or (group and (name != "dstage" or group not in GROUPS)):
            sys.exit(f"unknown pick {pick}")
    picks = a.pick or BLOCKS
    if a.units:
        use_attempt(a.units)
    first, _, last = a.seeds.partition("-")
    seeds = range(int(first), int(last or first) + 1)

    c = sim.Corner(a.corner, **({} if a.temp is None else {"temp": a.temp}))
    fref, period = a.fref, 1.0 / a.fref
    folder = sim.run_folder(f"probe-{a.name}")

    # Lock point as in the duty bench
    preset.STEP = "2p"
    band, _, lock_v = preset.pick(c, fref, folder)
    print(f"band = {band}")
    print(f"lock_v = {lock_v:.4f}")

    # Copies in one transient
    op = duty.nominal_op(c, folder, fref, band, lock_v)
    cells = sim.netlist_text(duty.CELLS)
    tags = [f"s{seed}" for seed in seeds]
    names, copies = {}, []
    for tag in tags:
        text, names[tag] = path_copy(cells, int(tag[1:]), picks)
        copies.append(text)
    devices = sum(1 for line in "\n".join(copies).split("\n") if line[:1].upper() == "N")
    print(f"devices = {devices}")
    guesses = "".join(duty.nodesets(op, tag) for tag in tags)

    probes = []
    for tag in tags:
        for _, p, n in nodes(tag):
            probes += [f"v({p})", f"v({n})"]
        probes += [f"v(far_{tag})"]
    ramp = c.params["ref_t2080"] / 0.6
    tstop = duty.T0 + ramp + SPAN * period
    out = Path(folder) / "taps.dat"
    analysis = f""".tran {duty.STEP:.3g} {tstop:.5g} 0 {duty.STEP:.3g}
.save {' '.join(probes)}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {out} {' '.join(probes)}
.endc
"""
    sim.ngspice(folder, duty.deck(c, folder, fref, band, lock_v, tags, names, "\n".join(copies), guesses,
                                  analysis=analysis, name="taps"), "taps")
    t, col = sim.read_wrdata(out)

    # Per tap and seed
    labels = [label for label, _, _ in nodes(tags[0])]
    table, offsets, far = {}, {}, {}
    for tag in tags:
        row, dc = [], []
        for label, p, n in nodes(tag):
            d, o = tap_figures(t, col[f"v({p})"], col[f"v({n})"], period)
            row.append(d)
            dc.append(o)
        table[tag], offsets[tag] = row, dc
        got, lost = duty.copy_duties(t, {tag: col[f"v(far_{tag})"]}, c.vdd / 2, period)
        far[tag] = got[tag]
        rise, fall = edge_times(t, col[f"v(far_{tag})"], c.vdd / 2)
        print(f"# seed {tag[1:]}: far {far[tag]:.3f} %" + (" (clock lost)" if lost else "")
              + f", rise {rise * 1e12:.2f} ps, fall {fall * 1e12:.2f} ps, line out {dc[-1]:+.1f} mV")

    print("# tap   mean %   sigma %   offset sigma mV")
    for k, label in enumerate(labels):
        d = np.array([table[tag][k] for tag in tags])
        o = np.array([offsets[tag][k] for tag in tags])
        good = d[np.isfinite(d)]
        sd = np.std(good, ddof=1) if len(good) > 1 else float("nan")
        print(f"# {label:4s} {np.mean(good):8.3f} {sd:8.3f} {np.std(o, ddof=1):8.2f}  ({len(good)} of {len(d)})")

    mean, sigma, error = duty.duty_error(list(far.values()))
    sim.emit("mean_pct", mean, "{:.3f}")
    sim.emit("sigma_pct", sigma, "{:.3f}")
    sim.emit("error_3sigma_pct", error, "{:.3f}")


if __name__ == "__main__":
    started = time.time()
    main()
    sim.emit_times(started)
