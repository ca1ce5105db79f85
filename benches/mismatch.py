"""Mismatch copies of cells and of the levels above them, for the benches that run fixed seeds.

The kit has no mismatch models, so each copy carries delvtrand on every transistor line, drawn from a
Gaussian of sigma 15 mV (the specification's one-sigma V_T per device) with a fixed seed.
"""

import re

import numpy as np

SIGMA_VT = 0.015          # one-sigma V_T offset of every transistor (volts)
SEEDS = range(1, 21)      # the 20 fixed seeds


def subckt_body(text, name):
    """The lines of `.subckt name ... .ends` in a netlist; raises if the cell is missing or unclosed."""
    lines = text.split("\n")
    start = [i for i, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(name)}\s", line, re.I)]
    if len(start) != 1:
        raise ValueError(f"{len(start)} definitions of subckt {name}")
    for end in range(start[0] + 1, len(lines)):
        if re.match(r"\s*\.subckt\b", lines[end], re.I):
            break
        if re.match(r"\s*\.ends\b", lines[end], re.I):
            return lines[start[0]:end + 1]
    raise ValueError(f"subckt {name} has no .ends")


def draws(seed, count, sigma=SIGMA_VT):
    """The V_T offsets of one seed, in device order."""
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def mismatch_copy(text, name, new_name, seed, sigma=SIGMA_VT):
    """Subckt `name` renamed `new_name`, each transistor line (N...) with its own delvtrand.

    Returns the copy and {device: offset}.  A subckt without transistors raises."""
    body = subckt_body(text, name)
    devices = [i for i, line in enumerate(body) if line[:1].upper() == "N"]
    if not devices:
        raise ValueError(f"subckt {name} has no transistor lines")
    if any("delvtrand" in body[i].lower() for i in devices):
        raise ValueError(f"subckt {name} already carries mismatch")
    offsets = draws(seed, len(devices), sigma)
    out, shifts = list(body), {}
    out[0] = re.sub(rf"(\.subckt\s+){re.escape(name)}(\s)", rf"\g<1>{new_name}\2", body[0], count=1, flags=re.I)
    for i, dv in zip(devices, offsets):
        out[i] = f"{body[i].rstrip()} delvtrand={dv:.6f}"
        shifts[body[i].split()[0]] = float(dv)
    return "\n".join(out), shifts


def instances(text, name):
    """(instance, cell) of the subckt instances inside `.subckt name`, in order."""
    body = subckt_body(text, name)
    found = [(w[0].lower(), w[-1]) for w in (row.split() for row in body[1:]) if w and w[0][:1].lower() == "x"]
    if not found:
        raise ValueError(f"no instances in {name}")
    return found


def level_copy(text, name, tag, cells_of):
    """Subckt `name` renamed name_<tag>, each instance listed in `cells_of` on the subckt it gives."""
    body = subckt_body(text, name)
    out = [re.sub(rf"(?i)(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{name}_{tag}", body[0], count=1)]
    for row in body[1:]:
        words = row.split()
        if words and words[0].lower() in cells_of:
            words[-1] = cells_of[words[0].lower()]
            row = " ".join(words)
        out.append(row)
    return "\n".join(out)


def core_copy(cells, line_text, core_text, seed, keep=("spine",)):
    """The loop's core with every transistor of every instance drawn on its own, as dll_core_s<seed>.

    Instance j of the line (vcdl) draws from seed 1000 seed + j, instance k of the core from
    1000 seed + 100 + k; cells in `keep` (no transistors) stay as they are. Returns the text of the copies
    and the core's new name."""
    parts, line_cells, core_cells = [], {}, {}
    for j, (inst, cell) in enumerate(instances(line_text, "vcdl"), start=1):
        line_cells[inst] = f"{cell}_s{seed}_{inst}"
        parts.append(mismatch_copy(cells, cell, line_cells[inst], 1000 * seed + j)[0])
    parts.append(level_copy(line_text, "vcdl", f"s{seed}", line_cells))
    for k, (inst, cell) in enumerate(instances(core_text, "dll_core")):
        if cell == "vcdl":
            core_cells[inst] = f"vcdl_s{seed}"
        elif cell not in keep:
            core_cells[inst] = f"{cell}_s{seed}_{inst}"
            parts.append(mismatch_copy(cells, cell, core_cells[inst], 1000 * seed + 100 + k)[0])
    parts.append(level_copy(core_text, "dll_core", f"s{seed}", core_cells))
    return "\n".join(parts) + "\n", f"dll_core_s{seed}"
