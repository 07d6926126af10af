"""DC collector-emitter voltage bench."""

import argparse
import itertools
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from cmlcells import table
from cmlcells.spice import SpiceError, parse_number, read_instance, read_subckts, run_ngspice

PROJECT = Path(__file__).resolve().parent.parent
TABLE = PROJECT / "cells" / "library.yml"

# Sweep and fixture
TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (2.375, 2.625)
NOMINAL_SUPPLY = 2.5
SWING = 0.32
REFERENCE_CURRENT = 100e-6
FOLLOWER_CURRENT = 0.3e-3
MIRROR = "cml_bias"
DEVICE_MODEL = "npn13g2"
INSTANCE = "xdut"
# Hold states: transient length, the point it is compared with, and the settling bound in V
HOLD_STEP = "2p"
HOLD_TIME = "1n"
HOLD_CHECK = "0.8n"
SETTLED = 1e-3
TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")


@dataclass
class Device:
    name: str
    collector: str
    base: str
    emitter: str
    substrate: str


@dataclass
class Reading:
    device: str
    vce: float
    state: str
    temperature: float
    supply: float

    @property
    def where(self):
        return f"{self.state}, {self.temperature:g} °C, VCC {self.supply:.3f} V"


@dataclass
class State:
    label: str
    levels: dict
    # The value that the holding element starts from, None for a state solved in DC
    stored: object = None
    # The value of each storage element (by index) that the state gives, and the holder
    expected: dict = None
    holder: int = None


@dataclass
class Element:
    """A stored pair: its nets, the inputs that make it hold and the pair that it follows when open."""
    pair: tuple
    hold: dict
    data: tuple = None
    inner: bool = False


@dataclass
class Run:
    folder: Path
    deck: str
    temperature: float
    supply: float
    states: list
    devices: list
    probes: list
    nets: dict
    # The nets of each storage element, by index
    stored_pairs: list = None
    functions: list = None
    elements: list = None


# Netlist parsing

def parse_devices(netlist_text, cell):
    """List the npn13G2 devices of a cell, nested subcircuits flattened.

    Nodes are named in the cell's scope: a port by its name, an inner node by
    its path (e1, xl1.n), ground as 0.
    """
    if not netlist_text.strip():
        raise SpiceError("the netlist is empty")
    subckts = read_subckts(netlist_text)
    top = subckts.get(cell.lower())
    if top is None:
        raise SpiceError(f"the netlist has no .subckt {cell}")

    devices = []
    scope = {port.lower(): port.lower() for port in top.ports}
    _collect(subckts, top, scope, "", devices, [top.name.lower()])
    if not devices:
        raise SpiceError(f".subckt {cell} holds no npn13G2")
    return devices


def _collect(subckts, subckt, scope, prefix, devices, stack):
    def resolve(node):
        if node in ("0", "gnd"):
            return "0"
        return scope.get(node, prefix + node)

    for statement in subckt.statements:
        if statement.keyword[0] != "x":
            continue
        instance = read_instance(statement)
        nodes = [node.lower() for node in instance.nodes]
        model = instance.model.lower()
        name = prefix + instance.name

        # Record a device
        if model == DEVICE_MODEL:
            if len(nodes) != 4:
                raise SpiceError(
                    f"{name} in {subckt.name}: npn13G2 needs 4 nodes (C B E S), "
                    f"found {len(nodes)}"
                )
            devices.append(Device(name, *(resolve(node) for node in nodes)))
            continue

        # Descend into a subcircuit of the netlist
        child = subckts.get(model)
        if child is None:
            continue
        if model in stack:
            raise SpiceError(f"{subckt.name} instances itself through {instance.model}")
        if len(nodes) != len(child.ports):
            raise SpiceError(
                f"{name} in {subckt.name}: {len(nodes)} nodes "
                f"for the {len(child.ports)} ports of {child.name}"
            )
        child_scope = {port.lower(): resolve(node) for port, node in zip(child.ports, nodes)}
        _collect(subckts, child, child_scope, name.lower() + ".", devices, stack + [model])


# Cell table

def read_table(path=TABLE):
    try:
        return table.load(path)
    except (OSError, ValueError, yaml.YAMLError) as error:
        raise SpiceError(f"cannot read the cell table {path}: {error}") from None


def input_states(entry):
    """List the legal input states as (label, {pin: True when high}), one side of each pair high."""
    pins = entry.get("pins") or {}
    inputs = [pin for pin, info in pins.items()
              if info.get("direction") == "input" and info.get("level") in ("L0", "L1")]
    pairs = [pair for pair in entry.get("pairs") or []
             if all(pins.get(pin, {}).get("direction") == "input" for pin in pair)]

    # Check that every logic input has a pair
    paired = [pin for pair in pairs for pin in pair]
    for pin in inputs:
        if pin not in paired:
            raise SpiceError(f"input {pin} is in no pair of the cell table")
    for pair in pairs:
        if len(pair) != 2:
            raise SpiceError(f"pair {pair} does not hold two pins")

    if not pairs:
        return [("dc", {})]
    states = []
    for sides in itertools.product((1, 0), repeat=len(pairs)):
        label = " ".join(f"{pair[0]}={side}" for pair, side in zip(pairs, sides))
        levels = {}
        for pair, side in zip(pairs, sides):
            levels[pair[0]] = bool(side)
            levels[pair[1]] = not side
        states.append((label, levels))
    return states


def storage(entry):
    """Read the storage elements of a sequential cell, none for a cell that stores nothing.

    The table gives one element, or a list of them. Each names its pair (two outputs, or two
    nets inside the cell with inner: true), the inputs that make it hold, and optionally the
    pair that it follows while open: an input pair or another element's pair, either way round.
    """
    spec = entry.get("storage")
    if spec is None:
        return []
    pins = entry.get("pins") or {}
    ports = entry.get("ports") or []
    items = spec if isinstance(spec, list) else [spec]
    if not items:
        raise SpiceError("storage lists no element")
    elements = []
    for item in items:
        item = item if isinstance(item, dict) else {}
        pair, hold, inner = item.get("pair"), item.get("hold"), item.get("inner", False)
        if not isinstance(inner, bool):
            raise SpiceError(f"storage inner {inner!r} is not true or false")
        named = isinstance(pair, list) and len(pair) == 2 and all(isinstance(pin, str) for pin in pair)
        if inner and (not named or any(pin in ports for pin in pair)):
            raise SpiceError(f"inner storage pair {pair} must name two nets that are no ports of the cell")
        if not inner and (not named or any(pins.get(pin, {}).get("direction") != "output" for pin in pair)):
            raise SpiceError(f"storage pair {pair} must name two outputs of the cell")
        if not isinstance(hold, dict) or not hold:
            raise SpiceError(f"storage needs a hold condition such as {{CK: 0}}, found {hold}")
        for pin, value in hold.items():
            if pins.get(pin, {}).get("direction") != "input" or value not in (0, 1):
                raise SpiceError(f"hold condition {pin}={value} must set an input to 0 or 1")
        data = item.get("data")
        if data is not None and not (isinstance(data, list) and len(data) == 2):
            raise SpiceError(f"storage data {data} must name a pair")
        elements.append(Element(tuple(pair), dict(hold), tuple(data) if data else None, inner))

    # Check that each element follows an input pair or another element
    input_pairs = [tuple(pair) for pair in entry.get("pairs") or []
                   if all(pins.get(pin, {}).get("direction") == "input" for pin in pair)]
    stored = [element.pair for element in elements]
    if len(set(stored)) != len(stored):
        raise SpiceError("two storage elements name the same pair")
    for element in elements:
        if element.data is None:
            continue
        known = input_pairs + [pair for pair in stored if pair != element.pair]
        if element.data not in known and element.data[::-1] not in known:
            raise SpiceError(f"storage data {list(element.data)} of {list(element.pair)} is neither an input "
                             f"pair nor another element's pair")
    return elements


def follow(elements, levels, known):
    """Give each open element the value of the pair it follows, from the inputs and the known values."""
    values = dict(known)
    changed = True
    while changed:
        changed = False
        for index, element in enumerate(elements):
            if index in values or element.data is None:
                continue
            value = pair_value(elements, levels, values, element.data)
            if value is not None:
                values[index] = value
                changed = True
    return values


def pair_value(elements, levels, values, pair):
    true_pin, complement = pair
    if true_pin in levels:
        return levels[true_pin]
    for index, element in enumerate(elements):
        if index in values and element.pair == (true_pin, complement):
            return values[index]
        if index in values and element.pair == (complement, true_pin):
            return not values[index]
    return None


def solved_states(entry):
    """List the states to solve; a state in which an element holds is solved once with each stored value."""
    elements = storage(entry)
    result = []
    for label, levels in input_states(entry):
        if not elements:
            result.append(State(label, levels))
            continue
        holders = [index for index, element in enumerate(elements)
                   if all(levels[pin] == bool(value) for pin, value in element.hold.items())]
        if len(holders) > 1:
            raise SpiceError(f"state {label}: {len(holders)} storage elements hold at once, "
                             f"which the bench does not solve")
        if not holders:
            result.append(State(label, levels, None, follow(elements, levels, {})))
            continue
        holder = holders[0]
        for stored in (True, False):
            result.append(State(f"{label} {elements[holder].pair[0]}={int(stored)}", levels, stored,
                                follow(elements, levels, {holder: stored}), holder))
    return result


# Output function

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


def evaluate(expression, levels):
    """Evaluate a Liberty function over input levels: ! before &, then ^, then |."""
    tokens = []
    for name, constant, symbol in TOKEN.findall(expression):
        if name:
            if name not in levels:
                raise SpiceError(f"function {expression!r} names {name}, which is no input of the cell")
            tokens.append(levels[name])
        elif constant:
            tokens.append(constant == "1")
        elif symbol in "!&|^()":
            tokens.append(symbol)
        elif symbol.strip():
            raise SpiceError(f"function {expression!r}: cannot read {symbol!r}")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise SpiceError(f"function {expression!r} ends too early")
        position += 1
        return tokens[position - 1]

    def unary():
        token = take()
        if token == "!":
            return not unary()
        if token == "(":
            value = either()
            if take() != ")":
                raise SpiceError(f"function {expression!r}: unbalanced parentheses")
            return value
        if isinstance(token, bool):
            return token
        raise SpiceError(f"function {expression!r}: unexpected {token!r}")

    # Binary operators, loosest first
    operators = ("|", "^", "&")
    combine = {"|": lambda a, b: a or b, "^": lambda a, b: a != b, "&": lambda a, b: a and b}

    def binary(level):
        if level == len(operators):
            return unary()
        value = binary(level + 1)
        while peek() == operators[level]:
            take()
            value = combine[operators[level]](value, binary(level + 1))
        return value

    def either():
        return binary(0)

    value = either()
    if position != len(tokens):
        raise SpiceError(f"function {expression!r}: unexpected {tokens[position]!r}")
    return value


def output_functions(entry):
    """List (true output, complement output, function) for each output pair with a combinational function."""
    pins = entry.get("pins") or {}
    functions = (entry.get("liberty") or {}) if isinstance(entry.get("liberty"), dict) else {}
    inputs = {pin for pin, info in pins.items() if info.get("direction") == "input"}
    result = []
    for pair in entry.get("pairs") or []:
        if not all(pins.get(pin, {}).get("direction") == "output" for pin in pair):
            continue
        expression = functions.get(pair[0])
        if not isinstance(expression, str):
            continue
        names = set(re.findall(r"[A-Za-z_]\w*", expression))
        if not names <= inputs:
            # A function of stored state (a latch's IQ) is judged by the hold check instead.
            continue
        result.append((pair[0], pair[1], expression))
    return result


# Deck

def port_nets(entry):
    """Map each port (lower case) to its net in the fixture."""
    pins = entry.get("pins") or {}
    nets = {}
    for port in entry["ports"]:
        info = pins.get(port)
        if port.upper() == "VCC":
            nets[port.lower()] = "vcc"
        elif port.upper() == "VEE":
            nets[port.lower()] = "vee"
        elif info is None:
            raise SpiceError(f"port {port} has no pin entry in the cell table")
        elif info.get("direction") == "output":
            nets[port.lower()] = "out_" + port.lower()
        elif info.get("level") == "bias":
            nets[port.lower()] = "vb"
        elif info.get("level") == "current":
            nets[port.lower()] = "iref"
        elif info.get("level") in ("L0", "L1"):
            nets[port.lower()] = "in_" + port.lower()
        else:
            raise SpiceError(f"port {port}: no fixture for {info}")
    return nets


def element_nets(element, nets):
    """The fixture's nets of a storage pair, inside the instance for an inner one."""
    if element.inner:
        return tuple(f"{INSTANCE}.{pin.lower()}" for pin in element.pair)
    return tuple(nets[pin.lower()] for pin in element.pair)


def probe(node, nets):
    if node == "0":
        return None
    if node in nets:
        return nets[node]
    return f"{INSTANCE}.{node}"


def build_deck(cell, entry, devices, states, header, netlists, temperature, supply, start=None):
    """Write the fixture deck for one temperature and supply; return it with its probe list.

    start, True or False for each storage element, starts its pair at that value. A hold
    state is then solved by a transient from that start, because a DC solution of a
    cross-coupled pair can land on its balanced point whatever .nodeset asks (seen at 125 °C).
    """
    nets = port_nets(entry)
    pins = entry.get("pins") or {}
    lines = [
        f"VCE bench {cell} at {temperature:g} C and VCC {supply:.3f} V",
        *header,
        *(f'.include "{path}"' for path in netlists),
        f".temp {temperature:g}",
        f"vvcc vcc 0 {supply}",
        "vvee vee 0 0",
    ]

    # Feed the mirror
    if "iref" in nets.values() or "vb" in nets.values():
        lines.append(f"iref vcc iref {REFERENCE_CURRENT:g}")
    if "vb" in nets.values():
        lines.append(f"xbias iref vb vcc vee {MIRROR}")

    # Drive the inputs
    low = supply - SWING
    first_levels = states[0].levels
    sources = []
    for port in entry["ports"]:
        info = pins.get(port) or {}
        if info.get("direction") != "input" or info.get("level") not in ("L0", "L1"):
            continue
        net = nets[port.lower()]
        source = "vin_" + port.lower()
        level = supply if first_levels[port] else low
        sources.append((port, source))
        if info["level"] == "L0":
            lines.append(f"{source} {net} vee {level}")
        else:
            base = "base_" + port.lower()
            lines.append(f"{source} {base} vee {level}")
            lines.append(f"xfollow_{port.lower()} vcc {base} {net} vee npn13G2 Nx=1")
            lines.append(f"ifollow_{port.lower()} {net} vee {FOLLOWER_CURRENT:g}")

    # Place the cell
    lines.append(f"{INSTANCE} " + " ".join(nets[port.lower()] for port in entry["ports"]) + f" {cell}")

    # Start every stored pair at the value asked
    probes = []
    elements = storage(entry)
    if start is not None:
        if len(start) != len(elements):
            raise SpiceError(f"{cell}: {len(start)} start values for {len(elements)} storage elements")
        for element, value in zip(elements, start):
            true_net, complement_net = element_nets(element, nets)
            start_true, start_complement = (supply, low) if value else (low, supply)
            lines.append(f".ic v({true_net})={start_true:g} v({complement_net})={start_complement:g}")
            probes += [true_net, complement_net]

    # Probe the outputs that a function judges, then every device node once
    for true_pin, complement_pin, _ in output_functions(entry):
        for pin in (true_pin, complement_pin):
            if nets[pin.lower()] not in probes:
                probes.append(nets[pin.lower()])
    for device in devices:
        for node in (device.collector, device.emitter):
            vector = probe(node, nets)
            if vector is not None and vector not in probes:
                probes.append(vector)

    # Solve each state
    lines += [".control", "set num_threads=1"]
    for index, state in enumerate(states):
        lines.append(f"* state {index}: {state.label}")
        for port, source in sources:
            lines.append(f"alter {source} dc={supply if state.levels[port] else low}")

        # Drop old plots, so that a failed run leaves no stale values to print
        lines.append("destroy all")
        if state.stored is None:
            lines += ["op", f"echo @state {index}"]
            for number, vector in enumerate(probes):
                lines.append(f"let p{number} = v({vector})")
            lines.append("print " + " ".join(f"p{number}" for number in range(len(probes))))
            continue

        # Hold state: let it settle from the stored start, read the end and an earlier point
        lines += [f"tran {HOLD_STEP} {HOLD_TIME}", f"echo @state {index}"]
        for number, vector in enumerate(probes):
            lines.append(f"meas tran p{number} find v({vector}) at={HOLD_TIME}")
            lines.append(f"meas tran s{number} find v({vector}) at={HOLD_CHECK}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), probes


# Log parsing

def parse_op_log(log_text, state_count, probe_count, prefix="p", wanted=None):
    """Read the probe voltages of every state, or of the states in wanted, from an ngspice log."""
    values = [dict() for _ in range(state_count)]
    state = None
    for line in log_text.splitlines():
        text = line.strip()
        if text.startswith("@state"):
            state = int(parse_number(text.split()[1], "state"))
            if not 0 <= state < state_count:
                raise SpiceError(f"unexpected state {state} in the log")
            continue
        if state is None or "=" not in text:
            continue
        name, _, value = (part.strip() for part in text.partition("="))
        if name.startswith(prefix) and name[len(prefix):].isdigit():
            values[state][int(name[len(prefix):])] = parse_number(value, f"state {state} probe {name}")

    # Check that every state printed every probe
    for index, found in enumerate(values):
        if wanted is not None and index not in wanted:
            continue
        missing = [number for number in range(probe_count) if number not in found]
        if missing:
            raise SpiceError(f"state {index}: no value for {len(missing)} of {probe_count} probes")
    return [[found.get(number) for number in range(probe_count)] for found in values]


def node_voltage(run, row, node):
    vector = probe(node, run.nets)
    return 0.0 if vector is None else row[run.probes.index(vector)]


def readings(run, voltages):
    result = []
    for state, row in zip(run.states, voltages):
        for device in run.devices:
            vce = node_voltage(run, row, device.collector) - node_voltage(run, row, device.emitter)
            result.append(Reading(device.name, vce, state.label, run.temperature, run.supply))
    return result


def check_settled(run, final, earlier):
    """Fail a hold state that still moved over the last part of its transient."""
    for state, end, before in zip(run.states, final, earlier):
        if state.stored is None:
            continue
        moved = max(abs(a - b) for a, b in zip(end, before))
        if moved > SETTLED:
            raise SpiceError(
                f"state {state.label} at {run.temperature:g} °C, VCC {run.supply:.3f} V: "
                f"not settled, a node moved {1000 * moved:.2f} mV after {HOLD_CHECK}"
            )


def check_function(run, voltages):
    """List the states whose output pair disagrees with the cell table's function."""
    wrong = []
    for state, row in zip(run.states, voltages):
        for true_pin, complement_pin, expression in run.functions or []:
            true_net, complement_net = (run.nets[pin.lower()] for pin in (true_pin, complement_pin))
            difference = row[run.probes.index(true_net)] - row[run.probes.index(complement_net)]
            expected = evaluate(expression, state.levels)
            if (difference if expected else -difference) < SWING / 2:
                wrong.append(
                    f"state {state.label} at {run.temperature:g} °C, VCC {run.supply:.3f} V: "
                    f"{true_pin} should be {int(expected)} ({true_pin} = {expression}), but "
                    f"v({true_net}) - v({complement_net}) = {difference:.3f} V"
                )
    return wrong


def check_stored(run, voltages):
    """List the states whose holding element lost the value it was started from, or whose open
    elements do not follow their pairs."""
    wrong = []
    for state, row in zip(run.states, voltages):
        for index, value in sorted((state.expected or {}).items()):
            true_net, complement_net = run.stored_pairs[index]
            difference = row[run.probes.index(true_net)] - row[run.probes.index(complement_net)]
            if (difference if value else -difference) >= SWING / 2:
                continue
            where = f"state {state.label} at {run.temperature:g} °C, VCC {run.supply:.3f} V"
            voltage = f"v({true_net}) - v({complement_net}) = {difference:.3f} V"
            if index == state.holder:
                wrong.append(f"{where}: the cell did not hold the value it was started from ({voltage})")
            else:
                element = run.elements[index]
                wrong.append(f"{where}: {element.pair[0]} does not follow {element.data[0]}, "
                             f"which gives {int(value)} ({voltage})")
    return wrong


def check_temperature(log_text, temperature):
    # The sign-off header carries its own .temp, so check that the deck's one took effect.
    found = [parse_number(match, "TEMP") for match in TEMPERATURE_LINE.findall(log_text)]
    if not found:
        raise SpiceError("the log names no analysis temperature")
    if any(abs(value - temperature) > 1e-6 for value in found):
        raise SpiceError(f"ngspice ran at {found[0]:g} °C, not {temperature:g} °C")


def run_job(run):
    """Run one deck; a process pool can map this over the runs, one folder each."""
    log = run_ngspice(run.folder, run.deck)
    try:
        check_temperature(log, run.temperature)
        voltages = parse_op_log(log, len(run.states), len(run.probes))
        holds = {index for index, state in enumerate(run.states) if state.stored is not None}
        if holds:
            earlier = parse_op_log(log, len(run.states), len(run.probes), "s", holds)
            check_settled(run, voltages, earlier)
        wrong = check_stored(run, voltages) + check_function(run, voltages)
    except SpiceError as error:
        raise SpiceError(f"{error}, see {run.folder / 'run.log'}") from None
    return readings(run, voltages), wrong


# Judging

def worst(results):
    if not results:
        raise SpiceError("no readings to judge")
    reading = max(results, key=lambda item: item.vce)
    return reading.device, reading.vce, reading.where


def least(results):
    if not results:
        raise SpiceError("no readings to judge")
    reading = min(results, key=lambda item: item.vce)
    return reading.device, reading.vce, reading.where


def figure(value):
    return f"{value:.4f}"


def exceeds(vce, limit):
    # Judge the value as printed, so that --limit and the sign-off row agree.
    return float(figure(vce)) > limit


def device_table(cell, results, corner=None):
    title = f"# VCE of {cell}" + (f" at corner {corner}" if corner else "")
    lines = [
        title,
        "",
        "| Device | Largest VCE (V) | At | Least VCE (V) | At |",
        "|---|---|---|---|---|",
    ]
    names = list(dict.fromkeys(reading.device for reading in results))
    for name in names:
        own = [reading for reading in results if reading.device == name]
        _, high, high_where = worst(own)
        _, low, low_where = least(own)
        lines.append(f"| {name} | {figure(high)} | {high_where} | {figure(low)} | {low_where} |")
    return "\n".join(lines) + "\n"


def report(cell, results, table_path, limit=None, corner=None, out=sys.stdout, wrong=()):
    """Print the figures, write the device table and return the exit code.

    A state whose outputs are wrong is counted in wrong_states, which a spec row
    judges, so the run itself still exits 0 unless a limit is given.
    """
    device, high, where = worst(results)
    low_device, low, low_where = least(results)
    print(f"vce_max = {figure(high)}", file=out)
    print(f"vce_min = {figure(low)}", file=out)
    print(f"wrong_states = {len(wrong)}", file=out)
    print(f"* worst {device} at {figure(high)} V in state {where}", file=out)
    print(f"* least {low_device} at {figure(low)} V in state {low_where}", file=out)
    for message in wrong:
        print(f"* wrong {message}", file=out)

    # Write the device table
    table_path = Path(table_path)
    table_path.parent.mkdir(parents=True, exist_ok=True)
    table_path.write_text(device_table(cell, results, corner))
    print(f"* table {table_path}", file=out)

    if limit is not None and exceeds(high, limit):
        print(f"vce: {device} at {figure(high)} V exceeds the limit of {limit:.2f} V", file=sys.stderr)
        return 1
    if limit is not None and wrong:
        print(f"vce: {len(wrong)} states with wrong outputs", file=sys.stderr)
        return 1
    return 0


# Command line

def option_or_environment(value, variable, what, flag):
    if value:
        return value
    value = os.environ.get(variable, "").strip()
    if not value:
        raise SpiceError(f"no {what}: give {flag} or set {variable}")
    return value


def float_option(value, variable):
    if value is not None:
        return value
    text = os.environ.get(variable, "").strip()
    return parse_number(text, variable) if text else None


def header_lines(header):
    """Take a header as a file to include, or as SPICE lines given in the variable itself."""
    if "\n" in header or re.match(r"\s*\.[a-zA-Z]+\s", header):
        return header.splitlines()
    path = Path(header).resolve()
    if not path.is_file():
        raise SpiceError(f"header {header} does not exist")
    if not path.read_text().strip():
        raise SpiceError(f"header {header} is empty")
    return [f'.include "{path}"']


def netlist_files(given):
    """Read the netlist files; a variable may name several, separated by spaces."""
    paths = []
    for item in given:
        paths += [Path(part).resolve() for part in item.split()]
    if not paths:
        raise SpiceError("no netlist given")
    texts = []
    for path in paths:
        if not path.is_file():
            raise SpiceError(f"netlist {path} does not exist")
        text = path.read_text()
        if not text.strip():
            raise SpiceError(f"netlist {path} is empty")
        texts.append(text)
    return paths, "\n".join(texts)


def plan(cell, entry, netlists, netlist_text, header, workdir, temperatures, supplies):
    devices = parse_devices(netlist_text, cell)

    # Check the netlist against the cell table
    ports = [port.lower() for port in read_subckts(netlist_text)[cell.lower()].ports]
    table_ports = [port.lower() for port in entry["ports"]]
    if ports != table_ports:
        raise SpiceError(
            f".subckt {cell} has ports {' '.join(ports)}, "
            f"the cell table {' '.join(table_ports)}"
        )
    expected = {name.lower(): count for name, count in (entry.get("devices") or {}).items()}
    if DEVICE_MODEL in expected and expected[DEVICE_MODEL] != len(devices):
        raise SpiceError(
            f"{cell}: {len(devices)} npn13G2 in the netlist, {expected[DEVICE_MODEL]} in the cell table"
        )
    if "vb" in port_nets(entry).values() and MIRROR not in read_subckts(netlist_text):
        raise SpiceError(
            f"no .subckt {MIRROR} in the netlists: give its file with a second --netlist, "
            f"or list {MIRROR} in the bench's cell"
        )

    # Group the states by the values that the stored pairs start from: the state's own where it
    # gives one, else 1
    states = solved_states(entry)
    elements = storage(entry)
    if not elements:
        groups = [("", None, states)]
    else:
        starts = {}
        for state in states:
            start = tuple(state.expected.get(index, True) for index in range(len(elements)))
            starts.setdefault(start, []).append(state)
        groups = [("_" + "_".join(f"{element.pair[0].lower()}{int(value)}" for element, value in zip(elements, start)),
                   start, group) for start, group in starts.items()]
    nets = port_nets(entry)
    stored_pairs = [element_nets(element, nets) for element in elements]

    # Lay out one run per temperature, supply and starting value
    runs = []
    for temperature in temperatures:
        for supply in supplies:
            for suffix, start, group in groups:
                deck, probes = build_deck(cell, entry, devices, group, header, netlists,
                                          temperature, supply, start)
                folder = Path(workdir) / "vce" / f"t{temperature:g}_v{supply:.3f}{suffix}"
                runs.append(Run(folder, deck, temperature, supply, group, devices, probes,
                                nets, stored_pairs, output_functions(entry), elements))
    return runs


def bench(cell, netlists, header, workdir, supply=None, temperature=None, table=TABLE, out=sys.stdout):
    """Run the sweep; return every reading and the states with wrong outputs.

    Raise SpiceError on any failed run.
    """
    cells = read_table(table)
    if cell not in cells:
        raise SpiceError(f"cell {cell} is not in the cell table {table}")
    entry = cells[cell]
    paths, netlist_text = netlist_files(netlists)
    header = header_lines(header)

    # Add the corner's own supply and temperature to the sweep
    supplies = sorted(set(SUPPLIES) | {NOMINAL_SUPPLY if supply is None else supply})
    temperatures = sorted(set(TEMPERATURES) | ({temperature} if temperature is not None else set()))

    runs = plan(cell, entry, paths, netlist_text, header, workdir, temperatures, supplies)
    results = []
    wrong = []
    for run, (found, errors) in zip(runs, map(run_job, runs)):
        wrong += errors
        high = max(found, key=lambda item: item.vce)
        low = min(found, key=lambda item: item.vce)
        state_count = f"{len(run.states)} state" + ("s" if len(run.states) != 1 else "")
        print(
            f"* run {run.folder.name}: {state_count}, {len(run.devices)} devices, "
            f"VCE {figure(low.vce)} V ({low.device}) to {figure(high.vce)} V ({high.device})",
            file=out, flush=True,
        )
        results += found
    return results, wrong


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cmlcells vce",
        description="DC VCE of every npn13G2 of a cell over temperature, supply and input state.",
    )
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", action="append", default=[],
                        help="netlist file, repeatable (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--header", help="model header file (default: $SIGNOFF_HEADER)")
    parser.add_argument("--workdir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="corner supply (default: $SIGNOFF_VDD, else 2.5)")
    parser.add_argument("--temp", type=float, help="corner temperature (default: $SIGNOFF_TEMP)")
    parser.add_argument("--limit", type=float, help="exit 1 when vce_max exceeds this, in V")
    parser.add_argument("--table", default=str(TABLE), help="cell table")
    options = parser.parse_args(argv)

    try:
        netlists = options.netlist or [option_or_environment(None, "SIGNOFF_NETLIST", "netlist", "--netlist")]
        header = option_or_environment(options.header, "SIGNOFF_HEADER", "model header", "--header")
        workdir = option_or_environment(options.workdir, "SIGNOFF_DIR", "work folder", "--workdir")
        supply = float_option(options.vdd, "SIGNOFF_VDD")
        temperature = float_option(options.temp, "SIGNOFF_TEMP")
        if supply is None:
            print(f"* no corner supply given, {NOMINAL_SUPPLY} V taken", flush=True)

        results, wrong = bench(options.cell, netlists, header, workdir, supply, temperature, options.table)
        return report(options.cell, results, Path(workdir) / "vce_table.md", options.limit,
                      os.environ.get("SIGNOFF_CORNER"), wrong=wrong)
    except (SpiceError, OSError) as error:
        print(f"vce: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
