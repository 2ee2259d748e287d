import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.dirname(__file__))
import driver  # noqa: E402
import pathsim  # noqa: E402
import measure  # noqa: E402
from spicerun import SimError  # noqa: E402


def pads(vs, rpu, rpd, rload=100.0):
    i = vs / (rpu + rload + rpd)
    return vs - i * rpu, i * rpd


# LOOP

@pytest.mark.parametrize("rpu,rpd", [(48.0, 52.0), (52.0, 48.0), (45.0, 45.0), (60.0, 41.5)])
def test_loop_of_known_resistors(rpu, rpd):
    for vs in (0.05, 0.4):
        got = driver.loop_ohms(vs, *pads(vs, rpu, rpd))
        assert got == pytest.approx((rpu, rpd), rel=1e-9)


def test_loop_with_other_load():
    assert driver.loop_ohms(0.3, *pads(0.3, 47.0, 53.0, 120.0), rload=120.0) == pytest.approx((47.0, 53.0))


def test_loop_without_current_fails():
    with pytest.raises(SimError):
        driver.loop_ohms(0.4, 0.1, 0.1)
    with pytest.raises(SimError):
        driver.loop_ohms(0.4, 0.1, 0.3)


def loop_ngspice(rpu=48.0, rpd=52.0, garble=None):
    """Stands in for sr.run on the loop deck: both halves as fixed resistors at every point of the path."""
    def run(deck, name, d=None):
        c = pathsim.controls(deck)
        txp, txm = pads(c["vs"], rpu, rpd)
        vectors = {"v(vs)": c["vs"], "v(txp)": txp, "v(txm)": txm}
        vectors.update({f"v({p})": c[p] for p in [f"pu{k}" for k in range(6)] + [f"pd{k}" for k in range(5)]})
        if garble:
            garble(vectors)
        pathsim.wrdata(os.path.join(d, driver.LOOP_FILE), c["x"], [vectors[v] for v in driver.LOOP_VECTORS])
        return ""
    return run


def test_loop_path_sets_every_case(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck, at = driver.loop_deck([(50.0, 0, 31), (398.4, 23, 14)])
    c = pathsim.controls(deck)
    assert c["vs"][at] == pytest.approx([0.05, 0.3984])
    # code 23 = 010111: bits 0, 1, 2 and 4 high
    assert list(pathsim.code(c, "pu", 6, 1.2)[at]) == [0, 23]
    assert list(pathsim.code(c, "pd", 5, 1.2)[at]) == [31, 14]


def test_loops_read_back(bench_env, monkeypatch):
    monkeypatch.setattr(driver.sr, "run", loop_ngspice(47.0, 53.5))
    cases = [(398.4, 23, 14), (50.0, 0, 31), (398.4, 23, 14), (205.2, 9, 14)]
    got = driver.measure_loops(str(bench_env), cases)
    assert sorted(got) == sorted(set(cases))
    for case in got:
        assert got[case] == pytest.approx((47.0, 53.5), rel=1e-6)


def test_loops_reject_a_point_off_its_case(bench_env, monkeypatch):
    def flip(vectors):
        vectors["v(pu0)"] = 1.2 - vectors["v(pu0)"]
    monkeypatch.setattr(driver.sr, "run", loop_ngspice(garble=flip))
    with pytest.raises(SimError):
        driver.measure_loops(str(bench_env), [(398.4, 23, 14), (50.0, 0, 31)])
    monkeypatch.setattr(driver.sr, "run", lambda *a, **k: "")
    with pytest.raises(SimError):
        driver.measure_loops(str(bench_env), [(398.4, 23, 14)])


# DRIVER TABLES FROM THE PATH SWEEP

def r_table(kind, vsc, code):
    """Synthetic driver: resistance falls with the code, the pull-up rises with Vs, the pull-down barely."""
    return 20 + 30 * ((10 + vsc) if kind == "pu" else (8 + 0.05 * vsc)) / (code + 1)


def fake_ngspice(swap_current=False):
    """Stands in for sr.run: evaluates the deck's path and writes the sweep file from the synthetic driver."""
    def run(deck, name, d=None):
        c = pathsim.controls(deck)
        vs = measure.VS0_MV / 1000 + measure.VS_LSB_MV / 1000 * c["vsc"]
        pad = c["kpad"] * vs
        up = c["d"] > 0.6
        code = np.where(up, pathsim.code(c, "en_pu", 6, 1.2), pathsim.code(c, "en_pd", 5, 1.2))
        r = np.where(up, r_table("pu", c["vsc"], code), r_table("pd", c["vsc"], code))
        i = np.where(up, (vs - pad) / r, -pad / r)
        if swap_current:
            i = -i
        vectors = {"v(vs)": vs, "v(pad)": pad, "i(vmeas)": i}
        vectors.update({f"v({p})": c[p] for p in [f"en_pu{k}" for k in range(6)] + [f"en_pd{k}" for k in range(5)]})
        pathsim.wrdata(os.path.join(d, measure.DRIVER_FILE), c["x"], [vectors[v] for v in measure.DRIVER_VECTORS])
        return ""
    return run


def test_driver_path_holds_one_side_off():
    states, where = measure.driver_path(1.2)
    assert len(states) == 9 * (64 + 32)
    for s, (kind, j, code) in zip(states, where):
        off = "en_pd" if kind == "pu" else "en_pu"
        assert all(s[f"{off}{k}"] == 0 for k in range(5))
        assert s["vsc"] == measure.DRIVER_VS_CODES[j]
        assert s["kpad"] == (0.75 if kind == "pu" else 0.25)


def test_driver_tables_read_back(bench_env, monkeypatch):
    monkeypatch.setattr(measure.sr, "run", fake_ngspice())
    rpu, rpd = measure.driver_tables(str(bench_env))
    assert rpu.shape == (9, 64) and rpd.shape == (9, 32)
    vsc = np.array(measure.DRIVER_VS_CODES)[:, None]
    assert rpu == pytest.approx(r_table("pu", vsc, np.arange(64)[None, :]), rel=1e-9)
    assert rpd == pytest.approx(r_table("pd", vsc, np.arange(32)[None, :]), rel=1e-9)


def test_driver_tables_reject_reversed_current(bench_env, monkeypatch):
    monkeypatch.setattr(measure.sr, "run", fake_ngspice(swap_current=True))
    with pytest.raises(SimError):
        measure.driver_tables(str(bench_env))


def test_driver_tables_reject_a_short_or_missing_sweep(bench_env, monkeypatch):
    deck, (at, where) = measure.driver_table_deck(1.2)
    x = np.arange(at[-1] + 1.0)
    cols = [np.ones_like(x)] * len(measure.DRIVER_VECTORS)
    with pytest.raises(SimError):
        measure.resistance_tables(x[:-1], [c[:-1] for c in cols], at, where, 1.2, [50.0] * 9)
    with pytest.raises(SimError):
        measure.resistance_tables(x, cols, at, where, 1.2, [50.0] * 9)         # codes do not follow the path
    monkeypatch.setattr(measure.sr, "run", lambda *a, **k: "")
    with pytest.raises(SimError):
        measure.driver_tables(str(bench_env))

