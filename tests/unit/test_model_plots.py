import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import plots  # noqa: E402
import run  # noqa: E402

UI = 400.0


def nrz(bits, amplitude, ramp_ps=100.0, dt=2.0):
    """+-amplitude NRZ with linear ramps of ramp_ps centred on each bit boundary."""
    t = np.arange(0.0, len(bits) * UI, dt)
    level = amplitude * (2 * np.asarray(bits)[np.minimum((t // UI).astype(int), len(bits) - 1)] - 1)
    kernel = np.ones(int(ramp_ps / dt)) / int(ramp_ps / dt)
    return t, np.convolve(level, kernel, mode="same")


def test_q_function_known_values():
    assert plots.q_function(0.0) == pytest.approx(0.5)
    assert plots.q_function(7.034) == pytest.approx(1e-12, rel=0.01)


def test_bathtub_centre_of_a_clean_eye():
    t, v = nrz(run.prbs7(127 * 3), 10.0)
    phase, rate, bits = plots.bathtub(t, v, 5 * UI, 370 * UI, noise_mv=2.0, jitter_ps=0.1)
    centre = int(np.argmin(np.abs(phase)))
    # the flat top: every bit at 10 mV against 2 mV rms, Q(5)
    assert rate[centre] == pytest.approx(0.5 * math.erfc(5 / math.sqrt(2)), rel=0.02)
    assert bits > 300
    # at the crossing the margin is zero, so half the bits that change sign there fail
    assert 0.1 < rate[0] <= 0.55


def test_bathtub_opens_with_less_noise():
    t, v = nrz(run.prbs7(127 * 3), 10.0)
    p1, r1, _ = plots.bathtub(t, v, 5 * UI, 370 * UI, noise_mv=1.0, jitter_ps=1.0)
    p2, r2, _ = plots.bathtub(t, v, 5 * UI, 370 * UI, noise_mv=1.4, jitter_ps=1.0)
    w1, w2 = plots.opening_ui(p1, r1), plots.opening_ui(p2, r2)
    assert w1 > w2 > 0
    # 100 ps ramps leave 0.75 UI of flat top; Q(10) is far below 1e-12 there
    assert 0.7 < w1 < 0.95


def test_opening_of_a_closed_eye_is_zero():
    assert plots.opening_ui(np.array([-0.5, 0.0, 0.5]), np.array([0.5, 1e-3, 0.5])) == 0.0


# TRAINING TRACE

def synthetic_trace():
    rows = []
    t = 0.0
    for vsc in range(32):
        for trim in (64, 96, 80, 72):
            t += 12.8
            rows.append((t, vsc, 1, 1, 0, 0, 32, 14, trim, trim - 76.0, int(trim > 76)))
        for pu in (32, 48, 40, 44):
            t += 12.8
            rows.append((t, vsc, 1, 0, 0, 0, pu, 14, 76, 42.0 - pu, int(pu < 42)))
    return np.array(rows)


def test_training_plot_is_small(tmp_path):
    path = tmp_path / "trace.txt"
    np.savetxt(path, synthetic_trace())
    trace = plots.read_trace(path)
    out = tmp_path / "training.png"
    plots.plot_training(out, trace, list(range(10, 42)), 27, "tt")
    assert 5000 < os.path.getsize(out) < 80000


def test_training_plot_needs_its_vs_code(tmp_path):
    path = tmp_path / "trace.txt"
    np.savetxt(path, synthetic_trace()[:24])
    with pytest.raises(ValueError):
        plots.plot_training(tmp_path / "t.png", plots.read_trace(path), list(range(32)), 27, "tt")


def test_garbled_trace_fails(tmp_path):
    path = tmp_path / "trace.txt"
    np.savetxt(path, synthetic_trace()[:, :9])
    with pytest.raises(ValueError):
        plots.read_trace(path)
