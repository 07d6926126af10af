"""Bias mirror hand solution"""

import math

from cmlcells.spice import Instance, bisect, read_instance, read_subckts, value

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# rppd in ihp-sg13g2 at the typical corner
SHEET_RESISTANCE = 260.0
CONTACT_RESISTANCE = 35e-6
BEND_KAPPA = 1.85
BEND_SPACING = 0.18e-6


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + ZERO_CELSIUS) / CHARGE


def tail_current(re_tail, re_ref, iref, nx_ref=1, nx_tail=1, celsius=27.0):
    """Tail current I from RE,tail*I + VT*ln(I*Nx,ref/(IREF*Nx,tail)) = IREF*RE,ref.

    The left side rises with I from minus infinity, so the single root is bracketed
    and then bisected on a log scale.
    """
    if re_tail < 0 or re_ref < 0 or min(iref, nx_ref, nx_tail) <= 0:
        raise ValueError("resistances must not be negative, and IREF and Nx must be positive")
    vt = thermal_voltage(celsius)
    if vt <= 0:
        raise ValueError(f"{celsius} C is below absolute zero")
    target = iref * re_ref
    density = nx_ref / (iref * nx_tail)

    def excess(current):
        return re_tail * current + vt * math.log(current * density) - target

    # bracket the root, low strictly below it
    low, high = iref, iref
    while excess(low) >= 0:
        low /= 2
    while excess(high) < 0:
        high *= 2

    # bisect on a log scale down to a ratio of 1 + 1e-12
    steps = math.ceil(math.log2(math.log(high / low) / math.log1p(1e-12)))
    found = bisect(lambda current: excess(current) < 0, low, high, steps, geometric=True)
    return math.sqrt(found.passed * found.failed)


def rppd_resistance(instance, sheet=SHEET_RESISTANCE):
    """Resistance in ohm of one rppd instance (or X line), w and l in metres, b bends."""
    if not isinstance(instance, Instance):
        instance = read_instance(instance)
    numbers = {name: value(text, f"{instance.name} {name}") for name, text in instance.parameters.items()}
    if instance.model.lower() != "rppd" or len(instance.nodes) != 3:
        raise ValueError(f"{instance.name} is not a three-terminal rppd")
    if "w" not in numbers or "l" not in numbers:
        raise ValueError(f"{instance.name} needs w and l")
    width, length, bends = numbers["w"], numbers["l"], numbers.get("b", 0.0)
    if width <= 0 or length <= 0 or bends < 0 or bends != int(bends):
        raise ValueError(f"{instance.name} has an impossible size")

    # add the kit's length of each bend, then both contact ends
    effective = (bends + 1) * length + (2 / BEND_KAPPA * width + BEND_SPACING) * bends
    return sheet * effective / width + 2 * CONTACT_RESISTANCE / width


def instance(netlist, cell, name):
    """One instance of a cell's subcircuit."""
    subckt = read_subckts(netlist).get(cell.lower())
    for statement in subckt.statements if subckt else []:
        if statement.keyword == name.lower():
            return read_instance(statement)
    raise ValueError(f"no {name} in cell {cell}")
