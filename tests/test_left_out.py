import pytest

from swbus import SwbusError
from swbus.refine import grid_misses
from swbus.target import target_of
from swbus.kit import load_kit
from swbus.liberty import kept_record

GRID = """kit = "sg13g2"
corner = "typ_1p20V_25C"
cell = "sg13g2_dlhq_1"

[[table]]
arc = "GATE-Q.rising_edge.rise"
worst_ratio = {delay}
worst_at = "inner 5 0"

[[constraint]]
name = "D-GATE.setup_falling.fall"
worst_ratio = {setup}
worst_at = "0.35789 0.577938 ns"

[[constraint]]
name = "D-GATE.hold_falling.fall"
worst_ratio = {hold}
worst_at = "0.577938 0.717207 ns"
"""


def write_grid(folder, monkeypatch, **ratios):
    monkeypatch.setenv("SWBUS_GRIDS", str(folder))
    path = folder / "sg13g2" / "typ_1p20V_25C" / "sg13g2_dlhq_1.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(GRID.format(**ratios))
    return path


def test_a_table_just_past_the_bound_stays_a_miss_without_refinement(tmp_path, monkeypatch):
    kit = load_kit("sg13g2")
    write_grid(tmp_path, monkeypatch, delay=0.99, setup=1.001, hold=1.0)
    assert grid_misses(target_of(kit, "typ_1p20V_25C"), "sg13g2_dlhq_1") == [
        {"arc": "D-GATE.setup_falling.fall", "worst_ratio": 1.001, "at": "0.35789 0.577938 ns", "constraint": True}]
    write_grid(tmp_path, monkeypatch, delay=1.01, setup=0.5, hold=0.5)
    assert grid_misses(target_of(kit, "typ_1p20V_25C"), "sg13g2_dlhq_1") == [
        {"arc": "GATE-Q.rising_edge.rise", "worst_ratio": 1.01, "at": "inner 5 0"}]


def test_a_garbled_or_missing_grid_fails(tmp_path, monkeypatch):
    kit = load_kit("sg13g2")
    path = write_grid(tmp_path, monkeypatch, delay=0.5, setup=0.5, hold=0.5)
    path.write_text(path.read_text().replace("worst_ratio = 0.5\nworst_at = \"inner 5 0\"", "worst_at = 1"))
    with pytest.raises(SwbusError, match="garbled"):
        grid_misses(target_of(kit, "typ_1p20V_25C"), "sg13g2_dlhq_1")
    path.unlink()
    with pytest.raises(SwbusError, match="garbled or missing"):
        grid_misses(target_of(kit, "typ_1p20V_25C"), "sg13g2_dlhq_1")


def record(misses):
    tables = [{"pin": "D", "related": "GATE", "timing_type": kind, "edge": edge, "values": [kind, edge]}
              for kind in ("setup_falling", "hold_falling") for edge in ("rise", "fall")]
    return {"cell": "sg13g2_dlhq_1", "constraints": tables, "misses": misses}


def test_a_constraint_miss_leaves_out_its_table_and_a_delay_miss_the_cell():
    setup = {"arc": "D-GATE.setup_falling.fall", "worst_ratio": 1.125, "at": "0.358 0.578 ns", "constraint": True}
    kept, notes = kept_record(record([setup]))
    assert [(t["timing_type"], t["edge"]) for t in kept["constraints"]] == [
        ("setup_falling", "rise"), ("hold_falling", "rise"), ("hold_falling", "fall")]
    assert notes == {"sg13g2_dlhq_1 D-GATE.setup_falling.fall": "misses by 1.125 of the bound at 0.358 0.578 ns"}
    delay = {"arc": "GATE-Q.rising_edge.rise", "worst_ratio": 1.2, "at": "inner 5 0"}
    kept, notes = kept_record(record([setup, delay]))
    assert kept is None and "GATE-Q.rising_edge.rise misses by 1.20" in notes["sg13g2_dlhq_1"]


def test_the_bench_takes_a_missing_table_only_where_the_grid_lists_its_miss(tmp_path, monkeypatch):
    from swbus.constraint_bench import left_out

    kit = load_kit("sg13g2")
    write_grid(tmp_path, monkeypatch, delay=0.5, setup=1.125, hold=0.9)
    left_out(["D-GATE.setup_falling.fall"], target_of(kit, "typ_1p20V_25C"), "sg13g2_dlhq_1")
    left_out([], target_of(kit, "typ_1p20V_25C"), "sg13g2_dlhq_1")
    with pytest.raises(SwbusError, match="D-GATE.hold_falling.fall, which its grid lists as no miss"):
        left_out(["D-GATE.setup_falling.fall", "D-GATE.hold_falling.fall"], target_of(kit, "typ_1p20V_25C"), "sg13g2_dlhq_1")


def test_a_written_grid_keeps_each_table_account_and_its_unsplit_points(tmp_path, monkeypatch):
    import tomllib

    from swbus.constraint import Constraint
    from swbus.refine import grid_path, write_grid as write

    monkeypatch.setenv("SWBUS_GRIDS", str(tmp_path))
    target = target_of(load_kit("sg13g2"), "typ_1p20V_25C")
    setup = Constraint("setup_falling", "D", "GATE", "Q", "fall")
    axis = (1e-11, 1e-10, 1e-9)
    reason = 'the limit of 3000 transients cannot pay for its split (a "quoted" word)'
    summary = {"transients": 900, "cpu_seconds": 1.0, "tables": {}, "constraint_transients": 900,
               "constraint_axes": {setup: (axis, axis)},
               "constraints": {setup.name: {"transients": 900, "validation_points": 4, "worst_ratio": 1.125,
                                            "worst_at": "0.055 0.55 ns", "unsplit": [f"0.055 0.55 ns: {reason}"]}}}
    write(target, "sg13g2_dlhq_1", {}, summary)
    data = tomllib.loads(grid_path(target, "sg13g2_dlhq_1").read_text())
    (table,) = data["constraint"]
    assert table["transients"] == 900 and table["unsplit"] == [f"0.055 0.55 ns: {reason}"]
    assert grid_misses(target, "sg13g2_dlhq_1") == [
        {"arc": setup.name, "worst_ratio": 1.125, "at": "0.055 0.55 ns", "constraint": True}]
