import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "model"))
import budget  # noqa: E402


def params():
    vs = np.array([50.0 + 12.903 * c for c in (0, 4, 8, 12, 16, 20, 24, 28, 32)])
    return {"vdd_v": 1.2, "vs_hs_mv": np.array([50.0 + 12.903 * c for c in range(32)]), "drv_vs_mv": vs,
            "drv_rpu_ohm": np.tile(np.linspace(200, 40, 64), (9, 1)), "drv_rpd_ohm": np.tile(np.linspace(90, 45, 32), (9, 1)),
            "predrv_pj": 1.5, "ser_delay_ps": 620.0}


def item(rows, start):
    return next(r for r in rows if r[0].startswith(start))


def test_loop_and_predriver_power():
    p = params()
    rows = budget.rows(p, {"ready_us": 16.4, "lp_hs_ns": 108.8}, 27, 50, 20)
    rpu, rpd = p["drv_rpu_ohm"][0, 50], p["drv_rpd_ohm"][0, 20]
    assert item(rows, "driver loop")[1] == pytest.approx(1.2 * p["vs_hs_mv"][27] / (rpu + rpd + 100), rel=1e-9)
    # 1.5 pJ a transition, 64 transitions in 127 bits, 2.5 Gb/s
    assert item(rows, "predrivers")[1] == pytest.approx(1.5 * 64 / 127 * 2.5, rel=1e-9)
    assert item(rows, "CLK[3]")[1] == pytest.approx(0.8 + 0.62)


def test_driver_ohms_interpolate_conductance():
    p = params()
    p["drv_rpu_ohm"][0, 10], p["drv_rpu_ohm"][1, 10] = 40.0, 60.0
    rpu, _ = budget.driver_ohms(p, (p["drv_vs_mv"][0] + p["drv_vs_mv"][1]) / 2, 10, 0)
    assert rpu == pytest.approx(2 / (1 / 40 + 1 / 60))


def test_transistor_column_and_text():
    rows = budget.rows(params(), {"ready_us": 16.4, "lp_hs_ns": 108.8}, 27, 50, 20,
                       {"power_mw": 6.4, "energy_pj": 2.55, "latency_ns": 1.42, "vs_mean_mv": 403.0})
    assert item(rows, "lane power")[2] == 6.4 and item(rows, "energy")[2] == 2.55
    assert "6.4" in budget.text(rows, "tt")
