# ------------------------------------------------------------------------------------------------
# test_gates.py: trim register netlist in SPICE
# ------------------------------------------------------------------------------------------------
import os

import pytest

from waitra import gates
from waitra.gates import GateError

PORTS = ["clk", "rst_n", "d4", "code4"]
PINS = {
    "sg13g2_inv_1":    ["Y", "A", "VDD", "VSS"],
    "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
}


def case(cases, name):
    with open(os.path.join(cases, "gates", name)) as handle:
        return handle.read()


def cells_of(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


def test_pins_follow_the_kit_order(cases):
    text = gates.spice(case(cases, "two_cells.v"), PINS, "kit.spice", ports=PORTS)
    assert cells_of(text) == [["xn07", "code4", "n00", "vddd", "vss", "sg13g2_inv_1"],
                              ["xn18", "n00", "clk", "d4", "rst_n", "vddd", "vss", "sg13g2_dfrbpq_1"]]


def test_every_net_gets_a_wire_load(cases):
    text = gates.spice(case(cases, "two_cells.v"), PINS, "kit.spice", ports=PORTS)
    loaded = {line.split()[1] for line in text.splitlines() if line.startswith("cw_")}
    assert loaded == {"code4", "n00", "clk", "d4", "rst_n"}


def test_a_cell_the_kit_lacks_is_an_error(cases):
    with pytest.raises(GateError, match="sg13g2_dfrbpq_1 is not in the kit"):
        gates.spice(case(cases, "two_cells.v"), {"sg13g2_inv_1": PINS["sg13g2_inv_1"]}, "kit.spice",
                    ports=PORTS)


def test_an_unconnected_pin_is_an_error(cases):
    text = case(cases, "two_cells.v").replace(".RESET_B(rst_n)", "").replace(".Q(_00_),", ".Q(_00_)")
    with pytest.raises(GateError, match="leaves RESET_B unconnected"):
        gates.spice(text, PINS, "kit.spice", ports=PORTS)


def test_an_assign_is_an_error(cases):
    text = case(cases, "two_cells.v").replace("endmodule", "  assign code[0] = d[0];\nendmodule")
    with pytest.raises(GateError, match="assign"):
        gates.spice(text, PINS, "kit.spice", ports=PORTS)


def test_the_register_maps_onto_the_kit(tmp_path):
    netlist = gates.kit(gates.NETLIST)
    text = gates.spice(gates.synthesise(str(tmp_path)), gates.cell_pins(netlist), netlist)
    kinds = [words[-1] for words in cells_of(text)]
    assert sum(kind.startswith("sg13g2_dfrbp") for kind in kinds) == 5
    assert text.splitlines()[7].split()[1:] == ["trim_reg"] + gates.PORTS + ["vddd", "vss"]


def test_a_missing_kit_file_is_an_error(tmp_path):
    with pytest.raises(GateError, match="is missing"):
        gates.kit(gates.NETLIST, pdk_root=str(tmp_path))


def test_a_port_that_reaches_no_cell_is_an_error(cases):
    with pytest.raises(GateError, match="port load reaches no cell"):
        gates.spice(case(cases, "two_cells.v"), PINS, "kit.spice", ports=PORTS + ["load"])


def test_a_relative_folder_is_taken_from_the_caller(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert "module trim_reg" in gates.synthesise("logic")
    assert (tmp_path / "logic" / "yosys.log").is_file()
