"""Stand-in for ngspice on a deck built with benches/dcpath.py: every control at every point of the sweep."""
import re

import numpy as np


def controls(deck):
    """{node: values} over the sweep index 0..N of `dc vx 0 N 1`, the index itself under "x"."""
    text = re.sub(r"\n\+", " ", deck)
    m = re.search(r"^dc vx 0 (\d+) 1$", text, re.M)
    if not m:
        raise ValueError("no sweep of vx in the deck")
    x = np.arange(int(m.group(1)) + 1, dtype=float)
    out = {"x": x}
    for node, body in re.findall(r"^b\S+ (\S+) 0 v = pwl\(v\(x\),(.*)\)$", text, re.M):
        nums = [float(t) for t in body.split(",")]
        out[node] = np.interp(x, nums[0::2], nums[1::2])
    for node, value in re.findall(r"^[bv](\S+) \1 0 (?:v = )?([-+0-9.eE]+)$", text, re.M):
        out.setdefault(node, np.full_like(x, float(value)))
    return out


def code(c, prefix, bits, vdd):
    """The code on pins prefix0..prefix<bits-1>, each rounded to a logic level."""
    return sum(np.round(c[f"{prefix}{k}"] / vdd).astype(int) << k for k in range(bits))


def wrdata(path, x, columns):
    """A file as ngspice's wrdata writes it: the scale before every vector."""
    np.savetxt(path, np.column_stack([c for col in columns for c in (x, np.asarray(col, dtype=float))]))
