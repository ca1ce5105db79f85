#!/usr/bin/env python3
"""Print each bench run's wall time (its `wall_s` figure) from a sign-off run's folder (design review R9)."""

import re
import sys
from pathlib import Path

folder = Path(sys.argv[1]) / "spec"
if not folder.is_dir():
    sys.exit(f"no sign-off runs in {folder}")
rows = []
for log in sorted(folder.glob("*/*/command.log")):
    found = re.findall(r"(?m)^wall_s = ([\d.]+)", log.read_text(errors="replace"))
    rows.append((log.parent.parent.name, log.parent.name, found[-1] if found else "no wall_s printed (see its command.log)"))
for bench, point, wall in rows:
    print(f"{bench:10s} {point:40s} {wall}")
