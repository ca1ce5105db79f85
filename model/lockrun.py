import json
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES_DIR = ROOT / "tests" / "logic"

HOLD_CYCLES = 64            # CLK_L cycles that must stay locked after LOCKED rises
LOCK_LIMIT_US = 12.0        # give up waiting for LOCKED after this much simulated time


def lock_error(delay_ps, period_ps):
    """None for a lock at one period; the reason for refusing any lock with |D - T| > T/2."""
    if abs(delay_ps - period_ps) > period_ps / 2:
        return (f"lock at {delay_ps / period_ps:.2f} T (D {delay_ps:.1f} ps, T {period_ps:.1f} ps): "
                f"|D - T| > T/2")
    return None


def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise FileNotFoundError(f"no SystemVerilog in {RTL}")
    return sources


def run_cocotb(toplevel, test_module, workdir, env=None, sources=None, testcase=None):
    """Build the RTL with Icarus and run a cocotb test module on it; returns {test name: failure or None}."""
    from cocotb_tools.runner import get_runner

    workdir = Path(workdir).resolve()
    build = workdir / f"build_{toplevel}"
    runner = get_runner("icarus")
    runner.build(sources=[str(s) for s in (sources or rtl_sources())], hdl_toplevel=toplevel, build_dir=build,
                 timescale=("1ps", "1ps"), always=True, log_file=workdir / f"build_{toplevel}.log")
    results = workdir / f"results_{test_module}.xml"
    results.unlink(missing_ok=True)
    # the runner passes this process's sys.path on as the simulator's PYTHONPATH; the model package
    # goes ahead of benches/model.py
    for folder in (str(CASES_DIR), str(ROOT)):
        while folder in sys.path:
            sys.path.remove(folder)
        sys.path.insert(0, folder)
    try:
        runner.test(test_module=test_module, hdl_toplevel=toplevel, build_dir=build, test_dir=workdir,
                    results_xml=str(results), extra_env=env or {}, seed=1,
                    testcase=testcase, log_file=workdir / f"sim_{test_module}.log")
    except SystemExit:
        pass
    if not results.exists():
        raise RuntimeError(f"cocotb wrote no results for {test_module} (see {workdir}/sim_{test_module}.log)")
    outcome = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        bad = case.find("failure")
        if bad is None:
            bad = case.find("error")
        if case.find("skipped") is not None:
            outcome[case.get("name")] = "skipped"
        else:
            outcome[case.get("name")] = None if bad is None else (bad.get("message") or "failed")
    if not outcome:
        raise RuntimeError(f"no cocotb test of {test_module} ran (see {workdir}/sim_{test_module}.log)")
    return outcome


def frequency_rows(test_module, env, out, frefs_hz, workdir, sources, toplevel, blank):
    """Run a cocotb module that writes one JSON row a reference frequency to `out`; a frequency it left
    without a row gets `blank` with the reason the run did not finish."""
    out.unlink(missing_ok=True)
    try:
        outcome = run_cocotb(toplevel, test_module, workdir, env, sources)
    except Exception as exc:
        outcome = {test_module: f"{type(exc).__name__}: {exc}"}
    rows = json.loads(out.read_text()) if out.exists() else []
    done = {row["fref"] for row in rows}
    reason = "; ".join(f"{name}: {text}" for name, text in outcome.items() if text) or "no result written"
    for fref in frefs_hz:
        if float(fref) not in done:
            rows.append({"fref": float(fref), **blank, "err": f"run did not finish: {reason}"})
    return rows


def lock_runs(fits_path, frefs_hz, workdir, alpha=None, sources=None, toplevel="dll_logic"):
    """Lock from reset in normal mode (search) at each reference frequency, model and RTL in one run."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / "lock_runs.json"
    env = {"LOCKRUN_FITS": str(Path(fits_path).resolve()), "LOCKRUN_FREFS": json.dumps([float(f) for f in frefs_hz]),
           "LOCKRUN_OUT": str(out.resolve())}
    if alpha is not None:
        env["LOCKRUN_ALPHA"] = str(alpha)
    return frequency_rows("lock_cases", env, out, frefs_hz, workdir, sources, toplevel,
                          {"locked": False, "lock_time_us": None, "locked_delay_ps": None})
