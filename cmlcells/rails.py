"""Rail current and drop check."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from cmlcells import table

PROJECT = Path(__file__).resolve().parent.parent
TECH_LEF = Path("platforms") / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"

# Load model
# Every placed component draws its supply_ma from the cell table out of its VCC rail and,
# separately, out of its VEE rail, spread evenly over its LEF width. Rail ties inside a cell
# are not read from its layout.
#
# Feed model
# A rail is fed at a point where via stacks of the rail's net on every cut layer from the rail
# layer up to the strap layer share one centre on the rail, and a strap-layer shape of the same
# net covers that centre. Straps and stacks are taken as ideal, so every feed point of a rail is
# at the same potential.
#
# Segments
# Between two adjacent feed points a segment is fed from both ends, and from the row end to the
# outermost feed point from one end only. Its drop is solved in closed form for the
# piecewise-uniform load with the rail's resistance per um, RPERSQ over the rail width.

BOTTOM_VEE = {"N", "FN"}
BOTTOM_VCC = {"S", "FS"}
ORIENTS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}


class RailError(Exception):
    pass


@dataclass
class Row:
    name: str
    site: str
    x: int
    y: int
    orient: str
    count: int
    step: int
    line: int


@dataclass
class Component:
    name: str
    cell: str
    x: int
    y: int
    orient: str
    line: int


@dataclass
class Design:
    units: int = 0
    rows: list = field(default_factory=list)
    vias: dict = field(default_factory=dict)
    components: list = field(default_factory=list)
    # net name: list of (layer, x0, y0, x1, y1) rectangles
    shapes: dict = field(default_factory=dict)
    # net name: list of (via name, x, y)
    placed_vias: dict = field(default_factory=dict)
    # pin name: special nets that join it
    pin_nets: dict = field(default_factory=dict)
    sections: set = field(default_factory=set)
    path: Path = None


@dataclass
class Technology:
    layers: list
    types: dict
    sheet_resistance: dict
    vias: dict


@dataclass
class Rail:
    y: int
    x0: int
    x1: int
    net: str


@dataclass
class Segment:
    y: float
    net: str
    start: float
    end: float
    fed: str
    current: float
    drop: float
    problems: list = field(default_factory=list)


# Tokens and statements

TOKEN = re.compile(r'"[^"]*"|;|[^\s;]+')


def tokenize(text):
    items = []
    for number, line in enumerate(text.splitlines(), 1):
        for match in TOKEN.finditer(line):
            token = match.group()
            if token.startswith("#"):
                break
            items.append((token, number))
    return items


class Statement(list):
    """Tokens of one statement, with the line of each token for messages."""

    def __init__(self, path, line):
        super().__init__()
        self.path = path
        self.line = line
        self.lines = []

    def error(self, index, message):
        line = self.lines[min(index, len(self.lines) - 1)] if self.lines else self.line
        return RailError(f"{self.path} line {line}: {message}")

    def integer(self, index):
        try:
            return int(self[index])
        except (IndexError, ValueError):
            token = self[index] if index < len(self) else "nothing"
            raise self.error(index, f"{token!r} is not an integer") from None


class Statements:
    def __init__(self, path, text):
        self.path = path
        self.items = tokenize(text)
        self.position = 0

    def next(self):
        """Return the next statement, END NAME as two tokens, None at the end."""
        if self.position >= len(self.items):
            return None
        token, line = self.items[self.position]
        statement = Statement(self.path, line)
        if token == "END":
            if self.position + 1 >= len(self.items):
                raise statement.error(0, "END without a name, the file is truncated")
            statement += ["END", self.items[self.position + 1][0]]
            self.position += 2
            return statement
        while self.position < len(self.items):
            token, number = self.items[self.position]
            self.position += 1
            if token == ";":
                return statement
            statement.append(token)
            statement.lines.append(number)
        raise statement.error(-1, "statement not closed by ';', the file is truncated")


# DEF reader

SKIPPED_STATEMENTS = {"VERSION", "DIVIDERCHAR", "BUSBITCHARS", "DESIGN", "TECHNOLOGY", "HISTORY",
                      "DIEAREA", "TRACKS", "GCELLGRID", "NAMESCASESENSITIVE", "COMPONENTMASKSHIFT"}
SKIPPED_SECTIONS = {"PINS", "NETS", "BLOCKAGES", "REGIONS", "GROUPS", "NONDEFAULTRULES", "FILLS",
                    "SCANCHAINS", "STYLES", "SLOTS", "PINPROPERTIES", "PROPERTYDEFINITIONS"}
READ_SECTIONS = {"VIAS", "COMPONENTS", "SPECIALNETS"}


def read_def(path, technology):
    path = Path(path)
    if not path.is_file():
        raise RailError(f"no DEF {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RailError(f"cannot read {path}: {error}") from None
    reader = Statements(path, text)
    design = Design(path=path)
    ended = False

    # Walk the top level
    while True:
        words = reader.next()
        if words is None:
            break
        if ended:
            raise words.error(0, "text after END DESIGN")
        if not words:
            raise words.error(0, "empty statement")
        keyword = words[0]
        if words == ["END", "DESIGN"]:
            ended = True
        elif keyword == "END":
            raise words.error(0, f"END {words[1]} outside its section")
        elif keyword == "UNITS":
            if len(words) != 4 or words[1:3] != ["DISTANCE", "MICRONS"]:
                raise words.error(0, f"cannot read {' '.join(words)!r}")
            design.units = words.integer(3)
        elif keyword == "ROW":
            design.rows.append(read_row(words))
        elif keyword in SKIPPED_STATEMENTS:
            continue
        elif keyword in SKIPPED_SECTIONS:
            skip_section(reader, keyword, path)
        elif keyword in READ_SECTIONS:
            if keyword in design.sections:
                raise words.error(0, f"a second {keyword} section")
            design.sections.add(keyword)
            if len(words) != 2:
                raise words.error(0, f"cannot read {' '.join(words)!r}")
            count = words.integer(1)
            entries = section_entries(reader, keyword, path)
            if len(entries) != count:
                raise words.error(0, f"{keyword} announces {count} entries and holds {len(entries)}")
            for entry in entries:
                if keyword == "VIAS":
                    read_via(entry, technology, design)
                elif keyword == "COMPONENTS":
                    design.components.append(read_component(entry))
                else:
                    read_special_net(entry, technology, design)
        else:
            raise words.error(0, f"cannot read statement {keyword!r}")

    # Check the whole file was there
    if not ended:
        raise RailError(f"{path}: no END DESIGN, the file is truncated")
    if design.units <= 0:
        raise RailError(f"{path}: no UNITS DISTANCE MICRONS")
    if "COMPONENTS" not in design.sections or not design.components:
        raise RailError(f"{path}: no COMPONENTS")
    if not design.rows:
        raise RailError(f"{path}: no ROW")
    if "SPECIALNETS" not in design.sections:
        raise RailError(f"{path}: no SPECIALNETS")
    return design


def skip_section(reader, name, path):
    # PROPERTYDEFINITIONS has no count, so its first entry came with the keyword.
    while True:
        words = reader.next()
        if words is None:
            raise RailError(f"{path}: no END {name}, the file is truncated")
        if words[:1] == ["END"]:
            if words[1] != name:
                raise words.error(0, f"END {words[1]} inside {name}")
            return


def section_entries(reader, name, path):
    entries = []
    while True:
        words = reader.next()
        if words is None:
            raise RailError(f"{path}: no END {name}, the file is truncated")
        if words[:1] == ["END"]:
            if words[1] != name:
                raise words.error(0, f"END {words[1]} inside {name}")
            return entries
        if len(words) < 2 or words[0] != "-":
            raise words.error(0, f"cannot read {' '.join(words)[:80]!r} in {name}")
        entries.append(words)


def read_row(words):
    if len(words) < 6 or words[5] not in ORIENTS:
        raise words.error(0, f"cannot read row {' '.join(words)!r}")
    count_x, count_y, step = 1, 1, 0
    index = 6
    if words[index:index + 1] == ["DO"]:
        if words[index + 2:index + 3] != ["BY"]:
            raise words.error(index, f"cannot read row {' '.join(words)!r}")
        count_x, count_y = words.integer(index + 1), words.integer(index + 3)
        index += 4
        if words[index:index + 1] == ["STEP"]:
            # Read the y step only to reject a garbled one
            step = words.integer(index + 1)
            words.integer(index + 2)
            index += 3
    if index < len(words) and words[index] != "+":
        raise words.error(index, f"cannot read row {' '.join(words)!r}")
    if count_y != 1 or count_x < 1:
        raise words.error(0, "a row must be DO n BY 1")
    return Row(words[1], words[2], words.integer(3), words.integer(4), words[5], count_x, step, words.line)


VIA_ARGUMENTS = {"VIARULE": 1, "CUTSIZE": 2, "CUTSPACING": 2, "ENCLOSURE": 4, "ROWCOL": 2,
                 "ORIGIN": 2, "OFFSET": 4, "PATTERN": 1, "MASK": 1}


def read_via(words, technology, design):
    name = words[1]
    layers = set()
    index = 2
    while index < len(words):
        if words[index] != "+" or index + 1 >= len(words):
            raise words.error(index, f"cannot read via {name} at {words[index]!r}")
        key = words[index + 1]
        index += 2
        if key == "LAYERS":
            layers.update(words[index:index + 3])
            index += 3
        elif key == "RECT":
            layers.add(words[index] if index < len(words) else "")
            index = skip_points(words, index + 1, 2)
        elif key == "POLYGON":
            layers.add(words[index] if index < len(words) else "")
            index += 1
            while words[index:index + 1] == ["("]:
                index = skip_points(words, index, 1)
        elif key in VIA_ARGUMENTS:
            index += VIA_ARGUMENTS[key]
        else:
            raise words.error(index - 1, f"cannot read via {name} at '+ {key}'")
    if index != len(words):
        raise words.error(index, f"via {name} is cut short")
    unknown = sorted(layer for layer in layers if layer not in technology.types)
    if unknown:
        raise words.error(0, f"via {name} names layers {unknown} that the technology LEF lacks")
    design.vias[name] = {layer for layer in layers if technology.types[layer] == "CUT"}


def skip_points(words, index, count):
    for _ in range(count):
        _, index = read_point(words, index, (0, 0))
    return index


def read_point(words, index, previous):
    """Read ( x y [extension] ), where * repeats the previous coordinate."""
    if words[index:index + 1] != ["("]:
        raise words.error(index, f"expected a point at {' '.join(words[index:index + 3])!r}")
    try:
        close = words.index(")", index)
    except ValueError:
        raise words.error(index, "point not closed") from None
    values = words[index + 1:close]
    if len(values) not in (2, 3):
        raise words.error(index, f"cannot read point ( {' '.join(values)} )")
    x = previous[0] if values[0] == "*" else words.integer(index + 1)
    y = previous[1] if values[1] == "*" else words.integer(index + 2)
    return (x, y), close + 1


COMPONENT_ARGUMENTS = {"EEQMASTER": 1, "SOURCE": 1, "WEIGHT": 1, "REGION": 1, "MASKSHIFT": 1, "ROUTEHALO": 3}


def read_component(words):
    if len(words) < 3:
        raise words.error(0, f"cannot read component {' '.join(words)!r}")
    name, cell = words[1], words[2]
    placement = None
    index = 3
    while index < len(words):
        if words[index] != "+" or index + 1 >= len(words):
            raise words.error(index, f"cannot read component {name} at {words[index]!r}")
        key = words[index + 1]
        index += 2
        if key in ("PLACED", "FIXED", "COVER"):
            point, index = read_point(words, index, (0, 0))
            if index >= len(words) or words[index] not in ORIENTS:
                raise words.error(index, f"component {name} has no orientation")
            placement = (point, words[index])
            index += 1
        elif key == "UNPLACED":
            placement = None
        elif key == "HALO":
            index += 5 if words[index:index + 1] == ["SOFT"] else 4
        elif key == "PROPERTY":
            while index < len(words) and words[index] != "+":
                index += 1
        elif key in COMPONENT_ARGUMENTS:
            index += COMPONENT_ARGUMENTS[key]
        else:
            raise words.error(index - 1, f"cannot read component {name} at '+ {key}'")
    if index != len(words):
        raise words.error(index, f"component {name} is cut short")
    if placement is None:
        raise words.error(0, f"component {name} ({cell}) is not placed")
    (x, y), orient = placement
    return Component(name, cell, x, y, orient, words.line)


NET_ARGUMENTS = {"USE": 1, "VOLTAGE": 1, "SOURCE": 1, "ORIGINAL": 1, "PATTERN": 1, "ESTCAP": 1, "WEIGHT": 1}
WIRE_OPTIONS = {"SHAPE", "STYLE", "MASK"}


def read_special_net(words, technology, design):
    name = words[1]
    shapes = design.shapes.setdefault(name, [])
    vias = design.placed_vias.setdefault(name, [])
    index = 2

    # Record the pins each net joins
    while words[index:index + 1] == ["("]:
        try:
            close = words.index(")", index)
        except ValueError:
            raise words.error(index, f"connection of {name} not closed") from None
        inner = words[index + 1:close]
        if len(inner) < 2:
            raise words.error(index, f"cannot read connection ( {' '.join(inner)} ) of {name}")
        if inner[0] != "PIN":
            design.pin_nets.setdefault(inner[1], set()).add(name)
        index = close + 1

    # Read options and wiring
    while index < len(words):
        if words[index] != "+" or index + 1 >= len(words):
            raise words.error(index, f"cannot read net {name} at {words[index]!r}")
        key = words[index + 1]
        index += 2
        if key in ("ROUTED", "FIXED", "COVER", "SHIELD"):
            if key == "SHIELD":
                index += 1
            index = read_wiring(words, index, name, technology, design, shapes, vias)
        elif key == "RECT":
            layer = words[index] if index < len(words) else ""
            index += 1
            if words[index:index + 2] == ["+", "MASK"]:
                index += 3
            first, index = read_point(words, index, (0, 0))
            second, index = read_point(words, index, first)
            shapes.append((layer, min(first[0], second[0]), min(first[1], second[1]),
                           max(first[0], second[0]), max(first[1], second[1])))
        elif key == "VIA":
            via = words[index] if index < len(words) else ""
            check_via(words, index, technology, design)
            index += 1
            if words[index:index + 2] == ["+", "MASK"]:
                index += 3
            if index >= len(words) or words[index] not in ORIENTS:
                raise words.error(index, f"via {via} of {name} has no orientation")
            index += 1
            while words[index:index + 1] == ["("]:
                point, index = read_point(words, index, (0, 0))
                vias.append((via, point[0], point[1]))
        elif key == "POLYGON":
            raise words.error(index - 1, f"net {name} holds a polygon, which this check does not read")
        elif key == "FIXEDBUMP":
            continue
        elif key == "PROPERTY":
            while index < len(words) and words[index] != "+":
                index += 1
        elif key in NET_ARGUMENTS:
            index += NET_ARGUMENTS[key]
        else:
            raise words.error(index - 1, f"cannot read net {name} at '+ {key}'")
    if index != len(words):
        raise words.error(index, f"net {name} is cut short")


def check_via(words, index, technology, design):
    via = words[index] if index < len(words) else ""
    if via not in design.vias and via not in technology.vias:
        raise words.error(index, f"via {via!r} is defined neither in VIAS nor in the technology LEF")


def via_cuts(via, technology, design):
    return design.vias[via] if via in design.vias else technology.vias[via]


def read_wiring(words, index, name, technology, design, shapes, vias):
    """Read layer width [+ SHAPE s] points [NEW ...] into shapes and vias."""
    while True:
        if index + 1 >= len(words):
            raise words.error(index, f"wiring of {name} is cut short")
        layer = words[index]
        if layer not in technology.types:
            raise words.error(index, f"net {name} names the unknown layer {layer!r}")
        width = words.integer(index + 1)
        index += 2
        while words[index:index + 1] == ["+"] and words[index + 1:index + 2] and words[index + 1] in WIRE_OPTIONS:
            index += 3
        previous = None
        while index < len(words):
            token = words[index]
            if token == "(":
                point, index = read_point(words, index, previous or (0, 0))
                if previous is not None and width > 0 and point != previous:
                    shapes.append(wire_rectangle(layer, previous, point, width, words, index))
                previous = point
            elif token == "MASK":
                index += 2
            elif token in ("NEW", "+"):
                break
            else:
                if previous is None:
                    raise words.error(index, f"via {token} of {name} before any point")
                check_via(words, index, technology, design)
                index += 1
                count_x = count_y = 1
                step_x = step_y = 0
                if words[index:index + 1] == ["DO"]:
                    if words[index + 2:index + 3] != ["BY"] or words[index + 4:index + 5] != ["STEP"]:
                        raise words.error(index, f"cannot read via array {' '.join(words[index:index + 7])!r}")
                    count_x, count_y = words.integer(index + 1), words.integer(index + 3)
                    step_x, step_y = words.integer(index + 5), words.integer(index + 6)
                    index += 7
                for column in range(count_x):
                    for row in range(count_y):
                        vias.append((token, previous[0] + column * step_x, previous[1] + row * step_y))
        if previous is None:
            raise words.error(index, f"wiring of {name} on {layer} has no point")
        if words[index:index + 1] == ["NEW"]:
            index += 1
            continue
        return index


def wire_rectangle(layer, start, end, width, words, index):
    half = width / 2
    if start[0] == end[0]:
        return (layer, start[0] - half, min(start[1], end[1]), start[0] + half, max(start[1], end[1]))
    if start[1] == end[1]:
        return (layer, min(start[0], end[0]), start[1] - half, max(start[0], end[0]), start[1] + half)
    raise words.error(index - 1, f"diagonal wire on {layer}")


# LEF readers

def read_technology(path):
    path = Path(path)
    if not path.is_file():
        raise RailError(f"no technology LEF {path}")
    layers, types, sheet, vias = [], {}, {}, {}
    block = None
    for line in path.read_text().splitlines():
        words = [word.rstrip(";") for word in line.split("#", 1)[0].split()]
        words = [word for word in words if word]
        if not words:
            continue
        key = words[0].upper()

        # Open a block
        if block is None:
            if key == "LAYER" and len(words) == 2:
                block = ("LAYER", words[1])
                layers.append(words[1])
            elif key == "VIA" and len(words) >= 2 and not line.rstrip().endswith(";"):
                block = ("VIA", words[1])
                vias[words[1]] = set()
            elif key in ("VIARULE", "SITE", "MACRO", "NONDEFAULTRULE") and len(words) > 1:
                block = (key, words[1])
            elif key in ("UNITS", "SPACING", "PROPERTYDEFINITIONS") and len(words) == 1:
                block = (key, key)
            continue

        # Read inside it
        kind, name = block
        if key == "END" and len(words) == 2 and words[1] in (name, name.upper()):
            block = None
        elif kind == "LAYER" and key == "TYPE" and len(words) > 1:
            types[name] = words[1].upper()
        elif kind == "LAYER" and key == "RESISTANCE" and len(words) > 2 and words[1].upper() == "RPERSQ":
            sheet[name] = float(words[2])
        elif kind == "VIA" and key == "LAYER" and len(words) > 1:
            vias[name].add(words[1])
    for via, via_layers in vias.items():
        vias[via] = {layer for layer in via_layers if types.get(layer) == "CUT"}
    if not layers:
        raise RailError(f"{path}: no LAYER")
    return Technology(layers, types, sheet, vias)


def read_macros(paths):
    """Return {macro or site: (width, height)} in um from the LEF files."""
    sizes = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise RailError(f"no LEF {path}")
        current = None
        for line in path.read_text().splitlines():
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            key = words[0].upper()
            if current is None and key in ("MACRO", "SITE") and len(words) == 2:
                current = words[1]
            elif current and key == "SIZE" and current not in sizes:
                if len(words) < 4 or words[2].upper() != "BY":
                    raise RailError(f"{path}: cannot read {line.strip()!r}")
                sizes[current] = (float(words[1]), float(words[3].rstrip(";")))
            elif current and key == "END" and words[1:] == [current]:
                current = None
    return sizes


# Rails from rows and components

def build_rails(design, sizes, units, problems):
    """Return the rails, each a contiguous stretch of rows at one y."""
    stretches = {}
    for row in design.rows:
        if row.site not in sizes:
            raise RailError(f"row {row.name}: site {row.site} is in no LEF")
        width, height = sizes[row.site]
        if row.orient in BOTTOM_VEE:
            bottom, top = "VEE", "VCC"
        elif row.orient in BOTTOM_VCC:
            bottom, top = "VCC", "VEE"
        else:
            raise RailError(f"row {row.name}: orientation {row.orient} is not a placement row")
        extent = (row.count - 1) * row.step + round(width * units)
        for y, net in ((row.y, bottom), (row.y + round(height * units), top)):
            stretches.setdefault(y, []).append((row.x, row.x + extent, net, row.name))

    # Merge abutting rows into one rail and check their nets agree
    rails = []
    for y, pieces in sorted(stretches.items()):
        pieces.sort()
        group = []
        for piece in pieces + [None]:
            if group and (piece is None or piece[0] > max(item[1] for item in group)):
                nets = {item[2] for item in group}
                if len(nets) > 1:
                    detail = ", ".join(f"{item[3]} {item[2]}" for item in group)
                    problems.append(f"rail at y {y / units:.3f} um: rows disagree about its net ({detail})")
                else:
                    rails.append(Rail(y, min(item[0] for item in group), max(item[1] for item in group), nets.pop()))
                group = []
            if piece is not None:
                group.append(piece)
    return rails


def loads(design, sizes, cells, units):
    """Return {rail y: [(x0, x1, mA per um)]} in um, drawn by every component."""
    result = {}
    rows = design.rows
    for component in design.components:
        where = f"{design.path} line {component.line}: component {component.name}"
        if component.cell not in cells:
            raise RailError(f"{where}: cell {component.cell} is not in the cell table")
        supply = cells[component.cell].get("supply_ma") if isinstance(cells[component.cell], dict) else None
        if not isinstance(supply, (int, float)) or supply < 0:
            raise RailError(f"{where}: cell {component.cell} has no supply_ma in the cell table")
        if component.cell not in sizes:
            raise RailError(f"{where}: cell {component.cell} is in no LEF")
        width, height = sizes[component.cell]
        left, right = component.x, component.x + round(width * units)

        # Find the component's row
        row = next((row for row in rows
                    if row.y == component.y and row.x <= left
                    and right <= row.x + (row.count - 1) * row.step + round(sizes[row.site][0] * units)), None)
        if row is None:
            raise RailError(f"{where} at ({component.x / units:.3f}, {component.y / units:.3f}) lies on no row")
        if round(height * units) != round(sizes[row.site][1] * units):
            raise RailError(f"{where}: {component.cell} is {height} um high, "
                            f"row {row.name} {sizes[row.site][1]} um")
        flipped = component.orient in BOTTOM_VCC
        if component.orient not in BOTTOM_VEE | BOTTOM_VCC or flipped != (row.orient in BOTTOM_VCC):
            raise RailError(f"{where}: orientation {component.orient} "
                            f"does not fit row {row.name} ({row.orient})")
        if supply == 0:
            continue
        density = supply / width
        for y in (component.y, component.y + round(height * units)):
            result.setdefault(y, []).append((left / units, right / units, density))
    return result


# Feed points

def feed_points(rail, net, design, technology, cuts, strap_layer, rail_half_width):
    stacks = {}
    for via, x, y in design.placed_vias.get(net, []):
        if abs(y - rail.y) <= rail_half_width and rail.x0 <= x <= rail.x1:
            stacks.setdefault((x, y), set()).update(via_cuts(via, technology, design))
    points = set()
    straps = [shape for shape in design.shapes.get(net, []) if shape[0] == strap_layer]
    for (x, y), found in stacks.items():
        if not set(cuts) <= found:
            continue
        if any(x0 <= x <= x1 and y0 <= y <= y1 for _, x0, y0, x1, y1 in straps):
            points.add(x)
    return sorted(points)


def rail_coverage(rail, design, rail_layer, net):
    """Return the stretches of the rail that no rail-layer shape of its net covers, in DBU."""
    spans = sorted((max(x0, rail.x0), min(x1, rail.x1)) for layer, x0, y0, x1, y1 in design.shapes.get(net, [])
                   if layer == rail_layer and y0 <= rail.y <= y1 and x1 > rail.x0 and x0 < rail.x1)
    gaps = []
    reach = rail.x0
    for start, end in spans:
        if start > reach:
            gaps.append((reach, start))
        reach = max(reach, end)
    if reach < rail.x1:
        gaps.append((reach, rail.x1))
    return gaps


# Segment solution

def clip(pieces, start, end):
    """Return the load pieces inside [start, end], shifted to start at 0."""
    clipped = []
    for x0, x1, density in pieces:
        low, high = max(x0, start), min(x1, end)
        if high > low and density > 0:
            clipped.append((low - start, high - start, density))
    return clipped


def segment_current(pieces):
    return sum((x1 - x0) * density for x0, x1, density in pieces)


def drop_one_end(pieces, length, resistance):
    """Largest drop of a segment fed at 0 only: the load's moment about the feed."""
    return resistance * sum(density * (x1 * x1 - x0 * x0) / 2 for x0, x1, density in pieces)


def drop_both_ends(pieces, length, resistance):
    """Largest drop of a segment fed at 0 and at length, both at the same potential."""
    if length <= 0 or not pieces:
        return 0.0

    # Current entering from the left feed
    left = sum(density * (length * (x1 - x0) - (x1 * x1 - x0 * x0) / 2) for x0, x1, density in pieces) / length

    # Find where the rail current crosses zero
    edges = sorted({0.0, length} | {x for x0, x1, _ in pieces for x in (x0, x1)})
    drawn = 0.0
    turn = length
    for low, high in zip(edges, edges[1:]):
        density = sum(d for x0, x1, d in pieces if x0 <= low and high <= x1)
        step = density * (high - low)
        if drawn + step >= left:
            turn = low if density == 0 else low + (left - drawn) / density
            break
        drawn += step

    # Drop at the turning point
    moment = sum(density * ((turn - x0) ** 2 - (turn - min(x1, turn)) ** 2) / 2
                 for x0, x1, density in pieces if x0 < turn)
    return resistance * (left * turn - moment)


def mirror(pieces, length):
    return [(length - x1, length - x0, density) for x0, x1, density in pieces]


def solve_rail(rail, feeds, load, units, resistance, limits):
    """Return the segments of one rail with their current, drop and problems."""
    start, end = rail.x0 / units, rail.x1 / units
    points = [x / units for x in feeds]
    spans = []
    if points[0] > start:
        spans.append((start, points[0], "right"))
    spans += [(low, high, "both") for low, high in zip(points, points[1:])]
    if points[-1] < end:
        spans.append((points[-1], end, "left"))
    segments = []
    for low, high, fed in spans:
        length = high - low
        pieces = clip(load, low, high)
        current = segment_current(pieces)
        if fed == "both":
            drop = drop_both_ends(pieces, length, resistance)
        elif fed == "left":
            drop = drop_one_end(pieces, length, resistance)
        else:
            drop = drop_one_end(mirror(pieces, length), length, resistance)
        segment = Segment(rail.y / units, rail.net, low, high, "both" if fed == "both" else "one", current, drop)
        if current > limits["current"]:
            segment.problems.append(f"current {current:.4f} mA over {limits['current']} mA")
        if drop > limits["drop"]:
            segment.problems.append(f"drop {drop:.4f} mV over {limits['drop']} mV")
        if fed == "both" and length > limits["pitch"] + 1e-9:
            segment.problems.append(f"feed points {length:.3f} um apart, over {limits['pitch']} um")
        segments.append(segment)
    return segments


def worst_current(segments):
    return max(segments, key=lambda segment: segment.current) if segments else None


def worst_drop(segments):
    return max(segments, key=lambda segment: segment.drop) if segments else None


# Whole check

@dataclass
class Result:
    header: list
    segments: list
    problems: list


def check(def_path, lef_paths, cells_path, tech_path, rules_path=None):
    rules = table.rules(rules_path)
    try:
        rail_layer = rules["rails"]["layer"]
        rail_width = float(rules["rails"]["width"])
        strap_layer = rules["straps"]["layer"]
        limits = {"current": float(rules["straps"]["max_segment_current"]),
                  "drop": float(rules["straps"]["max_segment_drop_mv"]),
                  "pitch": float(rules["straps"]["max_pitch"])}
    except (KeyError, TypeError, ValueError) as error:
        raise RailError(f"the rule table lacks a rail or strap rule: {error}") from None
    cells = table.load(cells_path)

    # Technology: sheet resistance and the cut layers of a stack
    technology = read_technology(tech_path)
    if rail_layer not in technology.sheet_resistance:
        raise RailError(f"{tech_path}: no RESISTANCE RPERSQ for {rail_layer}")
    for layer in (rail_layer, strap_layer):
        if layer not in technology.layers:
            raise RailError(f"{tech_path}: no layer {layer}")
    low, high = technology.layers.index(rail_layer), technology.layers.index(strap_layer)
    cuts = [layer for layer in technology.layers[low + 1:high] if technology.types.get(layer) == "CUT"]
    if high <= low or not cuts:
        raise RailError(f"{tech_path}: no cut layer between {rail_layer} and {strap_layer}")
    sheet = technology.sheet_resistance[rail_layer]
    resistance = sheet / rail_width

    # Design
    parsed = read_def(def_path, technology)
    sizes = read_macros(lef_paths)
    units = parsed.units
    problems = []
    rails = build_rails(parsed, sizes, units, problems)
    load = loads(parsed, sizes, cells, units)

    header = [
        f"DEF {def_path}: {len(parsed.components)} components on {len(parsed.rows)} rows",
        "model: every component draws its supply_ma from the cell table out of its VCC rail and out of its "
        "VEE rail, spread evenly over its LEF width",
        "model: rail ties inside a cell are not read from its layout",
        f"model: a rail is fed where stacked {', '.join(cuts)} vias of its net share one centre on it "
        f"under a {strap_layer} shape of that net; straps and stacks are ideal",
        f"model: {rail_layer} {sheet} ohm/sq ({Path(tech_path).name}) over the {rail_width:.2f} um rail "
        f"is {resistance:.4f} ohm/um; drops are exact for the piecewise-uniform load",
        f"limits: {limits['current']} mA and {limits['drop']} mV a segment, {limits['pitch']} um between feed points",
    ]

    segments = []
    half = round(rail_width * units / 2)
    for rail in rails:
        nets = parsed.pin_nets.get(rail.net) or ({rail.net} if rail.net in parsed.shapes else set())
        where = f"rail at y {rail.y / units:.3f} um ({rail.net}, x {rail.x0 / units:.3f} to {rail.x1 / units:.3f})"
        if len(nets) != 1:
            problems.append(f"{where}: {'no' if not nets else 'more than one'} special net joins the {rail.net} pins")
            continue
        net = next(iter(nets))
        for gap in rail_coverage(rail, parsed, rail_layer, net):
            problems.append(f"{where}: no {rail_layer} of {net} from x {gap[0] / units:.3f} to {gap[1] / units:.3f}")
        feeds = feed_points(rail, net, parsed, technology, cuts, strap_layer, half)
        if not feeds:
            problems.append(f"{where}: no feed point")
            continue
        segments += solve_rail(rail, feeds, load.get(rail.y, []), units, resistance, limits)
    return Result(header, segments, problems)


def report(result, out=None):
    out = out or sys.stdout
    for line in result.header:
        print(f"* {line}", file=out)
    print(f"* {'y (um)':>9} {'net':<4} {'from (um)':>10} {'to (um)':>10} {'fed':<4} "
          f"{'current (mA)':>12} {'drop (mV)':>10}", file=out)
    for segment in result.segments:
        flag = "  FAIL " + "; ".join(segment.problems) if segment.problems else ""
        print(f"  {segment.y:9.3f} {segment.net:<4} {segment.start:10.3f} {segment.end:10.3f} {segment.fed:<4} "
              f"{segment.current:12.4f} {segment.drop:10.4f}{flag}", file=out)
    for problem in result.problems:
        print(f"* FAIL {problem}", file=out)
    high = worst_current(result.segments)
    deep = worst_drop(result.segments)
    if high:
        print(f"* worst current {high.current:.4f} mA on y {high.y:.3f} {high.net} "
              f"x {high.start:.3f} to {high.end:.3f}", file=out)
        print(f"* worst drop {deep.drop:.4f} mV on y {deep.y:.3f} {deep.net} "
              f"x {deep.start:.3f} to {deep.end:.3f}", file=out)
    failed = [segment for segment in result.segments if segment.problems]
    if failed or result.problems or not result.segments:
        print(f"rails: FAIL, {len(failed)} of {len(result.segments)} segments over a limit, "
              f"{len(result.problems)} rail problems", file=out)
        return 1
    print(f"rails: PASS, {len(result.segments)} segments", file=out)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cmlcells rails",
        description="Check the current and drop of every rail segment between straps in a placed block.",
    )
    parser.add_argument("def_file", help="placed or routed DEF")
    parser.add_argument("--lef", nargs="+", help="cell and site LEF files (default build/lef/*.lef)")
    parser.add_argument("--cells", default=str(PROJECT / "cells" / "library.yml"), help="cell table")
    parser.add_argument("--rules", default=str(PROJECT / "rules" / "template.yml"), help="template rules")
    parser.add_argument("--tech-lef", help="technology LEF (default $FLOW_HOME/" + str(TECH_LEF) + ")")
    options = parser.parse_args(argv)

    try:
        lefs = options.lef or sorted(str(path) for path in (PROJECT / "build" / "lef").glob("*.lef"))
        if not lefs:
            raise RailError("no LEF files")
        tech = options.tech_lef
        if tech is None:
            if "FLOW_HOME" not in os.environ:
                raise RailError("FLOW_HOME is not set and no --tech-lef is given")
            tech = str(Path(os.environ["FLOW_HOME"]) / TECH_LEF)
        result = check(options.def_file, lefs, options.cells, tech, options.rules)
    except (RailError, OSError, ValueError, yaml.YAMLError) as error:
        print(f"rails: FAIL, cannot check: {error}")
        return 2
    return report(result)


if __name__ == "__main__":
    sys.exit(main())
