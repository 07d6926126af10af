"""Headroom page tests."""

import hashlib
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cmlcells import headroom  # noqa: E402

TABLE = """# VCE of cml_buf_x1 at corner tt

| Device | Largest VCE (V) | At | Least VCE (V) | At |
|---|---|---|---|---|
| XQT | 0.8932 | A=1, 125 °C, VCC 2.625 V | 0.3829 | A=1, -40 °C, VCC 2.375 V |
| XQ1 | 0.9178 | A=0, -40 °C, VCC 2.625 V | 0.4362 | A=1, 125 °C, VCC 2.625 V |
"""

CONFIG = '''[[bench]]
name = "vce_buf"
command = "python3 -m cmlcells vce --cell cml_buf_x1"
cell = ["cml_buf_x1", "cml_bias"]
'''


def make_run(folder, table=TABLE, corners=headroom.CORNERS, verdict="OPEN"):
    for corner in corners:
        path = folder / "spec" / "vce_buf" / corner / "vce_table.md"
        path.parent.mkdir(parents=True)
        path.write_text(table)
    source = folder / "cell.rb"
    source.write_text("# a source the run read\n")
    inputs = {"cell.rb": hashlib.sha256(source.read_bytes()).hexdigest()}
    (folder / "report.json").write_text(json.dumps({"verdict": verdict, "inputs": inputs}))
    config = folder / "cml.toml"
    config.write_text(CONFIG)
    return config


def test_tables_collected(tmp_path):
    config = make_run(tmp_path)
    verdict, tables = headroom.collect(tmp_path, config, tmp_path)
    print("collected", [(cell, corner, len(rows)) for cell, corner, rows in tables])
    assert verdict == "OPEN"
    assert [(cell, corner) for cell, corner, _ in tables] == [("cml_buf_x1", "tt"), ("cml_buf_x1", "ss")]
    page = headroom.document(verdict, tables, "2026-12-22", "abc1234")
    assert "| cml_buf_x1 | tt | 0.9178 | XQ1 | A=0, -40 °C, VCC 2.625 V | 0.3829 | XQT |" in page
    assert "signoff run signoff/cml.toml` of 2026-12-22" in page


@pytest.mark.parametrize("order", [1, -1])
def test_largest_and_least_in_either_order(order):
    rows = [headroom.Row("XQ1", 0.91, "A=0", 0.44, "A=1"), headroom.Row("XQT", 0.89, "A=1", 0.38, "A=1")][::order]
    print("order", [row.device for row in rows])
    assert headroom.largest(rows).device == "XQ1"
    assert headroom.least(rows).device == "XQT"


@pytest.mark.parametrize("case, message", [
    ("missing corner", "no VCE table"),
    ("no header", "no device table header"),
    ("garbled row", "cannot read"),
    ("empty table", "holds no device"),
    ("no report", "no report"),
    ("no verdict", "holds no verdict"),
    ("changed input", "has changed since the run"),
    ("lost input", "is gone"),
])
def test_bad_run_fails(tmp_path, case, message):
    table = TABLE
    corners = headroom.CORNERS
    if case == "missing corner":
        corners = ("tt",)
    elif case == "no header":
        table = TABLE.replace("Largest VCE", "Highest VCE")
    elif case == "garbled row":
        table = TABLE.replace("| 0.8932 |", "| high |")
    elif case == "empty table":
        table = TABLE.split("| XQT")[0]
    config = make_run(tmp_path, table, corners, "" if case == "no verdict" else "OPEN")
    if case == "no report":
        (tmp_path / "report.json").unlink()
    elif case == "changed input":
        (tmp_path / "cell.rb").write_text("# edited after the run\n")
    elif case == "lost input":
        (tmp_path / "cell.rb").unlink()
    print("case", case)
    with pytest.raises(headroom.RunError, match=message):
        headroom.collect(tmp_path, config, tmp_path)


def test_configuration_without_bench_fails(tmp_path):
    config = tmp_path / "empty.toml"
    config.write_text("name = \"cml\"\n")
    with pytest.raises(headroom.RunError, match="names no VCE bench"):
        headroom.bench_cells(config)
