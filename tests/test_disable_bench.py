import re

import pytest

from swbus import SwbusError
from swbus.disable_bench import compare, environment, figures, library_cells, main, ratio, unseen_slews, worst
from swbus.grid import Bound, validation_points
from swbus.kit import ROOT, load_kit
from swbus.kitlib import Liberty, cell_text

BOUND = Bound(5.0, 2e-12)
LIBRARY = ROOT / "lib" / "sg13g2" / "swbus_sg13g2_typ_1p20V_25C.lib"


def test_unseen_slews_avoid_the_grid_and_the_search():
    axis = [1.0, 2.0, 4.0, 8.0]
    points = unseen_slews(axis)
    assert points == pytest.approx([1.25, 1.5, 1.75, 2.5, 3.0, 3.5, 5.0, 6.0, 7.0])
    searched = {round(x, 9) for _, _, _, x, _ in validation_points(axis, None)}
    assert not ({round(x, 9) for x in points} & (set(axis) | searched))


def test_ratio_at_and_just_past_the_bound():
    assert ratio(102e-12, 100e-12, BOUND) == pytest.approx(0.4)
    assert ratio(105e-12, 100e-12, BOUND) == pytest.approx(1.0)
    assert ratio(105.1e-12, 100e-12, BOUND) > 1.0
    assert ratio(-12.1e-12, -10e-12, BOUND) == pytest.approx(1.05)


@pytest.mark.parametrize("rows", [[(0.3, "a"), (0.7, "b")], [(0.7, "b"), (0.3, "a")]])
def test_worst_in_either_order(rows):
    assert worst(rows) == (0.7, "b")


def test_worst_of_nothing_fails():
    with pytest.raises(SwbusError, match="no point"):
        worst([])


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_bench_worst_ratio_over_unequal_cells_in_either_order(order):
    ratios = {"a": (0.42, "a text"), "b": (0.93, "b text")}
    printed = figures({cell: ratios[cell] for cell in order})
    assert printed[0] == ("worst_ratio", 0.93)
    assert dict(printed[1:]) == {"a": 0.42, "b": 0.93}


def test_bench_of_no_cell_fails():
    with pytest.raises(SwbusError, match="no cell"):
        figures({})


def test_bench_takes_the_cells_that_the_library_holds(tmp_path):
    text = LIBRARY.read_text()
    cut = text.replace("cell (sg13g2_einvn_2)", "cell (sg13g2_other_2)")
    path = tmp_path / "cut.lib"
    path.write_text(cut)
    said = []
    cells = library_cells("sg13g2", Liberty(path), report=said.append)
    written = [cell for cell in load_kit("sg13g2").tristate if cell not in load_kit("sg13g2").path_misses]
    assert "sg13g2_einvn_2" not in cells and "sg13g2_ebufn_2" in cells and len(cells) == len(written) - 1
    assert "sg13g2_einvn_2" in said[0]
    with pytest.raises(SwbusError, match="does not exist"):
        library_cells("sg13g2", Liberty(tmp_path / "none.lib"))


def test_environment_must_be_set(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SwbusError, match="SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER"):
        environment()


def signoff_like(tmp_path, monkeypatch, header_exists=True):
    kit = load_kit("sg13g2")
    corner = kit.corner(kit.typical)
    header = tmp_path / "header.spice"
    if header_exists:
        header.write_text(f"* {corner.name}\n" + "\n".join(corner.models) + "\n.temp 25\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(kit.spice))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    monkeypatch.setenv("SIGNOFF_CORNER", corner.name)


def test_missing_header_file_fails(tmp_path, monkeypatch, capsys):
    signoff_like(tmp_path, monkeypatch, header_exists=False)
    assert main(["sg13g2", str(LIBRARY), "sg13g2_ebufn_2"]) == 1
    assert "header.spice, which does not exist" in capsys.readouterr().err


def test_committed_library_passes(tools, tmp_path, monkeypatch, capsys):
    signoff_like(tmp_path, monkeypatch)
    assert main(["sg13g2", str(LIBRARY), "sg13g2_ebufn_2"]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(printed["worst_ratio"]) <= 1.0
    assert float(printed["sg13g2_ebufn_2"]) == float(printed["worst_ratio"])
    assert int(printed["points"]) >= 2 * 6 * 3 * 2


def test_failed_run_fails_the_bench(tools, tmp_path, monkeypatch, capsys):
    signoff_like(tmp_path, monkeypatch)
    broken = tmp_path / "broken.spice"
    broken.write_text(load_kit("sg13g2").spice.read_text().replace("XP1 net2 TE_B VDD VDD", "XP1 net2 TE_B VDD VDD nomodel"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(broken))
    # every cell simulated, so that the run itself fails and not the reading of a record
    monkeypatch.setenv("SWBUS_BENCH_RECORDS", "write")
    monkeypatch.setenv("SWBUS_BENCHES", str(tmp_path / "benches"))
    assert main(["sg13g2", str(LIBRARY), "sg13g2_einvn_2"]) == 1
    captured = capsys.readouterr()
    assert "worst_ratio" not in captured.out and "disable bench:" in captured.err
    assert "nomodel" in captured.err or "failed" in captured.err


def one_cell_library(tmp_path, change):
    text = LIBRARY.read_text()
    cell = cell_text(text, "sg13g2_ebufn_2", LIBRARY)
    head = text[: text.index("  cell (")]
    path = tmp_path / "case.lib"
    path.write_text(head + change(cell) + "\n}\n")
    return path


def test_library_without_the_disable_arc_fails(tools, tmp_path, monkeypatch):
    signoff_like(tmp_path, monkeypatch)
    path = one_cell_library(tmp_path, lambda cell: cell.replace("three_state_disable", "three_state_enable"))
    with pytest.raises(SwbusError, match="three_state_disable"):
        compare("sg13g2", ["sg13g2_ebufn_2"], Liberty(path), report=lambda text: None)


def test_library_ten_percent_slow_fails(tools, tmp_path, monkeypatch):
    signoff_like(tmp_path, monkeypatch)

    def slower(cell):
        start = cell.index("timing_type : three_state_disable;")
        block = cell[start:]
        scaled = re.sub(r'values \("([^"]*)"\)',
                        lambda m: 'values ("' + ", ".join(f"{float(v) * 1.1:.6g}" for v in m.group(1).split(",")) + '")',
                        block)
        return cell[:start] + scaled

    worst_of, _ = compare("sg13g2", ["sg13g2_ebufn_2"], Liberty(one_cell_library(tmp_path, slower)),
                          report=lambda text: None)
    assert worst_of["sg13g2_ebufn_2"][0] > 1.0
