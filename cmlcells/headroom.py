"""Headroom table from the VCE bench of a sign-off run."""

import argparse
import datetime
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from cmlcells.runs import RunError, check_inputs, source_version

PROJECT = Path(__file__).resolve().parent.parent
RUN = PROJECT / "build" / "signoff" / "cml"
CORNERS = ("tt", "ss")
HEADER = "| Device | Largest VCE (V) | At | Least VCE (V) | At |"
ROW = re.compile(r"^\| (\S+) \| ([0-9.]+) \| ([^|]+) \| ([0-9.]+) \| ([^|]+) \|$")


@dataclass
class Row:
    device: str
    high: float
    high_where: str
    low: float
    low_where: str


# Reading the bench tables

def read_table(path):
    """Read one vce_table.md as the bench wrote it; every line after the header must parse."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"no VCE table {path}")
    lines = path.read_text().splitlines()
    if HEADER not in lines:
        raise RunError(f"{path}: no device table header")
    start = lines.index(HEADER) + 2
    rows = []
    for number, line in enumerate(lines[start:], start=start + 1):
        if not line.strip():
            continue
        match = ROW.match(line.strip())
        if not match:
            raise RunError(f"{path} line {number}: cannot read {line!r}")
        device, high, high_where, low, low_where = match.groups()
        rows.append(Row(device, float(high), high_where.strip(), float(low), low_where.strip()))
    if not rows:
        raise RunError(f"{path}: the table holds no device")
    return rows


def largest(rows):
    if not rows:
        raise RunError("no rows to judge")
    return max(rows, key=lambda row: row.high)


def least(rows):
    if not rows:
        raise RunError("no rows to judge")
    return min(rows, key=lambda row: row.low)


def bench_cells(config):
    """List (bench, cell) for every VCE bench of the configuration, in its order."""
    text = Path(config).read_text()
    found = re.findall(r'name = "(vce_\w+)"\ncommand = "python3 -m cmlcells vce --cell (\w+)"', text)
    if not found:
        raise RunError(f"{config} names no VCE bench")
    return found


def collect(run, config, root=PROJECT):
    report = Path(run) / "report.json"
    if not report.is_file():
        raise RunError(f"no report {report}: run signoff first")
    content = json.loads(report.read_text())
    verdict = content.get("verdict")
    if not verdict:
        raise RunError(f"{report} holds no verdict")
    check_inputs(content.get("inputs"), root)
    tables = []
    for bench, cell in bench_cells(config):
        for corner in CORNERS:
            rows = read_table(Path(run) / "spec" / bench / corner / "vce_table.md")
            tables.append((cell, corner, rows))
    return verdict, tables


# Writing the document

def document(verdict, tables, day, version):
    lines = [
        "# Headroom",
        "",
        "Every npn13G2 of the library must stay at or below the specification's DC collector-emitter limit "
        "of 1.40 V at every corner, temperature and supply and in every legal input state. The VCE bench (`python3 -m cmlcells vce`) solves each cell on its extracted netlist, "
        "fed from the bias mirror, at -40 °C, 27 °C and 125 °C and at 2.375 V, 2.5 V and 2.625 V within each "
        "corner's models, typical HBT and resistor models at tt and wcs ones at ss. L1 inputs are driven through "
        "an emitter follower, as a cell would drive them. The mirror has no inputs, so its one state is labelled "
        "dc. A latch "
        "is solved in hold with each stored value, once with D equal to it and once with D opposite, by a "
        "transient from the stored value that must settle and keep it.",
        "",
        "The least VCE shows how far a device is from saturation. A device that carries no current, such as a "
        "data device of a latch in hold, may sit lower without harm.",
        "",
        f"The tables were printed by the VCE bench in the sign-off run `signoff run signoff/cml.toml` of {day} "
        f"(run folder `build/signoff/cml`, verdict {verdict}), on the sources of `{version}`, whose files "
        "equal those that the run read. "
        "This page is generated from them by `python3 -m cmlcells headroom`.",
        "",
        "## Summary",
        "",
        "| Cell | Corner | Largest VCE (V) | Device | At | Least VCE (V) | Device | At |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for cell, corner, rows in tables:
        high = largest(rows)
        low = least(rows)
        lines.append(f"| {cell} | {corner} | {high.high:.4f} | {high.device} | {high.high_where} | "
                     f"{low.low:.4f} | {low.device} | {low.low_where} |")

    # Device tables
    for cell, corner, rows in tables:
        lines += ["", f"## {cell} at {corner}", "", HEADER, "|---|---|---|---|---|"]
        for row in rows:
            lines.append(f"| {row.device} | {row.high:.4f} | {row.high_where} | {row.low:.4f} | {row.low_where} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cmlcells headroom",
        description="Write doc/headroom.md from the VCE tables of a sign-off run.",
    )
    parser.add_argument("--run", default=str(RUN), help="sign-off run folder")
    parser.add_argument("--config", default=str(PROJECT / "signoff" / "cml.toml"))
    parser.add_argument("--out", default=str(PROJECT / "doc" / "headroom.md"))
    options = parser.parse_args(argv)

    try:
        verdict, tables = collect(options.run, options.config)
        report = Path(options.run) / "report.json"
        day = datetime.date.fromtimestamp(report.stat().st_mtime).isoformat()
        text = document(verdict, tables, day, source_version())
    except (RunError, OSError, ValueError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 2
    Path(options.out).write_text(text)
    print(f"headroom: {len(tables)} tables written to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
