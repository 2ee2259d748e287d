import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import spicerun as sr  # noqa: E402
import budget  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
import plots  # noqa: E402
import run  # noqa: E402

EYE_VS_CODE = 27
EYE_WORDS = 32
# The comparison deck stops 36 bits after its first compared bit (PRBS7 index 118 or 119), so its window holds
# the longest runs (seven ones at 0..6, six zeros at 7..12, then a lone one) at about half the lane bench's CPU.
COMPARE_BITS = 36
LONG_RUNS = range(0, 14)


def model_run(d, params):
    vvp = run.compile_model(d)
    wave = os.path.join(d, "far_model.txt")
    trace = os.path.join(d, "cal_trace.txt")
    figs, table, _ = run.run(vvp, d, params, "model_run", ready_required=False, vs_code=EYE_VS_CODE,
                             eye_words=EYE_WORDS, wave=wave, trace=trace, table=1)
    if not figs["ready"]:
        return figs, table
    for name in ("ready_us", "lp_hs_ns", "eye_start_ps", "eye_stop_ps", "pu", "pd", "vs_code"):
        if name not in figs:
            raise sr.SimError(f"the model run printed no {name}")
    if int(figs["vs_code"]) != EYE_VS_CODE:
        raise sr.SimError(f"the model ran HS at Vs code {int(figs['vs_code'])}, not {EYE_VS_CODE}")
    figs.update(run.model_eye(d, figs, wave))
    return figs, table


def transistor_eye(d, pu, pd):
    """The corner's transistor lane deck with the logic's codes, cut to COMPARE_BITS far-end bits: their eye by the
    model's own measure, and the lane bench's Vs and latency figures over the same bits for the budget."""
    vdd = sr.vdd()
    wclk_first = lane.first_ck7_after(lane.T_RST + 100e-12) + lane.SYNC_EDGES - 1
    sr.run(lane.deck(sr.includes(lane.PARENTS), vdd, pu, pd, wclk_first, n_bits=COMPARE_BITS), "lane", d)
    t, cols = sr.wrdata(os.path.join(d, "lane.dat"), len(lane.SAVED))
    w = dict(zip(lane.SAVED, cols))
    rxd = w["v(rxp)"] - w["v(rxm)"]
    edge0 = lane.ck7_edge(wclk_first)
    check_wclk(t, w["v(wclk)"], vdd, edge0)

    t_ps = t * 1e12
    keep = np.concatenate([[True], np.diff(t_ps) > 0])
    # The eye measure samples its first bit 0.75 UI into its window, so the window opens that much before the
    # lane bench's first compared bit.
    t_a = (edge0 + lane.COMPARE_START) * 1e12 - 0.75 * run.UI_PS
    figs = run.shared_eye(t_ps[keep], 1e3 * rxd[keep], t_a, t_a + (COMPARE_BITS + 1.6) * run.UI_PS)
    if figs["bits"] != COMPARE_BITS:
        raise sr.SimError(f"the comparison deck gave {figs['bits']} bits, not {COMPARE_BITS}")
    missing = [i for i in LONG_RUNS if i not in figs["indices"]]
    if missing:
        raise sr.SimError(f"the compared bits miss PRBS7 indices {missing} of the longest runs")

    # Power is left to the lane bench: these bits hold fewer transitions than a whole PRBS7 period.
    n_words = int((t[-1] - edge0) / (2 * lane.T)) + 1
    figs["latency_ns"] = 1e9 * lane.latency(t, w["v(txp)"] - w["v(txm)"], w["v(ck3)"], vdd, edge0 + lane.PAD_START,
                                            COMPARE_BITS, lane.markers(wclk_first, n_words))
    figs["vs_mean_mv"] = 1e3 * lane.vs_stats(t, w["v(xl.vs)"], edge0 + lane.COMPARE_START, COMPARE_BITS)["mean"]
    return figs


def check_wclk(t, wclk, vdd, edge0):
    """wclk must rise just after every CLK[7] edge at which the deck launches a word. lane.check_wclk asks for
    five rises, and the comparison deck holds four."""
    launches = edge0 + 2 * lane.T * np.arange(int((t[-1] - edge0) / (2 * lane.T)) + 1)
    launches = launches[launches + lane.WORD_DELAY < t[-1]]
    rises = lane.crossings(t, wclk, vdd / 2, rising=True)
    if len(launches) < 3 or len(rises) < len(launches):
        raise sr.SimError(f"wclk rose {len(rises)} times where the deck launches {len(launches)} words")
    lag = rises[:len(launches)] - launches
    if np.any(lag < 0) or np.any(lag > lane.WORD_DELAY - 0.2e-9):
        raise sr.SimError(f"wclk rising edges {rises[:4]} are not just after the CLK[7] edges {launches[:4]} at "
                          f"which the deck launches its words")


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


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--compare", action="store_true",
                    help="also run the corner's transistor lane and compare the far-end eye heights")
    ap.add_argument("--plots", metavar="DIR", help="also write training_CORNER.png and bathtub_CORNER.png to DIR")
    a = ap.parse_args()
    d = sr.workdir()
    corner = sr.corner()
    bench = "modelcmp" if a.compare else "model"

    params, cpu = measure.characterise(d)
    path = os.path.join(d, "model_params.txt")
    measure.write_params(path, params, f"python3 benches/model.py{' --compare' if a.compare else ''} "
                                       f"(bench {bench}, corner {corner})")
    mark = measure.cpu_s()
    figs, table = model_run(d, params=path)
    cpu["model"] = measure.cpu_s() - mark

    print(f"# {bench}: every figure below comes from the real-number model fed by block simulations at corner "
          f"{corner}, except those named transistor_", flush=True)
    if not figs["ready"]:
        # The check count stands; every figure of a ready lane is left out, so its rows read as not measured.
        print(f"# the lane never became ready after reset (cal_err {figs.get('cal_err', 0):.0f}, vs_timeout "
              f"{figs.get('vs_timeout', 0):.0f}): no reset-to-ready time, return time or eye", flush=True)
        sr.figure("check_failures", figs["check_failures"], "{:d}")
        sr.figure("cal_err", figs.get("cal_err", 0), "{:.0f}")
        sr.figure("cpu_s", sum(cpu.values()), "{:.1f}")
        return
    sr.figure("ready_us", figs["ready_us"], "{:.4f}")
    sr.figure("lp_hs_ns", figs["lp_hs_ns"], "{:.2f}")
    sr.figure("eye_mv", figs["eye_mv"], "{:.2f}")
    sr.figure("eye_ui", figs["eye_ui"], "{:.3f}")
    sr.figure("eye_errors", figs["errors"], "{:d}")
    sr.figure("eye_bits", figs["bits"], "{:d}")
    sr.figure("check_failures", figs["check_failures"], "{:d}")
    sr.figure("cal_err", figs["cal_err"], "{:.0f}")
    sr.figure("pu_code", figs["pu"], "{:.0f}")
    sr.figure("pd_code", figs["pd"], "{:.0f}")
    sr.figure("lp_hs_vs_err_mv", figs["lp_hs_vs_err_mv"], "{:.2f}")
    sr.figure("vs_settle_ns", params["vs_settle_ns"], "{:.1f}")
    print("# pull-up table (Vs code: code): " + " ".join(f"{c}:{v}" for c, v in enumerate(table)), flush=True)

    phase, rate, bits = plots.bathtub(*run.read_wave(os.path.join(d, "far_model.txt")),
                                      figs["eye_start_ps"] + 4 * run.WCLK_PS, figs["eye_stop_ps"])
    sr.figure("bathtub_ui", plots.opening_ui(phase, rate), "{:.3f}")
    print(f"# bathtub_ui: model estimate at 1e-12 from {bits} bits, assuming {plots.NOISE_MV:g} mV rms noise and "
          f"{plots.JITTER_PS:g} ps rms jitter", flush=True)
    out = a.plots or d
    os.makedirs(out, exist_ok=True)
    plots.plot_bathtub(os.path.join(out, f"bathtub_{corner}.png"), phase, rate, bits, corner)
    plots.plot_training(os.path.join(out, f"training_{corner}.png"),
                        plots.read_trace(os.path.join(d, "cal_trace.txt")), table, EYE_VS_CODE, corner)

    tr = None
    if a.compare:
        mark = measure.cpu_s()
        tr = transistor_eye(d, int(figs["pu"]), int(figs["pd"]))
        cpu["lane"] = measure.cpu_s() - mark
        shared = run.model_eye(d, figs, os.path.join(d, "far_model.txt"), indices=tr["indices"])
        order = [(tr["lag"] + k) % 127 for k in range(tr["bits"])]
        print(f"# shared bits: PRBS7 indices {index_runs(order)}, judged once by the transistor "
              f"lane and wherever they occur in the model's burst", flush=True)
        sr.figure("model_shared_eye_mv", shared["eye_mv"], "{:.2f}")
        sr.figure("model_shared_eye_ui", shared["eye_ui"], "{:.3f}")
        sr.figure("model_shared_errors", shared["errors"], "{:d}")
        sr.figure("model_shared_bits", shared["bits"], "{:d}")
        sr.figure("transistor_eye_mv", tr["eye_mv"], "{:.2f}")
        sr.figure("transistor_eye_ui", tr["eye_ui"], "{:.3f}")
        sr.figure("transistor_errors", tr["errors"], "{:d}")
        sr.figure("transistor_bits", tr["bits"], "{:d}")
        sr.figure("eye_err_pct", 100 * abs(shared["eye_mv"] - tr["eye_mv"]) / tr["eye_mv"], "{:.2f}")
        print(f"# budget: the transistor column gives Vs and latency over the {tr['bits']} compared bits; bench lane "
              f"gives the power over a whole PRBS7 period", flush=True)
    print(budget.text(budget.rows(params, figs, EYE_VS_CODE, int(figs["pu"]), int(figs["pd"]), tr), corner),
          flush=True)

    for part, s in cpu.items():
        print(f"# CPU {part}: {s:.1f} s", flush=True)
    sr.figure("cpu_s", sum(cpu.values()), "{:.1f}")


if __name__ == "__main__":
    sr.main(main)
