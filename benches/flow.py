import argparse
import math
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESULTS = os.path.join(ROOT, "build", "flow", "results", "ihp-sg13g2", "lane_ctrl", "base")
SDC = os.path.join(ROOT, "flow", "lane_ctrl.sdc")
DRC_DIR = os.path.join(ROOT, "build", "flow", "drc")
RUN_LIMIT_S = 1800

# Each corner is timed alone: its Liberty only, parasitics scaled to that corner's RC (11 % from the rules' nominal,
# as sign-off scales the flow's own rules), and the SDC's 5 % derates.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}

STA_TCL = """\
read_liberty {lib}
read_db {odb}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
adjust_rc -res_factor {rc} -cc_factor {rc} -gndc_factor {rc}
write_spef {spef}
read_spef {spef}
set ::clock_tree_built 1
read_sdc {sdc}
set_propagated_clock [all_clocks]
# OpenSTA times loads set after the parasitics wrongly until they are read again.
read_spef {spef}
report_checks -path_delay max -format full_clock_expanded -fields {{slew cap}} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {{slew cap}} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "sta finished"
"""

# The rows hold setup at the slow corner and hold at the fast one; the other two are printed alongside.
ROWS = {"setup_slack_ns": ("slow", "max"), "hold_slack_ns": ("fast", "min")}

_NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def worst_slack(text, side):
    """Worst of every 'worst slack max|min' line in an OpenSTA report; none, or one without a finite number, fails."""
    values = []
    for line in text.splitlines():
        if not re.match(rf"^\s*worst slack {side}\b", line):
            continue
        found = re.fullmatch(rf"\s*worst slack {side}\s+({_NUMBER})\s*", line)
        if not found:
            raise BenchError(f"unparsed slack line: {line.strip()!r}")
        value = float(found.group(1))
        if not math.isfinite(value):
            raise BenchError(f"slack is not a number: {line.strip()!r}")
        values.append(value)
    if not values:
        raise BenchError(f"no 'worst slack {side}' line in the report")
    return min(values)


def check_derates(sdc_text):
    """The 5 % derates must be in the SDC that the timing reads."""
    early = re.search(r"^\s*set_timing_derate\s+-early\s+0\.95\s*$", sdc_text, flags=re.M)
    late = re.search(r"^\s*set_timing_derate\s+-late\s+1\.05\s*$", sdc_text, flags=re.M)
    if not (early and late):
        raise BenchError("the SDC does not set the 5 % derates (set_timing_derate -early 0.95, -late 1.05)")


def drc_count(path):
    """Number of markers in a KLayout report database."""
    if not os.path.exists(path):
        raise BenchError(f"DRC report {path} missing")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise BenchError(f"DRC report {path} unreadable: {e}")
    if root.tag != "report-database":
        raise BenchError(f"DRC report {path} is not a KLayout report database")
    items = root.find("items")
    if items is None:
        raise BenchError(f"DRC report {path} has no items section")
    return len(items.findall("item"))


def run(cmd, log, cwd=ROOT):
    with open(log, "w") as out:
        try:
            p = subprocess.run(cmd, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, timeout=RUN_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{os.path.basename(cmd[0])} did not finish in {RUN_LIMIT_S} s (log {log})")
        except OSError as e:
            raise BenchError(f"cannot run {cmd[0]}: {e}")
    with open(log) as f:
        text = f.read()
    if p.returncode != 0:
        raise BenchError(f"{os.path.basename(cmd[0])} exited with {p.returncode} (log {log})")
    return text


def timing(work, results, platform):
    with open(SDC) as f:
        check_derates(f.read())
    slacks = {}
    for corner, (lib, rc) in CORNERS.items():
        script = os.path.join(work, f"sta_{corner}.tcl")
        with open(script, "w") as f:
            f.write(STA_TCL.format(lib=os.path.join(platform, "lib", lib), odb=os.path.join(results, "6_final.odb"),
                                   rules=os.path.join(platform, "rcx_patterns.rules"), rc=rc,
                                   spef=os.path.join(work, f"{corner}.spef"), sdc=SDC))
        text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", script],
                   os.path.join(work, f"sta_{corner}.log"), cwd=work)
        if not re.search(r"^sta finished$", text, flags=re.M):
            raise BenchError(f"timing at {corner} stopped early (log sta_{corner}.log)")
        if re.search(r"^\[ERROR", text, flags=re.M):
            raise BenchError(f"timing at {corner} reported an error (log sta_{corner}.log)")
        for side in ("max", "min"):
            slacks[corner, side] = worst_slack(text, side)
    return slacks


def run_drc(drc_dir, results):
    """The kit's KLayout deck on the routed GDS, writing its report databases into drc_dir (make flow-drc)."""
    gds = os.path.join(results, "6_final.gds")
    if not os.path.exists(gds):
        raise BenchError(f"{gds} missing")
    deck = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
    python = os.environ.get("PYTHON_EXE", "python3")
    # Density is left out because the block carries no metal fill, which the chip gets. The deck's extra rule set
    # (sg13g2_maximal) took 1166 CPU-s on this block and found nothing, so the main deck only.
    os.makedirs(drc_dir, exist_ok=True)
    for f in os.listdir(drc_dir):
        if f.endswith(".lyrdb"):
            os.remove(os.path.join(drc_dir, f))
    run([python, deck, f"--path={gds}", "--topcell=lane_ctrl", f"--run_dir={drc_dir}", "--mp=1",
         "--density_thr=1", "--no_density", "--disable_extra_rules"], os.path.join(drc_dir, "drc.log"), cwd=drc_dir)


def read_drc(drc_dir, results):
    """Markers in the report databases of run_drc, which must be newer than the routed GDS they judge."""
    gds = os.path.join(results, "6_final.gds")
    if not os.path.exists(gds):
        raise BenchError(f"{gds} missing")
    reports = sorted(f for f in os.listdir(drc_dir) if f.endswith(".lyrdb")) if os.path.isdir(drc_dir) else []
    if not reports:
        raise BenchError(f"no KLayout report under {drc_dir}: run `make flow-drc` after `make flow`")
    stale = [f for f in reports if os.path.getmtime(os.path.join(drc_dir, f)) < os.path.getmtime(gds)]
    if stale:
        raise BenchError(f"DRC reports {stale} are older than {gds}: run `make flow-drc` again")
    return sum(drc_count(os.path.join(drc_dir, f)) for f in reports)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "flow", "bench")))
    ap.add_argument("--results", default=RESULTS)
    ap.add_argument("--drc-dir", default=DRC_DIR)
    ap.add_argument("--run-drc", action="store_true", help="run the kit's DRC deck into --drc-dir and stop")
    args = ap.parse_args()
    work = os.path.abspath(args.dir)
    os.makedirs(work, exist_ok=True)
    results = os.path.abspath(args.results)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    for name in ("6_final.odb", "6_final.gds"):
        if not os.path.exists(os.path.join(results, name)):
            raise BenchError(f"{name} missing under {results}: run `make flow` first")
    platform = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2")
    if args.run_drc:
        run_drc(os.path.abspath(args.drc_dir), results)
        return

    slacks = timing(work, results, platform)
    figures = {name: slacks[key] for name, key in ROWS.items()}
    figures["setup_slack_fast_ns"] = slacks["fast", "max"]
    figures["hold_slack_slow_ns"] = slacks["slow", "min"]
    figures["drc_violations"] = read_drc(os.path.abspath(args.drc_dir), results)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print(f"flow: {e}", file=sys.stderr)
        sys.exit(1)
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime:.1f}")
