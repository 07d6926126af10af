"""Rail current and drop check."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from cmlcells import table

PROJECT = Path(__file__).resolve().parent.parent
TECH_LEF = Path("platforms") / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
READER = Path(__file__).resolve().parent / "odb_block.py"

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
    horizontal: bool


@dataclass
class Component:
    name: str
    cell: str
    x: int
    y: int
    orient: str
    placed: bool


@dataclass
class Block:
    path: Path
    units: int
    technology: str
    # name, type and sheet resistance of each layer, bottom up
    layers: list
    # master or site: (width, height) in DBU
    sizes: dict
    rows: list
    components: list
    # special net: wires as (layer, x0, y0, x1, y1) and vias as (x, y, cut layers)
    nets: dict
    # pin name: special nets that join it
    pins: dict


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


# Block reader

def read_block(path, lefs=(), tech=None):
    """Read a database, or a DEF with its technology and cell LEF files, through openroad."""
    path = Path(path)
    if not path.is_file():
        raise RailError(f"no block {path}")
    inputs = []
    if path.suffix != ".odb":
        if tech is None or not Path(tech).is_file():
            raise RailError(f"no technology LEF {tech}")
        for lef in lefs:
            if not Path(lef).is_file():
                raise RailError(f"no LEF {lef}")
        inputs = [str(tech), *map(str, lefs)]

    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "block.json"
        command = ["openroad", "-python", "-no_splash", "-exit", str(READER), str(out), str(path), *inputs]
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=600)
        except FileNotFoundError:
            raise RailError("openroad is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise RailError(f"openroad did not finish reading {path}") from None
        if done.returncode != 0 or not out.is_file():
            errors = openroad_errors(done.stdout + done.stderr)
            raise RailError(f"openroad cannot read {path}: "
                            + (" / ".join(errors[:3]) or f"exit {done.returncode}, no error line"))
        data = json.loads(out.read_text())

    # Check the block is complete
    if not data["block"]:
        raise RailError(f"{path}: no block")
    if not data["components"]:
        raise RailError(f"{path}: no components")
    if not data["rows"]:
        raise RailError(f"{path}: no rows")
    if not data["nets"]:
        raise RailError(f"{path}: no special nets")
    components = [Component(**item) for item in data["components"]]
    for component in components:
        if not component.placed:
            raise RailError(f"{path}: component {component.name} ({component.cell}) is not placed")
    nets = {name: {"wires": [tuple(wire) for wire in net["wires"]],
                   "vias": [(x, y, set(cuts)) for x, y, cuts in net["vias"]]}
            for name, net in data["nets"].items()}
    return Block(path, data["units"], data["technology"], data["layers"],
                 {name: tuple(size) for name, size in data["sizes"].items()},
                 [Row(**item) for item in data["rows"]], components, nets,
                 {pin: set(names) for pin, names in data["pins"].items()})


def openroad_errors(text):
    found = []
    for line in text.splitlines():
        match = re.match(r"\[(ERROR|WARNING) \w+-\d+\] (.*)", line)
        if match and (match[1] == "ERROR" or match[2].lower().startswith("error")):
            found.append(match[2])
        elif "what():" in line:
            found.append(line.split("what():", 1)[1].strip())
    return found


# Rails from rows and components

def build_rails(block, problems):
    """Return the rails, each a contiguous stretch of rows at one y."""
    stretches = {}
    for row in block.rows:
        if not row.horizontal:
            raise RailError(f"row {row.name}: a row must be DO n BY 1")
        width, height = block.sizes[row.site]
        if row.orient in BOTTOM_VEE:
            bottom, top = "VEE", "VCC"
        elif row.orient in BOTTOM_VCC:
            bottom, top = "VCC", "VEE"
        else:
            raise RailError(f"row {row.name}: orientation {row.orient} is not a placement row")
        extent = (row.count - 1) * row.step + width
        for y, net in ((row.y, bottom), (row.y + height, top)):
            stretches.setdefault(y, []).append((row.x, row.x + extent, net, row.name))

    # Merge abutting rows into one rail and check their nets agree
    rails = []
    units = block.units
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


def loads(block, cells):
    """Return {rail y: [(x0, x1, mA per um)]} in um, drawn by every component."""
    result = {}
    units = block.units
    for component in block.components:
        where = f"{block.path}: component {component.name}"
        if component.cell not in cells:
            raise RailError(f"{where}: cell {component.cell} is not in the cell table")
        supply = cells[component.cell].get("supply_ma") if isinstance(cells[component.cell], dict) else None
        if not isinstance(supply, (int, float)) or supply < 0:
            raise RailError(f"{where}: cell {component.cell} has no supply_ma in the cell table")
        width, height = block.sizes[component.cell]
        left, right = component.x, component.x + width

        # Find the component's row
        row = next((row for row in block.rows
                    if row.y == component.y and row.x <= left
                    and right <= row.x + (row.count - 1) * row.step + block.sizes[row.site][0]), None)
        if row is None:
            raise RailError(f"{where} at ({component.x / units:.3f}, {component.y / units:.3f}) lies on no row")
        if height != block.sizes[row.site][1]:
            raise RailError(f"{where}: {component.cell} is {height / units} um high, "
                            f"row {row.name} {block.sizes[row.site][1] / units} um")
        flipped = component.orient in BOTTOM_VCC
        if component.orient not in BOTTOM_VEE | BOTTOM_VCC or flipped != (row.orient in BOTTOM_VCC):
            raise RailError(f"{where}: orientation {component.orient} "
                            f"does not fit row {row.name} ({row.orient})")
        if supply == 0:
            continue
        density = supply / (width / units)
        for y in (component.y, component.y + height):
            result.setdefault(y, []).append((left / units, right / units, density))
    return result


# Feed points

def feed_points(rail, net, block, cuts, strap_layer, rail_half_width):
    stacks = {}
    for x, y, found in block.nets[net]["vias"]:
        if abs(y - rail.y) <= rail_half_width and rail.x0 <= x <= rail.x1:
            stacks.setdefault((x, y), set()).update(found)
    points = set()
    straps = [wire for wire in block.nets[net]["wires"] if wire[0] == strap_layer]
    for (x, y), found in stacks.items():
        if not set(cuts) <= found:
            continue
        if any(x0 <= x <= x1 and y0 <= y <= y1 for _, x0, y0, x1, y1 in straps):
            points.add(x)
    return sorted(points)


def rail_coverage(rail, block, rail_layer, net):
    """Return the stretches of the rail that no rail-layer shape of its net covers, in DBU."""
    spans = sorted((max(x0, rail.x0), min(x1, rail.x1)) for layer, x0, y0, x1, y1 in block.nets[net]["wires"]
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


def check(block, cells_path, rules_path=None):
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
    names = [name for name, _, _ in block.layers]
    for layer in (rail_layer, strap_layer):
        if layer not in names:
            raise RailError(f"{block.technology}: no layer {layer}")
    sheet = block.layers[names.index(rail_layer)][2]
    if not sheet > 0:
        raise RailError(f"{block.technology}: no RESISTANCE RPERSQ for {rail_layer}")
    low, high = names.index(rail_layer), names.index(strap_layer)
    cuts = [name for name, kind, _ in block.layers[low + 1:high] if kind == "CUT"]
    if high <= low or not cuts:
        raise RailError(f"{block.technology}: no cut layer between {rail_layer} and {strap_layer}")
    resistance = sheet / rail_width

    # Design
    units = block.units
    problems = []
    rails = build_rails(block, problems)
    load = loads(block, cells)

    header = [
        f"block {block.path}: {len(block.components)} components on {len(block.rows)} rows",
        "model: every component draws its supply_ma from the cell table out of its VCC rail and out of its "
        "VEE rail, spread evenly over its LEF width",
        "model: rail ties inside a cell are not read from its layout",
        f"model: a rail is fed where stacked {', '.join(cuts)} vias of its net share one centre on it "
        f"under a {strap_layer} shape of that net; straps and stacks are ideal",
        f"model: {rail_layer} {sheet} ohm/sq ({block.technology}) over the {rail_width:.2f} um rail "
        f"is {resistance:.4f} ohm/um; drops are exact for the piecewise-uniform load",
        f"limits: {limits['current']} mA and {limits['drop']} mV a segment, {limits['pitch']} um between feed points",
    ]

    segments = []
    half = round(rail_width * units / 2)
    for rail in rails:
        nets = block.pins.get(rail.net) or ({rail.net} if rail.net in block.nets else set())
        where = f"rail at y {rail.y / units:.3f} um ({rail.net}, x {rail.x0 / units:.3f} to {rail.x1 / units:.3f})"
        if len(nets) != 1:
            problems.append(f"{where}: {'no' if not nets else 'more than one'} special net joins the {rail.net} pins")
            continue
        net = next(iter(nets))
        for gap in rail_coverage(rail, block, rail_layer, net):
            problems.append(f"{where}: no {rail_layer} of {net} from x {gap[0] / units:.3f} to {gap[1] / units:.3f}")
        feeds = feed_points(rail, net, block, cuts, strap_layer, half)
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
    parser.add_argument("block", help="placed or routed OpenROAD database (.odb), or a DEF read with --lef")
    parser.add_argument("--lef", nargs="+", help="site and cell LEF files of a DEF (default build/lef/*.lef)")
    parser.add_argument("--cells", default=str(PROJECT / "cells" / "library.yml"), help="cell table")
    parser.add_argument("--rules", default=str(PROJECT / "rules" / "template.yml"), help="template rules")
    parser.add_argument("--tech-lef", help="technology LEF of a DEF (default $FLOW_HOME/" + str(TECH_LEF) + ")")
    options = parser.parse_args(argv)

    try:
        lefs, tech = [], None
        if Path(options.block).suffix != ".odb":
            # The site goes first, so the cells find it
            lefs = options.lef or sorted((str(path) for path in (PROJECT / "build" / "lef").glob("*.lef")),
                                         key=lambda name: (Path(name).name != "cml_site.lef", name))
            if not lefs:
                raise RailError("no LEF files")
            tech = options.tech_lef
            if tech is None:
                if "FLOW_HOME" not in os.environ:
                    raise RailError("FLOW_HOME is not set and no --tech-lef is given")
                tech = str(Path(os.environ["FLOW_HOME"]) / TECH_LEF)
        result = check(read_block(options.block, lefs, tech), options.cells, options.rules)
    except (RailError, OSError, ValueError, yaml.YAMLError) as error:
        print(f"rails: FAIL, cannot check: {error}")
        return 2
    return report(result)


if __name__ == "__main__":
    sys.exit(main())
