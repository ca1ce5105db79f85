import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# the model package at the root comes before the benches' own modules (benches/model.py is a script)
for path in (ROOT / "benches", ROOT):
    if str(path) in sys.path:
        sys.path.remove(str(path))
    sys.path.insert(0, str(path))


def stopping_ngspice(monkeypatch, failures):
    """Replace sim.ngspice with a stand-in whose first `failures` runs stop; returns its (name, deck) list."""
    import sim
    runs = []

    def fake_ngspice(folder, deck, name="run"):
        runs.append((name, deck))
        if len(runs) <= failures:
            raise SystemExit("ngspice failed")
        return "log"

    monkeypatch.setattr(sim, "ngspice", fake_ngspice)
    return runs
