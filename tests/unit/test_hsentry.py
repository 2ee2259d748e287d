"""Known-answer tests of the HS entry bench's deck and measurement (benches/hsentry.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import hsentry  # noqa: E402
from spicerun import SimError  # noqa: E402

T = np.arange(0, hsentry.T_STOP + 1e-15, 0.01e-9)
VF = 0.3984


def dip(depth, tau, tail=0.0, tail_tau=100e-9):
    """Vs that drops by depth at T_HS and recovers with tau, plus an optional slow tail."""
    after = T >= hsentry.T_HS
    x = (T[after] - hsentry.T_HS)
    v = np.full_like(T, VF)
    v[after] += -depth * np.exp(-x / tau) + tail * np.exp(-x / tail_tau)
    return v


def test_sync_time_is_24_wclk_after_hs_en():
    assert hsentry.T_SYNC - hsentry.T_HS == pytest.approx(153.6e-9)


def test_a_dip_that_recovers_before_the_sync():
    out = hsentry.measure(T, dip(0.05, 10e-9), np.full_like(T, -0.2))
    assert out["dip_mv"] == pytest.approx(50, abs=0.1)
    assert out["vs_err_mv"] < 1e-3
    assert out["recover_ns"] == pytest.approx(10 * np.log(50 / 12.9), abs=0.1)
    assert out["rx_sync_mv"] == pytest.approx(-200)


def test_a_slow_tail_is_seen_at_the_sync():
    v = dip(0.05, 10e-9, tail=0.03, tail_tau=100e-9)
    expected = 0.03 * np.exp(-153.6 / 100) - 0.03 * np.exp(-(hsentry.T_STOP - hsentry.T_HS) / 100e-9)
    out = hsentry.measure(T, v, np.full_like(T, -0.2))
    assert out["vs_err_mv"] == pytest.approx(expected * 1e3, rel=0.02)


def test_sign_of_the_error_does_not_matter():
    up = hsentry.measure(T, dip(-0.05, 80e-9), np.full_like(T, -0.2))
    down = hsentry.measure(T, dip(0.05, 80e-9), np.full_like(T, -0.2))
    assert up["vs_err_mv"] == pytest.approx(down["vs_err_mv"], rel=1e-6)
    span = (hsentry.T_STOP - hsentry.T_HS) * 1e9
    assert up["vs_err_mv"] == pytest.approx(50 * (np.exp(-153.6 / 80) - np.exp(-span / 80)), rel=0.02)


def test_a_run_that_ends_before_the_sync_fails():
    short = T[T < hsentry.T_SYNC - 1e-9]
    with pytest.raises(SimError):
        hsentry.measure(short, np.full_like(short, VF), np.full_like(short, -0.2))


@pytest.mark.parametrize("pu, pd", [(23, 14), (14, 23 % 32), (1, 16)])
def test_deck_sets_the_code_pins_lsb_first(pu, pd, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = hsentry.deck(dict(pu=pu, pd=pd), 1.2)
    line = next(ln for ln in text.splitlines() if ln.startswith("XPDP"))
    pins = line.split()[2:13]
    assert pins[:6] == ["hi" if (pu >> b) & 1 else "lo" for b in range(6)]
    assert pins[6:] == ["hi" if (pd >> b) & 1 else "lo" for b in range(5)]
    reg = next(ln for ln in text.splitlines() if ln.startswith("XREG")).split()
    assert reg[2:7] == ["hi", "hi", "lo", "hi", "hi"]          # Vs code 27, LSB first
    assert line.split()[1] == "lo"                               # HS-0: txp low
    assert next(ln for ln in text.splitlines() if ln.startswith("XPDM")).split()[1] == "hi"


def test_breakpoints_only_after_the_edge():
    text = hsentry.breakpoints()
    times = [float(x) for x in text[4:-1].split()[0::2]]
    assert times == sorted(times) and len(set(times)) == len(times)
    inside = times[1:]
    assert inside[0] == pytest.approx(hsentry.T_HS) and inside[-1] < hsentry.T_HS + hsentry.FINE_SPAN
    assert len(inside) == round(hsentry.FINE_SPAN / hsentry.FINE_STEP)
    assert inside[1] - inside[0] == pytest.approx(hsentry.FINE_STEP)
