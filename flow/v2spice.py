#!/usr/bin/env python3
"""Turn a Yosys gate-level netlist of the kit's standard cells into a SPICE subcircuit.

    python3 flow/v2spice.py NETLIST.v OUT.spice --top ser2to1 --ports "ck rstn w0..w15 b0..b7 wclk vdd vss" \
        --source rtl/ser2to1.sv --source flow/ser2to1.ys --command "make ser2to1" [--check]

The netlist is Yosys's `write_verilog -noattr -noexpr` output: port and wire declarations, and one instance of a
kit cell per statement with named connections. Each instance becomes `X<name> <nets in the kit's .subckt pin
order> <cell>`, with the pin order read from the kit's SPICE library
($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice) and VDD/VSS tied to the supply ports.
The kit's cell subcircuits are not copied: the bench includes the kit's library.

Anything the script does not understand stops it with an error: an `assign`, a constant on a pin (the flow maps
constants to tie cells), an unconnected input, a cell that the kit lacks, a port order that differs from the
netlist's ports, a net name that two nets would share, a net with no driver or two. With --check it writes
nothing and fails unless OUT equals what it would write (the committed file is the flow's output).
"""
import argparse
import difflib
import os
import re
import sys

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"


class NetlistError(RuntimeError):
    pass


def expand_ports(spec):
    """'ck w0..w15 vdd' -> ['ck', 'w0', ..., 'w15', 'vdd']."""
    out = []
    for tok in spec.split():
        m = re.fullmatch(r"([A-Za-z_]\w*?)(\d+)\.\.\1?(\d+)", tok)
        if m:
            name, lo, hi = m.group(1), int(m.group(2)), int(m.group(3))
            if hi < lo:
                raise NetlistError(f"port range {tok} descends")
            out += [f"{name}{i}" for i in range(lo, hi + 1)]
        else:
            out.append(tok)
    return out


def kit_pins(spice_lib):
    """Cell name -> pin order of its .subckt line in the kit's SPICE library."""
    pins = {}
    with open(spice_lib) as f:
        text = re.sub(r"\n\+", " ", f.read())
    for line in text.splitlines():
        t = line.split()
        if t and t[0].lower() == ".subckt":
            pins[t[1]] = [p for p in t[2:] if "=" not in p]
    if not pins:
        raise NetlistError(f"no .subckt in {spice_lib}")
    return pins


def kit_outputs(verilog_lib):
    """Cell name -> set of its output pins, from the kit's Verilog models."""
    outs, cur = {}, None
    with open(verilog_lib) as f:
        for line in f:
            m = re.match(r"\s*module\s+(\w+)", line)
            if m:
                cur = m.group(1)
                outs[cur] = set()
                continue
            m = re.match(r"\s*output\s+(.*);", line)
            if m and cur:
                outs[cur] |= {p.strip() for p in m.group(1).split(",")}
            if re.match(r"\s*endmodule", line):
                cur = None
    return outs


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def parse_netlist(path, top):
    """Ports (name -> (direction, msb, lsb)) in declaration order, and instances [(cell, name, {pin: bit})]."""
    text = strip_comments(open(path).read())
    mods = re.findall(r"\bmodule\s+(\\\S+|\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    body = None
    for name, _, b in mods:
        if name == top:
            body = b
    if body is None:
        raise NetlistError(f"module {top} not found in {path}")
    if len(mods) != 1:
        raise NetlistError(f"{path} holds {len(mods)} modules; a flat netlist of one is expected")
    ports, insts = {}, []
    for stmt in body.split(";"):
        s = " ".join(stmt.split())
        if not s:
            continue
        m = re.fullmatch(r"(input|output|inout|wire)\s*(?:\[(\d+):(\d+)\])?\s*(\\\S+|\w+)", s)
        if m:
            kind, msb, lsb, name = m.groups()
            if kind in ("input", "output", "inout"):
                if kind == "inout":
                    raise NetlistError(f"inout port {name}: not expected in this block")
                msb = int(msb) if msb is not None else None
                lsb = int(lsb) if lsb is not None else None
                ports[name] = (kind, msb, lsb)
            continue
        m = re.fullmatch(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", s)
        if m:
            cell, inst, conns = m.groups()
            pins = {}
            for c in re.split(r"\s*,\s*", conns.strip()):
                cm = re.fullmatch(r"\.(\w+)\s*\(\s*(.*?)\s*\)", c)
                if not cm:
                    raise NetlistError(f"instance {inst}: connection '{c}' is not a named single-bit connection")
                pin, net = cm.groups()
                if net == "":
                    continue
                if re.fullmatch(r"\d*'[bdhoBDHO][0-9a-fA-FxXzZ_]+|\d+", net):
                    raise NetlistError(f"instance {inst}: pin {pin} is tied to the constant {net}; "
                                       "the flow must map constants to tie cells")
                if not re.fullmatch(r"(\\\S+|\w+)(\s*\[\d+\])?", net):
                    raise NetlistError(f"instance {inst}: pin {pin} has the expression '{net}'")
                pins[pin] = net.replace(" ", "")
            insts.append((cell, inst, pins))
            continue
        raise NetlistError(f"unparsed statement in {path}: '{s[:100]}'")
    return ports, insts


def spice_name(net, ports):
    """Verilog bit name -> SPICE node: port bits as name+index (w3), inner nets prefixed n_ (n_hi3)."""
    m = re.fullmatch(r"(\\\S+|\w+)(?:\[(\d+)\])?", net)
    base, idx = m.group(1), m.group(2)
    if base in ports:
        kind, msb, lsb = ports[base]
        if (msb is None) != (idx is None):
            raise NetlistError(f"net {net}: does not match the declaration of port {base}")
        return base + (idx or "")
    clean = re.sub(r"[^A-Za-z0-9_]", "_", base.lstrip("\\"))
    return "n_" + clean.strip("_") + ("_" + idx if idx is not None else "")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("netlist")
    ap.add_argument("out")
    ap.add_argument("--top", required=True)
    ap.add_argument("--ports", required=True, help="SPICE port order, ranges as name0..name15, supplies last")
    ap.add_argument("--vdd", default="vdd")
    ap.add_argument("--vss", default="vss")
    ap.add_argument("--source", action="append", default=[], help="a source the netlist was made from")
    ap.add_argument("--command", required=True, help="the command that regenerates the output")
    ap.add_argument("--check", action="store_true",
                    help="write nothing; fail unless OUT equals a fresh regeneration")
    a = ap.parse_args()

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise NetlistError("PDK_ROOT is not set")
    pin_order = kit_pins(os.path.join(pdk, KIT_CELLS, "spice", "sg13g2_stdcell.spice"))
    outputs = kit_outputs(os.path.join(pdk, KIT_CELLS, "verilog", "sg13g2_stdcell.v"))

    ports, insts = parse_netlist(a.netlist, a.top)
    order = expand_ports(a.ports)
    port_dir = {}  # SPICE port node -> input/output
    for name, (kind, msb, lsb) in ports.items():
        if msb is None:
            port_dir[name] = kind
        else:
            for i in range(min(msb, lsb), max(msb, lsb) + 1):
                port_dir[f"{name}{i}"] = kind
    want = list(port_dir)
    signal_ports = [p for p in order if p not in (a.vdd, a.vss)]
    if order[-2:] != [a.vdd, a.vss] or sorted(signal_ports) != sorted(want) or len(set(order)) != len(order):
        raise NetlistError(f"--ports {order} do not match the netlist's ports {want} + {a.vdd} {a.vss}")

    # One SPICE node per Verilog bit; two bits may not share a node, and no node may be a supply.
    node_of = {}
    driven = {}
    lines = []
    counts = {}
    for cell, inst, pins in insts:
        if cell not in pin_order:
            raise NetlistError(f"instance {inst}: cell {cell} is not in the kit's SPICE library")
        counts[cell] = counts.get(cell, 0) + 1
        nodes = []
        for pin in pin_order[cell]:
            if pin == "VDD":
                nodes.append(a.vdd)
            elif pin == "VSS":
                nodes.append(a.vss)
            elif pin in pins:
                net = pins[pin]
                node = spice_name(net, ports)
                if node_of.setdefault(node, net) != net:
                    raise NetlistError(f"nets {net} and {node_of[node]} would share the node {node}")
                if node in (a.vdd, a.vss):
                    raise NetlistError(f"net {net} collides with a supply")
                if pin in outputs.get(cell, ()):
                    if node in driven:
                        raise NetlistError(f"node {node} is driven by {driven[node]} and {inst}")
                    driven[node] = inst
                nodes.append(node)
            elif pin in outputs.get(cell, ()):
                nodes.append("nc_" + spice_name(inst, {}).removeprefix("n_") + "_" + pin.lower())
            else:
                raise NetlistError(f"instance {inst}: input {pin} of {cell} is unconnected")
        extra = set(pins) - set(pin_order[cell])
        if extra:
            raise NetlistError(f"instance {inst}: pins {sorted(extra)} are not pins of {cell}")
        iname = "X" + spice_name(inst, {}).removeprefix("n_")
        lines.append(f"{iname} {' '.join(nodes)} {cell}")

    # Every inner node needs a driver; every output port too; inputs must not be driven.
    for node in sorted(node_of):
        if port_dir.get(node) == "input":
            if node in driven:
                raise NetlistError(f"input port {node} is driven by {driven[node]}")
        elif node not in driven:
            raise NetlistError(f"node {node} has no driver")
    for p in signal_ports:
        if port_dir[p] == "output" and p not in driven:
            raise NetlistError(f"output port {p} has no driver")
        if p not in node_of:
            raise NetlistError(f"port {p} connects to no cell")

    yosys = ""
    first = open(a.netlist).readline()
    m = re.search(r"Generated by (Yosys [^(]*)", first)
    if m:
        yosys = m.group(1).strip()
    total = sum(counts.values())
    head = [
        f"* {a.top}: GENERATED FILE, do not edit by hand.",
        f"* Regenerate with `{a.command}` from the project's root. Made by flow/v2spice.py from the gate-level",
        f"* netlist {os.path.relpath(a.netlist)}" + (f" ({yosys})" if yosys else "") + ", which was synthesised from:",
    ]
    head += [f"*   {s}" for s in a.source]
    head += [
        "* Cells are the kit's sg13g2_stdcell by name, pins in the order of the kit's SPICE library; the bench",
        "* includes that library ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice).",
        f"* {total} cells: " + ", ".join(f"{n} {c}" for c, n in sorted(counts.items())),
    ]
    sub = [".subckt " + a.top]
    cur = sub[0]
    out_lines = []
    for p in order:
        if len(cur) + 1 + len(p) > 100:
            out_lines.append(cur)
            cur = "+"
        cur += " " + p
    out_lines.append(cur)
    text = "\n".join(head + [""] + out_lines + lines + [".ends " + a.top, ""])
    if a.check:
        old = open(a.out).read()
        if old != text:
            diff = difflib.unified_diff(old.splitlines(True), text.splitlines(True), a.out, "regenerated")
            sys.stderr.writelines(diff)
            raise NetlistError(f"{a.out} differs from a fresh regeneration: run `{a.command}`")
        print(f"v2spice: {a.out} equals a fresh regeneration ({total} cells)", file=sys.stderr)
        return
    with open(a.out, "w") as f:
        f.write(text)
    print(f"v2spice: {a.out}: {total} cells", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as e:
        print(f"v2spice: error: {e}", file=sys.stderr)
        sys.exit(1)
