import argparse
import os
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402

# The channel holds no kit device, so its decks include neither the corner's header nor the cells.
CHAN = os.path.join(sr.ROOT, "benches", "chan15.spice")
UI = 400e-12                  # one bit at 2.5 Gb/s
TR = 50e-12 / 0.6             # 50 ps 20-80 % as a linear ramp 0-100 %
T0 = 0.5e-9                   # start of the pulse's rising ramp
DF = 10e6                     # AC step: the inverse FFT's period is 1/DF = 100 ns
FMAX = 40e9                   # AC top: the pulse spectrum times the ladder's S21 is below -100 dB there
NF = int(round(FMAX / DF)) + 1
F_NYQ = 1.25e9
F_HIGH = 6e9
T_STOP = 12e-9
T_TAIL = 50e-9                # the inverse-FFT response must have died out after this
TAIL_MAX = 1e-3
TMAX = 10e-12                 # the lane's maximum time step: the row's figure
TMAX_FINE = 1e-12             # a tenth of it: shows what of the difference is the time step
CURSORS = range(-3, 21)
FIGURES = ["loss_db", "loss_db_with_pads", "loss_db_6g", "rl_db", "zdiff_ohm", "delay_ns", "pulse_err_pct",
           "pulse_err_fine_pct", "pulse_wave_err_pct", "main_mv", "fft_main_mv", "peak_shift_ps", "fft_tail_pct"]


def rundir():
    # By hand (no SIGNOFF_DIR) the decks and data go to a fresh scratch folder, never into the project.
    if os.environ.get("SIGNOFF_DIR"):
        return sr.workdir()
    return tempfile.mkdtemp(prefix="crislane_channel_", dir="/tmp")


# AC: S-PARAMETERS BETWEEN 100 OHM DIFFERENTIAL PORTS

def ports(tag, sub):
    """A 1 V differential EMF behind 2 x 50 Ohm, SUB between, 50 Ohm from each far end to the plane."""
    return f"""Vp{tag} s{tag}p 0 dc 0 ac 0.5
Vm{tag} s{tag}m 0 dc 0 ac 0.5 180
Rsp{tag} s{tag}p i{tag}p 50
Rsm{tag} s{tag}m i{tag}m 50
X{tag} i{tag}p i{tag}m o{tag}p o{tag}m {sub}
Rlp{tag} o{tag}p 0 50
Rlm{tag} o{tag}m 0 50
"""


def ac(d):
    deck = f"""* channel bench: S-parameters of the trace and of the channel with its pads
.include {CHAN}
{ports("t", "chan15_trace")}
{ports("c", "chan15")}
.control
ac lin {NF} 0 {FMAX:g}
let otr = real(v(otp) - v(otm))
let oti = imag(v(otp) - v(otm))
let itr = real(v(itp) - v(itm))
let iti = imag(v(itp) - v(itm))
let ocr = real(v(ocp) - v(ocm))
let oci = imag(v(ocp) - v(ocm))
wrdata ac.dat otr oti itr iti ocr oci
.endc
.end
"""
    sr.run(deck, "channel_ac", d)
    f, v = sr.wrdata(os.path.join(d, "ac.dat"), 6)
    return s_parameters(f, v)


def s_parameters(f, v):
    """S21dd, S11dd of the trace and S21dd of the channel with pads from the six AC columns of ac.dat."""
    if len(f) != NF or abs(f[0]) > 0 or abs(f[-1] - FMAX) > 1 or np.max(np.abs(np.diff(f) - DF)) > 1e-3 * DF:
        raise sr.SimError(f"ac.dat: unexpected frequency grid ({len(f)} points, {f[0]:g}..{f[-1]:g} Hz)")
    if len(v) != 6 or any(len(x) != NF or not np.all(np.isfinite(x)) for x in v):
        raise sr.SimError("ac.dat: six finite columns on the frequency grid expected")

    # With a 1 V EMF behind the reference impedance, S21dd = 2 Vout_d and S11dd = 2 Vin_d - 1.
    s21 = 2 * (v[0] + 1j * v[1])
    s11 = 2 * (v[2] + 1j * v[3]) - 1
    s21p = 2 * (v[4] + 1j * v[5])
    return f, s21, s11, s21p


def at(f, x, fx):
    i = int(round(fx / DF))
    if not 0 <= i < len(f) or abs(f[i] - fx) > 1:
        raise sr.SimError(f"{fx:g} Hz is not on the grid")
    return x[i]


def ac_figures(f, s21, s11, s21p):
    figs = {}
    figs["loss_db"] = -20 * np.log10(abs(at(f, s21, F_NYQ)))
    figs["loss_db_with_pads"] = -20 * np.log10(abs(at(f, s21p, F_NYQ)))
    figs["loss_db_6g"] = -20 * np.log10(abs(at(f, s21, F_HIGH)))
    figs["rl_db"] = -20 * np.log10(abs(at(f, s11, F_NYQ)))

    # characteristic impedance of a symmetric two-port from its S11 and S21
    a, b = at(f, s11, F_NYQ), at(f, s21, F_NYQ)
    figs["zdiff_ohm"] = abs(100 * np.sqrt(((1 + a) ** 2 - b ** 2) / ((1 - a) ** 2 - b ** 2)))

    phase = np.unwrap(np.angle(s21))
    figs["delay_ns"] = -at(f, phase, F_NYQ) / (2 * np.pi * F_NYQ) * 1e9
    return figs


# PULSE: LADDER TRANSIENT AGAINST THE INVERSE FFT OF S21

def pulse_pwl(sign):
    points = [(0, 0), (T0, 0), (T0 + TR, 0.5), (T0 + UI, 0.5), (T0 + UI + TR, 0)]
    return " ".join(f"{t * 1e12:.4f}p {sign * v:g}" for t, v in points)


def tran(d, tmax, name):
    deck = f"""* channel bench: one-UI differential pulse through the trace, maximum step {tmax:g} s
.include {CHAN}
Vp sp 0 pwl({pulse_pwl(1)})
Vm sm 0 pwl({pulse_pwl(-1)})
Rsp sp ip 50
Rsm sm im 50
Xt ip im op om chan15_trace
Rlp op 0 50
Rlm om 0 50
.control
tran 1p {T_STOP:g} 0 {tmax:g}
let od = v(op) - v(om)
wrdata {name}.dat od
.endc
.end
"""
    sr.run(deck, name, d)
    t, (vd,) = sr.wrdata(os.path.join(d, name + ".dat"), 1)
    check_tran(t, vd, tmax, name)
    return t, vd


def check_tran(t, vd, tmax, name):
    steps = np.diff(t)
    if t[-1] < T_STOP * 0.999 or np.any(steps <= 0) or steps.max() > tmax * 1.001:
        raise sr.SimError(f"{name}.dat: transient ends at {t[-1]:g} s or has no increasing time axis")
    if not np.all(np.isfinite(vd)):
        raise sr.SimError(f"{name}.dat: the far-end voltage is not finite")


def fft_pulse(f, s21):
    """Pulse response from the inverse FFT of S21 times the pulse spectrum, sampled every 1 ps."""
    x = UI * np.sinc(f * UI) * np.sinc(f * TR) * np.exp(-2j * np.pi * f * (T0 + TR / 2 + UI / 2))
    m = int(round(1 / (DF * 1e-12)))
    spec = np.zeros(m // 2 + 1, dtype=complex)
    spec[:len(f)] = s21 / 2 * x          # Vout_d / EMF_d = S21dd / 2
    y = np.fft.irfft(spec, m) * m * DF
    return np.arange(m) * 1e-12, y


def peak_time(t, y):
    i = int(np.argmax(y))
    if i == 0 or i == len(y) - 1:
        raise sr.SimError("pulse peak at the edge of the window")
    a, b, c = y[i - 1], y[i], y[i + 1]
    den = a - 2 * b + c
    return t[i] + (0.5 * (a - c) / den * (t[i + 1] - t[i]) if den != 0 else 0.0)


def pulse_figures(fft, transient, fine):
    """Cursor and waveform differences of the ladder's transients against the inverse-FFT response.

    Both share the source's time origin, so no shift is fitted. The main cursor is the FFT response's peak.
    Returns the figures and, per cursor, (k, transient, FFT, difference) in volts.
    """
    tf, yf = fft
    tt, yt = transient
    t1, y1 = fine
    tm = peak_time(tf, yf)
    main_f = np.interp(tm, tf, yf)
    if main_f <= 0:
        raise sr.SimError("the inverse-FFT pulse has no positive main cursor")
    tk = np.array([tm + k * UI for k in CURSORS])
    if tk[0] < 0 or tk[-1] > tt[-1] or tk[-1] > t1[-1]:
        raise sr.SimError("cursors fall outside the transient window")

    figs = {}
    err = np.abs(np.interp(tk, tt, yt) - np.interp(tk, tf, yf))
    figs["pulse_err_pct"] = 100 * err.max() / main_f
    err1 = np.abs(np.interp(tk, t1, y1) - np.interp(tk, tf, yf))
    figs["pulse_err_fine_pct"] = 100 * err1.max() / main_f
    wave = np.abs(yt - np.interp(tt, tf, yf))
    figs["pulse_wave_err_pct"] = 100 * wave.max() / main_f
    figs["main_mv"] = 1e3 * np.interp(tm, tt, yt)
    figs["peak_shift_ps"] = (peak_time(tt, yt) - tm) * 1e12
    figs["fft_main_mv"] = 1e3 * main_f

    # A response still ringing at T_TAIL wraps round the FFT period and the comparison means nothing.
    tail = np.abs(yf[tf > T_TAIL]).max() / main_f
    if tail > TAIL_MAX:
        raise sr.SimError(f"inverse-FFT response still {100 * tail:.2g} % of the main cursor after 50 ns")
    figs["fft_tail_pct"] = 100 * tail

    cursors = [(k, np.interp(t, tt, yt), np.interp(t, tf, yf), e) for k, t, e in zip(CURSORS, tk, err)]
    return figs, tm, cursors


# PLOT

def plot(path, f, s21, s21p, tt, yt, tf, yf, tm, figs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 5), dpi=100)
    sel = f <= F_HIGH
    a1.plot(f[sel] / 1e9, 20 * np.log10(np.abs(s21[sel])), label="trace")
    a1.plot(f[sel] / 1e9, 20 * np.log10(np.abs(s21p[sel])), "--", label="with 200 fF pads")
    a1.plot([F_NYQ / 1e9], [-figs["loss_db"]], "o", color="k")
    a1.annotate(f"{-figs['loss_db']:.2f} dB at 1.25 GHz", (F_NYQ / 1e9, -figs["loss_db"]),
                xytext=(1.8, -2.5), arrowprops=dict(arrowstyle="->"))
    a1.set_xlabel("frequency (GHz)")
    a1.set_ylabel("|S21dd| (dB)")
    a1.set_title("chan15, 15 cm, 100 Ohm ports")
    a1.set_xlim(0, 6)
    a1.grid(True, alpha=0.4)
    a1.legend(loc="lower left", fontsize=8)
    w = (tf >= 0) & (tf <= T_STOP)
    a2.plot(tf[w] * 1e9, yf[w] * 1e3, label="inverse FFT of S21")
    a2.plot(tt * 1e9, yt * 1e3, "--", label="ladder, transient")
    tk = np.array([tm + k * UI for k in CURSORS])
    a2.plot(tk * 1e9, np.interp(tk, tt, yt) * 1e3, ".", color="k", label="cursors")
    a2.set_xlabel("time (ns)")
    a2.set_ylabel("far end (mV, 1 V EMF)")
    a2.set_title(f"one-UI pulse, worst cursor {figs['pulse_err_pct']:.2f} %")
    a2.set_xlim(0, 8)
    a2.grid(True, alpha=0.4)
    a2.legend(loc="upper right", fontsize=8)
    fig.text(0.01, 0.01, "python3 benches/channel.py --plot (bench channel)", fontsize=7, color="gray")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=100)
    plt.close(fig)


# MAIN

def main():
    ap = argparse.ArgumentParser(description="Bench channel: loss and pulse response of benches/chan15.spice")
    ap.add_argument("--plot", metavar="PATH", help="also write |S21dd| and the pulse responses as a PNG")
    args = ap.parse_args()
    d = rundir()
    print(f"channel bench: run folder {d}", file=sys.stderr)

    f, s21, s11, s21p = ac(d)
    figs = ac_figures(f, s21, s11, s21p)

    tf, yf = fft_pulse(f, s21)
    tt, yt = tran(d, TMAX, "channel_tran")
    fine = tran(d, TMAX_FINE, "channel_tran_fine")
    pulse, tm, cursors = pulse_figures((tf, yf), (tt, yt), fine)
    figs.update(pulse)

    for k in FIGURES:
        sr.figure(k, figs[k])
    for k, vt, vf, e in cursors:
        print(f"cursor {k:+d}: transient {1e3 * vt:8.3f} mV, FFT {1e3 * vf:8.3f} mV, diff {1e3 * e:.3f} mV",
              file=sys.stderr)
    if args.plot:
        plot(args.plot, f, s21, s21p, tt, yt, tf, yf, tm, figs)
        print(f"channel bench: wrote {args.plot}", file=sys.stderr)


if __name__ == "__main__":
    sr.main(main)
