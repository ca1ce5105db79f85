"""Operating points of the bias cell with a trial VBN floor, at the six process and temperature points.

The cell's own floor (NF, RF1, RF2) is replaced by the trial and a 4-fin lvt tail on VBN, its drain held
at 0.35 V, reads the current that a line stage's tail would carry. Each point is read at VCTRL = VDD (the
floor) and at the top of the tuning, VDD - 0.28 V, where the floor must leave the line alone.

Usage: python3 aids/floor_dc.py divider RF2_OHMS
       python3 aids/floor_dc.py stack RF1_OHMS
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sim  # noqa: E402

POINTS = [("ss_0v665_105c", 0), ("ss_0v665_105c", 105), ("tt_0v70_25c", 0), ("tt_0v70_25c", 105),
          ("ff_0v735_0c", 0), ("ff_0v735_0c", 105)]
TOP_DROP = 0.28
FLOOR_DEVICES = re.compile(r"^(NF|RF1|RF2|CW_VFG)\s", re.I)


def trial(kind, value):
    if kind == "divider":
        return ["NF VDD VFG VBN VSS nmos_slvt nfin=2 l=20n", "RF1 VDD VFG {70e3*rfac}",
                f"RF2 VFG VSS {{{value:g}*rfac}}"]
    if kind == "stack":
        # follower from two stacked diodes: VBN sits near the lvt diode's gate, as a tail's would
        return ["NF VDD VFG VBN VSS nmos_slvt nfin=4 l=20n", f"RF1 VDD VFG {{{value:g}*rfac}}",
                "ND2 VFG VFG VFS VSS nmos_slvt nfin=1 l=20n", "ND1 VFS VFS VSS VSS nmos_lvt nfin=1 l=20n"]
    sys.exit(f"unknown floor {kind}")


def cell(lines):
    body = [row for row in sim.cell_text(sim.ROOT / "build" / "netlist" / "rbias.spice").split("\n")
            if not FLOOR_DEVICES.match(row)]
    end = [k for k, row in enumerate(body) if row.lower().startswith(".ends")]
    if len(end) != 1:
        sys.exit("rbias netlist has no single .ends")
    return "\n".join(body[:end[0]] + lines + body[end[0]:])


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    text = cell(trial(sys.argv[1], float(sys.argv[2])))
    folder = sim.run_folder(f"floor_dc-{sys.argv[1]}-{sys.argv[2]}")
    print("point       floor VBN  VBP    tail uA | top VBN  tail uA | floor/top")
    for name, temp in POINTS:
        c = sim.Corner(name, temp=temp)
        deck = f"""* bias cell with a trial floor
{c.header()}{text}
vdd vdd 0 {{vdd}}
vctrl vctrl 0 {{vdd}}
xb vctrl vbp vbn vdd 0 rbias
ntail dtail vbn 0 0 nmos_lvt nfin=4 l=20n
vtail dhold dtail 0
vhold dhold 0 0.35
.control
op
print v(vbn) v(vbp) i(vtail)
alter vctrl dc={c.vdd - TOP_DROP:.4f}
op
print v(vbn) v(vbp) i(vtail)
.endc
.end
"""
        log = sim.ngspice(folder, deck, f"{name}_t{temp}")
        vbn = [float(v) for v in re.findall(r"v\(vbn\) = (\S+)", log)]
        vbp = [float(v) for v in re.findall(r"v\(vbp\) = (\S+)", log)]
        tail = [float(v) * 1e6 for v in re.findall(r"i\(vtail\) = (\S+)", log)]
        if len(vbn) != 2 or len(vbp) != 2 or len(tail) != 2:
            sys.exit(f"{folder}/{name}_t{temp}.log: operating point not printed")
        print(f"{name[:2]} {temp:3d} C   {vbn[0]:.3f}  {vbp[0]:.3f}  {tail[0]:6.2f}  | {vbn[1]:.3f}  "
              f"{tail[1]:6.2f}  | {tail[0] / tail[1]:.2f}")


if __name__ == "__main__":
    main()
