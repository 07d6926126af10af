"""Bias-kick reader tests"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cmlcells import kick  # noqa: E402

HEADER = "time v(xvic.et) v(xvic.bt) i(vvic) v(y1)"
TEMPERATURE = 27.0
TAIL = 0.7e-3
EMITTER = 0.147
STEP = 1e-12
RIPPLE = 20e9


def thermal(temperature=TEMPERATURE):
    return kick.BOLTZMANN_EV * (temperature + 273.15)


def waveform(percents, base_scale=1.0, swing=0.32, start=5e-9):
    """A victim whose tail ripples at 20 GHz by the given percent in each 100 ps period"""
    resistance = EMITTER / TAIL
    rows = []
    steps = int(round(len(percents) * kick.PERIOD / STEP))
    for index in range(steps + 1):
        time = start + index * STEP
        period = min(int(index * STEP / kick.PERIOD + 1e-9), len(percents) - 1)
        wave = math.sin(2 * math.pi * RIPPLE * (time - start))
        current = TAIL * (1 + percents[period] / 200 * wave)
        emitter = current * resistance
        # The base carries the ripple through RE + 1/gm, times base_scale
        base = 0.82 + EMITTER + base_scale * (current - TAIL) * (resistance + thermal() / TAIL)
        output = 2.5 - swing / 2 + swing / 2 * math.copysign(1, math.sin(2 * math.pi * 10e9 * (time - start)))
        rows.append(f"{time:.10e} {emitter:.10e} {base:.10e} {current:.10e} {output:.10e}")
    return HEADER + "\n" + "\n".join(rows) + "\n"


def read(text, temperature=TEMPERATURE):
    return kick.ripple(kick.read_data(text), temperature)


def run(tmp_path, text, *extra):
    path = tmp_path / "bias_kick.dat"
    if text is not None:
        path.write_text(text)
    return kick.main(["--data", str(path), "--temp", str(TEMPERATURE), *extra])


# Figures

@pytest.mark.parametrize("percent", [4.95, 5.05])
def test_ripple_either_side_of_the_row(percent):
    figures = read(waveform([percent] * kick.PERIODS))
    print(f"{percent} % planted: kick_pct {figures['kick_pct']:.4f}, base {figures['kick_base_pct']:.4f}")
    assert figures["kick_pct"] == pytest.approx(percent, rel=2e-3)
    assert (figures["kick_pct"] > 5.0) == (percent > 5.0)
    assert figures["kick_base_pct"] == pytest.approx(percent, rel=2e-3)


def test_dc_tail_and_resistance():
    figures = read(waveform([1.0] * kick.PERIODS))
    print(figures)
    assert figures["victim_tail_ma"] == pytest.approx(TAIL * 1e3, rel=1e-4)
    assert figures["victim_re_ohm"] == pytest.approx(EMITTER / TAIL, rel=1e-4)
    assert figures["aggressor_swing_mv"] == pytest.approx(320, rel=1e-3)


@pytest.mark.parametrize("percents", [
    [1.0, 1.0, 3.0, 1.0, 1.0, 1.0, 1.0, 2.0, 1.0, 1.0],
    [1.0, 1.0, 2.0, 1.0, 1.0, 1.0, 1.0, 3.0, 1.0, 1.0],
])
def test_worst_period_in_either_order(percents):
    figures = read(waveform(percents))
    print(f"periods {percents}: kick_pct {figures['kick_pct']:.4f}")
    assert figures["kick_pct"] == pytest.approx(3.0, rel=2e-3)


def test_only_the_last_periods_count():
    # An early period before the judged ten must not count
    figures = read(waveform([9.0] + [1.0] * kick.PERIODS, start=4.9e-9))
    assert figures["kick_pct"] == pytest.approx(1.0, rel=2e-3)


def test_temperature_enters_one_over_gm():
    text = waveform([2.0] * kick.PERIODS)
    hot = kick.ripple(kick.read_data(text), 125.0)
    cold = read(text)
    print(f"base method {cold['kick_base_pct']:.4f} % at 27 C, {hot['kick_base_pct']:.4f} % at 125 C")
    assert hot["kick_base_pct"] < cold["kick_base_pct"]
    assert hot["kick_pct"] == cold["kick_pct"]


# The second method

@pytest.mark.parametrize("scale, agrees", [(1.24, True), (1.26, False), (0.76, True), (0.74, False), (2.0, False)])
def test_methods_within_a_quarter(scale, agrees):
    text = waveform([2.0] * kick.PERIODS, base_scale=scale)
    if agrees:
        figures = read(text)
        print(f"base ripple x{scale}: {figures['kick_base_pct']:.4f} % against {figures['kick_pct']:.4f} %")
        assert figures["kick_base_pct"] == pytest.approx(2.0 * scale, rel=3e-3)
    else:
        with pytest.raises(kick.KickError, match="beyond 25 %"):
            read(text)


def test_wrong_node_fails():
    # The track's own ripple read as the victim's base: ten times the filtered one
    with pytest.raises(kick.KickError, match="beyond 25 %"):
        read(waveform([1.0] * kick.PERIODS, base_scale=10.0))


# Refused inputs

def test_quiet_aggressors_fail():
    with pytest.raises(kick.KickError, match="aggressor output swings"):
        read(waveform([1.0] * kick.PERIODS, swing=0.2))


def test_no_ripple_fails():
    with pytest.raises(kick.KickError, match="no ripple"):
        read(waveform([0.0] * kick.PERIODS))


def test_short_run_fails():
    with pytest.raises(kick.KickError, match="covers"):
        read(waveform([1.0] * (kick.PERIODS - 1)))


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(vb) v(xvic.bt) i(vvic) v(y1)\n1e-9 1 1 1 1\n", "names"),
    (HEADER + "\n5e-9 0.1 0.9 7e-4\n", "holds 4 values"),
    (HEADER + "\n5e-9 0.1 0.9 7e-4 abc\n", "data line 2"),
    (HEADER + "\n5e-9 0.1 0.9 7e-4 2.5\n5e-9 0.1 0.9 7e-4 2.5\n", "does not increase"),
])
def test_garbled_data_fails(text, message):
    with pytest.raises(kick.KickError, match=message):
        read(text)


def test_main_prints_figures(tmp_path, capsys):
    assert run(tmp_path, waveform([1.5] * kick.PERIODS)) == 0
    out = capsys.readouterr().out
    print(out)
    lines = dict(line.split(" = ") for line in out.splitlines())
    assert float(lines["kick_pct"]) == pytest.approx(1.5, rel=2e-3)
    assert set(lines) == {"kick_pct", "kick_base_pct", "victim_tail_ma", "victim_re_ohm", "aggressor_swing_mv"}


def test_main_fails_on_missing_file(tmp_path, capsys):
    assert run(tmp_path, None) == 1
    assert "cannot read" in capsys.readouterr().err


def test_main_fails_on_garbled_file(tmp_path, capsys):
    assert run(tmp_path, HEADER + "\n5e-9 nan-ish\n") == 1
    assert "kick:" in capsys.readouterr().err


def test_main_needs_a_temperature(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    path = tmp_path / "bias_kick.dat"
    path.write_text(waveform([1.0] * kick.PERIODS))
    assert kick.main(["--data", str(path)]) == 1
    assert "no temperature" in capsys.readouterr().err
