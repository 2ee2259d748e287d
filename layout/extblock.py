import sys

import klayout.db as db

GATPOLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
ENCLOSURE_UM = 0.18   # Rppd.d


def add_extblock(path, cell_name):
    """Draw EXTBlock over every poly resistor of the cell, which Magic's GDS output leaves out."""
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise SystemExit(f"extblock: no cell {cell_name} in {path}")
    marker = db.Region(cell.begin_shapes_rec(layout.layer(*POLYRES)))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY))) + marker
    if marker.is_empty():
        raise SystemExit(f"extblock: {path} holds no poly resistor")
    resistors = poly.merged().interacting(marker)
    block = resistors.sized(int(round(ENCLOSURE_UM / layout.dbu))).merged()
    cell.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    print(f"extblock: {block.count()} shape(s) added to {cell_name}")


if __name__ == "__main__":
    add_extblock(sys.argv[1], sys.argv[2])
