"""The sweep's rows carry the specification's limits."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SWEEP = ROOT / "signoff" / "sweep.toml"
LIMITS = ROOT / "signoff" / "cml.limits.toml"
CONFIG = ROOT / "signoff" / "cml.toml"
VCE_HEADER = ROOT / "tests" / "cases" / "vce_header_tt.spice"
BOUNDS = ("figure", "min", "max", "unit")

# Figures of the DC rows that the sweep must repeat, by the start of their name
SWEPT = ("vce_", "wrong_states", "swing_", "tail_", "follower_")


def specification_row(name, rows):
    """The specification's row of a sweep row: the same name, or the longest name it extends"""
    if name in rows:
        return rows[name]
    stems = [stem for stem in rows if name.startswith(stem + "_")]
    return rows[max(stems, key=len)] if stems else None


def mismatches(sweep, limits):
    """Every sweep row whose bounds differ from its specification row, or that has none"""
    rows = {row["name"]: row for row in limits["spec"]}
    found = []
    for row in sweep["spec"]:
        reference = specification_row(row["name"], rows)
        if reference is None:
            found.append(f"{row['name']}: no row of the specification")
            continue
        keys = BOUNDS if reference["name"] == row["name"] else BOUNDS[1:]
        for key in keys:
            if row.get(key) != reference.get(key):
                found.append(f"{row['name']}: {key} {row.get(key)} against {reference.get(key)}")
    return found


def missing(sweep, limits):
    """Every DC row of the specification on a bench of the sweep that the sweep leaves out"""
    benches = {bench["name"] for bench in sweep.get("bench", [])}
    names = {row["name"] for row in sweep.get("spec", [])}
    found = []
    for row in limits["spec"]:
        bench, _, quantity = row["figure"].partition(".")
        if bench in benches and quantity.startswith(SWEPT) and row["name"] not in names:
            found.append(row["name"])
    return found


def load():
    return tomllib.loads(SWEEP.read_text()), tomllib.loads(LIMITS.read_text())


def test_sweep_rows_carry_the_specification_limits():
    print("sweep: comparing every row of sweep.toml with cml.limits.toml")
    sweep, limits = load()
    assert mismatches(sweep, limits) == []
    print("sweep: looking for DC rows of cml.limits.toml that the sweep leaves out")
    assert missing(sweep, limits) == []


def test_a_dropped_row_is_found():
    sweep, limits = load()
    sweep["spec"] = [row for row in sweep["spec"] if row["name"] != "mux_swing"]
    print("sweep: without mux_swing")
    assert missing(sweep, limits) == ["mux_swing"]


def test_a_loosened_row_is_found():
    sweep, limits = load()
    row = next(row for row in sweep["spec"] if row["name"] == "buf_vce")
    row["max"] = 1.41
    assert mismatches(sweep, limits) == ["buf_vce: max 1.41 against 1.4"]


def test_a_tightened_extension_row_is_found():
    sweep, limits = load()
    sweep["spec"].append({"name": "buf_swing_y", "figure": "buf_dc.swing_y_mv", "min": 260, "max": 400, "unit": "mV"})
    assert mismatches(sweep, limits) == ["buf_swing_y: min 260 against 250"]


def test_a_row_without_a_specification_row_is_found():
    sweep, limits = load()
    sweep["spec"].append({"name": "odd_row", "figure": "odd.figure", "max": 1})
    assert mismatches(sweep, limits) == ["odd_row: no row of the specification"]


def test_solver_options_agree():
    options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options")
    print(f"sweep: cml.toml sets [spice] options {options!r}")
    assert options, "signoff/cml.toml sets no [spice] options"
    assert tomllib.loads(SWEEP.read_text()).get("spice", {}).get("options") == options

    # The VCE tests' own header stands for the sign-off's
    header = [line.split()[1:] for line in VCE_HEADER.read_text().splitlines() if line.startswith(".option")]
    print(f"sweep: {VCE_HEADER.name} sets {header}")
    assert options.split() in header
