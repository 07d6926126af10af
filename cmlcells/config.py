"""Sign-off configuration: levels, TOML files and the cell entries."""

import argparse
import ast
import json
import operator
import re
import sys
import tomllib
from pathlib import Path

import yaml

from cmlcells import table
from cmlcells.spice import SpiceError

PROJECT = Path(__file__).resolve().parent.parent
CELLS = PROJECT / "signoff" / "cml.cells.toml"
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul}


def level_value(expression, names, hint=""):
    """Evaluate a level such as "vdd - vbe - 0.32" over the given names.

    A name whose value is None is known but not given, and hint says how to give it.
    """
    if isinstance(expression, (int, float)):
        return float(expression)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise SpiceError(f"cannot read the level {expression!r}: {node.id} is not given")
            if names[node.id] is None:
                raise SpiceError(f"level {expression!r} needs {node.id}{hint}")
            return float(names[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        raise SpiceError(f"cannot read the level {expression!r}")

    try:
        tree = ast.parse(str(expression), mode="eval")
    except SyntaxError:
        raise SpiceError(f"cannot read the level {expression!r}") from None
    return walk(tree)


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: {error}") from None


# Included files

def load(path, root=PROJECT, seen=None):
    """Read a configuration and the files it includes from root, merged as signoff merges them."""
    seen = [] if seen is None else seen
    if Path(path).resolve() in seen:
        return {}
    seen.append(Path(path).resolve())
    data = read_toml(path)
    included = data.pop("include", [])
    parts = [(other, load(Path(root) / other, root, seen))
             for other in ([included] if isinstance(included, str) else included)]
    whole = {}
    for other, part in sorted(parts, key=lambda item: not str(item[0]).endswith(".limits.toml")):
        merge(whole, part, "", other)
    return merge(whole, data, "", path)


def merge(into, other, prefix, source):
    for key, value in other.items():
        if key not in into:
            into[key] = value
        elif isinstance(value, dict) and isinstance(into[key], dict):
            merge(into[key], value, f"{prefix}{key}.", source)
        elif prefix + key == "corner" and tables(value) and tables(into[key]):
            # Merge corners by name, so that a configuration adds its Liberty files to an included corner
            named = {entry.get("name"): entry for entry in into[key]}
            for entry in value:
                if entry.get("name") in named:
                    merge(named[entry.get("name")], entry, f"corner {entry.get('name')}: ", source)
                else:
                    into[key].append(entry)
        elif tables(value) and tables(into[key]):
            into[key] = into[key] + value
        elif value != into[key]:
            raise SpiceError(f"{source}: {prefix}{key} is already set, to another value, by an included file")
    return into


def tables(value):
    return isinstance(value, list) and all(isinstance(entry, dict) for entry in value)


# Cell entries

def cell_entries(path=None):
    """Return the [library] cells list and the [[cell]] entries that the cell table gives."""
    where = path or "cells/library.yml"
    try:
        data = table.read(path)
    except (OSError, ValueError, yaml.YAMLError) as error:
        raise SpiceError(f"cannot read the cell table {where}: {error}") from None
    section = data.get("signoff")
    if not isinstance(section, dict):
        raise SpiceError(f"{where}: no signoff section")
    levels = section.get("levels")
    if not isinstance(levels, dict):
        raise SpiceError(f"{where}: the signoff section has no levels")
    for level in levels:
        if level not in table.LOGIC:
            raise SpiceError(f"{where}: the signoff section gives levels for {level!r}, "
                             f"which is not one of {', '.join(table.LOGIC)}")
    fixture = section.get("fixture")
    entries = []
    for name, entry in data["cells"].items():
        try:
            entries.append(cell_entry(str(name), entry, levels, fixture))
        except table.TableError as error:
            raise SpiceError(f"{where}: {error}") from None
        except SpiceError as error:
            raise SpiceError(f"{where}: {name}: {error}") from None
    return [entry["name"] for entry in entries], entries


def cell_entry(name, entry, levels, fixture):
    ports, pins = table.pins(name, entry)
    for port in ports:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", port):
            raise SpiceError(f"port {port!r} is no pin name")
    result = {"name": name, "ports": " ".join(ports)}

    # Stand a bench in for a cell with no logic
    if "logic" in entry:
        logic = entry["logic"] if isinstance(entry["logic"], dict) else {}
        result |= {key: logic.get(key) for key in ("bench", "reason")}
        if not all(isinstance(result[key], str) for key in ("bench", "reason")):
            raise SpiceError("logic needs a bench and a reason")

    # Allow each input pair with its sides apart
    pairs = entry.get("pairs") or []
    if not isinstance(pairs, list) or not all(isinstance(pair, list) and len(pair) == 2 for pair in pairs):
        raise SpiceError("pairs is not a list of pin pairs")
    for pair in pairs:
        if any(pin not in pins for pin in pair):
            raise SpiceError(f"pair {pair} names a pin that it does not have")
    terms = [f"{true} ^ {false}" for true, false in pairs if pins[true][0] == pins[false][0] == "input"]
    if terms:
        result["legal"] = terms[0] if len(terms) == 1 else " & ".join(f"({term})" for term in terms)

    # Drive and judge each logic pin at its level
    logic_pins = [(pin, *pins[pin]) for pin in ports if pin in pins and pins[pin][1] in table.LOGIC]
    driven = {pin: level_pair(levels, level, direction) for pin, direction, level in logic_pins}
    if driven:
        result["levels"] = driven

    # Leave every bias pin that the cell does not drive open, and feed a bias input from the mirror
    open_pins = {pin: "open" for pin, (direction, level) in pins.items() if level == "bias" and direction != "output"}
    if open_pins:
        result["bias"] = open_pins
    if any(pins[pin] == ("input", "bias") for pin in open_pins):
        if not isinstance(fixture, str) or not fixture.strip():
            raise SpiceError("a bias input needs the fixture of the signoff section")
        result["fixture"] = fixture
    if table.is_filler(entry):
        result["verilog"] = ""
    return result


def level_pair(levels, level, direction):
    given = levels.get(level)
    pair = given.get(direction) if isinstance(given, dict) else None
    if not isinstance(pair, list) or len(pair) != 2:
        raise SpiceError(f"the signoff section gives no {direction} levels for {level}")
    for expression in pair:
        if isinstance(expression, bool) or not isinstance(expression, (str, int, float)):
            raise SpiceError(f"the {direction} level {expression!r} of {level} is no expression")
        level_value(expression, {"vdd": 2.5, "vbe": 0.8})
    return pair


def toml_value(value):
    if isinstance(value, (str, int, float)):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"


def write_cells(path=None):
    """Return the text of the generated cell entries."""
    names, entries = cell_entries(path)
    source = Path(path).resolve() if path else PROJECT / "cells" / "library.yml"
    shown = source.relative_to(PROJECT) if source.is_relative_to(PROJECT) else source
    lines = [f"# Generated by python3 -m cmlcells config from {shown}",
             "# Edit the cell table instead, then run the generator again", "",
             "[library]", f"cells = {toml_value(names)}"]
    for entry in entries:
        lines += ["", "[[cell]]"] + [f"{key} = {toml_value(value)}" for key, value in entry.items()]
    return "\n".join(lines) + "\n"


def check_folders(path=None):
    """Fail unless every folder beside the cell table is a cell of the table, and every cell has its folder."""
    source = Path(path) if path else PROJECT / "cells" / "library.yml"
    names, _ = cell_entries(path)
    folders = sorted(item.name for item in source.parent.iterdir() if item.is_dir())
    unlisted = [name for name in folders if name not in names]
    missing = [name for name in names if name not in folders]
    if unlisted:
        raise SpiceError(f"{source}: folders with no table entry: {', '.join(unlisted)}")
    if missing:
        raise SpiceError(f"{source}: cells with no folder: {', '.join(missing)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cmlcells config",
                                     description="Write the sign-off cell entries from the cell table.")
    parser.add_argument("--table", help="cell table (default: cells/library.yml)")
    parser.add_argument("--out", default=str(CELLS), help="generated file (default: signoff/cml.cells.toml)")
    options = parser.parse_args(argv)
    try:
        check_folders(options.table)
        text = write_cells(options.table)
    except SpiceError as error:
        print(f"config: {error}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"config: wrote {text.count('[[cell]]')} cell entries to {out}")
    return 0
