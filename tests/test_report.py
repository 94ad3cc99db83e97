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


# the extracted-view part, on made-up libraries, sign-off reports and grids
KIT = "sky130hd"
CORNER = "tt_025C_1v80"
DRIVER = "sky130_fd_sc_hd__ebufn_1"
RECEIVER = "sky130_fd_sc_hd__inv_1"
PLAIN_TABLE = {"slews": [0.1, 0.2, 0.4], "loads": [0.001, 0.004, 0.01],
               "values": [[0.2, 0.3, 0.5], [0.25, 0.4, 0.6], [0.35, 0.5, 0.8]]}
# the plain table's middle point (0.2 ns, 0.004 pF) falls in the last interval of both axes here,
# 0.4 of the way along the slew and 0.2 of the way along the load
EXTRACTED_TABLE = {"slews": [0.05, 0.12, 0.32], "loads": [0.001, 0.003, 0.008],
                   "values": [[0.1, 0.15, 0.2], [0.2, 0.3, 0.4], [0.3, 0.5, 0.9]]}


def table_text(name, table):
    rows = ", \\\n".join('"' + ", ".join(f"{v:g}" for v in row) + '"' for row in table["values"])
    return (f"        {name} (made_up) {{\n"
            f'          index_1 ("{", ".join(f"{v:g}" for v in table["slews"])}");\n'
            f'          index_2 ("{", ".join(f"{v:g}" for v in table["loads"])}");\n'
            f"          values ({rows});\n        }}\n")


def cell_text(cell, table):
    """A three-state driver whose first timing group has one index, so the comparison must pass it by."""
    return (f"  cell ({cell}) {{\n    area : 1;\n"
            "    pin (A) {\n      direction : input;\n      capacitance : 0.002;\n    }\n"
            "    pin (TE_B) {\n      direction : input;\n      capacitance : 0.002;\n    }\n"
            '    pin (Z) {\n      direction : output;\n      function : "A";\n      three_state : "TE_B";\n'
            '      timing () {\n        related_pin : "TE_B";\n        timing_type : three_state_disable;\n'
            '        cell_rise (made_up_1d) {\n          index_1 ("0.1, 0.2");\n          values ("0.05, 0.06");\n'
            "        }\n      }\n"
            '      timing () {\n        related_pin : "A";\n        timing_type : combinational;\n'
            + table_text("cell_rise", table) + table_text("rise_transition", table)
            + table_text("cell_fall", table) + "      }\n    }\n  }\n")


def write_library(path, cells):
    from conftest import CASES

    header = (CASES / "headers" / "full.lib").read_text()
    header = header[: header.index("  cell (")]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header + "".join(cell_text(cell, table) for cell, table in cells.items()) + "}\n")
    return path


def write_signoff(build, name, median, view, entries, only=False):
    """report.json of a made-up sign-off run and the entries of its reference check."""
    import json

    folder = build / "signoff" / name
    (folder / "models").mkdir(parents=True)
    checks = ["lock", "logic", "liberty", "arcs", "reference", "spec", "rebuilt", "goals", "faults"]
    item = {"name": f"{CORNER}/{view}", "status": "pass", "text": f"{median} % (made up)"}
    report = {"verdict": "PARTIAL" if only else "PASS",
              "not_run": [check for check in checks if check != "reference"] if only else [],
              "figures": {f"kit_median_error_{CORNER}_{view}_pct": median},
              "checks": {check: {"status": "pass", "items": [item] if check == "reference" else []}
                         for check in (["reference"] if only else checks)}}
    (folder / "report.json").write_text(json.dumps(report))
    rows = ["cell,arc,timing_type,table,index,own_ps,kit_ps"]
    rows += [f"{cell},A-Z,combinational,{table},0 {k},{own:g},{kit:g}"
             for cell, pairs in entries.items() for k, (table, own, kit) in enumerate(pairs)]
    (folder / "models" / f"reference.{CORNER}.csv").write_text("\n".join(rows) + "\n")
    return folder


@pytest.fixture
def made_up(build, tmp_path, monkeypatch):
    """The plain library committed under lib/, the extracted one only under build/lib (without the
    receiver), both sign-off runs and one extracted grid."""
    from swbus import report

    monkeypatch.setattr(report, "ROOT", tmp_path)
    monkeypatch.setenv("SWBUS_LIB", str(tmp_path / "lib"))
    monkeypatch.setenv("SWBUS_GRIDS", str(tmp_path / "grids"))
    write_library(tmp_path / "lib" / KIT / f"swbus_{KIT}_{CORNER}.lib", {DRIVER: PLAIN_TABLE, RECEIVER: PLAIN_TABLE})
    write_library(build / "lib" / KIT / "extracted" / f"swbus_{KIT}_{CORNER}_extracted.lib", {DRIVER: EXTRACTED_TABLE})
    entries = [("cell_rise", 110, 100), ("rise_transition", 95, 100), ("cell_fall", 130, 100),
               ("fall_constraint", 500, 100)]
    write_signoff(build, KIT, 12.5, "plain", {DRIVER: entries, RECEIVER: entries})
    # the receiver's entries stand for a cell characterised but left out of the extracted library
    write_signoff(build, f"{KIT}-extracted", 11.0, "extracted",
                  {DRIVER: entries, RECEIVER: [("cell_rise", 200, 100), ("cell_fall", 300, 100)]}, only=True)
    grid = tmp_path / "grids" / KIT / "extracted" / CORNER / f"{DRIVER}.toml"
    grid.parent.mkdir(parents=True)
    grid.write_text(f'kit = "{KIT}"\ncell = "{DRIVER}"\ntransients = 909\ncpu_seconds = 234.6\n')
    return tmp_path


def opened(path):
    from swbus.kitlib import Liberty

    return Liberty(path)


def test_the_delay_comparison_at_a_hand_checked_point(made_up, build):
    from swbus.report import delay_comparison

    plain = opened(made_up / "lib" / KIT / f"swbus_{KIT}_{CORNER}.lib")
    extracted = opened(build / "lib" / KIT / "extracted" / f"swbus_{KIT}_{CORNER}_extracted.lib")
    row = delay_comparison(plain, extracted, DRIVER)
    # plain: 0.4 ns at its middle point; extracted: 0.3 * 0.6 * 0.8 + 0.5 * 0.4 * 0.8 + 0.4 * 0.6 * 0.2
    # + 0.9 * 0.4 * 0.2 = 0.144 + 0.16 + 0.048 + 0.072 = 0.424 ns, so +6.0%
    assert (row["arc"], row["edge"]) == ("A-Z.combinational", "rise")
    assert row["slew"] == pytest.approx(0.2e-9) and row["load"] == pytest.approx(4e-15)
    assert row["plain"] == pytest.approx(0.4e-9, rel=1e-9)
    assert row["extracted"] == pytest.approx(0.424e-9, rel=1e-9)
    assert row["difference_pct"] == pytest.approx(6.0, rel=1e-9)

    # swapped, the middle point is (0.12 ns, 0.003 pF) at 0.3 ns, 0.2 of the way along the first slew
    # interval of the other table and 2/3 along its first load interval: 0.2 * 0.8 / 3 + 0.25 * 0.2 / 3
    # + 0.3 * 0.8 * 2/3 + 0.4 * 0.2 * 2/3 = 0.85 / 3 ns, so -5.6%
    back = delay_comparison(extracted, plain, DRIVER)
    assert back["plain"] == pytest.approx(0.3e-9, rel=1e-9)
    assert back["extracted"] == pytest.approx(0.85 / 3 * 1e-9, rel=1e-9)
    assert back["difference_pct"] == pytest.approx(100 * (0.85 / 3 - 0.3) / 0.3, rel=1e-9)


def test_a_common_point_just_past_the_extracted_axis_fails(made_up, build):
    from swbus import SwbusError
    from swbus.report import delay_comparison

    plain = opened(made_up / "lib" / KIT / f"swbus_{KIT}_{CORNER}.lib")
    for axis, end in (("slews", 0.1999), ("loads", 0.003999)):
        short = {**EXTRACTED_TABLE, axis: EXTRACTED_TABLE[axis][:2] + [end]}
        path = write_library(made_up / "short" / f"{axis}.lib", {DRIVER: short})
        with pytest.raises(SwbusError, match="outside its axis"):
            delay_comparison(plain, opened(path), DRIVER)

    # ending exactly at the slew, the extracted table gives 0.5 * 0.8 + 0.9 * 0.2 = 0.58 ns there
    path = write_library(made_up / "short" / "end.lib", {DRIVER: {**EXTRACTED_TABLE, "slews": [0.05, 0.12, 0.2]}})
    assert delay_comparison(plain, opened(path), DRIVER)["extracted"] == pytest.approx(0.58e-9, rel=1e-9)


def test_the_extracted_part_reads_both_runs_libraries_and_grids(made_up):
    from swbus.kit import load_kit
    from swbus.report import extracted_lines

    text = "\n".join(extracted_lines(load_kit(KIT)))
    plain_file = f"lib/{KIT}/swbus_{KIT}_{CORNER}.lib"
    extracted_file = f"build/lib/{KIT}/extracted/swbus_{KIT}_{CORNER}_extracted.lib"
    others = "sky130_fd_sc_hd__ebufn_8, sky130_fd_sc_hd__einvp_2, sky130_fd_sc_hd__einvn_4, sky130_fd_sc_hd__dlxtp_1"
    assert (f"| plain | `signoff/{KIT}.toml` | whole | PASS | pass | 12.50 | all but {others} | `{plain_file}` | "
            f"12.50 | {others} |") in text
    # the extracted library lacks the receiver: its own median is that of the driver's delays and
    # slews, +10%, -5% and +30%, without the constraint entry
    assert (f"| extracted | `signoff/{KIT}-extracted.toml` | --only reference | PARTIAL | pass | 11.00 | "
            f"all but {others} | `{extracted_file}` | 10.00 | {others}, {RECEIVER} |") in text
    assert f"- extracted, `build/signoff/{KIT}-extracted/report.json`, {CORNER}/extracted: 11.0 % (made up)" in text
    assert (f"| {DRIVER} | A-Z.combinational | rise | 0.2 | 4 | 400.00 | 424.00 | +6.0% | `{plain_file}` | "
            f"`{extracted_file}` |") in text
    assert f"| {RECEIVER} | not compared, not in the extracted library |" in text
    assert f"| sky130_fd_sc_hd__ebufn_8 | not compared, not in the plain or extracted library |" in text
    assert f"| {DRIVER} | 909 | 235 |" in text
    assert f"| {RECEIVER} | no grid, `grids/{KIT}/extracted/{CORNER}/{RECEIVER}.toml` does not exist | |" in text


def test_a_missing_or_partial_extracted_run_fails(made_up, build):
    import json
    import shutil

    from swbus import SwbusError
    from swbus.kit import load_kit
    from swbus.report import extracted_lines

    folder = build / "signoff" / f"{KIT}-extracted"
    whole = (folder / "report.json").read_text()
    report = json.loads(whole)
    (folder / "report.json").write_text('{"verdict": ')
    with pytest.raises(SwbusError, match="report.json is garbled"):
        extracted_lines(load_kit(KIT))
    report["checks"], report["not_run"] = {"arcs": {"status": "pass", "items": []}}, ["reference"]
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(SwbusError, match=r"the reference check did not run \(--only arcs\)"):
        extracted_lines(load_kit(KIT))
    (folder / "report.json").write_text(whole)
    (folder / "models" / f"reference.{CORNER}.csv").unlink()
    with pytest.raises(SwbusError, match=f"reference.{CORNER}.csv does not exist"):
        extracted_lines(load_kit(KIT))
    shutil.rmtree(folder)
    with pytest.raises(SwbusError, match=f"{KIT}-extracted/report.json does not exist"):
        extracted_lines(load_kit(KIT))


def test_a_run_without_the_median_or_the_written_cells_fails(made_up, build):
    import json

    from swbus import SwbusError
    from swbus.kit import load_kit
    from swbus.report import extracted_lines

    folder = build / "signoff" / f"{KIT}-extracted"
    report = json.loads((folder / "report.json").read_text())
    figures = report.pop("figures")
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(SwbusError, match="has no figures"):
        extracted_lines(load_kit(KIT))
    report["figures"] = figures
    (folder / "report.json").write_text(json.dumps(report))
    entries = folder / "models" / f"reference.{CORNER}.csv"
    text = entries.read_text()
    entries.write_text("\n".join(line for line in text.splitlines() if not line.startswith(DRIVER)) + "\n")
    with pytest.raises(SwbusError, match=f"no entry of {DRIVER}"):
        extracted_lines(load_kit(KIT))
    entries.write_text(text.replace(",110,", ",1l0,"))
    with pytest.raises(SwbusError, match="line 2 is garbled"):
        extracted_lines(load_kit(KIT))


def test_a_missing_library_or_garbled_grid_fails(made_up, build):
    from swbus import SwbusError
    from swbus.kit import load_kit
    from swbus.report import extracted_lines

    grid = made_up / "grids" / KIT / "extracted" / CORNER / f"{DRIVER}.toml"
    grid.write_text(grid.read_text().replace("cpu_seconds", "cpu"))
    with pytest.raises(SwbusError, match=f"{DRIVER}.toml is garbled"):
        extracted_lines(load_kit(KIT))
    (build / "lib" / KIT / "extracted" / f"swbus_{KIT}_{CORNER}_extracted.lib").unlink()
    with pytest.raises(SwbusError, match="extracted has no library: neither .* nor .* exists"):
        extracted_lines(load_kit(KIT))


def test_a_run_is_whole_only_when_it_left_no_check_out():
    from swbus import SwbusError
    from swbus.report import checks_run

    assert checks_run({"checks": {"lock": {}, "reference": {}}, "not_run": []}, "r") == "whole"
    assert checks_run({"checks": {"reference": {}}, "not_run": ["lock"]}, "r") == "--only reference"
    assert checks_run({"checks": {"reference": {}, "arcs": {}}, "not_run": ["lock"]}, "r") == "--only reference,arcs"
    with pytest.raises(SwbusError, match="lacks checks or not_run"):
        checks_run({"checks": {"reference": {}}}, "r")
