import glob
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spicerun as sr  # noqa: E402

UI_PS = 400.0
WCLK_PS = 16 * UI_PS
VS_CODE_REGISTER = 0x01      # regs.sv, A_VS_CODE
EYE_WORDS = 32


def sources():
    model = sorted(glob.glob(os.path.join(ROOT, "model", "*.sv")))
    rtl = [f for f in sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv"))) if not f.endswith("ser2to1.sv")]
    if not any(f.endswith("lane_ctrl.sv") for f in rtl):
        raise sr.SimError("rtl/lane_ctrl.sv is missing: the model has no logic to run")
    return model + rtl


def compile_model(d):
    out = os.path.join(d, "lane_model.vvp")
    cmd = ["iverilog", "-g2012", "-s", "model_bench", "-I", os.path.join(ROOT, "model"), "-o", out] + sources()
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        raise sr.SimError(f"iverilog failed:\n{p.stderr[-3000:]}")
    return out


FIGURE = re.compile(r"^model: (\w+) = ([-+0-9.eE]+)\s*$", re.M)
TABLE = re.compile(r"^model: table (\d+) (\d+)\s*$", re.M)
FAILURES = re.compile(r"^lane_model: (\d+) check failures\s*$", re.M)


def parse(text):
    """Figures, the pull-up table and the check count that the model bench printed."""
    figs = {m.group(1): float(m.group(2)) for m in FIGURE.finditer(text)}
    table = {int(m.group(1)): int(m.group(2)) for m in TABLE.finditer(text)}
    m = FAILURES.search(text)
    if not m:
        raise sr.SimError("the model run ended without its check count")
    figs["check_failures"] = int(m.group(1))
    if table and sorted(table) != list(range(32)):
        raise sr.SimError(f"the model printed pull-up codes for Vs codes {sorted(table)}, not 0..31")
    return figs, [table[c] for c in sorted(table)]


def run(vvp, d, params, name, ready_required=True, **plusargs):
    """Run the model bench once; returns (figures, pull-up table, log text).

    A lane that never becomes ready raises, unless ready_required is false: then figures holds ready = 0 with the
    check count and the status the bench printed, and the table is empty.
    """
    args = ["vvp", "-n", vvp, f"+params={os.path.abspath(params)}", f"+vs_reg_addr={VS_CODE_REGISTER}"]
    args += [f"+{k}={v}" for k, v in plusargs.items()]
    log = os.path.join(d, name + ".log")
    with open(log, "w") as f:
        p = subprocess.run(args, cwd=d, stdout=f, stderr=subprocess.STDOUT)
    text = open(log).read()
    if p.returncode != 0 or "FATAL:" in text:
        raise sr.SimError(f"model run {name} failed (exit {p.returncode}):\n{text[-2000:]}")
    figs, table = result(text, name, ready_required)
    return figs, table, text


def result(text, name, ready_required=True):
    """Figures and table of a finished model run's log, with ready = 0 or 1."""
    ready = "no TxReadyHS after reset" not in text
    if not ready and ready_required:
        raise sr.SimError(f"model run {name}: the lane never became ready\n{text[-2000:]}")
    figs, table = parse(text)
    figs["ready"] = int(ready)
    return figs, (table if ready else [])


def burst(vvp, d, params, vs_code, ready_required=True, eye_words=EYE_WORDS):
    """Reset to HS ready, a PRBS7 burst of eye_words words at vs_code with the codes the logic found, and an LP-to-HS
    return; the far-end wave goes to far_model.txt and the calibration trace to cal_trace.txt. Returns (figures
    with the model's eye over the burst, pull-up table); a lane that never became ready is handled as in run()."""
    wave = os.path.join(d, "far_model.txt")
    trace = os.path.join(d, "cal_trace.txt")
    figs, table, _ = run(vvp, d, params, "model_run", ready_required=ready_required, vs_code=vs_code,
                         eye_words=eye_words, wave=wave, trace=trace, table=1)
    if not figs["ready"]:
        return figs, table
    for name in ("ready_us", "lp_hs_ns", "eye_start_ps", "eye_stop_ps", "pu", "pd", "vs_code"):
        if name not in figs:
            raise sr.SimError(f"the model run printed no {name}")
    if int(figs["vs_code"]) != vs_code:
        raise sr.SimError(f"the model ran HS at Vs code {int(figs['vs_code'])}, not {vs_code}")
    figs.update(model_eye(d, figs, wave))
    return figs, table


# EYE

def prbs7(n, state=0x7F):
    out = []
    for _ in range(n):
        out.append((state >> 6) & 1)
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    return np.array(out, dtype=int)


LAG_BITS = 32      # fewest bits that fix a PRBS7 lag: distinct lags then differ in at least 10 of them


def eye(t_ps, v_mv, t_start_ps, t_stop_ps, ui_ps=UI_PS, step_ps=2.0):
    """Far-end eye of a PRBS7 stream over at least one whole period: height, width, errors at its centre and bits
    compared.

    Decisions at the phase of largest mean |v| are aligned with PRBS7; then every phase from 0.75 UI before to
    0.75 UI after it is judged against the same bits. Height is the best phase's least one minus greatest zero;
    width is the longest run of phases that separate every one from every zero at 0 V. Errors are counted at the
    middle of that run, and phase_ps gives it from the phase of largest mean |v|.
    """
    return judge(t_ps, v_mv, t_start_ps, t_stop_ps, ui_ps, step_ps, min_bits=127)


def shared_eye(t_ps, v_mv, t_start_ps, t_stop_ps, indices=None, ui_ps=UI_PS, step_ps=2.0):
    """The eye of eye() over a window of at least LAG_BITS bits, judged only on the bits whose PRBS7 index is in
    indices (every bit of the window when None). The lag comes from the window's own bits and must be sure: the
    next lag must miss more than twice as many decisions. Every given index must occur in the window.
    The result also gives the lag and the sorted PRBS7 indices judged."""
    return judge(t_ps, v_mv, t_start_ps, t_stop_ps, ui_ps, step_ps, min_bits=LAG_BITS, indices=indices,
                 sure_lag=True)


def judge(t_ps, v_mv, t_start_ps, t_stop_ps, ui_ps, step_ps, min_bits, indices=None, sure_lag=False):
    t_ps, v_mv = np.asarray(t_ps, dtype=float), np.asarray(v_mv, dtype=float)
    if (t_ps.ndim != 1 or t_ps.shape != v_mv.shape or len(t_ps) < 10 or np.any(np.diff(t_ps) <= 0)
            or not np.isfinite(v_mv).all()):
        raise sr.SimError("eye: the wave is missing, garbled or not in time order")
    nb = int((t_stop_ps - t_start_ps - 1.5 * ui_ps) / ui_ps)
    if t_start_ps < t_ps[0] or t_stop_ps > t_ps[-1]:
        raise sr.SimError("eye: the window is outside the wave")
    if nb < min_bits:
        raise sr.SimError(f"eye: the window holds {nb} bits, fewer than the {min_bits} it needs")

    # phase and lag on the window's own bits
    k = np.arange(nb) * ui_ps
    coarse = np.arange(0.0, ui_ps, step_ps)
    strength = [np.mean(np.abs(np.interp(t_start_ps + 0.75 * ui_ps + ph + k, t_ps, v_mv))) for ph in coarse]
    ph0 = 0.75 * ui_ps + coarse[int(np.argmax(strength))]
    phases = ph0 + np.arange(-0.75 * ui_ps, 0.75 * ui_ps + step_ps / 2, step_ps)
    samp = np.array([np.interp(t_start_ps + ph + k, t_ps, v_mv) for ph in phases])
    centre = len(phases) // 2
    ref = prbs7(127)
    dec = (samp[centre] > 0).astype(int)
    misses = np.array([int(np.sum(ref[(s + np.arange(nb)) % 127] != dec)) for s in range(127)])
    lag = int(np.argmin(misses))
    if sure_lag and 2 * misses[lag] >= np.sort(misses)[1]:
        raise sr.SimError(f"eye: no sure PRBS7 lag in {nb} bits (best {misses[lag]} misses, next "
                          f"{np.sort(misses)[1]})")
    index = (lag + np.arange(nb)) % 127

    # bits judged
    if indices is None:
        keep = np.ones(nb, dtype=bool)
    else:
        wanted = np.asarray(indices)
        if (wanted.ndim != 1 or len(wanted) == 0 or wanted.dtype.kind not in "iu"
                or np.any((wanted < 0) | (wanted > 126))):
            raise sr.SimError("eye: the PRBS7 indices to judge must be a non-empty list of integers 0..126")
        missing = np.setdiff1d(wanted, index)
        if len(missing):
            raise sr.SimError(f"eye: the window does not hold PRBS7 indices {missing.tolist()}")
        keep = np.isin(index, wanted)
    expect = ref[index[keep]]
    samp = samp[:, keep]
    if expect.min() == expect.max():
        raise sr.SimError("eye: the judged bits must hold both ones and zeros")

    ones = np.where(expect == 1, samp, np.inf).min(axis=1)
    zeros = np.where(expect == 0, samp, -np.inf).max(axis=1)
    height = ones - zeros
    best = int(np.argmax(height))
    open_phase = (ones > 0) & (zeros < 0)
    longest = run = start = 0
    for i, o in enumerate(open_phase):
        run = run + 1 if o else 0
        if run > longest:
            longest, start = run, i - run + 1
    centre = start + longest // 2 if longest else best
    return dict(eye_mv=float(height[best]), eye_ui=longest * step_ps / ui_ps,
                errors=int(np.sum((samp[centre] > 0).astype(int) != expect)), bits=int(keep.sum()),
                phase_ps=float(phases[centre] - ph0), lag=lag, indices=np.unique(index[keep]))


def read_wave(path):
    try:
        a = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise sr.SimError(f"cannot read the model's far-end wave {path}: {e}") from None
    if a.shape[0] < 10 or a.shape[1] != 2:
        raise sr.SimError(f"{path}: expected two columns of time and far-end voltage, got {a.shape}")
    t, v = a[:, 0], a[:, 1]
    keep = np.concatenate([[True], np.diff(t) > 0])
    return t[keep], v[keep]


def model_eye(d, figs, wave, indices=None):
    """The model's far-end eye over its PRBS7 burst, skipping the words in flight when TxReadyHS rose; with
    indices, over the bits of the burst whose PRBS7 index is among them."""
    t, v = read_wave(wave)
    start = figs["eye_start_ps"] + 4 * WCLK_PS
    stop = min(figs["eye_stop_ps"], t[-1])
    if indices is None:
        return eye(t, v, start, stop)
    return shared_eye(t, v, start, stop, indices)


def index_runs(indices):
    """PRBS7 indices in stream order as runs, e.g. 118..126 0..25."""
    out, first = [], None
    for i, x in enumerate(indices):
        if first is None:
            first = x
        if i + 1 == len(indices) or indices[i + 1] != x + 1:
            out.append(f"{first}..{x}" if x > first else f"{x}")
            first = None
    return " ".join(out)
