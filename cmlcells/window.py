"""Setup plus hold bench of a cell's data pin."""

import argparse
import sys
from pathlib import Path

from cmlcells import characterize, config, table, vce
from cmlcells.spice import SpiceError

PROJECT = Path(__file__).resolve().parent.parent
CONFIG = PROJECT / "signoff" / "cml.toml"

# The specification's input slew, on the clock and on the data
SLEW_PS = 20.0
KINDS = ("setup", "hold")


def read_cell(name, config_path=CONFIG, table_path=None):
    """The cell with its levels and fixture from the configuration and its entry from the cell table."""
    entries = table.load(table_path)
    if name not in entries:
        raise SpiceError(f"cell {name} is not in the cell table")
    described = {item.get("name"): item for item in config.load(config_path).get("cell", [])}
    if name not in described:
        raise SpiceError(f"{config_path} has no [[cell]] entry for {name}")
    item = described[name]
    cell = characterize.Cell(name, list(entries[name]["ports"]), dict(item.get("levels", {})),
                             item.get("fixture", ""), entries[name], 0.0)
    if not cell.constrained:
        raise SpiceError(f"{name} has no data pin that a clock edge stores, so no setup and hold")
    return cell


def search_all(cell, corner, models, includes, workdir, out=None):
    """The least passing offset of setup and hold for rising and falling data, in ps."""
    out = out or sys.stdout
    found = {}
    for kind in KINDS:
        for rising in (True, False):
            label = f"{kind}_{'rise' if rising else 'fall'}"
            found[(kind, rising)] = characterize.constraint_search(
                cell, corner, Path(workdir) / "window" / label, (kind, rising, SLEW_PS, SLEW_PS), label,
                models=models, includes=includes)
            print(f"* {label} {found[(kind, rising)]:.3f} ps", file=out, flush=True)
    return found


def window(found):
    """The larger setup and the larger hold of the two data edges, and their sum.

    A bit may arrive on one edge and leave on the other, so the two larger ones are added.
    """
    missing = [f"{kind} {'rise' if rising else 'fall'}" for kind in KINDS for rising in (True, False)
               if (kind, rising) not in found]
    if missing:
        raise SpiceError(f"no {', '.join(missing)} was found")
    setup = max(found[("setup", True)], found[("setup", False)])
    hold = max(found[("hold", True)], found[("hold", False)])
    return setup, hold, setup + hold


def report(found, out=None):
    out = out or sys.stdout
    setup, hold, total = window(found)
    for (kind, rising), value in sorted(found.items()):
        print(f"{kind}_{'rise' if rising else 'fall'}_ps = {value:.3f}", file=out)
    print(f"setup_ps = {setup:.3f}", file=out)
    print(f"hold_ps = {hold:.3f}", file=out)
    print(f"setup_hold_ps = {total:.3f}", file=out, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cmlcells window",
        description="Setup plus hold of a cell's data pin at 20 ps slews, by the characteriser's searches.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", action="append", default=[],
                        help="netlist file, repeatable (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--header", help="model header file (default: $SIGNOFF_HEADER)")
    parser.add_argument("--workdir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="corner name (default: $SIGNOFF_CORNER)")
    parser.add_argument("--vdd", type=float, help="corner supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--vbe", type=float, help="VBE of the L1 levels (default: $SIGNOFF_VBE)")
    parser.add_argument("--config", default=str(CONFIG), help="sign-off configuration with the levels")
    options = parser.parse_args(argv)
    try:
        netlists = options.netlist or [vce.option_or_environment(None, "SIGNOFF_NETLIST", "netlist", "--netlist")]
        header = vce.option_or_environment(options.header, "SIGNOFF_HEADER", "model header", "--header")
        workdir = vce.option_or_environment(options.workdir, "SIGNOFF_DIR", "work folder", "--workdir")
        name = vce.option_or_environment(options.corner, "SIGNOFF_CORNER", "corner", "--corner")
        supply = vce.float_option(options.vdd, "SIGNOFF_VDD")
        vbe = vce.float_option(options.vbe, "SIGNOFF_VBE")
        if supply is None or vbe is None:
            raise SpiceError("no corner supply or VBE: give --vdd and --vbe or set SIGNOFF_VDD and SIGNOFF_VBE")
        paths, _ = vce.netlist_files(netlists)
        cell = read_cell(options.cell, options.config)

        # The header carries the corner's models and temperature, so the corner only sets the levels
        corner = characterize.Corner(name, supply, 0.0, "", "", "", {"vbe": vbe})
        includes = [f'.include "{path}"' for path in paths]
        report(search_all(cell, corner, vce.header_lines(header), includes, workdir))
    except (SpiceError, OSError) as error:
        print(f"window: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
