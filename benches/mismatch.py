"""Mismatch copies of a cell for the benches that run fixed seeds (pump, rbias, pumpctl).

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
