import os
import shutil
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import run  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "logic_model_params.txt")

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


def both_runs(tmp_path, params):
    """The model run on a whole parameter file, as bench lane makes it, and bench model's on its calibration
    part."""
    whole, cal = tmp_path / "whole.txt", tmp_path / "cal.txt"
    measure.write_params(whole, params, "test")
    measure.write_params(cal, params, "test", far_end=False)
    vvp = run.compile_model(str(tmp_path))
    sequence = dict(ready_required=False, vs_code=27, eye_words=run.EYE_WORDS, table=1)
    far, far_table, _ = run.run(vvp, str(tmp_path), whole, "whole", **sequence)
    near, near_table, _ = run.run(vvp, str(tmp_path), cal, "cal", far_end=0, **sequence)
    return far, far_table, near, near_table


def test_clean_lane_gives_the_same_count_and_sequence(tmp_path):
    far, far_table, near, near_table = both_runs(tmp_path, measure.read_params(CASE))
    assert far["ready"] == near["ready"] == 1
    assert far["check_failures"] == near["check_failures"] == 0
    for name in ("ready_us", "lp_hs_ns", "pu", "pd", "cal_err"):
        assert near[name] == far[name], name
    assert near_table == far_table


def test_slow_replica_fails_the_same_checks(tmp_path):
    params = measure.read_params(CASE)
    params["rep_tau_ns"] *= 10
    far, _, near, _ = both_runs(tmp_path, params)
    assert far["check_failures"] > 0
    assert near["check_failures"] == far["check_failures"]
