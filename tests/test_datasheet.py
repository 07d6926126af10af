"""Datasheet generator"""

import hashlib
import json
import os
import re
import struct
import zlib
from pathlib import Path

import pytest

import built
from cmlcells import config, datasheet, liberty, table

ROOT = Path(__file__).resolve().parents[1]
CELL = "cml_latch_x1"
DECK = """* run at {name}
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerRES.lib res_{res}
.lib /kit/models/cornerCAP.lib cap_{cap}
.lib /kit/models/cornerHBT.lib hbt_{hbt}
.temp {temp:g}
.param vdd={vdd:g}
.param vbe={vbe:g}
"""


# Planted run

def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def spec_rows():
    merged = config.load(datasheet.CONFIG)
    prefixes = [entry["rows"] for entry in table.load().values() if entry.get("rows")]
    return merged, [row for row in merged["spec"] if any(row["name"].startswith(prefix + "_") for prefix in prefixes)]


def plant_run(folder):
    """A run of the built files with one made-up value for every row, unequal between corners."""
    built.liberty("tt", "ss")
    merged, rows = spec_rows()
    cells = list(table.load())
    files = [ROOT / "build" / "lib" / f"cml_{corner}.lib" for corner in datasheet.CORNERS]
    files += built.abstracts(*cells)
    files += [ROOT / "build" / "gds" / f"{cell}.gds" for cell in cells]
    inputs = {path.relative_to(ROOT).as_posix(): digest(built.require([path])[0]) for path in files}
    figures = {}
    for cell in cells:
        width, height = datasheet.lef_size(ROOT / "build" / "lef" / f"{cell}.lef")
        figures[f"{cell}.area_um2"] = width * height
    items = [{"name": row["name"], "status": "pass", "text": f"1 ({datasheet.limit_text(row)}) at tt; 2 values"}
             for row in rows]
    report = {"verdict": "OPEN", "figures": figures, "inputs": inputs,
              "checks": {"spec": {"status": "pass", "items": items}}}
    (folder / "report.json").write_text(json.dumps(report))
    lines = ["row,where,value,unit,netlist"]
    for number, row in enumerate(rows):
        lines.append(f"{row['name']},tt temp=-40 vdd=2.375,{100 + number}.25,{row.get('unit', '')},layout")
        lines.append(f"{row['name']},tt temp=125 vdd=2.625,{100 + number}.75,{row.get('unit', '')},layout")
        lines.append(f"{row['name']},ss,{200 + number}.5,{row.get('unit', '')},layout")
    (folder / "spec").mkdir()
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    for corner in merged["corner"]:
        deck = folder / "spec" / "planted" / corner["name"] / "run.sp"
        deck.parent.mkdir(parents=True)
        deck.write_text(DECK.format(vbe=corner["params"]["vbe"], **corner))
    return report, rows


def rewrite_report(folder, change):
    path = folder / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


# Page reading

def page_tables(text):
    """Every table of a page as (heading, caption, header, rows)."""
    found, heading, caption, lines = [], "", "", text.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("#"):
            heading, caption = line.lstrip("# "), ""
        elif line.endswith(":") and not line.startswith("|"):
            caption = line[:-1]
        elif line.startswith("|"):
            header = [cell.strip() for cell in line.strip("|").split("|")]
            rows = []
            index += 2
            while index < len(lines) and lines[index].startswith("|"):
                rows.append([cell.strip() for cell in lines[index].strip("|").split("|")])
                index += 1
            found.append((heading, caption, header, rows))
            continue
        index += 1
    return found


def time_factor(library):
    # Liberty time units that these files may use, to ps
    return {"1ns": 1000.0, "1ps": 1.0}[liberty.text(library, "time_unit")]


def capacitance_factor(library):
    return {("1", "ff"): 1.0, ("1", "pf"): 1000.0}[tuple(str(item).lower() for item in
                                                        liberty.text(library, "capacitive_load_unit"))]


def power_factor(library):
    return {"1uW": 1.0, "1nW": 1e-3, "1pW": 1e-6}[liberty.text(library, "leakage_power_unit")]


def compare_timing(text, libraries, cell):
    """Compare every delay, slew, setup and hold of a page with the Liberty files; return the count."""
    compared = 0
    for heading, caption, header, rows in page_tables(text):
        match = re.fullmatch(r"(\w+) from (\w+)", heading)
        constraint = re.fullmatch(r"(Setup|Hold) of (\w+) against the (\w+) edge of (\w+) \(ps\)", heading)
        if match and caption in ("Delay (ps)", "Output slew (ps)"):
            output, related = match.groups()
            names = ("cell_rise", "cell_fall") if caption.startswith("Delay") else ("rise_transition",
                                                                                   "fall_transition")
            for row in rows:
                library = libraries[row[0]]
                pin = liberty.one(liberty.one(library, "cell", cell), "pin", output)
                timing = [group for group in pin.get_groups("timing")
                          if liberty.text(group, "related_pin") == related]
                assert len(timing) == 1, f"{cell} {output} from {related}: {len(timing)} timing groups"
                slews = liberty.index(library, "delay_template", "index_1")
                position = [round(value * time_factor(library), 6) for value in slews].index(float(row[1]))
                expected = []
                for name in names:
                    expected += liberty.values(liberty.one(timing[0], name))[position]
                got = [float(value) for value in row[2:]]
                assert len(got) == len(expected)
                for value, wanted in zip(got, expected):
                    assert value == pytest.approx(wanted * time_factor(library), abs=0.006), (heading, caption, row)
                    compared += 1
        elif constraint:
            check, pin_name, edge, related = constraint.groups()
            for row in rows:
                library = libraries[row[0]]
                pin = liberty.one(liberty.one(library, "cell", cell), "pin", pin_name)
                timing = [group for group in pin.get_groups("timing")
                          if liberty.text(group, "timing_type") == f"{check.lower()}_{edge}"
                          and liberty.text(group, "related_pin") == related]
                assert len(timing) == 1
                clock = liberty.index(library, "constraint_template", "index_1")
                position = [round(value * time_factor(library), 6) for value in clock].index(float(row[2]))
                values = liberty.values(liberty.one(timing[0], f"{row[1]}_constraint"))[position]
                for value, wanted in zip(row[3:], values):
                    assert float(value) == pytest.approx(wanted * time_factor(library), abs=0.006), (heading, row)
                    compared += 1
    return compared


# The page against its sources

def test_page_numbers_against_liberty_and_report(tmp_path):
    print(f"datasheet: every number of the {CELL} page against the Liberty files and the report")
    run = tmp_path / "run"
    run.mkdir()
    report, rows = plant_run(run)
    written = datasheet.write(run, tmp_path / "pages", draw=False, cells=[CELL])
    text = written[0].read_text()
    libraries = {corner: liberty.parse(path.read_text())
                 for corner, path in zip(datasheet.CORNERS, built.liberty(*datasheet.CORNERS))}
    merged, _ = spec_rows()
    corners = {corner["name"]: corner for corner in merged["corner"]}

    # Timing tables
    compared = compare_timing(text, libraries, CELL)
    print(f"datasheet: {compared} delays, slews, setups and holds agree")
    # Four arcs of two tables at two corners, and setup and hold of both edges at two corners
    assert compared == 4 * (2 * 2 * 3 * 6) + 2 * (2 * 2 * 2 * 2)

    tables = page_tables(text)
    named = {(heading, header[0]): rows for heading, _, header, rows in tables}

    # Input levels and capacitance
    for row in named[("Pins", "Input")]:
        pin, level = row[0], row[1]
        for index, corner in enumerate(datasheet.CORNERS):
            vdd, vbe = corners[corner]["vdd"], corners[corner]["params"]["vbe"]
            top = vdd if level == "L0" else vdd - vbe
            assert float(row[2 + 2 * index]) == pytest.approx(top - 0.32, abs=5e-4), row
            assert float(row[3 + 2 * index]) == pytest.approx(top, abs=5e-4), row
            library = libraries[corner]
            wanted = float(liberty.text(liberty.one(liberty.one(library, "cell", CELL), "pin", pin), "capacitance"))
            assert float(row[6 + index]) == pytest.approx(wanted * capacitance_factor(library), abs=0.006), row

    # Performance rows against the planted values
    performance = named[("Performance", "Figure")]
    mine = [row for row in rows if row["name"].startswith("latch_")]
    assert len(performance) == len(mine)
    for line, row in zip(performance, mine):
        number = rows.index(row)
        assert line[2] == f"{100 + number + 0.25:.4g} to {100 + number + 0.75:.4g}", line
        assert float(line[3]) == pytest.approx(200 + number + 0.5), line
        assert line[1] == datasheet.limit_text(row)

    # Power and area
    for line in named[("Power and area", "Corner")]:
        library = libraries[line[0]]
        cell_group = liberty.one(library, "cell", CELL)
        power = float(liberty.text(cell_group, "cell_leakage_power")) * power_factor(library)
        assert float(line[1]) == pytest.approx(power, abs=0.06), line
        assert float(line[2]) == pytest.approx(report["figures"][f"{CELL}.area_um2"], abs=6e-4), line
    assert "verdict OPEN" in text and text.startswith("<!-- Generated by python3 -m cmlcells datasheet")


def test_flipflop_page(tmp_path):
    print("datasheet: the cml_dff_x1 page's function table and every timing number against the Liberty files")
    run = tmp_path / "run"
    run.mkdir()
    plant_run(run)
    written = datasheet.write(run, tmp_path / "pages", draw=False, cells=["cml_dff_x1"])
    text = written[0].read_text()
    libraries = {corner: liberty.parse(path.read_text())
                 for corner, path in zip(datasheet.CORNERS, built.liberty(*datasheet.CORNERS))}

    # Two arcs of two tables at two corners, and setup and hold of both edges at two corners
    compared = compare_timing(text, libraries, "cml_dff_x1")
    print(f"datasheet: {compared} delays, slews, setups and holds agree")
    assert compared == 2 * (2 * 2 * 3 * 6) + 2 * (2 * 2 * 2 * 2)
    named = {(heading, header[0]): (header, rows) for heading, _, header, rows in page_tables(text)}
    header, rows = named[("Function", "CK")]
    print("function table", header, rows)
    assert header == ["CK", "D", "Q", "Q_N"]
    assert rows == [["rising", "0", "0", "1"], ["rising", "1", "1", "0"], ["other", "any", "holds", "holds"]]
    assert "against the rising edge of CK" in text


def test_committed_page_against_built_liberty():
    print(f"datasheet: the timing of doc/datasheets/{CELL}.md against the built Liberty files")
    text = (ROOT / "doc" / "datasheets" / f"{CELL}.md").read_text()
    libraries = {corner: liberty.parse(path.read_text())
                 for corner, path in zip(datasheet.CORNERS, built.liberty(*datasheet.CORNERS))}
    compared = compare_timing(text, libraries, CELL)
    print(f"datasheet: {compared} numbers agree")
    assert compared > 0


# A run that is not the one of the sources

@pytest.mark.parametrize("section", ["verdict", "checks", "figures", "inputs"])
def test_report_with_a_missing_section_fails(tmp_path, section):
    print(f"datasheet: a report without {section} fails")
    plant_run(tmp_path)
    rewrite_report(tmp_path, lambda report: report.pop(section))
    with pytest.raises(datasheet.RunError):
        datasheet.write(tmp_path, tmp_path / "pages", draw=False, cells=[CELL])


def test_report_without_a_row_fails(tmp_path):
    print("datasheet: a report that did not judge one of the page's rows fails")
    plant_run(tmp_path)
    rewrite_report(tmp_path, lambda report: report["checks"]["spec"]["items"].pop())
    with pytest.raises(datasheet.DatasheetError, match="did not judge"):
        datasheet.write(tmp_path, tmp_path / "pages", draw=False, cells=[CELL])


def test_missing_values_fail(tmp_path):
    print("datasheet: a run with no spec values fails")
    plant_run(tmp_path)
    (tmp_path / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.RunError, match="run `signoff run"):
        datasheet.write(tmp_path, tmp_path / "pages", draw=False, cells=[CELL])


def test_changed_input_is_refused(tmp_path):
    print("datasheet: a run whose Liberty digest differs from the file is refused")
    plant_run(tmp_path)
    rewrite_report(tmp_path, lambda report: report["inputs"].update({"build/lib/cml_tt.lib": "0" * 64}))
    with pytest.raises(datasheet.RunError, match="has changed since the run"):
        datasheet.write(tmp_path, tmp_path / "pages", draw=False, cells=[CELL])


def test_unread_liberty_is_refused(tmp_path):
    print("datasheet: a Liberty file that the run did not read is refused")
    plant_run(tmp_path)
    rewrite_report(tmp_path, lambda report: report["inputs"].pop("build/lib/cml_ss.lib"))
    with pytest.raises(datasheet.DatasheetError, match="not among the inputs"):
        datasheet.write(tmp_path, tmp_path / "pages", draw=False, cells=[CELL])


def test_configuration_newer_than_the_run_is_refused(tmp_path):
    print("datasheet: a configuration file changed after the run is refused")
    plant_run(tmp_path)
    newest = max(path.stat().st_mtime for path in datasheet.configuration_files() + [datasheet.TABLE])
    os.utime(tmp_path / "report.json", (newest - 10, newest - 10))
    with pytest.raises(datasheet.DatasheetError, match="has changed since the run"):
        datasheet.write(tmp_path, tmp_path / "pages", draw=False, cells=[CELL])


@pytest.mark.parametrize("pattern, replacement", [(r"^\.param vbe=.*$", ".param vbe=0.7"),
                                                  (r"^\.temp .*$", ".temp 126"), (r"hbt_\w+", "hbt_bcs")])
def test_deck_of_another_corner_is_refused(tmp_path, pattern, replacement):
    print(f"datasheet: a run whose ss deck gives {replacement!r} is refused")
    plant_run(tmp_path)
    deck = tmp_path / "spec" / "planted" / "ss" / "run.sp"
    deck.write_text(re.sub(pattern, replacement, deck.read_text(), flags=re.M))
    with pytest.raises(datasheet.DatasheetError, match="configuration has changed"):
        datasheet.write(tmp_path, tmp_path / "pages", draw=False, cells=[CELL])


def test_deck_without_a_parameter_fails(tmp_path):
    print("datasheet: a deck without vbe fails")
    plant_run(tmp_path)
    deck = tmp_path / "spec" / "planted" / "tt" / "run.sp"
    deck.write_text("\n".join(item for item in deck.read_text().splitlines() if "vbe" not in item) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="gives no vbe"):
        datasheet.write(tmp_path, tmp_path / "pages", draw=False, cells=[CELL])


def test_changed_limit_is_refused(tmp_path):
    print("datasheet: a run that judged a row against another limit is refused")
    _, rows = plant_run(tmp_path)

    def change(report):
        item = report["checks"]["spec"]["items"][0]
        item["text"] = item["text"].replace(datasheet.limit_text(rows[0]), "at most 99")
    rewrite_report(tmp_path, change)
    with pytest.raises(datasheet.DatasheetError, match="against 'at most 99'"):
        datasheet.write(tmp_path, tmp_path / "pages", draw=False, cells=[CELL])


@pytest.mark.parametrize("offset", [0.0011, -0.0011])
def test_areas_that_disagree_fail(tmp_path, offset):
    print(f"datasheet: a report area {offset:+} um2 off the LEF and Liberty fails")
    plant_run(tmp_path)
    rewrite_report(tmp_path, lambda report: report["figures"].update(
        {f"{CELL}.area_um2": report["figures"][f"{CELL}.area_um2"] + offset}))
    with pytest.raises(datasheet.DatasheetError, match="areas disagree"):
        datasheet.write(tmp_path, tmp_path / "pages", draw=False, cells=[CELL])


def test_areas_within_tolerance_pass(tmp_path):
    print("datasheet: a report area 0.0009 um2 off stands")
    plant_run(tmp_path)
    rewrite_report(tmp_path, lambda report: report["figures"].update(
        {f"{CELL}.area_um2": report["figures"][f"{CELL}.area_um2"] + 0.0009}))
    datasheet.write(tmp_path, tmp_path / "pages", draw=False, cells=[CELL])


def test_filler_page(tmp_path):
    print("datasheet: a filler's page gives its size, pins and layout and no timing")
    plant_run(tmp_path)
    text = datasheet.write(tmp_path, tmp_path / "pages", draw=False, cells=["cml_fill_2"])[0].read_text()
    print(text)
    assert "1.92 µm by 37.80 µm" in text and "![Layout of cml_fill_2](cml_fill_2_layout.png)" in text
    assert "## Timing" not in text and "## Waveform" not in text and "| VB | inout |" in text


# Units

LIBERTY = """library (planted) {{
  time_unit : "{time}";
  capacitive_load_unit (1, {capacitance});
  leakage_power_unit : "{power}";
  lu_table_template (delay_template) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
  cell (planted_buf) {{
    area : 10;
    cell_leakage_power : {leakage};
    pin (A) {{ direction : input; capacitance : {pin}; }}
    pin (Y) {{
      direction : output;
      function : "A";
      timing () {{
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {{ values ("{rise}", "{rise}"); }}
        cell_fall (delay_template) {{ values ("{fall}", "{fall}"); }}
        rise_transition (delay_template) {{ values ("{rise}", "{rise}"); }}
        fall_transition (delay_template) {{ values ("{fall}", "{fall}"); }}
      }}
    }}
  }}
}}
"""

UNIT_SETS = {
    "project": dict(time="1ns", capacitance="ff", power="1uW", slews="0.01, 0.04", loads="5, 40",
                    leakage="1719.13", pin="7.61", rise="0.009, 0.012", fall="0.010, 0.014"),
    "kit": dict(time="1ns", capacitance="pf", power="1pW", slews="0.01, 0.04", loads="0.005, 0.04",
                leakage="1719130000", pin="0.00761", rise="0.009, 0.012", fall="0.010, 0.014"),
    "picoseconds": dict(time="1ps", capacitance="ff", power="1nW", slews="10, 40", loads="5, 40",
                        leakage="1719130", pin="7.61", rise="9, 12", fall="10, 14"),
}


def planted_library(tmp_path, name, **changes):
    path = tmp_path / f"{name}.lib"
    path.write_text(LIBERTY.format(**dict(UNIT_SETS[name], **changes)))
    return datasheet.read_library("tt", path)


@pytest.mark.parametrize("name", sorted(UNIT_SETS))
def test_figures_in_either_unit_set(tmp_path, name):
    print(f"datasheet: the {name} units give the same ps, fF and uW")
    library = planted_library(tmp_path, name)
    slews, loads = library.template("delay_template", "input_net_transition", "total_output_net_capacitance")
    assert [value * library.units.time for value in slews] == pytest.approx([10, 40])
    assert [value * library.units.capacitance for value in loads] == pytest.approx([5, 40])
    assert datasheet.pin_figure(library, "planted_buf", "A", "capacitance",
                                library.units.capacitance) == pytest.approx(7.61)
    power = library.number(library.cell("planted_buf"), "cell_leakage_power", library.units.power)
    assert power == pytest.approx(1719.13)
    arcs = datasheet.timing_arcs({"tt": library}, "planted_buf")
    assert arcs[0].tables["tt"]["cell_rise"][0] == pytest.approx([9, 12])
    assert arcs[0].tables["tt"]["fall_transition"][1] == pytest.approx([10, 14])


@pytest.mark.parametrize("attribute, value", [("time", "1 furlong"), ("time", "1xs"), ("capacitance", "1, ff"),
                                              ("power", "1uF"), ("power", "one uW"), ("capacitance", "kohm")])
def test_garbled_unit_fails(tmp_path, attribute, value):
    print(f"datasheet: the {attribute} unit {value!r} is refused")
    with pytest.raises(datasheet.RunError):
        planted_library(tmp_path, "project", **{attribute: value})


def test_missing_capacitance_fails(tmp_path):
    print("datasheet: an input pin without capacitance fails")
    path = tmp_path / "planted.lib"
    path.write_text(LIBERTY.format(**UNIT_SETS["project"]).replace(" capacitance : 7.61;", ""))
    with pytest.raises(datasheet.DatasheetError, match="no capacitance"):
        datasheet.pin_capacitance(datasheet.read_library("tt", path), "planted_buf", "A")


def test_missing_unit_fails(tmp_path):
    print("datasheet: a file without time_unit fails")
    path = tmp_path / "planted.lib"
    path.write_text(LIBERTY.format(**UNIT_SETS["project"]).replace('  time_unit : "1ns";\n', ""))
    with pytest.raises(datasheet.DatasheetError, match="no time_unit"):
        datasheet.read_library("tt", path)


def test_template_with_swapped_variables_fails(tmp_path):
    print("datasheet: a delay template with load first is refused, not read the wrong way round")
    path = tmp_path / "planted.lib"
    text = LIBERTY.format(**UNIT_SETS["project"])
    text = text.replace("variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
                        "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;")
    path.write_text(text)
    library = datasheet.read_library("tt", path)
    with pytest.raises(datasheet.DatasheetError, match="variables"):
        library.template("delay_template", "input_net_transition", "total_output_net_capacitance")


# Text

def test_values_by_row_and_corner(tmp_path):
    print("datasheet: values are grouped by row and corner")
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                  "buf_swing,tt temp=-40 vdd=2.375,320.5,mV,layout\n"
                                                  "buf_swing,tt temp=125 vdd=2.625,330.0,mV,layout\n"
                                                  "buf_swing,ss,301.0,mV,layout\n")
    values = datasheet.read_values(tmp_path)
    assert values["buf_swing"]["tt"] == [320.5, 330.0]
    assert values["buf_swing"]["ss"] == [301.0]


@pytest.mark.parametrize("row", ["buf_swing,tt,abc,mV,layout\n", "buf_swing,ff,1.0,mV,layout\n",
                                 "buf_swing,,1.0,mV,layout\n"])
def test_garbled_values_fail(tmp_path, row):
    print(f"datasheet: {row.strip()!r} is refused")
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + row)
    with pytest.raises(datasheet.RunError):
        datasheet.read_values(tmp_path)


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


# Pictures

def tiny_png(path, padding=0):
    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))
    data = b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0))
    if padding:
        data += chunk(b"zzZz", b"\0" * padding)
    data += chunk(b"IDAT", zlib.compress(b"\0\0")) + chunk(b"IEND", b"")
    Path(path).write_bytes(data)


def test_png_names_its_generator(tmp_path):
    print("datasheet: a labelled PNG carries its generator in a text chunk before its end")
    path = tmp_path / "picture.png"
    tiny_png(path)
    datasheet.label_png(path, {"Software": datasheet.GENERATOR, "Source": "build/gds/cell.gds"})
    assert datasheet.png_text(path) == {"Software": datasheet.GENERATOR, "Source": "build/gds/cell.gds"}
    assert datasheet.png_chunks(path.read_bytes())[-1][0] == b"IEND"


def test_garbled_png_fails(tmp_path):
    print("datasheet: a file that is no PNG, or a cut one, is refused")
    path = tmp_path / "picture.png"
    path.write_bytes(b"GIF89a")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.label_png(path, {"Software": "x"})
    tiny_png(path)
    path.write_bytes(path.read_bytes()[:-12])
    with pytest.raises(datasheet.DatasheetError, match="no end"):
        datasheet.png_text(path)


def test_picture_size_limit(tmp_path):
    print("datasheet: a picture one byte under the limit stands, one at the limit fails")
    path = tmp_path / "picture.png"
    tiny_png(path)
    limit = path.stat().st_size + 1
    datasheet.check_picture_size(path, limit)
    with pytest.raises(datasheet.DatasheetError, match="at or over"):
        datasheet.check_picture_size(path, limit - 1)


def test_wave_names_its_generator(tmp_path):
    print("datasheet: a waveform becomes an SVG with its generator and one line a trace")
    out = tmp_path / "wave.svg"
    datasheet.draw_wave([0.0, 10.0, 20.0], [datasheet.Panel("inputs", "V", [("A", [2.18, 2.5, 2.5])]),
                                            datasheet.Panel("outputs", "V", [("Y", [2.5, 2.18, 2.18]),
                                                                             ("Y_N", [2.18, 2.5, 2.5])])],
                        out, "from planted.txt")
    text = out.read_text()
    assert text.startswith("<!-- Generated by python3 -m cmlcells datasheet; from planted.txt -->")
    assert text.count("<polyline") == 3 and "Y_N" in text


@pytest.mark.parametrize("times, traces", [([0.0], [("A", [1.0])]), ([0.0, 1.0], [("A", [1.0])]),
                                           ([0.0, 1.0], [])])
def test_wave_without_data_fails(tmp_path, times, traces):
    print(f"datasheet: a waveform of {len(times)} times and {len(traces)} traces fails")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.draw_wave(times, [datasheet.Panel("inputs", "V", traces)], tmp_path / "wave.svg", "planted")


@pytest.mark.parametrize("text", ["", "time v(a)\n0 2.18\n", "time v(a)\n0 2.18\n1e-11 x\n",
                                  "v(a) time\n0 1\n1 2\n"])
def test_garbled_waveform_file_fails(tmp_path, text):
    print(f"datasheet: waveform file {text[:20]!r} is refused")
    path = tmp_path / "run4.txt"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_columns(path)


def test_missing_waveform_file_fails(tmp_path):
    print("datasheet: a waveform file that is missing fails")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_columns(tmp_path / "run4.txt")


def test_committed_pictures():
    print("datasheet: every committed picture is under the size limit and names its generator")
    folder = ROOT / "doc" / "datasheets"
    for entry_name, entry in table.load().items():
        layout = folder / f"{entry_name}_layout.png"
        assert layout.is_file(), f"no {layout.name}"
        datasheet.check_picture_size(layout)
        assert datasheet.png_text(layout).get("Software", "").startswith(datasheet.GENERATOR), layout.name
        wave = folder / f"{entry_name}_wave.svg"
        if table.is_filler(entry):
            assert not wave.exists()
            continue
        assert wave.read_text().startswith(f"<!-- Generated by {datasheet.GENERATOR}"), wave.name
        datasheet.check_picture_size(wave)
        page = (folder / f"{entry_name}.md").read_text()
        assert f"({layout.name})" in page and f"({wave.name})" in page
