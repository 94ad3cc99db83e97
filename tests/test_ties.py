from types import SimpleNamespace

import pytest

from swbus import SwbusError
from swbus.bus import LINES, Cells, verilog
from swbus.extract import read_subcircuit, text_ports
from swbus.kit import load_kit
from swbus.playback import Netlist, instance_lines, read_verilog
from swbus.target import target_of


def cells(ties):
    return Cells("nokit_latch", "DIN", "EN", "QOUT", "nokit_drive", "IN", "OE_B", "OUT", 0,
                 "nokit_receive", "RIN", "ROUT", True, ties)


@pytest.mark.parametrize("ties", [{"RESET_B": 1}, {"RESET_B": 1, "SET_B": 0}])
def test_latch_ties_are_written_and_read_back(tmp_path, ties):
    path = tmp_path / "path.v"
    path.write_text(verilog(cells(ties)))
    text = path.read_text()
    assert text.count(".RESET_B(1'b1)") == len(LINES)
    assert text.count(".SET_B(1'b0)") == (len(LINES) if "SET_B" in ties else 0)

    latches = [pins for cell, _, pins in read_verilog(path).instances if cell == "nokit_latch"]
    assert len(latches) == len(LINES)
    for line, pins in zip(LINES, latches):
        assert pins == {"DIN": f"d_{line}", "EN": f"gate_{line}", "QOUT": f"q_{line}",
                        **{pin: f"1'b{level}" for pin, level in ties.items()}}


def test_latch_without_ties_writes_no_constant():
    assert "1'b" not in verilog(cells({}))


def stand_in(supplies, vdd=1.8):
    kit = SimpleNamespace(ports=lambda cell: ["D", "RESET_B", "VGND", "VPWR", "Q"])
    return SimpleNamespace(kit=kit, vdd=vdd, supplies=supplies)


def latch_line(tie, target):
    netlist = Netlist([("nokit_latch", "latch_v", {"D": "d_v", "RESET_B": tie, "Q": "q_v"})], [], [])
    return instance_lines(SimpleNamespace(lines={"v"}), netlist, {}, target, "test")


@pytest.mark.parametrize("tie, supplies, node", [
    ("1'b1", {"VGND": 0.0, "VPB": 1.8, "VPWR": 1.8}, "vpb"),
    ("1'b1", {"VGND": 0.0, "VPWR": 1.8, "VPB": 1.8}, "vpwr"),
    ("1'b0", {"VPWR": 1.8, "VNB": 0.0, "VGND": 0.0}, "vnb"),
    ("1'b0", {"VPWR": 1.8, "VGND": 0.0, "VNB": 0.0}, "vgnd"),
])
def test_tied_port_goes_to_the_first_supply_at_its_level(tie, supplies, node):
    assert latch_line(tie, stand_in(supplies)) == [f"xlatch_v d_v {node} vgnd vpwr q_v nokit_latch"]


@pytest.mark.parametrize("tie, supplies, level", [
    ("1'b1", {"VGND": 0.0, "VPWR": 1.6}, "1.8"),
    ("1'b0", {"VGND": 0.1, "VPWR": 1.8}, "0"),
])
def test_tie_without_a_supply_at_its_level_fails(tie, supplies, level):
    with pytest.raises(SwbusError, match=rf"latch_v ties RESET_B to {tie}, and no supply is at {level} V"):
        latch_line(tie, stand_in(supplies))


def test_sky130hdll_latch_clear_held_off_at_vpwr(tools):
    target = target_of(load_kit("sky130hdll"))
    netlist = Netlist([("sky130_fd_sc_hdll__dlrtp_1", "latch_v",
                        {"D": "d_v", "GATE": "gate_v", "RESET_B": "1'b1", "Q": "q_v"})], [], [])
    lines = instance_lines(SimpleNamespace(lines={"v"}), netlist, {}, target, "test")
    assert lines == ["xlatch_v d_v gate_v vpwr vgnd vnb vpb vpwr q_v sky130_fd_sc_hdll__dlrtp_1"]


SCHEMATIC = """.subckt cell A TE_B B VGND VPWR Z
M1 Z A VGND VGND nfet_01v8 w=0.65 l=0.15
M2 Z TE_B VPWR VPWR pfet_01v8_hvt w=1.0 l=0.15
M3 Z B VGND VGND nfet_01v8 w=0.65 l=0.15
.ends
"""

# TE_B only as a net name, B on no net at all, SLEEP only on a capacitor
LAYOUT = """.subckt cell A VGND VPWR Z
X0 Z A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Z TE_B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
C0 SLEEP VGND 0.1f
.ends
"""


def test_text_ports_are_ports_that_the_layout_carries_only_as_nets():
    schematic = read_subcircuit(SCHEMATIC, "cell", "schematic")
    layout = read_subcircuit(LAYOUT, "cell", "layout")
    assert text_ports(layout, schematic) == ["TE_B"]

    with_sleep = read_subcircuit(SCHEMATIC.replace("TE_B B", "TE_B B SLEEP"), "cell", "schematic")
    assert text_ports(layout, with_sleep) == ["TE_B", "SLEEP"]

    labelled = read_subcircuit(LAYOUT.replace("cell A", "cell A TE_B"), "cell", "layout")
    assert text_ports(labelled, schematic) == []
