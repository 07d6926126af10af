"""Comparison with the kit's standard cells."""

import argparse
import concurrent.futures
import datetime
import json
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from cmlcells import liberty, toggle
from cmlcells.characterize import workers
from cmlcells.runs import RunError, check_inputs, read_spec_table
from cmlcells.spice import SpiceError, kit_folder, read_subckts

PROJECT = Path(__file__).resolve().parent.parent
COMMAND = "python3 -m cmlcells kit"
RUN = PROJECT / "build" / "signoff" / "cml"
VALUES = RUN / "spec" / "values.csv"
LIMITS = PROJECT / "signoff" / "cml.limits.toml"
WORKDIR = PROJECT / "build" / "kit"
PAGE = PROJECT / "doc" / "kit_comparison.md"
STDCELL = Path("libs.ref/sg13g2_stdcell")
MODELS = Path("libs.tech/ngspice/models")

# Conditions of the comparison, in s and F
SLEW = 20e-12
WIRE_LOAD = 10e-15
OUR_LOAD = 17e-15
RATES = (1e9, 20e9)

# The kit's output must reach these shares of its rail in every judged cycle
LOW_SHARE = 0.10
HIGH_SHARE = 0.90

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)


@dataclass(frozen=True)
class Corner:
    name: str
    models: str
    supply: float
    temperature: float
    kit: str
    kit_library: str
    mos: str
    kit_supply: float
    kit_temperature: float


CORNERS = (
    Corner("tt", "typ", 2.5, 27, "typ", "sg13g2_stdcell_typ_1p20V_25C.lib", "mos_tt", 1.20, 25),
    Corner("ss", "wcs", 2.375, 125, "slow", "sg13g2_stdcell_slow_1p08V_125C.lib", "mos_ss", 1.08, 125),
)


@dataclass(frozen=True)
class Arc:
    label: str
    figure: str
    ours: tuple
    kit: tuple


@dataclass(frozen=True)
class Event:
    """One internal-energy entry of the kit's Liberty, counted weight times a toggle cycle.

    load, in F, reads the table at a load of its own, for an output that the bench leaves open.
    """
    pin: str
    related: str
    when: str
    edge: str
    weight: float
    load: float = None


@dataclass(frozen=True)
class Pair:
    ours: str
    kit: str
    arcs: tuple
    toggle_figure: str
    toggled: str
    output: str
    load_pin: str
    events: tuple
    output_cycles: float
    held: dict = field(default_factory=dict)
    load_held: dict = field(default_factory=dict)
    data: str = None
    activity: str = ""
    # The toggled input starts low and rises a quarter period in, as our flip-flop's CK does
    rising_first: bool = False
    load_state: str = ""


# The latch runs as in our bench: the clock at the toggle rate, D at half of it, so Q
# changes at every opening edge and D changes once a period while the latch is closed.
# A closing edge finds D equal to Q, low in one period of two, which picks the GATE table.
PAIRS = (
    Pair("cml_buf_x1", "sg13g2_buf_1",
         (Arc("A to Y", "buf_delay.a_y_ps", ("Y", ("A",)), ("X", ("A",))),),
         "buf_toggle.fmax_ghz", "A", "X", "A",
         (Event("X", "A", None, "rise", 1), Event("X", "A", None, "fall", 1)), 1.0,
         activity="A toggles, so X rises and falls once a cycle"),
    Pair("cml_latch_x1", "sg13g2_dlhq_1",
         (Arc("D to Q", "latch_delay.d_q_ps", ("Q", ("D",)), ("Q", ("D",))),
          Arc("CK to Q", "latch_delay.ck_q_ps", ("Q", ("CK",)), ("Q", ("GATE",)))),
         "latch_toggle.fmax_ghz", "GATE", "Q", "D",
         (Event("Q", "GATE", None, "rise", 0.5), Event("Q", "GATE", None, "fall", 0.5),
          Event("GATE", None, "(!D * !Q)", "fall", 0.5), Event("GATE", None, None, "fall", 0.5),
          Event("D", None, "(!GATE * !Q)", "rise", 0.5), Event("D", None, "(!GATE * Q)", "fall", 0.5)),
         0.5, load_held={"GATE": True}, data="D",
         activity="GATE runs at the rate and D at half of it, so Q changes at every opening edge, "
                  "the closing edge leaves Q alone and D changes once a cycle while the latch is closed",
         load_state="the latch held transparent"),
    Pair("cml_mux2_x1", "sg13g2_mux2_1",
         (Arc("D to Y", "mux_delay.d_y_ps", ("Y", ("D0", "D1")), ("X", ("A0", "A1"))),
          Arc("S to Y", "mux_delay.s_y_ps", ("Y", ("S",)), ("X", ("S",)))),
         "mux_toggle.fmax_ghz", "S", "X", "A0",
         (Event("X", "S", "(!A0 * A1)", "rise", 1), Event("X", "S", "(!A0 * A1)", "fall", 1)), 1.0,
         held={"A0": False, "A1": True}, load_held={"A1": False, "S": False},
         activity="S toggles with A0 low and A1 high, so X rises and falls once a cycle",
         load_state="the selector's S and A1 held low"),
    # The flip-flop runs as our bench does: CLK rising a quarter period in, D at half the rate and
    # crossing three quarters of a period before each rising edge. Every rising edge switches Q and
    # Q_N, whose tables hold that energy while CLK's hold none, and finds D opposite Q, as does every
    # falling edge. D changes while CLK is high. Q_N is left open, so its tables are read at their
    # least load of 1 fF.
    Pair("cml_dff_x1", "sg13g2_dfrbp_1",
         (Arc("CK to Q", "dff_delay.ck_q_ps", ("Q", ("CK",)), ("Q", ("CLK",))),),
         "dff_toggle.fmax_ghz", "CLK", "Q", "D",
         (Event("Q", "CLK", None, "rise", 0.5), Event("Q", "CLK", None, "fall", 0.5),
          Event("Q_N", "CLK", None, "rise", 0.5, 1e-15), Event("Q_N", "CLK", None, "fall", 0.5, 1e-15),
          Event("CLK", None, "(D * RESET_B * !Q * Q_N)", "rise", 0.5),
          Event("CLK", None, "(!D * RESET_B * Q * !Q_N)", "rise", 0.5),
          Event("CLK", None, "(D * RESET_B * !Q * Q_N)", "fall", 0.5),
          Event("CLK", None, "(!D * RESET_B * Q * !Q_N)", "fall", 0.5),
          Event("D", None, "CLK", "rise", 0.5), Event("D", None, "CLK", "fall", 0.5)),
         0.5, held={"RESET_B": True}, load_held={"CLK": False, "RESET_B": True}, data="D",
         activity="CLK runs at the rate and D at half of it, so Q and Q_N change at every rising edge and D "
                  "changes once a cycle while CLK is high",
         rising_first=True, load_state="the flip-flop's CLK low and RESET_B high"),
)


# Units and tables

@dataclass
class Library:
    path: Path
    group: object
    time: float
    capacitance: float
    leakage: float
    voltage: float

    def cell(self, name):
        found = self.group.get_groups("cell", name)
        if len(found) != 1:
            raise SpiceError(f"{self.path.name} holds {len(found)} cells named {name}, not one")
        return found[0]


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no Liberty file {path}")

    try:
        group = liberty.parse(path.read_text())
    except SpiceError as error:
        raise SpiceError(f"{display(path)}: {error}") from None
    names = ("time_unit", "capacitive_load_unit", "leakage_power_unit", "voltage_unit")
    units = {name: liberty.text(group, name) for name in names}
    for name, value in units.items():
        if value is None:
            raise SpiceError(f"{path.name} gives no {name}")
    return Library(path, group, liberty.unit(group, "time_unit"), liberty.unit(group, "capacitive_load_unit"),
                   liberty.unit(group, "leakage_power_unit"), liberty.unit(group, "voltage_unit"))


def number(group, name, where):
    text = liberty.text(group, name)
    try:
        return float(text)
    except (TypeError, ValueError):
        raise SpiceError(f"{where}: no number for {name}") from None


def segment(points, value, what):
    """Index i of the grid interval that holds value, and the share of the way across it."""
    if len(points) == 1:
        if abs(value - points[0]) > 1e-12 * max(1.0, abs(value)):
            raise SpiceError(f"{what} {value:g} is off the one-point grid {points[0]:g}")
        return 0, 0.0
    if any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise SpiceError(f"the {what} grid does not increase")
    tolerance = 1e-9 * (points[-1] - points[0])
    if value < points[0] - tolerance or value > points[-1] + tolerance:
        raise SpiceError(f"{what} {value:g} lies outside the grid {points[0]:g} to {points[-1]:g}, "
                         f"and tables are not extrapolated")
    index = min(max(sum(point <= value for point in points) - 1, 0), len(points) - 2)
    return index, (value - points[index]) / (points[index + 1] - points[index])


def interpolate(rows, first, second, x, y):
    """Bilinear interpolation in a table whose rows follow first and columns second."""
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise SpiceError(f"a table of {len(rows)} rows does not fit its {len(first)} by {len(second)} grid")
    i, s = segment(first, x, "slew")
    j, t = segment(second, y, "load")
    i_next = min(i + 1, len(first) - 1)
    j_next = min(j + 1, len(second) - 1)
    return ((1 - s) * (1 - t) * rows[i][j] + s * (1 - t) * rows[i_next][j]
            + (1 - s) * t * rows[i][j_next] + s * t * rows[i_next][j_next])


def template(library, table):
    name = table.args[0] if table.args else None
    found = library.group.get_groups("lu_table_template", name) + library.group.get_groups("power_lut_template", name)
    if len(found) != 1:
        raise SpiceError(f"{library.path.name}: {len(found)} templates named {name} for table {table.group_name}")
    return found[0]


def grid(library, table, name):
    """A table's own index, else its template's."""
    items = liberty.text(table, name)
    if items is None:
        items = liberty.text(template(library, table), name)
    if not isinstance(items, list) or len(items) != 1:
        raise SpiceError(f"{library.path.name}: table {table.group_name} has no readable {name}")
    return liberty.numbers(items[0], f"{name} of table {table.group_name} in {library.path.name}")


def lookup(library, table, slew, load=None):
    """Value of a one- or two-dimensional table at slew (s) and load (F), in the table's units.

    A table on Liberty's own scalar template holds one value whatever the slew and load.
    """
    if table.args and table.args[0] == "scalar":
        rows = liberty.values(table)
        if len(rows) != 1 or len(rows[0]) != 1:
            raise SpiceError(f"{library.path.name}: scalar table {table.group_name} holds more than one value")
        return rows[0][0]
    group = template(library, table)
    variables = [liberty.text(group, name) for name in ("variable_1", "variable_2", "variable_3") if name in group]
    if not variables:
        raise SpiceError(f"{library.path.name}: template {group.args[0]} has no variables")
    rows = liberty.values(table)
    x = slew / library.time
    if len(variables) == 1:
        if variables[0] not in SLEW_VARIABLES:
            raise SpiceError(f"{library.path.name}: table {table.group_name} is indexed by {variables[0]}")
        return interpolate([[value] for value in rows[0]], grid(library, table, "index_1"), [0.0], x, 0.0)
    y = load / library.capacitance
    first, second = grid(library, table, "index_1"), grid(library, table, "index_2")
    if variables[0] in SLEW_VARIABLES and variables[1] in LOAD_VARIABLES:
        return interpolate(rows, first, second, x, y)
    if variables[0] in LOAD_VARIABLES and variables[1] in SLEW_VARIABLES:
        return interpolate([list(column) for column in zip(*rows)], second, first, x, y)
    raise SpiceError(f"{library.path.name}: table {table.group_name} is indexed by {', '.join(variables)}")


# Figures from the Liberty files

def pin(library, cell, name):
    found = cell.get_groups("pin", name)
    if len(found) != 1:
        raise SpiceError(f"{library.path.name}: cell {cell.args[0]} has no pin {name}")
    return found[0]


def area(library, cell):
    return number(cell, "area", f"{library.path.name} cell {cell.args[0]}")


def capacitance(library, cell, name):
    return number(pin(library, cell, name), "capacitance",
                  f"{library.path.name} cell {cell.args[0]} pin {name}") * library.capacitance


def delay(library, cell, arc, slew, load):
    """Worst of cell_rise and cell_fall over every timing group of the arc, in s."""
    output, related = arc
    found = []
    for group in pin(library, cell, output).get_groups("timing"):
        if liberty.text(group, "related_pin") not in related:
            continue
        for kind in ("cell_rise", "cell_fall"):
            tables = group.get_groups(kind)
            if len(tables) != 1:
                raise SpiceError(f"{library.path.name}: {cell.args[0]} {'/'.join(related)} to {output} "
                                 f"has {len(tables)} {kind} tables")
            found.append(lookup(library, tables[0], slew, load) * library.time)
    if not found:
        raise SpiceError(f"{library.path.name}: cell {cell.args[0]} has no arc from "
                         f"{' or '.join(related)} to {output}")
    return max(found)


def normal(when):
    return re.sub(r"\s+", "", when) if when else None


def energy(library, cell, event, slew, load):
    """Internal energy of one event, in J; the kit's tables are in its capacitance unit times V squared."""
    groups = []
    for group in pin(library, cell, event.pin).get_groups("internal_power"):
        if liberty.text(group, "related_pin") != event.related:
            continue
        if normal(liberty.text(group, "when")) == normal(event.when):
            groups.append(group)
    if len(groups) != 1:
        raise SpiceError(f"{library.path.name}: cell {cell.args[0]} has {len(groups)} internal_power "
                         f"groups on {event.pin} for {event.related or 'the pin itself'} "
                         f"when {event.when or 'unconditional'}, not one")
    tables = groups[0].get_groups(f"{event.edge}_power")
    if len(tables) != 1:
        raise SpiceError(f"{library.path.name}: {cell.args[0]} {event.pin} has no {event.edge}_power")
    return lookup(library, tables[0], slew, load if event.load is None else event.load) \
        * library.capacitance * library.voltage ** 2


def kit_power(library, cell, pair, supply, load, rate):
    """Leakage, internal energy and C V^2 f of the load at a toggle rate, in W."""
    leakage = number(cell, "cell_leakage_power", f"{library.path.name} cell {pair.kit}") * library.leakage
    internal = sum(event.weight * energy(library, cell, event, SLEW, load) for event in pair.events)
    switching = pair.output_cycles * load * supply ** 2
    return leakage + rate * (internal + switching)


def our_power(library, cell):
    """Static power of a current-mode cell, in W; an internal_power table would break the premise."""
    for group in cell.get_groups("pin"):
        if group.get_groups("internal_power"):
            raise SpiceError(f"{library.path.name}: {cell.args[0]} pin {group.args[0]} has "
                             f"internal_power, but the comparison counts static power only")
    return number(cell, "cell_leakage_power", f"{library.path.name} cell {cell.args[0]}") * library.leakage


def check_corner(library, corner):
    """The kit file must be the corner it is named for."""
    supply = number(library.group, "nom_voltage", library.path.name) * library.voltage
    temperature = number(library.group, "nom_temperature", library.path.name)
    if abs(supply - corner.kit_supply) > 1e-6 or abs(temperature - corner.kit_temperature) > 1e-6:
        raise SpiceError(f"{library.path.name} is at {supply:g} V and {temperature:g} C, "
                         f"not {corner.kit_supply:g} V and {corner.kit_temperature:g} C")


# Our figures from the sign-off run

@dataclass
class Figure:
    value: float
    source: str
    repeated: str = ""


def spec_rows(limits=LIMITS):
    """Map each spec figure to its row name."""
    try:
        with open(limits, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read {limits}: {error}") from None
    return {row["figure"]: row["name"] for row in data.get("spec", []) if "figure" in row and "name" in row}


def read_values(paths, limits=LIMITS):
    """Read every values.csv; return {(figure, corner): Figure}."""
    rows = spec_rows(limits)
    names = {name: figure for figure, name in rows.items()}
    found = {}
    for path in map(Path, paths):
        try:
            records = read_spec_table(path)
        except RunError as error:
            raise SpiceError(str(error).replace(str(path), display(path))) from None
        for record in records:
            figure = names.get(record["row"])
            if figure is None:
                continue
            if record["netlist"] != "layout":
                raise SpiceError(f"{display(path)} line {record['line']}: {record['row']} was simulated on the "
                                 f"{record['netlist']} netlist, not the extracted one")
            key = (figure, record["where"])
            if key in found:
                # A DC row holds a value for each output; only a figure that the page reads must be single
                found[key] = Figure(None, f"{found[key].source} and {display(path)}", record["row"])
                continue
            found[key] = Figure(record["value"], display(path))
    return found


def our_figure(values, figure, corner, limits=LIMITS):
    item = values.get((figure, corner))
    if item is None:
        row = spec_rows(limits).get(figure, figure)
        tables = ", ".join(sorted({value.source for value in values.values()})) or "the spec table"
        raise SpiceError(f"{tables} holds no {row} at {corner} (figure {figure}): the sign-off run has not "
                         f"filled it yet")
    if item.value is None:
        raise SpiceError(f"{item.repeated} at {corner} is given more than once, in {item.source}")
    return item


def display(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(PROJECT))
    except ValueError:
        return str(path)


def describe_run(paths):
    """One sentence on each spec table: its sign-off report, or a dev run."""
    sentences = []
    for path in map(Path, paths):
        report = path.parent.parent / "report.json"
        if report.is_file():
            content = json.loads(report.read_text())
            day = datetime.date.fromtimestamp(report.stat().st_mtime).isoformat()
            sentences.append(f"`{display(path)}` was written by the sign-off run of {day} "
                             f"(report `{display(report)}`, verdict {content.get('verdict', 'not given')}).")
        else:
            sentences.append(f"`{display(path)}` was written by a development run of `signoff sim`, "
                             f"not by the sign-off run.")
    return sentences


def check_report(paths):
    """Fail when the sign-off run has not finished, or a file that it read has changed since."""
    for path in map(Path, paths):
        report = path.parent.parent / "report.json"
        if not report.is_file():
            if path.resolve().parent.parent == RUN.resolve():
                raise SpiceError(f"no {display(report)}: the sign-off run has not finished")
            continue
        try:
            check_inputs(json.loads(report.read_text()).get("inputs"))
        except RunError as error:
            raise SpiceError(f"{error} (report {display(report)})") from None


# Kit toggle bench

def kit_function(text):
    """Liberty function of the kit in the &, | and ! of the cell table."""
    return text.replace("*", "&").replace("+", "|")


class KitBench(toggle.Bench):
    """Run and judge one kit cell, the steps of a search in one ngspice process."""

    def __init__(self, pair, corner, library, workdir, load=WIRE_LOAD, out=sys.stdout):
        self.pair, self.corner, self.library = pair, corner, library
        self.workdir = Path(workdir)
        self.wire = load
        self.out = out
        self.title = f"{pair.kit} {corner.kit} "
        self.temperature = corner.kit_temperature
        self.outputs = [pair.output.lower()]
        kit = kit_folder()
        self.netlist = kit / STDCELL / "spice" / "sg13g2_stdcell.spice"
        self.models = kit / MODELS / "cornerMOSlv.lib"
        for path in (self.netlist, self.models):
            if not path.is_file():
                raise SpiceError(f"no kit file {path}")

        # Read the ports from the kit netlist and the function from its Liberty
        subckt = read_subckts(self.netlist.read_text()).get(pair.kit)
        if subckt is None:
            raise SpiceError(f"no .subckt {pair.kit} in {self.netlist}")
        self.ports = [port.lower() for port in subckt.ports]
        cell = library.cell(pair.kit)
        pins = {str(group.args[0]).lower() for group in cell.get_groups("pin")}
        if set(self.ports) != pins | {"vdd", "vss"}:
            raise SpiceError(f".subckt {pair.kit} has ports {' '.join(self.ports)}, its Liberty cell the "
                             f"pins {' '.join(sorted(pins))}")
        function = liberty.text(pin(library, cell, pair.output), "function")
        if not function:
            raise SpiceError(f"{library.path.name}: {pair.kit} {pair.output} has no function")
        self.entry = {"liberty": {pair.output: kit_function(function)}}

        # The kit cells are single-ended, so the complement names only fill the plan's pairs
        self.plan = toggle.Plan((pair.toggled, pair.toggled + "_N"), (pair.output, pair.output + "_N"),
                                pair.kit, (pair.load_pin,), held=dict(pair.held),
                                data=(pair.data, pair.data + "_N") if pair.data else None)

    def deck(self, schedule):
        supply = self.corner.kit_supply
        lines = [
            f"Kit toggle bench {self.pair.kit}, {self.corner.kit} corner",
            f".lib {self.models} {self.corner.mos}",
            f".include {self.netlist}",
            f".temp {self.corner.kit_temperature:g}",
            ".param " + " ".join(f"{name}={toggle.number(value)}"
                                 for name, value in toggle.parameters(schedule).items()),
            f"vvdd vdd 0 {supply:g}",
            "vvss vss 0 0",
        ]

        # Drive the toggled input, the latch's data and the held inputs
        half = supply / 2
        drives = [(self.pair.toggled, "toggle_frequency", not self.pair.data)]
        if self.pair.data:
            drives.append((self.pair.data, "data_frequency", True))
        for name, frequency, frozen in drives:
            sign = "-" if self.pair.rising_first and name == self.pair.toggled else "+"
            lines.append(f"bin_{name.lower()} {name.lower()} vss V = {half:g} {sign} "
                         f"{half:g}*cos({toggle.sine_argument(frequency, frozen)})")
        for name, high in self.pair.held.items():
            lines.append(f"vin_{name.lower()} {name.lower()} vss {supply if high else 0:g}")
        lines.append("xdut " + " ".join(self.ports) + f" {self.pair.kit}")

        # Load the output with one input of the same cell and the wire
        output = self.pair.output.lower()
        nets = []
        for port in self.ports:
            if port in ("vdd", "vss"):
                nets.append(port)
            elif port == self.pair.load_pin.lower():
                nets.append(output)
            else:
                nets.append(f"load_{port}")
                held = {name.lower(): value for name, value in self.pair.load_held.items()}
                if port in held:
                    lines.append(f"vload_{port} load_{port} vss {supply if held[port] else 0:g}")
        lines.append("xload " + " ".join(nets) + f" {self.pair.kit}")
        lines.append(f"cwire {output} vss {self.wire:g}")
        return "\n".join(lines + toggle.CONTROL)

    def folder(self, label=""):
        return self.workdir / f"{self.pair.kit}_{self.corner.kit}" / label

    def schedule(self, frequency):
        return toggle.plan_run(self.pair.kit, self.plan, self.entry, frequency)

    def judge(self, samples, schedule):
        return judge(samples, schedule, self.pair.output, self.corner.kit_supply)


def rail_transitions(samples, low, high):
    """List (time, rising) where the output reaches the far mark from the other one."""
    found = []
    state = None
    previous = None
    for when, value in samples:
        if state is not True and value >= high or state is not False and value <= low:
            rising = value >= high
            if state is not None:
                mark = high if rising else low
                earlier, before = previous
                found.append((earlier + (mark - before) / (value - before) * (when - earlier), rising))
            state = rising
        previous = (when, value)
    return found


def judge(samples, schedule, name, supply):
    """Judge one run: every judged cycle from 10 % to 90 % of the rail, then the sequence."""
    result = toggle.Result(schedule.frequency, False, swing_pin=name)
    low, high = LOW_SHARE * supply, HIGH_SHARE * supply

    # Check the reach of every judged cycle
    for index in range(toggle.JUDGED_CYCLES):
        start = schedule.settle + index * schedule.cycle
        window = [value for when, value in samples if start <= when <= start + schedule.cycle]
        if len(window) < toggle.STEPS_PER_PERIOD // 2:
            raise SpiceError(f"judged cycle {index} holds {len(window)} samples")
        swing = max(window) - min(window)
        if result.swing is None or swing < result.swing:
            result.swing = swing
        if min(window) > low or max(window) < high:
            result.reason = (f"cycle {index} spans {min(window):.3f} V to {max(window):.3f} V, "
                             f"not {low:.3f} V to {high:.3f} V")
            return result

    # Check the final state, then date the transitions from the last one
    expected = [change for change in schedule.changes if change[0] >= schedule.settle]
    if not expected:
        raise SpiceError("no output change falls into the judged cycles")
    end = samples[-1][1]
    if (end >= high) != schedule.final or low < end < high:
        result.reason = f"ends at {end:.3f} V, the function gives {name}={int(schedule.final)}"
        return result
    found = rail_transitions(samples, low, high)
    return toggle.judge_sequence(result, found, expected, schedule, "transition")


@dataclass
class Toggle:
    kit: str
    corner: str
    passed: float
    failed: float
    steps: int
    seconds: float
    folder: str
    points: list


def search_kit(pair, corner, workdir, load=WIRE_LOAD, out=sys.stdout):
    """Bisect one kit cell at one corner with our search."""
    library = read_library(kit_folder() / STDCELL / "lib" / corner.kit_library)
    bench = KitBench(pair, corner, library, workdir, load=load, out=out)
    started = time.monotonic()
    try:
        with bench.passes("step") as passes:
            found = toggle.search(passes)
    except toggle.Undecided as error:
        raise SpiceError(f"{pair.kit} at {corner.kit}: {error}") from None
    return Toggle(pair.kit, corner.kit, found.passed, found.failed, found.steps,
                  time.monotonic() - started, display(bench.folder()), found.points)


def search_job(arguments):
    kit, corner_name, workdir = arguments
    pair = next(item for item in PAIRS if item.kit == kit)
    corner = next(item for item in CORNERS if item.name == corner_name)
    return search_kit(pair, corner, workdir)


def search_all(workdir, jobs):
    work = [(pair.kit, corner.name, str(workdir)) for pair in PAIRS for corner in CORNERS]
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(search_job, work))
    return {(item.kit, item.corner): item for item in results}


# Page

@dataclass
class Side:
    """The figures of one pair at one corner, ours first in each tuple."""
    area: tuple
    delays: list
    liberty_delays: list
    load: tuple
    power: list
    rate: Figure


def collect(values, our_libraries, kit_libraries, limits=LIMITS):
    """Gather every figure that needs no simulation, failing on the first that is missing."""
    table = {}
    for pair in PAIRS:
        for corner in CORNERS:
            ours, kit = our_libraries[corner.name], kit_libraries[corner.name]
            our_cell, kit_cell = ours.cell(pair.ours), kit.cell(pair.kit)
            kit_load = capacitance(kit, kit_cell, pair.load_pin) + WIRE_LOAD
            table[(pair.ours, corner.name)] = Side(
                (area(ours, our_cell), area(kit, kit_cell)),
                [our_figure(values, arc.figure, corner.name, limits) for arc in pair.arcs],
                [(delay(ours, our_cell, arc.ours, SLEW, OUR_LOAD), delay(kit, kit_cell, arc.kit, SLEW, kit_load))
                 for arc in pair.arcs],
                (OUR_LOAD, kit_load),
                [(our_power(ours, our_cell), kit_power(kit, kit_cell, pair, corner.kit_supply, kit_load, rate))
                 for rate in RATES],
                our_figure(values, pair.toggle_figure, corner.name, limits),
            )
    return table


def fixed(value, digits):
    return f"{value:.{digits}f}"


def sources(figures):
    return " and ".join(f"`{name}`" for name in dict.fromkeys(figure.source for figure in figures))


def document(table, value_paths, our_libraries, kit_libraries, toggles):
    lines = [
        "# Comparison with the kit's standard cells",
        "",
        f"This page is generated by `{COMMAND}` from the sign-off run's spec table, our Liberty files, the "
        "kit's Liberty files and the kit toggle benches under `build/kit/`. Do not edit it. Run the command "
        "again after a sign-off run.",
        "",
        "Each central cell of the library is set beside the kit's CMOS cell of the same function: "
        f"{word_list([f'{pair.ours} beside {pair.kit}' for pair in PAIRS])}. Our "
        "cells are differential and run from 2.5 V with a constant supply current, and the kit's are "
        "single-ended, swing from rail to rail and draw little current except when they switch. Each of our "
        "CI corners is set against the kit's nearest characterised corner.",
        "",
        "| Our corner | Our models | Our VCC | Our temperature | Kit corner | Kit Liberty file | Kit MOS models "
        "| Kit VDD | Kit temperature |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        lines.append(f"| {corner.name} | HBT and resistors {corner.models} | {corner.supply:g} V | "
                     f"{corner.temperature:g} °C | {corner.kit} | `{corner.kit_library}` | {corner.mos} | "
                     f"{corner.kit_supply:.2f} V | {corner.kit_temperature:g} °C |")

    lines += ["", "## Sources", ""]
    lines += [f"Our delays and maximum toggle rates are the spec-row figures of the spec table. "
              + " ".join(describe_run(value_paths))]
    lines += ["",
              f"Our areas, Liberty delays and power come from `{display(our_libraries['tt'].path)}` and "
              f"`{display(our_libraries['ss'].path)}`, written by `python3 -m cmlcells characterize`. The "
              f"kit's come from `{kit_libraries['tt'].path.name}` and `{kit_libraries['ss'].path.name}` in "
              f"`$PDK_ROOT/ihp-sg13g2/{STDCELL}/lib/`. The kit's maximum toggle rates come from the runs "
              f"in `build/kit/`, one folder a cell and corner."]

    for pair in PAIRS:
        lines += ["", f"## {pair.ours} and {pair.kit}", "",
                  f"| Figure | {pair.ours} tt | {pair.kit} typ | {pair.ours} ss | {pair.kit} slow | Source |",
                  "|---|---|---|---|---|---|"]
        sides = [table[(pair.ours, corner.name)] for corner in CORNERS]
        libraries = ", ".join(f"`{display(our_libraries[corner.name].path)}`" for corner in CORNERS) + ", " + \
            ", ".join(f"`{kit_libraries[corner.name].path.name}`" for corner in CORNERS)

        def row(label, pairs, source):
            cells = " | ".join(f"{ours} | {kit}" for ours, kit in pairs)
            lines.append(f"| {label} | {cells} | {source} |")

        row("Area (µm²)", [(fixed(side.area[0], 2), fixed(side.area[1], 2)) for side in sides], libraries)
        row("Load of the Liberty delays and kit power (fF)",
            [(fixed(side.load[0] * 1e15, 2), fixed(side.load[1] * 1e15, 2)) for side in sides],
            f"our Liberty grid point, `{pair.load_pin}` capacitance of {pair.kit} plus 10 fF")
        for index, arc in enumerate(pair.arcs):
            row(f"{arc.label} delay, sign-off bench (ps)",
                [(fixed(side.delays[index].value, 2), "no bench") for side in sides],
                f"`{arc.figure}` in {sources(side.delays[index] for side in sides)}")
            row(f"{arc.label} delay, Liberty at 20 ps (ps)",
                [(fixed(side.liberty_delays[index][0] * 1e12, 2), fixed(side.liberty_delays[index][1] * 1e12, 2))
                 for side in sides], libraries)
        for index, rate in enumerate(RATES):
            kit_marks = []
            for side, corner in zip(sides, CORNERS):
                text = fixed(side.power[index][1] * 1e6, 2)
                if rate > toggles[(pair.kit, corner.kit)].passed:
                    text += " (above its maximum rate)"
                kit_marks.append(text)
            row(f"Power at {rate / 1e9:g} GHz (µW)",
                [(fixed(side.power[index][0] * 1e6, 1), mark) for side, mark in zip(sides, kit_marks)],
                libraries)
        row(f"Maximum {'clock' if pair.data else 'toggle'} rate (GHz)",
            [(fixed(side.rate.value, 2), fixed(toggles[(pair.kit, corner.kit)].passed / 1e9, 2))
             for side, corner in zip(sides, CORNERS)],
            f"`{pair.toggle_figure}` in {sources(side.rate for side in sides)}, "
            f"`{toggles[(pair.kit, CORNERS[0].kit)].folder}` and `{toggles[(pair.kit, CORNERS[1].kit)].folder}`")

    lines += [
        "",
        "## Delay",
        "",
        "The sign-off bench figure is the larger of the rising and falling 50 % to 50 % delays of the true "
        "output, with the output loaded by one cml_buf_x1 input and 10 fF and an input slew of 20 ps. The "
        "Liberty figures are the larger of cell_rise and cell_fall over every timing group of the arc, at an "
        "input slew of 20 ps. Our Liberty is read at its grid point of 17 fF, about one cml_buf_x1 input and "
        "10 fF. The kit's Liberty is read at the input capacitance of the loading pin of the same kit cell "
        f"({', '.join(f'{pair.load_pin} of {pair.kit}' for pair in PAIRS)}) plus 10 fF.",
        "",
        "The kit's tables are interpolated bilinearly in input slew and load between the four surrounding "
        "grid points of each table's own index, the way a timing tool reads them, and a point outside a grid "
        "is refused rather than extrapolated. At 20 ps the slew lies just above the kit's first grid point of "
        "18.6 ps.",
        "",
        "## Power",
        "",
        "Our cells draw their tail and follower currents at every rate, so their power is the "
        "cell_leakage_power of our Liberty, which has no internal_power table. The bias mirror's share is "
        "left out, because one mirror feeds up to 32 tails.",
        "",
        "The kit's power at a toggle rate f is its cell_leakage_power, plus f times the internal energy of one "
        "toggle cycle, plus f times C V² of the load for each full output cycle. The internal energy is read "
        "from the internal_power tables at 20 ps and the stated load, in picojoules (the library's picofarad "
        "times volt squared). An edge that switches the output counts the output pin's table of that arc, and "
        "an input edge that leaves the output alone counts the input pin's table whose condition holds, else "
        "its unconditional one. The counted activity is:",
        "",
        "| Kit cell | Activity at toggle rate f | Output cycles a toggle cycle |",
        "|---|---|---|",
    ]
    for pair in PAIRS:
        lines.append(f"| {pair.kit} | {pair.activity} | {pair.output_cycles:g} |")
    lines += [
        "",
        "A rate marked as above the kit cell's maximum toggle rate is one at which the cell no longer swings "
        "rail to rail, so the Liberty figure is no longer a power the cell could deliver.",
        "",
        "## Maximum toggle rate",
        "",
        "Our rate comes from the toggle bench of the sign-off run, on the extracted netlist. The kit's comes "
        "from the kit's transistor netlist `sg13g2_stdcell.spice` with the kit's low-voltage MOS models, at "
        "the kit corner's supply and temperature. The toggled input is a sine from rail to rail, the output "
        "is loaded by one more instance of the same kit cell on its loading pin "
        f"({', '.join(pair.load_state for pair in PAIRS if pair.load_state)}) and 10 fF, and D of the "
        "latch and of the flip-flop runs at half the clock rate, as in our benches. The flip-flop's CLK rises a "
        "quarter period in, as our flip-flop's CK does. A run passes when the output reaches 10 % and 90 % of the rail in every judged cycle and its "
        "transitions follow the cell's function in number, direction and spacing. The search is our own "
        "bisection in log f between 1 GHz and 200 GHz, with both ends run first and 12 simulations in all, "
        "and the runs last as long as ours. For the latches and flip-flops the rate is that of the clock.",
        "",
        "| Kit cell | Kit corner | Highest pass (GHz) | Lowest fail (GHz) | Simulations | Run folder |",
        "|---|---|---|---|---|---|",
    ]
    for pair in PAIRS:
        for corner in CORNERS:
            item = toggles[(pair.kit, corner.kit)]
            lines.append(f"| {pair.kit} | {corner.kit} | {item.passed / 1e9:.3f} | {item.failed / 1e9:.3f} | "
                         f"{item.steps} | `{item.folder}` |")
    return "\n".join(lines) + "\n"


def word_list(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


# Command line

def load_libraries(our_folder):
    ours = {corner.name: read_library(Path(our_folder) / f"cml_{corner.name}.lib") for corner in CORNERS}
    kit = {}
    for corner in CORNERS:
        kit[corner.name] = read_library(kit_folder() / STDCELL / "lib" / corner.kit_library)
        check_corner(kit[corner.name], corner)
    return ours, kit


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=COMMAND,
        description="Write doc/kit_comparison.md: the central cells beside their kit counterparts.",
    )
    parser.add_argument("--values", action="append", default=[],
                        help=f"spec table, repeatable (default: {display(VALUES)})")
    parser.add_argument("--lib", default=str(PROJECT / "build" / "lib"), help="folder of our Liberty files")
    parser.add_argument("--workdir", default=str(WORKDIR), help="folder of the kit toggle runs")
    parser.add_argument("--out", default=str(PAGE))
    parser.add_argument("--jobs", type=int, default=workers())
    options = parser.parse_args(argv)

    try:
        # Read every figure that needs no simulation first, so that a missing one stops the run early
        value_paths = options.values or [VALUES]
        values = read_values(value_paths)
        ours, kit = load_libraries(options.lib)
        check_report(value_paths)
        table = collect(values, ours, kit)
        print(f"kit: our figures read from {', '.join(display(path) for path in value_paths)}", flush=True)

        # Search the kit cells
        started = time.monotonic()
        worker_count = max(1, min(options.jobs, len(PAIRS) * len(CORNERS)))
        toggles = search_all(options.workdir, worker_count)
        for item in toggles.values():
            print(f"kit: {item.kit} {item.corner} toggles up to {item.passed / 1e9:.3f} GHz, "
                  f"{item.steps} simulations in {item.seconds:.1f} s", flush=True)
        print(f"kit: searches took {time.monotonic() - started:.1f} s on {worker_count} workers", flush=True)

        text = document(table, value_paths, ours, kit, toggles)
    except (SpiceError, OSError, ValueError) as error:
        print(f"kit: {error}", file=sys.stderr)
        return 2
    Path(options.out).write_text(text)
    print(f"kit: written {display(options.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
