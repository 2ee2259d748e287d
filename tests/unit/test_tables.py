import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "doc"))
import tables  # noqa: E402

CSV = """row,where,value,unit,netlist
eye_height,tt,269.76,mV,extracted
eye_height,ss,265.3,mV,extracted
eye_height,ff,274.31,mV,extracted
eye_width,tt,0.94,UI,extracted
eye_width,ss,0.925,UI,extracted
eye_width,ff,0.945,UI,extracted
cmp_offset,tt sample 1,-2.332,mV,schematic
cmp_offset,tt sample 2,0.58,mV,schematic
cmp_offset,tt sample 3,2.277,mV,schematic
"""

README = """| row (figure) | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| eye (eye_height, eye_width) | >= 160 | old | old | old | lane |
| offset (cmp_offset, project) | +-6 mV | old | | | calcmp_mc |
| not a run row (nothing) | x | keep | keep | keep | y |
text after
| figure | min | typ | max |
|---|---|---|---|
| eye height (eye_height) | a | b | c |
| offset (cmp_offset) | a | b | c |
"""


@pytest.fixture
def values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(CSV)
    return tables.read_values([str(path)])[0]


def test_corner_columns(values):
    text, n = tables.fill(README, values)
    rows = text.split("\n")
    assert rows[2] == "| eye (eye_height, eye_width) | >= 160 | 269.8 / 0.94 | 265.3 / 0.925 | 274.3 / 0.945 | lane |"
    assert rows[3] == "| offset (cmp_offset, project) | +-6 mV | -2.332 .. +2.277 | | | calcmp_mc |"
    assert rows[4] == "| not a run row (nothing) | x | keep | keep | keep | y |"
    assert n == 4


def test_min_typ_max_columns(values):
    rows = tables.fill(README, values)[0].split("\n")
    assert rows[8] == "| eye height (eye_height) | 265.3 | 269.8 | 274.3 |"
    assert rows[9] == "| offset (cmp_offset) | -2.332 | -2.332 .. +2.277 | 2.277 |"


def test_order_of_values_does_not_matter(tmp_path):
    lines = CSV.strip().split("\n")
    path = tmp_path / "reversed.csv"
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    values = tables.read_values([str(path)])[0]
    rows = tables.fill(README, values)[0].split("\n")
    assert rows[8] == "| eye height (eye_height) | 265.3 | 269.8 | 274.3 |"
    assert rows[3] == "| offset (cmp_offset, project) | +-6 mV | -2.332 .. +2.277 | | | calcmp_mc |"


def test_two_runs_add_up(tmp_path):
    a, b = tmp_path / "a.csv", tmp_path / "b.csv"
    a.write_text(CSV)
    b.write_text("row,where,value,unit,netlist\ntrim_reach,tt,0.871,Ohm,extracted\ntrim_reach,ff,1.355,Ohm,extracted\n")
    values = tables.read_values([str(a), str(b)])[0]
    text = tables.fill("| r | tt | ff |\n|---|---|---|\n| reach (trim_reach) | | |\n", values)[0]
    assert text.split("\n")[2] == "| reach (trim_reach) | 0.871 | 1.355 |"


@pytest.mark.parametrize("body", ["row,where\neye_height,tt\n", "row,where,value\neye_height,tt,fast\n",
                                  "row,where,value\neye_height,,1\n", ""])
def test_garbled_values_fail(tmp_path, body):
    path = tmp_path / "bad.csv"
    path.write_text(body)
    with pytest.raises(ValueError):
        tables.read_values([str(path)])


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        tables.read_values([str(tmp_path / "none.csv")])
