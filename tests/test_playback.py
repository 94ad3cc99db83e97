import json

import pytest

from swbus import SwbusError
from swbus.bus import check_case, write_case
from swbus.kit import ROOT, load_kit
from swbus.kitlib import Liberty
from swbus.paths_bench import error_pct, figure
from swbus.playback import model_files, read_spef, read_verilog
from swbus.spice import Run, RunFailed, execute, render

from conftest import reference, run_patched

LIBRARY = ROOT / "lib" / "sky130hd" / "swbus_sky130hd_tt_025C_1v80.lib"
CASE = {"kit": "sky130hd", "driver": "sky130_fd_sc_hd__ebufn_1", "segments": 3, "segment_um": 20.0,
        "layer": "met1", "eta": 1.0}


def crossing_deck(tmp_path, out_points, drive="pwl(0 1.8 1.3n 1.8 1.5n 0)"):
    """The path deck's measures on waveforms written here: a gate edge at 1 ns and the given output."""
    empty = tmp_path / "empty.sp"
    empty.write_text("* no cells\n")
    sources = ["vgate gate_v 0 pwl(0 0 1n 0 1.1n 1.8)",
               "vq q_v 0 pwl(0 1.8 1.2n 1.8 1.3n 0)",
               f"vdrive drive_v_z 0 {drive}",
               "vrecv receive_v_a 0 pwl(0 1.8 1.4n 1.8 1.6n 0)",
               "vout out_v 0 pwl(" + " ".join(f"{t}n {v}" for t, v in out_points) + ")"]
    values = {"case": "made-up", "kind": "quiet", "edge": "rise", "models": "",
              "netlists": f'.include "{empty}"', "temp": "25", "supplies": "", "instances": "", "parasitics": "",
              "sources": "\n".join(sources),
              "loads": "rload out_v 0 1meg", "q": "q_v", "out": "out_v", "gate": "gate_v", "launch": "0.9n",
              "gate_level": "0.9", "out_level": "0.9", "out_direction": "rise", "driver_in": "q_v",
              "driver_out": "drive_v_z", "receiver_in": "receive_v_a", "half": "0.9", "q_direction": "fall", "bus_direction": "fall",
              "extra": ""}
    deck = render("path.sp", values, [{"max_step": "1e-12", "stop": "6e-09"}])
    return execute(Run(tmp_path / "run", deck, 1, ("before", "settled", "delay", "first", "bus", "q_at", "gate_at",
                                                   "z_at", "a_at")))


def test_one_clean_crossing(tools, tmp_path):
    value = crossing_deck(tmp_path, [(0, 0), (2.0, 0), (2.2, 1.8)]).values[0]
    # hand calculation: the gate crosses 0.9 V at 1.05 ns, the output at 2.1 ns
    assert value["delay"] == pytest.approx(1.05e-9, abs=2e-12)
    assert value["first"] == pytest.approx(value["delay"], abs=1e-12)


def test_stage_ends_against_the_waveforms(tools, tmp_path):
    from swbus.playback import stage_delays

    value = crossing_deck(tmp_path, [(0, 0), (2.0, 0), (2.2, 1.8)]).values[0]
    # hand calculation: 0.9 V is crossed by the gate at 1.05 ns, Q at 1.25 ns, the driver output at
    # 1.4 ns, the receiver input at 1.5 ns and the output at 2.1 ns
    expected = {"latch": 0.2e-9, "driver": 0.15e-9, "wire": 0.1e-9, "receiver": 0.6e-9}
    found = stage_delays(value)
    assert found == pytest.approx(expected, abs=2e-12)
    assert sum(found.values()) == pytest.approx(value["delay"], abs=1e-15)


def test_a_driver_output_that_never_crosses_fails(tools, tmp_path):
    with pytest.raises(RunFailed, match="z_at"):
        crossing_deck(tmp_path, [(0, 0), (2.0, 0), (2.2, 1.8)], drive="pwl(0 1.8 1.3n 1.8 1.5n 1.0)")


def test_dip_back_and_cross_again_counts_the_last(tools, tmp_path):
    value = crossing_deck(tmp_path, [(0, 0), (2.0, 0), (2.2, 1.8), (2.6, 1.8), (2.8, 0.3), (3.5, 0.3),
                                     (3.7, 1.8)]).values[0]
    assert value["first"] == pytest.approx(1.05e-9, abs=2e-12)
    # hand calculation: the last rise passes 0.9 V at 3.5 ns + 0.2 ns * 0.6 / 1.5, 3.58 ns
    assert value["delay"] == pytest.approx(3.58e-9 - 1.05e-9, abs=2e-12)


def test_output_that_never_crosses_fails(tools, tmp_path):
    with pytest.raises(RunFailed, match="delay"):
        crossing_deck(tmp_path, [(0, 0), (6.0, 0.5)])


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_error_and_its_worst_in_either_order(order):
    errors = {"a": error_pct(1.05e-9, 1.0e-9), "b": error_pct(0.8e-9, 1.0e-9)}
    assert errors["a"] == pytest.approx(5.0) and errors["b"] == pytest.approx(-20.0)
    assert max(abs(errors[name]) for name in order) == pytest.approx(20.0)
    with pytest.raises(SwbusError, match="not a delay"):
        error_pct(1e-9, 0.0)
    assert figure("ebufn_1-n3-met1-20um-eta1", "quiet") == "ebufn_1_n3_met1_20um_eta1_quiet"


def test_netlist_and_spef_readers_fail_on_garbled_lines(build, tmp_path):
    folder, _ = write_case(check_case(dict(CASE), "test"), reference("sky130hd"), Liberty(LIBRARY))
    netlist = read_verilog(folder / "path.v")
    assert len(netlist.instances) == 15 and "out_v" in netlist.outputs
    nets = read_spef(folder / "bus.spef")
    assert set(nets) == {"bus_v", "bus_a1", "bus_a2"}
    assert len(nets["bus_v"].resistors) == 3 + 3 and len(nets["bus_v"].pins) == 4
    garbled = tmp_path / "garbled.spef"
    garbled.write_text((folder / "bus.spef").read_text().replace("*RES\n1 ", "*RES\n1 x y z w\n1 ", 1))
    with pytest.raises(SwbusError, match="garbled"):
        read_spef(garbled)
    broken = tmp_path / "broken.v"
    broken.write_text((folder / "path.v").read_text().replace("));\n", "))\n", 1))
    with pytest.raises(SwbusError, match="not an instance"):
        read_verilog(broken)


def test_model_files_follow_the_named_section_and_nested_includes(tmp_path):
    (tmp_path / "inner").mkdir()
    (tmp_path / "inner" / "fet.spice").write_text("* fet\n.include deeper.spice\n")
    (tmp_path / "inner" / "deeper.spice").write_text("* deeper\n")
    (tmp_path / "slow.spice").write_text("* slow\n")
    top = tmp_path / "top.lib"
    top.write_text(".lib tt\n.include inner/fet.spice\n.endl tt\n.lib ss\n.include slow.spice\n.endl ss\n")
    files = model_files([f".lib {top} tt"])
    assert files == sorted([top.resolve(), (tmp_path / "inner" / "fet.spice").resolve(),
                            (tmp_path / "inner" / "deeper.spice").resolve()])
    (tmp_path / "inner" / "deeper.spice").unlink()
    with pytest.raises(SwbusError, match="does not exist"):
        model_files([f".lib {top} tt"])
    with pytest.raises(SwbusError, match="no section ff"):
        model_files([f".lib {top} ff"])
    with pytest.raises(SwbusError, match="no model file"):
        model_files(["* nothing"])


def sg13g2_plan(tmp_path, monkeypatch):
    """A plan of the sample sg13g2 case whose kit reads a copy of its model files."""
    import dataclasses
    import shutil
    from swbus.playback import Plan
    from swbus.target import target_of

    kit = load_kit("sg13g2")
    corner = kit.corner(kit.typical)
    copies = tmp_path / "models"
    copies.mkdir()
    for path in model_files(corner.models):
        shutil.copy(path, copies / path.name)
    top = corner.models[0].split()
    moved = dataclasses.replace(corner, models=[" ".join([top[0], str(copies / "cornerMOSlv.lib"), *top[2:]])])
    monkeypatch.setitem(kit.corners, corner.name, moved)
    library = ROOT / "lib" / "sg13g2" / "swbus_sg13g2_typ_1p20V_25C.lib"
    case = check_case({"kit": "sg13g2", "driver": "sg13g2_ebufn_2", "segments": 3, "segment_um": 100.0,
                       "layer": "Metal2", "eta": 1.0}, "test")
    target = target_of(kit)
    folder, cells = write_case(case, target, Liberty(library))
    plan = Plan(case, "quiet", "rise", ("v",), 1.0, 3e-9, 6e-9, 1e-11)
    return plan, cells, target, copies, folder


def test_the_cache_serves_the_same_deck_and_runs_a_changed_one_again(build, tmp_path, monkeypatch):
    from swbus import playback

    plan, cells, target, copies, case_dir = sg13g2_plan(tmp_path, monkeypatch)
    folder, _, _, _ = playback.cached_run(plan, cells, target)
    assert playback.cached_run(plan, cells, target)[0] == folder
    folder.mkdir(parents=True)
    (folder / "result.json").write_text(json.dumps({"served": True}))

    def no_simulation(run):
        raise AssertionError("a cached deck was simulated again")

    from swbus import jobs

    monkeypatch.setattr(jobs, "execute", lambda run, partial=False: no_simulation(run))
    assert playback.run_plan(plan, cells, target) == {"served": True}

    # a model file that a model file includes changes: a new folder, so the deck runs again
    nested = copies / "sg13g2_moslv_parm.lib"
    nested.write_text(nested.read_text() + "\n* changed\n")
    changed_model = playback.cached_run(plan, cells, target)[0]
    assert changed_model != folder
    with pytest.raises(AssertionError, match="simulated again"):
        playback.run_plan(plan, cells, target)

    # one resistor of the SPEF changes: a new folder again
    spef = case_dir / "bus.spef"
    text = spef.read_text()
    first_res = text.index("*RES\n") + len("*RES\n")
    line_end = text.index("\n", first_res)
    words = text[first_res:line_end].split()
    words[-1] = f"{float(words[-1]) * 1.01:g}"
    spef.write_text(text[:first_res] + " ".join(words) + text[line_end:])
    assert playback.cached_run(plan, cells, target)[0] not in (folder, changed_model)


def files_record(plan, cells, target):
    """A record of a plan's case with the files of its deck and no run."""
    from swbus.playback import build_record, provenance, record_files

    netlists = target.netlists([cells.latch, cells.driver, cells.receiver])
    return build_record(plan.case, target, record_files(provenance(target, netlists)), {})


def test_the_bench_fails_on_a_changed_model_file_and_on_another_temperature(build, tmp_path, monkeypatch):
    from swbus.paths_bench import check_provenance

    plan, cells, target, copies, _ = sg13g2_plan(tmp_path, monkeypatch)
    kit = target.kit
    record = files_record(plan, cells, target)
    signoff_header = tmp_path / "header.spice"
    signoff_header.write_text(f"* typ\n.lib {copies / 'cornerMOSlv.lib'} mos_tt\n.temp 25\n.param vdd=1.2\n")
    used = {cells.latch, cells.driver, cells.receiver}
    check_provenance(record, signoff_header, kit.spice, used)

    nested = copies / "sg13g2_moslv_mod.lib"
    original = nested.read_text()
    nested.write_text(original + "\n* changed\n")
    with pytest.raises(SwbusError, match="sg13g2_moslv_mod.lib has changed since the playback"):
        check_provenance(record, signoff_header, kit.spice, used)
    nested.write_text(original)
    check_provenance(record, signoff_header, kit.spice, used)

    signoff_header.write_text(signoff_header.read_text().replace(".temp 25", ".temp 27"))
    with pytest.raises(SwbusError, match="ran at 25"):
        check_provenance(record, signoff_header, kit.spice, used)


def test_the_bench_fails_on_a_model_file_that_the_header_does_not_name(build, tmp_path, monkeypatch):
    from swbus.paths_bench import check_provenance

    plan, cells, target, copies, _ = sg13g2_plan(tmp_path, monkeypatch)
    kit = target.kit
    record = files_record(plan, cells, target)
    signoff_header = tmp_path / "header.spice"
    signoff_header.write_text(f"* typ\n.include {copies / 'sg13g2_moslv_parm.lib'}\n.temp 25\n")
    with pytest.raises(SwbusError, match="sg13g2_moslv_mod.lib, which the sign-off's header does not name"):
        check_provenance(record, signoff_header, kit.spice, {cells.driver})


def test_half_the_time_step_agrees_within_half_a_percent(tools, build):
    """Design review DR-3: the largest step of a fiftieth of the quiet bus delay is fine enough."""
    from swbus.bus import CLOCK_TRANSITION
    from swbus.playback import STEP_SHARE, plan_run, run_plans
    from swbus.sta import time_case

    target = reference("sky130hd")
    case = check_case(dict(CASE), "test")
    written = Liberty(LIBRARY)
    folder, cells = write_case(case, target, written)
    timed = time_case(folder, written, cells, (1, 2), CLOCK_TRANSITION)
    timed = json.loads(json.dumps(timed))
    quiet = run_plans([(plan_run(case, "quiet", edge, timed, timed["1"][edge]["bus_delay"] / STEP_SHARE), cells)
                       for edge in ("rise", "fall")], target, 2)
    plans = [(plan_run(case, "quiet", edge, timed, result["bus_delay"] / STEP_SHARE / share), cells)
             for edge, result in zip(("rise", "fall"), quiet) for share in (1, 2)]
    full_rise, half_rise, full_fall, half_fall = run_plans(plans, target, 2)
    assert half_rise["step"] == pytest.approx(full_rise["step"] / 2, rel=1e-9, abs=0)
    for full, half in ((full_rise, half_rise), (full_fall, half_fall)):
        assert abs(half["delay"] - full["delay"]) <= 0.005 * half["delay"]


def test_each_stage_of_a_short_bus_against_opensta(tools, build):
    from swbus.bus import CLOCK_TRANSITION
    from swbus.playback import STAGES, STEP_SHARE, plan_run, run_plans
    from swbus.report import timed_stages
    from swbus.sta import time_case

    target = reference("sky130hd")
    case = check_case(dict(CASE), "test")
    written = Liberty(LIBRARY)
    folder, cells = write_case(case, target, written)
    timed = json.loads(json.dumps(time_case(folder, written, cells, (1, 2), CLOCK_TRANSITION)))
    edges = ("rise", "fall")
    played = run_plans([(plan_run(case, "quiet", edge, timed, timed["1"][edge]["bus_delay"] / STEP_SHARE), cells)
                        for edge in edges], target, 2)
    # the stages of either side are differences of one list of crossings, so they add up to the path
    # whatever a crossing is; this short bus has a wire of about 1 ps, and the long bus below holds
    # the driver and wire boundary
    for edge, result in zip(edges, played):
        sta = timed_stages(timed["1"][edge])
        spice = result["stages"]
        assert set(spice) == set(STAGES) and all(value > 0 for value in spice.values())
        for name in STAGES:
            assert spice[name] == pytest.approx(sta[name], rel=0.3, abs=5e-12)


def played_wire_stages(build):
    """The ngspice wire stage of each edge of the sg13g2_ebufn_8 bus at N = 4 with 250 um of Metal2,
    quiet, and the Elmore delay of its SPEF tree from the driver output to the receiver input."""
    from swbus.bus import CLOCK_TRANSITION
    from swbus.playback import STEP_SHARE, plan_run, run_plans
    from swbus.sta import time_case

    from spef_tree import elmore, pin_edge_capacitance

    library = ROOT / "lib" / "sg13g2" / "swbus_sg13g2_typ_1p20V_25C.lib"
    target = reference("sg13g2")
    case = check_case({"kit": "sg13g2", "driver": "sg13g2_ebufn_8", "segments": 4, "segment_um": 250.0,
                       "layer": "Metal2", "eta": 1.0}, "test")
    written = Liberty(library)
    folder, cells = write_case(case, target, written)
    timed = json.loads(json.dumps(time_case(folder, written, cells, (1,), CLOCK_TRANSITION)))
    edges = ("rise", "fall")
    played = run_plans([(plan_run(case, "quiet", edge, timed, timed["1"][edge]["bus_delay"] / STEP_SHARE), cells)
                        for edge in edges], target, 2)
    spef = (folder / "bus.spef").read_text()
    found = {}
    for edge, result in zip(edges, played):
        bus_edge = timed["1"][edge]["bus_edge"]
        z = pin_edge_capacitance(library, cells.driver, cells.driver_out, bus_edge)
        a = pin_edge_capacitance(library, cells.receiver, cells.receiver_in, bus_edge)
        hand = elmore(spef, "bus_v", f"drive_v:{cells.driver_out}", f"receive_v:{cells.receiver_in}",
                      {f"far1_v:{cells.driver_out}": z, f"far2_v:{cells.driver_out}": z,
                       f"receive_v:{cells.receiver_in}": a})
        found[edge] = (result["stages"]["wire"], hand)
    return found


def test_the_wire_stage_of_a_long_bus_against_its_elmore_delay(tools, build):
    """The 50% delay of an RC tree is about 0.7 of its Elmore delay for a step and nears it for a slow
    input; the 10% above it is room for the driver's own waveform, which is no ramp."""
    for edge, (wire, hand) in played_wire_stages(build).items():
        assert hand > 0.5e-9, edge
        assert 0.5 * hand <= wire <= 1.1 * hand, (edge, wire, hand)


@pytest.mark.parametrize("patch", ["stage_end_at_driver_input", "stage_end_at_receiver_input"])
def test_a_driver_output_crossing_taken_at_another_node_fails_the_elmore_test(tools, tmp_path, patch):
    found = run_patched(tmp_path, patch,
                        "tests/test_playback.py::test_the_wire_stage_of_a_long_bus_against_its_elmore_delay",
                        "playback", ("swbus", "tests", "decks", "kits", "lib", "sta"))
    assert "1 failed" in found and "wire" in found, found


def timed_and_found(sta_delays, spice_delays):
    from swbus.playback import KINDS

    timed = {f"{factor:g}": {edge: {"delay": sta_delays[(kind, edge)]} for edge in ("rise", "fall")}
             for kind, factor in KINDS.items()}
    found = {key: {"delay": value, "crossings": 1} for key, value in spice_delays.items()}
    return timed, found


@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_the_worse_edge_of_each_kind_in_either_order(worse):
    from swbus.paths_bench import case_errors

    other = "fall" if worse == "rise" else "rise"
    keys = [(kind, edge) for kind in ("quiet", "opposite") for edge in ("rise", "fall")]
    sta = {key: 1.0e-9 for key in keys}
    spice = {key: 1.0e-9 for key in keys}
    sta[("quiet", worse)], sta[("quiet", other)] = 1.08e-9, 0.97e-9
    sta[("opposite", worse)], sta[("opposite", other)] = 0.85e-9, 1.02e-9
    errors = case_errors("made-up", *timed_and_found(sta, spice), report=lambda line: None)
    assert max(abs(v) for v in errors["quiet"].values()) == pytest.approx(8.0)
    assert max(abs(v) for v in errors["opposite"].values()) == pytest.approx(15.0)
    assert errors["opposite"][worse] == pytest.approx(-15.0)


@pytest.mark.parametrize("side", ["sta", "spice"])
def test_an_edge_missing_from_either_side_fails(side):
    from swbus.paths_bench import case_errors

    keys = [(kind, edge) for kind in ("quiet", "opposite") for edge in ("rise", "fall")]
    timed, found = timed_and_found({key: 1e-9 for key in keys}, {key: 1e-9 for key in keys})
    if side == "sta":
        del timed["2"]["fall"]
    else:
        del found[("opposite", "fall")]
    with pytest.raises(SwbusError, match="opposite fall: no " + ("OpenSTA path" if side == "sta" else "playback")):
        case_errors("made-up", timed, found, report=lambda line: None)


def test_a_file_hash_follows_a_change_of_the_file(tmp_path):
    import hashlib
    import os

    from swbus.playback import sha256

    path = tmp_path / "models.lib"
    path.write_text("* first\n")
    assert sha256(path) == hashlib.sha256(b"* first\n").hexdigest()
    path.write_text("* other\n")
    os.utime(path, ns=(1, 1))
    assert sha256(path) == hashlib.sha256(b"* other\n").hexdigest()
