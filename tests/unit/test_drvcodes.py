import math
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import drvcodes  # noqa: E402
import spicerun as sr  # noqa: E402

VDD = 1.2


# SYNTHETIC DRIVER
# Resistances fall as 1/(code + 1) above a fixed series part. The pull-up needs more units as Vs rises (50 Ohm at
# code 9.3 + Vs code); the pull-down drifts slowly (50 Ohm at code 7.6 + Vs code / 10, so 8.8 at the trim code).

def r_pu(vsc, code):
    return 20 + 30 * (10.3 + vsc) / (code + 1)


def r_pd(vsc, code):
    return 20 + 30 * (8.6 + 0.1 * vsc) / (code + 1)


def columns(kind, lo, hi, model=None, vs_inner=False):
    """wrdata columns (code, vs, pad, pad current) of one sweep: codes inside and Vs outside, or the other way
    round as the deck's nested sweep writes them (vs_inner)."""
    top = drvcodes.PU_TOP if kind == "pu" else drvcodes.PD_TOP
    model = model or (r_pu if kind == "pu" else r_pd)
    rows = []
    pairs = [(lo + n, c) for n in range(int(round(hi - lo)) + 1) for c in range(top + 1)]
    if vs_inner:
        pairs = sorted(pairs, key=lambda p: (p[1], p[0]))
    for vsc, c in pairs:
        vs = drvcodes.vs_of_code(vsc)
        pad = drvcodes.PAD_SHARE[kind] * vs
        ipad = (vs - pad) / model(vsc, c) if kind == "pu" else -pad / model(vsc, c)
        rows.append((c, vs, pad, ipad))
    return [np.array(x) for x in zip(*rows)]


@pytest.fixture
def bench_env(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def fake_ngspice(write=True):
    """Stands in for sr.run: writes each wrdata file of the deck from the synthetic driver."""
    def run(deck, name, d=None):
        kind = lo = hi = None
        vs_inner = False
        for line in deck.splitlines():
            m = re.match(r"alter vd = (\S+)", line)
            if m:
                kind = "pu" if float(m.group(1)) > VDD / 2 else "pd"
            m = re.match(r"alter vvsc = (\S+)", line)
            if m:
                lo = hi = float(m.group(1))
                vs_inner = False
            m = re.match(r"dc vvsc (\S+) (\S+) 1 vcode 0 \d+ 1", line)
            if m:
                lo, hi = float(m.group(1)), float(m.group(2))
                vs_inner = True
            m = re.match(r"wrdata (\S+)", line)
            if m and write:
                cols = columns(kind, lo, hi, vs_inner=vs_inner)
                data = np.column_stack([x for c in cols for x in (cols[0], c)])
                np.savetxt(os.path.join(d, m.group(1)), data)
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

def test_deck_code_bits_reach_the_right_pins(bench_env):
    deck, _ = drvcodes._deck([("pu", 0, 3, 3)])
    exprs = dict(re.findall(r"^be_pu(\d) en_pu\d 0 v = (.*)$", deck, re.M))
    assert sorted(exprs) == [str(k) for k in range(drvcodes.PU_BITS)]
    for code in range(drvcodes.PU_TOP + 1):
        for k, e in exprs.items():
            v = eval(e.replace("v(code)", str(float(code))), {"floor": math.floor})
            assert v == pytest.approx(VDD * ((code >> int(k)) & 1))
    for k in range(drvcodes.PD_BITS):
        assert f"be_pd{k} en_pd{k} 0 v = v(en_pu{k})" in deck


def test_deck_sets_data_and_pad_for_each_side(bench_env):
    deck, files = drvcodes._deck([("pu", 0, 2, 2), ("pd", 1, 0, 31)])
    lines = deck.splitlines()
    pu = lines.index("alter vvsc = 2")
    assert lines[pu - 2:pu] == [f"alter vd = {VDD}", "alter vkpad = 0.75"]
    assert lines[pu + 1] == "dc vcode 0 63 1"
    pd = lines.index("dc vvsc 0 31 1 vcode 0 31 1")
    assert lines[pd - 2:pd] == ["alter vd = 0.0", "alter vkpad = 0.25"]
    assert [f for *_, f in files] == ["pu0.dat", "pd1.dat"]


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


def test_vs_inner_sweep_is_reordered_code_inner():
    cols = columns("pu", 3, 5, vs_inner=True)
    back = drvcodes.code_major_to_vs_major(cols, drvcodes.PU_TOP + 1, 3, "pu0.dat")
    for a, b in zip(back, columns("pu", 3, 5)):
        assert np.array_equal(a, b)
    points = drvcodes.sweep_points("pu", 3, 5, drvcodes.PU_TOP, back, "pu0.dat")
    assert points[(4, 10)][1] == pytest.approx(r_pu(4, 10))
    with pytest.raises(sr.SimError):
        drvcodes.sweep_points("pu", 3, 5, drvcodes.PU_TOP, cols, "pu0.dat")   # not reordered: out of order
    with pytest.raises(sr.SimError):
        drvcodes.code_major_to_vs_major([c[:-1] for c in cols], drvcodes.PU_TOP + 1, 3, "pu0.dat")
