import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import driver  # noqa: E402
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


def test_loop_deck_sets_every_case(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = driver.loop_deck([(398.4, 23, 14), (50.0, 0, 31)])
    assert deck.count("\nop\n") == 2
    assert "alter vvs = 0.398400" in deck and "alter vvs = 0.050000" in deck
    # code 23 = 010111: bits 0, 1, 2 and 4 high
    first = deck.split("alter vvs = 0.398400")[1].split("op")[0]
    high = sorted(int(m) for m in re.findall(r"alter vpu(\d) = 1\.2", first))
    assert high == [0, 1, 2, 4]
    assert "alter vpd1 = 1.2" in first and "alter vpd0 = 0.0" in first


# DRIVER TABLES FROM THE SWEEP FILE

def sweep_file(path, kind, rs):
    """rs[vs, code] written as the appended DC sweeps write it: one sweep of every Vs a code."""
    vs = np.array([measure.vs_of_code(c) for c in measure.DRIVER_VS_CODES]) / 1000
    rows = []
    for code in range(rs.shape[1]):
        for j, v in enumerate(vs):
            r = rs[j, code]
            if kind == "pu":
                pad = 0.75 * v
                i = (v - pad) / r
            else:
                pad = 0.25 * v
                i = -pad / r
            rows.append((j, v, j, pad, j, i))
    np.savetxt(path, np.array(rows))


@pytest.mark.parametrize("kind,n", [("pu", 64), ("pd", 32)])
def test_resistance_table_reads_back(tmp_path, kind, n):
    rs = 40.0 + np.add.outer(np.arange(9) * 0.5, np.linspace(30.0, 0.0, n))
    path = tmp_path / "t.dat"
    sweep_file(path, kind, rs)
    vs = [measure.vs_of_code(c) for c in measure.DRIVER_VS_CODES]
    got = measure.resistance_table(path, kind, n, vs)
    assert got.shape == (9, n)
    assert np.allclose(got, rs, rtol=1e-9)


def test_resistance_table_rejects_short_or_disordered_files(tmp_path):
    rs = np.full((9, 32), 50.0)
    path = tmp_path / "t.dat"
    sweep_file(path, "pd", rs)
    vs = [measure.vs_of_code(c) for c in measure.DRIVER_VS_CODES]
    with pytest.raises(SimError):
        measure.resistance_table(path, "pd", 64, vs)
    a = np.loadtxt(path)
    a[[0, 1]] = a[[1, 0]]
    np.savetxt(path, a)
    with pytest.raises(SimError):
        measure.resistance_table(path, "pd", 32, vs)
    with pytest.raises(SimError):
        measure.resistance_table(tmp_path / "none.dat", "pd", 32, vs)


def test_resistance_table_rejects_reversed_current(tmp_path):
    rs = np.full((9, 64), 50.0)
    path = tmp_path / "t.dat"
    sweep_file(path, "pd", rs)   # a pull-down file read as pull-up: current flows into the pad
    vs = [measure.vs_of_code(c) for c in measure.DRIVER_VS_CODES]
    with pytest.raises(SimError):
        measure.resistance_table(path, "pu", 32, vs)
