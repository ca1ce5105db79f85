"""The pumpctl bench's measurement of one copy, its summary over seeds, its reader and its seeded copies."""

import numpy as np
import pytest

import mismatch
import pumpctl
from conftest import CASES, stopping_ngspice

VDD = 0.7
EDGE = 10e-12
WIDTH = 80e-12
STEP = 0.5e-12


# IDEAL COPY
def levels(t, changes, start=0.0):
    """A logic wave from (time, level) changes, each a 10 ps ramp centred on its time."""
    points, level = [(t[0], start)], start
    for when, new in sorted(changes):
        if new != level:
            points += [(when - EDGE/2, level), (when + EDGE/2, new)]
            level = new
    points.append((t[-1], level))
    x, y = zip(*points)
    return np.interp(t, x, np.array(y) * VDD)


def ideal_copy(width=WIDTH, evals_every=4, swap_pumps=False, dec_reversed=False, first=1):
    """Waves of a copy that does what the block should, and the decision of every update."""
    t = np.arange(0.0, pumpctl.T0 + pumpctl.NCYC * pumpctl.T, STEP)
    T, T0 = pumpctl.T, pumpctl.T0
    fb = levels(t, [(T0 + k*T + s*T/2, 1 - s) for k in range(pumpctl.NCYC) for s in (0, 1)])
    done, q, enf, upp, dnp = [], [], [], [], []
    decs = [[] for _ in range(4)]
    history = [0, 0, 0, 0]
    raw = []
    for k in range(first, pumpctl.NCYC, evals_every):
        update = k // 4
        phase_c = update - (pumpctl.START + pumpctl.NA + pumpctl.NB)
        late = 1 if phase_c < 0 else 1 - pumpctl.EARLY_C[phase_c]
        forced = k < pumpctl.C_B
        enabled = k < pumpctl.C_C
        rise = T0 + k*T

        # ENF opens before the evaluation, while FB is low; DEC shifts in the held Q on it
        enf += [(rise - T/2 + 30e-12, 1), (rise + T/2 + 30e-12, 0)]
        history = [q[-1][1] if q else 0] + history[:3]
        for j in range(4):
            shown = history[3 - j] if dec_reversed else history[j]
            decs[j].append((rise - T/2 + 60e-12, shown))
        done += [(rise + 20e-12, 1), (rise + T/2, 0)]
        q.append((rise + 15e-12, late))
        raw.append(late)
        up, down = enabled and (forced or not late), enabled and not forced and late
        if swap_pumps:
            up, down = down, up
        for wave, on in ((upp, up), (dnp, down)):
            if on:
                wave += [(rise + 30e-12, 1), (rise + 30e-12 + width, 0)]
    clk_l = [(T0 + k*T + T/2 + 40e-12, (k // 8) % 2) for k in range(0, pumpctl.NCYC, 8)]
    waves = {"q": levels(t, q), "done": levels(t, done), "enf": levels(t, enf), "upp": levels(t, upp),
             "dnp": levels(t, dnp), "clk_l": levels(t, clk_l, 1)}
    waves.update({f"dec{j}": levels(t, decs[j]) for j in range(4)})
    return t, fb, waves, raw


# ONE COPY
def test_known_answer():
    t, fb, w, _ = ideal_copy()
    f = pumpctl.copy_figures(t, fb, w, VDD)
    assert (f["forced_updates"], f["forced_upp"], f["forced_dnp"], f["forced_dec_late"]) == (7, 7, 0, 7)
    assert (f["free_updates"], f["free_dnp"], f["free_upp"], f["disabled_pulses"]) == (1, 1, 0, 0)
    assert f["evals_per_4"] == pytest.approx(1.0)
    assert f["dec_errors"] == 0 and f["enf_bad_edges"] == 0
    assert f["pulse_ps"] == pytest.approx(80.0, abs=0.01)
    assert f["pulse_up_ps"] == pytest.approx(80.0, abs=0.01) and f["pulse_dn_ps"] == pytest.approx(80.0, abs=0.01)
    assert f["clk_l_mhz"] == pytest.approx(1e-6 / (16 * pumpctl.T), rel=1e-6)
    assert f["idle_max_mv"] == pytest.approx(0.0, abs=1e-9)


def test_swapped_pumps_are_caught():
    t, fb, w, _ = ideal_copy(swap_pumps=True)
    f = pumpctl.copy_figures(t, fb, w, VDD)
    assert (f["forced_upp"], f["forced_dnp"], f["free_upp"], f["free_dnp"]) == (0, 7, 1, 0)
    assert f["idle_max_mv"] == pytest.approx(VDD * 1e3)


def test_reversed_dec_order_is_caught():
    t, fb, w, _ = ideal_copy(dec_reversed=True)
    f = pumpctl.copy_figures(t, fb, w, VDD)
    assert f["dec_errors"] > 0


def test_inverted_dec_is_caught():
    t, fb, w, _ = ideal_copy()
    w = dict(w, **{f"dec{j}": VDD - w[f"dec{j}"] for j in range(4)})
    f = pumpctl.copy_figures(t, fb, w, VDD)
    assert f["forced_dec_late"] == 0 and f["dec_errors"] > 0


def test_factor_two_is_caught():
    t, fb, w, _ = ideal_copy(width=2 * WIDTH, evals_every=2)
    f = pumpctl.copy_figures(t, fb, w, VDD)
    assert f["evals_per_4"] == pytest.approx(2.0)
    assert f["pulse_ps"] == pytest.approx(160.0, abs=0.01)
    assert f["forced_upp"] == 14


def test_enf_while_fb_high_is_counted():
    t, fb, w, _ = ideal_copy()
    late = np.interp(t - pumpctl.T/2, t, w["enf"])
    f = pumpctl.copy_figures(t, fb, dict(w, enf=late), VDD)
    assert f["enf_bad_edges"] > 0


def test_divider_phase_moves_no_figure():
    for first in (0, 2, 3):
        t, fb, w, _ = ideal_copy(first=first)
        f = pumpctl.copy_figures(t, fb, w, VDD)
        assert f["eval_phase"] == first
        assert (f["forced_upp"], f["forced_dnp"], f["forced_dec_late"], f["free_dnp"], f["dec_errors"]) == (7, 0, 7, 1, 0)


def test_idle_is_read_from_the_control_change():
    # last phase: a 140 ps pulse crosses TB and ends before FORCE_UP falls; a 200 ps one does not
    t, fb, w, _ = ideal_copy(width=140e-12, first=3)
    assert pumpctl.copy_figures(t, fb, w, VDD)["idle_max_mv"] == pytest.approx(0.0, abs=1e-9)
    t, fb, w, _ = ideal_copy(width=200e-12, first=3)
    assert pumpctl.copy_figures(t, fb, w, VDD)["idle_max_mv"] == pytest.approx(VDD * 1e3)


def test_missing_wave_fails():
    t, fb, w, _ = ideal_copy()
    del w["dnp"]
    with pytest.raises(KeyError):
        pumpctl.copy_figures(t, fb, w, VDD)


# OVER SEEDS
def seed(pulse, up=None, dn=None, **changes):
    f = dict(forced_updates=7, forced_upp=7, forced_dnp=0, forced_dec_late=7, free_updates=7, free_dnp=7,
             free_upp=0, disabled_pulses=0, evals_per_4=1.0, dec_errors=0, idle_max_mv=30.0, enf_bad_edges=0,
             clk_l_mhz=200.0, pulse_ps=pulse, pulse_up_ps=pulse if up is None else up,
             pulse_dn_ps=pulse if dn is None else dn)
    f.update(changes)
    return f


def test_summary_known_answer():
    seeds = [seed(70.0 + s) for s in range(20)]
    seeds[4] = seed(74.0, up=77.0, dn=71.0, forced_upp=6, dec_errors=2)
    seeds[9] = seed(79.0, forced_upp=8, free_dnp=6, evals_per_4=0.95)
    out = pumpctl.seed_summary(seeds, 20)
    assert (out["forced_upp_seed_min"], out["forced_upp_seed_max"]) == (6, 8)
    assert out["dec_errors_seed_max"] == 2 and out["free_dnp_seed_min"] == 6
    assert out["evals_per_4_seed_min"] == pytest.approx(0.95) and out["evals_per_4_seed_max"] == 1.0
    assert (out["pulse_ps_seed_min"], out["pulse_ps_seed_max"]) == (70.0, 89.0)
    assert out["pulse_updn_ps_seed_max"] == pytest.approx(6.0)
    reverse = pumpctl.seed_summary(seeds[::-1], 20)
    assert reverse == out


def test_summary_of_one_seed():
    out = pumpctl.seed_summary([seed(74.0, up=77.0, dn=71.0, forced_upp=6)], 1)
    assert (out["forced_upp_seed_min"], out["forced_upp_seed_max"]) == (6, 6)
    assert (out["pulse_ps_seed_min"], out["pulse_ps_seed_max"]) == (74.0, 74.0)
    assert out["pulse_updn_ps_seed_max"] == pytest.approx(6.0)


def test_summary_refuses_a_missing_seed():
    with pytest.raises(ValueError):
        pumpctl.seed_summary([seed(70.0)] * 19, 20)
    seeds = [seed(70.0)] * 20
    seeds[3] = seed(float("nan"))
    with pytest.raises(ValueError):
        pumpctl.seed_summary(seeds, 20)
    seeds[3] = seed(70.0, clk_l_mhz=float("nan"))
    with pytest.raises(ValueError):
        pumpctl.seed_summary(seeds, 20)


# READER AND DECK
def write_waves(path, tags, drop=None):
    names = ["v(fb)", "i(vddn)", "i(vfbn)"] + [f"v({n}_{tag})" for tag in tags for n in pumpctl.NODES]
    names = [n for n in names if n != drop]
    rows = np.arange(3 * (len(names) + 1), dtype=float).reshape(3, -1)
    path.write_text(" time " + " ".join(names) + "\n" + "\n".join(" ".join(f"{x:g}" for x in r) for r in rows) + "\n")


def test_reader_maps_columns(tmp_path):
    write_waves(tmp_path / "pc.dat", ["n", "s1"])
    t, fb, idd, ifb, waves = pumpctl.read_waves(tmp_path / "pc.dat", ["n", "s1"])
    width = 4 + 2 * len(pumpctl.NODES)
    assert list(t) == [0, width, 2 * width] and list(fb) == [1, width + 1, 2 * width + 1]
    assert idd[0] == 2 and ifb[0] == 3
    assert waves["n"]["q"][0] == 4 and waves["s1"]["q"][0] == 4 + len(pumpctl.NODES)
    assert waves["s1"]["clk_l"][0] == width - 1


def test_reader_refuses_a_missing_column(tmp_path):
    write_waves(tmp_path / "pc.dat", ["n", "s1"], drop="v(dec2_s1)")
    with pytest.raises(ValueError):
        pumpctl.read_waves(tmp_path / "pc.dat", ["n", "s1"])
    (tmp_path / "short.dat").write_text(" time v(fb)\n0 1 2\n")
    with pytest.raises(ValueError):
        pumpctl.read_waves(tmp_path / "short.dat", [])


def test_seeded_copies():
    text = (CASES / "pumpctl_cells.spice").read_text()
    names, copies = pumpctl.mismatch_cells(text, [1, 2, 7])
    assert sorted(names) == [1, 2, 7]
    assert names[2] == ("salatch_s2", "tspc_div4_s2a", "tspc_div4_s2b", "pumpctl_s2")
    for s in (1, 2, 7):
        for j, (cell, name) in enumerate(zip(("salatch", "tspc_div4", "tspc_div4", "pumpctl"), names[s])):
            body = mismatch.subckt_body(copies, name)
            devices = [line for line in body if line.startswith("N")]
            assert len(devices) == sum(line.startswith("N") for line in mismatch.subckt_body(text, cell))
            assert all(line.count("delvtrand=") == 1 for line in devices)
            expected = mismatch.draws(1000*s + j, len(devices))
            got = [float(line.split("delvtrand=")[1]) for line in devices]
            assert got == pytest.approx(expected, abs=1e-6)
    first = [line for line in mismatch.subckt_body(copies, "tspc_div4_s1a") if line.startswith("N")]
    second = [line for line in mismatch.subckt_body(copies, "tspc_div4_s1b") if line.startswith("N")]
    assert first != second


def test_instances_keep_copies_apart():
    text = pumpctl.instances("s4", ("la", "d1", "d2", "pc"))
    assert "XD1_s4 fb cku_s4 ckub_s4 enf_s4 vdd 0 d1" in text
    assert "XD2_s4 cku_s4 clk_l_s4 clk_lb_s4 enf2_s4 vdd 0 d2" in text
    assert "XL_s4 refp_s4 refn_s4 fb enf_s4 q_s4 qb_s4 done_s4 vdd 0 la" in text
    assert "XP_s4 q_s4 done_s4 enf_s4 force_up pump_en upp_s4" in text and "CCL_s4 clk_l_s4 0 1f" in text
    # every net the core level loads with wire carries the same load here, once a copy
    for net in ("cku", "ckub", "enf", "enf2", "clk_lb", "q", "qb", "done"):
        loads = [line for line in text.splitlines() if line.split()[1:] == [f"{net}_s4", "0", "{cwire*cfac}"]]
        assert len(loads) == 1, net
    nominal = pumpctl.instances("n", ("la", "d1", "d2", "pc"), fb="fb_n", vdd="vdd_n")
    assert "XL_n refp_n refn_n fb_n enf_n q_n qb_n done_n vdd_n 0 la" in nominal


def test_copy_seed_and_tag():
    assert [pumpctl.copy_seed(s) for s in (0, 1, 20)] == [0, 1, 20]
    assert (pumpctl.copy_tag(0), pumpctl.copy_tag(7)) == ("n", "s7")
    for bad in (-1, 21):
        with pytest.raises(ValueError):
            pumpctl.copy_seed(bad)


def fake_corner():
    import sim
    return sim.Corner("tt_0v70_25c")


def test_deck_integration_and_fallback(monkeypatch, tmp_path):
    monkeypatch.setattr(pumpctl.sim, "netlist_text", lambda cells=None: (CASES / "pumpctl_cells.spice").read_text())
    first = pumpctl.deck(fake_corner(), tmp_path, 6)
    assert f".option method={pumpctl.METHOD} klu\n" in first
    assert f" 0 {pumpctl.TMAX * 1e12:g}p uic\n" in first
    again = pumpctl.deck(fake_corner(), tmp_path, 6, pumpctl.FALLBACK_METHOD, pumpctl.FALLBACK_TMAX)
    assert f".option method={pumpctl.FALLBACK_METHOD} klu\n" in again and f" 0 {pumpctl.FALLBACK_TMAX * 1e12:g}p uic" in again
    assert "XL_s6 refp_s6 refn_s6 " in first and "XL_n " not in first and "v(q_s6)" in first
    assert "salatch_s6" in (tmp_path / "mismatch.spice").read_text()
    nominal = pumpctl.deck(fake_corner(), tmp_path, 0)
    assert "XL_n refp_n refn_n " in nominal and (tmp_path / "mismatch.spice").read_text() == ""


def test_reference_through_its_source_impedance(monkeypatch, tmp_path):
    monkeypatch.setattr(pumpctl.sim, "netlist_text", lambda cells=None: (CASES / "pumpctl_cells.spice").read_text())
    lines = pumpctl.deck(fake_corner(), tmp_path, 3).splitlines()
    sources = [line.split()[1:3] for line in lines if line[:1].upper() == "V"]
    assert ["ref_src_p", "0"] in sources and ["ref_src_n", "0"] in sources
    assert not [nodes for nodes in sources if {"refp_s3", "refn_s3"} & set(nodes)]
    assert "Rref_refp_s3 ref_src_p refp_s3 {50*rfac}" in lines
    assert "Rref_refn_s3 ref_src_n refn_s3 {50*rfac}" in lines
    assert "Cref_refp_s3 refp_s3 0 {2e-14*cfac}" in lines and "Cref_refn_s3 refn_s3 0 {2e-14*cfac}" in lines


def test_simulate_falls_back_once(monkeypatch, tmp_path):
    monkeypatch.setattr(pumpctl.sim, "netlist_text", lambda cells=None: (CASES / "pumpctl_cells.spice").read_text())
    runs = stopping_ngspice(monkeypatch, 1)
    pumpctl.simulate(fake_corner(), tmp_path, 6)
    assert [name for name, _ in runs] == ["run", "run_again"]
    assert f"method={pumpctl.FALLBACK_METHOD}" in runs[1][1]
    runs = stopping_ngspice(monkeypatch, 2)
    with pytest.raises(SystemExit):
        pumpctl.simulate(fake_corner(), tmp_path, 6)
    assert len(runs) == 2
