"""Fillers in the cell table, the LEF writer and the characteriser."""

import pytest

from cmlcells import characterize as ch
from cmlcells import lef, table
from cmlcells.spice import SpiceError

FILLERS = ["cml_fill_1", "cml_fill_2", "cml_fill_4", "cml_fill_8"]


def write_config(folder, cells):
    path = folder / "config.toml"
    names = ", ".join(f'"{name}"' for name in cells)
    path.write_text(f"[library]\ncells = [{names}]\n")
    return path


def test_table_entries():
    print("table: every filler has the bias track as its one port besides the rails, and nothing to time")
    entries = table.load()
    for name in FILLERS:
        entry = entries[name]
        assert table.is_filler(entry)
        assert entry["ports"] == ["VB", "VCC", "VEE"]
        assert entry["pins"] == {"VB": {"direction": "inout", "level": "bias"}}
        assert not entry.get("liberty") and not entry.get("rows") and not entry.get("devices")
        assert entry["supply_ma"] == 0
    assert [name for name, entry in entries.items() if table.is_filler(entry)] == FILLERS


def test_lef_class_and_pins():
    print("lef: fillers are CORE SPACER with VB as an analog inout pin, other cells stay CORE")
    entries, rules = table.load(), table.rules()
    assert lef.macro_class(entries["cml_fill_1"], rules) == "CORE SPACER"
    assert lef.macro_class(entries["cml_buf_x1"], rules) == "CORE"
    assert lef.pin_entries(entries["cml_fill_8"]) == ["VB:inout:analog", "VCC:inout:power", "VEE:inout:ground"]


def test_characteriser_passes_fillers_by(tmp_path):
    print("characterize: a filler in the configuration gets no Liberty cell and needs no LEF")
    (tmp_path / "cml_buf_x1.lef").write_text("MACRO cml_buf_x1\n  SIZE 18.240 BY 37.800 ;\nEND cml_buf_x1\n")
    for order in (["cml_fill_1", "cml_buf_x1"], ["cml_buf_x1", "cml_fill_1"]):
        cells = ch.read_cells(write_config(tmp_path, order), lef_folder=tmp_path)
        assert [cell.name for cell in cells] == ["cml_buf_x1"]


def test_characteriser_with_only_fillers_fails(tmp_path):
    print("characterize: a configuration of fillers alone is refused, not written as an empty Liberty")
    with pytest.raises(SpiceError, match="fillers only"):
        ch.read_cells(write_config(tmp_path, FILLERS), lef_folder=tmp_path)


def test_unknown_cell_still_fails(tmp_path):
    print("characterize: a cell missing from the table is refused next to a filler")
    with pytest.raises(SpiceError, match="nocell is not in the cell table"):
        ch.read_cells(write_config(tmp_path, ["cml_fill_1", "nocell"]), lef_folder=tmp_path)
