import json
import shutil
import subprocess

import pytest

from swbus import SwbusError
from swbus.bus import (NEIGHBOURS, PIN_STUB_OHM, Case, bus_cells, check_case, layer_rc, net_load, listed_miss,
                       read_case, segment, write_case)
from swbus.kit import ROOT, load_kit
from swbus.kitlib import Liberty
from swbus.sta import Stage, check_axes, scaled_spef, stages, time_factor
from swbus.target import target_of

from conftest import CASES

LIBRARY = ROOT / "lib" / "sky130hd" / "swbus_sky130hd_tt_025C_1v80.lib"
WRITTEN = Liberty(LIBRARY)
TARGET = target_of(load_kit("sky130hd"))
CASE = {"kit": "sky130hd", "driver": "sky130_fd_sc_hd__ebufn_1", "segments": 3, "segment_um": 20.0,
        "layer": "met1", "eta": 1.0}


def sample_case():
    return check_case(dict(CASE), "test")


def test_layer_rc_from_the_platform_in_si_units():
    ohm, farad = layer_rc(TARGET, "met1")
    # setRC.tcl: met1 8.929e-04 kohm/um and 1.72375E-04 pF/um
    assert ohm == pytest.approx(0.8929)
    assert farad == pytest.approx(0.172375e-15, rel=1e-9, abs=0)


def spef_totals(text, net):
    block = text.split(f"*D_NET {net} ")[1].split("*END")[0]
    caps = block.split("*CAP")[1].split("*RES")[0].split("\n")
    ground = sum(float(line.split()[2]) for line in caps if len(line.split()) == 3)
    coupling = sum(float(line.split()[3]) for line in caps if len(line.split()) == 4)
    resistance = sum(float(line.split()[3]) for line in block.split("*RES")[1].split("\n")
                     if len(line.split()) == 4 and "bus_" in line.split()[2])
    return ground, coupling, resistance


def test_spef_of_the_victim_against_a_hand_calculation(build):
    folder, _ = write_case(sample_case(), TARGET, WRITTEN)
    ground, coupling, resistance = spef_totals((folder / "bus.spef").read_text(), "bus_v")
    # hand calculation: 3 segments of 20 um, CT = 20 * 0.172375 fF = 3.4475 fF, Cc = CT to each of two aggressors
    assert ground == pytest.approx(3 * 3.4475, rel=1e-4)
    assert coupling == pytest.approx(2 * 3 * 3.4475, rel=1e-4)
    assert resistance == pytest.approx(3 * 20 * 0.8929, rel=1e-4)
    aggressor_ground, aggressor_coupling, _ = spef_totals((folder / "bus.spef").read_text(), "bus_a1")
    # the grounded line outside the aggressor adds its coupling to the aggressor's ground capacitance
    assert aggressor_ground == pytest.approx(2 * 3 * 3.4475, rel=1e-4)
    assert aggressor_coupling == pytest.approx(3 * 3.4475, rel=1e-4)


def report_net(folder, factor):
    text = (folder / f"factor{factor:g}.net.txt").read_text()
    return float(text.split("Wire capacitance:")[1].split()[0].split("-")[0]) * 1e-12


@pytest.mark.parametrize("factor", [1, 2])
def test_opensta_net_load_at_each_factor(tools, build, factor):
    folder, cells = write_case(sample_case(), TARGET, WRITTEN)
    time_factor(folder, WRITTEN, cells, factor)
    seg = segment(sample_case(), TARGET)
    # hand calculation: ground 3 CT plus factor times the coupling to both aggressors
    expected = 3 * seg.ground + factor * 2 * 3 * seg.coupling
    assert report_net(folder, factor) == pytest.approx(expected, rel=1e-3, abs=0)
    other = 3 - factor
    assert report_net(folder, factor) != pytest.approx(3 * seg.ground + other * 2 * 3 * seg.coupling, rel=0.05, abs=0)
    assert net_load(sample_case(), cells, WRITTEN, factor, TARGET) == pytest.approx(
        expected + 3 * WRITTEN.pin_capacitance(cells.driver, cells.driver_out)
        + WRITTEN.pin_capacitance(cells.receiver, cells.receiver_in), rel=1e-6, abs=0)


def test_wire_delay_against_a_hand_elmore_calculation(tools, build):
    case = sample_case()
    folder, cells = write_case(case, TARGET, WRITTEN)
    path = time_factor(folder, WRITTEN, cells, 1)["rise"]
    wire = [s for s in stages(path, 100e-12) if s.wire and s.start == f"drive_v/{cells.driver_out}"][0]
    seg = segment(case, TARGET)
    node = seg.ground + 2 * seg.coupling
    far = (2 * WRITTEN.pin_capacitance(cells.driver, cells.driver_out)
           + WRITTEN.pin_capacitance(cells.receiver, cells.receiver_in))
    # hand calculation: R times the capacitance downstream of it, pi sections of half a node at each end
    downstream = [2.5 * node + far, 1.5 * node + far, 0.5 * node + far]
    elmore = sum(seg.resistance * c for c in downstream) + PIN_STUB_OHM * WRITTEN.pin_capacitance(
        cells.receiver, cells.receiver_in)
    assert wire.delay == pytest.approx(elmore, rel=0.02, abs=0.1e-12)


def library_without(tmp_path, cell):
    text = LIBRARY.read_text()
    start = text.index(f"  cell ({cell})")
    depth, end = 0, start
    for end in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0 and text[end] == "}":
            break
    path = tmp_path / "without.lib"
    path.write_text(text[:start] + text[end + 1:])
    return path


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__inv_1"])
def test_library_without_the_latch_or_receiver_leaves_every_case_out_by_name(build, tmp_path, cell):
    kit = load_kit("sky130hd")
    library = library_without(tmp_path, cell)
    for data in ({**CASE, "segments": n} for n in (3, 4, 5)):
        case = check_case(data, "test")
        with pytest.raises(SwbusError, match=f"case {case.name} is left out: the written library lacks {cell} "
                                             f"\\(signoff/pending names no miss of {cell}\\)"):
            bus_cells(target_of(kit), case, Liberty(library))


def test_a_left_out_case_carries_its_cells_listed_miss(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# header naming sky130_fd_sc_hd__inv_1 is not a row\n"
                       "sky130hd:arcs:sky130_fd_sc_hd__inv_1/x  1.4 of the bound\nother:row  reason\n")
    assert listed_miss("sky130_fd_sc_hd__inv_1", pending) == "sky130hd:arcs:sky130_fd_sc_hd__inv_1/x  1.4 of the bound"
    assert listed_miss("sky130_fd_sc_hd__dlxtp_1", pending) == "signoff/pending names no miss of sky130_fd_sc_hd__dlxtp_1"


@pytest.mark.parametrize("change, message", [
    ({"segments": None}, "missing segments"),
    ({"layer": "met9"}, "no layer 'met9'"),
    ({"segments": 2}, "3, 4 or 5"),
    ({"segments": 6}, "3, 4 or 5"),
    ({"eta": -0.1}, "not a ratio of zero or more"),
    ({"kit": "nokit"}, "unknown kit 'nokit'"),
    ({"driver": "sky130_fd_sc_hd__inv_1"}, "no three-state driver"),
    ({"colour": "red"}, "unknown colour"),
])
def test_bad_case_file_fails_and_writes_nothing(build, tmp_path, change, message):
    data = {**CASE, **change}
    lines = [f"{key} = {json.dumps(value)}" for key, value in data.items() if value is not None]
    path = tmp_path / "case.toml"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SwbusError, match=message):
        write_case(read_case(path), TARGET, WRITTEN)
    assert not (build / "bus").exists()


def test_garbled_or_missing_case_file_fails(tmp_path):
    path = tmp_path / "case.toml"
    path.write_text("kit = \n")
    with pytest.raises(SwbusError, match="case.toml"):
        read_case(path)
    with pytest.raises(SwbusError, match="does not exist"):
        read_case(tmp_path / "none.toml")


def test_load_just_past_an_axis_end_fails_and_just_inside_passes():
    cells = bus_cells(TARGET, sample_case(), WRITTEN)
    (slew_low, _), (load_low, load_high) = WRITTEN.delay_axes(cells.driver, cells.driver_out, cells.driver_in)

    def stage(load, slew=slew_low * 1.5e-9):
        return Stage("drive_v", cells.driver, cells.driver_in, cells.driver_out, 1e-10, slew, 1e-10, load)

    check_axes([stage(load_high * 0.999e-12)], WRITTEN, 1e-9, 1e-12)
    with pytest.raises(SwbusError, match="outside its table"):
        check_axes([stage(load_high * 1.001e-12)], WRITTEN, 1e-9, 1e-12)
    with pytest.raises(SwbusError, match="input slew"):
        check_axes([stage(load_low * 2e-12, slew=slew_low * 0.999e-9)], WRITTEN, 1e-9, 1e-12)


def test_scaled_spef_multiplies_only_coupling_and_fails_on_a_garbled_line():
    text = "*D_NET n 3\n*CAP\n1 a:1 1.5\n2 a:1 b:1 2\n\n*RES\n1 a:1 a:2 10\n*END\n"
    scaled = scaled_spef(text, 2)
    assert "1 a:1 1.5" in scaled and "2 a:1 b:1 4" in scaled and "1 a:1 a:2 10" in scaled
    with pytest.raises(SwbusError, match="garbled"):
        scaled_spef(text.replace("2 a:1 b:1 2", "2 a:1 b:1 two"), 2)


def test_opensta_reads_every_coupling_factor_alike(tools, build):
    """The reason for the scaled SPEFs (design review DR-23); a fixed OpenSTA fails this test."""
    folder, _ = write_case(sample_case(), TARGET, WRITTEN)
    loads = []
    for factor in (1, 2):
        script = folder / f"probe{factor}.tcl"
        script.write_text(f'read_liberty "{LIBRARY}"\nread_verilog path.v\nlink_design path\n'
                          f"read_spef -coupling_reduction_factor {factor} bus.spef\n"
                          f"report_net -digits 6 bus_v\n")
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name], cwd=folder,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout
        loads.append(float(done.stdout.split("Wire capacitance:")[1].split()[0].split("-")[0]))
    assert loads[0] == loads[1]


def test_a_user_case_file_is_built_and_timed(tools, build):
    case = read_case(CASES / "bus" / "sky130hd_ebufn_1_n4_met1_30um.toml")
    assert case.name == "ebufn_1-n4-met1-30um-eta0.8"
    folder, cells = write_case(case, TARGET, WRITTEN)
    assert folder == build / "bus" / "sky130hd" / case.name
    paths = time_factor(folder, WRITTEN, cells, 1)
    assert set(paths) == {"rise", "fall"}
    assert all(path["arrival"] > 0 for path in paths.values())


def test_a_driver_whose_paths_miss_leaves_its_cases_out_of_ci_and_the_library(tmp_path):
    from swbus.bus import ci_cases

    kit = load_kit("sg13g2")
    assert kit.path_misses == {}
    assert {case.driver for case in ci_cases(kit)} == set(kit.tristate)
    missed = tmp_path / "sg13g2.toml"
    missed.write_text(kit.source.read_text() + '\n[path_misses]\nsg13g2_einvn_8 = "+10.5% opposite rise at N = 4"\n')
    kit = load_kit("sg13g2", tmp_path)
    assert set(kit.path_misses) == {"sg13g2_einvn_8"}
    chosen = ci_cases(kit)
    assert chosen and {case.driver for case in chosen} == set(kit.tristate) - {"sg13g2_einvn_8"}
    missed.write_text(missed.read_text().replace('sg13g2_einvn_8 = "', 'sg13g2_inv_1 = "', 1))
    with pytest.raises(SwbusError, match="path_misses names sg13g2_inv_1"):
        load_kit("sg13g2", tmp_path)


REPORT = """\
        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
               0.100000    0.000000    0.000000   clock gate_v (rise edge)
               0.100000    0.000000    0.000000 ^ latch_v/GATE (sky130_fd_sc_hd__dlxtp_1)
   0.004112    0.050831    0.241917    0.241917 ^ latch_v/Q (sky130_fd_sc_hd__dlxtp_1)
               0.050831    0.000000    0.241917 ^ drive_v/A (sky130_fd_sc_hd__einvp_2)
   0.048266    0.179243    0.156751    0.398668 v drive_v/Z (sky130_fd_sc_hd__einvp_2)
                                       0.398668   data arrival time
               0.100000   20.000000   20.000000   clock gate_v (rise edge)
"""


def test_pin_arrivals_of_a_text_report_and_a_pin_given_twice():
    from swbus.sta import pin_arrivals

    found = pin_arrivals(REPORT, 1e-9)
    assert found == pytest.approx({"latch_v/GATE": 0.0, "latch_v/Q": 0.241917e-9, "drive_v/A": 0.241917e-9,
                                   "drive_v/Z": 0.398668e-9}, abs=1e-18)
    doubled = REPORT.replace("v drive_v/Z", "v latch_v/Q")
    with pytest.raises(SwbusError, match="given twice"):
        pin_arrivals(doubled, 1e-9)


def test_a_stage_whose_pin_the_text_report_lacks_fails():
    from swbus.sta import pin_arrivals

    points = [{"instance": "latch_v", "cell": "dlxtp", "pin": pin, "arrival": 0.0, "slew": 0.0}
              for pin in ("latch_v/GATE", "latch_v/Q")] + [
             {"instance": "drive_v", "cell": "einvp", "pin": pin, "arrival": 0.0, "slew": 0.0}
             for pin in ("drive_v/A", "drive_v/Z")]
    path = {"source_clock_path": points[:1], "source_path": points[1:], "endpoint": "out_v",
            "arrivals": pin_arrivals(REPORT, 1e-9)}
    found = stages(path, 100e-12)
    assert [round(stage.delay * 1e15) for stage in found] == [241917, 0, 156751]
    del path["arrivals"]["drive_v/A"]
    with pytest.raises(SwbusError, match="no arrival at drive_v/A"):
        stages(path, 100e-12)
