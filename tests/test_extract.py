import pytest

from swbus import SwbusError
from swbus.extract import (canonical, check_netlist, compare_devices, extract, extract_cell, read_subcircuit,
                           spice_from_ext)
from swbus.kit import load_kit

CELL = "sg13g2_ebufn_2"


@pytest.fixture(scope="module")
def sg13g2():
    return load_kit("sg13g2")


def test_two_extractions_are_byte_equal(sg13g2, tmp_path):
    first = extract_cell(sg13g2, CELL, tmp_path / "first")
    second = extract_cell(sg13g2, CELL, tmp_path / "second")
    assert first == second
    assert first.startswith(f"* {CELL} from the kit's layout")
    assert f".subckt {CELL} {' '.join(sg13g2.ports(CELL))}\n" in first


def test_a_cell_that_the_gds_lacks_fails_and_writes_nothing(sg13g2, tmp_path, monkeypatch):
    monkeypatch.setenv("SWBUS_NETLISTS", str(tmp_path / "netlists"))
    monkeypatch.setenv("SWBUS_BUILD", str(tmp_path / "build"))
    with pytest.raises(SwbusError, match="nokit_cell: the GDS .* has no such cell"):
        extract(sg13g2, ["nokit_cell"], jobs=1, report=lambda line: None)
    assert not (tmp_path / "netlists").exists()


def test_a_garbled_ext_file_fails(sg13g2, tmp_path):
    folder = tmp_path / "run"
    extract_cell(sg13g2, CELL, folder)
    ext = folder / f"{CELL}.ext"
    lines = ext.read_text().splitlines()
    garbled = [line for line in lines if not line.startswith("device ")]
    garbled.insert(len(garbled) // 2, "device msubckt sg13_lv_nmos 1 2 three four")
    ext.write_text("\n".join(garbled) + "\n")
    with pytest.raises(SwbusError, match=CELL):
        spice_from_ext(sg13g2, CELL, folder)


def test_a_missing_ext_file_fails(sg13g2, tmp_path):
    folder = tmp_path / "run"
    extract_cell(sg13g2, CELL, folder)
    (folder / f"{CELL}.ext").unlink()
    with pytest.raises(SwbusError, match=f"{CELL}: ext2spice wrote no netlist"):
        spice_from_ext(sg13g2, CELL, folder)


def test_a_netlist_with_its_ports_reversed_fails(sg13g2, tmp_path):
    text = extract_cell(sg13g2, CELL, tmp_path / "run")
    ports = sg13g2.ports(CELL)
    path = tmp_path / f"{CELL}.spice"
    path.write_text(text)
    check_netlist(sg13g2, CELL, path)
    path.write_text(text.replace(" ".join(ports), " ".join(reversed(ports))))
    with pytest.raises(SwbusError, match="not the schematic's"):
        check_netlist(sg13g2, CELL, path)


SCHEMATIC = """.subckt cell A Y VDD VSS
XP0 Y A VDD VDD pmos w=2.0u l=0.13u ng=2
XN0 Y A VSS VSS nmos w=1.0u l=0.13u ng=1
.ends
"""

LAYOUT = """.subckt cell VSS VDD Y A
X0 VDD A Y VDD pmos ad=1p as=2p w=1.0u l=0.13u
X1 Y A VDD VDD pmos ad=1p as=2p w=1.0u l=0.13u
X2 VSS A Y VSS nmos ad=1p as=2p w=1.0u l=0.13u
C1 Y A 0.2f
C0 VSS A 0.1f
C2 A VDD 0.3f
.ends
"""


def circuits(schematic=SCHEMATIC, layout=LAYOUT):
    return read_subcircuit(schematic, "cell", "schematic"), read_subcircuit(layout, "cell", "layout")


def test_fingers_and_widths_are_compared_on_each_net():
    compare_devices("cell", *circuits())
    with pytest.raises(SwbusError, match="fingers"):
        compare_devices("cell", *circuits(layout=LAYOUT.replace("X1 Y A VDD VDD pmos ad=1p as=2p w=1.0u",
                                                                  "X1 Y A VDD VDD pmos ad=1p as=2p w=1.0u m=2")))
    with pytest.raises(SwbusError, match="wide"):
        compare_devices("cell", *circuits(layout=LAYOUT.replace("X2 VSS A Y VSS nmos ad=1p as=2p w=1.0u",
                                                                  "X2 VSS A Y VSS nmos ad=1p as=2p w=1.01u")))
    with pytest.raises(SwbusError, match="transistors differ"):
        compare_devices("cell", *circuits(layout=LAYOUT.replace("X2 VSS A Y", "X2 VSS Y A")))


def test_a_port_that_the_layout_lacks_fails():
    with pytest.raises(SwbusError, match="has no port A"):
        compare_devices("cell", *circuits(layout=LAYOUT.replace(".subckt cell VSS VDD Y A", ".subckt cell VSS VDD Y")))


def test_the_canonical_text_does_not_depend_on_magic_s_order():
    _, layout = circuits()
    shuffled = LAYOUT.replace("C1 Y A 0.2f\nC0 VSS A 0.1f\nC2 A VDD 0.3f", "C7 VDD A 0.3f\nC3 A VSS 0.1f\nC0 A Y 0.2f")
    shuffled = shuffled.replace("X0 VDD A Y VDD pmos ad=1p as=2p", "X5 Y A VDD VDD pmos ad=2p as=1p")
    _, other = circuits(layout=shuffled)
    first = canonical("cell", ["A", "Y", "VDD", "VSS"], layout, "kit.gds")
    assert first == canonical("cell", ["A", "Y", "VDD", "VSS"], other, "kit.gds")
    assert ".subckt cell A Y VDD VSS\n" in first
    assert "C0 A VDD 0.3f\nC1 A VSS 0.1f\nC2 A Y 0.2f\n" in first


def test_widths_just_past_their_share_fail():
    near = LAYOUT.replace("X2 VSS A Y VSS nmos ad=1p as=2p w=1.0u", "X2 VSS A Y VSS nmos ad=1p as=2p w=1.0000005u")
    compare_devices("cell", *circuits(layout=near))
    past = LAYOUT.replace("X2 VSS A Y VSS nmos ad=1p as=2p w=1.0u", "X2 VSS A Y VSS nmos ad=1p as=2p w=1.000002u")
    with pytest.raises(SwbusError, match="wide"):
        compare_devices("cell", *circuits(layout=past))


def test_inner_nets_that_their_devices_cannot_tell_apart_fail():
    schematic = """.subckt pair A Y VSS
XN0 Y A n1 VSS nmos w=1u l=0.13u
XN1 n1 A VSS VSS nmos w=1u l=0.13u
XN2 Y A n2 VSS nmos w=1u l=0.13u
XN3 n2 A VSS VSS nmos w=1u l=0.13u
.ends
"""
    first, second = read_subcircuit(schematic, "pair", "schematic"), read_subcircuit(schematic, "pair", "layout")
    with pytest.raises(SwbusError, match="cannot be told apart"):
        compare_devices("pair", first, second)


def test_a_line_that_is_neither_a_transistor_nor_a_capacitor_fails():
    with pytest.raises(SwbusError, match="neither a transistor nor a capacitor"):
        read_subcircuit(LAYOUT.replace("C2 A VDD 0.3f", "R2 A VDD 10"), "cell", "layout")
