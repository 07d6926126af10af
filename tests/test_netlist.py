"""Cell netlist checks"""

import re
from pathlib import Path

import pytest

import built
from cmlcells.spice import read_subckts

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "netlist"

# Port order per cell
PORTS = {
    "cml_bias": ["IREF", "VB", "VCC", "VEE"],
    "cml_buf_x1": ["A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"],
    "cml_ef_x1": ["A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"],
    "cml_latch_x1": ["D", "D_N", "CK", "CK_N", "Q", "Q_N", "VB", "VCC", "VEE"],
    "cml_mux2_x1": ["D0", "D0_N", "D1", "D1_N", "S", "S_N", "Y", "Y_N", "VB", "VCC", "VEE"],
    "cml_dff_x1": ["D", "D_N", "CK", "CK_N", "Q", "Q_N", "VB", "VCC", "VEE"],
}

MULTIPLIER = re.compile(r"(?:^|\s)m\s*=\s*(\S+)", re.IGNORECASE)


@pytest.fixture(scope="module")
def netlists():
    # Take the netlists that make wrote from the schematics
    paths = built.netlists(*PORTS)
    print(f"reading {', '.join(str(path.relative_to(ROOT)) for path in paths)}")
    return paths[0].parent


@pytest.mark.parametrize("cell", PORTS)
def test_matches_committed(netlists, cell):
    fresh = (netlists / f"{cell}.cdl").read_text()
    committed = COMMITTED / f"{cell}.cdl"
    print(f"comparing {committed.relative_to(ROOT)} with the built netlist")
    assert committed.is_file(), f"{committed} missing"
    assert fresh == committed.read_text(), (
        f"{committed.relative_to(ROOT)} is stale; run make views"
    )


@pytest.mark.parametrize("cell", PORTS)
def test_port_order(netlists, cell):
    subckts = read_subckts((netlists / f"{cell}.cdl").read_text())
    print(f"{cell}: subcircuits {', '.join(subckts)}")
    assert list(subckts) == [cell]
    assert subckts[cell].name == cell
    assert subckts[cell].ports == PORTS[cell]


@pytest.mark.parametrize("cell", PORTS)
def test_no_multiplier(netlists, cell):
    print(f"{cell}: scanning for m= other than 1")
    for number, line in enumerate((netlists / f"{cell}.cdl").read_text().splitlines(), 1):
        if line.startswith("*"):
            continue
        for value in MULTIPLIER.findall(line):
            assert value == "1", f"{cell}.cdl line {number} carries m={value}: {line}"
