import os
import re
from pathlib import Path

import pytest

from alder import refnet
from alder.refnet import NetlistError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "refnet_small.v"
CELLS = CASES / "refnet_cells.spice"
BLOCK = ROOT / "blocks" / "refdiv" / "refdiv.v"

EXPECTED = [
    ".subckt refdiv CLK Q RESET_B VDD VSS",
    "xff0 q0 q0_n CLK d0 RESET_B VDD VSS sg13g2_dfrbp_1",
    "xff1 q1 q1_n CLK q0 RESET_B VDD VSS sg13g2_dfrbp_1",
    "xnext0 d0 q0_n q1_n VDD VSS sg13g2_and2_1",
    "xout Q q1 VDD VSS sg13g2_inv_1",
    ".ends refdiv",
]


def variant(tmp_path, old, new):
    """refnet_small.v with old replaced by new, written to tmp_path."""
    text = SMALL.read_text()
    assert old in text, f"'{old}' is not in {SMALL.name}"
    path = tmp_path / "case.v"
    path.write_text(text.replace(old, new))
    return path


def kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    path = Path(os.environ["PDK_ROOT"]) / refnet.KIT_SPICE
    assert path.is_file(), f"{path} is missing"
    return path


# GOOD NETLIST

def test_small_netlist_in_the_kit_order():
    text = refnet.spice(SMALL, CELLS)
    assert text.splitlines()[1:] == EXPECTED
    assert text.startswith("* refdiv: ") and "refnet_small.v" in text.splitlines()[0]
    assert text.endswith(".ends refdiv\n")


def test_kit_ports_join_continued_headers():
    assert refnet.kit_ports(CELLS) == {
        "sg13g2_and2_1": ["X", "A", "B", "VDD", "VSS"],
        "sg13g2_dfrbp_1": ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"],
        "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
    }


def test_main_writes_the_subcircuit(tmp_path, capsys):
    out = tmp_path / "refdiv" / "refdiv.spice"
    assert refnet.main([str(SMALL), str(out), "--cells", str(CELLS)]) == 0
    assert out.read_text() == refnet.spice(SMALL, CELLS)
    assert capsys.readouterr().err == ""


# BROKEN INPUTS

def broken(kind, tmp_path):
    """(Verilog, SPICE library, words of the error) of one broken input."""
    edits = {
        "unknown cell": ("sg13g2_and2_1 next0", "sg13g2_and2_2 next0", "cell sg13g2_and2_2 is not in"),
        "unknown pin": (".B(q1_n)", ".C(q1_n)", "next0: sg13g2_and2_1 has no pin C"),
        "unconnected pin": ("    .D(d0),\n", "", "ff0: pin D of sg13g2_dfrbp_1 is not connected"),
        "open connection": (".A(q1)", ".A()", "out: pin A is open"),
        "bit of a bus": (".A(q1)", ".A(q[1])", r"out: connection '\.A\(q\[1\]\)' is not \.PIN\(net\)"),
        "positional connection": (".Y(Q),\n    .A(q1)", "Q, q1", "out: connection 'Q' is not .PIN"),
        "assign": (" sg13g2_inv_1 out", " assign Q = q1;\n sg13g2_inv_1 out", "'assign' joins nets"),
        "port without direction": (" input RESET_B;\n", "", "ports RESET_B have no direction"),
        "two modules": ("endmodule", "endmodule\nmodule twin (A);\n input A;\nendmodule", "2 complete modules"),
        "no module": ("module refdiv", "// module refdiv", "0 complete modules"),
    }
    if kind in edits:
        old, new, words = edits[kind]
        return variant(tmp_path, old, new), CELLS, words
    if kind == "missing netlist":
        return tmp_path / "absent.v", CELLS, "absent.v: can't be read"
    library = tmp_path / "cells.spice"
    if kind == "empty SPICE library":
        library.write_text("* no cell\n")
        return SMALL, library, "no .subckt, not a SPICE library"
    return SMALL, library, "cells.spice: can't be read"


KINDS = ["unknown cell", "unknown pin", "unconnected pin", "open connection", "bit of a bus",
         "positional connection", "assign", "port without direction", "two modules", "no module",
         "missing netlist", "empty SPICE library", "missing SPICE library"]


@pytest.mark.parametrize("kind", KINDS)
def test_broken_input_raises(tmp_path, kind):
    verilog, cells, words = broken(kind, tmp_path)
    with pytest.raises(NetlistError, match=words):
        refnet.spice(verilog, cells)


@pytest.mark.parametrize("kind", KINDS)
def test_main_fails_on_broken_input(tmp_path, capsys, kind):
    verilog, cells, _ = broken(kind, tmp_path)
    out = tmp_path / "out.spice"
    assert refnet.main([str(verilog), str(out), "--cells", str(cells)]) == 1
    assert capsys.readouterr().err.startswith("error: ")
    assert not out.exists()


def test_main_without_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert refnet.main([str(SMALL), str(tmp_path / "out.spice")]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


# THE KIT

def test_kit_library_with_the_refdiv_block(tmp_path):
    assert refnet.spice(SMALL, kit()).splitlines()[1:] == EXPECTED

    out = tmp_path / "refdiv.spice"
    assert refnet.main([str(SMALL), str(out)]) == 0
    assert out.read_text().splitlines()[1:] == EXPECTED


def test_small_netlist_holds_the_instances_of_the_block():
    """refnet_small.v stands for the flow's netlist of blocks/refdiv/refdiv.v."""
    text = re.sub(r"//[^\n]*", "", BLOCK.read_text())
    block = {(cell, name): dict(re.findall(r"\.(\w+)\((\w+)\)", pins))
             for cell, name, pins in re.findall(r"^\s*(sg13g2_\w+)\s+(\w+)\s*\(([^;]*)\);", text, re.M)}
    assert len(block) == 4
    _, ports, directions, instances = refnet.read_verilog(SMALL)
    assert {(cell, name): pins for cell, name, pins in instances} == block
    assert ports == ["CLK", "Q", "RESET_B"]
    assert directions == {"CLK": "input", "RESET_B": "input", "Q": "output"}


def test_block_source_in_ansi_form_is_refused():
    """blocks/refdiv/refdiv.v declares its ports in the module header, which the flow's netlist
    never does, so refnet reads only the flow's 6_final.v."""
    with pytest.raises(NetlistError, match="port list that is not plain names"):
        refnet.spice(BLOCK, kit())


# DROPPED CONNECTIONS

def test_pin_named_twice_is_an_error(tmp_path):
    path = variant(tmp_path, ".B(q1_n)", ".B(q1_n),\n    .A(q1)")
    with pytest.raises(NetlistError):
        refnet.spice(path, CELLS)


def test_supply_pin_on_another_net_is_an_error(tmp_path):
    path = variant(tmp_path, ".A(q1)", ".A(q1),\n    .VDD(vdd_gated)")
    with pytest.raises(NetlistError):
        refnet.spice(path, CELLS)
