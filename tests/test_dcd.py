"""Duty-cycle distortion against the delay benches' edges"""

import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cmlcells import figures  # noqa: E402
import built  # noqa: E402

WORK = ROOT / "build" / "test_dcd"
CONFIG = WORK / "dcd.toml"
CASES = ROOT / "tests" / "cases"
PLANTED = WORK / "planted"
OFFSET_PATCH = ROOT / "tests" / "faults" / "buf_y_offset.patch"

# Bench prefix, cell and the delay bench's edge of every logic cell
CELLS = {
    "buf": ("cml_buf_x1", "a_y"),
    "ef": ("cml_ef_x1", "a_y"),
    "latch": ("cml_latch_x1", "d_q"),
    "mux": ("cml_mux2_x1", "d0_y"),
    "dff": ("cml_dff_x1", "ck_q"),
}

# Synthetic outputs: the signed DCD, high and low time that the bench must pick
SYNTHETIC = {
    "dcd_worst_last": (-3.0, 48.5, 51.5),
    "dcd_worst_first": (3.0, 51.5, 48.5),
    "dcd_negative_larger": (-1.3, 49.35, 50.65),
}


def control(deck):
    """Return the control section of a bench, from .control to the end"""
    text = (ROOT / "benches" / deck).read_text()
    start = text.find("\n.control\n")
    if start < 0:
        raise figures.FigureError(f"{deck} has no control section")
    return text[start + 1:]


def write_config(benches):
    """Write a dev configuration from signoff/cml.toml without its faults and rebuilt views"""
    tables = re.split(r"(?m)^(?=\[)", (ROOT / "signoff" / "cml.toml").read_text())
    kept = [table for table in tables if not table.startswith(("[[fault]]", "[[rebuilt]]"))]
    text = re.sub(r'(?m)^name = "cml"$', 'name = "test_dcd"', "".join(kept), count=1)
    for bench, deck in benches.items():
        text += f'\n[[bench]]\nname = "{bench}"\ndeck = "{deck}"\n'
    WORK.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(text)


def simulate(corner, *benches):
    """Run signoff sim at one corner and return its exit status and what it printed"""
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), *benches, "--corner", corner,
               "--out", str((WORK / f"{corner}_{benches[0]}").relative_to(ROOT))]
    print("running", " ".join(command), flush=True)
    start = time.monotonic()
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(completed.stdout + completed.stderr, end="")
    print(f"exit {completed.returncode} after {time.monotonic() - start:.1f} s", flush=True)
    return completed.returncode, completed.stdout


def compose_cases():
    """Write each synthetic output with the buffer bench's control section, returning bench and deck"""
    measure = control("buf_dcd.sp")
    benches = {}
    for name in [*SYNTHETIC, "dcd_stops"]:
        deck = WORK / "cases" / f"{name}.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text((CASES / f"{name}.sp").read_text() + "\n" + measure)
        benches[name] = str(deck.relative_to(ROOT))
    return benches


def plant_offset():
    """Apply the offset patch to copies of the buffer's benches, returning bench and deck"""
    decks = [PLANTED / "benches" / deck for deck in ("buf_dcd.sp", "buf_delay.sp")]
    decks[0].parent.mkdir(parents=True, exist_ok=True)
    for deck in decks:
        deck.write_text((ROOT / "benches" / deck.name).read_text())
    print(f"applying {OFFSET_PATCH.relative_to(ROOT)} to copies in {PLANTED.relative_to(ROOT)}", flush=True)
    subprocess.run(["patch", "-p1", "-d", str(PLANTED), "-i", str(OFFSET_PATCH)], check=True)
    return {f"planted_{deck.stem}": str(deck.relative_to(ROOT)) for deck in decks}


@pytest.fixture(scope="module")
def configured():
    built.extracted("cml_bias", *(cell for cell, _ in CELLS.values()))
    benches = {**compose_cases(), **plant_offset()}
    write_config(benches)
    return benches


@pytest.fixture(scope="module", params=["tt", "ss"])
def printed(request):
    """The figures that the sign-off run's duty-cycle and delay benches printed at one corner"""
    corner = request.param
    spec = built.signoff_run() / "spec"
    found = {}
    for prefix in CELLS:
        for kind in ("dcd", "delay"):
            log = spec / f"{prefix}_{kind}" / corner / "run.log"
            print(f"reading {log.relative_to(ROOT)}", flush=True)
            found[prefix, kind] = figures.read_log(log)
    return corner, found


# Second method

@pytest.mark.parametrize("prefix", CELLS)
def test_dcd_agrees_with_delay_edges(printed, prefix):
    corner, found = printed
    cell, edge = CELLS[prefix]
    dcd, delay = found[prefix, "dcd"], found[prefix, "delay"]
    rise, fall = figures.single(delay, f"{edge}_diff_rise_ps", f"{edge}_diff_fall_ps")
    signed, second = figures.dcd_agrees(dcd, delay, edge)
    print(f"{cell} at {corner}: DCD {signed:+.3f} ps at 10 GHz, {second:+.3f} ps from both copies' "
          f"{edge} edges ({2 * (fall - rise):+.3f} ps from the copy that starts low alone), "
          f"{abs(signed - second):.3f} ps apart against {figures.DCD_AGREEMENT:g} ps")


# The copy that starts low has held that state since the operating point, so its warmer side
# moves its edges apart by a DCD of its own that the swapped copy cancels. The selector at tt
# misses 1 ps by one copy alone; it is a listed miss, judged as the others are.
ONE_COPY_MISSES = {("mux", "tt")}


@pytest.mark.parametrize("prefix", CELLS)
def test_dcd_agrees_with_one_copy_alone(printed, prefix):
    corner, found = printed
    cell, edge = CELLS[prefix]
    dcd, delay = found[prefix, "dcd"], found[prefix, "delay"]

    # Stand the first copy's edges in for the swapped copy's
    alone = dict(delay)
    for direction in ("rise", "fall"):
        alone[f"{edge}_diff_{direction}_swapped_ps"] = delay[f"{edge}_diff_{direction}_ps"]
    print(f"{cell} at {corner}: comparing the 10 GHz DCD with the copy that starts low alone")
    try:
        signed, second = figures.dcd_agrees(dcd, alone, edge)
    except figures.FigureError as error:
        if (prefix, corner) in ONE_COPY_MISSES:
            pytest.xfail(f"listed miss: {error}")
        raise
    print(f"DCD {signed:+.3f} ps, {second:+.3f} ps from one copy, {abs(signed - second):.3f} ps apart")


def test_planted_offset_agrees_and_catches_a_swapped_edge(configured):
    status, text = simulate("tt", "planted_buf_dcd", "planted_buf_delay")
    assert status == 0
    dcd = figures.read(text, "planted_buf_dcd", "tt")
    delay = figures.read(text, "planted_buf_delay", "tt")
    signed, second = figures.dcd_agrees(dcd, delay, "a_y")
    print(f"planted offset: DCD {signed:+.3f} ps at 10 GHz, {second:+.3f} ps from the edges")

    # Check that the plant moved the DCD past the row's limit, with the sign of a low Y
    assert -10 < signed < -2

    print("the same edges with rise and fall swapped must fail")
    swapped = {name.replace("_rise", "_RISE").replace("_fall", "_rise").replace("_RISE", "_fall"): value
               for name, value in delay.items()}
    with pytest.raises(figures.FigureError, match="beyond"):
        figures.dcd_agrees(dcd, swapped, "a_y")
    print(f"half the edges' value, {second / 2:+.3f} ps, is {abs(signed - second / 2):.3f} ps off")
    assert abs(signed - second / 2) > figures.DCD_AGREEMENT


# Measurement on known outputs

def test_benches_share_one_measurement():
    measure = control("buf_dcd.sp")
    for deck in ("ef_dcd.sp", "latch_dcd.sp", "mux_dcd.sp", "dff_dcd.sp"):
        text = control(deck)
        if deck in ("latch_dcd.sp", "dff_dcd.sp"):
            text = text.replace("let q_diff = v(q) - v(q_n)", "let y_diff = v(y) - v(y_n)")
            text = text.replace("q_diff=0", "y_diff=0")
        print(f"{deck}: control section {'equals' if text == measure else 'differs from'} buf_dcd.sp's")
        assert text == measure


@pytest.mark.parametrize("case", SYNTHETIC)
def test_bench_picks_the_worst_period(configured, case):
    status, text = simulate("tt", case)
    assert status == 0
    signed, high, low = SYNTHETIC[case]
    found = figures.single(figures.read(text, case, "tt"), "dcd_signed_ps", "dcd_ps", "high_ps", "low_ps")
    print(f"{case}: signed {found[0]:+.3f} ps, magnitude {found[1]:.3f} ps, high {found[2]:.3f} ps, "
          f"low {found[3]:.3f} ps; drawn {signed:+.3f} ps, {high:.3f} ps, {low:.3f} ps")
    assert found == pytest.approx([signed, abs(signed), high, low], abs=0.01)


def test_output_that_stops_fails(configured):
    status, text = simulate("tt", "dcd_stops")
    print(f"dcd_stops: exit {status}")
    assert status != 0
    with pytest.raises(figures.FigureError):
        figures.single(figures.read(text, "dcd_stops", "tt"), "dcd_ps")


# Comparison limits

def dcd(signed):
    return {"high_ps": 50 + signed / 2, "low_ps": 50 - signed / 2, "dcd_signed_ps": signed, "dcd_ps": abs(signed)}


def delay(rise, fall, rise_swapped, fall_swapped, edge="a_y"):
    return {f"{edge}_diff_rise_ps": rise, f"{edge}_diff_fall_ps": fall,
            f"{edge}_diff_rise_swapped_ps": rise_swapped, f"{edge}_diff_fall_swapped_ps": fall_swapped}


def test_delay_dcd_is_twice_the_mean_edge_difference():
    # Mean rise 7.05 ps, mean fall 8.25 ps: the high time gains 1.2 ps and the low time loses 1.2 ps
    value = figures.delay_dcd(delay(7.0, 8.2, 7.1, 8.3), "a_y")
    print(f"rise 7.0 and 7.1 ps, fall 8.2 and 8.3 ps: {value:+.3f} ps, 2 x (8.25 - 7.05) = +2.400 ps")
    assert value == pytest.approx(2.4)
    assert figures.dcd_agrees(dcd(2.4), delay(7.0, 8.2, 7.1, 8.3), "a_y")[1] == pytest.approx(2.4)
    print("a DCD of half that, as without the factor of 2, must fail")
    with pytest.raises(figures.FigureError):
        figures.dcd_agrees(dcd(1.2), delay(7.0, 8.2, 7.1, 8.3), "a_y")


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset, agrees", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False)])
def test_agreement_limit(sign, offset, agrees):
    # Edges 0.4 ps apart in each copy give 0.8 ps, of the sign of the slower edge
    edges = delay(10.0, 10.4, 10.2, 10.6) if sign > 0 else delay(10.4, 10.0, 10.6, 10.2)
    signed = sign * 0.8 + offset
    print(f"DCD {signed:+.2f} ps against {sign * 0.8:+.2f} ps from the edges")
    if agrees:
        assert figures.dcd_agrees(dcd(signed), edges, "a_y") == pytest.approx((signed, sign * 0.8))
    else:
        with pytest.raises(figures.FigureError, match="beyond 1 ps"):
            figures.dcd_agrees(dcd(signed), edges, "a_y")


@pytest.mark.parametrize("signed", [1.6, -1.6])
def test_swapped_edge_fails(signed):
    early, late = 10.0, 10.0 + abs(signed) / 2
    rise, fall = (early, late) if signed > 0 else (late, early)
    print(f"DCD {signed:+.1f} ps with rise {rise} ps and fall {fall} ps")
    assert figures.dcd_agrees(dcd(signed), delay(rise, fall, rise, fall), "a_y")[1] == pytest.approx(signed)
    print("the same edges read with rise and fall swapped must fail")
    with pytest.raises(figures.FigureError):
        figures.dcd_agrees(dcd(signed), delay(fall, rise, fall, rise), "a_y")
    print("one copy's edges swapped must fail")
    with pytest.raises(figures.FigureError):
        figures.dcd_agrees(dcd(signed), delay(fall, rise, rise, fall), "a_y")


@pytest.mark.parametrize("missing", ["dcd_signed_ps", "dcd_ps", "a_y_diff_rise_ps", "a_y_diff_fall_ps",
                                     "a_y_diff_rise_swapped_ps", "a_y_diff_fall_swapped_ps"])
def test_missing_figure_fails(missing):
    measured, edges = dcd(0.3), delay(10.0, 10.1, 10.0, 10.2)
    measured.pop(missing, None)
    edges.pop(missing, None)
    print(f"comparing without {missing}")
    with pytest.raises(figures.FigureError, match="missing"):
        figures.dcd_agrees(measured, edges, "a_y")


def test_other_edge_name_fails():
    print("comparing the buffer's edges under the latch's name")
    with pytest.raises(figures.FigureError, match="missing"):
        figures.dcd_agrees(dcd(0.3), delay(10.0, 10.1, 10.0, 10.2), "d_q")


def test_figure_printed_twice_fails():
    measured = dcd(0.3)
    measured["dcd_signed_ps"] = (0.2, 0.3)
    print("comparing a signed DCD printed twice")
    with pytest.raises(figures.FigureError, match="more than once"):
        figures.dcd_agrees(measured, delay(10.0, 10.1, 10.0, 10.2), "a_y")


def test_magnitude_of_another_value_fails():
    measured = dcd(-0.3)
    measured["dcd_ps"] = 0.5
    print("comparing dcd_ps 0.5 with dcd_signed_ps -0.3")
    with pytest.raises(figures.FigureError, match="magnitude"):
        figures.dcd_agrees(measured, delay(10.0, 9.85, 10.0, 9.85), "a_y")


@pytest.mark.parametrize("line", [
    "latch_dcd tt: high_ps=49.847, low_ps=50.153, dcd_signed_ps=-0.306ps, dcd_ps=0.306",
    "latch_dcd tt: high_ps=49.847, low_ps=50.153, dcd_signed_ps=nan, dcd_ps=nan",
    "latch_dcd tt: high_ps=49.847, low_ps=50.153, dcd_signed",
    "latch_dcd tt: high_ps=49.847 low_ps=50.153 dcd_signed_ps=-0.306 dcd_ps=0.306",
    "latch_dcd tt: ngspice: measure rise_at failed",
])
def test_garbled_line_fails(line):
    print("reading", line)
    with pytest.raises(figures.FigureError):
        figures.read(line, "latch_dcd", "tt")


# Reading a bench's ngspice log

LOG = """No. of Data Rows : 15020
xload2.net_0_65_12                           0
vcc#branch                         -0.00314177
a_y_diff_rise_ps = 7.2350260000e+00
a_y_diff_fall_ps = 6.8823870000e+00
Note: Simulation executed from .control section
"""


def test_log_figures_are_read(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    found = figures.read_log(path)
    print(f"read {found}")
    assert found == {"a_y_diff_rise_ps": pytest.approx(7.235026), "a_y_diff_fall_ps": pytest.approx(6.882387)}


@pytest.mark.parametrize("extra, message", [
    ("a_y_diff_rise_ps = 7.3\n", "printed twice"),
    ("dcd_ps = failed\n", "is no number"),
    ("dcd_ps = nan\n", "is no number"),
])
def test_garbled_log_fails(tmp_path, extra, message):
    path = tmp_path / "run.log"
    path.write_text(LOG + extra)
    with pytest.raises(figures.FigureError, match=message):
        figures.read_log(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="no log"):
        figures.read_log(tmp_path / "run.log")
