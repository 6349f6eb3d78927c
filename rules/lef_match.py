#!/usr/bin/env python3
import argparse
import os
import re
import sys

import klayout.db as db


def fail(message):
    print(f"lef match: {message}", file=sys.stderr)
    sys.exit(2)


def read_text(path, what):
    if not os.path.isfile(path):
        fail(f"the {what} {path} is missing")
    with open(path) as handle:
        return handle.read()


def site_size(lef_path, site):
    text = read_text(lef_path, "standard-cell LEF")
    found = re.search(rf"^SITE\s+{site}\s*$(.*?)^END\s+{site}\s*$", text, re.M | re.S)
    size = found and re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", found.group(1))
    if not size:
        fail(f"{lef_path} gives no size for the site {site}")
    return float(size.group(1)), float(size.group(2))


# the macro's name, size and origin
def read_lef(path):
    text = read_text(path, "LEF")
    macro = re.search(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S)
    if not macro:
        fail(f"{path} holds no MACRO")
    body = macro.group(2)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    origin = re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", body, re.M)
    if not size or not origin:
        fail(f"{path} gives no SIZE or ORIGIN for {macro.group(1)}")
    try:
        return {
            "name": macro.group(1),
            "size": (float(size.group(1)), float(size.group(2))),
            "origin": (float(origin.group(1)), float(origin.group(2))),
        }
    except ValueError:
        fail(f"{path} gives a SIZE or ORIGIN that is no number for {macro.group(1)}")


def read_gds(path):
    if not os.path.isfile(path):
        fail(f"the GDS {path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"KLayout cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def main():
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    parser = argparse.ArgumentParser(description="LEF size and origin against the GDS box")
    parser.add_argument("lef")
    parser.add_argument("gds")
    parser.add_argument("--sites", default=os.path.join(kit, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef"))
    parser.add_argument("--site", default="CoreSite")
    arguments = parser.parse_args()

    site = site_size(arguments.sites, arguments.site)
    macro = read_lef(arguments.lef)
    layout, top = read_gds(arguments.gds)
    if top.name != macro["name"]:
        fail(f"the LEF's macro {macro['name']} is not the GDS's top cell {top.name}")
    faults = []

    # size on the site grid, the least that holds the layout
    box = top.dbbox()
    if (box.left, box.bottom) != (0, 0) or macro["origin"] != (0.0, 0.0):
        faults.append(f"the layout starts at {box.left:g} {box.bottom:g} and the LEF's origin is "
                      f"{macro['origin'][0]:g} {macro['origin'][1]:g}, not both at 0 0")
    for axis, drawn, given, step in (("width", box.width(), macro["size"][0], site[0]),
                                     ("height", box.height(), macro["size"][1], site[1])):
        sites = round(given / step)
        least = -(-round(drawn * 1000) // round(step * 1000)) * step
        if abs(sites * step - given) > 1e-6:
            faults.append(f"the LEF {axis} {given:g} um is not a whole number of {step:g} um sites")
        elif given < drawn - 1e-6:
            faults.append(f"the LEF {axis} {given:g} um is less than the drawn {drawn:g} um")
        elif abs(given - least) > 1e-6:
            faults.append(f"the LEF {axis} {given:g} um is not the least whole-site {axis} {least:g} um")

    for fault in faults:
        print(fault)
    print(f"lef match: {macro['name']}, {len(faults)} faults")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
