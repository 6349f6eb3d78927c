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
    "or an edge leaf on each of its eight sides, and that no two leaves overlap.")
parser.add_argument("gds")
parser.add_argument("--bitcell", default="sram6t_bitcell")
parser.add_argument("--edge", default="sram6t_edge")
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
bitcell = layout.cell(arguments.bitcell)
if bitcell is not None and bitcell.bbox().empty():
    stop(path, f"{arguments.bitcell} has an empty bounding box")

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
for name in (arguments.bitcell, arguments.edge):
    cell = layout.cell(name)
    for parent in cell.each_parent_cell() if cell is not None else ():
        if parent != top.cell_index():
            failures.append(f"{name} is placed in {layout.cell(parent).name}, below the top cell")

# eight neighbours of each bitcell
ring = {box for name, box in leaves if name in (arguments.bitcell, arguments.edge)}
for name, box in leaves:
    if name != arguments.bitcell:
        continue
    for (across, up), side in SIDES.items():
        if box.moved(across * box.width(), up * box.height()) not in ring:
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
