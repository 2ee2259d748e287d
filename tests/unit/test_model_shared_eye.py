"""Known-answer tests of the eye over shared PRBS7 bits (model/run.py shared_eye) and the printed indices."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import run  # noqa: E402
from spicerun import SimError  # noqa: E402

UI = 400.0
REF = run.prbs7(127)


def stream(first, n):
    """n PRBS7 bits starting at stream index first."""
    return REF[(first + np.arange(n)) % 127]


def cursor_pulse(*cursors, dt=2.0):
    """A half sine of each cursor's height over one UI in turn, so every bit peaks exactly mid-UI."""
    half_sine = np.sin(np.pi * np.arange(0.0, UI, dt) / UI)
    return np.concatenate([h * half_sine for h in cursors])


def wave(bits, pulse, dt=2.0, amplitude=1.0):
    per_ui = int(UI / dt)
    x = np.zeros(len(bits) * per_ui + len(pulse))
    for i, b in enumerate(bits):
        x[i * per_ui:i * per_ui + len(pulse)] += (1 if b else -1) * amplitude * pulse
    return np.arange(len(x)) * dt, x


def window(first_bit, n_bits):
    """Window whose first judged bit is bit first_bit of the wave, holding n_bits."""
    t_a = first_bit * UI - 0.75 * UI
    return t_a, t_a + (n_bits + 1.6) * UI


# SHORT WINDOW

@pytest.mark.parametrize("offset", [0, 37, 100, 126])
def test_lag_is_found_at_an_offset(offset):
    t, v = wave(stream(offset, 80), cursor_pulse(100.0, 20.0))
    e = run.shared_eye(t, v, *window(5, 40))
    assert e["lag"] == (offset + 5) % 127
    assert np.array_equal(e["indices"], np.sort((offset + 5 + np.arange(40)) % 127))
    assert e["bits"] == 40 and e["errors"] == 0


def test_short_window_height_of_a_known_pulse_and_twice_the_amplitude():
    bits = stream(110, 80)
    for amplitude, height in ((1.0, 160.0), (2.0, 320.0)):
        t, v = wave(bits, cursor_pulse(100.0, 20.0), amplitude=amplitude)
        e = run.shared_eye(t, v, *window(3, 40))
        assert e["eye_mv"] == pytest.approx(height, abs=1.0)
        assert e["errors"] == 0 and e["phase_ps"] == pytest.approx(0.0, abs=4.0)


def test_window_needs_32_bits():
    t, v = wave(stream(110, 80), cursor_pulse(100.0, 20.0))
    assert run.shared_eye(t, v, *window(3, 32))["bits"] == 32
    with pytest.raises(SimError):
        run.shared_eye(t, v, *window(3, 31))


def test_whole_period_eye_still_needs_a_period():
    t, v = wave(stream(0, 300), cursor_pulse(100.0, 20.0))
    with pytest.raises(SimError):
        run.eye(t, v, *window(3, 126))
    assert run.eye(t, v, *window(3, 127))["bits"] == 127


def test_inverted_stream_has_no_sure_lag():
    t, v = wave(1 - stream(110, 80), cursor_pulse(100.0, 20.0))
    with pytest.raises(SimError):
        run.shared_eye(t, v, *window(3, 40))


# RESTRICTED BITS

RUN_INDICES = list(range(1, 7)) + list(range(8, 13))       # ones after ones, zeros after zeros
TOGGLE_INDICES = [i for i in range(127) if REF[i] != REF[i - 1]]


@pytest.mark.parametrize("h1, indices, height", [
    (20.0, None, 160.0), (20.0, RUN_INDICES, 240.0), (20.0, TOGGLE_INDICES, 160.0),
    (-30.0, None, 140.0), (-30.0, RUN_INDICES, 140.0), (-30.0, TOGGLE_INDICES, 260.0)])
def test_restricted_height_follows_the_postcursor_sign(h1, indices, height):
    t, v = wave(stream(0, 400), cursor_pulse(100.0, h1))
    e = run.shared_eye(t, v, *window(10, 380), indices=indices)
    assert e["eye_mv"] == pytest.approx(height, abs=1.0)
    if indices is not None:
        assert np.array_equal(e["indices"], np.sort(indices))
        assert e["bits"] == sum(int(np.sum((10 + np.arange(380)) % 127 == i)) for i in indices)


def test_long_stream_restricted_to_a_short_windows_bits_matches_it():
    pulse = cursor_pulse(100.0, 25.0, -12.0, 6.0, 4.0, -3.0, 2.0)
    t, v = wave(stream(0, 500), pulse)
    short = run.shared_eye(t, v, *window(118, 36))
    long_all = run.shared_eye(t, v, *window(20, 446))
    long_shared = run.shared_eye(t, v, *window(20, 446), indices=short["indices"])
    assert long_shared["eye_mv"] == pytest.approx(short["eye_mv"], abs=0.5)
    assert long_shared["bits"] > 3 * 36 - 1
    assert long_all["eye_mv"] < short["eye_mv"] - 5


@pytest.mark.parametrize("level, first", [(1, True), (1, False), (0, True), (0, False)])
def test_a_weak_bit_counts_only_where_it_is_judged(level, first):
    bits = stream(0, 400)
    t, v = wave(bits, cursor_pulse(100.0, 0.0))
    # weaken one bit of the given level by 60 mV, early or late in the window
    candidates = [k for k in range(20, 380) if bits[k] == level]
    k = candidates[0] if first else candidates[-1]
    v = v.copy()
    v[(t >= k * UI) & (t < (k + 1) * UI)] -= 60.0 if level else -60.0
    weak = k % 127
    others = [i for i in range(127) if i != weak]
    assert run.shared_eye(t, v, *window(10, 380), indices=[weak] + others[:40])["eye_mv"] == \
        pytest.approx(140.0, abs=1.0)
    assert run.shared_eye(t, v, *window(10, 380), indices=others)["eye_mv"] == pytest.approx(200.0, abs=1.0)


@pytest.mark.parametrize("indices", [[], [127], [-1], [3.0, 4.0], [[1, 2]], list(range(0, 7))])
def test_garbled_or_one_sided_indices_fail(indices):
    t, v = wave(stream(0, 400), cursor_pulse(100.0, 20.0))
    with pytest.raises(SimError):
        run.shared_eye(t, v, *window(10, 380), indices=np.array(indices))


def test_indices_outside_the_window_fail():
    t, v = wave(stream(0, 80), cursor_pulse(100.0, 20.0))
    with pytest.raises(SimError):
        run.shared_eye(t, v, *window(3, 40), indices=[3, 4, 7, 60])


@pytest.mark.parametrize("bad", ["nan", "order", "outside", "shape"])
def test_garbled_wave_fails(bad):
    t, v = wave(stream(0, 80), cursor_pulse(100.0, 20.0))
    start, stop = window(3, 40)
    if bad == "nan":
        v[3000] = np.nan
    elif bad == "order":
        t = t[::-1].copy()
    elif bad == "outside":
        stop = t[-1] + UI
    else:
        v = v[:-1]
    with pytest.raises(SimError):
        run.shared_eye(t, v, start, stop)


# MODEL BURST

def test_model_eye_restricts_to_the_given_indices(tmp_path):
    t, v = wave(stream(0, 600), cursor_pulse(100.0, 20.0))
    path = tmp_path / "far_model.txt"
    np.savetxt(path, np.column_stack([t, v]))
    figs = {"eye_start_ps": 0.0, "eye_stop_ps": 560 * UI}
    assert run.model_eye(str(tmp_path), figs, str(path))["eye_mv"] == pytest.approx(160.0, abs=1.0)
    assert run.model_eye(str(tmp_path), figs, str(path), indices=RUN_INDICES)["eye_mv"] == \
        pytest.approx(240.0, abs=1.0)


# PRINTED INDICES

def test_index_runs_in_stream_order():
    assert run.index_runs([118, 119, 120, 126, 0, 1, 2, 5]) == "118..120 126 0..2 5"
    assert run.index_runs([7]) == "7"
    assert run.index_runs([119 + k - 127 * (k > 7) for k in range(127)]) == "119..126 0..118"
