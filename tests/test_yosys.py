import pytest

from swbus import SwbusError
from swbus.kit import ROOT, place
from swbus.kitlib import cell_text
from swbus.techmap import chip_area, library_cells, map_design, read_library, tbuf_map, mapped_path

from conftest import CASES

BUS = CASES / "yosys" / "bus.v"
LIBRARIES = {"sky130hd": "swbus_sky130hd_tt_025C_1v80.lib", "sg13g2": "swbus_sg13g2_typ_1p20V_25C.lib",
             "sky130hdll": "swbus_sky130hdll_tt_025C_1v80.lib"}
# every committed library of both views
WRITTEN = [f"{kit}/{name}" for kit, name in LIBRARIES.items()] + [
    "sky130hd/extracted/swbus_sky130hd_tt_025C_1v80_extracted.lib",
    "sg13g2/extracted/swbus_sg13g2_typ_1p20V_25C_extracted.lib",
    "sky130hdll/extracted/swbus_sky130hdll_tt_025C_1v80_extracted.lib",
]
COMMITTED = ROOT / "lib"


def arc(related, delay, *attributes):
    lines = [f'related_pin : "{related}";'] + [f"{attribute};" for attribute in attributes]
    lines += [f'{name} (scalar) {{ values ("{value}"); }}' for name, value in
              (("cell_rise", delay), ("cell_fall", delay), ("rise_transition", 0.05), ("fall_transition", 0.05))]
    return "      timing () {\n" + "".join(f"        {line}\n" for line in lines) + "      }\n"


# made-up scalar timing, enough for Yosys and OpenSTA to run the whole flow without a kit
NOKIT = f"""library (nokit) {{
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  cell (nokit_tbuf) {{
    area : 2;
    pin (A) {{ direction : input; capacitance : 0.001; }}
    pin (TE_B) {{ direction : input; capacitance : 0.001; }}
    pin (Z) {{
      direction : output;
      function : "A";
      three_state : "TE_B";
{arc("A", 0.1, "timing_sense : positive_unate")}\
{arc("TE_B", 0.1, "timing_type : three_state_enable", "timing_sense : negative_unate")}\
    }}
  }}
  cell (nokit_inv) {{
    area : 1;
    pin (A) {{ direction : input; capacitance : 0.001; }}
    pin (Y) {{
      direction : output;
      function : "!A";
{arc("A", 0.05, "timing_sense : negative_unate")}\
    }}
  }}
  cell (nokit_latch) {{
    area : 4;
    latch (IQ, IQN) {{
      enable : "GATE";
      data_in : "D";
    }}
    pin (D) {{
      direction : input;
      capacitance : 0.001;
      timing () {{
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (scalar) {{ values ("0.05"); }}
        fall_constraint (scalar) {{ values ("0.05"); }}
      }}
    }}
    pin (GATE) {{ direction : input; clock : true; capacitance : 0.001; }}
    pin (Q) {{
      direction : output;
      function : "IQ";
{arc("GATE", 0.2, "timing_type : rising_edge")}\
{arc("D", 0.15, "timing_sense : positive_unate")}\
    }}
  }}
}}
"""


def nokit_library(tmp_path, text=NOKIT):
    path = tmp_path / "nokit.lib"
    path.write_text(text)
    return path


def one_driver(tmp_path, function, three_state, enable="TE_B"):
    text = cell_text(NOKIT, "nokit_tbuf")
    changed = (text.replace('function : "A"', f'function : "{function}"')
                   .replace('three_state : "TE_B"', f'three_state : "{three_state}"')
                   .replace("pin (TE_B)", f"pin ({enable})"))
    return nokit_library(tmp_path, NOKIT.replace(text, changed))


def check_bus(liberty, folder):
    """Map the bus design onto one library and time it from a latch through the bus."""
    mapping = map_design(BUS, liberty, folder)
    cells = library_cells(read_library(liberty))
    assert set(mapping.cells) <= set(cells)
    assert mapping.area > 0

    # tribuf without -merge keeps one driver a side
    drivers = [name for name in mapping.cells
               if any(pin["three_state"] is not None for pin in cells[name].get_groups("pin"))]
    assert sum(mapping.cells[name] for name in drivers) == 2

    path = mapped_path(mapping.netlist, liberty, folder)
    points = path["source_path"]
    assert cells[points[0]["cell"]].get_groups("latch")
    assert "shared" in {point.get("net") for point in points}
    assert path["endpoint"] == "out"
    return mapping, path


@pytest.mark.parametrize("library", WRITTEN)
def test_bus_maps_and_times(tmp_path, library):
    check_bus(place("lib") / library, tmp_path)


def test_latch_with_a_clear_maps_with_it_held_off(tmp_path):
    mapping, _ = check_bus(place("lib") / "sky130hdll" / LIBRARIES["sky130hdll"], tmp_path)
    assert mapping.cells["sky130_fd_sc_hdll__dlrtp_1"] == 2
    assert mapping.netlist.read_text().count(".RESET_B(1'h1)") == 2


def test_bus_on_made_up_library(tmp_path):
    mapping, path = check_bus(nokit_library(tmp_path), tmp_path / "run")
    assert mapping.cells == {"nokit_inv": 2, "nokit_latch": 2, "nokit_tbuf": 2}
    assert mapping.area == pytest.approx(14)
    assert path["data_arrival_time"] == pytest.approx(0.35e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("three_state, pin, inverted", [
    ("TE_B", "TE_B", True),
    ("(TE_B)", "TE_B", True),
    ("!TE", "TE", False),
    ("(TE')", "TE", False),
])
def test_enable_polarity(tmp_path, three_state, pin, inverted):
    text = tbuf_map(one_driver(tmp_path, "A", three_state, pin), "nokit_tbuf")
    assert ("enable_inverter (.A(E), .Y(enable_n))" in text) == inverted
    assert f".{pin}({'enable_n' if inverted else 'E'})" in text
    assert "data_inverter" not in text


@pytest.mark.parametrize("function, inverted", [("A", False), ("(A)", False), ("!A", True), ("!(A)", True), ("A'", True)])
def test_data_sense(tmp_path, function, inverted):
    text = tbuf_map(one_driver(tmp_path, function, "TE_B"), "nokit_tbuf")
    assert ("data_inverter (.A(A), .Y(data_n))" in text) == inverted
    assert f".A({'data_n' if inverted else 'A'})" in text
    assert "nokit_tbuf _TECHMAP_REPLACE_" in text


@pytest.mark.parametrize("kit, cell, data, enable", [
    ("sky130hd", "sky130_fd_sc_hd__ebufn_1", False, True),
    ("sky130hd", "sky130_fd_sc_hd__einvp_2", True, False),
    ("sky130hd", "sky130_fd_sc_hd__einvn_4", True, True),
    ("sg13g2", "sg13g2_ebufn_2", False, True),
    ("sg13g2", "sg13g2_einvn_2", True, True),
    ("sky130hdll", "sky130_fd_sc_hdll__ebufn_1", False, True),
    ("sky130hdll", "sky130_fd_sc_hdll__einvp_2", True, False),
    ("sky130hdll", "sky130_fd_sc_hdll__einvn_4", True, True),
])
def test_committed_drivers(kit, cell, data, enable):
    text = tbuf_map(COMMITTED / kit / LIBRARIES[kit], cell)
    assert ("data_inverter" in text, "enable_inverter" in text) == (data, enable)


@pytest.mark.parametrize("function", ["A&B", "A B", "A^TE_B"])
def test_function_of_two_pins_raises(tmp_path, function):
    with pytest.raises(SwbusError, match="not a single pin|not one data and one enable pin"):
        tbuf_map(one_driver(tmp_path, function, "TE_B"), "nokit_tbuf")


def test_missing_cell_raises(tmp_path):
    with pytest.raises(SwbusError, match="nokit_other is not in"):
        tbuf_map(nokit_library(tmp_path), "nokit_other")


def test_missing_library_raises(tmp_path):
    with pytest.raises(SwbusError, match="does not exist"):
        tbuf_map(tmp_path / "none.lib", "nokit_tbuf")
    with pytest.raises(SwbusError, match="does not exist"):
        map_design(BUS, tmp_path / "none.lib", tmp_path)


def test_garbled_library_raises(tmp_path):
    garbled = nokit_library(tmp_path, NOKIT[: len(NOKIT) // 2])
    with pytest.raises(SwbusError, match="garbled"):
        tbuf_map(garbled, "nokit_tbuf")
    with pytest.raises(SwbusError, match="garbled"):
        map_design(BUS, garbled, tmp_path)


def test_library_without_latch_fails_in_yosys(tmp_path):
    library = nokit_library(tmp_path, NOKIT.replace(cell_text(NOKIT, "nokit_latch"), ""))
    with pytest.raises(SwbusError, match="yosys exited.*D latches are not supported"):
        map_design(BUS, library, tmp_path / "run")


def test_library_without_inverter_raises(tmp_path):
    library = nokit_library(tmp_path, NOKIT.replace(cell_text(NOKIT, "nokit_inv"), ""))
    with pytest.raises(SwbusError, match="no inverter"):
        map_design(BUS, library, tmp_path / "run")


@pytest.mark.parametrize("text", [
    "",
    "   Chip area for module '\\bus': n/a\n",
    "   Chip area for module '\\bus': nan\n",
    "   Chip area for module '\\other': 12.5\n",
])
def test_unparsed_area_raises(text):
    with pytest.raises(SwbusError, match="chip area"):
        chip_area(text, "bus", "yosys.log")


def test_sta_warning_fails(tmp_path):
    library = nokit_library(tmp_path)
    mapping = map_design(BUS, library, tmp_path / "run")
    text = mapping.netlist.read_text()
    mapping.netlist.write_text(text.replace("nokit_inv ", "nokit_none ", 1))
    with pytest.raises(SwbusError, match="Warning.*nokit_none not found"):
        mapped_path(mapping.netlist, library, tmp_path / "run")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SwbusError, match="does not exist"):
        mapped_path(tmp_path / "none.v", nokit_library(tmp_path), tmp_path)


def test_no_path_fails(tmp_path):
    design = tmp_path / "spare.v"
    design.write_text(BUS.read_text().replace("output wire out", "output wire out,\n    output wire spare")
                      .replace("assign out = ~shared;", "assign out = ~shared;\n    assign spare = ~sel;"))
    library = nokit_library(tmp_path)
    mapping = map_design(design, library, tmp_path / "run")
    with pytest.raises(SwbusError, match="no path from a latch through shared to spare"):
        mapped_path(mapping.netlist, library, tmp_path / "run", to="spare")
