import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import drvcodes  # noqa: E402
import drvreach  # noqa: E402
import spicerun as sr  # noqa: E402


# SYNTHETIC SWEEP
# R = 50 Ohm * (c0 + 1) / (code + 1) + error: the code c0 is nearest 50 Ohm while |error| stays under half the
# step (2.1 Ohm at the pull-up's c0 = 10, 1.6 at the pull-down's c0 = 14).

def pd_centre(vc):
    return 14 if vc < 16 else 16


def points(pu_error=None, pd_error=None):
    pu_error, pd_error = pu_error or {}, pd_error or {}
    out = {}
    for vc in range(drvcodes.VS_CODES):
        vs = drvcodes.vs_of_code(vc)
        for c in range(drvcodes.PU_TOP + 1):
            out[("pu", 0, vc, c)] = (vs, 50.0 * 11 / (c + 1) + pu_error.get(vc, 0.0))
        for c in range(drvcodes.PD_TOP + 1):
            out[("pd", 0, vc, c)] = (vs, 50.0 * (pd_centre(vc) + 1) / (c + 1) + pd_error.get(vc, 0.0))
    return out


def test_best_codes_per_vs_code():
    rows = drvreach.best_codes(points())
    assert [w["pu"] for w in rows] == [10] * drvcodes.VS_CODES
    assert [w["pd"] for w in rows] == [pd_centre(vc) for vc in range(drvcodes.VS_CODES)]
    assert all(w["rpu_ohm"] == pytest.approx(50.0) for w in rows)


def test_worst_is_pull_down():
    rows = drvreach.best_codes(points(pu_error={5: 1.2}, pd_error={20: -1.5}))
    err, kind, vc = drvreach.reach_error(rows)
    assert err == pytest.approx(1.5)
    assert (kind, vc) == ("pd", 20)


def test_worst_is_pull_up():
    rows = drvreach.best_codes(points(pu_error={20: -1.5}, pd_error={5: 1.2}))
    err, kind, vc = drvreach.reach_error(rows)
    assert err == pytest.approx(1.5)
    assert (kind, vc) == ("pu", 20)


def test_error_above_half_step_moves_the_code():
    # +3 Ohm on every pull-up code at Vs code 7: code 11 (45.8 + 3) now beats code 10 (53)
    rows = drvreach.best_codes(points(pu_error={7: 3.0}))
    assert rows[7]["pu"] == 11
    err, kind, vc = drvreach.reach_error(rows)
    assert err == pytest.approx(50.0 - (50.0 * 11 / 12 + 3.0))
    assert (kind, vc) == ("pu", 7)


def test_missing_point_fails():
    table = points()
    del table[("pd", 0, 31, 17)]
    with pytest.raises(sr.SimError, match="no pd point"):
        drvreach.best_codes(table)


def test_value_not_finite_fails():
    table = points()
    table[("pu", 0, 3, 40)] = (drvcodes.vs_of_code(3), math.nan)
    with pytest.raises(sr.SimError, match="not finite"):
        drvreach.best_codes(table)


def test_out_of_range_fails():
    # every pull-up code above 50 Ohm at Vs code 9
    table = points(pu_error={9: 60.0})
    with pytest.raises(sr.SimError, match="no code reaches"):
        drvreach.best_codes(table)


def test_table_out_of_order_fails():
    rows = drvreach.best_codes(points())
    with pytest.raises(sr.SimError, match="in order"):
        drvreach.reach_error(rows[1:] + rows[:1])
    with pytest.raises(sr.SimError, match="in order"):
        drvreach.reach_error(rows[:-1])


def test_garbled_row_fails():
    rows = drvreach.best_codes(points())
    rows[4]["rpd_ohm"] = math.inf
    with pytest.raises(sr.SimError, match="not finite"):
        drvreach.reach_error(rows)


# DECK

DECK_WITH_PREDRIVER = "\n".join([
    "* drvcodes",
    ".include /run/header.spice",
    ".include /run/slvs_drv.spice",
    "vsup vdd 0 {vdd}",
    "xpre d en_pu0 en_pu1 en_pu2 en_pu3 en_pu4 en_pu5 en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 hs gpu0 gpu1 gpu2 gpu3 gpu4"
    " gpu5 gpu6 gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 vdd 0 predrv",
    "xdrv gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 vs pad 0 slvs_drv",
    ".end",
])


NETLIST = "/run/slvs_drv.spice"
PREDRIVER = "/root/spice/predrv.spice"


def test_predriver_included_after_the_cells():
    deck = drvreach.with_predriver(DECK_WITH_PREDRIVER, NETLIST, PREDRIVER)
    lines = deck.splitlines()
    assert lines.index(f".include {PREDRIVER}") == lines.index(f".include {NETLIST}") + 1
    assert len([line for line in lines if line.startswith("xpre ")]) == 1
    assert not any(line.startswith(("bgpu", "bgpd")) for line in lines)


def test_sweep_deck_holds_the_predriver(monkeypatch, tmp_path):
    netlist = tmp_path / "slvs_drv.spice"
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    decks = []

    def fake_sweep(runs, name, make_deck):
        decks.append(make_deck(runs)[0])
        return {}

    monkeypatch.setattr(drvcodes, "_sweep", fake_sweep)
    drvreach.sweep([("pu", 0, 0, 1), ("pd", 0, 0, 1)], "drvreach")
    lines = decks[0].splitlines()
    predriver = os.path.join(sr.ROOT, "spice", "predrv.spice")
    assert os.path.isfile(predriver)
    assert lines.index(f".include {predriver}") == lines.index(f".include {netlist}") + 1
    instances = [line.split() for line in lines if line.lower().startswith("xpre ")]
    assert len(instances) == 1 and instances[0][-1] == "predrv"
    gates = {f"gpu{k}" for k in range(drvcodes.PU_BITS + 1)} | {f"gpd{k}" for k in range(drvcodes.PD_BITS + 1)}
    assert gates <= set(instances[0])
    sources = [line.split() for line in lines if line[:1].lower() in "bve"]
    assert not any(len(f) > 1 and f[1] in gates for f in sources)


@pytest.mark.parametrize("old, new", [("xpre", "* xpre"), ("xdrv", "xpre")])
def test_deck_without_one_predriver_fails(old, new):
    deck = DECK_WITH_PREDRIVER.replace(old, new)
    with pytest.raises(sr.SimError, match="one predriver instance"):
        drvreach.with_predriver(deck, NETLIST, PREDRIVER)


def test_deck_without_the_cells_fails():
    deck = DECK_WITH_PREDRIVER.replace(f".include {NETLIST}", "")
    with pytest.raises(sr.SimError, match="found 0"):
        drvreach.with_predriver(deck, NETLIST, PREDRIVER)


# SERIES RESISTOR

EXTRACTED = """* slvs_drv
.subckt slvs_drv gpu0 vs pad vss
X0 vs gpu0 x vss sg13_lv_nmos l=0.13u w=6u
X40 x pad vss rppd l=0.5u w=5.7u
Cw0 x vss 1e-15
.ends slvs_drv
"""


def test_rppd_width_from_the_netlist():
    assert drvreach.rppd_widths_um(EXTRACTED) == [5.7]
    assert drvreach.rppd_widths_um(EXTRACTED.replace("X0 vs", "X1 x pad vss rppd l=0.5u w=2u\nX0 vs")) == [2.0, 5.7]


@pytest.mark.parametrize("old, new", [("w=5.7u", "w={wr}"), ("w=5.7u", ""), ("rppd", "rsil"),
                                      (".subckt slvs_drv", ".subckt other")])
def test_rppd_width_garbled_fails(old, new):
    with pytest.raises(sr.SimError):
        drvreach.rppd_widths_um(EXTRACTED.replace(old, new))


def test_kit_limit_read_from_the_pcell_parameters(tmp_path):
    path = tmp_path / drvreach.KIT_TECH
    path.parent.mkdir(parents=True)
    path.write_text('{"techParams": {"rppdG2_ipspec": "1.2e3", "rppd_rspec": "250.0"}}')
    assert drvreach.kit_rppd_limit_ma_per_um(str(tmp_path)) == pytest.approx(1.2)
    path.write_text('{"techParams": {"rppd_rspec": "250.0"}}')
    with pytest.raises(sr.SimError):
        drvreach.kit_rppd_limit_ma_per_um(str(tmp_path))
    with pytest.raises(sr.SimError):
        drvreach.kit_rppd_limit_ma_per_um(str(tmp_path / "none"))


def test_rppd_density_is_the_worst_vs_code():
    rows = drvreach.best_codes(points())
    # pull-up at its best code (10, exactly 50 Ohm) with the pad at 3/4 Vs: 2.25 mA at Vs code 31
    assert drvreach.rppd_density(rows, 5.7) == pytest.approx(0.25 * drvcodes.vs_of_code(31) / 50.0 * 1e3 / 5.7)
    low = [dict(w, rpu_ohm=4.0) if w["vs_code"] == 0 else w for w in rows]
    assert drvreach.rppd_density(low, 5.7) == pytest.approx(0.25 * drvcodes.vs_of_code(0) / 4.0 * 1e3 / 5.7)
    with pytest.raises(sr.SimError):
        drvreach.rppd_density([dict(rows[0], rpu_ohm=-1.0)] + rows[1:], 5.7)
