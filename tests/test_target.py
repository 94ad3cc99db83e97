"""The target (kit, corner, view) through every stage, the package's import layering, and the Liberty
files read once."""
import ast
import shutil
from pathlib import Path

import pytest

from swbus import SwbusError
from swbus.cli import main
from swbus.kit import ROOT, load_kit
from swbus.target import Target, target_of

from conftest import CASES

PACKAGE = ROOT / "swbus"
CASE = CASES / "bus" / "sky130hd_ebufn_1_n4_met1_30um.toml"
# a corner that the sky130hd description lists and that no cell is characterised at
OTHER = "ss_100C_1v60"


def imports(package):
    """The package's modules and the package modules that each imports, at any depth of its code."""
    graph = {}
    for path in sorted(Path(package).glob("*.py")):
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.ImportFrom):
                # the package itself is "." or "swbus"; a name imported from it may be a module
                within = node.level == 1 or (node.level == 0 and (node.module or "").split(".")[0] == "swbus")
                if not within:
                    continue
                parts = (node.module or "").split(".")[node.level == 0:]
                names = [parts[0]] if parts and parts[0] else [a.name for a in node.names]
            elif isinstance(node, ast.Import):
                names = [a.name.split(".")[1] for a in node.names if a.name.startswith("swbus.")]
            else:
                continue
            found |= {name for name in names if (Path(package) / f"{name}.py").is_file()}
        graph[path.stem] = found - {path.stem}
    return graph


def circles(graph):
    """Every import circle of a graph, each as the list of modules around it, first module repeated."""
    found, state, stack = [], {}, []

    def visit(name):
        state[name] = "open"
        stack.append(name)
        for other in sorted(graph.get(name, ())):
            if state.get(other) == "open":
                found.append(stack[stack.index(other):] + [other])
            elif other not in state:
                visit(other)
        stack.pop()
        state[name] = "done"

    for name in sorted(graph):
        if name not in state:
            visit(name)
    return found


def test_the_circle_finder_finds_a_circle_of_two_and_of_three_and_none_in_a_chain():
    assert circles({"a": {"b"}, "b": {"a"}}) == [["a", "b", "a"]]
    assert circles({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}) == [["a", "b", "c", "a"]]
    assert circles({"a": {"b"}, "b": {"c"}, "c": set(), "d": {"a", "c"}}) == []


def test_the_import_reader_sees_imports_inside_functions(tmp_path):
    (tmp_path / "low.py").write_text("X = 1\n")
    (tmp_path / "high.py").write_text("from .low import X\n")
    (tmp_path / "late.py").write_text("def f():\n    from .high import X\n    from . import low\n    return X\n")
    assert imports(tmp_path) == {"low": set(), "high": {"low"}, "late": {"high", "low"}}


def test_the_import_reader_sees_every_absolute_form(tmp_path):
    (tmp_path / "low.py").write_text("X = 1\n")
    (tmp_path / "mid.py").write_text("Y = 2\n")
    (tmp_path / "top.py").write_text("Z = 3\n")
    (tmp_path / "name.py").write_text("def f():\n    from swbus import low, SwbusError\n    return low\n")
    (tmp_path / "dotted.py").write_text("from swbus.mid import Y\n")
    (tmp_path / "plain.py").write_text("import swbus.top\nimport numpy\n")
    (tmp_path / "foreign.py").write_text("from swbusx import low\nfrom numpy import top\n")
    graph = imports(tmp_path)
    assert graph["name"] == {"low"}
    assert graph["dotted"] == {"mid"}
    assert graph["plain"] == {"top"}
    assert graph["foreign"] == set()


def test_an_absolute_import_from_the_package_closes_a_circle(tmp_path):
    for path in PACKAGE.glob("*.py"):
        shutil.copy(path, tmp_path / path.name)
    bus = tmp_path / "bus.py"
    bus.write_text(bus.read_text() + "\n\ndef late():\n    from swbus import characterise\n    return characterise\n")
    found = circles(imports(tmp_path))
    assert found and all("characterise" in circle and "bus" in circle for circle in found)


def test_the_package_has_no_import_circle():
    graph = imports(PACKAGE)
    assert {"arcs", "bench", "refine", "characterise", "axes", "target"} <= set(graph)
    assert circles(graph) == []


def test_the_axis_sizing_lies_above_bus_and_sta_and_the_arc_helpers_below():
    graph = imports(PACKAGE)
    assert {"bus", "sta"} <= graph["axes"]
    assert "axes" in graph["characterise"]
    for low in ("bus", "sta", "playback", "techmap"):
        assert not graph[low] & {"characterise", "axes", "refine", "bench"}, low
    assert graph["arcs"] == set()


def test_no_module_reads_a_corner_by_position():
    for path in sorted(PACKAGE.glob("*.py")):
        assert "signed_corners" not in path.read_text(), path.name


def test_a_target_names_its_corner_and_view_in_its_folders_and_library():
    kit = load_kit("sky130hd")
    typical = target_of(kit)
    assert (typical.corner, typical.view, typical.reference) == ("tt_025C_1v80", "plain", True)
    assert typical.case_folder(Path("b")) == Path("b/sky130hd")
    assert typical.cell_folder(Path("b")) == Path("b/sky130hd/tt_025C_1v80")
    assert typical.merged(Path("lib")) == Path("lib/sky130hd/swbus_sky130hd_tt_025C_1v80.lib")
    assert typical.command == "sky130hd"

    other = target_of(kit, OTHER)
    assert other.reference is False
    assert other.case_folder(Path("b")) == Path(f"b/sky130hd/plain/{OTHER}")
    assert other.cell_folder(Path("b")) == Path(f"b/sky130hd/{OTHER}")
    assert other.merged(Path("lib")) == Path(f"lib/sky130hd/swbus_sky130hd_{OTHER}.lib")
    assert other.command == f"sky130hd --corner {OTHER} --view plain"


def test_a_target_takes_its_models_supply_and_header_from_its_corner(tools):
    other = target_of(load_kit("sky130hd"), OTHER)
    assert len(other.models) == 1 and other.models[0].endswith("sky130.lib.spice ss")
    assert other.vdd == 1.6 and other.temp == 100
    assert other.supplies == {"VPWR": 1.6, "VPB": 1.6, "VGND": 0.0, "VNB": 0.0}
    assert other.header.nom_voltage == pytest.approx(1.6)
    assert other.header.nom_temperature == pytest.approx(100)
    assert other.liberty_path.name == f"sky130_fd_sc_hd__{OTHER}.lib"


def test_an_unknown_corner_or_view_fails():
    kit = load_kit("sky130hd")
    with pytest.raises(SwbusError, match="has no corner 'nocorner'"):
        target_of(kit, "nocorner")
    with pytest.raises(SwbusError, match="has no view 'layout'"):
        Target(kit, kit.typical, "layout")
    assert main(["bus", str(CASE), "--corner", "nocorner"]) == 1


def test_each_stage_at_an_uncharacterised_corner_names_it_and_never_takes_the_typical_one(build, capsys):
    """The typical corner's library and bus files are there; a stage asked for another corner must fail on
    that corner's own, which do not exist, and write nothing for either corner."""
    shutil.copytree(ROOT / "lib" / "sky130hd", build / "lib" / "sky130hd")
    assert main(["bus", str(CASE)]) == 0
    typical = build / "bus" / "sky130hd" / "ebufn_1-n4-met1-30um-eta0.8"
    before = {path.name: path.read_bytes() for path in typical.iterdir()}
    capsys.readouterr()
    for stage in ("bus", "sta", "playback"):
        assert main([stage, str(CASE), "--corner", OTHER]) == 1, stage
        error = capsys.readouterr().err
        assert f"sky130hd {OTHER} plain: the written library" in error, (stage, error)
        assert f"swbus_sky130hd_{OTHER}.lib does not exist" in error, (stage, error)
        assert "tt_025C_1v80" not in error, (stage, error)
    for stage, message in ((["study", str(CASE)], "the written library"), (["model", str(CASE)], "the written library"),
                           (["characterise", "sky130hd", "--cells", "sky130_fd_sc_hd__ebufn_1"], f"grids/sky130hd/{OTHER}/"),
                           (["liberty", "sky130hd"], f"sky130hd {OTHER} plain: no cell has a record")):
        assert main(stage + ["--corner", OTHER]) == 1, stage
        error = capsys.readouterr().err
        assert message in error and "tt_025C_1v80" not in error, (stage, error)
    assert not (build / "bus" / "sky130hd" / "plain").exists()
    assert not (build / "playback").exists() and not (build / "study").exists()
    assert not (build / "lib" / "sky130hd" / f"swbus_sky130hd_{OTHER}.lib").exists()
    assert {path.name: path.read_bytes() for path in typical.iterdir()} == before


def test_a_liberty_file_is_parsed_once_however_often_it_is_asked(monkeypatch):
    import swbus.header as header
    import swbus.kitlib as kitlib
    from swbus.bus import bus_cells, net_load, read_case

    counts = {"header": 0, "cell": 0}

    def counted(kind, parse):
        def parse_counted(text):
            counts[kind] += 1
            return parse(text)
        return parse_counted

    monkeypatch.setattr(header, "parse_liberty", counted("header", header.parse_liberty))
    monkeypatch.setattr(kitlib, "parse_liberty", counted("cell", kitlib.parse_liberty))
    target = target_of(load_kit("sky130hd"))
    library = target.liberty(ROOT / "lib" / "sky130hd" / "swbus_sky130hd_tt_025C_1v80.lib")
    case = read_case(CASE)
    for _ in range(3):
        cells = bus_cells(target, case, library)
        net_load(case, cells, library, 2.0, target)
        target.header
        assert target.liberty(library.path) is library
    # the kit's header and the written one; the kit's latch, driver and receiver, the written driver and receiver
    assert counts == {"header": 2, "cell": 5}


def test_a_stage_given_a_library_path_instead_of_an_opened_library_fails():
    from swbus.bus import bus_cells, read_case
    from swbus.sta import time_case

    target = target_of(load_kit("sky130hd"))
    path = ROOT / "lib" / "sky130hd" / "swbus_sky130hd_tt_025C_1v80.lib"
    with pytest.raises(SwbusError, match="is not an opened Liberty file"):
        bus_cells(target, read_case(CASE), path)
    with pytest.raises(SwbusError, match="is not an opened Liberty file"):
        time_case(Path("."), path, None, (1,), 100e-12)
