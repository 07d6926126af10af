"""One-way flow through build/"""

import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import built

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VIEWS = ("lef", "netlist", "lib", "verilog")

# A committed view folder at the start of a path word, in make, Tcl and shell
WORD = re.compile(r"(?<![\w./$-])(?:lef|netlist|lib|verilog)/")

# A Python string that starts with one, or one joined to the project's root
STRING = re.compile(r"""["'](?:lef|netlist|lib|verilog)/""")
JOINED = re.compile(r"""\b(?:PROJECT|ROOT|root)\s*/\s*["'](?:lef|netlist|lib|verilog)["']""")

# Make rules that copy the built views over the committed ones
WRITERS = {"views", "libs"}
RULE = re.compile(r"^([^\t#=:][^=:]*?)\s*&?::?(?!=)")

# The rebuilt comparison of the netlist tests, and the fast-corner Liberty, which only make sweep builds,
# outside CI, so that its second method runs on the committed file that sweep's rebuilt check holds
ALLOWED = {("tests/test_netlist.py", 'COMMITTED = ROOT / "netlist"'),
           ("tests/test_fast_lib.py", 'FAST = ROOT / "lib" / "cml_fast_cold.lib"')}


def flow_files():
    """Every file of a step: the Makefile, the drivers, the block scripts, the sign-off files and the tests"""
    files = [ROOT / "Makefile", *sorted((ROOT / "cmlcells").glob("*.py")), *sorted((ROOT / "block").glob("*.tcl")),
             *sorted((ROOT / "block").glob("*.py")), *sorted((ROOT / "scripts").glob("*.sh")),
             *sorted((ROOT / "signoff").glob("*.toml")), *sorted((ROOT / "tests").glob("*.py"))]
    return [path for path in files if path.name != Path(__file__).name]


def toml_reads(text):
    """Keys of a sign-off configuration whose path names a committed view, bar the rebuilt comparison's"""
    found = []

    def walk(value, key):
        if isinstance(value, dict):
            for name, item in value.items():
                if not (key.startswith("rebuilt[") and name == "committed"):
                    walk(item, f"{key}.{name}" if key else name)
        elif isinstance(value, list):
            for index, item in enumerate(value):
                walk(item, f"{key}[{index}]")
        elif isinstance(value, str) and value.split("/", 1)[0] in VIEWS and "/" in value:
            found.append(f"{key} = {value}")

    walk(tomllib.loads(text), "")
    return found


def committed_reads(path):
    """Lines of a file that name a committed view, as 'line N: text' or 'key = path'"""
    path = Path(path)
    text = path.read_text()
    if path.suffix == ".toml":
        return toml_reads(text)
    name = str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name
    makefile = path.name == "Makefile" or path.suffix == ".mk"
    found = []
    targets = set()
    for number, line in enumerate(text.splitlines(), 1):
        # Follow the make rule that a recipe line belongs to
        if makefile and line and not line.startswith("\t"):
            rule = RULE.match(line)
            targets = set(rule.group(1).split()) if rule else set()
        if makefile and line.startswith("\t") and targets and targets <= WRITERS:
            continue
        if line.lstrip().startswith("#") or (name, line.strip()) in ALLOWED:
            continue
        patterns = (STRING, JOINED) if path.suffix == ".py" else (WORD,)
        if any(pattern.search(line) for pattern in patterns):
            found.append(f"line {number}: {line.strip()}")
    return found


def test_every_step_reads_build():
    problems = []
    for path in flow_files():
        reads = committed_reads(path)
        print(f"flow: {path.relative_to(ROOT)}, {len(reads)} reads of a committed view")
        problems += [f"{path.relative_to(ROOT)} {read}" for read in reads]
    assert problems == []


@pytest.mark.parametrize("case, expected", [
    ("flow_stale.mk", [2, 5, 16]),
    ("flow_stale.py", [2, 3, 4]),
    ("flow_stale.tcl", [3, 4]),
])
def test_stale_reads_are_found(case, expected):
    reads = committed_reads(CASES / case)
    print(f"flow: {case}", *reads, sep="\n  ")
    assert [int(read.split(":")[0].split()[1]) for read in reads] == expected


def test_stale_configuration_is_found():
    reads = committed_reads(CASES / "flow_stale.toml")
    print("flow: flow_stale.toml", *reads, sep="\n  ")
    assert reads == ["library.schematic = netlist/{cell}.cdl", "corner[0].lib[0] = lib/cml_tt.lib"]


def test_missing_or_garbled_file_fails(tmp_path):
    print("flow: a missing file and a garbled configuration are refused")
    with pytest.raises(OSError):
        committed_reads(tmp_path / "Makefile")
    garbled = tmp_path / "cml.toml"
    garbled.write_text('[library\nschematic = "netlist/{cell}.cdl"\n')
    with pytest.raises(tomllib.TOMLDecodeError):
        committed_reads(garbled)


def test_rebuilt_compares_every_committed_view():
    pairs = set()
    for name in ("cml.toml", "sweep.toml"):
        config = tomllib.loads((ROOT / "signoff" / name).read_text())
        pairs |= {(item["committed"], item["built"]) for item in config.get("rebuilt", [])}
    print("flow: rebuilt pairs", *sorted(pairs))
    assert pairs == {("lef/*.lef", "build/lef/*.lef"), ("netlist/*.cdl", "build/netlist/*.cdl"),
                     ("lib/cml_tt.lib", "build/lib/cml_tt.lib"), ("lib/cml_ss.lib", "build/lib/cml_ss.lib"),
                     ("lib/cml_fast_cold.lib", "build/lib/cml_fast_cold.lib"), ("verilog/*.v", "build/verilog/*.v")}

    # Every committed file falls under one pair
    committed = {str(path.relative_to(ROOT)) for view in VIEWS for path in (ROOT / view).iterdir()}
    compared = {str(path.relative_to(ROOT)) for pattern, _ in pairs for path in ROOT.glob(pattern)}
    print(f"flow: {len(committed)} committed files, {len(committed - compared)} not compared")
    assert committed - compared == set()


# Make's own graph

def graph(*targets, folder=ROOT, makefile="Makefile"):
    """Every file that make considers for the targets, out of date or not"""
    command = ["make", "-n", "--debug=v", "-f", str(makefile), *targets]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} failed: {done.stderr.strip()}")
    files = set(re.findall(r"Considering target file '([^']+)'", done.stdout))
    if not files:
        raise RuntimeError(f"{' '.join(command)} printed no target that it considered")
    return files


def committed_views(files):
    return sorted(name for name in files if name.split("/")[0] in VIEWS and "/" in name)


def test_make_reads_no_committed_view():
    files = graph("test", "sweep")
    print(f"flow: make test and make sweep consider {len(files)} files")
    assert len(files) > 50
    assert committed_views(files) == []


@pytest.mark.parametrize("target, view", [
    ("build/extracted/cml_buf_x1.spice", "build/netlist/cml_buf_x1.cdl"),
    ("build/lib/cml_tt.lib", "build/lef/cml_buf_x1.lef"),
    ("build/block/cml_block.gds", "build/lef/cml_site.lef"),
    ("build/block/cml_block.gds", "build/lef/cml_mux2_x1.lef"),
    ("currents", "build/netlist/cml_ef_x1.cdl"),
])
def test_make_follows_the_built_view(target, view):
    print(f"flow: {target} is remade after {view}")
    assert view in graph(target)


def test_stale_rule_is_found(tmp_path):
    for name in ("build/gds/cml_buf_x1.gds", "netlist/cml_buf_x1.cdl"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("")
    files = graph("build/extracted/cml_buf_x1.spice", folder=tmp_path, makefile=CASES / "flow_stale.mk")
    print("flow: flow_stale.mk considers", *sorted(files))
    assert committed_views(files) == ["netlist/cml_buf_x1.cdl"]


def test_unknown_target_fails():
    print("flow: a target that make cannot make is refused")
    with pytest.raises(RuntimeError, match="failed"):
        graph("build/lef/nocell.lef")


# Characterisation on a copy whose built abstract differs from the committed one

def test_characterised_area_follows_the_built_abstract(tmp_path):
    # Copy what the cell list reads
    shutil.copytree(ROOT / "cmlcells", tmp_path / "cmlcells", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    for name in ("cells/library.yml", "rules/template.yml"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    shutil.copytree(ROOT / "lef", tmp_path / "lef")
    folder = tmp_path / "build" / "lef"
    folder.mkdir(parents=True)
    for path in built.abstracts("cml_bias", "cml_buf_x1", "cml_ef_x1", "cml_latch_x1", "cml_mux2_x1", "cml_dff_x1"):
        shutil.copy(path, folder)

    # Widen the built buffer by two sites
    path = folder / "cml_buf_x1.lef"
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", path.read_text())
    width, height = float(size.group(1)), float(size.group(2))
    path.write_text(path.read_text().replace(size.group(0), f"SIZE {width + 1.92:.3f} BY {height:.3f} ;"))
    print(f"flow: cml_buf_x1 built {width + 1.92:.3f} um wide, committed {width:.3f} um")

    # Read the areas in the copy
    script = "from cmlcells import characterize\nfor cell in characterize.read_cells():\n    print(cell.name, cell.area)"
    done = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    areas = {name: float(area) for name, area in (line.split() for line in done.stdout.splitlines())}
    print("flow: areas", areas)
    assert areas["cml_buf_x1"] == pytest.approx(round((width + 1.92) * height, 4), abs=1e-4)
    assert areas["cml_buf_x1"] != pytest.approx(round(width * height, 4), abs=1e-4)
