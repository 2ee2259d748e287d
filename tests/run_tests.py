"""`make test`: every test of the project, then the sign-off run and the pending list.

Each step is a command; a step that exits non-zero, or cannot run (a missing tool or file), is a failure. The
sign-off step passes on SIGNOFF PASS or SIGNOFF OPEN (everything that failed stands in signoff/pending) and fails on
SIGNOFF FAIL or ERROR. The last line is the count: 'make-test: N passed, N failed'.
"""
import os
import re
import subprocess
import sys
import time

STEPS = [
    ("ser2to1", ["make", "--no-print-directory", "test-ser2to1"]),
    ("units", ["make", "--no-print-directory", "test-units"]),
    ("layout", ["make", "--no-print-directory", "layout"]),
    ("flow", ["make", "--no-print-directory", "flow", f"FLOW_CORES={os.cpu_count() or 1}"]),
    ("flow-drc", ["make", "--no-print-directory", "flow-drc"]),
    ("flow-gl", ["make", "--no-print-directory", "flow-gl"]),
]


def run(name, cmd):
    t = time.time()
    print(f"== {name}: {' '.join(cmd)}", flush=True)
    try:
        p = subprocess.run(cmd)
        ok = p.returncode == 0
    except OSError as e:
        print(f"{name}: cannot run: {e}", flush=True)
        ok = False
    print(f"== {name}: {'passed' if ok else 'FAILED'} ({time.time() - t:.0f} s)", flush=True)
    return ok


def configurations():
    """Every sign-off configuration in signoff/ (the locked limits files are included by them, not run)."""
    return sorted(os.path.join("signoff", f) for f in os.listdir("signoff")
                  if f.endswith(".toml") and not f.endswith(".limits.toml"))


def signoff(config):
    t = time.time()
    print(f"== signoff: signoff run {config}", flush=True)
    try:
        p = subprocess.run(["signoff", "run", config], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as e:
        print(f"signoff: cannot run: {e}", flush=True)
        return False
    print(p.stdout, end="", flush=True)
    lines = [ln for ln in p.stdout.splitlines() if ln.strip()]
    last = lines[-1] if lines else ""
    ok = p.returncode == 0 and (last.startswith("SIGNOFF PASS") or last.startswith("SIGNOFF OPEN"))
    print(f"== signoff {config}: {'passed' if ok else 'FAILED'} ({time.time() - t:.0f} s): {last}", flush=True)
    return ok


RUN_ROOT = "build/signoff"
CMD_CPU = re.compile(r"^bench_cpu_s = ([0-9.eE+-]+)\s*$", re.M)
DECK_CPU = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
CPU_BUDGET_S = 10000


def run_cpu(folder):
    """CPU seconds of one run folder: a command bench's own figure, else the sum of its ngspice analyses."""
    cmd = os.path.join(folder, "command.log")
    if os.path.exists(cmd):
        found = CMD_CPU.findall(open(cmd, errors="replace").read())
        return float(found[-1]) if found else None
    total, seen = 0.0, False
    for name in sorted(os.listdir(folder)):
        if name.endswith(".log"):
            for v in DECK_CPU.findall(open(os.path.join(folder, name), errors="replace").read()):
                total += float(v)
                seen = True
    return total if seen else None


def cpu_table(names, root=RUN_ROOT):
    """CPU by bench over every run folder of the sign-off runs of the configurations NAMES (a bench of any
    configuration but the first is listed as CONFIG/BENCH); False when a run's CPU can't be read."""
    by_bench, unread = {}, []
    for n, name in enumerate(names):
        top = os.path.join(root, name)
        if not os.path.isdir(top):
            print(f"CPU table: {top} does not exist", flush=True)
            return False
        for folder, dirs, files in os.walk(top):
            if "command.log" not in files and "run.log" not in files:
                continue
            parts = os.path.relpath(folder, top).split(os.sep)
            # bench runs sit under spec/BENCH/..., a fault's under faults/NAME/run/spec/BENCH/...; other logs are
            # signoff's own
            if "spec" not in parts or parts.index("spec") + 1 >= len(parts):
                continue
            bench = parts[1] if parts[0] == "spec" else "/".join(parts[:2])
            if n:
                bench = f"{name}/{bench}"
            cpu = run_cpu(folder)
            if cpu is None:
                unread.append(os.path.relpath(folder, root))
                continue
            runs, total = by_bench.get(bench, (0, 0.0))
            by_bench[bench] = (runs + 1, total + cpu)
    print("== CPU by bench (sign-off run, every corner and sample)", flush=True)
    print(f"{'bench':<32} {'runs':>5} {'CPU-s':>9}")
    for bench, (runs, total) in sorted(by_bench.items(), key=lambda kv: -kv[1][1]):
        print(f"{bench:<32} {runs:>5} {total:>9.0f}")
    whole = sum(t for _, t in by_bench.values())
    print(f"{'sum':<32} {'':>5} {whole:>9.0f}  (budget {CPU_BUDGET_S})", flush=True)
    for u in unread:
        print(f"CPU not readable: {u}", flush=True)
    if whole > CPU_BUDGET_S:
        print(f"CPU table: the sign-off run took {whole:.0f} CPU-s, over the budget of {CPU_BUDGET_S} "
              f"(listed in signoff/pending as cpu_budget)", flush=True)
    return not unread


def main():
    os.chdir(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    t0 = time.time()
    results = [run(n, c) for n, c in STEPS]
    configs = configurations()
    results += [signoff(c) for c in configs]
    results.append(cpu_table([os.path.splitext(os.path.basename(c))[0] for c in configs]))
    print("== signoff/pending: every unmet figure and every part not built yet", flush=True)
    try:
        print(open("signoff/pending").read(), end="", flush=True)
    except OSError as e:
        print(f"signoff/pending: cannot read: {e}")
        results.append(False)
    print(f"== wall time {time.time() - t0:.0f} s", flush=True)
    npass = sum(results)
    nfail = len(results) - npass
    print(f"make-test: {npass} passed, {nfail} failed", flush=True)
    sys.exit(1 if nfail else 0)


if __name__ == "__main__":
    main()
