"""Liberty characterisation on the extracted netlists."""

import argparse
import itertools
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from cmlcells import config, liberty, table
from cmlcells.spice import Session, SpiceError, bisect, kit_folder, read_wrdata, run_ngspice

PROJECT = Path(__file__).resolve().parent.parent
CONFIG = PROJECT / "signoff" / "cml.toml"
EXTRACTED = PROJECT / "build" / "extracted"
LEF = PROJECT / "build" / "lef"
MIRROR = "cml_bias"

# Table grid, in ps and fF
SLEWS_PS = (10.0, 20.0, 40.0)
LOADS_FF = (5.0, 17.0, 40.0)
CONSTRAINT_SLEWS_PS = (10.0, 40.0)

# Thresholds as shares of each pin's own settled levels
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8

# Run timing in ps
SETTLE_PS = 300.0
WINDOW_PS = 500.0
STEP_PS = 1.0
# The npn13G2 self-heating remembers for nanoseconds which pair conducted, so a
# CK to Q run walks to its hold state as the sign-off arcs check does: from the
# operating point of the transparent latch, one input vector every HOLD_PS,
# with leading edges of LEAD_SLEW_PS.
HOLD_PS = 2000.0
LEAD_SLEW_PS = 50.0
# Constraint trials start from the operating point, so they need little settling
CLOSING_PS = 300.0
TRIAL_WINDOW_PS = 300.0
TRIAL_STEP_PS = 1.0
# A flip-flop holds no defined state at its operating point, so each of its trials first
# loads a value at LOAD_PS, opens its master at OPEN_PS, sets the data by PRESET_PS and
# judges the edge at CAPTURE_PS
LOAD_PS = 300.0
OPEN_PS = 600.0
PRESET_PS = 750.0
CAPTURE_PS = 900.0

# Constraint search: both ends are tried first, then a fixed number of halvings
SEARCH_RANGE_PS = (-40.0, 40.0)
SEARCH_STEPS = 8

# An output that moves less than this has not switched
SWITCHED_V = 0.1
# The stored pair must be this far apart when a constraint run is judged
DECIDED_V = 0.15
# Share of the swing that an output which should stand may move in a hold trial
STAND_SHARE = 0.5

# Bias pins are read well below the 0.9 GHz corner of the tail filters, which pass their
# capacitor only below it
AC_FREQUENCY = 10e6
OPTIONS = ".options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7"


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    hbt: str
    res: str
    cap: str
    params: dict = field(default_factory=dict)
    lib: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    ports: list
    levels: dict
    fixture: str
    entry: dict
    area: float

    @property
    def pins(self):
        return self.entry.get("pins") or {}

    def pair_of(self, pin):
        for pair in self.entry.get("pairs") or []:
            if pin in pair:
                return pair
        return None

    @property
    def inputs(self):
        """True input pins of the logic pairs, in port order."""
        result = []
        for port in self.ports:
            pair = self.pair_of(port)
            if pair and pair[0] == port and self.pins.get(port, {}).get("direction") == "input":
                result.append(port)
        return result

    @property
    def outputs(self):
        return [port for port in self.ports
                if self.pins.get(port, {}).get("direction") == "output" and self.pair_of(port)]

    @property
    def kind(self):
        functions = self.entry.get("liberty")
        if not functions:
            return "bias"
        if "latch" in functions:
            return "latch"
        if "ff" in functions:
            return "flipflop"
        return "combinational"

    @property
    def clock(self):
        """The latch's enable or the flip-flop's clock, whose edges time the outputs, or None."""
        if self.kind == "latch":
            return latch_pins(self)[0]
        if self.kind == "flipflop":
            return ff_pins(self)[0]
        return None

    @property
    def constrained(self):
        """(data pin, clock pin, rising) of the setup and hold checks, or None.

        A latch closes on the falling edge of its enable, and a flip-flop takes its data
        at the clock edge that clocked_on names.
        """
        if self.kind == "latch":
            enable, data = latch_pins(self)
            return data, enable, False
        if self.kind == "flipflop":
            clock, rising, data = ff_pins(self)
            return (data, clock, rising) if data else None
        return None


# Configuration

def level_value(expression, corner):
    """Evaluate a level with the corner's supply and parameters."""
    return config.level_value(expression, dict(corner.params, vdd=corner.vdd))


def read_corners(config_path=CONFIG):
    """Read the corners of the configuration and its included files."""
    corners = []
    for item in config.load(config_path).get("corner", []):
        name = item.get("name")
        if not name:
            raise SpiceError(f"{config_path}: a corner has no name")
        try:
            corners.append(Corner(name=name, vdd=float(item["vdd"]), temp=float(item["temp"]),
                                  hbt=item["hbt"], res=item["res"], cap=item["cap"],
                                  params=dict(item.get("params", {})), lib=list(item.get("lib", []))))
        except KeyError as error:
            raise SpiceError(f"corner {name} has no {error.args[0]}") from None
    if not corners:
        raise SpiceError(f"{config_path} and its included files give no corner")
    return corners


def lef_area(cell, folder=LEF):
    path = Path(folder) / f"{cell}.lef"
    try:
        text = path.read_text()
    except OSError:
        raise SpiceError(f"no LEF abstract {path}") from None
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) >= 4 and tokens[0] == "SIZE" and tokens[2] == "BY":
            return round(float(tokens[1]) * float(tokens[3].rstrip(";")), 4)
    raise SpiceError(f"{path} has no SIZE line")


def read_cells(config_path=CONFIG, table_path=None, lef_folder=LEF):
    configuration = config.load(config_path)
    entries = table.load(table_path)
    names = configuration.get("library", {}).get("cells")
    if not names:
        raise SpiceError(f"{config_path} lists no cells")
    described = {item.get("name"): item for item in configuration.get("cell", [])}
    cells = []
    for name in names:
        if name not in entries:
            raise SpiceError(f"{name} is not in the cell table")
        if table.is_filler(entries[name]):
            continue
        item = described.get(name, {})
        ports = str(item.get("ports", "")).split() or list(entries[name].get("ports", []))
        if ports != list(entries[name].get("ports", [])):
            raise SpiceError(f"{name}: ports {ports} differ from the cell table's {entries[name].get('ports')}")
        cells.append(Cell(name, ports, dict(item.get("levels", {})), item.get("fixture", ""),
                          entries[name], lef_area(name, lef_folder)))
    if not cells:
        raise SpiceError(f"{config_path} lists fillers only, which have no Liberty cell")
    return cells


# Stimulus

@dataclass
class Mark:
    """An input edge whose outputs are measured."""
    pin: str
    start: float
    ramp: float
    rising: bool
    slew: float
    state: str
    end: float
    stored: bool = None


@dataclass
class Run:
    name: str
    initial: dict
    edges: dict
    load: float
    stop: float
    marks: list = field(default_factory=list)
    judged: tuple = None
    step: float = STEP_PS


def ramp_of(slew):
    return slew / (UPPER - LOWER)


def pin_drive(cell, corner, pin):
    """Return (low, high) of an input pin's drive, or of an output's stated levels."""
    if pin not in cell.levels:
        raise SpiceError(f"{cell.name}: {pin} has no levels in the configuration")
    low, high = (level_value(value, corner) for value in cell.levels[pin])
    if not high > low:
        raise SpiceError(f"{cell.name}: levels of {pin} do not rise ({low} to {high} V)")
    return low, high


def waveforms(cell, corner, run):
    """Piecewise-linear points of every input pin; a complement pin mirrors its partner."""
    points = {}
    for primary in cell.inputs:
        complement = [pin for pin in cell.pair_of(primary) if pin != primary][0]
        for pin, invert in ((primary, False), (complement, True)):
            low, high = pin_drive(cell, corner, pin)
            value = run.initial[primary] != invert
            level = high if value else low
            series = [(0.0, level)]
            for start, new, ramp in sorted(run.edges.get(primary, [])):
                target = high if (new != invert) else low
                series.append((start, level))
                series.append((start + ramp, target))
                level = target
            points[pin] = series
    return points


def pwl_text(series):
    items = []
    for time, volts in series:
        items.append(f"{time * 1e-12:.6e} {volts:.6f}")
    items.append(f"1 {series[-1][1]:.6f}")
    return " ".join(items)


def header(corner):
    models = kit_folder() / "libs.tech" / "ngspice" / "models"
    process = {"typ": "tt", "wcs": "ss", "bcs": "ff"}.get(corner.hbt, "tt")
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".lib {models}/cornerHBT.lib hbt_{corner.hbt}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    lines += [f".param {name}={value:g}" for name, value in corner.params.items()]
    return lines


def netlist_includes(cell, folder=EXTRACTED):
    lines = []
    for name in dict.fromkeys([cell.name, MIRROR]):
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise SpiceError(f"no extracted netlist {path}; run make extract")
        lines.append(f'.include "{path}"')
    return lines


def circuit(cell, corner, folder=EXTRACTED, includes=None):
    """The cell in its fixture, its VCC on a supply of its own so its power can be read.

    includes replaces the lines that include the extracted netlists of the folder.
    """
    nodes = []
    for port in cell.ports:
        nodes.append("vccd" if port == "VCC" else port.lower())
    lines = netlist_includes(cell, folder) if includes is None else list(includes)
    lines.append(f"xdut {' '.join(nodes)} {cell.name}")
    lines.append(f"vvccd vccd 0 {corner.vdd:g}")
    lines.append(f"vvcc vcc 0 {corner.vdd:g}")
    lines.append("vvee vee 0 0")
    lines += [line for line in cell.fixture.splitlines() if line.strip()]
    return lines


def circuit_deck(cell, corner, run, folder=EXTRACTED, models=None, includes=None):
    """The deck up to its control block, with the sources of one run, which run_commands can change.

    models and includes replace the corner's model lines and the extracted netlists, for a bench
    that simulates the sign-off's own.
    """
    lines = [f"* {cell.name} at {corner.name}"] + (header(corner) if models is None else list(models))
    lines += circuit(cell, corner, folder, includes)
    for pin, series in waveforms(cell, corner, run).items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({pwl_text(series)})")
    for pin in cell.outputs:
        lines.append(f"cload_{pin.lower()} {pin.lower()} 0 {run.load:g}f")
    return lines + [OPTIONS, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


def run_commands(cell, corner, run, wave):
    """Set the sources and the load of one run, simulate it and write its waveforms."""
    commands = []
    inputs = waveforms(cell, corner, run)
    for pin, series in inputs.items():
        values = " ".join(f"{time * 1e-12:.6e} {volts:.6f}" for time, volts in series)
        commands.append(f"alter @v{pin.lower()}[pwl] = [ {values} 1 {series[-1][1]:.6f} ]")
    for pin in cell.outputs:
        commands.append(f"alter cload_{pin.lower()} = {run.load * 1e-15:.6e}")
    vectors = [f"v({pin.lower()})" for pin in [*inputs, *cell.outputs]]
    vectors += [f"i(v{pin.lower()})" for pin in inputs] + ["i(vvccd)"]
    return commands + [f"tran {run.step:g}p {run.stop:g}p 0 {run.step:g}p",
                       f"wrdata {wave} {' '.join(vectors)}", "destroy all"]


def transient_deck(cell, corner, runs, folder=EXTRACTED):
    lines = circuit_deck(cell, corner, runs[0], folder)
    for index, run in enumerate(runs):
        lines += run_commands(cell, corner, run, f"run{index}.txt")
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


# Waveform reading

def read_columns(path):
    """The vectors of a wrdata file by name, time in ps."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise SpiceError(f"ngspice wrote no {path}") from None
    try:
        names, rows = read_wrdata(text)
    except SpiceError as error:
        raise SpiceError(f"{path}: {error}") from None
    columns = {name: list(values) for name, values in zip(names, zip(*rows))}
    columns["time"] = [time * 1e12 for time in columns["time"]]
    return columns


def value_at(times, values, moment):
    if moment <= times[0]:
        return values[0]
    for index in range(1, len(times)):
        if times[index] >= moment:
            share = (moment - times[index - 1]) / (times[index] - times[index - 1]) if times[index] > times[index - 1] else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossing(times, values, level, start, rising):
    """First time after start at which the waveform passes level in the given sense."""
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            return max(start, times[index - 1] + share * (times[index] - times[index - 1]))
    return None


def integral(times, values, start, stop, baseline):
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        middle = (left + right) / 2
        total += (value_at(times, values, middle) - baseline) * (right - left)
    return total


@dataclass
class Edge:
    output: str
    input: str
    input_rising: bool
    rising: bool
    slew_in: float
    load: float
    state: str
    delay: float
    transition: float


def check_stored(cell, run, columns, mark):
    """Fail unless the output pair holds the mark's stored value, decided, when its edge starts."""
    true_pin, complement = cell.outputs[0], cell.outputs[1]
    times = columns["time"]
    difference = (value_at(times, columns[f"v({true_pin.lower()})"], mark.start)
                  - value_at(times, columns[f"v({complement.lower()})"], mark.start))
    if abs(difference) < DECIDED_V or (difference > 0) != mark.stored:
        raise SpiceError(f"{cell.name} {run.name}: {true_pin} does not hold {int(mark.stored)} at the "
                         f"{mark.pin} edge at {mark.start:g} ps ({true_pin} - {complement} = {difference:+.3f} V)")


def measure_edges(cell, corner, run, columns):
    """Delay and slew of every output that switched at each marked input edge."""
    times = columns["time"]
    edges = []
    for mark in run.marks:
        if mark.stored is not None:
            check_stored(cell, run, columns, mark)
        low, high = pin_drive(cell, corner, mark.pin)
        input_middle = mark.start + mark.ramp * MIDDLE
        switched = 0
        for output in cell.outputs:
            values = columns[f"v({output.lower()})"]
            before = value_at(times, values, mark.start)
            after = value_at(times, values, mark.end)
            swing = after - before
            if abs(swing) < SWITCHED_V:
                continue
            rising = swing > 0
            cross = crossing(times, values, before + MIDDLE * swing, mark.start, rising)
            lower = crossing(times, values, before + LOWER * swing, mark.start, rising)
            upper = crossing(times, values, before + UPPER * swing, mark.start, rising)
            if None in (cross, lower, upper):
                raise SpiceError(f"{cell.name} {run.name}: {output} never crossed its thresholds")
            edges.append(Edge(output, mark.pin, mark.rising, rising, mark.slew, run.load, mark.state,
                              cross - input_middle, upper - lower))
            switched += 1
        if not switched:
            raise SpiceError(f"{cell.name} {run.name}: no output switched at the {mark.pin} edge at {mark.start:g} ps")
    return edges


def measure_charges(cell, corner, run, columns):
    """Charge over swing of every input pin at each of its edges, in fF."""
    times = columns["time"]
    starts = sorted(start for changes in run.edges.values() for start, _, _ in changes)
    result = {}
    for primary, changes in run.edges.items():
        complement = [pin for pin in cell.pair_of(primary) if pin != primary][0]
        for pin in (primary, complement):
            low, high = pin_drive(cell, corner, pin)
            current = [-value for value in columns[f"i(v{pin.lower()})"]]
            for start, _, _ in sorted(changes):
                # Close the window before any other edge, which moves the pin's base current,
                # and at most WINDOW_PS after its own, because the base current settles for
                # nanoseconds and a longer window would read a larger charge
                later = [moment for moment in starts if moment > start]
                stop = min(later[0] if later else run.stop, start + WINDOW_PS) - 1.0
                settled = value_at(times, current, stop)
                charge = integral(times, current, start, stop, settled)
                result.setdefault(pin, []).append(abs(charge) * 1e3 / (high - low))
    return result


def measure_power(cell, corner, run, columns):
    """Static power of the cell, in uW, just before each marked edge."""
    times = columns["time"]
    readings = []
    for mark in run.marks:
        moment = mark.start - 1.0
        power = -corner.vdd * value_at(times, columns["i(vvccd)"], moment)
        for name in columns:
            if name.startswith("i(v") and name != "i(vvccd)":
                pin = name[3:-1]
                power -= value_at(times, columns[f"v({pin})"], moment) * value_at(times, columns[name], moment)
        readings.append((mark.state, power * 1e6))
    return readings


# Run plans

def state_label(values):
    return " ".join(f"{pin}={int(value)}" for pin, value in values.items())


def side_states(cell, pin):
    others = [other for other in cell.inputs if other != pin]
    for bits in itertools.product((False, True), repeat=len(others)):
        yield dict(zip(others, bits))


def combinational_plan(cell):
    """A deck for each input and each side state that lets it steer an output."""
    from cmlcells.vce import evaluate

    functions = cell.entry["liberty"]
    plans = []
    for pin in cell.inputs:
        for side in side_states(cell, pin):
            steered = [output for output in cell.outputs if output in functions and
                       evaluate(functions[output], dict(side, **{pin: False})) !=
                       evaluate(functions[output], dict(side, **{pin: True}))]
            if not steered:
                continue
            runs = []
            for slew, load in itertools.product(SLEWS_PS, LOADS_FF):
                ramp = ramp_of(slew)
                rise, fall = SETTLE_PS, SETTLE_PS + WINDOW_PS
                state = state_label(side)
                run = Run(f"{pin} {state} slew {slew:g} load {load:g}", dict(side, **{pin: False}),
                          {pin: [(rise, True, ramp), (fall, False, ramp)]}, load, fall + WINDOW_PS)
                run.marks = [Mark(pin, rise, ramp, True, slew, state, fall - 1.0),
                             Mark(pin, fall, ramp, False, slew, state, run.stop - 1.0)]
                runs.append(run)
            plans.append((f"{pin}_{'_'.join(f'{k}{int(v)}' for k, v in side.items()) or 'only'}", runs))
    return plans


def latch_pins(cell):
    functions = cell.entry["liberty"]["latch"]
    return functions["enable"], functions["data_in"]


def ff_pins(cell):
    """Return the flip-flop's clock input, whether its rising edge clocks it, and its data input.

    The data input is the input that next_state names. A next state of the stored value
    alone, such as a divider's IQN, has no data input, and None stands in for it.
    """
    ff = cell.entry["liberty"]["ff"]
    if not isinstance(ff, dict) or not all(isinstance(ff.get(key), str) for key in ("clocked_on", "next_state")):
        raise SpiceError(f"{cell.name}: the ff group needs clocked_on and next_state")
    match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", ff["clocked_on"])
    if not match or match.group(2) not in cell.inputs:
        raise SpiceError(f"{cell.name}: clocked_on {ff['clocked_on']!r} is no clock input of the cell")
    clock = match.group(2)
    named = set(re.findall(r"[A-Za-z_]\w*", ff["next_state"]))
    unknown = named - set(cell.inputs) - {"IQ", "IQN"}
    if unknown:
        raise SpiceError(f"{cell.name}: next_state {ff['next_state']!r} names {', '.join(sorted(unknown))}, "
                         f"which is no input of the cell")
    data = [pin for pin in cell.inputs if pin in named]
    if clock in data or len(data) > 1:
        raise SpiceError(f"{cell.name}: next_state {ff['next_state']!r} must name one data input other than "
                         f"the clock, or none")
    return clock, not match.group(1), data[0] if data else None


def next_state(cell, data_value, stored):
    """The value that the flip-flop takes at its clock edge."""
    from cmlcells.vce import evaluate

    clock, _, data = ff_pins(cell)
    levels = {"IQ": stored, "IQN": not stored}
    if data:
        levels[data] = data_value
    return evaluate(cell.entry["liberty"]["ff"]["next_state"], levels)


def data_for(cell, value):
    """The data level that clocks the given value into the flip-flop, whatever it stored."""
    found = [level for level in (False, True)
             if all(next_state(cell, level, stored) == value for stored in (False, True))]
    if len(found) != 1:
        raise SpiceError(f"{cell.name}: no single data level clocks in {int(value)}")
    return found[0]


def ff_plan(cell):
    """CK to Q after the flip-flop has stored the other value, one input vector every HOLD_PS.

    With a data input, each run clocks in the other value, opens the master, changes the
    data and clocks the new value in. Without one, the flip-flop takes its next state at
    every edge, so each run times two edges, one for each direction of the output.
    """
    clock, rising, data = ff_pins(cell)
    lead = ramp_of(LEAD_SLEW_PS)
    plans = []
    if data is None:
        runs = []
        for slew, load in itertools.product(SLEWS_PS, LOADS_FF):
            ramp = ramp_of(slew)
            edges = [(HOLD_PS, rising, lead), (2 * HOLD_PS, not rising, lead), (3 * HOLD_PS, rising, ramp),
                     (4 * HOLD_PS, not rising, lead), (5 * HOLD_PS, rising, ramp)]
            run = Run(f"{clock} slew {slew:g} load {load:g}", {clock: not rising}, {clock: edges},
                      load, 5 * HOLD_PS + WINDOW_PS)
            run.marks = [Mark(clock, 3 * HOLD_PS, ramp, rising, slew, "next", 4 * HOLD_PS - 1.0),
                         Mark(clock, 5 * HOLD_PS, ramp, rising, slew, "next", run.stop - 1.0)]
            runs.append(run)
        return [(clock, runs)]

    for new in (False, True):
        runs = []
        for slew, load in itertools.product(SLEWS_PS, LOADS_FF):
            ramp = ramp_of(slew)
            state = f"{data}={int(data_for(cell, new))}"
            run = Run(f"{clock} {state} slew {slew:g} load {load:g}",
                      {clock: not rising, data: data_for(cell, not new)},
                      {clock: [(HOLD_PS, rising, lead), (2 * HOLD_PS, not rising, lead), (4 * HOLD_PS, rising, ramp)],
                       data: [(3 * HOLD_PS, data_for(cell, new), lead)]},
                      load, 4 * HOLD_PS + WINDOW_PS)
            run.marks = [Mark(clock, 4 * HOLD_PS, ramp, rising, slew, state, run.stop - 1.0, stored=not new)]
            runs.append(run)
        plans.append((f"{clock}_{data}{int(data_for(cell, new))}", runs))
    return plans


def latch_plan(cell):
    """D to Q while transparent, and CK to Q after the latch has held the other value."""
    enable, data = latch_pins(cell)
    plans = []

    # Data while transparent
    runs = []
    for slew, load in itertools.product(SLEWS_PS, LOADS_FF):
        ramp = ramp_of(slew)
        rise, fall = SETTLE_PS, SETTLE_PS + WINDOW_PS
        run = Run(f"{data} slew {slew:g} load {load:g}", {enable: True, data: False},
                  {data: [(rise, True, ramp), (fall, False, ramp)]}, load, fall + WINDOW_PS)
        run.marks = [Mark(data, rise, ramp, True, slew, f"{enable}=1", fall - 1.0),
                     Mark(data, fall, ramp, False, slew, f"{enable}=1", run.stop - 1.0)]
        runs.append(run)
    plans.append((data, runs))

    # Enable rising after the latch has closed on the other value and held the new data
    lead = ramp_of(LEAD_SLEW_PS)
    close, change, opening = HOLD_PS, 2 * HOLD_PS, 3 * HOLD_PS
    for new in (False, True):
        runs = []
        for slew, load in itertools.product(SLEWS_PS, LOADS_FF):
            ramp = ramp_of(slew)
            state = f"{data}={int(new)}"
            run = Run(f"{enable} {state} slew {slew:g} load {load:g}", {enable: True, data: not new},
                      {enable: [(close, False, lead), (opening, True, ramp)], data: [(change, new, lead)]},
                      load, opening + WINDOW_PS)
            run.marks = [Mark(enable, opening, ramp, True, slew, state, run.stop - 1.0, stored=not new)]
            runs.append(run)
        plans.append((f"{enable}_{data}{int(new)}", runs))
    return plans


def constraint_run(cell, kind, data_rising, offset, clock_slew, data_slew):
    """One setup or hold trial: the data edge at offset ps before (setup) or after (hold) the closing edge.

    The outputs carry the lightest load of the grid, where a disturbance moves them furthest.
    """
    if cell.kind == "flipflop":
        return ff_constraint_run(cell, kind, data_rising, offset, clock_slew, data_slew)
    enable, data = latch_pins(cell)
    clock_ramp, data_ramp = ramp_of(clock_slew), ramp_of(data_slew)
    closing = CLOSING_PS - clock_ramp * MIDDLE
    data_middle = CLOSING_PS - offset if kind == "setup" else CLOSING_PS + offset
    start = data_middle - data_ramp * MIDDLE
    old = not data_rising
    expected = data_rising if kind == "setup" else old
    run = Run(f"{kind} {'rise' if data_rising else 'fall'} {offset:+.3f} ps",
              {enable: True, data: old},
              {enable: [(closing, False, clock_ramp)], data: [(start, data_rising, data_ramp)]},
              LOADS_FF[0], CLOSING_PS + TRIAL_WINDOW_PS, step=TRIAL_STEP_PS)
    run.judged = expected
    return run


def ff_constraint_run(cell, kind, data_rising, offset, clock_slew, data_slew):
    """One setup or hold trial of a flip-flop, the data edge offset from the capturing clock edge.

    Each trial first clocks in the other value than the one that the capturing edge must take,
    so that the slave switches at that edge as it does in the sign-off's trials. Its switching
    couples back into the master through the slave's data pair, which moves the hold by some
    2 ps against a trial in which the outputs stand. A setup trial must take the data's new
    level; a hold trial sets the data's old level while the master is open and must keep it.
    """
    clock, rising, data = ff_pins(cell)
    lead, clock_ramp, data_ramp = ramp_of(LEAD_SLEW_PS), ramp_of(clock_slew), ramp_of(data_slew)
    data_middle = CAPTURE_PS - offset if kind == "setup" else CAPTURE_PS + offset
    old = not data_rising
    edges = [(LOAD_PS - lead * MIDDLE, rising, lead), (OPEN_PS - lead * MIDDLE, not rising, lead),
             (CAPTURE_PS - clock_ramp * MIDDLE, rising, clock_ramp)]
    changes = [(data_middle - data_ramp * MIDDLE, data_rising, data_ramp)]
    if kind == "hold":
        changes.insert(0, (PRESET_PS - lead * MIDDLE, old, lead))
    run = Run(f"{kind} {'rise' if data_rising else 'fall'} {offset:+.3f} ps",
              {clock: not rising, data: old if kind == "setup" else not old},
              {clock: edges, data: changes},
              LOADS_FF[0], CAPTURE_PS + TRIAL_WINDOW_PS, step=TRIAL_STEP_PS)
    run.judged = next_state(cell, data_rising if kind == "setup" else old, False)
    return run


def works(cell, corner, columns, run):
    """Whether the stored pair at the end of a trial holds the expected value.

    In a latch's hold trial the outputs must also stand: neither may stray from
    its starting level by more than STAND_SHARE of the swing at any time, nor by
    more than STAND_SHARE of its stated levels' swing from the stated level
    that it stands at.
    """
    true_pin, complement = cell.outputs[0], cell.outputs[1]
    first = columns[f"v({true_pin.lower()})"]
    second = columns[f"v({complement.lower()})"]
    difference = first[-1] - second[-1]
    if abs(difference) < DECIDED_V:
        return False
    if (difference > 0) != bool(run.judged):
        return False
    if run.name.startswith("hold") and cell.kind == "latch":
        swing = abs(first[0] - second[0])
        for values in (first, second):
            if max(abs(value - values[0]) for value in values) > STAND_SHARE * swing:
                return False

        # The sign-off judges a glitch against the stated levels, which lie inside the swing
        for pin, values, high in ((true_pin, first, bool(run.judged)), (complement, second, not run.judged)):
            low_level, high_level = pin_drive(cell, corner, pin)
            stated = high_level - low_level
            moved = [(high_level - value if high else value - low_level) / stated for value in values]
            if max(moved) > STAND_SHARE:
                return False
    return True


# Jobs

@dataclass
class Job:
    kind: str
    cell: Cell
    corner: Corner
    folder: Path
    label: str
    runs: list = None
    search: tuple = None
    extracted: Path = EXTRACTED


def run_transients(job):
    text = transient_deck(job.cell, job.corner, job.runs, job.extracted)
    run_ngspice(job.folder, text)
    results = []
    for index, run in enumerate(job.runs):
        results.append(read_columns(job.folder / f"run{index}.txt"))
    return results


def arc_job(job):
    edges, charges, power = [], {}, []
    for run, columns in zip(job.runs, run_transients(job)):
        edges += measure_edges(job.cell, job.corner, run, columns)
        for pin, values in measure_charges(job.cell, job.corner, run, columns).items():
            charges.setdefault(pin, []).extend(values)
        power += measure_power(job.cell, job.corner, run, columns)
    return {"edges": edges, "charges": charges, "power": power}


def least_passing(passes):
    """The least offset in ps that passes, searched down from the passing end of the range."""
    found = bisect(passes, SEARCH_RANGE_PS[1], SEARCH_RANGE_PS[0], SEARCH_STEPS, name=lambda offset: f"{offset:g} ps")
    return found.passed


def constraint_job(job):
    value = constraint_search(job.cell, job.corner, job.folder, job.search, job.label, job.extracted)
    return {"constraint": (*job.search, value)}


def constraint_search(cell, corner, folder, search, label, extracted=EXTRACTED, models=None, includes=None):
    """The least passing offset of a setup or hold search, every trial a step of one ngspice process."""
    kind, data_rising, clock_slew, data_slew = search
    folder = Path(folder)
    steps = itertools.count()

    def trial_run(offset):
        return constraint_run(cell, kind, data_rising, offset, clock_slew, data_slew)

    def passes(offset):
        run = trial_run(offset)
        wave = folder / f"step{next(steps)}.txt"
        wave.unlink(missing_ok=True)
        session.step(["reset", *run_commands(cell, corner, run, wave.name)])
        return works(cell, corner, read_columns(wave), run)

    deck = circuit_deck(cell, corner, trial_run(0.0), extracted, models, includes) + [".endc", ".end", ""]
    try:
        with Session(folder, "\n".join(deck)) as session:
            return least_passing(passes)
    except SpiceError as error:
        raise SpiceError(f"{cell.name} {corner.name} {label}: {error}") from None


def capacitance_job(job):
    """Capacitance of the bias pin (VB, or IREF of the mirror) from one AC point."""
    cell, corner = job.cell, job.corner
    lines = [f"* {cell.name} bias pin at {corner.name}"] + header(corner)
    if cell.name == MIRROR:
        lines += netlist_includes(cell, job.extracted)
        lines.append(f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}")
        lines += [f"vvcc vcc 0 {corner.vdd:g}", "vvee vee 0 0", "iref vcc iref dc 100u ac 1"]
        probe = "imag(1/v(iref))"
    else:
        nodes = ["vbd" if port == "VB" else port.lower() for port in cell.ports]
        lines += netlist_includes(cell, job.extracted)
        lines.append(f"xdut {' '.join(nodes)} {cell.name}")
        lines += [f"vvcc vcc 0 {corner.vdd:g}", "vvee vee 0 0", "vbac vb vbd dc 0 ac 1"]
        lines += [line for line in cell.fixture.splitlines() if line.strip()]
        for pin in cell.inputs:
            complement = [other for other in cell.pair_of(pin) if other != pin][0]
            low, high = pin_drive(cell, corner, pin)
            lines.append(f"v{pin.lower()} {pin.lower()} 0 {high:.6f}")
            low, high = pin_drive(cell, corner, complement)
            lines.append(f"v{complement.lower()} {complement.lower()} 0 {low:.6f}")
        probe = "imag(-i(vbac))"
    lines += [OPTIONS, ".control", "set num_threads=1", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
              f"let admittance = {probe}", "print admittance", "quit", ".endc", ".end", ""]
    output = run_ngspice(job.folder, "\n".join(lines))
    for line in output.splitlines():
        tokens = line.replace("=", " ").split()
        if len(tokens) >= 2 and tokens[0] == "admittance":
            value = float(tokens[-1])
            return {"bias_capacitance": value / (2 * math.pi * AC_FREQUENCY) * 1e15}
    raise SpiceError(f"{cell.name} {corner.name}: no admittance in the AC run, see {job.folder}")


def mirror_power_job(job):
    """Static power that enters the mirror at VCC and IREF, in uW, with VB unloaded.

    The cell's VCC is on a supply of its own, apart from the one that feeds the reference,
    so the reference current is counted once, at IREF.
    """
    cell, corner = job.cell, job.corner
    lines = [f"* {cell.name} power at {corner.name}"] + header(corner) + circuit(cell, corner, job.extracted)
    lines.append("iref vcc iref dc 100u")
    lines += [OPTIONS, ".control", "set num_threads=1", "op",
              f"let power = -{corner.vdd:g}*i(vvccd) + v(iref)*100u", "print power", "quit", ".endc", ".end", ""]
    output = run_ngspice(job.folder, "\n".join(lines))
    for line in output.splitlines():
        tokens = line.replace("=", " ").split()
        if len(tokens) >= 2 and tokens[0] == "power":
            return {"power": [("dc", float(tokens[-1]) * 1e6)]}
    raise SpiceError(f"{cell.name} {corner.name}: no power in the DC run, see {job.folder}")


def execute(job):
    handlers = {"arcs": arc_job, "constraint": constraint_job,
                "capacitance": capacitance_job, "mirror": mirror_power_job}
    return job.label, handlers[job.kind](job)


def plan_jobs(cells, corners, workdir, extracted=EXTRACTED):
    jobs = []
    for corner in corners:
        for cell in cells:
            base = Path(workdir) / corner.name / cell.name
            if cell.kind == "bias":
                jobs.append(Job("mirror", cell, corner, base / "power", "power", extracted=extracted))
                jobs.append(Job("capacitance", cell, corner, base / "bias_pin", "bias_pin", extracted=extracted))
                continue
            plans = {"combinational": combinational_plan, "latch": latch_plan, "flipflop": ff_plan}[cell.kind](cell)
            for label, runs in plans:
                jobs.append(Job("arcs", cell, corner, base / f"arcs_{label}", label, runs, extracted=extracted))
            jobs.append(Job("capacitance", cell, corner, base / "bias_pin", "bias_pin", extracted=extracted))
            if cell.constrained:
                for kind, rising, clock_slew, data_slew in itertools.product(
                        ("setup", "hold"), (True, False), CONSTRAINT_SLEWS_PS, CONSTRAINT_SLEWS_PS):
                    label = f"{kind}_{'rise' if rising else 'fall'}_ck{clock_slew:g}_d{data_slew:g}"
                    jobs.append(Job("constraint", cell, corner, base / label, label,
                                    search=(kind, rising, clock_slew, data_slew), extracted=extracted))

    # Searches take longest, so they start first
    jobs.sort(key=lambda job: job.kind != "constraint")
    return jobs


def workers():
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def gather(jobs, worker_count):
    results = {}
    with ProcessPoolExecutor(max_workers=worker_count) as pool:
        futures = [(job, pool.submit(execute, job)) for job in jobs]
        for job, future in futures:
            label, result = future.result()
            print(f"characterize: {job.corner.name} {job.cell.name} {label} done", flush=True)
            results.setdefault((job.corner.name, job.cell.name), []).append(result)
    return results


# Tables

def collect(cell, results):
    """Fold the job results of one cell at one corner into the figures of its Liberty entry."""
    figures = {"edges": [], "charges": {}, "power": [], "constraints": [], "bias_capacitance": None}
    for result in results:
        figures["edges"] += result.get("edges", [])
        for pin, values in result.get("charges", {}).items():
            figures["charges"].setdefault(pin, []).extend(values)
        figures["power"] += result.get("power", [])
        if "constraint" in result:
            figures["constraints"].append(result["constraint"])
        if "bias_capacitance" in result:
            figures["bias_capacitance"] = result["bias_capacitance"]
    return figures


def slowest(edges):
    """The edge of the slowest side state, or None."""
    return max(edges, key=lambda edge: edge.delay) if edges else None


def arc_tables(cell, edges):
    """Group measured edges into Liberty arcs: (output, input, timing_type, sense, tables).

    The edges of a latch's enable or a flip-flop's clock form an arc for each direction
    of the clock edge that moved the output.
    """
    arcs = []
    clock = cell.clock
    for output in cell.outputs:
        for pin in cell.inputs:
            mine = [edge for edge in edges if edge.output == output and edge.input == pin]
            if not mine:
                continue
            if pin == clock:
                for input_rising, timing_type in ((True, "rising_edge"), (False, "falling_edge")):
                    timed = [edge for edge in mine if edge.input_rising == input_rising]
                    if timed:
                        arcs.append((output, pin, timing_type, "non_unate", delay_tables(cell, output, pin, timed)))
                continue
            senses = {edge.rising == edge.input_rising for edge in mine}
            sense = "non_unate" if len(senses) == 2 else ("positive_unate" if True in senses else "negative_unate")
            arcs.append((output, pin, "combinational", sense, delay_tables(cell, output, pin, mine)))
    return arcs


def delay_tables(cell, output, pin, edges):
    """Delay and transition tables of one arc, each entry from the slowest side state."""
    tables = {}
    for rising, delay_name, slew_name in ((True, "cell_rise", "rise_transition"),
                                          (False, "cell_fall", "fall_transition")):
        delays, slews = [], []
        for slew in SLEWS_PS:
            delay_row, slew_row = [], []
            for load in LOADS_FF:
                chosen = slowest([edge for edge in edges if edge.rising == rising
                                  and edge.slew_in == slew and edge.load == load])
                if chosen is None:
                    raise SpiceError(f"{cell.name}: no {'rising' if rising else 'falling'} {output} "
                                     f"from {pin} at slew {slew:g} ps, load {load:g} fF")
                delay_row.append(chosen.delay)
                slew_row.append(chosen.transition)
            delays.append(delay_row)
            slews.append(slew_row)
        tables[delay_name] = delays
        tables[slew_name] = slews
    return tables


def constraint_tables(constraints):
    """Setup and hold tables by CK slew (rows) and D slew (columns)."""
    tables = {}
    for kind, rising, clock_slew, data_slew, value in constraints:
        key = (kind, "rise_constraint" if rising else "fall_constraint")
        tables.setdefault(key, {})[(clock_slew, data_slew)] = value
    result = {}
    for key, values in tables.items():
        result[key] = [[values[(clock, data)] for data in CONSTRAINT_SLEWS_PS] for clock in CONSTRAINT_SLEWS_PS]
    return result


def capacitance(values):
    """One figure for a pin whose charge over swing varies with state: the geometric mean of the extremes."""
    if not values:
        return None
    return math.sqrt(min(values) * max(values))


def cell_figures(cell, results):
    figures = collect(cell, results)
    if not figures["power"]:
        raise SpiceError(f"{cell.name}: no static power was read")
    power = sum(value for _, value in figures["power"]) / len(figures["power"])
    pins = {}
    for pin, values in figures["charges"].items():
        pins[pin] = capacitance(values)
    bias_pin = "IREF" if cell.kind == "bias" else "VB"
    if figures["bias_capacitance"] is None:
        raise SpiceError(f"{cell.name}: no capacitance of {bias_pin} was read")
    pins[bias_pin] = figures["bias_capacitance"]
    arcs = arc_tables(cell, figures["edges"]) if cell.kind != "bias" else []
    constraints = constraint_tables(figures["constraints"]) if cell.constrained else {}
    return {"power_uw": power, "capacitance_ff": pins, "arcs": arcs, "constraints": constraints}


def characterize(cells, corners, workdir, out, worker_count=None, extracted=EXTRACTED):
    worker_count = worker_count or workers()
    jobs = plan_jobs(cells, corners, workdir, extracted)
    print(f"characterize: {len(jobs)} jobs on {worker_count} workers", flush=True)
    results = gather(jobs, worker_count)
    written = []
    for corner in corners:
        entries = []
        for cell in cells:
            figures = cell_figures(cell, results.get((corner.name, cell.name), []))
            entries.append((cell, figures))
        path = Path(out) / f"cml_{corner.name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.write(corner, entries, grid()))
        written.append(path)
        print(f"characterize: wrote {path}", flush=True)
    return written


def grid():
    return {"slews": SLEWS_PS, "loads": LOADS_FF, "constraint_slews": CONSTRAINT_SLEWS_PS,
            "thresholds": (LOWER, MIDDLE, UPPER), "levels": table.read()["signoff"]["levels"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cmlcells characterize",
                                     description="Characterise the cells on their extracted netlists into Liberty.")
    parser.add_argument("--config", default=str(CONFIG), help="sign-off configuration (default: signoff/cml.toml)")
    parser.add_argument("--out", default=str(PROJECT / "build" / "lib"), help="folder of the Liberty files")
    parser.add_argument("--workdir", default=str(PROJECT / "build" / "characterize"), help="run folders")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of the extracted netlists")
    parser.add_argument("--corners", help="configuration whose corners are run (default: --config)")
    parser.add_argument("--corner", action="append", help="corner to run, repeatable (default: all)")
    parser.add_argument("--cell", action="append", help="cell to run, repeatable (default: all)")
    parser.add_argument("--workers", type=int, help="process pool size (default: the usable cores)")
    options = parser.parse_args(argv)
    try:
        corners = read_corners(options.corners or options.config)
        cells = read_cells(options.config)
        if options.corner:
            unknown = set(options.corner) - {corner.name for corner in corners}
            if unknown:
                raise SpiceError(f"no corner {', '.join(sorted(unknown))} in {options.corners or options.config}")
            corners = [corner for corner in corners if corner.name in options.corner]
        if options.cell:
            unknown = set(options.cell) - {cell.name for cell in cells}
            if unknown:
                raise SpiceError(f"no cell {', '.join(sorted(unknown))} in {options.config}")
            cells = [cell for cell in cells if cell.name in options.cell]
        characterize(cells, corners, options.workdir, options.out, options.workers, Path(options.extracted))
    except SpiceError as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
