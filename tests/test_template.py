"""Layout template tests"""

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "template_incomplete_pcell.rb"


def run_macro(macro):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = str(Path(environment["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout")
    with tempfile.TemporaryDirectory() as folder:
        environment["TMPDIR"] = folder
        print("running klayout -zz -r", macro.relative_to(ROOT))
        done = subprocess.run(["klayout", "-zz", "-r", str(macro)], env=environment, capture_output=True, text=True, timeout=300)
    lines = [line for line in done.stdout.splitlines() if ": " in line]
    for line in lines:
        print(" ", line)
    assert done.returncode == 0, done.stderr[-2000:]
    return dict(line.split(": ", 1) for line in lines)


def test_pcell_helper_refuses_incomplete_sets():
    results = run_macro(CASE)
    assert results["complete npn13G2"].startswith("(-3.35,-3.33;3.35,3.78)")
    assert results["incomplete rppd"].startswith("raised: PCell rppd came back empty")
    assert results["incomplete via_stack"].startswith("raised: PCell via_stack came back empty")
    assert results["binary rppd"].startswith("raised: PCell rppd came back empty")
    assert results["unknown rppd parameter"].startswith("raised: unknown parameters for rppd")
