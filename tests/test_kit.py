import pytest

from swbus import SwbusError
from swbus.kit import load_kit


def test_unknown_kit_is_named():
    with pytest.raises(SwbusError, match="unknown kit 'nokit'"):
        load_kit("nokit")


def test_missing_file_is_named(tmp_path, tools):
    text = (load_kit("sky130hd").source).read_text().replace("sky130_fd_sc_hd.spice", "none.spice")
    (tmp_path / "sky130hd.toml").write_text(text)
    with pytest.raises(SwbusError, match="none.spice does not exist"):
        load_kit("sky130hd", tmp_path)


def test_missing_key_is_named(tmp_path, tools):
    text = (load_kit("sg13g2").source).read_text().replace('receiver = "sg13g2_inv_1"\n', "")
    (tmp_path / "sg13g2.toml").write_text(text)
    with pytest.raises(SwbusError, match="receiver"):
        load_kit("sg13g2", tmp_path)


@pytest.mark.parametrize("kit_name, cell, ports, area", [
    ("sky130hd", "sky130_fd_sc_hd__ebufn_1", ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"], 10.0096),
    ("sg13g2", "sg13g2_ebufn_2", ["Z", "A", "TE_B", "VDD", "VSS"], 18.144),
])
def test_ports_and_area(tools, kit_name, cell, ports, area):
    kit = load_kit(kit_name)
    assert kit.ports(cell) == ports
    assert kit.area(cell) == pytest.approx(area)
    with pytest.raises(SwbusError, match="nokit_cell"):
        kit.ports("nokit_cell")
