import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches"))
import drvsize  # noqa: E402
import spicerun as sr  # noqa: E402

CASES = os.path.join(HERE, "..", "cases")
SOURCE = os.path.join(CASES, "drvsize_source.spice")
NETLIST = os.path.join(CASES, "drvsize_netlist.spice")


def netlist_text():
    return open(NETLIST).read()


def count(text):
    return drvsize.count(text, drvsize.marked_wire_loads(SOURCE), drvsize.source_elements(SOURCE))


# KNOWN COUNT

def test_case_netlist_counts_fingers_and_copies():
    devices, wires, parasitics, kinds = drvsize.measure(NETLIST, SOURCE)
    assert devices == 14            # 2 x 3 + 4 + 1 + 2 + 1, the other cell's 50 left out
    assert wires == 2 and parasitics == 0
    assert kinds == {"sg13_lv_nmos": 10, "sg13_lv_pmos": 1, "rppd": 2, "cap_cmim": 1}


def test_marks_inline_and_on_the_line_above():
    assert drvsize.marked_wire_loads(SOURCE) == {"cw1", "cw2"}


def test_multiplier_and_fingers_multiply():
    text = netlist_text().replace("ng=2 m=3", "ng=3 m=2 ")
    assert count(text)[0] == 14
    text = netlist_text().replace("ng=2 m=3", "ng=1 m=3")
    assert count(text)[0] == 11


def test_inline_comment_is_not_a_parameter():
    text = netlist_text().replace("XPB x g2 vss vss sg13_lv_pmos w=2u l=0.13u",
                                  "XPB x g2 vss vss sg13_lv_pmos w=2u l=0.13u $ m=8")
    assert count(text)[0] == 14


# REJECTED NETLISTS

@pytest.mark.parametrize("old, new", [
    ("CW2 pad vss 15f", "CW2 pad vss 15f\nCX x vss 3f"),              # capacitor not marked in the source
    ("CW2 pad vss 15f", "CW2 pad vss 15f\nRW pad vss 1k"),            # an ideal resistor
    ("CW2 pad vss 15f", "CW2 pad vss 15f\nRfloat0 pad 0 1k"),        # a float tie too small to be one
    ("XPB x g2 vss vss sg13_lv_pmos", "XPB x g2 vss vss inverter"),   # a sub-block, not a kit device
    ("m=4", "m={units}"),                                           # a parameter that is not a plain number
    ("m=4", "m=2.5"),                                               # not a whole count
    ("m=4", "m=0"),
    ("XPB x g2", ".param q=1\nXPB x g2"),                          # a control line inside the cell
    (".ends slvs_drv", ""),                                         # no end
    (".subckt slvs_drv", ".subckt slvs_drv_old"),                   # no such cell
])
def test_garbled_netlist_fails(old, new):
    text = netlist_text()
    assert old in text
    with pytest.raises(sr.SimError):
        count(text.replace(old, new, 1))


def test_extracted_netlist_counts_devices_not_parasitics():
    # as Magic's extraction writes it: Cw coupling capacitors and a tie of a floating net, none in the source
    text = netlist_text().replace("CW1", "Cw7").replace("CW2", "Cw8")
    text = text.replace(".ends slvs_drv", "Cw9 g2 x 0.3f\nRfloat0 net_n1 0 1e15\n.ends slvs_drv")
    devices, wires, parasitics, _ = count(text)
    assert (devices, wires, parasitics) == (14, 0, 3)


def test_unmarked_capacitor_of_the_source_fails():
    # a Cw-named capacitor the source holds without the wire-load mark is the designer's, not the extraction's
    own = drvsize.source_elements(SOURCE) | {"cw3"}
    text = netlist_text().replace(".ends slvs_drv", "CW3 x vss 5f\n.ends slvs_drv")
    with pytest.raises(sr.SimError):
        drvsize.count(text, drvsize.marked_wire_loads(SOURCE), own)


def test_cell_defined_twice_fails():
    text = netlist_text()
    cell = text[text.index(".subckt slvs_drv"):]
    with pytest.raises(sr.SimError):
        count(text + cell)


def test_continuation_with_nothing_before_fails():
    with pytest.raises(sr.SimError):
        drvsize.logical_lines("+ w=1u\n")


def test_empty_cell_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt slvs_drv a vss\n.ends slvs_drv\n")
    with pytest.raises(sr.SimError):
        drvsize.measure(str(empty), SOURCE)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(sr.SimError):
        drvsize.measure(str(tmp_path / "none.spice"), SOURCE)
    with pytest.raises(sr.SimError):
        drvsize.measure(NETLIST, str(tmp_path / "none.spice"))


def test_main_needs_the_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(sr.SimError):
        drvsize.main()
