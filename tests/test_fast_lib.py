"""Second method for the fast-corner Liberty: signoff's own simulation at fast_cold"""

import json
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import pytest
from liberty.types import Attribute, EscapedString

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cmlcells import config, liberty, sta  # noqa: E402
import built  # noqa: E402

WORK = ROOT / "build" / "test_fast_lib"
FAST = ROOT / "lib" / "cml_fast_cold.lib"
CORNER = "fast_cold"

# Every cell's ngspice leakage less its Liberty figure is the draw of the mirror in its fixture.
# At fast_cold the four cells came within 0.2 % of their mean, and a cell whose figure was off
# by a factor of 2 would be 1.5 mW away.
FIXTURE_AGREEMENT = 0.02

LEAKAGE = re.compile(r"Liberty gives (\S+) pW; all sources in ngspice give (\S+) pW")


# Configuration and runs

def fast_corner():
    """The fast_cold corner of the sweep, with its Liberty file to be judged"""
    corners = tomllib.loads((ROOT / "signoff" / "sweep.toml").read_text())["corner"]
    (corner,) = [item for item in corners if item["name"] == CORNER]
    return corner


def write_config(name, library, cells):
    """A configuration of the fast corner alone, without Verilog, whose specify delays come from tt"""
    main = tomllib.loads((ROOT / "signoff" / "cml.toml").read_text())
    names, entries = config.cell_entries()
    chosen = [entry for entry in entries if entry["name"] in cells]
    if [entry["name"] for entry in chosen] != [name for name in names if name in cells]:
        raise ValueError(f"cells {cells} are not all in the cell table")
    lines = [f'name = "{name}"', 'kind = "cells"', 'kit = "ihp-sg13g2"', "", "[library]",
             f"cells = {config.toml_value([entry['name'] for entry in chosen])}"]
    lines += [f"{key} = {config.toml_value(value)}" for key, value in main["library"].items() if key != "verilog"]
    lines += ["", "[spice]"] + [f"{key} = {config.toml_value(value)}" for key, value in main["spice"].items()]
    corner = dict(fast_corner(), lib=[str(Path(library).relative_to(ROOT))])
    lines += ["", "[[corner]]"] + [f"{key} = {config.toml_value(value)}" for key, value in corner.items()]
    lines += ["", "[[bench]]", 'name = "bias_tail"', 'deck = "benches/bias_tail.sp"']
    for entry in chosen:
        lines += ["", "[[cell]]"] + [f"{key} = {config.toml_value(value)}" for key, value in entry.items()]
    WORK.mkdir(parents=True, exist_ok=True)
    path = WORK / f"{name}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def judge(name, library, cells):
    """Run signoff's liberty and arcs checks on a Liberty file at fast_cold and return their reports"""
    path = write_config(name, library, cells)
    command = ["signoff", "run", str(path.relative_to(ROOT)), "--only", "liberty,arcs"]
    print("running", " ".join(command), flush=True)
    start = time.monotonic()
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(completed.stdout + completed.stderr, end="")
    print(f"exit {completed.returncode} after {time.monotonic() - start:.1f} s", flush=True)
    report = ROOT / "build" / "signoff" / name / "report.json"
    checks = json.loads(report.read_text())["checks"]
    for check in ("liberty", "arcs"):
        if not checks.get(check, {}).get("items"):
            pytest.fail(f"signoff gave no {check} items for {name}")
    return checks


def failures(check, leakage=False):
    """Names of the failed items, leakage items only or all others"""
    return [item["name"] for item in check["items"]
            if item["status"] != "pass" and ("/leakage/" in item["name"]) == leakage]


# Planted copies

def planted(name, change):
    """A copy of the fast Liberty with one change to the buffer's A to Y timing"""
    library = liberty.parse(FAST.read_text())
    timing = liberty.one(liberty.one(liberty.one(library, "cell", "cml_buf_x1"), "pin", "Y"), "timing")
    change(timing)
    path = WORK / f"{name}.lib"
    WORK.mkdir(parents=True, exist_ok=True)
    path.write_text(str(library) + "\n")
    return path


def swap_edges(timing):
    for table in timing.groups:
        if table.group_name in ("cell_rise", "cell_fall"):
            table.group_name = "cell_fall" if table.group_name == "cell_rise" else "cell_rise"


def double_delays(timing):
    for table in timing.groups:
        if table.group_name in ("cell_rise", "cell_fall"):
            rows = [", ".join(f"{2 * value:.6f}" for value in row) for row in liberty.values(table)]
            table.attributes = [attribute for attribute in table.attributes if attribute.name != "values"]
            table.attributes.append(Attribute("values", [EscapedString(row) for row in rows]))


# Leakage against the fixture's draw

def leakage_offsets(check):
    """ngspice less Liberty leakage of every cell, in pW"""
    offsets = {}
    for item in check["items"]:
        if "/leakage/" not in item["name"]:
            continue
        match = LEAKAGE.search(item["text"])
        if not match:
            raise ValueError(f"cannot read the leakage item {item['name']}: {item['text']!r}")
        offsets[item["name"].split("/")[0]] = float(match.group(2)) - float(match.group(1))
    return offsets


def fixture_outliers(offsets, limit=FIXTURE_AGREEMENT):
    """Cells whose offset is not the fixture's draw that the others share"""
    if len(offsets) < 2:
        raise ValueError(f"{len(offsets)} leakage items, too few to compare")
    mean = sum(offsets.values()) / len(offsets)
    if mean <= 0:
        raise ValueError(f"ngspice reads less than Liberty on average ({mean:.4g} pW)")
    return [cell for cell, offset in offsets.items() if abs(offset - mean) > limit * mean]


@pytest.fixture(scope="module")
def checks():
    cells = ["cml_bias", "cml_buf_x1", "cml_ef_x1", "cml_latch_x1", "cml_mux2_x1", "cml_dff_x1"]
    built.extracted(*cells)
    return judge("fast_lib", FAST, cells)


# The committed file

def test_fast_liberty_has_the_kit_units():
    found = sta.library_problems(FAST, sta.kit_units())
    print(f"fast: units of {FAST.name}:", found or "those of the kit")
    assert found == []


def test_fast_liberty_reads(checks):
    print(f"fast: liberty {checks['liberty']['status']}, {len(checks['liberty']['items'])} items")
    assert checks["liberty"]["status"] == "pass"


def test_fast_figures_agree_with_ngspice(checks):
    found = failures(checks["arcs"])
    print(f"fast: {len(checks['arcs']['items'])} arcs items, failed outside leakage: {found}")
    assert found == []


@pytest.mark.xfail(strict=True, reason="signoff's leakage counts every source of the run, the mirror in the fixture "
                                       "among them, about 0.55 mW at fast_cold, which puts cml_latch_x1 at 2.058 mW "
                                       "against its own 1.505 mW, a factor of 1.367 beyond 1.35; "
                                       "test_fast_leakage_less_the_fixture stands in")
def test_fast_leakage_within_signoffs_factor(checks):
    found = failures(checks["arcs"], leakage=True)
    print(f"fast: failed leakage items {found}")
    assert found == []


def test_fast_leakage_less_the_fixture(checks):
    offsets = leakage_offsets(checks["arcs"])
    for cell, offset in offsets.items():
        print(f"fast: {cell} ngspice less Liberty leakage {offset * 1e-6:.2f} uW")
    assert set(offsets) == {"cml_buf_x1", "cml_ef_x1", "cml_latch_x1", "cml_mux2_x1", "cml_dff_x1"}
    assert fixture_outliers(offsets) == []


# The comparison's own cases

@pytest.mark.parametrize("change", [swap_edges, double_delays])
def test_planted_buffer_error_is_caught(change):
    built.extracted("cml_bias", "cml_buf_x1")
    name = f"fast_{change.__name__}"
    checks = judge(name, planted(name, change), ["cml_bias", "cml_buf_x1"])
    found = [name for name in failures(checks["arcs"]) if "/delay/A-Y/" in name]
    print(f"fast: {change.__name__} fails {found}")
    assert found


@pytest.mark.parametrize("odd", ["first", "last"])
@pytest.mark.parametrize("share, caught", [(0.021, True), (0.019, False)])
def test_fixture_offset_limit(odd, share, caught):
    # Three cells at 1.0 and one at 1 + s give a mean of 1 + s/4 and an odd offset 3s/4 above it
    offset = share * 4 / 3 / (1 - share / 3)
    cells = ["a", "b", "c", "d"]
    offsets = {cell: 1.0 for cell in cells}
    odd_cell = cells[0] if odd == "first" else cells[-1]
    offsets[odd_cell] = 1.0 + offset
    found = fixture_outliers(offsets)
    print(f"fast: {odd} offset {offset:.4f} off the others, outliers {found}")
    assert found == ([odd_cell] if caught else [])


@pytest.mark.parametrize("offsets", [{}, {"a": 1.0}, {"a": -1.0, "b": -1.0}])
def test_too_few_or_negative_offsets_fail(offsets):
    with pytest.raises(ValueError):
        fixture_outliers(offsets)


def test_garbled_leakage_item_fails():
    check = {"items": [{"name": "x/fast_cold/leakage/cell", "status": "pass", "text": "Liberty gives many pW"}]}
    with pytest.raises(ValueError, match="cannot read"):
        leakage_offsets(check)
