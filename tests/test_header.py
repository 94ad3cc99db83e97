import re

import pytest

from swbus import SwbusError
from swbus.header import THRESHOLDS, disable_current_pct
from swbus.kitlib import Liberty
from swbus.kit import load_kit

from conftest import CASES

HEADERS = CASES / "headers"


def read_header(path):
    """The header of a Liberty file as a stage reads it."""
    return Liberty(path).header


def test_full_header_reads():
    header = read_header(HEADERS / "full.lib")
    assert header.scale["time_unit"] == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert header.scale["capacitive_load_unit"] == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert header.threshold("slew_upper_threshold_pct", "fall") == pytest.approx(0.8)
    assert header.operating_conditions == "case_tt"
    assert header.disable_current_pct is None


@pytest.mark.parametrize("name", THRESHOLDS + ["slew_derate_from_library", "time_unit", "nom_voltage"])
def test_missing_attribute_is_named(tmp_path, name):
    text = (HEADERS / "full.lib").read_text()
    case = tmp_path / f"without_{name}.lib"
    case.write_text(re.sub(rf"^\s*{name} :.*\n", "", text, flags=re.M))
    with pytest.raises(SwbusError, match=rf"{case}.*{name}|{name}.*{case}"):
        read_header(case)


def test_missing_load_unit_is_named(tmp_path):
    case = tmp_path / "no_load_unit.lib"
    case.write_text((HEADERS / "full.lib").read_text().replace("  capacitive_load_unit (1, pf);\n", ""))
    with pytest.raises(SwbusError, match="capacitive_load_unit"):
        read_header(case)


def test_garbled_file_fails():
    with pytest.raises(SwbusError, match="garbled.lib"):
        read_header(HEADERS / "garbled.lib")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SwbusError, match="does not exist"):
        read_header(tmp_path / "none.lib")


@pytest.mark.parametrize("line", ['time_unit : "1nF";', "slew_upper_threshold_pct_rise : 101;",
                                  "slew_lower_threshold_pct_rise : 85;", "slew_derate_from_library : 0;"])
def test_garbled_attribute_fails(tmp_path, line):
    name = line.split()[0]
    text = re.sub(rf"^\s*{name} :.*$", "  " + line, (HEADERS / "full.lib").read_text(), flags=re.M)
    case = tmp_path / "case.lib"
    case.write_text(text)
    with pytest.raises(SwbusError, match=name):
        read_header(case)


def test_disable_override_and_default():
    kit = load_kit("sky130hd")
    assert disable_current_pct(read_header(HEADERS / "override.lib"), kit) == 30
    assert disable_current_pct(read_header(HEADERS / "full.lib"), kit) == kit.disable_current_pct == 20


def test_disable_override_garbled_fails():
    with pytest.raises(SwbusError, match="swbus_disable_current_pct"):
        read_header(HEADERS / "override_garbled.lib")


@pytest.mark.parametrize("value, good", [(0, False), (0.001, True), (99.999, True), (100, False)])
def test_disable_override_limits(tmp_path, value, good):
    case = tmp_path / "case.lib"
    case.write_text((HEADERS / "override.lib").read_text().replace(
        "swbus_disable_current_pct : 30;", f"swbus_disable_current_pct : {value};"))
    if good:
        assert read_header(case).disable_current_pct == value
    else:
        with pytest.raises(SwbusError, match="swbus_disable_current_pct"):
            read_header(case)


def test_straight_ramp_without_waveform():
    header = read_header(HEADERS / "full.lib")
    points = header.input_edge(0.3e-9)
    assert points == [(0.0, 0.0), (pytest.approx(0.5e-9, rel=1e-9, abs=0), 1.0)]
    falling = header.input_edge(0.3e-9, rising=False)
    assert [v for _, v in falling] == [1.0, 0.0]


def test_driver_waveform_between_and_beyond_slews():
    header = read_header(HEADERS / "waveform.lib")
    times = [t for t, _ in header.input_edge(0.55e-9)]
    assert times == pytest.approx([0.0, 0.5e-9, 1.2e-9], rel=1e-9, abs=0)
    times = [t for t, _ in header.input_edge(2e-9)]
    assert times == pytest.approx([0.0, 1.8e-9, 4.2e-9], rel=1e-9, abs=0)


@pytest.mark.parametrize("kit_name, time_unit, vdd", [("sky130hd", 1e-9, 1.8), ("sg13g2", 1e-9, 1.2)])
def test_kit_headers(tools, kit_name, time_unit, vdd):
    kit = load_kit(kit_name)
    header = read_header(kit.liberty(kit.typical))
    assert header.scale["time_unit"] == time_unit
    assert header.nom_voltage == vdd
    assert header.threshold("input_threshold_pct", "rise") == 0.5
    assert header.disable_current_pct is None
