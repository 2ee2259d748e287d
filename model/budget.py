import numpy as np

UI_NS = 0.4
BIT_RATE = 2.5e9
TRANSITIONS_PER_BIT = 64 / 127   # PRBS7


def driver_ohms(params, vs_mv, pu, pd):
    """Pull-up and pull-down at a Vs from the driver tables, conductance linear in Vs as the model takes it."""
    vs_grid = np.asarray(params["drv_vs_mv"])
    gpu = np.interp(vs_mv, vs_grid, 1 / np.asarray(params["drv_rpu_ohm"])[:, pu])
    gpd = np.interp(vs_mv, vs_grid, 1 / np.asarray(params["drv_rpd_ohm"])[:, pd])
    return 1 / gpu, 1 / gpd


def rows(params, model, vs_code, pu, pd, transistor=None):
    """The power and latency budget: (item, model figure, transistor figure or None, unit).

    The loop current flows from vdda through the pass device, so the loop costs VDD times it. The predrivers
    cost their measured energy per data transition at the PRBS7 transition density. The regulator's bias, the
    clock buffers, pulse generators, mux and serialiser are not in the model and appear only in the transistor
    total. Bit 0 of a byte captured on CLK[3] starts on CLK[5], 2 UI later, then takes the measured serial delay.
    """
    t = transistor or {}
    vdd = params["vdd_v"]
    vs = params["vs_hs_mv"][vs_code]
    rpu, rpd = driver_ohms(params, vs, pu, pd)
    loop_ma = vs / (rpu + rpd + 100.0)
    loop_mw = vdd * loop_ma
    predrv_mw = params["predrv_pj"] * TRANSITIONS_PER_BIT * BIT_RATE * 1e-9
    model_mw = loop_mw + predrv_mw
    out = [
        ("Vs at the code (mV)", vs, t.get("vs_mean_mv"), "mV"),
        ("pull-up / pull-down at the logic's codes", f"{rpu:.1f} / {rpd:.1f}", None, "Ohm"),
        ("driver loop from vdda", loop_mw, None, "mW"),
        ("predrivers, PRBS7", predrv_mw, None, "mW"),
        ("lane power (model: loop and predrivers only)", model_mw, t.get("power_mw"), "mW"),
        ("energy per bit", model_mw / BIT_RATE * 1e9, t.get("energy_pj"), "pJ"),
        ("CLK[3] capture to pad", 2 * UI_NS + params["ser_delay_ps"] / 1000, t.get("latency_ns"), "ns"),
        ("reset to HS ready", model["ready_us"], None, "us"),
        ("LP to HS return", model["lp_hs_ns"], None, "ns"),
    ]
    return out


def text(rows_, corner):
    lines = [f"# budget at {corner}: model (block figures of this run) beside the transistor lane where it ran"]
    for item, m, tr, unit in rows_:
        mv = m if isinstance(m, str) else f"{m:.3g}"
        tv = "" if tr is None else f"{tr:.3g}"
        lines.append(f"#   {item:58s} {mv:>12s} {tv:>10s} {unit}")
    return "\n".join(lines)
