"""The grid of a cell's delay and disable tables: the probe runs that size each point's window, the
rounds that simulate the points (one round on the committed axes, or rounds of refinement until
every centre passes or a limit is met), the location of disable-table jumps, and the committed grid
files under grids/ that a refinement writes."""
import itertools
import json
import tomllib

from . import SwbusError, grid
from .bench import point_values
from .constraint import MAX_TRANSIENTS as CONSTRAINT_TRANSIENTS
from .constraint import constraint_axis
from .kit import place
from .table import bilinear, linear

PROBE_WINDOW = 100e-9
PROBE_STEP = 50e-12
STEP_SHARE = 100


def group_of(arc):
    """Two-index tables share the cell's transient limit with the probes and capacitance, one-index tables have their own."""
    return "one" if arc.disable else "two"


def window(bench, arc, estimates, slew, load):
    """Stop time and largest step of a point, from the probe runs at the corners of its table."""
    slews, loads, values = estimates[arc]
    if loads is None:
        expected = linear(slews, values, slew)
    else:
        expected = bilinear(slews, loads, values, slew, load)
    _, end = bench.edge(slew, arc.input_rising, arc.start)
    step = min(max(expected / STEP_SHARE, 0.1e-12), 50e-12)
    return end + 4.0 * expected + 100e-12, step


def starting_axes(kit_cell, header, arcs, constraints, ends):
    """The first axes of a refinement and their point limit: 7 points an axis on a logarithmic scale
    from the kit's first index to `ends` (slew, load), and the kit's range for the constraint tables."""
    scale_time = header.scale["time_unit"]
    scale_load = header.scale["capacitive_load_unit"]
    slew_end, load_end = ends
    # an axis carried past the kit's end changes the table's shape along the other axis too
    limit = max(grid.point_limit(slew_end, kit_cell.slew_range[1] * scale_time),
                grid.point_limit(load_end, kit_cell.load_range[1] * scale_load))
    slews = grid.log_axis(kit_cell.slew_range[0] * scale_time, slew_end)
    loads = grid.log_axis(kit_cell.load_range[0] * scale_load, load_end)
    axes = {arc: (list(slews), None if arc.disable else list(loads)) for arc in arcs}
    constraint_axes = {}
    if constraints:
        axis = constraint_axis(kit_cell.constraint_range[0] * scale_time, kit_cell.constraint_range[1] * scale_time)
        constraint_axes = {c: (axis, axis) if c.two_index else (axis,) for c in constraints}
    return axes, constraint_axes, (limit, limit)


class TableSearch:
    """The simulated points of one cell's delay and disable tables.

    `run_all` runs a list of ngspice runs, `folder(*parts)` names a run folder of the cell, and
    `share` is the disable criterion. `axes` is changed in place as refinement grows it.
    """

    def __init__(self, bench, arcs, axes, share, bound, folder, run_all):
        self.bench = bench
        self.arcs = arcs
        self.axes = axes
        self.share = share
        self.bound = bound
        self.folder = folder
        self.run_all = run_all
        self.simulated = {arc: {} for arc in arcs}
        self.counts = {arc: 0 for arc in arcs}
        self.checks = {arc: {} for arc in arcs}
        self.held = {arc: {} for arc in arcs}
        self.checked = {}
        self.estimates = None
        self.transients = 0
        self.cpu = 0.0

    def values(self, arc, value):
        return point_values(arc, value, self.bench.header.slew_derate, self.bench.vdd)

    def probe(self):
        """Delay plus transition at the corners of each table, in a long window, to size every point's run."""
        bench, runs, corners = self.bench, [], {}
        for arc in self.arcs:
            slews, loads = self.axes[arc]
            ends = (slews[0], slews[-1])
            loads_at = None if loads is None else (loads[0], loads[-1])
            points = [(s, l) for s in ends for l in (loads_at or (0.0,))]
            corners[arc] = (list(ends), None if loads_at is None else list(loads_at))
            rows = [(s, l, bench.edge(s, arc.input_rising, arc.start)[1] + PROBE_WINDOW, PROBE_STEP) for s, l in points]
            runs.append(bench.run(arc, rows, self.folder(arc.name, "probe"), self.share))
        results = self.run_all(runs)
        estimates = {}
        for arc, result in zip(self.arcs, results):
            slews, loads = corners[arc]
            if any(v["delay"] is None or v["transition"] is None for v in result.values):
                raise SwbusError(f"{arc.name}: a probe run at a corner of its table made no full output edge")
            found = [abs(v["delay"]) + v["transition"] for v in result.values]
            if loads is None:
                estimates[arc] = (slews, None, found)
            else:
                estimates[arc] = (slews, loads, [found[0:2], found[2:4]])
        self.estimates = estimates
        self.cpu = sum(r.cpu for r in results)
        self.transients = sum(run.points for run in runs)

    def wanted(self, refine):
        """The points of each table not simulated yet: its grid, and with refinement its centres."""
        wanted = {}
        for arc in self.arcs:
            slews, loads = self.axes[arc]
            points = grid.grid_points(slews, loads)
            if refine:
                points += [(x, y) for _, _, _, x, y in grid.validation_points(slews, loads)]
            wanted[arc] = sorted({grid.key(x, y) for x, y in points} - set(self.simulated[arc]))
        return wanted

    def run(self, refine, limits, extra):
        """Simulate the tables: one round, or rounds of refinement; `extra` runs (the capacitance
        runs) go with the first round and their results are returned."""
        spent = {"two": self.transients, "one": 0}
        extra_results = []
        for round_number in itertools.count():
            wanted = self.wanted(refine)
            if round_number > 0:
                two_limit = grid.MAX_TRANSIENTS if limits[0] == grid.MAX_POINTS else grid.EXTENDED_TRANSIENTS
                for group, limit in (("two", two_limit), ("one", grid.MAX_ONE_INDEX_TRANSIENTS)):
                    members = [arc for arc in self.arcs if group_of(arc) == group and wanted[arc]]
                    if spent[group] + sum(len(wanted[arc]) for arc in members) > limit:
                        # the grown axes were never simulated, so these tables keep the last checked ones
                        for arc in members:
                            self.axes[arc] = self.checked[arc]
                            wanted[arc] = []
                if not any(wanted.values()):
                    break

            active = [arc for arc in self.arcs if wanted[arc]]
            runs = []
            for arc in active:
                rows = [(x, y, *window(self.bench, arc, self.estimates, x, y)) for x, y in wanted[arc]]
                runs.append(self.bench.run(arc, rows, self.folder(arc.name, f"round{round_number}"), self.share))
            first = extra if round_number == 0 else []
            results = self.run_all(runs + first)
            self.cpu += sum(r.cpu for r in results)
            self.transients += sum(len(wanted[arc]) for arc in active) + sum(run.points for run in first)
            spent["two"] += sum(run.points for run in first)
            for arc, result in zip(active, results):
                self.counts[arc] += len(wanted[arc])
                spent[group_of(arc)] += len(wanted[arc])
                for point, value in zip(wanted[arc], result.values):
                    self.simulated[arc][point] = self.values(arc, value)
            if first:
                extra_results = results[len(runs):]
            if not refine:
                break
            grown = self.grow(active, round_number, spent, limits)
            if not grown:
                break
            self.checked.update({arc: self.axes[arc] for arc in grown})
            self.axes.update(grown)
        return extra_results

    def grow(self, active, round_number, spent, limits):
        """Check the centres of each table of a round, locate the jumps of its disable tables, and
        return the axes that grow."""
        splits, candidates = {}, {}
        for arc in active:
            slews, loads = self.axes[arc]
            self.checks[arc] = {(kind, i, j): grid.miss_ratio(slews, loads, self.simulated[arc], x, y, self.bound)
                                for kind, i, j, x, y in grid.validation_points(slews, loads)}
            slew_splits, load_splits = grid.choose_splits(self.checks[arc])
            if loads is None:
                for i in [i for i in slew_splits if (slews[i], slews[i + 1]) in self.held[arc]]:
                    del slew_splits[i]
                pairs = grid.jump_candidates(slews, self.simulated[arc], self.checks[arc], self.bound, self.held[arc])
                for i, ends in pairs.items():
                    candidates[(arc, i)] = tuple((x, self.simulated[arc][grid.key(x, 0.0)]) for x in ends)
            splits[arc] = (slew_splits, load_splits)

        jumps = {}
        if candidates:
            found, used, seconds = self.locate(candidates, round_number)
            self.transients += used
            spent["one"] += used
            self.cpu += seconds
            jumps = {name: bracket for name, bracket in found.items() if bracket is not None}

        grown = {}
        for arc in active:
            slews, loads = self.axes[arc]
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
                        self.held[arc][(a, b)] = sizes
            new = (new_slews, None if loads is None else grid.split_axis(loads, load_splits, limits[1]))
            if new != (slews, loads):
                grown[arc] = new
        return grown

    def locate(self, candidates, round_number):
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
                self.counts[arc] += len(named)
                rows = [(slew, 0.0, *window(self.bench, arc, self.estimates, slew, 0.0)) for _, slew in named]
                folder = self.folder(arc.name, f"round{round_number}", f"bisect{step}")
                runs.append(self.bench.run(arc, rows, folder, self.share))
            results = self.run_all(runs)
            used += len(middles)
            seconds += sum(r.cpu for r in results)
            values = {}
            for (arc, named), result in zip(by_arc.items(), results):
                for (name, _), value in zip(named, result.values):
                    values[name] = self.values(arc, value)
            return values

        found = grid.locate_jumps(candidates, evaluate, self.bound)
        return found, used, seconds

    def tables(self, refine, committed_misses):
        """The delay and transition tables of every arc, the grid file's figures of each, and its misses."""
        tables, stats, misses = [], {}, []
        for arc in self.arcs:
            slews, loads = self.axes[arc]
            simulated = self.simulated[arc]
            table = {"related": arc.related, "output": arc.output, "timing_type": arc.timing_type,
                     "timing_sense": arc.timing_sense, "edge": arc.edge, "slew": slews}
            if loads is None:
                for quantity in ("delay", "transition"):
                    table[quantity] = [simulated[grid.key(s, 0.0)][quantity] for s in slews]
            else:
                table["load"] = loads
                for quantity in ("delay", "transition"):
                    table[quantity] = [[simulated[grid.key(s, l)][quantity] for l in loads] for s in slews]
            tables.append(table)
            worst, where = 0.0, ""
            if refine:
                for (kind, i, j), ratio in self.checks[arc].items():
                    if ratio > worst:
                        worst, where = ratio, f"{kind} {i} {j}"
                if worst > 1.0:
                    misses.append({"arc": arc.name, "worst_ratio": worst, "at": where})
            else:
                misses += [m for m in committed_misses if m["arc"] == arc.name]
            stats[arc.name] = {"transients": self.counts[arc], "worst_ratio": worst, "worst_at": where,
                               "validation_points": len(self.checks[arc]),
                               "jumps": sorted((a, b, sizes) for (a, b), sizes in self.held[arc].items()
                                               if a in slews and b in slews)}
        return tables, stats, misses


def grid_path(target, cell):
    return target.cell_folder(place("grids")) / f"{cell}.toml"


def read_grid(target, cell, arcs, constraints=()):
    """Committed axes of every arc, and of every constraint table of a latch."""
    path = grid_path(target, cell)
    if not path.is_file():
        raise SwbusError(f"{cell}: no committed grid {path}; run swbus characterise {target.command} --refine")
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


def grid_misses(target, cell):
    """The tables that the committed grid's refinement left past the bound, with their measured error.

    Without --refine nothing is checked, so a table that missed when its grid was refined stays a
    miss until a refinement passes it.
    """
    path = grid_path(target, cell)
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


def write_grid(target, cell, axes, summary):
    path = grid_path(target, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [
        "# generated by swbus characterise --refine (swbus/characterise.py and swbus/grid.py); do not edit",
        f'kit = "{target.kit.name}"',
        f'corner = "{target.corner}"',
        f'cell = "{cell}"',
        f"transients = {summary['transients']}",
        f"cpu_seconds = {summary['cpu_seconds']:.1f}",
    ]
    if "constraint_limits" in summary:
        # a latch with a clear pin: setup, hold and the pulse widths, then recovery and removal, each
        # within its own limit (design review DR-34)
        (first, second) = summary["constraint_limits"]
        lines += [f"constraint_transients = {first['transients']}",
                  f"constraint_transient_limit = {first['limit']}",
                  f"recovery_transients = {second['transients']}",
                  f"recovery_transient_limit = {second['limit']}"]
    elif "constraint_transients" in summary:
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
                  f"transients = {stats.get('transients', 0)}",
                  f"validation_points = {stats['validation_points']}",
                  f"worst_ratio = {stats['worst_ratio']:.3f}",
                  f'worst_at = "{stats["worst_at"]}"']
        if stats.get("unsplit"):
            lines += ["# check points that still miss, and why their cell was not split",
                      "unsplit = [" + ", ".join(json.dumps(entry) for entry in stats["unsplit"]) + "]"]
        lines.append("")
    path.write_text("\n".join(lines))
    return path
