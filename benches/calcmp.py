import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402

TRIM_BITS = 7
TRIM_MID = 64
TRIM_TOP = 2 ** TRIM_BITS - 1
CM_LEVELS = (0.01, 0.36, 0.42)   # comparison common modes checked (V), design review R4
CM_PULLUP = 0.36                 # the pull-up comparison's common mode at the top Vs codes (V)
SPAN_MV = 16.0                   # bisection range of v(inp) - v(inn), +-SPAN_MV
STEPS = 12                       # offset bisection: 7.8 uV resolution
STEPS_WEIGHT = 14                # bit weights: 2 uV resolution against a 0.12 mV step
STEPS_FINE = 15                  # threshold for the decision time: 1 uV resolution
OVERDRIVE_MV = 1.0               # common-mode decisions, after the trim cancels the offset
TDEC_UV = 10.0                   # decision-time overdrive
TDEC_FAR_UV = 1000.0             # second overdrive, for the regeneration time constant
CYCLES = 3                       # decisions in a row in the common-mode check
C_INPUT = 1e-12                  # replica capacitor on each comparator input (F)
NOISE_FLOOR_HZ = 1e5             # auto-zero repeats at every Vs code, far more often than this
WINDOW_LEVEL = 0.1               # end of integration: the first latch output has fallen 0.1 V from its reset level
K_BOLTZMANN = 1.380649e-23

CLOCK_DELAY = 0.2e-9
CLOCK_EDGE = 50e-12
PERIOD = 6.4e-9
FIRST_EDGE = CLOCK_DELAY + CLOCK_EDGE / 2
DECIDE_AFTER = 2.4e-9            # q is read this long after the clock edge
TIME_STEP = "20p"                # 10 ps gave the same thresholds

INNER_NODESET = {"xd.s1": 0.0, "xd.s2": 1.0, "xd.xb": 0.0, "xd.yb": 0.0, "xd.ckb": 1.0, "xd.ck1": 1.0,
                 "xd.ck2": 0.0, "xd.x": 1.0, "xd.y": 1.0, "xd.xp": 1.0, "xd.yp": 1.0, "xd.a": 0.0, "xd.b": 0.0}


# MEASUREMENT

def trim_bits(code):
    if not 0 <= int(code) <= TRIM_TOP or int(code) != code:
        raise sr.SimError(f"trim code {code} is outside 0..{TRIM_TOP}")
    return [(int(code) >> k) & 1 for k in range(TRIM_BITS)]


def bisection(trace, lo, hi, steps):
    """Threshold of v(inp) - v(inn) from a bisection trace [(mid, decision 0/1), ...] that started on [lo, hi].
    The trace must be the one that bisection made: its length and every midpoint are checked."""
    if len(trace) != steps:
        raise sr.SimError(f"bisection gave {len(trace)} steps, expected {steps}")
    for mid, decision in trace:
        if decision not in (0, 1):
            raise sr.SimError(f"bisection decision {decision!r} is not 0 or 1")
        expected = (lo + hi) / 2
        if abs(mid - expected) > max(0.01 * (hi - lo), 1e-5 * abs(expected)):    # the log keeps 6 digits
            raise sr.SimError(f"bisection midpoint {mid} is not {expected}: the trace is not a bisection")
        if decision:
            hi = expected
        else:
            lo = expected
    return (lo + hi) / 2


def cancelling_code(threshold_mv, step_mv):
    """The trim code that brings the threshold nearest to 0, clamped to the code range."""
    if not step_mv > 0:
        raise sr.SimError(f"trim step {step_mv} mV has the wrong sign or is zero")
    return int(min(max(TRIM_MID + round(threshold_mv / step_mv), 0), TRIM_TOP))


def trim_step(threshold_low_mv, threshold_high_mv, code_low=0, code_high=TRIM_TOP):
    """Mean trim step in the sense q = 1 when vd + offset + (code - 64) step > 0."""
    return -(threshold_high_mv - threshold_low_mv) / (code_high - code_low)


def bit_weights(thresholds_mv):
    """Threshold shift of each trim bit alone (mV, in the sense of the step), from thresholds at code 0 and at
    each single-bit code 2^j."""
    try:
        base = thresholds_mv[0]
        return np.array([base - thresholds_mv[2 ** j] for j in range(TRIM_BITS)], dtype=float)
    except (KeyError, TypeError) as e:
        raise sr.SimError(f"bit weights: threshold missing ({e})")


def code_steps(weights):
    """Threshold step at every code change k -> k + 1 of a binary trim whose bits add: the bit that turns on
    minus every bit below it that turns off."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (TRIM_BITS,) or not np.all(np.isfinite(weights)):
        raise sr.SimError(f"code steps: expected {TRIM_BITS} finite bit weights")
    steps = []
    for k in range(TRIM_TOP):
        j = (~k & (k + 1)).bit_length() - 1
        steps.append(weights[j] - weights[:j].sum())
    return np.array(steps)


def nonmonotonic(steps):
    """Steps that do not move the threshold the way the mean step does (zero counts as a miss)."""
    steps = np.asarray(steps, dtype=float)
    if len(steps) == 0 or not np.all(np.isfinite(steps)):
        raise sr.SimError("no trim steps to judge")
    sign = np.sign(np.mean(steps))
    if sign == 0:
        raise sr.SimError("the trim does not move the threshold")
    return int(np.sum(steps * sign <= 0))


def crossing(t, v, level, rising, after=0.0):
    """First time after AFTER at which v crosses level in the given direction, interpolated; None if never."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v >= level
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        if t[i + 1] <= after or above[i + 1] != rising:
            continue
        return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return None


def decision_time(t, ck, q, vdd, q_rises):
    """Clock edge (rising through vdd/2) to q through vdd/2 in its expected direction."""
    edge = crossing(t, ck, vdd / 2, True)
    if edge is None:
        raise sr.SimError("decision time: no rising clock edge")
    change = crossing(t, q, vdd / 2, q_rises, after=edge)
    if change is None:
        raise sr.SimError(f"decision time: q never {'rose' if q_rises else 'fell'} after the clock edge")
    return change - edge


def worst_decision_time(runs, vdd):
    """The slowest of several runs, each (t, ck, q, q_rises)."""
    if not runs:
        raise sr.SimError("decision time: no runs")
    return max(decision_time(t, ck, q, vdd, rises) for t, ck, q, rises in runs)


def regeneration_tau(t_near, t_far, v_near, v_far):
    """Time constant of t = t0 + tau ln(V0 / |v|) through two decisions: t_near at overdrive v_near and t_far at
    the larger v_far. A comparator that is not slower nearer its threshold fails, because the law cannot hold."""
    if not 0 < v_near < v_far:
        raise sr.SimError(f"regeneration: overdrives {v_near:g} and {v_far:g} must be positive and rising")
    if not (np.isfinite(t_near) and np.isfinite(t_far) and t_near > t_far > 0):
        raise sr.SimError(f"regeneration: decision times {t_near:g} at {v_near:g} and {t_far:g} at {v_far:g} do "
                          f"not grow towards the threshold")
    return (t_near - t_far) / np.log(v_far / v_near)


def integration_window(t, ck, x, y, vdd, level=WINDOW_LEVEL):
    """Clock edge to the moment the first latch output (reset high) has fallen by LEVEL."""
    edge = crossing(t, ck, vdd / 2, True)
    if edge is None:
        raise sr.SimError("integration window: no rising clock edge")
    ends = [e for e in (crossing(t, x, vdd - level, False, edge), crossing(t, y, vdd - level, False, edge))
            if e is not None]
    if not ends:
        raise sr.SimError("integration window: neither latch output left reset")
    return edge, min(ends) - edge


def sinc_weight(f, window):
    """Power response of an integrator over WINDOW, normalised to 1 at DC; beyond its first null the lobes are
    replaced by their mean so that a coarse log grid does not alias them."""
    x = np.asarray(f, dtype=float) * window
    return np.where(x < 1, np.sinc(x) ** 2, 1 / (2 * (np.pi * x) ** 2))


def integrated_noise(f, density, window, floor=NOISE_FLOOR_HZ):
    """rms input noise (V) of an integration over WINDOW (s), from an input-referred density (V/rtHz) on f (Hz)."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != density.shape or len(f) < 10 or not np.all(np.isfinite(density)):
        raise sr.SimError("noise: no usable input-referred spectrum")
    if not window > 0:
        raise sr.SimError(f"noise: integration window {window} is not positive")
    if np.any(np.diff(f) <= 0) or f[0] > floor or f[-1] < 20 / window:
        raise sr.SimError(f"noise: the spectrum must run from {floor:g} Hz to at least {20 / window:.3g} Hz")
    keep = f >= floor
    return float(np.sqrt(np.trapezoid(density[keep] ** 2 * sinc_weight(f[keep], window), f[keep])))


def ktc_noise(temp_c, capacitance=C_INPUT):
    """kT/C of both inputs' capacitors (V rms, differential)."""
    return float(np.sqrt(2 * K_BOLTZMANN * (temp_c + 273.15) / capacitance))


# DECKS

def fixture(vdd, cm, vd, code, inner=True, initial_q=None):
    """The comparator as the replica drives it: each input through 12 kOhm onto 1 pF, ck from a logic buffer,
    q into a logic input."""
    bits = trim_bits(code)
    lines = [
        "vdda vdda 0 {vdd}",
        f"vp sp 0 {cm + vd / 2:.9f}",
        f"vn sn 0 {cm - vd / 2:.9f}",
        "xrp sp inp 0 rppd w=2u l=92.6u",
        "xrn sn inn 0 rppd w=2u l=92.6u",
        "xcp inp 0 cap_cmim w=25.8u l=25.8u",
        "xcn inn 0 cap_cmim w=25.8u l=25.8u",
        f"vck cks 0 pulse(0 {{vdd}} {CLOCK_DELAY:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
        f"{PERIOD / 2 - CLOCK_EDGE:g} {PERIOD:g})",
        "xck ck cks vdda 0 sg13g2_buf_2",
    ]
    lines += [f"vt{k} trim{k} 0 {vdd * b:g}" for k, b in enumerate(bits)]
    pins = " ".join(f"trim{k}" for k in range(TRIM_BITS))
    lines.append(f"xd inp inn ck {pins} q vdda 0 calcmp")
    lines.append("xload qload q vdda 0 sg13g2_buf_1")
    nodes = {"ck": 0.0, "xck.net1": 1.0, "xload.net1": 0.0}
    if inner:
        nodes.update(INNER_NODESET)
    if initial_q is not None:
        nodes["q"] = float(initial_q)
        nodes["xload.net1"] = float(initial_q)
        if inner:
            nodes["xd.s1"], nodes["xd.s2"] = float(initial_q), 1.0 - float(initial_q)
    elif inner:
        # A hint only: as an initial condition the trim reference's tail would start the decision wrong.
        nodes["xd.tr"] = 0.55
    sets = " ".join(f"v({n})={vdd * x:g}" for n, x in nodes.items())
    lines.append((".ic " if initial_q is not None else ".nodeset ") + sets)
    return lines


def _alter_trim(vdd, code):
    return [f"alter vt{k} dc = {vdd * b:g}" for k, b in enumerate(trim_bits(code))]


def bisection_script(vdd, jobs):
    """Control lines for bisections; JOBS: (tag, cm, code, steps). Each step is one decision from rest, read at
    the end of the run; the trace lines carry the midpoints and decisions."""
    out = []
    for tag, cm, code, steps in jobs:
        out += _alter_trim(vdd, code)
        out += [f"let lo = {-SPAN_MV * 1e-3:g}", f"let hi = {SPAN_MV * 1e-3:g}", "let k = 0",
                f"while k < {steps}",
                "  let mid = (lo + hi) / 2",
                f"  let vpp = {cm} + mid / 2",
                f"  let vnn = {cm} - mid / 2",
                "  alter vp dc = $&vpp",
                "  alter vn dc = $&vnn",
                f"  tran {TIME_STEP} {FIRST_EDGE + DECIDE_AFTER:g}",
                "  let qq = v(q)[length(v(q)) - 1]",
                "  let dec = 0",
                f"  if qq > {vdd / 2:g}",
                "    let dec = 1",
                "    let hi = mid",
                "  else",
                "    let lo = mid",
                "  end",
                f"  echo trace {tag} $&mid $&dec $&qq",
                "  destroy all",
                "  let k = k + 1",
                "end"]
    return out


def deck(title, body, control):
    return "\n".join([title, sr.includes(), *body, ".control", "set num_threads=1", *control, ".endc", ".end", ""])


def parse_traces(text, vdd):
    """trace lines of a log: {tag: [(mid V, decision)]}; an undecided q (within 0.25..0.75 vdd) fails."""
    traces = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 5 or words[0] != "trace":
            continue
        tag, mid, dec, q = words[1], float(words[2]), int(float(words[3])), float(words[4])
        if 0.25 * vdd < q < 0.75 * vdd:
            raise sr.SimError(f"bisection {tag}: q = {q:.3f} V is undecided at the end of the run")
        traces.setdefault(tag, []).append((mid, dec))
    return traces


def thresholds(d, jobs, name, inner=True, initial_q=None):
    """Run bisections (tag, cm, code, steps) in one ngspice session; thresholds in mV by tag. With INITIAL_Q every
    decision starts from q at that level, as decision_run does."""
    v = sr.vdd()
    body = fixture(v, CM_PULLUP, 0.0, TRIM_MID, inner, initial_q)
    text = sr.run(deck(f"calcmp bisections {name}", body, bisection_script(v, jobs)), f"calcmp_bisect_{name}", d)
    traces = parse_traces(text, v)
    out = {}
    for tag, cm, code, steps in jobs:
        if tag not in traces:
            raise sr.SimError(f"bisection {tag}: no trace in the log")
        out[tag] = 1e3 * bisection(traces[tag], -SPAN_MV * 1e-3, SPAN_MV * 1e-3, steps)
    return out


def decision_run(d, name, cm, vd, code, initial_q, cycles=1):
    """One run from q = initial_q; waveforms of ck, q, the latch outputs and the integration nodes."""
    v = sr.vdd()
    body = fixture(v, cm, vd, code, True, initial_q)
    stop = FIRST_EDGE + (cycles - 1) * PERIOD + DECIDE_AFTER
    out = os.path.join(d, f"calcmp_{name}.dat")
    control = ["set wr_singlescale", "set wr_vecnames",
               f"tran {TIME_STEP} {stop:g}",
               f"wrdata {out} v(ck) v(q) v(xd.x) v(xd.y) v(xd.a) v(xd.b)"]
    sr.run(deck(f"calcmp decision {name}", body, control), f"calcmp_{name}", d)
    t, (ck, q, x, y, a, b) = read_columns(out, 6)
    return t, ck, q, x, y, a, b


def read_columns(path, n):
    try:
        a = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as e:
        raise sr.SimError(f"{path}: {e}")
    if a.ndim != 2 or a.shape[1] != n + 1 or a.shape[0] < 10:
        raise sr.SimError(f"{path}: expected {n} vectors, got shape {a.shape}")
    return a[:, 0], [a[:, k + 1] for k in range(n)]


def decisions_in_a_row(t, q, vdd, cycles):
    """q read DECIDE_AFTER each clock edge, one per decision; an undecided q fails."""
    out = []
    for n in range(cycles):
        probe = FIRST_EDGE + n * PERIOD + DECIDE_AFTER
        if probe > t[-1]:
            raise sr.SimError(f"decision {n}: the run ends at {t[-1]:.3g} s, before {probe:.3g} s")
        level = float(np.interp(probe, t, q))
        if 0.25 * vdd < level < 0.75 * vdd:
            raise sr.SimError(f"decision {n}: q = {level:.3f} V is undecided")
        out.append(int(level > vdd / 2))
    return out


def noise_run(d, cm, hold, window):
    """Input-referred noise of the input pair and its load at the integration phase's operating point: ck high,
    integration nodes held at HOLD and the latch nodes at vdd through bench inductors (open at the noise
    frequencies), inputs from ideal sources so that only the comparator's own noise is counted."""
    v = sr.vdd()
    pins = " ".join(f"trim{k}" for k in range(TRIM_BITS))
    body = ["vdda vdda 0 {vdd}", f"vp inp 0 dc {cm} ac 1", f"vn inn 0 {cm}", "vck cks 0 {vdd}",
            "xck ck cks vdda 0 sg13g2_buf_2"]
    body += [f"vt{k} trim{k} 0 {v * b:g}" for k, b in enumerate(trim_bits(TRIM_MID))]
    body += [f"xd inp inn ck {pins} q vdda 0 calcmp", "xload qload q vdda 0 sg13g2_buf_1",
             f"vha ha 0 {hold:.6f}", f"vhb hb 0 {hold:.6f}", "la xd.a ha 1e3", "lb xd.b hb 1e3"]
    body += [f"l{n} xd.{n} vdda 1e3" for n in ("x", "y", "xp", "yp")]
    out = os.path.join(d, "calcmp_noise.dat")
    control = ["op", "noise v(xd.a,xd.b) vp dec 40 1e4 2e11", "setplot noise1", f"wrdata {out} inoise_spectrum"]
    sr.run(deck("calcmp noise", body, control), "calcmp_noise", d)
    try:
        f, (density,) = sr.wrdata(out, 1)
    except (OSError, ValueError) as e:
        raise sr.SimError(f"{out}: {e}")
    return integrated_noise(f, density, window)


# FIGURES

def timing(d):
    """Decision times at TDEC_UV and TDEC_FAR_UV either side of the threshold (the slower of each pair), the
    integration window and the integration nodes' level at its end, from the TDEC_UV run whose q rises. Each
    side's threshold is bisected from the q that side's runs start from: a comparator under mismatch moved its
    threshold by 10-50 uV with the state it started from, more than TDEC_UV (doc/notes/calcmp-tdec-start-state.md)."""
    v = sr.vdd()
    start = {}
    for sign, name in ((1, "tdec_up"), (-1, "tdec_down")):
        q0 = 0 if sign > 0 else 1
        start[sign] = thresholds(d, [("mid", CM_PULLUP, TRIM_MID, STEPS_FINE)], name, initial_q=q0)["mid"]
    worst = {}
    for overdrive_uv, suffix in ((TDEC_UV, ""), (TDEC_FAR_UV, "_far")):
        runs = []
        for sign, name in ((1, "tdec_up"), (-1, "tdec_down")):
            vd = (start[sign] + sign * overdrive_uv * 1e-3) * 1e-3
            t, ck, q, x, y, a, b = decision_run(d, name + suffix, CM_PULLUP, vd, TRIM_MID,
                                                initial_q=0 if sign > 0 else 1)
            runs.append((t, ck, q, sign > 0))
            if sign > 0 and overdrive_uv == TDEC_UV:
                edge, window = integration_window(t, ck, x, y, v)
                level = float(np.interp(edge + window, t, (a + b) / 2))
        worst[overdrive_uv] = worst_decision_time(runs, v)
    return worst[TDEC_UV], worst[TDEC_FAR_UV], window, level


def characterise(d):
    """Nominal offset and signed trim step at the pull-up common mode, noise with the kT/C of both 1 pF inputs,
    decision time at 10 uV and the regeneration time constant from 10 uV and 1 mV."""
    found = thresholds(d, [("mid", CM_PULLUP, TRIM_MID, STEPS_FINE), ("low", CM_PULLUP, 0, STEPS),
                           ("high", CM_PULLUP, TRIM_TOP, STEPS)], "char")
    step = trim_step(found["low"], found["high"])
    tdec, tdec_far, window, level = timing(d)
    tau = regeneration_tau(tdec, tdec_far, TDEC_UV, TDEC_FAR_UV)
    own = noise_run(d, CM_PULLUP, level / 2, window)
    total = np.hypot(own, ktc_noise(float(sr.env("SIGNOFF_TEMP"))))
    return dict(offset_mv=-found["mid"], trim_step_mv=step, noise_uv=total * 1e6, tdec_ns=tdec * 1e9,
                tau_ns=tau * 1e9)


def bisection_jobs(trim=True, decisions=True):
    """Bisections (tag, cm, code, steps) of one session. Both parts need the thresholds at codes 64, 0 and 127 (the
    mean step sets the cancelling codes); the trim sweep adds every single-bit code, the decisions the other
    common modes."""
    codes = [0] + [2 ** j for j in range(TRIM_BITS - 1)] if trim else [0]
    jobs = [("mid", CM_PULLUP, TRIM_MID, STEPS_FINE), ("top", CM_PULLUP, TRIM_TOP, STEPS_WEIGHT)]
    jobs += [(f"code{code}", CM_PULLUP, code, STEPS_WEIGHT) for code in codes]
    if decisions:
        jobs += [(f"cm{k}", cm, TRIM_MID, STEPS) for k, cm in enumerate(CM_LEVELS) if cm != CM_PULLUP]
    return jobs


def bench(trim=True, decisions=True):
    d = sr.workdir()
    v = sr.vdd()
    found = thresholds(d, bisection_jobs(trim, decisions), "bench")
    step = trim_step(found["code0"], found["top"])

    # TRIM LINEARITY
    if trim:
        by_code = {TRIM_MID: found["mid"], 0: found["code0"]}
        by_code.update({2 ** j: found[f"code{2 ** j}"] for j in range(TRIM_BITS - 1)})
        weights = bit_weights(by_code)
        steps = code_steps(weights)
        sr.figure("cmp_trim_step_mv", step)
        sr.figure("cmp_trim_nonmono", nonmonotonic(steps))
        sr.figure("cmp_trim_step_min_mv", float(np.min(steps)))
        sr.figure("cmp_trim_step_max_mv", float(np.max(steps)))
        sr.figure("cmp_trim_sum_err_mv", float(np.sum(weights) - (found["code0"] - found["top"])))
    if not decisions:
        return

    # COMMON-MODE DECISIONS
    found.update({f"cm{k}": found["mid"] for k, cm in enumerate(CM_LEVELS) if cm == CM_PULLUP})
    errors = 0
    for k, cm in enumerate(CM_LEVELS):
        code = cancelling_code(found[f"cm{k}"], step)
        for sign in (1, -1):
            name = f"cm{k}_{'up' if sign > 0 else 'down'}"
            t, ck, q, *_ = decision_run(d, name, cm, sign * OVERDRIVE_MV * 1e-3, code,
                                        initial_q=0 if sign > 0 else 1, cycles=CYCLES)
            want = 1 if sign > 0 else 0
            errors += sum(x != want for x in decisions_in_a_row(t, q, v, CYCLES))
        sr.figure(f"cmp_offset_cm{k}_mv", -found[f"cm{k}"])
        sr.figure(f"cmp_code_cm{k}", code)

    # TIMING AND NOISE
    tdec, tdec_far, window, level = timing(d)
    tau = regeneration_tau(tdec, tdec_far, TDEC_UV, TDEC_FAR_UV)
    own = noise_run(d, CM_PULLUP, level / 2, window)

    sr.figure("cmp_cm_errors", errors)
    sr.figure("cmp_offset_mv", -found["mid"])
    sr.figure("cmp_noise_uv", own * 1e6)
    sr.figure("cmp_noise_ktc_uv", np.hypot(own, ktc_noise(float(sr.env("SIGNOFF_TEMP")))) * 1e6)
    sr.figure("cmp_window_ns", window * 1e9)
    sr.figure("cmp_tdec_ns", tdec * 1e9)
    sr.figure("cmp_tdec_far_ns", tdec_far * 1e9)
    sr.figure("cmp_tau_ns", tau * 1e9)


def mismatch():
    d = sr.workdir()
    found = thresholds(d, [("mid", CM_PULLUP, TRIM_MID, STEPS)], "mc")
    sr.figure("cmp_offset_mv", -found["mid"])


def main():
    p = argparse.ArgumentParser(description="calcmp bench: decisions, trim, noise and decision time")
    part = p.add_mutually_exclusive_group()
    part.add_argument("--mc", action="store_true", help="offset of one mismatch sample")
    part.add_argument("--trim", action="store_true", help="the trim sweep alone: mean step and monotonicity")
    part.add_argument("--decisions", action="store_true",
                      help="all but the trim sweep: common-mode decisions, noise and decision time")
    args = p.parse_args()
    if args.mc:
        sr.main(mismatch)
    else:
        sr.main(lambda: bench(trim=not args.decisions, decisions=not args.trim))


if __name__ == "__main__":
    main()
