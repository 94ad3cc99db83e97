import argparse
import os
import sys
from pathlib import Path

from . import SwbusError, benchrecord, grid
from .arcs import tristate_arcs
from .bench import Bench, point_values
from .header import disable_current_pct
from .jobs import run_all
from .kit import load_kit
from .kitlib import Liberty, opened
from .table import linear
from .target import PLAIN, VIEWS, Target

BENCH_POINTS = 3
TAIL = 200e-12
TAIL_SHARE = 10
STEP_SHARE = 100
STEP_RANGE = (0.1e-12, 1e-12)
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def unseen_slews(axis):
    """Quarters of every interval; refinement scans ninths, so none of these was a search point."""
    return [a + k * (b - a) / (BENCH_POINTS + 1) for a, b in zip(axis, axis[1:]) for k in range(1, BENCH_POINTS + 1)]


def ratio(table, truth, bound):
    return abs(table - truth) / bound.of(truth)


def worst(rows):
    """The row with the largest ratio of error to bound; rows are (ratio, text)."""
    if not rows:
        raise SwbusError("no point was compared")
    return max(rows, key=lambda row: row[0])


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SwbusError(f"the bench runs under signoff; {', '.join(missing)} not set")
    values = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise SwbusError(f"{name} names {values[name]}, which does not exist")
    return values


def cell_runs(target, settings, header, share, cell, liberty):
    """The disable runs of one cell at the quarters of its written tables' intervals; `liberty` is the
    written library (a Liberty object), `header` its header."""
    kit_cell = target.library.kit_cell(cell)
    bench = Bench(target, header, cell, kit_cell,
                  models=f'.include "{settings["SIGNOFF_HEADER"]}"', netlist=settings["SIGNOFF_NETLIST"])
    time_scale = header.scale["time_unit"]
    plans, runs = [], []
    for arc in tristate_arcs(kit_cell):
        if not arc.disable:
            continue
        delay_name, transition_name = TABLES[arc.edge]
        slews, _, delays = liberty.table(cell, arc.output, arc.related, arc.timing_type, delay_name)
        transition_slews, _, transitions = liberty.table(cell, arc.output, arc.related, arc.timing_type,
                                                         transition_name)
        if transition_slews != slews:
            raise SwbusError(f"{liberty.path}: {cell} {arc.name} has different indices for delay and transition")
        points = []
        for slew in unseen_slews(slews):
            expected = (abs(linear(slews, delays, slew)) + linear(slews, transitions, slew)) * time_scale
            _, end = bench.edge(slew * time_scale, arc.input_rising)
            # a tail well past the characterisation window, where a late crossing would show
            step = min(max(expected / STEP_SHARE, STEP_RANGE[0]), STEP_RANGE[1])
            points.append((slew * time_scale, end + TAIL_SHARE * expected + TAIL, step))
        folder = Path(settings["SIGNOFF_DIR"]) / "runs" / cell / arc.name
        runs.append(bench.disable_run(arc, points, folder, share))
        plans.append((cell, arc, slews, {"delay": delays, "transition": transitions}))
    return plans, runs


def library_cells(kit_name, liberty, report=print):
    """The kit's three-state cells that a written library (an opened Liberty object) holds, in the kit's order."""
    kit = load_kit(kit_name)
    held = [cell for cell in kit.tristate if liberty.has_cell(cell)]
    absent = [cell for cell in kit.tristate if cell not in held]
    if absent:
        report(f"not in {liberty.path.name}, so not compared: {', '.join(absent)}")
    return held


def compare(kit_name, cells, liberty, report=print, view=PLAIN):
    """Worst ratio of error to the arc bound of each cell's disable tables at slews that they never held;
    `liberty` is the written library, an opened Liberty object."""
    if not cells:
        raise SwbusError("no cell was named")
    settings = environment()
    kit = load_kit(kit_name)
    target = Target(kit, settings["SIGNOFF_CORNER"], view)
    liberty = opened(liberty)
    header = liberty.header
    share = disable_current_pct(target.header, kit) / 100.0
    bound = grid.arc_bound(kit.name)
    time_scale = header.scale["time_unit"]

    plans, simulated, digests, measured = {}, [], {}, {}
    for cell in cells:
        plans[cell], cell_list = cell_runs(target, settings, header, share, cell, liberty)
        digests[cell] = benchrecord.inputs(settings, cell, "disable.sp",
                                           decks=[benchrecord.deck_text(settings, run.deck) for run in cell_list])
        if cell in kit.ci_sample or benchrecord.mode() == "write":
            simulated.append((cell, cell_list))
            continue
        # a cell outside the sample is read from its committed record, whose inputs must be today's
        measured[cell] = benchrecord.read(target, "disable", cell, digests[cell])
        if len(measured[cell]) != len(plans[cell]):
            raise SwbusError(f"the disable bench record of {cell} holds {len(measured[cell])} arcs, not "
                             f"{len(plans[cell])}")
        report(f"{cell}: every point from its committed record")

    results = iter(run_all([run for _, cell_list in simulated for run in cell_list]))
    for cell, cell_list in simulated:
        measured[cell] = [next(results).values for _ in cell_list]
        benchrecord.write(target, "disable", cell, digests[cell], measured[cell], settings["SIGNOFF_DIR"])

    rows = {cell: [] for cell in cells}
    for cell in cells:
        for (_, arc, slews, tables), run_values in zip(plans[cell], measured[cell]):
            if len(run_values) != len(unseen_slews(slews)):
                raise SwbusError(f"{cell} {arc.name}: {len(run_values)} results for {len(unseen_slews(slews))} points")
            for slew, value in zip(unseen_slews(slews), run_values):
                truth = point_values(arc, value, header.slew_derate)
                for quantity, values in tables.items():
                    table = linear(slews, values, slew) * time_scale
                    share_of_bound = ratio(table, truth[quantity], bound)
                    rows[cell].append((share_of_bound, f"{cell} {arc.name} {quantity} at slew {slew:.6g}: "
                                                        f"table {table * 1e12:.2f} ps, ngspice "
                                                        f"{truth[quantity] * 1e12:.2f} ps, {share_of_bound:.2f} of the bound"))
    worst_of = {}
    for cell in cells:
        for _, text in rows[cell]:
            report(text)
        worst_of[cell] = worst(rows[cell])
        report(f"worst of {cell}: {worst_of[cell][1]}")
    return worst_of, sum(len(found) for found in rows.values())


def figures(worst_of):
    """The bench's printed figures: the worst ratio over every cell, then each cell's own."""
    if not worst_of:
        raise SwbusError("no cell was compared")
    largest = max(value for value, _ in worst_of.values())
    return [("worst_ratio", largest)] + [(cell, value) for cell, (value, _) in worst_of.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="swbus-disable-bench")
    parser.add_argument("kit")
    parser.add_argument("liberty")
    parser.add_argument("cells", nargs="*", help="default: every three-state cell of the kit that the library holds")
    parser.add_argument("--view", choices=VIEWS, default=PLAIN, help="the netlist view of the library")
    args = parser.parse_args(argv)
    try:
        liberty = Liberty(args.liberty)
        worst_of, count = compare(args.kit, args.cells or library_cells(args.kit, liberty), liberty, view=args.view)
        printed = figures(worst_of)
    except SwbusError as error:
        print(f"disable bench: {error}", file=sys.stderr)
        return 1
    for name, value in printed:
        print(f"{name} = {value:.4f}")
    print(f"points = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
