#!/usr/bin/env python3
import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.drift import BOX_DIR, BOX_TEMPS, BOX_VDD, box_name  # noqa: E402
from model.fits import load  # noqa: E402

sys.path.insert(1, str(ROOT / "benches"))
import sim  # noqa: E402

# the conditions the logic bench locks at
CONDITIONS = [("tt_0v70_25c", 0), ("ss_0v665_105c", 105), ("ff_0v735_0c", 0)]
TARGET = ROOT / "tests" / "cases" / "fits"

# the processes of the supply and temperature box, for the model's drift runs
BOX_CORNERS = ["tt_0v70_25c", "ss_0v665_105c", "ff_0v735_0c"]
BOX_JOBS = 4                # model benches at once, one ngspice each


def git(*args):
    done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"git {' '.join(args)}: {done.stderr.strip()}")
    return done.stdout.strip()


def commit():
    return {"head": git("rev-parse", "HEAD"), "clean": git("status", "--porcelain") == ""}


def bench(corner, vdd, temp, log=None):
    """One model bench run; returns its fits, or the reason it gave none."""
    # the drift runs read the box fits, which this script makes
    command = [sys.executable, "benches/model.py", "--corner", corner, "--temp", f"{temp:g}", "--no-drift"]
    if vdd is not None:
        command += ["--vdd", f"{vdd:g}"]
    vdd = sim.Corner(corner).vdd if vdd is None else vdd
    if log is None:
        run = subprocess.run(command, cwd=ROOT)
    else:
        with open(log, "w") as out:
            run = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    if run.returncode:
        return None, f"model bench at {corner}, {vdd:g} V, {temp:g} C failed (exit {run.returncode})"
    folder = ROOT / "build" / "runs" / f"model-{corner}-t{temp:g}-v{vdd:g}"
    try:
        return load(folder / f"fits_{corner}_t{temp:g}.json"), None
    except ValueError as exc:
        return None, str(exc)


def stamp(written, target, made):
    for name, fits in written.items():
        fits["commit"] = made
        path = target / f"{name}.json"
        path.write_text(json.dumps(fits, indent=1) + "\n")
        load(path)
        print(f"{path.relative_to(ROOT)}: commit {made['head'][:12]}{'' if made['clean'] else ', local changes'}")


def logic_fits(made):
    written = {}
    for corner, temp in CONDITIONS:
        fits, failure = bench(corner, None, temp)
        if failure:
            sys.exit(f"{failure}: no fits copied")
        written[f"{corner}_t{temp:g}"] = fits

    # a tree that changed while the bench ran did not make these fits
    if commit() != made:
        sys.exit(f"the tree changed during the runs (was {made}): no fits copied")
    stamp(written, TARGET, made)


def box_fits(made):
    """All twelve conditions, BOX_JOBS at once, each run's output in build/fits-box. The conditions that
    gave fits are written even where others failed, and the failures end the run non-zero."""
    logs = ROOT / "build" / "fits-box"
    logs.mkdir(parents=True, exist_ok=True)
    points = [(corner, vdd, temp) for corner in BOX_CORNERS for vdd in BOX_VDD for temp in BOX_TEMPS]
    with ThreadPoolExecutor(BOX_JOBS) as pool:
        done = list(pool.map(lambda p: bench(*p, log=logs / f"{box_name(*p)}.out"), points))
    written = {box_name(*p): fits for p, (fits, _) in zip(points, done) if fits is not None}
    failures = [failure for _, failure in done if failure]

    if commit() != made:
        sys.exit(f"the tree changed during the runs (was {made}): no fits copied")
    BOX_DIR.mkdir(parents=True, exist_ok=True)
    stamp(written, BOX_DIR, made)
    if failures:
        sys.exit("no fits for: " + "; ".join(failures) + f" (logs in {logs.relative_to(ROOT)})")


def main():
    ap = argparse.ArgumentParser(description="the committed fits, from the model bench")
    ap.add_argument("--box", action="store_true", help="the supply and temperature box at each process")
    a = ap.parse_args()
    made = commit()
    if a.box:
        box_fits(made)
    else:
        logic_fits(made)


if __name__ == "__main__":
    main()
