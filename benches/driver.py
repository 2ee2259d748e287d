import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import spicerun as sr  # noqa: E402
import measure  # noqa: E402
import run  # noqa: E402

OFFSETS_MV = (5.0, -5.0)
LOW_CODES = (0, 1, 2, 3)
SEEDS = range(101, 111)
RLOAD_OHM = 100.0


# LOOP MEASUREMENT

def loop_ohms(vs_v, vtxp, vtxm, rload=RLOAD_OHM):
    """Pull-up of the high half and pull-down of the low half from the pad voltages of the loop through rload."""
    i = (vtxp - vtxm) / rload
    if not i > 0:
        raise sr.SimError(f"no loop current (txp {vtxp:.4g} V, txm {vtxm:.4g} V)")
    return (vs_v - vtxp) / i, vtxm / i


def loop_deck(cases):
    """Both halves with their predrivers, txp high and txm low, 100 Ohm between the pads, one op a case."""
    v = sr.vdd()
    pins = " ".join(f"pu{k}" for k in range(6)) + " " + " ".join(f"pd{k}" for k in range(5))
    L = ["* driver: pull-up and pull-down in the driver loop", sr.includes([]),
         f"vsup vdd 0 {v}", f"vhs hs 0 {v}", f"vdp dp 0 {v}", "vdm dm 0 0", "vvs vs 0 0.4"]
    L += [f"vpu{k} pu{k} 0 0" for k in range(6)] + [f"vpd{k} pd{k} 0 0" for k in range(5)]
    for side in ("p", "m"):
        gpu = " ".join(f"gu{side}{k}" for k in range(7))
        gpd = " ".join(f"gd{side}{k}" for k in range(6))
        L.append(f"xpre{side} d{side} {pins} hs {gpu} {gpd} vdd 0 predrv")
        L.append(f"xdrv{side} {gpu} {gpd} vs tx{side} 0 slvs_drv")
    L += [f"rload txp txm {RLOAD_OHM:g}", ".control"]
    for n, (vs_mv, pu, pd) in enumerate(cases):
        L.append(f"alter vvs = {vs_mv / 1000:.6f}")
        L += [f"alter vpu{k} = {v * ((pu >> k) & 1)}" for k in range(6)]
        L += [f"alter vpd{k} = {v * ((pd >> k) & 1)}" for k in range(5)]
        L += ["op", f"echo loop_{n}_txp = $&v(txp)", f"echo loop_{n}_txm = $&v(txm)"]
    L += [".endc", ".end", ""]
    return "\n".join(L)


def measure_loops(d, cases):
    """{(vs_mv, pu, pd): (rpu, rpd)} for every distinct case, in one ngspice run."""
    cases = sorted(set(cases))
    text = sr.run(loop_deck(cases), "driver_loop", d)
    got = {}
    for m in re.finditer(r"^loop_(\d+)_(txp|txm) = ([-+0-9.eE]+)\s*$", text, re.M):
        got[(int(m.group(1)), m.group(2))] = float(m.group(3))
    out = {}
    for n, case in enumerate(cases):
        if (n, "txp") not in got or (n, "txm") not in got:
            raise sr.SimError(f"driver loop case {n} {case} printed no pad voltages")
        out[case] = loop_ohms(case[0] / 1000, got[(n, "txp")], got[(n, "txm")])
    return out


# CALIBRATION ON THE MODEL

def calibrate(vvp, d, params, name, **plusargs):
    figs, table, _ = run.run(vvp, d, params, name, table=1, eye_words=0, stop_ns=300, far_end=0, **plusargs)
    if len(table) != 32 or "table_pd" not in figs:
        raise sr.SimError(f"calibration {name} gave no code table")
    if figs["cal_err"] or not figs["cal_done"]:
        raise sr.SimError(f"calibration {name} ended with cal_err {figs['cal_err']:.0f}, "
                          f"cal_done {figs['cal_done']:.0f}")
    return table, int(figs["table_pd"])


def main():
    d = sr.workdir()
    corner = sr.corner()
    params, cpu = measure.characterise(d, far_end=False)
    path = os.path.join(d, "model_params.txt")
    measure.write_params(path, params, f"python3 benches/driver.py (bench driver, corner {corner})", far_end=False)
    vs_hs = params["vs_hs_mv"]

    mark = measure.cpu_s()
    vvp = run.compile_model(d)
    runs = {"nominal": calibrate(vvp, d, path, "cal_nominal")}
    for off in OFFSETS_MV:
        runs[f"offset{off:+g}"] = calibrate(vvp, d, path, f"cal_offset{off:+g}", cmp_extra_mv=off)
    for seed in SEEDS:
        runs[f"seed{seed}"] = calibrate(vvp, d, path, f"cal_seed{seed}", seed=seed)
    cpu["calibration"] = measure.cpu_s() - mark

    # Vs is a bench source at the regulator's own HS value of each code, measured above under the HS load.
    cases = {}
    for name, (table, pd) in runs.items():
        codes = range(32) if not name.startswith("seed") else LOW_CODES
        cases[name] = [(round(vs_hs[c], 3), table[c], pd) for c in codes]
    mark = measure.cpu_s()
    ohms = measure_loops(d, [c for cs in cases.values() for c in cs])
    cpu["loop"] = measure.cpu_s() - mark

    print(f"# driver: transistor predriver and driver halves at corner {corner}, codes from the real zcal on the "
          f"model of this corner, Vs from a bench source at the regulator's HS value", flush=True)
    print("# vs_code  vs_mV  pu  pd  rpu_ohm  rpd_ohm", flush=True)
    for c, case in enumerate(cases["nominal"]):
        print(f"# {c:7d}  {case[0]:5.1f}  {case[1]:2d}  {case[2]:2d}  {ohms[case][0]:7.3f}  {ohms[case][1]:7.3f}",
              flush=True)
    for case in cases["nominal"]:
        sr.figure("rpu_ohm", ohms[case][0], "{:.3f}")
    for case in cases["nominal"]:
        sr.figure("rpd_ohm", ohms[case][1], "{:.3f}")
    for off in OFFSETS_MV:
        for case in cases[f"offset{off:+g}"]:
            sr.figure("rpu_offset_ohm", ohms[case][0], "{:.3f}")
            sr.figure("rpd_offset_ohm", ohms[case][1], "{:.3f}")
    for seed in SEEDS:
        for case in cases[f"seed{seed}"]:
            sr.figure("rpu_seed_ohm", ohms[case][0], "{:.3f}")
            sr.figure("rpd_seed_ohm", ohms[case][1], "{:.3f}")
    for part, s in cpu.items():
        print(f"# CPU {part}: {s:.1f} s", flush=True)
    sr.figure("cpu_s", sum(cpu.values()), "{:.1f}")


if __name__ == "__main__":
    sr.main(main)
