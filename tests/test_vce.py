"""VCE bench tests."""

import io
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cmlcells import vce  # noqa: E402
from cmlcells.spice import SpiceError, failure_lines  # noqa: E402
import built  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "vce_buf_schematic.spice"
HEADER = CASES / "vce_header_tt.spice"

# VBE at 27 °C from the hbt_typ table, interpolated in log(I)
VBE_AT_300_UA = 0.824
VBE_AT_1_MA = 0.875
TAIL_CURRENT = 0.59e-3
TAIL_RESISTOR = 249.0


def vbe(current):
    share = math.log(current / 0.3e-3) / math.log(1.0e-3 / 0.3e-3)
    return VBE_AT_300_UA + share * (VBE_AT_1_MA - VBE_AT_300_UA)


def run_command(*arguments):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    command = [sys.executable, "-m", "cmlcells", "vce", *map(str, arguments)]
    print("running", " ".join(command[1:]))
    completed = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    print(completed.stdout + completed.stderr, end="")
    print("exit", completed.returncode)
    return completed


def reading(device, value, state="A=1"):
    return vce.Reading(device, value, state, 27.0, 2.5)


# Judging

@pytest.mark.parametrize("value, code", [(1.401, 1), (1.400, 0)])
def test_limit(tmp_path, value, code):
    print(f"judging {value} V against --limit 1.40")
    out = io.StringIO()
    results = [reading("XQ1", 0.9), reading("XQ2", value, "A=0")]
    assert vce.report("cml_buf_x1", results, tmp_path / "vce_table.md", 1.40, out=out) == code
    assert f"vce_max = {value:.4f}" in out.getvalue()


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_least_in_either_order(order):
    results = [reading("XQ1", 1.1, "A=1"), reading("XQT", 0.6, "A=0")][::order]
    print("order", [item.device for item in results])
    assert vce.worst(results)[:2] == ("XQ1", 1.1)
    assert vce.least(results)[:2] == ("XQT", 0.6)
    assert vce.worst(results)[2] == "A=1, 27 °C, VCC 2.500 V"


def test_no_readings_is_an_error():
    print("judging an empty list")
    with pytest.raises(SpiceError):
        vce.worst([])


# Parsing

def test_continuation_and_hierarchy():
    text = """
.subckt half IN OUT VCC VEE
XQ OUT IN
+ N1 VEE npn13G2 Nx=1
.ends
.subckt top A Y VCC VEE
X1 A M VCC VEE half
X2 M Y VCC VEE / half
.ends
"""
    devices = vce.parse_devices(text, "top")
    print([(device.name, device.collector, device.emitter) for device in devices])
    assert [device.name for device in devices] == ["x1.XQ", "x2.XQ"]
    assert (devices[0].collector, devices[0].base, devices[0].emitter) == ("m", "a", "x1.n1")
    assert (devices[1].collector, devices[1].base, devices[1].substrate) == ("y", "m", "vee")


@pytest.mark.parametrize("log, reason", [
    ("@state 0\np0 = 1.0e+00\n", "no value"),
    ("@state 0\np0 = 1.0e+00\np1 = nan\n", "nan"),
    ("@state 0\np0 = 1.0e+00\np1 = abc\n", "cannot read"),
])
def test_unreadable_log(log, reason):
    print("log", repr(log))
    with pytest.raises(SpiceError, match=reason):
        vce.parse_op_log(log, 1, 2)


def test_wrong_temperature_is_seen():
    print("deck at -40 °C, log at 27 °C")
    with pytest.raises(SpiceError, match="not -40"):
        vce.check_temperature("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", -40.0)


def test_aborted_op_is_seen():
    lines = failure_lines("Note: Starting true gmin stepping\nop simulation(s) aborted\n")
    print(lines)
    assert lines == ["op simulation(s) aborted"]


# Bad inputs

def schematic_without(word):
    return "\n".join(line for line in SCHEMATIC.read_text().splitlines() if word not in line)


@pytest.mark.parametrize("case, message", [
    ("missing", "does not exist"),
    ("empty", "is empty"),
    ("vce_garbled_no_subckt.spice", "no .subckt cml_buf_x1"),
    ("vce_garbled_short_npn.spice", "needs 4 nodes"),
    ("dropped", "3 npn13G2 in the netlist, 4 in the cell table"),
    ("no_npn", "holds no npn13G2"),
])
def test_bad_netlist_fails(tmp_path, case, message):
    netlist = tmp_path / f"{case}.spice"
    if case == "empty":
        netlist.write_text("")
    elif case == "dropped":
        netlist.write_text(schematic_without("XQD E1"))
    elif case == "no_npn":
        netlist.write_text(schematic_without("npn13G2"))
    elif case != "missing":
        netlist = CASES / case
    completed = run_command("--cell", "cml_buf_x1", "--netlist", netlist, "--header", HEADER,
                            "--workdir", tmp_path, "--vdd", 2.5)
    assert completed.returncode != 0
    assert message in completed.stderr
    assert "vce_max" not in completed.stdout


def test_failed_operating_point(tmp_path):
    completed = run_command("--cell", "cml_buf_x1", "--netlist", SCHEMATIC,
                            "--header", CASES / "vce_header_no_convergence.spice",
                            "--workdir", tmp_path, "--vdd", 2.5)
    assert completed.returncode != 0
    assert "ngspice reported" in completed.stderr
    assert "vce_max" not in completed.stdout


def test_no_netlist_given(tmp_path):
    completed = run_command("--cell", "cml_buf_x1", "--header", HEADER, "--workdir", tmp_path)
    assert completed.returncode != 0
    assert "give --netlist or set SIGNOFF_NETLIST" in completed.stderr


# ngspice runs

def test_tail_device_against_hand_value(tmp_path):
    netlists = built.extracted("cml_buf_x1", "cml_bias")
    print("netlists", *(path.relative_to(ROOT) for path in netlists))
    results = vce.bench("cml_buf_x1", [str(path) for path in netlists], str(HEADER),
                        tmp_path, supply=2.5)
    tail = [item for item in results
            if item.device == "XQT" and item.temperature == 27 and item.supply == 2.5]
    hand = 2.5 - 2 * vbe(0.6e-3) - TAIL_CURRENT * TAIL_RESISTOR
    print(f"XQT at 27 °C and 2.5 V: bench {', '.join(f'{item.vce:.4f}' for item in tail)} V, "
          f"hand {hand:.4f} V")
    assert len(tail) == 2
    for item in tail:
        assert abs(item.vce - hand) < 0.030


def test_command_on_extracted(tmp_path):
    netlists = [argument for path in built.extracted("cml_buf_x1", "cml_bias") for argument in ("--netlist", path)]
    completed = run_command("--cell", "cml_buf_x1", *netlists, "--header", HEADER,
                            "--workdir", tmp_path, "--vdd", 2.5, "--limit", 1.40)
    assert completed.returncode == 0
    figures = dict(line.split(" = ") for line in completed.stdout.splitlines() if " = " in line
                   and not line.startswith("*"))
    print("figures", figures)
    assert set(figures) == {"vce_max", "vce_min"}
    assert 0.0 < float(figures["vce_min"]) < float(figures["vce_max"]) < 1.40
    table = (tmp_path / "vce_table.md").read_text()
    assert all(f"| {name} |" in table for name in ("XQ1", "XQ2", "XQD", "XQT"))


def test_lower_level_inputs_through_followers(tmp_path):
    results = vce.bench("vce_lower_pair", [str(CASES / "vce_lower_pair.spice"), str(SCHEMATIC)],
                        str(HEADER), tmp_path, supply=2.5, table=CASES / "vce_lower_pair.yml")
    tail = [item for item in results
            if item.device == "XQT" and item.temperature == 27 and item.supply == 2.5]
    hand = 2.5 - vbe(0.3e-3) - vbe(0.6e-3) - TAIL_CURRENT * TAIL_RESISTOR
    print(f"XQT behind L1 inputs at 27 °C and 2.5 V: bench {tail[0].vce:.4f} V, hand {hand:.4f} V")
    assert abs(tail[0].vce - hand) < 0.030
