"""Bias mirror hand solution"""

import math
import re

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# rppd in ihp-sg13g2 at the typical corner
SHEET_RESISTANCE = 260.0
CONTACT_RESISTANCE = 35e-6
BEND_KAPPA = 1.85
BEND_SPACING = 0.18e-6

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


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

    # bracket the root
    low, high = iref, iref
    while excess(low) > 0:
        low /= 2
    while excess(high) < 0:
        high *= 2

    # bisect on a log scale
    while high / low - 1 > 1e-12:
        middle = math.sqrt(low * high)
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def instance_parameters(line):
    """Name, nodes, subcircuit and parameters (lower-case keys) of an X line."""
    words = re.sub(r"\s*=\s*", "=", line.strip()).split()
    if not words or words[0][0].lower() != "x":
        raise ValueError(f"not a subcircuit instance: {line!r}")

    # split nodes and subcircuit from name=value pairs
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional, assigned = words[1:first], words[first:]
    if len(positional) < 2:
        raise ValueError(f"instance has no nodes or no subcircuit: {line!r}")
    if any(word.count("=") != 1 for word in assigned):
        raise ValueError(f"parameters must follow the nodes as name=value: {line!r}")

    parameters = {}
    for word in assigned:
        name, value = word.split("=")
        if not name or not value:
            raise ValueError(f"empty parameter {word!r} in {line!r}")
        parameters[name.lower()] = spice_number(value)
    return words[0], positional[:-1], positional[-1], parameters


def rppd_resistance(line, sheet=SHEET_RESISTANCE):
    """Resistance in ohm of one rppd instance line, w and l in metres, b bends."""
    name, nodes, subcircuit, parameters = instance_parameters(line)
    if subcircuit.lower() != "rppd" or len(nodes) != 3:
        raise ValueError(f"{name} is not a three-terminal rppd: {line!r}")
    if "w" not in parameters or "l" not in parameters:
        raise ValueError(f"{name} needs w and l: {line!r}")
    width, length, bends = parameters["w"], parameters["l"], parameters.get("b", 0.0)
    if width <= 0 or length <= 0 or bends < 0 or bends != int(bends):
        raise ValueError(f"{name} has an impossible size: {line!r}")

    # add the kit's length of each bend, then both contact ends
    effective = (bends + 1) * length + (2 / BEND_KAPPA * width + BEND_SPACING) * bends
    return sheet * effective / width + 2 * CONTACT_RESISTANCE / width


def instance_line(netlist, cell, instance):
    """The line of one instance inside a .subckt, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    inside = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            inside = words[1].lower()
        elif keyword == ".ends":
            inside = None
        elif inside == cell.lower() and keyword == instance.lower():
            return line.strip()
    raise ValueError(f"no {instance} in cell {cell}")
