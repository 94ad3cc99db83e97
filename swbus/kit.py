import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import SwbusError
from .cdl import converted

ROOT = Path(__file__).resolve().parent.parent


def place(name):
    """A project folder (kits, build, grids); SWBUS_<NAME> moves it, as the tests do."""
    return Path(os.environ.get(f"SWBUS_{name.upper()}", ROOT / name))


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    models: list


@dataclass
class Kit:
    name: str
    signoff_kit: str
    # the OpenROAD flow platform whose setRC.tcl gives the layer RC (design review DR-33)
    rc_platform: str
    library: str
    liberty_pattern: str
    spice: Path
    lef: Path
    # the kit's layout and Magic's start-up file, for the extracted view
    gds: str
    magicrc: str
    osdi: list
    supplies: dict
    corners: dict
    # the corner of the plain view, which the first release signed off; the default of every stage
    typical: str
    tristate: list
    latch: str
    receiver: str
    ci_sample: list
    disable_current_pct: float
    source: Path
    # a schematic in CDL (sky130_fd_sc_hdll) is converted in the deck set-up (swbus/cdl.py), its
    # device models named by this prefix; None for a kit whose schematic is SPICE
    cdl_prefix: str | None = None
    # CDL models that sky130A's device subcircuits do not bin as narrow as some devices: model to
    # (least width in um, the model of the narrower devices)
    cdl_narrow: dict = field(default_factory=dict)
    # drivers left out of the written library because their bus paths miss the paths bench's 10%,
    # each with its measured error
    path_misses: dict = field(default_factory=dict)
    _ports: dict = field(default_factory=dict, repr=False)

    @property
    def cells(self):
        """Every cell that the kit characterises: the three-state drivers, the launch latch and the receiver."""
        return list(self.tristate) + [self.latch, self.receiver]

    def corner(self, name):
        if name not in self.corners:
            raise SwbusError(f"kit {self.name} has no corner {name!r} in {self.source}")
        return self.corners[name]

    def liberty(self, corner):
        return existing(self.liberty_pattern.format(corner=corner), f"kit {self.name} Liberty")

    def schematic(self):
        """The kit's schematic as ngspice reads it: the SPICE netlist, or the CDL converted in the deck
        set-up under build/cdl (swbus/cdl.py)."""
        if self.cdl_prefix is None:
            return Path(self.spice)
        return converted(self.spice, self.cdl_prefix, place("build") / "cdl" / self.name, self.cdl_narrow)

    def ports(self, cell):
        if not self._ports:
            self._ports = subckt_ports(self.spice)
        if cell not in self._ports:
            raise SwbusError(f"cell {cell} has no .subckt in {self.spice}")
        return self._ports[cell]

    def area(self, cell):
        return lef_area(self.lef, cell)


def expand(text):
    if "$PDK_ROOT" in text and not os.environ.get("PDK_ROOT"):
        raise SwbusError(f"PDK_ROOT is not set, and {text} needs it")
    return os.path.expandvars(text)


def existing(text, what):
    path = Path(expand(text))
    if not path.is_file():
        raise SwbusError(f"{what} {path} does not exist")
    return path


def load_kit(name, kit_dir=None):
    kit_dir = Path(kit_dir) if kit_dir else place("kits")
    source = kit_dir / f"{name}.toml"
    if not source.is_file():
        known = sorted(p.stem for p in kit_dir.glob("*.toml"))
        raise SwbusError(f"unknown kit {name!r}: there is no {source} (kits: {', '.join(known)})")
    try:
        data = tomllib.loads(source.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SwbusError(f"{source}: {error}") from None

    try:
        corners = {
            key: Corner(key, value["process"], float(value["vdd"]), float(value["temp"]),
                        [expand(line) for line in value["models"]])
            for key, value in data["corners"].items()
        }
        cells = data["cells"]
        if ("spice" in data) == ("cdl" in data):
            raise SwbusError(f"{source} gives {'both spice and cdl' if 'spice' in data else 'neither spice nor cdl'}; "
                             f"a kit's schematic is one of them")
        schematic = data.get("spice") or data.get("cdl")
        if "cdl" in data and "cdl_prefix" not in data:
            raise SwbusError(f"{source} gives a cdl schematic without the cdl_prefix of its device models")
        stray = [key for key in ("cdl_prefix", "cdl_narrow") if key in data and "cdl" not in data]
        if stray:
            raise SwbusError(f"{source} gives {' and '.join(stray)} for a schematic that is not CDL")
        kit = Kit(
            name=data["name"],
            signoff_kit=data["signoff_kit"],
            library=data["library"],
            liberty_pattern=data["liberty"],
            rc_platform=str(data["rc_platform"]),
            spice=existing(schematic, f"kit {name} {'CDL' if 'cdl' in data else 'SPICE'} netlist"),
            lef=existing(data["lef"], f"kit {name} LEF"),
            gds=str(data["gds"]),
            magicrc=str(data["magicrc"]),
            osdi=[str(existing(path, f"kit {name} OSDI model")) for path in data["osdi"]],
            supplies=dict(data["supplies"]),
            corners=corners,
            typical=str(data["typical"]),
            tristate=list(cells["tristate"]),
            latch=cells["latch"],
            receiver=cells["receiver"],
            ci_sample=list(cells["ci_sample"]),
            disable_current_pct=float(data["disable_current_pct"]),
            source=source,
            cdl_prefix=str(data["cdl_prefix"]) if "cdl" in data else None,
            cdl_narrow=narrow_models(data.get("cdl_narrow", {}), source),
            path_misses={str(cell): str(reason) for cell, reason in data.get("path_misses", {}).items()},
        )
    except KeyError as error:
        raise SwbusError(f"{source} lacks {error.args[0]!r}") from None

    if kit.name != name:
        raise SwbusError(f"{source} names kit {kit.name!r}, not {name!r}")
    kit.corner(kit.typical)
    stray = [cell for cell in kit.path_misses if cell not in kit.tristate]
    if stray:
        raise SwbusError(f"{source}: path_misses names {', '.join(stray)}, which is no three-state driver of the kit")
    return kit


def narrow_models(table, source):
    """cdl_narrow as {model: (least width in um, model of the narrower devices)}."""
    try:
        return {str(model): (float(entry["least_w"]), str(entry["model"])) for model, entry in table.items()}
    except (KeyError, TypeError, ValueError):
        raise SwbusError(f"{source}: cdl_narrow entries are {{ least_w = NUMBER, model = NAME }}") from None


def subckt_ports(path):
    ports = {}
    lines = Path(path).read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names = words[2:]
            follow = number + 1
            while follow < len(lines) and lines[follow].startswith("+"):
                names += lines[follow][1:].split()
                follow += 1
            ports[words[1]] = [n for n in names if "=" not in n]
    return ports


def lef_area(path, cell):
    text = Path(path).read_text()
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not match:
        raise SwbusError(f"cell {cell} has no MACRO in {path}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
    if not size:
        raise SwbusError(f"MACRO {cell} in {path} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)
