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

from cmlcells import mirror, table, vce  # noqa: E402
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


def check_tail(results, hand, count, where, within):
    """Compare every XQT reading at 27 °C and 2.5 V (in states naming within) with a hand value."""
    tail = [item for item in results if item.device == "XQT" and item.temperature == 27
            and item.supply == 2.5 and within in item.state]
    print(f"XQT{where} at 27 °C and 2.5 V: bench {', '.join(f'{item.vce:.4f}' for item in tail)} V, "
          f"hand {hand:.4f} V")
    assert len(tail) == count
    for item in tail:
        assert abs(item.vce - hand) < 0.030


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
    results, wrong = vce.bench("cml_buf_x1", [str(path) for path in netlists], str(HEADER),
                               tmp_path, supply=2.5)
    assert wrong == []

    # Take the tail from the cell table and its emitter resistor from the schematic
    tail = table.load()["cml_buf_x1"]["tail_ma"] * 1e-3
    schematic = built.netlists("cml_buf_x1")[0].read_text()
    resistor = mirror.rppd_resistance(mirror.instance(schematic, "cml_buf_x1", "XRE"))
    print(f"tail {tail * 1e3:g} mA from the cell table, XRE {resistor:.1f} ohm")
    check_tail(results, 2.5 - 2 * vbe(tail) - tail * resistor, 2, "", within="A=")


def test_command_on_extracted(tmp_path):
    netlists = [argument for path in built.extracted("cml_buf_x1", "cml_bias") for argument in ("--netlist", path)]
    completed = run_command("--cell", "cml_buf_x1", *netlists, "--header", HEADER,
                            "--workdir", tmp_path, "--vdd", 2.5, "--limit", 1.40)
    assert completed.returncode == 0
    figures = dict(line.split(" = ") for line in completed.stdout.splitlines() if " = " in line
                   and not line.startswith("*"))
    print("figures", figures)
    assert set(figures) == {"vce_max", "vce_min", "wrong_states"}
    assert figures["wrong_states"] == "0"
    assert 0.0 < float(figures["vce_min"]) < float(figures["vce_max"]) < 1.40
    table = (tmp_path / "vce_table.md").read_text()
    assert all(f"| {name} |" in table for name in ("XQ1", "XQ2", "XQD", "XQT"))


def test_lower_level_inputs_through_followers(tmp_path):
    results, _ = vce.bench("vce_lower_pair", [str(CASES / "vce_lower_pair.spice"), str(SCHEMATIC)],
                           str(HEADER), tmp_path, supply=2.5, table=CASES / "vce_lower_pair.yml")
    check_tail(results, 2.5 - vbe(0.3e-3) - vbe(0.6e-3) - TAIL_CURRENT * TAIL_RESISTOR, 2,
               " behind L1 inputs", within="CK=")


# Sequential cells

LATCH = CASES / "vce_latch_schematic.spice"


def latch_run(states):
    return vce.Run(Path("."), "", 27.0, 2.5, states, [], ["out_q", "out_q_n"], {}, [("out_q", "out_q_n")])


def test_latch_states_cover_both_stored_values():
    entry = vce.read_table()["cml_latch_x1"]
    labels = [state.label for state in vce.solved_states(entry)]
    print("states", labels)
    assert sorted(labels) == sorted([
        "D=1 CK=1", "D=0 CK=1",
        "D=1 CK=0 Q=1", "D=1 CK=0 Q=0", "D=0 CK=0 Q=1", "D=0 CK=0 Q=0",
    ])


@pytest.mark.parametrize("stored, difference, held", [
    (True, 0.161, True), (True, 0.159, False), (False, -0.161, True), (False, -0.159, False),
    (True, -0.30, False), (False, 0.30, False),
])
def test_stored_value_bound(stored, difference, held):
    print(f"stored {int(stored)}, v(q) - v(q_n) = {difference} V")
    run = latch_run([vce.State("D=1 CK=0 Q=1", {}, stored, {0: stored}, 0)])
    wrong = vce.check_stored(run, [[2.5, 2.5 - difference]])
    print("wrong", wrong)
    assert (wrong == []) == held
    assert all("did not hold" in message for message in wrong)


@pytest.mark.parametrize("moved, settled", [(0.00099, True), (0.00101, False)])
def test_settling_bound(moved, settled):
    print(f"a hold state that moved {1000 * moved:.2f} mV in its last 0.2 ns")
    run = latch_run([vce.State("D=1 CK=0 Q=1", {}, True, {0: True}, 0)])
    final, earlier = [[2.5, 2.18]], [[2.5 - moved, 2.18]]
    if settled:
        vce.check_settled(run, final, earlier)
    else:
        with pytest.raises(SpiceError, match="not settled"):
            vce.check_settled(run, final, earlier)


@pytest.mark.parametrize("storage, message", [
    ({"pair": ["D", "D_N"], "hold": {"CK": 0}}, "must name two outputs"),
    ({"pair": ["Q"], "hold": {"CK": 0}}, "must name two outputs"),
    ({"pair": ["Q", "Q_N"]}, "needs a hold condition"),
    ({"pair": ["Q", "Q_N"], "hold": {"Q": 0}}, "must set an input"),
    ({"pair": ["Q", "Q_N"], "hold": {"CK": 2}}, "must set an input"),
    ("Q Q_N", "must name two outputs"),
])
def test_garbled_storage_entry(storage, message):
    entry = dict(vce.read_table()["cml_latch_x1"], storage=storage)
    print("storage", storage)
    with pytest.raises(SpiceError, match=message):
        vce.solved_states(entry)


# Two storage elements

def flipflop_entry(master_data=("D", "D_N"), master_inner=True):
    """A master-slave flip-flop's table entry, the master's pair inside the cell."""
    entry = {
        "ports": ["D", "D_N", "CK", "CK_N", "Q", "Q_N", "VB", "VCC", "VEE"],
        "pins": {"D": {"direction": "input", "level": "L0"}, "D_N": {"direction": "input", "level": "L0"},
                 "CK": {"direction": "input", "level": "L1"}, "CK_N": {"direction": "input", "level": "L1"},
                 "Q": {"direction": "output", "level": "L0"}, "Q_N": {"direction": "output", "level": "L0"},
                 "VB": {"direction": "input", "level": "bias"}},
        "pairs": [["D", "D_N"], ["CK", "CK_N"], ["Q", "Q_N"]],
        "storage": [{"pair": ["QM", "QM_N"], "hold": {"CK": 1}, "data": list(master_data), "inner": master_inner},
                    {"pair": ["Q", "Q_N"], "hold": {"CK": 0}, "data": ["QM", "QM_N"]}],
    }
    return entry


def test_flipflop_states_hold_master_and_slave_either_way():
    states = {state.label: state for state in vce.solved_states(flipflop_entry())}
    print("states", sorted(states))
    assert sorted(states) == sorted(f"D={data} CK={clock} {pin}={value}" for data in (0, 1)
                                    for clock, pin in ((1, "QM"), (0, "Q")) for value in (0, 1))

    # The slave follows a holding master; an open master follows D under a holding slave
    assert states["D=0 CK=1 QM=1"].expected == {0: True, 1: True}
    assert states["D=0 CK=1 QM=1"].holder == 0
    assert states["D=1 CK=0 Q=0"].expected == {0: True, 1: False}
    assert states["D=1 CK=0 Q=0"].holder == 1
    assert {(state.expected[0], state.expected[1]) for state in states.values()} == {
        (True, True), (False, False), (True, False), (False, True)}


def test_divider_master_follows_the_inverted_slave():
    entry = flipflop_entry(master_data=("Q_N", "Q"), master_inner=False)
    entry["ports"] = ["CK", "CK_N", "Q", "Q_N", "QM", "QM_N", "VB", "VCC", "VEE"]
    entry["pins"] = {pin: info for pin, info in entry["pins"].items() if not pin.startswith("D")}
    entry["pins"] |= {"QM": {"direction": "output", "level": "L0"}, "QM_N": {"direction": "output", "level": "L0"}}
    entry["pairs"] = [["CK", "CK_N"], ["Q", "Q_N"], ["QM", "QM_N"]]
    states = {state.label: state for state in vce.solved_states(entry)}
    print("states", {label: state.expected for label, state in states.items()})
    assert states["CK=0 Q=1"].expected == {0: False, 1: True}
    assert states["CK=1 QM=0"].expected == {0: False, 1: False}


def test_both_elements_holding_at_once_fails():
    entry = flipflop_entry()
    entry["storage"][0]["hold"] = {"CK": 0}
    print("master and slave both holding while CK is low")
    with pytest.raises(SpiceError, match="2 storage elements hold at once"):
        vce.solved_states(entry)


@pytest.mark.parametrize("change, message", [
    ({"data": ["D", "Q"]}, "neither an input pair nor another element"),
    ({"data": ["QM", "QM_N"]}, "neither an input pair nor another element"),
    ({"data": "D"}, "must name a pair"),
    ({"inner": "yes"}, "is not true or false"),
    ({"pair": ["D", "QM_N"]}, "no ports of the cell"),
    ({"inner": False}, "must name two outputs"),
])
def test_garbled_storage_element(change, message):
    entry = flipflop_entry()
    entry["storage"][0].update(change)
    print("master element", entry["storage"][0])
    with pytest.raises(SpiceError, match=message):
        vce.solved_states(entry)


def test_same_pair_stored_twice_fails():
    entry = flipflop_entry()
    entry["storage"][1] = dict(entry["storage"][0])
    print("two elements on QM")
    with pytest.raises(SpiceError, match="same pair"):
        vce.storage(entry)


@pytest.mark.parametrize("master, slave, wrong", [
    (0.30, 0.30, []),
    (0.30, -0.30, ["Q does not follow QM"]),
    (-0.30, 0.30, ["did not hold"]),
    (0.159, 0.161, ["did not hold"]),
    (0.161, 0.159, ["Q does not follow QM"]),
])
def test_holding_master_and_following_slave_bounds(master, slave, wrong):
    print(f"master holding 1 at {master:+.3f} V, slave at {slave:+.3f} V")
    elements = vce.storage(flipflop_entry())
    state = vce.State("D=0 CK=1 QM=1", {}, True, {0: True, 1: True}, 0)
    run = vce.Run(Path("."), "", 27.0, 2.5, [state], [], ["xdut.qm", "xdut.qm_n", "out_q", "out_q_n"], {},
                  [("xdut.qm", "xdut.qm_n"), ("out_q", "out_q_n")], None, elements)
    found = vce.check_stored(run, [[2.5, 2.5 - master, 2.5, 2.5 - slave]])
    print("wrong", found)
    assert len(found) == len(wrong)
    assert all(text in message for text, message in zip(wrong, found))


def test_flipflop_groups_start_inner_and_output_pairs(tmp_path):
    entry = flipflop_entry()
    devices = [vce.Device("XQT1", "t1", "bt1", "et1", "vee")]
    states = [state for state in vce.solved_states(entry) if state.label == "D=1 CK=0 Q=0"]
    deck, probes = vce.build_deck("dff", entry, devices, states, [], [Path("dff.spice")], 27.0, 2.5, (True, False))
    print(deck)
    assert ".ic v(xdut.qm)=2.5 v(xdut.qm_n)=2.18" in deck
    assert ".ic v(out_q)=2.18 v(out_q_n)=2.5" in deck
    assert probes[:4] == ["xdut.qm", "xdut.qm_n", "out_q", "out_q_n"]
    with pytest.raises(SpiceError, match="1 start values for 2"):
        vce.build_deck("dff", entry, devices, states, [], [Path("dff.spice")], 27.0, 2.5, (True,))


def test_latch_holds_both_values_on_schematic(tmp_path):
    results, wrong = vce.bench("cml_latch_x1", [str(LATCH), str(SCHEMATIC)], str(HEADER), tmp_path, supply=2.5)
    assert wrong == []
    states = sorted({item.state for item in results})
    print("solved", states)
    assert len(states) == 6
    check_tail(results, 2.5 - vbe(0.3e-3) - vbe(0.6e-3) - TAIL_CURRENT * TAIL_RESISTOR, 4, " in hold",
               within="CK=0")


def test_latch_that_cannot_hold_is_counted(tmp_path):
    arguments = ["--cell", "cml_latch_x1", "--netlist", CASES / "vce_latch_no_hold.spice",
                 "--netlist", SCHEMATIC, "--header", HEADER, "--workdir", tmp_path, "--vdd", 2.5]
    completed = run_command(*arguments)
    assert completed.returncode == 0
    wrong = [line for line in completed.stdout.splitlines() if line.startswith("* wrong")]
    assert "wrong_states = 36" in completed.stdout
    assert len(wrong) == 36
    assert all("did not hold the value it was started from" in line for line in wrong)

    # A limit turns the count into a failed run
    assert run_command(*arguments, "--limit", 1.40).returncode == 1


# Output function

@pytest.mark.parametrize("levels, value", [
    ({"S": True, "D1": True, "D0": False}, True), ({"S": True, "D1": False, "D0": True}, False),
    ({"S": False, "D1": True, "D0": False}, False), ({"S": False, "D1": False, "D0": True}, True),
])
def test_selector_function(levels, value):
    print(levels)
    assert vce.evaluate("(D1 & S) | (D0 & !S)", levels) is value


@pytest.mark.parametrize("expression, value", [("A ^ B | C", False), ("!A & B", False), ("A | B & C", True),
                                               ("!(A | C)", False), ("1 & !0", True)])
def test_function_precedence(expression, value):
    levels = {"A": True, "B": True, "C": False}
    print(expression, levels)
    assert vce.evaluate(expression, levels) is value


@pytest.mark.parametrize("expression, message", [
    ("A & X", "names X"), ("A & (B", "unbalanced|ends too early"), ("A B", "unexpected"),
    ("A + B", "cannot read"), ("A &", "ends too early"),
])
def test_garbled_function(expression, message):
    with pytest.raises(SpiceError, match=message):
        vce.evaluate(expression, {"A": True, "B": False})


@pytest.mark.parametrize("difference, expected, right", [
    (0.161, True, True), (0.159, True, False), (-0.161, False, True), (-0.159, False, False),
    (-0.30, True, False), (0.30, False, False),
])
def test_function_bound(difference, expected, right):
    print(f"Y should be {int(expected)}, v(y) - v(y_n) = {difference} V")
    run = vce.Run(Path("."), "", 27.0, 2.5, [vce.State("A=1", {"A": expected, "A_N": not expected})],
                  [], ["out_y", "out_y_n"], {"y": "out_y", "y_n": "out_y_n"}, None, [("Y", "Y_N", "A")])
    wrong = vce.check_function(run, [[2.5, 2.5 - difference]])
    print("wrong", wrong)
    assert (wrong == []) == right


def test_swapped_selector_is_counted(tmp_path):
    netlist = tmp_path / "swapped.spice"
    text = built.netlists("cml_mux2_x1")[0].read_text()
    swapped = {"D0": "S", "D0_N": "S_N", "S": "D0", "S_N": "D0_N"}
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("XQ01", "XQ02", "XQS1", "XQS2"):
            words[2] = swapped[words[2]]
        lines.append(" ".join(words))
    netlist.write_text("\n".join(lines) + "\n")
    results, wrong = vce.bench("cml_mux2_x1", [str(netlist), str(SCHEMATIC)], str(HEADER), tmp_path,
                               supply=2.5)
    print(len(wrong), "wrong states, first:", wrong[:1])
    assert wrong
    assert all("Y should be" in message for message in wrong)
