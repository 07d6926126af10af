"""Shared ngspice helpers."""

import itertools
import math
import os
import re
import select
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"
RUN_TIMEOUT_SECONDS = 300

# Log lines that void a run. A singular matrix during gmin stepping is only a warning
# when the stepping completes, so the run is judged by what it printed.
FAILURE_PATTERN = re.compile(
    r"\berror\b|no convergence|simulation\(s\) aborted|fatal|segmentation|no such command",
    re.IGNORECASE,
)

# ngspice 45 ends a line at ';' or '//' anywhere, and at '$' that starts the line or follows a blank
END_COMMENT = re.compile(r";|//|(?<!\S)\$")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)

# Command lines that ngspice echoes in pipe mode
ECHOED = re.compile(r"ngspice \d+ -> ")


class SpiceError(ValueError):
    pass


class Undecided(SpiceError):
    pass


@dataclass
class Statement:
    line: int
    words: list

    @property
    def keyword(self):
        return self.words[0].lower()


@dataclass
class Subckt:
    name: str
    ports: list
    line: int
    statements: list = field(default_factory=list)


@dataclass
class Netlist:
    top: list = field(default_factory=list)
    subckts: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    ended: int = None

    @property
    def statements(self):
        return self.top + [item for subckt in self.subckts.values() for item in subckt.statements]

    def check(self):
        if self.problems:
            line, message = self.problems[0]
            raise SpiceError(f"line {line}: {message}" if line else message)


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict


# Netlist reading

def words(text):
    """Split a statement on blanks outside (), {} and quotes.

    Blanks around '=' are kept as words, so that read_instance refuses them.
    """
    tokens, current, depth, quote = [], "", 0, None
    for character in text:
        if quote:
            quote = None if character == quote else quote
        elif character in "'\"":
            quote = character
        elif character in "({":
            depth += 1
        elif character in ")}":
            depth -= 1
            if depth < 0:
                raise SpiceError(f"unbalanced {character!r}")
        elif character.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
            continue
        current += character
    if quote or depth:
        raise SpiceError("unbalanced brackets or quotes")
    if current:
        tokens.append(current)
    return tokens


def read(text, deck=None):
    """Read SPICE text as ngspice does, collecting what it cannot read in problems.

    The first line of a deck is its title; deck None takes a text that ends with
    .end for a deck. Control blocks are passed over.
    """
    netlist = Netlist()
    lines = [END_COMMENT.split(raw, 1)[0].strip() for raw in text.splitlines()]
    meaningful = [line for line in lines if line and not line.startswith("*")]
    if deck is None:
        deck = bool(meaningful) and meaningful[-1].lower() == ".end"

    # Join continuation lines, leaving a gap where a control block stood
    pieces = []
    control = None
    for number, line in enumerate(lines, start=1):
        if (deck and number == 1) or not line or line.startswith("*"):
            continue
        keyword = line.split()[0].lower()
        if control is not None:
            control = None if keyword == ".endc" else control
        elif netlist.ended is not None:
            netlist.problems.append((number, f"text after .end on line {netlist.ended}"))
        elif line.startswith("+"):
            if not pieces or pieces[-1] is None:
                netlist.problems.append((number, "continuation line with no statement before it"))
            else:
                pieces[-1] = (pieces[-1][0], pieces[-1][1] + " " + line[1:].strip())
        elif keyword == ".control":
            control = number
            pieces.append(None)
        elif keyword == ".endc":
            netlist.problems.append((number, ".endc without .control"))
        elif keyword == ".end":
            netlist.ended = number
        else:
            pieces.append((number, line))
    if control is not None:
        netlist.problems.append((control, ".control has no .endc"))

    # Sort the statements into subcircuits
    current = None
    for number, line in filter(None, pieces):
        try:
            statement = Statement(number, words(line))
        except SpiceError as error:
            netlist.problems.append((number, f"{error}: {line}"))
            continue
        tokens = statement.words
        if statement.keyword == ".subckt":
            if len(tokens) < 2:
                netlist.problems.append((number, ".subckt without a name"))
            elif current is not None:
                netlist.problems.append((number, f".subckt {tokens[1]} opens inside .subckt {current.name}"))
            else:
                ports = itertools.takewhile(lambda word: "=" not in word and word.lower() != "params:", tokens[2:])
                current = Subckt(tokens[1], list(ports), number)
        elif statement.keyword == ".ends":
            if current is None:
                netlist.problems.append((number, ".ends without .subckt"))
                continue
            if len(tokens) > 1 and tokens[1].lower() != current.name.lower():
                netlist.problems.append((number, f".ends {tokens[1]} closes .subckt {current.name}"))
            close(netlist, current)
            current = None
        else:
            (current.statements if current else netlist.top).append(statement)
    if current is not None:
        netlist.problems.append((current.line, f".subckt {current.name} has no .ends"))
        close(netlist, current)
    return netlist


def close(netlist, subckt):
    if subckt.name.lower() in netlist.subckts:
        netlist.problems.append((subckt.line, f".subckt {subckt.name} is defined twice"))
    else:
        netlist.subckts[subckt.name.lower()] = subckt


def read_subckts(text):
    """The subcircuits of a netlist, by lower-case name; anything unreadable raises."""
    netlist = read(text, deck=False)
    netlist.check()
    return netlist.subckts


def read_instance(statement):
    """Name, nodes, model and parameters (lower-case names) of an X line or statement.

    CDL's '/' before the model is accepted.
    """
    tokens = words(statement) if isinstance(statement, str) else statement.words
    if not tokens or tokens[0][0] not in "xX":
        raise SpiceError(f"not a subcircuit instance: {' '.join(tokens)!r}")
    positional = list(itertools.takewhile(lambda word: "=" not in word and word.lower() != "params:", tokens[1:]))
    parameters = {}
    for token in tokens[1 + len(positional):]:
        name, equals, text = token.partition("=")
        if token.lower() == "params:":
            continue
        if not equals:
            raise SpiceError(f"{tokens[0]}: node after a parameter")
        if not name or not text:
            raise SpiceError(f"{tokens[0]}: parameters must be written key=value")
        parameters[name.lower()] = text
    if "/" in positional:
        slash = positional.index("/")
        if len(positional) != slash + 2:
            raise SpiceError(f"cannot read the model of: {' '.join(tokens)}")
        del positional[slash]
    if not positional:
        raise SpiceError(f"{tokens[0]} names no subcircuit")
    return Instance(tokens[0], positional[:-1], positional[-1], parameters)


def value(text, what="value"):
    """A SPICE number with its scale, such as 1.49u, 10fF or 2meg."""
    match = VALUE.fullmatch(text.strip())
    if not match:
        raise SpiceError(f"{what}: cannot read a value from {text!r}")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


# Printed figures and waveforms

def parse_number(text, name="value"):
    try:
        number = float(text)
    except ValueError:
        raise SpiceError(f"{name}: cannot read a number from {text!r}") from None
    if not math.isfinite(number):
        raise SpiceError(f"{name}: ngspice printed {text!r}")
    return number


def read_wrdata(text, names=None, what="waveform"):
    """Vector names and rows of a wrdata file written with wr_vecnames and wr_singlescale.

    Time comes first and must increase; names, when given, must be the header.
    """
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SpiceError(f"the {what} file is empty")
    header = [name.lower() for name in lines[0]]
    if header[:1] != ["time"] or (names is not None and header != [name.lower() for name in names]):
        raise SpiceError(f"the {what} file names {' '.join(lines[0])}, not {' '.join(names or ['time', '...'])}")
    rows = []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise SpiceError(f"{what} line {number} holds {len(row)} values, not {len(header)}")
        rows.append(tuple(parse_number(item, f"{what} line {number}") for item in row))
    if len(rows) < 2:
        raise SpiceError(f"the {what} file holds no samples")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise SpiceError(f"the {what}'s time does not increase")
    return header, rows


def failure_lines(log_text):
    return [line.strip() for line in log_text.splitlines() if FAILURE_PATTERN.search(line)]


# Searches

@dataclass
class Search:
    passed: float
    failed: float
    points: list

    @property
    def steps(self):
        return len(self.points)


def bisect(passes, passing, failing, steps, geometric=False, name="{:g}".format):
    """Narrow the boundary between an end that must pass and one that must fail.

    Both ends are tried first, and a search whose ends do not pass and fail is
    undecided. Each of the steps then halves the interval, in log scale when geometric.
    """
    points = [(passing, bool(passes(passing))), (failing, bool(passes(failing)))]
    if not points[0][1] or points[1][1]:
        said = [f"{name(point)} {'passed' if passed else 'failed'}" for point, passed in points]
        raise Undecided(f"the search has not decided: {name(passing)} must pass and {name(failing)} "
                        f"must fail, but {said[0]} and {said[1]}")
    for _ in range(steps):
        middle = math.sqrt(passing * failing) if geometric else (passing + failing) / 2
        points.append((middle, bool(passes(middle))))
        if points[-1][1]:
            passing = middle
        else:
            failing = middle
    return Search(passing, failing, points)


# Kit and runs

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    folder = Path(root) / KIT
    if not folder.is_dir():
        raise SpiceError(f"no kit at {folder}")
    return folder


def prepare(folder, deck_text):
    """Write the deck into its folder beside the kit's init file; return the environment of the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text)
    shutil.copyfile(kit_folder() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")

    # The machine's environment names another kit, so PDK is set here for the init file.
    return dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")


def run_ngspice(folder, deck_text, timeout=RUN_TIMEOUT_SECONDS):
    """Run one deck in batch in its own folder; return its printed output or raise SpiceError.

    Standard output and standard error are kept apart, because ngspice's notes on
    standard error can land inside a printed value when both share one pipe.
    """
    folder = Path(folder)
    log = folder / "run.log"
    errors = folder / "run.err"
    environment = prepare(folder, deck_text)
    try:
        completed = subprocess.run(
            ["ngspice", "-b", "deck.sp"],
            cwd=folder,
            env=environment,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.PIPE,
            text=True,
            timeout=timeout,
        )
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran over {timeout} s in {folder}") from None
    log.write_text(completed.stdout)
    errors.write_text(completed.stderr)

    # Judge both streams and the exit status
    for text, path in ((completed.stdout, log), (completed.stderr, errors)):
        failures = failure_lines(text)
        if failures:
            raise SpiceError(f"ngspice reported {failures[0]!r} (exit {completed.returncode}), see {path}")
    if completed.returncode != 0:
        raise SpiceError(f"ngspice exited with {completed.returncode}, see {log}")
    return completed.stdout


class Session:
    """One ngspice process in pipe mode that reads its deck once and runs a search's steps on command.

    Standard error goes to run.err, so that none of it lands inside a line of standard output.
    """

    def __init__(self, folder, deck_text, timeout=RUN_TIMEOUT_SECONDS):
        self.folder = Path(folder)
        self.timeout = timeout
        self.log = self.folder / "run.log"
        self.steps = 0
        self.pending = b""
        environment = prepare(self.folder, deck_text)

        # The process writes run.err through a handle of its own, and each step reads on from the last
        with open(self.folder / "run.err", "wb") as errors:
            try:
                self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, env=environment,
                                                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=errors)
            except FileNotFoundError:
                raise SpiceError("ngspice is not on PATH") from None
        self.errors = open(self.folder / "run.err", "rb")
        self.output = open(self.log, "w")

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()
            self.finish()

    def send(self, commands):
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands).encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"ngspice ended (exit {self.process.wait()}) in step {self.steps}, "
                             f"see {self.log}") from None

    def line(self, deadline):
        while b"\n" not in self.pending:
            remaining = deadline - time.monotonic()
            ready = select.select([self.process.stdout], [], [], max(remaining, 0))[0]
            if not ready:
                self.process.kill()
                raise SpiceError(f"ngspice ran over {self.timeout} s in step {self.steps} in {self.folder}")
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                self.output.write(self.pending.decode(errors="replace"))
                raise SpiceError(f"ngspice ended (exit {self.process.wait()}) in step {self.steps}, see {self.log}")
            self.pending += chunk
        line, self.pending = self.pending.split(b"\n", 1)
        text = line.decode(errors="replace").rstrip()
        self.output.write(text + "\n")
        return text

    def step(self, commands):
        """Run commands; return what ngspice printed for them, or raise SpiceError on a failure line."""
        self.steps += 1
        mark = f"@step {self.steps}"
        self.send([*commands, f"echo {mark}"])
        printed = []
        deadline = time.monotonic() + self.timeout
        while (text := self.line(deadline)).strip() != mark:
            if not ECHOED.match(text) and text.strip() not in commands:
                printed.append(text)
        self.output.flush()

        # Judge the step by what it printed on both streams
        failures = failure_lines("\n".join(printed + [self.errors.read().decode(errors="replace")]))
        if failures:
            raise SpiceError(f"ngspice reported {failures[0]!r} in step {self.steps}, see {self.folder}")
        return "\n".join(printed)

    def close(self):
        try:
            self.send(["quit"])
            code = self.process.wait(timeout=self.timeout)
        except subprocess.TimeoutExpired:
            self.process.kill()
            raise SpiceError(f"ngspice did not quit in {self.timeout} s in {self.folder}") from None
        finally:
            self.finish()
        if code != 0:
            raise SpiceError(f"ngspice exited with {code}, see {self.log}")

    def finish(self):
        self.output.close()
        self.errors.close()
