import argparse
import os
import sys

import klayout.db as db

SIDES = {
    (-1, 0): "left",
    (1, 0): "right",
    (0, 1): "above",
    (0, -1): "below",
    (-1, 1): "upper left",
    (1, 1): "upper right",
    (-1, -1): "lower left",
    (1, -1): "lower right",
}


def stop(path, cause):
    print(f"edge ring: {path}: {cause}", file=sys.stderr)
    sys.exit(2)


def placements(top):
    # Each member of a cell array is a placement of its own.
    layout = top.layout()
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        for trans in instance.cell_inst.each_cplx_trans():
            yield cell.name, cell.bbox().transformed(trans)


parser = argparse.ArgumentParser(
    description="Checks that every bitcell in the top cell of an array GDS has a bitcell "
    "or an edge leaf on each of its eight sides, and that no two leaves overlap. A neighbour "
    "counts when its box lies exactly one bitcell pitch away. Above the bitcell, at its upper "
    "left and at its upper right, an edge row leaf also counts when its box has the bitcell's "
    "width, its lower edge on the bitcell's upper edge and its left edge where the full "
    "neighbour's would be. Below the bitcell the same holds with its upper edge on the "
    "bitcell's lower edge. A bitcell or a full edge leaf one pitch away still counts on "
    "these sides, so a full edge leaf may stand where an array has an edge row leaf. At the "
    "left and right sides an edge row leaf never counts.")
parser.add_argument("gds")
parser.add_argument("--bitcell", default="sram6t_bitcell")
parser.add_argument("--edge", default="sram6t_edge")
parser.add_argument("--row", default="sram6t_edge_row", help="the edge row leaf")
arguments = parser.parse_args()
path = arguments.gds

# layout and top cell
if not os.path.isfile(path):
    stop(path, "no such file")
layout = db.Layout()
try:
    layout.read(path)
except RuntimeError as error:
    stop(path, f"KLayout cannot read it: {error}")
tops = layout.top_cells()
if len(tops) != 1:
    stop(path, f"{len(tops)} top cells, where the check needs exactly one")
top = tops[0]
for name in (arguments.bitcell, arguments.row):
    cell = layout.cell(name)
    if cell is not None and cell.bbox().empty():
        stop(path, f"{name} has an empty bounding box")
row = layout.cell(arguments.row)
row_height = row.bbox().height() if row is not None else None

leaves = list(placements(top))
count = sum(name == arguments.bitcell for name, box in leaves)
if count == 0:
    stop(path, f"no instance of {arguments.bitcell} in the top cell {top.name}")


def um(value):
    return f"{value * layout.dbu:.6f}".rstrip("0").rstrip(".")


def where(name, box):
    return f"{name} at ({um(box.left)}, {um(box.bottom)}) um"


failures = []

# Only placements in the top cell are checked, so a ring leaf placed one
# level further down is reported rather than passed over.
for name in (arguments.bitcell, arguments.edge, arguments.row):
    cell = layout.cell(name)
    for parent in cell.each_parent_cell() if cell is not None else ():
        if parent != top.cell_index():
            failures.append(f"{name} is placed in {layout.cell(parent).name}, below the top cell")

# eight neighbours of each bitcell
ring = {box for name, box in leaves if name in (arguments.bitcell, arguments.edge)}
rows = {box for name, box in leaves if name == arguments.row}
for name, box in leaves:
    if name != arguments.bitcell:
        continue
    for (across, up), side in SIDES.items():
        if box.moved(across * box.width(), up * box.height()) in ring:
            continue

        # An edge row leaf is shorter than the bitcell, so it stands against
        # the bitcell's upper or lower edge rather than one pitch away.
        if up != 0 and rows:
            left = box.left + across * box.width()
            bottom = box.top if up > 0 else box.bottom - row_height
            if db.Box(left, bottom, left + box.width(), bottom + row_height) in rows:
                continue
        failures.append(f"{where(name, box)}: no bitcell or edge leaf in place, side {side}")

# overlaps between any two leaves
leaves.sort(key=lambda leaf: leaf[1].left)
for index, (name, box) in enumerate(leaves):
    for other_name, other in leaves[index + 1:]:
        if other.left >= box.right:
            break
        if box.overlaps(other):
            failures.append(f"{where(name, box)} overlaps {where(other_name, other)}")

for failure in failures:
    print(failure)
print(f"edge ring: {count} bitcells, {len(failures)} failures")
sys.exit(1 if failures else 0)
