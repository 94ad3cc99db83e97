import hashlib
import json
import math
import os
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from . import SwbusError
from .arcs import PREPARE_EDGE, STORE_FROM, STORE_TO, literal
from .bus import CLOCK_TRANSITION, LINES, PORT_LOAD, case_folder, ports
from .kit import ROOT, expand, place
from .jobs import run_all
from .spice import Run, pwl, render, spice_number

KINDS = {"quiet": 1.0, "opposite": 2.0}
STEP_SHARE = 50
SETTLE_SHARE = 0.1
INSTANCE = re.compile(r"^\s*(\S+)\s+(\S+)\s*\((.*)\);\s*$")
CONNECTION = re.compile(r"\.(\w+)\((\w+|1'b[01])\)")


@dataclass
class Netlist:
    instances: list
    inputs: list
    outputs: list


def read_verilog(path):
    """Instances of a bus netlist that swbus bus wrote: (cell, name, {pin: net}); any other line fails."""
    path = Path(path)
    if not path.is_file():
        raise SwbusError(f"netlist {path} does not exist")
    instances, inputs, outputs = [], [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0] in ("module", "endmodule", "wire"):
            continue
        if words[0] in ("input", "output"):
            (inputs if words[0] == "input" else outputs).append(words[1].rstrip(";"))
            continue
        match = INSTANCE.match(line)
        if not match:
            raise SwbusError(f"{path}: line {line.strip()!r} is not an instance of a bus netlist")
        cell, name, body = match.groups()
        pins = dict(CONNECTION.findall(body))
        if not pins:
            raise SwbusError(f"{path}: instance {name} has no connection")
        instances.append((cell, name, pins))
    if not instances:
        raise SwbusError(f"{path} holds no instance")
    return Netlist(instances, inputs, outputs)


@dataclass
class Net:
    pins: list = field(default_factory=list)
    ground: list = field(default_factory=list)
    coupling: list = field(default_factory=list)
    resistors: list = field(default_factory=list)


UNITS = {"FF": 1e-15, "PF": 1e-12, "OHM": 1.0, "KOHM": 1e3}


def read_spef(path):
    """The R and C of every net of a SPEF that swbus bus wrote, in ohms and farads."""
    path = Path(path)
    if not path.is_file():
        raise SwbusError(f"SPEF {path} does not exist")
    nets, net, section, scale = {}, None, None, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] in ("*C_UNIT", "*R_UNIT"):
                scale[words[0]] = float(words[1]) * UNITS[words[2].upper()]
            elif words[0] == "*D_NET":
                net = nets.setdefault(words[1], Net())
                section = None
            elif words[0] in ("*CONN", "*CAP", "*RES"):
                section = words[0]
            elif words[0] == "*END":
                net, section = None, None
            elif words[0].startswith("*") and net is not None and section == "*CONN":
                net.pins.append(words[1])
            elif words[0].startswith("*"):
                continue
            elif section == "*CAP" and len(words) == 3:
                net.ground.append((words[1], float(words[2]) * scale["*C_UNIT"]))
            elif section == "*CAP" and len(words) == 4:
                net.coupling.append((words[1], words[2], float(words[3]) * scale["*C_UNIT"]))
            elif section == "*RES" and len(words) == 4:
                net.resistors.append((words[1], words[2], float(words[3]) * scale["*R_UNIT"]))
            else:
                raise ValueError("unexpected line")
        except (ValueError, KeyError, IndexError, AttributeError) as error:
            raise SwbusError(f"{path}:{number}: {line.strip()!r} is garbled ({error})") from None
    if not nets:
        raise SwbusError(f"{path} holds no net")
    return nets


def node(name):
    return name.replace(":", "_").replace("/", "_").lower()


def line_of(name):
    return name.rsplit("_", 1)[-1]


HASHES = {}


def sha256(path):
    # every plan hashes the kit's model files, so a file's hash is kept while its size and time stand
    status = Path(path).stat()
    key = (str(Path(path).resolve()), status.st_size, status.st_mtime_ns, status.st_ino)
    if key not in HASHES:
        HASHES[key] = hashlib.sha256(Path(path).read_bytes()).hexdigest()
    return HASHES[key]


INCLUDE = re.compile(r"^\s*\.(lib|include|inc)\s+(\S+)(?:\s+(\S+))?", re.I)


def section_lines(path, section):
    """The lines of one .lib section of a model file; the whole file without a section."""
    lines = Path(path).read_text(errors="replace").splitlines()
    if section is None:
        return lines
    found, inside = [], False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
            inside = True
            continue
        if inside and words and words[0].lower() == ".endl":
            return found
        if inside:
            found.append(line)
    raise SwbusError(f"model file {path} has no section {section}")


def included_files(lines, base=None, seen=None):
    """Every file that model lines name, and every file that those include in turn, each resolved.

    A `.lib FILE SECTION` line follows the section's own includes only; paths inside a file are
    taken from its folder.
    """
    seen = [] if seen is None else seen
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            continue
        kind, name, section = match.group(1).lower(), match.group(2).strip('"\''), match.group(3)
        if kind == "lib" and section is None and base is not None:
            continue  # the start of a section inside a model file, not a reference
        path = Path(expand(name))
        if not path.is_absolute() and base is not None:
            path = base / path
        path = path.resolve()
        if not path.is_file():
            raise SwbusError(f"model file {path} does not exist")
        key = (path, section.lower() if kind == "lib" and section else None)
        if key in seen:
            continue
        seen.append(key)
        included_files(section_lines(path, key[1]), path.parent, seen)
    return sorted({path for path, _ in seen})


def wrappers(lines):
    """Files that model lines reach only through a `.lib FILE SECTION` line: the section wrappers."""
    seen = []
    included_files(lines, None, seen)
    by_path = {}
    for path, section in seen:
        by_path.setdefault(path, set()).add(section)
    return sorted(path for path, sections in by_path.items() if None not in sections)


def model_files(lines):
    """Files that the model lines of a corner name, with everything that they include, each resolved."""
    files = included_files(lines)
    if not files:
        raise SwbusError("the corner names no model file")
    return files


@dataclass
class Plan:
    """One playback run: a case, a kind of coupling, an edge of the victim's output.

    `aggressors` maps an aggressor line that is played back to its Q before and after, in units
    of the supply, and the start of its launching gate edge, or None for a line held.
    """
    case: object
    kind: str
    edge: str
    lines: tuple
    factor: float
    launch: float
    stop: float
    step: float
    aggressors: dict = field(default_factory=dict)
    group: str = ""
    slope: bool = False


def driver_inverted(cells, target):
    """Whether the case's three-state driver inverts its data input."""
    driver = target.library.kit_cell(cells.driver)
    _, logic = next(iter(driver.outputs.items()))
    return literal(logic["function"], cells.driver)[1]


def victim_levels(edge, cells, target):
    """The victim latch's Q after the launch (0 or 1), and the bus and Q edges, for an output edge."""
    bus_edge = ("fall" if edge == "rise" else "rise") if cells.receiver_inverted else edge
    q_edge = ("fall" if bus_edge == "rise" else "rise") if driver_inverted(cells, target) else bus_edge
    return (1 if q_edge == "rise" else 0), bus_edge, q_edge


def deck_cells(plan, netlist):
    """The cells of the instances on the lines that a plan plays back, each once, in netlist order."""
    found = []
    for cell, name, _ in netlist.instances:
        if line_of(name) in plan.lines and cell not in found:
            found.append(cell)
    return found


def instance_lines(plan, netlist, nets, target, where):
    """The subcircuit instances of the lines that a plan plays back, each port on its SPEF pin node."""
    pin_nodes = {pin for net in nets.values() for pin in net.pins}
    supplies = target.supplies
    lines = []
    for cell, name, pins in netlist.instances:
        if line_of(name) not in plan.lines:
            continue
        connected = []
        for port in target.kit.ports(cell):
            if port in supplies:
                connected.append(node(port))
            elif port not in pins:
                raise SwbusError(f"{where}: instance {name} leaves port {port} open")
            elif pins[port] in ("1'b0", "1'b1"):
                # a tied input goes to the first supply at that level (the latch's clear held off)
                level = target.vdd if pins[port] == "1'b1" else 0.0
                tied = [p for p, value in supplies.items() if value == level]
                if not tied:
                    raise SwbusError(f"{where}: instance {name} ties {port} to {pins[port]}, and no supply is at {level:g} V")
                connected.append(node(tied[0]))
            elif f"{name}:{port}" in pin_nodes:
                connected.append(node(f"{name}:{port}"))
            else:
                connected.append(node(pins[port]))
        lines.append(f"x{name} {' '.join(connected)} {cell}")
    return lines


def parasitic_lines(plan, nets):
    """The SPEF's R and C elements of the lines played back; a coupling capacitor to a line held is
    grounded at the plan's factor."""
    parasitics, count, seen = [], 0, set()
    for net_name, net in nets.items():
        if line_of(net_name) not in plan.lines:
            continue
        for a, b, ohm in net.resistors:
            count += 1
            parasitics.append(f"r{count} {node(a)} {node(b)} {spice_number(ohm)}")
        for a, farad in net.ground:
            count += 1
            parasitics.append(f"c{count} {node(a)} 0 {spice_number(farad)}")
        for a, b, farad in net.coupling:
            other = line_of(b.split(":")[0])
            count += 1
            if other in plan.lines:
                pair = tuple(sorted((a, b)))
                if pair in seen:
                    count -= 1
                    continue
                seen.add(pair)
                parasitics.append(f"c{count} {node(a)} {node(b)} {spice_number(farad)}")
            else:
                # a neighbour that is not played back: its coupling grounded at the plan's factor
                parasitics.append(f"c{count} {node(a)} 0 {spice_number(farad * plan.factor)}")
    return parasitics


def source_lines(plan, cells, target, new):
    """The supplies, and the gate, data and enable sources of each line played back: a gate pulse
    stores the old Q, the data moves, and a launching gate edge where the plan gives one."""
    vdd, header = target.vdd, target.header
    sources = [f"v{node(port)} {node(port)} 0 {spice_number(level)}" for port, level in target.supplies.items()]
    settings = {"v": (1 - new, new, plan.launch), **plan.aggressors}
    for line in plan.lines:
        p = ports(line)
        old_q, new_q, launch = settings[line]
        gate = [(0.0, 0.0), (STORE_FROM, 0.0), (STORE_FROM + PREPARE_EDGE, vdd), (STORE_TO, vdd),
                (STORE_TO + PREPARE_EDGE, 0.0)]
        data = [(0.0, old_q * vdd), (DATA_MOVE, old_q * vdd), (DATA_MOVE + PREPARE_EDGE, new_q * vdd)]
        if launch is not None:
            gate += edge_shape(header, vdd, CLOCK_TRANSITION, launch)[0]
        sources += [f"v{node(p['gate'])} {node(p['gate'])} 0 pwl({pwl(gate)})",
                    f"v{node(p['data'])} {node(p['data'])} 0 pwl({pwl(data)})",
                    f"v{node(p['enable'])} {node(p['enable'])} 0 {spice_number(cells.enabled * vdd)}",
                    f"v{node(p['off'])} {node(p['off'])} 0 {spice_number((1 - cells.enabled) * vdd)}",
                    f"v{node(p['idle'])} {node(p['idle'])} 0 0"]
    return sources


def deck(plan, cells, target):
    """The playback deck of a plan from the case's path.v and bus.spef, with the target's models,
    supplies and header; returns the deck, the victim's new Q and the netlist files that it includes."""
    header = target.header
    folder = case_folder(plan.case, target)
    netlist = read_verilog(folder / "path.v")
    nets = read_spef(folder / "bus.spef")
    vdd = target.vdd
    netlists = target.netlists(deck_cells(plan, netlist))

    new, bus_edge, q_edge = victim_levels(plan.edge, cells, target)
    lines = instance_lines(plan, netlist, nets, target, folder / "path.v")
    parasitics = parasitic_lines(plan, nets)
    sources = source_lines(plan, cells, target, new)
    loads = [f"c{node(ports(line)['out'])} {node(ports(line)['out'])} 0 {spice_number(PORT_LOAD)}"
             for line in plan.lines]

    victim = ports("v")
    threshold = header.threshold
    values = {
        "case": plan.case.name, "kind": plan.kind, "edge": plan.edge,
        "models": "\n".join(target.models), "temp": spice_number(target.temp),
        "netlists": "\n".join(f'.include "{path}"' for path in netlists),
        "supplies": "", "instances": "\n".join(lines), "parasitics": "\n".join(parasitics),
        "sources": "\n".join(sources), "loads": "\n".join(loads),
        "q": "q_v", "out": node(victim["out"]), "gate": node(victim["gate"]),
        "launch": spice_number(plan.launch),
        "gate_level": spice_number(threshold("input_threshold_pct", "rise") * vdd),
        "out_level": spice_number(threshold("output_threshold_pct", plan.edge) * vdd),
        "out_direction": plan.edge,
        "driver_in": "q_v", "driver_out": node(f"drive_v:{cells.driver_out}"),
        "receiver_in": node(f"receive_v:{cells.receiver_in}"), "half": spice_number(vdd / 2),
        "q_direction": q_edge, "bus_direction": bus_edge, "extra": "",
    }
    launched = [line for line, (old_q, new_q, launch) in plan.aggressors.items() if launch is not None]
    if launched:
        # offset between the driver inputs crossing half the supply, victim and first aggressor
        aggressor = launched[0]
        old_q, new_q, launch = plan.aggressors[aggressor]
        values["extra"] = (f"meas tran victim_at when v(q_v)={values['half']} {q_edge}=1 td={values['launch']}\n"
                           f"meas tran aggressor_at when v(q_{aggressor})={values['half']} "
                           f"{'rise' if new_q > old_q else 'fall'}=1 td={spice_number(min(launch, plan.launch))}")
    if plan.slope:
        values["extra"] += "\n" + slope_measure(values["receiver_in"], values["half"], bus_edge)
    row = {"max_step": spice_number(plan.step), "stop": spice_number(plan.stop)}
    return render("path.sp", values, [row]), new, netlists


DATA_MOVE = 1000e-12


def slope_measure(name, half, direction):
    """The slope of node `name` at its last crossing of `half` in `direction`, in V/s."""
    # meas deriv fails in ngspice's batch runs, so the derivative is taken as a vector first
    return f"let slope_a = deriv(v({name}))\nmeas tran slope find slope_a when v({name})={half} {direction}=last"


def edge_shape(header, vdd, slew, start):
    """The header's input edge of library slew `slew`, rising from `start`, in volts."""
    points = [(start + t, v * vdd) for t, v in header.input_edge(slew, True)]
    return points, points[-1][0]


SETTLE_MIN = 1e-9
SETTLE_PATHS = 4
STOP_PATHS = 3
STOP_MARGIN = 1e-9
CROSSING_GAP = 1e-12


def provenance(target, netlists):
    """The files that a playback deck includes (models, the cell netlists and the OSDI files), with their
    hashes, and its temperature and supply."""
    kit, models = target.kit, target.models
    files = model_files(models) + list(netlists) + [Path(p) for p in kit.osdi]
    wrapped = set(wrappers(models))
    return {"models": [{"path": str(path), "sha256": sha256(path), "wrapper": path in wrapped}
                       for path in model_files(models)],
            "netlists": [{"path": str(path), "sha256": sha256(path)} for path in netlists],
            "osdi": [{"path": str(p), "sha256": sha256(p)} for p in kit.osdi],
            "temp": target.temp, "vdd": target.vdd, "digest": hashlib.sha256(
                "".join(sha256(path) for path in files).encode()).hexdigest()}


def plan_run(case, kind, edge, timed, step):
    """Launch, stop and largest step of a run, from OpenSTA's delays of the case."""
    longest = max(values["delay"] for edges in timed.values() for values in edges.values())
    settle = max(SETTLE_MIN, SETTLE_PATHS * longest)
    launch = float(f"{STORE_TO + PREPARE_EDGE + settle:.2g}")
    stop = launch + STOP_PATHS * longest + STOP_MARGIN
    lines = ("v",) if kind in KINDS else LINES
    return Plan(case, kind, edge, lines, KINDS.get(kind, 1.0), launch, stop, step)


def cached_run(plan, cells, target):
    """The deck of a plan and its cache folder, named by the hash of the deck and of every file it includes."""
    text, new, netlists = deck(plan, cells, target)
    origin = provenance(target, netlists)
    digest = hashlib.sha256((text + origin["digest"]).encode()).hexdigest()[:16]
    case_dir = target.case_folder(place("build") / "playback") / plan.case.name
    folder = (case_dir / plan.group if plan.group else case_dir) / f"{plan.kind}-{plan.edge}-{digest}"
    return folder, text, new, origin


def run_plans(items, target, jobs=None, fresh=False):
    """Simulate plans, one ngspice process a worker, each taken from the cache when its deck and every
    file it includes are unchanged, unless `fresh` asks for every plan to be simulated again. `items`
    holds (plan, cells) pairs; results come in their order."""
    prepared = []
    for plan, cells in items:
        folder, text, new, origin = cached_run(plan, cells, target)
        measures = ("before", "settled", "delay", "first", "bus", "q_at", "gate_at", "z_at", "a_at")
        if any(launch is not None for _, _, launch in plan.aggressors.values()):
            measures += ("victim_at", "aggressor_at")
        if plan.slope:
            measures += ("slope",)
        prepared.append((plan, folder, new, origin, Run(folder, text, 1, measures, tuple(target.kit.osdi))))
    asked = [entry for entry in prepared if fresh or not (entry[1] / "result.json").is_file()]
    for entry in asked:
        # ngspice would otherwise take the finished log of the same deck
        if fresh and entry[1].exists():
            shutil.rmtree(entry[1])
    values = dict(zip((id(entry) for entry in asked), run_all([entry[4] for entry in asked], jobs)))
    results = []
    for entry in prepared:
        plan, folder, new, origin, _ = entry
        if id(entry) not in values:
            results.append(json.loads((folder / "result.json").read_text()))
            continue
        results.append(finish(plan, folder, values[id(entry)].values[0], new, origin, target))
    # an older run of a kind and edge that this call ran is stale once the new one exists
    current = {entry[1] for entry in prepared}
    for plan, folder, _, _, _ in prepared:
        for other in folder.parent.glob(f"{plan.kind}-{plan.edge}-*"):
            if other not in current and other.is_dir():
                shutil.rmtree(other)
    return results


def run_plan(plan, cells, target):
    """One plan through run_plans."""
    return run_plans([(plan, cells)], target, 1)[0]


STAGES = ("latch", "driver", "wire", "receiver")


def stage_delays(value):
    """Latch, driver, wire and receiver delays of a run from its crossings at the stage ends."""
    ends = [value["gate_at"], value["q_at"], value["z_at"], value["a_at"], value["gate_at"] + value["delay"]]
    return dict(zip(STAGES, (after - before for before, after in zip(ends, ends[1:]))))


def finish(plan, folder, value, new, origin, target):
    """The result of one simulated plan, with its launch and settling checked, written to its folder."""
    vdd = target.vdd
    stored = (1 - new) * vdd
    if abs(value["before"] - stored) > SETTLE_SHARE * vdd:
        raise SwbusError(f"{folder}: Q is at {value['before']:.3f} V just before the launch, not within "
                         f"10% of {stored:g} V")
    out_old = vdd if plan.edge == "fall" else 0.0
    if abs(value["settled"] - out_old) > SETTLE_SHARE * vdd:
        raise SwbusError(f"{folder}: the receiver output is at {value['settled']:.3f} V at the launch, not "
                         f"within 10% of {out_old:g} V; the bus has not settled")
    result = {"case": plan.case.name, "kind": plan.kind, "edge": plan.edge, "delay": value["delay"],
              "first": value["first"], "crossings": 1 if value["delay"] - value["first"] <= CROSSING_GAP else 2,
              "bus_delay": value["bus"], "q_delay": value["q_at"] - plan.launch,
              "stages": stage_delays(value), "step": plan.step,
              "launch": plan.launch, "stop": plan.stop, "provenance": origin}
    if "aggressor_at" in value:
        result["offset"] = value["aggressor_at"] - value["victim_at"]
    if "slope" in value:
        # the crossing is taken in the bus edge's own direction, so only the size counts
        slope = abs(value["slope"]) / vdd
        if not (math.isfinite(slope) and slope > 0):
            raise SwbusError(f"{folder}: the receiver input's slope {value['slope']!r} V/s at its last half-supply "
                             f"crossing is not a rate of change")
        result["bus_slope"] = slope
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


EDGES = ("rise", "fall")


def timing(case, target):
    """OpenSTA's delays of a case as swbus sta wrote them to the case folder."""
    path = case_folder(case, target) / "sta.json"
    if not path.is_file():
        raise SwbusError(f"case {case.name} has not been timed at {target.name}; run swbus sta first")
    try:
        return json.loads(path.read_text())["factors"]
    except (json.JSONDecodeError, KeyError) as error:
        raise SwbusError(f"{path} is garbled ({error})") from None


def quiet_plan(case, edge, timed):
    return plan_run(case, "quiet", edge, timed, timed["1"][edge]["bus_delay"] / STEP_SHARE)


def coupled_plan(case, kind, edge, timed, quiet_bus_delay):
    """A timed run of another kind, its step taken from the quiet playback's bus delay (design review DR-21)."""
    return plan_run(case, kind, edge, timed, quiet_bus_delay / STEP_SHARE)


def play_cases(cases, target, library, jobs=None, fresh=False):
    """Every kind and edge of some cases, the quiet runs first; (plan, cells, result) of each run."""
    from .bus import bus_cells

    timed, cells = {}, {}
    for case in cases:
        timed[case.name] = timing(case, target)
        cells[case.name] = bus_cells(target, case, library)
    edges = [(case, edge) for case in cases for edge in EDGES]
    quiet = [(quiet_plan(case, edge, timed[case.name]), cells[case.name]) for case, edge in edges]
    quiet_results = run_plans(quiet, target, jobs, fresh)
    others = [(coupled_plan(case, kind, edge, timed[case.name], done["bus_delay"]), cells[case.name])
              for (case, edge), done in zip(edges, quiet_results) for kind in KINDS if kind != "quiet"]
    results = quiet_results + run_plans(others, target, jobs, fresh)
    return [(plan, case_cells, result) for (plan, case_cells), result in zip(quiet + others, results)]


# records: playback/KIT/VIEW/CORNER/CASE.json, committed like a Liberty

RECORD_DIGITS = 7
HEX = re.compile(r"^[0-9a-f]{64}$")


def record_number(value):
    """A time or level as a record writes it: the 7 significant digits that ngspice prints its measures with."""
    return float(f"{value:.{RECORD_DIGITS}g}")


def portable(path):
    """A file's path as a record names it: $PDK_ROOT/... for a kit file, relative for a file of the project."""
    path = Path(path)
    pdk = os.environ.get("PDK_ROOT")
    bases = [(Path(pdk), "$PDK_ROOT"), (Path(pdk).resolve(), "$PDK_ROOT")] if pdk else []
    for base, name in bases + [(ROOT, None)]:
        if path.is_relative_to(base):
            relative = path.relative_to(base).as_posix()
            return f"{name}/{relative}" if name else relative
    return str(path)


def local(text):
    """The file that a record's path names on this machine."""
    if text.startswith("$"):
        return Path(expand(text))
    path = Path(text)
    return path if path.is_absolute() else ROOT / path


def portable_text(text):
    """Deck text with the project root and PDK_ROOT as placeholders, so its hash holds in any clone."""
    swaps = [(str(ROOT), "$SWBUS_ROOT")]
    pdk = os.environ.get("PDK_ROOT", "").rstrip("/")
    if pdk:
        swaps.append((pdk, "$PDK_ROOT"))
    for old, new in sorted(swaps, key=lambda swap: -len(swap[0])):
        text = text.replace(old, new)
    return text


def deck_digest(plan, cells, target):
    """The hash of a plan's deck as a record holds it, with its netlist files."""
    text, _, netlists = deck(plan, cells, target)
    return hashlib.sha256(portable_text(text).encode()).hexdigest(), netlists


def record_path(case, target):
    return place("playback") / target.kit.name / target.view / target.corner / f"{case.name}.json"


def record_files(origin):
    """The model, netlist and OSDI files of a provenance, each with its portable path and hash."""
    return {"models": [{"path": portable(entry["path"]), "sha256": entry["sha256"], "wrapper": entry["wrapper"]}
                       for entry in origin["models"]],
            "netlists": [{"path": portable(entry["path"]), "sha256": entry["sha256"]} for entry in origin["netlists"]],
            "osdi": [{"path": portable(entry["path"]), "sha256": entry["sha256"]} for entry in origin["osdi"]]}


def build_record(case, target, files, runs):
    """A case's record from its files (record_files) and, by (kind, edge), each run's deck hash and result."""
    record = {"case": case.name, "kit": target.kit.name, "view": target.view, "corner": target.corner,
              "temp": record_number(target.temp), "vdd": record_number(target.vdd), **files, "runs": {}}
    for (kind, edge), (digest, result) in sorted(runs.items()):
        record["runs"].setdefault(kind, {})[edge] = {
            "deck_sha256": digest, "delay": record_number(result["delay"]), "first": record_number(result["first"]),
            "crossings": int(result["crossings"]), "bus_delay": record_number(result["bus_delay"]),
            "stages": {name: record_number(result["stages"][name]) for name in STAGES}}
    return record


def played_record(case, target, played):
    """The record of a case from the (plan, cells, result) of each of its runs."""
    runs, netlists = {}, []
    for plan, cells, result in played:
        if plan.case.name != case.name:
            continue
        digest, files = deck_digest(plan, cells, target)
        runs[(plan.kind, plan.edge)] = (digest, result)
        netlists += [path for path in files if path not in netlists]
    missing = [f"{kind} {edge}" for kind in KINDS for edge in EDGES if (kind, edge) not in runs]
    if missing:
        raise SwbusError(f"case {case.name} has no playback of {', '.join(missing)}")
    return build_record(case, target, record_files(provenance(target, netlists)), runs)


def record_text(record):
    return json.dumps(record, indent=1, sort_keys=True) + "\n"


def write_record(record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(record_text(record))
    return path


def checked_field(data, key, kind, where):
    """One field of a record, present and of its kind; a missing or garbled field fails with its place."""
    if not isinstance(data, dict) or key not in data:
        raise SwbusError(f"{where} lacks {key}")
    value = data[key]
    if kind == "number":
        good = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
    elif kind == "hash":
        good = isinstance(value, str) and HEX.match(value) is not None
    elif kind == "files":
        # sky130 needs no OSDI file
        good = isinstance(value, list) and (bool(value) or key == "osdi")
    elif kind == "flag":
        good = isinstance(value, bool)
    else:
        good = isinstance(value, kind) and not isinstance(value, bool)
    if not good:
        raise SwbusError(f"{where}: {key} is {value!r}")
    return value


def check_record_fields(record, where):
    for key in ("case", "kit", "view", "corner"):
        checked_field(record, key, str, where)
    for key in ("temp", "vdd"):
        checked_field(record, key, "number", where)
    for group in ("models", "netlists", "osdi"):
        for number, entry in enumerate(checked_field(record, group, "files", where)):
            place_in = f"{where} {group}[{number}]"
            checked_field(entry, "path", str, place_in)
            checked_field(entry, "sha256", "hash", place_in)
            if group == "models":
                checked_field(entry, "wrapper", "flag", place_in)
    runs = checked_field(record, "runs", dict, where)
    for kind in KINDS:
        for edge in EDGES:
            run = checked_field(checked_field(runs, kind, dict, f"{where} runs"), edge, dict, f"{where} runs.{kind}")
            at = f"{where} runs.{kind}.{edge}"
            checked_field(run, "deck_sha256", "hash", at)
            for key in ("delay", "first", "bus_delay"):
                if checked_field(run, key, "number", at) <= 0:
                    raise SwbusError(f"{at}: {key} is {run[key]!r}, not a positive time")
            if checked_field(run, "crossings", int, at) not in (1, 2):
                raise SwbusError(f"{at}: crossings is {run['crossings']!r}")
            stages = checked_field(run, "stages", dict, at)
            for name in STAGES:
                checked_field(stages, name, "number", f"{at}.stages")


def read_record(case, target):
    """The committed record of a case of a target, every field present and of its kind."""
    path = record_path(case, target)
    if not path.is_file():
        raise SwbusError(f"case {case.name} has no playback record {path}; run swbus playback {target.command}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SwbusError(f"case {case.name}: record {path} is garbled ({error})") from None
    where = f"case {case.name}: record {path}"
    if not isinstance(record, dict):
        raise SwbusError(f"{where} is no table")
    check_record_fields(record, where)
    asked = {"case": case.name, "kit": target.kit.name, "view": target.view, "corner": target.corner}
    for key, value in asked.items():
        if record[key] != value:
            raise SwbusError(f"{where} is of {key} {record[key]}, not {value}")
    return record


def check_record(record, case, cells, target):
    """A record holds for what swbus playback would run now: the hash of each run's deck, rebuilt from the
    case folder and OpenSTA's delays with the opposite step from the record's quiet bus delay, and the path
    and hash of every model, netlist and OSDI file. The first difference fails with the case named."""
    timed = timing(case, target)
    digests, netlists = {}, []
    for edge in EDGES:
        quiet_delay = record["runs"]["quiet"][edge]["bus_delay"]
        plans = [quiet_plan(case, edge, timed)] + [coupled_plan(case, kind, edge, timed, quiet_delay)
                                                   for kind in KINDS if kind != "quiet"]
        for plan in plans:
            digests[(plan.kind, edge)], found = deck_digest(plan, cells, target)
            netlists += [path for path in found if path not in netlists]
    files = record_files(provenance(target, netlists))
    for group in ("models", "netlists", "osdi"):
        mine = [entry["path"] for entry in record[group]]
        now = [entry["path"] for entry in files[group]]
        if mine != now:
            raise SwbusError(f"case {case.name}: its record's {group} files ({', '.join(mine) or 'none'}) are not "
                             f"those that the deck reads now ({', '.join(now) or 'none'})")
        for entry, current in zip(record[group], files[group]):
            if entry["sha256"] != current["sha256"]:
                raise SwbusError(f"case {case.name}: {group} file {entry['path']} has changed since the playback "
                                 f"of its record")
    for (kind, edge), digest in digests.items():
        if digest != record["runs"][kind][edge]["deck_sha256"]:
            raise SwbusError(f"case {case.name} {kind} {edge}: the deck that swbus playback would run now differs "
                             f"from the one that its record played back; run swbus playback {target.command} afresh")


def record_differences(fresh, stored):
    """Where a record of a fresh playback differs from the committed one, each named by case, kind and edge."""
    name = stored["case"]
    found = []
    for key in ("temp", "vdd"):
        if fresh[key] != stored[key]:
            found.append(f"{name}: {key} {fresh[key]!r} afresh, {stored[key]!r} in its record")
    for group in ("models", "netlists", "osdi"):
        mine = {entry["path"]: entry["sha256"] for entry in fresh[group]}
        theirs = {entry["path"]: entry["sha256"] for entry in stored[group]}
        for path in sorted(set(mine) | set(theirs)):
            if mine.get(path) != theirs.get(path):
                found.append(f"{name}: {group} file {path} differs from its record")
    for kind in KINDS:
        for edge in EDGES:
            mine, theirs = fresh["runs"][kind][edge], stored["runs"][kind][edge]
            pairs = [(key, mine[key], theirs[key]) for key in ("deck_sha256", "delay", "first", "crossings",
                                                                "bus_delay")]
            pairs += [(f"{stage} stage", mine["stages"][stage], theirs["stages"][stage]) for stage in STAGES]
            found += [f"{name} {kind} {edge}: {key} {now!r} afresh, {then!r} in its record"
                      for key, now, then in pairs if now != then]
    return found
