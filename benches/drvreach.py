import json
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import drvcodes as dc  # noqa: E402
import spicerun as sr  # noqa: E402


# The kit's rppd current limit per um of width, as its rppd PCell computes Imax (KLayout PCell technology
# parameters of SG13G2, rppdG2_ipspec in A/m)
KIT_TECH = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
KIT_RPPD_KEY = "rppdG2_ipspec"

# The predriver is not a cell of signoff/slvs_drv.toml (it has no layout), so the bench includes its schematic
PREDRIVER = os.path.join("spice", "predrv.spice")


# DECK

def with_predriver(deck, netlist, predriver):
    """drvcodes' deck with predrv's schematic included right after the cells that signoff lists (NETLIST), so that
    its own instance xpre drives the extracted driver's gates."""
    lines = deck.split("\n")
    if sum(line.lower().startswith("xpre ") for line in lines) != 1:
        raise sr.SimError("drvreach: expected one predriver instance xpre in the drvcodes deck")
    found = [i for i, line in enumerate(lines) if line == f".include {netlist}"]
    if len(found) != 1:
        raise sr.SimError(f"drvreach: expected one include of {netlist} in the drvcodes deck, found {len(found)}")
    return "\n".join(lines[:found[0] + 1] + [f".include {predriver}"] + lines[found[0] + 1:])


def sweep(runs, name):
    """drvcodes' DC sweep of predrv's schematic and the extracted driver."""
    def deck(r):
        text, where = dc._deck(r)
        return with_predriver(text, sr.env("SIGNOFF_NETLIST"), os.path.join(sr.ROOT, PREDRIVER)), where

    return dc._sweep(runs, name, make_deck=deck)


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


# SERIES RESISTOR

def rppd_widths_um(netlist_text, cell="slvs_drv"):
    """Widths (um) of the rppd devices inside CELL of a netlist; none fails."""
    body = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise sr.SimError(f"drvreach: no .subckt {cell} in the netlist")
    widths = []
    for line in body.group(1).splitlines():
        f = line.split()
        if f and f[0][:1].lower() == "x" and "rppd" in [t.lower() for t in f if "=" not in t]:
            w = [t.split("=", 1)[1] for t in f if t.lower().startswith("w=")]
            if len(w) != 1 or not re.fullmatch(r"[0-9.]+u", w[0]):
                raise sr.SimError(f"drvreach: rppd without a plain width in um: {line.strip()}")
            widths.append(float(w[0][:-1]))
    if not widths:
        raise sr.SimError(f"drvreach: no rppd in {cell}")
    return widths


def kit_rppd_limit_ma_per_um(pdk_root):
    """The kit's rppd current limit in mA per um of width, from its PCell technology parameters."""
    path = os.path.join(pdk_root, KIT_TECH)
    try:
        value = json.load(open(path))["techParams"][KIT_RPPD_KEY]
        return float(value) * 1e3 / 1e6
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise sr.SimError(f"drvreach: the kit's rppd current limit cannot be read from {path} ({e})") from None


def rppd_density(rows, width_um):
    """Worst current per um of the series rppd over the Vs codes, mA/um: the pull-up at its best code with the pad
    at 3/4 Vs carries (Vs - pad) / R."""
    worst = 0.0
    for w in rows:
        vs = dc.vs_of_code(w["vs_code"])
        current = (1 - dc.PAD_SHARE["pu"]) * vs / float(w["rpu_ohm"])
        if not (math.isfinite(current) and current > 0):
            raise sr.SimError(f"drvreach: no pull-up current at Vs code {w['vs_code']}")
        worst = max(worst, current * 1e3 / width_um)
    return worst


def _cli():
    points = sweep([("pu", 0, 0, dc.VS_CODES - 1), ("pd", 0, 0, dc.VS_CODES - 1)], "drvreach")
    rows = best_codes(points)
    err, kind, vc = reach_error(rows)
    print(f"# drvreach, corner {sr.corner()}: codes nearest 50 Ohm at every Vs code, each half searched alone, "
          "gates from predrv's schematic")
    print("# vs_code    pu  rpu_ohm   pd  rpd_ohm")
    for w in rows:
        print(f"# {w['vs_code']:7d}  {w['pu']:4d}  {w['rpu_ohm']:7.3f}  {w['pd']:3d}  {w['rpd_ohm']:7.3f}")
    print(f"# worst: {kind} at Vs code {vc}")
    widths = rppd_widths_um(open(sr.env("SIGNOFF_NETLIST")).read())
    if len(widths) != 1:
        raise sr.SimError(f"drvreach: expected one series rppd, found {len(widths)}")
    limit = kit_rppd_limit_ma_per_um(sr.env("PDK_ROOT"))
    print(f"# series rppd {widths[0]:g} um wide; the kit's limit {limit:g} mA/um ({KIT_RPPD_KEY})")
    sys.stdout.flush()
    sr.figure("err_ohm", err, "{:.3f}")
    sr.figure("rppd_ma_per_um", rppd_density(rows, widths[0]), "{:.4f}")
    sr.figure("rppd_limit_ma_per_um", limit, "{:.4f}")


if __name__ == "__main__":
    sr.main(_cli)
