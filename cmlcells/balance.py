"""Output pair balance check."""

import argparse
import itertools
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from cmlcells import spice, table

PROJECT = Path(__file__).resolve().parent.parent
NETLISTS = PROJECT / "build" / "extracted"

# Allow 50 aF between partners, each coupling and each output's total. On the latch,
# the largest load of the library (0.53 kohm), 50 aF on one output bounds the shift of
# its edges at 0.69 R dC = 18 fs, and a transient of the latch held transparent with D
# at 10 GHz gave 5 fs of duty-cycle distortion for it at ss, both far inside the 2 ps
# budget. The largest residue of the redrawn cells is 16 aF, the latch's totals.
TOLERANCE_AF = 50.0

# Magic gives the area and perimeter of a diffusion that several MOS fingers share to one
# of them, so the match of devices leaves them out
JUNCTION = {"as", "ad", "ps", "pd"}

# Pairing rule
# Ports: a pin of a pair is partnered by the other pin (Y by Y_N, D by D_N), and every
# other port by itself. Internal nets on devices: the partner of a net is its image
# under the symmetry of the netlist that swaps the outputs, a mapping of nets that takes
# every device onto a device of the same model and parameters. Each other pair of the
# cell is either swapped or kept by it, and internal nets follow from the devices, so
# the follower's s1 and s2 are partners and the selector's e0 and e1 are each their own.
# A pair that the symmetry keeps (the latch's clock, the selector's select) is compared
# both ways, since its pins then load both outputs alike. The symmetry must exist and
# give every internal net one partner. Floating nets (no device, as Magic extracts the
# resistor bodies) are pooled, and each output's coupling to the pool is compared.
POOL = "floating nets"
GROUND = "0"
# Models whose first two terminals are interchangeable
TWO_ENDED = ("rppd", "rsil", "rhigh")


class BalanceError(Exception):
    pass


@dataclass
class Device:
    name: str
    nets: tuple
    model: str
    params: tuple


@dataclass
class Netlist:
    path: Path
    ports: list
    devices: list = field(default_factory=list)
    # coupling in F between two nets, keyed both ways
    caps: dict = field(default_factory=dict)
    # spelling of each net as first written
    names: dict = field(default_factory=dict)

    def name(self, net):
        return self.names.get(net, net)

    def add(self, *nets):
        for net in nets:
            self.names.setdefault(net.lower(), net)
        return tuple(net.lower() for net in nets)

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update(device.nets)
        for first, second in self.caps:
            found.add(first)
        return found

    def coupling(self, first, second):
        return self.caps.get((first, second), 0.0)

    def total(self, net):
        return sum(value for (first, _), value in self.caps.items() if first == net)


@dataclass
class Comparison:
    net: str
    partner: str
    output: float
    other: float

    @property
    def difference(self):
        return abs(self.output - self.other)


@dataclass
class Result:
    cell: str
    pair: tuple
    kept: list
    comparisons: list
    totals: tuple

    def worst(self):
        return max(self.comparisons, key=lambda item: item.difference, default=None)

    def failures(self):
        failed = [item for item in self.comparisons if item.difference > TOLERANCE_AF * 1e-18]
        if abs(self.totals[0] - self.totals[1]) > TOLERANCE_AF * 1e-18:
            failed.append(Comparison("total", "total", *self.totals))
        return failed


# Extracted netlist

def value(text, where):
    try:
        number = spice.value(text, where)
    except spice.SpiceError as error:
        raise BalanceError(str(error)) from None
    if not math.isfinite(number) or number < 0:
        raise BalanceError(f"{where}: value {text!r} is not a capacitance")
    return number


def read_netlist(path, cell):
    """Read the cell's subcircuit; every line must be a device, a capacitor or a floating-net tie."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BalanceError(f"cannot read {path}: {error.strerror or error}") from None

    # Subcircuit frame
    read = spice.read(text, deck=False)
    for number, message in read.problems:
        raise BalanceError(f"{path}:{number}: {message}")
    subckt = read.subckts.get(cell.lower())
    if subckt is None:
        raise BalanceError(f"{path}: no .subckt {cell}")
    for other in read.subckts.values():
        if other is not subckt:
            raise BalanceError(f"{path}:{other.line}: unexpected .subckt {other.name}")
    for statement in read.top:
        raise BalanceError(f"{path}:{statement.line}: line outside the subcircuit {cell}: "
                           f"{' '.join(statement.words)}")
    netlist = Netlist(path, [])
    netlist.ports = list(netlist.add(*subckt.ports))

    for statement in subckt.statements:
        where = f"{path}:{statement.line}"
        tokens, keyword = statement.words, statement.keyword
        line = " ".join(tokens)

        # Coupling capacitors
        if keyword.startswith("c"):
            if len(tokens) != 4:
                raise BalanceError(f"{where}: a capacitor needs two nets and a value: {line}")
            first, second = netlist.add(tokens[1], tokens[2])
            if first == second:
                raise BalanceError(f"{where}: capacitor {tokens[0]} has both ends on {tokens[1]}")
            amount = value(tokens[3], where)
            for key in ((first, second), (second, first)):
                netlist.caps[key] = netlist.caps.get(key, 0.0) + amount
            continue

        # Magic's ties of floating nets to ground
        if keyword.startswith("r"):
            if len(tokens) != 4 or tokens[2] != GROUND or value(tokens[3], where) < 1e12:
                raise BalanceError(f"{where}: only floating-net ties are read, not wire resistance: {line}")
            continue

        # Devices
        if keyword.startswith("x"):
            try:
                instance = spice.read_instance(statement)
            except spice.SpiceError as error:
                raise BalanceError(f"{where}: {error}") from None
            if len(instance.nodes) < 2:
                raise BalanceError(f"{where}: cannot read nets and model of: {line}")
            params = tuple(sorted(f"{name}={text.lower()}" for name, text in instance.parameters.items()
                                  if name not in JUNCTION))
            nets = netlist.add(*instance.nodes)
            netlist.devices.append(Device(tokens[0], nets, instance.model.lower(), params))
            continue

        raise BalanceError(f"{where}: cannot read: {line}")
    return netlist


# Symmetry of the netlist

def orders(device):
    if device.model in TWO_ENDED and len(device.nets) >= 2:
        swapped = (device.nets[1], device.nets[0]) + device.nets[2:]
        return [device.nets, swapped]
    return [device.nets]


def extend(mapping, used, source, target, fixed):
    """Map source nets onto target nets; return the new mapping or None on a conflict."""
    mapping = dict(mapping)
    used = set(used)
    for net, image in zip(source, target):
        if net in fixed:
            if fixed[net] != image:
                return None
        elif net in mapping:
            if mapping[net] != image:
                return None
        elif image in fixed or image in used:
            return None
        else:
            mapping[net] = image
            used.add(image)
    return mapping, used


def merged(devices):
    """One device for each set of parallel ones, with their count among its parameters.

    The fingers of a capacitor are parallel and alike, and searching their orders one by
    one multiplies the mappings by the factorial of their count.
    """
    counts = {}
    for device in devices:
        key = (device.model, device.params, device.nets)
        counts[key] = counts.get(key, 0) + 1
    first = {}
    for device in devices:
        first.setdefault((device.model, device.params, device.nets), device)
    return [Device(device.name, device.nets, device.model, device.params + (f"parallel={count}",))
            for key, count in counts.items() for device in [first[key]]]


def symmetries(devices, fixed):
    """Every mapping of internal nets that takes the devices onto themselves."""
    devices = merged(devices)
    found = []

    def search(index, mapping, used, taken):
        if index == len(devices):
            found.append(mapping)
            return
        device = devices[index]
        for number, candidate in enumerate(devices):
            if number in taken or (candidate.model, candidate.params, len(candidate.nets)) != (
                    device.model, device.params, len(device.nets)):
                continue
            for target in orders(candidate):
                step = extend(mapping, used, device.nets, target, fixed)
                if step is not None:
                    search(index + 1, step[0], step[1], taken | {number})

    search(0, {}, set(), frozenset())
    return found


def pairing(netlist, pair, others):
    """Find the symmetry that swaps the output pair; return the net map and the kept pairs."""
    ports = set(netlist.ports)
    choices = []
    for swaps in itertools.product((True, False), repeat=len(others)):
        fixed = {port: port for port in ports}
        fixed[GROUND] = GROUND
        fixed[pair[0]], fixed[pair[1]] = pair[1], pair[0]
        for (first, second), swap in zip(others, swaps):
            if swap:
                fixed[first], fixed[second] = second, first
        for mapping in symmetries(netlist.devices, fixed):
            kept = [other for other, swap in zip(others, swaps) if not swap]
            choices.append(({**fixed, **mapping}, kept))

    names = " and ".join(netlist.name(net) for net in pair)
    if not choices:
        raise BalanceError(f"no symmetry of the netlist swaps {names}")
    internal = {tuple(sorted((net, image) for net, image in found.items() if net not in ports))
                for found, _ in choices}
    if len(internal) > 1:
        raise BalanceError(f"the symmetries that swap {names} disagree on the partners of internal nets")
    kept = [other for other in others if any(other in found for _, found in choices)]
    return choices[0][0], kept


# Check

def check_pair(cell, netlist, pair, others):
    mapping, kept = pairing(netlist, pair, others)
    output, other = pair
    if netlist.total(output) <= 0 or netlist.total(other) <= 0:
        raise BalanceError(f"no capacitance on {netlist.name(output)} or {netlist.name(other)}, "
                           "so nothing to compare")

    # Pool the floating nets
    on_devices = {net for device in netlist.devices for net in device.nets}
    floating = sorted(net for net in netlist.nets() - on_devices - set(netlist.ports) if net != GROUND)
    comparisons = []
    if floating:
        comparisons.append(Comparison(POOL, POOL, sum(netlist.coupling(output, net) for net in floating),
                                      sum(netlist.coupling(other, net) for net in floating)))

    # Compare every other net with its partners
    partners = {}
    for net in sorted(netlist.nets() - set(floating) - set(pair)):
        partners[net] = {mapping.get(net, net)}
    for first, second in kept:
        partners[first].update((first, second))
        partners[second].update((first, second))
    for net, images in partners.items():
        for image in sorted(images):
            near, far = netlist.coupling(output, net), netlist.coupling(other, image)
            if near or far:
                comparisons.append(Comparison(netlist.name(net), netlist.name(image), near, far))

    totals = (netlist.total(output), netlist.total(other))
    names = tuple(netlist.name(net) for net in pair)
    kept = [tuple(netlist.name(net) for net in other) for other in kept]
    return Result(cell, names, kept, comparisons, totals)


def output_pairs(name, entry):
    pins = entry.get("pins") or {}
    pairs = entry.get("pairs") or []
    outputs, others = [], []
    for pair in pairs:
        if not isinstance(pair, list) or len(pair) != 2:
            raise BalanceError(f"cell table: {name} has a pair {pair!r} that is not two pins")
        directions = {(pins.get(pin) or {}).get("direction") for pin in pair}
        if directions == {"output"}:
            outputs.append(tuple(str(pin).lower() for pin in pair))
        elif "output" in directions:
            raise BalanceError(f"cell table: {name} pairs an output with an input in {pair}")
        else:
            others.append(tuple(str(pin).lower() for pin in pair))
    return outputs, others


def check_cell(name, entry, folder):
    outputs, others = output_pairs(name, entry)
    netlist = read_netlist(Path(folder) / f"{name}.spice", name)
    missing = [pin for pair in outputs + others for pin in pair if pin not in netlist.ports]
    if missing:
        raise BalanceError(f"{netlist.path}: the pins {', '.join(missing)} are not ports of {name}")
    return [check_pair(name, netlist, pair, others) for pair in outputs]


# Report

def af(farads):
    return f"{farads * 1e18:.1f}"


def describe(result):
    output, other = result.pair
    worst = result.worst()
    kept = "".join(f", keeps {first}/{second}" for first, second in result.kept)
    line = f"{result.cell} {output}/{other}{kept}: total {af(result.totals[0])} against {af(result.totals[1])} aF"
    if worst is not None:
        line += (f", worst {worst.net} against {worst.partner} {af(worst.output)} against "
                 f"{af(worst.other)} aF ({af(worst.difference)} aF apart)")
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cmlcells balance",
        description="Compare the couplings and totals of each output pair on the extracted netlists.",
    )
    parser.add_argument("cells", nargs="*", help="cells to check (default every cell with an output pair)")
    parser.add_argument("--dir", default=str(NETLISTS), help="folder of the extracted CELL.spice files")
    parser.add_argument("--table", help="cell table (default cells/library.yml)")
    options = parser.parse_args(argv)

    try:
        entries = table.load(options.table)
    except (OSError, ValueError, yaml.YAMLError) as error:
        print(f"balance: FAIL, cannot read the cell table: {error}")
        return 1

    # Pick the cells
    names = options.cells or [name for name, entry in entries.items()
                              if isinstance(entry, dict) and entry.get("pairs")]
    print(f"balance: tolerance {TOLERANCE_AF:g} aF, netlists in {options.dir}")
    failed = []
    checked = 0
    for name in names:
        entry = entries.get(name)
        if not isinstance(entry, dict):
            print(f"FAIL  {name}: not in the cell table")
            failed.append(name)
            continue
        try:
            results = check_cell(name, entry, options.dir)
            if not results:
                raise BalanceError("no output pair in the cell table")
        except BalanceError as error:
            print(f"FAIL  {name}: {error}")
            failed.append(name)
            continue

        # Print each pair and what it failed on
        for result in results:
            checked += 1
            problems = result.failures()
            print(f"{'FAIL' if problems else 'PASS'}  {describe(result)}")
            for item in problems:
                print(f"        {item.net} against {item.partner}: {af(item.output)} against "
                      f"{af(item.other)} aF, {af(item.difference)} aF apart")
            if problems:
                failed.append(f"{name} {'/'.join(result.pair)}")

    if not names:
        print("balance: FAIL, no cell with an output pair")
        return 1
    if failed:
        print(f"balance: FAIL, {len(failed)} failed: {', '.join(failed)}")
        return 1
    print(f"balance: PASS, {checked} output pairs within {TOLERANCE_AF:g} aF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
