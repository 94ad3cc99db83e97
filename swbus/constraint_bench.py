import argparse
import sys
from pathlib import Path

from . import SwbusError, benchrecord, grid
from .arcs import latch_clear, latch_pins
from .bench import Bench
from .constraint import MEASURE_PRECISION, SEED_WIDTH, Tables, latch_constraints, lookup
from .disable_bench import environment, ratio, worst
from .jobs import run_all, workers
from .kit import load_kit
from .kitlib import Liberty
from .liberty import CONSTRAINT_TABLES
from .refine import grid_misses
from .target import PLAIN, VIEWS, Target


def bench_points(axes):
    """Points that no search saw: the centres of the diagonal cells and of the three far corner cells.

    The corner cells reach the last interval of each axis with the other axis at its first, and
    of both axes at once.
    """
    if len(axes) == 1:
        xs = axes[0]
        return [((a + b) / 2.0,) for a, b in zip(xs, xs[1:])]
    xs, ys = axes
    count = min(len(xs), len(ys)) - 1
    last_x, last_y = len(xs) - 2, len(ys) - 2
    cells = {(k, k) for k in range(count)} | {(last_x, 0), (0, last_y), (last_x, last_y)}
    return [((xs[i] + xs[i + 1]) / 2.0, (ys[j] + ys[j + 1]) / 2.0) for i, j in sorted(cells)]


def left_out(names, target, cell):
    """Constraint tables that the library lacks must be those that its committed grid lists as misses."""
    listed = {m["arc"] for m in grid_misses(target, cell) if m.get("constraint")}
    stray = [name for name in names if name not in listed]
    if stray:
        raise SwbusError(f"the library lacks {cell} {', '.join(stray)}, which its grid lists as no miss")


def compare(kit_name, cell, liberty, report=print, jobs=None, view=PLAIN):
    """Worst ratio of error to the arc bound of each constraint table of a latch at points it never held."""
    settings = environment()
    kit = load_kit(kit_name)
    target = Target(kit, settings["SIGNOFF_CORNER"], view)
    liberty = Liberty(liberty)
    header = liberty.header
    bound = grid.arc_bound(kit.name)
    kit_cell = target.library.kit_cell(cell)
    if kit_cell.latch is None:
        raise SwbusError(f"{cell} is not a latch")
    bench = Bench(target, header, cell, kit_cell,
                  models=f'.include "{settings["SIGNOFF_HEADER"]}"', netlist=settings["SIGNOFF_NETLIST"])
    constraints = latch_constraints(*latch_pins(kit_cell), latch_clear(kit_cell))
    load = kit_cell.load_range[0] * header.scale["capacitive_load_unit"]

    seeds, tables, absent = {}, {}, []
    for constraint in constraints:
        try:
            axes, values = liberty.constraint(cell, constraint, CONSTRAINT_TABLES[constraint.edge])
        except SwbusError as error:
            if "has no" not in str(error):
                raise
            # a table that missed its refinement is left out of the library and listed by name
            absent.append(constraint)
            report(f"{cell} {constraint.name}: not in the written library, not compared")
            continue
        tables[constraint] = (axes, values)
        for point in bench_points(axes):
            seeds[(constraint, point)] = lookup(axes, values, point)

    left_out([c.name for c in absent], target, cell)
    constraints = [c for c in constraints if c not in absent]
    ordered = sorted(seeds, key=lambda key: (key[0].name, key[1]))
    digest = benchrecord.inputs(settings, cell, "constraint.sp", load=load, width=SEED_WIDTH,
                                precision=MEASURE_PRECISION, edge=benchrecord.edge_settings(header),
                                seeds=[[c.name, list(point), seeds[(c, point)]] for c, point in ordered])
    if cell in kit.ci_sample or benchrecord.mode() == "write":
        search = Tables(bench, constraints, load, Path(settings["SIGNOFF_DIR"]) / "runs",
                        lambda runs, **options: run_all(runs, jobs, **options), workers(jobs))
        truth = search.search(seeds, SEED_WIDTH, "bench", MEASURE_PRECISION)
        benchrecord.write(target, "constraints", cell, digest,
                          [[c.name, list(point), truth[(c, point)]] for c, point in ordered], settings["SIGNOFF_DIR"])
        transients = search.transients
    else:
        # a cell outside the sample is read from its committed record, whose inputs must be today's
        by_name = {c.name: c for c in constraints}
        recorded = benchrecord.read(target, "constraints", cell, digest)
        truth = {(by_name[name], tuple(point)): value for name, point, value in recorded}
        if set(truth) != set(seeds):
            raise SwbusError(f"the constraints bench record of {cell} holds other points than the bench's")
        transients = 0
        report(f"{cell}: every point from its committed record")
    rows = {constraint: [] for constraint in constraints}
    for (constraint, point), value in truth.items():
        table = seeds[(constraint, point)]
        share = ratio(table, value, bound)
        where = " ".join(f"{v * 1e9:.6g}" for v in point)
        rows[constraint].append((share, f"{cell} {constraint.name} at {where} ns: table {table * 1e12:.2f} ps, "
                                        f"ngspice {value * 1e12:.2f} ps, {share:.2f} of the bound"))
    worst_of = {}
    for constraint in constraints:
        for _, text in rows[constraint]:
            report(text)
        worst_of[constraint.name] = worst(rows[constraint])
    report(f"transients = {transients}")
    return worst_of


def figure_name(name):
    return name.replace("-", "_").replace(".", "_")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="swbus-constraint-bench")
    parser.add_argument("kit")
    parser.add_argument("liberty")
    parser.add_argument("cell")
    parser.add_argument("--view", choices=VIEWS, default=PLAIN, help="the netlist view of the library")
    args = parser.parse_args(argv)
    try:
        worst_of = compare(args.kit, args.cell, args.liberty, view=args.view)
        if not worst_of:
            raise SwbusError("no constraint table was compared")
    except SwbusError as error:
        print(f"constraint bench: {error}", file=sys.stderr)
        return 1
    print(f"worst_ratio = {max(value for value, _ in worst_of.values()):.4f}")
    for name, (value, _) in worst_of.items():
        print(f"{figure_name(name)} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
