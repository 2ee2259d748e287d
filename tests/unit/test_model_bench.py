import importlib.util
import os
import shutil
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import run  # noqa: E402
from spicerun import SimError  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "logic_model_params.txt")

spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def printed(text):
    return {w.split(" = ")[0]: float(w.split(" = ")[1]) for w in text.splitlines() if " = " in w}


@pytest.fixture
def calibration_blocks(bench_env, monkeypatch):
    """The test case's calibration blocks in place of their simulation, without the far end, as characterise gives
    them to the bench."""
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    params = measure.read_params(CASE)
    for name in measure.FAR_END + ("predrv_pj",):
        params.pop(name, None)
    monkeypatch.setattr(bench.measure, "characterise", lambda d, far_end: (params, {"vsreg": 1.0}))
    return bench_env


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_bench_prints_the_calibration_figures_and_draws_the_trace(calibration_blocks, capsys):
    bench.main()
    got = printed(capsys.readouterr().out)
    assert got["check_failures"] == 0 and got["cal_err"] == 0
    assert 10 < got["ready_us"] < 20 and 50 < got["lp_hs_ns"] < 150
    assert 0 < got["pu_code"] < 64 and 0 < got["pd_code"] < 32
    assert not any(name.startswith("eye") or name.startswith("bathtub") for name in got)
    assert (calibration_blocks / "training_tt.png").stat().st_size > 1000
    with open(calibration_blocks / "model_params.txt") as f:
        assert not any(line.split()[0] in measure.FAR_END for line in f if not line.startswith("#"))


def fake_run(monkeypatch, figs):
    monkeypatch.setattr(bench.run, "compile_model", lambda d: "lane_model.vvp")
    monkeypatch.setattr(bench.run, "run", lambda *a, **k: (dict(figs), [], ""))


def test_a_lane_that_never_becomes_ready_keeps_its_check_count(calibration_blocks, monkeypatch, capsys):
    fake_run(monkeypatch, {"ready": 0, "check_failures": 3, "cal_err": 1, "vs_timeout": 0})
    bench.main()
    got = printed(capsys.readouterr().out)
    assert got["check_failures"] == 3 and got["cal_err"] == 1
    assert "ready_us" not in got and "lp_hs_ns" not in got and "pu_code" not in got


@pytest.mark.parametrize("figs", [{"ready": 0, "check_failures": 0, "vs_timeout": 0},
                                  {"ready": 1, "check_failures": 0, "cal_err": 0, "vs_timeout": 0, "ready_us": 17.9}])
def test_a_figure_the_model_did_not_print_fails(calibration_blocks, monkeypatch, figs):
    fake_run(monkeypatch, figs)
    with pytest.raises(SimError):
        bench.main()
