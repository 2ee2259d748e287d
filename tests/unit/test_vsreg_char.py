"""Known-answer tests of the Vs regulator characterisation (benches/vsreg_char.py) with the simulator stubbed."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
import pathsim  # noqa: E402
import spicerun  # noqa: E402
import vsreg_char  # noqa: E402
from spicerun import SimError  # noqa: E402

T = np.arange(0, vsreg_char.T_STOP + 1e-15, 0.05e-9)
TAUS = {0: 10e-9, 27: 25e-9, 31: 15e-9}


def write_runs(d, hs_mv, cal_mv, taus, drop=None, stuck_bit=None):
    """Stand-in for spicerun.run: writes the files each deck would write."""
    def run(deck, name, folder=None):
        if name == "vsreg_char_dc":
            c = pathsim.controls(deck)
            if stuck_bit is not None:
                c[f"c{stuck_bit}"] = np.zeros_like(c["x"])
            code = pathsim.code(c, "c", 5, 1.2)
            vectors = {"v(vshs)": np.asarray(hs_mv)[code] / 1e3, "v(vscal)": np.asarray(cal_mv)[code] / 1e3}
            vectors.update({f"v(c{b})": c[f"c{b}"] for b in range(5)})
            pathsim.wrdata(os.path.join(d, vsreg_char.DC_FILE), c["x"],
                           [vectors[v] for v in vsreg_char.DC_VECTORS if v != drop])
            return ""
        names, cols = ["time"], [T]
        for code, tau in taus.items():
            vf = 0.05 + 0.0129 * code
            names.append(f"v(vs{code})")
            cols.append(np.where(T < vsreg_char.T_REQUEST, 0.0,
                                 vf * (1 - np.exp(-(T - vsreg_char.T_REQUEST) / tau))))
        if drop in names:
            k = names.index(drop)
            del names[k], cols[k]
        np.savetxt(os.path.join(d, name + ".dat"), np.array(cols).T, header=" ".join(names), comments="")
        return ""
    return run


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    return tmp_path


def test_vs_lists_and_worst_settle(bench, monkeypatch):
    hs = [50 + 12.9 * k for k in range(32)]
    cal = [v - 1.0 for v in hs]
    monkeypatch.setattr(spicerun, "run", write_runs(str(bench), hs, cal, TAUS))
    out = vsreg_char.characterise(str(bench))
    assert out["vs_hs_mv"] == pytest.approx(hs)
    assert out["vs_cal_mv"] == pytest.approx(cal)
    assert len(out["vs_hs_mv"]) == 32 and len(out["vs_cal_mv"]) == 32
    vf = 0.05 + 0.0129 * 27
    assert out["settle_ns"] == pytest.approx(25 * np.log(vf / 0.0129), abs=0.1)


@pytest.mark.parametrize("slow", [0, 31])
def test_settle_is_the_worst_code_whichever_it_is(bench, monkeypatch, slow):
    taus = {0: 10e-9, 27: 10e-9, 31: 10e-9}
    taus[slow] = 30e-9
    hs = [50 + 12.9 * k for k in range(32)]
    monkeypatch.setattr(spicerun, "run", write_runs(str(bench), hs, hs, taus))
    vf = 0.05 + 0.0129 * slow
    assert vsreg_char.characterise(str(bench))["settle_ns"] == pytest.approx(30 * np.log(vf / 0.0129), abs=0.1)


def test_a_code_that_did_not_solve_fails(bench, monkeypatch):
    hs = [50 + 12.9 * k for k in range(32)]
    hs[5] = 1300.0
    monkeypatch.setattr(spicerun, "run", write_runs(str(bench), hs, hs, TAUS))
    with pytest.raises(SimError):
        vsreg_char.characterise(str(bench))


@pytest.mark.parametrize("drop", ["v(vscal)", "v(vs27)"])
def test_missing_vector_fails(bench, monkeypatch, drop):
    hs = [50 + 12.9 * k for k in range(32)]
    monkeypatch.setattr(spicerun, "run", write_runs(str(bench), hs, hs, TAUS, drop=drop))
    with pytest.raises(SimError):
        vsreg_char.characterise(str(bench))


def test_the_path_holds_each_code_and_ramps_between(bench):
    deck, at = vsreg_char.dc_deck()
    c = pathsim.controls(deck)
    assert pathsim.code(c, "c", 5, 1.2)[at].tolist() == list(range(32))
    assert at[1] - at[0] == vsreg_char.RAMP_POINTS
    assert 0 < c["c0"][at[0] + 1] < 1.2


def test_a_stuck_code_bit_fails(bench, monkeypatch):
    hs = [50 + 12.9 * k for k in range(32)]
    monkeypatch.setattr(spicerun, "run", write_runs(str(bench), hs, hs, TAUS, stuck_bit=3))
    with pytest.raises(SimError):
        vsreg_char.characterise(str(bench))
