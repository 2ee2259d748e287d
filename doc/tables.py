import argparse
import collections
import csv
import re
import sys

CORNERS = ("tt", "ss", "ff")
STATS = ("min", "typ", "max")
NAMES = re.compile(r"\(([^()]*)\)\s*$")
KEYWORDS = {"project", "stretch"}


def read_values(paths):
    """{row: {corner: [values]}} and {row: set of netlist kinds} from values.csv files; a garbled file fails."""
    values = collections.defaultdict(lambda: collections.defaultdict(list))
    kinds = collections.defaultdict(set)
    for path in paths:
        with open(path, newline="") as f:
            reader = csv.DictReader(f)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise ValueError(f"{path}: not a values.csv (columns {reader.fieldnames})")
            for line, r in enumerate(reader, 2):
                try:
                    corner = r["where"].split()[0]
                    value = float(r["value"])
                except (IndexError, ValueError, AttributeError):
                    raise ValueError(f"{path}:{line}: garbled row {r}") from None
                values[r["row"]][corner].append(value)
                kinds[r["row"]].add(r.get("netlist") or "")
    return values, kinds


def number(x):
    if x == int(x) and abs(x) < 1e6:
        return str(int(x))
    a = abs(x)
    if a >= 100:
        return f"{x:.1f}"
    if a >= 10:
        return f"{x:.2f}"
    if a >= 1:
        return f"{x:.3f}"
    return f"{x:.3g}"


def span(vals):
    if not vals:
        return None
    lo, hi = min(vals), max(vals)
    if lo == hi:
        return number(lo)
    sign = lambda x: "+" if x > 0 and lo < 0 else ""  # noqa: E731
    return f"{sign(lo)}{number(lo)} .. {sign(hi)}{number(hi)}"


def cell(by_corner, column):
    if column in CORNERS:
        return span(by_corner.get(column, []))
    every = [v for vals in by_corner.values() for v in vals]
    if not every:
        return None
    if column == "min":
        return number(min(every))
    if column == "max":
        return number(max(every))
    return span(by_corner.get("tt", []))


def split_row(line):
    return [c.strip() for c in line.strip().strip("|").split("|")]


def fill(text, values):
    """The markdown TEXT with every named row's figure cells filled, and the count of rows filled. A row whose
    first cell ends in "(name, ...)" takes those rows' values: under tt, ss or ff the values at that corner, under
    min, typ and max the least over every corner, the values at tt and the greatest. Other cells stay as written."""
    out, columns, filled = [], None, 0
    for line in text.split("\n"):
        if not line.startswith("|"):
            columns = None
            out.append(line)
            continue
        cells = split_row(line)
        if columns is None:
            columns = [c.lower() for c in cells]
            out.append(line)
            continue
        m = NAMES.search(cells[0])
        names = [n.strip() for n in m.group(1).split(",")] if m else []
        names = [n for n in names if n and n not in KEYWORDS and n in values]
        targets = [k for k, c in enumerate(columns) if c in CORNERS + STATS and k < len(cells)]
        if not names or not targets:
            out.append(line)
            continue
        for k in targets:
            parts = [cell(values[n], columns[k]) for n in names]
            if any(p is not None for p in parts):
                cells[k] = " / ".join(p for p in parts if p is not None)
        out.append("|" + "|".join(f" {c} " if c else " " for c in cells) + "|")
        filled += 1
    return "\n".join(out), filled


def main():
    ap = argparse.ArgumentParser(description="fill result tables from sign-off values.csv files")
    ap.add_argument("--values", action="append", required=True, help="spec/values.csv of a sign-off run (repeat)")
    ap.add_argument("files", nargs="+", help="markdown files to fill in place")
    a = ap.parse_args()
    try:
        values, _ = read_values(a.values)
    except (OSError, ValueError) as e:
        print(f"tables: {e}", file=sys.stderr)
        sys.exit(1)
    for path in a.files:
        text, n = fill(open(path).read(), values)
        with open(path, "w") as f:
            f.write(text)
        print(f"tables: {path}: {n} rows filled")


if __name__ == "__main__":
    main()
