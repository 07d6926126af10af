"""Headroom table from the VCE bench of a sign-off run."""

import argparse
import datetime
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cmlcells.config import load as load_config
from cmlcells.runs import RunError, check_inputs, read_spec_table, source_version
from cmlcells.spice import SpiceError

PROJECT = Path(__file__).resolve().parent.parent
RUN = PROJECT / "build" / "signoff" / "cml"
CORNERS = ("tt", "ss")
SWEEP_RUN = PROJECT / "build" / "signoff" / "sweep"
SWEEP_CONFIG = PROJECT / "signoff" / "sweep.toml"
# Figures of the sweep's DC rows, by the start of the bench's figure name
QUANTITIES = (("swing", "swing", "mV", 1), ("tail", "tail current", "mA", 4), ("follower", "follower current", "mA", 4))
HEADER = "| Device | Largest VCE (V) | At | Least VCE (V) | At |"
ROW = re.compile(r"^\| (\S+) \| ([0-9.]+) \| ([^|]+) \| ([0-9.]+) \| ([^|]+) \|$")


@dataclass
class Row:
    device: str
    high: float
    high_where: str
    low: float
    low_where: str


@dataclass
class Sweep:
    """What the page shows of a sweep run: its corners, and per cell the VCE tables and DC figures."""

    config: str
    run: str
    verdict: str
    spec_status: str
    corners: list
    vce: list = field(default_factory=list)
    figures: list = field(default_factory=list)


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


# Reading the sweep run

def read_config(path, root=PROJECT):
    """The sweep configuration with its included files, whose tables add up."""
    try:
        return load_config(path, root)
    except SpiceError as error:
        raise RunError(str(error)) from None


def extremes(candidates, pick, same=lambda item: None):
    """Pick the least or greatest of (corner, value, item), with every corner that reaches it with the same item."""
    if not candidates:
        raise RunError("no values to judge")
    best = pick(candidates, key=lambda candidate: candidate[1])
    corners = [corner for corner, value, item in candidates if value == best[1] and same(item) == same(best[2])]
    return best[1], best[2], list(dict.fromkeys(corners))


def sweep_cells(config):
    """Map each VCE bench's short name (buf in vce_buf) to its cell, in the configuration's order."""
    cells = {}
    for bench in config.get("bench", []):
        match = re.fullmatch(r"python3 -m cmlcells vce --cell (\w+)", bench.get("command", ""))
        if match and bench.get("name", "").startswith("vce_"):
            cells[bench["name"][len("vce_"):]] = match.group(1)
    if not cells:
        raise RunError("the sweep configuration names no VCE bench")
    return cells


def read_report(run):
    report = Path(run) / "report.json"
    if not report.is_file():
        raise RunError(f"no report {report}: run `make sweep` first")
    try:
        content = json.loads(report.read_text())
    except ValueError as error:
        raise RunError(f"{report} cannot be read: {error}") from None
    if not isinstance(content, dict) or not content.get("verdict"):
        raise RunError(f"{report} holds no verdict")
    return report, content


def spec_check(report, content):
    """The spec check of the run, and the status of each of its rows."""
    check = (content.get("checks") or {}).get("spec") if isinstance(content.get("checks"), dict) else None
    if not isinstance(check, dict) or not isinstance(check.get("items"), list) or not check.get("status"):
        raise RunError(f"{report}: the run has no spec check")
    statuses = {item.get("name"): item.get("status") for item in check["items"] if isinstance(item, dict)}
    for row_name, status in statuses.items():
        if status not in ("pass", "fail", "error"):
            raise RunError(f"{report}: row {row_name} has the status {status!r}")
    return check["status"], statuses


def shown(path, root=PROJECT):
    path = Path(path).resolve()
    return str(path.relative_to(Path(root).resolve())) if path.is_relative_to(Path(root).resolve()) else str(path)


def collect_sweep(run, config_path, root=PROJECT):
    """Read the worst VCE and the extremes of every DC figure over the corners of a sweep run."""
    report, content = read_report(run)
    check_inputs(content.get("inputs"), root)
    config = read_config(config_path, root)
    name = config.get("name", Path(config_path).stem)
    if content.get("name") != name:
        raise RunError(f"{report} is of the run {content.get('name')!r}, not of {name!r}")
    corners = [corner.get("name") for corner in config.get("corner", [])]
    if not corners:
        raise RunError(f"{config_path} names no corner")
    spec_status, statuses = spec_check(report, content)
    rows = {row.get("name"): row for row in config.get("spec", [])}
    if set(statuses) != set(rows):
        extra = sorted(set(statuses) ^ set(rows), key=str)
        raise RunError(f"{report}: its spec rows differ from {config_path} ({', '.join(map(str, extra))})")
    cells = sweep_cells(config)
    sweep = Sweep(shown(config_path, root), shown(run, root), content["verdict"], spec_status, config["corner"])

    # Read every corner's VCE table
    for bench, cell in ((f"vce_{short}", cell) for short, cell in cells.items()):
        highs, lows = [], []
        for corner in corners:
            for row in read_table(Path(run) / "spec" / bench / corner / "vce_table.md"):
                highs.append((corner, row.high, row))
                lows.append((corner, row.low, row))
        missed = [row_name for row_name, row in rows.items()
                  if str(row.get("figure", "")).startswith(bench + ".") and statuses[row_name] != "pass"]
        sweep.vce.append((cell, extremes(highs, max, lambda row: (row.device, row.high_where)),
                          extremes(lows, min, lambda row: (row.device, row.low_where)), missed))

    # Gather the DC rows by cell and quantity
    values = {}
    records = read_spec_table(Path(run) / "spec" / "values.csv")
    for record in records:
        values.setdefault(record["row"], []).append(record)
    ran = {record["where"].split()[0] for record in records}
    if ran != set(corners):
        raise RunError(f"the spec table of {run} is of the corners {', '.join(sorted(ran))}, "
                       f"not of {', '.join(corners)}")
    groups = {}
    for row_name, row in rows.items():
        quantity = str(row.get("figure", "")).rpartition(".")[2]
        kind = next((entry for entry in QUANTITIES if quantity.startswith(entry[0])), None)
        if kind is None:
            continue
        short = row_name.split("_")[0]
        if short not in cells:
            raise RunError(f"row {row_name}: no VCE bench vce_{short} names its cell")
        found = values.get(row_name, [])
        for corner in corners:
            if not any(record["where"].split()[0] == corner for record in found):
                raise RunError(f"the spec table of {run} has no value of {row_name} at {corner}")
        group = groups.setdefault((cells[short], kind), {"values": [], "rows": []})
        group["values"] += [(record["where"], record["value"], row_name) for record in found]
        group["rows"].append(row_name)
    if not groups:
        raise RunError(f"{config_path} has no swing, tail or follower row")
    order = list(cells.values())
    for (cell, kind), group in sorted(groups.items(), key=lambda item: (order.index(item[0][0]), QUANTITIES.index(item[0][1]))):
        missed = [row for row in group["rows"] if statuses[row] != "pass"]
        sweep.figures.append((cell, kind, extremes(group["values"], min), extremes(group["values"], max), missed))
    return sweep


def sweep_section(sweep, day, version):
    """The page's sweep section, or a plain statement that no sweep run was read."""
    if sweep is None:
        return [
            "## Corner sweep",
            "",
            "No sweep run was read for this page, so it gives no sweep figures. Run `make sweep` and generate "
            "the page again to add them.",
        ]
    lines = [
        "## Corner sweep",
        "",
        "The corner sweep (`make sweep`) runs the same VCE bench and the swing and current benches at the "
        "corners below, each chosen for the extreme that it reaches. The VCE bench solves -40 °C, 27 °C and "
        "125 °C at 2.375 V and 2.625 V within every corner's models, so corners that share their models give "
        "the same VCE. The figures were read from the sign-off run "
        f"`signoff run {sweep.config} --only spec` of {day} (run folder `{sweep.run}`, verdict {sweep.verdict}, "
        f"spec check {sweep.spec_status}), on the sources of `{version}`, whose files equal those that the run read. "
        "The verdict of a run of one check is PARTIAL at best, and the spec check's status is the sweep's result.",
        "",
        "| Corner | HBT | Resistors | Temperature (°C) | VCC (V) |",
        "|---|---|---|---|---|",
    ]
    for corner in sweep.corners:
        lines.append(f"| {corner.get('name')} | {corner.get('hbt', 'typ')} | {corner.get('res', 'typ')} | "
                     f"{corner.get('temp', '')} | {corner.get('vdd', '')} |")

    # Worst VCE of each cell
    lines += [
        "",
        "### VCE over the sweep",
        "",
        "| Cell | Largest VCE (V) | Device | Corner | At | Least VCE (V) | Device | Corner | At | Rows |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for cell, (high, high_row, high_corners), (low, low_row, low_corners), missed in sweep.vce:
        status = "met" if not missed else "missed: " + ", ".join(missed)
        lines.append(f"| {cell} | {high:.4f} | {high_row.device} | {', '.join(high_corners)} | {high_row.high_where} | "
                     f"{low:.4f} | {low_row.device} | {', '.join(low_corners)} | {low_row.low_where} | {status} |")

    # Extremes of swing and current
    lines += [
        "",
        "### Swing and current over the sweep",
        "",
        "Each figure is the least and the largest over the corners of every row that the sweep holds for it, "
        "both outputs and every input state included.",
        "",
        "| Cell | Figure | Least | Corner | Largest | Corner | Unit | Rows |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for cell, (_, label, unit, places), (low, _, low_corners), (high, _, high_corners), missed in sweep.figures:
        status = "met" if not missed else "missed: " + ", ".join(missed)
        lines.append(f"| {cell} | {label} | {low:.{places}f} | {', '.join(low_corners)} | {high:.{places}f} | "
                     f"{', '.join(high_corners)} | {unit} | {status} |")
    return lines


# Writing the document

def document(verdict, tables, day, version, sweep=None, sweep_day=None):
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

    lines += [""] + sweep_section(sweep, sweep_day, version)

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
    parser.add_argument("--sweep-run", default=str(SWEEP_RUN), help="sweep run folder")
    parser.add_argument("--sweep-config", default=str(SWEEP_CONFIG))
    parser.add_argument("--no-sweep", action="store_true",
                        help="write the page without a sweep run, and say so on it")
    options = parser.parse_args(argv)

    try:
        verdict, tables = collect(options.run, options.config)
        report = Path(options.run) / "report.json"
        day = datetime.date.fromtimestamp(report.stat().st_mtime).isoformat()

        # Read the sweep run unless told to go without one
        sweep = sweep_day = None
        if not options.no_sweep:
            sweep = collect_sweep(options.sweep_run, options.sweep_config)
            sweep_report = Path(options.sweep_run) / "report.json"
            sweep_day = datetime.date.fromtimestamp(sweep_report.stat().st_mtime).isoformat()
        text = document(verdict, tables, day, source_version(), sweep, sweep_day)
    except (RunError, OSError, ValueError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 2
    Path(options.out).write_text(text)
    print(f"headroom: {len(tables)} tables written to {options.out}, "
          + ("without a sweep run" if sweep is None else f"with the sweep run of {sweep_day}"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
