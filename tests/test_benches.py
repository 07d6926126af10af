"""Second methods for the swing and delay benches"""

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

WORK = ROOT / "build" / "test_benches"
CONFIG = WORK / "benches.toml"
PROBE = WORK / "rppd_load.sp"
NOMINAL = ["--corner", "tt", "--at", "vdd=2.5", "--at", "temp=27"]
WHERE = "tt temp=27.0 vdd=2.5"

# Swing within 5 %: I times R came within 1 % on the extracted buffer
SWING_TOLERANCE = 0.05

# Ring stage within 25 % of the mean edge delay: the ring read 10 % slower at tt and 8 % at ss,
# because each stage sees its neighbour's slew instead of a 20 ps ramp
STAGE_TOLERANCE = 0.25

# The idle mirror is there because signoff runs only benches that hold a library cell
PROBE_DECK = """\
* rppd load resistance
VTOP top 0 {{vdd}}
XLOAD top bottom 0 rppd {parameters}
ILOAD bottom 0 {current}
IREF top iref 100u
XBIAS iref vb top 0 cml_bias
.control
set num_threads=1
op
let load_ohm = (v(top) - v(bottom))/{current}
print load_ohm
.endc
.end
"""


def load_resistor(text, output="Y"):
    """Return the parameters of the rppd from VCC to an output in an extracted netlist"""
    for line in text.splitlines():
        words = line.split()
        if len(words) > 4 and words[0].upper().startswith("X") and words[4].lower() == "rppd" \
                and {words[1], words[2]} == {"VCC", output}:
            parameters = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            if "l" not in parameters or "w" not in parameters:
                raise figures.FigureError(f"load of {output} has no l or w: {line.strip()}")
            return parameters
    raise figures.FigureError(f"no rppd from VCC to {output}")


def write_config(benches):
    """Write a dev configuration from signoff/cml.toml without its faults and rebuilt views"""
    tables = re.split(r"(?m)^(?=\[)", (ROOT / "signoff" / "cml.toml").read_text())
    kept = [table for table in tables if not table.startswith(("[[fault]]", "[[rebuilt]]"))]
    text = re.sub(r'(?m)^name = "cml"$', 'name = "test_benches"', "".join(kept), count=1)
    for bench, deck in benches.items():
        text += f'\n[[bench]]\nname = "{bench}"\ndeck = "{deck}"\n'
    WORK.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(text)


def simulate(*benches):
    """Run signoff sim at the nominal tt point and return what it printed"""
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), *benches, *NOMINAL,
               "--out", str((WORK / "_".join(benches)).relative_to(ROOT))]
    print("running", " ".join(command), flush=True)
    start = time.monotonic()
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(completed.stdout + completed.stderr, end="")
    print(f"exit {completed.returncode} after {time.monotonic() - start:.1f} s", flush=True)
    return completed.stdout


@pytest.fixture(scope="module")
def printed():
    built.extracted("cml_bias", "cml_buf_x1")
    write_config({"rppd_load": str(PROBE.relative_to(ROOT))})
    return simulate("buf_dc", "buf_delay", "buf_ring")


# Second methods

def test_swing_is_tail_times_load(printed):
    buffer = figures.read(printed, "buf_dc", WHERE)
    swings, tails = figures.span(buffer, "swing_mv"), figures.span(buffer, "tail_ma")

    # Count the values behind each range: one swing an output, one tail a state
    (log,) = built.require(sorted((WORK / "buf_dc_buf_delay_buf_ring" / "spec" / "buf_dc").glob("*/run.log")))
    printed_lines = log.read_text().splitlines()
    counts = {name: sum(line.startswith(f"{name} = ") for line in printed_lines) for name in ("swing_mv", "tail_ma")}
    print(f"buf_dc printed {counts['swing_mv']} swings and {counts['tail_ma']} tails in {log.relative_to(ROOT)}")
    assert counts == {"swing_mv": 2, "tail_ma": 2}

    # Read both loads from the extracted buffer
    netlist = (ROOT / "build" / "extracted" / "cml_buf_x1.spice").read_text()
    load = load_resistor(netlist, "Y")
    assert load_resistor(netlist, "Y_N") == load
    print(f"load rppd {' '.join(f'{key}={value}' for key, value in load.items())}")

    # Solve the rppd alone at tt, carrying the mean tail current from VCC
    parameters = " ".join(f"{key}={value}" for key, value in load.items())
    current = sum(tails) / 2
    PROBE.write_text(PROBE_DECK.format(parameters=parameters, current=f"{current * 1e-3:.6e}"))
    (ohms,) = figures.require(figures.read(simulate("rppd_load"), "rppd_load", WHERE), "load_ohm")

    # Hold the least and greatest swing to both ends of the tail
    for swing in swings:
        for tail in tails:
            hand = tail * ohms
            print(f"swing {swing:.2f} mV from buf_dc, {tail:.5f} mA x {ohms:.1f} ohm = {hand:.2f} mV")
            assert abs(swing - hand) <= SWING_TOLERANCE * hand


def test_ring_stage_is_mean_delay(printed):
    rise, fall = figures.require(figures.read(printed, "buf_delay", WHERE), "a_y_rise_ps", "a_y_fall_ps")
    period, stage = figures.require(figures.read(printed, "buf_ring", WHERE), "period_ps", "stage_ps")
    mean = (rise + fall) / 2
    print(f"buf_delay rise {rise:.2f} ps, fall {fall:.2f} ps, mean {mean:.2f} ps; "
          f"buf_ring period {period:.2f} ps, stage {stage:.2f} ps")
    assert rise > 0 and fall > 0
    assert stage == pytest.approx(period / 10, rel=1e-3)
    assert abs(stage - mean) <= STAGE_TOLERANCE * mean


def test_ring_has_settled(printed):
    ring = figures.read(printed, "buf_ring", WHERE)
    drift = figures.ring_settled(ring)
    print(f"buf_ring early period {ring['period_early_ps']:.3f} ps, settled {ring['period_ps']:.3f} ps, "
          f"{100 * drift:+.3f} % against {100 * figures.RING_SETTLING:g} %")


# Values behind each DC row

@pytest.mark.parametrize("deck, swings, currents", [
    ("buf_dc.sp", 2, ("tail_ma", 2)),
    ("ef_dc.sp", 2, ("follower_ma", 4)),
    ("latch_dc.sp", 4, ("tail_ma", 2)),
    ("mux_dc.sp", 4, ("tail_ma", 2)),
    ("dff_dc.sp", 4, ("tail_ma", 4)),
])
def test_dc_bench_prints_every_output(deck, swings, currents):
    lines = [line.strip() for line in (ROOT / "benches" / deck).read_text().splitlines()]
    name, count = currents
    found = (lines.count("print swing_mv"), lines.count(f"print {name}"))
    print(f"{deck}: {found[0]} swings and {found[1]} {name} printed")
    assert found == (swings, count)


# Refused inputs

GOOD = "buf_dc tt temp=27.0 vdd=2.5: swing_mv=310.94, tail_ma=0.59205"
RANGE = "buf_dc tt temp=27.0 vdd=2.5: swing_mv=307.07..307.69, tail_ma=-1e-3..0.59205"


def test_parser_reads_a_result_line():
    print("parsing", GOOD)
    assert figures.parse_line(GOOD) == ("buf_dc", "tt temp=27.0 vdd=2.5", {"swing_mv": 310.94, "tail_ma": 0.59205})


def test_parser_reads_a_figure_printed_more_than_once():
    print("parsing", RANGE)
    printed = figures.read(RANGE, "buf_dc", "tt temp=27.0 vdd=2.5")
    assert figures.span(printed, "swing_mv") == (307.07, 307.69)
    assert figures.span(printed, "tail_ma") == (-1e-3, 0.59205)
    assert figures.span(figures.read(GOOD, "buf_dc", "tt temp=27.0 vdd=2.5"), "swing_mv") == (310.94, 310.94)


@pytest.mark.parametrize("line", [
    "buf_dc tt: swing_mv=, tail_ma=0.59205",
    "buf_dc tt: swing_mv=310.94, tail_ma=nan",
    "buf_dc tt: swing_mv=310.94 tail_ma=0.59205",
    "buf_dc tt: swing_mv=310.94, swing_mv=311.0",
    "buf_dc tt: swing_mv=3.1e+02mV",
    "buf_dc tt: swing_mv=307.07..",
    "buf_dc tt: swing_mv=..307.69",
    "buf_dc tt: swing_mv=307.07...307.69",
    "buf_dc tt: swing_mv=307.07..307.69..310.0",
    "buf_delay ss: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "buf_dc tt",
])
def test_parser_refuses_a_garbled_line(line):
    print("parsing", line)
    with pytest.raises(figures.FigureError):
        figures.parse_line(line)


def test_missing_figure_or_line_fails():
    print("asking for a figure that was not printed")
    with pytest.raises(figures.FigureError):
        figures.require(figures.read(GOOD, "buf_dc", "tt temp=27.0 vdd=2.5"), "swing_mv", "period_ps")
    print("asking for a place that was not run")
    with pytest.raises(figures.FigureError):
        figures.read(GOOD, "buf_dc", "ss temp=27.0 vdd=2.5")


def test_load_without_width_fails():
    print("reading a load rppd without w")
    with pytest.raises(figures.FigureError):
        load_resistor("X1 VCC Y VEE rppd l=1.78u b=0\n")
    with pytest.raises(figures.FigureError):
        load_resistor("X1 VCC Y_N VEE rppd l=1.78u w=1u b=0\n", "Y")


# Settling of the ring

SETTLED = 80.0


@pytest.mark.parametrize("early, settles", [
    (SETTLED * 1.0099, True),
    (SETTLED * 0.9901, True),
    (SETTLED * 1.0101, False),
    (SETTLED * 0.9899, False),
])
def test_ring_settling_limit(early, settles):
    ring = {"period_early_ps": early, "period_ps": SETTLED}
    print(f"early period {early:.3f} ps against settled {SETTLED:.3f} ps")
    if settles:
        assert abs(figures.ring_settled(ring)) <= figures.RING_SETTLING
    else:
        with pytest.raises(figures.FigureError, match="has not settled"):
            figures.ring_settled(ring)


@pytest.mark.parametrize("ring", [
    {"period_ps": SETTLED},
    {"period_early_ps": SETTLED},
    {"period_early_ps": (SETTLED, SETTLED * 1.001), "period_ps": SETTLED},
    {"period_early_ps": 0.0, "period_ps": 0.0},
    {"period_early_ps": -SETTLED, "period_ps": -SETTLED},
])
def test_ring_without_two_periods_fails(ring):
    print(f"ring figures {ring}")
    with pytest.raises(figures.FigureError):
        figures.ring_settled(ring)
