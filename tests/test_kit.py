"""Kit comparison tests."""

import functools
import json
import math
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cmlcells import kit, liberty, toggle  # noqa: E402
from cmlcells.spice import SpiceError, run_ngspice  # noqa: E402
import built  # noqa: E402

RESOLUTION = (toggle.HIGHEST / toggle.LOWEST) ** (1 / 2 ** (toggle.MAX_SIMULATIONS - 2))
BUFFER = kit.PAIRS[0]
TYPICAL = kit.CORNERS[0]

# A kit-style library: per-table indexes, picofarads and continuation lines
SMALL_LIBRARY = """library (small) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (small_buf) {
    area : 7.5;
    cell_leakage_power : 100;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.03");
          index_2 ("0.001, 0.005");
          values ( \\
            "0.010, 0.020", \\
            "0.030, 0.060" \\
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.03");
          index_2 ("0.001, 0.005");
          values ("0.001, 0.002", "0.003, 0.006");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
  }
}
"""


# Read each kit file once a worker, since the parser takes most of a second over it
@functools.cache
def kit_library(corner=TYPICAL):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    return kit.read_library(kit.kit_folder() / kit.STDCELL / "lib" / corner.kit_library)


def values_text(skip=None, garble=None):
    """A spec table with every row that the comparison reads, at both corners."""
    rows = kit.spec_rows()
    lines = ["row,where,value,unit,netlist"]
    for pair in kit.PAIRS:
        for figure in [arc.figure for arc in pair.arcs] + [pair.toggle_figure]:
            for corner in kit.CORNERS:
                if (figure, corner.name) == skip:
                    continue
                value = "n/a" if (figure, corner.name) == garble else "12.5"
                lines.append(f"{rows[figure]},{corner.name},{value},ps,layout")
    return "\n".join(lines) + "\n"


# Interpolation

def test_interpolation_between_grid_points(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL_LIBRARY)
    library = kit.read_library(path)
    cell = library.cell("small_buf")

    # 15 ps is a quarter of the way from 10 to 30 ps and 2 fF a quarter from 1 to 5 fF, so
    # 0.5625 * 10 + 0.1875 * 30 + 0.1875 * 20 + 0.0625 * 60 = 18.75 ps
    found = kit.delay(library, cell, ("X", ("A",)), 15e-12, 2e-15)
    print(f"small_buf at 15 ps and 2 fF: {found * 1e12:.4f} ps, worked out from the four corners 18.75 ps")
    assert found == pytest.approx(18.75e-12, rel=1e-9)

    # Grid points come back unchanged
    assert kit.delay(library, cell, ("X", ("A",)), 30e-12, 5e-15) == pytest.approx(60e-12, rel=1e-9)


def test_interpolation_of_the_kit_buffer():
    library = kit_library()
    cell = library.cell("sg13g2_buf_1")
    table = liberty.one(liberty.one(kit.pin(library, cell, "X"), "timing"), "cell_rise")

    # Corners of the cell (18.6 ps, 96.6 ps) by (1 fF, 23.4 fF): 49.7009, 115.315 / 82.9743, 149.228 ps.
    # At 20 ps, s = 1.4 / 78 = 0.0179487, and at 12 fF, t = 11 / 22.4 = 0.491071:
    # 0.982051 * 0.508929 * 49.7009 + 0.0179487 * 0.508929 * 82.9743
    # + 0.982051 * 0.491071 * 115.315 + 0.0179487 * 0.491071 * 149.228 = 82.5250 ps
    found = kit.lookup(library, table, 20e-12, 12e-15) * library.time
    print(f"sg13g2_buf_1 cell_rise at 20 ps and 12 fF: {found * 1e12:.4f} ps, worked out from the four corners 82.5250 ps")
    assert found == pytest.approx(82.5250e-12, abs=0.001e-12)


def test_flipflop_energy_of_the_kit_tables():
    print("kit power: sg13g2_dfrbp_1 events, the scalar zero of a switching CLK edge and Q_N at its least load")
    library = kit_library()
    cell = library.cell("sg13g2_dfrbp_1")
    pair = next(item for item in kit.PAIRS if item.kit == "sg13g2_dfrbp_1")
    rising_clock = [event for event in pair.events if event.pin == "CLK" and event.edge == "rise"]
    assert [kit.energy(library, cell, event, kit.SLEW, 12e-15) for event in rising_clock] == [0.0, 0.0]

    # Q_N is read at 1 fF whatever the load, the first point of its grid, where the table's entry stands
    [q_n] = [event for event in pair.events if event.pin == "Q_N" and event.edge == "rise"]
    [group] = [item for item in kit.pin(library, cell, "Q_N").get_groups("internal_power")
               if liberty.text(item, "related_pin") == "CLK"]
    table = liberty.one(group, "rise_power")
    assert kit.grid(library, table, "index_2")[0] * library.capacitance == pytest.approx(1e-15)
    wanted = kit.lookup(library, table, kit.SLEW, 1e-15) * library.capacitance * library.voltage ** 2
    assert kit.energy(library, cell, q_n, kit.SLEW, 40e-15) == pytest.approx(wanted, rel=1e-12)
    assert kit.energy(library, cell, q_n, kit.SLEW, 12e-15) == pytest.approx(wanted, rel=1e-12)


@pytest.mark.parametrize("values, good", [('"0.5"', True), ('"0.5, 0.6"', False), ('"0.5", "0.6"', False)])
def test_scalar_table(tmp_path, values, good):
    print(f"kit: a scalar table of values ({values})")
    path = tmp_path / "small.lib"
    path.write_text(SMALL_LIBRARY.replace('values ("0.001, 0.002", "0.003, 0.006");', f"values ({values});")
                    .replace("cell_fall (delay_2x2)", "cell_fall (scalar)"))
    library = kit.read_library(path)
    table = liberty.one(liberty.one(kit.pin(library, library.cell("small_buf"), "X"), "timing"), "cell_fall")
    if good:
        assert kit.lookup(library, table, 15e-12, 2e-15) == pytest.approx(0.5)
    else:
        with pytest.raises(SpiceError, match="more than one value"):
            kit.lookup(library, table, 15e-12, 2e-15)


def test_outside_the_grid_is_refused(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL_LIBRARY)
    library = kit.read_library(path)
    with pytest.raises(SpiceError, match="outside the grid") as error:
        kit.delay(library, library.cell("small_buf"), ("X", ("A",)), 5e-12, 2e-15)
    print("refused:", error.value)


# Missing or garbled input

def test_no_spec_table_fails(tmp_path, capsys):
    page = tmp_path / "page.md"
    code = kit.main(["--values", str(tmp_path / "values.csv"), "--out", str(page)])
    message = capsys.readouterr().err
    print(message)
    assert code == 2 and "no spec table" in message and not page.exists()


@pytest.mark.parametrize("skip, garble, words", [
    (("mux_delay.s_y_ps", "ss"), None, "holds no mux_s_y at ss"),
    (None, ("latch_toggle.fmax_ghz", "tt"), "cannot read 'n/a'"),
])
def test_missing_or_garbled_figure_fails(tmp_path, capsys, skip, garble, words):
    values = tmp_path / "values.csv"
    values.write_text(values_text(skip, garble))
    page = tmp_path / "page.md"
    code = kit.main(["--values", str(values), "--out", str(page), "--workdir", str(tmp_path / "kit")])
    message = capsys.readouterr().err
    print(message)
    assert code == 2 and words in message and not page.exists()


def test_figure_given_twice_fails_only_where_read(tmp_path):
    rows = kit.spec_rows()
    values = tmp_path / "values.csv"
    swing = "buf_swing,tt,310,mV,layout\nbuf_swing,tt,330,mV,layout\n"
    toggle = f"{rows['latch_toggle.fmax_ghz']},tt,21.5,GHz,layout\n"
    values.write_text(values_text() + swing + toggle)
    found = kit.read_values([values])
    print("a swing row with a value for each output, and the latch toggle row given twice")
    assert kit.our_figure(found, "buf_delay.a_y_ps", "tt").value == 12.5
    with pytest.raises(SpiceError, match="latch_toggle at tt is given more than once"):
        kit.our_figure(found, "latch_toggle.fmax_ghz", "tt")


def test_schematic_figure_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(values_text().replace("layout", "schematic"))
    with pytest.raises(SpiceError, match="not the extracted one"):
        kit.read_values([values])


def test_changed_liberty_fails(tmp_path):
    values = tmp_path / "spec" / "values.csv"
    values.parent.mkdir()
    values.write_text(values_text())
    library = tmp_path / "cml_tt.lib"
    library.write_text("library (cml_tt) { }\n")
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": {str(library): "0" * 64}}))
    with pytest.raises(SpiceError, match="has changed since the run") as error:
        kit.check_report([values])
    print("refused:", error.value)


def test_cell_missing_from_our_liberty_fails(tmp_path, capsys):
    values = tmp_path / "values.csv"
    values.write_text(values_text())
    folder = tmp_path / "lib"
    folder.mkdir()
    typical, slow = built.liberty("tt", "ss")
    shutil.copy(slow, folder)
    text = typical.read_text()
    text = text.replace("cell (cml_mux2_x1)", "cell (cml_mux2_x9)")
    (folder / "cml_tt.lib").write_text(text)
    page = tmp_path / "page.md"
    code = kit.main(["--values", str(values), "--lib", str(folder), "--out", str(page),
                     "--workdir", str(tmp_path / "kit")])
    message = capsys.readouterr().err
    print(message)
    assert code == 2 and "cml_tt.lib holds 0 cells named cml_mux2_x1" in message and not page.exists()
    assert not (tmp_path / "kit").exists()


def test_cell_missing_from_kit_liberty_fails():
    library = kit_library()
    with pytest.raises(SpiceError, match="holds 0 cells named sg13g2_buf_9"):
        library.cell("sg13g2_buf_9")


def test_truncated_liberty_fails(tmp_path):
    path = tmp_path / "cml_tt.lib"
    text = built.liberty("tt")[0].read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(SpiceError) as error:
        kit.read_library(path)
    print("refused:", error.value)


# Judging

def square_wave(schedule, supply, delay, inverted=False):
    """A rail-to-rail output that follows the buffer's input, after a delay."""
    samples = []
    count = int(schedule.stop / schedule.step) + 1
    for index in range(count):
        when = index * schedule.step
        phase = 2 * math.pi * schedule.frequency * min(max(when - delay, 0.0), schedule.freeze)
        high = math.cos(phase) > 0
        samples.append((when, supply if high != inverted else 0.0))
    return samples


@pytest.mark.parametrize("inverted, passed", [(False, True), (True, False)])
def test_judge_follows_the_function(inverted, passed):
    bench = kit.KitBench(BUFFER, TYPICAL, kit_library(), "/nonexistent")
    schedule = toggle.plan_run(BUFFER.kit, bench.plan, bench.entry, 2e9)
    samples = square_wave(schedule, TYPICAL.kit_supply, 30e-12, inverted)
    result = kit.judge(samples, schedule, "X", TYPICAL.kit_supply)
    print(toggle.describe(result))
    assert result.passed is passed


def test_judge_wants_the_rails():
    bench = kit.KitBench(BUFFER, TYPICAL, kit_library(), "/nonexistent")
    schedule = toggle.plan_run(BUFFER.kit, bench.plan, bench.entry, 2e9)
    supply = TYPICAL.kit_supply
    samples = [(when, 0.15 * supply + 0.7 * value) for when, value in square_wave(schedule, supply, 30e-12)]
    result = kit.judge(samples, schedule, "X", supply)
    print(toggle.describe(result))
    assert not result.passed and "not 0.120 V to 1.080 V" in result.reason


# Kit toggle bench

def test_kit_buffer_finds_a_rate_inside_its_sweep(tmp_path):
    found = kit.search_kit(BUFFER, TYPICAL, tmp_path)
    print(f"sg13g2_buf_1 at typ: {found.passed / 1e9:.3f} to {found.failed / 1e9:.3f} GHz, "
          f"{found.steps} simulations in {found.seconds:.1f} s")
    assert found.points[0] == (toggle.LOWEST, True)
    assert found.points[1] == (toggle.HIGHEST, False)
    assert found.steps == toggle.MAX_SIMULATIONS
    assert toggle.LOWEST < found.passed < found.failed < toggle.HIGHEST
    assert found.failed / found.passed <= RESOLUTION * 1.000001
    assert len(list(tmp_path.glob("sg13g2_buf_1_typ/step/deck.sp"))) == 1
    assert len(list(tmp_path.glob("sg13g2_buf_1_typ/step/step*ghz.txt"))) == found.steps

    # The ten-frequency sweep must bracket the search's answer
    bench = kit.KitBench(BUFFER, TYPICAL, kit_library(), tmp_path / "sweep")
    with bench.passes("sweep") as passes:
        results = [(frequency, passes(frequency)) for frequency in toggle.SWEEP]
    passing = [frequency for frequency, passed in results if passed]
    failing = [frequency for frequency, passed in results if not passed]
    print(f"sweep passes up to {max(passing) / 1e9:g} GHz and fails from {min(failing) / 1e9:g} GHz")
    assert max(passing) < min(failing)
    assert max(passing) <= found.passed < min(failing)


def test_kit_search_failing_at_the_low_end_is_undecided(tmp_path):
    # 10 nF of wire keeps the buffer from swinging even at 1 GHz
    with pytest.raises(SpiceError, match="has not decided") as error:
        kit.search_kit(BUFFER, TYPICAL, tmp_path, load=10e-9)
    print("undecided:", error.value)
    assert len(list(tmp_path.glob("sg13g2_buf_1_typ/step/step*ghz.txt"))) == 2


def test_kit_search_passing_at_the_high_end_is_undecided(tmp_path, monkeypatch):
    def always(samples, schedule, name, supply):
        return toggle.Result(schedule.frequency, True)

    monkeypatch.setattr(kit, "judge", always)
    with pytest.raises(SpiceError, match="has not decided") as error:
        kit.search_kit(BUFFER, TYPICAL, tmp_path)
    print("undecided:", error.value)
    assert len(list(tmp_path.glob("sg13g2_buf_1_typ/step/step*ghz.txt"))) == 2


# Second methods

POWER_DECK = """* sg13g2_buf_1 supply power at 1 GHz with 20 ps edges
.lib {models} mos_tt
.include {netlist}
.temp 25
vvdd vdd 0 1.2
vvdd_load vdd_load 0 1.2
vvss vss 0 0
va a 0 pulse(0 1.2 100p 33.3p 33.3p 466.7p 1n)
xdut x a vdd vss sg13g2_buf_1
xload load_x x vdd_load vss sg13g2_buf_1
cwire x vss 10f
.control
set num_threads=1
tran 0.5p 5n 0 0.5p
let drawn = -v(vdd)*i(vvdd)
meas tran supply_power avg drawn from=2n to=5n
print supply_power
.endc
.end
"""


def test_kit_power_against_a_simulation(tmp_path):
    print("kit power: sg13g2_buf_1 at 1 GHz from its Liberty against the supply current of a transient")
    library = kit_library()
    cell = library.cell("sg13g2_buf_1")
    load = kit.capacitance(library, cell, "A") + kit.WIRE_LOAD
    from_liberty = kit.kit_power(library, cell, BUFFER, TYPICAL.kit_supply, load, 1e9)

    # The device under test has a supply of its own, so the load cell's draw is left out
    folder = kit.kit_folder()
    deck = POWER_DECK.format(models=folder / kit.MODELS / "cornerMOSlv.lib",
                             netlist=folder / kit.STDCELL / "spice" / "sg13g2_stdcell.spice")
    output = run_ngspice(tmp_path, deck)
    simulated = None
    for line in output.splitlines():
        tokens = line.replace("=", " ").split()
        if tokens and tokens[0] == "supply_power":
            simulated = float(tokens[-1])
    assert simulated is not None, "the deck printed no supply_power"
    print(f"Liberty {from_liberty * 1e6:.2f} uW, simulated {simulated * 1e6:.2f} uW")
    assert simulated == pytest.approx(from_liberty, rel=0.25)
