#!/usr/bin/env python3
"""rbias bench: the bias generator's offsets under mismatch over the VCTRL window, and its settling."""

import math
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import biasmeas  # noqa: E402
import mismatch  # noqa: E402
import pumpmeas  # noqa: E402
import sim  # noqa: E402

CELLS = ["rbias", "dstage", "rx"]

N_WINDOW = 7              # VCTRL points over the lock window, ends included

# A turbo-sized VCTRL step, charged onto the loop capacitor by a short current pulse
C_LOOP = 450e-15
STEP_V = 0.004
PULSE_W = 20e-12
T_UP, T_DOWN = 0.3e-9, 2.3e-9
T_JUDGE = 1.8e-9                # each step is judged over this long
TSTOP = 4.3e-9
MAX_STEP = "2p"

# Gate load on VBN from the pump's current mirrors (two 1-fin devices today; room for a split by 4)
CP_VBN_FINS = 8


def window(c):
    """The lock window at the corner's supply: VPRE, the search floor, up to the top of the line's tuning."""
    return pumpmeas.lock_window(c.vdd)


def ports(text, name):
    line = mismatch.subckt_body(text, name)[0]
    return [p.upper() for p in line.split()[2:] if "=" not in p]


def instance(inst, cell, cell_ports, nets):
    """One instance of a cell, its pins taken from `nets` by port name; band inputs off (B<k> low, their
    complements BB<k> high)."""
    off = {**{p: "0" for p in cell_ports if re.fullmatch(r"B\d+", p)},
           **{p: "vdd" for p in cell_ports if re.fullmatch(r"BB\d+", p)}}
    pins = [nets.get(p, off.get(p)) for p in cell_ports]
    if None in pins:
        raise ValueError(f"{cell}: port {cell_ports[pins.index(None)]} not connected")
    return f"{inst} {' '.join(pins)} {cell}\n"


def line_stages():
    """Stages of the line, counted in its netlist, so the load on VBP and VBN follows the line."""
    n = len(re.findall(r"(?m)^\s*x\w+\s.*\bdstage\s*$", (sim.ROOT / "netlist" / "vcdl.spice").read_text()))
    if n == 0:
        sys.exit("no dstage instances in netlist/vcdl.spice")
    return n


def cell_netlist():
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "\n".join(sim.cell_text(sim.ROOT / "build" / "netlist" / f"{c}.spice") for c in CELLS)


# OFFSETS OVER SEEDS

def inner_nets(cells, name):
    body = mismatch.subckt_body(cells, name)
    port_names = set(ports(cells, name))
    nets = set()
    for line in body[1:-1]:
        words = line.split()
        if words and words[0][:1].upper() == "N":
            nets.update(w.upper() for w in words[1:5])
    return sorted(nets - port_names - {"0"})


def probe_nets(k):
    return {"INP": "vctrl", "INN": "vdd", "OUTP": f"low{k}", "OUTN": f"high{k}", "VBP": f"vbp{k}",
            "VBN": f"vbn{k}", "VDD": "vdd", "VSS": "0"}


def nominal_op(c, folder, cells, dport, vctrl):
    """Operating point of the nominal cell and its probe stage, inner nets of both included: {net pattern
    with {} for the copy: volts}."""
    inner = inner_nets(cells, "rbias")
    stage = inner_nets(cells, "dstage")
    nets = [f"xbn.{n}" for n in inner] + [f"xpn.{n}" for n in stage] + ["vbpn", "vbnn", "lown", "highn"]
    deck = "* rbias bench: nominal operating point\n" + c.header() + sim.write_cells(folder, [cells])
    deck += f"vdd vdd 0 {{vdd}}\nvctrl vctrl 0 {vctrl:.5f}\nxbn vctrl vbpn vbnn vdd 0 rbias\n"
    deck += instance("xpn", "dstage", dport, probe_nets("n"))
    deck += ".control\nop\n" + "".join(f"print v({n})\n" for n in nets) + ".endc\n.end\n"
    log = sim.ngspice(folder, deck, name="nominal_op")
    found = {m[1].lower(): float(m[2]) for m in re.finditer(r"(?m)^v\(([^)]+)\)\s*=\s*(\S+)", log)}
    missing = [n for n in nets if n.lower() not in found]
    if missing:
        sys.exit(f"nominal operating point: no value for {missing[:3]}")
    guess = {f"xb{{}}.{n}": found[f"xbn.{n}".lower()] for n in inner}
    guess |= {f"xp{{}}.{n}": found[f"xpn.{n}".lower()] for n in stage}
    guess |= {"vbp{}": found["vbpn"], "vbn{}": found["vbnn"], "low{}": found["lown"], "high{}": found["highn"]}
    return guess


def offsets(c, folder, cells):
    """One deck: the nominal cell and a mismatch copy per seed, each with a matched probe stage (input
    on) whose low level is the line's. Returns {sweep: ({signal: {copy: array}}, axis)} for the lock
    window and for the pump's range below and above it, the VBN floor {copy: volts} at VCTRL = VDD and
    the nominal cell's supply current over the window."""
    lo, hi = window(c)
    range_lo, range_hi = pumpmeas.pump_range(c.vdd)
    dport = ports(cells, "dstage")
    copies = ["n"] + [f"s{s}" for s in mismatch.SEEDS]
    mism = [mismatch.mismatch_copy(cells, "rbias", f"rbias_s{s}", s)[0] for s in mismatch.SEEDS]
    (Path(folder) / "mismatch.spice").write_text("\n".join(mism) + "\n")

    deck = "* rbias bench: offsets over mismatch seeds\n" + c.header() + sim.write_cells(folder, [cells])
    deck += f'.include "{Path(folder) / "mismatch.spice"}"\n'
    deck += f"vdd vdd 0 {{vdd}}\nvddn vddn 0 {{vdd}}\nvctrl vctrl 0 {lo:.5f}\n"
    for k in copies:
        supply = "vddn" if k == "n" else "vdd"
        deck += f"xb{k} vctrl vbp{k} vbn{k} {supply} 0 {'rbias' if k == 'n' else 'rbias_' + k}\n"
        deck += instance(f"xp{k}", "dstage", dport, probe_nets(k))
    # Every copy starts from the nominal cell's operating point: with 21 copies in one matrix, gmin
    # stepping from scratch took minutes at 0 C or failed. The probe stage's inner nets are set too,
    # because without them the first point of each sweep took about 30 s.
    guess = nominal_op(c, folder, cells, dport, lo)
    deck += ".nodeset " + " ".join(f"v({net.format(k)})={v:.5f}" for k in copies for net, v in guess.items()) + "\n"
    vecs = {"rep": "v(xb{}.rep)", "vbp": "v(vbp{})", "vbn": "v(vbn{})", "low": "v(low{})"}
    names = [form.format(k) for k in copies for form in vecs.values()]
    # Both parts of the pump's range are swept out from the window's bottom, where the node set holds.
    # A sweep from the range's bottom, run after the window's, had not finished after 8 minutes.
    step = (hi - lo) / (N_WINDOW - 1)
    below = (lo - range_lo) / math.ceil((lo - range_lo) / step - 1e-9)
    above = (range_hi - lo) / math.ceil((range_hi - lo) / step - 1e-9)
    sweeps = {"window": (lo, hi, step), "below": (lo, range_lo, -below), "above": (lo, range_hi, above)}
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for sweep, (start, stop, increment) in sweeps.items():
        extra = " i(vddn)" if sweep == "window" else ""
        ctl += [f"dc vctrl {start:.5f} {stop + increment / 2:.5f} {increment:.6f}",
                f"wrdata {sweep}.dat {' '.join(names)}{extra}", "destroy all"]
    ctl += [f"alter vctrl dc={c.vdd:.4f}", "op", f"wrdata floor.dat {' '.join(names)}", ".endc", ".end"]
    deck += "\n".join(ctl) + "\n"
    sim.ngspice(folder, deck, name="offsets")

    tables = {}
    for sweep, (start, stop, increment) in sweeps.items():
        points = round((stop - start) / increment) + 1
        data = biasmeas.read_wrdata(Path(folder) / f"{sweep}.dat", names + (["i(vddn)"] if sweep == "window" else []))
        if len(data["x"]) != points:
            sys.exit(f"{sweep} sweep gave {len(data['x'])} points, not {points}")
        tables[sweep] = ({sig: {k: data[form.format(k)] for k in copies} for sig, form in vecs.items()}, data["x"])
        if sweep == "window":
            supply = -data["i(vddn)"]
    floor = biasmeas.read_wrdata(Path(folder) / "floor.dat", names)
    vbn_floor = {k: float(floor[vecs["vbn"].format(k)][0]) for k in copies}
    return tables, vbn_floor, supply


# SETTLING

def settling(c, folder, cells, levels):
    """Nominal cell loaded by the line's stages, the receiver and the pump's mirror gates; at each VCTRL
    level a step up and a step down. Returns {(level, node, direction): seconds to 85 %}."""
    dport, rport = ports(cells, "dstage"), ports(cells, "rx")
    n = line_stages()
    vlo = c.params["ref_vcm"] - c.params["ref_vpp"] / 2
    vhi = c.params["ref_vcm"] + c.params["ref_vpp"] / 2
    current = C_LOOP * STEP_V / PULSE_W          # before cfac: the step scales with the capacitor's spread
    deck = "* rbias bench: settling after a VCTRL step\n" + c.header() + sim.write_cells(folder, [cells])
    deck += f"""vdd vdd 0 {{vdd}}
vhold hold 0 0.35
rhold hold vctrl 10meg
cloop vctrl vdd {{{C_LOOP}*cfac}}
ipump vdd vctrl pwl(0 0 {T_UP:.4g} 0 {T_UP + 1e-12:.4g} {current:.4g} {T_UP + PULSE_W:.4g} {current:.4g}
+ {T_UP + PULSE_W + 1e-12:.4g} 0 {T_DOWN:.4g} 0 {T_DOWN + 1e-12:.4g} {-current:.4g} {T_DOWN + PULSE_W:.4g} {-current:.4g}
+ {T_DOWN + PULSE_W + 1e-12:.4g} 0)
xb vctrl vbp vbn vdd 0 rbias
{sim.reference(vhi, vlo)}"""
    deck += instance("xrx", "rx", rport, {"REFP": "refp", "REFN": "refn", "OUTP": "rxp", "OUTN": "rxn",
                                          "VBP": "vbp", "VBN": "vbn", "VDD": "vdd", "VSS": "0"})
    prev = ("rxp", "rxn")
    for k in range(1, n + 1):
        out = (f"l{k}p", f"l{k}n")
        deck += instance(f"x{k}", "dstage", dport, {"INP": prev[0], "INN": prev[1], "OUTP": out[0], "OUTN": out[1],
                                                    "VBP": "vbp", "VBN": "vbn", "VDD": "vdd", "VSS": "0"})
        prev = out
    deck += f"ncp 0 vbn 0 0 nmos_lvt nfin={CP_VBN_FINS} l=20n\n"
    low = f"l{(n + 1) // 2}n"                   # REFP high: every stage's N side is low
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for i, level in enumerate(levels):
        ctl += [f"alter vhold dc={level:.5f}", f"tran 1p {TSTOP:.4g} 0 {MAX_STEP}",
                f"wrdata settle{i}.dat v(vctrl) v(vbn) v(vbp) v({low})", "destroy all"]
    deck += "\n".join(ctl + [".endc", ".end"]) + "\n"
    sim.ngspice(folder, deck, name="settle")

    times, overshoots = {}, {}
    for i, level in enumerate(levels):
        d = biasmeas.read_wrdata(Path(folder) / f"settle{i}.dat", ["v(vctrl)", "v(vbn)", "v(vbp)", f"v({low})"])
        t = d["x"]
        for node, key in (("vctrl", "v(vctrl)"), ("vbn", "v(vbn)"), ("vbp", "v(vbp)"), ("low", f"v({low})")):
            for direction, t0 in (("up", T_UP), ("down", T_DOWN)):
                start = t0 + PULSE_W / 2
                times[(level, node, direction)] = biasmeas.settle_time(t, d[key], start, t_end=start + T_JUDGE)
                overshoots[(level, node, direction)] = biasmeas.overshoot(t, d[key], start, start + T_JUDGE)
    return times, overshoots


# FIGURES

def main():
    c = corner_from_args()
    folder = sim.run_folder(f"rbias-{c.name}-t{c.temp:g}-k{c.params['kwire_ld']:g}")
    cells = cell_netlist()

    sweeps, vbn_floor, supply = offsets(c, folder, cells)
    table, axis = sweeps["window"]
    seeds = [f"s{s}" for s in mismatch.SEEDS]
    stats = {}
    for sig in ("rep", "vbp", "low"):
        stats[sig] = {float(v): biasmeas.offset_stats([(table[sig][k][i] - v) * 1e3 for k in seeds])
                      for i, v in enumerate(axis)}
    nominal = {sig: [(table[sig]["n"][i] - v) * 1e3 for i, v in enumerate(axis)] for sig in ("rep", "vbp", "low")}

    # Line's level against VBP, over the window and the pump's range
    level_vbp = biasmeas.level_spread(sweeps, seeds)
    level_vbp_at, level_vbp_worst = biasmeas.widest_point(level_vbp)

    # The floor must stay below VBN everywhere in the window, at 3 sigma of both
    floor = biasmeas.offset_stats([vbn_floor[k] * 1e3 for k in seeds])
    vbn_top = biasmeas.offset_stats([table["vbn"][k][-1] * 1e3 for k in seeds])
    clearance = biasmeas.offset_stats([(table["vbn"][k][-1] - vbn_floor[k]) * 1e3 for k in seeds])

    settle, overshoots = settling(c, folder, cells, (float(axis[0]), float(axis[-1])))
    bias_nodes = [v for (lv, node, d), v in settle.items() if node != "vctrl"]
    vctrl_step = max(v for (lv, node, d), v in settle.items() if node == "vctrl")
    worst_settle = max(settle.items(), key=lambda item: item[1] if item[0][1] != "vctrl" else -1)

    print(f"# {len(seeds)} seeds ({seeds[0][1:]}..{seeds[-1][1:]}), delvtrand sigma "
          f"{mismatch.SIGMA_VT * 1e3:g} mV on every rbias transistor; VCTRL window "
          f"{axis[0]:.3f}-{axis[-1]:.3f} V in {N_WINDOW} points")
    for sig, label in (("rep", "REP - VCTRL"), ("vbp", "VBP - VCTRL"), ("low", "line low level - VCTRL")):
        row = "  ".join(f"{v:.3f}:{s['mean']:+.1f}/{s['sigma']:.1f}" for v, s in stats[sig].items())
        print(f"# {label}, mean/sigma mV over the window: {row}")
    for sweep in sweeps:
        row = "  ".join(f"{v:.3f}:{st['mean']:+.1f}/{st['sigma']:.1f}" for (w, v), st in level_vbp.items() if w == sweep)
        print(f"# line low level - VBP, mean/sigma mV ({sweep}): {row}")
    print(f"# slowest settling to 85 %: {worst_settle[1] * 1e9:.3f} ns, {worst_settle[0][1]} stepping "
          f"{worst_settle[0][2]} at VCTRL {worst_settle[0][0]:.3f} V")

    for sig, prefix in (("rep", "offset"), ("vbp", "vbp_offset"), ("low", "level_offset")):
        v, s = biasmeas.worst_point(stats[sig])
        sim.emit(f"{prefix}_3sigma_mv", s["three_sigma"])
        sim.emit(f"{prefix}_sigma_mv", max(x["sigma"] for x in stats[sig].values()))
        sim.emit(f"{prefix}_nominal_mv", max(nominal[sig], key=abs))
    sim.emit("offset_worst_vctrl_v", biasmeas.worst_point(stats["rep"])[0])
    sim.emit("level_vbp_sigma_mv", level_vbp_worst["sigma"])
    sim.emit("level_vbp_mean_mv", level_vbp_worst["mean"])
    sim.emit("level_vbp_worst_vctrl_v", level_vbp_at[1])
    nominal_level_vbp = [float(d) * 1e3 for data, _ in sweeps.values() for d in data["low"]["n"] - data["vbp"]["n"]]
    sim.emit("level_vbp_nominal_mv", max(nominal_level_vbp, key=abs))
    sim.emit("power_uw", float(max(supply)) * c.vdd * 1e6)
    sim.emit("floor_vbn_v", floor["mean"] / 1e3)
    sim.emit("floor_sigma_mv", floor["sigma"])
    sim.emit("floor_clearance_mv", clearance["mean"] - 3 * clearance["sigma"])
    sim.emit("vbn_top_v", vbn_top["mean"] / 1e3)
    sim.emit("t85_ns", max(bias_nodes) * 1e9)
    sim.emit("tau_ns", biasmeas.tau_from_settle(max(bias_nodes)) * 1e9)
    sim.emit("overshoot_pct", 100 * max(v for (lv, node, d), v in overshoots.items() if node != "vctrl"))
    sim.emit("vbp_t85_ns", max(v for (lv, node, d), v in settle.items() if node == "vbp") * 1e9)
    sim.emit("vctrl_t85_ns", vctrl_step * 1e9)


def corner_from_args():
    import argparse
    ap = argparse.ArgumentParser(description="rbias bench")
    ap.add_argument("--corner")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--kwire-ld", type=float)
    a = ap.parse_args()
    changes = {k: v for k, v in (("temp", a.temp), ("kwire_ld", a.kwire_ld)) if v is not None}
    return sim.Corner(a.corner, **changes) if (a.corner or changes) else sim.Corner()


if __name__ == "__main__":
    started = time.time()
    try:
        main()
    except ValueError as err:      # an unreadable run or a step that never settled
        sys.exit(f"rbias bench: {err}")
    sim.emit_times(started)
