import argparse
import os
import sys
from pathlib import Path

from . import SwbusError, grid
from .characterise import Bench, Characteriser, tristate_arcs
from .header import disable_current_pct, read_header
from .jobs import run_all
from .kit import load_kit
from .kitlib import read_kit_cell
from .liberty import read_table
from .table import linear

LAST_SHARE = 0.8
WINDOW = 2e-9
STEP = 0.5e-12
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def unseen_slews(axis):
    """The midpoint of every interval and one point inside the last, none of them a refinement point."""
    points = [(a + b) / 2.0 for a, b in zip(axis, axis[1:])]
    points.append(axis[-2] + LAST_SHARE * (axis[-1] - axis[-2]))
    return points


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


def compare(kit_name, cell, liberty, report=print):
    settings = environment()
    kit = load_kit(kit_name)
    corner = settings["SIGNOFF_CORNER"]
    kit.corner(corner)
    liberty = Path(liberty)
    header = read_header(liberty)
    share = disable_current_pct(read_header(kit.liberty(corner)), kit) / 100.0
    bound = grid.arc_bound(kit.name)
    kit_cell = read_kit_cell(kit.liberty(corner), cell)
    bench = Bench(kit, corner, header, cell, kit_cell,
                  models=f'.include "{settings["SIGNOFF_HEADER"]}"', netlist=settings["SIGNOFF_NETLIST"])
    time_scale = header.scale["time_unit"]

    plans, runs = [], []
    for arc in tristate_arcs(kit_cell):
        if not arc.disable:
            continue
        delay_name, transition_name = TABLES[arc.edge]
        slews, _, delays = read_table(liberty, cell, arc.output, arc.related, arc.timing_type, delay_name)
        transition_slews, _, transitions = read_table(liberty, cell, arc.output, arc.related, arc.timing_type,
                                                      transition_name)
        if transition_slews != slews:
            raise SwbusError(f"{liberty}: {cell} {arc.name} has different indices for delay and transition")
        points = []
        for slew in unseen_slews(slews):
            expected = (abs(linear(slews, delays, slew)) + linear(slews, transitions, slew)) * time_scale
            _, end = bench.edge(slew * time_scale, arc.input_rising)
            points.append((slew * time_scale, end + WINDOW + 10 * expected, STEP))
        folder = Path(settings["SIGNOFF_DIR"]) / "runs" / arc.name
        runs.append(bench.disable_run(arc, points, folder, share))
        plans.append((arc, slews, {"delay": delays, "transition": transitions}))

    rows = []
    for (arc, slews, tables), result in zip(plans, run_all(runs)):
        for slew, value in zip(unseen_slews(slews), result.values):
            truth = Characteriser.values(arc, value, header.slew_derate)
            for quantity, values in tables.items():
                table = linear(slews, values, slew) * time_scale
                share_of_bound = ratio(table, truth[quantity], bound)
                rows.append((share_of_bound, f"{arc.name} {quantity} at slew {slew:.4g}: table {table * 1e12:.2f} ps, "
                                             f"ngspice {truth[quantity] * 1e12:.2f} ps, {share_of_bound:.2f} of the bound"))
    for _, text in rows:
        report(text)
    largest, text = worst(rows)
    report(f"worst: {text}")
    return largest, len(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="swbus-disable-bench")
    parser.add_argument("kit")
    parser.add_argument("cell")
    parser.add_argument("liberty")
    args = parser.parse_args(argv)
    try:
        largest, count = compare(args.kit, args.cell, args.liberty)
    except SwbusError as error:
        print(f"disable bench: {error}", file=sys.stderr)
        return 1
    print(f"worst_ratio = {largest:.4f}")
    print(f"points = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
