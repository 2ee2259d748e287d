import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import dcpath  # noqa: E402
import spicerun as sr  # noqa: E402
import measure  # noqa: E402
import run  # noqa: E402

OFFSETS_MV = (5.0, -5.0)
LOW_CODES = (0, 1, 2, 3)
SEEDS = range(101, 111)
RLOAD_OHM = 100.0
PU_BITS, PD_BITS = 6, 5
LOOP_FILE = "driver_loop.dat"
LOOP_VECTORS = (["v(vs)", "v(txp)", "v(txm)"] + [f"v(pu{k})" for k in range(PU_BITS)]
                + [f"v(pd{k})" for k in range(PD_BITS)])


# LOOP MEASUREMENT

def loop_ohms(vs_v, vtxp, vtxm, rload=RLOAD_OHM):
    """Pull-up of the high half and pull-down of the low half from the pad voltages of the loop through rload."""
    i = (vtxp - vtxm) / rload
    if not i > 0:
        raise sr.SimError(f"no loop current (txp {vtxp:.4g} V, txm {vtxm:.4g} V)")
    return (vs_v - vtxp) / i, vtxm / i


def _loop_states(cases):
    v = sr.vdd()
    states = []
    for vs_mv, pu, pd in cases:
        s = {"vs": vs_mv / 1000}
        s.update({f"pu{k}": v * ((pu >> k) & 1) for k in range(PU_BITS)})
        s.update({f"pd{k}": v * ((pd >> k) & 1) for k in range(PD_BITS)})
        states.append(s)
    return states


def loop_deck(cases):
    """Both halves with their predrivers, txp high and txm low, 100 Ohm between the pads, every case one state
    of a single DC sweep (benches/dcpath.py), so no case starts Newton from nothing. Each case is one sweep step
    from the last: a ramp held the predrivers' inputs at mid-rail and sent half the points into gmin stepping."""
    pins = " ".join(f"pu{k}" for k in range(PU_BITS)) + " " + " ".join(f"pd{k}" for k in range(PD_BITS))
    states = _loop_states(cases)
    at = dcpath.positions(states, {}, 1)
    L = ["* driver: pull-up and pull-down in the driver loop", sr.includes([]),
         "vsup vdd 0 {vdd}", "vhs hs 0 {vdd}", "vdp dp 0 {vdd}", "vdm dm 0 0",
         # Off unit stacks leave nodes held only by leakage: a 100 MOhm shunt at every node keeps Newton out of
         # gmin stepping and draws about 10 nA a node against the loop's milliamps. A point reached from the last
         # one settles anywhere within reltol, and the default let the pads move 0.04 Ohm from case to case.
         ".options rshunt=1e8 reltol=1e-5"]
    L += dcpath.sources(states, at)
    for side in ("p", "m"):
        gpu = " ".join(f"gu{side}{k}" for k in range(PU_BITS + 1))
        gpd = " ".join(f"gd{side}{k}" for k in range(PD_BITS + 1))
        L.append(f"xpre{side} d{side} {pins} hs {gpu} {gpd} vdd 0 predrv")
        L.append(f"xdrv{side} {gpu} {gpd} vs tx{side} 0 slvs_drv")
    L += [f"rload txp txm {RLOAD_OHM:g}", ".control", dcpath.sweep(at),
          f"wrdata {LOOP_FILE} " + " ".join(LOOP_VECTORS), ".endc", ".end", ""]
    return "\n".join(L), at


def measure_loops(d, cases):
    """{(vs_mv, pu, pd): (rpu, rpd)} for every distinct case, in one ngspice run. The Vs and codes of each point
    are read back and must be the case's."""
    cases = sorted(set(cases))
    deck, at = loop_deck(cases)
    path = sr.run_for_file(deck, "driver_loop", LOOP_FILE, d)
    try:
        index, cols = sr.wrdata(path, len(LOOP_VECTORS))
    except (OSError, ValueError) as e:
        raise sr.SimError(f"{path}: unreadable sweep ({e})") from e
    got = dict(zip(LOOP_VECTORS, dcpath.pick(index, cols, at, path)))
    v = sr.vdd()
    pu = sum(np.round(got[f"v(pu{k})"] / v).astype(int) << k for k in range(PU_BITS))
    pd = sum(np.round(got[f"v(pd{k})"] / v).astype(int) << k for k in range(PD_BITS))
    out = {}
    for n, case in enumerate(cases):
        if abs(got["v(vs)"][n] - case[0] / 1000) > 1e-7 or pu[n] != case[1] or pd[n] != case[2]:
            raise sr.SimError(f"{path}: point {n} does not hold case {case}")
        out[case] = loop_ohms(case[0] / 1000, got["v(txp)"][n], got["v(txm)"][n])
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
