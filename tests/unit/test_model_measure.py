import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import run  # noqa: E402
from spicerun import SimError  # noqa: E402

UI = 400.0


def rc_wave(tau_ps, final, t_edge=1000.0, t_stop=30000.0, dt=1.0):
    t = np.arange(0.0, t_stop, dt)
    v = np.where(t > t_edge, final * (1 - np.exp(-(t - t_edge) / tau_ps)), 0.0)
    return t, v


# CHANNEL STEP

def test_step_of_known_rc():
    t, v = rc_wave(150.0, 0.48)
    s = measure.step_from_wave(t, v, 1000.0)
    k = np.arange(len(s)) * 10.0
    assert np.max(np.abs(s - 0.48 * (1 - np.exp(-k / 150.0)))) < 1e-3
    # cut where the rest stays within 0.2 % of the final value: 150 ps x ln(500) = 932 ps
    assert 900 <= len(s) * 10.0 <= 980


def test_step_cut_follows_the_time_constant():
    t, v = rc_wave(300.0, 0.48)
    assert 1800 <= len(measure.step_from_wave(t, v, 1000.0)) * 10.0 <= 1900


def test_step_time_origin_is_the_edge():
    t, v = rc_wave(150.0, 0.48, t_edge=2000.0)
    s = measure.step_from_wave(t, v, 2000.0)
    assert abs(s[0]) < 1e-9 and abs(s[15] - 0.48 * (1 - np.exp(-1.0))) < 2e-3


def test_step_that_never_settles_fails():
    t, v = rc_wave(20000.0, 0.48)
    with pytest.raises(SimError):
        measure.step_from_wave(t, v, 1000.0)


@pytest.mark.parametrize("bad", ["empty", "nan", "order", "negative"])
def test_step_garbled_wave_fails(bad):
    t, v = rc_wave(150.0, 0.48)
    if bad == "empty":
        t, v = t[:3], v[:3]
    elif bad == "nan":
        v[500] = np.nan
    elif bad == "order":
        t = t[::-1].copy()
    else:
        v = -v
    with pytest.raises(SimError):
        measure.step_from_wave(t, v, 1000.0)


def test_pulse_peak_of_a_delayed_rc():
    # the one-UI pulse of an RC step peaks at the end of the UI: edge + UI
    k = np.arange(2000) * 10.0
    s = np.where(k >= 500.0, 1 - np.exp(-(k - 500.0) / 100.0), 0.0)
    assert measure.pulse_peak_ps(s) == pytest.approx(900.0, abs=10.0)


# CROSSINGS AND DELAY

def test_crossing_direction_and_interpolation():
    t = np.array([0.0, 10.0, 20.0, 30.0, 40.0])
    v = np.array([-1.0, 1.0, 1.0, -3.0, -3.0])
    assert measure.crossing_ps(t, v) == pytest.approx(5.0)
    assert measure.crossing_ps(t, v, rising=False) == pytest.approx(22.5)
    assert measure.crossing_ps(t, v, after_ps=12.0) == pytest.approx(22.5)
    assert measure.crossing_ps(t, v, level=5.0) is None


def test_nearest_code():
    assert measure.nearest_code([60.0, 55.0, 50.4, 47.0]) == 2
    assert measure.nearest_code([47.0, 50.4, 55.0, 60.0]) == 1


# EYE

def prbs_wave(pulse, bits, dt=2.0, amplitude=1.0):
    """NRZ +-amplitude through a pulse response sampled every dt (one UI = 200 samples), starting at t = 0."""
    per_ui = int(UI / dt)
    x = np.zeros(len(bits) * per_ui + len(pulse))
    for i, b in enumerate(bits):
        x[i * per_ui:i * per_ui + len(pulse)] += (1 if b else -1) * amplitude * pulse
    t = np.arange(len(x)) * dt
    return t, x


def cursor_pulse(*cursors, dt=2.0):
    """Each cursor held over one UI in turn, with 40 ps ramps between them."""
    per_ui = int(UI / dt)
    ramp = 20
    parts, last = [], 0.0
    for h in cursors:
        parts += [np.linspace(last, h, ramp), np.full(per_ui - ramp, h)]
        last = h
    parts.append(np.linspace(last, 0, ramp))
    return np.concatenate(parts)


def test_eye_of_a_known_pulse():
    bits = run.prbs7(127 * 3)
    t, v = prbs_wave(cursor_pulse(100.0, 20.0), bits)
    e = run.eye(t, v, 10 * UI, 370 * UI)
    # ones sit at 100 +- 20, zeros at -100 +- 20: height 2 (h0 - |h1|)
    assert e["eye_mv"] == pytest.approx(160.0, abs=1.0)
    assert e["errors"] == 0
    assert e["bits"] > 300
    assert 0.8 < e["eye_ui"] <= 1.0


def test_eye_height_scales_with_isi_sign():
    bits = run.prbs7(127 * 3)
    t, v = prbs_wave(cursor_pulse(100.0, -30.0), bits)
    assert run.eye(t, v, 10 * UI, 370 * UI)["eye_mv"] == pytest.approx(140.0, abs=1.0)


def test_eye_closed_by_isi_counts_errors():
    bits = run.prbs7(127 * 3)
    t, v = prbs_wave(cursor_pulse(50.0, 30.0, 30.0), bits)
    e = run.eye(t, v, 10 * UI, 370 * UI)
    assert e["eye_mv"] < 0


def test_eye_of_inverted_stream_is_not_aligned():
    bits = 1 - run.prbs7(127 * 3)
    t, v = prbs_wave(cursor_pulse(100.0, 0.0), bits)
    # PRBS7 inverted is not a shift of itself, so alignment leaves errors at every phase
    assert run.eye(t, v, 10 * UI, 370 * UI)["eye_mv"] < 0


@pytest.mark.parametrize("bad", ["short", "order", "outside"])
def test_eye_bad_input_fails(bad):
    bits = run.prbs7(127 * 3)
    t, v = prbs_wave(cursor_pulse(100.0, 20.0), bits)
    start, stop = 10 * UI, 370 * UI
    if bad == "short":
        stop = start + 100 * UI
    elif bad == "order":
        t = t[::-1].copy()
    else:
        stop = t[-1] + UI
    with pytest.raises(SimError):
        run.eye(t, v, start, stop)


def test_prbs7_matches_the_lane_bench():
    import lane
    assert np.array_equal(run.prbs7(300), lane.prbs7(300))


# MODEL RUN RESULT

READY_LOG = "model: ready_us = 18.2\nmodel: cal_err = 0\n" + "".join(
    f"model: table {c} {c + 1}\n" for c in range(32)) + "lane_model: 0 check failures\n"
NEVER_READY_LOG = ("model: cal_done = 0\nmodel: cal_err = 1\nmodel: vs_timeout = 0\nmodel: no TxReadyHS after reset\n"
                   "lane_model: 62 check failures\n")


def test_result_ready_lane():
    figs, table = run.result(READY_LOG, "t")
    assert figs["ready"] == 1 and figs["ready_us"] == 18.2 and figs["check_failures"] == 0
    assert table[0] == 1 and table[31] == 32


def test_result_never_ready_raises_when_required():
    with pytest.raises(SimError, match="never became ready"):
        run.result(NEVER_READY_LOG, "t")


def test_result_never_ready_keeps_its_check_count():
    figs, table = run.result(NEVER_READY_LOG, "t", ready_required=False)
    assert figs["ready"] == 0 and figs["check_failures"] == 62 and figs["cal_err"] == 1
    assert "ready_us" not in figs and table == []


def test_result_without_check_count_fails():
    with pytest.raises(SimError, match="check count"):
        run.result(NEVER_READY_LOG.replace("lane_model: 62 check failures\n", ""), "t", ready_required=False)
