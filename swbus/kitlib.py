import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import SwbusError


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


def cell_group(path, cell):
    """One cell group of a Liberty file, parsed alone."""
    path = Path(path)
    text = cell_text(path.read_text(), cell, path)
    try:
        return parse_liberty("library (one) {\n" + text + "\n}\n").get_groups("cell")[0]
    except Exception as error:
        raise SwbusError(f"{path}: cell {cell} is garbled ({error})") from None


def read_kit_cell(path, cell):
    """Logic and index ranges of a kit cell; no figure of its tables is used."""
    path = Path(path)
    group = cell_group(path, cell)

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
        except (IndexError, TypeError):
            raise SwbusError(f"{path}: the latch group of {cell} is garbled") from None
        if not constraints:
            raise SwbusError(f"{path}: latch {cell} has no constraint table to take index ranges from")
    return KitCell(cell, inputs, outputs, (min(slews), max(slews)), (min(loads), max(loads)), latch,
                   (min(constraints), max(constraints)) if constraints else None)
