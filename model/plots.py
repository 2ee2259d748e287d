import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run  # noqa: E402

UI_PS = run.UI_PS
NOISE_MV = 2.0               # assumed rms differential noise at the receiver input
JITTER_PS = 3.0              # assumed rms random jitter of the sampling instant
HERMITE_X, HERMITE_W = np.polynomial.hermite_e.hermegauss(9)


# BATHTUB

def q_function(x):
    return 0.5 * np.vectorize(math.erfc)(np.asarray(x, dtype=float) / math.sqrt(2.0))


def bathtub(t_ps, v_mv, t_start_ps, t_stop_ps, noise_mv=NOISE_MV, jitter_ps=JITTER_PS, step_ps=2.0):
    """Estimated bit-error rate against sampling phase over one UI, around the eye's centre.

    Each bit's margin at a phase is its far-end voltage times its sign. Gaussian noise turns a margin m into an
    error probability Q(m / noise), and Gaussian jitter averages that over the neighbouring phases. The rate is
    the mean over the bits of the stream. Returns (phase in UI from the centre, rate, bits).
    """
    e = run.eye(t_ps, v_mv, t_start_ps, t_stop_ps, step_ps=step_ps)
    nb = e["bits"]
    k = np.arange(nb) * UI_PS
    t_ps, v_mv = np.asarray(t_ps, dtype=float), np.asarray(v_mv, dtype=float)
    coarse = np.arange(0.0, UI_PS, step_ps)
    strength = [np.mean(np.abs(np.interp(t_start_ps + 0.75 * UI_PS + ph + k, t_ps, v_mv))) for ph in coarse]
    centre = 0.75 * UI_PS + coarse[int(np.argmax(strength))] + e["phase_ps"]
    ref = run.prbs7(127)
    sign = None
    phases = np.arange(-0.5 * UI_PS, 0.5 * UI_PS + step_ps / 2, step_ps)
    rate = np.zeros(len(phases))
    for i, ph in enumerate(phases):
        total = np.zeros(nb)
        for x, w in zip(HERMITE_X, HERMITE_W):
            v = np.interp(t_start_ps + centre + ph + x * jitter_ps + k, t_ps, v_mv)
            if sign is None:
                dec = (np.interp(t_start_ps + centre + k, t_ps, v_mv) > 0).astype(int)
                lag = min(range(127), key=lambda s: int(np.sum(ref[(s + np.arange(nb)) % 127] != dec)))
                sign = 2 * ref[(lag + np.arange(nb)) % 127] - 1
            total += w * q_function(sign * v / noise_mv)
        rate[i] = np.mean(total) / np.sum(HERMITE_W)
    return phases / UI_PS, rate, nb


def opening_ui(phase_ui, rate, target=1e-12):
    """Width of the phase span around the centre where the estimated rate stays below target."""
    ok = rate < target
    centre = int(np.argmin(np.abs(phase_ui)))
    if not ok[centre]:
        return 0.0
    lo = hi = centre
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    while hi < len(ok) - 1 and ok[hi + 1]:
        hi += 1
    return float(phase_ui[hi] - phase_ui[lo])


def plot_bathtub(path, phase_ui, rate, bits, corner, title_extra=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=90)
    ax.semilogy(phase_ui, np.clip(rate, 1e-30, 1), color="tab:blue")
    ax.axhline(1e-12, color="k", lw=0.6, ls="--")
    w = opening_ui(phase_ui, rate)
    ax.set_ylim(1e-30, 1)
    ax.set_xlim(-0.5, 0.5)
    ax.set_xlabel("sampling phase from the eye centre (UI)")
    ax.set_ylabel("bit-error rate, model estimate")
    ax.set_title(f"crislane far end, model, {corner}{title_extra}: {w:.2f} UI open at 1e-12", fontsize=9)
    ax.grid(alpha=0.3, which="both")
    fig.text(0.01, 0.01, f"estimate from {bits} simulated bits; assumed {NOISE_MV:g} mV rms noise and "
                         f"{JITTER_PS:g} ps rms jitter", fontsize=7, color="gray")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path)
    plt.close(fig)


# TRAINING TRACE

def read_trace(path):
    """Rows of the model's calibration trace: time ns, vsc, sel, az, half, swap, pu, pd, trim, input mV, q."""
    a = np.loadtxt(path, ndmin=2)
    if a.shape[1] != 11 or a.shape[0] < 10:
        raise ValueError(f"{path}: expected 11 columns of decisions, got {a.shape}")
    return a


def plot_training(path, trace, table, vs_code, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = trace[(trace[:, 1] == vs_code)]
    rows = rows[rows[:, 2] == 1] if np.any(rows[:, 2] == 1) else rows
    if len(rows) == 0:
        raise ValueError(f"no decisions at Vs code {vs_code} in the trace")
    n = np.arange(len(rows))
    az = rows[:, 3] == 1
    fig, (a1, a2, a3) = plt.subplots(1, 3, figsize=(11, 3.6), dpi=80, gridspec_kw=dict(width_ratios=[1.2, 1.2, 1]))
    a1.plot(n[az], rows[az, 8], "o-", ms=3, color="tab:orange", label="auto-zero: trim")
    a1.plot(n[~az], rows[~az, 6], "s-", ms=3, color="tab:blue", label="SAR: pull-up code")
    a1.set_xlabel("decision")
    a1.set_ylabel("code")
    a1.set_title(f"Vs code {vs_code}: trim, then pull-up", fontsize=9)
    a1.legend(fontsize=7)
    a1.grid(alpha=0.3)
    colors = np.where(rows[:, 10] == 1, "tab:red", "tab:green")
    a2.scatter(n, rows[:, 9], c=colors, s=10)
    a2.axhline(0, color="k", lw=0.5)
    a2.set_xlabel("decision (red q = 1, green q = 0)")
    a2.set_ylabel("comparator input with offset and trim (mV)")
    a2.set_title("what the latch resolved", fontsize=9)
    a2.set_yscale("symlog", linthresh=0.5)
    a2.grid(alpha=0.3)
    bits = np.array([[(c >> b) & 1 for b in range(5, -1, -1)] for c in table])
    a3.imshow(bits, aspect="auto", cmap="Greys", interpolation="nearest")
    for v, c in enumerate(table):
        a3.text(6.1, v, str(c), va="center", fontsize=5)
    a3.set_xticks(range(6), [f"b{b}" for b in range(5, -1, -1)], fontsize=7)
    a3.set_ylabel("Vs code")
    a3.set_xlim(-0.5, 7)
    a3.set_title("pull-up table, 32 x 6", fontsize=9)
    fig.suptitle(f"crislane impedance calibration on the model, {corner}", fontsize=10)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
