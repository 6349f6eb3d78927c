import os
import re

import klayout.db as db


def kit_layer_file():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                        "libs.tech", "klayout", "tech", "sg13g2.lyp")


# Layer and datatype of each name in the kit's layer properties. A name of
# the wanted ones that the file lacks stops the script.
def kit_layers(path, wanted, stop):
    if not os.path.isfile(path):
        stop(path, "no such file")
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        stop(path, f"cannot read it: {error}")
    found = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)(?:@\d+)?</source>", text)
    layers = {name: (int(layer), int(datatype)) for name, layer, datatype in found}
    for name in wanted:
        if name not in layers:
            stop(path, f"no layer {name}")
    return layers


# a GDS and the named cell in it
def read_top(path, name, stop):
    if not os.path.isfile(path):
        stop(path, "no such file")
    if os.path.getsize(path) == 0:
        stop(path, "the file is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        stop(path, f"KLayout cannot read it: {error}")
    top = layout.cell(name)
    if top is None:
        stop(path, f"no cell {name}")
    return layout, top
