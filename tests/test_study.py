import pytest

from swbus import SwbusError
from swbus.spice import Run, RunFailed, execute, render
from swbus.study import (REFINE_RUNS, Refinement, aggressor_levels, aggressor_q, describe_factor, effective_factor,
                         finish_figure, offsets, sta_levels, sweep_maximum)

from conftest import reference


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
    values = {"case": "made-up", "kind": "opposite00of09", "edge": "rise", "models": "",
              "netlists": f'.include "{empty}"', "temp": "25", "supplies": "", "instances": "", "parasitics": "",
              "sources": "\n".join(sources),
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
    lines = ["* second view of a bus at zero offset", *kit.corner(kit.typical).models,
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
    from swbus.bus import CLOCK_TRANSITION, check_case, segment, write_case
    from swbus.kit import ROOT
    from swbus.playback import STEP_SHARE, Plan, plan_run, run_plans
    from swbus.sta import time_case
    from swbus.study import aggressor_q

    target = reference("sky130hd")
    library = target.liberty(ROOT / "lib" / "sky130hd" / "swbus_sky130hd_tt_025C_1v80.lib")
    kit = target.kit
    case = check_case({"kit": "sky130hd", "driver": "sky130_fd_sc_hd__ebufn_1", "segments": 3, "segment_um": 18,
                       "layer": "met1", "eta": 1.0}, "test")
    folder, cells = write_case(case, target, library)
    import json
    timed = json.loads(json.dumps(time_case(folder, library, cells, (1, 2), CLOCK_TRANSITION)))
    # the receiver output falls: the bus and the victim's Q rise, the aggressors' Q fall
    quiet = {edge: run_plans([(plan_run(case, "quiet", edge, timed, timed["1"][edge]["bus_delay"] / STEP_SHARE),
                               cells)], target, 1)[0] for edge in ("rise", "fall")}
    step = quiet["fall"]["bus_delay"] / STEP_SHARE
    base = plan_run(case, "quiet", "fall", timed, step)
    skew = quiet["fall"]["q_delay"] - quiet["rise"]["q_delay"]
    launch = base.launch + 1e-9
    q = aggressor_q("opposite", 1, False)
    plan = Plan(case, "opposite-zero", "fall", ("v", "a1", "a2"), 1.0, launch, base.stop + 2e-9, step,
                {line: (*q, launch + skew) for line in ("a1", "a2")}, "study")
    (mine,) = run_plans([(plan, cells)], target, 1)
    assert abs(mine["offset"]) < 10e-12
    seg = segment(case, target)
    opposite = second_bus_deck(tmp_path / "opposite", kit, seg, 3, True, False, 5e-15)
    swapped = second_bus_deck(tmp_path / "same", kit, seg, 3, True, True, 5e-15)
    # 1.0800 ns against 1.0905 ns here, and 0.341 ns with the aggressor edge swapped
    assert abs(mine["bus_delay"] - opposite) <= 0.03 * opposite
    assert abs(mine["bus_delay"] - swapped) > 0.3 * swapped


def sharp_drop(target, peak=0.9e-9):
    """A made-up sweep that climbs to 2.339 ns at `peak` and falls to 1.306 ns just after it."""
    if target <= peak:
        return 1.2e-9 + 1.139e-9 * (target + 3e-9) / (peak + 3e-9)
    return 1.306e-9


def search(count, peak, runs=REFINE_RUNS, reverse=False):
    grid = [(t, t + 2e-12, sharp_drop(t, peak)) for t in offsets(count, 3e-9)]
    refinement = Refinement(grid[::-1] if reverse else grid, 0.01e-9, runs)
    while (target := refinement.next_target()) is not None:
        refinement.take((target, target + 2e-12, sharp_drop(target, peak)))
    return refinement


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("count, peak, runs", [(41, 0.87e-9, 8), (41, -1.3e-9, 8), (9, 0.87e-9, 11)])
def test_refinement_finds_the_peak_beside_a_sharp_drop(count, peak, runs, reverse):
    refinement = search(count, peak, reverse=reverse)
    target, offset, delay = refinement.best
    # the grid under-reads the peak by more than 1%, the search closes in on it from the left
    assert refinement.grid[2] < 0.99 * 2.339e-9
    assert peak - 0.01e-9 <= target <= peak
    assert offset == pytest.approx(target + 2e-12, abs=1e-18)
    assert delay == pytest.approx(2.339e-9, rel=0.005) and delay > refinement.grid[2]
    assert len(refinement.taken) <= runs
    assert refinement.bracket[2][0] - refinement.bracket[0][0] <= 0.01e-9


def test_refinement_one_run_short_of_its_bracket_fails():
    needed = len(search(41, 0.87e-9).taken)
    with pytest.raises(SwbusError, match=f"after {needed - 1} runs"):
        search(41, 0.87e-9, runs=needed - 1)


def test_refinement_keeps_the_earlier_point_on_a_tie():
    grid = [(-1e-9, -1e-9, 1.0e-9), (0.0, 0.0, 2.0e-9), (1e-9, 1e-9, 1.0e-9)]
    refinement = Refinement(grid, 0.5e-9)
    target = refinement.next_target()
    refinement.take((target, target, 2.0e-9))
    assert refinement.best == (0.0, 0.0, 2.0e-9)
    assert refinement.bracket[0][0] == target or refinement.bracket[2][0] == target


@pytest.mark.parametrize("width", [0.0, -1e-12])
def test_refinement_needs_a_width(width):
    with pytest.raises(SwbusError, match="not a width"):
        Refinement([(-1e-9, -1e-9, 1e-9), (0.0, 0.0, 2e-9), (1e-9, 1e-9, 1e-9)], width)


def test_refinement_of_a_maximum_at_the_window_end_fails():
    with pytest.raises(SwbusError, match="last offset"):
        Refinement([(-1e-9, -1e-9, 1e-9), (0.0, 0.0, 2e-9), (1e-9, 1e-9, 3e-9)], 1e-12)


def test_a_case_past_the_tables_at_factor_3_ends_the_scan_there(build):
    from swbus.bus import read_case, write_case
    from swbus.kit import ROOT
    from swbus.kitlib import Liberty

    library = Liberty(ROOT / "lib" / "sg13g2" / "swbus_sg13g2_typ_1p20V_25C.lib")
    target = reference("sg13g2")
    case = read_case(ROOT / "tests" / "cases" / "bus" / "sg13g2_einvn_4_n4_Metal3_300um.toml")
    _, cells = write_case(case, target, library)
    levels, end = sta_levels(case, cells, target, library)
    assert sorted(levels["rise"]) == sorted(levels["fall"]) == [0.0, 0.5, 1.0, 1.5, 2.0, 2.5]
    assert end.startswith(f"{case.name} factor 3: stage drive_v A to Z: load 2.224 lies outside its table")


@pytest.mark.parametrize("factor", [1.0, 2.0])
def test_a_factor_up_to_2_past_the_tables_fails(monkeypatch, tmp_path, factor):
    import swbus.study as study

    from swbus.sta import AxisError

    def timed(folder, liberty, cells, factors, transition):
        (asked,) = factors
        if asked >= factor:
            raise AxisError("stage drive_v A to Z: load 9 lies outside its table (0.01 to 2)")
        return {f"{asked:g}": {edge: {"delay": 1e-9} for edge in ("rise", "fall")}}

    class Case:
        name = "made-up"

    monkeypatch.setattr(study, "time_case", timed)
    (tmp_path / "path.v").write_text("")
    monkeypatch.setattr(study, "case_folder", lambda case, target: tmp_path)
    with pytest.raises(SwbusError, match=f"made-up factor {factor:g}: stage drive_v A to Z: load 9"):
        sta_levels(Case(), None, None, None)


def table_end_figure(maximum):
    figure = {"sta": {"0": 1.0e-9, "1": 1.2e-9, "2": 1.4e-9, "2.5": 1.5e-9}, "quiet_delay": 1.2e-9,
              "grounded": {"2": 1.4e-9, "3": 1.6e-9, "4": 1.8e-9},
              "sta_table_end": "made-up factor 3: stage drive_v A to Z: load 2.2 lies outside its table"}
    refinement = Refinement([(-1e-9, -1e-9, 1e-9), (0.0, 0.0, maximum), (1e-9, 1e-9, 1e-9)], 3e-9)
    finish_figure(figure, refinement)
    return figure


def test_a_maximum_past_the_table_end_is_beyond_its_last_factor():
    figure = table_end_figure(1.7e-9)
    assert describe_factor(figure["factor_sta"]) == "beyond 2.5 (table end)"
    assert figure["factor_spice"] == {"value": pytest.approx(3.5), "beyond": False}
    assert describe_factor(table_end_figure(1.45e-9)["factor_sta"]) == "2.25"


def test_the_study_times_its_factors_before_any_simulation(monkeypatch, build):
    import swbus.study as study

    from swbus.bus import read_case

    order = []
    monkeypatch.setattr(study, "driver_inverted", lambda cells, target: False)
    monkeypatch.setattr(study, "case_folder", lambda case, target: build)
    (build / "sta.json").parent.mkdir(parents=True, exist_ok=True)
    (build / "sta.json").write_text('{"factors": {}}')

    def scan(*args):
        order.append("sta")
        raise SwbusError("made-up factor 2: stage drive_v A to Z: load 9 lies outside its table")

    monkeypatch.setattr(study, "sta_levels", scan)
    monkeypatch.setattr(study, "run_plans", lambda *args: order.append("ngspice"))
    from swbus.kit import ROOT

    case = read_case(ROOT / "tests" / "cases" / "bus" / "sg13g2_einvn_4_n4_Metal3_300um.toml")
    with pytest.raises(SwbusError, match="made-up factor 2"):
        study.study_case(case, None, None, None, 9)
    assert order == ["sta"]


def test_a_case_file_is_studied_at_the_offsets_asked(monkeypatch, capsys):
    import swbus.cli as cli
    import swbus.study as study

    from swbus.kit import ROOT

    seen = {}
    monkeypatch.setattr(cli, "library_of", lambda target: "made-up.lib")
    monkeypatch.setattr(study, "run_study", lambda target, cases, library, count, jobs:
                        seen.update(cases=[case.name for case in cases], count=count) or {})
    path = ROOT / "tests" / "cases" / "bus" / "sg13g2_einvn_4_n4_Metal3_300um.toml"
    cli.main(["study", str(path), "--offsets", "9"])
    assert seen == {"cases": ["einvn_4-n4-Metal3-300um-eta1.5"], "count": 9}
    assert cli.main(["study", str(path), "--ci"]) == 1
    assert "takes a kit, not the case file" in capsys.readouterr().err


@pytest.mark.parametrize("ramps, expected", [
    # one fall of 1.8 V in 200 ps, then a fall through half swing again at 1.8 V in 400 ps
    ("0 1.8 2.4n 1.8 2.6n 0", -9e9),
    ("0 1.8 2.4n 1.8 2.6n 0 3.0n 0 3.1n 1.8 3.5n 1.8 3.9n 0", -4.5e9),
])
def test_slope_at_the_last_half_swing_crossing(tools, tmp_path, ramps, expected):
    from swbus.playback import slope_measure

    empty = tmp_path / "empty.sp"
    empty.write_text("* no cells\n")
    sources = ["vgate gate_v 0 pwl(0 0 1n 0 1.1n 1.8)", "vq q_v 0 pwl(0 1.8 1.9n 1.8 2.1n 0)",
               "vdrive drive_v_z 0 pwl(0 1.8 2.2n 1.8 2.4n 0)", f"vrecv receive_v_a 0 pwl({ramps})",
               "vout out_v 0 pwl(0 0 2.6n 0 2.8n 1.8)"]
    values = {"case": "made-up", "kind": "held0", "edge": "rise", "models": "",
              "netlists": f'.include "{empty}"', "temp": "25", "supplies": "", "instances": "", "parasitics": "",
              "sources": "\n".join(sources),
              "loads": "rload out_v 0 1meg", "q": "q_v", "out": "out_v", "gate": "gate_v", "launch": "0.9n",
              "gate_level": "0.9", "out_level": "0.9", "out_direction": "rise", "driver_in": "q_v",
              "driver_out": "drive_v_z", "receiver_in": "receive_v_a", "half": "0.9", "q_direction": "fall",
              "bus_direction": "fall", "extra": slope_measure("receive_v_a", "0.9", "fall")}
    deck = render("path.sp", values, [{"max_step": "1e-12", "stop": "6e-09"}])
    value = execute(Run(tmp_path / "run", deck, 1, ("bus", "slope"))).values[0]
    assert value["slope"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("slope", [0.0, float("nan")])
def test_a_held_run_without_a_slope_fails(tmp_path, slope):
    from types import SimpleNamespace

    from swbus.playback import Plan, finish

    target = SimpleNamespace(vdd=1.8)
    plan = Plan(SimpleNamespace(name="made-up"), "held0", "rise", ("v", "a1", "a2"), 1.0, 1e-9, 5e-9, 1e-12,
                slope=True)
    value = {"before": 1.8, "settled": 0.0, "delay": 1e-9, "first": 1e-9, "bus": 5e-10, "q_at": 1.1e-9,
             "gate_at": 1.0e-9, "z_at": 1.2e-9, "a_at": 1.5e-9, "slope": slope}
    with pytest.raises(SwbusError, match="is not a rate of change"):
        finish(plan, tmp_path, value, 0, {}, target)
    value["slope"] = -9e9
    assert finish(plan, tmp_path, value, 0, {}, target)["bus_slope"] == pytest.approx(5e9)


def test_a_search_past_its_run_limit_fails_alone(monkeypatch):
    from types import SimpleNamespace

    import swbus.study as study
    from swbus.playback import Plan

    def runs(items, target, jobs):
        found = []
        for plan, _ in items:
            target = plan.aggressors["a1"][2] - plan.launch
            found.append({"offset": target, "delay": sharp_drop(target, 0.87e-9)})
        return found

    monkeypatch.setattr(study, "run_plans", runs)
    grid = [(t, t, sharp_drop(t, 0.87e-9)) for t in offsets(41, 3e-9)]
    plan = Plan(SimpleNamespace(name="made-up"), "", "fall", ("v", "a1", "a2"), 1.0, 10e-9, 20e-9, 1e-12,
                {"a1": (1, 0, 10e-9), "a2": (1, 0, 10e-9)}, "study")
    short = study.Search(None, Refinement(grid, 0.01e-9, runs=3), plan, 0.0, 41, {})
    whole = study.Search(None, Refinement(grid, 0.01e-9), plan, 0.0, 41, {})
    study.refine([short, whole], None)
    assert "after 3 runs" in short.failure and len(short.refinement.taken) == 3
    assert whole.failure is None and whole.refinement.best[2] == pytest.approx(2.339e-9, rel=0.005)


@pytest.mark.parametrize("count", ["0", "2", "-3"])
def test_an_offset_count_that_is_not_odd_and_three_or_more_fails_before_any_run(build, capsys, count):
    import swbus.cli as cli

    from swbus.kit import ROOT

    path = ROOT / "tests" / "cases" / "bus" / "sky130hd_einvn_4_n4_met3_147um.toml"
    assert cli.main(["study", str(path), "--offsets", count]) == 1
    error = capsys.readouterr().err
    assert error.startswith("swbus study: a sweep needs an odd count of three or more offsets, not " + count), error
    assert not build.exists()


@pytest.mark.parametrize("count, allowed", [(3, True), (1, False), (4, False), (5, True), (True, False), (3.0, False)])
def test_the_offset_count_check_on_either_side(count, allowed):
    from swbus.study import check_count

    if allowed:
        check_count(count)
    else:
        with pytest.raises(SwbusError, match="odd count of three or more"):
            check_count(count)


def test_a_case_that_swbus_sta_refuses_fails_the_study_with_its_message(tools, build, capsys):
    import shutil

    import swbus.cli as cli

    from swbus.kit import ROOT

    path = ROOT / "tests" / "cases" / "bus" / "sky130hd_einvn_4_n4_met3_160um.toml"
    shutil.copytree(ROOT / "lib" / "sky130hd", build / "lib" / "sky130hd")
    assert cli.main(["bus", str(path)]) == 0
    capsys.readouterr()
    assert cli.main(["sta", str(path)]) == 1
    refused = capsys.readouterr()
    assert "exceeds the header's default_max_transition 1.5 ns" in refused.err, refused
    assert cli.main(["study", str(path), "--offsets", "3"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("swbus study: einvn_4-n4-met3-160um-eta0.5 fall: the quiet far-end slew 1.590 ns"), error
    assert "exceeds the header's default_max_transition 1.5 ns" in error, error
    assert "Traceback" not in error
    assert not (build / "runs").exists() and not (build / "study").exists()


def test_a_case_that_swbus_bus_has_not_built_fails_the_study_by_name(build, capsys):
    import shutil

    import swbus.cli as cli

    from swbus.kit import ROOT

    path = ROOT / "tests" / "cases" / "bus" / "sky130hd_einvn_4_n4_met3_160um.toml"
    shutil.copytree(ROOT / "lib" / "sky130hd", build / "lib" / "sky130hd")
    assert cli.main(["study", str(path), "--offsets", "3"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("swbus study: case einvn_4-n4-met3-160um-eta0.5 has no bus files"), error
    assert "run swbus bus first" in error
    assert not (build / "runs").exists() and not (build / "study").exists()
