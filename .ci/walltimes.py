#!/usr/bin/env python3
"""Print each bench run's wall time and core time (its `wall_s` and `core_s` figures) from a sign-off
run's folder, and the total core time (design review R9, D14)."""

import re
import sys
from pathlib import Path

BUDGET_S = 8 * 3600        # architecture §8: benches in all, core-seconds

top = Path(sys.argv[1])
logs = sorted(top.glob("spec/*/*/command.log"))
if not logs:
    sys.exit(f"no sign-off runs in {top / 'spec'}")
# the fault check's reruns, in folders of their own
logs += sorted(log for log in top.rglob("command.log") if log not in logs)
per_bench, missing = {}, []
print(f"{'bench':12s} {'point':44s} {'wall_s':>8s} {'core_s':>8s}")
for log in logs:
    text = log.read_text(errors="replace")
    wall = re.findall(r"(?m)^wall_s = ([\d.]+)", text)
    core = re.findall(r"(?m)^core_s = ([\d.]+)", text)
    bench, point = log.parent.parent.name, log.parent.name
    if log.parent.parent.parent != top / "spec":
        bench, point = "faults", str(log.parent.relative_to(top))[-44:]
    if not core:
        missing.append(f"{bench}/{point}")
    print(f"{bench:12s} {point:44s} {wall[-1] if wall else '-':>8s} {core[-1] if core else 'none':>8s}")
    per_bench[bench] = per_bench.get(bench, 0.0) + (float(core[-1]) if core else 0.0)
print("core time by bench:", ", ".join(f"{b} {s:.0f} s" for b, s in per_bench.items()))
total = sum(per_bench.values())
print(f"core time in all, benches and fault check: {total:.0f} s ({total / 3600:.2f} core-hours, budget {BUDGET_S / 3600:.0f})")
if missing:
    print(f"{len(missing)} runs printed no core time, so the total leaves them out: {', '.join(missing)}")
