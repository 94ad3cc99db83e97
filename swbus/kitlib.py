"""Reading Liberty files, the kits' and the written ones: one object a file, each part parsed once."""
import gzip
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import SwbusError
from .header import parse_header


@dataclass
class KitCell:
    name: str
    inputs: list
    outputs: dict
    slew_range: tuple
    load_range: tuple
    latch: dict | None = None
    constraint_range: tuple | None = None


def cell_text(text, cell, source="Liberty"):
    match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text, re.M)
    if not match:
        raise SwbusError(f"cell {cell} is not in {source}")
    depth, position = 0, match.end() - 1
    for position in range(match.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[match.start(): position + 1]
    raise SwbusError(f"cell {cell} in {source} is not closed")


def parse_cell(text, path, cell):
    """One cell group of a Liberty file's text, parsed alone."""
    body = cell_text(text, cell, path)
    try:
        return parse_liberty("library (one) {\n" + body + "\n}\n").get_groups("cell")[0]
    except Exception as error:
        raise SwbusError(f"{path}: cell {cell} is garbled ({error})") from None


def unquoted(value):
    return str(value).strip('"')


class Liberty:
    """A Liberty file read once: its text is read when it is opened, and its header and each cell
    group are parsed the first time that they are asked for, then kept. A stage opens each file
    once and hands the object down."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise SwbusError(f"Liberty file {self.path} does not exist")
        # sky130_fd_sc_hdll ships its tables gzip-compressed
        if self.path.suffix == ".gz":
            try:
                with gzip.open(self.path, "rt") as stream:
                    self.text = stream.read()
            except (OSError, EOFError) as error:
                raise SwbusError(f"Liberty file {self.path} is not readable gzip ({error})") from None
        else:
            self.text = self.path.read_text()
        self._header = None
        self._groups = {}
        self._kit_cells = {}

    def __repr__(self):
        return f"Liberty({str(self.path)!r})"

    @property
    def header(self):
        if self._header is None:
            self._header = parse_header(self.text, self.path)
        return self._header

    def has_cell(self, cell):
        return re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', self.text, re.M) is not None

    def cell(self, cell):
        if cell not in self._groups:
            self._groups[cell] = parse_cell(self.text, self.path, cell)
        return self._groups[cell]

    def kit_cell(self, cell):
        """Logic and index ranges of a cell; no figure of its tables is used."""
        if cell not in self._kit_cells:
            self._kit_cells[cell] = read_kit_cell(self.cell(cell), self.path, cell)
        return self._kit_cells[cell]

    def timings(self, cell, pin):
        for pin_group in self.cell(cell).get_groups("pin"):
            if unquoted(pin_group.args[0]) == pin:
                yield from pin_group.get_groups("timing")

    def table(self, cell, pin, related, timing_type, name):
        """Indices (library units) and values of one table."""
        for timing in self.timings(cell, pin):
            if unquoted(timing["related_pin"]) == related and unquoted(timing["timing_type"]) == timing_type:
                tables = timing.get_groups(name)
                if not tables:
                    break
                table = tables[0]
                slews = [float(v) for v in table.get_array("index_1").ravel()]
                values = table.get_array("values")
                if "index_2" in {a.name for a in table.attributes}:
                    loads = [float(v) for v in table.get_array("index_2").ravel()]
                    return slews, loads, [[float(v) for v in line] for line in values]
                return slews, None, [float(v) for v in values.ravel()]
        raise SwbusError(f"{self.path}: cell {cell} has no {name} of pin {pin} from {related} ({timing_type})")

    def constraint(self, cell, constraint, table_name):
        """Axes (s) and values {point: s} of one constraint table (`table_name`, rise_constraint or
        fall_constraint) of a latch's `constraint`."""
        time_scale = self.header.scale["time_unit"]
        table = None
        for timing in self.timings(cell, constraint.pin):
            if unquoted(timing["related_pin"]) == constraint.related and unquoted(timing["timing_type"]) == constraint.kind:
                found = timing.get_groups(table_name)
                table = found[0] if found else None
        if table is None:
            raise SwbusError(f"{self.path}: cell {cell} has no {table_name} of {constraint.kind} on pin {constraint.pin}")
        try:
            first = tuple(float(v) * time_scale for v in table.get_array("index_1").ravel())
            values = table.get_array("values")
            if constraint.two_index:
                second = tuple(float(v) * time_scale for v in table.get_array("index_2").ravel())
                points = {(x, y): float(values[i][j]) * time_scale
                          for i, x in enumerate(first) for j, y in enumerate(second)}
                return (first, second), points
            flat = values.ravel()
            return (first,), {(x,): float(flat[i]) * time_scale for i, x in enumerate(first)}
        except (IndexError, ValueError, TypeError) as error:
            raise SwbusError(f"{self.path}: a constraint table of {cell} is garbled ({error})") from None

    def pin_capacitance(self, cell, pin):
        """Capacitance of one pin, in farads."""
        for pin_group in self.cell(cell).get_groups("pin"):
            if unquoted(pin_group.args[0]) == pin:
                if pin_group["capacitance"] is None:
                    raise SwbusError(f"{self.path}: pin {pin} of {cell} has no capacitance")
                return float(pin_group["capacitance"]) * self.header.scale["capacitive_load_unit"]
        raise SwbusError(f"{self.path}: {cell} has no pin {pin}")

    def delay_axes(self, cell, pin, related):
        """Smallest and largest slew and load of every delay table of an arc."""
        slews, loads = [], []
        for timing in self.timings(cell, pin):
            if unquoted(timing["related_pin"]) != related:
                continue
            for name in ("cell_rise", "cell_fall"):
                for table in timing.get_groups(name):
                    slews += [float(v) for v in table.get_array("index_1").ravel()]
                    if "index_2" in {a.name for a in table.attributes}:
                        loads += [float(v) for v in table.get_array("index_2").ravel()]
        if not slews:
            raise SwbusError(f"{self.path}: {cell} has no delay table from {related} to {pin}")
        return (min(slews), max(slews)), (min(loads), max(loads)) if loads else None


def opened(library):
    """A Liberty object that a caller opened once and hands down; a path fails, because opening it
    here would parse the file again on every call."""
    if not isinstance(library, Liberty):
        raise SwbusError(f"{library!r} is not an opened Liberty file; open it once and hand it down")
    return library


def read_kit_cell(group, path, cell):
    """Logic and index ranges of a parsed cell group; no figure of its tables is used."""

    inputs, outputs, slews, loads, constraints = [], {}, [], [], []
    for pin in group.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        direction = str(pin["direction"]).strip('"')
        for timing in pin.get_groups("timing"):
            for table in ("rise_constraint", "fall_constraint"):
                for lut in timing.get_groups(table):
                    for index in ("index_1", "index_2"):
                        try:
                            constraints += list(lut.get_array(index).ravel())
                        except Exception:
                            pass
        if direction == "input":
            inputs.append(name)
            continue
        outputs[name] = {
            "function": str(pin["function"]).strip('"') if pin["function"] is not None else None,
            "three_state": str(pin["three_state"]).strip('"') if pin["three_state"] is not None else None,
        }
        for timing in pin.get_groups("timing"):
            for table in ("cell_rise", "cell_fall"):
                for lut in timing.get_groups(table):
                    try:
                        slews += list(lut.get_array("index_1").ravel())
                        loads += list(lut.get_array("index_2").ravel())
                    except Exception:
                        pass
    if not slews or not loads:
        raise SwbusError(f"{path}: cell {cell} has no two-dimensional delay table to take index ranges from")

    latch = None
    latches = group.get_groups("latch")
    if latches:
        state = [str(arg).strip('"') for arg in latches[0].args]
        try:
            latch = {"state": state[0], "enable": str(latches[0]["enable"]).strip('"'),
                     "data_in": str(latches[0]["data_in"]).strip('"')}
            if latches[0]["clear"] is not None:
                latch["clear"] = str(latches[0]["clear"]).strip('"')
        except (IndexError, TypeError):
            raise SwbusError(f"{path}: the latch group of {cell} is garbled") from None
        if not constraints:
            raise SwbusError(f"{path}: latch {cell} has no constraint table to take index ranges from")
    return KitCell(cell, inputs, outputs, (min(slews), max(slews)), (min(loads), max(loads)), latch,
                   (min(constraints), max(constraints)) if constraints else None)
