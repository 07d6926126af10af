"""Setup plus hold bench."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cmlcells import characterize, liberty, window  # noqa: E402
from cmlcells.spice import SpiceError  # noqa: E402
import built  # noqa: E402

# The bench at 20 ps slews must lie within the Liberty table's entries at 10 and 40 ps, widened by
# one 0.31 ps step of the searches. The tables bend between their points, so reading them bilinearly
# at 20 ps missed the bench's setup by 1.25 ps at tt.
STEP_PS = 80.0 / 2 ** 8


def found(setup_rise=10.0, setup_fall=10.0, hold_rise=-8.0, hold_fall=-8.0):
    return {("setup", True): setup_rise, ("setup", False): setup_fall,
            ("hold", True): hold_rise, ("hold", False): hold_fall}


@pytest.mark.parametrize("values, expected", [
    (found(), (10.0, -8.0, 2.0)),
    (found(setup_rise=11.0), (11.0, -8.0, 3.0)),
    (found(setup_fall=11.0), (11.0, -8.0, 3.0)),
    (found(hold_rise=-7.0), (10.0, -7.0, 3.0)),
    (found(hold_fall=-7.0), (10.0, -7.0, 3.0)),
])
def test_larger_edge_of_each_is_added(values, expected):
    print(f"searches {values}: setup, hold and window {expected}")
    assert window.window(values) == pytest.approx(expected)


def test_missing_search_fails():
    values = found()
    values.pop(("hold", False))
    print("searches without the hold of falling data")
    with pytest.raises(SpiceError, match="no hold fall"):
        window.window(values)


def test_report_prints_each_search(capsys):
    window.report(found(setup_fall=11.5))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print("printed", printed)
    assert printed["setup_fall_ps"] == "11.500" and printed["setup_hold_ps"] == "3.500"


@pytest.mark.parametrize("cell, message", [("cml_buf_x1", "no setup and hold"),
                                           ("nokit_cell", "not in the cell table")])
def test_cell_without_constraints_fails(cell, message):
    with pytest.raises(SpiceError, match=message):
        window.read_cell(cell)


def run_command(*arguments):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    command = [sys.executable, "-m", "cmlcells", "window", *map(str, arguments)]
    print("running", " ".join(command[1:]))
    completed = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    print(completed.stdout + completed.stderr, end="")
    return completed


@pytest.mark.parametrize("drop, message", [("--netlist", "no netlist"), ("--header", "no model header"),
                                           ("--vbe", "no corner supply or VBE"), ("--corner", "no corner")])
def test_command_without_its_input_fails(tmp_path, drop, message):
    arguments = {"--netlist": tmp_path / "cells.spice", "--header": tmp_path / "header.spice",
                 "--workdir": tmp_path, "--corner": "tt", "--vdd": 2.5, "--vbe": 0.82}
    arguments.pop(drop)
    completed = run_command("--cell", "cml_dff_x1", *[item for pair in arguments.items() for item in pair])
    assert completed.returncode != 0
    assert message in completed.stderr


def test_bench_against_the_liberty_tables(tmp_path):
    print("window: the searches at 20 ps on the extracted flip-flop at tt against the entries of cml_tt.lib "
          "at 10 and 40 ps")
    tt = [corner for corner in characterize.read_corners() if corner.name == "tt"][0]
    header = tmp_path / "header.spice"
    header.write_text("\n".join(characterize.header(tt)) + "\n")
    netlists = [item for path in built.extracted("cml_dff_x1", "cml_bias") for item in ("--netlist", path)]
    completed = run_command("--cell", "cml_dff_x1", *netlists, "--header", header, "--workdir", tmp_path,
                            "--corner", "tt", "--vdd", tt.vdd, "--vbe", tt.params["vbe"])
    assert completed.returncode == 0
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in completed.stdout.splitlines() if " = " in line)}

    library = liberty.parse(built.liberty("tt")[0].read_text())
    scale = liberty.unit(library, "time_unit") / 1e-12
    slews = [value * scale for value in liberty.index(library, "constraint_template", "index_1")]
    assert slews[0] < window.SLEW_PS < slews[-1]
    pin = liberty.one(liberty.one(library, "cell", "cml_dff_x1"), "pin", "D")
    compared = 0
    for group in pin.get_groups("timing"):
        kind = liberty.text(group, "timing_type").split("_")[0]
        for name, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            entries = [value * scale for row in liberty.values(liberty.one(group, name)) for value in row]
            bench = printed[f"{kind}_{edge}_ps"]
            print(f"{kind} {edge}: bench {bench:.3f} ps, Liberty {min(entries):.3f} ps to {max(entries):.3f} ps")
            assert min(entries) - STEP_PS <= bench <= max(entries) + STEP_PS
            compared += 1
    assert compared == 4
    assert printed["setup_hold_ps"] == pytest.approx(printed["setup_ps"] + printed["hold_ps"], abs=0.002)
