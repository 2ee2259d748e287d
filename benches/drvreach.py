import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import drvcodes as dc  # noqa: E402
import spicerun as sr  # noqa: E402


# DECK

def ideal_gates(deck):
    """drvcodes' deck with the predriver replaced by ideal gate sources that follow its logic (gpu[k] = d and
    en_pu[k], gpu6 = d, gpd[k] = not d and en_pd[k], gpd5 = not d). At DC a static CMOS predriver gives exactly
    0 or VDD, so only its leakage is left out."""
    lines = deck.split("\n")
    found = [i for i, line in enumerate(lines) if line.lower().startswith("xpre ")]
    if len(found) != 1:
        raise sr.SimError(f"drvreach: expected one predriver line in the drvcodes deck, found {len(found)}")
    gates = [f"bgpu{k} gpu{k} 0 v = v(d) * v(en_pu{k}) / {{vdd}}" for k in range(dc.PU_BITS)]
    gates.append(f"bgpu{dc.PU_BITS} gpu{dc.PU_BITS} 0 v = v(d)")
    gates += [f"bgpd{k} gpd{k} 0 v = ({{vdd}} - v(d)) * v(en_pd{k}) / {{vdd}}" for k in range(dc.PD_BITS)]
    gates.append(f"bgpd{dc.PD_BITS} gpd{dc.PD_BITS} 0 v = {{vdd}} - v(d)")
    return "\n".join(lines[:found[0]] + gates + lines[found[0] + 1:])


def sweep(runs, name):
    """drvcodes' DC sweep of the driver with ideal gate sources in place of the predriver."""
    deck_with_predriver = dc._deck

    def deck(r):
        text, where = deck_with_predriver(r)
        return ideal_gates(text), where

    dc._deck = deck
    try:
        return dc._sweep(runs, name)
    finally:
        dc._deck = deck_with_predriver


# CODES

def best_codes(points):
    """Code nearest 50 Ohm for the pull-up and the pull-down at every Vs code, each searched at its own Vs code.

    points is {(kind, tag, vs_code, code): (vs, ohms)} as drvcodes._sweep returns it, with tag 0.
    """
    rows = []
    for vc in range(dc.VS_CODES):
        row = {"vs_code": vc}
        for kind, top in (("pu", dc.PU_TOP), ("pd", dc.PD_TOP)):
            try:
                table = [points[(kind, 0, vc, c)] for c in range(top + 1)]
            except KeyError as missing:
                raise sr.SimError(f"drvreach: no {kind} point {missing.args[0]} in the sweep") from None
            ohms = [float(r) for _, r in table]
            if not all(math.isfinite(r) for r in ohms):
                raise sr.SimError(f"drvreach: {kind} at Vs code {vc} holds a value that is not finite")
            code, r = dc._nearest("pull-up" if kind == "pu" else "pull-down", table[0][0], ohms, top)
            row[kind], row[f"r{kind}_ohm"] = code, r
        rows.append(row)
    return rows


def reach_error(rows):
    """Worst |R(best code) - 50 Ohm| over the pull-up and the pull-down at every Vs code, with where it lies."""
    if [w.get("vs_code") for w in rows] != list(range(dc.VS_CODES)):
        raise sr.SimError(f"drvreach: the table must hold Vs codes 0..{dc.VS_CODES - 1} in order")
    worst = None
    for w in rows:
        for kind in ("pu", "pd"):
            err = abs(float(w[f"r{kind}_ohm"]) - dc.TARGET)
            if not math.isfinite(err):
                raise sr.SimError(f"drvreach: {kind} at Vs code {w['vs_code']} is not finite")
            if worst is None or err > worst[0]:
                worst = (err, kind, w["vs_code"])
    return worst


def _cli():
    points = sweep([("pu", 0, 0, dc.VS_CODES - 1), ("pd", 0, 0, dc.VS_CODES - 1)], "drvreach")
    rows = best_codes(points)
    err, kind, vc = reach_error(rows)
    print(f"# drvreach, corner {sr.corner()}: codes nearest 50 Ohm at every Vs code, each half searched alone, "
          "ideal gate sources")
    print("# vs_code    pu  rpu_ohm   pd  rpd_ohm")
    for w in rows:
        print(f"# {w['vs_code']:7d}  {w['pu']:4d}  {w['rpu_ohm']:7.3f}  {w['pd']:3d}  {w['rpd_ohm']:7.3f}")
    print(f"# worst: {kind} at Vs code {vc}")
    sys.stdout.flush()
    sr.figure("err_ohm", err, "{:.3f}")


if __name__ == "__main__":
    sr.main(_cli)
