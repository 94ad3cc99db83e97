"""The ends of a cell's load and slew axes, sized from the bus cases: a driver's loads reach 1.2
times the largest load that a case puts on it at coupling factor 4, and the receiver's slews 1.2
times the largest slew that OpenSTA gives its input there (design review DR-2, DR-19). This module
sits above the bus flow and OpenSTA, which it runs, and below characterisation, which asks it."""
from . import SwbusError
from .bus import CLOCK_TRANSITION, bus_cells, kit_cases, net_load, write_case
from .kit import place
from .liberty import COMMITTED
from .sta import check_axes, driver_stage, read_paths, run_sta, session_values, spef_for, stages
from .target import PLAIN, Target

AXIS_FACTOR = 4.0
AXIS_MARGIN = 1.2


def committed_library(target):
    """The committed library whose pin capacitances size the bus axes: the target's own, or for a view
    that has none yet, the plain view's at the same corner. The sta step holds every case's load to
    the written tables, so a load that the plain view's capacitances put short fails there."""
    path = target.merged(COMMITTED)
    if not path.is_file() and target.view != PLAIN:
        path = Target(target.kit, target.corner, PLAIN).merged(COMMITTED)
    if not path.is_file():
        raise SwbusError(f"committed library {path} does not exist; its pin capacitances size the bus axes")
    return target.liberty(path)


def largest_load(target, driver, library=None):
    """The largest load that a kit's cases put on a driver at the axes' coupling factor, or None without a case."""
    library = library or committed_library(target)
    loads = [net_load(case, bus_cells(target, case, library), library, AXIS_FACTOR, target)
             for case in kit_cases(target.kit) if case.driver == driver]
    return max(loads) if loads else None


def largest_receiver_slew(target, library):
    """The largest input slew that OpenSTA gives the receiver over the kit's cases at the axes' coupling factor.

    The driver tables must already reach the cases' loads, since OpenSTA extrapolates silently.
    """
    header = library.header
    largest = 0.0
    for case in kit_cases(target.kit):
        folder, cells = write_case(case, target, library)
        spef = spef_for(folder, AXIS_FACTOR)
        name = f"factor{AXIS_FACTOR:g}"
        run_sta(folder, session_values(folder, library.path, cells, name, f'read_spef "{spef.name}"', ""), name)
        for path in read_paths(folder / name, header.scale["time_unit"]).values():
            found = stages(path, CLOCK_TRANSITION)
            driver = driver_stage(found, cells)
            check_axes([driver], library, header.scale["time_unit"], header.scale["capacitive_load_unit"])
            receiver = [s for s in found if s.cell == cells.receiver]
            if len(receiver) != 1:
                raise SwbusError(f"{folder}: the path holds {len(receiver)} receiver stages")
            largest = max(largest, receiver[0].slew_in)
    return largest


def axis_ends(target, cell, kit_cell):
    """Last slew and load of a cell's tables: the kit's, or beyond it where a bus case needs more."""
    header = target.header
    kit = target.kit
    slew_end = kit_cell.slew_range[1] * header.scale["time_unit"]
    load_end = kit_cell.load_range[1] * header.scale["capacitive_load_unit"]
    if cell in kit.tristate:
        load = largest_load(target, cell)
        if load is not None:
            load_end = max(load_end, AXIS_MARGIN * load)
    if cell == kit.receiver:
        path = target.merged(place("build") / "lib")
        if not path.is_file():
            raise SwbusError(f"{path} does not exist; the receiver's slew axis is sized by timing the "
                             f"bus cases with the drivers written first")
        slew_end = max(slew_end, AXIS_MARGIN * largest_receiver_slew(target, target.liberty(path)))
    return slew_end, load_end
