#!/usr/bin/env python3
import json
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the model package ahead of benches/model.py
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

from model import load  # noqa: E402
from model.lockrun import run_cocotb  # noqa: E402
import pumpmeas  # noqa: E402
import sim  # noqa: E402

FITS_DIR = ROOT / "tests" / "cases" / "fits"
NOMINAL = ROOT / "tests" / "cases" / "fits_nominal.json"
WORST_SEED = ROOT / "tests" / "cases" / "fits_ss_0c.json"
TOP = ROOT / "rtl" / "dll_logic.sv"

# Cases that miss on today's design, each with what it shows. They run and print as misses, and are counted
# in listed_misses instead of failures, so that CI does not stop on a known fault of the design; a listed
# case that passes prints so and is taken off the list.
LISTED_MISSES = {}


def corner_fits():
    """Each corner's fits as the model bench copies them; the hand-written set until those exist."""
    found = sorted(FITS_DIR.glob("*.json"))
    if not found:
        print(f"# no per-corner fits in {FITS_DIR.relative_to(ROOT)}: the hand-written typical set is used")
        found = [NOMINAL]
    for path in found:
        commit = load(path).get("commit")
        made = f"commit {commit['head'][:12]}{'' if commit['clean'] else ' with local changes'}" if commit else "no commit recorded"
        print(f"# fits {path.name}: {made}")
    return [(path.stem, str(path)) for path in found]


def logic_bands(path=TOP):
    """NBANDS of the logic as the bench builds it: the top's default."""
    found = re.findall(r"\bparameter\s+int\s+NBANDS\s*=\s*(\d+)", Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} defaults of NBANDS, one expected")
    return int(found[0])


def band_mismatches(fits_paths, bands, line_bands=pumpmeas.BANDS):
    """Lines naming every fits file, and the line itself, whose band count is not the logic's `bands`;
    the cases would run the logic on a line it does not have."""
    lines = []
    if line_bands != bands:
        lines.append(f"the line has {line_bands} bands, the logic NBANDS = {bands}")
    for path in fits_paths:
        count = load(path)["bands"]
        if count != bands:
            lines.append(f"fits {Path(path).relative_to(ROOT) if Path(path).is_relative_to(ROOT) else path}: "
                         f"{count} bands, the logic NBANDS = {bands}")
    return lines


def reset_x_outputs(workdir):
    try:
        import logic_reset
    except ImportError as exc:
        print(f"# reset test not run: {exc}")
        return None
    try:
        return int(logic_reset.run(workdir))
    except Exception as exc:
        print(f"# reset test failed to run: {type(exc).__name__}: {exc}")
        return None


def tally(results, notes, listed_misses=LISTED_MISSES):
    """(failures, listed misses, printed lines) of the cases' results ({name: failure text or None}). A
    listed case that did not run is a failure."""
    failures = listed = 0
    lines = []
    for name, failure in results.items():
        if failure is None:
            lines.append(f"case {name}: pass" + (f" ({notes[name]})" if name in notes else "")
                         + (", listed as a miss" if name in listed_misses else ""))
        elif name in listed_misses:
            listed += 1
            lines.append(f"case {name}: listed miss, {listed_misses[name]} ({' '.join(str(failure).split())[:300]})")
        else:
            failures += 1
            lines.append(f"case {name}: miss ({' '.join(str(failure).split())[:300]})")
    for name in sorted(set(listed_misses) - set(results)):
        failures += 1
        lines.append(f"case {name}: listed as a miss and not run")
    return failures, listed, lines


def main():
    started = time.time()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "logic").resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    fits = corner_fits()
    wrong = band_mismatches([path for _, path in fits if Path(path) != NOMINAL] + [WORST_SEED], logic_bands())
    if wrong:
        for line in wrong:
            print(f"# {line}")
        sys.exit("band count: " + "; ".join(wrong))

    notes_path = workdir / "notes.jsonl"
    notes_path.unlink(missing_ok=True)
    env = {"LOGIC_FITS": json.dumps(fits), "LOGIC_NOMINAL": str(NOMINAL), "LOGIC_WORST_SEED": str(WORST_SEED),
           "LOGIC_NOTES": str(notes_path)}
    results = {}
    for toplevel, module in (("dll_logic", "top_cases"), ("dll_ctrl", "core_cases")):
        try:
            results.update(run_cocotb(toplevel, module, workdir, env))
        except Exception as exc:
            results[module] = f"did not run: {type(exc).__name__}: {exc}"

    notes = {}
    if notes_path.exists():
        for line in notes_path.read_text().splitlines():
            entry = json.loads(line)
            notes[entry["case"]] = entry["note"]

    failures, listed, lines = tally(results, notes)
    print("\n".join(lines))

    reset_x = reset_x_outputs(workdir / "reset")
    print(f"failures = {failures}")
    print(f"listed_misses = {listed}")
    sim.emit_times(started)
    if reset_x is None:
        sys.exit("reset_x_outputs could not be computed: benches/logic_reset.py did not run")
    print(f"reset_x_outputs = {reset_x}")


if __name__ == "__main__":
    main()
