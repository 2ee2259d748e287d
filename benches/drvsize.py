import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402

CELL = "slvs_drv"
KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
KIT_PASSIVE = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim"}
MARK = "wire load estimate"
_NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
EXTRACTED_C = re.compile(r"^cw\d+$")       # Magic's coupling and ground capacitors
FLOAT_TIE = re.compile(r"^rfloat\d+$")     # signoff ties a floating extracted net to ground through 1e15 Ohm


def logical_lines(text):
    """Join '+' continuation lines; drop full-line comments; keep the inline comment apart."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s:
            continue
        if s.startswith("+"):
            if not out:
                raise sr.SimError(f"continuation line with nothing before it: {raw!r}")
            body, com = out[-1]
            out[-1] = (body + " " + s[1:].strip(), com)
            continue
        out.append(split_comment(s))
    return out


def split_comment(s):
    """An ngspice line and its inline comment ('$' or ';' after white space)."""
    m = re.search(r"\s[$;]", s)
    if m:
        return s[:m.start()].strip(), s[m.start() + 2:].strip()
    return s, ""


def subckt_body(lines, name):
    body, inside, found = [], False, False
    for s, com in lines:
        low = s.lower()
        if low.startswith(".subckt"):
            f = low.split()
            if len(f) > 1 and f[1] == name:
                if found:
                    raise sr.SimError(f".subckt {name} is defined twice")
                inside, found = True, True
                continue
            if inside:
                raise sr.SimError(f"a nested .subckt inside {name}")
        elif low.startswith(".ends") and inside:
            inside = False
            continue
        if inside:
            body.append((s, com))
    if not found:
        raise sr.SimError(f"no .subckt {name} in the netlist")
    if inside:
        raise sr.SimError(f".subckt {name} has no .ends")
    return body


def marked_wire_loads(path):
    """Names of the ideal capacitors marked 'wire load estimate' (inline, or on the comment line above)."""
    if not os.path.exists(path):
        raise sr.SimError(f"{path} is missing: the wire-load marks cannot be read")
    names, prev_comment = set(), ""
    for raw in open(path).read().splitlines():
        s = raw.strip()
        if s.startswith("*"):
            prev_comment = s
            continue
        if not s:
            continue
        body, com = split_comment(s)
        if body[:1].lower() == "c" and (MARK in com.lower() or MARK in prev_comment.lower()):
            names.add(body.split()[0].lower())
        prev_comment = ""
    return names


def params(tokens):
    p = {}
    for t in tokens:
        if "=" not in t:
            continue
        k, v = t.split("=", 1)
        p[k.lower()] = v
    return p


def count_of(p, key, where):
    v = p.get(key, "1")
    if not _NUM.match(v):
        raise sr.SimError(f"{where}: {key}={v} is not a plain number")
    x = float(v)
    if x < 1 or x != int(x):
        raise sr.SimError(f"{where}: {key}={v} is not a whole count")
    return int(x)


def _value(token):
    if not _NUM.match(token):
        raise sr.SimError(f"{token} is not a plain number")
    return float(token)


def source_elements(path):
    """Element names of the cell in its own source, lower case."""
    if not os.path.exists(path):
        raise sr.SimError(f"{path} is missing: the cell's own elements cannot be read")
    return {s.split()[0].lower() for s, _ in subckt_body(logical_lines(open(path).read()), CELL)}


def count(netlist_text, marks, own=frozenset()):
    """Kit devices in the cell, each multiplier copy (m) and gate finger (ng) counted as one, marked wire loads and
    extracted capacitors.

    Ideal capacitors are allowed only as wire-load estimates or as the extraction's Cw elements (never an element
    of the cell's own source, OWN), and resistors only as the extraction's ties of a floating net; none of them is
    a device. Anything else that is not a kit device
    stops the count, so a count is never guessed.
    """
    devices, wires, parasitics, kinds = 0, 0, 0, {}
    for s, _ in subckt_body(logical_lines(netlist_text), CELL):
        if s.startswith("."):
            raise sr.SimError(f"unexpected control line inside {CELL}: {s!r}")
        f = s.split()
        name, kind = f[0].lower(), f[0][0].lower()
        if kind == "x":
            pos = [t for t in f[1:] if "=" not in t]
            model = pos[-1].lower()
            p = params(f[1:])
            if model in KIT_MOS:
                n = count_of(p, "m", name) * count_of(p, "ng", name)
            elif model in KIT_PASSIVE:
                n = count_of(p, "m", name)
            else:
                raise sr.SimError(f"{name}: '{model}' is not a kit device; {CELL} is a leaf block")
            devices += n
            kinds[model] = kinds.get(model, 0) + n
        elif kind == "c" and name in marks:
            wires += 1
        elif kind == "c" and EXTRACTED_C.match(name) and name not in own:
            parasitics += 1
        elif kind == "r" and FLOAT_TIE.match(name) and len(f) == 4 and _value(f[3]) >= 1e12:
            pass
        else:
            raise sr.SimError(f"{name}: an element that is neither a kit device nor a marked wire load: {s!r}")
    return devices, wires, parasitics, kinds


def measure(netlist_path, source_path):
    if not os.path.exists(netlist_path):
        raise sr.SimError(f"SIGNOFF_NETLIST {netlist_path} does not exist")
    marks = marked_wire_loads(source_path)
    own = source_elements(source_path)
    devices, wires, parasitics, kinds = count(open(netlist_path).read(), marks, own)
    if devices == 0:
        raise sr.SimError(f"{CELL} holds no kit device")
    return devices, wires, parasitics, kinds


def main():
    # signoff drops comments from the netlist, so the wire-load marks are read from the block's own source
    source = os.path.join(sr.ROOT, "spice", f"{CELL}.spice")
    devices, wires, parasitics, kinds = measure(sr.env("SIGNOFF_NETLIST"), source)
    print("drvsize: " + ", ".join(f"{k} {v}" for k, v in sorted(kinds.items())), file=sys.stderr)
    sr.figure("devices", devices, "{:d}")
    sr.figure("wireloads", wires, "{:d}")
    sr.figure("parasitic_caps", parasitics, "{:d}")


if __name__ == "__main__":
    sr.main(main)
