import pytest

from swbus import SwbusError
from swbus.spice import Run, RunFailed, execute, render
from swbus.study import aggressor_levels, aggressor_q, effective_factor, offsets, sweep_maximum


def offset_deck(tmp_path, aggressor_points):
    """The path deck's offset measures on waveforms written here: the victim's Q falls through 0.9 V at 2 ns."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    empty = tmp_path / "empty.sp"
    empty.write_text("* no cells\n")
    sources = ["vgate gate_v 0 pwl(0 0 1n 0 1.1n 1.8)",
               "vq q_v 0 pwl(0 1.8 1.9n 1.8 2.1n 0)",
               "vqa q_a1 0 pwl(" + " ".join(f"{t}n {v}" for t, v in aggressor_points) + ")",
               "vdrive drive_v_z 0 pwl(0 1.8 2.2n 1.8 2.4n 0)",
               "vrecv receive_v_a 0 pwl(0 1.8 2.4n 1.8 2.6n 0)",
               "vout out_v 0 pwl(0 0 2.6n 0 2.8n 1.8)"]
    extra = ("meas tran victim_at when v(q_v)=0.9 fall=1 td=0.9n\n"
             "meas tran aggressor_at when v(q_a1)=0.9 rise=1 td=0.5n")
    values = {"case": "made-up", "kind": "opposite00of09", "edge": "rise", "models": "", "netlist": empty,
              "temp": "25", "supplies": "", "instances": "", "parasitics": "", "sources": "\n".join(sources),
              "loads": "rload out_v 0 1meg", "q": "q_v", "out": "out_v", "gate": "gate_v", "launch": "0.9n",
              "gate_level": "0.9", "out_level": "0.9", "out_direction": "rise", "driver_in": "q_v",
              "driver_out": "drive_v_z", "receiver_in": "receive_v_a", "half": "0.9", "q_direction": "fall",
              "bus_direction": "fall", "extra": extra}
    deck = render("path.sp", values, [{"max_step": "1e-12", "stop": "6e-09"}])
    measures = ("before", "settled", "delay", "first", "bus", "q_at", "victim_at", "aggressor_at")
    value = execute(Run(tmp_path / "run", deck, 1, measures)).values[0]
    return value["aggressor_at"] - value["victim_at"]


def test_offset_follows_the_aggressor_before_and_after_the_victim(tools, tmp_path):
    # hand calculation: the victim crosses at 2.0 ns, the aggressor at the middle of its ramp
    before = offset_deck(tmp_path / "before", [(0, 0), (1.6, 0), (1.8, 1.8)])
    after = offset_deck(tmp_path / "after", [(0, 0), (2.5, 0), (2.7, 1.8)])
    assert before == pytest.approx(-0.3e-9, rel=0, abs=2e-12)
    assert after == pytest.approx(0.6e-9, rel=0, abs=2e-12)


def test_an_aggressor_input_that_never_crosses_fails(tools, tmp_path):
    with pytest.raises(RunFailed, match="aggressor_at"):
        offset_deck(tmp_path, [(0, 0), (6.0, 0.5)])


@pytest.mark.parametrize("reverse", [False, True])
def test_a_maximum_inside_the_window_passes_in_either_order(reverse):
    points = [(-2e-9, 1.0e-9), (-1e-9, 1.4e-9), (0.0, 1.7e-9), (1e-9, 1.3e-9), (2e-9, 1.1e-9)]
    assert sweep_maximum(points[::-1] if reverse else points) == (0.0, 1.7e-9)


@pytest.mark.parametrize("end", ["first", "last"])
@pytest.mark.parametrize("reverse", [False, True])
def test_a_maximum_at_either_end_of_the_window_fails(end, reverse):
    points = [(-2e-9, 1.0e-9), (-1e-9, 1.4e-9), (0.0, 1.3e-9), (1e-9, 1.2e-9), (2e-9, 1.1e-9)]
    if end == "first":
        points[0] = (-2e-9, 1.5e-9)
    else:
        points[-1] = (2e-9, 1.5e-9)
    with pytest.raises(SwbusError, match=f"at the {end} offset"):
        sweep_maximum(points[::-1] if reverse else points)


def test_effective_factor_between_two_factors_and_beyond_the_last():
    points = [(1.0, 1.0e-9), (2.0, 1.4e-9), (3.0, 1.7e-9), (4.0, 2.0e-9)]
    # hand calculation: 1.55 ns lies halfway from 1.4 ns at factor 2 to 1.7 ns at factor 3
    assert effective_factor(points, 1.55e-9) == (pytest.approx(2.5), False)
    assert effective_factor(points[::-1], 1.55e-9) == (pytest.approx(2.5), False)
    assert effective_factor(points, 2.2e-9) == (4.0, True)
    with pytest.raises(SwbusError, match="below the delay at factor 1"):
        effective_factor(points, 0.9e-9)


def test_offsets_and_aggressor_levels():
    assert offsets(9, 2e-9)[0] == -2e-9 and offsets(9, 2e-9)[-1] == 2e-9 and offsets(9, 2e-9)[4] == 0.0
    with pytest.raises(SwbusError, match="odd count"):
        offsets(8, 2e-9)
    # the victim's Q rises (new = 1): opposite aggressors' Q falls, same-direction ones rise
    assert aggressor_q("opposite", 1, False) == (1, 0)
    assert aggressor_q("same", 1, False) == (0, 1)
    assert aggressor_q(1, 1, True) == (0, 0) and aggressor_q(1, 0, False) == (1, 1)
    with pytest.raises(SwbusError, match="no aggressor mode"):
        aggressor_q("sideways", 1, False)


def test_aggressor_bus_levels_through_either_driver():
    # a buffer passes Q to the bus, an inverter turns it over; opposite aggressors' bus always moves
    # against the victim's bus (Q new = 1 is bus 1 through a buffer and bus 0 through an inverter)
    assert aggressor_levels("opposite", 1, False) == [1, 0]
    assert aggressor_levels("same", 1, False) == [0, 1]
    assert aggressor_levels("opposite", 1, True) == [0, 1]
    assert aggressor_levels("same", 1, True) == [1, 0]
    assert aggressor_levels("opposite", 0, True) == [1, 0]


def second_bus_deck(tmp_path, kit, seg, segments, victim_rises, aggressors_rise, load):
    """The three lines written here from the hand segment values: drivers fed by straight ramps that cross
    half the supply together at 1 ns, the far drivers off, the receivers; the bus delay of the victim."""
    import subprocess

    vdd = 1.8
    ports = {"ebufn": "A TE_B VGND VNB VPB VPWR Z", "inv": "A VGND VNB VPB VPWR Y"}
    lines = ["* second view of a bus at zero offset", *kit.corner(kit.signed_corners[0]).models,
             f'.include "{kit.spice}"', ".temp 25", "vgnd vgnd 0 0", "vpwr vpwr 0 1.8", "voff voff 0 1.8",
             "von von 0 0"]
    for name, rises in (("v", victim_rises), ("a1", aggressors_rise), ("a2", aggressors_rise)):
        low, high = (0.0, vdd) if rises else (vdd, 0.0)
        lines.append(f"va_{name} a_{name} 0 pwl(0 {low} 0.95n {low} 1.05n {high})")
        lines.append(f"xdrive_{name} a_{name} von vgnd vgnd vpwr vpwr {name}0 sky130_fd_sc_hd__ebufn_1")
        for far in ("far1", "far2"):
            lines.append(f"x{far}_{name} vgnd voff vgnd vgnd vpwr vpwr {name}{segments} sky130_fd_sc_hd__ebufn_1")
        lines.append(f"xreceive_{name} {name}{segments} vgnd vgnd vpwr vpwr out_{name} sky130_fd_sc_hd__inv_1")
        lines.append(f"cout_{name} out_{name} 0 {load}")
        for k in range(segments):
            lines.append(f"r_{name}{k} {name}{k} {name}{k + 1} {seg.resistance}")
            for end in (k, k + 1):
                outer = seg.coupling / 2 if name != "v" else 0.0
                lines.append(f"cg_{name}{k}_{end} {name}{end} 0 {seg.ground / 2 + outer}")
                if name != "v":
                    lines.append(f"cc_{name}{k}_{end} {name}{end} v{end} {seg.coupling / 2}")
    direction = "rise" if victim_rises else "fall"
    lines += [".option method=gear reltol=1e-4", ".control", "set num_threads=1", "tran 2e-12 8e-9 0 2e-12",
              f"meas tran bus trig v(a_v) val=0.9 {direction}=1 targ v(v{segments}) val=0.9 {direction}=last",
              ".endc", ".end", ""]
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "deck.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    found = [line.split() for line in done.stdout.splitlines() if line.startswith("bus ")]
    assert len(found) == 1 and found[0][1] == "=", done.stdout[-2000:]
    return float(found[0][2])


def test_one_curve_point_against_a_second_simulation(tools, build, tmp_path):
    """Zero offset of the opposite sweep on the smallest sample case, both kinds of aggressor edge written
    here: the product's run lies near the opposite one and far from the swapped one."""
    from swbus.bus import CLOCK_TRANSITION, bus_cells, check_case, segment, write_case
    from swbus.header import read_header
    from swbus.kit import ROOT, load_kit
    from swbus.playback import STEP_SHARE, Plan, plan_run, run_plans
    from swbus.sta import time_case
    from swbus.study import aggressor_q

    library = ROOT / "lib" / "sky130hd" / "swbus_sky130hd_tt_025C_1v80.lib"
    kit = load_kit("sky130hd")
    case = check_case({"kit": "sky130hd", "driver": "sky130_fd_sc_hd__ebufn_1", "segments": 3, "segment_um": 18,
                       "layer": "met1", "eta": 1.0}, "test")
    folder, cells = write_case(case, library)
    import json
    timed = json.loads(json.dumps(time_case(folder, library, cells, (1, 2), CLOCK_TRANSITION)))
    header = read_header(kit.liberty(kit.signed_corners[0]))
    # the receiver output falls: the bus and the victim's Q rise, the aggressors' Q fall
    quiet = {edge: run_plans([(plan_run(case, "quiet", edge, timed, timed["1"][edge]["bus_delay"] / STEP_SHARE),
                               cells)], kit, header, 1)[0] for edge in ("rise", "fall")}
    step = quiet["fall"]["bus_delay"] / STEP_SHARE
    base = plan_run(case, "quiet", "fall", timed, step)
    skew = quiet["fall"]["q_delay"] - quiet["rise"]["q_delay"]
    launch = base.launch + 1e-9
    q = aggressor_q("opposite", 1, False)
    plan = Plan(case, "opposite-zero", "fall", ("v", "a1", "a2"), 1.0, launch, base.stop + 2e-9, step,
                {line: (*q, launch + skew) for line in ("a1", "a2")}, "study")
    (mine,) = run_plans([(plan, cells)], kit, header, 1)
    assert abs(mine["offset"]) < 10e-12
    seg = segment(case)
    opposite = second_bus_deck(tmp_path / "opposite", kit, seg, 3, True, False, 5e-15)
    swapped = second_bus_deck(tmp_path / "same", kit, seg, 3, True, True, 5e-15)
    # 1.0800 ns against 1.0905 ns here, and 0.341 ns with the aggressor edge swapped
    assert abs(mine["bus_delay"] - opposite) <= 0.03 * opposite
    assert abs(mine["bus_delay"] - swapped) > 0.3 * swapped
