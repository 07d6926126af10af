"""Shared SPICE reader, wrdata reader, bisection and ngspice session."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cmlcells import spice  # noqa: E402
from cmlcells.spice import SpiceError, Undecided  # noqa: E402


# Comments, continuation and case

NETLIST = """* buffer with every kind of comment
.SUBCKT Buf A A_N Y Y_N VB VCC VEE
XRL1 VCC Y_N VEE rppd w=1e-6 ; l=9e-6
+ l=1.49e-6
* a comment between a line and its continuation
+ b=0 $ bends
XQ1 Y_N A E1 VEE npn13G2 Nx=1 // the left device
XQ2 Y A_N E1 VEE npn13G2 Nx=2$3
$ XQ3 Y A_N E1 VEE npn13G2 Nx=1
.ENDS Buf
"""


def test_comments_and_continuations_are_read_as_ngspice_reads_them():
    subckts = spice.read_subckts(NETLIST)
    print("subcircuits", list(subckts))
    buffer = subckts["buf"]
    assert buffer.name == "Buf" and buffer.ports == ["A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"]
    lines = [(statement.line, statement.words) for statement in buffer.statements]
    print("statements", lines)
    assert lines == [
        (3, ["XRL1", "VCC", "Y_N", "VEE", "rppd", "w=1e-6", "l=1.49e-6", "b=0"]),
        (7, ["XQ1", "Y_N", "A", "E1", "VEE", "npn13G2", "Nx=1"]),
        (8, ["XQ2", "Y", "A_N", "E1", "VEE", "npn13G2", "Nx=2$3"]),
    ]


def test_keywords_and_parameter_names_are_read_in_any_case():
    netlist = spice.read(".Subckt CELL a b\nxOne A B Rppd W=1u L=2U\n.Ends CELL\n", deck=False)
    statement = netlist.subckts["cell"].statements[0]
    instance = spice.read_instance(statement)
    print("instance", instance)
    assert statement.keyword == "xone"
    assert instance.model == "Rppd" and instance.parameters == {"w": "1u", "l": "2U"}
    assert spice.value(instance.parameters["l"]) == pytest.approx(2e-6)


def test_deck_title_control_block_and_end():
    text = "V1 a 0 1 is the title\nR1 a 0 1k\n.control\nR2 a 0 1k\n.endc\n.end\n"
    netlist = spice.read(text)
    print("top", netlist.top, "ended", netlist.ended)
    assert [statement.words[0] for statement in netlist.top] == ["R1"]
    assert netlist.ended == 6 and netlist.problems == []

    # The same text without .end is a netlist, whose first line is read
    netlist = spice.read(text.replace(".end\n", ""))
    assert [statement.words[0] for statement in netlist.top] == ["V1", "R1"]


@pytest.mark.parametrize("text, message", [
    ("+ r1 a 0 1k\n", "continuation line with no statement before it"),
    (".subckt a x\nr1 x 0 1k\n", ".subckt a has no .ends"),
    (".ends\n", ".ends without .subckt"),
    (".subckt a x\n.ends b\n", ".ends b closes .subckt a"),
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", ".subckt b opens inside .subckt a"),
    (".subckt a x\n.ends\n.subckt A y\n.ends\n", ".subckt A is defined twice"),
    ("r1 a 0 {1k\n", "unbalanced"),
    ("r1 a 0 1k)\n", "unbalanced"),
    (".control\nop\n", ".control has no .endc"),
    (".endc\n", ".endc without .control"),
    ("r1 a 0 1k\n.end\nr2 a 0 1k\n", "text after .end on line 2"),
])
def test_garbled_netlist_fails(text, message):
    print(f"garbled: {text!r}")
    with pytest.raises(SpiceError, match=message):
        spice.read_subckts(text)


# Instances and values

@pytest.mark.parametrize("line, nodes, model", [
    ("XQ1 c b e s npn13G2 Nx=1", ["c", "b", "e", "s"], "npn13G2"),
    ("XQ1 c b e s / npn13G2 Nx=1", ["c", "b", "e", "s"], "npn13G2"),
    ("XL a b cml_latch_x1 params: x=1", ["a", "b"], "cml_latch_x1"),
])
def test_instance_reads(line, nodes, model):
    instance = spice.read_instance(line)
    print(line, "->", instance)
    assert (instance.nodes, instance.model) == (nodes, model)


@pytest.mark.parametrize("line, message", [
    ("", "not a subcircuit instance"),
    ("R1 a 0 1k", "not a subcircuit instance"),
    ("XB w=1", "names no subcircuit"),
    ("XB a b cell m = 2", "parameters must be written key=value"),
    ("XB a b cell w= l=1", "parameters must be written key=value"),
    ("XB a b cell m=2 extra", "node after a parameter"),
    ("XB a b / cell extra", "cannot read the model"),
])
def test_garbled_instance_fails(line, message):
    print(f"garbled: {line!r}")
    with pytest.raises(SpiceError, match=message):
        spice.read_instance(line)


@pytest.mark.parametrize("text, number", [
    ("1.49u", 1.49e-6), ("10fF", 10e-15), ("2meg", 2e6), ("2MEG", 2e6), ("3m", 3e-3), ("1mil", 25.4e-6),
    ("-1.5e-3k", -1.5), (".5p", 0.5e-12), ("7", 7.0), ("1e15", 1e15),
])
def test_values_with_scales(text, number):
    assert spice.value(text) == pytest.approx(number)


@pytest.mark.parametrize("text", ["", "u", "1.8e-1x6", "three", "1..2", "e5"])
def test_garbled_value_fails(text):
    with pytest.raises(SpiceError, match="cannot read a value"):
        spice.value(text)


# Waveforms

GOOD = "time v(a) v(b)\n0 1 2\n1e-12 1.5 2.5\n2e-12 1.25 2.25\n"


def test_wrdata_reads():
    names, rows = spice.read_wrdata(GOOD, ["time", "V(A)", "v(b)"])
    print(names, rows)
    assert names == ["time", "v(a)", "v(b)"]
    assert rows[1] == (1e-12, 1.5, 2.5) and len(rows) == 3


@pytest.mark.parametrize("text, message", [
    ("", "file is empty"),
    ("\n  \n", "file is empty"),
    ("v(a) time v(b)\n0 1 2\n1e-12 1 2\n", "names v\\(a\\) time v\\(b\\), not"),
    ("time v(a)\n0 1\n1e-12 1\n", "names time v\\(a\\), not"),
    (GOOD.replace("1.5 2.5", "1.5"), "line 3 holds 2 values, not 3"),
    (GOOD.replace("1.5 2.5", "1.5 2.5 3.5"), "line 3 holds 4 values, not 3"),
    (GOOD.replace("1.5", "abc"), "cannot read a number from 'abc'"),
    (GOOD.replace("1.5", "nan"), "printed 'nan'"),
    (GOOD.replace("1.5", "-inf"), "printed '-inf'"),
    ("time v(a) v(b)\n0 1 2\n", "holds no samples"),
    (GOOD.replace("2e-12", "1e-12"), "time does not increase"),
    (GOOD.replace("2e-12", "0.5e-12"), "time does not increase"),
])
def test_garbled_wrdata_fails(text, message):
    print(f"garbled: {text[:40]!r}")
    with pytest.raises(SpiceError, match=message):
        spice.read_wrdata(text, ["time", "v(a)", "v(b)"])


def test_wrdata_without_given_names_needs_time_first():
    assert spice.read_wrdata(GOOD)[0] == ["time", "v(a)", "v(b)"]
    with pytest.raises(SpiceError, match="not time"):
        spice.read_wrdata(GOOD.replace("time", "t"))


# Bisection

def boundary_at(limit, passing_above):
    calls = []

    def passes(point):
        calls.append(point)
        return point >= limit if passing_above else point <= limit

    return passes, calls


@pytest.mark.parametrize("passing, failing", [(40.0, -40.0), (-40.0, 40.0)])
@pytest.mark.parametrize("inside", [0.01, 40.0 - 0.01])
def test_bisection_just_inside_each_end(passing, failing, inside):
    limit = math.copysign(inside, passing)
    passes, calls = boundary_at(limit, passing > failing)
    found = spice.bisect(passes, passing, failing, 8)
    step = 80.0 / 2 ** 8
    print(f"limit {limit:g} between {passing:g} and {failing:g}: {found.passed:g} to {found.failed:g}")
    assert calls[:2] == [passing, failing] and len(calls) == found.steps == 10
    assert abs(found.passed - found.failed) == pytest.approx(step)
    assert min(found.passed, found.failed) <= limit <= max(found.passed, found.failed)
    assert passes(found.passed) and not passes(found.failed)


@pytest.mark.parametrize("passing, failing", [(40.0, -40.0), (-40.0, 40.0)])
@pytest.mark.parametrize("end", ["passing", "failing"])
def test_bisection_just_past_each_end_is_undecided(passing, failing, end):
    # Just past the passing end nothing passes, and just past the failing end nothing fails
    direction = 1 if passing > failing else -1
    limit = passing + direction * 0.01 if end == "passing" else failing - direction * 0.01
    passes, calls = boundary_at(limit, passing > failing)
    with pytest.raises(Undecided, match="has not decided") as error:
        spice.bisect(passes, passing, failing, 8)
    print(error.value)
    assert calls == [passing, failing]


def test_geometric_bisection_halves_the_ratio():
    passes, calls = boundary_at(21.3e9, passing_above=False)
    found = spice.bisect(passes, 1e9, 200e9, 10, geometric=True, name=lambda hertz: f"{hertz / 1e9:g} GHz")
    print(f"{found.passed / 1e9:.4f} to {found.failed / 1e9:.4f} GHz in {found.steps} points")
    assert found.passed <= 21.3e9 < found.failed
    assert math.log(found.failed / found.passed) == pytest.approx(math.log(200) / 2 ** 10)
    assert calls[2] == pytest.approx(math.sqrt(200) * 1e9)


def test_failure_mid_search_is_no_figure():
    calls = []

    def passes(point):
        calls.append(point)
        if len(calls) == 5:
            raise SpiceError("ngspice reported 'Timestep too small'")
        return point >= 3.3

    with pytest.raises(SpiceError, match="Timestep too small"):
        spice.bisect(passes, 40.0, -40.0, 8)
    assert len(calls) == 5


# One ngspice process a search

RC_DECK = """RC low-pass driven by a sine
.param frequency=1e9
vin in 0 sin(0 1 {frequency})
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc
.end
"""


def amplitude(session, frequency):
    session.step([f"alterparam frequency={frequency:g}", "reset", f"tran {0.01 / frequency:g} {10 / frequency:g}",
                  "wrdata wave.txt v(out)", "destroy all"])
    _, rows = spice.read_wrdata((session.folder / "wave.txt").read_text(), ["time", "v(out)"])
    late = [volts for time, volts in rows if time > 5 / frequency]
    return (max(late) - min(late)) / 2


def test_session_runs_each_step_with_its_parameter(tmp_path):
    with spice.Session(tmp_path, RC_DECK) as session:
        amplitudes = {frequency: amplitude(session, frequency) for frequency in (1e7, 1e9, 1e7)}
    for frequency, found in amplitudes.items():
        expected = 1 / math.hypot(1, 2 * math.pi * frequency * 1e-9)
        print(f"{frequency / 1e6:g} MHz: {found:.4f} against {expected:.4f}")
        assert found == pytest.approx(expected, rel=0.02)
    assert session.steps == 3
    assert "Reset re-loads circuit" in (tmp_path / "run.log").read_text()


def test_session_step_with_an_error_fails(tmp_path):
    with pytest.raises(SpiceError, match="TSTOP is invalid.* in step 2"):
        with spice.Session(tmp_path, RC_DECK) as session:
            amplitude(session, 1e9)
            session.step(["tran 1p"])
    print("run.err:", (tmp_path / "run.err").read_text().strip())


def test_session_over_its_time_fails(tmp_path):
    with pytest.raises(SpiceError, match="ran over 1 s in step 1"):
        with spice.Session(tmp_path, RC_DECK, timeout=1) as session:
            session.step(["tran 1f 1m"])


def test_session_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        spice.Session(tmp_path / "run", RC_DECK)
