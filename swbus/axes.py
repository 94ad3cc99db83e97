"""The ends of a cell's load and slew axes, sized from the bus cases: a driver's loads reach 1.2
times the largest load that a case puts on it at coupling factor 4, and the receiver's slews 1.2
times the largest slew that OpenSTA gives its input there (design review DR-2, DR-19). This module
sits above the bus flow and OpenSTA, which it runs, and below characterisation, which asks it."""
import math

from . import SwbusError
from .bench import Bench, pin_capacitances
from .jobs import run_all
from .bus import CLOCK_TRANSITION, bus_cells, kit_cases, net_load, write_case
from .kit import place
from .liberty import COMMITTED
from .sta import check_axes, driver_stage, read_paths, run_sta, session_values, spef_for, stages
from .target import PLAIN, Target

AXIS_FACTOR = 4.0
AXIS_MARGIN = 1.2


class MeasuredPins:
    """The pin capacitances of a kit that has no committed library yet (a new kit), from the project's
    own capacitance runs of each cell asked for, at the geometric middle of the kit's slew range as
    characterisation measures them; the larger of rise and fall, as the written `capacitance` is."""
    measured = True

    def __init__(self, target):
        self.target = target
        self.values = {}

    def has_cell(self, cell):
        return cell in self.target.kit.cells

    def pin_capacitance(self, cell, pin):
        if cell not in self.values:
            header = self.target.header
            kit_cell = self.target.library.kit_cell(cell)
            bench = Bench(self.target, header, cell, kit_cell)
            slew = math.sqrt(kit_cell.slew_range[0] * kit_cell.slew_range[1]) * header.scale["time_unit"]
            folder = self.target.cell_folder(place("build") / "runs") / cell / "pins"
            runs, plans = bench.capacitance_runs(slew, folder)
            self.values[cell] = pin_capacitances(plans, run_all(runs), bench.vdd)
        if pin not in self.values[cell]:
            raise SwbusError(f"{cell} has no measured capacitance of pin {pin}")
        return max(self.values[cell][pin].values())


def committed_library(target):
    """The committed library whose pin capacitances size the bus axes: the target's own, or for a view
    that has none yet, the plain view's at the same corner. The sta step holds every case's load to
    the written tables, so a load that the plain view's capacitances put short fails there. A kit
    with no committed library in any view takes them from its own capacitance runs (MeasuredPins)."""
    path = target.merged(COMMITTED)
    if not path.is_file() and target.view != PLAIN:
        path = Target(target.kit, target.corner, PLAIN).merged(COMMITTED)
    if not path.is_file():
        return MeasuredPins(target)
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
        library = target.liberty(path)
        lacking = [name for name in (kit.latch, kit.receiver) if not library.has_cell(name)]
        if lacking:
            # a new kit: the bus cases cannot be timed before the library holds the latch and the
            # receiver, so the first pass keeps the kit's range and a second one sizes the axis
            print(f"{cell}: the written library {path} lacks {', '.join(lacking)}; the slew axis ends at the "
                  f"kit's {slew_end * 1e9:g} ns in this pass, and the receiver is characterised again once "
                  f"the library holds both")
            return slew_end, load_end
        slew_end = max(slew_end, AXIS_MARGIN * largest_receiver_slew(target, library))
    return slew_end, load_end
