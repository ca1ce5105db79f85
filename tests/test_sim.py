import pytest

import sim
from conftest import stopping_ngspice


def test_first_passing_run_ends_the_tries(monkeypatch, capsys):
    runs = stopping_ngspice(monkeypatch, 1)
    built = []

    def never():
        built.append(1)
        return "third"
    assert sim.ngspice_first("/tmp/x", [("a", "first", ""), ("b", lambda: "second", "changed"),
                                        ("c", never, "more")]) == "log"
    assert runs == [("a", "first"), ("b", "second")] and built == []
    out = capsys.readouterr().out
    assert out == "# a: ngspice stopped (see /tmp/x/a.log); running it again changed\n"


def test_last_stop_exits(monkeypatch):
    runs = stopping_ngspice(monkeypatch, 2)
    with pytest.raises(SystemExit):
        sim.ngspice_first("/tmp/x", [("a", "first", ""), ("b", "second", "changed")])
    assert [name for name, _ in runs] == ["a", "b"]


def test_line_deck_without_options_line_exits_only_when_the_shunt_is_needed(monkeypatch):
    import line
    stopping_ngspice(monkeypatch, 0)
    assert line.run_deck("/tmp/x", "* deck\n.tran 1p 1n\n", "t") == "log"
    stopping_ngspice(monkeypatch, 1)
    with pytest.raises(SystemExit, match="no options line"):
        line.run_deck("/tmp/x", "* deck\n.tran 1p 1n\n", "t")
    runs = stopping_ngspice(monkeypatch, 1)
    line.run_deck("/tmp/x", "* deck\n.option method=trap\n.tran 1p 1n\n", "t")
    assert runs[1] == ("t_shunt", "* deck\n.option method=trap rshunt=1e12\n.tran 1p 1n\n")
