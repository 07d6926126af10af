"""Verilog specify delays against the typical Liberty file."""

import re
from pathlib import Path

import pytest

from cmlcells import liberty, verilog
from cmlcells.spice import SpiceError
import built

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["cml_buf_x1", "cml_ef_x1", "cml_latch_x1", "cml_mux2_x1", "cml_dff_x1"]
PATH = re.compile(r"\((\w+) => (\w+)\) = \(([-\d.]+), ([-\d.]+)\);")
CHECK = re.compile(r"\$setuphold\((posedge|negedge) (\w+), (\w+), ([-\d.]+), ([-\d.]+)\);")


@pytest.fixture(scope="module")
def library():
    return liberty.parse(built.liberty("tt")[0].read_text())


def entries(table):
    """Every (row, column, value in ps) of a table."""
    return [(row, column, value * 1000.0)
            for row, values in enumerate(table) for column, value in enumerate(values)]


def timing(library, cell, output, related, kind=None):
    for group in liberty.one(liberty.one(library, "cell", cell), "pin", output).get_groups("timing"):
        if liberty.text(group, "related_pin") == related and kind in (None, liberty.text(group, "timing_type")):
            return group
    raise AssertionError(f"{cell}: no timing of {output} from {related}")


@pytest.mark.parametrize("cell", CELLS)
def test_each_path_delay_is_the_specified_entry(library, cell):
    print(f"verilog: {cell} path delays are the 20 ps, 17 fF entry of cml_tt.lib")
    text = built.models(cell)[0].read_text()
    paths = PATH.findall(text)
    assert paths, f"{cell} has no path delays"
    time = liberty.unit(library, "time_unit") / 1e-12
    load = liberty.unit(library, "capacitive_load_unit") / 1e-15
    slews = [round(value * time, 6) for value in liberty.index(library, "delay_template", "index_1")]
    loads = [round(value * load, 6) for value in liberty.index(library, "delay_template", "index_2")]
    wanted = (slews.index(20.0), loads.index(17.0))
    for related, output, rise, fall in paths:
        group = timing(library, cell, output, related)
        for name, value in (("cell_rise", float(rise)), ("cell_fall", float(fall))):
            table = liberty.values(liberty.one(group, name))
            found = [(row, column) for row, column, entry in entries(table) if abs(entry - value) < 0.0005]
            assert wanted in found, f"{cell} ({related} => {output}) {name} {value} ps is entry {found}"


@pytest.mark.parametrize("cell, edge", [("cml_latch_x1", "falling"), ("cml_dff_x1", "rising")])
def test_checks_are_the_largest_constraints(library, cell, edge):
    print(f"verilog: the $setuphold limits of {cell} are the largest entries of its tables, on the {edge} edge")
    text = built.models(cell)[0].read_text()
    checks = CHECK.findall(text)
    assert len(checks) == 1
    sense, clock, data, setup, hold = checks[0]
    assert sense == ("posedge" if edge == "rising" else "negedge")
    pin = liberty.one(liberty.one(library, "cell", cell), "pin", data)
    for kind, value in ((f"setup_{edge}", float(setup)), (f"hold_{edge}", float(hold))):
        group = [item for item in pin.get_groups("timing") if liberty.text(item, "timing_type") == kind][0]
        assert liberty.text(group, "related_pin") == clock
        largest = max(entry for name in ("rise_constraint", "fall_constraint")
                      for _, _, entry in entries(liberty.values(liberty.one(group, name))))
        assert value == pytest.approx(largest, abs=0.0005)


def test_mirror_has_no_specify():
    print("verilog: the bias mirror's model has no specify block")
    assert "specify" not in built.models("cml_bias")[0].read_text()


def test_entry_missing_from_the_grid_fails(library, monkeypatch):
    print("verilog: a wanted entry that the grid lacks fails")
    monkeypatch.setattr(verilog, "ENTRY_LOAD_FF", 18.0)
    with pytest.raises(SpiceError, match="no point at 18"):
        verilog.delay_entry(library)


def test_model_without_endmodule_fails(library):
    print("verilog: a source with no endmodule fails")
    with pytest.raises(SpiceError, match="endmodule"):
        verilog.model("module cml_buf_x1 (A);\n", library, "cml_buf_x1", "source.v", "cml_tt.lib")


def test_cell_missing_from_liberty_fails(library):
    print("verilog: a cell absent from the Liberty file fails")
    with pytest.raises(SpiceError, match="0 cells"):
        verilog.model("module nokit_cell;\nendmodule\n", library, "nokit_cell", "source.v", "cml_tt.lib")


def grid_library(time_unit, load_unit, slews, loads):
    return liberty.parse(f'library (x) {{ time_unit : "{time_unit}"; capacitive_load_unit {load_unit}; '
                         f'lu_table_template (delay_template) {{ index_1 ("{slews}"); index_2 ("{loads}"); }} }}')


@pytest.mark.parametrize("time_unit, load_unit, slews, loads", [
    ("1ns", "(1, pf)", "0.01, 0.02, 0.04", "0.005, 0.017, 0.04"),
    ("1ps", "(1, ff)", "10, 20, 40", "5, 17, 40"),
])
def test_entry_is_found_in_the_files_own_units(time_unit, load_unit, slews, loads):
    print(f"verilog: the 20 ps, 17 fF entry of a grid in {time_unit} and {load_unit}")
    assert verilog.delay_entry(grid_library(time_unit, load_unit, slews, loads)) == (1, 1)


def test_figures_in_another_unit_than_stated_fail():
    print("verilog: loads in fF under a capacitive_load_unit of pF have no 17 fF point")
    with pytest.raises(SpiceError, match="no point at 17"):
        verilog.delay_entry(grid_library("1ns", "(1, pf)", "0.01, 0.02, 0.04", "5, 17, 40"))


@pytest.mark.parametrize("text", ['library (x) { capacitive_load_unit (1, pf); }',
                                  'library (x) { time_unit : "1 fortnight"; capacitive_load_unit (1, pf); }'])
def test_missing_or_garbled_unit_fails(text):
    print(f"verilog: {text!r} is refused")
    with pytest.raises(SpiceError, match="time_unit"):
        verilog.delay_entry(liberty.parse(text))
