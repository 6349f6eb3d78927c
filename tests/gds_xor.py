import os
import sys
from collections import Counter

USAGE = "usage: python3 tests/gds_xor.py GDS GDS CELL"


def fail(message):
    print(f"gds xor: {message}", file=sys.stderr)
    sys.exit(2)


try:
    import klayout.db as db
except ImportError as error:
    fail(f"the klayout module is missing: {error}")

# the GDS reader of the rule scripts
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "rules"))
from layout_input import read_top


def stop(path, cause):
    fail(f"{path}: {cause}")


def number(value):
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


# The shapes of the cell and all below it on each layer that holds any,
# and its labels.
def flat(layout, cell):
    regions = {}
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region = db.Region(cell.begin_shapes_rec(index))
        texts = Counter()
        found = cell.begin_shapes_rec(index)
        found.shape_flags = db.Shapes.STexts
        while not found.at_end():
            text = found.shape().text.transformed(found.trans())
            texts[(text.string, round(text.x * layout.dbu, 6), round(text.y * layout.dbu, 6))] += 1
            found.next()
        if region.is_empty() and not texts:
            continue
        regions[key] = regions.get(key, db.Region()) + region
        labels[key] = labels.get(key, Counter()) + texts
    return regions, labels


def main():
    if len(sys.argv) != 4:
        fail(USAGE)
    first, second, name = sys.argv[1:]
    first_layout, first_cell = read_top(first, name, stop)
    second_layout, second_cell = read_top(second, name, stop)
    if first_layout.dbu != second_layout.dbu:
        fail(f"the database units differ: {first_layout.dbu} um in {first}, {second_layout.dbu} um in {second}")
    unit = first_layout.dbu
    first_regions, first_labels = flat(first_layout, first_cell)
    second_regions, second_labels = flat(second_layout, second_cell)

    # layers compared
    keys = sorted(set(first_regions) | set(second_regions))
    differing = 0
    for key in keys:
        layer = f"{key[0]}/{key[1]}"
        one = first_regions.get(key, db.Region())
        other = second_regions.get(key, db.Region())
        area = (one ^ other).area() * unit * unit
        where = ""
        if key not in second_regions:
            where = f", only in {first}"
        elif key not in first_regions:
            where = f", only in {second}"
        lines = []
        if area > 0 or where:
            lines.append(f"layer {layer}: XOR {number(area)} um2{where}")
        for path, own, theirs in ((first, first_labels, second_labels), (second, second_labels, first_labels)):
            for (text, x, y), count in sorted((own.get(key, Counter()) - theirs.get(key, Counter())).items()):
                lines.extend([f"layer {layer}: label {text} at ({number(x)}, {number(y)}) um only in {path}"] * count)
        if lines:
            differing += 1
            print("\n".join(lines))
    print(f"gds xor: {name}, {len(keys)} layers, {differing} differing")
    return 1 if differing else 0


# A crash of KLayout or of this script is no difference found.
try:
    status = main()
except Exception as error:
    fail(f"crashed: {error!r}")
sys.exit(status)
