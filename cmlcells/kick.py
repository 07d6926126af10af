"""Victim tail ripple of the bias-kick bench"""

import argparse
import os
import sys
from pathlib import Path

from cmlcells.spice import SpiceError, read_wrdata

DATA = "bias_kick.dat"
COLUMNS = ("time", "v(xvic.et)", "v(xvic.bt)", "i(vvic)", "v(y1)")

# The aggressors toggle at 10 GHz and the last ten periods are judged
PERIOD = 100e-12
PERIODS = 10

# The base ripple over RE + 1/gm must give the emitter's ripple within 25 %. Cpi lets
# more current through at 20 GHz than 1/gm alone, which read 5 % high at tt.
METHOD_TOLERANCE = 0.25

# An aggressor that does not swing kicks nothing
AGGRESSOR_SWING = 0.250

BOLTZMANN_EV = 8.617333262e-5


class KickError(ValueError):
    pass


def read_data(text):
    """Rows of the wrdata file under its header of vector names"""
    try:
        return read_wrdata(text, COLUMNS, what="data")[1]
    except SpiceError as error:
        raise KickError(str(error)) from None


def periods(rows, period=PERIOD, count=PERIODS):
    """Split the last count periods of the run, each with the samples at its ends"""
    if len(rows) < 2:
        raise KickError("the data holds fewer than two samples")
    end = rows[-1][0]
    start = end - count * period
    if rows[0][0] > start + 1e-3 * period:
        raise KickError(f"the data covers {(end - rows[0][0]) * 1e12:.1f} ps, "
                        f"not {count} periods of {period * 1e12:g} ps")
    pieces = []
    for index in range(count):
        low = start + index * period
        high = low + period
        piece = [row for row in rows if low - 1e-6 * period <= row[0] <= high + 1e-6 * period]
        if len(piece) < 8:
            raise KickError(f"period {index + 1} holds {len(piece)} samples")
        pieces.append(piece)
    return pieces


def mean(rows, column):
    """Time-weighted mean of a column"""
    total = sum((later[0] - earlier[0]) * (later[column] + earlier[column]) / 2
                for earlier, later in zip(rows, rows[1:]))
    return total / (rows[-1][0] - rows[0][0])


def worst_swing(pieces, column):
    """Largest peak-to-peak of a column over the periods"""
    return max(max(row[column] for row in piece) - min(row[column] for row in piece) for piece in pieces)


def ripple(rows, temperature, period=PERIOD, count=PERIODS, tolerance=METHOD_TOLERANCE):
    """Tail ripple of the victim in percent of its DC tail, by both methods"""
    pieces = periods(rows, period, count)
    window = [row for piece in pieces for row in piece]
    window = sorted(set(window))

    # DC of the victim
    tail = mean(window, 3)
    emitter = mean(window, 1)
    if tail <= 0 or emitter <= 0:
        raise KickError(f"the victim's tail is off: {tail * 1e3:.4f} mA, emitter at {emitter * 1e3:.3f} mV")

    # The aggressors must switch
    swing = worst_swing(pieces, 4)
    if swing < AGGRESSOR_SWING:
        raise KickError(f"the aggressor output swings {swing * 1e3:.1f} mV, under {AGGRESSOR_SWING * 1e3:.0f} mV")

    # Emitter resistor current, and the base ripple through RE + 1/gm
    kick = 100 * worst_swing(pieces, 1) / emitter
    resistance = emitter / tail
    thermal = BOLTZMANN_EV * (temperature + 273.15)
    base = 100 * worst_swing(pieces, 2) / (resistance + thermal / tail) / tail
    if kick <= 0 or base <= 0:
        raise KickError("the victim's tail shows no ripple at all")
    if abs(base / kick - 1) > tolerance:
        raise KickError(f"the base ripple gives {base:.5f} %, the emitter {kick:.5f} %: "
                        f"{100 * (base / kick - 1):+.1f} %, beyond {100 * tolerance:g} %")
    return {
        "kick_pct": kick,
        "kick_base_pct": base,
        "victim_tail_ma": tail * 1e3,
        "victim_re_ohm": resistance,
        "aggressor_swing_mv": swing * 1e3,
    }


def temperature_of(value):
    text = value if value is not None else os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise KickError("no temperature: give --temp or set SIGNOFF_TEMP")
    try:
        return float(text)
    except ValueError:
        raise KickError(f"temperature {text!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cmlcells kick",
                                     description="Read the bias-kick bench and print the victim's tail ripple.")
    parser.add_argument("--data", help=f"wrdata file (default $SIGNOFF_DIR/{DATA})")
    parser.add_argument("--temp", help="bench temperature in C (default $SIGNOFF_TEMP)")
    options = parser.parse_args(argv)

    try:
        temperature = temperature_of(options.temp)
        if options.data:
            path = Path(options.data)
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / DATA
        else:
            raise KickError("no data file: give --data or set SIGNOFF_DIR")
        try:
            text = path.read_text()
        except OSError as error:
            raise KickError(f"cannot read {path}: {error}") from None
        figures = ripple(read_data(text), temperature)
    except KickError as error:
        print(f"kick: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
