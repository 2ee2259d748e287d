"""Driver code search by DC simulation of the real predrv + slvs_drv at the bench's corner.

Pull-up: d = 1, pad forced to 3/4 Vs, R = (Vs - Vpad) / I.  Pull-down: d = 0, pad forced to 1/4 Vs, R = Vpad / I.
I is the pad current, so R holds the transistors, the series rppd and the x-node wiring, as the lane sees them.
Every code is swept in one ngspice run: a DC sweep of a code source whose bits drive the predriver's enable pins
through behavioural sources of the bench, nested in a sweep of the Vs code, so the real gating sets the gates.
The code nearest 50 Ohm is chosen, as the calibration's round-to-nearest SAR does. A sweep that does not bracket 50 Ohm (code 0 below it or the top code above it) raises SimError.

Runs inside a signoff command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST with cells predrv and slvs_drv, SIGNOFF_DIR).

API:  find_codes(vs_volts, pd_trim_vs=None) -> dict(pu=, pd=, rpu_ohm=, rpd_ohm=)
      code_table() -> 32 rows, one a Vs code (pull-down trimmed once at code 12, pull-up per code)
CLI:  python3 benches/drvcodes.py --vs 0.3984     prints pu, pd, rpu_ohm, rpd_ohm
      python3 benches/drvcodes.py --table         prints the table as '#' lines, then pu_margin_lsb,
                                                  pd_margin_lsb, rpu_worst_err_ohm, rpd_worst_err_ohm,
                                                  rpu_half_lsb_ohm, rpd_half_lsb_ohm (quantisation bounds)
A full table (3072 operating points) takes about 4 CPU-minutes a corner; find_codes about 10 s.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402

VS0 = 0.050          # Vs at code 0 (V)
VS_LSB = 0.012903    # Vs step (V)
VS_CODES = 32
PD_TRIM_CODE = 12    # architecture: the pull-down is trimmed once, at Vs code 12 (205 mV, R2)
PU_BITS, PD_BITS = 6, 5
PU_TOP, PD_TOP = 2 ** PU_BITS - 1, 2 ** PD_BITS - 1
TARGET = 50.0


def vs_of_code(code):
    return VS0 + VS_LSB * code


def _deck(runs):
    """A deck of DC sweeps over a code-weighted source. vcode (0..top) sets the predriver's enable pins through
    bit-weighted behavioural sources; vvsc (Vs code, 0..31) sets Vs; the pad is forced to kpad x Vs through the
    ammeter vmeas. RUNS: list of (kind, tag, vsc_lo, vsc_hi) with kind 'pu' (d = 1, kpad 3/4, codes 0..63) or 'pd'
    (d = 0, kpad 1/4, codes 0..31); a run sweeps every code at each Vs code from vsc_lo to vsc_hi. Vs codes may be
    fractional (any Vs in volts maps to one)."""
    v = sr.vdd()
    pins_pu = " ".join(f"en_pu{k}" for k in range(PU_BITS))
    pins_pd = " ".join(f"en_pd{k}" for k in range(PD_BITS))
    gpu = " ".join(f"gpu{k}" for k in range(PU_BITS + 1))
    gpd = " ".join(f"gpd{k}" for k in range(PD_BITS + 1))
    lines = [
        "* drvcodes: DC code sweep of predrv + slvs_drv",
        sr.includes(),
        "vsup vdd 0 {vdd}",
        "vhs hs 0 {vdd}",
        "vd d 0 {vdd}",
        "vcode code 0 0",
        "vvsc vsc 0 0",
        "vkpad kpad 0 0.75",
        f"bvs vs 0 v = {VS0} + {VS_LSB} * v(vsc)",
        "bpad padf 0 v = v(kpad) * v(vs)",
        "vmeas pad padf 0",
    ]
    # bit k of the code: floor(code / 2^k) mod 2, code an integer-valued DC sweep (0.25 guards the rounding)
    for k in range(PU_BITS):
        lines.append(f"be_pu{k} en_pu{k} 0 v = {v} * (floor(v(code) / {2 ** k} + 0.25 / {2 ** k})"
                     f" - 2 * floor(v(code) / {2 ** (k + 1)} + 0.25 / {2 ** (k + 1)}))")
    for k in range(PD_BITS):
        lines.append(f"be_pd{k} en_pd{k} 0 v = v(en_pu{k})")
    lines += [
        f"xpre d {pins_pu} {pins_pd} hs {gpu} {gpd} vdd 0 predrv",
        f"xdrv {gpu} {gpd} vs pad 0 slvs_drv",
        ".control",
    ]
    files = []
    for kind, tag, lo, hi in runs:
        up = kind == "pu"
        top = PU_TOP if up else PD_TOP
        lines += [f"alter vd = {v if up else 0.0}", f"alter vkpad = {0.75 if up else 0.25}"]
        if lo == hi:
            lines += [f"alter vvsc = {lo:.9g}", f"dc vcode 0 {top} 1"]
        else:
            lines.append(f"dc vcode 0 {top} 1 vvsc {lo:.9g} {hi:.9g} 1")
        f = f"{kind}{tag}.dat"
        lines.append(f"wrdata {f} v(code) v(vs) v(pad) i(vmeas)")
        files.append((kind, tag, lo, hi, top, f))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), files


def _sweep(runs, name):
    """Run the sweeps in one ngspice run; return {(kind, tag, vs_code, code): (vs, ohms)}."""
    deck, files = _deck(runs)
    d = sr.workdir()
    for *_, f in files:
        if os.path.exists(os.path.join(d, f)):
            os.remove(os.path.join(d, f))
    sr.run(deck, name, d=d)
    res = {}
    for kind, tag, lo, hi, top, f in files:
        _, (code, vs, vpad, ip) = sr.wrdata(os.path.join(d, f), 4)
        nvs = int(round(hi - lo)) + 1
        if len(code) != nvs * (top + 1):
            raise sr.SimError(f"{name}: {f} holds {len(code)} points, expected {nvs * (top + 1)}")
        for j in range(len(code)):
            c, vsc = int(round(code[j])), lo + j // (top + 1)
            if c != j % (top + 1) or abs(vs[j] - (VS0 + VS_LSB * vsc)) > 1e-6:
                raise sr.SimError(f"{name}: {f} point {j} is code {code[j]} at Vs {vs[j]}, out of sweep order")
            if kind == "pu":
                if ip[j] <= 0:
                    raise sr.SimError(f"{name}: pull-up code {c} at Vs {vs[j]:.4f} V sources no pad current")
                r = (vs[j] - vpad[j]) / ip[j]
            else:
                if ip[j] >= 0:
                    raise sr.SimError(f"{name}: pull-down code {c} at Vs {vs[j]:.4f} V sinks no pad current")
                r = vpad[j] / (-ip[j])
            res[(kind, tag, vsc, c)] = (vs[j], r)
    return res


def _nearest(kind, vs, rs, top):
    """Code nearest 50 Ohm from R[code] (code 0..top); 50 Ohm must lie between code 0 and the top code."""
    if not (rs[0] >= TARGET >= rs[top]):
        raise sr.SimError(f"{kind} at Vs = {vs * 1e3:.1f} mV: no code reaches {TARGET:g} Ohm "
                          f"(code 0: {rs[0]:.2f} Ohm, code {top}: {rs[top]:.2f} Ohm)")
    nonmono = [c for c in range(top) if rs[c + 1] > rs[c]]
    if nonmono:
        print(f"drvcodes: {kind} at Vs = {vs * 1e3:.1f} mV not monotonic at codes {nonmono[:8]}",
              file=sys.stderr)
    best = min(range(top + 1), key=lambda c: abs(rs[c] - TARGET))
    return best, rs[best]


def _vsc_of(vs):
    return (vs - VS0) / VS_LSB


def find_codes(vs_volts, pd_trim_vs=None):
    """Codes nearest 50 Ohm at Vs = vs_volts. The pull-down code is searched at pd_trim_vs if given (the
    architecture trims it once at code 12), else at vs_volts; rpd_ohm is its resistance at vs_volts."""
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


def _half_step(rs):
    """Half the step between the two codes that bracket 50 Ohm: the most a round-to-nearest code can miss by."""
    for c in range(len(rs) - 1):
        if rs[c] >= TARGET >= rs[c + 1]:
            return (rs[c] - rs[c + 1]) / 2
    raise sr.SimError("no pair of codes brackets 50 Ohm")


def _cli():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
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
    print(f"# drvcodes table, corner {sr.corner()}: pull-down trimmed at Vs code {PD_TRIM_CODE} "
          f"(code {rows[0]['pd']}), pull-up nearest 50 Ohm per Vs code")
    print("# half_lsb: half the step between the two codes that bracket 50 Ohm at that Vs (quantisation bound)")
    print("# vs_code  vs_mV    pu  rpu_ohm  half_lsb   pd  rpd_ohm  pd_wanted  half_lsb")
    for w in rows:
        print(f"# {w['vs_code']:7d}  {w['vs_mv']:6.1f}  {w['pu']:4d}  {w['rpu_ohm']:7.3f}  {w['rpu_half_lsb_ohm']:8.3f}"
              f"  {w['pd']:3d}  {w['rpd_ohm']:7.3f}  {w['pd_wanted']:9d}  {w['rpd_half_lsb_ohm']:8.3f}")
    sys.stdout.flush()
    sr.figure("pu_margin_lsb", min(min(w["pu"], PU_TOP - w["pu"]) for w in rows), "{:d}")
    pd = rows[0]["pd"]
    sr.figure("pd_margin_lsb", min(pd, PD_TOP - pd), "{:d}")
    sr.figure("rpu_worst_err_ohm", max(abs(w["rpu_ohm"] - TARGET) for w in rows), "{:.3f}")
    sr.figure("rpd_worst_err_ohm", max(abs(w["rpd_ohm"] - TARGET) for w in rows), "{:.3f}")
    sr.figure("rpu_half_lsb_ohm", max(w["rpu_half_lsb_ohm"] for w in rows), "{:.3f}")
    sr.figure("rpd_half_lsb_ohm", rows[PD_TRIM_CODE]["rpd_half_lsb_ohm"], "{:.3f}")


if __name__ == "__main__":
    sr.main(_cli)
