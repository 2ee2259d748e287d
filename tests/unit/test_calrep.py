"""Unit tests of the replica bench's measurements (benches/calrep.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
import calrep  # noqa: E402
import pathsim  # noqa: E402
from spicerun import SimError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "..", "cases")


def tables(balance, codes=64, mv_per_code=2.0):
    """A comparison falling linearly through zero at code `balance`; the half unit adds half a code."""
    c = np.arange(codes)
    return (balance - c) * mv_per_code, (balance - c - 0.5) * mv_per_code


# ---- SAR with the half decision ----

def test_sar_rounds_down_below_half():
    assert calrep.sar_code(*tables(20.3)) == 20


def test_sar_rounds_up_above_half():
    assert calrep.sar_code(*tables(20.7)) == 21


def test_sar_pull_down_table():
    assert calrep.sar_code(*tables(9.6, codes=32)) == 10
    assert calrep.sar_code(*tables(9.4, codes=32)) == 9


def test_sar_rails():
    assert calrep.sar_code(*tables(-3.0)) == 0
    assert calrep.sar_code(*tables(70.0)) == 63


def test_sar_sign_matters():
    h0, h1 = tables(20.3)
    assert calrep.sar_code(-h0, -h1) != 20


def test_sar_rejects_garbled_tables():
    h0, h1 = tables(20.3)
    with pytest.raises(SimError):
        calrep.sar_code(h0[:40], h1[:40])
    with pytest.raises(SimError):
        calrep.sar_code(h0, h1[:32])
    bad = h0.copy()
    bad[7] = np.nan
    with pytest.raises(SimError):
        calrep.sar_code(bad, h1)


# ---- zero crossing ----

def test_crossing_interpolates():
    h0, _ = tables(20.3)
    assert calrep.crossing(h0) == pytest.approx(20.3, abs=1e-9)
    assert calrep.crossing(tables(13.75, codes=32, mv_per_code=0.4)[0]) == pytest.approx(13.75, abs=1e-9)


def test_crossing_needs_the_falling_sense():
    h0, _ = tables(20.3)
    with pytest.raises(SimError):
        calrep.crossing(-h0)
    with pytest.raises(SimError):
        calrep.crossing(tables(80.0)[0])


# ---- replica error ----

def test_replica_error_known_answer():
    h0, h1 = tables(20.3)
    r = 60.0 - 0.5 * np.arange(64)                 # replica's path, driver scale: 49.85 Ohm at code 20.3
    code, lsb, err = calrep.replica_error(h0, h1, r, drv_code=20, drv_r_ohm=50.2)
    assert code == 20 and lsb == 0
    assert err == pytest.approx(-0.15 + 0.2, abs=1e-9)
    code, lsb, err = calrep.replica_error(h0, h1, r, drv_code=22, drv_r_ohm=49.2)
    assert lsb == -2
    assert err == pytest.approx(-0.15 + 0.2, abs=1e-9)


def test_worst_keeps_sign_in_both_orders():
    assert calrep.worst([0.1, -0.5, 0.3]) == -0.5
    assert calrep.worst([0.3, -0.5, 0.1]) == -0.5
    assert calrep.worst([-0.2, 0.7]) == 0.7
    assert calrep.worst([0.7, -0.2]) == 0.7
    with pytest.raises(SimError):
        calrep.worst([])


# ---- settling time constant ----

def step(tau, rising=True, t_step=5e-9, delay=0.2e-9, t_stop=40e-9):
    t = np.linspace(0, t_stop, 4001)
    v = np.where(t < t_step + delay, 0.0, 1.0 - np.exp(-(t - t_step - delay) / tau))
    v = 3e-3 + 12e-3 * (v if rising else -v)
    return t, v, 3e-3 + (12e-3 if rising else -12e-3)


def test_tau_of_an_exponential():
    for tau in (1.5e-9, 3.2e-9):
        for rising in (True, False):
            t, v, final = step(tau, rising)
            assert calrep.fit_tau(t, v, 5e-9, final) == pytest.approx(tau, rel=0.01)


def test_tau_tells_a_factor_of_two():
    t, v, final = step(3e-9, t_stop=80e-9)
    t2, v2, final2 = step(6e-9, t_stop=80e-9)
    assert calrep.fit_tau(t2, v2, 5e-9, final2) / calrep.fit_tau(t, v, 5e-9, final) == pytest.approx(2.0, rel=0.02)


def test_tau_reads_the_slow_tail_under_a_fast_pole():
    # a fast pole carries most of the step, as the divider nodes do ahead of the input capacitors
    t = np.linspace(0, 200e-9, 20001)
    x = np.clip(t - 5e-9, 0, None)
    v = 1.0 - 0.8 * np.exp(-x / 0.3e-9) - 0.2 * np.exp(-x / 30e-9)
    assert calrep.fit_tau(t, v, 5e-9, 1.0) == pytest.approx(30e-9, rel=0.03)


def test_tau_of_a_tail_that_has_not_settled_fails():
    t = np.linspace(0, 40e-9, 4001)
    x = np.clip(t - 5e-9, 0, None)
    v = 0.2 * (1 - np.exp(-x / 33e-9))
    with pytest.raises(SimError, match="too short"):
        calrep.fit_tau(t, v, 5e-9, 0.2)


def test_tau_fails_when_the_record_ends_off_its_dc_point():
    # settled, but 3 % of the step away from the operating point of the new code
    t, v, final = step(3e-9, t_stop=80e-9)
    with pytest.raises(SimError, match="too short"):
        calrep.fit_tau(t, v, 5e-9, final + 0.03 * 12e-3)


def test_tau_rejects_garbled_records():
    t, v, final = step(3e-9)
    with pytest.raises(SimError):
        calrep.fit_tau(t, np.full_like(v, 0.01), 5e-9, 0.01)   # no step
    with pytest.raises(SimError):
        calrep.fit_tau(t[::-1], v[::-1], 5e-9, final)          # time runs backwards
    with pytest.raises(SimError):
        calrep.fit_tau(t[:5], v[:5], 1e-10, final)             # too short
    with pytest.raises(SimError):
        calrep.fit_tau(t, v, 50e-9, final)                     # step outside the record
    with pytest.raises(SimError):
        calrep.fit_tau(t, v, 5e-9, float("nan"))               # no final value
    bad = v.copy()
    bad[100] = np.inf
    with pytest.raises(SimError):
        calrep.fit_tau(t, bad, 5e-9, final)
    with pytest.raises(SimError):
        calrep.fit_tau(t, v[:-1], 5e-9, final)


def fake_step_run(monkeypatch, taus, finals=("pu", "pd")):
    """sr.run replaced by records of known time constants (ns) and the log lines the deck prints."""
    def run(deck, name, d=None):
        t = np.arange(0, calrep.T_STOP, 0.1e-9)
        t0 = calrep.T_STEP + calrep.EDGE
        for kind in ("pu", "pd"):
            x = np.clip(t - t0, 0, None)
            v = 2e-3 - 12e-3 * (1 - np.exp(-x / (taus[kind] * 1e-9)))
            np.savetxt(os.path.join(d, f"step_{kind}.dat"), np.column_stack([t, v + 0.1, t, np.full_like(t, 0.1)]))
        lines = ["off_0 = 1e-11", "off_1 = -2e-11"] + [f"final_{k} = {-10e-3:.6e}" for k in finals]
        return "\n".join(lines)
    monkeypatch.setattr(calrep.sr, "run", run)
    monkeypatch.setattr(calrep.sr, "includes", lambda extra=(): "* kit and cells")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")


@pytest.mark.parametrize("taus", [{"pu": 3.2, "pd": 4.1}, {"pu": 4.1, "pd": 3.2}])
def test_settling_reads_both_steps(tmp_path, monkeypatch, taus):
    fake_step_run(monkeypatch, taus)
    got, off_na = calrep.settling(str(tmp_path), 400.0, 205.0, 14)
    assert got["pu"] == pytest.approx(taus["pu"], rel=0.02)
    assert got["pd"] == pytest.approx(taus["pd"], rel=0.02)
    assert off_na == pytest.approx(-0.02)


def test_settling_needs_the_final_operating_points(tmp_path, monkeypatch):
    fake_step_run(monkeypatch, {"pu": 3.2, "pd": 3.2}, finals=("pu",))
    with pytest.raises(SimError, match="final operating point"):
        calrep.settling(str(tmp_path), 400.0, 205.0, 14)


# ---- DC path ----

VDD = 1.2


def replica(vs, sel, half, pu, pd):
    """A synthetic replica: inp - inn (V) falls 2 mV a code through zero at code 20 + 40 Vs (pull-up) or
    5 + 10 Vs (pull-down); the half unit adds half a code."""
    balance = np.where(sel, 20 + 40 * vs, 5 + 10 * vs)
    code = np.where(sel, pu, pd)
    return 2e-3 * (balance - code - 0.5 * half)


def fake_ngspice(shift_vs=0.0):
    """Stands in for sr.run: evaluates the deck's path and writes the sweep file from the synthetic replica."""
    def run(deck, name, d=None):
        c = pathsim.controls(deck)
        on = {k: c[k] > VDD / 2 for k in ("sel", "half", "swap", "az")}
        pu = pathsim.code(c, "pu", calrep.PU_BITS, VDD)
        pd = pathsim.code(c, "pd", calrep.PD_BITS, VDD)
        diff = replica(c["vs"], on["sel"], on["half"], pu, pd)
        diff = np.where(on["swap"], -diff + 1e-6, diff)
        diff = np.where(on["az"], 2e-6, diff)
        inn = np.full_like(diff, 0.1)
        calp, caln = np.full_like(diff, 0.3), np.full_like(diff, 0.1)
        vectors = {"v(inp)": inn + diff, "v(inn)": inn, "v(calp)": calp, "v(caln)": caln,
                   "v(vs)": c["vs"] + shift_vs, "i(bvs)": -c["vs"] / 1000.0}
        vectors.update({f"v({p})": c[p] for p in [f"pu{k}" for k in range(6)] + [f"pd{k}" for k in range(5)]})
        pathsim.wrdata(os.path.join(d, calrep.DC_FILE), c["x"], [vectors[v] for v in calrep.DC_VECTORS])
        return ""
    return run


def test_dc_path_visits_every_code_at_every_vs_and_half(bench_env):
    states, where = calrep._dc_path([50.0, 250.0, 450.0], 9, ("pd", "pu"), True)
    tables = [w for w in where if w[0] in ("pu", "pd")]
    assert set(tables) == {(k, h, j, c) for k, top in (("pu", 64), ("pd", 32)) for c in range(top) for h in (0, 1)
                           for j in range(3)}
    assert len(tables) == 3 * 2 * (64 + 32)
    for s, w in zip(states, where):
        if w[0] == "pu":
            assert s["sel"] == VDD and s["pd0"] == VDD and s["pd3"] == VDD and s["pd1"] == 0    # pd held at 9
        if w[0] == "pd":
            assert s["sel"] == 0 and s["pu5"] == VDD and s["pu0"] == 0                           # pu held at 32
    checks = [w for w in where if w[0] not in ("pu", "pd")]
    assert sorted(checks) == sorted((k, s, j, 0) for k in ("straight", "swapped", "az") for s in (0, 1)
                                    for j in (0, 2))


def test_replica_tables_of_a_synthetic_replica(bench_env, monkeypatch):
    monkeypatch.setattr(calrep.sr, "run", fake_ngspice())
    vs_mv = [100.0, 400.0]
    tab = calrep.replica_tables(str(bench_env), vs_mv)
    vs12 = calrep.drvcodes.vs_of_code(calrep.PD_TRIM_CODE)
    assert tab["pd_for_pu"] == int(np.floor(5 + 10 * vs12 + 0.5))
    for i, vs in enumerate(vs_mv):
        for h in (0, 1):
            want = replica(vs / 1e3, True, h, np.arange(64), 0) * 1e3
            assert tab["pu"][i, :, h] == pytest.approx(want, abs=1e-9)
            want = replica(vs / 1e3, False, h, 0, np.arange(32)) * 1e3
            assert tab["pd"][i, :, h] == pytest.approx(want, abs=1e-9)
    assert calrep.crossing(tab["pu"][1, :, 0]) == pytest.approx(36.0)
    assert tab["pu_r_ohm"] == pytest.approx(np.full((2, 64), (np.array([[0.1], [0.4]]) - 0.3) / 5e-4 / 4))
    assert tab["pd_load_ohm"] == pytest.approx(np.full((2, 32), 1000.0))
    assert tab["az_mv"] == pytest.approx(2e-3)
    assert tab["swap_mv"] == pytest.approx(1e-3)


def test_replica_tables_with_vs_off_the_path_fail(bench_env, monkeypatch):
    monkeypatch.setattr(calrep.sr, "run", fake_ngspice(shift_vs=1e-3))
    with pytest.raises(SimError):
        calrep.replica_tables(str(bench_env), [100.0, 400.0])


def test_read_path_rejects_garbled_or_missing_files(bench_env):
    deck, (at, where) = calrep._dc_deck([50.0, 450.0], 9)
    with pytest.raises(SimError):
        calrep._read_path(os.path.join(CASES, "calrep_dc_short.dat"), at, where, [50.0, 450.0], VDD)
    with pytest.raises(SimError):
        calrep._read_path(str(bench_env / "missing.dat"), at, where, [50.0, 450.0], VDD)


def test_checks_need_every_operating_point():
    values = {(k, s, i): v for s in (0, 1) for i in (0, 2)
              for k, v in (("straight", 0.02), ("swapped", -0.0199), ("az", 1e-6))}
    out = calrep._checks(values, 3)
    assert out["swap_mv"] == pytest.approx(0.1)
    assert out["az_mv"] == pytest.approx(1e-3)
    with pytest.raises(SimError):
        calrep._checks({k: v for k, v in values.items() if k != ("az", 1, 2)}, 3)
    with pytest.raises(SimError):
        calrep._checks({**values, ("straight", 0, 0): -0.02}, 3)
