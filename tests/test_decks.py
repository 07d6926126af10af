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
DECKS = ("bias_track", "symmetry")
GENERATOR = ROOT / "tests" / "cases" / "decks_planted.rb"
BUILT = ROOT / "build" / "gds"
RULES = yaml.safe_load((ROOT / "rules" / "template.yml").read_text())
TRACK = RULES["bias_track"]
GRID = RULES["grid"]

LINE = re.compile(r"^(\w+) (\S+) (PASS|FAIL|ERROR): (.*?)(?: \(([^()]+)\))?$")
BOX = re.compile(r"at \(([-\d.]+),([-\d.]+);([-\d.]+),([-\d.]+)\)")
RESIDUE = re.compile(r"(\w[\w.]*) ([\d.]+) um2 at")

# Fault each deck must name on a case, None where it must pass
CASES = {
    "unchanged": (None, None),
    "track_shifted": (f"track centre {TRACK['center'] + GRID:.3f} um, rule {TRACK['center']:.3f} um", None),
    "track_narrow": (f"track width {TRACK['width'] - GRID:.3f} um, rule {TRACK['width']:.3f} um", None),
    "track_wide": (f"track width {TRACK['width'] + GRID:.3f} um, rule {TRACK['width']:.3f} um", None),
    "off_pitch": (f"is not a whole number of {RULES['site']['width']:.3f} um sites", "residues"),
    "metal3_inside": (f"other {TRACK['layer']} {TRACK['spacing'] - GRID:.3f} um from the track", None),
    "metal3_at_spacing": (None, None),
    "npn_moved_0.100": (None, "residues"),
    "npn_moved_0.005": (None, "residues"),
    "residues_larger_left": (None, "2 residues"),
    "residues_larger_right": (None, "2 residues"),
    "no_boundary": ("no prBoundary", "no prBoundary"),
    "no_track": (f"no {TRACK['net']} track on {TRACK['layer']}", None),
}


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
    """Both decks' lines on every planted case, by deck and case name"""
    source = built.require([BUILT / "cml_buf_x1.gds"])[0]
    folder = tmp_path_factory.mktemp("planted")
    (generated,) = run((GENERATOR, {"input": source, "out": folder}))
    assert generated.returncode == 0, generated.stderr[-2000:]
    paths = [folder / f"{name}.gds" for name in CASES]
    results = {}
    for deck, done in zip(DECKS, run(*deck_jobs(paths))):
        assert done.returncode == 1, f"{deck} must fail on the planted faults"
        lines = parse(done)
        for path in paths:
            assert len(lines.get(str(path), [])) == 1, f"{deck} gave no single line for {path.name}"
            results[deck, path.stem] = lines[str(path)][0]
    return results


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
        match = planted[deck, name]
        print(f"{name}: {match.group(0)}")
        if fault is None:
            assert match.group(3) == "PASS", f"{deck} must pass {name}"
        else:
            assert match.group(3) == "FAIL", f"{deck} must fail {name}"
            assert fault in match.group(4), f"{deck} must name '{fault}' on {name}"


@pytest.mark.parametrize("larger", ["left", "right"])
def test_largest_residue_first(planted, larger):
    match = planted["symmetry", f"residues_larger_{larger}"]
    found = residues(match.group(4))
    print(f"residues, larger on the {larger}: {found}")
    assert [area for _, area, _ in found] == [2.0, 1.0]
    axis = float(re.search(r"axis at x ([\d.]+) um", match.group(4)).group(1))
    x1, _, x2, _ = found[0][2]
    assert (x2 <= axis) if larger == "left" else (x1 >= axis)


def test_device_moves_scale_residue(planted):
    totals = {}
    for step in ("0.100", "0.005"):
        text = planted["symmetry", f"npn_moved_{step}"].group(4)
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
    keys = ("bias_track", "symmetry_layers")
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
