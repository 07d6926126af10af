"""Bias mirror tests"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cmlcells import mirror, table  # noqa: E402
from cmlcells.spice import value  # noqa: E402
import built  # noqa: E402

# Design values from the schematics, runs on the extracted layouts
SCHEMATICS = [ROOT / "build" / "netlist" / "cml_bias.cdl", ROOT / "build" / "netlist" / "cml_buf_x1.cdl"]


def netlist_text(paths):
    return "\n".join(path.read_text() for path in built.require(paths))


BENCHES = ROOT / "benches"
IREF = 100e-6


def hand_solution(celsius):
    netlist = netlist_text(SCHEMATICS)
    re_ref = mirror.rppd_resistance(mirror.instance(netlist, "cml_bias", "XRE"))
    re_tail = mirror.rppd_resistance(mirror.instance(netlist, "cml_buf_x1", "XRE"))
    nx_ref = value(mirror.instance(netlist, "cml_bias", "XQR").parameters["nx"])
    nx_tail = value(mirror.instance(netlist, "cml_buf_x1", "XQT").parameters["nx"])
    return mirror.tail_current(re_tail, re_ref, IREF, nx_ref, nx_tail, celsius)


def run_deck(deck, folder, hbt="hbt_typ", res="res_typ", celsius=27, supply=2.5):
    """Wrap a bench deck with models, temperature, supply and cells, and run it in ngspice."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"

    # build the wrapper beside the kit's start-up file
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    title, body = (BENCHES / deck).read_text().split("\n", 1)
    header = [f".lib cornerHBT.lib {hbt}", f".lib cornerRES.lib {res}", ".lib cornerMOSlv.lib mos_tt",
              f".temp {celsius}", f".param vdd={supply}"]
    (folder / "run.sp").write_text("\n".join([title, *header, netlist_text(built.extracted("cml_bias", "cml_buf_x1")), body.replace("{vdd}", str(supply))]))

    # run in batch on one thread
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    environment |= {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    print(f"running {deck} at {hbt}, {res}, {celsius} C, {supply} V in {folder}")
    done = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    assert done.returncode == 0 and not errors, f"ngspice failed on {deck}: {errors[:3]}, see {folder / 'run.log'}"

    # collect the printed figures
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", done.stdout)}
    print(f"{deck} printed {figures}")
    return figures


def test_solver_paper_case():
    # With equal Nx and RE,ref = 6 RE,tail, I = 4 IREF holds when 2 RE,tail IREF = VT ln 4.
    # At 300 K that is 25.852 mV * 1.3863 / 200 uA = 179.19 ohm.
    current = mirror.tail_current(179.19, 6 * 179.19, IREF, 1, 1, 300 - 273.15)
    print(f"paper case: solver {current * 1e3:.5f} mA, paper 0.40000 mA")
    assert current == pytest.approx(0.4e-3, rel=1e-4)


def test_solver_on_cell_resistors():
    netlist = netlist_text(SCHEMATICS)
    re_ref = mirror.rppd_resistance(mirror.instance(netlist, "cml_bias", "XRE"))
    re_tail = mirror.rppd_resistance(mirror.instance(netlist, "cml_buf_x1", "XRE"))
    current = hand_solution(27)
    tail = table.load()["cml_buf_x1"]["tail_ma"] * 1e-3
    print(f"mirror equation on the schematic values: RE,ref {re_ref:.1f} ohm, RE,tail {re_tail:.1f} ohm, "
          f"I {current * 1e3:.4f} mA against tail_ma {tail * 1e3:g} mA of the cell table")
    assert re_ref == pytest.approx(1492, rel=1e-3)
    assert current == pytest.approx(tail, rel=5e-3)


@pytest.mark.parametrize("swapped", [
    dict(re_tail=249.4, re_ref=1492, nx_ref=6, nx_tail=1),
    dict(re_tail=1492, re_ref=249.4, nx_ref=6, nx_tail=1),
])
def test_swapped_ratio_differs(swapped):
    straight = mirror.tail_current(249.4, 1492, IREF, 1, 6)
    exchanged = mirror.tail_current(iref=IREF, **swapped)
    print(f"straight {straight * 1e3:.4f} mA, swapped {swapped}: {exchanged * 1e3:.4f} mA")
    assert abs(exchanged / straight - 1) > 0.1


@pytest.mark.parametrize("line", [
    "XRE ER VEE VEE rppd w=0.5e-6 l=",
    "XRE ER VEE VEE rppd w=0.5e-6 l=2.6x-6 b=0",
    "XRE ER VEE VEE rppd l=2.6e-6 b=0",
    "XRE ER VEE rppd w=0.5e-6 l=2.6e-6 b=0",
    "XRE ER VEE VEE rhigh w=0.5e-6 l=2.6e-6 b=0",
    "XRE ER VEE VEE rppd w=0.5e-6 l=2.6e-6 b=0.5",
    "XRE ER VEE VEE rppd w==0.5e-6 l=2.6e-6",
    "RRE ER VEE 1492",
    "",
])
def test_garbled_line_raises(line):
    print(f"garbled: {line!r}")
    with pytest.raises(ValueError):
        mirror.rppd_resistance(line)


def test_tail_deck_matches_hand(tmp_path):
    figures = run_deck("bias_tail.sp", tmp_path)
    hand = hand_solution(27) * 1e3
    print(f"tail_ma: deck {figures.get('tail_ma')} mA, hand {hand:.4f} mA")
    assert figures["tail_ma"] == pytest.approx(hand, rel=0.05)
    assert math.isfinite(figures["line_pct"])
    assert figures["line_abs_pct"] == pytest.approx(abs(figures["line_pct"]))


def test_droop_deck_prints_figures(tmp_path):
    figures = run_deck("bias_droop.sp", tmp_path)
    print(f"vb_mv {figures.get('vb_mv')}, droop_mv {figures.get('droop_mv')}")
    assert 0 < figures["vb_mv"] < 2500
    assert math.isfinite(figures["droop_mv"])
