import json
import shutil

import pytest

from swbus import SwbusError
from swbus.bus import bus_cells, case_folder, check_case, ci_cases, write_case
from swbus.kit import ROOT, load_kit
from swbus.kitlib import Liberty

from conftest import reference

LIBRARY = ROOT / "lib" / "sky130hd" / "swbus_sky130hd_tt_025C_1v80.lib"
SAMPLE = {"kit": "sky130hd", "driver": "sky130_fd_sc_hd__ebufn_1", "segment_um": 18.0, "layer": "met1", "eta": 1.0}
# OpenSTA's delays and bus delays of a made-up timing, in s, by factor and edge
TIMED = {"1": {"rise": {"delay": 6.53963e-10, "bus_delay": 2.99572e-10},
               "fall": {"delay": 1.01042e-09, "bus_delay": 7.00913e-10}},
         "2": {"rise": {"delay": 8.30411e-10, "bus_delay": 4.27381e-10},
               "fall": {"delay": 1.40012e-09, "bus_delay": 1.08003e-09}}}


@pytest.fixture
def records(build, tmp_path, monkeypatch):
    folder = tmp_path / "playback"
    monkeypatch.setenv("SWBUS_PLAYBACK", str(folder))
    return folder


def made_up_result(kind, edge, scale=1.0):
    """A playback result with float noise in its stages, as differences of crossings leave it."""
    base = {"quiet": 1.0, "opposite": 1.3}[kind] * {"rise": 1.0, "fall": 1.6}[edge] * scale
    return {"delay": 6.405856e-10 * base, "first": 6.405856e-10 * base, "crossings": 1,
            "bus_delay": 2.82648e-10 * base, "step": 5.99e-12,
            "stages": {"latch": 1.7806399999999973e-10, "driver": 2.8112000000000037e-10 * base,
                       "wire": 1.5279999999998731e-12, "receiver": 1.7987360000000003e-10}}


def timed_case(segments, target):
    """A sample case written with the committed library and timed with the made-up delays above."""
    case = check_case({**SAMPLE, "segments": segments}, "test")
    _, cells = write_case(case, target, Liberty(LIBRARY))
    (case_folder(case, target) / "sta.json").write_text(json.dumps({"case": case.name, "factors": TIMED}))
    return case, cells


def made_up_playback(case, cells, target, results=made_up_result):
    """(plan, cells, result) of each kind and edge, planned as swbus playback plans them."""
    from swbus.playback import EDGES, KINDS, coupled_plan, quiet_plan

    played = []
    for edge in EDGES:
        quiet = results("quiet", edge)
        played.append((quiet_plan(case, edge, TIMED), cells, quiet))
        for kind in KINDS:
            if kind != "quiet":
                played.append((coupled_plan(case, kind, edge, TIMED, quiet["bus_delay"]), cells,
                               results(kind, edge)))
    return played


def written_record(records, segments=3):
    from swbus.playback import played_record, record_path, write_record

    target = reference("sky130hd")
    case, cells = timed_case(segments, target)
    path = write_record(played_record(case, target, made_up_playback(case, cells, target)), record_path(case, target))
    return target, case, cells, path


def test_a_record_holds_for_the_deck_that_wrote_it_and_names_its_files_portably(records):
    from swbus.playback import check_record, read_record

    target, case, cells, path = written_record(records)
    assert path == records / "sky130hd" / "plain" / "tt_025C_1v80" / f"{case.name}.json"
    record = read_record(case, target)
    check_record(record, case, cells, target)
    assert record["netlists"] == [{"path": "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
                                   "sha256": record["netlists"][0]["sha256"]}]
    assert record["models"] and all(model["path"].startswith("$PDK_ROOT/") for model in record["models"])
    # the noise of a difference of crossings is gone at ngspice's 7 digits
    assert record["runs"]["quiet"]["rise"]["stages"]["latch"] == 1.78064e-10
    assert record["runs"]["quiet"]["rise"]["stages"]["wire"] == 1.528e-12


def test_a_record_written_twice_from_one_playback_is_the_same_bytes(records):
    from swbus.playback import played_record, record_path, write_record

    target, case, cells, path = written_record(records)
    first = path.read_bytes()
    played = made_up_playback(case, cells, target)
    assert write_record(played_record(case, target, played), record_path(case, target)) == path
    assert path.read_bytes() == first
    # the same bytes whatever order the runs come in
    write_record(played_record(case, target, played[::-1]), path)
    assert path.read_bytes() == first


def rewrite(path, change):
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))


@pytest.mark.parametrize("kind, edge", [("quiet", "rise"), ("opposite", "fall")])
def test_a_record_whose_deck_hash_differs_fails_the_bench(records, kind, edge):
    from swbus.playback import check_record, read_record

    target, case, cells, path = written_record(records)

    def other_deck(record):
        digest = record["runs"][kind][edge]["deck_sha256"]
        record["runs"][kind][edge]["deck_sha256"] = ("0" if digest[0] != "0" else "1") + digest[1:]

    rewrite(path, other_deck)
    with pytest.raises(SwbusError, match=f"case {case.name} {kind} {edge}: the deck that swbus playback would run now"):
        check_record(read_record(case, target), case, cells, target)


def test_a_changed_spef_or_quiet_bus_delay_fails_the_bench(records):
    """A resistor 1% off changes every deck; a quiet bus delay one digit off changes the step of the opposite deck."""
    from swbus.playback import check_record, read_record

    target, case, cells, path = written_record(records)
    spef = case_folder(case, target) / "bus.spef"
    original = spef.read_text()
    start = original.index("*RES\n") + len("*RES\n")
    end = original.index("\n", start)
    words = original[start:end].split()
    words[-1] = f"{float(words[-1]) * 1.01:g}"
    spef.write_text(original[:start] + " ".join(words) + original[end:])
    with pytest.raises(SwbusError, match=f"case {case.name} quiet rise: the deck"):
        check_record(read_record(case, target), case, cells, target)
    spef.write_text(original)
    check_record(read_record(case, target), case, cells, target)

    rewrite(path, lambda record: record["runs"]["quiet"]["fall"].update(bus_delay=1.121547e-09))
    with pytest.raises(SwbusError, match=f"case {case.name} opposite fall: the deck"):
        check_record(read_record(case, target), case, cells, target)


def test_a_record_whose_netlist_or_model_hash_differs_fails_the_bench(records):
    from swbus.playback import check_record, read_record

    target, case, cells, path = written_record(records)
    rewrite(path, lambda record: record["netlists"][0].update(sha256="0" * 64))
    with pytest.raises(SwbusError, match=f"case {case.name}: netlists file .*sky130_fd_sc_hd.spice has changed"):
        check_record(read_record(case, target), case, cells, target)
    written_record(records)
    rewrite(path, lambda record: record["models"][-1].update(sha256="0" * 64))
    with pytest.raises(SwbusError, match=f"case {case.name}: models file .* has changed"):
        check_record(read_record(case, target), case, cells, target)
    written_record(records)
    rewrite(path, lambda record: record["models"].pop())
    with pytest.raises(SwbusError, match=f"case {case.name}: its record's models files"):
        check_record(read_record(case, target), case, cells, target)


def drop(*keys):
    def change(record):
        inner = record
        for key in keys[:-1]:
            inner = inner[key]
        del inner[keys[-1]]
    return change


def put(value, *keys):
    def change(record):
        inner = record
        for key in keys[:-1]:
            inner = inner[key]
        inner[keys[-1]] = value
    return change


@pytest.mark.parametrize("change, message", [
    (drop("models"), "lacks models"),
    (drop("runs", "opposite"), "runs lacks opposite"),
    (drop("runs", "quiet", "fall"), "runs.quiet lacks fall"),
    (drop("runs", "opposite", "rise", "first"), "runs.opposite.rise lacks first"),
    (drop("runs", "quiet", "rise", "deck_sha256"), "runs.quiet.rise lacks deck_sha256"),
    (drop("runs", "quiet", "rise", "stages", "wire"), "runs.quiet.rise.stages lacks wire"),
    (drop("netlists", 0, "sha256"), r"netlists\[0\] lacks sha256"),
    (drop("temp"), "lacks temp"),
    (put([], "netlists"), "netlists is"),
    (put("1.0e-9", "runs", "quiet", "rise", "delay"), "delay is '1.0e-9'"),
    (put(-6.4e-10, "runs", "quiet", "rise", "delay"), "not a positive time"),
    (put(True, "runs", "quiet", "rise", "crossings"), "crossings is True"),
    (put(3, "runs", "quiet", "rise", "crossings"), "crossings is 3"),
    (put("abc", "runs", "opposite", "fall", "deck_sha256"), "deck_sha256 is 'abc'"),
    (put("yes", "models", 0, "wrapper"), "wrapper is 'yes'"),
    (put("extracted", "view"), "is of view extracted, not plain"),
])
def test_a_record_with_a_missing_or_garbled_field_fails_the_bench(records, change, message):
    from swbus.playback import read_record

    target, case, _, path = written_record(records)
    rewrite(path, change)
    with pytest.raises(SwbusError, match=f"case {case.name}: .*{message}"):
        read_record(case, target)


def test_a_missing_or_unreadable_record_fails_with_its_case(records):
    from swbus.playback import read_record

    target, case, _, path = written_record(records)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(SwbusError, match=f"case {case.name}: record .* is garbled"):
        read_record(case, target)
    path.unlink()
    with pytest.raises(SwbusError, match=f"case {case.name} has no playback record"):
        read_record(case, target)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_fresh_delay_one_digit_off_its_record_is_a_difference_and_below_that_is_none(records, sign):
    from swbus.playback import played_record, read_record, record_differences

    target, case, cells, _ = written_record(records)
    stored = read_record(case, target)

    def off(step):
        def results(kind, edge):
            result = made_up_result(kind, edge)
            if (kind, edge) == ("opposite", "fall"):
                result["delay"] = float(f"{result['delay']:.6e}") + sign * step
            return result
        return played_record(case, target, made_up_playback(case, cells, target, results))

    assert record_differences(off(0.0), stored) == []
    # half a unit of the 7th digit rounds back to the record's value; one unit does not
    assert record_differences(off(0.4e-15), stored) == []
    found = record_differences(off(1e-15), stored)
    assert len(found) == 1 and found[0].startswith(f"{case.name} opposite fall: delay ")


def sample_cases(target):
    """The sky130hd sample driver's compared cases, each timed with the made-up delays."""
    return [timed_case(segments, target)[0] for segments in (3, 4, 5)]


def test_the_check_mode_fails_on_a_delay_that_differs_from_its_record(records, build, monkeypatch, capsys):
    """swbus playback --check as make sample runs it, with ngspice's results made up here."""
    from swbus import playback
    from swbus.cli import main
    from swbus.playback import played_record, record_path, write_record

    shutil.copytree(ROOT / "lib" / "sky130hd", build / "lib" / "sky130hd")
    target = reference("sky130hd")
    cases = sample_cases(target)
    assert {case.name for case in cases} == {case.name for case in ci_cases(target.kit)
                                             if case.driver in target.kit.ci_sample}
    library = Liberty(LIBRARY)
    for case in cases:
        cells = bus_cells(target, case, library)
        write_record(played_record(case, target, made_up_playback(case, cells, target)), record_path(case, target))

    fresh_calls = []
    slower = {"case": None}

    def made_up_runs(items, run_target, jobs=None, fresh=False):
        fresh_calls.append(fresh)
        found = []
        for plan, _ in items:
            result = {**made_up_result(plan.kind, plan.edge), "case": plan.case.name, "kind": plan.kind,
                      "edge": plan.edge}
            if (plan.case.name, plan.kind, plan.edge) == (slower["case"], "quiet", "fall"):
                result["delay"] *= 1.001
            found.append(result)
        return found

    monkeypatch.setattr(playback, "run_plans", made_up_runs)
    assert main(["playback", "sky130hd", "--check"]) == 0
    assert fresh_calls == [True, True]
    capsys.readouterr()

    slower["case"] = cases[1].name
    before = {path: path.read_bytes() for path in records.rglob("*.json")}
    assert main(["playback", "sky130hd", "--check"]) == 1
    error = capsys.readouterr().err
    assert f"{cases[1].name} quiet fall: delay" in error
    assert cases[0].name not in error and cases[2].name not in error
    # the check writes no record
    assert {path: path.read_bytes() for path in records.rglob("*.json")} == before


def test_the_check_mode_takes_a_kit_and_needs_every_record(records, build, capsys):
    from swbus.cli import main

    shutil.copytree(ROOT / "lib" / "sky130hd", build / "lib" / "sky130hd")
    target = reference("sky130hd")
    sample_cases(target)
    assert main(["playback", "sky130hd", "--check"]) == 1
    assert "has no playback record" in capsys.readouterr().err
    assert main(["playback", str(ROOT / "tests" / "cases" / "bus" / "sky130hd_ebufn_1_n4_met1_30um.toml"),
                 "--check"]) == 1
    assert "takes a kit" in capsys.readouterr().err


def test_a_deck_hash_holds_in_another_clone_of_the_project(build, tmp_path, monkeypatch):
    """Extracted netlists under the project root: the record names them relative to it, and the deck hash
    is the same once the project and its netlists sit at another root."""
    from swbus import playback
    from swbus.playback import EDGES, deck, deck_digest, local, portable, provenance, quiet_plan, record_files
    from swbus.target import EXTRACTED, Target

    kit = load_kit("sky130hd")
    found = {}
    for clone in ("main", "ci"):
        root = tmp_path / clone
        netlists = root / "netlists"
        (netlists / "sky130hd").mkdir(parents=True)
        for cell in (kit.latch, "sky130_fd_sc_hd__ebufn_1", kit.receiver):
            (netlists / "sky130hd" / f"{cell}.spice").write_text(f".subckt {cell} {' '.join(kit.ports(cell))}\n.ends\n")
        monkeypatch.setattr(playback, "ROOT", root)
        monkeypatch.setenv("SWBUS_NETLISTS", str(netlists))
        target = Target(kit, kit.typical, EXTRACTED)
        case, cells = timed_case(4, target)
        plan = quiet_plan(case, EDGES[0], TIMED)
        text, _, files = deck(plan, cells, target)
        includes = [line for line in text.splitlines() if line.startswith(".include")]
        assert includes == [f'.include "{netlists / "sky130hd" / cell}.spice"'
                            for cell in (kit.latch, "sky130_fd_sc_hd__ebufn_1", kit.receiver)]
        assert str(root) in text
        named = record_files(provenance(target, files))["netlists"]
        assert [entry["path"] for entry in named] == [f"netlists/sky130hd/{cell}.spice" for cell in
                                                      (kit.latch, "sky130_fd_sc_hd__ebufn_1", kit.receiver)]
        assert all(local(entry["path"]) == root / entry["path"] for entry in named)
        assert portable(tmp_path / "elsewhere.spice") == str(tmp_path / "elsewhere.spice")
        found[clone] = deck_digest(plan, cells, target)[0]
    assert found["main"] == found["ci"]


def test_each_view_compares_every_driver_at_n3_and_n4():
    kit = load_kit("sky130hd")
    plain = ci_cases(kit, "plain")
    extracted = ci_cases(kit, "extracted")
    assert {(case.driver, case.segments) for case in extracted} == {(driver, n) for driver in kit.tristate
                                                                     for n in (3, 4)}
    assert all(case.eta == 1.0 for case in extracted)
    assert {case.name for case in plain} - {case.name for case in extracted} == {"ebufn_1-n5-met1-18um-eta1"}
    assert ci_cases(kit) == plain
    with pytest.raises(SwbusError, match="has no view 'layout'"):
        ci_cases(kit, "layout")


def test_the_extracted_view_leaves_out_a_driver_whose_paths_miss(tmp_path):
    kit = load_kit("sg13g2")
    missed = tmp_path / "sg13g2.toml"
    missed.write_text(kit.source.read_text() + '\n[path_misses]\nsg13g2_einvn_8 = "+10.5% opposite rise at N = 4"\n')
    kit = load_kit("sg13g2", tmp_path)
    chosen = ci_cases(kit, "extracted")
    assert {case.driver for case in chosen} == set(kit.tristate) - {"sg13g2_einvn_8"}
    assert {case.segments for case in chosen} == {3, 4}


def test_the_paths_bench_reads_the_records_of_its_view(records, build, monkeypatch):
    """The bench's case list follows its view, and each case is refused before OpenSTA runs without its record."""
    from swbus import paths_bench

    header, netlist = records.parent / "header.spice", records.parent / "netlist.spice"
    header.write_text("* made up\n")
    netlist.write_text("* made up\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(records.parent))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_025C_1v80")
    asked = []

    def cases_of_view(kit, view):
        asked.append(view)
        return ci_cases(kit, view)[:1]

    monkeypatch.setattr(paths_bench, "ci_cases", cases_of_view)
    monkeypatch.setattr(paths_bench, "time_case", lambda *args: pytest.fail("OpenSTA ran before the record check"))
    for view in ("plain", "extracted"):
        with pytest.raises(SwbusError, match="has no playback record .*/sky130hd/" + view + "/tt_025C_1v80/"):
            paths_bench.compare("sky130hd", LIBRARY, view=view)
    assert asked == ["plain", "extracted"]
