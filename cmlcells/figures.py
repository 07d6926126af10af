"""Figures printed by signoff sim"""

import re
from pathlib import Path

# One result line, as in "buf_dc tt temp=27 vdd=2.5: swing_mv=307.07..307.69, tail_ma=0.59205".
# A figure printed more than once shows its least and greatest value joined by "..".
LINE = re.compile(r"(?P<bench>\w+) (?P<where>[^:]+): (?P<figures>.*)")
NAME = re.compile(r"[A-Za-z_]\w*")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

# The ring's early period may differ from its settled one by 1 %. At tt and ss, -40 to 125 C and
# both supply ends the two came within 0.04 %, and a trigger on the wrong node moved it by 10 %.
RING_SETTLING = 0.01

# The DCD of the 10 GHz bench and the one from the delay bench's edges may differ by 1 ps
DCD_AGREEMENT = 1.0


class FigureError(ValueError):
    pass


def parse_line(line):
    """Return the bench, the place and the figures of one result line"""
    match = LINE.fullmatch(line.strip())
    if not match:
        raise FigureError(f"not a result line: {line.strip()!r}")

    # Refuse any item that is not a name and a plain number or range
    figures = {}
    for item in match["figures"].split(", "):
        name, equals, value = item.partition("=")
        low, dots, high = value.partition("..")
        numbers = [low, high] if dots else [value]
        if not equals or not NAME.fullmatch(name) or not all(NUMBER.fullmatch(number) for number in numbers):
            raise FigureError(f"{match['bench']} {match['where']}: {item!r} is not NAME=NUMBER or NAME=LOW..HIGH")
        if name in figures:
            raise FigureError(f"{match['bench']} {match['where']}: {name} is printed twice")
        figures[name] = (float(low), float(high)) if dots else float(value)
    return match["bench"], match["where"], figures


def read_log(path):
    """Return the figures that a bench's control section printed into an ngspice log, as NAME = NUMBER lines"""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"no log {path}")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        name, equals, value = line.strip().partition(" = ")
        if not equals or not NAME.fullmatch(name):
            continue
        if not NUMBER.fullmatch(value):
            raise FigureError(f"{path} line {number}: {name} = {value!r} is no number")
        if name in figures:
            raise FigureError(f"{path} line {number}: {name} is printed twice")
        figures[name] = float(value)
    return figures


def read(text, bench, where):
    """Return the figures that signoff sim printed for a bench at one place"""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} {where}:")]
    if len(lines) != 1:
        raise FigureError(f"{len(lines)} result lines for {bench} at {where}")
    return parse_line(lines[0])[2]


def require(figures, *names):
    """Return the named figures in order, failing on any that is missing"""
    missing = [name for name in names if name not in figures]
    if missing:
        raise FigureError(f"missing {', '.join(missing)} among {', '.join(figures) or 'no figures'}")
    return [figures[name] for name in names]


def span(figures, name):
    """Return the least and greatest value of a figure printed once or more"""
    (value,) = require(figures, name)
    return value if isinstance(value, tuple) else (value, value)


def ring_settled(figures, limit=RING_SETTLING):
    """Return how far the ring's early period is off its settled one, failing past the limit"""
    early, settled = require(figures, "period_early_ps", "period_ps")
    if isinstance(early, tuple) or isinstance(settled, tuple):
        raise FigureError("the ring printed a period more than once")
    if not (early > 0 and settled > 0):
        raise FigureError(f"ring periods of {early} ps and {settled} ps")
    drift = early / settled - 1
    if abs(drift) > limit:
        raise FigureError(f"the early period {early:.3f} ps is {100 * drift:+.2f} % off the settled "
                          f"{settled:.3f} ps, beyond {100 * limit:g} %: the ring has not settled")
    return drift


def single(figures, *names):
    """Return the named figures in order, failing on any that is missing or printed more than once"""
    values = require(figures, *names)
    repeated = [name for name, value in zip(names, values) if isinstance(value, tuple)]
    if repeated:
        raise FigureError(f"{', '.join(repeated)} printed more than once")
    return values


def delay_dcd(figures, edge):
    """Return twice the mean falling minus the mean rising differential delay of an edge's two copies"""
    names = [f"{edge}_diff_{direction}{copy}_ps" for copy in ("", "_swapped") for direction in ("rise", "fall")]
    rise, fall, rise_swapped, fall_swapped = single(figures, *names)

    # A late rising edge shortens the high time and lengthens the low time by the same amount
    return (fall + fall_swapped) - (rise + rise_swapped)


def dcd_agrees(dcd, delay, edge, limit=DCD_AGREEMENT):
    """Return the signed DCD and the delay bench's, failing when they differ by more than the limit"""
    signed, magnitude = single(dcd, "dcd_signed_ps", "dcd_ps")
    if abs(abs(signed) - magnitude) > 1e-4 * magnitude + 1e-9:
        raise FigureError(f"dcd_ps {magnitude} is not the magnitude of dcd_signed_ps {signed}")
    second = delay_dcd(delay, edge)
    if abs(signed - second) > limit:
        raise FigureError(f"DCD {signed:+.3f} ps and {second:+.3f} ps from the {edge} edges differ by "
                          f"{abs(signed - second):.3f} ps, beyond {limit:g} ps")
    return signed, second
