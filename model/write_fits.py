#!/usr/bin/env python3
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.fits import load  # noqa: E402

# the conditions the logic bench locks at
CONDITIONS = [("tt_0v70_25c", 0), ("ss_0v665_105c", 105), ("ff_0v735_0c", 0)]
TARGET = ROOT / "tests" / "cases" / "fits"


def git(*args):
    done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"git {' '.join(args)}: {done.stderr.strip()}")
    return done.stdout.strip()


def commit():
    return {"head": git("rev-parse", "HEAD"), "clean": git("status", "--porcelain") == ""}


def main():
    made = commit()
    written = {}
    for corner, temp in CONDITIONS:
        run = subprocess.run([sys.executable, "benches/model.py", "--corner", corner, "--temp", f"{temp:g}"], cwd=ROOT)
        if run.returncode:
            sys.exit(f"model bench at {corner}, {temp:g} C failed: no fits copied")
        name = f"{corner}_t{temp:g}"
        try:
            written[name] = load(ROOT / "build" / "runs" / f"model-{corner}-t{temp:g}" / f"fits_{name}.json")
        except ValueError as exc:
            sys.exit(f"{exc}: no fits copied")

    # a tree that changed while the bench ran did not make these fits
    if commit() != made:
        sys.exit(f"the tree changed during the runs (was {made}): no fits copied")

    for name, fits in written.items():
        fits["commit"] = made
        path = TARGET / f"{name}.json"
        path.write_text(json.dumps(fits, indent=1) + "\n")
        load(path)
        print(f"{path.relative_to(ROOT)}: commit {made['head'][:12]}{'' if made['clean'] else ', local changes'}")


if __name__ == "__main__":
    main()
