"""Unit tests of the DC path sweeps (benches/dcpath.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
import dcpath  # noqa: E402
import pathsim  # noqa: E402
from spicerun import SimError  # noqa: E402

STATES = [
    {"a": 0.0, "b": 1.2, "vs": 0.1},
    {"a": 0.0, "b": 1.2, "vs": 0.2},      # vs alone
    {"a": 1.2, "b": 1.2, "vs": 0.2},      # a code bit
    {"a": 1.2, "b": 0.0, "vs": 0.3},      # a bit and vs
]


def test_gray_codes_switch_one_bit_a_step():
    codes = dcpath.gray_codes(6)
    assert sorted(codes) == list(range(64))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes, codes[1:]))


def test_positions_take_the_longest_ramp_of_the_controls_that_change():
    assert dcpath.positions(STATES, {"vs": 1}, 8) == [0, 1, 9, 17]
    assert dcpath.positions(STATES, {"vs": 3, "a": 2}, 5) == [0, 3, 5, 10]
    assert dcpath.positions(STATES[:1], {}, 8) == [0]


def test_positions_reject_mismatched_or_no_states():
    with pytest.raises(SimError):
        dcpath.positions([], {}, 4)
    with pytest.raises(SimError):
        dcpath.positions([{"a": 0.0}, {"b": 0.0}], {}, 4)


def test_sources_hold_every_state_at_its_position_and_ramp_between():
    at = dcpath.positions(STATES, {"vs": 1}, 8)
    deck = "\n".join(dcpath.sources(STATES, at) + [dcpath.sweep(at)])
    c = pathsim.controls(deck)
    for node in ("a", "b", "vs"):
        assert c[node][at] == pytest.approx([s[node] for s in STATES])
    # a ramps over the eight points from position 1 to 9: monotonic, neither end reached inside
    inside = c["a"][2:9]
    assert np.all(np.diff(inside) > 0) and 0.0 < inside[0] and inside[-1] < 1.2
    # b falls while a holds at the top
    assert np.all(c["a"][9:] == 1.2) and c["b"][13] == pytest.approx(0.6)


def test_a_constant_control_is_a_constant_source():
    states = [{"a": 0.0, "k": 0.75}, {"a": 1.2, "k": 0.75}]
    lines = dcpath.sources(states, dcpath.positions(states, {}, 4))
    assert "bk k 0 v = 0.75" in lines
    assert any(line.startswith("ba a 0 v = pwl(v(x),") for line in lines)


def test_a_lone_state_still_sweeps_two_points():
    assert dcpath.sweep([0]) == "dc vx 0 1 1"
    got = dcpath.pick(np.arange(2.0), [np.array([3.0, 3.0])], [0], "t")
    assert got[0].tolist() == [3.0]


def test_pick_reads_the_states_rows():
    x = np.arange(18.0)
    got = dcpath.pick(x, [x * 2, x + 1], [0, 1, 9, 17], "t")
    assert got[0].tolist() == [0, 2, 18, 34]
    assert got[1].tolist() == [1, 2, 10, 18]


@pytest.mark.parametrize("scale, column", [
    (np.arange(17.0), np.arange(17.0)),                                 # stopped early
    (np.arange(18.0) * 0.5, np.arange(18.0)),                           # other points
    (np.arange(18.0), np.arange(17.0)),                                 # a short vector
    (np.arange(18.0), np.where(np.arange(18) == 9, np.nan, 1.0)),       # not finite
])
def test_pick_rejects_a_garbled_sweep(scale, column):
    with pytest.raises(SimError):
        dcpath.pick(scale, [column], [0, 1, 9, 17], "t")


# FRESH OUTPUT FILE

def test_run_for_file_removes_a_stale_table(tmp_path, monkeypatch):
    import spicerun
    (tmp_path / "table.dat").write_text("stale\n")
    monkeypatch.setattr(spicerun, "run", lambda deck, name, d=None: "")
    with pytest.raises(spicerun.SimError, match="wrote no table.dat"):
        spicerun.run_for_file("* deck", "deck", "table.dat", str(tmp_path))


def test_run_for_file_returns_the_new_table(tmp_path, monkeypatch):
    import spicerun
    monkeypatch.setattr(spicerun, "run", lambda deck, name, d=None: (tmp_path / "table.dat").write_text("1 2\n"))
    path = spicerun.run_for_file("* deck", "deck", "table.dat", str(tmp_path))
    assert open(path).read() == "1 2\n"
