"""The arcs of a cell that follow from its Liberty function: data, enable and disable arcs of a
three-state driver, the arcs of a one-input receiver and of a latch, and when each arc's input moves."""
from dataclasses import dataclass

from . import SwbusError

EDGE_START = 100e-12
# a latch stores the other value with a gate pulse, then its data moves while the gate is low
PREPARE_EDGE = 50e-12
STORE_FROM = 100e-12
STORE_TO = 600e-12
DATA_MOVE = 1000e-12
LAUNCH_START = 1500e-12


def literal(expression, where):
    """The pin of a Liberty expression that is a single pin or its inverse, and whether it is inverted."""
    text, negated = expression.replace(" ", ""), False
    while True:
        if text.startswith("(") and text.endswith(")"):
            text = text[1:-1]
        elif text.startswith("!"):
            negated, text = not negated, text[1:]
        elif text.endswith("'"):
            negated, text = not negated, text[:-1]
        else:
            break
    if not text.isidentifier():
        raise SwbusError(f"{where}: {expression!r} is not a single pin or its inverse")
    return text, negated


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    timing_type: str
    timing_sense: str
    edge: str
    input_rising: bool
    static: tuple
    hold: int | None

    @property
    def name(self):
        return f"{self.related}-{self.output}.{self.timing_type}.{self.edge}"

    @property
    def disable(self):
        return self.timing_type == "three_state_disable"

    @property
    def launch(self):
        return self.timing_type == "rising_edge"

    @property
    def clear(self):
        """A latch's clear arc, run from a stored high Q with the gate low (swbus/arcs.py, latch_arcs)."""
        return self.timing_type == "clear"

    @property
    def stored(self):
        """An arc whose latch first stores a level with a gate pulse: a launch or a clear."""
        return self.launch or self.clear

    @property
    def start(self):
        return LAUNCH_START if self.stored else EDGE_START


def tristate_arcs(kit_cell):
    """Data and enable arcs of a three-state driver, from its function and three_state expression."""
    if len(kit_cell.outputs) != 1:
        raise SwbusError(f"{kit_cell.name}: a three-state driver has one output, not {len(kit_cell.outputs)}")
    output, logic = next(iter(kit_cell.outputs.items()))
    if not logic["function"] or not logic["three_state"]:
        raise SwbusError(f"{kit_cell.name}: pin {output} lacks function or three_state")
    data, data_inverted = literal(logic["function"], f"{kit_cell.name} function")
    enable, enable_inverted = literal(logic["three_state"], f"{kit_cell.name} three_state")
    if {data, enable} != set(kit_cell.inputs):
        raise SwbusError(f"{kit_cell.name}: inputs {kit_cell.inputs} are not the data and enable pins")

    enabled = 1 if enable_inverted else 0
    data_sense = "negative_unate" if data_inverted else "positive_unate"
    enable_sense = "positive_unate" if enabled == 1 else "negative_unate"
    disable_sense = "negative_unate" if enabled == 1 else "positive_unate"
    arcs = []
    for edge in ("rise", "fall"):
        high = edge == "rise"
        arcs.append(Arc(data, output, "combinational", data_sense, edge,
                        high != data_inverted, ((enable, enabled),), None))
        arcs.append(Arc(enable, output, "three_state_enable", enable_sense, edge,
                        enabled == 1, ((data, int(high != data_inverted)),), 0 if high else 1))
    # cell_rise of a disable arc leaves 0 for Z, cell_fall leaves 1
    for edge in ("rise", "fall"):
        driven = 0 if edge == "rise" else 1
        arcs.append(Arc(enable, output, "three_state_disable", disable_sense, edge,
                        enabled == 0, ((data, int((driven == 1) != data_inverted)),), None))
    return arcs


def combinational_arcs(kit_cell):
    """Arcs of a one-output cell whose function is a single pin or its inverse, such as an inverter."""
    if len(kit_cell.outputs) != 1 or len(kit_cell.inputs) != 1:
        raise SwbusError(f"{kit_cell.name}: a receiver has one input and one output")
    output, logic = next(iter(kit_cell.outputs.items()))
    if not logic["function"]:
        raise SwbusError(f"{kit_cell.name}: pin {output} has no function")
    data, inverted = literal(logic["function"], f"{kit_cell.name} function")
    if [data] != kit_cell.inputs:
        raise SwbusError(f"{kit_cell.name}: function {logic['function']!r} does not name input {kit_cell.inputs[0]}")
    sense = "negative_unate" if inverted else "positive_unate"
    return [Arc(data, output, "combinational", sense, edge, (edge == "rise") != inverted, (), None)
            for edge in ("rise", "fall")]


def latch_clear(kit_cell):
    """The clear pin of a latch and the level that clears it (0 for sky130_fd_sc_hdll__dlrtp_1's
    RESET_B), or None for a latch without one."""
    clear = (kit_cell.latch or {}).get("clear")
    if not clear:
        return None
    pin, inverted = literal(clear, f"{kit_cell.name} latch clear")
    return pin, 0 if inverted else 1


def latch_pins(kit_cell):
    """Enable, data and output pin of a latch that is transparent while its enable is high; a clear
    pin, if the latch has one, is its only other input."""
    latch = kit_cell.latch
    enable, inverted = literal(latch["enable"], f"{kit_cell.name} latch enable")
    if inverted:
        raise SwbusError(f"{kit_cell.name}: a latch transparent while {enable} is low is not handled")
    data, data_inverted = literal(latch["data_in"], f"{kit_cell.name} latch data_in")
    clear = latch_clear(kit_cell)
    expected = {enable, data} | ({clear[0]} if clear else set())
    if data_inverted or expected != set(kit_cell.inputs) or len(expected) != 2 + bool(clear):
        raise SwbusError(f"{kit_cell.name}: latch data_in {latch['data_in']!r}, enable {latch['enable']!r}"
                         f"{' and clear ' + repr(latch['clear']) if clear else ''} are not its inputs "
                         f"{kit_cell.inputs}")
    outputs = [pin for pin, logic in kit_cell.outputs.items()
               if (logic["function"] or "").replace(" ", "") == latch["state"]]
    if len(outputs) != 1:
        raise SwbusError(f"{kit_cell.name}: no single output has function {latch['state']!r}")
    return enable, data, outputs[0]


def latch_arcs(kit_cell):
    """GATE to Q on the opening edge, and D to Q while the latch is transparent, with a clear pin
    held off; and a latch with a clear pin gains its clear arc.

    The clear arc (timing_type clear, positive_unate for an active-low pin, cell_fall only) has no
    `when`, so its table must be that of the slowest side state. Q falls from 1 with the gate high
    and D high, or with the gate low after it stored 1 and D at either level. On
    sky130_fd_sc_hdll__dlrtp_1 the stored states were the slower at 100 ps: 98.30 ps against 98.16 ps
    at 2 fF and 274.9 ps against 271.1 ps at 50 fF, with D low and D high within 0.01 ps of each
    other (hand-written ngspice decks on the converted CDL). The arc is therefore run from a stored
    1 with the gate low and D moved low, as a launch stores its level; tests/test_latch_clear.py
    holds the written table to the slowest of the three states at a grid point.
    """
    enable, data, output = latch_pins(kit_cell)
    clear = latch_clear(kit_cell)
    off = ((clear[0], 1 - clear[1]),) if clear else ()
    arcs = []
    for edge in ("rise", "fall"):
        high = edge == "rise"
        arcs.append(Arc(enable, output, "rising_edge", "non_unate", edge, True, ((data, int(high)),) + off, None))
        arcs.append(Arc(data, output, "combinational", "positive_unate", edge, high, ((enable, 1),) + off, None))
    if clear:
        pin, active = clear
        sense = "negative_unate" if active == 1 else "positive_unate"
        # D and the gate before the stored sequence; the bench stores 1 and moves D to 0
        arcs.append(Arc(pin, output, "clear", sense, "fall", active == 1, ((data, 1), (enable, 0)), None))
    return arcs


def cell_arcs(kit_cell):
    if kit_cell.latch is not None:
        return latch_arcs(kit_cell)
    if any(logic["three_state"] for logic in kit_cell.outputs.values()):
        return tristate_arcs(kit_cell)
    return combinational_arcs(kit_cell)

