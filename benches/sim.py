"""Shared plumbing for the project's command benches: corner header, cell netlist, one ngspice run.

Under `signoff run` / `signoff sim` the header and the cells come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and the run folder is $SIGNOFF_DIR.  Run by hand (make targets), the same bench
builds the header from the locked corner table and takes the cells from build/netlist/.
"""

import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "deskew_dll.limits.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"

# The upstream clock buffer that drives REFP and REFN: its output resistance and the wire and pin
# capacitance at each pin. Ideal passives, so they take the corner's rfac and cfac.
REF_RS = 50.0
REF_C = 20e-15


def corner_table():
    return {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}


class Corner:
    """The conditions of one run: process, vdd, temp and the specification's parameters."""

    def __init__(self, name=None, **changes):
        under_signoff = "SIGNOFF_CORNER" in os.environ and name is None
        name = os.environ["SIGNOFF_CORNER"] if under_signoff else (name or "tt_0v70_25c")
        entry = corner_table()[name]
        self.name, self.process = name, entry["process"]
        self.vdd, self.temp = float(entry["vdd"]), float(entry["temp"])
        self.params = dict(entry["params"])
        if under_signoff:  # signoff's --at and the rows' `at` arrive as environment variables
            self.vdd, self.temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
            for key in list(self.params):
                if f"SIGNOFF_{key.upper()}" in os.environ:
                    self.params[key] = float(os.environ[f"SIGNOFF_{key.upper()}"])
        for key, value in changes.items():
            if key in ("vdd", "temp"):
                setattr(self, key, float(value))
            else:
                self.params[key] = float(value)
        self.under_signoff = under_signoff
        self.changed = bool(changes)      # a hand change of vdd, temp or a parameter: own header

    def env(self, key, default):
        """A bench condition (fref, ...) from signoff's environment, else the default."""
        return float(os.environ.get(f"SIGNOFF_{key.upper()}", default))

    def header(self):
        if self.under_signoff and not self.changed:
            return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
        lines = [f".include {PDK}/models/ngspice/7nm_{self.process.upper()}.pm", f".temp {self.temp:g}",
                 f".param vdd={self.vdd:g}"] + [f".param {k}={v}" for k, v in self.params.items()]
        return "\n".join(lines) + "\n"


def cell_paths(cells=None):
    """build/netlist's files of `cells`, or all of them."""
    paths = [ROOT / "build" / "netlist" / f"{c}.spice" for c in cells] if cells else sorted((ROOT / "build" / "netlist").glob("*.spice"))
    if not paths:
        sys.exit("no cell netlists in build/netlist: run `make netlists` first")
    return paths


def cells_include(folder, cells=None, merge=False):
    """The cells' netlist: signoff's, or one file made of build/netlist/*.spice (only `cells`, if given);
    with `merge`, a copy in the run folder with its parallel devices merged."""
    if "SIGNOFF_NETLIST" in os.environ:
        if not merge:
            return f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
        return write_cells(folder, [Path(os.environ["SIGNOFF_NETLIST"]).read_text()], merge=True)
    return write_cells(folder, [cell_text(path) for path in cell_paths(cells)], merge=merge)


def netlist_text(cells=None):
    """The cells' netlist as text, for benches that copy or parse it: signoff's, or build/netlist's."""
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "\n".join(cell_text(path) for path in cell_paths(cells))


def cell_text(path):
    """One cell's netlist as xschem wrote it, less its closing .end (the file is included mid-deck)."""
    if not Path(path).exists():
        sys.exit(f"no netlist {path}: run `make netlists` first")
    return "\n".join(line for line in Path(path).read_text().split("\n") if line.strip().lower() != ".end")


def write_cells(folder, texts, merge=False):
    """The run's cells.spice from the cells' texts, or with `merge` cells_merged.spice with their parallel
    devices merged; returns its .include line. Under signoff the run folder's cells.spice is signoff's own
    netlist, which benches read again for their mismatch copies, so a merged copy never takes its name."""
    out = Path(folder) / ("cells_merged.spice" if merge else "cells.spice")
    text = "\n".join(texts)
    out.write_text((merge_parallel(text) if merge else text) + "\n")
    return f'.include "{out}"\n'


# Transistors of one subckt on the same four nets, with the same model and the same parameters but nfin,
# are simulated as one device of their summed fins. BSIM-CMG scales every current and charge with NFIN, so
# the merge is exact (three 3-fin PMOS against one of 9 fins: 3e-10 A apart at 0.36 mA in a switching
# transient); it halves the pump's device count, whose sources are split for matching. A line with its
# own delvtrand (a mismatch copy) or a continuation is never merged. The merge changes ngspice's path to an
# operating point: the model bench's pump steps at ss 0 C found none with it. So only the benches that start
# from .ic (uic) and the pump bench, run with it at every point, take merged cells.
DEVICE = re.compile(r"^(N\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)((?:\s+\S+)*)\s*$", re.I)


def merge_parallel(text):
    """`text` with each group of parallel, identical transistors of a subckt as one line of summed nfin."""
    lines = text.split("\n")
    out, groups, scope = [], {}, 0
    for k, line in enumerate(lines):
        if re.match(r"\s*\.(subckt|ends)\b", line, re.I):
            scope += 1
        m = DEVICE.match(line)
        follows = k + 1 < len(lines) and lines[k + 1].lstrip().startswith("+")
        params = m and m[7].split()
        fins = m and [p for p in params if p.lower().startswith("nfin=")]
        if not m or follows or "delvtrand" in line.lower() or len(fins) != 1 or not fins[0][5:].isdigit():
            out.append(line)
            continue
        key = (scope, m[2], m[3], m[4], m[5], m[6].lower(),
               tuple(sorted(p.lower() for p in params if not p.lower().startswith("nfin="))))
        if key in groups:
            index, total = groups[key]
            groups[key] = (index, total + int(fins[0][5:]))
            out.append(None)
            continue
        groups[key] = (len(out), int(fins[0][5:]))
        out.append(line)
    for index, total in groups.values():
        out[index] = re.sub(r"(?i)\bnfin=\d+", f"nfin={total}", out[index], count=1)
    return "\n".join(line for line in out if line is not None)


def reference(vp, vn, pins=(("refp", "refn"),)):
    """Deck lines for the reference: one source pair carrying the specification's edges (`vp`, `vn` are
    SPICE source values, PULSE(...) or PWL(...)), and behind it REF_RS and REF_C to each pin pair of
    `pins`, so that every load on a pin sees its own upstream buffer."""
    lines = [f"Vref_p ref_src_p 0 {vp}", f"Vref_n ref_src_n 0 {vn}"]
    for p, n in pins:
        for side, pin in (("p", p), ("n", n)):
            lines += [f"Rref_{pin} ref_src_{side} {pin} {{{REF_RS:g}*rfac}}",
                      f"Cref_{pin} {pin} 0 {{{REF_C:g}*cfac}}"]
    return "\n".join(lines) + "\n"


def emit_times(started):
    """Print the bench's wall time and its core time: every ngspice run is one thread, so the core time
    is the CPU time of the bench's child processes (each waited for) plus its own."""
    own, done = os.times(), time.time()
    print(f"wall_s = {done - started:.1f}")
    print(f"core_s = {own.user + own.system + own.children_user + own.children_system:.1f}")


def run_folder(name):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / name)
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    init.write_text(f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {PDK}/models/osdi/bsimcmg.osdi\n")
    return folder


ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|doAnalyses: TRAN", re.M)


def ngspice(folder, deck_text, name="run"):
    """Run one deck in its folder; exit non-zero (signoff's rule) if ngspice reports an error."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text if deck_text.rstrip().endswith(".end") else deck_text + "\n.end\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or bad:
        sys.exit(f"ngspice failed in {folder}/{name}.log: {bad[:2] or done.returncode}")
    return log


def ngspice_first(folder, tries):
    """Run the decks of `tries`, (name, text, what the run changes) each, in turn until one passes, and
    return its log. A text may be a function that builds it, called only when its turn comes. Before each
    retry one line says which run stopped and what the next changes (never ngspice's own error text,
    which signoff reads as a failure); if the last run stops too, the bench exits as ngspice() does."""
    for k, (name, text, what) in enumerate(tries):
        if k:
            print(f"# {tries[k - 1][0]}: ngspice stopped (see {folder}/{tries[k - 1][0]}.log); "
                  f"running it again {what}", flush=True)
        try:
            return ngspice(folder, text() if callable(text) else text, name=name)
        except SystemExit:
            if k == len(tries) - 1:
                raise


def read_wrdata(path):
    """Time and {vector: array} of a wrdata file written with wr_singlescale and wr_vecnames; a header that
    does not match the rows raises."""
    path = Path(path)
    with open(path) as f:
        head = [h.lower() for h in f.readline().split()]
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if len(head) < 2 or data.shape[1] != len(head):
        raise ValueError(f"{path}: rows do not match the header")
    return data[:, 0], {h: data[:, i] for i, h in enumerate(head)}


def measures(log):
    """{name: value} of the 'name = number' lines of a log; a failed measure is left out."""
    found = {}
    for m in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", log):
        found[m[1].lower()] = float(m[2])
    return found


def emit(name, value, fmt="{:.4g}"):
    """Print one figure the way signoff reads it."""
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        sys.exit(f"figure {name} could not be computed")
    print(f"{name} = {fmt.format(value)}")
