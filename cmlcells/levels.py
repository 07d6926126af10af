"""Signal level check."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from cmlcells import table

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


# Verilog

VERILOG_TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<directive>`(?:timescale|default_nettype)\b[^\n]*)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>[0-9]+)
  | (?P<symbol>[()\[\],;.:\#=])
""", re.S | re.X)

DIRECTIONS = ("input", "output", "inout")
NET_TYPES = ("wire", "supply0", "supply1")
KEYWORDS = {"module", "endmodule", *DIRECTIONS, *NET_TYPES}
RESERVED = {
    "assign", "reg", "logic", "tri", "wand", "wor", "integer", "real", "parameter", "localparam",
    "defparam", "always", "initial", "generate", "genvar", "specify", "function", "task", "primitive",
}


@dataclass
class Token:
    kind: str
    text: str
    line: int


class Syntax(Exception):
    def __init__(self, line, message):
        super().__init__(message)
        self.line = line


def verilog_tokens(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = VERILOG_TOKEN.match(text, position)
        if not match:
            if text.startswith("/*", position):
                raise Syntax(line, "comment /* has no end")
            raise Syntax(line, f"cannot read {text[position:position + 20].splitlines()[0]!r}")
        kind = match.lastgroup
        if kind in ("name", "escaped", "number", "symbol"):
            tokens.append(Token(kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


class VerilogReader:
    def __init__(self, netlist, cells, tokens):
        self.netlist = netlist
        self.cells = cells
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def line(self):
        token = self.peek()
        return token.line if token else (self.tokens[-1].line if self.tokens else 0)

    def take(self, wanted=None, what=None):
        token = self.peek()
        if token is None:
            raise Syntax(self.line(), f"file ends where {what or repr(wanted)} is due")
        if wanted is not None and token.text != wanted:
            raise Syntax(token.line, f"{token.text!r} where {what or repr(wanted)} is due")
        self.index += 1
        return token

    def identifier(self, what):
        token = self.take(what=what)
        if token.kind not in ("name", "escaped") or token.text in KEYWORDS:
            raise Syntax(token.line, f"{token.text!r} where {what} is due")
        return token

    def number(self, what):
        token = self.take(what=what)
        if token.kind != "number":
            raise Syntax(token.line, f"{token.text!r} where {what} is due")
        return int(token.text)

    def skip_statement(self):
        """Skip to the next ';' or endmodule after an error."""
        while (token := self.peek()) is not None:
            if token.text == "endmodule":
                return
            self.index += 1
            if token.text == ";":
                return

    def read(self):
        if not self.tokens:
            raise Syntax(0, "the file holds no Verilog")
        while self.peek() is not None:
            token = self.peek()
            if token.text != "module":
                self.netlist.error(token.line, f"{token.text!r} outside a module")
                self.skip_statement()
                continue
            self.module()

    # Module header and body

    def module(self):
        start = self.take("module")
        try:
            name = self.identifier("a module name").text
        except Syntax as error:
            self.netlist.error(error.line, str(error))
            self.skip_statement()
            return
        scope = Scope(name)
        self.netlist.scopes.append(scope)
        self.vectors = {}
        self.directions = {}
        self.header = []
        try:
            if self.peek() and self.peek().text == "(":
                self.port_list()
            self.take(";")
        except Syntax as error:
            self.netlist.error(error.line, str(error))
            self.skip_statement()

        while True:
            token = self.peek()
            if token is None:
                self.netlist.error(start.line, f"module {name} has no endmodule")
                break
            if token.text == "endmodule":
                self.index += 1
                break
            try:
                self.statement(scope)
            except Syntax as error:
                self.netlist.error(error.line, str(error))
                self.skip_statement()

        # Check the ports against their directions
        for port in self.header:
            if port not in self.directions:
                self.netlist.error(start.line, f"module {name} port {port} has no direction")
        for port, direction in self.directions.items():
            width = self.vectors.get(port)
            nets = [f"{port}[{bit}]" for bit in range(width[0], width[1] + 1)] if width else [port]
            if direction in ("input", "inout"):
                scope.outside.update(nets)
            if direction == "input":
                scope.inputs.update(nets)
        if not scope.instances:
            self.netlist.error(start.line, f"module {name} holds no cell instance")

    def port_list(self):
        self.take("(")
        if self.peek() and self.peek().text == ")":
            self.take(")")
            return
        ansi = self.peek() is not None and self.peek().text in DIRECTIONS
        direction = width = None
        while True:
            # A bare name in an ANSI list takes the direction and range before it
            if ansi:
                if self.peek() and self.peek().text in DIRECTIONS:
                    direction = self.take().text
                    if self.peek() and self.peek().text == "wire":
                        self.take()
                    width = self.range()
                name = self.identifier("a port name")
                self.declare_direction(name, direction, width)
            else:
                self.header.append(self.identifier("a port name").text)
            separator = self.take(what="',' or ')'")
            if separator.text == ")":
                return
            if separator.text != ",":
                raise Syntax(separator.line, f"{separator.text!r} where ',' or ')' is due")

    def range(self):
        if not self.peek() or self.peek().text != "[":
            return None
        self.take("[")
        first = self.number("a range bound")
        self.take(":")
        second = self.number("a range bound")
        self.take("]")
        return (min(first, second), max(first, second))

    def declare_direction(self, token, direction, width):
        name = token.text
        if name in self.directions:
            raise Syntax(token.line, f"port {name} is declared {self.directions[name]} and {direction}")
        self.directions[name] = direction
        self.declare_net(token, width)

    def declare_net(self, token, width):
        name = token.text
        if name in self.vectors and self.vectors[name] != width:
            raise Syntax(token.line, f"net {name} is declared with two widths")
        self.vectors[name] = width

    def names(self, declare):
        width = self.range()
        while True:
            declare(self.identifier("a net name"), width)
            separator = self.take(what="',' or ';'")
            if separator.text == ";":
                return
            if separator.text != ",":
                raise Syntax(separator.line, f"{separator.text!r} where ',' or ';' is due")

    def statement(self, scope):
        token = self.peek()
        if token.text in DIRECTIONS:
            self.take()
            if self.peek() and self.peek().text == "wire":
                self.take()
            self.names(lambda name, width: self.body_direction(name, token.text, width))
        elif token.text in NET_TYPES:
            self.take()
            self.names(self.declare_net)
        elif token.text in RESERVED:
            raise Syntax(token.line, f"{token.text!r} is not understood in a structural netlist")
        elif token.kind in ("name", "escaped"):
            self.instance(scope)
        else:
            raise Syntax(token.line, f"{token.text!r} is not a declaration or an instance")

    def body_direction(self, token, direction, width):
        if token.text not in self.header:
            raise Syntax(token.line, f"{direction} {token.text} is not in the module's port list")
        self.declare_direction(token, direction, width)

    # Instances

    def instance(self, scope):
        cell_token = self.identifier("a cell name")
        if self.peek() and self.peek().text == "#":
            raise Syntax(self.line(), f"parameters of {cell_token.text} are not understood")
        name_token = self.identifier("an instance name")
        if self.peek() and self.peek().text == "[":
            raise Syntax(self.line(), f"instance array {name_token.text} is not understood")
        cell = self.cells.get(cell_token.text)
        if cell is None:
            raise Syntax(cell_token.line, f"{cell_token.text} {name_token.text}: "
                                          f"{cell_token.text} is not a library cell")
        if name_token.text in scope.instances:
            raise Syntax(name_token.line, f"instance {name_token.text} appears twice")

        # Read the named connections before recording any
        connections = []
        self.take("(")
        if self.peek() and self.peek().text != ")":
            while True:
                if self.peek() and self.peek().text != ".":
                    raise Syntax(self.line(), f"{name_token.text}: positional connections are not understood")
                self.take(".")
                pin = self.identifier("a pin name")
                self.take("(")
                net = None
                if self.peek() and self.peek().text != ")":
                    net = self.net_reference()
                self.take(")")
                connections.append((pin, net))
                separator = self.take(what="',' or ')'")
                if separator.text == ")":
                    break
                if separator.text != ",":
                    raise Syntax(separator.line, f"{separator.text!r} where ',' or ')' is due")
        else:
            self.take(")")
        self.take(";")

        scope.instances[name_token.text] = cell.name
        seen = set()
        for pin, net in connections:
            if pin.text not in cell.ports:
                self.netlist.error(pin.line, f"{name_token.text}: {cell.name} has no pin {pin.text}")
                continue
            if pin.text in seen:
                self.netlist.error(pin.line, f"{name_token.text}: pin {pin.text} is connected twice")
                continue
            seen.add(pin.text)
            if net is not None:
                attach(scope, cell, name_token.text, pin.text, net)

    def net_reference(self):
        token = self.identifier("a net name")
        name = token.text
        width = self.vectors.get(name)
        if self.peek() and self.peek().text == "[":
            self.take("[")
            bit = self.number("a bit index")
            self.take("]")
            if width is None:
                raise Syntax(token.line, f"{name}[{bit}]: {name} is not declared as a vector")
            if not width[0] <= bit <= width[1]:
                raise Syntax(token.line, f"{name}[{bit}] is outside {name}[{width[1]}:{width[0]}]")
            return f"{name}[{bit}]"
        if width is not None:
            raise Syntax(token.line, f"vector {name} connects to a single pin")
        return name


def read_verilog(path, text, cells):
    netlist = Netlist(str(path))
    try:
        reader = VerilogReader(netlist, cells, verilog_tokens(text))
        reader.read()
    except Syntax as error:
        netlist.error(error.line, str(error))
    return netlist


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


def spice_tokens(text):
    """Split a statement on blanks outside (), {} and quotes."""
    tokens, current, depth, quote = [], "", 0, None
    for character in text:
        if quote:
            current += character
            if character == quote:
                quote = None
        elif character in "'\"":
            quote = character
            current += character
        elif character in "({":
            depth += 1
            current += character
        elif character in ")}":
            depth -= 1
            if depth < 0:
                raise ValueError(f"unbalanced {character!r}")
            current += character
        elif character.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += character
    if quote or depth:
        raise ValueError("unbalanced brackets or quotes")
    if current:
        tokens.append(current)
    return tokens


def spice_statements(netlist, text):
    """Return (line, text) statements with comments, control blocks and the title taken out."""
    lines = text.splitlines()
    body = [line.split(";", 1)[0].strip() for line in lines]
    meaningful = [line for line in body if line and not line.startswith("*")]
    deck = bool(meaningful) and meaningful[-1].lower() == ".end"

    statements = []
    control = None
    ended = None
    for number, line in enumerate(body, start=1):
        # SPICE reads the first line of a deck as its title, whatever it holds
        if deck and number == 1:
            continue
        if control is not None:
            if line.lower().split()[:1] == [".endc"]:
                control = None
            continue
        if not line or line.startswith("*"):
            continue
        if re.search(r"(^|\s)(\$|//)", line):
            netlist.error(number, "'$' and '//' comments are not understood; use ';'")
            continue
        if ended is not None:
            netlist.error(number, f"text after .end on line {ended}")
            continue
        if line.startswith("+"):
            if not statements or statements[-1][1] is None:
                netlist.error(number, "continuation line with no statement before it")
                continue
            start, previous = statements[-1]
            statements[-1] = (start, previous + " " + line[1:].strip())
            continue
        keyword = line.split()[0].lower()
        if keyword == ".control":
            control = number
            statements.append((number, None))
            continue
        if keyword == ".endc":
            netlist.error(number, ".endc without .control")
            continue
        if keyword == ".end":
            ended = number
            continue
        statements.append((number, line))
    if control is not None:
        netlist.error(control, ".control has no .endc")
    return [(number, statement) for number, statement in statements if statement is not None], ended


def read_spice(path, text, cells):
    netlist = Netlist(str(path))
    names = {name.lower(): cell for name, cell in cells.items()}
    top = Scope("")
    netlist.scopes.append(top)
    scope = top
    top_elements = False
    subckt_line = None
    elements = 0
    statements, ended = spice_statements(netlist, text)

    for number, statement in statements:
        try:
            tokens = spice_tokens(statement)
        except ValueError as error:
            netlist.error(number, f"{error}: {statement}")
            continue
        keyword = tokens[0].lower()

        # Open and close subcircuits
        if keyword == ".subckt":
            if scope is not top:
                netlist.error(number, f".subckt inside .subckt {scope.name} is not understood")
                continue
            if len(tokens) < 2:
                netlist.error(number, ".subckt without a name")
                continue
            ports = []
            for token in tokens[2:]:
                if "=" in token or token.lower() == "params:":
                    break
                ports.append(token.lower())
            name = tokens[1].lower()
            cell = names.get(name)
            if cell and ports != [port.lower() for port in cell.ports]:
                netlist.error(number, f".subckt {tokens[1]} has ports {' '.join(ports)}, "
                                      f"the cell table {' '.join(cell.ports)}")
            scope = Scope(name)
            scope.outside.update(ports)
            netlist.scopes.append(scope)
            subckt_line = number
            continue
        if keyword == ".ends":
            if scope is top:
                netlist.error(number, ".ends without .subckt")
            elif len(tokens) > 1 and tokens[1].lower() != scope.name:
                netlist.error(number, f".ends {tokens[1]} closes .subckt {scope.name}")
            scope = top
            continue

        # Pass statements that carry no level
        if keyword in (".include", ".inc"):
            if len(tokens) != 2:
                netlist.error(number, f"{keyword} takes one file name: {statement}")
            continue
        if keyword == ".lib":
            if len(tokens) != 3:
                netlist.error(number, f".lib takes a file and a section: {statement}")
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
        if scope is top:
            top_elements = True
        letter = keyword[0]
        if letter == "x":
            spice_instance(netlist, scope, names, tokens, number)
        elif letter in ELEMENTS:
            least, driven = ELEMENTS[letter]
            if len(tokens) < least:
                netlist.error(number, f"element {tokens[0]} has {len(tokens)} fields, at least {least} are due")
                continue
            for node in tokens[1:1 + driven]:
                scope.outside.add(node.lower())
        else:
            netlist.error(number, f"element {tokens[0]} is not understood")

    if scope is not top:
        netlist.error(subckt_line, f".subckt {scope.name} has no .ends")

    # A deck ends with .end, so a deck without one has been cut short
    if top_elements and ended is None:
        netlist.error(0, "the deck has no .end line, so it may be cut short")
    if not elements:
        netlist.error(0, "the file holds no instance or element")
    return netlist


def spice_instance(netlist, scope, names, tokens, number):
    positional = []
    for index, token in enumerate(tokens[1:], start=1):
        if "=" in token or token.lower() == "params:":
            rest = tokens[index:]
            if any(token.startswith("=") or token.endswith("=") for token in rest):
                netlist.error(number, f"{tokens[0]}: parameters must be written key=value")
                return
            if any("=" not in token and token.lower() != "params:" for token in rest):
                netlist.error(number, f"{tokens[0]}: node after a parameter")
                return
            break
        positional.append(token)
    if not positional:
        netlist.error(number, f"{tokens[0]} names no subcircuit")
        return
    *nodes, subckt = positional
    for node in nodes:
        if not NODE.match(node):
            netlist.error(number, f"{tokens[0]}: {node!r} is not a node name")
            return
    cell = names.get(subckt.lower())
    if cell is None:
        misplaced = [node for node in nodes if node.lower() in names]
        if misplaced:
            netlist.error(number, f"{tokens[0]}: cell {misplaced[0]} is not the last name before the parameters")
            return
        netlist.left_out[subckt.lower()] = netlist.left_out.get(subckt.lower(), 0) + 1
        for node in nodes:
            scope.outside.add(node.lower())
        return
    if len(nodes) != len(cell.ports):
        netlist.error(number, f"{tokens[0]}: {cell.name} takes {len(cell.ports)} nodes "
                              f"({' '.join(cell.ports)}), the line gives {len(nodes)}")
        return
    if tokens[0].lower() in scope.instances:
        netlist.error(number, f"instance {tokens[0]} appears twice")
        return
    scope.instances[tokens[0].lower()] = cell.name
    for port, node in zip(cell.ports, nodes):
        attach(scope, cell, tokens[0], port, node.lower())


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
        return read_verilog(path, text, cells)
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
