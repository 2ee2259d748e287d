import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import spicerun as sr  # noqa: E402
import budget  # noqa: E402
import measure  # noqa: E402
import plots  # noqa: E402
import run  # noqa: E402

EYE_VS_CODE = 27
EYE_WORDS = 32


def model_run(d, params):
    vvp = run.compile_model(d)
    wave = os.path.join(d, "far_model.txt")
    trace = os.path.join(d, "cal_trace.txt")
    figs, table, _ = run.run(vvp, d, params, "model_run", vs_code=EYE_VS_CODE, eye_words=EYE_WORDS,
                             wave=wave, trace=trace, table=1)
    for name in ("ready_us", "lp_hs_ns", "eye_start_ps", "eye_stop_ps", "pu", "pd", "vs_code"):
        if name not in figs:
            raise sr.SimError(f"the model run printed no {name}")
    if int(figs["vs_code"]) != EYE_VS_CODE:
        raise sr.SimError(f"the model ran HS at Vs code {int(figs['vs_code'])}, not {EYE_VS_CODE}")
    figs.update(run.model_eye(d, figs, wave))
    return figs, table


def transistor_eye(d, pu, pd):
    """The corner's transistor lane deck with the logic's codes: the far-end eye over its compared PRBS7 period by
    the model's own measure, and the lane bench's own figures for the budget."""
    import numpy as np
    import lane
    vdd = sr.vdd()
    wclk_first = lane.first_ck7_after(lane.T_RST + 100e-12) + lane.SYNC_EDGES - 1
    sr.run(lane.deck(sr.includes(lane.PARENTS), vdd, pu, pd, wclk_first), "lane", d)
    t, cols = sr.wrdata(os.path.join(d, "lane.dat"), len(lane.SAVED))
    w = dict(zip(lane.SAVED, cols))
    rxd = w["v(rxp)"] - w["v(rxm)"]
    figs = lane.analyse(t, w["v(txp)"] - w["v(txm)"], rxd, w["v(ck3)"], w["v(wclk)"], w["i(vvdd)"],
                        w["i(vvdda)"], w["v(xl.vs)"], vdd, wclk_first)
    figs["lane_eye_mv"] = figs["eye_mv"]
    t_ps = t * 1e12
    keep = np.concatenate([[True], np.diff(t_ps) > 0])
    # The eye measure samples its first bit 0.75 UI into its window, so the window opens that much before the
    # lane bench's first compared bit and both judge the same PRBS7 period.
    t_a = (lane.ck7_edge(wclk_first) + lane.COMPARE_START) * 1e12 - 0.75 * run.UI_PS
    figs.update(run.eye(t_ps[keep], 1e3 * rxd[keep], t_a, min(t_a + (lane.N_BITS + 1.6) * run.UI_PS, t_ps[-1])))
    return figs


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
        sr.figure("transistor_eye_mv", tr["eye_mv"], "{:.2f}")
        sr.figure("transistor_lane_eye_mv", tr["lane_eye_mv"], "{:.2f}")
        sr.figure("transistor_errors", tr["errors"], "{:d}")
        sr.figure("transistor_bits", tr["bits"], "{:d}")
        sr.figure("eye_err_pct", 100 * abs(figs["eye_mv"] - tr["eye_mv"]) / tr["eye_mv"], "{:.2f}")
    print(budget.text(budget.rows(params, figs, EYE_VS_CODE, int(figs["pu"]), int(figs["pd"]), tr), corner),
          flush=True)

    for part, s in cpu.items():
        print(f"# CPU {part}: {s:.1f} s", flush=True)
    sr.figure("cpu_s", sum(cpu.values()), "{:.1f}")


if __name__ == "__main__":
    sr.main(main)
