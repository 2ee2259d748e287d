import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dcpath  # noqa: E402
import spicerun as sr  # noqa: E402

VS0 = 0.050          # Vs at code 0 (V)
VS_LSB = 0.012903    # Vs step (V)
VS_CODES = 32
PD_TRIM_CODE = 12    # the pull-down is trimmed once, at Vs code 12 (205 mV, design review R2)
PU_BITS, PD_BITS = 6, 5
PU_TOP, PD_TOP = 2 ** PU_BITS - 1, 2 ** PD_BITS - 1
TARGET = 50.0
SWEEP_FILE = "drvcodes.dat"
PAD_SHARE = {"pu": 0.75, "pd": 0.25}   # the pad sits at 3/4 Vs (d = 1) or 1/4 Vs (d = 0) into the 100 Ohm load


def vs_of_code(code):
    return VS0 + VS_LSB * code


def _vsc_of(vs):
    return (vs - VS0) / VS_LSB


# DECK

def _path(runs):
    """Bench states of every run in one path, with (run, Vs code, code) for each. A run visits the codes in Gray
    order and its Vs codes forward and back in turn, so each step moves the code by one bit or Vs by one code."""
    v = sr.vdd()
    states, where = [], []
    for n, (kind, tag, lo, hi) in enumerate(runs):
        up = kind == "pu"
        vscs = [lo + j for j in range(int(round(hi - lo)) + 1)]
        for i, code in enumerate(dcpath.gray_codes(PU_BITS if up else PD_BITS)):
            for vsc in vscs if i % 2 == 0 else vscs[::-1]:
                s = {"d": v if up else 0.0, "kpad": PAD_SHARE[kind], "vsc": vsc}
                s.update({f"en_pu{k}": v * ((code >> k) & 1) for k in range(PU_BITS)})
                states.append(s)
                where.append((n, vsc, code))
    return states, where


def _deck(runs):
    """One DC sweep along the path of all RUNS: list of (kind, tag, vsc_lo, vsc_hi) with kind 'pu' (d = 1, pad at
    3/4 Vs, codes 0..63) or 'pd' (d = 0, pad at 1/4 Vs, codes 0..31); a run takes every code at each Vs code from
    vsc_lo to vsc_hi. Vs codes may be fractional (any Vs in volts maps to one). The pad is forced through the
    ammeter vmeas, and the pull-down enables follow the pull-up's low bits."""
    pins_pu = " ".join(f"en_pu{k}" for k in range(PU_BITS))
    pins_pd = " ".join(f"en_pd{k}" for k in range(PD_BITS))
    gpu = " ".join(f"gpu{k}" for k in range(PU_BITS + 1))
    gpd = " ".join(f"gpd{k}" for k in range(PD_BITS + 1))
    states, where = _path(runs)
    at = dcpath.positions(states, {}, 1)
    lines = [
        "* drvcodes: DC code sweep of predrv + slvs_drv",
        sr.includes(),
        "vsup vdd 0 {vdd}",
        "vhs hs 0 {vdd}",
        f"bvs vs 0 v = {VS0} + {VS_LSB} * v(vsc)",
        "bpad padf 0 v = v(kpad) * v(vs)",
        "vmeas pad padf 0",
        # Off unit stacks leave nodes held only by leakage, and Newton falls back on gmin stepping there. A
        # 100 MOhm shunt at every node avoids it and draws about 10 nA a node against the pad's milliamps.
        ".options rshunt=1e8",
    ]
    lines += dcpath.sources(states, at)
    lines += [f"be_pd{k} en_pd{k} 0 v = v(en_pu{k})" for k in range(PD_BITS)]
    lines += [
        f"xpre d {pins_pu} {pins_pd} hs {gpu} {gpd} vdd 0 predrv",
        f"xdrv {gpu} {gpd} vs pad 0 slvs_drv",
        ".control",
        dcpath.sweep(at),
        f"wrdata {SWEEP_FILE} v(vs) v(pad) i(vmeas) " + " ".join(f"v(en_pu{k})" for k in range(PU_BITS)),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), (at, where)


# SWEEP RESULTS

def resistance(kind, vs, vpad, ipad, where):
    """Driver resistance from the forced pad: pull-up (Vs - Vpad) / I, pull-down Vpad / -I.

    I is the pad current through vmeas (positive out of the driver), so R holds the transistors, the series rppd
    and the x-node wiring as the lane sees them.
    """
    if kind == "pu":
        if ipad <= 0:
            raise sr.SimError(f"{where}: pull-up sources no pad current")
        return (vs - vpad) / ipad
    if ipad >= 0:
        raise sr.SimError(f"{where}: pull-down sinks no pad current")
    return vpad / -ipad


def sweep_points(kind, lo, hi, top, columns, where):
    """{(vs_code, code): (vs, ohms)} from one sweep's wrdata columns (code, vs, pad, pad current).

    The points must come in sweep order, every code at each Vs code from lo to hi, or the file is rejected.
    """
    code, vs, vpad, ipad = (np.asarray(c, dtype=float) for c in columns)
    nvs = int(round(hi - lo)) + 1
    n = nvs * (top + 1)
    if not (len(code) == len(vs) == len(vpad) == len(ipad) == n):
        raise sr.SimError(f"{where} holds {len(code)} points, expected {n}")
    if not all(np.all(np.isfinite(c)) for c in (code, vs, vpad, ipad)):
        raise sr.SimError(f"{where} holds a value that is not finite")

    out = {}
    for j in range(n):
        c, vsc = int(round(code[j])), lo + j // (top + 1)
        if c != j % (top + 1) or abs(vs[j] - vs_of_code(vsc)) > 1e-6:
            raise sr.SimError(f"{where} point {j} is code {code[j]} at Vs {vs[j]}, out of sweep order")
        r = resistance(kind, vs[j], vpad[j], ipad[j], f"{where}: code {c} at Vs {vs[j]:.4f} V")
        out[(vsc, c)] = (vs[j], r)
    return out


def _sweep(runs, name, make_deck=None):
    """Run the path in one ngspice run; return {(kind, tag, vs_code, code): (vs, ohms)}. make_deck(runs) may
    stand in for the deck of predrv and slvs_drv, with the same path and vectors."""
    deck, (at, where) = (make_deck or _deck)(runs)
    path = sr.run_for_file(deck, name, SWEEP_FILE)
    index, columns = sr.wrdata(path, 3 + PU_BITS)
    vs, vpad, ipad, *bits = dcpath.pick(index, columns, at, f"{name}: {SWEEP_FILE}")
    code = sum(np.round(b / sr.vdd()).astype(int) << k for k, b in enumerate(bits))
    res = {}
    for n, (kind, tag, lo, hi) in enumerate(runs):
        top = PU_TOP if kind == "pu" else PD_TOP
        row = {(vsc, c): j for j, (m, vsc, c) in enumerate(where) if m == n}
        order = [row[(lo + j, c)] for j in range(int(round(hi - lo)) + 1) for c in range(top + 1)]
        cols = [x[order] for x in (code, vs, vpad, ipad)]
        for (vsc, c), point in sweep_points(kind, lo, hi, top, cols, f"{name}: {kind}{tag}").items():
            res[(kind, tag, vsc, c)] = point
    return res


# CODE CHOICE

def _nearest(kind, vs, rs, top):
    """Code nearest 50 Ohm from R[code] (code 0..top); 50 Ohm must lie between code 0 and the top code."""
    if not (rs[0] >= TARGET >= rs[top]):
        raise sr.SimError(f"{kind} at Vs = {vs * 1e3:.1f} mV: no code reaches {TARGET:g} Ohm "
                          f"(code 0: {rs[0]:.2f} Ohm, code {top}: {rs[top]:.2f} Ohm)")
    nonmono = [c for c in range(top) if rs[c + 1] > rs[c]]
    if nonmono:
        print(f"drvcodes: {kind} at Vs = {vs * 1e3:.1f} mV not monotonic at codes {nonmono[:8]}",
              file=sys.stderr)

    # round to nearest, as the calibration's final half-unit decision does
    best = min(range(top + 1), key=lambda c: abs(rs[c] - TARGET))
    return best, rs[best]


def _half_step(rs):
    """Half the step between the two codes that bracket 50 Ohm: the most a round-to-nearest code can miss by."""
    for c in range(len(rs) - 1):
        if rs[c] >= TARGET >= rs[c + 1]:
            return (rs[c] - rs[c + 1]) / 2
    raise sr.SimError("no pair of codes brackets 50 Ohm")


def find_codes(vs_volts, pd_trim_vs=None):
    """Codes nearest 50 Ohm at Vs = vs_volts, as dict(pu, pd, rpu_ohm, rpd_ohm).

    The pull-down code is searched at pd_trim_vs if given (trimmed once, at Vs code 12), else at vs_volts; rpd_ohm
    is its resistance at vs_volts.
    """
    vs = float(vs_volts)
    if not (0.0 < vs < 1.0):
        raise sr.SimError(f"Vs = {vs} V is outside the driver's range")
    vpd = vs if pd_trim_vs is None else float(pd_trim_vs)
    a, b = _vsc_of(vs), _vsc_of(vpd)
    runs = [("pu", 0, a, a), ("pd", 0, b, b)]
    if pd_trim_vs is not None:
        runs.append(("pd", 1, a, a))
    r = _sweep(runs, f"drvcodes_{vs * 1e4:.0f}")

    pu, rpu = _nearest("pull-up", vs, [r[("pu", 0, a, c)][1] for c in range(PU_TOP + 1)], PU_TOP)
    pd, rpd = _nearest("pull-down", vpd, [r[("pd", 0, b, c)][1] for c in range(PD_TOP + 1)], PD_TOP)
    if pd_trim_vs is not None:
        rpd = r[("pd", 1, a, pd)][1]
    return dict(pu=pu, pd=pd, rpu_ohm=rpu, rpd_ohm=rpd)


# CODE TABLE

def code_table():
    """One ngspice run over every Vs code: the pull-up code nearest 50 Ohm per code, the pull-down code trimmed at
    code 12 and held, and the pull-down code each Vs code would want (for the margin report)."""
    r = _sweep([("pu", 0, 0, VS_CODES - 1), ("pd", 0, 0, VS_CODES - 1)], "drvcodes_table")
    pd_trim, _ = _nearest("pull-down", vs_of_code(PD_TRIM_CODE),
                          [r[("pd", 0, PD_TRIM_CODE, c)][1] for c in range(PD_TOP + 1)], PD_TOP)
    rows = []
    for vc in range(VS_CODES):
        vs = vs_of_code(vc)
        rp = [r[("pu", 0, vc, c)][1] for c in range(PU_TOP + 1)]
        rd = [r[("pd", 0, vc, c)][1] for c in range(PD_TOP + 1)]
        pu, rpu = _nearest("pull-up", vs, rp, PU_TOP)
        pdn, _ = _nearest("pull-down", vs, rd, PD_TOP)
        rows.append(dict(vs_code=vc, vs_mv=vs * 1e3, pu=pu, rpu_ohm=rpu, rpu_half_lsb_ohm=_half_step(rp),
                         pd=pd_trim, rpd_ohm=rd[pd_trim], pd_wanted=pdn, rpd_half_lsb_ohm=_half_step(rd)))
    return rows


def table_figures(rows):
    """Margins from the rails, worst distances from 50 Ohm and quantisation bounds over a code table."""
    if len(rows) != VS_CODES or [w["vs_code"] for w in rows] != list(range(VS_CODES)):
        raise sr.SimError(f"the code table must hold Vs codes 0..{VS_CODES - 1} in order")
    if len({w["pd"] for w in rows}) != 1:
        raise sr.SimError("the pull-down code is not held over the Vs codes")
    pd = rows[0]["pd"]
    return {
        "pu_margin_lsb": min(min(w["pu"], PU_TOP - w["pu"]) for w in rows),
        "pd_margin_lsb": min(pd, PD_TOP - pd),
        "rpu_worst_err_ohm": max(abs(w["rpu_ohm"] - TARGET) for w in rows),
        "rpd_worst_err_ohm": max(abs(w["rpd_ohm"] - TARGET) for w in rows),
        "rpu_half_lsb_ohm": max(w["rpu_half_lsb_ohm"] for w in rows),
        "rpd_half_lsb_ohm": rows[PD_TRIM_CODE]["rpd_half_lsb_ohm"],
    }


# COMMAND LINE

def _cli():
    ap = argparse.ArgumentParser(description="Driver codes nearest 50 Ohm by DC search of predrv and slvs_drv")
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--vs", type=float, help="Vs in volts")
    g.add_argument("--table", action="store_true", help="all 32 Vs codes")
    a = ap.parse_args()
    if a.vs is not None:
        c = find_codes(a.vs)
        sr.figure("pu", c["pu"], "{:d}")
        sr.figure("pd", c["pd"], "{:d}")
        sr.figure("rpu_ohm", c["rpu_ohm"], "{:.3f}")
        sr.figure("rpd_ohm", c["rpd_ohm"], "{:.3f}")
        return

    rows = code_table()
    figs = table_figures(rows)
    print(f"# drvcodes table, corner {sr.corner()}: pull-down trimmed at Vs code {PD_TRIM_CODE} "
          f"(code {rows[0]['pd']}), pull-up nearest 50 Ohm per Vs code")
    print("# half_lsb: half the step between the two codes that bracket 50 Ohm at that Vs (quantisation bound)")
    print("# vs_code  vs_mV    pu  rpu_ohm  half_lsb   pd  rpd_ohm  pd_wanted  half_lsb")
    for w in rows:
        print(f"# {w['vs_code']:7d}  {w['vs_mv']:6.1f}  {w['pu']:4d}  {w['rpu_ohm']:7.3f}  {w['rpu_half_lsb_ohm']:8.3f}"
              f"  {w['pd']:3d}  {w['rpd_ohm']:7.3f}  {w['pd_wanted']:9d}  {w['rpd_half_lsb_ohm']:8.3f}")
    sys.stdout.flush()
    for k in ("pu_margin_lsb", "pd_margin_lsb"):
        sr.figure(k, figs[k], "{:d}")
    for k in ("rpu_worst_err_ohm", "rpd_worst_err_ohm", "rpu_half_lsb_ohm", "rpd_half_lsb_ohm"):
        sr.figure(k, figs[k], "{:.3f}")


if __name__ == "__main__":
    sr.main(_cli)
