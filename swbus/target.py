"""A target: the kit, corner and netlist view that one run of a stage characterises, times or plays
back. Every stage derives its folders, library names, device models, netlist, supplies and Liberty
header from it."""
from dataclasses import dataclass, field
from pathlib import Path

from . import SwbusError
from .kit import place, subckt_ports
from .kitlib import Liberty

# a view names the transistor netlists that every stage simulates: the kit's schematic, or each
# cell's layout extracted by Magic into netlists/KIT/CELL.spice
VIEWS = ("plain", "extracted")
PLAIN = "plain"
EXTRACTED = "extracted"


@dataclass(frozen=True, eq=False)
class Target:
    kit: object
    corner: str
    view: str = PLAIN
    # the Liberty files that this target's command has opened, by resolved path, each read once
    opened: dict = field(default_factory=dict, repr=False)

    def __post_init__(self):
        self.kit.corner(self.corner)
        if self.view not in VIEWS:
            raise SwbusError(f"kit {self.kit.name} has no view {self.view!r} (views: {', '.join(VIEWS)})")

    def __repr__(self):
        return f"Target({self.kit.name}, {self.corner}, {self.view})"

    @property
    def name(self):
        return f"{self.kit.name} {self.corner} {self.view}"

    @property
    def reference(self):
        """The plain view at the kit's typical corner, which the first release signed off."""
        return self.view == PLAIN and self.corner == self.kit.typical

    @property
    def command(self):
        """The kit and options that name this target on a swbus command line."""
        if self.reference:
            return self.kit.name
        return f"{self.kit.name} --corner {self.corner} --view {self.view}"

    @property
    def settings(self):
        """The corner's process, supply, temperature and device model lines from the kit description."""
        return self.kit.corner(self.corner)

    @property
    def vdd(self):
        return self.settings.vdd

    @property
    def temp(self):
        return self.settings.temp

    @property
    def models(self):
        return self.settings.models

    def netlist(self, cell):
        """The transistor netlist of a cell in the view."""
        if self.view == PLAIN:
            return self.kit.schematic()
        path = place("netlists") / self.kit.name / f"{cell}.spice"
        if not path.is_file():
            raise SwbusError(f"cell {cell} has no extracted netlist {path}; run swbus extract {self.kit.name}")
        ports = subckt_ports(path).get(cell)
        if ports != self.kit.ports(cell):
            raise SwbusError(f"{path}: the ports of {cell} are {ports}, not the schematic's {self.kit.ports(cell)}")
        return path

    def netlists(self, cells):
        """The netlist files of some cells in the view, each once, in the order of the cells."""
        found = []
        for cell in cells:
            path = self.netlist(cell)
            if path not in found:
                found.append(path)
        return found

    @property
    def supplies(self):
        """Each supply port of the cells and its level in volts at this corner."""
        return {port: (self.vdd if level == "vdd" else float(level)) for port, level in self.kit.supplies.items()}

    @property
    def liberty_path(self):
        """The kit's Liberty file of the corner."""
        return self.kit.liberty(self.corner)

    def liberty(self, path):
        """A Liberty file (the kit's, the committed or the written library) opened once for this target."""
        key = Path(path).resolve()
        if key not in self.opened:
            self.opened[key] = Liberty(path)
        return self.opened[key]

    def forget(self, path):
        """Drop a Liberty file that this target's command is about to write."""
        self.opened.pop(Path(path).resolve(), None)

    @property
    def library(self):
        """The kit's Liberty of the corner."""
        return self.liberty(self.liberty_path)

    @property
    def header(self):
        return self.library.header

    def cell_folder(self, root):
        """Where the per-cell files of the target go under `root` (records, runs, grids, cell Liberty)."""
        base = Path(root) / self.kit.name
        return (base if self.view == PLAIN else base / self.view) / self.corner

    def case_folder(self, root):
        """Where the per-case files of the target go under `root` (bus, playback, study, model): the
        first release's folder for the reference target, with the view and corner for any other."""
        base = Path(root) / self.kit.name
        return base if self.reference else base / self.view / self.corner

    @property
    def library_name(self):
        name = f"swbus_{self.kit.name}_{self.corner}"
        return name if self.view == PLAIN else f"{name}_{self.view}"

    def merged(self, root):
        """The merged library of the target under `root` (build/lib or the committed lib/)."""
        base = Path(root) / self.kit.name
        return (base if self.view == PLAIN else base / self.view) / f"{self.library_name}.lib"

    def cell_library(self, root, cell):
        return self.cell_folder(root) / "cells" / f"{cell}.lib"


def target_of(kit, corner=None, view=None):
    """The target of a command line: the kit's typical corner and the plain view unless named."""
    return Target(kit, corner or kit.typical, view or PLAIN)
