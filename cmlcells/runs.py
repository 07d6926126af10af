"""Reading a finished sign-off run."""

import csv
import hashlib
import subprocess
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
SPEC_COLUMNS = {"row", "where", "value", "unit", "netlist"}


class RunError(Exception):
    pass


def check_inputs(inputs, root=PROJECT):
    """Fail when a file that the run read has changed since, so that a page names its sources."""
    if not inputs:
        raise RunError("the report lists no inputs")
    for name, digest in sorted(inputs.items()):
        path = Path(root) / name
        if not path.is_file():
            raise RunError(f"{name}, an input of the run, is gone")
        if hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            raise RunError(f"{name} has changed since the run: run signoff again")


def source_version(root=PROJECT):
    """The commit of the sources, marked dirty when a tracked file outside doc/ has changed.

    The generated pages live in doc/, so writing one page does not mark the next one dirty.
    """
    done = subprocess.run(["git", "describe", "--always"], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise RunError(f"git describe failed: {done.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)doc"],
                             cwd=root, capture_output=True, text=True)
    if changed.returncode != 0:
        raise RunError(f"git status failed: {changed.stderr.strip()}")
    return done.stdout.strip() + ("-dirty" if changed.stdout.strip() else "")


def read_spec_table(path):
    """Rows of a spec table (values.csv) as dicts with a float value; every line must parse."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"no spec table {path}: run `signoff run signoff/cml.toml` first, so that it fills the spec table")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not SPEC_COLUMNS <= set(reader.fieldnames):
            raise RunError(f"{path} is not a spec table (header {reader.fieldnames})")
        for line, record in enumerate(reader, start=2):
            if not (record["row"] or "").strip() or not (record["where"] or "").strip():
                raise RunError(f"{path} line {line}: no row or no place")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path} line {line}: cannot read {record['value']!r} "
                               f"as the value of {record['row']}") from None
            rows.append(dict(record, value=value, line=line))
    return rows
