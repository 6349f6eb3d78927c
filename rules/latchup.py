import argparse
import math
import sys

import klayout.db as db

from layout_input import kit_layer_file, kit_layers, read_top

# LU.b in the SG13G2 Layout Rules, section 7.2.2 (Additional Rules for
# Substrate and NWell Ties): max. space from any portion of N+Activ inside
# PWell to a pSD-PWell tie, in um.
LU_B = 20.0

# The ties are grown by a polygon inside a circle, which makes a distance
# come out too large by up to 1/cos(pi/n). The final search takes as many
# sides as keep that within half a database unit, and a first search with
# few sides brackets it. A figure is at most 3 nm above the true distance
# and never below it.
SLACK = 0.5
COARSE_SIDES = 16

# bisection down to this many database units
RESOLUTION = 1

LAYERS = ("Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "Cont.drawing")


def stop(path, cause):
    print(f"latch-up: {path}: {cause}", file=sys.stderr)
    sys.exit(2)


def shapes(layout, top, number):
    region = db.Region(top.begin_shapes_rec(layout.layer(*number)))
    region.merge()
    return region


def sides(radius):
    return max(COARSE_SIDES, math.ceil(math.pi / math.acos(radius / (radius + SLACK))))


# The corners lie one database unit inside the circle, so that rounding
# never puts one outside it and a distance never comes out too small.
def disc(radius, count):
    inside = radius - 1
    points = [db.Point(round(inside * math.cos(2 * math.pi * index / count)),
                       round(inside * math.sin(2 * math.pi * index / count)))
              for index in range(count)]
    return db.Polygon(points)


# The N+ that the ties grown by a radius leave uncovered. Only the ties
# that can reach it within the radius are grown.
def uncovered(rest, ties, radius, count):
    if radius <= 1:
        return rest - ties
    near = ties.interacting(rest.sized(radius))
    return rest - near.minkowski_sum(disc(radius, count))


# Each step keeps only the N+ that the last smaller radius left uncovered,
# since a part covered at one radius stays covered at every larger one.
def bisect(rest, ties, low, high, count):
    while high - low > RESOLUTION:
        middle = (low + high) // 2
        left = uncovered(rest, ties, middle, count or sides(middle))
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    return high, rest


# The farthest part of the N+ from the ties: the least radius, to the
# resolution, by which the ties grow over all of it, and a point of what
# the radius one step below leaves uncovered.
def farthest(nplus, ties):
    box = nplus.bbox() + ties.bbox()
    coarse, rest = bisect(nplus, ties, 0, math.ceil(math.hypot(box.width(), box.height())), COARSE_SIDES)
    low = max(0, math.floor(coarse * math.cos(math.pi / COARSE_SIDES)) - RESOLUTION)
    high = coarse + RESOLUTION
    if low > 0:
        rest = uncovered(nplus, ties, low, sides(low))
    if rest.is_empty():
        low, rest = 0, nplus
    distance, rest = bisect(rest, ties, low, high, None)
    return distance, next(rest.each()).bbox().center()


def um(layout, value):
    return f"{value * layout.dbu:.3f}"


parser = argparse.ArgumentParser(
    description="Measures LU.b: the largest distance from any part of N+ outside an n-well "
    "to a contacted substrate tie, every tie counted.")
parser.add_argument("gds")
parser.add_argument("top")
parser.add_argument("--layers", default=kit_layer_file())
arguments = parser.parse_args()

numbers = kit_layers(arguments.layers, LAYERS, stop)
layout, top = read_top(arguments.gds, arguments.top, stop)
activ, psd, nsd_block, nwell, pwell_block, contact = (
    shapes(layout, top, numbers[name]) for name in LAYERS)

# N+ and the ties, derived as the kit's deck derives them
pwell = db.Region(top.bbox().enlarged(1, 1)) - nwell - pwell_block
nplus = (activ - psd - nsd_block) & pwell
plus = (activ & psd) & pwell
ties = plus.interacting(contact)
failures = []
print(f"latch-up: {top.name}, LU.b {LU_B:g} um")

if nplus.is_empty():
    print("every tie: no N+ outside an n-well, nothing to judge")
elif ties.is_empty():
    failures.append("N+ lies outside an n-well and the layout has no contacted substrate tie")
else:
    distance, point = farthest(nplus, ties)
    print(f"every tie: {ties.count()} ties, N+ at most {um(layout, distance)} um from a tie, "
          f"at ({um(layout, point.x)}, {um(layout, point.y)})")
    if distance * layout.dbu > LU_B:
        failures.append(f"N+ at ({um(layout, point.x)}, {um(layout, point.y)}) lies "
                        f"{um(layout, distance)} um from the nearest tie, beyond LU.b's {LU_B:g} um")
    uncontacted = plus.not_interacting(contact)
    if not uncontacted.is_empty():
        print(f"every tie: {uncontacted.count()} P+ areas without a contact are not counted as ties")

for failure in failures:
    print(failure)
print(f"latch-up: {top.name}, {len(failures)} failures")
sys.exit(1 if failures else 0)
