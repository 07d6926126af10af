"""Paths that make writes, for tests that need them"""

import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def require(paths):
    """Return the paths, failing the test when one has not been built"""
    missing = [str(path.relative_to(ROOT)) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"missing {', '.join(missing)}: run make first")
    return paths


def extracted(*cells):
    """Netlists that make extracts from the cells' layouts"""
    return require([ROOT / "build" / "extracted" / f"{cell}.spice" for cell in cells])


def netlists(*cells):
    """Schematic netlists that make writes from the cells' xschem schematics"""
    return require([ROOT / "build" / "netlist" / f"{cell}.cdl" for cell in cells])


def abstracts(*names):
    """LEF abstracts that make writes, the site's among them as cml_site"""
    return require([ROOT / "build" / "lef" / f"{name}.lef" for name in names])


def liberty(*corners):
    """Liberty files that make characterises"""
    return require([ROOT / "build" / "lib" / f"cml_{corner}.lib" for corner in corners])


def models(*cells):
    """Verilog models that make writes from the typical Liberty file"""
    return require([ROOT / "build" / "verilog" / f"{cell}.v" for cell in cells])


def signoff_run(name="cml"):
    """The folder of a finished sign-off run whose inputs have not changed since"""
    from cmlcells import runs
    folder = ROOT / "build" / "signoff" / name
    report = folder / "report.json"
    if not report.is_file():
        pytest.fail(f"missing {report.relative_to(ROOT)}: run signoff run signoff/{name}.toml first")
    try:
        runs.check_inputs(json.loads(report.read_text()).get("inputs"))
    except (runs.RunError, ValueError) as error:
        pytest.fail(f"sign-off run {folder.relative_to(ROOT)}: {error}")
    return folder
