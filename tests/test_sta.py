"""Timing of the routed block: units, slew and load limits"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cmlcells import sta  # noqa: E402
from cmlcells.spice import SpiceError  # noqa: E402
import built  # noqa: E402

WORK = ROOT / "build" / "test_sta"
KIT = {"time": 1e-9, "capacitance": 1e-12, "resistance": 1e3, "voltage": 1.0, "current": 1e-6, "power": 1e-12}
KIT_LIBRARY = next(line for line in sta.SCRIPT.read_text().splitlines()
                   if line.startswith("read_liberty") and "sg13g2_stdcell" in line)
OUR_LIBRARY = "  read_liberty lib/cml_tt.lib\n}\n"

UNITS = """\
 time 1ns
 capacitance {capacitance}
 resistance 1kohm
 voltage 1v
 current 1uA
 power 1pW
 distance 1um
"""

PATHS = """\
Startpoint: ua2 (positive level-sensitive latch clocked by CK')
Path Type: min
                                 0.0102   slack (MET)

Startpoint: D0 (input port clocked by CK)
Path Type: max
                                 0.0056   slack (MET)
"""

LIMITS = """\
max slew

Pin                                      Limit      Slew     Slack
------------------------------------------------------------------
ua2/D                                   0.0400    0.0349    0.0051 (MET)

max capacitance

Pin                                      Limit       Cap     Slack
------------------------------------------------------------------
{row}

"""


def log(capacitance="1pF", row="uobuf/Y                                 0.0400    0.0176    0.0224 (MET)",
        extra=""):
    return UNITS.format(capacitance=capacitance) + PATHS + LIMITS.format(row=row) + extra


def problems(text):
    return sta.judge(sta.read_log(text), KIT)


# The judgement of a log

def test_clean_log_passes():
    print("sta: a log in the kit's units with every pin inside its limits passes")
    assert problems(log()) == []


def test_kit_units_are_read_from_its_liberty():
    units = sta.kit_units()
    print(f"sta: kit units {units}")
    assert units == pytest.approx(KIT, rel=1e-12)


def test_command_units_of_a_library_read_first_fail():
    found = problems(log(capacitance="1fF"))
    print("\n".join(found))
    assert len(found) == 1 and "capacitance in 1fF" in found[0]


@pytest.mark.parametrize("row, caught", [
    ("uobuf/Y                                 0.0400    0.0401   -0.0001 (VIOLATED)", True),
    ("uobuf/Y                                 0.0400    0.0399    0.0001 (MET)", False),
])
def test_load_just_past_its_limit_fails(row, caught):
    found = problems(log(row=row))
    print(f"sta: {row.split()[2]} pF against 0.0400 pF: {found}")
    assert bool(found) == caught and all("max_capacitance" in problem for problem in found)


@pytest.mark.parametrize("rows", [("-0.0156", "0.0224"), ("0.0224", "-0.0156")])
def test_worst_row_in_either_order(rows):
    lines = [f"pin{index}                                    0.0400    0.0400    {slack} "
             f"({'VIOLATED' if slack.startswith('-') else 'MET'})" for index, slack in enumerate(rows)]
    report = sta.read_log(log(row="\n".join(lines)))
    worst = sta.worst(report.limits["max capacitance"])
    print(f"sta: rows {rows}, worst {worst}")
    assert worst[3] == -0.0156
    assert len(sta.judge(report, KIT)) == 1


def test_missing_limit_report_fails():
    text = UNITS.format(capacitance="1pF") + PATHS
    found = problems(text)
    print("\n".join(found))
    assert [problem.split(" check")[0] for problem in found] == ["no max slew", "no max capacitance"]


def test_missing_units_and_paths_fail():
    found = problems(LIMITS.format(row="uobuf/Y    0.0400    0.0176    0.0224 (MET)"))
    print("\n".join(found))
    assert len(found) == len(KIT) + 2


def test_warning_line_fails():
    found = problems(log(extra="[WARNING STA-1212] lib/cml_tt.lib line 9, capacitive_load_unit not found.\n"))
    print("\n".join(found))
    assert len(found) == 1 and "WARNING STA-1212" in found[0]


@pytest.mark.parametrize("text, message", [
    (log(row="uobuf/Y   0.0400   lots   0.0224 (MET)"), "cannot read the max capacitance row"),
    (log(capacitance="1 parsec"), None),
    (" time 1fortnight\n", "cannot read the time unit"),
    ("max slew\n\nuobuf/Y 0.0400 0.0176 0.0224 (MET)\n", "no table head"),
    ("   0.0056   slack (MET)\n", "follows no min or max path"),
])
def test_garbled_log_fails(text, message):
    print(f"sta: garbled {text.splitlines()[0]!r}")
    if message is None:
        # A unit line that does not parse is no unit line, so the unit is missing
        assert "report_units gives no capacitance unit" in problems(text)
        return
    with pytest.raises(sta.StaError, match=message):
        sta.read_log(text)


# Liberty units

def test_built_liberty_has_the_kit_units():
    for path in built.liberty("tt", "ss"):
        print(f"sta: units of {path.name}")
        assert sta.library_problems(path, KIT) == []


def femto_copy(name="cml_tt_ff.lib"):
    """Our typical Liberty with its capacitance unit in fF, as it was before the kit's units"""
    WORK.mkdir(parents=True, exist_ok=True)
    path = WORK / name
    text = built.liberty("tt")[0].read_text()
    path.write_text(text.replace("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);"))
    return path


def test_liberty_in_other_units_fails():
    found = sta.library_problems(femto_copy(), KIT)
    print("\n".join(found))
    assert len(found) == 1 and "capacitive_load_unit 1e-15" in found[0]


def test_missing_liberty_fails():
    assert sta.library_problems(WORK / "none.lib", KIT) == [f"no Liberty file {WORK / 'none.lib'}"]


# Runs on the routed block

def planted(name, *changes):
    """A copy of the script with each (old, new) text replaced"""
    text = sta.SCRIPT.read_text()
    for old, new in changes:
        if old not in text:
            raise ValueError(f"the script has no {old!r}")
        text = text.replace(old, new)
    WORK.mkdir(parents=True, exist_ok=True)
    path = WORK / f"{name}.tcl"
    path.write_text(text)
    return path


def run(script, library=None):
    built.require([ROOT / "build" / "block" / "cml_block.odb"])
    library = library or built.liberty("tt")[0]
    found, report = sta.check(script, WORK / f"{Path(script).stem}.log", library)
    print("\n".join(found) or "no problem")
    return found, report


def test_routed_block_is_inside_its_limits():
    found, report = run(sta.SCRIPT)
    assert report is not None and found == []


def test_routed_block_reports_timing_in_the_kit_units():
    found, report = run(sta.SCRIPT)
    assert report is not None
    assert {name: value for name, (value, _) in report.units.items() if name in KIT} == {
        "time": "1ns", "capacitance": "1pF", "resistance": "1kohm", "voltage": "1v", "current": "1uA",
        "power": "1pW"}
    assert report.slacks.get("min") and report.slacks.get("max")
    assert not [problem for problem in found if "max_capacitance" not in problem]


def test_femto_library_read_first_is_caught():
    # A user's 0.2 pF load, which a library in fF read first turns into 0.2 fF
    script = planted("femto_first", (KIT_LIBRARY + "\n", ""), (OUR_LIBRARY, OUR_LIBRARY + KIT_LIBRARY + "\n"),
                     ("set_load [expr {$buffer_input + 0.010}]", "set_load 0.2"))
    found, _ = run(script, femto_copy())
    assert any("capacitance in 1fF" in problem for problem in found)


def test_load_of_200_femtofarads_is_caught():
    script = planted("load_200f", ("set_load [expr {$buffer_input + 0.010}]", "set_load 0.2"))
    found, report = run(script)
    worst = sta.worst(report.limits["max capacitance"])
    print(f"sta: worst load {worst}")
    assert worst[0] in ("uobuf/Y", "uobuf/Y_N") and worst[2] > 0.2
    assert any(problem.startswith(f"{worst[0]} is past its max_capacitance") for problem in found)


def test_missing_block_fails():
    script = planted("no_block", ("build/block/cml_block.odb", "build/test_sta/none.odb"))
    found, report = run(script)
    assert report is None and re.search(r"openroad exited with [1-9]", found[0])


def test_missing_script_fails():
    with pytest.raises(SpiceError, match="no script"):
        sta.run(WORK / "none.tcl", WORK / "none.log")


def test_missing_liberty_of_the_run_fails():
    with pytest.raises(SpiceError, match="no Liberty file"):
        sta.run(sta.SCRIPT, WORK / "none.log", WORK / "none.lib")
