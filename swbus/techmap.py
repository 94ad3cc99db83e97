import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import SwbusError
from .arcs import literal
from .spice import fill

SCRIPTS = Path(__file__).resolve().parent.parent / "sta"
TOOL_TIMEOUT = 300
AREA = re.compile(r"^\s*Chip area for (?:top )?module '\\?([^']+)':\s*(\S+)\s*$")
YOSYS_ERROR = re.compile(r"^\s*(?:ABC:\s*)?(?:ERROR|Error|\*\* cmd error)\b")
STA_FAILURE = re.compile(r"Warning|Error")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


@dataclass(frozen=True)
class Driver:
    cell: str
    data: str
    enable: str
    output: str
    data_inverted: bool
    enable_inverted: bool
    area: float


@dataclass
class Mapping:
    netlist: Path
    cells: dict
    area: float
    log: Path


def unquoted(value):
    return str(value).strip('"')


def verilog_name(name):
    return name if IDENTIFIER.fullmatch(name) else f"\\{name} "


def read_library(path):
    """The library group of a Liberty file; a missing, garbled or empty file raises."""
    path = Path(path)
    if not path.is_file():
        raise SwbusError(f"Liberty {path} does not exist")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise SwbusError(f"Liberty {path} is garbled ({error})") from None
    if library.group_name != "library" or not library.get_groups("cell"):
        raise SwbusError(f"Liberty {path} holds no library of cells")
    return library


def library_cells(library):
    return {unquoted(cell.args[0]): cell for cell in library.get_groups("cell")}


def pins(cell, direction):
    return {unquoted(pin.args[0]): pin for pin in cell.get_groups("pin")
            if unquoted(pin["direction"]) == direction}


def tristate_driver(library, cell, where):
    """A three-state cell as data and enable pins, and which of them needs an inverter for $_TBUF_."""
    cells = library_cells(library)
    if cell not in cells:
        raise SwbusError(f"cell {cell} is not in {where}")
    group = cells[cell]
    outputs = {name: pin for name, pin in pins(group, "output").items() if pin["three_state"] is not None}
    if len(outputs) != 1:
        raise SwbusError(f"{where}: cell {cell} has {len(outputs)} three-state outputs, not one")
    output, pin = next(iter(outputs.items()))
    if pin["function"] is None:
        raise SwbusError(f"{where}: pin {output} of {cell} has no function")
    data, data_inverted = literal(unquoted(pin["function"]), f"{where}: {cell} function")
    enable, disabled_low = literal(unquoted(pin["three_state"]), f"{where}: {cell} three_state")
    inputs = set(pins(group, "input"))
    if data == enable or {data, enable} != inputs:
        raise SwbusError(f"{where}: inputs {sorted(inputs)} of {cell} are not one data and one enable pin")

    # three_state names the high-impedance condition: a bare pin drives while it is 0
    return Driver(cell, data, enable, output, data_inverted, not disabled_low, float(group["area"] or 0))


def tbuf_map(liberty, cell):
    """Verilog techmap that builds $_TBUF_ from one three-state cell of a written Liberty."""
    driver = tristate_driver(read_library(liberty), cell, liberty)
    lines = ["module \\$_TBUF_ (A, E, Y);", "  input A;", "  input E;", "  output Y;"]
    data, enable = "A", "E"
    if driver.data_inverted:
        lines += ["  wire data_n;", "  \\$_NOT_ data_inverter (.A(A), .Y(data_n));"]
        data = "data_n"
    if driver.enable_inverted:
        lines += ["  wire enable_n;", "  \\$_NOT_ enable_inverter (.A(E), .Y(enable_n));"]
        enable = "enable_n"
    lines += [f"  {verilog_name(driver.cell)} _TECHMAP_REPLACE_ (.{driver.data}({data}), "
              f".{driver.enable}({enable}), .{driver.output}(Y));",
              "endmodule", ""]
    return "\n".join(lines)


def inverter(library, where):
    """The smallest cell whose one output is the inverse of its one input: name, input, output, area."""
    found = []
    for name, group in library_cells(library).items():
        inputs, outputs = pins(group, "input"), pins(group, "output")
        if len(inputs) != 1 or len(outputs) != 1 or group.get_groups("latch") or group.get_groups("ff"):
            continue
        output, pin = next(iter(outputs.items()))
        if pin["three_state"] is not None or pin["function"] is None:
            continue
        try:
            source, inverted = literal(unquoted(pin["function"]), f"{where}: {name} function")
        except SwbusError:
            continue
        if inverted and source in inputs:
            found.append((float(group["area"] or 0), name, source, output))
    if not found:
        raise SwbusError(f"{where} has no inverter to map $_NOT_ onto")
    area, name, source, output = min(found)
    return name, source, output, area


def not_map(liberty):
    """Verilog techmap that builds $_NOT_ from the smallest inverter of a written Liberty."""
    cell, source, output, _ = inverter(read_library(liberty), liberty)
    return "\n".join(["module \\$_NOT_ (A, Y);", "  input A;", "  output Y;",
                      f"  {verilog_name(cell)} _TECHMAP_REPLACE_ (.{source}(A), .{output}(Y));",
                      "endmodule", ""])


def cheapest_driver(library, where):
    """The three-state cell of least area with one inverter added for each pin that needs one.

    Inverters that opt_expr later folds, such as a second one on a shared enable, are not foreseen.
    """
    inverter_area = inverter(library, where)[3]
    costs = []
    for name, group in library_cells(library).items():
        if not any(pin["three_state"] is not None for pin in pins(group, "output").values()):
            continue
        try:
            driver = tristate_driver(library, name, where)
        except SwbusError:
            continue
        costs.append((driver.area + inverter_area * (driver.data_inverted + driver.enable_inverted), name))
    if not costs:
        raise SwbusError(f"{where} has no three-state cell of one data and one enable pin")
    return min(costs)[1]


def run_tool(command, folder, log_name, failure):
    """Run one tool in batch in its folder, its output in a log; a non-zero exit or a failure line raises."""
    if shutil.which(command[0]) is None:
        raise SwbusError(f"{command[0]} is not on PATH")

    # give abc a short TMPDIR: it hangs where TERM is unset or dumb and TMPDIR is long
    try:
        process = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                 stderr=subprocess.STDOUT, text=True, errors="replace",
                                 timeout=TOOL_TIMEOUT, env={**os.environ, "TMPDIR": "/tmp"})
    except subprocess.TimeoutExpired:
        raise SwbusError(f"{folder}: {command[0]} ran past {TOOL_TIMEOUT} s") from None
    log = Path(folder) / log_name
    log.write_text(process.stdout)
    reported = [line.strip() for line in process.stdout.splitlines() if failure.search(line)]
    if process.returncode < 0:
        raise SwbusError(f"{log}: {command[0]} died of signal {-process.returncode}")
    if process.returncode != 0:
        raise SwbusError(f"{log}: {command[0]} exited with {process.returncode}"
                         + (f" ('{reported[0]}')" if reported else ""))
    if reported:
        raise SwbusError(f"{log}: {command[0]} reports '{reported[0]}'")
    return process.stdout, log


def chip_area(text, top, log):
    areas = [match for match in map(AREA.match, text.splitlines()) if match]
    if len(areas) != 1 or areas[0].group(1) != top:
        raise SwbusError(f"{log}: stat printed no single chip area for module {top}")
    try:
        area = float(areas[0].group(2))
    except ValueError:
        area = math.nan
    if not math.isfinite(area):
        raise SwbusError(f"{log}: chip area '{areas[0].group(2)}' is not a number")
    return area


def cell_counts(path, top):
    if not path.is_file():
        raise SwbusError(f"yosys wrote no {path}")
    try:
        modules = json.loads(path.read_text())["modules"]
    except (json.JSONDecodeError, KeyError) as error:
        raise SwbusError(f"{path} is garbled ({error})") from None
    if top not in modules:
        raise SwbusError(f"{path} has no module {top}")
    counts = {}
    for cell in modules[top]["cells"].values():
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    return dict(sorted(counts.items()))


def map_design(design, liberty, folder, top="bus", driver=None):
    """Map a design onto the cells of one written Liberty with Yosys; three-state nets stay three-state."""
    design, liberty, folder = Path(design).resolve(), Path(liberty).resolve(), Path(folder).resolve()
    if not design.is_file():
        raise SwbusError(f"design {design} does not exist")
    library = read_library(liberty)
    driver = driver or cheapest_driver(library, liberty)

    folder.mkdir(parents=True, exist_ok=True)
    netlist, cell_list = folder / f"{top}.v", folder / f"{top}.json"
    for stale in (netlist, cell_list):
        stale.unlink(missing_ok=True)
    (folder / "tbuf_map.v").write_text(tbuf_map(liberty, driver))
    (folder / "not_map.v").write_text(not_map(liberty))
    values = {"liberty": liberty, "design": design, "top": top, "tbuf_map": folder / "tbuf_map.v",
              "not_map": folder / "not_map.v", "netlist": netlist, "json": cell_list}
    template = SCRIPTS / "map.ys"
    (folder / "map.ys").write_text(fill(template.read_text(), values, template))
    text, log = run_tool(["yosys", "-s", "map.ys"], folder, "yosys.log", YOSYS_ERROR)
    area = chip_area(text, top, log)
    counts = cell_counts(cell_list, top)
    if not counts:
        raise SwbusError(f"{cell_list}: mapped {top} holds no cell")
    foreign = sorted(set(counts) - set(library_cells(library)))
    if foreign:
        raise SwbusError(f"{cell_list}: mapped {top} holds cells that are not in {liberty}: {', '.join(foreign)}")
    if not netlist.is_file():
        raise SwbusError(f"yosys wrote no {netlist}")
    return Mapping(netlist, counts, area, log)


def latch_enables(library):
    """Enable pin of each latch cell, from its latch group."""
    enables = {}
    for name, cell in library_cells(library).items():
        for latch in cell.get_groups("latch"):
            if latch["enable"] is None:
                raise SwbusError(f"latch cell {name} has no enable")
            enables[name] = literal(unquoted(latch["enable"]), f"{name} enable")[0]
    return enables


def mapped_path(netlist, liberty, folder, top="bus", through="shared", to="out", period=10):
    """The OpenSTA path from a latch through one net to one output port of a mapped netlist."""
    netlist, liberty, folder = Path(netlist).resolve(), Path(liberty).resolve(), Path(folder).resolve()
    if not netlist.is_file():
        raise SwbusError(f"netlist {netlist} does not exist")
    enables = latch_enables(read_library(liberty))
    if not enables:
        raise SwbusError(f"{liberty} has no latch cell")

    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "path.json"
    report.unlink(missing_ok=True)
    values = {"liberty": liberty, "netlist": netlist, "top": top, "through": through, "to": to,
              "period": period, "report": report,
              "latches": " ".join(f"{cell} {pin}" for cell, pin in sorted(enables.items()))}
    template = SCRIPTS / "mapped.tcl"
    (folder / "mapped.tcl").write_text(fill(template.read_text(), values, template))
    _, log = run_tool(["sta", "-no_init", "-no_splash", "-exit", "mapped.tcl"], folder, "sta.log", STA_FAILURE)
    if not report.is_file():
        raise SwbusError(f"{log}: sta wrote no path report")
    try:
        paths = json.loads(report.read_text())["checks"]
    except (json.JSONDecodeError, KeyError) as error:
        raise SwbusError(f"{report} is garbled ({error})") from None
    if not paths:
        raise SwbusError(f"{report}: no path from a latch through {through} to {to}")

    path = paths[0]
    points = path.get("source_path", [])
    if not points or points[0].get("cell") not in enables:
        raise SwbusError(f"{report}: the path does not start at a latch")
    if through not in {point.get("net") for point in points} or points[-1].get("pin") != to:
        raise SwbusError(f"{report}: the path does not run through {through} to {to}")
    return path
