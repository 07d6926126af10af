"""Setup plus hold from a Liberty file."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cmlcells import liberty, window  # noqa: E402
from cmlcells.spice import SpiceError  # noqa: E402
import built  # noqa: E402


def table(name, rows):
    return f'{name} (constraint_template) {{ values ({", ".join(chr(34) + row + chr(34) for row in rows)}); }}'


def library(setup_rise, setup_fall, hold_rise, hold_fall, unit="1ns", hold=True, index_1="0.01, 0.04"):
    """A flip-flop's D with 2 by 2 setup and hold tables, each given as two rows of text."""
    checks = [("setup_rising", setup_rise, setup_fall)]
    if hold:
        checks.append(("hold_rising", hold_rise, hold_fall))
    timings = " ".join(f'timing () {{ related_pin : "CK"; timing_type : {kind}; '
                       f'{table("rise_constraint", rise)} {table("fall_constraint", fall)} }}'
                       for kind, rise, fall in checks)
    return liberty.parse(
        f'library (x) {{ time_unit : "{unit}"; '
        f'lu_table_template (constraint_template) {{ index_1 ("{index_1}"); index_2 ("0.01, 0.04"); }} '
        f'cell (dff) {{ pin (D) {{ direction : input; {timings} }} pin (CK) {{ direction : input; }} }} }}')


FLAT = ["0.010, 0.010", "0.010, 0.010"]
NEGATIVE = ["-0.008, -0.008", "-0.008, -0.008"]


def test_window_adds_setup_and_hold_in_ps():
    found = window.windows(library(FLAT, FLAT, NEGATIVE, NEGATIVE), "dff")
    print("windows", found)
    assert len(found) == 4
    assert all(item.total == pytest.approx(2.0) for item in found)
    assert {(item.clock_slew, item.data_slew) for item in found} == {(10, 10), (10, 40), (40, 10), (40, 40)}


@pytest.mark.parametrize("where, setup", [
    ("first", ["0.014, 0.010", "0.010, 0.010"]),
    ("last", ["0.010, 0.010", "0.010, 0.014"]),
])
def test_widest_point_in_both_orders(where, setup):
    print(f"the widest window at the {where} point of the tables")
    found = window.widest(window.windows(library(setup, FLAT, NEGATIVE, NEGATIVE), "dff"))
    assert found.total == pytest.approx(6.0)
    assert (found.clock_slew, found.data_slew) == ((10, 10) if where == "first" else (40, 40))


@pytest.mark.parametrize("larger", ["setup rise", "setup fall", "hold rise", "hold fall"])
def test_larger_data_edge_is_taken(larger):
    print(f"{larger} is 3 ps larger than its partner at every point")
    tables = {"setup rise": FLAT, "setup fall": FLAT, "hold rise": NEGATIVE, "hold fall": NEGATIVE}
    raised = {"setup rise": "0.013", "setup fall": "0.013", "hold rise": "-0.005", "hold fall": "-0.005"}[larger]
    tables[larger] = [f"{raised}, {raised}"] * 2
    found = window.widest(window.windows(library(*tables.values()), "dff"))
    assert found.total == pytest.approx(5.0)


def test_other_time_unit_is_read():
    print("tables in ps under a time_unit of 1ps")
    found = window.widest(window.windows(
        library(["10, 10", "10, 10"], ["9, 9", "9, 9"], ["-8, -8", "-8, -8"], ["-9, -9", "-9, -9"], unit="1ps",
                index_1="10, 40"), "dff"))
    assert found.total == pytest.approx(2.0)


def test_setup_without_hold_fails():
    print("a setup table without its hold")
    with pytest.raises(SpiceError, match="without its partner"):
        window.windows(library(FLAT, FLAT, NEGATIVE, NEGATIVE, hold=False), "dff")


@pytest.mark.parametrize("rows, message", [
    (["0.010, 0.010"], "is not 2 by 2"),
    (["0.010, 0.010, 0.010", "0.010, 0.010, 0.010"], "is not 2 by 2"),
    (["0.010, x", "0.010, 0.010"], "cannot read the numbers"),
])
def test_garbled_table_fails(rows, message):
    print("setup rise table", rows)
    with pytest.raises(SpiceError, match=message):
        window.windows(library(rows, FLAT, NEGATIVE, NEGATIVE), "dff")


def test_cell_without_constraints_or_absent_fails():
    text = library(FLAT, FLAT, NEGATIVE, NEGATIVE)
    print("a combinational cell and a missing cell")
    with pytest.raises(SpiceError, match="0 cells named other"):
        window.windows(text, "other")
    bare = liberty.parse('library (x) { time_unit : "1ns"; lu_table_template (constraint_template) '
                         '{ index_1 ("0.01, 0.04"); index_2 ("0.01, 0.04"); } cell (buf) { pin (A) { } } }')
    with pytest.raises(SpiceError, match="no setup or hold"):
        window.windows(bare, "buf")


def run_command(*arguments):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    command = [sys.executable, "-m", "cmlcells", "window", *arguments]
    print("running", " ".join(command[1:]))
    completed = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    print(completed.stdout + completed.stderr, end="")
    return completed


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_command_on_the_built_library(corner):
    path, = built.liberty(corner)
    completed = run_command("--cell", "cml_dff_x1", "--corner", corner)
    assert completed.returncode == 0
    figures = dict(line.split(" = ") for line in completed.stdout.splitlines() if " = " in line)
    found = window.widest(window.windows(liberty.parse(path.read_text()), "cml_dff_x1"))
    assert float(figures["setup_hold_ps"]) == pytest.approx(found.total, abs=0.001)
    assert float(figures["setup_ps"]) + float(figures["hold_ps"]) == pytest.approx(found.total, abs=0.002)


@pytest.mark.parametrize("arguments, message", [
    (["--cell", "cml_dff_x1"], "no corner"),
    (["--cell", "cml_dff_x1", "--corner", "ff"], "no corner ff"),
    (["--cell", "nokit_cell", "--corner", "tt"], "0 Liberty files of corner tt hold nokit_cell"),
    (["--cell", "cml_buf_x1", "--corner", "tt"], "no setup or hold"),
])
def test_command_without_its_input_fails(arguments, message):
    completed = run_command(*arguments)
    assert completed.returncode != 0
    assert message in completed.stderr
