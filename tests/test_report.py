import pytest

from swbus import SwbusError
from swbus.report import bench_figures


def bench_log(build, text):
    log = build / "signoff" / "sg13g2" / "spec" / "disable" / "typ_1p20V_25C" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_bench_figures_from_the_log(build):
    bench_log(build, "sg13g2_ebufn_2 TE_B-Z... 0.41 of the bound\nworst_ratio = 0.52\nsg13g2_ebufn_2 = 0.41\n")
    assert bench_figures("sg13g2", "disable") == {"worst_ratio": 0.52, "sg13g2_ebufn_2": 0.41}


def test_bench_figures_garbled_or_missing_fail(build):
    with pytest.raises(SwbusError, match="no log of bench disable"):
        bench_figures("sg13g2", "disable")
    bench_log(build, "worst_ratio = nan-ish\n")
    with pytest.raises(SwbusError, match="garbled"):
        bench_figures("sg13g2", "disable")


def test_empty_bins_merge_into_one_row():
    from swbus.report import merged_empty

    rows = [(-5.0, 0.0, 2), (0.0, 5.0, 0), (5.0, 10.0, 0), (10.0, 15.0, 1), (15.0, 20.0, 0), (20.0, 25.0, 3)]
    assert merged_empty(rows) == [(-5.0, 0.0, 2), (0.0, 10.0, 0), (10.0, 15.0, 1), (15.0, 20.0, 0), (20.0, 25.0, 3)]


def test_a_playback_without_every_stage_fails_the_paths_table(build):
    import json

    from swbus.report import playback_lines

    # the nets from Q and to the output port count with the latch and the receiver
    stages = [{"delay": value} for value in (0.7e-10, 0.3e-10, 1e-10, 1e-10, 0.8e-10, 0.2e-10)]
    edges = {edge: {"delay": 4e-10, "stages": stages} for edge in ("rise", "fall")}
    timed = build / "bus" / "sky130hd" / "made-up" / "sta.json"
    timed.parent.mkdir(parents=True)
    timed.write_text(json.dumps({"case": "made-up", "factors": {"1": edges, "2": edges}}))
    result = build / "playback" / "sky130hd" / "made-up" / "quiet-rise-0" / "result.json"
    result.parent.mkdir(parents=True)
    played = {"kind": "quiet", "edge": "rise", "delay": 4e-10, "crossings": 1, "step": 1e-12,
              "stages": {"latch": 1e-10, "driver": 1e-10, "wire": 1e-10, "receiver": 1e-10}}
    result.write_text(json.dumps(played))
    lines = playback_lines("sky130hd", [timed])
    assert ("| made-up | quiet | rise | 0.4000 | 0.4000 | +0.00% | 0.1000 / 0.1000 | 0.1000 / 0.1000 | "
            "0.1000 / 0.1000 | 0.1000 / 0.1000 | 1 | 1.00 |") in lines
    del played["stages"]["wire"]
    result.write_text(json.dumps(played))
    with pytest.raises(SwbusError, match="lacks some of its stages"):
        playback_lines("sky130hd", [timed])


def test_study_row_gives_the_grid_and_refined_maxima():
    from swbus.report import study_row
    from swbus.study import Refinement, finish_figure

    figure = {"sta": {"0": 0.9e-9, "1": 1.0e-9, "2": 1.4e-9, "3": 1.8e-9}, "quiet_delay": 1.0e-9,
              "grounded": {"2": 1.5e-9, "3": 1.9e-9, "4": 2.3e-9}, "held": {"held0": 1.01e-9, "held1": 0.99e-9}}
    refinement = Refinement([(-1e-9, -0.98e-9, 1.2e-9), (0.0, 0.01e-9, 1.6e-9), (1e-9, 1.02e-9, 1.1e-9)], 1e-12)
    refinement.take((0.3e-9, 0.31e-9, 1.7e-9))
    finish_figure(figure, refinement)
    cells = [cell.strip() for cell in study_row("made-up", 9, "fall", figure).split("|")[1:-1]]
    # 1.7 ns against the grid's 1.6 ns; factor 2 gives 1.4 ns, -17.6%; OpenSTA meets 1.7 ns at
    # 2 + (1.7 - 1.4) / (1.8 - 1.4) = 2.75, the grounded runs at 2 + (1.7 - 1.5) / (1.9 - 1.5) = 2.5
    assert cells[5:13] == ["1.6000 at +0.010", "1.7000 at +0.310", "+100.0", "1", "0.9000 / 1.0000 / 1.4000",
                           "-17.6%", "2.75", "2.50"]
