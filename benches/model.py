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


def checks(d, corner):
    """The calibration's blocks alone, then the model run of bench model with the far end left out; none of the
    model's checks reads the far end."""
    params, cpu = measure.characterise(d, far_end=False)
    path = os.path.join(d, "model_params.txt")
    measure.write_params(path, params, f"python3 benches/model.py --checks (bench model_cal, corner {corner})",
                         far_end=False)
    mark = measure.cpu_s()
    figs, _, _ = run.run(run.compile_model(d), d, path, "model_run", ready_required=False, vs_code=EYE_VS_CODE,
                         eye_words=run.EYE_WORDS, table=1, far_end=0)
    cpu["model"] = measure.cpu_s() - mark

    sr.figure("check_failures", figs["check_failures"], "{:d}")
    sr.figure("cal_err", figs.get("cal_err", 0), "{:.0f}")
    if figs["ready"]:
        sr.figure("ready_us", figs["ready_us"], "{:.4f}")
        sr.figure("lp_hs_ns", figs["lp_hs_ns"], "{:.2f}")
    else:
        print("# the lane never became ready after reset", flush=True)
    for part, s in cpu.items():
        print(f"# CPU {part}: {s:.1f} s", flush=True)
    sr.figure("cpu_s", sum(cpu.values()), "{:.1f}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--plots", metavar="DIR", help="also write training_CORNER.png and bathtub_CORNER.png to DIR")
    ap.add_argument("--checks", action="store_true", help="only the model's check count, on the calibration's blocks")
    a = ap.parse_args()
    d = sr.workdir()
    corner = sr.corner()
    if a.checks:
        checks(d, corner)
        return

    params, cpu = measure.characterise(d)
    path = os.path.join(d, "model_params.txt")
    measure.write_params(path, params, f"python3 benches/model.py (bench model, corner {corner})")
    mark = measure.cpu_s()
    figs, table = run.burst(run.compile_model(d), d, path, EYE_VS_CODE, ready_required=False)
    cpu["model"] = measure.cpu_s() - mark

    print(f"# model: every figure below comes from the real-number model fed by block simulations at corner "
          f"{corner}", flush=True)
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

    print(budget.text(budget.rows(params, figs, EYE_VS_CODE, int(figs["pu"]), int(figs["pd"])), corner),
          flush=True)

    for part, s in cpu.items():
        print(f"# CPU {part}: {s:.1f} s", flush=True)
    sr.figure("cpu_s", sum(cpu.values()), "{:.1f}")


if __name__ == "__main__":
    sr.main(main)
