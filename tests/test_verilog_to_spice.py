"""Gate netlist to SPICE tests"""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import verilog_to_spice as converter  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VERILOG = (CASES / "netlist_gates.v").read_text()
SPICE = (CASES / "netlist_gates.spice").read_text()
LIBERTY = (CASES / "netlist_gates.lib").read_text()


def convert(verilog=VERILOG, spice=SPICE, liberty=LIBERTY):
    return converter.convert(verilog, converter.read_cell_ports(spice), converter.read_directions(liberty))


def lines_of(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", *parts)
    assert path.is_file(), f"{path} is missing"
    return path


def test_instances_follow_the_spice_port_order():
    print("writing the case netlist in the library's port order")
    text, internal, counts = convert()
    assert lines_of(text) == [
        ".subckt pair clk rst_n a q0 q1 y vdd vss",
        "x_1_ _0_ a vdd vss inv_x",
        "x_2_ stage_meta clk _0_ rst_n vdd vss dff_x",
        "x_3_ q0 clk stage_meta rst_n vdd vss dff_x",
        "x_4_ q1 stage_meta vdd vss inv_x",
        "x_5_ y vdd vss tie_x",
        ".ends pair",
    ]
    assert internal == ["_0_", "stage_meta"]
    assert counts == {"inv_x": 2, "dff_x": 2, "tie_x": 1}


def test_reordered_library_reorders_the_instance():
    print("swapping the inverter's ports in the library")
    spice = SPICE.replace(".subckt inv_x Y A VDD VSS", ".subckt inv_x A VSS Y VDD")
    text, _, _ = convert(spice=spice)
    assert "x_1_ a vss _0_ vdd inv_x" in text.splitlines()
    assert "x_4_ stage_meta vss q1 vdd inv_x" in text.splitlines()


def test_bus_port_expands_from_its_declared_range():
    print("expanding a bus port, most significant bit first as declared")
    verilog = (
        "module bus(a, q);\n  input a;\n  output [1:0] q;\n  wire [1:0] q;\n"
        "  inv_x _1_ (.A(a), .Y(q[1]));\n  inv_x _2_ (.A(q[1]), .Y(q[0]));\nendmodule\n")
    text, internal, _ = convert(verilog=verilog)
    assert lines_of(text)[0] == ".subckt bus a q1 q0 vdd vss"
    assert "x_2_ q0 q1 vdd vss inv_x" in text.splitlines()
    assert internal == []


def test_alias_keeps_the_port_name():
    print("merging an assign into the output port")
    verilog = VERILOG.replace("    .Y(\\q[1] )", "    .Y(_9_)").replace(
        "endmodule", "  wire _9_;\n  assign \\q[1]  = _9_;\nendmodule")
    text, internal, _ = convert(verilog=verilog)
    assert "x_4_ q1 stage_meta vdd vss inv_x" in text.splitlines()
    assert "_9_" not in internal


def test_two_ports_on_one_net_fail():
    print("refusing an output port tied straight to an input port")
    verilog = VERILOG.replace("endmodule", "  assign y = a;\nendmodule").replace(
        "  tie_x _5_ (\n    .HI(y)\n  );\n", "")
    with pytest.raises(converter.NetlistError, match="one net"):
        convert(verilog=verilog)


def test_open_output_gets_its_own_node():
    print("naming an unconnected output")
    text, internal, _ = convert(verilog=VERILOG.replace("    .Y(\\q[1] )", "    .Y()").replace(
        "  output \\q[1] ;\n  wire \\q[1] ;\n", "").replace(" \\q[1] ,", ""))
    assert "x_4_ open1 stage_meta vdd vss inv_x" in text.splitlines()
    assert "open1" in internal


def test_open_input_fails():
    print("refusing an unconnected input")
    with pytest.raises(converter.NetlistError, match="input D of _3_"):
        convert(verilog=VERILOG.replace("    .D(\\stage.meta ),", "    .D(),"))


def test_undriven_net_fails():
    print("refusing a net with loads and no driver")
    with pytest.raises(converter.NetlistError, match="no driver"):
        convert(verilog=VERILOG.replace("    .Y(_0_)", "    .Y(_7_)").replace("  wire _0_;", "  wire _0_;\n  wire _7_;"))


def test_second_driver_fails():
    print("refusing a net with two drivers")
    with pytest.raises(converter.NetlistError, match="2 drivers"):
        convert(verilog=VERILOG.replace("    .Y(\\q[1] )", "    .Y(_0_)"))


def test_unknown_cell_fails():
    print("refusing a cell that the SPICE library lacks")
    with pytest.raises(converter.NetlistError, match="not in the SPICE library"):
        convert(verilog=VERILOG.replace("inv_x _4_", "buf_x _4_"))


def test_constant_fails():
    print("refusing a constant on a pin")
    with pytest.raises(converter.NetlistError, match="constant"):
        convert(verilog=VERILOG.replace("    .D(_0_),", "    .D(1'h0),"))


def test_name_clash_fails():
    print("refusing two nets with one SPICE name")
    verilog = VERILOG.replace("  wire _0_;", "  wire _0_;\n  wire \\stage_meta ;").replace(
        "    .Y(\\q[1] )", "    .Y(\\stage_meta )")
    with pytest.raises(converter.NetlistError, match="share the SPICE name"):
        convert(verilog=verilog)


def test_truncated_netlist_fails():
    print("refusing a netlist cut short")
    with pytest.raises(converter.NetlistError):
        convert(verilog=VERILOG[:len(VERILOG) // 2])


def test_garbled_netlist_fails():
    print("refusing stray text")
    with pytest.raises(converter.NetlistError, match="unexpected text"):
        convert(verilog=VERILOG.replace("  wire _0_;", "  wire _0_; ?? ;"))


def test_unclosed_liberty_fails():
    print("refusing a Liberty group that is not closed")
    with pytest.raises(converter.NetlistError, match="not closed"):
        converter.read_directions(LIBERTY.rstrip().rstrip("}"))


def test_empty_spice_library_fails():
    print("refusing a SPICE file without subcircuits")
    with pytest.raises(converter.NetlistError, match="no .subckt"):
        converter.read_cell_ports("* nothing here\nR1 a b 1k\n")


def test_nets_include_lists_internal_nets():
    print("writing the net list as an ngspice variable")
    text = converter.nets_include("pair", ["_0_", "stage_meta"])
    assert text.splitlines()[1:] == [
        ".control", "set pair_nets = ( )", "set pair_nets = ( $pair_nets _0_ stage_meta )", ".endc"]


def test_command_line_writes_both_files(tmp_path):
    print("running the converter on the case files")
    out = tmp_path / "pair.sp"
    nets = tmp_path / "pair_nets.inc"
    status = converter.main([str(CASES / "netlist_gates.v"), "--cells", str(CASES / "netlist_gates.spice"),
                             "--liberty", str(CASES / "netlist_gates.lib"), "--out", str(out), "--nets", str(nets)])
    assert status == 0
    assert ".subckt pair clk rst_n a q0 q1 y vdd vss" in out.read_text()
    assert "stage_meta" in nets.read_text()


def test_command_line_fails_on_a_missing_file(tmp_path):
    print("running the converter without its netlist")
    status = converter.main([str(tmp_path / "none.v"), "--cells", str(CASES / "netlist_gates.spice"),
                             "--liberty", str(CASES / "netlist_gates.lib"), "--out", str(tmp_path / "x.sp")])
    assert status == 1
    assert not (tmp_path / "x.sp").exists()


def test_kit_port_order_and_directions():
    print("reading the kit's SPICE and typical Liberty")
    ports = converter.read_cell_ports(kit_path("spice", "sg13g2_stdcell.spice").read_text())
    directions = converter.read_directions(kit_path("lib", "sg13g2_stdcell_typ_1p20V_25C.lib").read_text())
    assert ports["sg13g2_inv_1"] == ["Y", "A", "VDD", "VSS"]
    assert ports["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert ports["sg13g2_lgcp_1"] == ["GCLK", "CLK", "GATE", "VDD", "VSS"]
    gate = directions["sg13g2_lgcp_1"]
    assert (gate["GCLK"], gate["CLK"], gate["GATE"]) == ("output", "input", "input")
    assert directions["sg13g2_dfrbpq_1"]["Q"] == "output"
    assert directions["sg13g2_dfrbpq_1"]["RESET_B"] == "input"
