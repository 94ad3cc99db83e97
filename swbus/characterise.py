"""Characterisation of one target's cells: the orchestration of the arcs (swbus/arcs.py), the deck
bench (swbus/bench.py), the grid and its refinement (swbus/refine.py), the latch constraints
(swbus/constraint.py) and the axes sized from the bus cases (swbus/axes.py), and the record of each
cell under build/char."""
import json
import math
from pathlib import Path

from . import SwbusError, grid
from .arcs import cell_arcs, latch_clear, latch_pins
from .axes import axis_ends
from .bench import Bench, pin_capacitances
from .constraint import LatchConstraints, latch_constraints, limit_groups, table_points
from .header import check_corner, disable_current_pct
from .jobs import run_all, workers
from .kit import place
from .liberty import committed_constraints
from .refine import TableSearch, grid_misses, read_grid, starting_axes, write_grid


def record_path(target, cell):
    return target.cell_folder(place("build") / "char") / f"{cell}.json"


class Characteriser:
    """The cells of one target, each simulated on its committed grid or refined afresh."""

    def __init__(self, target, jobs=None):
        self.target = target
        self.kit = target.kit
        self.corner = target.corner
        self.jobs = jobs
        self.header = target.header
        check_corner(self.header, target.settings)
        self.bound = grid.arc_bound(self.kit.name)
        self.share = disable_current_pct(self.header, self.kit) / 100.0

    def folder(self, cell, *parts):
        return self.target.cell_folder(place("build") / "runs") / cell / Path(*parts)

    def run_all(self, runs, **options):
        return run_all(runs, self.jobs, **options)

    def latch_tables(self, bench, kit_cell, cell, constraints, axes, refine):
        """Setup, hold and pulse width of a latch, and recovery and removal of one with a clear pin:
        the axes, tables, check figures, misses and the settled tables' transients, CPU time and
        account by table, round and stage. Each group of limit_groups is searched within its own
        transient limit."""
        load = kit_cell.load_range[0] * self.header.scale["capacitive_load_unit"]
        missed = []
        if not refine:
            # a table that missed when its grid was refined is not written, so it is not simulated
            missed = [m for m in grid_misses(self.target, cell) if m.get("constraint")]
            constraints = [c for c in constraints if c.name not in {m["arc"] for m in missed}]
            axes = {c: axes[c] for c in constraints}
        all_axes, found, checks, unsplit, spent = {}, {}, {}, {}, []
        for group, limit in limit_groups(constraints):
            search = LatchConstraints(bench, group, load, self.folder(cell, "constraints", group[0].kind),
                                      self.run_all, self.bound, workers(self.jobs), limit)
            mine = {c: axes[c] for c in group}
            if refine:
                mine, values, group_checks = search.refine(mine)
                checks.update(group_checks)
            else:
                values = search.settle(mine, committed_constraints(self.target, cell, group, mine))
            all_axes.update(mine)
            found.update(values)
            unsplit.update(search.unsplit)
            spent.append((group, limit, search.tables))
        axes = all_axes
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
                             " ".join(f"{v * 1e9:.6g}" for v in worst_at) + " ns",
                             "unsplit": [" ".join(f"{v * 1e9:.6g}" for v in point) + f" ns: {reason}"
                                         for (other, point), reason in sorted(unsplit.items(),
                                                                              key=lambda item: item[0][1])
                                         if other == c]}
            if worst > 1.0:
                misses.append({"arc": c.name, "worst_ratio": worst, "at": stats[c.name]["worst_at"],
                               "constraint": True})
        for _, _, tables_spent in spent:
            for (_, _, name), count in tables_spent.ledger.items():
                if name in stats:
                    stats[name]["transients"] = stats[name].get("transients", 0) + count
        return axes, tables, stats, misses, spent

    def characterise(self, cell, refine=False):
        """Simulate one cell's tables, pin capacitances and latch constraints and write its record."""
        record = record_path(self.target, cell)
        if record.exists():
            record.unlink()
        kit_cell = self.target.library.kit_cell(cell)
        bench = Bench(self.target, self.header, cell, kit_cell)
        arcs = cell_arcs(kit_cell)
        constraints = (latch_constraints(*latch_pins(kit_cell), latch_clear(kit_cell))
                       if kit_cell.latch is not None else [])
        limits = None
        if refine:
            axes, constraint_axes, limits = starting_axes(kit_cell, self.header, arcs, constraints,
                                                          axis_ends(self.target, cell, kit_cell))
        else:
            axes, constraint_axes = read_grid(self.target, cell, arcs, constraints)

        search = TableSearch(bench, arcs, axes, self.share, self.bound,
                             lambda *parts: self.folder(cell, *parts), self.run_all)
        search.probe()
        cap_slew = math.sqrt(kit_cell.slew_range[0] * kit_cell.slew_range[1]) * self.header.scale["time_unit"]
        cap_runs, cap_plans = bench.capacitance_runs(cap_slew, self.folder(cell))
        capacitances = pin_capacitances(cap_plans, search.run(refine, limits, cap_runs), bench.vdd)
        transients, cpu = search.transients, search.cpu

        constraint_tables, constraint_stats, constraint_misses = [], {}, []
        if constraints:
            constraint_axes, constraint_tables, constraint_stats, constraint_misses, spent = \
                self.latch_tables(bench, kit_cell, cell, constraints, constraint_axes, refine)
            used = sum(tables.transients for _, _, tables in spent)
            transients += used
            cpu += sum(tables.cpu for _, _, tables in spent)

        tables, stats, misses = search.tables(refine, [] if refine else grid_misses(self.target, cell))
        summary = {"transients": transients, "cpu_seconds": cpu, "tables": stats}
        if constraints:
            summary.update({"constraint_transients": used, "constraint_axes": constraint_axes,
                            "constraints": constraint_stats})
            if len(spent) > 1:
                # each limit's own account (design review DR-34)
                summary["constraint_limits"] = [
                    {"tables": [c.name for c in group], "limit": limit, "transients": tables.transients}
                    for group, limit, tables in spent]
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
        if constraints:
            data["constraint_ledger"] = [{"round": r, "stage": stage, "table": name, "transients": count}
                                         for _, _, tables in spent
                                         for (r, stage, name), count in sorted(tables.ledger.items())]
        if refine:
            write_grid(self.target, cell, axes, summary)
        record.parent.mkdir(parents=True, exist_ok=True)
        record.write_text(json.dumps(data, indent=1) + "\n")
        return data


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




def characterise(target, cells, refine=False, jobs=None, report=print):
    characteriser = Characteriser(target, jobs)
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
