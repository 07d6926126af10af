"""Signal level check."""

import argparse
import json
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from cmlcells import spice, table

LOGIC = ("L0", "L1")
VERILOG = (".v",)
SPICE = (".sp", ".spi", ".spice", ".cir")


class LevelError(Exception):
    pass


@dataclass
class Cell:
    name: str
    ports: list
    pins: dict


@dataclass
class Connection:
    instance: str
    pin: str
    direction: str
    level: str

    def label(self):
        return f"{self.instance}.{self.pin}"


@dataclass
class Scope:
    name: str
    connections: dict = field(default_factory=dict)
    outside: set = field(default_factory=set)
    inputs: set = field(default_factory=set)
    instances: dict = field(default_factory=dict)

    def connect(self, net, connection):
        self.connections.setdefault(net, []).append(connection)


@dataclass
class Netlist:
    path: str
    scopes: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    left_out: dict = field(default_factory=dict)
    globals: set = field(default_factory=set)

    def error(self, line, message):
        self.errors.append(f"{self.path}:{line}: {message}" if line else f"{self.path}: {message}")


# Cell table

def read_cells(path=None):
    """Read every cell's ports and pin levels; a level or direction the check cannot place is an error."""
    try:
        entries = table.load(path)
    except (OSError, ValueError, yaml.YAMLError) as error:
        raise LevelError(f"cannot read the cell table {path or 'cells/library.yml'}: {error}") from None
    try:
        return {name: Cell(name, *table.pins(name, entry)) for name, entry in entries.items()}
    except table.TableError as error:
        raise LevelError(str(error)) from None


def attach(scope, cell, instance, pin, net):
    """Record one pin of a library cell instance on a net; a supply pin carries no level."""
    direction, level = cell.pins.get(pin, ("supply", "supply"))
    scope.connect(net, Connection(instance, pin, direction, level))


# Verilog, read by yosys

YOSYS_MESSAGE = re.compile(r"(?:.*?:(?P<line>\d+): )?(?:ERROR|Warning): (?P<text>.*)")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


def source_position(item):
    """Return (line, column) of the first source range of a yosys object."""
    source = item.get("attributes", {}).get("src", "")
    match = re.search(r":(\d+)\.(\d+)", source.split("|")[0])
    return (int(match[1]), int(match[2])) if match else (0, 0)


def bit_names(module):
    """Return {bit: [net names]} of the module's named wires, a vector's bits as name[index]."""
    names = {}
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        shown = name if IDENTIFIER.fullmatch(name) else "\\" + name
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                continue
            if len(bits) > 1:
                place = len(bits) - 1 - index if net.get("upto") else index
                names.setdefault(bit, []).append(f"{shown}[{net.get('offset', 0) + place}]")
            else:
                names.setdefault(bit, []).append(shown)
    return names


def read_verilog(path, cells):
    netlist = Netlist(str(path))
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "netlist.json"
        try:
            done = subprocess.run(["yosys", "-q", "-f", "verilog", "-b", "json", "-o", str(out), str(path)],
                                  capture_output=True, text=True, timeout=300)
        except FileNotFoundError:
            raise LevelError("yosys is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise LevelError(f"{path}: yosys did not finish reading it") from None

        # Every yosys warning is an input error, because the netlist was not read as written
        for line in (done.stdout + done.stderr).splitlines():
            match = YOSYS_MESSAGE.match(line.strip())
            if match:
                netlist.error(int(match["line"] or 0), match["text"])
        if done.returncode != 0 or not out.is_file():
            if not netlist.errors:
                netlist.error(0, f"yosys exit {done.returncode}, no error line")
            return netlist
        data = json.loads(out.read_text())

    modules = sorted(data.get("modules", {}).items(), key=lambda item: source_position(item[1]))
    if not modules:
        netlist.error(0, "the file holds no Verilog module")
    for name, module in modules:
        read_module(netlist, cells, name, module)
    return netlist


def read_module(netlist, cells, name, module):
    scope = Scope(name)
    netlist.scopes.append(scope)
    start = source_position(module)[0]
    names = bit_names(module)

    # Two names on one net come from an assign
    joined = {tuple(found) for found in names.values() if len(found) > 1}
    for found in sorted(joined):
        netlist.error(start, f"module {name}: nets {' and '.join(found)} are joined by an assign, "
                             "which is not understood in a structural netlist")

    # Ports
    for port in module["ports"].values():
        nets = [names[bit][0] for bit in port["bits"] if bit in names]
        if port["direction"] in ("input", "inout"):
            scope.outside.update(nets)
        if port["direction"] == "input":
            scope.inputs.update(nets)

    # Instances in the order they are written, pins in the cell table's order
    for instance, item in sorted(module["cells"].items(), key=lambda pair: source_position(pair[1])):
        line = source_position(item)[0]
        kind = item["type"]
        cell = cells.get(kind)
        if kind.startswith("$"):
            netlist.error(line, f"{instance}: {kind.split(':')[0]} from an expression, gate or instance array "
                                "is not understood in a structural netlist")
            continue
        if cell is None:
            netlist.error(line, f"{kind} {instance}: {kind} is not a library cell")
            continue
        if item["parameters"]:
            netlist.error(line, f"parameters of {kind} are not understood")
            continue
        connections = item["connections"]
        if any(pin.startswith("$") for pin in connections):
            netlist.error(line, f"{instance}: positional connections are not understood")
            continue
        scope.instances[instance] = kind
        order = {port: index for index, port in enumerate(cell.ports)}
        for pin in sorted(connections, key=lambda pin: (order.get(pin, len(order)), pin)):
            bits = connections[pin]
            if pin not in cell.ports:
                netlist.error(line, f"{instance}: {kind} has no pin {pin}")
            elif len(bits) > 1:
                shown = ", ".join(names.get(bit, [str(bit)])[0] for bit in bits)
                netlist.error(line, f"{instance}: {len(bits)} bits ({shown}) connect to the single pin {pin}")
            elif bits and isinstance(bits[0], str):
                # A supply pin carries no level, so supply0 and supply1 may feed it
                if pin in cell.pins:
                    netlist.error(line, f"{instance}: pin {pin} is tied to the constant {bits[0]}")
            elif bits:
                attach(scope, cell, instance, pin, names.get(bits[0], [f"bit {bits[0]}"])[0])
    if not scope.instances:
        netlist.error(start, f"module {name} holds no cell instance")


# SPICE

# Element letters with the least number of fields and the nodes each one can drive.
# A capacitor drives nothing, a coupling names no node, and a controlled source
# only drives its first two.
ELEMENTS = {
    "r": (4, 2), "l": (4, 2), "c": (4, 0), "k": (4, 0),
    "v": (3, 2), "i": (3, 2), "b": (4, 2),
    "e": (4, 2), "g": (4, 2), "f": (4, 2), "h": (4, 2),
    "d": (4, 2), "q": (5, 3), "m": (6, 4),
}

ANALYSES = {
    ".param", ".options", ".option", ".opt", ".temp", ".model", ".func", ".csparam",
    ".save", ".print", ".plot", ".probe", ".meas", ".measure", ".ic", ".nodeset",
    ".op", ".tran", ".dc", ".ac", ".noise", ".tf", ".sens", ".pz", ".disto", ".four", ".width",
}
NODE = re.compile(r"^[^\s=(){}'\"]+$")


def read_spice(path, text, cells):
    netlist = Netlist(str(path))
    names = {name.lower(): cell for name, cell in cells.items()}
    read = spice.read(text)
    for line, message in read.problems:
        netlist.error(line, message)

    # Read the top level, then each subcircuit in its own scope
    top = Scope("")
    netlist.scopes.append(top)
    top_elements = read_scope(netlist, top, names, read.top)
    elements = top_elements
    for subckt in read.subckts.values():
        ports = [port.lower() for port in subckt.ports]
        cell = names.get(subckt.name.lower())
        if cell and ports != [port.lower() for port in cell.ports]:
            netlist.error(subckt.line, f".subckt {subckt.name} has ports {' '.join(ports)}, "
                                       f"the cell table {' '.join(cell.ports)}")
        scope = Scope(subckt.name.lower())
        scope.outside.update(ports)
        netlist.scopes.append(scope)
        elements += read_scope(netlist, scope, names, subckt.statements)

    # A deck ends with .end, so a deck without one has been cut short
    if top_elements and read.ended is None:
        netlist.error(0, "the deck has no .end line, so it may be cut short")
    if not elements:
        netlist.error(0, "the file holds no instance or element")
    return netlist


def read_scope(netlist, scope, names, statements):
    """Record the statements of one scope; return how many instances and elements it holds."""
    elements = 0
    for statement in statements:
        tokens, number, keyword = statement.words, statement.line, statement.keyword

        # Pass statements that carry no level
        if keyword in (".include", ".inc"):
            if len(tokens) != 2:
                netlist.error(number, f"{keyword} takes one file name: {' '.join(tokens)}")
            continue
        if keyword == ".lib":
            if len(tokens) != 3:
                netlist.error(number, f".lib takes a file and a section: {' '.join(tokens)}")
            continue
        if keyword == ".global":
            netlist.globals.update(token.lower() for token in tokens[1:])
            continue
        if keyword in ANALYSES:
            continue
        if keyword.startswith("."):
            netlist.error(number, f"{tokens[0]} is not understood")
            continue

        # Read instances and elements
        elements += 1
        letter = keyword[0]
        if letter == "x":
            spice_instance(netlist, scope, names, statement)
        elif letter in ELEMENTS:
            least, driven = ELEMENTS[letter]
            if len(tokens) < least:
                netlist.error(number, f"element {tokens[0]} has {len(tokens)} fields, at least {least} are due")
                continue
            for node in tokens[1:1 + driven]:
                scope.outside.add(node.lower())
        else:
            netlist.error(number, f"element {tokens[0]} is not understood")
    return elements


def spice_instance(netlist, scope, names, statement):
    number = statement.line
    try:
        instance = spice.read_instance(statement)
    except spice.SpiceError as error:
        netlist.error(number, str(error))
        return
    name, nodes, subckt = instance.name, instance.nodes, instance.model
    for node in nodes:
        if not NODE.match(node):
            netlist.error(number, f"{name}: {node!r} is not a node name")
            return
    cell = names.get(subckt.lower())
    if cell is None:
        misplaced = [node for node in nodes if node.lower() in names]
        if misplaced:
            netlist.error(number, f"{name}: cell {misplaced[0]} is not the last name before the parameters")
            return
        netlist.left_out[subckt.lower()] = netlist.left_out.get(subckt.lower(), 0) + 1
        for node in nodes:
            scope.outside.add(node.lower())
        return
    if len(nodes) != len(cell.ports):
        netlist.error(number, f"{name}: {cell.name} takes {len(cell.ports)} nodes "
                              f"({' '.join(cell.ports)}), the line gives {len(nodes)}")
        return
    if name.lower() in scope.instances:
        netlist.error(number, f"instance {name} appears twice")
        return
    scope.instances[name.lower()] = cell.name
    for port, node in zip(cell.ports, nodes):
        attach(scope, cell, name, port, node.lower())


# Judging

@dataclass
class Net:
    scope: str
    name: str
    drivers: list
    loads: list
    outside: bool
    faults: list

    def label(self):
        return f"{self.scope}/{self.name}" if self.scope else self.name


def judge(netlist):
    """Judge every net that holds an L0 or L1 pin; return the nets in order of first use."""
    # Gather each net's pins, with global nets shared by every scope
    def key(scope, net):
        return ("", net) if net in netlist.globals else (scope.name, net)

    gathered = {}
    for scope in netlist.scopes:
        for net, connections in scope.connections.items():
            entry = gathered.setdefault(key(scope, net), {"connections": [], "outside": False, "input": False})
            entry["connections"] += connections
    for scope in netlist.scopes:
        for net in scope.outside:
            if key(scope, net) in gathered:
                gathered[key(scope, net)]["outside"] = True
        for net in scope.inputs:
            if key(scope, net) in gathered:
                gathered[key(scope, net)]["input"] = True

    nets = []
    for (scope, net), entry in gathered.items():
        drivers = [item for item in entry["connections"] if item.level in LOGIC and item.direction == "output"]
        loads = [item for item in entry["connections"] if item.level in LOGIC and item.direction == "input"]
        if not drivers and not loads:
            continue
        outside = entry["outside"] or net in netlist.globals
        faults = []
        if len(drivers) > 1:
            faults.append(f"{len(drivers)} drivers: "
                          + ", ".join(f"{item.label()} {item.level}" for item in drivers))
        if drivers and entry["input"]:
            faults.append(f"input port also driven by {drivers[0].label()} {drivers[0].level}")
        for driver in drivers:
            for load in loads:
                if load.level != driver.level:
                    faults.append(f"{driver.level} driver {driver.label()} drives "
                                  f"{load.level} input {load.label()}")
        if not drivers and not outside:
            faults.append("no driver: no cell output, source or input port drives it")
        # Name the scope only where the file holds more than one
        nets.append(Net(scope if len(netlist.scopes) > 1 else "", net, drivers, loads, outside, faults))
    return nets


def describe(net):
    if net.drivers:
        source = " and ".join(f"{item.level} from {item.label()}" for item in net.drivers)
    elif net.outside:
        source = "driven from outside"
    else:
        source = "undriven"
    sinks = ", ".join(f"{item.label()} {item.level}" for item in net.loads) or "no load"
    return f"{net.label()}: {source}; {sinks}"


# Files

def read_netlist(path, cells):
    path = Path(path)
    if not path.exists():
        raise LevelError(f"{path}: no such file")
    if path.suffix.lower() not in VERILOG + SPICE:
        raise LevelError(f"{path}: not a Verilog (.v) or SPICE ({', '.join(SPICE)}) file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LevelError(f"{path}: cannot read: {error}") from None
    if not text.strip():
        raise LevelError(f"{path}: the file is empty")
    if path.suffix.lower() in VERILOG:
        return read_verilog(path, cells)
    return read_spice(path, text, cells)


def check(paths, cells, out=None):
    """Check each file and print its nets; return (faults, errors)."""
    out = out or sys.stdout
    faults = errors = judged = 0
    for path in paths:
        print(f"levels: {path}", file=out, flush=True)
        try:
            netlist = read_netlist(path, cells)
        except LevelError as error:
            print(f"  ERROR {error}", file=out)
            errors += 1
            continue
        nets = judge(netlist)
        if not nets and not netlist.errors:
            netlist.error(0, "no net holds an L0 or L1 pin, so nothing was judged")
        for message in netlist.errors:
            print(f"  ERROR {message}", file=out)
        errors += len(netlist.errors)
        for net in nets:
            judged += 1
            print(f"  {'FAIL' if net.faults else 'ok  '}  {describe(net)}", file=out)
            for fault in net.faults:
                print(f"  FAIL  {path}: net {net.label()}: {fault}", file=out)
            faults += len(net.faults)
        if netlist.left_out:
            names = ", ".join(f"{name} ({count})" for name, count in sorted(netlist.left_out.items()))
            print(f"  left out, not library cells: {names}", file=out)
    verdict = "pass" if not faults and not errors else "FAIL"
    print(f"levels: {verdict}, {len(paths)} file{'' if len(paths) == 1 else 's'}, {judged} nets judged, "
          f"{faults} level faults, {errors} input errors", file=out, flush=True)
    return faults, errors


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cmlcells levels",
        description="Check that every L0 or L1 input is driven from its own level.",
    )
    parser.add_argument("files", nargs="+", help="structural Verilog (.v) or SPICE netlists")
    parser.add_argument("--table", help="cell table (default: cells/library.yml)")
    options = parser.parse_args(argv)

    try:
        cells = read_cells(options.table)
    except LevelError as error:
        print(f"levels: {error}", file=sys.stderr)
        print("levels: FAIL, the cell table cannot be read")
        return 2
    faults, errors = check(options.files, cells)
    if errors:
        return 2
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
