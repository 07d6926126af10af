"""Datasheet pages from the sign-off run."""

import argparse
import datetime
import itertools
import json
import os
import re
import struct
import subprocess
import sys
import zlib
from dataclasses import dataclass, field
from pathlib import Path

from cmlcells import characterize, config, liberty, table
from cmlcells.runs import RunError, check_inputs, read_spec_table, source_version
from cmlcells.spice import SpiceError
from cmlcells.vce import evaluate

PROJECT = Path(__file__).resolve().parent.parent
RUN = PROJECT / "build" / "signoff" / "cml"
CONFIG = PROJECT / "signoff" / "cml.toml"
TABLE = PROJECT / "cells" / "library.yml"
OUT = PROJECT / "doc" / "datasheets"
CHARACTERIZED = PROJECT / "build" / "characterize"
GENERATOR = "python3 -m cmlcells datasheet"
CORNERS = ("tt", "ss")
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"

# Committed pictures stay below this many bytes
PICTURE_BYTES = 150_000

# The waveform is the characterisation run at the middle slew and load of the tables
WAVE_SLEW_PS = 20.0
WAVE_LOAD_FF = 17.0

# Areas of the report, the Liberty file and the LEF SIZE must agree this closely, in um2
AREA_TOLERANCE = 1e-3

MOS_PROCESS = {"typ": "tt", "wcs": "ss", "bcs": "ff"}


class DatasheetError(RunError):
    pass


# Units

@dataclass
class Units:
    """Factors from a Liberty file's own units to ps, fF and uW."""
    time: float
    capacitance: float
    power: float


def read_units(library):
    try:
        return Units(time=liberty.unit(library, "time_unit") / 1e-12,
                     capacitance=liberty.unit(library, "capacitive_load_unit") / 1e-15,
                     power=liberty.unit(library, "leakage_power_unit") / 1e-6)
    except SpiceError as error:
        raise DatasheetError(str(error)) from None


# Liberty

@dataclass
class Library:
    corner: str
    path: Path
    group: object
    units: Units

    def cell(self, name):
        return liberty.one(self.group, "cell", name)

    def number(self, group, name, scale=1.0):
        value = liberty.text(group, name)
        if value is None:
            raise DatasheetError(f"Liberty {self.path.name}: {liberty.label(group)} gives no {name}")
        try:
            return float(value) * scale
        except (TypeError, ValueError):
            raise DatasheetError(f"Liberty {self.path.name}: cannot read {name} of {liberty.label(group)}") from None

    def template(self, name, first, second):
        """The two indices of a table template, checked for the variables that the page names."""
        group = liberty.one(self.group, "lu_table_template", name)
        found = (liberty.text(group, "variable_1"), liberty.text(group, "variable_2"))
        if found != (first, second):
            raise DatasheetError(f"Liberty {self.path.name}: template {name} has the variables {found}, "
                                 f"not {first} and {second}")
        return liberty.index(self.group, name, "index_1"), liberty.index(self.group, name, "index_2")


def read_library(corner, path):
    try:
        group = liberty.parse(Path(path).read_text())
    except OSError:
        raise DatasheetError(f"no Liberty file {path}: run make lib") from None
    except SpiceError as error:
        raise DatasheetError(f"{path}: {error}") from None
    return Library(corner, Path(path), group, read_units(group))


@dataclass
class Arc:
    output: str
    related: str
    timing_type: str
    sense: str
    # {corner: {table name: rows}}, times in ps
    tables: dict = field(default_factory=dict)


def timing_arcs(libraries, cell):
    """Delay and slew tables of every output, in ps, from each corner's file."""
    arcs = {}
    for corner, library in libraries.items():
        for pin in library.cell(cell).get_groups("pin"):
            if liberty.text(pin, "direction") != "output":
                continue
            for timing in pin.get_groups("timing"):
                related = liberty.text(timing, "related_pin")
                kind = liberty.text(timing, "timing_type", "combinational")
                key = (pin.args[0], related, kind)
                arc = arcs.setdefault(key, Arc(pin.args[0], related, kind, liberty.text(timing, "timing_sense", "")))
                arc.tables[corner] = {}
                for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    group = liberty.one(timing, name)
                    arc.tables[corner][name] = [[value * library.units.time for value in row]
                                                for row in liberty.values(group)]
    for arc in arcs.values():
        missing = [corner for corner in libraries if corner not in arc.tables]
        if missing:
            raise DatasheetError(f"{cell}: the arc {arc.output} from {arc.related} is missing at {', '.join(missing)}")
    return list(arcs.values())


def constraints(libraries, cell):
    """Setup and hold tables in ps: {(pin, related, timing type): {corner: {table: rows}}}."""
    found = {}
    for corner, library in libraries.items():
        for pin in library.cell(cell).get_groups("pin"):
            for timing in pin.get_groups("timing"):
                kind = liberty.text(timing, "timing_type", "")
                if not kind.startswith(("setup", "hold")):
                    continue
                tables = {}
                for name in ("rise_constraint", "fall_constraint"):
                    tables[name] = [[value * library.units.time for value in row]
                                    for row in liberty.values(liberty.one(timing, name))]
                key = (pin.args[0], liberty.text(timing, "related_pin"), kind)
                found.setdefault(key, {})[corner] = tables
    for key, corners in found.items():
        if set(corners) != set(libraries):
            raise DatasheetError(f"{cell}: the {key[2]} of {key[0]} is missing at some corner")
    return found


def pin_figure(library, cell, pin, name, scale):
    groups = library.cell(cell).get_groups("pin", pin)
    if not groups:
        raise DatasheetError(f"Liberty {library.path.name}: {cell} has no pin {pin}")
    value = liberty.text(groups[0], name)
    return None if value is None else library.number(groups[0], name, scale)


def pin_capacitance(library, cell, pin):
    value = pin_figure(library, cell, pin, "capacitance", library.units.capacitance)
    if value is None:
        raise DatasheetError(f"Liberty {library.path.name}: pin {pin} of {cell} gives no capacitance")
    return value


# The run

def read_report(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"no report {path}: run signoff first")
    try:
        content = json.loads(path.read_text())
    except ValueError:
        raise DatasheetError(f"{path} cannot be read") from None
    if not isinstance(content, dict):
        raise DatasheetError(f"{path} cannot be read")
    if not content.get("verdict"):
        raise DatasheetError(f"{path} holds no verdict")
    checks = content.get("checks")
    if not isinstance(checks, dict) or not checks.get("spec"):
        raise DatasheetError(f"{path} has no spec check: run signoff with spec")
    if not isinstance(content.get("figures"), dict):
        raise DatasheetError(f"{path} has no figures section")
    if not content.get("inputs"):
        raise DatasheetError(f"{path} lists no inputs")
    status = {item["name"]: item for item in checks["spec"].get("items", []) if "name" in item}
    return content, status


def read_values(run):
    """Spec values of a sign-off run: {row: {corner: [values]}}."""
    values = {}
    for record in read_spec_table(Path(run) / "spec" / "values.csv"):
        corner = record["where"].split()[0]
        if corner not in CORNERS:
            raise DatasheetError(f"values.csv line {record['line']}: no corner in {record['where']!r}")
        values.setdefault(record["row"], {}).setdefault(corner, []).append(record["value"])
    return values


def check_read(content, paths, root=PROJECT):
    """Every file that a page reads from build/ must be one that the run read."""
    inputs = content.get("inputs") or {}
    for path in paths:
        name = Path(path).resolve().relative_to(Path(root).resolve()).as_posix()
        if name not in inputs:
            raise DatasheetError(f"{name} is not among the inputs of the run")


def check_newer(report, paths):
    """Refuse a configuration file that changed after the run, since the report lists no digest of it."""
    made = Path(report).stat().st_mtime
    for path in paths:
        if Path(path).stat().st_mtime > made:
            raise DatasheetError(f"{path} has changed since the run: run signoff again")


DECK_LINES = {
    "hbt": re.compile(r"^\.lib\s+\S*cornerHBT\.lib\s+hbt_(\w+)", re.M),
    "res": re.compile(r"^\.lib\s+\S*cornerRES\.lib\s+res_(\w+)", re.M),
    "cap": re.compile(r"^\.lib\s+\S*cornerCAP\.lib\s+cap_(\w+)", re.M),
    "temp": re.compile(r"^\.temp\s+(\S+)", re.M),
    "vdd": re.compile(r"^\.param\s+vdd\s*=\s*(\S+)", re.M),
}


def check_decks(run, corners):
    """Compare each corner of the configuration with the decks that the run wrote at that corner."""
    for corner in corners:
        decks = sorted(Path(run).glob(f"spec/*/{corner['name']}/run.sp"))
        if not decks:
            raise DatasheetError(f"the run wrote no deck at corner {corner['name']} (spec/*/{corner['name']}/run.sp)")
        for deck in decks:
            text = deck.read_text()
            wanted = {"hbt": corner["hbt"], "res": corner["res"], "cap": corner["cap"],
                      "temp": float(corner["temp"]), "vdd": float(corner["vdd"])}
            patterns = dict(DECK_LINES)
            for name, value in corner.get("params", {}).items():
                patterns[name] = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*(\S+)", re.M)
                wanted[name] = float(value)
            for name, pattern in patterns.items():
                found = pattern.findall(text)
                if not found:
                    raise DatasheetError(f"{deck} gives no {name}")
                for value in found:
                    same = value == wanted[name] if isinstance(wanted[name], str) else same_number(value, wanted[name])
                    if not same:
                        raise DatasheetError(f"{deck} has {name} {value} where the configuration gives "
                                             f"{wanted[name]}: the configuration has changed since the run")


def same_number(text, value):
    try:
        return abs(float(text) - value) <= 1e-9 * max(1.0, abs(value))
    except ValueError:
        return False


LIMIT = re.compile(r"\(([^()]*)\)")


def check_limits(rows, status):
    """Each row's limits as the run judged them, from the text of its spec item."""
    for row in rows:
        item = status.get(row["name"])
        if item is None:
            raise DatasheetError(f"the run did not judge the spec row {row['name']}")
        match = LIMIT.search(item.get("text", ""))
        if not match or match.group(1) != limit_text(row):
            raise DatasheetError(f"the run judged {row['name']} against {match.group(1) if match else 'no limit'!r}, "
                                 f"the specification gives {limit_text(row)!r}: the configuration has changed "
                                 f"since the run")


def lef_size(path):
    try:
        text = Path(path).read_text()
    except OSError:
        raise DatasheetError(f"no LEF abstract {path}: run make lef") from None
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if not match:
        raise DatasheetError(f"{path} gives no SIZE")
    return float(match.group(1)), float(match.group(2))


# Text

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def corner_text(values):
    if not values:
        return "not run"
    low, high = min(values), max(values)
    if abs(high - low) <= 1e-9 * max(1.0, abs(high)):
        return f"{high:.4g}"
    return f"{low:.4g} to {high:.4g}"


def status_text(item):
    if item is None:
        return "not judged"
    if item.get("status") == "pass":
        return "met"
    if item.get("pending"):
        return "open (pending)"
    return item.get("status", "unknown")


def number_list(values):
    return word_list([f"{value:g}" for value in values])


def word_list(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def cell_rows(rows, prefix):
    return [row for row in rows if row["name"].startswith(prefix + "_")]


def sentence(text):
    return text[:1].upper() + text[1:]


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(item) for item in row) + " |" for row in rows]
    return lines


# Pictures

def png_chunks(data):
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError("not a PNG file")
    position, chunks = 8, []
    while position + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        chunks.append((kind, data[position + 8:position + 8 + length], position))
        position += 12 + length
    if not chunks or chunks[-1][0] != b"IEND":
        raise DatasheetError("the PNG file has no end chunk")
    return chunks


def png_text(path):
    """The tEXt entries of a PNG file."""
    found = {}
    for kind, body, _ in png_chunks(Path(path).read_bytes()):
        if kind == b"tEXt":
            keyword, _, text = body.partition(b"\0")
            found[keyword.decode("latin-1")] = text.decode("latin-1")
    return found


def label_png(path, entries):
    """Add tEXt entries ahead of the end chunk, since KLayout writes none."""
    data = Path(path).read_bytes()
    end = png_chunks(data)[-1][2]
    added = b""
    for keyword, text in entries.items():
        body = keyword.encode("latin-1") + b"\0" + text.encode("latin-1")
        added += struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    Path(path).write_bytes(data[:end] + added + data[end:])


def check_picture_size(path, limit=PICTURE_BYTES):
    size = Path(path).stat().st_size
    if size >= limit:
        raise DatasheetError(f"{path} has {size} bytes, at or over the {limit} that a committed picture may have")


def draw_layout(cell, gds, out, note):
    if not Path(gds).is_file():
        raise DatasheetError(f"no layout {gds}: run make gds")
    properties = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / LAYER_PROPERTIES
    if not properties.is_file():
        raise DatasheetError(f"no layer properties {properties}: set PDK_ROOT")
    done = subprocess.run(["klayout", "-zz", "-r", str(PROJECT / "layout" / "picture.py"),
                           "-rd", f"gds={gds}", "-rd", f"out={out}", "-rd", f"lyp={properties}"],
                          capture_output=True, text=True)
    if done.returncode != 0 or not Path(out).is_file():
        raise DatasheetError(f"klayout drew no picture of {cell}: {done.stderr.strip()[:200]}")
    label_png(out, {"Software": f"{GENERATOR} with layout/picture.py in KLayout", "Source": note,
                    "Title": f"Layout of {cell}"})
    check_picture_size(out)


@dataclass
class Panel:
    title: str
    unit: str
    traces: list
    low: float = None
    high: float = None


def draw_wave(times, panels, out, note, width=720, panel_height=200):
    """An SVG of one or more panels over a shared time axis in ps."""
    if len(times) < 2 or times[-1] <= times[0]:
        raise DatasheetError(f"no time axis to draw for {out}")
    left, right, top, gap = 70, 110, 24, 40
    height = top + len(panels) * (panel_height + gap) + 36
    colours = ["#1f77b4", "#d62728", "#2ca02c", "#ff7f0e", "#9467bd", "#8c564b"]
    stride = max(1, len(times) // 1500)

    def x(time):
        return left + (time - times[0]) / (times[-1] - times[0]) * (width - left - right)

    parts = [f"<!-- Generated by {GENERATOR}; {note} -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'font-family="sans-serif" font-size="11">',
             f'<rect width="{width}" height="{height}" fill="white"/>']
    for number, panel in enumerate(panels):
        if not panel.traces:
            raise DatasheetError(f"panel {panel.title!r} of {out} has nothing to draw")
        low = min(min(values) for _, values in panel.traces) if panel.low is None else panel.low
        high = max(max(values) for _, values in panel.traces) if panel.high is None else panel.high
        span = (high - low) or 1.0
        base = top + number * (panel_height + gap)

        def y(value):
            return base + panel_height - (value - low) / span * panel_height

        parts.append(f'<rect x="{left}" y="{base}" width="{width - left - right}" height="{panel_height}" '
                     f'fill="none" stroke="#888"/>')
        parts.append(f'<text x="{left}" y="{base - 6}">{panel.title} ({panel.unit})</text>')
        for value in (low, (low + high) / 2, high):
            parts.append(f'<text x="{left - 6}" y="{y(value) + 4:.1f}" text-anchor="end">{value:.4g}</text>')
        for index, (name, values) in enumerate(panel.traces):
            if len(values) != len(times):
                raise DatasheetError(f"{name} of {out} has {len(values)} points for {len(times)} times")
            colour = colours[index % len(colours)]
            points = " ".join(flat_points([(f"{x(times[step]):.1f}", f"{y(values[step]):.1f}")
                                           for step in range(0, len(times), stride)]))
            parts.append(f'<polyline fill="none" stroke="{colour}" stroke-width="1.2" points="{points}"/>')
            parts.append(f'<text x="{width - right + 8}" y="{base + 14 + 14 * index}" fill="{colour}">{name}</text>')
    axis = top + len(panels) * (panel_height + gap) - gap + 16
    for fraction in (0.0, 0.25, 0.5, 0.75, 1.0):
        time = times[0] + fraction * (times[-1] - times[0])
        parts.append(f'<text x="{x(time):.1f}" y="{axis}" text-anchor="middle">{time:.0f}</text>')
    parts.append(f'<text x="{(left + width - right) / 2:.0f}" y="{axis + 16}" text-anchor="middle">time (ps)</text>')
    parts.append("</svg>")
    Path(out).write_text("\n".join(parts) + "\n")


def flat_points(points):
    """Drop the inner points of every run at one height, which the drawing does not need."""
    kept = []
    for index, (left, height) in enumerate(points):
        inner = 0 < index < len(points) - 1 and points[index - 1][1] == height == points[index + 1][1]
        if not inner:
            kept.append(f"{left},{height}")
    return kept


def read_columns(path):
    """Columns of an ngspice wrdata file by vector name, time in ps."""
    try:
        return characterize.read_columns(path)
    except SpiceError as error:
        raise DatasheetError(str(error)) from None


def wave_run(entry, folder, slews, loads):
    """The characterisation run of the cell at the middle grid point, and what it shows."""
    functions = entry.get("liberty") or {}
    pairs = entry.get("pairs") or []
    pins = entry.get("pins") or {}
    inputs = [pair[0] for pair in pairs if pins.get(pair[0], {}).get("direction") == "input"]
    if "latch" in functions:
        label = f"arcs_{functions['latch']['enable']}_{functions['latch']['data_in']}1"
        shows = (f"{functions['latch']['data_in']} changing while {functions['latch']['enable']} is low, "
                 f"and {functions['latch']['enable']} then opening the latch")
    elif "ff" in functions:
        clock = functions["ff"]["clocked_on"].lstrip("!").strip()
        data = [pin for pin in inputs if pin in re.findall(r"[A-Za-z_]\w*", functions["ff"]["next_state"])]
        if data:
            label = f"arcs_{clock}_{data[0]}1"
            shows = (f"{clock} storing {data[0]} = 0, {data[0]} rising while {clock} is low, and the next "
                     f"edge of {clock} taking it")
        else:
            label = f"arcs_{clock}"
            shows = f"{clock} running and the flip-flop taking its next state at each edge"
    else:
        found = sorted(Path(folder).glob(f"arcs_{inputs[0]}_*")) if inputs else []
        if not found:
            raise DatasheetError(f"no characterisation run of {inputs[:1]} under {folder}: run make lib")
        label = found[0].name
        side = [f"{token[:-1]} = {token[-1]}" for token in label.split("_")[2:] if token != "only"]
        shows = f"{inputs[0]} rising and falling" + (f" with {word_list(side)}" if side else "")
    try:
        index = list(itertools.product(slews, loads)).index((WAVE_SLEW_PS, WAVE_LOAD_FF))
    except ValueError:
        raise DatasheetError(f"the tables have no point at {WAVE_SLEW_PS:g} ps and {WAVE_LOAD_FF:g} fF") from None
    return Path(folder) / label / f"run{index}.txt", shows


def logic_panels(columns, entry):
    """Inputs that move, then the outputs, each pair in a panel of its own level."""
    pins = entry.get("pins") or {}
    inputs, outputs = [], []
    for port in entry.get("ports", []):
        name = f"v({port.lower()})"
        if name not in columns or pins.get(port, {}).get("level") not in table.LOGIC:
            continue
        values = columns[name]
        if pins[port]["direction"] == "output":
            outputs.append((port, values))
        elif max(values) - min(values) > 0.1:
            inputs.append((port, values))
    if not outputs:
        raise DatasheetError("the characterisation run holds no output")
    return [Panel("inputs", "V", inputs), Panel("outputs", "V", outputs)]


# Pages

@dataclass
class Context:
    """What every page of one run shares."""
    run_text: str
    corners: list
    libraries: dict
    values: dict
    status: dict
    rows: list
    figures: dict
    cells_toml: dict
    entries: dict
    reference_ua: float
    rebuilt: dict = field(default_factory=dict)
    picture_notes: dict = field(default_factory=dict)


def corner_names(context):
    return [corner["name"] for corner in context.corners]


def level_volts(expression, corner):
    names = dict(corner.get("params", {}), vdd=corner["vdd"])
    try:
        return config.level_value(expression, names)
    except SpiceError as error:
        raise DatasheetError(f"corner {corner['name']}: {error}") from None


def function_section(cell, entry, context):
    library = context.libraries.get("tt")
    functions = entry.get("liberty")
    lines = ["## Function", ""]
    if not functions:
        if table.is_filler(entry):
            lines.append("A filler has no device, so it has no function, timing, power or waveform. Its page gives "
                         "its size, its pins and its layout. The Metal3 bias track and both rails run through it, and "
                         "VB is written as a pin so that the router joins the track of every row.")
        else:
            lines.append(f"{cell} has no logic. It takes the reference current into IREF and holds VB, the base "
                         f"voltage of every tail and follower source on the bias track.")
        return lines + [""]

    liberty_cell = library.cell(cell)
    outputs = {}
    for pin in liberty_cell.get_groups("pin"):
        function = liberty.text(pin, "function")
        if liberty.text(pin, "direction") == "output" and function:
            outputs[pin.args[0]] = function
    pairs = entry.get("pairs") or []
    pins = entry.get("pins") or {}
    inputs = [pair[0] for pair in pairs if pins.get(pair[0], {}).get("direction") == "input"]
    complements = [pair[1] for pair in pairs if pins.get(pair[0], {}).get("direction") == "input"]
    lines.append(f"Every input and output is a differential pair. The table gives the true pin of each input pair, "
                 f"and {word_list(complements)} {'is' if len(complements) == 1 else 'are'} always driven opposite. "
                 f"The functions are those of {context.libraries['tt'].path.name}.")
    lines.append("")
    latches = liberty_cell.get_groups("latch")
    flipflops = liberty_cell.get_groups("ff")
    rows = []
    if flipflops:
        ff = flipflops[0]
        clocked_on, next_state = liberty.text(ff, "clocked_on"), liberty.text(ff, "next_state")
        clock = clocked_on.lstrip("!").strip()
        edge = "falling" if clocked_on.strip().startswith("!") else "rising"
        data = [pin for pin in inputs if pin in re.findall(r"[A-Za-z_]\w*", next_state)]
        states = {ff.args[0]: lambda value: value, ff.args[1]: lambda value: not value}
        if any(name not in states for name in outputs.values()):
            raise DatasheetError(f"{cell}: an output's function is not {ff.args[0]} or {ff.args[1]}")
        for bits in itertools.product((False, True), repeat=len(data)):
            for stored in ((False, True) if not data else (False,)):
                levels = dict(zip(data, bits), **{ff.args[0]: stored, ff.args[1]: not stored})
                try:
                    value = evaluate(next_state, levels)
                except SpiceError as error:
                    raise DatasheetError(f"{cell}: {error}") from None
                before = [] if data else [int(stored)]
                rows.append([edge] + [int(bit) for bit in bits] + before
                            + [int(states[outputs[name]](value)) for name in outputs])
        rows.append(["other"] + ["any" for _ in data] + ([] if data else ["any"]) + ["holds" for _ in outputs])
        lines += markdown_table([clock] + data + ([] if data else [f"{next(iter(outputs))} before"])
                                + list(outputs), rows)
    elif latches:
        latch = latches[0]
        enable, data = liberty.text(latch, "enable"), liberty.text(latch, "data_in")
        states = {latch.args[0]: lambda value: value, latch.args[1]: lambda value: not value}
        for value in (False, True):
            rows.append([1, int(value)] + [int(states[outputs[name]](value)) for name in outputs])
        rows.append([0, "any"] + ["holds" for _ in outputs])
        lines += markdown_table([enable, data] + list(outputs), rows)
    else:
        for bits in itertools.product((False, True), repeat=len(inputs)):
            levels = dict(zip(inputs, bits))
            try:
                rows.append([int(bit) for bit in bits] + [int(evaluate(outputs[name], levels)) for name in outputs])
            except SpiceError as error:
                raise DatasheetError(f"{cell}: {error}") from None
        lines += markdown_table(inputs + list(outputs), rows)
    return lines + [""]


def pins_section(cell, entry, context):
    names = corner_names(context)
    cells = {item["name"]: item for item in context.cells_toml}
    levels = (cells.get(cell) or {}).get("levels") or {}
    pins = entry.get("pins") or {}
    lines = ["## Pins", ""]
    logic_inputs, logic_outputs, others = [], [], []
    for port in entry.get("ports", []):
        direction, level = (pins.get(port) or {}).get("direction"), (pins.get(port) or {}).get("level")
        if level in table.LOGIC:
            if port not in levels:
                raise DatasheetError(f"{cell}: {port} has no levels in the configuration")
            volts = []
            for corner in context.corners:
                volts += [f"{level_volts(expression, corner):.3f}" for expression in levels[port]]
            capacitance = []
            if direction == "input":
                for name in names:
                    library = context.libraries[name]
                    capacitance.append(f"{pin_capacitance(library, cell, port):.2f}")
                logic_inputs.append([port, level] + volts + capacitance)
            else:
                logic_outputs.append([port, level] + volts)
        else:
            others.append((port, direction, level))

    if logic_inputs or logic_outputs:
        lines.append("Levels are in V at each corner. An input must be driven between its Low and High level. An "
                     "output's low state stays at or below its Low level and its high state at or above its High "
                     "level while it drives the reference load of its level. L0 swings from VCC down, and L1 sits "
                     "one vbe lower, where vbe is the corner's parameter under Conditions.")
        lines.append("")
    if logic_inputs:
        header = ["Input", "Level"]
        header += [f"{which} at {name} (V)" for name in names for which in ("Low", "High")]
        header += [f"Capacitance at {name} (fF)" for name in names]
        lines += markdown_table(header, logic_inputs) + [""]
    if logic_outputs:
        header = ["Output", "Level"]
        header += [f"{which} at {name} (V)" for name in names for which in ("Low", "High")]
        lines += markdown_table(header, logic_outputs) + [""]

    rows = []
    for port, direction, level in others:
        if port == "VCC":
            rows.append([port, "supply", ", ".join(f"{corner['vdd']:g} V at {corner['name']}"
                                                   for corner in context.corners)])
        elif port == "VEE":
            rows.append([port, "supply", "0 V, the substrate"])
        elif level == "current":
            rows.append([port, direction, f"{context.reference_ua:g} µA into the mirror"])
        elif level == "bias":
            rows.append([port, direction, bias_text(cell, entry, direction, context)])
        else:
            raise DatasheetError(f"{cell}: pin {port} has the level {level!r}, which the page cannot state")
    if rows:
        lines += markdown_table(["Pin", "Direction", "Use"], rows) + [""]
    return lines


def bias_text(cell, entry, direction, context):
    if table.is_filler(entry):
        return "the bias track, joined to the track of its neighbours"
    if direction == "output":
        return "the mirror's output, held on the bias track of every row"
    parts = []
    for name in corner_names(context):
        library = context.libraries[name]
        parts.append(f"{pin_capacitance(library, cell, 'VB'):.1f} fF at {name}")
    return "base of the tail through its own RC filter, from the bias track; " + ", ".join(parts)


def conditions_section(cell, entry, context):
    if table.is_filler(entry):
        return []
    lines = ["## Conditions", "",
             "Every figure on this page was found at the two corners of the specification. The MOS models serve the "
             "filter and decoupling capacitors only.", ""]
    rows = []
    for corner in context.corners:
        vbe = corner.get("params", {}).get("vbe")
        rows.append([corner["name"], corner["hbt"], corner["res"], corner["cap"],
                     f"mos_{MOS_PROCESS.get(corner['hbt'], 'tt')}", f"{corner['temp']:g}", f"{corner['vdd']:g}",
                     "" if vbe is None else f"{vbe:g}"])
    lines += markdown_table(["Corner", "HBT models", "Resistors", "Capacitors", "MOS models", "Temperature (°C)",
                             "VCC (V)", "vbe (V)"], rows)
    lines += ["",
              "vbe is the VBE of one single-emitter npn13G2 at 0.3 mA and VCE = 1.2 V, read from a DC sweep with the "
              "corner's models at its temperature (Design review, Changes during the build, row B6). It sets every "
              "L1 level.", ""]
    if not entry.get("liberty"):
        return lines + [f"IREF is {context.reference_ua:g} µA from an ideal source. The figures under Performance "
                        f"are the project's benches on the extracted netlist.", ""]
    paragraph = [f"The cell is fed from cml_bias at IREF = {context.reference_ua:g} µA."]
    if entry.get("liberty"):
        library = context.libraries["tt"]
        slews, loads = library.template("delay_template", "input_net_transition", "total_output_net_capacitance")
        slews = [value * library.units.time for value in slews]
        loads = [value * library.units.capacitance for value in loads]
        threshold = liberty.text(library.group, "input_threshold_pct_rise")
        lower = liberty.text(library.group, "slew_lower_threshold_pct_rise")
        upper = liberty.text(library.group, "slew_upper_threshold_pct_rise")
        paragraph.append(f"The timing tables are characterised on the extracted netlist at input slews of "
                     f"{number_list(slews)} ps and loads of {number_list(loads)} fF on each output. A delay runs from "
                     f"the input's {threshold:g} % point to the output's, and a slew from {lower:g} % to {upper:g} %, "
                     f"each of the pin's own settled levels in that run.")
        liberty_cell = liberty.one(library.group, "cell", cell)
        if liberty_cell.get_groups("latch") or liberty_cell.get_groups("ff"):
            clock, data = library.template("constraint_template", "related_pin_transition",
                                           "constrained_pin_transition")
            paragraph.append(f"Setup and hold are found at clock slews of "
                         f"{number_list([value * library.units.time for value in clock])} ps and data slews of "
                         f"{number_list([value * library.units.time for value in data])} ps, with the lightest load "
                         f"of the grid on the outputs.")
    lines += [" ".join(paragraph), "",
              "The figures under Performance are the project's benches on the extracted netlist, each output driving "
              "the reference load of its level: one cml_buf_x1 input and 10 fF for L0, and the CK input of a biased "
              "cml_latch_x1 and 10 fF for L1. The maximum toggle rate is found with ideal sine sources on the input "
              "pins, with no source resistance.", ""]
    return lines


def timing_section(cell, context):
    arcs = timing_arcs(context.libraries, cell)
    if not arcs:
        return []
    library = context.libraries["tt"]
    slews, loads = library.template("delay_template", "input_net_transition", "total_output_net_capacitance")
    slews = [value * library.units.time for value in slews]
    loads = [value * library.units.capacitance for value in loads]
    lines = ["## Timing", "",
             "Rise and fall are the output's edges. Rows are the input slew and columns the load on the output. "
             "Where another input selects the path, each entry is the slowest of its states.", ""]
    for arc in arcs:
        lines += [f"### {arc.output} from {arc.related}", "",
                  f"Liberty timing type `{arc.timing_type}`, timing sense `{arc.sense}`.", ""]
        for title, rise, fall in (("Delay (ps)", "cell_rise", "cell_fall"),
                                  ("Output slew (ps)", "rise_transition", "fall_transition")):
            header = ["Corner", "Input slew (ps)"]
            header += [f"{edge} into {load:g} fF" for edge in ("Rise", "Fall") for load in loads]
            rows = []
            for name in corner_names(context):
                tables = arc.tables[name]
                for index, slew in enumerate(slews):
                    rows.append([name, f"{slew:g}"] + [f"{value:.2f}" for value in tables[rise][index]]
                                + [f"{value:.2f}" for value in tables[fall][index]])
            lines += [f"{title}:", ""] + markdown_table(header, rows) + [""]
    return lines


def constraint_section(cell, context):
    found = constraints(context.libraries, cell)
    if not found:
        return []
    library = context.libraries["tt"]
    clock, data = library.template("constraint_template", "related_pin_transition", "constrained_pin_transition")
    clock = [value * library.units.time for value in clock]
    data = [value * library.units.time for value in data]
    lines = ["## Setup and hold", "",
             "A negative hold lets the data change before the clock edge that stores it. Rows are the clock slew and "
             "columns the data slew.", ""]
    for (pin, related, kind), corners in sorted(found.items(), key=lambda item: item[0][2].startswith("hold")):
        check, edge = kind.split("_", 1)
        lines += [f"### {sentence(check)} of {pin} against the {edge} edge of {related} (ps)", ""]
        header = ["Corner", f"Edge of {pin}", f"{related} slew (ps)"] + [f"{pin} slew {value:g} ps" for value in data]
        rows = []
        for name in corner_names(context):
            for table_name, edge_name in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
                for index, slew in enumerate(clock):
                    rows.append([name, edge_name, f"{slew:g}"]
                                + [f"{value:.2f}" for value in corners[name][table_name][index]])
        lines += markdown_table(header, rows) + [""]
    return lines


# Rows whose figure a user can miss in a block, with the reason
ROW_NOTES = {
    "ef_toggle": "The maximum toggle rate of cml_ef_x1 holds for ideal sine sources on A and A_N. A follower has no "
                 "gain, so the resistance of its source with its input capacitance cuts the output swing, and fed "
                 "through the output resistance of a cml_buf_x1, cml_ef_x1 fails its row ({limit} {unit}) at ss.",
}


def performance_section(cell, entry, context):
    prefix = entry.get("rows")
    rows = cell_rows(context.rows, prefix) if prefix else []
    if not rows:
        return []
    names = corner_names(context)
    lines = ["## Performance", "",
             "A range gives the least and greatest value at that corner over the row's supplies and temperatures, "
             "and over the outputs and input states that its bench reads.", ""]
    table_rows = []
    for row in rows:
        corners = context.values.get(row["name"], {})
        table_rows.append([row.get("about", row["name"]), limit_text(row)]
                          + [corner_text(corners.get(name)) for name in names]
                          + [row.get("unit", ""), status_text(context.status.get(row["name"]))])
    lines += markdown_table(["Figure", "Limit"] + names + ["Unit", "Status"], table_rows)
    notes = [ROW_NOTES[row["name"]].format(limit=limit_text(row), unit=row.get("unit", ""))
             for row in rows if row["name"] in ROW_NOTES]
    return lines + [""] + [line for note in notes for line in (note, "")]


def area_figures(cell, context, lef):
    """The cell's width, height and area, with the report, the LEF and every Liberty file in agreement."""
    width, height = lef_size(lef)
    report = context.figures.get(f"{cell}.area_um2")
    if report is None:
        raise DatasheetError(f"the run's figures give no area of {cell}")
    areas = {"the report": float(report), f"{Path(lef).name} SIZE": width * height}
    for name, library in context.libraries.items():
        cells = library.group.get_groups("cell", cell)
        if cells:
            areas[library.path.name] = library.number(cells[0], "area")
    low, high = min(areas.values()), max(areas.values())
    if high - low > AREA_TOLERANCE:
        raise DatasheetError(f"{cell}: the areas disagree: " + ", ".join(f"{value:.4f} in {where}"
                                                                          for where, value in areas.items()))
    return width, height, float(report)


def power_section(cell, entry, context, area):
    if table.is_filler(entry):
        return []
    rows = []
    for name in corner_names(context):
        library = context.libraries[name]
        cells = library.group.get_groups("cell", cell)
        if not cells:
            raise DatasheetError(f"{library.path.name} has no cell {cell}")
        power = library.number(cells[0], "cell_leakage_power", library.units.power)
        rows.append([name, f"{power:.1f}", f"{area:.3f}"])
    lines = ["## Power and area", ""]
    lines += markdown_table(["Corner", "Static power (µW)", "Area (µm²)"], rows)
    if entry.get("liberty"):
        lines += ["", "The static power is the cell's own draw from VCC and its inputs in its legal states, and the "
                      "bias mirror's draw is on the page of cml_bias. A current-mode cell draws the same supply "
                      "current whichever way it switches, so the Liberty files hold no internal_power tables, and the "
                      "power of a block is the sum of its instances.", ""]
    else:
        lines += ["", f"The static power is the power that enters the mirror at its pins with VB unloaded, which is "
                      f"its own draw from VCC plus the {context.reference_ua:g} µA reference times the voltage at "
                      f"IREF. The drop of the reference source from VCC to IREF is spent outside the cell. A block "
                      f"carries the mirror once, beside the power of its cells.", ""]
    return lines


def page(cell, entry, context, size, pictures):
    width, height, area = size
    lines = [f"<!-- Generated by {GENERATOR} from {context.run_text}; do not edit -->", f"# {cell}", ""]
    lines.append(f"{sentence(entry.get('function', ''))}, {width:.2f} µm by {height:.2f} µm ({area:.1f} µm²) on "
                 f"the CMLSite row. Every figure on this page comes from the sign-off run named under Sources.")
    lines += ["", f"![Layout of {cell}]({pictures['layout'].name})", ""]
    lines += function_section(cell, entry, context)
    lines += pins_section(cell, entry, context)
    lines += conditions_section(cell, entry, context)
    lines += timing_section(cell, context) if entry.get("liberty") else []
    lines += constraint_section(cell, context) if entry.get("liberty") else []
    lines += performance_section(cell, entry, context)
    lines += power_section(cell, entry, context, area)
    if "wave" in pictures:
        lines += ["## Waveform", "", f"![Waveform of {cell}]({pictures['wave'].name})", "",
                  f"The waveform shows {context.picture_notes[cell]['wave']}.", ""]
    lines += ["## Sources", "", f"- Figures: {context.run_text}.",
              f"- Layout picture: {context.picture_notes[cell]['layout']}."]
    if not table.is_filler(entry):
        for library in context.libraries.values():
            lines.append(f"- Liberty at {library.corner}: {library.path.relative_to(PROJECT)} as the run read it, "
                         f"{context.rebuilt.get(library.path.name, 'which the run did not compare with lib/')}.")
    lines.append("- Pins, levels and conditions: cells/library.yml and signoff/cml.toml with its included files.")
    return "\n".join(lines) + "\n"


# Writing

def configuration_files(path=CONFIG):
    files = [Path(path)]
    data = config.read_toml(path)
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        files.append(PROJECT / name)
    return files


def run_description(run, content):
    day = datetime.date.fromtimestamp((Path(run) / "report.json").stat().st_mtime).isoformat()
    return (f"sign-off run `signoff run signoff/cml.toml` of {day} (build/signoff/cml, verdict {content['verdict']}), "
            f"whose inputs were unchanged on the sources of `{source_version()}`")


def load_context(run, config_path=CONFIG, table_path=TABLE):
    content, status = read_report(run)
    check_inputs(content.get("inputs"))
    check_newer(Path(run) / "report.json", configuration_files(config_path) + [Path(table_path)])
    try:
        merged = config.load(config_path)
    except SpiceError as error:
        raise DatasheetError(str(error)) from None
    corners = [corner for corner in merged.get("corner", []) if corner.get("name") in CORNERS]
    if [corner["name"] for corner in corners] != list(CORNERS):
        raise DatasheetError(f"{config_path} does not give the corners {', '.join(CORNERS)}")
    check_decks(run, corners)
    libraries = {}
    for corner in corners:
        paths = corner.get("lib") or []
        if len(paths) != 1:
            raise DatasheetError(f"corner {corner['name']} names {len(paths)} Liberty files, not one")
        path = PROJECT / paths[0]
        check_read(content, [path])
        libraries[corner["name"]] = read_library(corner["name"], path)
    rows = merged.get("spec", [])
    entries = table.load(table_path)
    prefixes = [entry["rows"] for entry in entries.values() if entry.get("rows")]
    check_limits([row for prefix in prefixes for row in cell_rows(rows, prefix)], status)
    mirrors = [entry.get("reference_ma") for entry in entries.values() if entry.get("reference_ma")]
    if len(mirrors) != 1:
        raise DatasheetError(f"the cell table gives {len(mirrors)} reference currents, not one")
    return Context(run_text=run_description(run, content), corners=corners, libraries=libraries,
                   values=read_values(run), status=status, rows=rows, figures=content["figures"],
                   cells_toml=merged.get("cell", []), entries=entries, reference_ua=mirrors[0] * 1000.0,
                   rebuilt=rebuilt_text(content)), content


def rebuilt_text(content):
    """What the run's rebuilt check found for each committed Liberty file, by file name."""
    found = {}
    for item in ((content.get("checks") or {}).get("rebuilt") or {}).get("items", []):
        name = item.get("name", "")
        if Path(name).suffix == ".lib":
            verdict = "equal to" if item.get("status") == "pass" else f"{item.get('status')} against"
            found[Path(name).name] = f"which the run's rebuilt check found {verdict} {name}"
    return found


def wave_for(cell, entry, context, run, out):
    """Draw the cell's waveform into out and return what the page says of it, or None for a filler."""
    if table.is_filler(entry):
        return None
    if not entry.get("liberty"):
        source = Path(run) / "spec" / "bias_kick" / "tt" / "bias_kick.dat"
        columns = read_columns(source)
        current = [value * 1e3 for value in columns.get("i(vvic)", [])]
        output = columns.get("v(y1)", [])
        if not current or not output:
            raise DatasheetError(f"{source} holds no i(vvic) or v(y1)")
        middle = sum(current) / len(current)
        draw_wave(columns["time"], [Panel("output of one of eight toggling cml_buf_x1", "V", [("Y", output)]),
                                    Panel("tail current of a quiet cml_buf_x1, scaled to ±5 % of its mean", "mA",
                                          [("tail", current)], middle * 0.95, middle * 1.05)],
                  out, f"from {source.relative_to(PROJECT)}")
        return (f"the bias_kick bench of the sign-off run at tt ({source.relative_to(PROJECT)}): one of eight "
                f"cml_buf_x1 toggling in phase at 10 GHz on one track, and the tail current of a quiet cml_buf_x1 "
                f"on the same track, drawn within ±5 % of its mean, the limit of its ripple")
    library = context.libraries["tt"]
    slews, loads = library.template("delay_template", "input_net_transition", "total_output_net_capacitance")
    slews = [round(value * library.units.time, 6) for value in slews]
    loads = [round(value * library.units.capacitance, 6) for value in loads]
    folder = CHARACTERIZED / "tt" / cell
    source, shows = wave_run(entry, folder, slews, loads)
    if source.is_file() and source.stat().st_mtime > library.path.stat().st_mtime:
        raise DatasheetError(f"{source} is newer than {library.path}: it is not from the characterisation that the "
                             f"run read")
    columns = read_columns(source)
    draw_wave(columns["time"], logic_panels(columns, entry), out, f"from {source.relative_to(PROJECT)}")
    return (f"{shows}, at tt with {WAVE_SLEW_PS:g} ps input slews and {WAVE_LOAD_FF:g} fF on each output, from the "
            f"characterisation run that wrote {library.path.relative_to(PROJECT)} "
            f"({source.relative_to(PROJECT)})")


def write(run=RUN, out=OUT, draw=True, config_path=CONFIG, table_path=TABLE, cells=None):
    context, content = load_context(run, config_path, table_path)
    unknown = set(cells or []) - set(context.entries)
    if unknown:
        raise DatasheetError(f"no cell {', '.join(sorted(unknown))} in the cell table")
    Path(out).mkdir(parents=True, exist_ok=True)
    written = []
    for cell, entry in context.entries.items():
        if cells and cell not in cells:
            continue
        gds = PROJECT / "build" / "gds" / f"{cell}.gds"
        lef = PROJECT / "build" / "lef" / f"{cell}.lef"
        check_read(content, [gds, lef])
        size = area_figures(cell, context, lef)
        pictures = {"layout": Path(out) / f"{cell}_layout.png"}
        context.picture_notes[cell] = {"layout": f"{pictures['layout'].name}, drawn by {GENERATOR} with "
                                                 f"layout/picture.py in KLayout from {gds.relative_to(PROJECT)} with "
                                                 f"the kit's layer properties"}
        if draw:
            draw_layout(cell, gds, pictures["layout"], f"{gds.relative_to(PROJECT)}; {context.run_text}")
        if not table.is_filler(entry):
            pictures["wave"] = Path(out) / f"{cell}_wave.svg"
            note = wave_for(cell, entry, context, run, pictures["wave"]) if draw else "not drawn"
            context.picture_notes[cell]["wave"] = note
        path = Path(out) / f"{cell}.md"
        path.write_text(page(cell, entry, context, size, pictures))
        written.append(path)
        print(f"datasheet: wrote {path}", flush=True)
    if not written:
        raise DatasheetError("the cell table names no cell")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"{GENERATOR}",
                                     description="Write doc/datasheets/ from the sign-off run and the Liberty files.")
    parser.add_argument("--run", default=str(RUN), help="sign-off run folder")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--cell", action="append", help="cell to write, repeatable (default: all)")
    options = parser.parse_args(argv)
    try:
        write(options.run, options.out, cells=options.cell)
    except (RunError, SpiceError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
