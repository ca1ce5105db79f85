#!/usr/bin/env python3

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import mismatch  # noqa: E402
import preset  # noqa: E402
import pumpmeas  # noqa: E402
import sim  # noqa: E402

CELLS = ["rx", "dstage", "rbias", "d2s", "clkbuf"]
NOMINAL = {"rx": "rx", "vcdl": "vcdl", "d2s": "d2s", "clkbuf": "clkbuf"}
BAND_NODES = " ".join(f"b{k}" for k in range(pumpmeas.BANDS - 1))
SEEDS = range(1, 41)      # 40 fixed seeds, one copy of the path each
T0 = 20e-12               # first reference edge
SKIP = 1                  # far-end rising edges before the one measured
SPAN = 3.0                # periods after the first edge: room for copies up to 3T/2 of delay
SPAN_LONG = 5.0           # periods for a copy whose pulse is not complete within SPAN
STEP = 3e-12              # time step cap with the seeds' copies
STEP_NOMINAL = 1e-12      # time step cap of the nominal path
PICK_STEP = "2p"          # time step cap of the search's first edges
STOP_HIGH = 0.9           # far-end levels (of VDD) at which a copy's run checks its edges
STOP_LOW = 0.1
MAX_HALTS = 40            # checks a copy's run may make; a wave that needs more runs again without stops


# MEASUREMENT

def pulse_duty(t, v, level, period, skip=SKIP):
    """Duty (%) of the high pulse that starts at rising crossing `skip` (0 = first) of v through level.

    Raises where the waveform is garbled or the pulse is not complete."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3 or not np.all(np.isfinite(v)):
        raise ValueError("waveform missing, garbled or not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    if not period > 0:
        raise ValueError(f"period {period} is not positive")
    rises = loop.crossings(t, v, level)
    falls = loop.crossings(t, v, level, rising=False)
    if len(rises) <= skip:
        raise ValueError(f"{len(rises)} rising edges, rising edge {skip} needed")
    start = rises[skip]
    after = falls[falls > start]
    if not len(after):
        raise ValueError(f"no falling edge after the rising edge at {start:.6g} s")
    width = after[0] - start
    if width >= period:
        raise ValueError(f"pulse of {width * 1e12:.1f} ps is not shorter than the period")
    return 100.0 * width / period


def held_duty(t, v, level, since):
    """0 or 100 (%) where v stays below or above level from `since` to the end (the clock is lost), else
    None."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise ValueError("waveform missing, garbled or not finite")
    tail = v[t >= since]
    if len(tail) < 2:
        raise ValueError(f"no samples after {since:.6g} s")
    if np.all(tail < level):
        return 0.0
    if np.all(tail > level):
        return 100.0
    return None


def duty_error(duties):
    """(mean, sigma, |mean - 50| + 3 sigma) over the seeds' duties (%)."""
    d = np.asarray(duties, float)
    if d.ndim != 1 or len(d) < 2 or not np.all(np.isfinite(d)):
        raise ValueError("duties missing or not finite")
    mean, sigma = float(d.mean()), float(d.std(ddof=1))
    return mean, sigma, abs(mean - 50.0) + 3.0 * sigma


def copy_duties(t, waves, level, period):
    """({tag: duty %}, [tags whose clock is lost]) of the copies' far-end waves. A copy whose far end stays
    on one side of level for the last period has lost the clock in the line and counts at 0 or 100 %; an
    incomplete pulse raises."""
    duties, lost = {}, []
    for tag, v in waves.items():
        held = held_duty(t, v, level, t[-1] - period)
        if held is not None:
            lost.append(tag)
        duties[tag] = held if held is not None else pulse_duty(t, v, level, period)
    return duties, lost


def settled_duty(t, v, level, period, end, end_long):
    """(duty %, clock lost) of one copy's far end as a run to `end` reads it (copy_duties), or where that run
    cuts the pulse, as a run to `end_long` reads it; None where the wave stops before the reading is certain.

    A wave that stops before `end` is read only if its pulse is complete and it crosses level again after
    end - period, because the run to `end` then finds the same pulse and no held clock."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3 or not np.all(np.isfinite(v)):
        raise ValueError("waveform missing, garbled or not finite")
    if not 0 < end < end_long:
        raise ValueError(f"run ends {end:.6g} and {end_long:.6g} s are not in order")
    if t[-1] < end:
        edges = np.concatenate([loop.crossings(t, v, level), loop.crossings(t, v, level, rising=False)])
        if not np.any(edges >= end - period):
            return None
        try:
            return pulse_duty(t, v, level, period), False
        except ValueError:
            return None
    short = t <= end
    held = held_duty(t[short], v[short], level, end - period)
    if held is not None:
        return held, True
    try:
        return pulse_duty(t[short], v[short], level, period), False
    except ValueError:
        if t[-1] < end_long * (1 - 1e-9):
            return None
    held = held_duty(t, v, level, end_long - period)
    if held is not None:
        return held, True
    return pulse_duty(t, v, level, period), False


def read_far(path, tags):
    """Time and {tag: far-end wave} from the run's wrdata file; a missing column raises."""
    t, col = sim.read_wrdata(path)
    missing = [tag for tag in tags if f"v(far_{tag})" not in col]
    if missing:
        raise ValueError(f"{path}: no far-end wave for {missing[:3]}")
    return t, {tag: col[f"v(far_{tag})"] for tag in tags}


def read_op(path):
    """{node: volts} at time 0 from a wrdata file of every vector; currents and the models' internal nodes
    are left out."""
    path = Path(path)
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if len(head) < 2 or data.shape[1] != len(head) or not np.all(np.isfinite(data[0])):
        raise ValueError(f"{path}: rows do not match the header, or the first row is not finite")
    found = {name.lower(): float(v) for name, v in zip(head[1:], data[0, 1:])
             if re.fullmatch(r"[a-z_][\w.]*", name, re.I) and not name.lower().startswith("n.")}
    if not found:
        raise ValueError(f"{path}: no node voltages")
    return found


# DECK

def line_instances():
    """(instance, cell) of the bias and stages inside netlist/vcdl.spice, in order."""
    return mismatch.instances((sim.ROOT / "netlist" / "vcdl.spice").read_text(), "vcdl")


def vcdl_copy(tag, cells_of):
    """vcdl renamed vcdl_<tag>, each of its instances on the subckt `cells_of` gives it."""
    return mismatch.level_copy((sim.ROOT / "netlist" / "vcdl.spice").read_text(), "vcdl", tag, cells_of)


def path_copy(cells, seed):
    """Renamed copies of every cell instance on the path, each with its own draw; returns (text, names).

    Instance j of seed s draws from seed 1000 s + j: the receiver 0, the line's bias and stages 1.., the
    converter 100 and the buffer 101."""
    parts, cells_of = [], {}
    for j, (inst, cell) in enumerate(line_instances(), start=1):
        cells_of[inst] = f"{cell}_s{seed}_{inst}"
        parts.append(mismatch.mismatch_copy(cells, cell, cells_of[inst], 1000 * seed + j)[0])
    parts.append(vcdl_copy(f"s{seed}", cells_of))
    names = {"vcdl": f"vcdl_s{seed}"}
    for j, cell in ((0, "rx"), (100, "d2s"), (101, "clkbuf")):
        names[cell] = f"{cell}_s{seed}"
        parts.append(mismatch.mismatch_copy(cells, cell, names[cell], 1000 * seed + j)[0])
    return "\n".join(parts), names


def path_lines(tag, names):
    """One copy of the path and its loads: the wire on the converter's output and the FB return RC."""
    x = f"_{tag}"
    return f"""xrx{x} refp{x} refn{x} rxp{x} rxn{x} vbp{x} vbn{x} vdd 0 {names['rx']}
xline{x} rxp{x} rxn{x} lp{x} ln{x} vctrl vbp{x} vbn{x} {BAND_NODES} vdd 0 {names['vcdl']}
xd2s{x} lp{x} ln{x} se{x} vdd 0 {names['d2s']}
xbuf{x} se{x} near{x} vdd 0 {names['clkbuf']}
xsp{x} near{x} far{x} 0 spine
cse{x} se{x} 0 {{cwire*cfac}}
rfb1{x} far{x} fbr{x} {{2*rspine*rfac}}
cfb1{x} fbr{x} 0 {{3e-15*cfac}}
rfb2{x} fbr{x} fb{x} {{2*rspine*rfac}}
cfb2{x} fb{x} 0 {{3e-15*cfac}}
"""


def first_guess(c, tag, vctrl):
    """A .nodeset for one copy with the reference low: every stage's P side at the line's low level, N side
    high, the converter's output and the buffer's chain in the matching states. The converter's output and
    the spine are also held low by .ic, because at 0 C the operating point fails without it (as in the line
    bench)."""
    text = (sim.ROOT / "netlist" / "vcdl.spice").read_text()
    inner = sorted(set(re.findall(r"\b(l\d+[pn])\b", text)))
    low, high = f"{vctrl:.4f}", f"{c.vdd:g}"
    guess = {f"rxp_{tag}": low, f"rxn_{tag}": high, f"lp_{tag}": low, f"ln_{tag}": high,
             f"se_{tag}": "0", f"near_{tag}": "0", f"far_{tag}": "0", f"xd2s_{tag}.x": high,
             f"xbuf_{tag}.a1": high, f"xbuf_{tag}.a2": "0", f"xbuf_{tag}.a3": high}
    guess |= {f"xline_{tag}.{n}": low if n.endswith("p") else high for n in inner}
    held = " ".join(f"v({n}_{tag})=0" for n in ("se", "near", "far"))
    return ".nodeset " + " ".join(f"v({n})={v}" for n, v in guess.items()) + f"\n.ic {held}\n"


def nodesets(op, tag):
    """The nominal copy's node voltages (copy "op") as .nodeset lines for copy `tag`."""
    words = []
    for node, volts in op.items():
        head, dot, rest = node.partition(".")
        if head.endswith("_op"):
            words.append(f"v({head[:-3]}_{tag}{dot}{rest})={volts:.5g}")
    if not words:
        raise ValueError("no node of the nominal copy in the operating point")
    return "".join(f".nodeset {' '.join(words[k:k + 16])}\n" for k in range(0, len(words), 16))


def run_end(c, fref, span):
    """End of a transient `span` periods after the first reference edge."""
    return T0 + c.params["ref_t2080"] / 0.6 + span / fref


def stopping_run(c, fref, tag, out, step=STEP):
    """A transient of copy `tag` that ends once its reading is settled (settled_duty): its second pulse
    complete and an edge in the last period of a SPAN run, or no edge there. A copy that has neither runs on
    to SPAN_LONG. The run checks the far end at STOP_HIGH and STOP_LOW, so every VDD/2 crossing it counts
    is in the wave it writes."""
    end, end_long = run_end(c, fref, SPAN), run_end(c, fref, SPAN_LONG)
    settle = end - 1.0 / fref
    far, high, low = f"v(far_{tag})", STOP_HIGH * c.vdd, STOP_LOW * c.vdd
    return f""".save {far}
.control
set wr_singlescale
set wr_vecnames
let edges = 0
let tedge = 0
let checked = 0
let full = 0
let done = 0
let halts = 0
* At time 0 the vectors are scalars and cannot be indexed, so the first check waits for a later point.
stop when time > 1e-12 when {far} > {high:.4f}
stop when time > {end:.6e}
tran {step:.3g} {end_long:.6e} 0 {step:.3g}
while done = 0
  let halts = halts + 1
  let last = length(time) - 1
  let now = time[last]
  let vnow = {far}[last]

  * EDGE REACHED
  if edges % 2 = 0
    if vnow > {high:.4f}
      let edges = edges + 1
      let tedge = now
    end
  else
    if vnow < {low:.4f}
      let edges = edges + 1
      let tedge = now
    end
  end

  * END OF THE RUN
  if now > {end_long * (1 - 1e-9):.9e}
    let done = 1
  end
  if halts > {MAX_HALTS}
    let done = 1
  end

  * SPAN REACHED: HELD, OR ON TO SPAN_LONG
  if done = 0
    if checked = 0
      if now > {end:.6e}
        let checked = 1
        if tedge < {settle:.6e}
          let done = 1
        else
          let full = 1
        end
      end
    end
  end

  * SECOND PULSE COMPLETE
  if done = 0
    if full = 0
      if edges > 3
        if tedge > {settle:.6e}
          let done = 1
        end
      end
    end
  end

  if done = 0
    delete all
    if full = 0
      if edges % 2 = 0
        stop when {far} > {high:.4f}
      else
        stop when {far} < {low:.4f}
      end
      if checked = 0
        stop when time > {end:.6e}
      end
    end
    resume
  end
end
wrdata {out} {far}
.endc
"""


def deck(c, folder, fref, band, vctrl, tags, names, copies="", guesses="", analysis=None, step=STEP, name="far",
         span=SPAN):
    """The path's copies `tags` on one reference; by default a transient of `span` periods, the far ends
    written to <name>.dat and the copies' cells to <name>_cells.spice."""
    T = 1.0 / fref
    vlo = c.params["ref_vcm"] - c.params["ref_vpp"] / 2
    vhi = c.params["ref_vcm"] + c.params["ref_vpp"] / 2
    ramp = c.params["ref_t2080"] / 0.6
    vp = f"PULSE({vlo:g} {vhi:g} {T0:g} {ramp:g} {ramp:g} {T / 2 - ramp:g} {T:g})"
    vn = f"PULSE({vhi:g} {vlo:g} {T0:g} {ramp:g} {ramp:g} {T / 2 - ramp:g} {T:g})"
    if copies:
        (Path(folder) / f"{name}_cells.spice").write_text(copies + "\n")
        extra = f'.include "{Path(folder) / f"{name}_cells.spice"}"\n'
    else:
        extra = f'.include "{sim.ROOT / "netlist" / "vcdl.spice"}"\n'
    bands = "".join(f"vb{k} b{k} 0 {c.vdd * high:g}\n" for k, high in enumerate(pumpmeas.band_lines(band)))
    probes = " ".join(f"v(far_{tag})" for tag in tags)
    if analysis is None:
        tstop = run_end(c, fref, span)
        analysis = f"""* reference held low for the operating point
.tran {step:.3g} {tstop:.5g} 0 {step:.3g}
.save {probes}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {Path(folder) / f"{name}.dat"} {probes}
.endc
"""
    return f"""* duty bench: {c.name}, {c.temp:g} C, fref = {fref:g}, band {band}, VCTRL {vctrl:.4f} V
{c.header()}{sim.cells_include(folder, CELLS)}{extra}.include "{sim.ROOT / "netlist" / "spine.spice"}"
vdd vdd 0 {{vdd}}
vctrl vctrl 0 {vctrl:.5f}
{bands}{sim.reference(vp, vn, [(f"refp_{tag}", f"refn_{tag}") for tag in tags])}{"".join(path_lines(t, names[t]) for t in tags)}{guesses}
.option method=trap klu
{analysis}"""


def nominal_op(c, folder, fref, band, vctrl):
    """Node voltages of the nominal path with the reference held, for the copies' first guess. A one-step
    transient gives them, because a plain operating point ignores the .ic that 0 C needs."""
    out = Path(folder) / "op.dat"
    analysis = f""".tran 0.1p 0.1p 0 0.1p
.control
set wr_singlescale
set wr_vecnames
run
wrdata {out} all
.endc
"""
    text = deck(c, folder, fref, band, vctrl, ["op"], {"op": NOMINAL}, guesses=first_guess(c, "op", vctrl),
                analysis=analysis)
    sim.ngspice(folder, text, "op")
    return read_op(out)


# SEEDS

def seed_duties(c, folder, fref, band, lock_v, cells):
    """({tag: duty %}, [tags whose clock is lost]) over SEEDS, each copy of `cells` (the cells' netlist) in a
    transient of its own.

    One copy a run costs less than its share of a deck of ten (about 11 % fewer iterations, and an operating
    point of 0.1 s against 2.6 s for ten), and its run can stop as soon as its own reading is settled. A run
    whose wave does not settle the reading runs again to SPAN_LONG without stops."""
    op = nominal_op(c, folder, fref, band, lock_v)
    period, level = 1.0 / fref, c.vdd / 2
    end, end_long = run_end(c, fref, SPAN), run_end(c, fref, SPAN_LONG)
    duties, lost = {}, []
    for seed in SEEDS:
        tag = f"s{seed}"
        text, names = path_copy(cells, seed)
        guesses = nodesets(op, tag)
        out = Path(folder) / f"far_{tag}.dat"
        sim.ngspice(folder, deck(c, folder, fref, band, lock_v, [tag], {tag: names}, text, guesses,
                                 analysis=stopping_run(c, fref, tag, out), name=f"far_{tag}"), f"seed_{seed}")
        t, far = read_far(out, [tag])
        try:
            got = settled_duty(t, far[tag], level, period, end, end_long)
        except ValueError as e:
            sys.exit(f"seed {seed}: {e}")
        if got is None:
            print(f"# seed {seed}: the run stopped at {t[-1] * 1e12:.0f} ps before its reading was settled; "
                  f"running it again over {SPAN_LONG:g} periods")
            sim.ngspice(folder, deck(c, folder, fref, band, lock_v, [tag], {tag: names}, text, guesses,
                                     name=f"far_{tag}_long", span=SPAN_LONG), f"seed_{seed}_long")
            t, far = read_far(Path(folder) / f"far_{tag}_long.dat", [tag])
            try:
                got = settled_duty(t, far[tag], level, period, end, end_long)
            except ValueError as e:
                sys.exit(f"seed {seed}: {e}")
            if got is None:
                sys.exit(f"seed {seed}: no reading in {SPAN_LONG:g} periods")
        duties[tag] = got[0]
        if got[1]:
            lost.append(tag)
    return duties, lost


# MAIN

def main():
    ap = argparse.ArgumentParser(description="duty cycle at the spine's far end")
    ap.add_argument("--corner")
    ap.add_argument("--fref", type=float)
    ap.add_argument("--temp", type=float)
    ap.add_argument("--nominal", action="store_true", help="the nominal path alone, no mismatch")
    a = ap.parse_args()
    c = sim.Corner(a.corner, **({} if a.temp is None else {"temp": a.temp}))
    fref = a.fref or c.env("fref", 3.2e9)
    folder = sim.run_folder(f"duty-{c.name}-t{c.temp:g}-{fref / 1e9:g}g" + ("-nominal" if a.nominal else ""))

    cells = sim.netlist_text(CELLS)

    # The search's first edges at 2 ps steps: the lock point moves by about 0.2 mV and the pick costs half.
    try:
        band, lock_v = preset.lock_point(c, fref, folder, PICK_STEP)
    except preset.PresetError as e:
        sys.exit(f"no lock point: {e}")
    print(f"band = {band}")
    print(f"lock_v = {lock_v:.4f}")

    period = 1.0 / fref
    if a.nominal:
        tags = ["n"]
        sim.ngspice(folder, deck(c, folder, fref, band, lock_v, tags, {"n": NOMINAL},
                                 guesses=first_guess(c, "n", lock_v), step=STEP_NOMINAL), "nominal")
        t, far = read_far(Path(folder) / "far.dat", tags)
        duties, lost = copy_duties(t, far, c.vdd / 2, period)
    else:
        duties, lost = seed_duties(c, folder, fref, band, lock_v, cells)
    if a.nominal:
        if lost:
            sys.exit("the nominal path does not pass the clock")
        sim.emit("duty_pct", duties["n"], "{:.3f}")
        sim.emit("error_pct", abs(duties["n"] - 50.0), "{:.3f}")
        return
    for tag in duties:
        print(f"# seed {tag[1:]}: duty {duties[tag]:.3f} %" + (", clock lost" if tag in lost else ""))
    mean, sigma, error = duty_error(list(duties.values()))
    sim.emit("mean_pct", mean, "{:.3f}")
    sim.emit("sigma_pct", sigma, "{:.3f}")
    sim.emit("error_3sigma_pct", error, "{:.3f}")
    sim.emit("seed_min_pct", min(duties.values()), "{:.3f}")
    sim.emit("seed_max_pct", max(duties.values()), "{:.3f}")
    sim.emit("lost_seeds", len(lost))


if __name__ == "__main__":
    started = time.time()
    main()
    sim.emit_times(started)
