"""Command dispatcher."""

import argparse
import importlib
import sys

# Subcommands and their modules
COMMANDS = {
    "balance": "cmlcells.balance",
    "characterize": "cmlcells.characterize",
    "config": "cmlcells.config",
    "currents": "cmlcells.currents",
    "datasheet": "cmlcells.datasheet",
    "headroom": "cmlcells.headroom",
    "kick": "cmlcells.kick",
    "kit": "cmlcells.kit",
    "lef": "cmlcells.lef",
    "levels": "cmlcells.levels",
    "rails": "cmlcells.rails",
    "sta": "cmlcells.sta",
    "toggle": "cmlcells.toggle",
    "vce": "cmlcells.vce",
    "verilog": "cmlcells.verilog",
    "window": "cmlcells.window",
}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cmlcells",
        description="Drivers of the current-mode cell library.",
    )
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("arguments", nargs=argparse.REMAINDER)
    options = parser.parse_args(argv)

    # Hand the rest of the line to the subcommand
    module = importlib.import_module(COMMANDS[options.command])
    return module.main(options.arguments)


if __name__ == "__main__":
    sys.exit(main())
