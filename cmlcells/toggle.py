"""Maximum toggle rate bench."""

import argparse
import contextlib
import itertools
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from cmlcells import config, vce
from cmlcells.spice import Session, SpiceError, Undecided, bisect, read_subckts, read_wrdata

PROJECT = Path(__file__).resolve().parent.parent
CONFIG = PROJECT / "signoff" / "cml.toml"

# Search and sweep, in Hz
LOWEST = 1e9
HIGHEST = 200e9
MAX_SIMULATIONS = 12
SWEEP = tuple(value * 1e9 for value in (1, 2, 5, 10, 20, 30, 40, 60, 100, 200))

# Judging: single-ended swing and the hysteresis on the differential output, in V
SWING = 0.250
HYSTERESIS = 0.050

# Run length in output cycles, with a floor in seconds for the start-up and the tail
STEPS_PER_PERIOD = 200
SETTLE_CYCLES = 4
SETTLE_TIME = 200e-12
JUDGED_CYCLES = 8
TAIL_CYCLES = 2
TAIL_TIME = 200e-12

# Fixture
REFERENCE_CURRENT = 100e-6
WIRE_LOAD = 10e-15
MIRROR = "cml_bias"
INSTANCE = "xdut"

# The deck's control block only sets the options, since each step's commands come from the search
CONTROL = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", ".endc", ".end", ""]


@dataclass
class Plan:
    toggled: tuple
    output: tuple
    load: str
    load_pins: tuple
    held: dict = field(default_factory=dict)
    data: tuple = None


def plans(table=None):
    """Return the toggle plan of every cell of the table that gives one"""
    found = {}
    for name, entry in vce.read_table(table or vce.TABLE).items():
        given = entry.get("toggle")
        if given is None:
            continue
        try:
            lists = {key: given[key] for key in ("input", "output", "load_pins")} | \
                ({"data": given["data"]} if "data" in given else {})
            if not all(isinstance(value, list) for value in lists.values()):
                raise ValueError("a pin pair is not a list of two pins")
            pins = {key: tuple(value) for key, value in lists.items() if key != "data"}
            data = tuple(lists["data"]) if "data" in lists else None
            held = dict(given.get("held") or {})
            if not all(isinstance(value, bool) for value in held.values()):
                raise ValueError("a held pin is not true or false")
            if any(len(pair) != 2 for pair in [*pins.values(), *([data] if data else [])]):
                raise ValueError("a pin pair is not two pins")
            ports = entry.get("ports") or []
            unknown = [pin for pin in [*pins["input"], *pins["output"], *(data or ()), *held] if pin not in ports]
            if unknown:
                raise ValueError(f"{', '.join(map(str, unknown))} not among the ports")
            found[name] = Plan(pins["input"], pins["output"], str(given["load"]), pins["load_pins"], held, data)
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise SpiceError(f"cell table: {name} has a garbled toggle plan ({error})") from None
    return found


@dataclass
class Schedule:
    frequency: float
    period: float
    cycle: float
    spacing: float
    settle: float
    freeze: float
    stop: float
    changes: list
    final: bool

    @property
    def step(self):
        return self.period / STEPS_PER_PERIOD


@dataclass
class Result:
    frequency: float
    passed: bool
    reason: str = ""
    swing: float = None
    swing_pin: str = ""
    crossings: int = 0
    latency: float = None


# Levels

def level(expression, supply, vbe):
    """Evaluate a level such as "vdd - vbe - 0.32"."""
    return config.level_value(expression, {"vdd": supply, "vbe": vbe},
                              hint=": give --vdd and --vbe or set SIGNOFF_VDD and SIGNOFF_VBE")


def read_levels(path, cells):
    """Read the levels of each named [[cell]] of the sign-off configuration and its included files."""
    data = config.load(path)
    entries = {entry.get("name"): entry for entry in data.get("cell", []) if isinstance(entry, dict)}
    result = {}
    for cell in cells:
        levels = (entries.get(cell) or {}).get("levels")
        if not isinstance(levels, dict):
            raise SpiceError(f"{path} gives no levels for {cell}")
        result[cell] = levels
    return result


def pin_levels(levels, cell, pin, supply, vbe):
    """Return (low, high) of one pin in V."""
    pair = levels.get(pin)
    if not isinstance(pair, list) or len(pair) != 2:
        raise SpiceError(f"no levels for {cell} pin {pin}")
    low, high = sorted(level(item, supply, vbe) for item in pair)
    return low, high


# Schedule

# Inputs are sinusoids between their two levels, and each starts at a level, so the
# operating point is a defined state. A toggled input freezes at a peak after the
# judged cycles, and the run goes on until the output has settled, so that the
# whole sequence of crossings can be counted and its latency read from the last one.
# The latch's clock keeps running while D is frozen.

def plan_run(cell, plan, entry, frequency):
    """Lay out the run at one toggle frequency and the output changes that the function gives."""
    period = 1.0 / frequency
    cycle = 2 * period if plan.data else period
    spacing = cycle / 2

    # Start and end the judged cycles on whole output cycles
    settle = whole_cycles(SETTLE_CYCLES, SETTLE_TIME, cycle) * cycle
    freeze = settle + JUDGED_CYCLES * cycle
    stop = freeze + whole_cycles(TAIL_CYCLES, TAIL_TIME, cycle) * cycle

    if plan.data:
        changes, final = latch_changes(period, freeze, stop)
    else:
        changes, final = function_changes(cell, plan, entry, period, freeze)
    return Schedule(frequency, period, cycle, spacing, settle, freeze, stop, changes, final)


def whole_cycles(least, floor, cycle):
    return math.ceil(max(least, floor / cycle) - 1e-9)


def function_changes(cell, plan, entry, period, freeze):
    functions = (entry.get("liberty") or {}) if isinstance(entry.get("liberty"), dict) else {}
    expression = functions.get(plan.output[0])
    if not isinstance(expression, str):
        raise SpiceError(f"the cell table gives no function for {cell} {plan.output[0]}")
    true_pin, complement_pin = plan.toggled

    def output(high):
        levels = {true_pin: high, complement_pin: not high}
        for pin, value in plan.held.items():
            levels[pin] = value
            levels[pin + "_N"] = not value
        return vce.evaluate(expression, levels)

    # The true input starts high and crosses at a quarter period and every half period after
    changes = []
    value = output(True)
    index = 0
    while (when := period / 4 + index * period / 2) < freeze:
        new = output(index % 2 == 1)
        if new != value:
            changes.append((when, new))
        value = new
        index += 1
    return changes, value


def latch_changes(period, freeze, stop):
    """List the stored value at each closing edge, dated at the opening edge before it."""
    changes = []
    value = True
    index = 0
    while (closing := period / 4 + index * period) < stop:
        held = data_wave(closing, 1.0 / period, freeze) > 0
        if held != value:
            changes.append((closing - period / 2, held))
        value = held
        index += 1
    return changes, value


def data_wave(when, frequency, freeze):
    return math.cos(math.pi * frequency * min(when, freeze))


# Deck

def number(value):
    return f"{value:.12g}"


def parameters(schedule):
    """The deck's parameters at one frequency, which each step sets with alterparam."""
    return {"toggle_frequency": schedule.frequency, "data_frequency": schedule.frequency / 2,
            "freeze": schedule.freeze}


def sine_argument(frequency, frozen):
    return f"2*pi*{frequency}*" + ("min(time, freeze)" if frozen else "time")


def sine_source(name, net, low, high, frequency, frozen, inverted):
    middle, half = (high + low) / 2, (high - low) / 2
    sign = "-" if inverted else "+"
    return f"{name} {net} vee V = {number(middle)} {sign} {number(half)}*cos({sine_argument(frequency, frozen)})"


def step_commands(schedule, outputs, wave):
    """Set the frequency and run one step into the wave file; reset rebuilds the circuit from the deck."""
    vectors = " ".join(f"v({net})" for net in outputs)
    return [*(f"alterparam {name}={number(value)}" for name, value in parameters(schedule).items()), "reset",
            f"tran {number(schedule.step)} {number(schedule.stop)} 0 {number(schedule.step)}",
            f"linearize {vectors}", f"wrdata {wave} {vectors}", "destroy all"]


def build_deck(cell, plan, entries, levels, header, netlists, schedule, supply, vbe, temperature=None):
    """Write the deck at one toggle frequency, which step_commands can change; return it with the outputs."""
    entry = entries[cell]
    nets = vce.port_nets(entry)
    lines = [
        f"Toggle bench {cell}",
        *header,
        *(f'.include "{path}"' for path in netlists),
        ".param " + " ".join(f"{name}={number(value)}" for name, value in parameters(schedule).items()),
    ]
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    lines += [
        f"vvcc vcc 0 {number(supply)}",
        "vvee vee 0 0",
        f"iref vcc iref {REFERENCE_CURRENT:g}",
        f"xbias iref vb vcc vee {MIRROR}",
    ]

    # Drive the toggled pair, the latch's data pair and the held pins
    cell_levels = levels[cell]
    for pair, frequency, frozen in ((plan.toggled, "toggle_frequency", not plan.data),
                                    (plan.data, "data_frequency", True)):
        if not pair:
            continue
        for pin, inverted in zip(pair, (False, True)):
            low, high = pin_levels(cell_levels, cell, pin, supply, vbe)
            lines.append(sine_source(f"bin_{pin.lower()}", nets[pin.lower()], low, high,
                                     frequency, frozen, inverted))
    for pin, value in plan.held.items():
        for name, high in ((pin, value), (pin + "_N", not value)):
            low_level, high_level = pin_levels(cell_levels, cell, name, supply, vbe)
            lines.append(f"vin_{name.lower()} {nets[name.lower()]} vee "
                         f"{number(high_level if high else low_level)}")
    lines.append(f"{INSTANCE} " + " ".join(nets[port.lower()] for port in entry["ports"]) + f" {cell}")

    # Load each output with one biased load cell input and the wire
    outputs = [nets[pin.lower()] for pin in plan.output]
    lines += load_lines(plan, entries[plan.load], levels[plan.load], outputs, supply, vbe)

    lines += CONTROL
    return "\n".join(lines), outputs


def load_lines(plan, entry, load_levels, outputs, supply, vbe):
    # Give the load its own mirror, so that the cell's VB is exactly its fixture's.
    lines = [
        f"iref_load vcc iref_load {REFERENCE_CURRENT:g}",
        f"xbias_load iref_load vb_load vcc vee {MIRROR}",
    ]
    driven = dict(zip((pin.lower() for pin in plan.load_pins), outputs))
    pins = entry.get("pins") or {}
    nets = []
    for port in entry["ports"]:
        name = port.lower()
        info = pins.get(port) or {}
        if name in driven:
            nets.append(driven[name])
        elif port.upper() in ("VCC", "VEE"):
            nets.append(name)
        elif info.get("level") == "bias":
            nets.append("vb_load")
        elif info.get("direction") == "output":
            nets.append(f"load_{name}")
        elif info.get("level") in ("L0", "L1"):
            # Hold the other inputs of the load with the true side high
            low, high = pin_levels(load_levels, plan.load, port, supply, vbe)
            nets.append(f"load_{name}")
            lines.append(f"vload_{name} load_{name} vee {number(low if name.endswith('_n') else high)}")
        else:
            raise SpiceError(f"load {plan.load}: no fixture for port {port}")
    lines.append("xload " + " ".join(nets) + f" {plan.load}")
    lines += [f"cwire_{net} {net} vee {WIRE_LOAD:g}" for net in outputs]
    return lines


# Waveform

def read_waveform(text, outputs, stop, step):
    """Read the wrdata file of one step and check that it reaches the end of the run."""
    _, samples = read_wrdata(text, ["time"] + [f"v({net})" for net in outputs])
    # Linearize can drop the last step to rounding
    if samples[-1][0] < stop - 1.01 * step:
        raise SpiceError(f"the waveform ends at {samples[-1][0] * 1e12:.1f} ps, "
                         f"before the run's {stop * 1e12:.1f} ps")
    return samples


# Judging

def transitions(samples, hysteresis=HYSTERESIS):
    """List (time, rising) where the differential output passes the hysteresis band."""
    found = []
    state = None
    previous = None
    for sample in samples:
        when, difference = sample[0], sample[1] - sample[2]
        if state is None:
            if abs(difference) > hysteresis:
                state = difference > 0
        elif state is not True and difference > hysteresis or state is not False and difference < -hysteresis:
            threshold = hysteresis if difference > 0 else -hysteresis
            earlier, before = previous
            share = (threshold - before) / (difference - before)
            found.append((earlier + share * (when - earlier), difference > 0))
            state = difference > 0
        previous = (when, difference)
    return found


def judge(samples, schedule, pins):
    """Judge one run: the swing of every judged cycle on each output, then the crossings."""
    result = Result(schedule.frequency, False)

    # Take the least single-ended swing over the judged cycles
    for index in range(JUDGED_CYCLES):
        start = schedule.settle + index * schedule.cycle
        window = [sample for sample in samples if start <= sample[0] <= start + schedule.cycle]
        if len(window) < STEPS_PER_PERIOD // 2:
            raise SpiceError(f"judged cycle {index} holds {len(window)} samples")
        for column, pin in enumerate(pins, start=1):
            values = [sample[column] for sample in window]
            swing = max(values) - min(values)
            if result.swing is None or swing < result.swing:
                result.swing, result.swing_pin = swing, pin
    if result.swing < SWING:
        result.reason = f"swing under {1000 * SWING:.0f} mV"
        return result

    # Check the final state, then date the crossings from the last one
    expected = [change for change in schedule.changes if change[0] >= schedule.settle]
    found = transitions(samples)
    end = samples[-1][1] - samples[-1][2]
    if abs(end) <= HYSTERESIS or (end > 0) != schedule.final:
        result.reason = (f"ends at {1000 * end:.1f} mV across {pins[0]} and {pins[1]}, "
                         f"the function gives {pins[0]}={int(schedule.final)}")
        return result
    if not expected:
        raise SpiceError("no output change falls into the judged cycles")
    return judge_sequence(result, found, expected, schedule, "crossing")


def judge_sequence(result, found, expected, schedule, word):
    """Match the output's (time, rising) events with the function's at one latency, read from the last."""
    latency = found[-1][0] - expected[-1][0] if found else -1.0
    if latency <= 0:
        result.reason = f"no {word} after the start-up"
        return result
    result.latency = latency
    counted = [item for item in found if item[0] >= expected[0][0] + latency - schedule.spacing / 2]
    result.crossings = len(counted)
    if len(counted) != len(expected):
        result.reason = f"{len(counted)} {word}s for the {len(expected)} that the function gives"
        return result
    for (when, rising), (due, wanted) in zip(counted, expected):
        if rising != wanted or abs(when - due - latency) > schedule.spacing / 2:
            result.reason = (f"{'rising' if rising else 'falling'} {word} at {when * 1e12:.2f} ps, "
                             f"a {'rising' if wanted else 'falling'} one due at "
                             f"{(due + latency) * 1e12:.2f} ps")
            return result
    result.passed = True
    return result


# Search

def bracket(points):
    """Return the highest passing frequency, the lowest failing one and the passes above that."""
    passes = [frequency for frequency, passed in points if passed]
    fails = [frequency for frequency, passed in points if not passed]
    highest_pass = max(passes) if passes else None
    lowest_fail = min(fails) if fails else None
    above = sorted(frequency for frequency in passes if lowest_fail is not None and frequency > lowest_fail)
    return highest_pass, lowest_fail, above


def search(passes, low=LOWEST, high=HIGHEST, limit=MAX_SIMULATIONS):
    """Bisect in log(f) between low, which must pass, and high, in limit simulations in all."""
    return bisect(passes, low, high, limit - 2, geometric=True, name=lambda frequency: f"{frequency / 1e9:g} GHz")


def sweep(passes, frequencies=SWEEP):
    return [(frequency, bool(passes(frequency))) for frequency in frequencies]


# Runs

class Bench:
    """Judge one frequency a step, with the steps of a search in one ngspice process.

    A bench gives title, temperature, outputs, folder(label), schedule(frequency),
    deck(schedule) and judge(samples, schedule).
    """

    @contextlib.contextmanager
    def passes(self, label):
        """Open an ngspice process in the label's folder and yield passes(frequency) for its steps."""
        with Session(self.folder(label), self.deck(self.schedule(LOWEST))) as session:
            counter = itertools.count(1)
            yield lambda frequency: self.step(session, frequency, f"{label}{next(counter):02d}").passed

    def step(self, session, frequency, label):
        schedule = self.schedule(frequency)
        wave = session.folder / f"{label}_{frequency / 1e9:08.3f}ghz.txt"
        wave.unlink(missing_ok=True)
        log = session.step(step_commands(schedule, self.outputs, wave.name))
        try:
            if self.temperature is not None:
                vce.check_temperature(log, self.temperature)
            if not wave.is_file():
                raise SpiceError(f"ngspice wrote no {wave.name}")
            samples = read_waveform(wave.read_text(), self.outputs, schedule.stop, schedule.step)
            result = self.judge(samples, schedule)
        except SpiceError as error:
            raise SpiceError(f"{error}, see {session.folder}") from None
        print(f"* {self.title}{label} {describe(result)}", file=self.out, flush=True)
        return result


class CellBench(Bench):
    """The toggle bench of one of our cells."""

    title = ""

    def __init__(self, cell, netlists, header, workdir, supply, vbe, temperature=None,
                 table=vce.TABLE, config_path=CONFIG, out=sys.stdout):
        known = plans(table)
        if cell not in known:
            raise SpiceError(f"no toggle plan for {cell}; the cell table gives one for {', '.join(sorted(known))}")
        self.cell, self.plan = cell, known[cell]
        cells = vce.read_table(table)
        for name in (cell, self.plan.load):
            if name not in cells:
                raise SpiceError(f"cell {name} is not in the cell table {table}")
        self.entries = cells
        self.levels = read_levels(config_path, dict.fromkeys((cell, self.plan.load)))
        self.netlists, text = vce.netlist_files(netlists)
        self.header = vce.header_lines(header)
        self.workdir = Path(workdir)
        self.supply, self.vbe, self.temperature = supply, vbe, temperature
        self.out = out
        nets = vce.port_nets(cells[cell])
        self.outputs = [nets[pin.lower()] for pin in self.plan.output]
        self.check_netlists(text)

    def check_netlists(self, text):
        subckts = read_subckts(text)
        for name in dict.fromkeys((self.cell, MIRROR, self.plan.load)):
            found = subckts.get(name.lower())
            if found is None:
                raise SpiceError(
                    f"no .subckt {name} in the netlists: give its file with another --netlist, "
                    f"or list {name} in the bench's cell"
                )
            if name in self.entries:
                ports = [port.lower() for port in self.entries[name]["ports"]]
                found_ports = [port.lower() for port in found.ports]
                if found_ports != ports:
                    raise SpiceError(f".subckt {name} has ports {' '.join(found_ports)}, "
                                     f"the cell table {' '.join(ports)}")

    def folder(self, label):
        return self.workdir / "toggle" / label

    def schedule(self, frequency):
        return plan_run(self.cell, self.plan, self.entries[self.cell], frequency)

    def deck(self, schedule):
        return build_deck(self.cell, self.plan, self.entries, self.levels, self.header, self.netlists,
                          schedule, self.supply, self.vbe, self.temperature)[0]

    def judge(self, samples, schedule):
        return judge(samples, schedule, self.plan.output)


def describe(result):
    text = f"{result.frequency / 1e9:8.3f} GHz {'pass' if result.passed else 'fail'}"
    if result.swing is not None:
        text += f", least swing {1000 * result.swing:.1f} mV ({result.swing_pin})"
    if result.latency is not None:
        text += f", {result.crossings} crossings, latency {result.latency * 1e12:.2f} ps"
    if result.reason:
        text += f", {result.reason}"
    return text


def ghz(value):
    return f"{value / 1e9:.4f}"


def report_search(found, seconds, out=sys.stdout):
    print(f"fmax_ghz = {ghz(found.passed)}", file=out)
    print(f"fmax_fail_ghz = {ghz(found.failed)}", file=out)
    print(f"steps = {found.steps}", file=out)
    print(f"* search took {seconds:.1f} s in {found.steps} simulations, "
          f"bracket {ghz(found.passed)} to {ghz(found.failed)} GHz", file=out, flush=True)


def check_sweep(points, found, out=sys.stdout):
    """Print the sweep and return the problems with its bracket of the search's answer."""
    for frequency, passed in points:
        print(f"* sweep {frequency / 1e9:8.3f} GHz {'pass' if passed else 'fail'}", file=out)
    highest_pass, lowest_fail, above = bracket(points)
    problems = []
    if above:
        problems.append(f"the sweep passes at {', '.join(f'{value / 1e9:g}' for value in above)} GHz, "
                        f"above its fail at {lowest_fail / 1e9:g} GHz")
    if highest_pass is None or lowest_fail is None:
        problems.append("the sweep has no pass or no fail")
    elif not (highest_pass <= found.passed and found.failed <= lowest_fail):
        problems.append(f"the sweep's last pass {highest_pass / 1e9:g} GHz and first fail "
                        f"{lowest_fail / 1e9:g} GHz do not bracket {ghz(found.passed)} to "
                        f"{ghz(found.failed)} GHz")
    if highest_pass is not None:
        print(f"sweep_pass_ghz = {ghz(highest_pass)}", file=out)
    if lowest_fail is not None:
        print(f"sweep_fail_ghz = {ghz(lowest_fail)}", file=out)
    print(f"sweep_brackets = {0 if problems else 1}", file=out, flush=True)
    return problems


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cmlcells toggle",
        description="Maximum toggle rate of a logic cell, by bisection in log(f) from 1 GHz to 200 GHz.",
    )
    parser.add_argument("--cell", required=True, help="cell whose toggle plan the cell table gives")
    parser.add_argument("--netlist", action="append", default=[],
                        help="netlist file, repeatable (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--header", help="model header file (default: $SIGNOFF_HEADER)")
    parser.add_argument("--workdir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="corner supply (default: $SIGNOFF_VDD, else 2.5)")
    parser.add_argument("--vbe", type=float, help="VBE of the L1 levels (default: $SIGNOFF_VBE)")
    parser.add_argument("--temp", type=float, help="corner temperature (default: $SIGNOFF_TEMP)")
    parser.add_argument("--sweep", action="store_true",
                        help="also run the ten-frequency sweep and check that it brackets the search")
    parser.add_argument("--table", default=str(vce.TABLE), help="cell table")
    parser.add_argument("--config", default=str(CONFIG), help="sign-off configuration with the levels")
    options = parser.parse_args(argv)

    try:
        netlists = options.netlist or [vce.option_or_environment(None, "SIGNOFF_NETLIST", "netlist", "--netlist")]
        header = vce.option_or_environment(options.header, "SIGNOFF_HEADER", "model header", "--header")
        workdir = vce.option_or_environment(options.workdir, "SIGNOFF_DIR", "work folder", "--workdir")
        supply = vce.float_option(options.vdd, "SIGNOFF_VDD")
        if supply is None:
            supply = vce.NOMINAL_SUPPLY
            print(f"* no corner supply given, {supply} V taken", flush=True)
        bench = CellBench(options.cell, netlists, header, workdir, supply,
                          vce.float_option(options.vbe, "SIGNOFF_VBE"),
                          vce.float_option(options.temp, "SIGNOFF_TEMP"), options.table, options.config)

        # Run the sweep first, so that a failed search still shows it
        points = None
        if options.sweep:
            with bench.passes("sweep") as passes:
                points = sweep(passes)
        started = time.monotonic()
        with bench.passes("step") as passes:
            found = search(passes)
        report_search(found, time.monotonic() - started)
        if points is not None:
            problems = check_sweep(points, found)
            for problem in problems:
                print(f"toggle: {problem}", file=sys.stderr)
            if problems:
                return 1
        return 0
    except Undecided as error:
        print(f"toggle: {options.cell}: {error}", file=sys.stderr)
        return 1
    except (SpiceError, OSError) as error:
        print(f"toggle: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
