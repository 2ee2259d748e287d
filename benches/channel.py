"""Bench channel: the 15 cm channel model benches/chan15.spice against the specification's rows.

1. AC: the trace (chan15_trace) and the whole channel (chan15, with the pads) between 100 Ohm differential ports:
   each of the four ends is a 50 Ohm port to the reference plane (differential reference 100 Ohm, common mode
   25 Ohm), the source is a 1 V differential EMF (+0.5 V / -0.5 V) behind the two 50 Ohm resistors. Then
   S21dd = 2 Vout_d and S11dd = 2 Vin_d - 1. Grid 0 to 40 GHz in 10 MHz steps (a 100 ns period for the inverse
   FFT). Figures: loss_db (-20 log10 |S21dd| of the trace at 1.25 GHz), loss_db_with_pads, loss_db_6g,
   rl_db (return loss of the trace at 1.25 GHz), zdiff_ohm (|Zc| of the trace at 1.25 GHz from its S11dd and
   S21dd), delay_ns (phase delay of the trace at 1.25 GHz).
2. Pulse: one UI (400 ps between the 50 % points) with 50 ps 20-80 % edges, i.e. linear ramps of 83.3 ps
   0-100 %, 1 V differential EMF, through the trace between the same terminations, simulated in transient at
   the lane's maximum step (10 ps), and computed from the inverse FFT of the trace's own S21 times the pulse's
   exact spectrum. Both share the source's time origin (no fitted shift). Cursors: the main one at the peak of
   the FFT response, and every UI from 3 before to 20 after it. Figures: pulse_err_pct (worst cursor difference
   as a share of the main cursor), pulse_wave_err_pct (worst difference at any time, same share), main_mv
   (main cursor of the transient, mV for the 1 V EMF), fft_main_mv, peak_shift_ps (transient peak minus FFT
   peak), fft_tail_pct (FFT response after 50 ns: the period is long enough), and pulse_err_fine_pct (the same
   as pulse_err_pct with a 1 ps maximum step: what remains is the ladder against its own S21, not the step).

Usage: python3 benches/channel.py [--plot PATH]. Under signoff it writes only in $SIGNOFF_DIR; with SIGNOFF_DIR
unset it runs in a fresh folder under /tmp. The channel has no kit devices: the decks include neither
$SIGNOFF_HEADER nor the cells (spicerun's .spiceinit still loads the kit's OSDI libraries). About 25 s of CPU.
"""
import argparse
import os
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402

CHAN = os.path.join(sr.ROOT, "benches", "chan15.spice")
UI = 400e-12                  # one bit at 2.5 Gb/s
TR = 50e-12 / 0.6             # 50 ps 20-80 % as a linear ramp 0-100 %
T0 = 0.5e-9                   # start of the pulse's rising ramp
DF = 10e6                     # AC step: the inverse FFT's period is 1/DF = 100 ns
FMAX = 40e9                   # AC top: the pulse spectrum times the ladder's S21 is below -100 dB there
NF = int(round(FMAX / DF)) + 1
F_NYQ = 1.25e9
T_STOP = 12e-9
TMAX = 10e-12                 # the lane's maximum time step: the row's figure
TMAX_FINE = 1e-12             # a tenth of it: shows what of the difference is the time step
CURSORS = range(-3, 21)


def rundir():
    if os.environ.get("SIGNOFF_DIR"):
        return sr.workdir()
    return tempfile.mkdtemp(prefix="crislane_channel_", dir="/tmp")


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
    if len(f) != NF or abs(f[0]) > 0 or abs(f[-1] - FMAX) > 1 or np.max(np.abs(np.diff(f) - DF)) > 1e-3 * DF:
        raise sr.SimError(f"ac.dat: unexpected frequency grid ({len(f)} points, {f[0]:g}..{f[-1]:g} Hz)")
    s21 = 2 * (v[0] + 1j * v[1])
    s11 = 2 * (v[2] + 1j * v[3]) - 1
    s21p = 2 * (v[4] + 1j * v[5])
    return f, s21, s11, s21p


def pulse_pwl(sign):
    pts = [(0, 0), (T0, 0), (T0 + TR, 0.5), (T0 + UI, 0.5), (T0 + UI + TR, 0)]
    return " ".join(f"{t * 1e12:.4f}p {sign * v:g}" for t, v in pts)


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
    if t[-1] < T_STOP * 0.999 or np.any(np.diff(t) <= 0) or np.diff(t).max() > tmax * 1.001:
        raise sr.SimError(f"{name}.dat: transient ends at {t[-1]:g} s or has no increasing time axis")
    return t, vd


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


def at(f, x, fx):
    i = int(round(fx / DF))
    if abs(f[i] - fx) > 1:
        raise sr.SimError(f"{fx:g} Hz is not on the grid")
    return x[i]


def plot(path, f, s21, s21p, tt, yt, tf, yf, tm, figs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 5), dpi=100)
    sel = f <= 6e9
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


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--plot", metavar="PATH", help="also write |S21dd| and the pulse responses as a PNG")
    args = ap.parse_args()
    d = rundir()
    print(f"channel bench: run folder {d}", file=sys.stderr)

    f, s21, s11, s21p = ac(d)
    figs = {}
    figs["loss_db"] = -20 * np.log10(abs(at(f, s21, F_NYQ)))
    figs["loss_db_with_pads"] = -20 * np.log10(abs(at(f, s21p, F_NYQ)))
    figs["loss_db_6g"] = -20 * np.log10(abs(at(f, s21, 6e9)))
    figs["rl_db"] = -20 * np.log10(abs(at(f, s11, F_NYQ)))
    a, b = at(f, s11, F_NYQ), at(f, s21, F_NYQ)
    figs["zdiff_ohm"] = abs(100 * np.sqrt(((1 + a) ** 2 - b ** 2) / ((1 - a) ** 2 - b ** 2)))
    ph = np.unwrap(np.angle(s21))
    figs["delay_ns"] = -at(f, ph, F_NYQ) / (2 * np.pi * F_NYQ) * 1e9

    tf, yf = fft_pulse(f, s21)
    tt, yt = tran(d, TMAX, "channel_tran")
    t1, y1 = tran(d, TMAX_FINE, "channel_tran_fine")
    tm = peak_time(tf, yf)
    main_f = np.interp(tm, tf, yf)
    tk = np.array([tm + k * UI for k in CURSORS])
    if tk[0] < 0 or tk[-1] > tt[-1]:
        raise sr.SimError("cursors fall outside the transient window")
    err = np.abs(np.interp(tk, tt, yt) - np.interp(tk, tf, yf))
    figs["pulse_err_pct"] = 100 * err.max() / main_f
    err1 = np.abs(np.interp(tk, t1, y1) - np.interp(tk, tf, yf))
    figs["pulse_err_fine_pct"] = 100 * err1.max() / main_f
    wave = np.abs(yt - np.interp(tt, tf, yf))
    figs["pulse_wave_err_pct"] = 100 * wave.max() / main_f
    figs["main_mv"] = 1e3 * np.interp(tm, tt, yt)
    figs["peak_shift_ps"] = (peak_time(tt, yt) - tm) * 1e12
    figs["fft_main_mv"] = 1e3 * main_f
    # the FFT response must have died out inside its 100 ns period, or the comparison means nothing
    tail = np.abs(yf[tf > 50e-9]).max() / main_f
    if tail > 1e-3:
        raise sr.SimError(f"inverse-FFT response still {100 * tail:.2g} % of the main cursor after 50 ns")
    figs["fft_tail_pct"] = 100 * tail

    for k in ["loss_db", "loss_db_with_pads", "loss_db_6g", "rl_db", "zdiff_ohm", "delay_ns", "pulse_err_pct",
              "pulse_err_fine_pct", "pulse_wave_err_pct", "main_mv", "fft_main_mv", "peak_shift_ps", "fft_tail_pct"]:
        sr.figure(k, figs[k])
    for k, e in zip(CURSORS, err):
        print(f"cursor {k:+d}: transient {1e3 * np.interp(tm + k * UI, tt, yt):8.3f} mV, "
              f"FFT {1e3 * np.interp(tm + k * UI, tf, yf):8.3f} mV, diff {1e3 * e:.3f} mV", file=sys.stderr)
    if args.plot:
        plot(args.plot, f, s21, s21p, tt, yt, tf, yf, tm, figs)
        print(f"channel bench: wrote {args.plot}", file=sys.stderr)


if __name__ == "__main__":
    sr.main(main)
