import argparse
import os
import re
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402

RESULTS = os.path.join(ROOT, "build", "flow", "results", "ihp-sg13g2", "lane_ctrl", "base")
CELLS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
RECEIVE = ["rtl/prbs7_check.sv", "rtl/bytealign.sv"]
CASES = [("main", []), ("rref_low", ["+rref_ohm=100"])]


def routed_netlist(source, target):
    """The routed netlist with its module renamed, so that flow/lane_ctrl_gl.sv can take the name lane_ctrl."""
    with open(source) as f:
        text = f.read()
    renamed, count = re.subn(r"^module lane_ctrl\b", "module lane_ctrl_routed", text, flags=re.M)
    if count != 1:
        raise logic.BenchError(f"{source}: expected one module lane_ctrl, found {count}")
    with open(target, "w") as f:
        f.write(renamed)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--dir", default=os.path.join(ROOT, "build", "flow", "gl"))
    ap.add_argument("--netlist", default=os.path.join(RESULTS, "6_final.v"))
    args = ap.parse_args()
    work = os.path.abspath(args.dir)
    os.makedirs(work, exist_ok=True)
    if not os.path.exists(args.netlist):
        raise logic.BenchError(f"{args.netlist} missing: run `make flow` first")
    for name in ("sg13g2_udp.v", "sg13g2_stdcell.v"):
        if not os.path.exists(os.path.join(CELLS, name)):
            raise logic.BenchError(f"the kit's cell model {name} is missing under {CELLS}")

    netlist = os.path.join(work, "lane_ctrl_routed.v")
    routed_netlist(args.netlist, netlist)
    gates = [os.path.join(CELLS, "sg13g2_udp.v"), os.path.join(CELLS, "sg13g2_stdcell.v"), netlist,
             "flow/lane_ctrl_gl.sv"]
    model = sorted(os.path.join("model", f) for f in os.listdir(os.path.join(ROOT, "model"))
                   if f.endswith(".sv") and not f.endswith("_bench.sv"))

    # BUILD
    reset_vvp = os.path.join(work, "reset.vvp")
    bench_vvp = os.path.join(work, "logic.vvp")
    logic.run(["iverilog", "-g2012", "-s", "lane_ctrl_reset_tb", "-o", reset_vvp] + gates
              + ["tb/lane_ctrl_reset_tb.sv"], os.path.join(work, "build_reset.log"))
    # GATE_LEVEL leaves out the bench cases that reach into the RTL's own registers
    logic.run(["iverilog", "-g2012", "-DGATE_LEVEL", "-I", "model", "-s", "lane_ctrl_tb", "-o", bench_vvp] + gates
              + RECEIVE + model
              + ["tb/lane_ctrl_tb.sv"], os.path.join(work, "build_logic.log"))

    # RUN
    reset = logic.parse_reset(logic.run(["vvp", "-n", reset_vvp], os.path.join(work, "reset.log")))
    print(f"reset: checks = {reset['checks']}, failures = {reset['failures']}")
    failures = reset["failures"]
    for name, plusargs in CASES:
        text = logic.run(["vvp", "-n", bench_vvp, f"+params={logic.PARAMS}", f"+case={name}"] + plusargs,
                         os.path.join(work, f"case_{name}.log"))
        case = logic.parse_case(text, name)
        for what in case["failed"]:
            print(f"{name}: FAIL {what}")
        line = f"{name}: checks = {case['checks']}, failures = {case['failures']}"
        if "flagged" in case:
            line += f", flagged = {case['flagged']}"
            failures += case["flagged"] != 1
        if name == "main":
            line += f", far_prbs_bits = {case['far_prbs_bits']:g}, cal_cycles = {case['cal_cycles']:g}"
        print(line)
        failures += case["failures"]

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"gate level: failures = {failures}, cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return failures


if __name__ == "__main__":
    try:
        sys.exit(1 if main() else 0)
    except logic.BenchError as e:
        print(f"flow-gl: {e}", file=sys.stderr)
        sys.exit(1)
