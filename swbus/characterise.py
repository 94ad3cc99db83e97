import itertools
import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import SwbusError, grid
from .constraint import MAX_TRANSIENTS as CONSTRAINT_TRANSIENTS
from .constraint import LatchConstraints, constraint_axis, latch_constraints, table_points
from .header import check_corner, disable_current_pct, read_header
from .jobs import run_all, workers
from .kit import place
from .kitlib import read_kit_cell
from .liberty import committed_constraints
from .spice import Run, pwl, render, spice_number
from .table import bilinear, linear

EDGE_START = 100e-12
# a latch stores the other value with a gate pulse, then its data moves while the gate is low
PREPARE_EDGE = 50e-12
STORE_FROM = 100e-12
STORE_TO = 600e-12
DATA_MOVE = 1000e-12
LAUNCH_START = 1500e-12
LAUNCH_RELEASE = (300e-12, 250e-12)
STORED_SHARE = 0.1
RELEASE = (30e-12, 60e-12)
HOLD_SIEMENS = 1e-3
PROBE_WINDOW = 100e-9
PROBE_STEP = 50e-12
STEP_SHARE = 100
CAP_SETTLE = 1e-9


def literal(expression, where):
    """The pin of a Liberty expression that is a single pin or its inverse, and whether it is inverted."""
    text, negated = expression.replace(" ", ""), False
    while True:
        if text.startswith("(") and text.endswith(")"):
            text = text[1:-1]
        elif text.startswith("!"):
            negated, text = not negated, text[1:]
        elif text.endswith("'"):
            negated, text = not negated, text[:-1]
        else:
            break
    if not text.isidentifier():
        raise SwbusError(f"{where}: {expression!r} is not a single pin or its inverse")
    return text, negated


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    timing_type: str
    timing_sense: str
    edge: str
    input_rising: bool
    static: tuple
    hold: int | None

    @property
    def name(self):
        return f"{self.related}-{self.output}.{self.timing_type}.{self.edge}"

    @property
    def disable(self):
        return self.timing_type == "three_state_disable"

    @property
    def launch(self):
        return self.timing_type == "rising_edge"

    @property
    def start(self):
        return LAUNCH_START if self.launch else EDGE_START


def tristate_arcs(kit_cell):
    """Data and enable arcs of a three-state driver, from its function and three_state expression."""
    if len(kit_cell.outputs) != 1:
        raise SwbusError(f"{kit_cell.name}: a three-state driver has one output, not {len(kit_cell.outputs)}")
    output, logic = next(iter(kit_cell.outputs.items()))
    if not logic["function"] or not logic["three_state"]:
        raise SwbusError(f"{kit_cell.name}: pin {output} lacks function or three_state")
    data, data_inverted = literal(logic["function"], f"{kit_cell.name} function")
    enable, enable_inverted = literal(logic["three_state"], f"{kit_cell.name} three_state")
    if {data, enable} != set(kit_cell.inputs):
        raise SwbusError(f"{kit_cell.name}: inputs {kit_cell.inputs} are not the data and enable pins")

    enabled = 1 if enable_inverted else 0
    data_sense = "negative_unate" if data_inverted else "positive_unate"
    enable_sense = "positive_unate" if enabled == 1 else "negative_unate"
    disable_sense = "negative_unate" if enabled == 1 else "positive_unate"
    arcs = []
    for edge in ("rise", "fall"):
        high = edge == "rise"
        arcs.append(Arc(data, output, "combinational", data_sense, edge,
                        high != data_inverted, ((enable, enabled),), None))
        arcs.append(Arc(enable, output, "three_state_enable", enable_sense, edge,
                        enabled == 1, ((data, int(high != data_inverted)),), 0 if high else 1))
    # cell_rise of a disable arc leaves 0 for Z, cell_fall leaves 1
    for edge in ("rise", "fall"):
        driven = 0 if edge == "rise" else 1
        arcs.append(Arc(enable, output, "three_state_disable", disable_sense, edge,
                        enabled == 0, ((data, int((driven == 1) != data_inverted)),), None))
    return arcs


def combinational_arcs(kit_cell):
    """Arcs of a one-output cell whose function is a single pin or its inverse, such as an inverter."""
    if len(kit_cell.outputs) != 1 or len(kit_cell.inputs) != 1:
        raise SwbusError(f"{kit_cell.name}: a receiver has one input and one output")
    output, logic = next(iter(kit_cell.outputs.items()))
    if not logic["function"]:
        raise SwbusError(f"{kit_cell.name}: pin {output} has no function")
    data, inverted = literal(logic["function"], f"{kit_cell.name} function")
    if [data] != kit_cell.inputs:
        raise SwbusError(f"{kit_cell.name}: function {logic['function']!r} does not name input {kit_cell.inputs[0]}")
    sense = "negative_unate" if inverted else "positive_unate"
    return [Arc(data, output, "combinational", sense, edge, (edge == "rise") != inverted, (), None)
            for edge in ("rise", "fall")]


def latch_pins(kit_cell):
    """Enable, data and output pin of a latch that is transparent while its enable is high."""
    latch = kit_cell.latch
    enable, inverted = literal(latch["enable"], f"{kit_cell.name} latch enable")
    if inverted:
        raise SwbusError(f"{kit_cell.name}: a latch transparent while {enable} is low is not handled")
    data, data_inverted = literal(latch["data_in"], f"{kit_cell.name} latch data_in")
    if data_inverted or {enable, data} != set(kit_cell.inputs):
        raise SwbusError(f"{kit_cell.name}: latch data_in {latch['data_in']!r} and enable {latch['enable']!r} "
                         f"are not its inputs {kit_cell.inputs}")
    outputs = [pin for pin, logic in kit_cell.outputs.items()
               if (logic["function"] or "").replace(" ", "") == latch["state"]]
    if len(outputs) != 1:
        raise SwbusError(f"{kit_cell.name}: no single output has function {latch['state']!r}")
    return enable, data, outputs[0]


def latch_arcs(kit_cell):
    """GATE to Q on the opening edge, and D to Q while the latch is transparent."""
    enable, data, output = latch_pins(kit_cell)
    arcs = []
    for edge in ("rise", "fall"):
        high = edge == "rise"
        arcs.append(Arc(enable, output, "rising_edge", "non_unate", edge, True, ((data, int(high)),), None))
        arcs.append(Arc(data, output, "combinational", "positive_unate", edge, high, ((enable, 1),), None))
    return arcs


def cell_arcs(kit_cell):
    if kit_cell.latch is not None:
        return latch_arcs(kit_cell)
    if any(logic["three_state"] for logic in kit_cell.outputs.values()):
        return tristate_arcs(kit_cell)
    return combinational_arcs(kit_cell)


def check_stored(arc, level, vdd):
    """Q holds the other value, within 10% of its rail, just before a launching edge."""
    other = 0.0 if arc.edge == "rise" else vdd
    if abs(level - other) > STORED_SHARE * vdd:
        raise SwbusError(f"{arc.name}: Q is at {level:.3f} V just before the launching edge, "
                         f"not within {STORED_SHARE:.0%} of {other:g} V")


def check_initial(arc, current):
    """A driver pulling up gives the held output current, one pulling down takes it; 1 uA at least."""
    expected = 1.0 if arc.edge == "fall" else -1.0
    if current * expected < 1e-6:
        raise SwbusError(f"{arc.name}: the output stage carries {current:.3g} A before the edge, "
                         f"where at least 1 uA {'out of' if expected > 0 else 'into'} the cell is expected")


class Bench:
    """Deck values of one cell at one corner."""

    def __init__(self, kit, corner_name, header, cell, kit_cell, models=None, netlist=None):
        self.kit = kit
        self.corner = kit.corner(corner_name)
        self.models = models if models is not None else "\n".join(self.corner.models)
        self.netlist = netlist if netlist is not None else kit.spice
        self.header = header
        self.cell = cell
        self.kit_cell = kit_cell
        self.vdd = self.corner.vdd
        self.ports = kit.ports(cell)
        known = set(kit.supplies) | set(kit_cell.inputs) | set(kit_cell.outputs)
        stray = [port for port in self.ports if port not in known]
        if stray:
            raise SwbusError(f"{cell}: ports {stray} are neither supplies nor Liberty pins")

    @property
    def launch_start(self):
        return LAUNCH_START

    @property
    def latch(self):
        return latch_pins(self.kit_cell)

    def supply(self, port):
        level = self.kit.supplies[port]
        return self.vdd if level == "vdd" else float(level)

    def common(self, levels):
        inputs = [f"v{pin.lower()} {pin.lower()} 0 pwl(0 {spice_number(self.vdd * level)} 1 "
                  f"{spice_number(self.vdd * level)})" for pin, level in levels.items()]
        return {
            "cell": self.cell,
            "models": self.models,
            "netlist": self.netlist,
            "temp": spice_number(self.corner.temp),
            "ports": " ".join(port.lower() for port in self.ports),
            "supplies": "\n".join(f"v{port.lower()} {port.lower()} 0 {spice_number(self.supply(port))}"
                                  for port in self.ports if port in self.kit.supplies),
            "inputs": "\n".join(inputs),
        }

    def edge(self, slew, rising, start=EDGE_START):
        before = 0.0 if rising else 1.0
        points = [(0.0, before)] + [(start + t, v) for t, v in self.header.input_edge(slew, rising)]
        return [(t, v * self.vdd) for t, v in points], points[-1][0]

    def step(self, at, rising):
        """A fast prepared edge starting at `at`, as (time, volts) pairs."""
        low, high = (0.0, self.vdd) if rising else (self.vdd, 0.0)
        return [(at, low), (at + PREPARE_EDGE, high)]

    def stored(self, level):
        """Gate and data before a launch: a gate pulse stores `level`, then the data moves to the other level."""
        gate = [(0.0, 0.0)] + self.step(STORE_FROM, True) + self.step(STORE_TO, False)
        data = [(0.0, level * self.vdd)] + self.step(DATA_MOVE, level == 0)
        return gate, data

    def arc_run(self, arc, points, folder):
        """One ngspice run over `points` of an arc: (slew, load, stop, max_step) each."""
        levels = {arc.related: 0 if arc.input_rising else 1, **dict(arc.static)}
        threshold = self.header.threshold
        in_edge = "rise" if arc.input_rising else "fall"
        rising_out = arc.edge == "rise"
        lower = threshold("slew_lower_threshold_pct", arc.edge) * self.vdd
        upper = threshold("slew_upper_threshold_pct", arc.edge) * self.vdd
        values = {
            **self.common(levels),
            "related": arc.related.lower(),
            "output": arc.output.lower(),
            "timing_type": arc.timing_type,
            "edge": arc.edge,
            "release_start": spice_number(RELEASE[0]),
            "release_end": spice_number(RELEASE[1]),
            "hold_siemens": spice_number(HOLD_SIEMENS if arc.hold is not None else 0.0),
            "hold_level": spice_number((arc.hold or 0) * self.vdd),
            "trig_level": spice_number(threshold("input_threshold_pct", in_edge) * self.vdd),
            "trig_direction": in_edge,
            "targ_level": spice_number(threshold("output_threshold_pct", arc.edge) * self.vdd),
            "targ_direction": arc.edge,
            "slew_from": spice_number(lower if rising_out else upper),
            "slew_to": spice_number(upper if rising_out else lower),
        }
        rows = []
        for slew, load, stop, step in points:
            shape, _ = self.edge(slew, arc.input_rising, arc.start)
            row = {"edge_pwl": pwl(shape), "load": spice_number(load),
                   "stop": spice_number(stop), "max_step": spice_number(step)}
            if arc.launch:
                (data, level), = arc.static
                gate, data_shape = self.stored(1 - level)
                row["edge_pwl"] = pwl(gate + shape[1:])
                row["data_pwl"] = pwl(data_shape)
            rows.append(row)
        if arc.launch:
            values.update({"data": data.lower(), "launch": spice_number(arc.start),
                           "release_start": spice_number(arc.start - LAUNCH_RELEASE[0]),
                           "release_end": spice_number(arc.start - LAUNCH_RELEASE[1]),
                           "hold_siemens": spice_number(HOLD_SIEMENS),
                           "hold_level": spice_number((1 - level) * self.vdd)})
            deck = render("launch.sp", values, rows)
            # an unstored latch launches no edge, and its stored level is the first thing to report
            return Run(folder, deck, len(rows), ("before", "delay", "transition"), tuple(self.kit.osdi),
                       may_fail=("delay", "transition"))
        deck = render("arc.sp", values, rows)
        return Run(folder, deck, len(rows), ("delay", "transition"), tuple(self.kit.osdi))

    def disable_run(self, arc, points, folder, share):
        """One ngspice run over `points` of a disable arc: (slew, stop, max_step) each."""
        levels = {arc.related: 0 if arc.input_rising else 1, **dict(arc.static)}
        in_edge = "rise" if arc.input_rising else "fall"
        values = {
            **self.common(levels),
            "related": arc.related.lower(),
            "output": arc.output.lower(),
            "edge": arc.edge,
            "held_level": spice_number(self.header.threshold("output_threshold_pct", arc.edge) * self.vdd),
            "share": spice_number(share),
            "share_pct": f"{share * 100:g}",
            "upper": spice_number(self.header.threshold("slew_upper_threshold_pct", arc.edge)),
            "lower": spice_number(self.header.threshold("slew_lower_threshold_pct", arc.edge)),
            # the source takes current from a driver pulling up, and gives it to one pulling down
            "current_direction": "fall" if arc.edge == "fall" else "rise",
            "before": spice_number(EDGE_START),
            "trig_level": spice_number(self.header.threshold("input_threshold_pct", in_edge) * self.vdd),
            "trig_direction": in_edge,
        }
        rows = []
        for slew, stop, step in points:
            shape, _ = self.edge(slew, arc.input_rising)
            rows.append({"edge_pwl": pwl(shape), "stop": spice_number(stop),
                         "max_step": spice_number(step)})
        deck = render("disable.sp", values, rows)
        return Run(folder, deck, len(rows), ("initial", "delay", "transition"), tuple(self.kit.osdi))

    def capacitance_runs(self, slew, folder):
        """Charge over swing of every input, and of a three-state output with the driver off."""
        runs, plans = [], []
        pins = [(pin, [p for p in self.kit_cell.inputs if p != pin], {}) for pin in self.kit_cell.inputs]
        for output, logic in self.kit_cell.outputs.items():
            if logic["three_state"]:
                enable, enable_inverted = literal(logic["three_state"], self.cell)
                data, _ = literal(logic["function"], self.cell)
                pins.append((output, [data], {enable: 0 if enable_inverted else 1}))
        for pin, sides, fixed in pins:
            levels = {p: 0 for p in self.kit_cell.inputs}
            levels.update(fixed)
            levels[pin] = 0
            rows, plan = [], []
            for states in itertools.product((0, 1), repeat=len(sides)):
                for rising in (True, False):
                    shape, end = self.edge(slew, rising)
                    side_lines = [f"alter @v{p.lower()}[pwl] = [ 0 {spice_number(level * self.vdd)} 1 "
                                  f"{spice_number(level * self.vdd)} ]"
                                  for p, level in list(zip(sides, states)) + list(fixed.items())]
                    rows.append({"side_states": "\n".join(side_lines), "edge_pwl": pwl(shape),
                                 "from": spice_number(EDGE_START), "stop": spice_number(end + CAP_SETTLE),
                                 "max_step": spice_number((end - EDGE_START) / 40)})
                    plan.append("rise" if rising else "fall")
            values = {**self.common(levels), "pin": pin.lower()}
            deck = render("capacitance.sp", values, rows)
            runs.append(Run(Path(folder) / f"capacitance-{pin}", deck, len(rows), ("charge",),
                            tuple(self.kit.osdi)))
            plans.append((pin, plan))
        return runs, plans


def group_of(arc):
    """Two-index tables share the cell's transient limit with the probes and capacitance, one-index tables have their own."""
    return "one" if arc.disable else "two"


def grid_path(kit, corner, cell):
    return place("grids") / kit.name / corner / f"{cell}.toml"


def record_path(kit, corner, cell):
    return place("build") / "char" / kit.name / corner / f"{cell}.json"


def read_grid(kit, corner, cell, arcs, constraints=()):
    """Committed axes of every arc, and of every constraint table of a latch."""
    path = grid_path(kit, corner, cell)
    if not path.is_file():
        raise SwbusError(f"{cell}: no committed grid {path}; run swbus characterise {kit.name} --refine")
    try:
        data = tomllib.loads(path.read_text())
        tables = {table["arc"]: table for table in data.get("table", [])}
        axes = {}
        for arc in arcs:
            if arc.name not in tables:
                raise SwbusError(f"{path} has no table {arc.name}")
            table = tables[arc.name]
            slews = [grid.round6(v * 1e-9) for v in table["slew_ns"]]
            loads = None if arc.disable else [grid.round6(v * 1e-12) for v in table["load_pf"]]
            axes[arc] = (slews, loads)
        written = {table["name"]: table for table in data.get("constraint", [])}
        constraint_axes = {}
        for constraint in constraints:
            if constraint.name not in written:
                raise SwbusError(f"{path} has no constraint table {constraint.name}")
            table = written[constraint.name]
            gate = tuple(grid.round6(v * 1e-9) for v in table["gate_ns"])
            if constraint.two_index:
                constraint_axes[constraint] = (tuple(grid.round6(v * 1e-9) for v in table["data_ns"]), gate)
            else:
                constraint_axes[constraint] = (gate,)
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SwbusError(f"{path} is garbled ({error})") from None
    return axes, constraint_axes


def grid_misses(kit, corner, cell):
    """The tables that the committed grid's refinement left past the bound, with their measured error.

    Without --refine nothing is checked, so a table that missed when its grid was refined stays a
    miss until a refinement passes it.
    """
    path = grid_path(kit, corner, cell)
    try:
        data = tomllib.loads(path.read_text())
        found = [{"arc": table["arc"], "worst_ratio": table["worst_ratio"], "at": table["worst_at"]}
                 for table in data.get("table", []) if table["worst_ratio"] > 1.0]
        found += [{"arc": table["name"], "worst_ratio": table["worst_ratio"], "at": table["worst_at"],
                   "constraint": True}
                  for table in data.get("constraint", []) if table["worst_ratio"] > 1.0]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SwbusError(f"{path} is garbled or missing ({error})") from None
    return found


def write_grid(kit, corner, cell, axes, summary):
    path = grid_path(kit, corner, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [
        "# generated by swbus characterise --refine (swbus/characterise.py and swbus/grid.py); do not edit",
        f'kit = "{kit.name}"',
        f'corner = "{corner}"',
        f'cell = "{cell}"',
        f"transients = {summary['transients']}",
        f"cpu_seconds = {summary['cpu_seconds']:.1f}",
    ]
    if "constraint_transients" in summary:
        lines += [f"constraint_transients = {summary['constraint_transients']}",
                  f"constraint_transient_limit = {CONSTRAINT_TRANSIENTS}"]
    lines.append("")
    for arc, (slews, loads) in axes.items():
        stats = summary["tables"][arc.name]
        lines += ["[[table]]", f'arc = "{arc.name}"', "slew_ns = [" + ", ".join(f"{v * 1e9:.6g}" for v in slews) + "]"]
        if loads is not None:
            lines.append("load_pf = [" + ", ".join(f"{v * 1e12:.6g}" for v in loads) + "]")
        lines += [
            f"transients = {stats['transients']}",
            f"validation_points = {stats['validation_points']}",
            f"worst_ratio = {stats['worst_ratio']:.3f}",
            f'worst_at = "{stats["worst_at"]}"',
        ]
        for low, high, sizes in stats["jumps"]:
            lines += ["[[table.jump]]", f"slew_ns = [{low * 1e9:.6g}, {high * 1e9:.6g}]",
                      *(f"{quantity}_ps = {size * 1e12:.3f}" for quantity, size in sizes.items())]
        lines.append("")
    for constraint, table_axes in summary.get("constraint_axes", {}).items():
        stats = summary["constraints"][constraint.name]
        lines += ["[[constraint]]", f'name = "{constraint.name}"']
        if constraint.two_index:
            lines.append("data_ns = [" + ", ".join(f"{v * 1e9:.6g}" for v in table_axes[0]) + "]")
        lines += ["gate_ns = [" + ", ".join(f"{v * 1e9:.6g}" for v in table_axes[-1]) + "]",
                  f"validation_points = {stats['validation_points']}",
                  f"worst_ratio = {stats['worst_ratio']:.3f}",
                  f'worst_at = "{stats["worst_at"]}"', ""]
    path.write_text("\n".join(lines))
    return path


class Characteriser:
    def __init__(self, kit, corner, jobs=None):
        self.kit = kit
        self.corner = corner
        self.jobs = jobs
        self.header = read_header(kit.liberty(corner))
        check_corner(self.header, kit.corner(corner))
        self.bound = grid.arc_bound(kit.name)
        self.share = disable_current_pct(self.header, kit) / 100.0

    def folder(self, cell, *parts):
        return place("build") / "runs" / self.kit.name / self.corner / cell / Path(*parts)

    def window(self, bench, arc, estimates, slew, load):
        """Stop time and largest step of a point, from the probe runs at the corners of its table."""
        slews, loads, values = estimates[arc]
        if loads is None:
            expected = linear(slews, values, slew)
        else:
            expected = bilinear(slews, loads, values, slew, load)
        _, end = bench.edge(slew, arc.input_rising, arc.start)
        step = min(max(expected / STEP_SHARE, 0.1e-12), 50e-12)
        return end + 4.0 * expected + 100e-12, step

    def run_for(self, bench, arc, points, folder):
        """A run over (slew, load, stop, step) points of any arc."""
        if arc.disable:
            return bench.disable_run(arc, [(s, stop, step) for s, _, stop, step in points], folder, self.share)
        return bench.arc_run(arc, points, folder)

    @staticmethod
    def values(arc, value, derate, vdd=None):
        if arc.disable:
            check_initial(arc, value["initial"])
        if arc.launch:
            check_stored(arc, value["before"], vdd)
            if value["delay"] is None or value["transition"] is None:
                raise SwbusError(f"{arc.name}: Q makes no full edge after the launch")
        return {"delay": value["delay"], "transition": value["transition"] / derate}

    def locate(self, bench, estimates, candidates, cell, round_number, counts):
        """Bisect the candidate pairs of one-index tables, one ngspice run a table and step."""
        used, seconds, steps = 0, 0.0, itertools.count()

        def evaluate(middles):
            nonlocal used, seconds
            step = next(steps)
            by_arc = {}
            for (arc, i), slew in middles.items():
                by_arc.setdefault(arc, []).append(((arc, i), slew))
            runs = []
            for arc, named in by_arc.items():
                counts[arc] += len(named)
                rows = [(slew, 0.0, *self.window(bench, arc, estimates, slew, 0.0)) for _, slew in named]
                folder = self.folder(cell, arc.name, f"round{round_number}", f"bisect{step}")
                runs.append(self.run_for(bench, arc, rows, folder))
            results = run_all(runs, self.jobs)
            used += len(middles)
            seconds += sum(r.cpu for r in results)
            values = {}
            for (arc, named), result in zip(by_arc.items(), results):
                for (name, _), value in zip(named, result.values):
                    values[name] = self.values(arc, value, self.header.slew_derate, bench.vdd)
            return values

        found = grid.locate_jumps(candidates, evaluate, self.bound)
        return found, used, seconds

    def axis_ends(self, cell, kit_cell):
        """Last slew and load of a cell's tables: the kit's, or beyond it where a bus case needs more.

        A driver's loads reach 1.2 times the largest load that a case puts on it at coupling factor
        4, and the receiver's slews 1.2 times the largest slew that a case gives its input there
        (design review DR-2, DR-19).
        """
        from .bus import AXIS_MARGIN, largest_load
        from .liberty import merged_path
        from .sta import largest_receiver_slew

        slew_end = kit_cell.slew_range[1] * self.header.scale["time_unit"]
        load_end = kit_cell.load_range[1] * self.header.scale["capacitive_load_unit"]
        if cell in self.kit.tristate:
            load = largest_load(self.kit, cell)
            if load is not None:
                load_end = max(load_end, AXIS_MARGIN * load)
        if cell == self.kit.receiver:
            library = merged_path(place("build") / "lib", self.kit, self.corner)
            if not library.is_file():
                raise SwbusError(f"{library} does not exist; the receiver's slew axis is sized by timing the "
                                 f"bus cases with the drivers written first")
            slew_end = max(slew_end, AXIS_MARGIN * largest_receiver_slew(self.kit, library))
        return slew_end, load_end

    def latch_tables(self, bench, kit_cell, cell, constraints, axes, refine):
        """Setup, hold and pulse width of a latch: the axes, tables, check figures and misses."""
        load = kit_cell.load_range[0] * self.header.scale["capacitive_load_unit"]
        missed = []
        if not refine:
            # a table that missed when its grid was refined is not written, so it is not simulated
            missed = [m for m in grid_misses(self.kit, self.corner, cell) if m.get("constraint")]
            constraints = [c for c in constraints if c.name not in {m["arc"] for m in missed}]
            axes = {c: axes[c] for c in constraints}
        search = LatchConstraints(bench, constraints, load, self.folder(cell, "constraints"),
                                  lambda runs, **options: run_all(runs, self.jobs, **options), self.bound,
                                  workers(self.jobs))
        checks = {}
        if refine:
            axes, found, checks = search.refine(axes)
        else:
            found = search.settle(axes, committed_constraints(self.kit, self.corner, cell, constraints, axes))
        tables, stats, misses = [], {}, list(missed)
        for c in constraints:
            points = table_points(axes[c])
            table = {"pin": c.pin, "related": c.related, "timing_type": c.kind, "edge": c.edge,
                     "gate_slew": list(axes[c][-1])}
            if c.two_index:
                table["data_slew"] = list(axes[c][0])
                table["values"] = [[found[(c, (x, y))] for y in axes[c][1]] for x in axes[c][0]]
            else:
                table["values"] = [found[(c, p)] for p in points]
            tables.append(table)
            mine = {point: ratio for (other, point), ratio in checks.items() if other == c}
            worst_at = max(mine, key=mine.get) if mine else None
            worst = mine[worst_at] if mine else 0.0
            stats[c.name] = {"validation_points": len(mine), "worst_ratio": worst,
                             "worst_at": "" if worst_at is None else
                             " ".join(f"{v * 1e9:.6g}" for v in worst_at) + " ns"}
            if worst > 1.0:
                misses.append({"arc": c.name, "worst_ratio": worst, "at": stats[c.name]["worst_at"],
                               "constraint": True})
        return axes, tables, stats, misses, search.tables.transients, search.tables.cpu

    def probe(self, bench, arcs, axes):
        """Delay plus transition at the corners of each table, in a long window, to size every point's run."""
        runs, corners = [], {}
        for arc in arcs:
            slews, loads = axes[arc]
            ends = (slews[0], slews[-1])
            loads_at = None if loads is None else (loads[0], loads[-1])
            points = [(s, l) for s in ends for l in (loads_at or (0.0,))]
            corners[arc] = (list(ends), None if loads_at is None else list(loads_at))
            rows = [(s, l, bench.edge(s, arc.input_rising, arc.start)[1] + PROBE_WINDOW, PROBE_STEP) for s, l in points]
            runs.append(self.run_for(bench, arc, rows, self.folder(bench.cell, arc.name, "probe")))
        results = run_all(runs, self.jobs)
        estimates = {}
        for arc, result in zip(arcs, results):
            slews, loads = corners[arc]
            if any(v["delay"] is None or v["transition"] is None for v in result.values):
                raise SwbusError(f"{arc.name}: a probe run at a corner of its table made no full output edge")
            found = [abs(v["delay"]) + v["transition"] for v in result.values]
            if loads is None:
                estimates[arc] = (slews, None, found)
            else:
                estimates[arc] = (slews, loads, [found[0:2], found[2:4]])
        return estimates, sum(r.cpu for r in results), sum(run.points for run in runs)

    def characterise(self, cell, refine=False):
        record = record_path(self.kit, self.corner, cell)
        if record.exists():
            record.unlink()
        kit_cell = read_kit_cell(self.kit.liberty(self.corner), cell)
        bench = Bench(self.kit, self.corner, self.header, cell, kit_cell)
        arcs = cell_arcs(kit_cell)
        scale_time = self.header.scale["time_unit"]
        scale_load = self.header.scale["capacitive_load_unit"]

        constraints = latch_constraints(*latch_pins(kit_cell)) if kit_cell.latch is not None else []
        if refine:
            slew_end, load_end = self.axis_ends(cell, kit_cell)
            # an axis carried past the kit's end changes the table's shape along the other axis too
            limit = max(grid.point_limit(slew_end, kit_cell.slew_range[1] * scale_time),
                        grid.point_limit(load_end, kit_cell.load_range[1] * scale_load))
            limits = (limit, limit)
            slews = grid.log_axis(kit_cell.slew_range[0] * scale_time, slew_end)
            loads = grid.log_axis(kit_cell.load_range[0] * scale_load, load_end)
            axes = {arc: (list(slews), None if arc.disable else list(loads)) for arc in arcs}
            constraint_axes = {}
            if constraints:
                axis = constraint_axis(kit_cell.constraint_range[0] * scale_time,
                                       kit_cell.constraint_range[1] * scale_time)
                constraint_axes = {c: (axis, axis) if c.two_index else (axis,) for c in constraints}
        else:
            axes, constraint_axes = read_grid(self.kit, self.corner, cell, arcs, constraints)

        estimates, cpu, transients = self.probe(bench, arcs, axes)
        simulated = {arc: {} for arc in arcs}
        counts = {arc: 0 for arc in arcs}
        checks = {arc: {} for arc in arcs}
        held = {arc: {} for arc in arcs}
        checked = {}

        cap_slew = math.sqrt(kit_cell.slew_range[0] * kit_cell.slew_range[1]) * scale_time
        cap_runs, cap_plans = bench.capacitance_runs(cap_slew, self.folder(cell))

        spent = {"two": transients, "one": 0}
        for round_number in itertools.count():
            wanted = {}
            for arc in arcs:
                slews, loads = axes[arc]
                points = grid.grid_points(slews, loads)
                if refine:
                    points += [(x, y) for _, _, _, x, y in grid.validation_points(slews, loads)]
                wanted[arc] = sorted({grid.key(x, y) for x, y in points} - set(simulated[arc]))
            if round_number > 0:
                two_limit = grid.MAX_TRANSIENTS if limits[0] == grid.MAX_POINTS else grid.EXTENDED_TRANSIENTS
                for group, limit in (("two", two_limit), ("one", grid.MAX_ONE_INDEX_TRANSIENTS)):
                    members = [arc for arc in arcs if group_of(arc) == group and wanted[arc]]
                    if spent[group] + sum(len(wanted[arc]) for arc in members) > limit:
                        # the grown axes were never simulated, so these tables keep the last checked ones
                        for arc in members:
                            axes[arc] = checked[arc]
                            wanted[arc] = []
                if not any(wanted.values()):
                    break

            active = [arc for arc in arcs if wanted[arc]]
            runs = []
            for arc in active:
                rows = [(x, y, *self.window(bench, arc, estimates, x, y)) for x, y in wanted[arc]]
                runs.append(self.run_for(bench, arc, rows, self.folder(cell, arc.name, f"round{round_number}")))
            extra = cap_runs if round_number == 0 else []
            results = run_all(runs + extra, self.jobs)
            cpu += sum(r.cpu for r in results)
            transients += sum(len(wanted[arc]) for arc in active) + sum(run.points for run in extra)
            spent["two"] += sum(run.points for run in extra)
            for arc, result in zip(active, results):
                counts[arc] += len(wanted[arc])
                spent[group_of(arc)] += len(wanted[arc])
                for point, value in zip(wanted[arc], result.values):
                    simulated[arc][point] = self.values(arc, value, self.header.slew_derate, bench.vdd)
            if extra:
                capacitances = self.capacitances(cap_plans, results[len(runs):], bench.vdd)
            if not refine:
                break

            splits, candidates = {}, {}
            for arc in active:
                slews, loads = axes[arc]
                checks[arc] = {(kind, i, j): grid.miss_ratio(slews, loads, simulated[arc], x, y, self.bound)
                               for kind, i, j, x, y in grid.validation_points(slews, loads)}
                slew_splits, load_splits = grid.choose_splits(checks[arc])
                if loads is None:
                    for i in [i for i in slew_splits if (slews[i], slews[i + 1]) in held[arc]]:
                        del slew_splits[i]
                    pairs = grid.jump_candidates(slews, simulated[arc], checks[arc], self.bound, held[arc])
                    for i, ends in pairs.items():
                        candidates[(arc, i)] = tuple((x, simulated[arc][grid.key(x, 0.0)]) for x in ends)
                splits[arc] = (slew_splits, load_splits)

            jumps = {}
            if candidates:
                found, used, seconds = self.locate(bench, estimates, candidates, cell, round_number, counts)
                transients += used
                spent["one"] += used
                cpu += seconds
                jumps = {name: bracket for name, bracket in found.items() if bracket is not None}

            grown = {}
            for arc in active:
                slews, loads = axes[arc]
                slew_splits, load_splits = splits[arc]
                brackets = [bracket for (jump_arc, _), bracket in jumps.items() if jump_arc == arc]
                for jump_arc, i in jumps:
                    if jump_arc == arc:
                        slew_splits.pop(i, None)
                new_slews = grid.split_axis(slews, slew_splits, limits[0])
                for (low, low_values), (high, high_values) in brackets:
                    new_slews = grid.hold_jump(new_slews, low, high, limit=limits[0])
                    centre = (low + high) / 2.0
                    sizes = {q: high_values[q] - low_values[q] for q in low_values}
                    for a, b in zip(new_slews, new_slews[1:]):
                        if a < centre < b:
                            held[arc][(a, b)] = sizes
                new = (new_slews, None if loads is None else grid.split_axis(loads, load_splits, limits[1]))
                if new != (slews, loads):
                    grown[arc] = new
            if not grown:
                break
            checked.update({arc: axes[arc] for arc in grown})
            axes.update(grown)

        constraint_tables, constraint_stats, constraint_misses = [], {}, []
        if constraints:
            constraint_axes, constraint_tables, constraint_stats, constraint_misses, used, seconds = \
                self.latch_tables(bench, kit_cell, cell, constraints, constraint_axes, refine)
            transients += used
            cpu += seconds

        tables, summary, misses = [], {"transients": transients, "cpu_seconds": cpu, "tables": {}}, []
        committed_misses = [] if refine else grid_misses(self.kit, self.corner, cell)
        if constraints:
            summary.update({"constraint_transients": used, "constraint_axes": constraint_axes,
                            "constraints": constraint_stats})
        for arc in arcs:
            slews, loads = axes[arc]
            table = {"related": arc.related, "output": arc.output, "timing_type": arc.timing_type,
                     "timing_sense": arc.timing_sense, "edge": arc.edge, "slew": slews}
            if loads is None:
                for quantity in ("delay", "transition"):
                    table[quantity] = [simulated[arc][grid.key(s, 0.0)][quantity] for s in slews]
            else:
                table["load"] = loads
                for quantity in ("delay", "transition"):
                    table[quantity] = [[simulated[arc][grid.key(s, l)][quantity] for l in loads] for s in slews]
            tables.append(table)
            worst, where = 0.0, ""
            if refine:
                for (kind, i, j), ratio in checks[arc].items():
                    if ratio > worst:
                        worst, where = ratio, f"{kind} {i} {j}"
                if worst > 1.0:
                    misses.append({"arc": arc.name, "worst_ratio": worst, "at": where})
            else:
                misses += [m for m in committed_misses if m["arc"] == arc.name]
            summary["tables"][arc.name] = {"transients": counts[arc], "worst_ratio": worst, "worst_at": where,
                                           "validation_points": len(checks[arc]),
                                           "jumps": sorted((a, b, sizes) for (a, b), sizes in held[arc].items()
                                                           if a in slews and b in slews)}

        data = {
            "kit": self.kit.name,
            "corner": self.corner,
            "cell": cell,
            "area": self.kit.area(cell),
            "pins": self.pins(kit_cell, capacitances, tables),
            "tables": tables,
            "constraints": constraint_tables,
            "latch": kit_cell.latch,
            "disable_current_pct": self.share * 100.0,
            "transients": transients,
            "cpu_seconds": cpu,
            "refined": refine,
            "misses": misses + constraint_misses,
        }
        if refine:
            write_grid(self.kit, self.corner, cell, axes, summary)
        record.parent.mkdir(parents=True, exist_ok=True)
        record.write_text(json.dumps(data, indent=1) + "\n")
        return data

    @staticmethod
    def capacitances(plans, results, vdd):
        values = {}
        for (pin, plan), result in zip(plans, results):
            found = {"rise": 0.0, "fall": 0.0}
            for edge, value in zip(plan, result.values):
                found[edge] = max(found[edge], abs(value["charge"]) / vdd)
            values[pin] = found
        return values

    def pins(self, kit_cell, capacitances, tables):
        pins = {}
        for pin in kit_cell.inputs:
            pins[pin] = {"direction": "input", "rise_capacitance": capacitances[pin]["rise"],
                         "fall_capacitance": capacitances[pin]["fall"],
                         "max_transition": max(t["slew"][-1] for t in tables if t["related"] == pin)}
        for pin, logic in kit_cell.outputs.items():
            pins[pin] = {"direction": "output", "function": logic["function"],
                         "max_capacitance": min(t["load"][-1] for t in tables if t["output"] == pin and "load" in t)}
            if logic["three_state"]:
                pins[pin].update({"three_state": logic["three_state"], "rise_capacitance": capacitances[pin]["rise"],
                                  "fall_capacitance": capacitances[pin]["fall"]})
        return pins


def characterise(kit, corner, cells, refine=False, jobs=None, report=print):
    characteriser = Characteriser(kit, corner, jobs)
    failures, records = [], []
    for cell in cells:
        try:
            data = characteriser.characterise(cell, refine)
        except SwbusError as error:
            failures.append(f"{cell}: {error}")
            report(f"FAIL {cell}: {error}")
            continue
        records.append(data)
        state = "misses " + ", ".join(m["arc"] for m in data["misses"]) if data["misses"] else "ok"
        report(f"{cell}: {data['transients']} transients, {data['cpu_seconds']:.1f} s CPU, {state}")
    return records, failures
