"""Cell table currents against rows and schematics"""

import argparse
import math
import sys
from pathlib import Path

import yaml

from cmlcells import config, table, toggle, vce
from cmlcells import spice
from cmlcells.spice import SpiceError

PROJECT = Path(__file__).resolve().parent.parent
UNIT_MA = 0.1

# rppd at the typical corner, from the kit's model, as layout/template.rb takes it
RPPD_SHEET_OHM = 260.0
RPPD_END_OHM_UM = 35.0
RPPD_WIDTH_BIAS = 0.006
HALF_WIDTH = 0.10
TOLERANCE = 1e-6

# Currents of a stack or follower cell: table key, row suffix, devices key
ROWS = (("tail_ma", "tail", "tail_device"), ("follower_ma", "follower", "source_devices"))
KNOWN = {"tail_ma", "follower_ma", "reference_ma", "supply_ma"}


class CurrentError(ValueError):
    pass


# Inputs

def read_toml(path, root=PROJECT):
    """Read a configuration or limits file with its included files."""
    try:
        return config.load(path, root)
    except SpiceError as error:
        raise CurrentError(str(error)) from None


def read_rows(path):
    rows = read_toml(path).get("spec")
    if not isinstance(rows, list) or not rows:
        raise CurrentError(f"{path} holds no spec rows")
    return {row.get("name"): row for row in rows if isinstance(row, dict)}


def read_cells(path):
    try:
        cells = table.load(path)
    except (OSError, yaml.YAMLError, ValueError) as error:
        raise CurrentError(f"cannot read {path}: {error}") from None
    for cell, entry in cells.items():
        if not isinstance(entry, dict):
            raise CurrentError(f"{path}: {cell} is not a table entry")
        for key, value in entry.items():
            if key.endswith("_ma") and (isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0):
                raise CurrentError(f"{path}: {cell} {key} {value!r} is not a current")
    return cells


def subckt_instances(path, cell):
    """The instances of the cell's subcircuit of a CDL netlist"""
    try:
        subckt = spice.read_subckts(Path(path).read_text()).get(cell.lower())
    except OSError as error:
        raise CurrentError(f"cannot read {path}: {error}") from None
    except SpiceError as error:
        raise CurrentError(f"{path}: {error}") from None
    if subckt is None:
        raise CurrentError(f"{path}: no subcircuit {cell}")
    try:
        return [spice.read_instance(statement) for statement in subckt.statements if statement.keyword[0] == "x"]
    except SpiceError as error:
        raise CurrentError(f"{path}: {error}") from None


def device_sizes(path, cell):
    """Nx of every device in the cell's subcircuit of a CDL netlist"""
    sizes = {}
    for instance in subckt_instances(path, cell):
        if "nx" not in instance.parameters:
            continue
        text = instance.parameters["nx"]
        if not text.isdigit():
            raise CurrentError(f"{path}: {instance.name} has Nx={text}, not a whole number")
        sizes[instance.name] = int(text)
    if not sizes:
        raise CurrentError(f"{path}: no device with Nx in subcircuit {cell}")
    return sizes


def filter_devices(path, cell):
    """The rppd and nmos instances of the cell's base filters (XRB and XMB) in a CDL netlist"""
    found = {}
    for instance in subckt_instances(path, cell):
        if not instance.name.upper().startswith(("XRB", "XMB")):
            continue
        parameters = {}
        for key, text in instance.parameters.items():
            try:
                parameters[key] = spice.value(text)
            except SpiceError:
                raise CurrentError(f"{path}: {instance.name} has {key}={text}, not a number") from None
        found[instance.name.upper()] = (instance.model, parameters)
    return found


def filter_size(rules, current_ma, sides):
    """Resistor length and capacitor fingers of one filter, by the template's rule"""
    rule = rules["bias_filter"]
    ohms = 1000.0 * rule["resistance_kohm_ma"] / current_ma * sides
    body = ohms - 2 * RPPD_END_OHM_UM / rule["resistor_width"]
    length = round(body * (rule["resistor_width"] + RPPD_WIDTH_BIAS) / RPPD_SHEET_OHM, 2)
    fingers = max(round(rule["time_ns"] * 1e6 / ohms / rule["finger_ff"]), 1)
    return length, fingers


def filter_problems(devices, rules, cell, current_ma, sides, count=2):
    """What differs between a cell's count filters alike and the rule, for a current split in sides"""
    rule = rules["bias_filter"]
    length, fingers = filter_size(rules, current_ma, sides)
    expected = {}
    for number in range(1, count + 1):
        expected[f"XRB{number}"] = ("rppd", {"w": rule["resistor_width"] * 1e-6, "l": length * 1e-6})
    for number in range(1, count + 1):
        expected[f"XMB{number}"] = ("sg13_lv_nmos", {"w": rule["finger_width"] * fingers * 1e-6,
                                                      "l": rule["finger_length"] * 1e-6, "ng": fingers})
    problems = []
    for name in sorted(set(devices) - set(expected)):
        problems.append(f"{cell}: {name} is not one of the filter devices {', '.join(expected)}")
    for name, (model, values) in expected.items():
        if name not in devices:
            problems.append(f"{cell}: build/netlist/{cell}.cdl has no filter device {name}")
            continue
        drawn_model, drawn = devices[name]
        if drawn_model != model:
            problems.append(f"{cell}: {name} is {drawn_model}, not {model}")
        for key, value in values.items():
            if key not in drawn or not same(drawn[key], value):
                problems.append(f"{cell}: {name} has {key}={drawn.get(key)}, the filter rule at "
                                f"{current_ma} mA gives {value:g}")
    return problems


def deck_statements(where, text):
    """Every statement of a bench deck or fixture, inside subcircuits too"""
    read = spice.read(text)
    for number, message in read.problems:
        raise CurrentError(f"{where} line {number}: {message}")
    return read.statements


def instances(where, text):
    try:
        return [spice.read_instance(statement) for statement in deck_statements(where, text)
                if statement.keyword[0] == "x"]
    except SpiceError as error:
        raise CurrentError(f"{where}: {error}") from None


def instanced(where, text, cells):
    """Cells of the table that a SPICE text instances"""
    return {instance.model for instance in instances(where, text) if instance.model in cells}


def reference_sources(where, text):
    """The current in A of the one source on the IREF net of each cml_bias instance, or None"""
    statements = deck_statements(where, text)
    found = []
    for instance in instances(where, text):
        if instance.model != "cml_bias" or not instance.nodes:
            continue
        sources = [[word for word in statement.words[3:] if word.lower() != "dc"] for statement in statements
                   if len(statement.words) > 3 and statement.keyword[0] == "i"
                   and statement.words[2].lower() == instance.nodes[0].lower()]
        try:
            found.append((instance.name, spice.value(sources[0][0]) if len(sources) == 1 else None))
        except (SpiceError, IndexError):
            found.append((instance.name, None))
    return found


# Checks

def same(value, reference):
    return math.isclose(value, reference, rel_tol=TOLERANCE, abs_tol=1e-12)


def row_problem(row, current, what):
    """What is wrong with a row that must span the current plus and minus 10 %"""
    if row is None:
        return f"{what} {current} mA: no spec row"
    low, high = row.get("min"), row.get("max")
    if not all(isinstance(bound, (int, float)) for bound in (low, high)):
        return f"{what} {current} mA: row {row['name']} lacks a min or a max"
    centre, half = (low + high) / 2, (high - low) / 2
    if not same(centre, current) or not same(half, HALF_WIDTH * current):
        return (f"{what} {current} mA: row {row['name']} spans {low} to {high} mA, "
                f"centre {centre:.4g} mA and half-width {100 * half / current:.3g} %")
    return None


def check(root=PROJECT):
    """Every problem of the cell table's currents, and the items that were checked"""
    root = Path(root)
    cells = read_cells(root / "cells" / "library.yml")
    rows = read_rows(root / "signoff" / "cml.limits.toml")
    configuration = read_toml(root / "signoff" / "cml.toml", root)
    decks = {bench.get("name"): bench.get("deck") for bench in configuration.get("bench", []) if bench.get("deck")}
    try:
        rules_table = yaml.safe_load((root / "rules" / "template.yml").read_text())
        rules_table["bias_filter"]["resistance_kohm_ma"]
    except (OSError, yaml.YAMLError, KeyError, TypeError) as error:
        raise CurrentError(f"cannot read the bias_filter rule of rules/template.yml: {error}") from None
    problems, checked, used = [], [], set()

    for cell, entry in cells.items():
        currents = {key for key in entry if key.endswith("_ma")}
        problems += [f"{cell}: {key} is used by no row or check" for key in sorted(currents - KNOWN)]

        # A cell of several tails, each of tail_ma, names one tail device for each
        tails = entry.get("tails", 1)
        if isinstance(tails, bool) or not isinstance(tails, int) or tails < 1:
            problems.append(f"{cell}: tails {tails!r} is not a whole number of tails")
            continue
        if tails > 1 and "tail_ma" not in entry:
            problems.append(f"{cell}: tails {tails} without tail_ma")

        # Hold each tail and follower to its row and its devices
        sizes = None
        for key, suffix, devices_key in ROWS:
            if key not in entry:
                continue
            current = entry[key]
            name = f"{entry.get('rows')}_{suffix}"
            used.add(name)
            problem = row_problem(rows.get(name), current, f"{cell} {key}")
            problems += [problem] if problem else []
            checked.append(f"{cell} {key} {current} mA against row {name}")

            devices = entry.get(devices_key)
            devices = [devices] if isinstance(devices, str) else devices
            if not devices or not all(isinstance(device, str) for device in devices):
                problems.append(f"{cell}: {key} needs {devices_key}")
                continue
            sizes = sizes or device_sizes(root / "build" / "netlist" / f"{cell}.cdl", cell)
            missing = [device for device in devices if device not in sizes]
            if missing:
                problems.append(f"{cell}: build/netlist/{cell}.cdl has no {', '.join(missing)}")
                continue
            units = current / UNIT_MA
            if key == "tail_ma" and tails > 1 and len(devices) != tails:
                problems.append(f"{cell}: {len(devices)} tail devices for {tails} tails")
                continue
            if key == "tail_ma" and tails == 1:
                counts = {"+".join(devices): sum(sizes[device] for device in devices)}
            else:
                counts = {device: sizes[device] for device in devices}
            for device, nx in counts.items():
                if not same(nx, units):
                    problems.append(f"{cell}: {device} has Nx={nx} in build/netlist/{cell}.cdl, "
                                    f"{key} {current} mA needs Nx={units:g}")
            checked.append(f"{cell} {', '.join(f'{device} Nx={nx}' for device, nx in counts.items())}")

        # Hold the base filters to the template's rule: two alike on a tail, one a follower source
        for key, sides, count in (("tail_ma", 2, 2 * tails), ("follower_ma", 1, 2)):
            if key in entry:
                devices = filter_devices(root / "build" / "netlist" / f"{cell}.cdl", cell)
                found = filter_problems(devices, rules_table, cell, entry[key], sides, count)
                problems += found
                length, fingers = filter_size(rules_table, entry[key], sides)
                checked.append(f"{cell} filters rppd l={length} um and {fingers} nmos fingers at {entry[key]} mA")

        # Add up the supply of a stack and its followers
        if "tail_ma" in entry or "follower_ma" in entry:
            drawn = tails * entry.get("tail_ma", 0) + 2 * entry.get("follower_ma", 0)
            if not same(entry.get("supply_ma", -1), drawn):
                problems.append(f"{cell}: supply_ma {entry.get('supply_ma')} is not {tails if tails > 1 else ''}"
                                f"{' times ' if tails > 1 else ''}tail_ma plus twice follower_ma, {drawn:g} mA")
            checked.append(f"{cell} supply_ma {entry.get('supply_ma')} mA")

        # Hold the mirror's reference to every source on its IREF pin
        if "reference_ma" in entry:
            reference = entry["reference_ma"]
            if entry.get("supply_ma", -1) < reference:
                problems.append(f"{cell}: supply_ma {entry.get('supply_ma')} is below reference_ma {reference}, "
                                f"which the mirror returns to VEE")
            texts = {path.relative_to(root): path.read_text() for path in sorted((root / "benches").glob("*.sp"))}
            texts |= {f"signoff/cml.toml fixture of {item.get('name')}": item["fixture"]
                      for item in configuration.get("cell", []) if item.get("fixture")}
            sources = [(where, instance, amps) for where, text in texts.items()
                       for instance, amps in reference_sources(where, text)]
            if not sources:
                problems.append(f"{cell}: no bench deck or fixture feeds its IREF")
            sources += [("cmlcells/toggle.py", "its mirrors", toggle.REFERENCE_CURRENT),
                        ("cmlcells/vce.py", "its mirror", vce.REFERENCE_CURRENT)]
            for where, instance, amps in sources:
                if amps is None or not same(amps * 1e3, reference):
                    problems.append(f"{cell}: {where} feeds {instance} with "
                                    f"{'no single source' if amps is None else f'{amps * 1e3:g} mA'}, "
                                    f"not reference_ma {reference} mA")
            checked.append(f"{cell} reference_ma {reference} mA against {len(sources)} IREF sources")

    # Hold every other tail or follower row to its cell, and the mirror's to the cell its bench feeds
    owners = {entry.get("rows"): entry for entry in cells.values() if entry.get("rows")}
    for name, row in rows.items():
        suffix = next((suffix for _, suffix, _ in ROWS if str(name).endswith("_" + suffix)), None)
        if suffix is None or name in used:
            continue
        key = f"{suffix}_ma"
        owner = owners.get(str(name)[:-len(suffix) - 1])
        if owner is None or "reference_ma" not in owner:
            problems.append(f"row {name}: no cell of the table with {key} names it")
            continue
        bench = str(row.get("figure", "")).partition(".")[0]
        deck = root / decks[bench] if bench in decks else None
        fed = [cell for cell in sorted(instanced(deck, deck.read_text(), cells)) if key in cells[cell]] \
            if deck and deck.is_file() else []
        if len(fed) != 1:
            problems.append(f"row {name}: its bench {bench} feeds {len(fed)} cells with {key}, not one")
            continue
        problem = row_problem(row, cells[fed[0]][key], f"{fed[0]} {key} through {bench}")
        problems += [problem] if problem else []
        checked.append(f"{fed[0]} {key} {cells[fed[0]][key]} mA against row {name} of {bench}")
    return problems, checked


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cmlcells currents",
                                     description="Check the cell table's currents against the rows and schematics.")
    parser.add_argument("--root", default=str(PROJECT), help="project folder")
    options = parser.parse_args(argv)
    try:
        problems, checked = check(options.root)
    except CurrentError as error:
        print(f"currents: {error}", file=sys.stderr)
        return 2
    for item in checked:
        print(f"currents: {item}")
    for problem in problems:
        print(f"currents: FAIL {problem}")
    print(f"currents: {'FAIL' if problems else 'PASS'}, {len(checked)} items, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
