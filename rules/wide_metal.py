#!/usr/bin/env python3
import argparse
import sys

import klayout.db as db

from layout_input import kit_layer_file, kit_layers, read_top

# SG13G2 Layout Rules Rev. 0.4, sections 5.16 Metal1, 5.17 Metal(n=2-5) and
# 5.25 TopMetal2: the least space beside a line wider than the width over a
# parallel run of more than the run, in um. Mn stands for each of Metal2 to
# Metal5 and is reported as M2 to M5, as the kit's deck reports it. Note 1
# of TM2.bR leaves TopMetal2 within IND unchecked.
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]
RULES = [
    # layers, rule, width, run, space, unchecked within
    (["Metal1"], "M1.e", 0.3, 1.0, 0.22, None),
    (["Metal1"], "M1.f", 10.0, 10.0, 0.60, None),
    (["Metal2", "Metal3", "Metal4", "Metal5"], "Mn.e", 0.39, 1.0, 0.24, None),
    (["Metal2", "Metal3", "Metal4", "Metal5"], "Mn.f", 10.0, 10.0, 0.60, None),
    (["TopMetal2"], "TM2.bR", 5.0, 50.0, 5.00, "IND"),
]

# The search for the least space reaches this many times the rule's space.
REACH = 10


def stop(path, cause):
    print(f"wide metal: {path}: {cause}", file=sys.stderr)
    sys.exit(2)


parser = argparse.ArgumentParser(
    description="Reports, for each wide-metal space rule of each metal, the least space "
    f"beside a wide line over a parallel run above the rule's run, searched out to {REACH} "
    "times the rule's space, and fails where it is below the rule.")
parser.add_argument("gds")
parser.add_argument("top")
parser.add_argument("--layers", default=kit_layer_file())
arguments = parser.parse_args()
path = arguments.gds

# kit layers, layout and top cell
wanted = [name + ".drawing" for name in METALS + [rule[-1] for rule in RULES if rule[-1]]]
names = kit_layers(arguments.layers, wanted, stop)
layout, top = read_top(path, arguments.top, stop)


def um(value):
    return f"{value * layout.dbu:.6f}".rstrip("0").rstrip(".")


def units(value):
    return round(value / layout.dbu)


def drawn(name):
    index = layout.find_layer(*names[name + ".drawing"])
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# least space of each rule on each metal
failures = 0
count = 0
for layer in METALS:
    metal = drawn(layer)
    for layers, rule, width, run, space, outside in RULES:
        if layer not in layers:
            continue
        count += 1
        name = rule.replace("Mn", "M" + layer[-1])
        judged = metal - drawn(outside) if outside else metal

        # The opening by half the width keeps what is wider than the width,
        # as in the kit's deck: a line of exactly the width vanishes.
        half = units(width / 2)
        wide = judged.sized(-half).sized(half)
        if wide.is_empty():
            print(f"{layer} {name}: no wide line")
            continue

        # Shielding is off: with it on, the merged polygon's own edge hides
        # a notch beside its wide part, which the kit's deck reports.
        reach = units(REACH * space)
        pairs = metal.separation_check(
            wide, reach, False, db.Region.Projection, None, units(run) + 1, None, False)
        if pairs.is_empty():
            print(f"{layer} {name}: no neighbour within {um(reach)} um over a run above {run:g} um")
            continue
        least = min(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().bottom, pair.bbox().left))
        box = least.bbox()
        place = f"({um((box.left + box.right) / 2)}, {um((box.bottom + box.top) / 2)})"
        distance = least.distance()
        if distance < units(space):
            failures += 1
            print(f"{layer} {name}: least space {um(distance)} um at {place}, below the limit {space:g} um")
        else:
            print(f"{layer} {name}: least space {um(distance)} um at {place}, limit {space:g} um")

print(f"wide metal: {top.name}, {count} rules, {failures} failures")
sys.exit(1 if failures else 0)
