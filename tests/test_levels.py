"""Signal level check tests."""

import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cmlcells import levels  # noqa: E402

CASES = ROOT / "tests" / "cases"
BENCHES = sorted((ROOT / "benches").glob("*.sp"))

HEADER = "module planted (a, a_n, ck, ck_n, vb, q, q_n, VCC, VEE);\n" \
         "  input a, a_n, ck, ck_n, vb;\n  output q, q_n;\n  inout VCC, VEE;\n"


def run(capsys, *paths, table=None):
    """Run the command on the paths; return its exit status and what it printed."""
    arguments = [str(path) for path in paths] + (["--table", str(table)] if table else [])
    print("running levels", " ".join(arguments))
    status = levels.main(arguments)
    captured = capsys.readouterr()
    print(captured.out + captured.err, end="")
    print("exit", status)
    return status, captured.out + captured.err


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def deck(*lines):
    return "* planted deck\nVCC vcc 0 2.5\nVB vb 0 0.9\n" + "\n".join(lines) + "\n.end\n"


# Planted netlists

@pytest.mark.parametrize("name", ["levels_clean.v", "levels_clean.sp"])
def test_clean_netlist_passes(capsys, name):
    status, text = run(capsys, CASES / name)
    assert status == 0
    assert "FAIL" not in text and "ERROR" not in text
    assert text.splitlines()[-1].startswith("levels: pass")


@pytest.mark.parametrize("name, faults", [
    ("levels_l0_on_l1.v", ["net q: L0 driver ulatch.Q drives L1 input umux.S",
                           "net q_n: L0 driver ulatch.Q_N drives L1 input umux.S_N"]),
    ("levels_l1_on_l0.v", ["net f: L1 driver ufollow.Y drives L0 input ulatch.D",
                           "net f_n: L1 driver ufollow.Y_N drives L0 input ulatch.D_N"]),
    ("levels_l0_on_l1.sp", ["net q: L0 driver XLATCH.Q drives L1 input XMUX.S"]),
    ("levels_l1_on_l0.sp", ["net f: L1 driver XFOLLOW.Y drives L0 input XLATCH.D"]),
])
def test_level_mismatch_fails(capsys, name, faults):
    status, text = run(capsys, CASES / name)
    assert status == 1
    for fault in faults:
        assert fault in text
    assert text.splitlines()[-1].startswith("levels: FAIL")


@pytest.mark.parametrize("name", ["levels_both_l0_first.v", "levels_both_l1_first.v",
                                  "levels_both_l0_first.sp", "levels_both_l1_first.sp"])
def test_both_faults_reported_in_either_order(capsys, name):
    status, text = run(capsys, CASES / name)
    assert status == 1
    assert "L0 driver" in text and "drives L1 input" in text
    assert "L1 driver" in text and "drives L0 input" in text
    assert "4 level faults" in text


def test_two_drivers_fail(capsys):
    status, text = run(capsys, CASES / "levels_two_drivers.v")
    assert status == 1
    assert "net x: 2 drivers: ufirst.Y L0, usecond.Y L0" in text
    assert "net x_n: 2 drivers: ufirst.Y_N L0, usecond.Y_N L0" in text


def test_unknown_cell_in_verilog_fails(capsys):
    status, text = run(capsys, CASES / "levels_unknown_cell.v")
    assert status == 2
    assert "levels_unknown_cell.v:10: cml_inv_x1 uinv: cml_inv_x1 is not a library cell" in text


def test_unknown_pin_fails(capsys):
    status, text = run(capsys, CASES / "levels_unknown_pin.v")
    assert status == 2
    assert "ulatch: cml_latch_x1 has no pin CLK" in text


# Missing and garbled inputs

def test_missing_file_fails(capsys):
    status, text = run(capsys, CASES / "levels_clean.v", CASES / "levels_not_there.v")
    assert status == 2
    assert "levels_not_there.v: no such file" in text
    assert text.splitlines()[-1].startswith("levels: FAIL")


@pytest.mark.parametrize("name, message", [
    ("levels_truncated.v", "syntax error, unexpected end of file"),
    ("levels_truncated.sp", "the deck has no .end line"),
])
def test_truncated_file_fails(capsys, name, message):
    status, text = run(capsys, CASES / name)
    assert status == 2
    assert message in text


@pytest.mark.parametrize("name, text", [
    ("empty.v", ""), ("blank.sp", "\n  \n"), ("comments.sp", "* nothing but a comment\n"),
    ("comments.v", "// nothing but a comment\n"), ("kind.cdl", "* CDL\n"),
])
def test_empty_or_unknown_file_fails(capsys, tmp_path, name, text):
    status, printed = run(capsys, write(tmp_path, name, text))
    assert status == 2
    assert "ERROR" in printed


def test_missing_yosys_fails(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, text = run(capsys, CASES / "levels_clean.v")
    assert status == 2
    assert "yosys is not on the PATH" in text


def test_unreadable_file_fails(capsys, tmp_path):
    path = tmp_path / "binary.sp"
    path.write_bytes(b"* deck\n\xff\xfe\x00\n.end\n")
    status, text = run(capsys, path)
    assert status == 2
    assert "cannot read" in text


# Nets without a level driver

def test_source_driven_nets_are_printed(capsys):
    _, text = run(capsys, CASES / "levels_l1_on_l0.sp")
    assert "ok    a: driven from outside; XFOLLOW.A L0" in text
    assert "ok    ck: driven from outside; XLATCH.CK L1" in text


def test_undriven_load_fails(capsys, tmp_path):
    path = write(tmp_path, "undriven.v", HEADER + "  wire d, d_n;\n"
                 "  cml_latch_x1 u (.D(d), .D_N(d_n), .CK(ck), .CK_N(ck_n), .Q(q), .Q_N(q_n), .VB(vb));\n"
                 "endmodule\n")
    status, text = run(capsys, path)
    assert status == 1
    assert "net d: no driver" in text


def test_capacitor_does_not_drive(capsys, tmp_path):
    path = write(tmp_path, "capacitor.sp", deck(
        "VA vcc a 0", "VA_N vcc a_n 0.32", "CK ck 0 10f", "CK_N ck_n 0 10f",
        "XL a a_n ck ck_n q q_n vb vcc 0 cml_latch_x1"))
    status, text = run(capsys, path)
    assert status == 1
    assert "net ck: no driver" in text and "net ck_n: no driver" in text


def test_input_port_driven_by_a_cell_fails(capsys, tmp_path):
    path = write(tmp_path, "contention.v", HEADER +
                 "  cml_buf_x1 u (.A(q), .A_N(q_n), .Y(a), .Y_N(a_n), .VB(vb));\n"
                 "  cml_latch_x1 l (.D(a), .D_N(a_n), .CK(ck), .CK_N(ck_n), .Q(q), .Q_N(q_n), .VB(vb));\n"
                 "endmodule\n")
    status, text = run(capsys, path)
    assert status == 1
    assert "net a: input port also driven by u.Y L0" in text


# Cell table

def table_with_filler(folder):
    data = yaml.safe_load((ROOT / "cells" / "library.yml").read_text())
    data["cells"]["cml_fill_test"] = {"ports": ["VB", "VCC", "VEE"],
                                      "pins": {"VB": {"direction": "inout", "level": "bias"}}}
    return write(folder, "library.yml", yaml.safe_dump(data))


def test_filler_is_not_judged(capsys, tmp_path):
    table = table_with_filler(tmp_path)
    path = write(tmp_path, "fill.v", HEADER +
                 "  cml_fill_test f1 (.VB(vb), .VCC(VCC), .VEE(VEE));\n"
                 "  cml_latch_x1 l (.D(a), .D_N(a_n), .CK(ck), .CK_N(ck_n), .Q(q), .Q_N(q_n), .VB(vb));\n"
                 "  cml_fill_test f2 (.VB(vb), .VCC(VCC), .VEE(VEE));\n"
                 "endmodule\n")
    status, text = run(capsys, path, table=table)
    assert status == 0
    assert " vb:" not in text
    assert "ok    ck: driven from outside; l.CK L1" in text


def test_nothing_judged_fails(capsys, tmp_path):
    table = table_with_filler(tmp_path)
    path = write(tmp_path, "fill_only.v", HEADER +
                 "  cml_fill_test f1 (.VB(vb), .VCC(VCC), .VEE(VEE));\nendmodule\n")
    status, text = run(capsys, path, table=table)
    assert status == 2
    assert "nothing was judged" in text


@pytest.mark.parametrize("change, message", [
    ({"level": "l1"}, "has level 'l1'"),
    ({"level": None}, "has level None"),
    ({"direction": "inout"}, "has direction 'inout'"),
])
def test_table_pin_the_check_cannot_place_fails(tmp_path, change, message):
    data = yaml.safe_load((ROOT / "cells" / "library.yml").read_text())
    data["cells"]["cml_latch_x1"]["pins"]["CK"].update(change)
    path = write(tmp_path, "library.yml", yaml.safe_dump(data))
    with pytest.raises(levels.LevelError, match=message):
        levels.read_cells(path)
    print("refused", change)


def test_table_port_without_pin_fails(tmp_path):
    data = yaml.safe_load((ROOT / "cells" / "library.yml").read_text())
    del data["cells"]["cml_buf_x1"]["pins"]["A_N"]
    path = write(tmp_path, "library.yml", yaml.safe_dump(data))
    with pytest.raises(levels.LevelError, match="port A_N is neither a supply nor in its pins"):
        levels.read_cells(path)


def test_missing_table_fails(capsys, tmp_path):
    status, text = run(capsys, CASES / "levels_clean.v", table=tmp_path / "none.yml")
    assert status == 2
    assert "cannot read the cell table" in text


# SPICE reading

@pytest.mark.parametrize("lines, message", [
    (["XB a a_n y y_n vb vcc cml_buf_x1"], "cml_buf_x1 takes 7 nodes"),
    (["XB a a_n y y_n cml_buf_x1 vb vcc 0"], "cell cml_buf_x1 is not the last name"),
    (["XB a a_n y y_n vb vcc 0 cml_buf_x1 m=2 extra"], "node after a parameter"),
    (["XB a a_n y y_n vb vcc 0 cml_buf_x1 m = 2"], "parameters must be written key=value"),
    ([".if (1)"], ".if is not understood"),
    (["YLINE a 0 model"], "element YLINE is not understood"),
    (["QN c b"], "element QN has 3 fields, at least 5 are due"),
    ([".control", "op"], ".control has no .endc"),
    ([".endc"], ".endc without .control"),
    ([".subckt inner a", "RA a 0 1k"], ".subckt inner has no .ends"),
    ([".ends"], ".ends without .subckt"),
    ([".subckt cml_buf_x1 A_N A Y Y_N VB VCC VEE", ".ends"], ".subckt cml_buf_x1 has ports a_n a"),
    (["VX a (0"], "unbalanced"),
])
def test_spice_line_not_understood_fails(capsys, tmp_path, lines, message):
    path = write(tmp_path, "garbled.sp", deck("VA vcc a 0", "VA_N vcc a_n 0.32",
                                              "XG a a_n g g_n vb vcc 0 cml_buf_x1", *lines))
    status, text = run(capsys, path)
    assert status == 2
    assert message in text


def test_text_after_end_fails(capsys, tmp_path):
    path = write(tmp_path, "after.sp", deck("VA vcc a 0", "VA_N vcc a_n 0.32",
                                            "XG a a_n g g_n vb vcc 0 cml_buf_x1") + "XH g g_n h h_n vb vcc 0 cml_buf_x1\n")
    status, text = run(capsys, path)
    assert status == 2
    assert "text after .end" in text


def test_spice_reading(tmp_path):
    path = write(tmp_path, "read.sp", deck(
        "VA vcc a 0 ; true input",
        "VA_N vcc a_n 0.32",
        "XF a a_n",
        "* a comment between a line and its continuation",
        "+ f f_n vb vcc 0 CML_EF_X1",
        "XR vcc f 0 rppd w=1e-6 l=2e-6",
        ".control",
        "XNOT a line of the control language",
        ".endc",
        "XL a a_n f f_n q q_n vb vcc 0 cml_latch_x1 params: x=1"))
    netlist = levels.read_netlist(path, levels.read_cells())
    print("errors", netlist.errors, "left out", netlist.left_out)
    assert netlist.errors == []
    assert netlist.left_out == {"rppd": 1}
    nets = {net.name: net for net in levels.judge(netlist)}
    assert [item.label() for item in nets["f"].drivers] == ["XF.Y"]
    assert [item.label() for item in nets["f"].loads] == ["XL.CK"]
    assert nets["f"].faults == []


@pytest.mark.parametrize("tail", [" $ buffer", "\t$buffer", " // buffer", "//buffer", " ; buffer", ";buffer",
                                  "$buffer"])
def test_spice_inline_comment_is_read_as_ngspice_reads_it(tmp_path, tail):
    # ngspice ends a line at ';' and '//' anywhere, and at '$' only after a blank
    path = write(tmp_path, "comment.sp", deck("VA vcc a 0", "VA_N vcc a_n 0.32",
                                              f"XB a a_n y y_n vb vcc 0 cml_buf_x1{tail}"))
    netlist = levels.read_netlist(path, levels.read_cells())
    print(repr(tail), "errors", netlist.errors, "left out", netlist.left_out)
    assert netlist.errors == []
    if tail == "$buffer":
        assert netlist.left_out == {"cml_buf_x1$buffer": 1}
    else:
        assert netlist.scopes[0].instances == {"xb": "cml_buf_x1"}


def test_spice_title_is_not_read(tmp_path):
    path = write(tmp_path, "title.sp", "Level bench title\nVA vcc a 0\nVA_N vcc a_n 0.32\n"
                                       "XG a a_n g g_n vb vcc 0 cml_buf_x1\n.end\n")
    netlist = levels.read_netlist(path, levels.read_cells())
    assert netlist.errors == []


def test_subcircuit_scopes_are_kept_apart(capsys, tmp_path):
    # The inner q is the subcircuit's own net, so the selector's select pair is not fed from it.
    path = write(tmp_path, "scopes.sp", deck(
        ".subckt inner d d_n ck ck_n vb vcc vee",
        "XL d d_n ck ck_n q q_n vb vcc vee cml_latch_x1",
        ".ends inner",
        "VA vcc a 0", "VA_N vcc a_n 0.32", "VS vcc q 0.9", "VS_N vcc q_n 1.2",
        "XM a a_n a_n a q q_n y y_n vb vcc 0 cml_mux2_x1"))
    status, text = run(capsys, path)
    assert status == 0
    assert "ok    inner/q: L0 from XL.Q; no load" in text


# Verilog reading

@pytest.mark.parametrize("body, message", [
    ("  cml_buf_x1 u (a, a_n, q, q_n, vb);\n", "positional connections are not understood"),
    ("  assign q = a;\n", "nets a and q are joined by an assign"),
    ("  cml_buf_x1 #(.W(1)) u (.A(a));\n", "parameters of cml_buf_x1 are not understood"),
    pytest.param("  cml_buf_x1 u (.A(a), .A(a_n));\n", "pin A is connected twice", marks=pytest.mark.xfail(
        strict=True, reason="yosys read_verilog keeps the last of two connections to a pin and warns of none")),
    ("  wire [1:0] w;\n  cml_buf_x1 u (.A(w[2]), .A_N(a_n), .Y(q), .Y_N(q_n), .VB(vb));\n", "Range select out of bounds on signal `\\w'"),
    ("  wire [1:0] w;\n  cml_buf_x1 u (.A(w), .A_N(a_n), .Y(q), .Y_N(q_n), .VB(vb));\n", "u: 2 bits (w[0], w[1]) connect to the single pin A"),
    ("  /* never closed\n", "syntax error, unexpected end of file"),
    ("  input extra;\n", "Module port `\\extra' is not declared in module header"),
    ("  cml_buf_x1 u (.A(a), .A_N(a_n), .Y(q), .Y_N(q_n), .VB(vb))\n", "syntax error, unexpected TOK_ENDMODULE"),
    ("  cml_buf_x1 u (.A(1'b0), .A_N(a_n), .Y(q), .Y_N(q_n), .VB(vb));\n", "u: pin A is tied to the constant 0"),
    ("  and g (q, a, a_n);\n", "$and from an expression, gate or instance array is not understood"),
    ("  cml_buf_x1 u [1:0] (.A(a), .A_N(a_n), .Y(q), .Y_N(q_n), .VB(vb));\n", "$array from an expression"),
    ("  cml_buf_x1 u (.A(stray), .A_N(a_n), .Y(q), .Y_N(q_n), .VB(vb));\n", "`\\stray' is implicitly declared"),
    ("  reg r;\n  always @(a) r = a;\n", "contains processes"),
])
def test_verilog_statement_not_understood_fails(capsys, tmp_path, body, message):
    path = write(tmp_path, "garbled.v", HEADER
                 + "  cml_latch_x1 l (.D(a), .D_N(a_n), .CK(ck), .CK_N(ck_n), .Q(q), .Q_N(q_n), .VB(vb));\n"
                 + body + "endmodule\n")
    status, text = run(capsys, path)
    assert status == 2
    assert message in text


def test_verilog_port_without_direction_fails(capsys, tmp_path):
    path = write(tmp_path, "port.v", HEADER.replace("vb;", "vb, extra;").replace("(a,", "(a, lost,")
                 + "  cml_buf_x1 u (.A(a), .A_N(a_n), .Y(q), .Y_N(q_n), .VB(vb));\nendmodule\n")
    status, text = run(capsys, path)
    assert status == 2
    assert "Module port `\\extra' is not declared in module header" in text

    # Without the stray input the port itself is refused
    path = write(tmp_path, "lost.v", HEADER.replace("(a,", "(a, lost,")
                 + "  cml_buf_x1 u (.A(a), .A_N(a_n), .Y(q), .Y_N(q_n), .VB(vb));\nendmodule\n")
    status, text = run(capsys, path)
    assert status == 2
    assert "Missing details for module port `\\lost'" in text


def test_verilog_ansi_ports_and_bits(capsys, tmp_path):
    path = write(tmp_path, "ansi.v",
                 "`timescale 1ns/1ps\n"
                 "module ansi (input [1:0] d, input [1:0] d_n, input ck, ck_n, vb, output q, q_n);\n"
                 "  wire \\f[0] , f_n;\n"
                 "  cml_buf_x1 u (.A(d[0]), .A_N(d_n[0]), .Y(\\f[0] ), .Y_N(f_n), .VB(vb));\n"
                 "  cml_latch_x1 l (.D(\\f[0] ), .D_N(f_n), .CK(ck), .CK_N(ck_n), .Q(q), .Q_N(q_n), .VB(vb));\n"
                 "endmodule\n")
    status, text = run(capsys, path)
    assert status == 0
    assert "ok    \\f[0]: L0 from u.Y; l.D L0" in text
    assert "ok    d[0]: driven from outside; u.A L0" in text


# Project decks

def test_bench_decks_pass(capsys):
    assert BENCHES, "no bench decks found"
    status, text = run(capsys, *BENCHES)
    assert status == 0
    assert f"levels: pass, {len(BENCHES)} files" in text



def test_global_net_joins_scopes(capsys, tmp_path):
    # The global clock is driven at L1 inside the subcircuit and loaded at the top.
    path = write(tmp_path, "global.sp", deck(
        ".global gck gck_n",
        ".subckt clock a a_n vb vcc vee",
        "XF a a_n gck gck_n vb vcc vee cml_ef_x1",
        ".ends",
        "VA vcc a 0", "VA_N vcc a_n 0.32",
        "XC a a_n vb vcc 0 clock",
        "XL a a_n gck gck_n q q_n vb vcc 0 cml_latch_x1",
        "XB gck gck_n y y_n vb vcc 0 cml_buf_x1"))
    status, text = run(capsys, path)
    assert status == 1
    assert "gck: L1 from XF.Y; XL.CK L1, XB.A L0" in text
    assert "net gck: L1 driver XF.Y drives L0 input XB.A" in text
