"""Headroom page tests."""

import hashlib
import json
import shutil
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


# Sweep section

SWEEP = ROOT / "tests" / "cases" / "headroom_sweep"


def copy_sweep(folder):
    shutil.copytree(SWEEP, folder / "sweep")
    return folder / "sweep"


def edit_report(run, change):
    path = run / "report.json"
    content = json.loads(path.read_text())
    change(content)
    path.write_text(json.dumps(content))


def test_sweep_collected(tmp_path):
    root = copy_sweep(tmp_path)
    sweep = headroom.collect_sweep(root / "run", root / "sweep.toml", root)
    print("vce", [(cell, high[0], high[2], low[0], low[2]) for cell, high, low, _ in sweep.vce])
    print("figures", [(cell, kind[0], low[0], low[2], high[0], high[2]) for cell, kind, low, high, _ in sweep.figures])

    # Largest at the first corner for the buffer and at the second for the follower
    vce = {cell: (high, low) for cell, high, low, _ in sweep.vce}
    assert vce["cml_buf_x1"][0][0] == 0.9767 and vce["cml_buf_x1"][0][2] == ["cold"]
    assert vce["cml_buf_x1"][1][0] == 0.3829 and vce["cml_buf_x1"][1][2] == ["hot"]
    assert vce["cml_ef_x1"][0][0] == 1.3486 and vce["cml_ef_x1"][0][2] == ["hot"]
    assert vce["cml_ef_x1"][1][0] == 0.5168 and vce["cml_ef_x1"][1][2] == ["cold"]
    assert vce["cml_ef_x1"][0][1].device == "XQS1"

    # Least and largest over every row of a figure
    figures = {(cell, kind[0]): (low, high) for cell, kind, low, high, _ in sweep.figures}
    assert figures[("cml_buf_x1", "swing")][0][:1] == (275.27,) and figures[("cml_buf_x1", "swing")][0][2] == ["cold"]
    assert figures[("cml_buf_x1", "swing")][1][0] == 351.92 and figures[("cml_buf_x1", "swing")][1][2] == ["hot"]
    assert figures[("cml_buf_x1", "tail")][0][0] == 0.57315 and figures[("cml_buf_x1", "tail")][0][2] == ["hot"]
    assert figures[("cml_buf_x1", "tail")][1][0] == 0.61258 and figures[("cml_buf_x1", "tail")][1][2] == ["cold"]
    assert figures[("cml_ef_x1", "follower")][0][0] == 0.28863
    assert figures[("cml_ef_x1", "follower")][1][0] == 0.30873
    assert ("cml_ef_x1", "swing") not in figures

    # Write the section
    page = headroom.document("OPEN", [], "2026-12-22", "abc1234", sweep, "2026-12-23")
    assert "`signoff run sweep.toml --only spec` of 2026-12-23 (run folder `run`, verdict PARTIAL, spec check pass)" in page
    assert "| cml_ef_x1 | 1.3486 | XQS1 | hot | A=1, 125 °C, VCC 2.625 V | 0.5168 | XQS1 | cold |" in page
    assert "| cml_buf_x1 | swing | 275.3 | cold | 351.9 | hot | mV | met |" in page
    assert "| cold | wcs | bcs | -40 | 2.375 |" in page
    assert "No sweep run" not in page


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_extremes_in_either_order(order):
    candidates = [("cold", 274.43, "latch_swing_q"), ("hot", 350.85, "latch_swing_q")][::order]
    print("order", [corner for corner, _, _ in candidates])
    assert headroom.extremes(candidates, min)[:1] == (274.43,)
    assert headroom.extremes(candidates, min)[2] == ["cold"]
    assert headroom.extremes(candidates, max)[2] == ["hot"]


def test_sweep_extremes_list_every_corner_that_reaches_it():
    row = headroom.Row("XQS1", 1.2097, "S=0, -40 °C, VCC 2.375 V", 0.1173, "S=1, 125 °C, VCC 2.625 V")
    other = headroom.Row("XQS2", 1.2097, "S=1, -40 °C, VCC 2.375 V", 0.1173, "S=0, 125 °C, VCC 2.625 V")
    candidates = [("slow_hot", 1.2097, row), ("swing_high", 1.1935, row), ("headroom", 1.2097, row), ("typical", 1.2097, other)]
    value, found, corners = headroom.extremes(candidates, max, lambda item: (item.device, item.high_where))
    print("tied", corners)
    assert (value, found.device, corners) == (1.2097, "XQS1", ["slow_hot", "headroom"])


def test_sweep_missed_row_is_named(tmp_path):
    root = copy_sweep(tmp_path)

    def fail_tail(content):
        items = content["checks"]["spec"]["items"]
        next(item for item in items if item["name"] == "buf_tail")["status"] = "fail"
    edit_report(root / "run", fail_tail)
    sweep = headroom.collect_sweep(root / "run", root / "sweep.toml", root)
    page = "\n".join(headroom.sweep_section(sweep, "2026-12-23", "abc1234"))
    print(page)
    assert "| cml_buf_x1 | tail current | 0.5732 | hot | 0.6126 | cold | mA | missed: buf_tail |" in page


def test_page_without_sweep_says_so():
    page = headroom.document("OPEN", [], "2026-12-22", "abc1234")
    assert "No sweep run was read for this page, so it gives no sweep figures." in page
    assert "### VCE over the sweep" not in page


def garble(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("case, message", [
    ("no report", "no report"),
    ("garbled report", "cannot be read"),
    ("no verdict", "holds no verdict"),
    ("other run", "is of the run 'cml'"),
    ("no spec check", "has no spec check"),
    ("odd status", "has the status"),
    ("row not run", "spec rows differ"),
    ("changed input", "has changed since the run"),
    ("missing corner table", "no VCE table"),
    ("garbled corner table", "cannot read"),
    ("no spec table", "no spec table"),
    ("garbled value", "cannot read"),
    ("value missing at a corner", "no value of buf_swing_y_n at hot"),
    ("corner not in the run", "is of the corners cold, hot, not of cold, hot, warm"),
    ("no VCE bench", "names no VCE bench"),
])
def test_bad_sweep_fails(tmp_path, case, message):
    root = copy_sweep(tmp_path)
    run = root / "run"
    config = root / "sweep.toml"
    if case == "no report":
        (run / "report.json").unlink()
    elif case == "garbled report":
        garble(run / "report.json", '"verdict"', '"verdict" "')
    elif case == "no verdict":
        edit_report(run, lambda content: content.pop("verdict"))
    elif case == "other run":
        edit_report(run, lambda content: content.update(name="cml"))
    elif case == "no spec check":
        edit_report(run, lambda content: content["checks"].pop("spec"))
    elif case == "odd status":
        edit_report(run, lambda content: content["checks"]["spec"]["items"][0].update(status="maybe"))
    elif case == "row not run":
        edit_report(run, lambda content: content["checks"]["spec"]["items"].pop())
    elif case == "changed input":
        garble(config, "max = 1.40", "max = 1.50")
    elif case == "missing corner table":
        (run / "spec" / "vce_ef" / "hot" / "vce_table.md").unlink()
    elif case == "garbled corner table":
        garble(run / "spec" / "vce_buf" / "cold" / "vce_table.md", "| 0.9767 |", "| high |")
    elif case == "no spec table":
        (run / "spec" / "values.csv").unlink()
    elif case == "garbled value":
        garble(run / "spec" / "values.csv", "351.92", "n/a")
    elif case == "value missing at a corner":
        garble(run / "spec" / "values.csv", "buf_swing_y_n,hot,351.88,mV,layout\n", "")
    elif case == "corner not in the run":
        text = config.read_text() + '\n[[corner]]\nname = "warm"\nprocess = "tt"\ntemp = 27\nvdd = 2.5\n'
        config.write_text(text)
        edit_report(run, lambda content: content["inputs"].update({"sweep.toml": hashlib.sha256(text.encode()).hexdigest()}))
        for bench in ("vce_buf", "vce_ef"):
            shutil.copytree(run / "spec" / bench / "hot", run / "spec" / bench / "warm")
    elif case == "no VCE bench":
        text = config.read_text().replace('name = "vce_', 'name = "dc_')
        config.write_text(text)
        edit_report(run, lambda content: content["inputs"].update({"sweep.toml": hashlib.sha256(text.encode()).hexdigest()}))
    print("case", case)
    with pytest.raises(headroom.RunError, match=message):
        headroom.collect_sweep(run, config, root)


def point_inputs_at_project(run):
    """Let a copied run name a project file as its input, since the command reads from the project's root."""
    name = "tests/test_headroom.py"
    digest = hashlib.sha256((ROOT / name).read_bytes()).hexdigest()
    edit_report(run, lambda content: content.update(inputs={name: digest}))


def test_command_fails_without_sweep_unless_told(tmp_path):
    ci_run = tmp_path / "cml"
    ci_run.mkdir()
    config = make_run(ci_run)
    point_inputs_at_project(ci_run)
    out = tmp_path / "headroom.md"
    common = ["--run", str(ci_run), "--config", str(config), "--out", str(out)]

    # Refuse a missing sweep run
    print("without a sweep run")
    assert headroom.main(common + ["--sweep-run", str(tmp_path / "absent")]) == 2
    assert not out.exists()

    # Say so on the page when told to go without one
    print("with --no-sweep")
    assert headroom.main(common + ["--no-sweep"]) == 0
    assert "No sweep run was read for this page" in out.read_text()

    # Write the section from a sweep run
    root = copy_sweep(tmp_path)
    point_inputs_at_project(root / "run")
    print("with the sweep run")
    assert headroom.main(common + ["--sweep-run", str(root / "run"), "--sweep-config", str(root / "sweep.toml")]) == 0
    page = out.read_text()
    assert "### VCE over the sweep" in page and "No sweep run" not in page
