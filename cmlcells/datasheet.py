"""Datasheet pages from the sign-off run and the Liberty files."""

import argparse
import datetime
import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from cmlcells import characterize, liberty, table
from cmlcells.runs import RunError, check_inputs, read_spec_table, source_version
from cmlcells.spice import SpiceError

PROJECT = Path(__file__).resolve().parent.parent
RUN = PROJECT / "build" / "signoff" / "cml"
LIMITS = PROJECT / "signoff" / "cml.limits.toml"
CORNERS = ("tt", "ss")
PICTURES = PROJECT / "build" / "datasheets"
CHARACTERIZED = PROJECT / "build" / "characterize"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"

# Waveform of the characterisation run at the 20 ps, 17 fF grid point
WAVE_RUN = "run4.txt"


class DatasheetError(RunError):
    pass


# Inputs

def read_values(run):
    """Spec values of a sign-off run: {row: {corner: [values]}}."""
    values = {}
    for record in read_spec_table(Path(run) / "spec" / "values.csv"):
        corner = record["where"].split()[0]
        if corner not in CORNERS:
            raise DatasheetError(f"values.csv line {record['line']}: no corner in {record['where']!r}")
        values.setdefault(record["row"], {}).setdefault(corner, []).append(record["value"])
    return values


def read_report(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"no report {path}: run signoff first")
    try:
        content = json.loads(path.read_text())
    except ValueError:
        raise DatasheetError(f"{path} cannot be read") from None
    if not content.get("verdict"):
        raise DatasheetError(f"{path} holds no verdict")
    spec = (content.get("checks") or {}).get("spec")
    if not spec:
        raise DatasheetError(f"{path} has no spec check: run signoff with spec")
    status = {item["name"]: item for item in spec.get("items", []) if "name" in item}
    return content, status


def read_rows(path=LIMITS):
    with open(path, "rb") as handle:
        return tomllib.load(handle).get("spec", [])


def read_libraries():
    libraries = {}
    for corner in CORNERS:
        path = PROJECT / "build" / "lib" / f"cml_{corner}.lib"
        try:
            libraries[corner] = liberty.parse(path.read_text())
        except OSError:
            raise DatasheetError(f"no Liberty file {path}: run make lib") from None
    return libraries


# Figures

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


def cell_rows(rows, prefix):
    return [row for row in rows if row["name"].startswith(prefix + "_")]


def pin_capacitance(libraries, cell, pin):
    """Capacitance of a pin at each corner, in fF."""
    result = []
    for corner in CORNERS:
        scale = liberty.unit(libraries[corner], "capacitive_load_unit") / 1e-15
        group = liberty.one(libraries[corner], "cell", cell).get_groups("pin", pin)
        value = liberty.text(group[0], "capacitance") if group else None
        result.append(f"{float(value) * scale:.2f}" if value is not None else "")
    return result


def leakage(libraries, cell):
    """Static power at each corner, in µW."""
    return [float(liberty.text(liberty.one(libraries[corner], "cell", cell), "cell_leakage_power"))
            * liberty.unit(libraries[corner], "leakage_power_unit") / 1e-6 for corner in CORNERS]


# Pictures

def draw_layout(cell, out):
    gds = PROJECT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise DatasheetError(f"no layout {gds}: run make gds")
    properties = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / LAYER_PROPERTIES
    done = subprocess.run(["klayout", "-zz", "-r", str(PROJECT / "layout" / "picture.py"),
                           "-rd", f"gds={gds}", "-rd", f"out={out}", "-rd", f"lyp={properties}"],
                          capture_output=True, text=True)
    if done.returncode != 0 or not Path(out).is_file():
        raise DatasheetError(f"klayout drew no picture of {cell}: {done.stderr.strip()[:200]}")


def wave_source(cell):
    """The first arc run folder of the cell at tt, in name order."""
    folder = CHARACTERIZED / "tt" / cell
    runs = sorted(folder.glob(f"arcs_*/{WAVE_RUN}"))
    if not runs:
        raise DatasheetError(f"no characterisation waveform under {folder}: run make lib")
    return runs[0]


def draw_wave(path, out, width=640, height=360):
    """An SVG of every voltage in a characterisation run."""
    try:
        columns = characterize.read_columns(path)
    except SpiceError as error:
        raise DatasheetError(str(error)) from None
    times = columns["time"]
    traces = [(name, columns[name]) for name in columns if name.startswith("v(")]
    if not traces:
        raise DatasheetError(f"{path} holds no voltages")
    low = min(min(values) for _, values in traces)
    high = max(max(values) for _, values in traces)
    span = (high - low) or 1.0
    margin = 48
    colours = ["#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#8c564b", "#e377c2", "#7f7f7f"]

    def x(time):
        return margin + (time - times[0]) / (times[-1] - times[0]) * (width - 2 * margin)

    def y(volts):
        return height - margin - (volts - low) / span * (height - 2 * margin)

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}">',
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<text x="{margin}" y="{height - 12}" font-size="12">time {times[0]:.0f} to {times[-1]:.0f} ps</text>',
             f'<text x="4" y="{margin - 8}" font-size="12">{low:.3f} to {high:.3f} V</text>']
    for number, (name, values) in enumerate(traces):
        stride = max(1, len(times) // 2000)
        points = " ".join(f"{x(times[index]):.1f},{y(values[index]):.1f}" for index in range(0, len(times), stride))
        colour = colours[number % len(colours)]
        parts.append(f'<polyline fill="none" stroke="{colour}" stroke-width="1.2" points="{points}"/>')
        parts.append(f'<text x="{width - margin + 4}" y="{margin + 14 * number}" font-size="11" fill="{colour}">{name}</text>')
    parts.append("</svg>")
    Path(out).write_text("\n".join(parts) + "\n")


# Pages

def sentence(text):
    return text[:1].upper() + text[1:]


def page(cell, entry, rows, values, status, libraries, run_text, pictures):
    pins = entry.get("pins") or {}
    area = float(liberty.text(liberty.one(libraries["tt"], "cell", cell), "area"))
    lines = [f"# {cell}", "",
             f"{sentence(entry.get('function', ''))}, {area:.1f} µm² on the CMLSite row.", "",
             "## Pins", "",
             "| Pin | Direction | Level | Capacitance at tt (fF) | Capacitance at ss (fF) |",
             "|---|---|---|---|---|"]
    for port in entry.get("ports", []):
        info = pins.get(port, {})
        if port in ("VCC", "VEE"):
            lines.append(f"| {port} | supply | {'2.5 V' if port == 'VCC' else '0 V, substrate'} | | |")
            continue
        tt, ss = pin_capacitance(libraries, cell, port)
        lines.append(f"| {port} | {info.get('direction', '')} | {info.get('level', '')} | {tt} | {ss} |")

    lines += ["", "## Figures", "",
              "Each figure is the project's bench on the extracted netlist, fed from cml_bias at IREF = 100 µA. "
              "A range gives the least and greatest value at that corner over the row's supplies and temperatures, "
              "and over the outputs and input states that its bench reads.",
              "", "| Figure | Limit | tt | ss | Unit | Status |", "|---|---|---|---|---|---|"]
    for row in rows:
        corners = values.get(row["name"], {})
        lines.append(f"| {row.get('about', row['name'])} | {limit_text(row)} | {corner_text(corners.get('tt'))} | "
                     f"{corner_text(corners.get('ss'))} | {row.get('unit', '')} | {status_text(status.get(row['name']))} |")

    tt, ss = leakage(libraries, cell)
    lines += ["", "## Liberty", "",
              "| Corner | Area (µm²) | Static power (µW) |", "|---|---|---|",
              f"| tt | {area:.3f} | {tt:.1f} |", f"| ss | {area:.3f} | {ss:.1f} |", "",
              "The static power is the cell's own draw from VCC and its inputs in its legal states. "
              "The bias mirror's draw is in cml_bias. A current-mode cell's supply current does not change "
              "when it switches, so the Liberty files hold no internal_power tables."]

    lines += ["", "## Sources", "", f"- Figures: {run_text}.",
              "- Liberty: lib/cml_tt.lib and lib/cml_ss.lib, written by `python3 -m cmlcells characterize` "
              "on the netlists of `signoff extract`.",
              f"- Pictures, drawn into build/ by `python3 -m cmlcells datasheet`: {pictures}."]
    return "\n".join(lines) + "\n"


def write(run=RUN, out=PROJECT / "doc" / "datasheets", pictures=PICTURES, draw=True):
    content, status = read_report(run)
    check_inputs(content.get("inputs"))
    values = read_values(run)
    rows = read_rows()
    libraries = read_libraries()
    entries = table.load()
    day = datetime.date.fromtimestamp((Path(run) / "report.json").stat().st_mtime).isoformat()
    run_text = (f"sign-off run `signoff run signoff/cml.toml` of {day} on the sources of `{source_version()}` "
                f"(build/signoff/cml, verdict {content['verdict']})")
    Path(out).mkdir(parents=True, exist_ok=True)
    Path(pictures).mkdir(parents=True, exist_ok=True)
    written = []
    for cell, entry in entries.items():
        prefix = entry.get("rows")
        if not prefix:
            continue
        layout_picture = Path(pictures) / f"{cell}_layout.png"
        notes = [f"{layout_picture.relative_to(PROJECT)} from build/gds/{cell}.gds"]
        if draw:
            draw_layout(cell, layout_picture)
        if entry.get("liberty"):
            source = wave_source(cell)
            wave = Path(pictures) / f"{cell}_wave.svg"
            if draw:
                draw_wave(source, wave)
            notes.append(f"{wave.relative_to(PROJECT)} from the characterisation run "
                         f"{source.relative_to(PROJECT)} (tt, 20 ps input slew, 17 fF load)")
        text = page(cell, entry, cell_rows(rows, prefix), values, status, libraries, run_text, "; ".join(notes))
        path = Path(out) / f"{cell}.md"
        path.write_text(text)
        written.append(path)
        print(f"datasheet: wrote {path}", flush=True)
    if not written:
        raise DatasheetError("the cell table names no rows for any cell")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cmlcells datasheet",
                                     description="Write doc/datasheets/ from the sign-off run and the Liberty files.")
    parser.add_argument("--run", default=str(RUN), help="sign-off run folder")
    parser.add_argument("--out", default=str(PROJECT / "doc" / "datasheets"))
    options = parser.parse_args(argv)
    try:
        write(options.run, options.out)
    except (RunError, SpiceError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
