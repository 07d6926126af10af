"""Output pair balance check tests."""

import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cmlcells import balance, table  # noqa: E402
import built  # noqa: E402

CASES = ROOT / "tests" / "cases"
LIBRARY = CASES / "balance_library.yml"


def run(capsys, folder, *cells, library=LIBRARY):
    """Run the command on a folder of netlists; return its exit status and what it printed."""
    arguments = [*cells, "--dir", str(folder)] + (["--table", str(library)] if library else [])
    print("running balance", " ".join(arguments))
    status = balance.main(arguments)
    out = capsys.readouterr().out
    print(out, end="")
    print("exit", status)
    return status, out


def case(capsys, tmp_path, name, cell="bbuf"):
    """Check one case file as the netlist of its cell."""
    shutil.copy(CASES / f"balance_{name}.spice", tmp_path / f"{cell}.spice")
    return run(capsys, tmp_path, cell)


def cell_line(out, cell):
    lines = [line for line in out.splitlines() if re.match(rf"(PASS|FAIL)\s+{cell}\b", line)]
    assert len(lines) == 1, f"no single line for {cell}"
    return lines[0]


# Tolerance, coupling by coupling

@pytest.mark.parametrize("name, passes", [
    ("buffer", True),
    ("coupling_over_y", False),
    ("coupling_under_y", True),
    ("coupling_over_y_n", False),
    ("coupling_under_y_n", True),
])
def test_coupling_limit(capsys, tmp_path, name, passes):
    status, out = case(capsys, tmp_path, name)
    assert status == (0 if passes else 1)
    assert cell_line(out, "bbuf").startswith("PASS" if passes else "FAIL")
    if not passes:
        assert "t against t:" in out
        assert "total against total" not in out


# Tolerance, output totals

@pytest.mark.parametrize("name, passes", [
    ("total_over_y", False),
    ("total_under_y", True),
    ("total_over_y_n", False),
    ("total_under_y_n", True),
])
def test_total_limit(capsys, tmp_path, name, passes):
    status, out = case(capsys, tmp_path, name)
    assert status == (0 if passes else 1)
    if not passes:
        failures = [line.strip() for line in out.splitlines() if "apart" in line and "against" in line
                    and not line.startswith(("PASS", "FAIL"))]
        assert failures == [failures[0]] and failures[0].startswith("total against total: ")
        assert "50.5 aF apart" in failures[0]


def test_totals_match_a_hand_sum(capsys, tmp_path):
    # Y: A_N 17.17 + VEE 700 + Y_N 30 + t 180 + resistor body 37 = 964.17 aF, Y_N alike
    status, out = case(capsys, tmp_path, "buffer")
    assert status == 0
    assert "total 964.2 against 964.2 aF" in cell_line(out, "bbuf")
    netlist = balance.read_netlist(CASES / "balance_buffer.spice", "bbuf")
    assert netlist.total("y") == pytest.approx(964.17e-18, rel=1e-9)
    assert netlist.total("y_n") == pytest.approx(964.17e-18, rel=1e-9)


@pytest.mark.parametrize("name, worst", [("worst_t", "worst t against t"), ("worst_vee", "worst VEE against VEE")])
def test_worst_difference_is_named(capsys, tmp_path, name, worst):
    status, out = case(capsys, tmp_path, name)
    assert status == 0
    assert f"{worst} " in cell_line(out, "bbuf")
    assert "(40.0 aF apart)" in cell_line(out, "bbuf")


# Pairing of internal nets

def test_floating_pool(capsys, tmp_path):
    status, out = case(capsys, tmp_path, "floating_over")
    assert status == 1
    assert "floating nets against floating nets: 37.0 against 88.0 aF" in out


def test_internal_pair_found_through_devices(capsys, tmp_path):
    status, out = case(capsys, tmp_path, "follower", "bfollow")
    assert status == 0
    netlist = balance.read_netlist(CASES / "balance_follower.spice", "bfollow")
    mapping, kept = balance.pairing(netlist, ("y", "y_n"), [("a", "a_n")])
    assert (mapping["na"], mapping["zb"], kept) == ("zb", "na", [])


def test_internal_pair_crossed_fails(capsys, tmp_path):
    status, out = case(capsys, tmp_path, "follower_crossed", "bfollow")
    assert status == 1
    assert "na against zb: 100.0 against 0.0 aF" in out
    assert "zb against na: 0.0 against 100.0 aF" in out


def test_shared_diffusion_area_is_left_out(capsys, tmp_path):
    status, out = case(capsys, tmp_path, "follower_filters", "bfollow")
    assert status == 0
    netlist = balance.read_netlist(CASES / "balance_follower_filters.spice", "bfollow")
    mapping, kept = balance.pairing(netlist, ("y", "y_n"), [("a", "a_n")])
    assert (mapping["bs1"], mapping["bs2"]) == ("bs2", "bs1")


def test_unequal_finger_breaks_the_symmetry(capsys, tmp_path):
    status, out = case(capsys, tmp_path, "follower_filters_unequal", "bfollow")
    assert status == 1
    assert "no symmetry of the netlist swaps Y and Y_N" in out


def test_parallel_fingers_are_counted(capsys, tmp_path):
    text = (CASES / "balance_follower_filters.spice").read_text()
    extra = "X14 VEE bs2 VEE VEE sg13_lv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=0.6u pre_layout=0\n"
    (tmp_path / "bfollow.spice").write_text(text.replace(".ends bfollow", extra + ".ends bfollow"))
    print("balance: a third capacitor finger on bs2 only")
    status, out = run(capsys, tmp_path, "bfollow")
    assert status == 1
    assert "no symmetry of the netlist swaps Y and Y_N" in out


def test_no_symmetry_fails(capsys, tmp_path):
    status, out = case(capsys, tmp_path, "unmatched", "bfollow")
    assert status == 1
    assert "no symmetry of the netlist swaps Y and Y_N" in out


# Kept clock pair

def test_latch_keeps_its_clock(capsys, tmp_path):
    status, out = case(capsys, tmp_path, "latch", "blatch")
    assert status == 0
    assert "keeps CK/CK_N" in cell_line(out, "blatch")


@pytest.mark.parametrize("name, failure", [
    ("latch_clock_crossed", "CK against CK: 60.0 against 0.0 aF"),
    ("latch_clock_shared", "CK against CK_N: 60.0 against 0.0 aF"),
])
def test_kept_pair_compared_both_ways(capsys, tmp_path, name, failure):
    status, out = case(capsys, tmp_path, name, "blatch")
    assert status == 1
    assert failure in out


# Inputs that cannot be judged

@pytest.mark.parametrize("name, message", [
    ("garbled", "cannot read a value from '1.8e-1x6'"),
    ("truncated", "a capacitor needs two nets and a value"),
    ("wire_resistance", "only floating-net ties are read"),
    ("no_caps", "no capacitance on Y or Y_N"),
])
def test_unreadable_netlist_fails(capsys, tmp_path, name, message):
    status, out = case(capsys, tmp_path, name)
    assert status == 1
    assert message in out
    assert out.splitlines()[-1].startswith("balance: FAIL")


def test_missing_netlist_fails(capsys, tmp_path):
    status, out = run(capsys, tmp_path, "bbuf")
    assert status == 1
    assert "cannot read" in cell_line(out, "bbuf")


def test_unknown_cell_fails(capsys, tmp_path):
    status, out = run(capsys, tmp_path, "bnone")
    assert status == 1
    assert "not in the cell table" in out


def test_output_paired_with_input_fails(capsys, tmp_path):
    shutil.copy(CASES / "balance_buffer.spice", tmp_path / "bmixed.spice")
    status, out = run(capsys, tmp_path, "bmixed")
    assert status == 1
    assert "pairs an output with an input" in out


# Extracted cells

def test_extracted_cells_pass(capsys):
    cells = [name for name, entry in table.load().items() if entry.get("pairs")]
    built.extracted(*cells)
    status, out = run(capsys, ROOT / "build" / "extracted", library=None)
    assert status == 0
    for cell in cells:
        assert cell_line(out, cell).startswith("PASS")


def test_extracted_latch_total_matches_its_lines():
    path, = built.extracted("cml_latch_x1")

    # Add up every capacitor line on Q and Q_N by a plain reading of the file
    sums = {"Q": 0.0, "Q_N": 0.0}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("C"):
            for net in sums:
                if net in fields[1:3]:
                    sums[net] += float(fields[3])
    print(f"latch by plain reading: Q {sums['Q'] * 1e18:.1f} aF, Q_N {sums['Q_N'] * 1e18:.1f} aF")
    netlist = balance.read_netlist(path, "cml_latch_x1")
    assert netlist.total("q") == pytest.approx(sums["Q"], rel=1e-9)
    assert netlist.total("q_n") == pytest.approx(sums["Q_N"], rel=1e-9)
    assert sums["Q"] > 1e-15 and sums["Q_N"] > 1e-15
