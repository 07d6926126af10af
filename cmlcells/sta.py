"""Static timing of the routed block with the kit's Liberty."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cmlcells import liberty
from cmlcells.spice import SpiceError, kit_folder

PROJECT = Path(__file__).resolve().parent.parent
SCRIPT = PROJECT / "doc" / "sta.tcl"
LOG = PROJECT / "build" / "sta" / "sta.log"
BUILT = PROJECT / "build" / "lib"
LIBERTY = BUILT / "cml_tt.lib"
KIT_LIBRARY = Path("libs.ref") / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
TIMEOUT_SECONDS = 600

# Units that report_units prints, with the Liberty attribute and SI base of each
UNITS = {
    "time": ("time_unit", "s"),
    "capacitance": ("capacitive_load_unit", "f"),
    "resistance": ("pulling_resistance_unit", "ohm"),
    "voltage": ("voltage_unit", "v"),
    "current": ("current_unit", "a"),
    "power": ("leakage_power_unit", "w"),
}
# Limit reports and the unit of their figures
LIMITS = {"max slew": "time", "max capacitance": "capacitance"}
PATHS = ("min", "max")

UNIT_LINE = re.compile(r"^ (\w+) (\S+)$")
LIMIT_ROW = re.compile(r"^(\S+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
PATH_TYPE = re.compile(r"^Path Type: (\w+)$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")
TROUBLE = re.compile(r"warning|error", re.IGNORECASE)


class StaError(Exception):
    pass


@dataclass
class Report:
    units: dict = field(default_factory=dict)
    limits: dict = field(default_factory=dict)
    slacks: dict = field(default_factory=dict)
    troubles: list = field(default_factory=list)


# Log reading

def read_limits(lines, start, section):
    """Rows (pin, limit, value, slack, violated) of one report_check_types section."""
    rows = []
    index = start + 1
    while index < len(lines) and not lines[index].strip():
        index += 1
    if index + 1 >= len(lines) or not lines[index].startswith("Pin") or not set(lines[index + 1]) <= {"-"}:
        raise StaError(f"the {section} report has no table head")
    for line in lines[index + 2:]:
        if not line.strip():
            if rows:
                break
            continue
        match = LIMIT_ROW.match(line.strip())
        if not match:
            raise StaError(f"cannot read the {section} row {line.strip()!r}")
        pin, limit, value, slack, tag = match.groups()
        rows.append((pin, float(limit), float(value), float(slack), tag == "VIOLATED"))
    if not rows:
        raise StaError(f"the {section} report has no row")
    return rows


def read_log(text):
    """Units, limit rows, path slacks and every warning or error line of an OpenROAD log."""
    report = Report()
    lines = text.splitlines()
    kind = None
    for index, line in enumerate(lines):
        if TROUBLE.search(line):
            report.troubles.append(line.strip())
        unit = UNIT_LINE.match(line)
        if unit and unit.group(1) in UNITS:
            name, value = unit.groups()
            base = UNITS[name][1]
            scale = liberty.scale(value, base)
            if scale is None:
                raise StaError(f"cannot read the {name} unit {value!r}")
            report.units[name] = (value, scale)
        if line.strip() in LIMITS:
            report.limits[line.strip()] = read_limits(lines, index, line.strip())
        path = PATH_TYPE.match(line.strip())
        if path:
            kind = path.group(1)
        slack = SLACK.match(line)
        if slack:
            if kind not in PATHS:
                raise StaError(f"a slack line follows no min or max path: {line.strip()!r}")
            report.slacks.setdefault(kind, []).append(float(slack.group(1)))
            kind = None
    return report


# Judgement

def kit_units(path=None):
    """Each unit of the kit's typical Liberty file in SI, by its report_units name."""
    path = Path(path) if path else kit_folder() / KIT_LIBRARY
    try:
        library = liberty.parse(path.read_text())
    except OSError:
        raise SpiceError(f"no kit Liberty file {path}") from None
    return {name: liberty.unit(library, attribute) for name, (attribute, _) in UNITS.items()}


def library_problems(path, kit):
    """Every unit of a Liberty file that differs from the kit's."""
    try:
        library = liberty.parse(Path(path).read_text())
    except OSError:
        return [f"no Liberty file {path}"]
    except SpiceError as error:
        return [f"{path}: {error}"]
    problems = []
    for name, (attribute, _) in UNITS.items():
        try:
            value = liberty.unit(library, attribute)
        except SpiceError as error:
            problems.append(f"{Path(path).name}: {error}")
            continue
        if not close(value, kit[name]):
            problems.append(f"{Path(path).name} gives {attribute} {value:g} in SI, the kit's is {kit[name]:g}")
    return problems


def close(first, second):
    return abs(first - second) <= 1e-9 * max(abs(first), abs(second))


def judge(report, kit):
    """Every problem of a run: warnings, command units other than the kit's, limits passed, paths not reported."""
    problems = [f"the log says: {line}" for line in report.troubles]
    for name, scale in kit.items():
        if name not in report.units:
            problems.append(f"report_units gives no {name} unit")
        elif not close(report.units[name][1], scale):
            problems.append(f"commands take {name} in {report.units[name][0]}, where the kit's Liberty uses "
                            f"{scale:g} in SI: a Liberty file in other units was read first")
    for section in LIMITS:
        if section not in report.limits:
            problems.append(f"no {section} check was reported, so some pin lacks its limit")
            continue
        unit = report.units.get(LIMITS[section], ("command units",))[0]
        for pin, limit, value, slack, violated in report.limits[section]:
            if violated or slack < 0:
                problems.append(f"{pin} is past its {section.replace(' ', '_')}: {value:.4f} against {limit:.4f} "
                                f"(in {unit})")
    for kind in PATHS:
        if not report.slacks.get(kind):
            problems.append(f"no {kind} path was reported")
    return problems


def worst(rows):
    """The row of least slack."""
    return min(rows, key=lambda row: row[3])


# Run

def run(script=SCRIPT, log=LOG, library=LIBERTY, cwd=PROJECT):
    command = ["openroad", "-exit", "-no_init", "-threads", "1", str(script)]
    print(f"sta: running {' '.join(command)} on {library}", flush=True)
    if not Path(script).is_file():
        raise SpiceError(f"no script {script}")
    if not Path(library).is_file():
        raise SpiceError(f"no Liberty file {library}; run make lib")
    environment = dict(os.environ, CML_LIBERTY=str(library))
    try:
        completed = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_SECONDS,
                                   env=environment)
    except FileNotFoundError:
        raise SpiceError("no openroad on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"openroad ran past {TIMEOUT_SECONDS} s") from None
    text = completed.stdout + completed.stderr
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    Path(log).write_text(text)
    if completed.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise SpiceError(f"openroad exited with {completed.returncode}, see {log}:\n{tail}")
    return text


def check(script=SCRIPT, log=LOG, library=LIBERTY, others=(), cwd=PROJECT):
    """Problems of one run of the script on a Liberty file, and of the units of it and the others."""
    kit = kit_units()
    problems = []
    for path in dict.fromkeys([Path(library), *map(Path, others)]):
        problems += library_problems(path, kit)
    try:
        report = read_log(run(script, log, library, cwd))
    except (SpiceError, StaError) as error:
        return problems + [str(error)], None
    return problems + judge(report, kit), report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cmlcells sta",
                                     description="Time the routed block with the kit's Liberty read first, and fail "
                                                 "on any warning, unit other than the kit's or load past its limit.")
    parser.add_argument("--script", default=str(SCRIPT), help="OpenROAD script (default: doc/sta.tcl)")
    parser.add_argument("--log", default=str(LOG), help="log file (default: build/sta/sta.log)")
    parser.add_argument("--lib", default=str(LIBERTY), help="our Liberty file (default: build/lib/cml_tt.lib)")
    parser.add_argument("--others", nargs="*", default=sorted(str(path) for path in BUILT.glob("*.lib")),
                        help="more Liberty files whose units must be the kit's (default: build/lib/*.lib)")
    options = parser.parse_args(argv)
    try:
        problems, report = check(options.script, options.log, options.lib, options.others)
    except SpiceError as error:
        print(f"sta: {error}", file=sys.stderr)
        return 1

    # Print the figures, then the verdict
    if report:
        print("sta: units " + ", ".join(f"{name} {value}" for name, (value, _) in report.units.items()))
        for section, rows in report.limits.items():
            pin, limit, value, slack, _ = worst(rows)
            print(f"sta: {section}: worst {pin} {value:.4f} against {limit:.4f}, slack {slack:+.4f}")
        for kind, slacks in report.slacks.items():
            print(f"sta: worst {kind} path slack {min(slacks):+.4f} ns")
    for problem in problems:
        print(f"sta: {problem}", file=sys.stderr)
    print(f"sta: {'FAIL' if problems else 'pass'}, log in {options.log}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
