"""Readers of the Liberty files take each file's own units"""

import pytest

from cmlcells import datasheet, liberty
from cmlcells.spice import SpiceError

# One cell in two unit systems: the kit's, and the fF and uW of the files before them
CELL = """library (x) {{
  capacitive_load_unit ({capacitance});
  leakage_power_unit : "{power}";
  cell (cml_buf_x1) {{
    cell_leakage_power : {leakage};
    pin (A) {{ direction : input; capacitance : {pin}; }}
  }}
}}
"""
KIT = {"capacitance": "1, pf", "power": "1pW", "leakage": "1719130000", "pin": "0.0076103"}
OLD = {"capacitance": "1, ff", "power": "1uW", "leakage": "1719.130", "pin": "7.6103"}


def libraries(first, second):
    return {"tt": liberty.parse(CELL.format(**first)), "ss": liberty.parse(CELL.format(**second))}


@pytest.mark.parametrize("first, second", [(KIT, OLD), (OLD, KIT)])
def test_datasheet_figures_in_either_unit(first, second):
    found = libraries(first, second)
    capacitance = datasheet.pin_capacitance(found, "cml_buf_x1", "A")
    power = datasheet.leakage(found, "cml_buf_x1")
    print(f"readers: capacitance {capacitance} fF, static power {power} uW")
    assert capacitance == ["7.61", "7.61"]
    assert power == pytest.approx([1719.13, 1719.13])


def test_datasheet_without_a_unit_fails():
    text = CELL.format(**KIT).replace('  leakage_power_unit : "1pW";\n', "")
    found = {"tt": liberty.parse(text), "ss": liberty.parse(text)}
    print("readers: a file with no leakage_power_unit is refused")
    with pytest.raises(SpiceError, match="leakage_power_unit"):
        datasheet.leakage(found, "cml_buf_x1")
