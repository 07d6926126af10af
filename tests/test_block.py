"""The routed block's netlist as a half-rate serialiser on the cells' Verilog models."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

import built

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "cml_block_tb.v"
LINE = re.compile(r"half (\d+) ck ([01]) y ([01x]) y_n ([01x])$")
PAIRS = 24
MODELS = ["cml_bias", "cml_buf_x1", "cml_ef_x1", "cml_latch_x1", "cml_mux2_x1"]


def words():
    """The two input words of the testbench, bit k being pair k"""
    text = BENCH.read_text()
    found = {}
    for name in ("word0", "word1"):
        bits = re.search(rf"{name} = {PAIRS}'b([01_]+);", text).group(1).replace("_", "")
        found[name] = [int(bit) for bit in reversed(bits)]
    return found["word0"], found["word1"]


def simulate(netlist, folder):
    """Run the testbench on a block netlist and return (ck, y, y_n) for every half period"""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on the PATH")
    image = folder / "block.vvp"
    models = [str(path) for path in built.models(*MODELS)]
    subprocess.run(["iverilog", "-g2005", "-o", str(image), str(BENCH), str(netlist), *models],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    halves = []
    for line in run.stdout.splitlines():
        if not line.startswith("half "):
            continue
        match = LINE.match(line)
        assert match, f"unparsed testbench line: {line}"
        halves.append(match.groups()[1:])
    assert halves, "the testbench printed nothing"
    return halves


def latencies(halves):
    """Every latency, in whole clock periods, at which Y carries D1 of a pair while CK is high and D0 of
    the same pair in the low half that follows"""
    word0, word1 = words()
    found = []
    for latency in range(6):
        stream = []
        for pair in range(PAIRS):
            stream += [("1", str(word1[pair])), ("0", str(word0[pair]))]
        start = next(index for index, half in enumerate(halves) if half[0] == "1")
        start += 2 * latency
        window = halves[start:start + len(stream)]
        if len(window) == len(stream) and all(half[0] == ck and half[1] == bit and half[2] != bit
                                              for half, (ck, bit) in zip(window, stream)):
            found.append(latency)
    return found


def test_block_serialises_both_words(tmp_path):
    print("block: simulating block/cml_block.v on verilog/*.v")
    found = latencies(simulate(ROOT / "block" / "cml_block.v", tmp_path))
    print(f"block: Y matches the interleaved words at a latency of {found} periods")
    assert len(found) == 1


def test_block_with_select_swapped_fails(tmp_path):
    print("block: a copy with the selector's S and S_N swapped must not serialise")
    text = (ROOT / "block" / "cml_block.v").read_text()
    swapped = text.replace(".S(cks), .S_N(cks_n)", ".S(cks_n), .S_N(cks)")
    assert swapped != text
    netlist = tmp_path / "cml_block.v"
    netlist.write_text(swapped)
    assert latencies(simulate(netlist, tmp_path)) == []

