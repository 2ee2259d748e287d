import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.dirname(__file__))
import calmc  # noqa: E402
import pathsim  # noqa: E402
from spicerun import SimError  # noqa: E402

STEP_MV = 0.12
RESOLUTION_MV = 2 * calmc.WINDOW_MV / 2 ** calmc.WINDOW_STEPS   # of a residual bisection


# COMPARATOR LOG

def threshold_mv(th64_mv, trim):
    return th64_mv - (trim - 64) * STEP_MV


def autozero_log(tag, th64_mv, trials=None, undecided=False, lose=None):
    """A log as the deck's control lines print it, for a comparator whose threshold moves STEP_MV a trim code."""
    lines, code = [], 0
    for k in range(7):
        trial = code + 2 ** (6 - k) if trials is None else trials[k]
        dec = 1 if 0 > threshold_mv(th64_mv, trial) * 1e-3 else 0
        q = 0.6 if undecided else 1.2 * dec
        lines.append(f"sar {tag} {trial} {dec} {q}")
        if dec == 0:
            code = trial
    lines.append(f"sarend {tag} {code}")
    for tc in (code, code + 1):
        if tc == lose:
            continue
        th, lo, hi = threshold_mv(th64_mv, tc) * 1e-3, -calmc.WINDOW_MV * 1e-3, calmc.WINDOW_MV * 1e-3
        for _ in range(calmc.WINDOW_STEPS):
            mid = (lo + hi) / 2
            dec = 1 if mid > th else 0
            if dec:
                hi = mid
            else:
                lo = mid
            lines.append(f"trace {tag}_{tc} {mid:.6e} {dec} {1.2 * dec}")
    return "\n".join(lines) + "\n"


def test_autozero_ends_on_the_trim_nearest_zero():
    # 0.5 mV at code 64: the SAR stops at 68 (+0.02 mV), 69 reads -0.10 mV
    code, found = calmc.read_autozero(autozero_log("vs0", 0.5), ["vs0"], 1.2)["vs0"]
    assert code == 68
    assert calmc.nearest_trim(code, found) == (68, pytest.approx(0.02, abs=RESOLUTION_MV))
    # 0.45 mV: the SAR stops at 67 (+0.09 mV) but 68 (-0.03 mV) lies nearer zero
    code, found = calmc.read_autozero(autozero_log("vs0", 0.45), ["vs0"], 1.2)["vs0"]
    assert code == 67
    assert calmc.nearest_trim(code, found) == (68, pytest.approx(-0.03, abs=RESOLUTION_MV))


def test_autozero_of_a_negative_offset():
    code, found = calmc.read_autozero(autozero_log("vs1", -2.0), ["vs1"], 1.2)["vs1"]
    assert code == 47                       # -2.0 + 17 x 0.12 = +0.04 mV
    assert calmc.nearest_trim(code, found) == (47, pytest.approx(0.04, abs=RESOLUTION_MV))


def test_autozero_rejects_a_log_that_is_not_the_sar():
    with pytest.raises(SimError):
        calmc.read_autozero(autozero_log("vs0", 0.5, trials=[64, 32, 16, 8, 4, 2, 1]), ["vs0"], 1.2)
    with pytest.raises(SimError):
        calmc.read_autozero(autozero_log("vs0", 0.5, undecided=True), ["vs0"], 1.2)
    with pytest.raises(SimError):
        calmc.read_autozero(autozero_log("vs0", 0.5, lose=69), ["vs0"], 1.2)
    with pytest.raises(SimError):
        calmc.read_autozero(autozero_log("vs0", 0.5), ["vs0", "vs1"], 1.2)
    text = autozero_log("vs0", 0.5).replace("sarend vs0 68", "sarend vs0 67")
    with pytest.raises(SimError):
        calmc.read_autozero(text, ["vs0"], 1.2)


def test_autozero_rejects_a_threshold_outside_its_window():
    # a residual SAR at code 127 whose threshold is still 0.6 mV
    with pytest.raises(SimError):
        calmc.read_autozero(autozero_log("vs0", 0.6 + 63 * STEP_MV), ["vs0"], 1.2)


# CALIBRATED CODE

def replica(crossing, slope=0.2):
    c = np.arange(64, dtype=float)
    return slope * (crossing - c), slope * (crossing - c - 0.5)


@pytest.mark.parametrize("crossing,threshold,want", [(7.3, 0.0, 7), (7.7, 0.0, 8), (7.7, 0.08, 7),
                                                     (7.3, -0.08, 8), (21.2, 0.0, 21), (40.9, 0.0, 41)])
def test_calibrated_code(crossing, threshold, want):
    assert calmc.calibrated_code(*replica(crossing), threshold) == want


def test_calibrated_code_needs_whole_tables():
    d0, d1 = replica(7.3)
    with pytest.raises(SimError):
        calmc.calibrated_code(d0[:32], d1, 0.0)
    d0[5] = np.nan
    with pytest.raises(SimError):
        calmc.calibrated_code(d0, d1, 0.0)


def test_sar_replay():
    assert calmc.sar_replay([(64, 1), (32, 0), (48, 1), (40, 0), (44, 0), (46, 1), (45, 0)]) == 45
    with pytest.raises(SimError):
        calmc.sar_replay([(64, 1), (32, 0), (48, 1), (40, 0), (44, 0), (46, 1)])
    with pytest.raises(SimError):
        calmc.sar_replay([(64, 1), (32, 0), (48, 2), (40, 0), (44, 0), (46, 1), (45, 0)])


# SWEEP

def sweep_ngspice(bench_env, vs_list, garble=None):
    """Writes the sweep file of deck(vs_list) for a replica crossing at 7.4 (half low) and a driver of
    20 + 300 / (code + 1) Ohm."""
    text, (at, where) = calmc.deck(vs_list)
    c = pathsim.controls(text)
    code = pathsim.code(c, "pu", 6, 1.2)
    diff = (7.4 - code - 0.5 * c["half"] / 1.2) * 1e-4
    ohm = 20 + 300 / (pathsim.code(c, "en_pu", 6, 1.2) + 1.0)
    pad = 0.75 * c["vsd"]
    vectors = {"v(rinp)": 0.3 + diff, "v(rinn)": np.full_like(diff, 0.3), "v(vsr)": c["vsr"], "v(vsd)": c["vsd"],
               "v(pad)": pad, "i(vmeas)": (c["vsd"] - pad) / ohm, "v(half)": c["half"]}
    vectors.update({f"v({p})": c[p] for p in [f"pu{k}" for k in range(6)] + [f"en_pu{k}" for k in range(6)]})
    if garble:
        garble(vectors)
    path = str(bench_env / calmc.SWEEP_FILE)
    pathsim.wrdata(path, c["x"], [vectors[v] for v in calmc.VECTORS])
    return path, at, where


def test_sweep_reads_both_tables(bench_env):
    vs_list = [50.0, 450.0]
    path, at, where = sweep_ngspice(bench_env, vs_list)
    tables = calmc.read_sweep(path, at, where, vs_list, 1.2)
    assert sorted(tables) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    d0, ohm = tables[(0, 1)]
    d1, _ = tables[(1, 1)]
    assert d0[7] == pytest.approx(0.04) and d0[8] == pytest.approx(-0.06)
    assert d1[7] == pytest.approx(-0.01)
    assert ohm[9] == pytest.approx(50.0, rel=1e-6)
    assert calmc.calibrated_code(d0, d1, 0.0) == 7


def test_sweep_rejects_a_point_off_the_path(bench_env):
    def flip(vectors):
        vectors["v(en_pu3)"] = 1.2 - vectors["v(en_pu3)"]
    path, at, where = sweep_ngspice(bench_env, [50.0, 450.0], flip)
    with pytest.raises(SimError):
        calmc.read_sweep(path, at, where, [50.0, 450.0], 1.2)

    def reverse(vectors):
        vectors["i(vmeas)"] = -vectors["i(vmeas)"]
    path, at, where = sweep_ngspice(bench_env, [50.0, 450.0], reverse)
    with pytest.raises(SimError):
        calmc.read_sweep(path, at, where, [50.0, 450.0], 1.2)
    with pytest.raises(SimError):
        calmc.read_sweep(str(bench_env / "none.dat"), at, where, [50.0, 450.0], 1.2)


# SECOND CIRCUIT

def test_comparator_circuit_keeps_the_models_but_not_the_seed(bench_env):
    (bench_env / "header.spice").write_text("* tt sample 3\n.lib models.lib mos_tt_mismatch\n.option seed=3 \n"
                                            ".temp 25\n.param vdd=1.2\n")
    text = calmc.comparator_deck()
    assert ".lib models.lib mos_tt_mismatch" in text and ".temp 25" in text
    assert "seed" not in text
    assert "calcmp" in text and text.rstrip().endswith(".end")
    os.remove(bench_env / "header.spice")
    with pytest.raises(SimError):
        calmc.comparator_deck()
