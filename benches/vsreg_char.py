"""Vs regulator figures for the lane model: Vs at every code under the HS and CAL loads, and the settling time.

characterise(d) runs inside a signoff command bench whose cells include vsdac, vsamp and vspass, in folder d.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dcpath  # noqa: E402
import spicerun as sr  # noqa: E402
import vsstep  # noqa: E402

CODES = 32
SETTLE_CODES = (0, 27, 31)
T_REQUEST = 10e-9
T_STOP = 300e-9
RAMP_POINTS = 24             # sweep points from one code to the next
DC_FILE = "vsreg_char_dc.dat"
DC_VECTORS = ["v(vshs)", "v(vscal)"] + [f"v(c{b})" for b in range(5)]

REFERENCE = """VREFB rb 0 0.60
XRB rb rbs 0 rppd w=2u l=464.2u
VRBS rbs 0 0
VDDA vdda 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0
"""


def dc_path():
    """Every code in turn. In this order Vs moves by one LSB a step, which converges better than Gray order,
    where a step switches one bit but moves Vs by up to 16 LSB."""
    v = sr.vdd()
    codes = list(range(CODES))
    states = [{f"c{b}": v * ((code >> b) & 1) for b in range(5)} for code in codes]
    return states, codes


def dc_deck():
    """Two regulators on one code bus: hs with ld low and 200 Ohm (the driver loop), cal with ld and cal high and
    800 Ohm (the replica)."""
    states, _ = dc_path()
    at = dcpath.positions(states, {}, RAMP_POINTS)
    lines = [
        "* vsreg_char: Vs at every code, HS and CAL loads",
        sr.includes(["spice/vsreg.spice"]),
        REFERENCE,
        "FH 0 ih VRBS 1",
        "FC 0 ic VRBS 1",
    ]
    lines += dcpath.sources(states, at)
    lines += [
        "XHS ih c0 c1 c2 c3 c4 hi lo lo vshs vdda 0 vsreg",
        "RHS vshs 0 200",
        "XCAL ic c0 c1 c2 c3 c4 hi hi hi vscal vdda 0 vsreg",
        "RCAL vscal 0 800",
        ".control",
        "set num_threads=1",
        dcpath.sweep(at),
        f"wrdata {DC_FILE} " + " ".join(DC_VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", at


def dc_tables(index, columns, at, vdd):
    """Vs (mV) under the HS and CAL loads by code, from the sweep's vectors (DC_VECTORS); the code bus is read
    back and must follow the path."""
    got = dict(zip(DC_VECTORS, dcpath.pick(index, columns, at, DC_FILE)))
    codes = sum(np.round(got[f"v(c{b})"] / vdd).astype(int) << b for b in range(5))
    _, path_codes = dc_path()
    if list(codes) != path_codes:
        raise sr.SimError(f"{DC_FILE}: the code bus does not follow the sweep")
    order = np.argsort(codes)
    vs_hs = [float(x) * 1e3 for x in got["v(vshs)"][order]]
    vs_cal = [float(x) * 1e3 for x in got["v(vscal)"][order]]
    top = vdd * 1e3
    if not all(0 < x < top for x in vs_hs + vs_cal):
        raise sr.SimError(f"{DC_FILE}: a Vs outside 0..vdd, an operating point that did not solve")
    return vs_hs, vs_cal


def step_deck():
    """Codes 0, 27 and 31 from 0 V: en and ld rise at T_REQUEST, the dummy is the only load."""
    tr = 83e-12
    lines = [
        "* vsreg_char: settling from 0 V under the dummy",
        sr.includes(["spice/vsreg.spice"]),
        REFERENCE,
        f"VEN en 0 PWL(0 0 {T_REQUEST} 0 {T_REQUEST + tr} {{vdd}})",
    ]
    nodes = []
    for code in SETTLE_CODES:
        bits = " ".join("hi" if (code >> b) & 1 else "lo" for b in range(5))
        lines.append(f"F{code} 0 i{code} VRBS 1")
        lines.append(f"X{code} i{code} {bits} en en lo vs{code} vdda 0 vsreg")
        nodes.append(f"vs{code}")
    lines += [
        ".ic " + " ".join(f"v({n})=0" for n in nodes),
        f".tran 0.05n {T_STOP} 0 0.5n",
        ".control",
        "set num_threads=1",
        "run",
        "linearize",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata vsreg_char_step.dat " + " ".join(f"v({n})" for n in nodes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def characterise(d):
    deck, at = dc_deck()
    path = sr.run_for_file(deck, "vsreg_char_dc", DC_FILE, d)
    index, columns = sr.wrdata(path, len(DC_VECTORS))
    vs_hs, vs_cal = dc_tables(index, columns, at, sr.vdd())

    sr.run(step_deck(), "vsreg_char_step", d)
    names, cols = vsstep.read_table(os.path.join(d, "vsreg_char_step.dat"))
    settle = 0.0
    for code in SETTLE_CODES:
        name = f"v(vs{code})"
        if name not in names:
            raise sr.SimError(f"vsreg_char_step.dat lacks {name}")
        v = cols[names.index(name)]
        settle = max(settle, vsstep.settle_time(cols[0], v, T_REQUEST, T_STOP, float(v[-1])))
    return dict(vs_hs_mv=vs_hs, vs_cal_mv=vs_cal, settle_ns=settle * 1e9)


def main():
    d = sr.workdir()
    result = characterise(d)
    for code in SETTLE_CODES:
        sr.figure(f"vs_hs{code}_mv", result["vs_hs_mv"][code])
        sr.figure(f"vs_cal{code}_mv", result["vs_cal_mv"][code])
    sr.figure("cal_hs_worst_mv", max(abs(a - b) for a, b in zip(result["vs_hs_mv"], result["vs_cal_mv"])))
    sr.figure("settle_ns", result["settle_ns"])


if __name__ == "__main__":
    sr.main(main)
