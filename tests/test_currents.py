"""Cell table currents against rows and schematics"""

import shutil
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cmlcells import currents  # noqa: E402

INPUTS = ["cells/library.yml", "signoff/cml.limits.toml", "signoff/cml.toml", "signoff/cml.cells.toml", "build/netlist", "benches",
          "rules/template.yml"]

# Currents of the real table, so that the cases follow a change of the cells
TABLE = yaml.safe_load((ROOT / "cells" / "library.yml").read_text())["cells"]
BUFFER = TABLE["cml_buf_x1"]["tail_ma"]
FOLLOWER = TABLE["cml_ef_x1"]["follower_ma"]
LATCH = TABLE["cml_latch_x1"]["tail_ma"]
SELECTOR = TABLE["cml_mux2_x1"]["tail_ma"]
FLIPFLOP = TABLE["cml_dff_x1"]["tail_ma"]
UNIT = 0.1


def units(current):
    return round(current / UNIT)


def bounds(centre, half=0.1):
    return round(centre * (1 - half), 4), round(centre * (1 + half), 4)


def copy_project(folder):
    """Copy the files that the check reads into a folder laid out as the project"""
    for name in INPUTS:
        source, target = ROOT / name, folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy(source, target)
    return folder


def edit_table(folder, cell, **changes):
    path = folder / "cells" / "library.yml"
    data = yaml.safe_load(path.read_text())
    for key, value in changes.items():
        if value is None:
            data["cells"][cell].pop(key)
        else:
            data["cells"][cell][key] = value
    path.write_text(yaml.safe_dump(data))


def edit_row(folder, name, low, high):
    path = folder / "signoff" / "cml.limits.toml"
    text = path.read_text()
    block = text[text.index(f'name = "{name}"'):]
    block = block[:block.index("[[spec]]")]
    old = [line for line in block.splitlines() if line.startswith(("min = ", "max = "))]
    edited = block
    for line, value in zip(old, (low, high)):
        edited = edited.replace(line, f"{line.split(' = ')[0]} = {value}")
    path.write_text(text.replace(block, edited))


def problems_of(folder):
    problems, checked = currents.check(folder)
    print(f"currents: {len(checked)} items checked")
    for problem in problems:
        print(f"currents: {problem}")
    return problems


def test_project_passes():
    problems = problems_of(ROOT)
    assert problems == []


# Rows just past their limits

@pytest.mark.parametrize("name, low, high", [
    ("buf_tail", *bounds(round(BUFFER + UNIT, 3))),
    ("buf_tail", *bounds(round(BUFFER - UNIT, 3))),
    ("buf_tail", *bounds(BUFFER, 0.11)),
    ("ef_follower", *bounds(FOLLOWER, 0.11)),
    ("bias_tail", *bounds(round(BUFFER + UNIT, 3))),
    ("latch_tail", *bounds(LATCH, 0.11)),
    ("dff_tail", *bounds(FLIPFLOP, 0.11)),
])
def test_row_past_its_limit_fails(tmp_path, name, low, high):
    print(f"currents: row {name} from {low} to {high} mA")
    edit_row(copy_project(tmp_path), name, low, high)
    assert any(f"row {name} spans" in problem for problem in problems_of(tmp_path))


def test_row_with_its_own_centre_passes(tmp_path):
    print("currents: buf_tail rewritten with the same bounds")
    edit_row(copy_project(tmp_path), "buf_tail", *bounds(BUFFER))
    assert problems_of(tmp_path) == []


# Table entries with no row

@pytest.mark.parametrize("cell, changes, expected", [
    ("cml_bias", {"helper_ma": 0.05}, "helper_ma is used by no row"),
    ("cml_ef_x1", {"tail_ma": 0.6, "tail_device": "XQF1"}, "no spec row"),
    ("cml_bias", {"tail_ma": 0.1, "reference_ma": None}, "row bias_tail spans"),
    ("cml_buf_x1", {"tail_ma": None}, "row buf_tail: no cell"),
    ("cml_latch_x1", {"tail_ma": None}, "row latch_tail: no cell"),
])
def test_table_entry_without_row_fails(tmp_path, cell, changes, expected):
    print(f"currents: {cell} with {changes}")
    edit_table(copy_project(tmp_path), cell, **changes)
    assert any(expected in problem for problem in problems_of(tmp_path))


# Table against the schematics, the supply and IREF

@pytest.mark.parametrize("cell, changes, expected", [
    ("cml_buf_x1", {"tail_ma": round(BUFFER + UNIT, 3), "supply_ma": round(BUFFER + UNIT, 3)}, f"XQT has Nx={units(BUFFER)}"),
    ("cml_ef_x1", {"follower_ma": round(FOLLOWER - UNIT, 3), "supply_ma": 2 * (round(FOLLOWER - UNIT, 3))},
     f"XQS1 has Nx={units(FOLLOWER)}"),
    ("cml_mux2_x1", {"tail_device": ["XQT", "XQS1"]}, f"XQT+XQS1 has Nx={units(SELECTOR) + 1}"),
    ("cml_latch_x1", {"tail_device": "XQT9"}, "has no XQT9"),
    ("cml_latch_x1", {"tail_device": None}, "needs tail_device"),
    ("cml_buf_x1", {"supply_ma": round(BUFFER + UNIT, 3)}, f"supply_ma {round(BUFFER + UNIT, 3):g} is not"),
    ("cml_ef_x1", {"supply_ma": FOLLOWER}, f"supply_ma {FOLLOWER:g} is not"),
    ("cml_bias", {"reference_ma": 0.2}, "not reference_ma 0.2"),
    ("cml_bias", {"supply_ma": 0.05}, "below reference_ma"),
])
def test_disagreeing_entry_fails(tmp_path, cell, changes, expected):
    print(f"currents: {cell} with {changes}")
    edit_table(copy_project(tmp_path), cell, **changes)
    assert any(expected in problem for problem in problems_of(tmp_path))


# A cell of two tails

@pytest.mark.parametrize("changes, expected", [
    ({"tail_device": ["XQT1"]}, "1 tail devices for 2 tails"),
    ({"tail_device": ["XQT1", "XQT2", "XQC1"]}, "3 tail devices for 2 tails"),
    ({"tails": "two"}, "is not a whole number of tails"),
    ({"tails": 0}, "is not a whole number of tails"),
    ({"tails": True}, "is not a whole number of tails"),
    ({"supply_ma": FLIPFLOP}, f"supply_ma {FLIPFLOP:g} is not 2 times tail_ma"),
    ({"tails": 1, "supply_ma": FLIPFLOP}, f"XQT1+XQT2 has Nx={2 * units(FLIPFLOP)}"),
    ({"tails": 3, "supply_ma": round(3 * FLIPFLOP, 3)}, "has no filter device XRB5"),
])
def test_disagreeing_flipflop_fails(tmp_path, changes, expected):
    print(f"currents: cml_dff_x1 with {changes}")
    edit_table(copy_project(tmp_path), "cml_dff_x1", **changes)
    assert any(expected in problem for problem in problems_of(tmp_path))


@pytest.mark.parametrize("device, name", [("XQT2", "tail"), ("XRB3", "filter"), ("XMB4", "filter")])
def test_second_tail_off_its_size_fails(tmp_path, device, name):
    path = copy_project(tmp_path) / "build" / "netlist" / "cml_dff_x1.cdl"
    line = next(line for line in path.read_text().splitlines() if line.startswith(device + " "))
    changed = line.replace(f"Nx={units(FLIPFLOP)}", f"Nx={units(FLIPFLOP) - 1}").replace("l=4.27e-6", "l=4.28e-6") \
        .replace("ng=3", "ng=2")
    assert changed != line
    path.write_text(path.read_text().replace(line, changed))
    print(f"currents: the second tail's {name} device {device} as {changed}")
    assert any(problem.startswith(f"cml_dff_x1: {device} has") for problem in problems_of(tmp_path))


def test_netlist_with_other_nx_fails(tmp_path):
    path = copy_project(tmp_path) / "build" / "netlist" / "cml_ef_x1.cdl"
    drawn, other = f"XQS2 S2 BS2 E2 VEE npn13G2 Nx={units(FOLLOWER)}", f"XQS2 S2 BS2 E2 VEE npn13G2 Nx={units(FOLLOWER) + 1}"
    assert drawn in path.read_text()
    path.write_text(path.read_text().replace(drawn, other))
    print(f"currents: XQS2 of cml_ef_x1 drawn with Nx={units(FOLLOWER) + 1}")
    assert any(f"XQS2 has Nx={units(FOLLOWER) + 1}" in problem for problem in problems_of(tmp_path))


# Base filters against the template's rule

def filter_line(path, name):
    return next(line for line in path.read_text().splitlines() if line.startswith(name + " "))


def test_filter_rule_by_hand():
    rules = yaml.safe_load((ROOT / "rules" / "template.yml").read_text())
    # 0.7 kohm mA over 0.7 mA, split on two sides: 2000 ohm, less 70 ohm at each end, at 260 ohm
    # per square over 0.506 um: 3.62 um; 0.18 ns over 2000 ohm is 90 fF, three 30 fF fingers
    assert currents.filter_size(rules, 0.7, 2) == (3.62, 3)
    assert currents.filter_size(rules, 0.7, 1) == (1.67, 6)
    assert currents.filter_size(rules, 1.0, 2) == (2.45, 4)


@pytest.mark.parametrize("cell, name, old, new, expected", [
    ("cml_buf_x1", "XRB2", "l=3.62e-6", "l=3.63e-6", "XRB2 has l="),
    ("cml_buf_x1", "XRB1", "l=3.62e-6", "l=3.61e-6", "XRB1 has l="),
    ("cml_latch_x1", "XMB1", "ng=3", "ng=2", "XMB1 has ng=2"),
    ("cml_mux2_x1", "XMB2", "w=16u", "w=12u", "XMB2 has w="),
    ("cml_ef_x1", "XMB2", "sg13_lv_nmos", "sg13_hv_nmos", "XMB2 is sg13_hv_nmos, not sg13_lv_nmos"),
])
def test_filter_off_the_rule_fails(tmp_path, cell, name, old, new, expected):
    path = copy_project(tmp_path) / "build" / "netlist" / f"{cell}.cdl"
    line = filter_line(path, name)
    assert old in line
    path.write_text(path.read_text().replace(line, line.replace(old, new)))
    print(f"currents: {cell} {name} with {new} in place of {old}")
    assert any(expected in problem for problem in problems_of(tmp_path))


def test_missing_filter_fails(tmp_path):
    path = copy_project(tmp_path) / "build" / "netlist" / "cml_buf_x1.cdl"
    path.write_text(path.read_text().replace(filter_line(path, "XRB2") + "\n", ""))
    print("currents: cml_buf_x1 without XRB2")
    assert any("has no filter device XRB2" in problem for problem in problems_of(tmp_path))


def test_garbled_filter_value_fails(tmp_path):
    path = copy_project(tmp_path) / "build" / "netlist" / "cml_buf_x1.cdl"
    line = filter_line(path, "XRB1")
    path.write_text(path.read_text().replace(line, line.replace("l=3.62e-6", "l=three")))
    with pytest.raises(currents.CurrentError, match="not a number"):
        currents.check(tmp_path)


def test_mirror_row_with_two_fed_cells_fails(tmp_path):
    path = copy_project(tmp_path) / "benches" / "bias_tail.sp"
    path.write_text(path.read_text().replace("VTAIL tail 0 0", "VTAIL tail 0 0\nXLATCH vcc a_n vcc a_n q q_n vb vcc 0 cml_latch_x1"))
    print("currents: bias_tail feeds a buffer and a latch")
    assert any("row bias_tail: its bench bias_tail feeds 2 cells" in problem for problem in problems_of(tmp_path))


def test_bench_with_other_reference_fails(tmp_path):
    path = copy_project(tmp_path) / "benches" / "buf_dc.sp"
    path.write_text(path.read_text().replace("IREF vcc iref 100u", "IREF vcc iref 120u"))
    print("currents: buf_dc feeds 120 uA")
    assert any("buf_dc.sp feeds XBIAS with 0.12 mA" in problem for problem in problems_of(tmp_path))


# Inputs that cannot be read

@pytest.mark.parametrize("name, text", [
    ("cells/library.yml", None),
    ("cells/library.yml", "cells: [cml_buf_x1\n"),
    ("cells/library.yml", "other: 1\n"),
    ("cells/library.yml", "cells:\n  cml_ef_x1: {rows: ef, follower_ma: '0.3'}\n"),
    ("signoff/cml.limits.toml", None),
    ("signoff/cml.limits.toml", "[[spec]\nname = \"buf_tail\"\n"),
    ("signoff/cml.limits.toml", "kind = \"cells\"\n"),
    ("signoff/cml.cells.toml", None),
    ("signoff/cml.cells.toml", "[[cell]\nname = \"cml_buf_x1\"\n"),
    ("build/netlist/cml_buf_x1.cdl", None),
    ("build/netlist/cml_buf_x1.cdl", ".subckt cml_other A\n.ends\n"),
])
def test_unreadable_input_fails(tmp_path, name, text):
    path = copy_project(tmp_path) / name
    path.unlink()
    if text is not None:
        path.write_text(text)
    print(f"currents: {name} {'missing' if text is None else 'garbled'}")
    with pytest.raises(currents.CurrentError):
        currents.check(tmp_path)


def test_command_exit_codes(tmp_path, capsys):
    assert currents.main(["--root", str(ROOT)]) == 0
    edit_table(copy_project(tmp_path), "cml_buf_x1", supply_ma=round(BUFFER + UNIT, 3))
    assert currents.main(["--root", str(tmp_path)]) == 1
    (tmp_path / "cells" / "library.yml").unlink()
    assert currents.main(["--root", str(tmp_path)]) == 2
    print(capsys.readouterr().out.strip().splitlines()[-1])
