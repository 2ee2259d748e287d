import numpy as np

import spicerun as sr

MARGIN = 0.25        # each state is held this far either side of its position
PAIRS_PER_LINE = 6


def gray(i):
    return i ^ (i >> 1)


def gray_codes(bits):
    return [gray(i) for i in range(2 ** bits)]


# A DC analysis solves its first point from scratch and each later point from the one before. A code stepped
# between analyses, or by several bits at once, leaves Newton far from the solution and sends it into gmin
# stepping, so one sweep of an index visits every state and each control ramps between the states' positions.

def positions(states, points, default):
    """Sweep index of each state. A step takes points[control] sweep points for each control that changes
    (default for a control not listed), the most of any that change."""
    if not states:
        raise sr.SimError("a DC path needs at least one state")
    keys = set(states[0])
    at = [0]
    for a, b in zip(states, states[1:]):
        if set(b) != keys:
            raise sr.SimError(f"states set different controls: {sorted(keys)} and {sorted(b)}")
        changed = [points.get(k, default) for k in keys if a[k] != b[k]]
        at.append(at[-1] + max(changed, default=1))
    return at


def breakpoints(values, at):
    """(index, value) corners of one control: held within MARGIN of each position, linear between."""
    pts = [(-1.0, values[0])]
    for i in range(len(values) - 1):
        if values[i + 1] != values[i]:
            pts += [(at[i] + MARGIN, values[i]), (at[i + 1] - MARGIN, values[i + 1])]
    pts.append((at[-1] + 1.0, values[-1]))
    return pts


def sources(states, at, index="x"):
    """Netlist lines: the swept source v<index> and one behavioural source per control node, named b<node> (so
    that a bench can read its current however many states there are)."""
    lines = [f"v{index} {index} 0 0"]
    for node in sorted(states[0]):
        values = [float(s[node]) for s in states]
        if all(v == values[0] for v in values):
            lines.append(f"b{node} {node} 0 v = {values[0]:.9g}")
            continue
        pairs = [f"{x:.9g}, {y:.9g}" for x, y in breakpoints(values, at)]
        rows = [", ".join(pairs[i:i + PAIRS_PER_LINE]) for i in range(0, len(pairs), PAIRS_PER_LINE)]
        lines.append(f"b{node} {node} 0 v = pwl(v({index}),")
        lines += [f"+ {r}," for r in rows[:-1]] + [f"+ {rows[-1]})"]
    return lines


def sweep(at, index="x"):
    """The control line that runs the path (at least two points, so that a lone state still writes a sweep)."""
    return f"dc v{index} 0 {max(at[-1], 1)} 1"


def pick(scale, columns, at, where):
    """The rows of the sweep's vectors at the states' positions, as arrays [len(at)]; a sweep that stopped early
    or holds other points fails."""
    scale = np.asarray(scale, dtype=float)
    n = max(at[-1], 1) + 1
    if scale.shape != (n,) or np.any(np.abs(scale - np.arange(n)) > 1e-6):
        raise sr.SimError(f"{where}: expected the index 0..{n - 1} in steps of 1, got {scale.shape[0]} points")
    out = []
    for c in columns:
        c = np.asarray(c, dtype=float)
        if c.shape != (n,) or not np.all(np.isfinite(c)):
            raise sr.SimError(f"{where}: a vector is short or not finite")
        out.append(c[np.asarray(at)])
    return out
