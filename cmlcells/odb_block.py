"""Placed block for the rail check."""

# openroad -python -exit odb_block.py OUT BLOCK [TECH_LEF LEF ...]
# The odb module exists only inside openroad, so cmlcells.rails runs this file there and
# reads the JSON it writes. BLOCK is a database (.odb), or a DEF read after the LEF files.

import json
import sys

import odb

# DEF names of the database orientations
ORIENTS = {"R0": "N", "R90": "W", "R180": "S", "R270": "E",
           "MY": "FN", "MYR90": "FW", "MX": "FS", "MXR90": "FE"}


def load(path, lefs):
    database = odb.dbDatabase.create()
    if path.endswith(".odb"):
        odb.read_db(database, path)
    else:
        for lef in lefs:
            odb.read_lef(database, lef)
        odb.read_def(database.getTech(), path)
    return database


def via_cuts(shape):
    via = shape.getTechVia() or shape.getBlockVia()
    return sorted({box.getTechLayer().getName() for box in via.getBoxes()
                   if box.getTechLayer() and box.getTechLayer().getType() == "CUT"})


def dump(database):
    technology = database.getTech()
    chip = database.getChip()
    if technology is None or chip is None or chip.getBlock() is None:
        return {"block": False}
    block = chip.getBlock()
    sizes = {}

    # Rows and their sites
    rows = []
    for row in block.getRows():
        site = row.getSite()
        sizes[site.getName()] = [site.getWidth(), site.getHeight()]
        x, y = row.getOrigin()
        rows.append({"name": row.getName(), "site": site.getName(), "x": x, "y": y,
                     "orient": ORIENTS[row.getOrient()], "count": row.getSiteCount(),
                     "step": row.getSpacing(), "horizontal": row.getDirection() == "HORIZONTAL"})

    # Instances, their masters and the special nets on their pins
    components = []
    pins = {}
    for instance in block.getInsts():
        master = instance.getMaster()
        sizes[master.getName()] = [master.getWidth(), master.getHeight()]
        x, y = instance.getLocation()
        components.append({"name": instance.getName(), "cell": master.getName(), "x": x, "y": y,
                           "orient": ORIENTS[instance.getOrient()], "placed": instance.isPlaced()})
        for terminal in instance.getITerms():
            net = terminal.getNet()
            if net is not None and net.isSpecial():
                pins.setdefault(terminal.getMTerm().getName(), set()).add(net.getName())

    # Special wiring: wires as rectangles, vias as centres with their cut layers
    nets = {}
    for net in block.getNets():
        if not net.isSpecial():
            continue
        wires, vias = [], []
        for wire in net.getSWires():
            for shape in wire.getWires():
                if shape.isVia():
                    vias.append([*shape.getViaXY(), via_cuts(shape)])
                else:
                    wires.append([shape.getTechLayer().getName(),
                                  shape.xMin(), shape.yMin(), shape.xMax(), shape.yMax()])
        nets[net.getName()] = {"wires": wires, "vias": vias}

    layers = [[layer.getName(), layer.getType(), layer.getResistance()] for layer in technology.getLayers()]
    return {"block": True, "units": technology.getDbUnitsPerMicron(), "technology": technology.getName(),
            "layers": layers, "sizes": sizes, "rows": rows, "components": components, "nets": nets,
            "pins": {pin: sorted(names) for pin, names in pins.items()}}


out, path, *lefs = sys.argv[1:]
with open(out, "w") as handle:
    json.dump(dump(load(path, lefs)), handle)
