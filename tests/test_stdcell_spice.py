import json
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import stdcell_spice
from stdcell_spice import NetlistError, convert, read_subckt_pins

CELLS = """\
* cut-down copy of the kit's .subckt lines
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_nor2b_1 Y A B_N VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D
+ RESET_B VDD VSS
.ends
"""


def cell(kind, connections, directions):
    return {"type": kind, "connections": connections, "port_directions": directions}


def design(cells, ports=None, netnames=None):
    ports = ports or {
        "a": {"direction": "input", "bits": [2]},
        "b": {"direction": "input", "bits": [3]},
        "y": {"direction": "output", "bits": [4]},
    }
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": netnames or {}}}}


NAND = {"A": "input", "B": "input", "Y": "output"}
INV = {"A": "input", "Y": "output"}


def test_subckt_lines_with_continuation():
    pins = read_subckt_pins(CELLS)
    assert pins["sg13g2_nand2_1"] == ["Y", "A", "B", "VDD", "VSS"]
    assert pins["sg13g2_dfrbp_1"] == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_small_netlist():
    cells = {
        "$abc$1$auto$2": cell("sg13g2_nand2_1", {"A": [2], "B": [3], "Y": [5]}, NAND),
        "$abc$1$auto$3": cell("sg13g2_inv_1", {"A": [5], "Y": [4]}, INV),
    }
    text = convert(design(cells), read_subckt_pins(CELLS), "top", "VDDL", "VSS")
    assert text.splitlines() == [
        ".subckt top a b y VDDL VSS",
        "Xgate1 net1 a b VDDL VSS sg13g2_nand2_1",
        "Xgate2 y net1 VDDL VSS sg13g2_inv_1",
        ".ends top",
    ]


def test_pins_follow_the_kit_order_not_the_netlist_order():
    # connections listed in the Liberty order (inputs first) and an inverted input
    connections = {"B_N": [3], "A": [2], "Y": [4]}
    cells = {"$abc$4": cell("sg13g2_nor2b_1", connections, {"A": "input", "B_N": "input", "Y": "output"})}
    text = convert(design(cells), read_subckt_pins(CELLS), "top", "VDDL", "VSS")
    assert "Xgate1 y a b VDDL VSS sg13g2_nor2b_1" in text.splitlines()


def test_flip_flop_keeps_its_name_and_public_nets():
    ports = {
        "clk": {"direction": "input", "bits": [2]},
        "rst_n": {"direction": "input", "bits": [3]},
        "d": {"direction": "input", "bits": [4]},
        "q": {"direction": "output", "bits": [6]},
    }
    cells = {
        "length_q[1]_reg": cell("sg13g2_dfrbp_1", {"CLK": [2], "D": [4], "RESET_B": [3], "Q": [5], "Q_N": []},
                                {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output", "Q_N": "output"}),
        "$abc$7": cell("sg13g2_inv_1", {"A": [5], "Y": [6]}, INV),
    }
    netnames = {"length_q": {"bits": [7, 5], "hide_name": 0}, "$auto$9": {"bits": [5], "hide_name": 1}}
    text = convert(design(cells, ports, netnames), read_subckt_pins(CELLS), "top", "VDDL", "VSS")
    lines = text.splitlines()
    assert lines[0] == ".subckt top clk rst_n d q VDDL VSS"
    assert "Xlength_q_1_reg length_q_1 net1 clk d rst_n VDDL VSS sg13g2_dfrbp_1" in lines
    assert "Xgate1 q length_q_1 VDDL VSS sg13g2_inv_1" in lines


def test_aliased_internal_nets_are_joined():
    netnames = {"inner": {"bits": [5], "hide_name": 0}, "other": {"bits": [5], "hide_name": 0}}
    cells = {
        "$a": cell("sg13g2_nand2_1", {"A": [2], "B": [3], "Y": [5]}, NAND),
        "$b": cell("sg13g2_inv_1", {"A": [5], "Y": [4]}, INV),
    }
    text = convert(design(cells, netnames=netnames), read_subckt_pins(CELLS), "top", "VDDL", "VSS")
    assert "Xgate2 y inner VDDL VSS sg13g2_inv_1" in text
    assert "other" not in text
    assert " 0 " not in text and "\nV" not in text


def test_constant_input_goes_to_a_rail():
    cells = {"$a": cell("sg13g2_nand2_1", {"A": [2], "B": ["1"], "Y": [4]}, NAND)}
    text = convert(design(cells), read_subckt_pins(CELLS), "top", "VDDL", "VSS")
    assert "Xgate1 y a VDDL VDDL VSS sg13g2_nand2_1" in text


def test_missing_cell_fails():
    cells = {"$a": cell("sg13g2_and2_1", {"A": [2], "B": [3], "X": [4]}, NAND)}
    with pytest.raises(NetlistError, match="sg13g2_and2_1"):
        convert(design(cells), read_subckt_pins(CELLS), "top", "VDDL", "VSS")


def test_unknown_pin_fails():
    cells = {"$a": cell("sg13g2_inv_1", {"A": [2], "Z": [4]}, INV)}
    with pytest.raises(NetlistError, match="no pin Z"):
        convert(design(cells), read_subckt_pins(CELLS), "top", "VDDL", "VSS")


def test_unconnected_input_fails():
    cells = {"$a": cell("sg13g2_nand2_1", {"A": [2], "Y": [4]}, NAND)}
    with pytest.raises(NetlistError, match="input B"):
        convert(design(cells), read_subckt_pins(CELLS), "top", "VDDL", "VSS")


def test_aliased_ports_fail():
    ports = {
        "a": {"direction": "input", "bits": [2]},
        "y": {"direction": "output", "bits": [4]},
        "z": {"direction": "output", "bits": [4]},
    }
    cells = {"$a": cell("sg13g2_inv_1", {"A": [2], "Y": [4]}, INV)}
    with pytest.raises(NetlistError, match="same net"):
        convert(design(cells, ports), read_subckt_pins(CELLS), "top", "VDDL", "VSS")


def test_constant_port_fails():
    ports = {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": ["0"]}}
    with pytest.raises(NetlistError, match="constant"):
        convert(design({}, ports), read_subckt_pins(CELLS), "top", "VDDL", "VSS")


def test_command_line_writes_the_file(tmp_path):
    cells = {"$a": cell("sg13g2_inv_1", {"A": [2], "Y": [4]}, INV)}
    (tmp_path / "top.json").write_text(json.dumps(design(cells)))
    (tmp_path / "cells.spice").write_text(CELLS)
    output = tmp_path / "top.spice"
    status = stdcell_spice.main([str(tmp_path / "top.json"), str(tmp_path / "cells.spice"), str(output),
                                 "--top", "top", "--power", "VDDL"])
    assert status == 0
    assert ".subckt top a b y VDDL VSS" in output.read_text()


def test_command_line_fails_on_garbled_json(tmp_path, capsys):
    (tmp_path / "top.json").write_text("{\"modules\": ")
    (tmp_path / "cells.spice").write_text(CELLS)
    status = stdcell_spice.main([str(tmp_path / "top.json"), str(tmp_path / "cells.spice"),
                                 str(tmp_path / "top.spice"), "--top", "top"])
    assert status == 1
    assert not (tmp_path / "top.spice").exists()


def test_kit_subckt_order():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    pins = read_subckt_pins(kit.read_text())
    assert pins["sg13g2_nand2_1"] == ["Y", "A", "B", "VDD", "VSS"]
    assert pins["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert pins["sg13g2_nand3b_1"] == ["Y", "A_N", "B", "C", "VDD", "VSS"]
