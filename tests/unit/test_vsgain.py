"""Known-answer tests of the loop gain measurement (benches/vsgain.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import vsgain  # noqa: E402
from spicerun import SimError  # noqa: E402

FREQ = 10 * 10 ** (np.arange(0, 161) / 20)         # 10 Hz to 1 GHz, 20 points a decade as the deck


def two_pole(a0, p1, p2, freq=FREQ):
    """Gain (dB) and phase (degrees) of a0 / ((1 + s/p1)(1 + s/p2)), poles in Hz."""
    t = a0 / ((1 + 1j * freq / p1) * (1 + 1j * freq / p2))
    return 20 * np.log10(np.abs(t)), np.degrees(np.unwrap(np.angle(t)))


def exact(a0, p1, p2):
    """Crossover and phase margin on a fine grid."""
    f = np.logspace(1, 9, 400001)
    g, ph = two_pole(a0, p1, p2, f)
    k = np.nonzero(g < 0)[0][0]
    return f[k], 180 + ph[k]


@pytest.mark.parametrize("a0, p1, p2", [(1000, 1e3, 10e6), (100, 50e3, 8e6), (3000, 2e3, 30e6)])
def test_two_pole_loop(a0, p1, p2):
    fc, pm = vsgain.crossover(FREQ, *two_pole(a0, p1, p2))
    fc_true, pm_true = exact(a0, p1, p2)
    assert fc == pytest.approx(fc_true, rel=0.01)
    assert pm == pytest.approx(pm_true, abs=0.5)


def test_low_margin_loop():
    fc, pm = vsgain.crossover(FREQ, *two_pole(1e4, 1e3, 1e6))
    assert pm < 20


def test_no_gain_fails():
    g, ph = two_pole(0.5, 1e3, 1e6)
    with pytest.raises(SimError):
        vsgain.crossover(FREQ, g, ph)


def test_no_crossover_fails():
    g, ph = two_pole(1e4, 1e12, 1e13)
    with pytest.raises(SimError):
        vsgain.crossover(FREQ, g, ph)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_gain_and_margin_in_either_order(order):
    made = {"a": two_pole(1000, 1e3, 10e6), "b": two_pole(100, 50e3, 8e6)}
    out = vsgain.measure(FREQ, {k: made[k] for k in order})
    assert out["gain_db"] == pytest.approx(40.0, abs=0.01)
    assert out["gain_a_db"] == pytest.approx(60.0, abs=0.01)
    assert out["pm_deg"] == pytest.approx(min(exact(1000, 1e3, 10e6)[1], exact(100, 50e3, 8e6)[1]), abs=0.5)


def test_main_reads_every_case(tmp_path, monkeypatch, capsys):
    cols, names = [FREQ], ["frequency"]
    for k, case in enumerate(vsgain.CASES):
        g, ph = two_pole(1000 - 50 * k, 1e3, 10e6)
        cols += [g, ph]
        names += [f"gain_{case}", f"phase_{case}"]
    np.savetxt(tmp_path / "vsgain.dat", np.array(cols).T, header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    vsgain.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(20 * np.log10(600), abs=0.01)


def test_missing_case_fails(tmp_path, monkeypatch):
    g, ph = two_pole(1000, 1e3, 10e6)
    np.savetxt(tmp_path / "vsgain.dat", np.array([FREQ, g, ph]).T, header="frequency gain_h0 phase_h0",
               comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SimError):
        vsgain.main()
