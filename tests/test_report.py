import pytest

from swbus import SwbusError
from swbus.kit import load_kit
from swbus.report import bench_figures
from swbus.target import target_of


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
    lines = playback_lines(target_of(load_kit("sky130hd")), [timed])
    assert ("| made-up | quiet | rise | 0.4000 | 0.4000 | +0.00% | 0.1000 / 0.1000 | 0.1000 / 0.1000 | "
            "0.1000 / 0.1000 | 0.1000 / 0.1000 | 1 | 1.00 |") in lines
    del played["stages"]["wire"]
    result.write_text(json.dumps(played))
    with pytest.raises(SwbusError, match="lacks some of its stages"):
        playback_lines(target_of(load_kit("sky130hd")), [timed])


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
def test_histogram_columns_share_their_bins_in_either_order():
    from swbus.report import histogram_columns

    first, second = [12.3, -7.5, 5.0], [0.0, -5.0, 4.999]
    rows = histogram_columns([first, second], 5.0)
    assert rows == [(-10.0, -5.0, (1, 0)), (-5.0, 0.0, (0, 1)), (0.0, 5.0, (0, 2)), (5.0, 10.0, (1, 0)),
                    (10.0, 15.0, (1, 0))]
    swapped = histogram_columns([second, first], 5.0)
    assert [(low, high, counts[::-1]) for low, high, counts in swapped] == rows
    assert histogram_columns([[], [1.0]], 5.0) == [(0.0, 5.0, (0, 1))]
    with pytest.raises(SwbusError):
        histogram_columns([[], []], 5.0)


def test_empty_bins_of_every_column_merge():
    from swbus.report import merged_empty

    rows = [(0.0, 5.0, (1, 0)), (5.0, 10.0, (0, 0)), (10.0, 15.0, (0, 0)), (15.0, 20.0, (0, 2))]
    assert merged_empty(rows) == [(0.0, 5.0, (1, 0)), (5.0, 15.0, (0, 0)), (15.0, 20.0, (0, 2))]


def hand_model(build, tmp_path, monkeypatch):
    """build/model/sky130hd/model.json from the hand study of the model tests, and the report's ROOT moved."""
    import json

    from swbus import model, report
    from test_model import hand_study, modelled

    study = hand_study()
    study["edges"]["rise"]["bus_curves"]["same"][1] = (0.0, 5e-9)
    found = modelled(tmp_path, monkeypatch, study=study)
    path = build / "model" / "sky130hd" / "model.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"kit": "sky130hd", "limit": model.NLIM, "cases": [found]}))
    (tmp_path / "reports").mkdir()
    monkeypatch.setattr(report, "ROOT", tmp_path)
    return found, path


def test_model_report_counts_bounds_and_both_models(build, tmp_path, monkeypatch):
    from swbus.report import model_report

    found, _ = hand_model(build, tmp_path, monkeypatch)
    text = model_report(("sky130hd", "sg13g2")).read_text()
    assert (tmp_path / "reports" / "model-sky130hd-opposite.png").is_file()
    assert "## sg13g2\n\nThe model was not run on this kit." in text

    # the hand study's sweeps end at -1 ns, short of every model's early threshold
    statuses = {}
    for figure in found["edges"].values():
        for sweep in figure["sweeps"].values():
            for kind, bound in sweep["bounds"].items():
                statuses.setdefault(kind, []).append(bound["status"])
    assert statuses["offset_early"] == ["not tested"] * 4
    assert statuses["simultaneous"].count("not applied") == 2
    held = statuses["simultaneous"].count("held")
    assert f"| simultaneous | 4 | 2 | {held} | {2 - held} | 0 | 2 |" in text
    assert "| offset, early side | 4 | 0 | 0 | 0 | 4 | 0 |" in text
    late = statuses["offset_late"]
    assert (f"| offset, late side | 4 | {late.count('held') + late.count('failed')} | {late.count('held')} | "
            f"{late.count('failed')} | {late.count('not tested')} | 0 |") in text

    for mode in ("opposite", "same"):
        for name, key in (("single-pole", "offset_error_pct"), ("linear", "linear_offset_error_pct")):
            points = [point for figure in found["edges"].values() for point in figure["sweeps"][mode]["points"]]
            unmet = sum(point[key] is None for point in points)
            row = next(line for line in text.splitlines() if line.startswith(f"| {mode} | {name} | 6 |"))
            assert row.endswith(f"| {unmet} |")


def test_model_report_refuses_an_older_record(build, tmp_path, monkeypatch):
    import json

    from swbus.report import model_report

    found, path = hand_model(build, tmp_path, monkeypatch)
    for edit in ("bounds", "linear", "eq17", "points"):
        case = json.loads(json.dumps(found))
        sweep = case["edges"]["fall"]["sweeps"]["same"]
        if edit == "bounds":
            sweep["bounds"]["offset"] = sweep["bounds"].pop("offset_late")
        elif edit == "linear":
            del sweep["points"][1]["linear_offset_error_pct"]
        elif edit == "eq17":
            del sweep["thresholds"]["early"]["eq17"]
        else:
            sweep["points"] = []
        path.write_text(json.dumps({"kit": "sky130hd", "cases": [case]}))
        with pytest.raises(SwbusError, match="run swbus model again"):
            model_report(("sky130hd",))
    path.write_text('{"cases": [{"edges": ')
    with pytest.raises(SwbusError, match="garbled"):
        model_report(("sky130hd",))
