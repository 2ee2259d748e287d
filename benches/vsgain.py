"""Loop gain, crossover and phase margin from the loop transfer that benches/vsgain.spice writes.

Run by signoff after each run of the deck (post), in the project's root with SIGNOFF_DIR set. vsgain.dat holds the
frequency and, for each case, gain_CASE (dB) and phase_CASE (degrees) of T = -v(vs) / v(inn).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402
import vsstep  # noqa: E402

CASES = ["h0", "h27", "h31", "d0", "d27", "d31", "c0", "c27", "c31"]


def crossover(freq, gain_db, phase_deg):
    """(crossover frequency in Hz, phase margin in degrees) at the first fall of the gain through 0 dB."""
    freq, gain_db, phase_deg = (np.asarray(a, dtype=float) for a in (freq, gain_db, phase_deg))
    if gain_db[0] <= 0:
        raise sr.SimError(f"loop gain {gain_db[0]:.1f} dB at {freq[0]:.3g} Hz: no crossover to find")
    below = np.nonzero(gain_db < 0)[0]
    if len(below) == 0:
        raise sr.SimError(f"loop gain stays above 0 dB up to {freq[-1]:.3g} Hz")
    k = below[0] - 1
    frac = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    fc = freq[k] * (freq[k + 1] / freq[k]) ** frac
    return fc, 180.0 + phase_deg[k] + frac * (phase_deg[k + 1] - phase_deg[k])


def measure(freq, cases):
    """cases: {name: (gain_db, phase_deg)}. Per-case and worst figures; the DC gain is the lowest frequency's."""
    out = {}
    for name, (gain, phase) in cases.items():
        fc, pm = crossover(freq, gain, phase)
        out[f"gain_{name}_db"] = float(gain[0])
        out[f"fc_{name}_mhz"] = fc / 1e6
        out[f"pm_{name}_deg"] = pm
    out["gain_db"] = min(out[f"gain_{c}_db"] for c in cases)
    out["pm_deg"] = min(out[f"pm_{c}_deg"] for c in cases)
    return out


def main():
    names, cols = vsstep.read_table(os.path.join(sr.env("SIGNOFF_DIR"), "vsgain.dat"))
    col = dict(zip(names, cols))
    cases = {}
    for case in CASES:
        if f"gain_{case}" not in col or f"phase_{case}" not in col:
            raise sr.SimError(f"vsgain.dat lacks case {case}")
        cases[case] = (col[f"gain_{case}"], col[f"phase_{case}"])
    for key, value in measure(cols[0], cases).items():
        sr.figure(key, value)


if __name__ == "__main__":
    sr.main(main)
