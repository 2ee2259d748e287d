"""`make test`: every test of the project, then the sign-off run and the pending list.

Each step is a command; a step that exits non-zero, or cannot run (a missing tool or file), is a failure. The
sign-off step passes on SIGNOFF PASS or SIGNOFF OPEN (everything that failed stands in signoff/pending) and fails on
SIGNOFF FAIL or ERROR. The last line is the count: 'make-test: N passed, N failed'.
"""
import os
import subprocess
import sys
import time

STEPS = [
    ("ser2to1", ["make", "--no-print-directory", "test-ser2to1"]),
    ("units", ["make", "--no-print-directory", "test-units"]),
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


def signoff():
    t = time.time()
    print("== signoff: signoff run signoff/crislane.toml", flush=True)
    try:
        p = subprocess.run(["signoff", "run", "signoff/crislane.toml"], stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True)
    except OSError as e:
        print(f"signoff: cannot run: {e}", flush=True)
        return False
    print(p.stdout, end="", flush=True)
    lines = [ln for ln in p.stdout.splitlines() if ln.strip()]
    last = lines[-1] if lines else ""
    ok = p.returncode == 0 and (last.startswith("SIGNOFF PASS") or last.startswith("SIGNOFF OPEN"))
    print(f"== signoff: {'passed' if ok else 'FAILED'} ({time.time() - t:.0f} s): {last}", flush=True)
    return ok


def main():
    os.chdir(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    t0 = time.time()
    results = [run(n, c) for n, c in STEPS]
    results.append(signoff())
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
