"""Bench `lane`: the whole crislane lane, 2.5 Gb/s PRBS7 from the 16-bit word to the far-end receiver.

Run by signoff as a command bench (every leaf block in `cell`): $SIGNOFF_HEADER holds the corner's models and
$SIGNOFF_NETLIST the leaf cells; spice/aligner.spice, spice/vsreg.spice and spice/lane.spice (parents) and
benches/chan15.spice (the channel) are included from the project. With --behav the leaf cells are the behavioural
stand-ins of benches/behav/blocks.spice instead (the reference the transistor blocks were swapped against).

Steps (design review R9): the driver codes are chosen first in a small deck (until the calibration loop exists: a DC
search of the real predriver and driver at the 400 mV Vs code at this corner, benches/drvcodes.py); then one PRBS
deck starts with Vs at its target (the operating point solves the regulator loop) and simulates 220 UI
(at most 350): start-up, then more than 127 bits compared and a whole PRBS7 period for the energy.

Figures (name = number on stdout):
  errors       far-end bit errors against the PRBS7 stream, at the eye's centre phase
  bits         bits compared
  eye_mv       far-end eye height: greatest over phases of (least one - greatest zero), differential, mV
  eye_ui       far-end eye width: span of phases with no error at 0 V, UI
  latency_ns   CLK[3] pin edge capturing a marker byte to the pad's zero crossing that starts its bit 0 (R7)
  energy_pj    vdd and vdda energy over a whole PRBS7 period (127 UI) in steady state, per bit
  cpu_s        CPU seconds of the ngspice runs
The far-end eye is drawn to eye.png in the run folder (`make lane` copies the tt one to doc/plots/eye_tt.png).
Any simulation failure, or a figure that can't be found, exits non-zero with the reason.
"""
import argparse
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402
from spicerun import SimError  # noqa: E402

UI = 400e-12
T = 8 * UI                      # phase period, 3.2 ns
T0 = 1.0e-9                     # CLK[0]'s first rising edge (50 %)
TSTOP = 220 * UI                # R9: at most 350 UI; 220 UI leave 150 bits to compare after start-up
TR = 50e-12 / 0.6               # 50 ps 20-80 % edges: an 83 ps linear ramp
VS_CODE = 27                    # the 400 mV Vs code: 50 + 12.903 x 27 = 398.4 mV
T_RST = T0 + 1.2e-9             # rstn rises here, 1.6 ns before the first CLK[7] edge (recovery 0.6 ns)
WORD_DELAY = 1.0e-9             # the bench core launches a word this long after the wclk rising edge
SYNC_EDGES = 3                  # ser2to1: wclk first rises at the 3rd CLK[7] edge after rstn (2-flop synchroniser)
N_WORDS = 16
PARENTS = ["spice/aligner.spice", "spice/vsreg.spice", "spice/lane.spice", "benches/chan15.spice"]


def prbs7(n, state=0x7F):
    """x^7 + x^6 + 1, the stream's bit k is the generator's output at step k."""
    out = []
    for _ in range(n):
        b = ((state >> 6) ^ (state >> 5)) & 1
        out.append((state >> 6) & 1)
        state = ((state << 1) | b) & 0x7F
    return np.array(out, dtype=int)


def ck7_edge(m):
    """The m-th rising edge (50 %) of the CLK[7] bench phase."""
    return T0 + 7 * UI + m * T


def first_ck7_after(t):
    return int(np.floor((t - ck7_edge(0)) / T)) + 1


def deck(includes, vdd, pu, pd, words, wclk_first):
    L = ["* crislane lane bench: PRBS7 through the 15 cm channel", includes]
    L.append(f".param vddl={vdd}")
    L.append("vvdd vdd 0 {vddl}")
    L.append("vvdda vdda 0 {vddl}")
    # eight phases through 50 Ohm sources
    for k in range(8):
        td = T0 + k * UI - TR / 2
        L.append(f"vck{k} cks{k} 0 pulse(0 {{vddl}} {td:.6e} {TR:.6e} {TR:.6e} {T/2 - TR:.6e} {T:.6e})")
        L.append(f"rck{k} cks{k} ck{k} 50")
    L.append(f"vrst rstn 0 pwl(0 0 {T_RST:.6e} 0 {T_RST + 100e-12:.6e} {{vddl}})")
    # words: launched WORD_DELAY after each wclk rising edge (CLK[7] edges wclk_first, +2, +4 ...)
    for i in range(16):
        pts, prev = [], None
        for n, w in enumerate(words):
            v = vdd if (w >> i) & 1 else 0.0
            t = ck7_edge(wclk_first + 2 * n) + WORD_DELAY
            pts.append(f"0 {v}" if prev is None else f"{t - 40e-12:.6e} {prev} {t + 40e-12:.6e} {v}")
            prev = v
        L.append(f"vw{i} w{i} 0 pwl({' '.join(pts)})")
    # static controls
    code_bits = lambda c, n: [(c >> b) & 1 for b in range(n)]
    for b, v in enumerate(code_bits(VS_CODE, 5)):
        L.append(f"vvsc{b} vsc{b} 0 {vdd * v}")
    for b, v in enumerate(code_bits(pu, 6)):
        L.append(f"vpu{b} pu{b} 0 {vdd * v}")
    for b, v in enumerate(code_bits(pd, 5)):
        L.append(f"vpd{b} pd{b} 0 {vdd * v}")
    # the sequencer's HS-ZERO handover (R5), standing in until seq exists: the regulator starts on (reg_en) with its
    # 200 Ohm dummy load (reg_ld) and the driver off; on the wclk edge that launches word 1, hs_en rises and reg_ld
    # falls together, so the driver loop takes over the load the dummy held
    th = ck7_edge(wclk_first + 2) + 150e-12
    L.append(f"vhs_en hs_en 0 pwl(0 0 {th:.6e} 0 {th + 50e-12:.6e} {vdd})")
    L.append(f"vreg_ld reg_ld 0 pwl(0 {vdd} {th:.6e} {vdd} {th + 50e-12:.6e} 0)")
    for name, v in (("lp_en", 0), ("lp_p", 0), ("lp_m", 0), ("reg_en", vdd),
                    ("cal_en", 0), ("cal_sel", 0), ("cal_swap", 0), ("cal_az", 0), ("cmp_ck", 0)):
        L.append(f"v{name} {name} 0 {v}")
    for b in range(5):
        L.append(f"vcmp_trim{b} cmp_trim{b} 0 0")
    # comparator and replica are not built yet: their lane outputs are tied to ground through 1 MOhm (bench)
    L.append("rtie_q cmp_q 0 1meg\nrtie_p calp 0 1meg\nrtie_m caln 0 1meg")
    # bench reference current: 0.60 V across a 60 kOhm rppd, mirrored into the iref pin by an ideal CCCS
    L.append("vref_b irefb 0 0.6\nvisense irefb irefr 0\nxrb irefr 0 0 rppd w=1u l=230u")
    L.append("firef vdda iref visense 1")
    # wclk load: the core's clock input
    L.append("cwclk wclk 0 20f")
    ports = ("vdd vdda 0 " + " ".join(f"ck{k}" for k in range(8)) + " rstn " + " ".join(f"w{i}" for i in range(16)) +
             " wclk " + " ".join(f"vsc{i}" for i in range(5)) + " " + " ".join(f"pu{i}" for i in range(6)) + " " +
             " ".join(f"pd{i}" for i in range(5)) + " hs_en lp_en lp_p lp_m reg_en reg_ld cal_en cal_sel cal_swap"
             " cal_az cmp_ck " + " ".join(f"cmp_trim{i}" for i in range(5)) + " cmp_q iref txp txm calp caln")
    L.append("xl " + ports + " lane")
    # the PRBS deck starts with Vs at its target (R9): guide the operating point to the regulated state
    L.append(f".nodeset v(xl.vs)={0.05 + 0.012903 * VS_CODE:.4f}")
    # channel (200 fF pad and ESD capacitance at each of its four ends inside chan15) and the 100 Ohm receiver
    L.append("xch txp txm rxp rxm chan15")
    L.append("rrx rxp rxm 100")
    L.append(".save v(txp) v(txm) v(rxp) v(rxm) v(ck3) v(ck7) v(wclk) i(vvdd) i(vvdda) v(xl.vs)")
    L.append(f".tran 5p {TSTOP:.6e} 0 10p")   # the step follows the edges (LTE); 10 ps at most
    L.append(".control\nrun\nlinearize v(txp) v(txm) v(rxp) v(rxm) v(ck3) v(ck7) v(wclk) i(vvdd) i(vvdda) v(xl.vs)")
    L.append("set wr_singlescale\nwrdata lane.dat v(txp) v(txm) v(rxp) v(rxm) v(ck3) v(ck7) v(wclk) i(vvdd)"
             " i(vvdda) v(xl.vs)")
    L.append("echo lane_done = 1\n.endc\n.end")
    return "\n".join(L) + "\n"


def crossings(t, v, level, rising=None):
    s = v - level
    idx = np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]
    res = []
    for i in idx:
        if rising is True and not (s[i] < 0):
            continue
        if rising is False and not (s[i] >= 0):
            continue
        res.append(t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i]))
    return np.array(res)


def align(dec, ref_period_bits):
    """Lag of the decisions in the PRBS7 stream that gives the fewest errors: (lag, errors)."""
    n = len(dec)
    best = None
    for lag in range(127):
        exp = ref_period_bits[(lag + np.arange(n)) % 127]
        e = int(np.sum(exp != dec))
        if best is None or e < best[1]:
            best = (lag, e)
    return best


def analyse(t, txd, rxd, ck3, ck7, wclk, ivdd, ivdda, vs, vdd, wclk_first, words, plot=None):
    ref = prbs7(127)
    # wclk must rise where the bench launches words (the RTL's reset synchroniser fixes it)
    wr = crossings(t, wclk, vdd / 2, rising=True)
    if len(wr) < 5:
        raise SimError(f"wclk rose {len(wr)} times: the 2:1 stage's divider did not start")
    expect = np.array([ck7_edge(wclk_first + 2 * n) for n in range(len(wr))])
    lagw = wr - expect[:len(wr)]
    if np.any(lagw < 0) or np.any(lagw > WORD_DELAY - 0.2e-9):
        raise SimError(f"wclk rising edges {wr[:4]} are not just after the CLK[7] edges the bench assumed "
                       f"{expect[:4]}: words would not be launched on wclk")
    # far-end: from 26 ns (past reset, the first word at about 19 ns and the channel) to the end less two UI
    t_a, t_b = 26e-9, TSTOP - 2 * UI
    nb = int((t_b - t_a) / UI)
    coarse = np.arange(0, UI, 2e-12)
    csamp = np.array([np.interp(t_a + ph + UI * np.arange(nb), t, rxd) for ph in coarse])
    # bit alignment from the phase with the largest mean |v|; then phases from 0.75 UI before to 0.75 UI after
    # it, each phase's samples compared with the same bits (past a crossing they meet the neighbour bits and fail,
    # which bounds the open span)
    ph0 = coarse[int(np.argmax(np.mean(np.abs(csamp), axis=1)))]
    phases = ph0 + np.arange(-0.75 * UI, 0.75 * UI, 2e-12)
    samp = np.array([np.interp(t_a + ph + UI * np.arange(nb), t, rxd) for ph in phases])  # [phase, bit]
    dec = (samp[len(phases) // 2] > 0).astype(int)
    lag, _ = align(dec, ref)
    exp = ref[(lag + np.arange(nb)) % 127]
    ones = np.where(exp[None, :] == 1, samp, np.inf).min(axis=1)
    zeros = np.where(exp[None, :] == 0, samp, -np.inf).max(axis=1)
    height = ones - zeros
    open_ph = (ones > 0) & (zeros < 0)
    # width: the longest run of open phases
    run, longest, start_best, start = 0, 0, 0, 0
    for i, o in enumerate(open_ph):
        if o:
            if run == 0:
                start = i
            run += 1
            if run > longest:
                longest, start_best = run, start
        else:
            run = 0
    eye_ui = longest * 2e-12 / UI
    eye_mv = float(np.max(height)) * 1e3
    centre = start_best + longest // 2 if longest else int(np.argmax(height))
    dec_c = (samp[centre] > 0).astype(int)
    errors = int(np.sum(dec_c != exp))
    # latency (R7): marker = a word whose bit 0 differs from the bit before (the previous word's bit 15)
    # near-end decisions give each bit's slot at the pad
    nbp = int((t_b - 24e-9) / UI)
    tp0 = 24e-9
    psamp = np.array([np.interp(tp0 + ph + UI * np.arange(nbp), t, txd) for ph in phases])
    pph = int(np.argmax(np.mean(np.abs(psamp), axis=1)))
    pdec = (psamp[pph] > 0).astype(int)
    plag, perr = align(pdec, ref)
    if perr > 0:
        raise SimError(f"near-end pad stream has {perr} errors against PRBS7: latency marker not trusted")
    # stream index of the bit sampled at pad slot j: (plag + j) mod 127 (PRBS7 index). Word n holds stream bits
    # 16n..16n+15 where the bench's word 0 starts at PRBS7 index 0.
    cross = crossings(t, txd, 0.0)
    ck3r = crossings(t, ck3, vdd / 2, rising=True)
    lat = None
    for n in range(2, len(words) - 4):
        i0 = 16 * n
        if words[n] & 1 == (words[n - 1] >> 15) & 1:
            continue
        launch = ck7_edge(wclk_first + 2 * n)          # CLK[7] edge of the wclk edge that launched word n
        t_ck3_nom = launch + 2 * T + 4 * UI               # captured by ser2to1 one wclk later, then CLK[3]
        if t_ck3_nom < tp0 or t_ck3_nom + 10 * UI > tp0 + nbp * UI:
            continue
        k3 = np.argmin(np.abs(ck3r - t_ck3_nom))
        t_ck3 = ck3r[k3]
        if abs(t_ck3 - t_ck3_nom) > 0.2e-9:
            raise SimError("no CLK[3] pin edge near the marker's capture")
        # pad slots j whose stream index is i0 mod 127: choose the one after the capture edge, nearest it
        js = [j for j in range(nbp) if (plag + j) % 127 == i0 % 127]
        ts_list = [tp0 + phases[pph] + j * UI for j in js]
        cand = [ts for ts in ts_list if ts > t_ck3]
        if not cand:
            continue
        ts = min(cand)
        c = cross[(cross > ts - UI) & (cross < ts)]
        if len(c) == 0:
            raise SimError(f"no pad zero crossing starts marker bit 0 of word {n} (sampled at {ts:.4e} s)")
        lat = float(c[-1] - t_ck3)
        break
    if lat is None:
        raise SimError("no marker byte found for the latency")
    # energy: one whole PRBS7 period (127 UI) in steady state, from 30 ns
    e_a = 30e-9
    e_b = e_a + 127 * UI
    if e_b > t[-1]:
        raise SimError("simulation too short for a whole PRBS7 period")
    m = (t >= e_a) & (t <= e_b)
    p = -(ivdd[m] + ivdda[m]) * vdd
    energy = float(np.trapezoid(p, t[m])) / 127
    vsm = vs[m]
    figs = dict(errors=errors, bits=nb, eye_mv=eye_mv, eye_ui=eye_ui, latency_ns=lat * 1e9,
                energy_pj=energy * 1e12, vs_mean_mv=float(np.mean(vsm)) * 1e3,
                vs_ripple_mv=float(np.max(vsm) - np.min(vsm)) * 1e3,
                power_mw=float(np.mean(p)) * 1e3)
    if plot:
        write_plot(plot, t, rxd, t_a, phases[centre], figs)
    return figs


def write_plot(path, t, rxd, t_a, ph, figs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4.2), dpi=100)
    t0 = t_a + ph - UI
    nseg = int((t[-1] - t0) / UI) - 2
    tt = np.linspace(0, 2 * UI, 201)
    for k in range(nseg):
        ax.plot(tt * 1e12, np.interp(t0 + k * UI + tt, t, rxd) * 1e3, color="tab:blue", lw=0.4, alpha=0.5)
    ax.axvline(UI * 1e12, color="k", lw=0.5, ls="--")
    ax.set_xlabel("time (ps), sampling phase at 400 ps")
    ax.set_ylabel("far-end differential (mV)")
    c = spicerun.env("SIGNOFF_CORNER", "?")
    ax.set_title(f"crislane far-end eye, {c}, Vs code {VS_CODE}: {figs['eye_mv']:.0f} mV, "
                 f"{figs['eye_ui']:.2f} UI, {figs['errors']} errors / {figs['bits']} bits", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


def standins(real):
    """benches/behav/blocks.spice without the subcircuits of the blocks in REAL."""
    out, skip = [], False
    for line in open(os.path.join(spicerun.ROOT, "benches", "behav", "blocks.spice")):
        w = line.split()
        if w and w[0].lower() == ".subckt" and w[1] in real:
            skip = True
        if not skip:
            out.append(line)
        if w and w[0].lower() == ".ends" and skip:
            skip = False
    return "".join(out)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--behav", action="store_true", help="behavioural stand-ins for every leaf block")
    ap.add_argument("--real", default="", help="with --behav: these leaf blocks (comma-separated) are the real "
                    "transistor blocks of spice/, the others stand-ins (one block swapped at a time)")
    a = ap.parse_args()
    vdd = spicerun.vdd()
    d = spicerun.workdir()
    parents = PARENTS
    if a.behav:
        real = [b for b in a.real.split(",") if b]
        stand = os.path.join(d, "standins.spice")
        with open(stand, "w") as f:
            f.write(standins(real))
        inc = "\n".join([f".include {spicerun.env('SIGNOFF_HEADER')}", f".include {stand}"] +
                        [f".include {os.path.join(spicerun.ROOT, 'spice', b + '.spice')}" for b in real] +
                        [f".include {os.path.join(spicerun.ROOT, p)}" for p in parents])
        pu, pd = 13, 13
        print(f"# behavioural stand-ins; codes pu {pu} pd {pd}", file=sys.stderr)
    else:
        import drvcodes
        vs = 0.05 + 0.012903 * VS_CODE
        c = drvcodes.find_codes(vs, pd_trim_vs=0.05 + 0.012903 * 12)   # pull-down trimmed once at code 12 (R2)
        pu, pd = int(c["pu"]), int(c["pd"])
        print(f"# codes by DC search of the driver at Vs {vs:.4f} V (no calibration loop yet): pu {pu} "
              f"({c['rpu_ohm']:.2f} Ohm) pd {pd} trimmed at code 12 ({c['rpd_ohm']:.2f} Ohm at this Vs)", file=sys.stderr)
        spicerun.figure("pu_code", pu)
        spicerun.figure("pd_code", pd)
        inc = spicerun.includes(parents)
    words_bits = prbs7(16 * N_WORDS)
    words = [int(sum(int(b) << i for i, b in enumerate(words_bits[16 * n:16 * n + 16]))) for n in range(N_WORDS)]
    wclk_first = first_ck7_after(T_RST) + SYNC_EDGES - 1
    text = deck(inc, vdd, pu, pd, words, wclk_first)
    spicerun.run(text, "lane", d)
    t, (txp, txm, rxp, rxm, ck3, ck7, wclk, ivdd, ivdda, vs) = spicerun.wrdata(os.path.join(d, "lane.dat"), 10)
    figs = analyse(t, txp - txm, rxp - rxm, ck3, ck7, wclk, ivdd, ivdda, vs, vdd, wclk_first, words,
                   os.path.join(d, "eye.png"))
    for k in ("errors", "bits", "eye_mv", "eye_ui", "latency_ns", "energy_pj", "power_mw", "vs_mean_mv",
              "vs_ripple_mv"):
        spicerun.figure(k, figs[k])
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    spicerun.figure("cpu_s", ru.ru_utime + ru.ru_stime)


if __name__ == "__main__":
    spicerun.main(main)
