"""Characteriser measurements, search and configuration."""

import dataclasses
import math
import re

import pytest

from cmlcells import characterize as ch
from cmlcells import liberty
from cmlcells.spice import SpiceError
import built


def corner(**changes):
    values = dict(name="tt", vdd=2.5, temp=27.0, hbt="typ", res="typ", cap="typ", params={"vbe": 0.82})
    values.update(changes)
    return ch.Corner(**values)


def buffer_cell():
    entry = {
        "pins": {"A": {"direction": "input"}, "A_N": {"direction": "input"},
                 "Y": {"direction": "output"}, "Y_N": {"direction": "output"},
                 "VB": {"direction": "input"}},
        "pairs": [["A", "A_N"], ["Y", "Y_N"]],
        "liberty": {"Y": "A", "Y_N": "!A"},
    }
    levels = {"A": ["vdd - 0.32", "vdd"], "A_N": ["vdd - 0.32", "vdd"]}
    return ch.Cell("cml_buf_x1", ["A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"], levels, "", entry, 689.472)


def ramp(start, duration, low, high, stop=1000.0, step=0.5):
    times, values = [], []
    time = 0.0
    while time <= stop:
        share = min(max((time - start) / duration, 0.0), 1.0)
        times.append(time)
        values.append(low + share * (high - low))
        time += step
    return times, values


# Levels and configuration

def test_level_expressions():
    print("levels: corner parameters and arithmetic")
    assert ch.level_value("vdd - vbe - 0.32", corner()) == pytest.approx(1.36)
    assert ch.level_value("vdd", corner(vdd=2.375)) == pytest.approx(2.375)
    assert ch.level_value(2.0, corner()) == 2.0


@pytest.mark.parametrize("text", ["vdd - vcm", "vdd -", "__import__('os')", "vdd ** 2"])
def test_bad_level_fails(text):
    print(f"levels: {text!r} is refused")
    with pytest.raises(SpiceError):
        ch.level_value(text, corner())


def test_corner_without_supply_fails(tmp_path):
    print("corners: a corner with no vdd is refused")
    path = tmp_path / "config.toml"
    path.write_text('[[corner]]\nname = "tt"\ntemp = 27\nhbt = "typ"\nres = "typ"\ncap = "typ"\n')
    with pytest.raises(SpiceError, match="vdd"):
        ch.read_corners(path)


def test_garbled_configuration_fails(tmp_path):
    print("corners: an unreadable configuration is refused")
    path = tmp_path / "config.toml"
    path.write_text("[[corner]\nname = ")
    with pytest.raises(SpiceError):
        ch.read_corners(path)


def test_corners_merge_by_name(tmp_path):
    print("corners: lib entries of the configuration join the included corners")
    (tmp_path / "limits.toml").write_text(
        '[[corner]]\nname = "tt"\nvdd = 2.5\ntemp = 27\nhbt = "typ"\nres = "typ"\ncap = "typ"\n')
    path = tmp_path / "config.toml"
    path.write_text(f'include = "{tmp_path / "limits.toml"}"\n[[corner]]\nname = "tt"\nlib = ["x.lib"]\n')
    corners = ch.read_corners(path)
    assert len(corners) == 1 and corners[0].lib == ["x.lib"] and corners[0].vdd == 2.5


def test_lef_area(tmp_path):
    print("area: read from the LEF SIZE line, a LEF without it fails")
    (tmp_path / "a.lef").write_text("MACRO a\n  SIZE 18.240 BY 37.800 ;\nEND a\n")
    assert ch.lef_area("a", tmp_path) == pytest.approx(689.472)
    (tmp_path / "b.lef").write_text("MACRO b\nEND b\n")
    with pytest.raises(SpiceError):
        ch.lef_area("b", tmp_path)
    with pytest.raises(SpiceError):
        ch.lef_area("missing", tmp_path)


# Waveforms

def test_edge_delay_and_slew_of_known_ramps():
    print("edges: delay and slew of straight ramps against hand values")
    cell = buffer_cell()
    times, a = ramp(100.0, 20.0, 2.18, 2.5)
    _, a_n = ramp(100.0, 20.0, 2.5, 2.18)
    _, y = ramp(115.0, 30.0, 2.2, 2.48)
    _, y_n = ramp(112.0, 10.0, 2.48, 2.2)
    columns = {"time": times, "v(a)": a, "v(a_n)": a_n, "v(y)": y, "v(y_n)": y_n}
    run = ch.Run("test", {"A": False}, {"A": [(100.0, True, 20.0)]}, 17.0, 1000.0)
    run.marks = [ch.Mark("A", 100.0, 20.0, True, 12.0, "only", 999.0)]
    edges = {edge.output: edge for edge in ch.measure_edges(cell, corner(), run, columns)}

    # Input 50 % at 110 ps; Y 50 % at 130 ps with 20-80 % over 18 ps; Y_N at 117 ps over 6 ps
    assert edges["Y"].delay == pytest.approx(20.0, abs=0.01)
    assert edges["Y"].transition == pytest.approx(18.0, abs=0.01)
    assert edges["Y"].rising and not edges["Y_N"].rising
    assert edges["Y_N"].delay == pytest.approx(7.0, abs=0.01)
    assert edges["Y_N"].transition == pytest.approx(6.0, abs=0.01)


def test_edge_with_no_switching_output_fails():
    print("edges: an input edge that moves no output fails")
    cell = buffer_cell()
    times, a = ramp(100.0, 20.0, 2.18, 2.5)
    flat = [2.4] * len(times)
    columns = {"time": times, "v(a)": a, "v(a_n)": a, "v(y)": flat, "v(y_n)": flat}
    run = ch.Run("test", {"A": False}, {"A": [(100.0, True, 20.0)]}, 17.0, 1000.0)
    run.marks = [ch.Mark("A", 100.0, 20.0, True, 12.0, "only", 999.0)]
    with pytest.raises(SpiceError, match="no output switched"):
        ch.measure_edges(cell, corner(), run, columns)


def test_output_just_under_switching_bound_is_not_an_edge():
    print("edges: an output moving just under 0.1 V is no edge, just over is")
    cell = buffer_cell()
    times, a = ramp(100.0, 20.0, 2.18, 2.5)
    _, small = ramp(110.0, 10.0, 2.4, 2.4 + 0.099)
    _, large = ramp(110.0, 10.0, 2.4, 2.4 + 0.101)
    columns = {"time": times, "v(a)": a, "v(a_n)": a, "v(y)": small, "v(y_n)": large}
    run = ch.Run("test", {"A": False}, {"A": [(100.0, True, 20.0)]}, 17.0, 1000.0)
    run.marks = [ch.Mark("A", 100.0, 20.0, True, 12.0, "only", 999.0)]
    assert [edge.output for edge in ch.measure_edges(cell, corner(), run, columns)] == ["Y_N"]


def test_charge_over_swing_of_a_known_capacitor():
    print("capacitance: a 7 fF charging current read back as 7 fF")
    cell = buffer_cell()
    times, a = ramp(100.0, 20.0, 2.18, 2.5)
    _, a_n = ramp(100.0, 20.0, 2.5, 2.18)

    # Current of 7 fF over a 0.32 V ramp in 20 ps, plus a 1 uA base current after the edge
    current = 7e-15 * 0.32 / 20e-12
    source = [-(current if 100.0 <= time < 120.0 else 0.0) - (1e-6 if time >= 100.0 else 0.0) for time in times]
    columns = {"time": times, "v(a)": a, "v(a_n)": a_n,
               "i(va)": source, "i(va_n)": [-value for value in source]}
    run = ch.Run("test", {"A": False}, {"A": [(100.0, True, 20.0)]}, 17.0, 1000.0)
    charges = ch.measure_charges(cell, corner(), run, columns)
    assert charges["A"][0] == pytest.approx(7.0, rel=0.02)
    assert charges["A_N"][0] == pytest.approx(7.0, rel=0.02)


def test_wrdata_garbled_and_missing(tmp_path):
    print("waveforms: a garbled row and a missing file fail")
    path = tmp_path / "run0.txt"
    path.write_text("time v(a)\n0 1\n1e-12 x\n")
    with pytest.raises(SpiceError, match="cannot read"):
        ch.read_columns(path)
    path.write_text("time v(a)\n0 1 2\n")
    with pytest.raises(SpiceError, match="holds 3 values, not 2"):
        ch.read_columns(path)
    with pytest.raises(SpiceError, match="wrote no"):
        ch.read_columns(tmp_path / "missing.txt")


# Picking and searching

def edge(delay, transition=10.0):
    return ch.Edge("Y", "S", True, True, 20.0, 17.0, "side", delay, transition)


def test_slowest_side_state_in_both_orders():
    print("tables: the slowest side state wins in either order")
    slow, fast = edge(12.0, 30.0), edge(9.0, 20.0)
    assert ch.slowest([slow, fast]) is slow
    assert ch.slowest([fast, slow]) is slow
    assert ch.slowest([]) is None


def test_capacitance_of_unequal_states_in_both_orders():
    print("capacitance: the geometric mean of the extremes in either order")
    assert ch.capacitance([5.0, 7.2, 6.0]) == pytest.approx(math.sqrt(36.0))
    assert ch.capacitance([7.2, 5.0]) == pytest.approx(6.0)
    assert ch.capacitance([]) is None


def test_bisection_finds_a_known_boundary():
    print("search: a boundary at 3.3 ps is found within one step from above")
    trials = []

    def passes(value):
        trials.append(value)
        return value >= 3.3

    found = ch.least_passing(passes)
    assert 3.3 <= found <= 3.3 + 80.0 / 2 ** 8
    assert len(trials) == 10


@pytest.mark.parametrize("boundary", [-40.5, 40.5])
def test_bisection_outside_its_range_is_undecided(boundary):
    print(f"search: a boundary at {boundary} ps, just outside the range, is undecided")
    with pytest.raises(SpiceError, match="has not decided"):
        ch.least_passing(lambda value: value >= boundary)


@pytest.mark.parametrize("boundary", [-39.5, 39.5])
def test_bisection_just_inside_its_range(boundary):
    print(f"search: a boundary at {boundary} ps, just inside the range, is found")
    found = ch.least_passing(lambda value: value >= boundary)
    assert boundary <= found <= boundary + 80.0 / 2 ** 8


def test_bisection_crash_is_not_a_result():
    print("search: a failed trial stops the search")

    def passes(value):
        raise SpiceError("ngspice reported 'Timestep too small'")

    with pytest.raises(SpiceError, match="Timestep"):
        ch.least_passing(passes)


OUTPUT_LEVELS = {"Q": ["vdd - 0.25", "vdd - 0.05"], "Q_N": ["vdd - 0.25", "vdd - 0.05"]}


def latch_cell(levels=OUTPUT_LEVELS):
    entry = {"pins": {"D": {"direction": "input"}, "D_N": {"direction": "input"},
                      "CK": {"direction": "input"}, "CK_N": {"direction": "input"},
                      "Q": {"direction": "output"}, "Q_N": {"direction": "output"}},
             "pairs": [["D", "D_N"], ["CK", "CK_N"], ["Q", "Q_N"]],
             "liberty": {"latch": {"enable": "CK", "data_in": "D"}}}
    return ch.Cell("latch", ["D", "D_N", "CK", "CK_N", "Q", "Q_N"], dict(levels), "", entry, 1.0)


@pytest.mark.parametrize("glitch, expected", [(0.159, True), (0.161, False)])
def test_hold_trial_glitch_bound(glitch, expected):
    print(f"hold: a glitch of {glitch} V on a 0.32 V swing {'stands' if expected else 'is a disturbance'}")
    cell = latch_cell()
    q = [2.18, 2.18 + glitch, 2.18]
    q_n = [2.5, 2.5, 2.5]
    run = ch.Run("hold rise +1.000 ps", {}, {}, 5.0, 600.0)
    run.judged = False
    assert ch.works(cell, corner(), {"v(q)": q, "v(q_n)": q_n}, run) is expected


# Stated levels at 2.5 V are 2.25 V and 2.45 V, so a standing output may not pass 2.35 V
@pytest.mark.parametrize("low, expected", [(2.351, True), (2.349, False)])
def test_hold_trial_high_output_against_stated_levels(low, expected):
    print(f"hold: Q standing at 2.5 V dips to {low} V, within half of a 0.34 V swing; "
          f"{'stands' if expected else 'passes the middle of the stated levels'}")
    cell = latch_cell()
    run = ch.Run("hold fall -3.000 ps", {}, {}, 5.0, 600.0)
    run.judged = True
    columns = {"v(q)": [2.5, low, 2.5], "v(q_n)": [2.16, 2.16, 2.16]}
    assert ch.works(cell, corner(), columns, run) is expected


@pytest.mark.parametrize("high, expected", [(2.349, True), (2.351, False)])
def test_hold_trial_low_output_against_stated_levels(high, expected):
    print(f"hold: Q_N standing at 2.22 V rises to {high} V, within half of a 0.28 V swing; "
          f"{'stands' if expected else 'passes the middle of the stated levels'}")
    cell = latch_cell()
    run = ch.Run("hold fall -3.000 ps", {}, {}, 5.0, 600.0)
    run.judged = True
    columns = {"v(q)": [2.5, 2.5, 2.5], "v(q_n)": [2.22, high, 2.22]}
    assert ch.works(cell, corner(), columns, run) is expected


def test_hold_trial_without_output_levels_fails():
    print("hold: a latch whose outputs have no stated levels cannot be judged")
    cell = latch_cell(levels={})
    run = ch.Run("hold fall -3.000 ps", {}, {}, 5.0, 600.0)
    run.judged = True
    with pytest.raises(SpiceError, match="Q has no levels"):
        ch.works(cell, corner(), {"v(q)": [2.5, 2.5], "v(q_n)": [2.18, 2.18]}, run)


def test_trial_with_wrong_or_undecided_output_fails():
    print("setup: a wrong stored value and an undecided pair both fail")
    cell = latch_cell()
    run = ch.Run("setup rise +5.000 ps", {}, {}, 5.0, 600.0)
    run.judged = True
    assert ch.works(cell, corner(), {"v(q)": [2.18, 2.5], "v(q_n)": [2.5, 2.18]}, run)
    assert not ch.works(cell, corner(), {"v(q)": [2.18, 2.18], "v(q_n)": [2.5, 2.5]}, run)
    assert not ch.works(cell, corner(), {"v(q)": [2.18, 2.36], "v(q_n)": [2.5, 2.32]}, run)


# CK to Q runs

def test_clock_runs_walk_to_the_other_value():
    print("CK to Q: each run stores the other value, holds the new data, then opens")
    cell = latch_cell()
    plans = dict(ch.latch_plan(cell))
    assert set(plans) == {"D", "CK_D0", "CK_D1"}
    for label, new in (("CK_D0", False), ("CK_D1", True)):
        assert len(plans[label]) == len(ch.SLEWS_PS) * len(ch.LOADS_FF)
        for run in plans[label]:
            assert run.initial == {"CK": True, "D": not new}
            (close, closed, _), (opening, opened, _) = run.edges["CK"]
            [(change, value, _)] = run.edges["D"]
            assert (closed, value, opened) == (False, new, True)
            assert change - close == opening - change == ch.HOLD_PS
            [mark] = run.marks
            assert (mark.pin, mark.start, mark.stored) == ("CK", opening, not new)


def held(difference, start=1000.0):
    """Q and Q_N about 2.35 V, apart by difference until start, then crossing over."""
    times, q = ramp(start, 20.0, 2.35 + difference / 2, 2.35 - 0.17, stop=2000.0)
    _, q_n = ramp(start, 20.0, 2.35 - difference / 2, 2.35 + 0.17, stop=2000.0)
    _, ck = ramp(start, 20.0, 1.36, 1.68, stop=2000.0)
    return {"time": times, "v(q)": q, "v(q_n)": q_n, "v(ck)": ck, "v(ck_n)": ck}


@pytest.mark.parametrize("difference, expected", [(0.151, True), (0.149, False), (-0.3, False)])
def test_stored_value_at_the_clock_edge(difference, expected):
    print(f"CK to Q: Q - Q_N = {difference:+.3f} V at the edge, with 1 stored, "
          f"{'is measured' if expected else 'fails'}")
    cell = latch_cell(dict(OUTPUT_LEVELS, CK=["vdd - vbe - 0.32", "vdd - vbe"]))
    run = ch.Run("CK D=0", {}, {}, 5.0, 2000.0)
    run.marks = [ch.Mark("CK", 1000.0, 20.0, True, 12.0, "D=0", 1999.0, stored=True)]
    if expected:
        [edge] = [edge for edge in ch.measure_edges(cell, corner(), run, held(difference)) if edge.output == "Q"]
        assert not edge.rising
    else:
        with pytest.raises(SpiceError, match="does not hold 1"):
            ch.measure_edges(cell, corner(), run, held(difference))


def test_missing_table_point_fails():
    print("tables: an arc with a grid point unmeasured fails")
    cell = buffer_cell()
    edges = [ch.Edge("Y", "A", True, True, 10.0, 5.0, "only", 5.0, 5.0)]
    with pytest.raises(SpiceError, match="load 17 fF"):
        ch.arc_tables(cell, edges)


def test_clock_run_on_the_extracted_latch(tmp_path):
    print("CK to Q: on the extracted latch at tt the walk holds Q=1 at the edge, and a run that stores 0 fails")
    cells = {cell.name: cell for cell in ch.read_cells()}
    cell = cells["cml_latch_x1"]
    tt = [item for item in ch.read_corners() if item.name == "tt"][0]
    run = dict(ch.latch_plan(cell))["CK_D0"][0]
    wrong = dataclasses.replace(run, name=f"{run.name} stored 0", initial={"CK": True, "D": False})
    right_columns, wrong_columns = ch.run_transients(ch.Job("arcs", cell, tt, tmp_path, "CK_D0", [run, wrong]))

    # Q - Q_N when the opening edge starts, and the edge measured after it
    [mark] = run.marks
    held = (ch.value_at(right_columns["time"], right_columns["v(q)"], mark.start)
            - ch.value_at(right_columns["time"], right_columns["v(q_n)"], mark.start))
    print(f"Q - Q_N = {held:+.3f} V at {mark.start:g} ps")
    assert held > ch.DECIDED_V
    edges = {edge.output: edge for edge in ch.measure_edges(cell, tt, run, right_columns)}
    assert not edges["Q"].rising and edges["Q_N"].rising
    with pytest.raises(SpiceError, match="does not hold 1"):
        ch.measure_edges(cell, tt, wrong, wrong_columns)


# Flip-flops

def flipflop_cell(next_state="D", clocked_on="CK", levels=OUTPUT_LEVELS):
    entry = {"pins": {"D": {"direction": "input"}, "D_N": {"direction": "input"},
                      "CK": {"direction": "input"}, "CK_N": {"direction": "input"},
                      "Q": {"direction": "output"}, "Q_N": {"direction": "output"}},
             "pairs": [["D", "D_N"], ["CK", "CK_N"], ["Q", "Q_N"]],
             "liberty": {"ff": {"clocked_on": clocked_on, "next_state": next_state}, "Q": "IQ", "Q_N": "IQN"}}
    return ch.Cell("dff", ["D", "D_N", "CK", "CK_N", "Q", "Q_N"], dict(levels), "", entry, 1.0)


def divider_cell():
    entry = {"pins": {"CK": {"direction": "input"}, "CK_N": {"direction": "input"},
                      "Q": {"direction": "output"}, "Q_N": {"direction": "output"}},
             "pairs": [["CK", "CK_N"], ["Q", "Q_N"]],
             "liberty": {"ff": {"clocked_on": "CK", "next_state": "IQN"}, "Q": "IQ", "Q_N": "IQN"}}
    return ch.Cell("div", ["CK", "CK_N", "Q", "Q_N"], dict(OUTPUT_LEVELS), "", entry, 1.0)


def test_flipflop_pins_and_constraints():
    print("flip-flop: clock, edge and data input from the ff group; a divider has no data input")
    assert ch.ff_pins(flipflop_cell()) == ("CK", True, "D")
    assert ch.ff_pins(flipflop_cell(clocked_on="!CK")) == ("CK", False, "D")
    assert ch.ff_pins(divider_cell()) == ("CK", True, None)
    assert flipflop_cell().kind == "flipflop" and flipflop_cell().clock == "CK"
    assert flipflop_cell().constrained == ("D", "CK", True)
    assert divider_cell().constrained is None
    assert latch_cell().constrained == ("D", "CK", False)
    assert buffer_cell().constrained is None and buffer_cell().clock is None


@pytest.mark.parametrize("next_state, clocked_on, message", [
    ("D", "CLK", "no clock input"),
    ("D", "CK & D", "no clock input"),
    ("D & E", "CK", "names E"),
    ("D & CK", "CK", "one data input other than the clock"),
    ("D", None, "needs clocked_on and next_state"),
])
def test_garbled_ff_group_fails(next_state, clocked_on, message):
    print(f"flip-flop: clocked_on {clocked_on!r} and next_state {next_state!r} are refused")
    cell = flipflop_cell(next_state, clocked_on)
    with pytest.raises(SpiceError, match=message):
        ch.ff_pins(cell)


def test_flipflop_runs_store_the_other_value_first():
    print("CK to Q: each run clocks in the other value, opens the master, changes D and clocks it in")
    cell = flipflop_cell()
    plans = dict(ch.ff_plan(cell))
    assert set(plans) == {"CK_D0", "CK_D1"}
    for label, new in (("CK_D0", False), ("CK_D1", True)):
        assert len(plans[label]) == len(ch.SLEWS_PS) * len(ch.LOADS_FF)
        for run in plans[label]:
            assert run.initial == {"CK": False, "D": not new}
            (load, loaded, _), (opening, opened, _), (capture, captured, ramp) = run.edges["CK"]
            [(change, value, _)] = run.edges["D"]
            assert (loaded, opened, value, captured) == (True, False, new, True)
            assert load < opening < change < capture
            [mark] = run.marks
            assert (mark.pin, mark.start, mark.rising, mark.stored) == ("CK", capture, True, not new)


def test_inverting_flipflop_takes_the_other_data_level():
    print("CK to Q: with next_state !D, Q=1 is clocked in by D=0")
    plans = dict(ch.ff_plan(flipflop_cell("!D")))
    assert set(plans) == {"CK_D0", "CK_D1"}
    run = plans["CK_D0"][0]
    [(_, value, _)] = run.edges["D"]
    assert value is False and run.marks[0].stored is False


def test_divider_runs_time_both_directions():
    print("CK to Q: a flip-flop without data times two successive edges in each run")
    [(label, runs)] = ch.ff_plan(divider_cell())
    assert label == "CK"
    for run in runs:
        rising = [start for start, value, _ in run.edges["CK"] if value]
        assert [mark.start for mark in run.marks] == rising[1:]
        assert all(mark.stored is None for mark in run.marks)


@pytest.mark.parametrize("kind, rising, expected", [("setup", True, True), ("setup", False, False),
                                                    ("hold", True, False), ("hold", False, True)])
def test_flipflop_trial_timing(kind, rising, expected):
    print(f"{kind} {'rise' if rising else 'fall'}: the data edge is 5 ps {'before' if kind == 'setup' else 'after'} "
          f"the capturing edge, the other value stored before it, and Q must end at {int(expected)}")
    run = ch.constraint_run(flipflop_cell(), kind, rising, 5.0, 10.0, 40.0)
    clock_start, clock_value, clock_ramp = run.edges["CK"][-1]
    clock_middle = clock_start + clock_ramp / 2
    assert clock_value is True and clock_middle == pytest.approx(ch.CAPTURE_PS)

    # The load edge stores the data's initial level, the other one than Q ends at
    assert run.initial == {"CK": False, "D": not expected}
    *preset, (start, value, ramp) = run.edges["D"]
    assert value is rising
    assert start + ramp / 2 - clock_middle == pytest.approx(-5.0 if kind == "setup" else 5.0)
    if kind == "hold":
        [(preset_start, preset_value, preset_ramp)] = preset
        assert preset_value is expected and ch.OPEN_PS < preset_start < preset_start + preset_ramp < start
    else:
        assert preset == []
    assert run.judged is expected


@pytest.mark.parametrize("end, dip, expected", [(2.5, 0.0, True), (2.5, 0.2, True), (2.331, 0.0, True),
                                                (2.329, 0.0, False), (2.18, 0.0, False)])
def test_flipflop_hold_judges_the_end(end, dip, expected):
    print(f"hold: Q switching from 2.18 V at the capturing edge, dipping by {dip} V and ending at {end} V "
          f"against Q_N at 2.18 V {'passes' if expected else 'fails'}")
    run = ch.constraint_run(flipflop_cell(), "hold", False, 5.0, 10.0, 10.0)
    assert run.judged is True
    times = [float(time) for time in range(0, 1201, 10)]
    q = [2.18 if time < 920 else end - (dip if time == 1000 else 0.0) for time in times]
    q_n = [2.5 if time < 920 else 2.18 for time in times]
    assert ch.works(flipflop_cell(), corner(), {"time": times, "v(q)": q, "v(q_n)": q_n}, run) is expected


def test_clock_edges_form_an_arc_each():
    print("tables: rising and falling clock edges give a rising_edge and a falling_edge arc")
    cell = divider_cell()
    edges = []
    for input_rising in (True, False):
        for rising in (True, False):
            for slew in ch.SLEWS_PS:
                for load in ch.LOADS_FF:
                    delay = 10.0 + (2.0 if input_rising else 0.0)
                    edges.append(ch.Edge("Q", "CK", input_rising, rising, slew, load, "next", delay, 5.0))
    arcs = ch.arc_tables(cell, edges)
    assert [(output, pin, kind, sense) for output, pin, kind, sense, _ in arcs] == [
        ("Q", "CK", "rising_edge", "non_unate"), ("Q", "CK", "falling_edge", "non_unate")]
    assert arcs[0][4]["cell_rise"][0][0] == 12.0 and arcs[1][4]["cell_fall"][2][2] == 10.0


def test_flipflop_liberty_round_trip():
    print("liberty: a flip-flop's ff group, its clock arcs and its setup and hold on the rising edge")
    cell = flipflop_cell()
    tables = {name: [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.0]]
              for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    constraints = {(kind, name): [[value, value + 1.0], [value + 2.0, value + 3.0]]
                   for kind, value in (("setup", 8.0), ("hold", -4.0))
                   for name in ("rise_constraint", "fall_constraint")}
    figures = {"power_uw": 3000.0, "capacitance_ff": {"D": 7.0, "D_N": 7.0, "CK": 9.0, "CK_N": 9.0, "VB": 8.0},
               "arcs": [("Q", "CK", "rising_edge", "non_unate", tables),
                        ("Q_N", "CK", "rising_edge", "non_unate", tables)],
               "constraints": constraints}
    cell.entry["pins"]["VB"] = {"direction": "input"}
    cell.ports.append("VB")
    library = liberty.parse(liberty.write(corner(), [(cell, figures)], ch.grid()))
    parsed = liberty.one(library, "cell", "dff")
    ff = liberty.one(parsed, "ff")
    assert ff.args == ["IQ", "IQN"]
    assert (liberty.text(ff, "clocked_on"), liberty.text(ff, "next_state")) == ("CK", "D")
    assert liberty.text(liberty.one(parsed, "pin", "Q"), "function") == "IQ"
    timing = liberty.one(liberty.one(parsed, "pin", "Q_N"), "timing")
    assert (liberty.text(timing, "related_pin"), liberty.text(timing, "timing_type")) == ("CK", "rising_edge")
    kinds = {liberty.text(group, "timing_type"): group for group in liberty.one(parsed, "pin", "D").get_groups("timing")}
    assert set(kinds) == {"setup_rising", "hold_rising"}
    assert liberty.text(kinds["hold_rising"], "related_pin") == "CK"
    assert liberty.values(liberty.one(kinds["hold_rising"], "fall_constraint"))[1][0] == pytest.approx(-0.002)
    assert liberty.one(parsed, "pin", "CK").get_groups("timing") == []


def test_flipflop_liberty_without_a_hold_table_fails():
    print("liberty: a flip-flop whose hold was not measured is refused")
    cell = flipflop_cell()
    figures = {"power_uw": 3000.0, "capacitance_ff": {"D": 7.0, "D_N": 7.0, "CK": 9.0, "CK_N": 9.0},
               "arcs": [], "constraints": {("setup", "rise_constraint"): [[1.0, 1.0], [1.0, 1.0]],
                                           ("setup", "fall_constraint"): [[1.0, 1.0], [1.0, 1.0]]}}
    with pytest.raises(SpiceError, match="no hold rise_constraint"):
        liberty.write(corner(), [(cell, figures)], ch.grid())


# Second method of the flip-flop's setup and hold

def flipflop_trials(tmp_path, kind, offsets):
    """Q - Q_N at the end of direct transients of the extracted flip-flop at tt, one run for each
    offset of the D edge from the clock edge: before it for setup (D rising onto a stored 0), after
    it for hold (D falling to 0 while the master is open and rising again after the capturing
    edge, onto a stored 1). Both edges have 10 ps slews."""
    cells = {cell.name: cell for cell in ch.read_cells()}
    cell = cells["cml_dff_x1"]
    tt = [item for item in ch.read_corners() if item.name == "tt"][0]
    ramp = 10.0 / 0.6
    lines = [f"* {cell.name} {kind} trials"] + ch.header(tt) + ch.netlist_includes(cell)
    lines += [f"xdut d d_n ck ck_n q q_n vb vcc vee {cell.name}", f"vvcc vcc 0 {tt.vdd:g}", "vvee vee 0 0",
              "cq q 0 5f", "cq_n q_n 0 5f"]
    lines += [line for line in cell.fixture.splitlines() if line.strip()]

    # Load at 300 ps, open the master at 600 ps and clock at 900 ps, the edges' middles at those times
    (d_low, d_high), (ck_low, ck_high) = ch.pin_drive(cell, tt, "D"), ch.pin_drive(cell, tt, "CK")
    clock = [(0, ck_low), (300 - ramp / 2, ck_low), (300 + ramp / 2, ck_high), (600 - ramp / 2, ck_high),
             (600 + ramp / 2, ck_low), (900 - ramp / 2, ck_low), (900 + ramp / 2, ck_high)]

    def pwl(points, mirrored=None):
        """PWL points, or the complement's between the two levels of mirrored"""
        return " ".join(f"{time * 1e-12:.6e} {(sum(mirrored) - volts) if mirrored else volts:.4f}"
                        for time, volts in points)

    def rising(offset):
        if kind == "setup":
            return [(0, d_low), (900 - offset - ramp / 2, d_low), (900 - offset + ramp / 2, d_high)]
        return [(0, d_high), (750 - ramp / 2, d_high), (750 + ramp / 2, d_low),
                (900 + offset - ramp / 2, d_low), (900 + offset + ramp / 2, d_high)]

    lines += [f"vck ck 0 pwl({pwl(clock)})", f"vck_n ck_n 0 pwl({pwl(clock, (ck_low, ck_high))})",
              f"vd d 0 pwl({pwl(rising(offsets[0]))})", f"vd_n d_n 0 pwl({pwl(rising(offsets[0]), (d_low, d_high))})"]
    lines += [ch.OPTIONS, ".control", "set num_threads=1"]
    for index, offset in enumerate(offsets):
        lines += [f"alter @vd[pwl] = [ {pwl(rising(offset))} ]",
                  f"alter @vd_n[pwl] = [ {pwl(rising(offset), (d_low, d_high))} ]",
                  "tran 0.5p 1200p 0 0.5p", f"let end{index} = v(q)[length(time) - 1] - v(q_n)[length(time) - 1]",
                  f"print end{index}", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    output = ch.run_ngspice(tmp_path, "\n".join(lines))
    ends = {}
    for line in output.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0].startswith("end") and words[0][3:].isdigit():
            ends[int(words[0][3:])] = float(words[1])
    assert sorted(ends) == list(range(len(offsets))), f"ngspice printed {ends}"
    return [ends[index] for index in range(len(offsets))]


def short_of(value):
    """An offset 30 % of the value short of it, and at least 1 ps, past the search's 0.31 ps steps."""
    return value - max(0.3 * abs(value), 1.0)


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_flipflop_constraint_against_a_direct_transient(tmp_path, kind):
    library = liberty.parse(built.liberty("tt")[0].read_text())
    pin = liberty.one(liberty.one(library, "cell", "cml_dff_x1"), "pin", "D")
    [group] = [item for item in pin.get_groups("timing") if liberty.text(item, "timing_type") == f"{kind}_rising"]
    value = liberty.values(liberty.one(group, "rise_constraint"))[0][0] * 1000.0
    offsets = [value, short_of(value)]
    ends = flipflop_trials(tmp_path, kind, offsets)
    print(f"{kind} of rising D at 10 ps slews from cml_tt.lib: {value:.3f} ps; Q - Q_N at the end "
          f"{ends[0]:+.3f} V at it and {ends[1]:+.3f} V at {offsets[1]:.3f} ps")

    # At the figure the new level is taken (setup) or the old one kept (hold); short of it, not
    captured, kept = (0, 1) if kind == "setup" else (1, 0)
    assert ends[captured] > ch.DECIDED_V
    assert ends[kept] < -ch.DECIDED_V


# Liberty text

def test_liberty_round_trip():
    print("liberty: a written file parses back to its tables")
    cell = buffer_cell()
    tables = {name: [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.0]]
              for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    figures = {"power_uw": 1500.0, "capacitance_ff": {"A": 7.2, "A_N": 7.3, "VB": 4.0},
               "arcs": [("Y", "A", "combinational", "positive_unate", tables)], "constraints": {}}
    text = liberty.write(corner(), [(cell, figures)], ch.grid())
    library = liberty.parse(text)
    parsed = liberty.one(library, "cell", "cml_buf_x1")
    timing = liberty.one(liberty.one(parsed, "pin", "Y"), "timing")
    assert liberty.text(timing, "related_pin") == "A"
    assert liberty.values(liberty.one(timing, "cell_rise"))[1][2] == pytest.approx(0.006)
    assert liberty.index(library, "delay_template", "index_2") == [0.005, 0.017, 0.04]
    assert liberty.text(parsed, "cell_leakage_power") == 1500000000
    assert liberty.text(liberty.one(parsed, "pin", "A"), "capacitance") == pytest.approx(0.0072)
    assert [liberty.plain(value) for value in library.get_attributes("voltage_map")] == [["VCC", 2.5], ["VEE", 0]]


def test_liberty_units_limits_and_levels():
    print("liberty: the kit's units, limits at the end of the tables, and a level group on each signal pin")
    cell = buffer_cell()
    for pin in ("A", "A_N", "Y", "Y_N"):
        cell.entry["pins"][pin]["level"] = "L0"
    cell.entry["pins"]["VB"]["level"] = "bias"
    figures = {"power_uw": 1500.0, "capacitance_ff": {"A": 7.2, "A_N": 7.3, "VB": 4.0},
               "arcs": [], "constraints": {}}
    library = liberty.parse(liberty.write(corner(), [(cell, figures)], ch.grid()))
    units = {name: liberty.unit(library, name) for name in liberty.BASES}
    assert units == pytest.approx({"time_unit": 1e-9, "voltage_unit": 1.0, "current_unit": 1e-6,
                                   "capacitive_load_unit": 1e-12, "pulling_resistance_unit": 1e3,
                                   "leakage_power_unit": 1e-12})
    parsed = liberty.one(library, "cell", "cml_buf_x1")
    for pin in ("A", "A_N"):
        group = liberty.one(parsed, "pin", pin)
        assert (liberty.text(group, "input_voltage"), liberty.text(group, "max_transition")) == ("L0", 0.04)
    for pin in ("Y", "Y_N"):
        group = liberty.one(parsed, "pin", pin)
        assert (liberty.text(group, "output_voltage"), liberty.text(group, "max_capacitance")) == ("L0", 0.04)
    bias = liberty.one(parsed, "pin", "VB")
    assert [liberty.text(bias, name) for name in ("input_voltage", "max_transition")] == [None, None]

    # L1 is one VBE below L0, at tt's 2.5 V and 0.82 V
    inputs = {group.args[0]: group for group in library.get_groups("input_voltage")}
    outputs = {group.args[0]: group for group in library.get_groups("output_voltage")}
    assert [liberty.text(inputs["L1"], name) for name in ("vil", "vih")] == pytest.approx([1.36, 1.68])
    assert [liberty.text(outputs["L0"], name) for name in ("vol", "voh")] == pytest.approx([2.25, 2.45])


def test_level_without_its_pair_fails():
    print("liberty: a level with no output pair is refused")
    grid = dict(ch.grid(), levels={"L0": {"input": ["vdd - 0.32", "vdd"]}})
    with pytest.raises(SpiceError, match="level L0"):
        liberty.write(corner(), [], grid)


@pytest.mark.parametrize("text", ['library (x) { }', 'library (x) { time_unit : "1 ns"; }',
                                  'library (x) { time_unit : "1nV"; }', 'library (x) { time_unit : "ns"; }'])
def test_missing_or_garbled_unit_fails(text):
    print(f"liberty: the time unit of {text!r} is refused")
    with pytest.raises(SpiceError, match="time_unit"):
        liberty.unit(liberty.parse(text), "time_unit")


def test_liberty_input_without_capacitance_fails():
    print("liberty: an input with no measured capacitance is refused")
    cell = buffer_cell()
    figures = {"power_uw": 1500.0, "capacitance_ff": {"A": 7.2}, "arcs": [], "constraints": {}}
    with pytest.raises(SpiceError, match="A_N"):
        liberty.write(corner(), [(cell, figures)], ch.grid())


@pytest.mark.parametrize("text", ["cell (x) { }", "library (x) { area : 1 ", "library (x) { a : 1; } }",
                                  "library (x) { } library (y) { }"])
def test_garbled_liberty_fails(text):
    print(f"liberty: {text!r} is refused")
    with pytest.raises(SpiceError):
        liberty.parse(text)


@pytest.mark.xfail(strict=True, reason="liberty-parser reads a simple attribute without its semicolon, "
                                       "and a lone semicolon as a value")
@pytest.mark.parametrize("text", ["library (x) { a : 1 b : 2; }", "library (x) { a : ; }"])
def test_liberty_without_semicolon_fails(text):
    print(f"liberty: {text!r} is refused")
    with pytest.raises(SpiceError):
        liberty.parse(text)


def test_liberty_repeated_attribute_and_garbled_number_fail():
    print("liberty: an attribute read twice over and a table entry that is no number are refused")
    library = liberty.parse('library (x) { a : 1; a : 2; t (y) { values ("1, x"); } }')
    with pytest.raises(SpiceError, match="gives a 2 times"):
        liberty.text(library, "a")
    with pytest.raises(SpiceError, match="cannot read the numbers"):
        liberty.values(liberty.one(library, "t"))


# Second method of the bias pin capacitance

def test_bias_pin_capacitance_against_a_step(tmp_path):
    print("bias pin: VB capacitance of cml_buf_x1 at tt from the AC point against the charge of a 10 mV step")
    cells = {cell.name: cell for cell in ch.read_cells()}
    cell = cells["cml_buf_x1"]
    tt = [item for item in ch.read_corners() if item.name == "tt"][0]
    job = ch.Job("capacitance", cell, tt, tmp_path / "ac", "bias_pin")
    from_ac = ch.capacitance_job(job)["bias_capacitance"]

    # Step VB by 10 mV on top of the mirror's own level and integrate the charge into the pin
    # for 2.9 ns, over 15 time constants of the tail filter
    lines = [f"* {cell.name} VB step"] + ch.header(tt) + ch.netlist_includes(cell)
    lines += [f"xdut a a_n y y_n vbd vcc vee {cell.name}", f"vvcc vcc 0 {tt.vdd:g}", "vvee vee 0 0",
              "vstep vb vbd pwl(0 0 100p 0 110p 10m)", "va a 0 2.5", "va_n a_n 0 2.18",
              "cy y 0 17f", "cy_n y_n 0 17f"]
    lines += [line for line in cell.fixture.splitlines() if line.strip()]
    lines += [ch.OPTIONS, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "tran 0.5p 3000p 0 0.5p", "wrdata step.txt i(vstep)", "quit", ".endc", ".end", ""]
    ch.run_ngspice(tmp_path / "step", "\n".join(lines))
    columns = ch.read_columns(tmp_path / "step" / "step.txt")
    current = [-value for value in columns["i(vstep)"]]
    settled = ch.value_at(columns["time"], current, 2999.0)
    charge = ch.integral(columns["time"], current, 100.0, 2999.0, settled)
    from_step = charge * 1e3 / 10e-3
    print(f"AC {from_ac:.2f} fF, step {from_step:.2f} fF")
    assert from_step == pytest.approx(from_ac, rel=0.2)


# Second method of the mirror power

def test_mirror_power_against_the_current_returned_to_vee(tmp_path):
    print("mirror power: cml_bias at tt from the characteriser against VCC times the current returned to VEE")
    cells = {cell.name: cell for cell in ch.read_cells()}
    cell = cells[ch.MIRROR]
    tt = [item for item in ch.read_corners() if item.name == "tt"][0]
    reported = ch.mirror_power_job(ch.Job("mirror", cell, tt, tmp_path / "power", "power"))["power"][0][1]

    # Feed the reference from VCC and read what leaves the cell at VEE
    lines = [f"* {cell.name} current returned to VEE"] + ch.header(tt) + ch.netlist_includes(cell)
    lines += [f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}",
              f"vvcc vcc 0 {tt.vdd:g}", "vvee vee 0 0", "iref vcc iref dc 100u"]
    lines += [ch.OPTIONS, ".control", "set num_threads=1", "op", "let returned = i(vvee)", "print returned",
              "let pinned = v(iref)", "print pinned", "quit", ".endc", ".end", ""]
    output = ch.run_ngspice(tmp_path / "returned", "\n".join(lines))
    printed = dict(re.findall(r"(?m)^(returned|pinned) = (\S+)\s*$", output))
    returned, pinned = float(printed["returned"]), float(printed["pinned"])

    # Every current that enters at VCC or IREF leaves at VEE, and the reference's own drop
    # from VCC to IREF is spent outside the cell
    from_vee = (tt.vdd * returned - (tt.vdd - pinned) * 100e-6) * 1e6
    print(f"I(VEE) {returned * 1e6:.2f} uA, V(IREF) {pinned:.4f} V: characteriser {reported:.2f} uW, "
          f"from I(VEE) {from_vee:.2f} uW")
    assert reported == pytest.approx(from_vee, rel=2e-3)


def test_mirror_power_without_its_netlist_fails(tmp_path):
    print("mirror power: a folder without the extracted cml_bias is refused")
    cells = {cell.name: cell for cell in ch.read_cells()}
    tt = [item for item in ch.read_corners() if item.name == "tt"][0]
    job = ch.Job("mirror", cells[ch.MIRROR], tt, tmp_path / "power", "power", extracted=tmp_path / "empty")
    with pytest.raises(SpiceError, match="no extracted netlist"):
        ch.mirror_power_job(job)


def test_liberty_continuation_and_early_end():
    print("liberty: a backslash continues a line, and a file that stops inside a group fails")
    library = liberty.parse('library (x) {\n  index_1 ("1, 2", \\\n    "3, 4");\n}\n')
    assert liberty.text(library, "index_1") == ["1, 2", "3, 4"]
    with pytest.raises(SpiceError, match="ends inside a statement"):
        liberty.parse("library (x) { cell (a) { area")
