"""Shared ngspice helpers."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
RUN_TIMEOUT_SECONDS = 300

# Log lines that void a run. A singular matrix during gmin stepping is only a warning
# when the stepping completes, so the run is judged by what it printed.
FAILURE_PATTERN = re.compile(
    r"\berror\b|no convergence|simulation\(s\) aborted|fatal|segmentation",
    re.IGNORECASE,
)


class SpiceError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list


@dataclass
class Instance:
    name: str
    nodes: list
    model: str


# Netlist reading

def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue

        # Drop inline comments
        for mark in (" $", "\t$", ";"):
            if mark in line:
                line = line.split(mark, 1)[0].rstrip()
        if not line:
            continue

        # Join continuation lines
        if line.startswith("+"):
            if not lines:
                raise SpiceError(f"line {number}: continuation with no line before it")
            lines[-1] = lines[-1] + " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(text):
    subckts = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if len(tokens) < 2:
                raise SpiceError(".subckt line without a name")
            if current is not None:
                raise SpiceError(f".subckt {tokens[1]} opens inside .subckt {current.name}")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token.lower() == "params:":
                    break
                ports.append(token.lower())
            current = Subckt(tokens[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise SpiceError(".ends without .subckt")
            if current.name.lower() in subckts:
                raise SpiceError(f".subckt {current.name} is defined twice")
            subckts[current.name.lower()] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise SpiceError(f".subckt {current.name} has no .ends")
    return subckts


def read_instance(line):
    """Split an X line into name, nodes and model; CDL's '/' before the model is accepted."""
    tokens = line.split()
    positional = []
    for token in tokens[1:]:
        if "=" in token or token.lower() == "params:":
            break
        positional.append(token)
    if "/" in positional:
        slash = positional.index("/")
        nodes, rest = positional[:slash], positional[slash + 1:]
        if len(rest) != 1:
            raise SpiceError(f"cannot read the model of: {line}")
        model = rest[0]
    else:
        if not positional:
            raise SpiceError(f"instance without nodes or model: {line}")
        nodes, model = positional[:-1], positional[-1]
    return Instance(tokens[0], [node.lower() for node in nodes], model)


# Printed figures

def parse_number(text, name="value"):
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"{name}: cannot read a number from {text!r}") from None
    if not math.isfinite(value):
        raise SpiceError(f"{name}: ngspice printed {text!r}")
    return value


def failure_lines(log_text):
    return [line.strip() for line in log_text.splitlines() if FAILURE_PATTERN.search(line)]


# Kit and runs

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    folder = Path(root) / KIT
    if not folder.is_dir():
        raise SpiceError(f"no kit at {folder}")
    return folder


def run_ngspice(folder, deck_text, timeout=RUN_TIMEOUT_SECONDS):
    """Run one deck in batch in its own folder; return its printed output or raise SpiceError.

    Standard output and standard error are kept apart, because ngspice's notes on
    standard error can land inside a printed value when both share one pipe.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    log = folder / "run.log"
    errors = folder / "run.err"
    deck.write_text(deck_text)

    # Put the kit's init file beside the deck
    shutil.copyfile(kit_folder() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")

    # The machine's environment names another kit, so PDK is set here for the init file.
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        completed = subprocess.run(
            ["ngspice", "-b", deck.name],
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
