import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import spicerun as sr  # noqa: E402
import measure  # noqa: E402
import plots  # noqa: E402
import run  # noqa: E402

VS_CODE = 27


def main():
    d = sr.workdir()
    corner = sr.corner()

    # Only the calibration's blocks are measured and the model runs with +far_end=0. None of its checks reads the
    # driver tables, serial path, channel or LP drivers, and the lane bench runs the far end.
    params, cpu = measure.characterise(d, far_end=False)
    path = os.path.join(d, "model_params.txt")
    measure.write_params(path, params, f"python3 benches/model.py (bench model, corner {corner})", far_end=False)
    mark = measure.cpu_s()
    trace = os.path.join(d, "cal_trace.txt")
    figs, table, _ = run.run(run.compile_model(d), d, path, "model_run", ready_required=False, vs_code=VS_CODE,
                             eye_words=run.EYE_WORDS, trace=trace, table=1, far_end=0)
    cpu["model"] = measure.cpu_s() - mark
    needed = ["cal_err", "vs_timeout"]
    if figs["ready"]:
        needed += ["ready_us", "lp_hs_ns", "lp_hs_vs_err_mv", "pu", "pd"]
    missing = [name for name in needed if name not in figs]
    if missing:
        raise sr.SimError(f"the model run printed no {', '.join(missing)}")

    print(f"# model: every figure below comes from the real-number model fed by block simulations at corner "
          f"{corner}", flush=True)
    sr.figure("check_failures", figs["check_failures"], "{:d}")
    sr.figure("cal_err", figs["cal_err"], "{:.0f}")
    sr.figure("vs_settle_ns", params["vs_settle_ns"], "{:.1f}")
    if figs["ready"]:
        sr.figure("ready_us", figs["ready_us"], "{:.4f}")
        sr.figure("lp_hs_ns", figs["lp_hs_ns"], "{:.2f}")
        sr.figure("lp_hs_vs_err_mv", figs["lp_hs_vs_err_mv"], "{:.2f}")
        sr.figure("pu_code", figs["pu"], "{:.0f}")
        sr.figure("pd_code", figs["pd"], "{:.0f}")
        print("# pull-up table (Vs code: code): " + " ".join(f"{c}:{v}" for c, v in enumerate(table)), flush=True)
        plots.plot_training(os.path.join(d, f"training_{corner}.png"), plots.read_trace(trace), table, VS_CODE,
                            corner)
    else:
        # The check count stands; the figures of a ready lane are left out, so their rows read as not measured.
        print(f"# the lane never became ready after reset (vs_timeout {figs['vs_timeout']:.0f}): no "
              f"reset-to-ready time, return time or codes", flush=True)

    for part, seconds in cpu.items():
        print(f"# CPU {part}: {seconds:.1f} s", flush=True)
    sr.figure("cpu_s", sum(cpu.values()), "{:.1f}")


if __name__ == "__main__":
    sr.main(main)
