import math
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
import drvcodes  # noqa: E402
import pathsim  # noqa: E402
import spicerun as sr  # noqa: E402

VDD = 1.2


# SYNTHETIC DRIVER
# Resistances fall as 1/(code + 1) above a fixed series part. The pull-up needs more units as Vs rises (50 Ohm at
# code 9.3 + Vs code); the pull-down drifts slowly (50 Ohm at code 7.6 + Vs code / 10, so 8.8 at the trim code).

def r_pu(vsc, code):
    return 20 + 30 * (10.3 + vsc) / (code + 1)


def r_pd(vsc, code):
    return 20 + 30 * (8.6 + 0.1 * vsc) / (code + 1)


def columns(kind, lo, hi, model=None):
    """Columns (code, vs, pad, pad current) of one run, codes inside and Vs outside."""
    top = drvcodes.PU_TOP if kind == "pu" else drvcodes.PD_TOP
    model = model or (r_pu if kind == "pu" else r_pd)
    rows = []
    pairs = [(lo + n, c) for n in range(int(round(hi - lo)) + 1) for c in range(top + 1)]
    for vsc, c in pairs:
        vs = drvcodes.vs_of_code(vsc)
        pad = drvcodes.PAD_SHARE[kind] * vs
        ipad = (vs - pad) / model(vsc, c) if kind == "pu" else -pad / model(vsc, c)
        rows.append((c, vs, pad, ipad))
    return [np.array(x) for x in zip(*rows)]


def fake_ngspice(write=True, model=None):
    """Stands in for sr.run: evaluates the deck's path and writes the sweep file from the synthetic driver."""
    def run(deck, name, d=None):
        c = pathsim.controls(deck)
        vsc = c["vsc"]
        vs = drvcodes.VS0 + drvcodes.VS_LSB * vsc
        pad = c["kpad"] * vs
        code = pathsim.code(c, "en_pu", drvcodes.PU_BITS, VDD)
        up = c["d"] > VDD / 2
        r = np.where(up, r_pu(vsc, code), r_pd(vsc, code)) if model is None else model(up, vsc, code)
        ipad = np.where(up, (vs - pad) / r, -pad / r)
        if write:
            pathsim.wrdata(os.path.join(d, drvcodes.SWEEP_FILE), c["x"],
                           [vs, pad, ipad] + [c[f"en_pu{k}"] for k in range(drvcodes.PU_BITS)])
        return ""
    return run


# RESISTANCE FROM THE FORCED PAD

def test_resistance_of_a_known_loop():
    assert drvcodes.resistance("pu", 0.4, 0.3, 2e-3, "pu") == pytest.approx(50.0)
    assert drvcodes.resistance("pd", 0.4, 0.1, -2e-3, "pd") == pytest.approx(50.0)
    assert drvcodes.resistance("pu", 0.4, 0.3, 1e-3, "pu") == pytest.approx(100.0)


@pytest.mark.parametrize("kind, ipad", [("pu", -2e-3), ("pu", 0.0), ("pd", 2e-3), ("pd", 0.0)])
def test_current_of_the_wrong_sign_fails(kind, ipad):
    with pytest.raises(sr.SimError):
        drvcodes.resistance(kind, 0.4, 0.2, ipad, kind)


def test_sweep_points_recover_the_driver():
    points = drvcodes.sweep_points("pu", 3, 5, drvcodes.PU_TOP, columns("pu", 3, 5), "pu0.dat")
    assert len(points) == 3 * 64
    for vsc in (3, 4, 5):
        for c in (0, 17, 63):
            vs, r = points[(vsc, c)]
            assert vs == pytest.approx(drvcodes.vs_of_code(vsc))
            assert r == pytest.approx(r_pu(vsc, c), rel=1e-9)
    points = drvcodes.sweep_points("pd", 12, 12, drvcodes.PD_TOP, columns("pd", 12, 12), "pd0.dat")
    assert points[(12, 9)][1] == pytest.approx(r_pd(12, 9), rel=1e-9)


def test_sweep_out_of_order_fails():
    cols = columns("pu", 3, 4)
    for x in cols:
        x[[5, 6]] = x[[6, 5]]
    with pytest.raises(sr.SimError):
        drvcodes.sweep_points("pu", 3, 4, drvcodes.PU_TOP, cols, "pu0.dat")


def test_sweep_at_the_wrong_vs_fails():
    with pytest.raises(sr.SimError):
        drvcodes.sweep_points("pu", 3, 4, drvcodes.PU_TOP, columns("pu", 4, 5), "pu0.dat")


def test_short_or_garbled_sweep_fails():
    cols = columns("pd", 0, 1)
    with pytest.raises(sr.SimError):
        drvcodes.sweep_points("pd", 0, 1, drvcodes.PD_TOP, [x[:-1] for x in cols], "pd0.dat")
    cols[3][7] = np.nan
    with pytest.raises(sr.SimError):
        drvcodes.sweep_points("pd", 0, 1, drvcodes.PD_TOP, cols, "pd0.dat")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises((sr.SimError, ValueError, OSError)):
        sr.wrdata(str(tmp_path / "pu0.dat"), 4)
    bad = tmp_path / "bad.dat"
    bad.write_text("0 0 0 0.05 0 0.0375 0\n1 1 1 0.05 1 x 1 1e-3\n")
    with pytest.raises((sr.SimError, ValueError, OSError)):
        sr.wrdata(str(bad), 4)


# NEAREST CODE

@pytest.mark.parametrize("above, below, best", [(50.6, 49.7, 6), (50.3, 49.4, 5)])
def test_nearest_code_either_side(above, below, best):
    rs = [80, 70, 62, 57, 53, above, below, 47, 45]
    code, r = drvcodes._nearest("pull-up", 0.2, rs, len(rs) - 1)
    assert code == best
    assert r == rs[best]


@pytest.mark.parametrize("rs", [[49.0, 48.0, 47.0], [60.0, 55.0, 50.5]])
def test_no_code_reaching_50_ohm_fails(rs):
    with pytest.raises(sr.SimError):
        drvcodes._nearest("pull-down", 0.2, rs, len(rs) - 1)


def test_half_step_is_half_the_bracketing_step():
    assert drvcodes._half_step([60, 52, 49, 45]) == pytest.approx(1.5)
    with pytest.raises(sr.SimError):
        drvcodes._half_step([60, 55, 51])


# DECK

def test_path_steps_one_bit_or_one_vs_code_at_a_time(bench_env):
    states, where = drvcodes._path([("pu", 0, 3, 5), ("pd", 1, 12, 12)])
    assert len(states) == 3 * 64 + 32
    assert sorted((vsc, c) for n, vsc, c in where if n == 0) == [(v, c) for v in (3, 4, 5) for c in range(64)]
    for a, b in zip(states[:3 * 64], states[1:3 * 64]):
        bits = [k for k in range(drvcodes.PU_BITS) if a[f"en_pu{k}"] != b[f"en_pu{k}"]]
        assert (len(bits), abs(a["vsc"] - b["vsc"])) in ((1, 0), (0, 1))
    assert {s["d"] for s in states[:3 * 64]} == {VDD} and {s["kpad"] for s in states[:3 * 64]} == {0.75}
    assert {s["d"] for s in states[3 * 64:]} == {0.0} and {s["kpad"] for s in states[3 * 64:]} == {0.25}
    assert {s["en_pu5"] for s in states[3 * 64:]} == {0.0}


def test_deck_code_bits_reach_the_right_pins(bench_env):
    deck, (at, where) = drvcodes._deck([("pu", 0, 3, 3), ("pd", 0, 7, 7)])
    c = pathsim.controls(deck)
    code = pathsim.code(c, "en_pu", drvcodes.PU_BITS, VDD)[at]
    assert code.tolist() == [w[2] for w in where]
    assert c["vsc"][at].tolist() == [3.0] * 64 + [7.0] * 32
    for k in range(drvcodes.PD_BITS):
        assert f"be_pd{k} en_pd{k} 0 v = v(en_pu{k})" in deck


def test_deck_pins_follow_the_cells(bench_env):
    root = os.path.join(os.path.dirname(__file__), "..", "..")
    deck, _ = drvcodes._deck([("pu", 0, 0, 0)])
    for cell, inst in (("predrv", "xpre"), ("slvs_drv", "xdrv")):
        text = open(os.path.join(root, "spice", cell + ".spice")).read()
        text = re.sub(r"\n\+", " ", text)
        ports = re.search(rf"^\.subckt {cell} (.*)$", text, re.M).group(1).split()
        nets = re.search(rf"^{inst} (.*) {cell}$", deck, re.M).group(1).split()
        assert len(nets) == len(ports)
        for port, net in zip(ports, nets):
            assert net == ("0" if port == "vss" else port)


# SWEEP, SEARCH AND TABLE WITHOUT NGSPICE

def test_sweep_reads_every_file(bench_env, monkeypatch):
    monkeypatch.setattr(sr, "run", fake_ngspice())
    r = drvcodes._sweep([("pu", 0, 4, 4), ("pd", 0, 0, 31), ("pd", 1, 27, 27)], "t")
    assert r[("pu", 0, 4, 20)][1] == pytest.approx(r_pu(4, 20))
    assert r[("pd", 0, 31, 3)][1] == pytest.approx(r_pd(31, 3))
    assert r[("pd", 1, 27, 9)][1] == pytest.approx(r_pd(27, 9))


def test_sweep_without_output_fails(bench_env, monkeypatch):
    monkeypatch.setattr(sr, "run", fake_ngspice(write=False))
    with pytest.raises(sr.SimError):
        drvcodes._sweep([("pu", 0, 4, 4)], "t")


def test_find_codes_trims_the_pull_down_at_its_own_vs(bench_env, monkeypatch):
    monkeypatch.setattr(sr, "run", fake_ngspice())
    vs = drvcodes.vs_of_code(27)
    c = drvcodes.find_codes(vs, pd_trim_vs=drvcodes.vs_of_code(12))
    assert c["pu"] == 36
    assert c["rpu_ohm"] == pytest.approx(r_pu(27, 36), rel=1e-6)
    assert c["pd"] == 9
    assert c["rpd_ohm"] == pytest.approx(r_pd(27, 9), rel=1e-6)      # read at the run's Vs, not the trim Vs
    c = drvcodes.find_codes(vs)
    assert c["pd"] == 10
    assert c["rpd_ohm"] == pytest.approx(r_pd(27, 10), rel=1e-6)


def test_find_codes_rejects_vs_out_of_range():
    with pytest.raises(sr.SimError):
        drvcodes.find_codes(-0.1)
    with pytest.raises(sr.SimError):
        drvcodes.find_codes(1.5)


def test_code_table_holds_the_trimmed_pull_down(bench_env, monkeypatch):
    monkeypatch.setattr(sr, "run", fake_ngspice())
    rows = drvcodes.code_table()
    assert [w["pu"] for w in rows] == [9 + v for v in range(32)]
    assert {w["pd"] for w in rows} == {9}
    assert rows[0]["pd_wanted"] == 8 and rows[31]["pd_wanted"] == 11
    assert rows[5]["rpd_ohm"] == pytest.approx(r_pd(5, 9))
    assert rows[12]["rpd_half_lsb_ohm"] == pytest.approx((r_pd(12, 8) - r_pd(12, 9)) / 2)
    figs = drvcodes.table_figures(rows)
    assert figs["pu_margin_lsb"] == 9
    assert figs["pd_margin_lsb"] == 9
    assert figs["rpd_worst_err_ohm"] == pytest.approx(max(abs(r_pd(v, 9) - 50) for v in range(32)))


# TABLE FIGURES

def table(pu=None, rpu=None, rpd=None, pd=12):
    rows = []
    for v in range(drvcodes.VS_CODES):
        rows.append(dict(vs_code=v, pu=30 if pu is None else pu[v], rpu_ohm=50.0 if rpu is None else rpu[v],
                         rpu_half_lsb_ohm=1.0, pd=pd, rpd_ohm=50.0 if rpd is None else rpd[v],
                         rpd_half_lsb_ohm=0.5 + 0.01 * v))
    return rows


@pytest.mark.parametrize("first, last", [(5, 60), (60, 5)])
def test_pull_up_margin_is_the_worst_row_either_order(first, last):
    pu = [30] * 32
    pu[0], pu[31] = first, last
    assert drvcodes.table_figures(table(pu=pu))["pu_margin_lsb"] == 3


@pytest.mark.parametrize("low, high", [(48.5, 51.2), (51.2, 48.5)])
def test_worst_distance_from_50_ohm_either_order(low, high):
    r = [50.0] * 32
    r[3], r[20] = low, high
    figs = drvcodes.table_figures(table(rpu=r, rpd=r))
    assert figs["rpu_worst_err_ohm"] == pytest.approx(1.5)
    assert figs["rpd_worst_err_ohm"] == pytest.approx(1.5)


@pytest.mark.parametrize("pd, margin", [(12, 12), (27, 4)])
def test_pull_down_margin_from_either_rail(pd, margin):
    figs = drvcodes.table_figures(table(pd=pd))
    assert figs["pd_margin_lsb"] == margin
    assert figs["rpd_half_lsb_ohm"] == pytest.approx(0.5 + 0.01 * drvcodes.PD_TRIM_CODE)


def test_incomplete_or_inconsistent_table_fails():
    with pytest.raises(sr.SimError):
        drvcodes.table_figures(table()[:31])
    rows = table()
    rows[4]["pd"] = 13
    with pytest.raises(sr.SimError):
        drvcodes.table_figures(rows)
    rows = table()
    rows[3], rows[4] = rows[4], rows[3]
    with pytest.raises(sr.SimError):
        drvcodes.table_figures(rows)


def test_sweep_with_a_pin_stuck_fails(bench_env, monkeypatch):
    run = fake_ngspice()

    def stuck(deck, name, d=None):
        return run(deck.replace("ben_pu0 en_pu0 0", "ven_pu0 en_pu0 0 0\nbunused unused 0"), name, d)
    monkeypatch.setattr(sr, "run", stuck)
    with pytest.raises(sr.SimError):
        drvcodes._sweep([("pu", 0, 4, 4)], "t")
