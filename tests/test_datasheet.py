"""Datasheet inputs and figure text."""

import json

import pytest

from cmlcells import datasheet


def write_run(folder, rows, verdict="SIGNOFF OPEN", spec=True):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + rows)
    checks = {"spec": {"status": "fail", "items": [{"name": "buf_swing", "status": "pass"}]}} if spec else {}
    (folder / "report.json").write_text(json.dumps({"verdict": verdict, "checks": checks, "inputs": {}}))


def test_values_by_row_and_corner(tmp_path):
    print("datasheet: values are grouped by row and corner")
    write_run(tmp_path, "buf_swing,tt temp=-40 vdd=2.375,320.5,mV,layout\n"
                        "buf_swing,tt temp=125 vdd=2.625,330.0,mV,layout\n"
                        "buf_swing,ss,301.0,mV,layout\n")
    values = datasheet.read_values(tmp_path)
    assert values["buf_swing"]["tt"] == [320.5, 330.0]
    assert values["buf_swing"]["ss"] == [301.0]


def test_missing_values_fail(tmp_path):
    print("datasheet: a run with no spec values fails")
    with pytest.raises(datasheet.RunError, match="run `signoff run"):
        datasheet.read_values(tmp_path)


@pytest.mark.parametrize("row", ["buf_swing,tt,abc,mV,layout\n", "buf_swing,ff,1.0,mV,layout\n",
                                 "buf_swing,,1.0,mV,layout\n"])
def test_garbled_values_fail(tmp_path, row):
    print(f"datasheet: {row.strip()!r} is refused")
    write_run(tmp_path, row)
    with pytest.raises(datasheet.RunError):
        datasheet.read_values(tmp_path)


def test_report_without_spec_fails(tmp_path):
    print("datasheet: a report with no spec check fails")
    write_run(tmp_path, "", spec=False)
    with pytest.raises(datasheet.DatasheetError, match="no spec check"):
        datasheet.read_report(tmp_path)


def test_report_without_verdict_fails(tmp_path):
    print("datasheet: a report with no verdict fails")
    write_run(tmp_path, "", verdict="")
    with pytest.raises(datasheet.DatasheetError, match="verdict"):
        datasheet.read_report(tmp_path)


def test_range_text_in_both_orders():
    print("datasheet: a range reads least to greatest in either order")
    assert datasheet.corner_text([330.0, 320.5]) == "320.5 to 330"
    assert datasheet.corner_text([320.5, 330.0]) == "320.5 to 330"
    assert datasheet.corner_text([19.8]) == "19.8"
    assert datasheet.corner_text(None) == "not run"


def test_limit_and_status_text():
    print("datasheet: limits and statuses")
    assert datasheet.limit_text({"min": 250, "max": 400}) == "at least 250, at most 400"
    assert datasheet.limit_text({"max": 25}) == "at most 25"
    assert datasheet.status_text({"status": "pass"}) == "met"
    assert datasheet.status_text({"status": "fail", "pending": "reason"}) == "open (pending)"
    assert datasheet.status_text(None) == "not judged"


def test_rows_of_a_cell_by_prefix():
    print("datasheet: a cell takes the rows of its own prefix only")
    rows = [{"name": "buf_swing"}, {"name": "bias_tail"}, {"name": "buf_delay"}, {"name": "buffer_x"}]
    assert [row["name"] for row in datasheet.cell_rows(rows, "buf")] == ["buf_swing", "buf_delay"]


def test_wave_of_a_missing_run_fails(tmp_path):
    print("datasheet: a waveform file that is missing fails")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.draw_wave(tmp_path / "run4.txt", tmp_path / "wave.svg")


def test_wave_is_drawn(tmp_path):
    print("datasheet: a waveform becomes an SVG with one line a voltage")
    source = tmp_path / "run4.txt"
    source.write_text("time v(a) v(y)\n0 2.18 2.5\n1e-11 2.5 2.18\n2e-11 2.5 2.18\n")
    datasheet.draw_wave(source, tmp_path / "wave.svg")
    text = (tmp_path / "wave.svg").read_text()
    assert text.count("<polyline") == 2 and "v(y)" in text
