"""Vs through the entry into HS: the regulator, the real predrivers and driver halves, the channel from LP-00.

A command bench (cells predrv, slvs_drv, vsdac, vsamp, vspass, lpdrv). The driver codes come from the DC search at
Vs code 27 with the pull-down trimmed at code 12. The operating point is LP-00: both pads held at 0 V by the two LP
drivers, the HS driver off, Vs regulated on the dummy. On one edge hs_en rises, reg_ld falls and lp_en falls; the
driver then sends HS-0 into the channel and the 100 Ohm receiver.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import drvcodes  # noqa: E402
import spicerun as sr  # noqa: E402
import vsstep  # noqa: E402

VS_CODE = 27
WCLK_PERIOD = 6.4e-9
HS_ZERO_PERIODS = 24          # the sequencer's HS-ZERO before the first sync bit
T_HS = 5e-9
T_SYNC = T_HS + HS_ZERO_PERIODS * WCLK_PERIOD
T_STOP = T_SYNC + 50e-9       # a 200 ns tail read the same figures within 0.005 mV and 0.01 ns (tt)
EDGE = 83e-12                 # 0-100 % ramp of a 50 ps 20-80 % edge
# HS-0 holds still from a few ns after the edge to the end, so the step may grow to MAX_STEP there. Breakpoints
# every FINE_STEP for FINE_SPAN after the edge hold the dip and its recovery (19.2 ns at ff). Against a 10 ps step
# this read the dip within 0.02 mV, the recovery within 3 ps and Vs from the sync on within 0.05 uV at every
# corner, where a 50 ps step throughout read the dip up to 0.15 mV deep on 1.6 times the time points.
MAX_STEP = 500e-12
FINE_STEP = 50e-12
FINE_SPAN = 25e-9
SAVED = ["v(vs)", "v(txp)", "v(txm)", "v(rxp)", "v(rxm)"]


def breakpoints():
    """A PWL whose corners every FINE_STEP for FINE_SPAN after the edge hold the time step fine there."""
    times = T_HS + FINE_STEP * np.arange(round(FINE_SPAN / FINE_STEP))
    return "PWL(0 0 " + " ".join(f"{x:.6e} {1e-3 * (k % 2):g}" for k, x in enumerate(times)) + ")"


def deck(codes, vdd):
    pu, pd = codes["pu"], codes["pd"]
    bits = " ".join("hi" if (VS_CODE >> b) & 1 else "lo" for b in range(5))
    pu_pins = " ".join("hi" if (pu >> b) & 1 else "lo" for b in range(6))
    pd_pins = " ".join("hi" if (pd >> b) & 1 else "lo" for b in range(5))
    gp = " ".join(f"gup{k}" for k in range(7)) + " " + " ".join(f"gdp{k}" for k in range(6))
    gm = " ".join(f"gum{k}" for k in range(7)) + " " + " ".join(f"gdm{k}" for k in range(6))
    target = drvcodes.vs_of_code(VS_CODE)
    lines = [
        "* hsentry: Vs through the entry into HS",
        sr.includes(["spice/vsreg.spice", "benches/chan15.spice"]),
        "",
        *sr.supplies_and_iref(),
        "",
        "* ONE EDGE: hs_en up, reg_ld and lp_en down",
        f"VHS hs 0 PWL(0 0 {T_HS} 0 {T_HS + EDGE} {{vdd}})",
        f"VLD ld 0 PWL(0 {{vdd}} {T_HS} {{vdd}} {T_HS + EDGE} 0)",
        f"VLP lp 0 PWL(0 {{vdd}} {T_HS} {{vdd}} {T_HS + EDGE} 0)",
        "",
        "* REGULATOR, PREDRIVERS, DRIVER HALVES (HS-0: txp low, txm high)",
        f"XREG iref {bits} hi ld lo vs vdda 0 vsreg",
        f"XPDP lo {pu_pins} {pd_pins} hs {gp} vdd 0 predrv",
        f"XPDM hi {pu_pins} {pd_pins} hs {gm} vdd 0 predrv",
        f"XDP {gp} vs txp 0 slvs_drv",
        f"XDM {gm} vs txm 0 slvs_drv",
        "",
        "* LP DRIVERS AT LP-00, CHANNEL, RECEIVER",
        "XLPP lo lp txp vdd 0 lpdrv",
        "XLPM lo lp txm vdd 0 lpdrv",
        "XCH txp txm rxp rxm chan15",
        "RRX rxp rxm 100",
        "",
        "* TIME STEP",
        f"VFINE fine 0 {breakpoints()}",
        "RFINE fine 0 1meg",
        "",
        f".nodeset v(vs)={target:.4f}",
        ".options klu",
        ".save " + " ".join(SAVED),
        f".tran 10p {T_STOP:.6e} 0 {MAX_STEP:.3e}",
        ".control",
        "set num_threads=1",
        "run",
        "linearize " + " ".join(SAVED),
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata hsentry.dat " + " ".join(SAVED),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(t, vs, rxd, t_hs=T_HS, t_sync=T_SYNC):
    """Figures from Vs and the far-end differential voltage. The final Vs is the last sample."""
    final = float(vs[-1])
    k_sync = int(np.searchsorted(t, t_sync))
    if k_sync >= len(t):
        raise sr.SimError(f"the run ends before the first sync bit ({t_sync:.4g} s)")
    return {
        "vs_err_mv": vsstep.worst_deviation(t, vs, t_sync, final) * 1e3,
        "dip_mv": vsstep.worst_deviation(t, vs, t_hs, final) * 1e3,
        "recover_ns": vsstep.settle_time(t, vs, t_hs, t[-1], final) * 1e9,
        "vs_final_mv": final * 1e3,
        "rx_sync_mv": float(rxd[k_sync]) * 1e3,
    }


def main():
    d = sr.workdir()
    codes = drvcodes.find_codes(drvcodes.vs_of_code(VS_CODE), drvcodes.vs_of_code(drvcodes.PD_TRIM_CODE))
    sr.run(deck(codes, sr.vdd()), "hsentry", d)
    names, cols = vsstep.read_table(os.path.join(d, "hsentry.dat"))
    for name in SAVED:
        if name not in names:
            raise sr.SimError(f"hsentry.dat lacks {name}")
    col = {n: c for n, c in zip(names, cols)}
    figs = measure(cols[0], col["v(vs)"], col["v(rxp)"] - col["v(rxm)"])
    if figs["rx_sync_mv"] > -20:
        raise sr.SimError(f"no HS-0 at the far end at the first sync bit ({figs['rx_sync_mv']:.1f} mV)")
    sr.figure("pu_code", codes["pu"])
    sr.figure("pd_code", codes["pd"])
    for key, value in figs.items():
        sr.figure(key, value)


if __name__ == "__main__":
    sr.main(main)
