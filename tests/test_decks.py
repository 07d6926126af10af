"""Template deck tests"""

import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import yaml

import built

ROOT = Path(__file__).resolve().parents[1]
DECKS = ("bias_track", "supply_rails", "symmetry")
GENERATOR = ROOT / "tests" / "cases" / "decks_planted.rb"
BUILT = ROOT / "build" / "gds"
RULES = yaml.safe_load((ROOT / "rules" / "template.yml").read_text())
TRACK = RULES["bias_track"]
RAIL = RULES["rails"]
GRID = RULES["grid"]
SITE = RULES["site"]["width"]
SITE_HEIGHT = RULES["site"]["height"]

LINE = re.compile(r"^(\w+) (\S+) (PASS|FAIL|ERROR): (.*?)(?: \(([^()]+)\))?$")
BOX = re.compile(r"at \(([-\d.]+),([-\d.]+);([-\d.]+),([-\d.]+)\)")
RESIDUE = re.compile(r"(\w[\w.]*) ([\d.]+) um2 at")

# Fault each deck must name on a case of cml_buf_x1, None where it must pass
CASES = {
    "unchanged": (None, None, None),
    "track_shifted": (f"track centre {TRACK['center'] + GRID:.3f} um, rule {TRACK['center']:.3f} um", None, None),
    "track_narrow": (f"track width {TRACK['width'] - GRID:.3f} um, rule {TRACK['width']:.3f} um", None, None),
    "track_wide": (f"track width {TRACK['width'] + GRID:.3f} um, rule {TRACK['width']:.3f} um", None, None),
    "off_pitch": (
        f"is not a whole number of {SITE:.3f} um sites",
        f"VCC rail open over x {19 * SITE:.3f}..{19 * SITE + GRID:.3f} um",
        "residues",
    ),
    "metal3_inside": (f"other {TRACK['layer']} {TRACK['spacing'] - GRID:.3f} um from the track", None, None),
    "metal3_at_spacing": (None, None, None),
    "npn_moved_0.100": (None, None, "residues"),
    "npn_moved_0.005": (None, None, "residues"),
    "residues_larger_left": (None, None, "2 residues"),
    "residues_larger_right": (None, None, "2 residues"),
    "no_boundary": ("no prBoundary", "no prBoundary", "no prBoundary"),
    "no_track": (f"no {TRACK['net']} track on {TRACK['layer']}", None, None),
}

# Metal1 of the ptap strip, from 0.21 um to 0.81 um, is what is left across a VEE cut.
# The VEE taps of cml_ef_x1 (the filter capacitors' links and the emitter resistors) fill the
# rail's band over these spans from 0.50 um up, so together with the strip they leave
# 0.21..0.90 um across a cut there.
BRIDGE = 0.600
TAP_BRIDGE = 0.690
EF_TAPS = ((1.650, 2.050), (8.775, 9.900), (26.580, 27.705), (34.430, 34.830))
EF_WIDTH = 38 * SITE
WIDTH = RAIL["width"]


def rail_open(net, left, right, left_over):
    return f"{net} rail open over x {left:.3f}..{right:.3f} um, {left_over:.3f} um of {WIDTH:.3f} um left"


def notch_opens(left, right):
    """Opens of a VEE rail narrowed over left..right, between the taps of cml_ef_x1"""
    edges = [left] + [edge for tap in EF_TAPS if left < tap[0] and tap[1] < right for edge in tap] + [right]
    return [rail_open("VEE", low, high, WIDTH - GRID) for low, high in zip(edges[::2], edges[1::2])]


def cut_bridge(x):
    return TAP_BRIDGE if any(low <= x <= high for low, high in EF_TAPS) else BRIDGE


# Every fault the supply rail deck must name on a case of cml_ef_x1, whose ptap strip runs
# from 0.48 um to 36.00 um under the VEE rail. The other two decks must pass them all.
RAIL_CASES = {
    "unchanged": [],
    "vee_cut_site": [rail_open("VEE", 3 * SITE, 4 * SITE, BRIDGE)],
    "vcc_cut_site": [rail_open("VCC", 3 * SITE, 4 * SITE, 0)],
    "vee_cut_grid": [rail_open("VEE", 4 * SITE, 4 * SITE + GRID, BRIDGE)],
    "vee_cut_six_places": [rail_open("VEE", 2 * index * SITE, 2 * index * SITE + GRID, cut_bridge(2 * index * SITE))
                           for index in range(1, 6)] + ["VEE rail open at 1 more place"],
    "vee_cut_refilled": [],
    "vee_cut_first_site": [rail_open("VEE", 0, SITE, 0)],
    "vee_cut_last_site": [rail_open("VEE", EF_WIDTH - SITE, EF_WIDTH, 0)],
    "vee_narrow": [
        f"VEE rail centre {-GRID / 2:.4f} um, rule 0.000 um",
        f"VEE rail width {WIDTH - GRID:.3f} um, rule {WIDTH:.3f} um",
    ],
    "vee_wide": [
        f"VEE rail centre {GRID / 2:.4f} um, rule 0.000 um",
        f"VEE rail width {WIDTH + GRID:.3f} um, rule {WIDTH:.3f} um",
    ],
    "vcc_narrow": [
        f"VCC rail centre {SITE_HEIGHT + GRID / 2:.4f} um, rule {SITE_HEIGHT:.3f} um",
        f"VCC rail width {WIDTH - GRID:.3f} um, rule {WIDTH:.3f} um",
    ],
    "vee_notch_left": notch_opens(0, 15 * SITE),
    "vee_notch_right": notch_opens(EF_WIDTH - 15 * SITE, EF_WIDTH),
    "vee_narrow_most": [
        f"VEE rail centre {-GRID / 2:.4f} um, rule 0.000 um",
        f"VEE rail width {WIDTH - GRID:.3f} um, rule {WIDTH:.3f} um",
    ],
    "vee_too_wide": [f"VEE rail has no top edge within {2 * WIDTH:.3f} um of its centre line at y 0.000 um"],
    "vee_shifted": [f"VEE rail centre {GRID:.3f} um, rule 0.000 um"],
    "vcc_shifted": [f"VCC rail centre {SITE_HEIGHT - GRID:.3f} um, rule {SITE_HEIGHT:.3f} um"],
    "vee_past_edge": [f"VEE rail runs past the cell edge to x 0.000..{EF_WIDTH + GRID:.3f} um"],
    "vee_no_label": ["VEE rail has no VEE label"],
    "vee_also_vcc": ["VEE rail also labelled VCC"],
    "rail_labels_swapped": ["VEE rail labelled VCC, not VEE", "VCC rail labelled VEE, not VCC"],
    "no_vee_rail": ["no VEE rail on Metal1 at y 0.000 um"],
}
SOURCES = {"cml_buf_x1": CASES, "cml_ef_x1": RAIL_CASES}


def klayout(script, **variables):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    command = ["klayout", "-b", "-r", str(script)]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


def run(*jobs):
    """Run (script, variables) jobs two at a time and print each in turn"""
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: klayout(job[0], **job[1]), jobs))
    for (script, variables), done in zip(jobs, results):
        shown = " ".join(f"{name}={value}" for name, value in variables.items())
        print("klayout -b -r", Path(script).relative_to(ROOT), shown)
        for line in (done.stdout + done.stderr).splitlines():
            print(" ", line)
        print("  exit", done.returncode)
    return results


def deck_jobs(paths, **variables):
    return [(ROOT / "decks" / f"{deck}.drc", {"input": " ".join(map(str, paths)), **variables}) for deck in DECKS]


def parse(done):
    lines = {}
    for line in done.stdout.splitlines():
        match = LINE.match(line)
        assert match, f"unexpected output line: {line}"
        lines.setdefault(match.group(5) or match.group(2), []).append(match)
    return lines


def residues(text):
    """Residues of a symmetry line as (layer, area, box)"""
    found = []
    for part in text.split("; "):
        residue = RESIDUE.search(part)
        box = BOX.search(part)
        if residue and box:
            found.append((residue.group(1), float(residue.group(2)), tuple(map(float, box.groups()))))
    return found


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    """Every deck's line on every planted case, by deck, cell and case name"""
    sources = built.require([BUILT / f"{cell}.gds" for cell in SOURCES])
    folder = tmp_path_factory.mktemp("planted")
    jobs = [
        (GENERATOR, {"input": source, "out": folder / cell, "case": ",".join(cases)})
        for source, (cell, cases) in zip(sources, SOURCES.items())
    ]
    for generated in run(*jobs):
        assert generated.returncode == 0, generated.stderr[-2000:]
    paths = {(cell, name): folder / cell / f"{name}.gds" for cell, cases in SOURCES.items() for name in cases}
    results = {}
    for deck, done in zip(DECKS, run(*deck_jobs(paths.values()))):
        assert done.returncode == 1, f"{deck} must fail on the planted faults"
        lines = parse(done)
        for key, path in paths.items():
            assert len(lines.get(str(path), [])) == 1, f"{deck} gave no single line for {path}"
            results[(deck, *key)] = lines[str(path)][0]
    return results


def faults(match):
    """Fault texts of a deck line"""
    if match.group(3) == "PASS":
        return []
    return match.group(4).split(" | ")[0].split("; ")


def built_cells():
    paths = sorted(BUILT.glob("*.gds"))
    return paths or built.require([BUILT / "cml_bias.gds", BUILT / "cml_buf_x1.gds"])


# Built cells

def test_built_cells_pass():
    paths = built_cells()
    for deck, done in zip(DECKS, run(*deck_jobs(paths))):
        lines = parse(done)
        assert set(lines) == set(map(str, paths)), f"{deck} must give a line for every file"
        failed = [match.group(0) for matches in lines.values() for match in matches if match.group(3) != "PASS"]
        assert not failed, f"{deck} fails on built cells: {failed}"
        assert done.returncode == 0


# Planted cases

@pytest.mark.parametrize("name", CASES)
def test_planted_case(planted, name):
    for deck, fault in zip(DECKS, CASES[name]):
        match = planted[deck, "cml_buf_x1", name]
        print(f"{name}: {match.group(0)}")
        if fault is None:
            assert match.group(3) == "PASS", f"{deck} must pass {name}"
        else:
            assert match.group(3) == "FAIL", f"{deck} must fail {name}"
            assert fault in match.group(4), f"{deck} must name '{fault}' on {name}"


@pytest.mark.parametrize("name", RAIL_CASES)
def test_rail_case(planted, name):
    for deck in DECKS:
        match = planted[deck, "cml_ef_x1", name]
        print(f"{name}: {match.group(0)}")
        expected = RAIL_CASES[name] if deck == "supply_rails" else []
        assert faults(match) == expected, f"{deck} must name exactly {expected} on {name}"
        assert match.group(3) == ("FAIL" if expected else "PASS")


@pytest.mark.parametrize("larger", ["left", "right"])
def test_largest_residue_first(planted, larger):
    match = planted["symmetry", "cml_buf_x1", f"residues_larger_{larger}"]
    found = residues(match.group(4))
    print(f"residues, larger on the {larger}: {found}")
    assert [area for _, area, _ in found] == [2.0, 1.0]
    axis = float(re.search(r"axis at x ([\d.]+) um", match.group(4)).group(1))
    x1, _, x2, _ = found[0][2]
    assert (x2 <= axis) if larger == "left" else (x1 >= axis)


def test_device_moves_scale_residue(planted):
    totals = {}
    for step in ("0.100", "0.005"):
        text = planted["symmetry", "cml_buf_x1", f"npn_moved_{step}"].group(4)
        totals[step] = float(re.search(r"([\d.]+) um2 in all", text).group(1))
        layers = {layer for layer, _, _ in residues(text)}
        print(f"device moved by {step} um: {totals[step]} um2 in all, listed on {sorted(layers)}")
        assert layers & {"Activ", "pSD", "EmWind", "TRANS"}
    assert totals["0.100"] > 10 * totals["0.005"] > 0


# Missing and garbled input

def test_unreadable_files_fail(tmp_path):
    source = built.require([BUILT / "cml_buf_x1.gds"])[0]
    missing = tmp_path / "missing.gds"
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("cml_buf_x1 is not written here\n")
    for deck, done in zip(DECKS, run(*deck_jobs([missing, garbled, source]))):
        assert done.returncode == 1, f"{deck} must fail on unreadable files"
        lines = parse(done)
        assert lines[str(missing)][0].group(3) == "ERROR" and "no such file" in lines[str(missing)][0].group(4)
        assert lines[str(garbled)][0].group(3) == "ERROR" and "cannot read" in lines[str(garbled)][0].group(4)
        assert lines[str(source)][0].group(3) == "PASS"


def test_rule_table_without_key_fails(tmp_path):
    source = built.require([BUILT / "cml_buf_x1.gds"])[0]
    keys = ("bias_track", "rails", "symmetry_layers")
    jobs = []
    for deck, key in zip(DECKS, keys):
        path = tmp_path / f"without_{key}.yml"
        path.write_text(yaml.safe_dump({name: value for name, value in RULES.items() if name != key}))
        jobs.append((ROOT / "decks" / f"{deck}.drc", {"input": source, "rules": path}))
    for key, done in zip(keys, run(*jobs)):
        assert done.returncode == 2
        assert not done.stdout.strip(), "no cell may be judged without its rules"
        assert f"has no {key}" in done.stderr


def test_no_input_gives_usage():
    for done in run(*[(ROOT / "decks" / f"{deck}.drc", {}) for deck in DECKS]):
        assert done.returncode == 2
        assert "usage:" in done.stderr


@pytest.mark.parametrize(
    "entry, message",
    [
        ({"layer": "Metal1"}, "has no rails.width"),
        ({"layer": "Metal1", "width": -1.8}, "not a positive length"),
        ({"layer": "Metal1", "width": "wide"}, "not a positive length"),
        ({"layer": "Metal9", "width": 1.8}, "which the template does not know"),
    ],
)
def test_garbled_rail_rules_fail(tmp_path, entry, message):
    source = built.require([BUILT / "cml_ef_x1.gds"])[0]
    path = tmp_path / "rules.yml"
    path.write_text(yaml.safe_dump({**RULES, "rails": entry}))
    (done,) = run((ROOT / "decks" / "supply_rails.drc", {"input": source, "rules": path}))
    assert done.returncode == 2
    assert not done.stdout.strip(), "no cell may be judged on a garbled rails entry"
    assert message in done.stderr
