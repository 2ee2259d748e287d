import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import channel  # noqa: E402
import spicerun as sr  # noqa: E402

FAILS = (sr.SimError, ValueError, OSError)      # what spicerun.main turns into a non-zero exit
F = np.arange(channel.NF) * channel.DF


def columns(s21, s11, s21p):
    """The six ac.dat columns that give these S-parameters (Vout_d = S21/2, Vin_d = (1 + S11)/2)."""
    out, inp, outp = s21 / 2, (1 + s11) / 2, s21p / 2
    return [out.real, out.imag, inp.real, inp.imag, outp.real, outp.imag]


def delayed(gain, delay):
    return gain * np.exp(-2j * np.pi * F * delay)


def lossless_line(z_ohm, theta):
    """S11, S21 of a lossless line of differential impedance z_ohm between 100 Ohm ports, theta(f) radians."""
    z = z_ohm / 100
    den = 2 * np.cos(theta) + 1j * (z + 1 / z) * np.sin(theta)
    return 1j * (z - 1 / z) * np.sin(theta) / den, 2 / den


# AC FIGURES

def test_loss_return_loss_and_delay_of_a_known_line():
    s21 = delayed(10 ** (-4 / 20), 1.0e-9)
    s21p = delayed(10 ** (-5 / 20), 1.1e-9)
    s11 = np.full(len(F), 0.1 + 0j)
    f, a, b, c = channel.s_parameters(F, columns(s21, s11, s21p))
    figs = channel.ac_figures(f, a, b, c)
    assert figs["loss_db"] == pytest.approx(4.0, abs=1e-9)
    assert figs["loss_db_with_pads"] == pytest.approx(5.0, abs=1e-9)
    assert figs["loss_db_6g"] == pytest.approx(4.0, abs=1e-9)
    assert figs["rl_db"] == pytest.approx(20.0, abs=1e-9)
    assert figs["delay_ns"] == pytest.approx(1.0, abs=1e-9)


def test_loss_is_read_at_1p25_ghz_not_elsewhere():
    gain = np.where(np.isclose(F, 1.25e9), 10 ** (-4 / 20), 10 ** (-8 / 20)).astype(complex)
    gain[int(round(6e9 / channel.DF))] = 10 ** (-14 / 20)
    figs = channel.ac_figures(F, gain, np.full(len(F), 0.01 + 0j), gain)
    assert figs["loss_db"] == pytest.approx(4.0, abs=1e-9)
    assert figs["loss_db_6g"] == pytest.approx(14.0, abs=1e-9)


@pytest.mark.parametrize("z_ohm", [80.0, 120.0])
def test_impedance_of_a_mismatched_line(z_ohm):
    s11, s21 = lossless_line(z_ohm, 2 * np.pi * F * 0.4e-9)
    figs = channel.ac_figures(F, s21, s11, s21)
    assert figs["zdiff_ohm"] == pytest.approx(z_ohm, rel=1e-6)


def test_frequency_grid_and_columns_are_checked():
    v = columns(delayed(0.6, 1e-9), np.zeros(len(F), complex), delayed(0.6, 1e-9))
    with pytest.raises(sr.SimError):
        channel.s_parameters(F[:-1], [x[:-1] for x in v])
    with pytest.raises(sr.SimError):
        channel.s_parameters(F * 2, v)
    with pytest.raises(sr.SimError):
        channel.s_parameters(F, v[:5])
    bad = [x.copy() for x in v]
    bad[0][10] = np.nan
    with pytest.raises(sr.SimError):
        channel.s_parameters(F, bad)


def test_off_grid_frequency_fails():
    with pytest.raises(sr.SimError):
        channel.at(F, F, 50e9)
    with pytest.raises(sr.SimError):
        channel.at(F[::2], F[::2], 1.25e9)


def test_missing_and_garbled_ac_file(tmp_path):
    with pytest.raises(FAILS):
        sr.wrdata(str(tmp_path / "ac.dat"), 6)
    bad = tmp_path / "bad.dat"
    bad.write_text("0 1 0 2\n1e7 nope 1e7 3\n")
    with pytest.raises(FAILS):
        sr.wrdata(str(bad), 6)


# PULSE: INVERSE FFT

def test_fft_pulse_of_a_through_is_the_source_pulse():
    t, y = channel.fft_pulse(F, 2 * np.ones(len(F), complex))
    assert np.max(y) == pytest.approx(1.0, abs=0.01)
    assert np.sum(y) * (t[1] - t[0]) == pytest.approx(channel.UI, rel=1e-3)
    half = t[y > 0.5]
    assert half[0] == pytest.approx(channel.T0 + channel.TR / 2, abs=2e-12)
    assert half[-1] == pytest.approx(channel.T0 + channel.TR / 2 + channel.UI, abs=2e-12)


def test_fft_pulse_follows_gain_and_delay():
    t, y = channel.fft_pulse(F, 2 * delayed(0.5, 1e-9))
    assert np.max(y) == pytest.approx(0.5, abs=0.005)
    assert t[y > 0.25][0] == pytest.approx(channel.T0 + channel.TR / 2 + 1e-9, abs=2e-12)


def test_peak_time_interpolates_and_rejects_an_edge_peak():
    t = np.arange(100) * 1e-12
    y = 1 - ((t - 40.3e-12) / 1e-11) ** 2
    assert channel.peak_time(t, y) == pytest.approx(40.3e-12, abs=1e-16)
    with pytest.raises(sr.SimError):
        channel.peak_time(t, t)


# PULSE: LADDER AGAINST FFT

def through(extra=0j):
    return channel.fft_pulse(F, 2 * delayed(0.5, 1e-9) + extra)


def sampled(fft, step, shift=0.0, bumps=()):
    """The FFT response resampled like a transient, moved by shift, with (cursor, volts) bumps added."""
    tf, yf = fft
    t = np.arange(0, channel.T_STOP + step / 2, step)
    y = np.interp(t - shift, tf, yf)
    tm = channel.peak_time(tf, yf)
    for k, dv in bumps:
        y = y + dv * np.clip(1 - np.abs(t - (tm + k * channel.UI)) / 100e-12, 0, None)
    return t, y


def test_identical_responses_give_no_error():
    fft = through()
    figs, tm, cursors = channel.pulse_figures(fft, sampled(fft, 1e-12), sampled(fft, 1e-12))
    assert figs["pulse_err_pct"] == pytest.approx(0, abs=1e-6)
    assert figs["main_mv"] == pytest.approx(figs["fft_main_mv"], rel=1e-6)
    assert figs["fft_main_mv"] == pytest.approx(500, rel=0.01)
    assert [c[0] for c in cursors] == list(channel.CURSORS)


@pytest.mark.parametrize("bumps", [[(-1, 0.010), (3, -0.005)], [(-1, 0.005), (3, -0.010)]])
def test_worst_cursor_is_picked_in_either_order(bumps):
    fft = through()
    main = np.max(fft[1])
    figs, _, cursors = channel.pulse_figures(fft, sampled(fft, 1e-12, bumps=bumps), sampled(fft, 1e-12))
    assert figs["pulse_err_pct"] == pytest.approx(100 * 0.010 / main, rel=1e-3)
    assert figs["pulse_err_fine_pct"] == pytest.approx(0, abs=1e-6)
    diff = {k: e for k, _, _, e in cursors}
    assert diff[-1] == pytest.approx(bumps[0][1], rel=1e-3)
    assert diff[3] == pytest.approx(-bumps[1][1], rel=1e-3)


def test_fine_and_coarse_transients_are_not_swapped():
    fft = through()
    coarse = sampled(fft, 1e-12, bumps=[(2, 0.004)])
    fine = sampled(fft, 1e-12, bumps=[(2, 0.001)])
    figs, _, _ = channel.pulse_figures(fft, coarse, fine)
    assert figs["pulse_err_pct"] == pytest.approx(4 * figs["pulse_err_fine_pct"], rel=0.01)


def test_peak_shift_has_the_sign_of_the_delay():
    fft = through()
    figs, _, _ = channel.pulse_figures(fft, sampled(fft, 1e-12, shift=5e-12), sampled(fft, 1e-12))
    assert figs["peak_shift_ps"] == pytest.approx(5.0, abs=0.2)
    figs, _, _ = channel.pulse_figures(fft, sampled(fft, 1e-12, shift=-5e-12), sampled(fft, 1e-12))
    assert figs["peak_shift_ps"] == pytest.approx(-5.0, abs=0.2)


def test_late_echo_fails_the_tail_check():
    fft = through(2 * delayed(0.01, 60e-9))
    with pytest.raises(sr.SimError):
        channel.pulse_figures(fft, sampled(fft, 1e-12), sampled(fft, 1e-12))


def test_short_transient_fails():
    fft = through()
    t, y = sampled(fft, 1e-12)
    short = (t[t < 5e-9], y[t < 5e-9])
    with pytest.raises(sr.SimError):
        channel.pulse_figures(fft, short, (t, y))
    with pytest.raises(sr.SimError):
        channel.check_tran(*short, 1e-12, "short")


def test_transient_time_axis_is_checked():
    t = np.arange(0, channel.T_STOP + 5e-12, 10e-12)
    y = np.zeros(len(t))
    channel.check_tran(t, y, 10e-12, "ok")
    with pytest.raises(sr.SimError):
        channel.check_tran(t, y, 1e-12, "step over the maximum")
    back = t.copy()
    back[5] = back[3]
    with pytest.raises(sr.SimError):
        channel.check_tran(back, y, 10e-12, "not increasing")
    y[7] = np.inf
    with pytest.raises(sr.SimError):
        channel.check_tran(t, y, 10e-12, "not finite")


def test_pulse_source_is_a_differential_one_ui_pulse():
    plus = [float(x.rstrip("p")) for x in channel.pulse_pwl(1).split()]
    minus = [float(x.rstrip("p")) for x in channel.pulse_pwl(-1).split()]
    times, volts = plus[0::2], plus[1::2]
    assert volts == [0, 0, 0.5, 0.5, 0]
    assert minus[1::2] == [-v for v in volts]
    mid_rise = (times[1] + times[2]) / 2
    mid_fall = (times[3] + times[4]) / 2
    assert (mid_fall - mid_rise) * 1e-12 == pytest.approx(channel.UI, abs=1e-15)
    assert (times[2] - times[1]) * 0.6 == pytest.approx(50.0, abs=0.01)
