"""Cell netlist checks"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "netlist.sh"
COMMITTED = ROOT / "netlist"

# Port order per cell
PORTS = {
    "cml_bias": ["IREF", "VB", "VCC", "VEE"],
    "cml_buf_x1": ["A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"],
    "cml_ef_x1": ["A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"],
    "cml_latch_x1": ["D", "D_N", "CK", "CK_N", "Q", "Q_N", "VB", "VCC", "VEE"],
    "cml_mux2_x1": ["D0", "D0_N", "D1", "D1_N", "S", "S_N", "Y", "Y_N", "VB", "VCC", "VEE"],
}

MULTIPLIER = re.compile(r"(?:^|\s)m\s*=\s*(\S+)", re.IGNORECASE)


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    # Require xschem
    # A missing tool fails the run: a skip would let stale netlists pass.
    if shutil.which("xschem") is None:
        pytest.fail("xschem not found on PATH; cannot regenerate netlists")

    # Regenerate all cells
    outdir = tmp_path_factory.mktemp("netlist")
    cmd = [str(SCRIPT), "-o", str(outdir), *PORTS]
    print(f"running {' '.join(cmd)}")
    run = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    print(run.stdout, end="")
    print(run.stderr, end="")
    assert run.returncode == 0, f"netlist.sh exited with {run.returncode}"
    return outdir


def subckt_line(text):
    # Find the .subckt card
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()
    return []


@pytest.mark.parametrize("cell", PORTS)
def test_matches_committed(regenerated, cell):
    fresh = (regenerated / f"{cell}.cdl").read_text()
    committed = COMMITTED / f"{cell}.cdl"
    print(f"comparing {committed.relative_to(ROOT)} with the regenerated netlist")
    assert committed.is_file(), f"{committed} missing"
    assert fresh == committed.read_text(), (
        f"netlist/{cell}.cdl is stale; run scripts/netlist.sh -o netlist {cell}"
    )


@pytest.mark.parametrize("cell", PORTS)
def test_port_order(regenerated, cell):
    words = subckt_line((regenerated / f"{cell}.cdl").read_text())
    print(f"{cell}: {' '.join(words)}")
    assert words[:2] == [".subckt", cell]
    assert words[2:] == PORTS[cell]


@pytest.mark.parametrize("cell", PORTS)
def test_no_multiplier(regenerated, cell):
    print(f"{cell}: scanning for m= other than 1")
    for number, line in enumerate((regenerated / f"{cell}.cdl").read_text().splitlines(), 1):
        if line.startswith("*"):
            continue
        for value in MULTIPLIER.findall(line):
            assert value == "1", f"{cell}.cdl line {number} carries m={value}: {line}"
