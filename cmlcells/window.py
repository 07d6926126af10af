"""Setup plus hold of a cell's data pin, from the corner's Liberty file."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from cmlcells import liberty
from cmlcells.characterize import CONFIG, PROJECT, read_corners
from cmlcells.spice import SpiceError

CONSTRAINTS = ("rise_constraint", "fall_constraint")


@dataclass
class Window:
    pin: str
    related: str
    edge: str
    clock_slew: float
    data_slew: float
    setup: float
    hold: float

    @property
    def total(self):
        return self.setup + self.hold


def windows(library, cell_name):
    """The setup plus hold of each constrained pin at each point of its tables, in ps.

    At each point the larger of the rising and falling data's setup is added to the larger
    of their holds, since a data bit may arrive on one edge and leave on the other.
    """
    scale = liberty.unit(library, "time_unit") / 1e-12
    cells = library.get_groups("cell", cell_name)
    if len(cells) != 1:
        raise SpiceError(f"the Liberty file holds {len(cells)} cells named {cell_name}")
    clock_slews = liberty.index(library, "constraint_template", "index_1")
    data_slews = liberty.index(library, "constraint_template", "index_2")

    # Collect the tables of each pin, clock pin and clock edge
    found = {}
    for pin in cells[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = liberty.text(timing, "timing_type", "")
            if not kind.startswith(("setup_", "hold_")):
                continue
            check, edge = kind.split("_", 1)
            related = liberty.text(timing, "related_pin")
            tables = [liberty.values(liberty.one(timing, name)) for name in CONSTRAINTS]
            for table in tables:
                if len(table) != len(clock_slews) or any(len(row) != len(data_slews) for row in table):
                    raise SpiceError(f"{cell_name}: a {kind} table of {pin.args[0]} is not "
                                     f"{len(clock_slews)} by {len(data_slews)}")
            found.setdefault((pin.args[0], related, edge), {})[check] = tables
    if not found:
        raise SpiceError(f"{cell_name} has no setup or hold in the Liberty file")

    result = []
    for (pin, related, edge), checks in found.items():
        if set(checks) != {"setup", "hold"}:
            raise SpiceError(f"{cell_name}: {pin} has a {' '.join(checks)} against {related} without its partner")
        for row, clock_slew in enumerate(clock_slews):
            for column, data_slew in enumerate(data_slews):
                setup = max(table[row][column] for table in checks["setup"])
                hold = max(table[row][column] for table in checks["hold"])
                result.append(Window(pin, related, edge, round(clock_slew * scale, 6), round(data_slew * scale, 6),
                                     setup * scale, hold * scale))
    return result


def widest(found):
    if not found:
        raise SpiceError("no setup and hold to add")
    return max(found, key=lambda window: window.total)


def corner_library(config, corner_name, cell_name):
    """Parse the Liberty file of the corner that holds the cell."""
    corners = {corner.name: corner for corner in read_corners(config)}
    if corner_name not in corners:
        raise SpiceError(f"no corner {corner_name} in {config}")
    holding = []
    for name in corners[corner_name].lib:
        path = Path(name) if Path(name).is_absolute() else PROJECT / name
        try:
            library = liberty.parse(path.read_text())
        except OSError as error:
            raise SpiceError(f"cannot read {path}: {error}") from None
        if library.get_groups("cell", cell_name):
            holding.append((path, library))
    if len(holding) != 1:
        raise SpiceError(f"{len(holding)} Liberty files of corner {corner_name} hold {cell_name}")
    return holding[0]


def report(found, out=sys.stdout):
    window = widest(found)
    print(f"setup_hold_ps = {window.total:.3f}", file=out)
    print(f"setup_ps = {window.setup:.3f}", file=out)
    print(f"hold_ps = {window.hold:.3f}", file=out)
    print(f"* widest window of {window.pin} against the {window.edge} edge of {window.related} at "
          f"{window.related} slew {window.clock_slew:g} ps and {window.pin} slew {window.data_slew:g} ps, "
          f"of {len(found)} points", file=out, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cmlcells window",
                                     description="Setup plus hold of a cell from the corner's Liberty file.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", help="corner (default: $SIGNOFF_CORNER)")
    parser.add_argument("--config", default=str(CONFIG), help="configuration that names each corner's Liberty")
    options = parser.parse_args(argv)
    try:
        corner = options.corner or os.environ.get("SIGNOFF_CORNER", "").strip()
        if not corner:
            raise SpiceError("no corner: give --corner or set SIGNOFF_CORNER")
        path, library = corner_library(options.config, corner, options.cell)
        print(f"* {options.cell} in {path}", flush=True)
        report(windows(library, options.cell))
    except SpiceError as error:
        print(f"window: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
