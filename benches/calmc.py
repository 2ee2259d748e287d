import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import calcmp  # noqa: E402
import calrep  # noqa: E402
import dcpath  # noqa: E402
import drvcodes  # noqa: E402
import spicerun as sr  # noqa: E402

VS_CODES = (0, 31)              # the 50 mV code (least signal per Ohm) and the top of the comparator's common mode
PD_HELD = 14                    # replica pull-down during the pull-up tables (the pull-up balance does not use it)
PU_BITS, PD_BITS = calrep.PU_BITS, calrep.PD_BITS
PU_TOP = calrep.PU_TOP
TRIM_BITS, TRIM_TOP = calcmp.TRIM_BITS, calcmp.TRIM_TOP
WINDOW_MV = 0.4                 # residual bisection range, +-; a trim step is about 0.12 mV
WINDOW_STEPS = 6                # 12.5 uV resolution, 0.07 Ohm of pull-up at Vs code 0
MSB_POINTS = 3                  # sweep points of the pull-up MSB's step, which in one point went into gmin stepping
SWEEP_FILE = "calmc_dc.dat"
CMP_FILE = "calmc_cmp.sp"
SEED_LINE = re.compile(r"^\s*\.options?\b.*\bseed\s*=", re.I)
VECTORS = (["v(rinp)", "v(rinn)", "v(vsr)", "v(vsd)", "v(pad)", "i(vmeas)"]
           + [f"v(pu{k})" for k in range(PU_BITS)] + [f"v(en_pu{k})" for k in range(PU_BITS)] + ["v(half)"])


# MEASUREMENT

def sar_replay(steps):
    """The trim code a SAR from 0 ends on, from its decisions [(trial, q 0/1)]: a trial is kept when q is low
    (the threshold still above zero). The trials must be the SAR's own."""
    if len(steps) != TRIM_BITS:
        raise sr.SimError(f"trim SAR gave {len(steps)} decisions, expected {TRIM_BITS}")
    code = 0
    for k, (trial, q) in enumerate(steps):
        if q not in (0, 1):
            raise sr.SimError(f"trim SAR decision {q!r} is not 0 or 1")
        want = code + 2 ** (TRIM_BITS - 1 - k)
        if int(trial) != want:
            raise sr.SimError(f"trim SAR step {k} tried code {trial}, not {want}")
        if q == 0:
            code = want
    return code


def nearest_trim(code, thresholds_mv):
    """Of the SAR's code and the next, the one whose threshold lies nearer zero, as auto-zero's rounding decision
    takes it without noise: (code, threshold)."""
    if code not in thresholds_mv:
        raise sr.SimError(f"no threshold at trim code {code}")
    best = min((c for c in (code, code + 1) if c in thresholds_mv), key=lambda c: abs(thresholds_mv[c]))
    return best, thresholds_mv[best]


def calibrated_code(diff_h0, diff_h1, threshold_mv):
    """The pull-up code zcal stores when the comparator decides q = 1 above THRESHOLD: calrep's SAR and half
    decision on the replica's tables less the threshold."""
    return calrep.sar_code(np.asarray(diff_h0, float) - threshold_mv, np.asarray(diff_h1, float) - threshold_mv)


# DECK

def _path(vs_list):
    """Replica and driver pull-up at the same code and Vs in every state: codes in Gray order, half low then
    high, each Vs forward and back in turn."""
    v = sr.vdd()
    states, where = [], []
    for h in (0, 1):
        for i, code in enumerate(dcpath.gray_codes(PU_BITS)):
            for j in range(len(vs_list)) if i % 2 == 0 else reversed(range(len(vs_list))):
                s = {"vsr": vs_list[j], "vsd": vs_list[j], "half": v * h}
                s.update({f"pu{k}": v * ((code >> k) & 1) for k in range(PU_BITS)})
                s.update({f"en_pu{k}": v * ((code >> k) & 1) for k in range(PU_BITS)})
                states.append(s)
                where.append((h, j, code))
    return states, where


def _trim_lines(v, code_vector):
    return [f"let tb = {v} * (floor({code_vector} / {2 ** k}) - 2 * floor({code_vector} / {2 ** (k + 1)}))\n"
            f"alter vt{k} dc = $&tb" for k in range(TRIM_BITS)]


def _decide(v, vd_vector, cm):
    """Control lines: one decision from rest at v(inp) - v(inn) = vd_vector around cm, q left in qq."""
    return [f"let vpp = {cm:.9g} + {vd_vector} / 2", f"let vnn = {cm:.9g} - {vd_vector} / 2",
            "alter vp dc = $&vpp", "alter vn dc = $&vnn",
            f"tran {calcmp.TIME_STEP} {calcmp.FIRST_EDGE + calcmp.DECIDE_AFTER:g}",
            "let qq = v(q)[length(v(q)) - 1]", "let dec = 0", f"if qq > {v / 2:g}", "  let dec = 1", "end"]


def _autozero_lines(v, tag, cm):
    """The trim SAR with the inputs shorted at cm, then residual bisections at its code and the next."""
    out = ["let code = 0", f"let w = {2 ** (TRIM_BITS - 1)}", "while w >= 1", "  let trial = code + w"]
    out += ["  " + x for x in _trim_lines(v, "trial")]
    out += ["  " + x for x in _decide(v, "0", cm)]
    out += [f"  echo sar {tag} $&trial $&dec $&qq", "  if dec = 0", "    let code = trial", "  end",
            "  destroy all", "  let w = w / 2", "end", f"echo sarend {tag} $&code"]
    for offset in (0, 1):
        out += [f"let tc = code + {offset}", f"if tc <= {TRIM_TOP}"]
        out += ["  " + x for x in _trim_lines(v, "tc")]
        out += [f"  let lo = {-WINDOW_MV * 1e-3:g}", f"  let hi = {WINDOW_MV * 1e-3:g}", "  let k = 0",
                f"  while k < {WINDOW_STEPS}", "    let mid = (lo + hi) / 2"]
        out += ["    " + x for x in _decide(v, "mid", cm)]
        out += ["    if dec = 1", "      let hi = mid", "    else", "      let lo = mid", "    end",
                f"    echo trace {tag}_$&tc $&mid $&dec $&qq", "    destroy all", "    let k = k + 1", "  end",
                "end"]
    return out


def comparator_deck():
    """The comparator on its bench sources, as a second circuit of the same session. The corner's header goes in
    without its seed, so the comparator draws the values that follow the replica's and the driver's in the
    sample's sequence: a second run from the same seed would repeat the first devices' draws."""
    header = sr.env("SIGNOFF_HEADER")
    try:
        lines = open(header).read().splitlines()
    except OSError as e:
        raise sr.SimError(f"{header}: {e}") from e
    kept = [x for x in lines if not SEED_LINE.match(x)]
    body = calcmp.fixture(sr.vdd(), calcmp.CM_PULLUP, 0.0, calcmp.TRIM_MID)
    return "\n".join(["* calmc: comparator", *kept, f".include {sr.env('SIGNOFF_NETLIST')}", *body, ".end", ""])


def deck(vs_list):
    """One session for one mismatch draw. A DC sweep takes the replica's comparison and the driver's pull-up at
    every code and Vs, then the comparator circuit is read in, auto-zeroed at the pull-up comparison's common
    mode of each Vs and its residual threshold bisected. The driver's gates come from bench sources at 0 and
    vdd, where predrv's outputs sit at DC."""
    v = sr.vdd()
    pu = " ".join(f"pu{k}" for k in range(PU_BITS))
    pd = " ".join(f"pd{k}" for k in range(PD_BITS))
    gates = " ".join([f"en_pu{k}" for k in range(PU_BITS)] + ["gon"] + ["0"] * (PD_BITS + 1))
    states, where = _path([x * 1e-3 for x in vs_list])
    msb = {f"pu{PU_BITS - 1}": MSB_POINTS, f"en_pu{PU_BITS - 1}": MSB_POINTS}
    at = dcpath.positions(states, msb, 1)

    lines = ["* calmc: replica and driver of one mismatch draw", sr.includes()]
    lines += ["* REPLICA", "vvdda vdda 0 {vdd}", "ven en 0 {vdd}", "vsel sel 0 {vdd}", "vswap swap 0 0",
              "vaz az 0 0"]
    lines += [f"vpd{k} pd{k} 0 {v * ((PD_HELD >> k) & 1)}" for k in range(PD_BITS)]
    lines += [f"xrep vsr {pu} {pd} half en sel swap az calp caln rinp rinn vdda 0 calrep",
              f"rref calp caln {calrep.RREF}", f"cpadp calp 0 {calrep.C_PAD}", f"cpadn caln 0 {calrep.C_PAD}"]

    lines += ["* DRIVER", "vgon gon 0 {vdd}", f"bpad padf 0 v = {drvcodes.PAD_SHARE['pu']} * v(vsd)",
              "vmeas pad padf 0", f"xdrv {gates} vsd pad 0 slvs_drv"]

    lines += ["* PATH"] + dcpath.sources(states, at)
    # inp - inn is a small difference of two nodes near 0.3 V: calrep's own tolerances. The comparator's
    # decisions run at the default reltol, as in its own bench.
    control = ["option rshunt=1e8 reltol=1e-6", dcpath.sweep(at), f"wrdata {SWEEP_FILE} " + " ".join(VECTORS),
               "destroy all", f"source {CMP_FILE}", "option reltol=1e-3"]
    for j, vs in enumerate(vs_list):
        control += _autozero_lines(v, f"vs{j}", 0.75 * vs * 1e-3)
    lines += [".control", "set num_threads=1", *control, ".endc", ".end", ""]
    return "\n".join(lines), (at, where)


# RESULTS

def read_sweep(path, at, where, vs_list, vdd):
    """{(half, Vs index): (replica inp - inn in mV, driver pull-up in Ohm)} as arrays over codes 0..63. The codes,
    half state and Vs must be those of the path."""
    try:
        index, cols = sr.wrdata(path, len(VECTORS))
    except (OSError, ValueError) as e:
        raise sr.SimError(f"{path}: unreadable sweep ({e})") from e
    got = dict(zip(VECTORS, dcpath.pick(index, cols, at, path)))
    rep_code = sum(np.round(got[f"v(pu{k})"] / vdd).astype(int) << k for k in range(PU_BITS))
    drv_code = sum(np.round(got[f"v(en_pu{k})"] / vdd).astype(int) << k for k in range(PU_BITS))
    half = np.round(got["v(half)"] / vdd).astype(int)
    out = {}
    for row, (h, j, code) in enumerate(where):
        if rep_code[row] != code or drv_code[row] != code or half[row] != h:
            raise sr.SimError(f"{path}: point {row} does not hold code {code} at half {h}")
        vs = vs_list[j] * 1e-3
        if abs(got["v(vsr)"][row] - vs) > 1e-7 or abs(got["v(vsd)"][row] - vs) > 1e-7:
            raise sr.SimError(f"{path}: Vs does not follow the path at point {row}")
        diff, ohm = out.setdefault((h, j), (np.full(PU_TOP + 1, np.nan), np.full(PU_TOP + 1, np.nan)))
        diff[code] = (got["v(rinp)"][row] - got["v(rinn)"][row]) * 1e3
        ohm[code] = drvcodes.resistance("pu", got["v(vsd)"][row], got["v(pad)"][row], got["i(vmeas)"][row],
                                        f"{path}: driver code {code}")
    for key, (diff, ohm) in out.items():
        if np.any(np.isnan(diff)) or np.any(np.isnan(ohm)):
            raise sr.SimError(f"{path}: the table at half {key[0]}, Vs index {key[1]} misses a code")
    return out


def read_autozero(text, tags, vdd):
    """From the log: for each tag, the SAR's code and {trim code: residual threshold in mV} at that code and the
    next. A SAR that does not replay, or a threshold at the edge of its window, fails."""
    sar, ends, traces = {}, {}, {}
    for line in text.splitlines():
        w = line.split()
        if len(w) == 5 and w[0] == "sar":
            q = float(w[4])
            if 0.25 * vdd < q < 0.75 * vdd:
                raise sr.SimError(f"trim SAR {w[1]}: q = {q:.3f} V is undecided")
            sar.setdefault(w[1], []).append((int(float(w[2])), int(float(w[3]))))
        elif len(w) == 3 and w[0] == "sarend":
            ends[w[1]] = int(float(w[2]))
    traces = calcmp.parse_traces(text, vdd)
    out = {}
    window = WINDOW_MV * 1e-3
    for tag in tags:
        if tag not in sar or tag not in ends:
            raise sr.SimError(f"auto-zero {tag}: no trim SAR in the log")
        code = sar_replay(sar[tag])
        if code != ends[tag]:
            raise sr.SimError(f"auto-zero {tag}: the SAR ended on {ends[tag]}, its decisions give {code}")
        found = {}
        for c in (code, code + 1):
            key = f"{tag}_{c}"
            if key not in traces:
                if c <= TRIM_TOP:
                    raise sr.SimError(f"auto-zero {tag}: no residual bisection at trim code {c}")
                continue
            th = calcmp.bisection(traces[key], -window, window, WINDOW_STEPS)
            if abs(th) > window * (1 - 2.0 ** (1 - WINDOW_STEPS)):
                raise sr.SimError(f"auto-zero {tag}: the threshold at trim code {c} lies outside +-{WINDOW_MV} mV")
            found[c] = th * 1e3
        out[tag] = (code, found)
    return out


# BENCH

def bench():
    d = sr.workdir()
    v = sr.vdd()
    vs_list = [drvcodes.vs_of_code(c) * 1e3 for c in VS_CODES]
    text_deck, (at, where) = deck(vs_list)
    with open(os.path.join(d, CMP_FILE), "w") as f:
        f.write(comparator_deck())
    path = os.path.join(d, SWEEP_FILE)
    if os.path.exists(path):
        os.remove(path)
    text = sr.run(text_deck, "calmc", d)
    if not os.path.exists(path):
        raise sr.SimError(f"calmc wrote no {SWEEP_FILE}")
    tables = read_sweep(path, at, where, vs_list, v)
    tags = [f"vs{j}" for j in range(len(VS_CODES))]
    autozero = read_autozero(text, tags, v)

    print(f"# calmc at corner {sr.corner()}: replica, driver and comparator of one mismatch draw in one ngspice run, "
          f"Vs ideal, replica pull-down held at code {PD_HELD}")
    print("# vs_code  vs_mV  trim  residual_mV  replica_code  code  driver_nearest  rpu_ohm")
    results = []
    for j, vc in enumerate(VS_CODES):
        d0, ohm = tables[(0, j)]
        d1, _ = tables[(1, j)]
        trim, residual = nearest_trim(*autozero[tags[j]])
        code = calibrated_code(d0, d1, residual)
        replica = calrep.sar_code(d0, d1)
        nearest = int(np.argmin(np.abs(ohm - drvcodes.TARGET)))
        results.append(ohm[code])
        print(f"# {vc:7d}  {vs_list[j]:5.1f}  {trim:4d}  {residual:11.4f}  {replica:12d}  {code:4d}  "
              f"{nearest:14d}  {ohm[code]:7.3f}")
    sys.stdout.flush()
    for r in results:
        sr.figure("rpu_ohm", r, "{:.3f}")


if __name__ == "__main__":
    sr.main(bench)
