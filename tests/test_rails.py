"""Rail check tests."""

import functools
import io
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cmlcells import rails  # noqa: E402

CASES = ROOT / "tests" / "cases"
# The cases were placed on the Release 1 abstracts, so they keep their own copies, the site first
SITE = CASES / "rails_lef" / "cml_site.lef"
LEFS = [str(SITE)] + sorted(str(path) for path in (CASES / "rails_lef").glob("*.lef") if path != SITE)
CELLS = CASES / "rails_library.yml"

# Rail of the rule table: Metal1 0.135 ohm/sq over 1.80 um, and a buffer's 0.6 mA over 18.24 um
SHEET = 0.135
BUFFER_DENSITY = 0.6 / 18.24

# Write a DEF into a database as the block flow does
WRITE_DB = """import sys
import odb
database = odb.dbDatabase.create()
for lef in sys.argv[3:]:
    odb.read_lef(database, lef)
odb.read_def(database.getTech(), sys.argv[2])
odb.write_db(database, sys.argv[1])
"""


def tech_lef():
    if "FLOW_HOME" not in os.environ:
        pytest.fail("FLOW_HOME is not set")
    return Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"


def ohm_per_um():
    return SHEET / rails.table.rules()["rails"]["width"]


@functools.lru_cache(maxsize=None)
def read(case, tech=None):
    """Read a case through openroad once for every test that uses it."""
    return rails.read_block(CASES / case, LEFS, tech or tech_lef())


def check(case, **options):
    return rails.check(read(case, options.get("tech")), CELLS)


def run(case):
    """Report a case as the command does; return its exit status and what it printed."""
    out = io.StringIO()
    code = rails.report(check(case), out)
    print(f"{case}: exit {code}, {out.getvalue().strip().splitlines()[-1]}")
    return code, out.getvalue()


def run_command(case, capsys, *extra):
    if "--lef" not in extra:
        extra = ("--lef", *LEFS, *extra)
    arguments = [str(CASES / case), "--cells", str(CELLS), "--tech-lef", str(tech_lef()), *extra]
    code = rails.main(arguments)
    out = capsys.readouterr().out
    print(f"{case}: exit {code}, {out.strip().splitlines()[-1]}")
    return code, out


def segment(result, y, net, start):
    found = [item for item in result.segments if abs(item.y - y) < 1e-6 and item.net == net
             and abs(item.start - start) < 1e-6]
    assert len(found) == 1, f"no single segment at y {y} {net} from {start}"
    return found[0]


# Cases that must pass or fail on a limit

def test_openroad_block_passes():
    code, out = run("rails_block.def")
    assert code == 0
    assert out.strip().splitlines()[-1].startswith("rails: PASS")
    result = check("rails_block.def")
    assert len(result.segments) == 12

    # Buffer from 8.76 um and latch up to 37.56 um on the bottom VEE rail
    expected = BUFFER_DENSITY * (24.0 - 8.76) + 0.6 / 30.72 * (37.56 - 24.0)
    assert segment(result, 37.8, "VEE", 8.76).current == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("case, edge, passes", [
    ("rails_current_over.def", 21.16, False),
    ("rails_current_under.def", 21.08, True),
])
def test_segment_current_limit(case, edge, passes):
    code, out = run(case)
    assert code == (0 if passes else 1)
    assert out.strip().splitlines()[-1].startswith("rails: PASS" if passes else "rails: FAIL")

    # Two rows share the VCC rail at 37.80 um
    expected = 2 * BUFFER_DENSITY * (18.24 - 6.0) + BUFFER_DENSITY * (edge - 18.24)
    found = segment(check(case), 37.8, "VCC", 6.0)
    print(f"segment from 6.00 um to {edge} um: {found.current:.5f} mA, formula {expected:.5f} mA")
    assert found.current == pytest.approx(expected, rel=1e-9)
    assert (found.current > 0.9) != passes
    assert bool(found.problems) != passes


@pytest.mark.parametrize("case, edge, passes", [
    ("rails_drop_over.def", 120.5, False),
    ("rails_drop_under.def", 120.0, True),
])
def test_segment_drop_limit(case, edge, passes):
    code, out = run(case)
    assert code == (0 if passes else 1)

    # One buffer at the far end of a rail fed from one side: its current times the distance to its centre
    expected = ohm_per_um() * 0.6 * (edge - 18.24 / 2)
    found = segment(check(case), 0.0, "VEE", 0.0)
    print(f"end stretch to {edge} um: {found.drop:.4f} mV, formula {expected:.4f} mV")
    assert found.fed == "one"
    assert found.current < 0.9
    assert found.drop == pytest.approx(expected, rel=1e-9)
    assert (found.drop > 5.0) != passes


def test_uniform_load_against_hand_calculation():
    result = check("rails_uniform.def")
    resistance = ohm_per_um()
    latch_density = 0.6 / 30.72

    # Fed at both ends: I*R/8
    both = segment(result, 0.0, "VEE", 2.88)
    length = 28.80 - 2.88
    current = latch_density * length
    by_hand = current * resistance * length / 8
    print(f"fed at both ends: {both.drop:.5f} mV, I*R/8 = {by_hand:.5f} mV")
    assert both.fed == "both"
    assert both.drop == pytest.approx(by_hand, rel=1e-6)

    # Fed at one end: I*R/2
    one = segment(result, 37.8, "VCC", 0.0)
    current = latch_density * 15.36
    by_hand = current * resistance * 15.36 / 2
    print(f"fed at one end: {one.drop:.5f} mV, I*R/2 = {by_hand:.5f} mV")
    assert one.fed == "one"
    assert one.drop == pytest.approx(by_hand, rel=1e-6)


def test_sheet_resistance_read_from_technology(tmp_path):
    # The hand values take Metal1's sheet resistance from the technology LEF as text
    original = tech_lef().read_text()
    metal1 = re.search(r"^LAYER Metal1$.*?^END Metal1$", original, re.S | re.M)
    assert f"RESISTANCE RPERSQ {SHEET} ;" in metal1.group()
    doubled = tmp_path / "tech.lef"
    doubled.write_text(original[:metal1.start()]
                       + metal1.group().replace(f"RPERSQ {SHEET} ;", f"RPERSQ {2 * SHEET:.3f} ;")
                       + original[metal1.end():])
    normal = segment(check("rails_uniform.def"), 0.0, "VEE", 2.88).drop
    scaled = segment(check("rails_uniform.def", tech=doubled), 0.0, "VEE", 2.88).drop
    print(f"drop {normal:.5f} mV at 0.135 ohm/sq, {scaled:.5f} mV at 0.270 ohm/sq")
    assert scaled == pytest.approx(2 * normal, rel=1e-9)


# Feed points

def test_stripe_without_stack_does_not_feed():
    code, out = run("rails_unfed.def")
    assert code == 1
    result = check("rails_unfed.def")

    # The VCC stripe at 21.08 um has no stack, so the segment runs from 6.00 um to 40.00 um
    joined = segment(result, 37.8, "VCC", 6.0)
    assert joined.end == pytest.approx(40.0)
    assert any("over 0.9 mA" in problem for problem in joined.problems)
    assert any("apart" in problem for problem in joined.problems)

    # The VEE stack without a stripe at 50.00 um is no feed point
    assert [item.end for item in result.segments if item.y == 0.0] == pytest.approx([13.0, 30.0, 60.48])

    # The top VEE rail has one stack without TopVia1 and no other
    assert not [item for item in result.segments if item.y == pytest.approx(75.6)]
    assert any("75.600" in problem and "no feed point" in problem for problem in result.problems)


def test_rows_that_disagree_fail():
    code, out = run("rails_rows_disagree.def")
    assert code == 1
    assert "rows disagree about its net" in out


# Worst segment in either order

@pytest.mark.parametrize("order", [1, -1])
def test_worst_segment_in_either_order(order):
    heavy = rails.Segment(0.0, "VEE", 0.0, 10.0, "both", 0.80, 0.10)
    long = rails.Segment(37.8, "VCC", 0.0, 60.0, "one", 0.50, 1.20)
    segments = [heavy, long][::order]
    print("order", [item.net for item in segments])
    assert rails.worst_current(segments) is heavy
    assert rails.worst_drop(segments) is long


# Solution of one segment

@pytest.mark.parametrize("current, length", [(0.9, 30.0), (0.3, 12.5)])
def test_uniform_segment_closed_form(current, length):
    resistance = 0.075
    pieces = [(0.0, length, current / length)]
    total = resistance * length
    both = rails.drop_both_ends(pieces, length, resistance)
    one = rails.drop_one_end(pieces, length, resistance)
    print(f"{current} mA over {length} um: both ends {both:.6f} mV, one end {one:.6f} mV")
    assert both == pytest.approx(current * total / 8, rel=1e-12)
    assert one == pytest.approx(current * total / 2, rel=1e-12)


def point_load_drop(pieces, length, resistance, both, step):
    """Largest drop at the step edges, from the load lumped into point loads at the step centres."""
    steps = round(length / step)
    loads = []
    for index in range(steps):
        centre = (index + 0.5) * step
        density = sum(d for x0, x1, d in pieces if x0 <= centre < x1)
        if density:
            loads.append((centre, density * step))
    worst = 0.0
    for index in range(steps + 1):
        where = index * step
        if both:
            voltage = sum(amount * (where * (length - at) if where <= at else at * (length - where)) / length
                          for at, amount in loads)
        else:
            voltage = sum(amount * min(where, at) for at, amount in loads)
        worst = max(worst, voltage)
    return resistance * worst


@pytest.mark.parametrize("pieces", [
    [(0.0, 6.0, 0.0658), (6.0, 21.0, 0.0329)],
    [(2.0, 9.0, 0.05), (9.0, 14.0, 0.0), (14.0, 26.0, 0.02), (20.0, 26.0, 0.03)],
])
def test_piecewise_load_against_point_loads(pieces):
    # With the load edges on step edges the lumped drop is exact at every step edge, so the only
    # error is sampling the maximum between edges: at most resistance * peak density * step**2 / 8.
    length, resistance, step = 26.0, 0.075, 0.05
    peak = max(sum(d for x0, x1, d in pieces if x0 <= at < x1) for at in (index * step for index in range(520)))
    bound = resistance * peak * step ** 2 / 8 + 1e-12
    mirrored = rails.mirror(pieces, length)
    cases = [
        ("both ends", True, pieces, rails.drop_both_ends(pieces, length, resistance)),
        ("left end", False, pieces, rails.drop_one_end(pieces, length, resistance)),
        ("left end, mirrored load", False, mirrored, rails.drop_one_end(mirrored, length, resistance)),
    ]
    for label, both, used, exact in cases:
        lumped = point_load_drop(used, length, resistance, both, step)
        print(f"fed at {label}: exact {exact:.8f} mV, lumped {lumped:.8f} mV, bound {bound:.2e} mV")
        assert lumped <= exact + 1e-12
        assert exact - lumped <= bound


# Inputs that must fail

@pytest.mark.parametrize("case, words", [
    ("rails_missing.def", "no block"),
    ("rails_garbled.def", "rails_garbled.def at line 17, on token C0MP%%ENTS"),
    ("rails_truncated.def", "Incomplete def file"),
    ("rails_bad_line.def", "rails_bad_line.def at line 20"),
    ("rails_bad_special.def", "rails_bad_special.def at line 41"),
    ("rails_unplaced.def", "component u3 (cml_buf_x1) is not placed"),
    ("rails_no_placement.def", "component u3 (cml_buf_x1) is not placed"),
    ("rails_unknown_cell.def", "unknown library cell referenced (cml_unknown_x1) for instance (u3)"),
    ("rails_no_components.def", "no components"),
])
def test_bad_input_fails(capsys, case, words):
    code, out = run_command(case, capsys)
    last = out.strip().splitlines()[-1]
    assert code == 2
    assert last.startswith("rails: FAIL")
    assert words in last


def test_cell_outside_the_table_fails(tmp_path):
    table = yaml.safe_load(CELLS.read_text())
    del table["cells"]["cml_buf_x1"]
    smaller = tmp_path / "library.yml"
    smaller.write_text(yaml.safe_dump(table))
    with pytest.raises(rails.RailError, match="component u1: cell cml_buf_x1 is not in the cell table"):
        rails.check(read("rails_current_over.def"), smaller)


@pytest.mark.parametrize("damage, words", [
    ("missing", "no LEF"),
    ("truncated", "Lef parser has encountered an error in file"),
])
def test_bad_cell_lef_fails(tmp_path, capsys, damage, words):
    lefs = []
    for name in LEFS:
        copy = tmp_path / Path(name).name
        text = Path(name).read_text()
        if copy.name == "cml_buf_x1.lef":
            if damage == "missing":
                lefs.append(str(copy))
                continue
            text = text[:len(text) // 2]
        copy.write_text(text)
        lefs.append(str(copy))
    code, out = run_command("rails_current_over.def", capsys, "--lef", *lefs)
    assert code == 2
    assert words in out.strip().splitlines()[-1]


def test_missing_technology_fails(tmp_path, capsys):
    code = rails.main([str(CASES / "rails_block.def"), "--lef", *LEFS, "--tech-lef", str(tmp_path / "nokit.lef")])
    out = capsys.readouterr().out
    print(out.strip())
    assert code == 2
    assert "no technology LEF" in out


def test_technology_without_sheet_resistance_fails(tmp_path, capsys):
    stripped = tmp_path / "tech.lef"
    stripped.write_text(tech_lef().read_text().replace("RESISTANCE RPERSQ 0.135 ;", "", 1))
    code = rails.main([str(CASES / "rails_block.def"), "--lef", *LEFS, "--tech-lef", str(stripped)])
    out = capsys.readouterr().out
    print(out.strip())
    assert code == 2
    assert "no RESISTANCE RPERSQ for Metal1" in out


def test_command_line():
    command = [sys.executable, "-m", "cmlcells", "rails", str(CASES / "rails_current_over.def"),
               "--cells", str(CELLS), "--tech-lef", str(tech_lef())]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    last = done.stdout.strip().splitlines()[-1]
    print(f"exit {done.returncode}: {last}")
    assert done.returncode == 1
    assert last.startswith("rails: FAIL, 1 of 10 segments over a limit")


# Database of the block flow

@pytest.fixture(scope="module")
def database(tmp_path_factory):
    folder = tmp_path_factory.mktemp("odb")
    script = folder / "write_db.py"
    script.write_text(WRITE_DB)
    path = folder / "rails_block.odb"
    done = subprocess.run(["openroad", "-python", "-no_splash", "-exit", str(script), str(path),
                           str(CASES / "rails_block.def"), str(tech_lef()), *LEFS],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0 and path.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    return path


def test_database_reads_as_its_def(database):
    from_def = check("rails_block.def")
    from_database = rails.check(rails.read_block(database), CELLS)
    print(from_database.header[0])
    assert len(from_database.segments) == 12
    assert from_database.segments == from_def.segments
    assert from_database.problems == from_def.problems == []


@pytest.mark.parametrize("damage, words", [
    ("missing", "no block"),
    ("truncated", "is invalid"),
    ("garbled", "not an OpenDB Database"),
])
def test_bad_database_fails(tmp_path, capsys, database, damage, words):
    path = tmp_path / "block.odb"
    if damage == "truncated":
        data = database.read_bytes()
        path.write_bytes(data[:len(data) // 2])
    elif damage == "garbled":
        path.write_bytes(b"C0MP%%ENTS ~~~~" * 64)
    code = rails.main([str(path), "--cells", str(CELLS)])
    last = capsys.readouterr().out.strip().splitlines()[-1]
    print(f"{damage}: exit {code}, {last}")
    assert code == 2
    assert last.startswith("rails: FAIL") and words in last
