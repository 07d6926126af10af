"""Toggle-rate bench tests."""

import io
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cmlcells import toggle, vce  # noqa: E402
from cmlcells.spice import Search, SpiceError  # noqa: E402
import built  # noqa: E402

CASES = ROOT / "tests" / "cases"
RC_BUFFER = CASES / "toggle_rc_buffer.spice"
HEADER = CASES / "vce_header_tt.spice"

# The RC buffer: 250 ohm into the bench's 10 fF, a 320 mV sine in, 250 mV out
RC_SECONDS = 250 * 10e-15
RC_LIMIT = math.sqrt((0.32 / 0.25) ** 2 - 1) / (2 * math.pi * RC_SECONDS)
RESOLUTION = (toggle.HIGHEST / toggle.LOWEST) ** (1 / 2 ** (toggle.MAX_SIMULATIONS - 2))


def run_command(*arguments, path=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if path:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    command = [sys.executable, "-m", "cmlcells", "toggle", *map(str, arguments)]
    print("running", " ".join(command[1:]))
    completed = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    print(completed.stdout + completed.stderr, end="")
    print("exit", completed.returncode)
    return completed


def figures(completed):
    lines = [line for line in completed.stdout.splitlines() if " = " in line and not line.startswith("*")]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def limit_at(limit):
    """A pass/fail predicate of a cell whose limit is known, counting its calls."""
    calls = []

    def passes(frequency):
        calls.append(frequency)
        return frequency <= limit

    return passes, calls


# Search

@pytest.mark.parametrize("limit, decided", [
    (1.001e9, True), (0.999e9, False), (199.9e9, True), (200.1e9, False),
])
def test_limit_near_the_ends(limit, decided):
    print(f"cell limit {limit / 1e9:g} GHz")
    passes, calls = limit_at(limit)
    if not decided:
        with pytest.raises(toggle.Undecided, match="has not decided"):
            toggle.search(passes)
        assert calls == [toggle.LOWEST, toggle.HIGHEST]
        return
    found = toggle.search(passes)
    print(f"bracket {found.passed / 1e9:.4f} to {found.failed / 1e9:.4f} GHz in {found.steps} steps")
    assert found.passed <= limit < found.failed
    assert found.failed / found.passed <= RESOLUTION * (1 + 1e-9)


def test_steps_never_above_twelve():
    for index in range(41):
        limit = toggle.LOWEST * (toggle.HIGHEST / toggle.LOWEST) ** (index / 40 * 0.999)
        passes, calls = limit_at(limit)
        found = toggle.search(passes)
        assert calls[:2] == [toggle.LOWEST, toggle.HIGHEST]
        assert len(calls) == found.steps <= toggle.MAX_SIMULATIONS
        assert found.passed <= limit < found.failed
    print(f"41 limits, each found in {toggle.MAX_SIMULATIONS} steps or fewer")


def test_failed_simulation_is_no_answer():
    calls = []

    def passes(frequency):
        calls.append(frequency)
        if len(calls) == 5:
            raise SpiceError("ngspice reported 'Timestep too small'")
        return frequency < 30e9

    with pytest.raises(SpiceError, match="Timestep too small"):
        toggle.search(passes)
    print(f"stopped after {len(calls)} runs")
    assert len(calls) == 5


@pytest.mark.parametrize("order", [1, -1])
def test_bracket_in_either_order(order):
    points = [(10e9, True), (20e9, False), (15e9, True), (17e9, False), (1e9, True)][::order]
    print("points", points)
    assert toggle.bracket(points) == (15e9, 17e9, [])


@pytest.mark.parametrize("order", [1, -1])
def test_pass_above_a_fail_is_reported(order):
    points = [(10e9, True), (20e9, False), (30e9, True), (40e9, False)][::order]
    print("points", points)
    assert toggle.bracket(points) == (30e9, 20e9, [30e9])
    found = Search(12e9, 12.1e9, [])
    problems = toggle.check_sweep(points, found, out=io.StringIO())
    print("problems", problems)
    assert any("passes at 30 GHz, above its fail at 20 GHz" in problem for problem in problems)


@pytest.mark.parametrize("last_pass, first_fail, brackets", [
    (10e9, 20e9, True), (12.2e9, 20e9, False), (10e9, 12.0e9, False),
])
def test_sweep_bracket(last_pass, first_fail, brackets):
    points = [(1e9, True), (last_pass, True), (first_fail, False), (200e9, False)]
    found = Search(12.1e9, 12.15e9, [])
    problems = toggle.check_sweep(points, found, out=io.StringIO())
    print(f"sweep {last_pass / 1e9:g} to {first_fail / 1e9:g} GHz around 12.1 to 12.15 GHz:", problems)
    assert (problems == []) == brackets


# Schedule and judging

def entry(cell):
    return vce.read_table()[cell]


def test_plans_come_from_the_cell_table():
    found = toggle.plans()
    print(f"toggle plans of {', '.join(sorted(found))}")
    assert sorted(found) == ["cml_buf_x1", "cml_dff_x1", "cml_ef_x1", "cml_latch_x1", "cml_mux2_x1"]
    assert found["cml_mux2_x1"] == toggle.Plan(("S", "S_N"), ("Y", "Y_N"), "cml_buf_x1", ("A", "A_N"),
                                               {"D0": False, "D1": True})
    assert found["cml_latch_x1"].data == ("D", "D_N")


@pytest.mark.parametrize("change, message", [
    (lambda plan: plan.pop("load"), "garbled toggle plan"),
    (lambda plan: plan.update(input=["CK"]), "not two pins"),
    (lambda plan: plan.update(held={"D0": "low"}), "not true or false"),
    (lambda plan: plan.update(data=7), "not a list of two pins"),
    (lambda plan: plan.update(input="CK"), "not a list of two pins"),
    (lambda plan: plan.update(output=["Q", "QX"]), "QX not among the ports"),
    (lambda plan: plan.update(held={"DX": True}), "DX not among the ports"),
])
def test_garbled_plan_fails(tmp_path, change, message):
    import yaml
    data = yaml.safe_load((ROOT / "cells" / "library.yml").read_text())
    plan = data["cells"]["cml_latch_x1"]["toggle"]
    change(plan)
    path = tmp_path / "library.yml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(SpiceError, match=message):
        toggle.plans(path)


def test_cell_without_plan_fails():
    with pytest.raises(SpiceError, match="no toggle plan for cml_bias"):
        toggle.CellBench("cml_bias", [], None, "/nonexistent", 2.5, None)


@pytest.mark.parametrize("cell", sorted(toggle.plans()))
def test_output_changes_every_half_cycle(cell):
    schedule = toggle.plan_run(cell, toggle.plans()[cell], entry(cell), 30e9)
    judged = [change for change in schedule.changes if change[0] >= schedule.settle]
    print(f"{cell}: {len(judged)} changes in the judged cycles, final {schedule.final}")
    assert len(judged) == 2 * toggle.JUDGED_CYCLES
    assert all(a[1] != b[1] for a, b in zip(judged, judged[1:]))
    assert schedule.final is True
    assert schedule.stop > schedule.freeze >= schedule.settle + toggle.JUDGED_CYCLES * schedule.cycle * (1 - 1e-9)


def test_latch_holds_data_at_closing_edges():
    schedule = toggle.plan_run("cml_latch_x1", toggle.plans()["cml_latch_x1"], entry("cml_latch_x1"), 20e9)
    period = schedule.period
    for when, value in schedule.changes[:6]:
        closing = when + period / 2
        data = toggle.data_wave(closing, 20e9, schedule.freeze)
        print(f"closing edge at {closing * 1e12:.1f} ps, D {data:+.3f}, held {int(value)}")
        assert abs(abs(data) - math.sqrt(0.5)) < 1e-9
        assert (data > 0) == value
    assert schedule.cycle == 2 * period


def test_flipflop_takes_data_three_quarters_after_its_crossing():
    plan = toggle.plans()["cml_dff_x1"]
    assert plan.toggled == ("CK_N", "CK") and plan.data == ("D", "D_N")
    frequency = 20e9
    schedule = toggle.plan_run("cml_dff_x1", plan, entry("cml_dff_x1"), frequency)
    period = schedule.period

    # CK = middle - half cos(2 pi f t) rises at a quarter period, D crosses at half periods
    for index in range(6):
        rising = period / 4 + index * period
        assert math.sin(2 * math.pi * frequency * rising) == pytest.approx(1.0)
        crossing = rising - 3 * period / 4
        print(f"CK rises at {rising * 1e12:.1f} ps, {(rising - crossing) * 1e12:.1f} ps after a data crossing")
        assert toggle.data_wave(crossing, frequency, schedule.freeze) == pytest.approx(0.0, abs=1e-9)
        data = toggle.data_wave(rising, frequency, schedule.freeze)
        assert abs(abs(data) - math.sqrt(0.5)) < 1e-9
    assert [value for _, value in schedule.changes[:4]] == [False, True, False, True]


def waveform(schedule, swing, latency, invert=False):
    """Outputs that follow the function's changes after a latency, with 2 ps ramps."""
    ramp = 2e-12
    samples = []
    for index in range(int(round(schedule.stop / schedule.step)) + 1):
        when = index * schedule.step
        high = 1.0
        for due, value in schedule.changes:
            share = min(max((when - due - latency) / ramp, 0.0), 1.0)
            if share == 0.0:
                break
            high = share * float(value) + (1 - share) * high
        if invert:
            high = 1 - high
        samples.append((when, 2.5 - swing * (1 - high), 2.5 - swing * high))
    return samples


@pytest.mark.parametrize("swing, passed", [(0.2505, True), (0.2495, False)])
def test_swing_bound(swing, passed):
    schedule = toggle.plan_run("cml_buf_x1", toggle.plans()["cml_buf_x1"], entry("cml_buf_x1"), 20e9)
    result = toggle.judge(waveform(schedule, swing, 9e-12), schedule, ("Y", "Y_N"))
    print(f"swing {1000 * swing:.1f} mV:", toggle.describe(result))
    assert result.passed is passed


@pytest.mark.parametrize("latency", [3e-12, 40e-12, 130e-12])
def test_latency_of_several_cycles(latency):
    schedule = toggle.plan_run("cml_buf_x1", toggle.plans()["cml_buf_x1"], entry("cml_buf_x1"), 20e9)
    result = toggle.judge(waveform(schedule, 0.3, latency), schedule, ("Y", "Y_N"))
    print(toggle.describe(result))
    assert result.passed
    assert abs(result.latency - latency - 2e-12 * (0.05 / 0.3 + 0.5)) < 0.5e-12


def test_inverted_output_fails():
    schedule = toggle.plan_run("cml_buf_x1", toggle.plans()["cml_buf_x1"], entry("cml_buf_x1"), 20e9)
    result = toggle.judge(waveform(schedule, 0.3, 9e-12, invert=True), schedule, ("Y", "Y_N"))
    print(toggle.describe(result))
    assert not result.passed
    assert "the function gives Y=1" in result.reason


def test_missed_toggle_fails():
    schedule = toggle.plan_run("cml_latch_x1", toggle.plans()["cml_latch_x1"], entry("cml_latch_x1"), 20e9)
    judged = [index for index, change in enumerate(schedule.changes) if change[0] >= schedule.settle]

    # Drop two neighbouring changes, so that the swing and the final state stay right
    kept = [change for index, change in enumerate(schedule.changes) if index not in judged[4:6]]
    shortened = toggle.Schedule(**{**schedule.__dict__, "changes": kept})
    samples = waveform(shortened, 0.3, 15e-12)
    result = toggle.judge(samples, schedule, ("Q", "Q_N"))
    print(toggle.describe(result))
    assert not result.passed
    assert "14 crossings for the 16" in result.reason


# Levels and decks

@pytest.mark.parametrize("expression, value", [
    ("vdd", 2.5), ("vdd - 0.32", 2.18), ("vdd - vbe - 0.32", 1.36), ("-0.32 + vdd", 2.18),
])
def test_level(expression, value):
    print(expression)
    assert toggle.level(expression, 2.5, 0.82) == pytest.approx(value)


@pytest.mark.parametrize("expression, vbe, message", [
    ("vdd - vbe", None, "needs vbe"), ("vdd - vce", 0.82, "cannot read"),
    ("vdd / 2", 0.82, "cannot read"), ("vdd -", 0.82, "cannot read"),
])
def test_garbled_level(expression, vbe, message):
    with pytest.raises(SpiceError, match=message):
        toggle.level(expression, 2.5, vbe)


def test_follower_deck_loads_a_latch_clock():
    cells = vce.read_table()
    plan = toggle.plans()["cml_ef_x1"]
    levels = toggle.read_levels(toggle.CONFIG, ["cml_ef_x1", "cml_latch_x1"])
    schedule = toggle.plan_run("cml_ef_x1", plan, cells["cml_ef_x1"], 40e9)
    deck, outputs = toggle.build_deck("cml_ef_x1", plan, cells, levels, ['.include "h.spice"'],
                                      [Path("cells.spice")], schedule, 2.5, 0.82)
    print(deck)
    lines = deck.splitlines()
    assert outputs == ["out_y", "out_y_n"]
    assert "xload load_d load_d_n out_y out_y_n load_q load_q_n vb_load vcc vee cml_latch_x1" in lines
    assert "vload_d load_d vee 2.5" in lines and "vload_d_n load_d_n vee 2.18" in lines
    assert {"cwire_out_y out_y vee 1e-14", "cwire_out_y_n out_y_n vee 1e-14"} <= set(lines)
    assert "xbias iref vb vcc vee cml_bias" in lines and "iref vcc iref 0.0001" in lines
    assert "set num_threads=1" in lines
    assert ".param toggle_frequency=40000000000 data_frequency=20000000000 freeze=4e-10" in lines
    commands = toggle.step_commands(schedule, outputs, "wave.txt")
    assert commands[:4] == ["alterparam toggle_frequency=40000000000", "alterparam data_frequency=20000000000",
                            "alterparam freeze=4e-10", "reset"]
    assert f"tran 1.25e-13 {toggle.number(schedule.stop)} 0 1.25e-13" in commands


def test_selector_deck_holds_data_opposite():
    cells = vce.read_table()
    plan = toggle.plans()["cml_mux2_x1"]
    levels = toggle.read_levels(toggle.CONFIG, ["cml_mux2_x1", "cml_buf_x1"])
    schedule = toggle.plan_run("cml_mux2_x1", plan, cells["cml_mux2_x1"], 20e9)
    deck, _ = toggle.build_deck("cml_mux2_x1", plan, cells, levels, [], [Path("cells.spice")],
                                schedule, 2.375, 0.75)
    print(deck)
    lines = deck.splitlines()
    assert {"vin_d0 in_d0 vee 2.055", "vin_d0_n in_d0_n vee 2.375",
            "vin_d1 in_d1 vee 2.375", "vin_d1_n in_d1_n vee 2.055"} <= set(lines)
    assert any(line.startswith("bin_s in_s vee V = 1.465 + 0.16*cos(") for line in lines)



# Reference loads by level

def level_check(deck, folder):
    path = folder / "deck.sp"
    path.write_text(deck)
    command = [sys.executable, "-m", "cmlcells", "levels", str(path)]
    print("running", " ".join(command[1:]))
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(completed.stdout + completed.stderr, end="")
    return completed.returncode


def plan_deck(cell, plan):
    cells = vce.read_table()
    levels = toggle.read_levels(toggle.CONFIG, [cell, plan.load])
    schedule = toggle.plan_run(cell, plan, cells[cell], 20e9)
    deck, _ = toggle.build_deck(cell, plan, cells, levels, [], [Path("cells.spice")], schedule, 2.5, 0.82)
    return deck


@pytest.mark.parametrize("cell", sorted(toggle.plans()))
def test_toggle_deck_loads_each_output_at_its_level(cell, tmp_path):
    assert level_check(plan_deck(cell, toggle.plans()[cell]), tmp_path) == 0


def test_follower_into_a_buffer_input_fails_the_level_check(tmp_path):
    plan = toggle.Plan(("A", "A_N"), ("Y", "Y_N"), "cml_buf_x1", ("A", "A_N"))
    assert level_check(plan_deck("cml_ef_x1", plan), tmp_path) == 1


# Waveform file

GOOD = "time v(out_y) v(out_y_n)\n0 2.5 2.18\n1e-12 2.49 2.19\n2e-12 2.48 2.2\n"


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("time v(out_y)\n0 2.5\n1e-12 2.5\n", "names time v\\(out_y\\), not"),
    (GOOD.replace("2.49 2.19", "2.49"), "holds 2 values"),
    (GOOD.replace("2.49", "abc"), "cannot read"),
    (GOOD.replace("2.49", "nan"), "printed 'nan'"),
    (GOOD.replace("1e-12", "3e-12"), "does not increase"),
    ("time v(out_y) v(out_y_n)\n0 2.5 2.18\n", "no samples"),
    (GOOD.replace("2e-12", "1.5e-12"), "ends at 1.5 ps"),
])
def test_garbled_waveform(text, message):
    print("waveform", repr(text[:60]))
    with pytest.raises(SpiceError, match=message):
        toggle.read_waveform(text, ["out_y", "out_y_n"], 2e-12, 0.4e-12)


def test_waveform_reads():
    samples = toggle.read_waveform(GOOD, ["out_y", "out_y_n"], 2e-12, 0.4e-12)
    print(samples)
    assert samples[1] == (1e-12, 2.49, 2.19)


# Commands

def rc_command(tmp_path, *netlists, cell="cml_buf_x1", header=HEADER, path=None):
    arguments = ["--cell", cell]
    for netlist in netlists:
        arguments += ["--netlist", netlist]
    return run_command(*arguments, "--header", header, "--workdir", tmp_path, "--vdd", 2.5,
                       "--vbe", 0.82, path=path)


def test_rc_buffer_found_within_resolution(tmp_path):
    completed = rc_command(tmp_path, RC_BUFFER)
    assert completed.returncode == 0
    found = figures(completed)
    print(f"hand {RC_LIMIT / 1e9:.3f} GHz, bench {found['fmax_ghz']} to {found['fmax_fail_ghz']} GHz")
    assert set(found) == {"fmax_ghz", "fmax_fail_ghz", "steps"}
    assert found["steps"] <= toggle.MAX_SIMULATIONS
    assert found["fmax_ghz"] * 0.998 <= RC_LIMIT / 1e9 <= found["fmax_fail_ghz"] * 1.002
    assert found["fmax_fail_ghz"] / found["fmax_ghz"] <= RESOLUTION * 1.0001


def test_inverted_rc_buffer_never_passes(tmp_path):
    completed = rc_command(tmp_path, CASES / "toggle_rc_inverted.spice")
    assert completed.returncode == 1
    assert "1 GHz failed" in completed.stderr
    assert "fmax_ghz" not in completed.stdout


@pytest.mark.parametrize("case, cell, message", [
    ("missing", "cml_buf_x1", "does not exist"),
    ("vce_garbled_no_subckt.spice", "cml_buf_x1", "no .subckt cml_buf_x1"),
    ("toggle_ports_swapped.spice", "cml_buf_x1", "has ports a a_n y_n y"),
    ("no_load", "cml_ef_x1", "no .subckt cml_latch_x1"),
])
def test_bad_netlist_fails(tmp_path, case, cell, message):
    netlists = [tmp_path / "missing.spice"] if case == "missing" else [CASES / case]
    if case == "no_load":
        netlists = [*built.netlists("cml_ef_x1"), RC_BUFFER]
    completed = rc_command(tmp_path, *netlists, cell=cell)
    assert completed.returncode == 2
    assert message in completed.stderr
    assert "fmax_ghz" not in completed.stdout


def test_failed_simulation_fails(tmp_path):
    netlists = built.extracted("cml_buf_x1", "cml_bias")
    completed = rc_command(tmp_path, *netlists, header=CASES / "vce_header_no_convergence.spice")
    assert completed.returncode == 2
    assert "ngspice reported" in completed.stderr
    assert "fmax_ghz" not in completed.stdout


def fake_ngspice(tmp_path, wrdata):
    """A stand-in for ngspice in pipe mode whose wrdata runs a shell line on the file's name."""
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text("#!/bin/sh\n"
                    "while read -r command rest; do\n"
                    "  case $command in\n"
                    "    tran) echo 'Doing analysis at TEMP = 27.000000' ;;\n"
                    f"    wrdata) set -- $rest; {wrdata} ;;\n"
                    "    echo) echo \"$rest\" ;;\n"
                    "    quit) exit 0 ;;\n"
                    "  esac\n"
                    "done\n")
    fake.chmod(0o755)
    return folder


@pytest.mark.parametrize("wrdata, message", [
    ("echo 'time v(out_y)' > $1; echo '0 2.5 x' >> $1", "the waveform file names"),
    ("true", "ngspice wrote no step01_0001.000ghz.txt"),
])
def test_unreadable_ngspice_output_fails(tmp_path, wrdata, message):
    completed = rc_command(tmp_path, RC_BUFFER, path=fake_ngspice(tmp_path, wrdata))
    assert completed.returncode == 2
    assert message in completed.stderr
    assert "fmax_ghz" not in completed.stdout


@pytest.mark.parametrize("after_second, message", [
    ("break", "ngspice ended (exit 0) in step 3"),
    ("late=1", "TSTOP is invalid"),
])
def test_ngspice_failing_mid_search_fails(tmp_path, after_second, message):
    # Real ngspice runs the first two steps, then its input ends or the third step's tran is garbled
    folder = tmp_path / "bin"
    folder.mkdir()
    wrapper = folder / "ngspice"
    wrapper.write_text("#!/bin/sh\n"
                       "late=\n"
                       "while IFS= read -r line; do\n"
                       '  [ -n "$late" ] && [ "${line%% *}" = tran ] && line="tran 1p"\n'
                       "  printf '%s\\n' \"$line\"\n"
                       f'  [ "$line" = "echo @step 2" ] && {after_second}\n'
                       f"done | {shutil.which('ngspice')} \"$@\"\n")
    wrapper.chmod(0o755)
    completed = rc_command(tmp_path, RC_BUFFER, path=folder)
    assert completed.returncode == 2
    assert message in completed.stderr
    assert "step01" in completed.stdout and "step02" in completed.stdout
    assert "fmax_ghz" not in completed.stdout


def test_no_header_given(tmp_path):
    completed = run_command("--cell", "cml_buf_x1", "--netlist", RC_BUFFER, "--workdir", tmp_path)
    assert completed.returncode == 2
    assert "give --header or set SIGNOFF_HEADER" in completed.stderr


# ngspice runs on the extracted buffer

def test_sweep_brackets_search_on_extracted_buffer(tmp_path):
    netlists = built.extracted("cml_buf_x1", "cml_bias")
    completed = run_command("--cell", "cml_buf_x1", *(item for path in netlists for item in ("--netlist", path)),
                            "--header", HEADER, "--workdir", tmp_path, "--vdd", 2.5, "--temp", 27, "--sweep")
    assert completed.returncode == 0
    found = figures(completed)
    lines = [line for line in completed.stdout.splitlines() if line.startswith("* sweep ")]
    assert len(lines) == len(toggle.SWEEP) == 10
    assert found["sweep_brackets"] == 1
    assert found["sweep_pass_ghz"] <= found["fmax_ghz"] < found["fmax_fail_ghz"] <= found["sweep_fail_ghz"]
