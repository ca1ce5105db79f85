#!/usr/bin/env python3
import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mismatch  # noqa: E402
import preset  # noqa: E402
import pumpmeas  # noqa: E402
import sim  # noqa: E402

SEEDS = range(1, 41)                 # one latch copy per seed, seed s for copy s
AROUND_PS = (3.0, -3.0, 1.6, -1.6, 0.6, -0.6)
COARSE_PS = (6.0, -6.0, 4.0, -4.0, 3.0, -3.0, 2.0, -2.0, 1.0, -1.0, 0.0)
FINE_POINTS = 11                     # nominal copy by hand: the coarse bracket in tenths, up, then down
FORCE_PS = 8.0                       # forcing and warm-up windows, far from any switching point
SETTLE_CYCLES = 4                    # tail run: cycles before the recorded window
TAIL_STEPS_PER_CYCLE = 200
SIMPLIFY_V = 2e-3                    # replayed waves within 2 mV of the recording
ENABLED_AT = 1.75                    # enabled FB edge, in periods after the start of its window

# Trapezoidal at 2 ps is the largest step the latch copies survive (3 ps stops at the pins).
METHOD, TMAX = "trap", 2e-12
FALLBACK_METHOD, FALLBACK_TMAX = "gear", 1.5e-12

TAIL_CELLS = ["rx", "dstage", "rbias", "salatch", "tspc_div4", "pumpctl", "d2s", "clkbuf"]
CORE = sim.ROOT / "netlist" / "dll_core.spice"
Q_LOAD = "0.3f"                      # pump control's inputs and their wire
DONE_LOAD = "0.5f"


# READERS

def crossings(t, v, level, rising=True):
    """Times where v crosses level, rising or falling, by linear interpolation."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1 or not np.all(np.isfinite(v)):
        raise ValueError("wave is not one finite column on its time axis")
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def one_crossing(t, v, level, start, stop, rising=True):
    """The single crossing of level inside [start, stop); none or several raise."""
    found = crossings(t, v, level, rising)
    found = found[(found >= start) & (found < stop)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} {'rising' if rising else 'falling'} crossings of {level:g} V "
                         f"in {start * 1e9:.4f}-{stop * 1e9:.4f} ns, one expected")
    return float(found[0])


def decision(t, q, when, vdd):
    """Q at `when`: 1 (late) or 0 (early). A level between 15 % and 85 % of VDD is no decision and raises."""
    level = float(np.interp(when, t, q))
    if 0.15 * vdd < level < 0.85 * vdd:
        raise ValueError(f"Q at {level:.3f} V at {when * 1e9:.4f} ns: unresolved")
    return int(level > vdd / 2)


def switching_point(deltas, decisions):
    """Reference-minus-FB time where a copy's decisions turn from late (1) to early (0), midway between the
    nearest steps. The decisions, in order of delta, must read late then early, each at least once."""
    lower, upper = switching_interval(deltas, decisions)
    if not (np.isfinite(lower) and np.isfinite(upper)):
        raise ValueError(f"decisions read {'late' if np.isfinite(lower) else 'early'} at every step")
    return (lower + upper) / 2


def switching_interval(deltas, decisions):
    """The steps a copy's switching point lies between, (lower, upper); a copy late at every step has no
    upper step (inf), one early at every step no lower one (-inf). Decisions must read late, then early."""
    deltas, decisions = np.asarray(deltas, float), np.asarray(decisions)
    if len(deltas) != len(decisions) or len(deltas) < 2 or not np.all(np.isfinite(deltas)):
        raise ValueError("steps and decisions do not pair up")
    if not set(decisions.tolist()) <= {0, 1}:
        raise ValueError(f"decisions other than 0 and 1: {decisions.tolist()}")
    order = np.argsort(deltas)
    d, q = deltas[order], decisions[order]
    late = int(q.sum())
    if np.any(q[:late] != 1):
        raise ValueError(f"decisions by step are not late then early: {q.tolist()}")
    return (float(d[late - 1]) if late else -np.inf, float(d[late]) if late < len(d) else np.inf)


def normal_cdf(x):
    """Standard normal distribution function (Abramowitz and Stegun 7.1.26, error below 1.5e-7)."""
    x = np.asarray(x, float)
    z = np.abs(x) / np.sqrt(2)
    k = 1 / (1 + 0.3275911 * z)
    poly = k * (0.254829592 + k * (-0.284496736 + k * (1.421413741 + k * (-1.453152027 + k * 1.061405429))))
    erf = 1 - poly * np.exp(-z * z)
    return 0.5 * (1 + np.sign(x) * erf)


def interval_fit(intervals):
    """Mean and sigma of a normal population from switching intervals, by maximum likelihood, sigma scaled
    by sqrt(n / (n - 1)) as a sample sigma is. Returns mean, sigma, |mean| + 3 sigma."""
    lo, hi = (np.array(v, float) for v in zip(*intervals)) if len(intervals) else (np.array([]), np.array([]))
    if len(lo) < 2 or np.any(np.isnan(lo)) or np.any(np.isnan(hi)) or np.any(lo >= hi):
        raise ValueError(f"{len(lo)} switching intervals, or one empty")
    ends = np.concatenate([lo[np.isfinite(lo)], hi[np.isfinite(hi)]])
    if not np.all(np.isfinite(lo) | np.isfinite(hi)) or np.ptp(ends) <= 0:
        raise ValueError("switching intervals give no scale")
    if np.all(~np.isfinite(lo)) or np.all(~np.isfinite(hi)):
        raise ValueError("every switching point lies beyond the steps on one side")
    scale = np.ptp(ends)
    mean, sigma = float(np.mean(ends)), scale / 4
    span_m, span_s = scale, 2.0
    for _ in range(6):
        means = mean + span_m * np.linspace(-1, 1, 41)
        sigmas = sigma * np.exp(span_s * np.linspace(-1, 1, 41))
        m, sg = means[:, None, None], sigmas[None, :, None]
        p = normal_cdf((hi - m) / sg) - normal_cdf((lo - m) / sg)
        like = np.sum(np.log(np.maximum(p, 1e-300)), axis=2)
        i, j = np.unravel_index(np.argmax(like), like.shape)
        mean, sigma = float(means[i]), float(sigmas[j])
        span_m, span_s = span_m / 5, span_s / 5
    sigma *= np.sqrt(len(lo) / (len(lo) - 1))
    return mean, sigma, abs(mean) + 3 * sigma


def simplify(t, v, tolerance):
    """Indices of the points a piecewise-linear wave keeps within `tolerance` of every sample (first and
    last always kept)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    keep, stack = {0, len(t) - 1}, [(0, len(t) - 1)]
    while stack:
        i, j = stack.pop()
        if j - i < 2:
            continue
        inner = np.arange(i + 1, j)
        line_v = v[i] + (v[j] - v[i]) * (t[inner] - t[i]) / (t[j] - t[i])
        k = int(np.argmax(np.abs(v[inner] - line_v)))
        if abs(v[inner][k] - line_v[k]) > tolerance:
            keep.add(int(inner[k]))
            stack += [(i, int(inner[k])), (int(inner[k]), j)]
    return sorted(keep)


def read_columns(path, names):
    """{name: column} of a wrdata file written with wr_singlescale and wr_vecnames; every name must be there."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"no wave file {path}")
    with open(path) as f:
        head = [h.lower() for h in f.readline().split()]
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if len(head) < 2 or data.shape[1] != len(head) or len(data) < 2:
        raise ValueError(f"{path}: rows do not match the header")
    missing = [n for n in names if n.lower() not in head]
    if missing:
        raise ValueError(f"{path}: no column {missing[:3]}")
    return {"time": data[:, 0]} | {n: data[:, head.index(n.lower())] for n in names}


# PRODUCT TAIL

def lock_point(c, fref, folder, found=None):
    """Band and VCTRL by the search rule, as preset.pick with 2 ps steps: the tail needs the line near its
    lock point, not the delay to a tenth of a picosecond."""
    period_ps = 1e12 / fref
    band, d_search, volts, delays = preset.band_curve(c, folder, period_ps, "2p", "2p", "lock", found)
    band, volts, delays = preset.follow_acquisition(c, folder, band, volts, delays, period_ps, "2p", "lock")
    _, lock_v = preset.on_curve(band, volts, delays, period_ps)
    return band, lock_v


def core_text():
    return CORE.read_text()


def tail_subckt(text):
    """dll_core with its pump taken out (VCTRL is the bench's), renamed dll_tail, without its includes."""
    body = mismatch.subckt_body(text, "dll_core")
    kept = [b for b in body if not re.match(r"\s*xcp\s", b, re.I)]
    if len(kept) != len(body) - 1:
        raise ValueError("dll_core does not hold exactly one pump instance xcp")
    kept[0] = re.sub(r"(?i)dll_core", "dll_tail", kept[0], count=1)
    kept[-1] = ".ends dll_tail"
    return "\n".join(kept) + "\n"


def core_ports(text):
    m = re.search(r"(?im)^\s*\.subckt\s+dll_core\s+([^\n]*)$", text)
    if not m:
        raise ValueError("no dll_core subckt")
    return m[1].split()


def return_lines(text, tag):
    """dll_core's FB return (FAR through fbr1 to FB), for one latch copy fed from the replayed far end."""
    lines = [b for b in mismatch.subckt_body(text, "dll_core") if re.match(r"\s*[rc]r\d+\s", b, re.I)]
    if len(lines) < 2 or not any(re.search(r"\bFB\b", b) for b in lines):
        raise ValueError("dll_core has no FB return from FAR")
    names = {"FAR": "far", "VSS": "0", "FB": f"fb_{tag}", "fbr1": f"fbr1_{tag}"}
    out = []
    for b in lines:
        parts = b.split()
        parts[0] += f"_{tag}"
        parts[1:3] = [names.get(p, p) for p in parts[1:3]]
        if any(p not in names.values() for p in parts[1:3]):
            raise ValueError(f"unexpected node in the FB return: {b}")
        out.append(" ".join(parts))
    return "\n".join(out) + "\n"


def reference_pulse(c, period, first):
    vlo, vhi = c.params["ref_vcm"] - c.params["ref_vpp"] / 2, c.params["ref_vcm"] + c.params["ref_vpp"] / 2
    ramp = c.params["ref_t2080"] / 0.6
    start = first - ramp / 2
    pulse = lambda a, b: f"PULSE({a} {b} {start:.6g} {ramp:.6g} {ramp:.6g} {period / 2 - ramp:.6g} {period:.6g})"
    return pulse(vlo, vhi), pulse(vhi, vlo)


def tail_deck(c, folder, period, band, vctrl, method="trap"):
    text = core_text()
    (Path(folder) / "tail.spice").write_text(tail_subckt(text))
    levels = pumpmeas.band_lines(band)
    ports = {"REFP": "refp", "REFN": "refn", "FAR": "far", "VCTRL": "vctrl", **{f"B{k}": f"b{k}" for k in range(len(levels))},
             "TURBO": "0", "FORCE_UP": "0", "PUMP_EN": "vdd", "PRESET": "0", "VPRE": "0", "VHI": "0", "VLO": "0", "CLK_L": "clk_l",
             "DEC0": "dec0", "DEC1": "dec1", "DEC2": "dec2", "DEC3": "dec3", "CLHI": "0", "CLLO": "0",
             "VDD": "vdd", "VSS": "0"}
    nodes = [ports[p] for p in core_ports(text)]
    vp, vn = reference_pulse(c, period, period / 4)
    tstop = (SETTLE_CYCLES + 10) * period
    return f"""* detector bench: product tail at {c.name}, band {band}, VCTRL {vctrl:.4f} V
{c.header()}{sim.cells_include(folder, TAIL_CELLS)}.include "{sim.ROOT / "netlist" / "vcdl.spice"}"
.include "{sim.ROOT / "netlist" / "spine.spice"}"
.include "{Path(folder) / "tail.spice"}"
VDD vdd 0 {{vdd}}
VCTRL vctrl 0 {vctrl:.5f}
{"".join(f"VB{k} b{k} 0 {c.vdd * high:g}{chr(10)}" for k, high in enumerate(levels))}{sim.reference(vp, vn)}XT {" ".join(nodes)} dll_tail
.option method={method} klu
.tran 0.5p {tstop:.6g} 0 {period / TAIL_STEPS_PER_CYCLE:.4g} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata tail.dat v(far) v(xt.fb) v(xt.enf)
.endc
"""


def record_tail(t, far, fb, enf, period, vdd):
    """The last whole ENF period of the tail run, as the replay needs it: a 4T window starting ENABLED_AT
    periods before an enabled FB edge. Returns times from the window's start, FAR, ENF, the enabled FB
    edge's far-end crossing in the window, the return's delay and the far end's 20-80 % rise time."""
    half = vdd / 2
    enf_up = crossings(t, enf, half)
    window = 4 * period
    for e in reversed(enf_up[enf_up + period < t[-1]]):
        edge = one_crossing(t, fb, half, e, e + period)
        start = edge - ENABLED_AT * period
        if start + window <= t[-1] and start - window >= t[0] + SETTLE_CYCLES * period / 2:
            break
    else:
        raise ValueError("no whole ENF period to record in the tail run")

    # settled: every far-end edge of the window where it was one ENF period earlier
    now = crossings(t, far, half)
    now = now[(now >= start) & (now < start + window)]
    before = crossings(t, far, half)
    before = before[(before >= start - window) & (before < start)]
    if len(now) != 4 or len(before) != 4 or np.max(np.abs(now - before - window)) > 0.2e-12:
        raise ValueError("far end not settled to one period over the tail run")
    if np.max(np.abs(np.diff(now) - period)) > 0.2e-12:
        raise ValueError("far-end period differs from the reference's")

    far_edge = one_crossing(t, far, half, edge - period / 2, edge + period / 4)
    inside = (t >= start) & (t <= start + window)
    tw = t[inside] - start
    low, high = crossings(t, far, 0.2 * vdd), crossings(t, far, 0.8 * vdd)
    r80 = high[(high > far_edge) & (high < far_edge + period / 2)][0]
    r20 = low[(low < far_edge) & (low > far_edge - period / 2)][-1]
    return tw, far[inside], enf[inside], far_edge - start, edge - far_edge, r80 - r20


def tail(c, folder, period, band, vctrl):
    tries = [("tail", tail_deck(c, folder, period, band, vctrl), ""),
             ("tail_gear", lambda: tail_deck(c, folder, period, band, vctrl, "gear"), "with gear")]
    sim.ngspice_first(folder, tries)
    w = read_columns(Path(folder) / "tail.dat", ["v(far)", "v(xt.fb)", "v(xt.enf)"])
    return record_tail(w["time"], w["v(far)"], w["v(xt.fb)"], w["v(xt.enf)"], period, c.vdd)


# DETECTOR RUN

def replay(tw, v, windows, window):
    """B-source pwl(time, ...) text of one recorded window repeated `windows` times. A B-source sets no
    breakpoints, where a PWL source would cut the step at each of the recording's corners."""
    keep = simplify(tw, v, SIMPLIFY_V)
    pts = []
    for k in range(windows):
        pts += [(k * window + tw[i], v[i]) for i in keep if i < len(tw) - 1 or k == windows - 1]
    pairs = [f"{a:.5e}, {b:.5f}" for a, b in pts]
    return "pwl(time,\n+ " + ",\n+ ".join(", ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)) + ")"


def reference_edges(c, window, period, far_edge, offsets):
    """Source-side PWL points: in window k every edge is moved by offsets[k] (s) from the far end's timing.
    Returns the two PWL texts and the rising crossings of the enabled cycles at the source."""
    vcm, vpp = c.params["ref_vcm"], c.params["ref_vpp"]
    ramp = c.params["ref_t2080"] / 0.6
    p, n = [(0.0, vcm - vpp / 2)], [(0.0, vcm + vpp / 2)]
    enabled = []
    for k, o in enumerate(offsets):
        for j in (-1, 0, 1, 2):
            rise = k * window + far_edge + j * period + o
            if j == 0:
                enabled.append(rise)
            for when, s in ((rise - ramp / 2, -1), (rise + ramp / 2, 1), (rise + period / 2 - ramp / 2, 1),
                            (rise + period / 2 + ramp / 2, -1)):
                p.append((when, vcm + s * vpp / 2))
                n.append((when, vcm - s * vpp / 2))
    pwl = lambda pts: "PWL(" + " ".join(f"{a * 1e12:.4f}p {b:.5f}" for a, b in pts) + ")"
    return pwl(p), pwl(n), np.array(enabled)


def copy_names(seeds, nominal):
    return (["n"] if nominal else []) + [f"s{s}" for s in seeds]


def detector_deck(c, folder, period, rec, offsets, seeds, nominal, method=METHOD, tmax=TMAX):
    # Each copy gets its own FB return from a replay of the far end, because 41 returns on one far end
    # would slow it by many ps. The far end carries 150 fF of spine, so one latch's kickback through its
    # 200 ohm return hardly moves it, and the replay stands in for it as the spine would.
    tw, far, enf, far_edge = rec[:4]
    window = 4 * period
    text = core_text()
    latch_text = sim.netlist_text(["salatch"])
    copies = [mismatch.mismatch_copy(latch_text, "salatch", f"salatch_s{s}", s)[0] for s in seeds]
    (Path(folder) / "copies.spice").write_text("\n".join(copies) + "\n")
    tags = copy_names(seeds, nominal)
    vp, vn, _ = reference_edges(c, window, period, far_edge, offsets)
    body = []
    for tag in tags:
        cell = "salatch" if tag == "n" else f"salatch_{tag}"
        body.append(return_lines(text, tag) +
                    f"XL_{tag} rp_{tag} rn_{tag} fb_{tag} enf q_{tag} qb_{tag} done_{tag} vdd 0 {cell}\n"
                    f"CQ_{tag} q_{tag} 0 {Q_LOAD}\nCD_{tag} done_{tag} 0 {DONE_LOAD}\n"
                    f"CWQB_{tag} qb_{tag} 0 {{cwire*cfac}}\n")
    probes = " ".join(f"v({n}_{tag})" for tag in tags for n in ("q", "done", "fb", "rp", "rn"))
    tstop = len(offsets) * window
    return f"""* detector bench: {len(tags)} latch copies on the replayed far end, {c.name}
{c.header()}{sim.cells_include(folder, ["salatch"])}.include "{Path(folder) / "copies.spice"}"
VDD vdd 0 {{vdd}}
* far end and ENF of the product tail, replayed
BFAR far 0 V = {replay(tw, far, len(offsets), window)}
BENF enf 0 V = {replay(tw, enf, len(offsets), window)}
{sim.reference(vp, vn, [(f"rp_{tag}", f"rn_{tag}") for tag in tags])}{"".join(body)}
.option method={method} klu
.tran 0.5p {tstop:.6g} 0 {tmax:.4g} uic
.save {probes}
.control
set wr_singlescale
set wr_vecnames
run
wrdata latches.dat {probes}
.endc
"""


def run_copies(c, folder, name, period, rec, offsets, seeds, nominal):
    """One transient of the copies over the windows of `offsets` (s, source side). Returns per copy the
    measured reference-minus-FB time and the decision of every window, and the DONE count of each."""
    sim.ngspice_first(folder, [
        (name, detector_deck(c, folder, period, rec, offsets, seeds, nominal), ""),
        (f"{name}_again", lambda: detector_deck(c, folder, period, rec, offsets, seeds, nominal,
                                                FALLBACK_METHOD, FALLBACK_TMAX),
         f"with {FALLBACK_METHOD} and steps of at most {FALLBACK_TMAX * 1e12:g} ps")])
    tags = copy_names(seeds, nominal)
    w = read_columns(Path(folder) / "latches.dat",
                     [f"v({n}_{tag})" for tag in tags for n in ("q", "done", "fb", "rp", "rn")])
    window = 4 * period
    _, _, source = reference_edges(c, window, period, rec[3], offsets)
    return {tag: copy_windows(w["time"], w[f"v(q_{tag})"], w[f"v(done_{tag})"], w[f"v(fb_{tag})"],
                              w[f"v(rp_{tag})"] - w[f"v(rn_{tag})"], source, period, c.vdd)
            for tag in tags}


def copy_windows(t, q, done, fb, pins, source, period, vdd):
    """Per window: reference at the pins minus FB at the clock pin (s), the decision, DONE rises.
    The pins' crossing is the source's plus the pin delay read one cycle earlier in the same window,
    where no evaluation disturbs the pins."""
    window = 4 * period
    deltas, decisions, dones = [], [], []
    for k, src in enumerate(source):
        lo, hi = k * window, (k + 1) * window
        fb_edge = one_crossing(t, fb, vdd / 2, src - period / 2, src + period / 2)
        pin_delay = one_crossing(t, pins, 0.0, src - 1.5 * period, src - period / 2) - (src - period)
        deltas.append(src + pin_delay - fb_edge)
        decisions.append(decision(t, q, hi - period / 4, vdd))
        rises = crossings(t, done, vdd / 2)
        dones.append(int(np.sum((rises >= lo) & (rises < hi))))
    return np.array(deltas), np.array(decisions), np.array(dones)


def check_done(results, skip=1):
    """DONE must rise exactly once in every window after the warm-up ones."""
    bad = {tag: r[2][skip:].tolist() for tag, r in results.items() if np.any(r[2][skip:] != 1)}
    if bad:
        raise ValueError(f"DONE not once per enabled edge: {dict(list(bad.items())[:3])}")


# SWEEPS

def nominal_coarse(c, folder, period, rec):
    """The nominal copy alone in 1 ps steps about the far end's crossing. Returns the measured steps each
    side of its switching point and the measured minus the source-side offset of each step."""
    coarse = np.array([-FORCE_PS] + list(COARSE_PS)) * 1e-12
    r = run_copies(c, folder, "nominal_coarse", period, rec, coarse, [], True)["n"]
    check_done({"n": r})
    below, above = switching_interval(r[0][1:], r[1][1:])
    if not np.isfinite(below + above):
        raise ValueError(f"nominal copy does not switch within +-{max(COARSE_PS):g} ps of the far end")
    return below, above, float(np.mean(r[0][1:] - coarse[1:]))


def nominal_fine(c, folder, period, rec, below, above, shift):
    """The coarse bracket in tenths, swept up and then down. Returns the switching point (mean of both
    sweeps) and the hysteresis (up minus down)."""
    fine = np.linspace(below, above, FINE_POINTS) - shift
    sweep = np.concatenate([[(below - shift) - FORCE_PS * 1e-12], fine, fine[::-1]])
    r = run_copies(c, folder, "nominal_fine", period, rec, sweep, [], True)["n"]
    check_done({"n": r})
    up = switching_point(r[0][1:1 + FINE_POINTS], r[1][1:1 + FINE_POINTS])
    down = switching_point(r[0][1 + FINE_POINTS:], r[1][1 + FINE_POINTS:])
    return (up + down) / 2, up - down


def spread(c, folder, period, rec, centre, seeds):
    """The seeded copies and the nominal one on windows around the nominal switching point, outside in and
    alternating sides, so most decisions follow one of the other sign, as in a locked loop."""
    offsets = np.array([centre - FORCE_PS * 1e-12] + [centre + a * 1e-12 for a in AROUND_PS])
    results = run_copies(c, folder, "spread", period, rec, offsets, seeds, True)
    check_done(results)
    found = {}
    for tag, (deltas, dec, _) in results.items():
        try:
            found[tag] = switching_interval(deltas[1:], dec[1:])
        except ValueError as e:
            raise ValueError(f"copy {tag}: {e}") from e
    return found


def margins(c, folder, period, rec, centre, seeds):
    """Functional margins of the seeded copies: each window of AROUND_PS follows a forced late and, later,
    a forced early decision. Returns per copy the windows whose decision changed with the one before and
    the forced windows that read wrong."""
    offsets = [centre - FORCE_PS * 1e-12]
    for a in AROUND_PS:
        o = centre + a * 1e-12
        offsets += [centre - FORCE_PS * 1e-12, o, centre + FORCE_PS * 1e-12, o]
    results = run_copies(c, folder, "margins", period, rec, np.array(offsets), seeds, False)
    check_done(results)
    out = {}
    for tag, (_, dec, _) in results.items():
        d = dec[1:].reshape(-1, 4)
        out[tag] = (int(np.sum(d[:, 1] != d[:, 3])), int(np.sum(d[:, 0] != 1) + np.sum(d[:, 2] != 0)))
    return out


# MAIN

def main():
    ap = argparse.ArgumentParser(description="detector offset under mismatch on the corner's far-end waveform")
    ap.add_argument("--corner")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--fref", type=float)
    ap.add_argument("--nominal", action="store_true", help="the nominal copy's aperture only")
    ap.add_argument("--margins", type=int, metavar="N", help="functional margins of seeds 1..N, by hand")
    a = ap.parse_args()
    changes = {"temp": a.temp} if a.temp is not None else {}
    c = sim.Corner(a.corner, **changes) if (a.corner or changes) else sim.Corner()
    fref = a.fref or c.env("fref", 3.2e9)
    period = 1 / fref
    mode = "nominal" if a.nominal else f"margins{a.margins}" if a.margins else "spread"
    folder = sim.run_folder(f"detector-{c.name}-t{c.temp:g}-{fref / 1e9:g}g-{mode}")

    band, lock_v = lock_point(c, fref, folder)
    rec = tail(c, folder, period, band, lock_v)
    print(f"# {c.name}, {c.temp:g} C, {fref / 1e9:g} GHz: band {band}, VCTRL {lock_v:.4f} V")
    sim.emit("edge_far_ps", rec[5] * 1e12, "{:.2f}")
    sim.emit("fb_return_ps", rec[4] * 1e12, "{:.2f}")
    below, above, shift = nominal_coarse(c, folder, period, rec)
    centre = (below + above) / 2 - shift
    if a.nominal:
        aperture, hysteresis = nominal_fine(c, folder, period, rec, below, above, shift)
        sim.emit("aperture_nominal_ps", aperture * 1e12, "{:.2f}")
        sim.emit("aperture_hysteresis_ps", hysteresis * 1e12, "{:.2f}")
        return
    if a.margins:
        found = margins(c, folder, period, rec, centre, list(range(1, a.margins + 1)))
        for tag, (changed, wrong) in found.items():
            print(f"# {tag}: {changed} windows changed with the previous decision, {wrong} forced windows wrong")
        sim.emit("margin_changed_max", max(v[0] for v in found.values()))
        sim.emit("margin_forced_wrong_max", max(v[1] for v in found.values()))
        return

    found = spread(c, folder, period, rec, centre, list(SEEDS))
    for tag, (lo, hi) in found.items():
        print(f"# {tag}: between {lo * 1e12:+.2f} and {hi * 1e12:+.2f} ps")
    mean, sigma, worst = interval_fit([found[f"s{s}"] for s in SEEDS])
    sim.emit("offset_3sigma_ps", worst * 1e12, "{:.2f}")
    sim.emit("offset_mean_ps", mean * 1e12, "{:.2f}")
    sim.emit("offset_sigma_ps", sigma * 1e12, "{:.3f}")
    lo, hi = found["n"]
    sim.emit("aperture_nominal_ps", (lo + hi) / 2 * 1e12, "{:.2f}")


if __name__ == "__main__":
    started = time.time()
    main()
    sim.emit_times(started)
