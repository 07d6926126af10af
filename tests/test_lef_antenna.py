"""Antenna gate areas of the LEF abstracts against the schematic bases."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cmlcells import lef, table  # noqa: E402
import built  # noqa: E402

LEF = """MACRO cell
  PIN A
    DIRECTION INPUT ;
    ANTENNAGATEAREA 5.571800 ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
  END Y
  PIN VCC
  END VCC
  PIN VEE
  END VEE
END cell
"""
CDL = """.subckt cell A Y VB VCC VEE
XQ1 Y A E VEE npn13G2 Nx=1
XQT E VB VEE VEE npn13G2 Nx=6
.ends
"""


def test_every_built_abstract():
    names = list(table.load())
    for name, lef_path, cdl_path in zip(names, built.abstracts(*names), built.netlists(*names)):
        lef_text = lef_path.read_text()
        cdl_text = cdl_path.read_text()
        problems = lef.antenna_mismatches(lef_text, cdl_text, name)
        print(f"{name}: {len(problems)} mismatches", *problems)
        assert problems == []


def test_hold_pair_bases_on_the_latch_outputs():
    lef_text = built.abstracts("cml_latch_x1")[0].read_text()
    areas = lef.antenna_areas(lef_text)
    print("latch gate areas", areas)
    assert areas["Q"] == pytest.approx(lef.base_area(1), abs=1e-3)
    assert areas["Q_N"] == pytest.approx(lef.base_area(1), abs=1e-3)


def test_missing_base_area_is_seen():
    lef_text = LEF.replace("  PIN Y", "  PIN VB\n  END VB\n  PIN Y")
    problems = lef.antenna_mismatches(lef_text, CDL, "cell")
    print(problems)
    assert any(problem.startswith("vb: LEF 0.0000 um2, schematic bases 31.9413") for problem in problems)


@pytest.mark.parametrize("area, good", [(5.5718 * 1.0009, True), (5.5718 * 1.0011, False), (2 * 5.5718, False)])
def test_area_bound(area, good):
    lef_text = LEF.replace("5.571800", f"{area:.6f}") + "  PIN VB\n    ANTENNAGATEAREA 31.941300 ;\n  END VB\n"
    problems = lef.antenna_mismatches(lef_text, CDL, "cell")
    print(f"A at {area:.4f} um2:", problems)
    assert (problems == []) == good


@pytest.mark.parametrize("text, message", [
    (LEF.replace("5.571800 ;", "five ;"), "cannot read"),
    (LEF.replace("5.571800 ;", "5.571800"), "cannot read"),
    ("MACRO cell\nEND cell\n", "holds no PIN"),
])
def test_garbled_lef_fails(text, message):
    with pytest.raises(ValueError, match=message):
        lef.antenna_areas(text)


def test_wrong_cell_fails():
    with pytest.raises(ValueError, match="no .subckt other"):
        lef.schematic_bases(CDL, "other")
