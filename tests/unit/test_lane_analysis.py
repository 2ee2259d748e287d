"""Unit tests of the lane bench's arithmetic (benches/lane.py): the PRBS7 stream, alignment and crossings."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import lane  # noqa: E402


def test_prbs7_period_and_balance():
    s = lane.prbs7(254)
    assert np.array_equal(s[:127], s[127:])
    assert int(s[:127].sum()) == 64          # a maximal-length sequence of 127 bits has 64 ones
    for p in range(1, 127):                   # and no shorter period
        assert not np.array_equal(s[:127], np.roll(s[:127], p))


def test_prbs7_recurrence():
    s = lane.prbs7(300)
    for k in range(7, 300):                   # x^7 + x^6 + 1: s[k] = s[k-6] xor s[k-7]
        assert s[k] == s[k - 6] ^ s[k - 7]


def test_align_finds_lag_and_counts_errors():
    ref = lane.prbs7(127)
    dec = ref[(40 + np.arange(200)) % 127].copy()
    assert lane.align(dec, ref) == (40, 0)
    dec[[3, 77, 150]] ^= 1
    assert lane.align(dec, ref) == (40, 3)


def test_crossings_interpolate():
    t = np.linspace(0, 1, 11)
    v = t - 0.55
    c = lane.crossings(t, v, 0.0, rising=True)
    assert len(c) == 1 and abs(c[0] - 0.55) < 1e-12
    assert len(lane.crossings(t, v, 0.0, rising=False)) == 0
