import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "logic" / "reset_tb.sv"
RESULT = re.compile(r"reset_x_outputs (\d+)")


def run(workdir, sources=None, testbench=TESTBENCH, timeout=300):
    """Compile the testbench with `sources` (default rtl/*.sv) and return the unknown-bit count."""
    if sources is None:
        sources = sorted((ROOT / "rtl").glob("*.sv"))
        if not sources:
            raise FileNotFoundError(f"no RTL in {ROOT / 'rtl'}")
    files = [Path(testbench)] + [Path(source) for source in sources]
    for path in files:
        if not path.is_file():
            raise FileNotFoundError(f"reset test input missing: {path}")

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    compiled = workdir / "reset_tb.vvp"

    build = subprocess.run(
        ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(compiled)] + [str(path) for path in files],
        capture_output=True, text=True, timeout=timeout)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed ({build.returncode}):\n{build.stdout}{build.stderr}")

    sim = subprocess.run(["vvp", "-n", str(compiled)], cwd=workdir,
                         capture_output=True, text=True, timeout=timeout)
    if sim.returncode != 0:
        raise RuntimeError(f"vvp failed ({sim.returncode}):\n{sim.stdout}{sim.stderr}")

    counts = [int(match.group(1)) for match in map(RESULT.fullmatch, sim.stdout.splitlines()) if match]
    if len(counts) != 1:
        raise RuntimeError(f"expected one 'reset_x_outputs' line from vvp, found {len(counts)}:\n{sim.stdout}")
    return counts[0]


if __name__ == "__main__":
    with tempfile.TemporaryDirectory() as scratch:
        print(f"reset_x_outputs {run(scratch, sys.argv[1:] or None)}")
