import json
import os

import pytest

from swbus import SwbusError, benchrecord
from swbus.disable_bench import compare
from swbus.kit import load_kit
from swbus.kitlib import Liberty
from swbus.target import Target

from test_disable_bench import LIBRARY, signoff_like

CELL = "sg13g2_ebufn_4"


@pytest.fixture
def records(tmp_path, monkeypatch):
    monkeypatch.setenv("SWBUS_BENCHES", str(tmp_path / "benches"))
    return tmp_path / "benches"


def target():
    kit = load_kit("sg13g2")
    return Target(kit, kit.typical)


def test_a_record_is_read_back_only_for_its_own_inputs(records, tmp_path, monkeypatch):
    monkeypatch.setenv("SWBUS_BENCH_RECORDS", "write")
    benchrecord.write(target(), "disable", CELL, "a" * 64, [[{"delay": 1e-10}]], tmp_path / "run")
    assert benchrecord.read(target(), "disable", CELL, "a" * 64) == [[{"delay": 1e-10}]]
    assert (tmp_path / "run" / "records" / f"{CELL}.json").is_file()
    with pytest.raises(SwbusError, match="other inputs than the bench's now"):
        benchrecord.read(target(), "disable", CELL, "b" * 64)
    with pytest.raises(SwbusError, match="not disable sg13g2_ebufn_8"):
        path = benchrecord.record_path(target(), "disable", "sg13g2_ebufn_8")
        path.write_text(benchrecord.record_path(target(), "disable", CELL).read_text())
        benchrecord.read(target(), "disable", "sg13g2_ebufn_8", "a" * 64)


def test_a_missing_garbled_or_partial_record_fails(records):
    with pytest.raises(SwbusError, match="has no disable bench record"):
        benchrecord.read(target(), "disable", CELL, "a" * 64)
    path = benchrecord.record_path(target(), "disable", CELL)
    path.parent.mkdir(parents=True)
    path.write_text("{ not json")
    with pytest.raises(SwbusError, match="garbled"):
        benchrecord.read(target(), "disable", CELL, "a" * 64)
    path.write_text(json.dumps({"bench": "disable", "cell": CELL, "inputs": "a" * 64}))
    with pytest.raises(SwbusError, match="lacks its inputs or results"):
        benchrecord.read(target(), "disable", CELL, "a" * 64)


def test_an_unknown_mode_fails(monkeypatch):
    monkeypatch.setenv("SWBUS_BENCH_RECORDS", "sometimes")
    with pytest.raises(SwbusError, match="not one of check, write"):
        benchrecord.mode()


def test_a_cell_outside_the_sample_is_read_from_its_record(tools, records, tmp_path, monkeypatch):
    signoff_like(tmp_path, monkeypatch)
    library = Liberty(LIBRARY)
    monkeypatch.setenv("SWBUS_BENCH_RECORDS", "write")
    written, _ = compare("sg13g2", [CELL], library, report=lambda text: None)

    monkeypatch.setenv("SWBUS_BENCH_RECORDS", "check")
    said = []
    read, count = compare("sg13g2", [CELL], library, report=said.append)
    assert read == written and count > 0
    assert f"{CELL}: every point from its committed record" in said

    # one entry of a disable table moved changes the bench's inputs, so the record no longer stands
    text = LIBRARY.read_text()
    start = text.index("timing_type : three_state_disable;", text.index(f"cell ({CELL})"))
    values = text.index('values ("', start) + len('values ("')
    first = text[values:].split(",", 1)[0]
    moved = tmp_path / "moved.lib"
    moved.write_text(text[:values] + f"{float(first) * 1.01:.6g}" + text[values + len(first):])
    with pytest.raises(SwbusError, match="other inputs than the bench's now"):
        compare("sg13g2", [CELL], Liberty(moved), report=lambda text: None)


def test_the_latch_outside_the_sample_needs_its_own_record(records, tmp_path, monkeypatch):
    from swbus import constraint_bench

    signoff_like(tmp_path, monkeypatch)
    with pytest.raises(SwbusError, match="sg13g2_dlhq_1 has no constraints bench record"):
        constraint_bench.compare("sg13g2", "sg13g2_dlhq_1", LIBRARY, report=lambda text: None)
    monkeypatch.setenv("SWBUS_BENCH_RECORDS", "write")
    benchrecord.write(target(), "constraints", "sg13g2_dlhq_1", "a" * 64, [], tmp_path / "run")
    monkeypatch.setenv("SWBUS_BENCH_RECORDS", "check")
    with pytest.raises(SwbusError, match="other inputs than the bench's now"):
        constraint_bench.compare("sg13g2", "sg13g2_dlhq_1", LIBRARY, report=lambda text: None)


def test_the_input_edge_of_the_written_header_enters_the_inputs(tmp_path, monkeypatch):
    import dataclasses

    signoff_like(tmp_path, monkeypatch)
    settings = {name: os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    header = Liberty(LIBRARY).header
    moved = dataclasses.replace(header, thresholds={**header.thresholds, "slew_lower_threshold_pct_rise": 10.0})
    first = benchrecord.inputs(settings, "sg13g2_dlhq_1", "constraint.sp", edge=benchrecord.edge_settings(header))
    assert first == benchrecord.inputs(settings, "sg13g2_dlhq_1", "constraint.sp",
                                       edge=benchrecord.edge_settings(header))
    assert first != benchrecord.inputs(settings, "sg13g2_dlhq_1", "constraint.sp",
                                       edge=benchrecord.edge_settings(moved))


def test_a_deck_is_hashed_without_the_sign_off_s_own_paths(tmp_path):
    settings = {"SIGNOFF_HEADER": str(tmp_path / "a" / "header.spice"),
                "SIGNOFF_NETLIST": str(tmp_path / "a" / "cells.spice")}
    other = {"SIGNOFF_HEADER": str(tmp_path / "b" / "header.spice"),
             "SIGNOFF_NETLIST": str(tmp_path / "b" / "cells.spice")}
    deck = '.include "{SIGNOFF_HEADER}"\n.include "{SIGNOFF_NETLIST}"\ntran 1p 1n\n'
    assert benchrecord.deck_text(settings, deck.format(**settings)) == benchrecord.deck_text(other, deck.format(**other))
    assert benchrecord.deck_text(settings, deck.format(**settings)) != \
        benchrecord.deck_text(settings, deck.format(**settings).replace("1n", "2n"))
