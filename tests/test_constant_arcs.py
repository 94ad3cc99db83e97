import subprocess

import pytest

from swbus.bus import check_case, write_case
from swbus.kit import ROOT
from swbus.kitlib import Liberty
from swbus.sta import stages, time_factor

from conftest import reference
from spef_tree import elmore, pin_edge_capacitance

SG13G2 = ROOT / "lib" / "sg13g2" / "swbus_sg13g2_typ_1p20V_25C.lib"
SKY130 = ROOT / "lib" / "sky130hd" / "swbus_sky130hd_tt_025C_1v80.lib"
EBUFN_8 = {"kit": "sg13g2", "driver": "sg13g2_ebufn_8", "segments": 4, "segment_um": 250.0, "layer": "Metal2",
           "eta": 1.0}
EINVP_2 = {"kit": "sky130hd", "driver": "sky130_fd_sc_hd__einvp_2", "segments": 4, "segment_um": 40.0,
           "layer": "met1", "eta": 1.0}


def wire_delays(folder, library, cells):
    paths = time_factor(folder, Liberty(library), cells, 1)
    found = {}
    for edge, path in paths.items():
        wires = [s for s in stages(path, 100e-12) if s.wire and s.start == f"drive_v/{cells.driver_out}"]
        assert len(wires) == 1
        found[edge] = wires[0].delay
    return found


def test_held_enable_arcs_no_longer_set_the_wire_delay(tools, build):
    """Design review DR-25: without the disabled enable arcs OpenSTA's wire stage is the Elmore sum."""
    folder, cells = write_case(check_case(dict(EBUFN_8), "test"), reference("sg13g2"), Liberty(SG13G2))
    spef = (folder / "bus.spef").read_text()

    # hand calculation: the SPEF tree to the receiver input, with each pin's capacitance of the bus edge
    expected = {}
    for edge, bus_edge in (("rise", "fall"), ("fall", "rise")):
        z = pin_edge_capacitance(SG13G2, cells.driver, cells.driver_out, bus_edge)
        a = pin_edge_capacitance(SG13G2, cells.receiver, cells.receiver_in, bus_edge)
        expected[edge] = elmore(spef, "bus_v", "drive_v:Z", "receive_v:A",
                                {"far1_v:Z": z, "far2_v:Z": z, "receive_v:A": a})
    assert expected["rise"] == pytest.approx(0.7363315e-9, abs=1e-15)

    timed = wire_delays(folder, SG13G2, cells)
    for edge in ("rise", "fall"):
        assert timed[edge] < 0.9 * expected[edge]

    sdc = folder / "path.sdc"
    sdc.write_text("".join(line for line in sdc.read_text().splitlines(keepends=True)
                           if not line.startswith("set_disable_timing")))
    untouched = wire_delays(folder, SG13G2, cells)
    for edge in ("rise", "fall"):
        assert untouched[edge] == pytest.approx(expected[edge], abs=1.5e-15, rel=0)


def test_an_active_high_enable_is_disabled_on_every_driver(tools, build):
    folder, cells = write_case(check_case(dict(EINVP_2), "test"), reference("sky130hd"), Liberty(SKY130))
    assert cells.driver_enable == "TE"
    paths = time_factor(folder, Liberty(SKY130), cells, 1)
    assert all(path["arrival"] > 0 for path in paths.values())

    script = folder / "disabled.tcl"
    script.write_text(f'read_liberty "{SKY130}"\nread_verilog path.v\nlink_design path\nread_sdc path.sdc\n'
                      f"report_disabled_edges\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout
    disabled = {tuple(line.split()[:3]) for line in done.stdout.splitlines() if "constraint" in line}
    for line in ("v", "a1", "a2"):
        for role in ("drive", "far1", "far2"):
            assert (f"{role}_{line}", "TE", "Z") in disabled
    assert not [edge for edge in disabled if edge[1] != "TE"]
