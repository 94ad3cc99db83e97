"""The deck bench: the ngspice decks of one cell's arcs, disable arcs and pin capacitances, and the
checks of what a run measured at each point."""
import itertools
from pathlib import Path

from . import SwbusError
from .arcs import DATA_MOVE, EDGE_START, LAUNCH_START, PREPARE_EDGE, STORE_FROM, STORE_TO, latch_clear, latch_pins, literal
from .spice import Run, crossing, pwl, render, spice_number

LAUNCH_RELEASE = (300e-12, 250e-12)
STORED_SHARE = 0.1
RELEASE = (30e-12, 60e-12)
HOLD_SIEMENS = 1e-3
CAP_SETTLE = 1e-9


def check_stored(arc, level, vdd):
    """Q holds the other value, within 10% of its rail, just before a launching or clearing edge."""
    other = 0.0 if arc.edge == "rise" else vdd
    if abs(level - other) > STORED_SHARE * vdd:
        raise SwbusError(f"{arc.name}: Q is at {level:.3f} V just before the "
                         f"{'clearing' if arc.clear else 'launching'} edge, "
                         f"not within {STORED_SHARE:.0%} of {other:g} V")


def check_initial(arc, current):
    """A driver pulling up gives the held output current, one pulling down takes it; 1 uA at least."""
    expected = 1.0 if arc.edge == "fall" else -1.0
    if current * expected < 1e-6:
        raise SwbusError(f"{arc.name}: the output stage carries {current:.3g} A before the edge, "
                         f"where at least 1 uA {'out of' if expected > 0 else 'into'} the cell is expected")


class Bench:
    """Deck values of one cell of a target (kit, corner and view).

    `header` gives the thresholds and the input edge: the kit's header when a cell is
    characterised, the written library's when a bench reruns it. The sign-off's benches pass its
    own model and netlist files in `models` and `netlist`.
    """

    def __init__(self, target, header, cell, kit_cell, models=None, netlist=None):
        kit = target.kit
        self.target = target
        self.kit = kit
        self.corner = target.settings
        self.models = models if models is not None else "\n".join(self.corner.models)
        self.netlist = netlist if netlist is not None else target.netlist(cell)
        self.header = header
        self.cell = cell
        self.kit_cell = kit_cell
        self.vdd = self.corner.vdd
        self.ports = kit.ports(cell)
        known = set(kit.supplies) | set(kit_cell.inputs) | set(kit_cell.outputs)
        stray = [port for port in self.ports if port not in known]
        if stray:
            raise SwbusError(f"{cell}: ports {stray} are neither supplies nor Liberty pins")

    @property
    def launch_start(self):
        return LAUNCH_START

    @property
    def latch(self):
        return latch_pins(self.kit_cell)

    @property
    def clear(self):
        """The latch's clear pin and the level that clears, or None."""
        return latch_clear(self.kit_cell)

    def supply(self, port):
        level = self.kit.supplies[port]
        return self.vdd if level == "vdd" else float(level)

    def common(self, levels):
        inputs = [f"v{pin.lower()} {pin.lower()} 0 pwl(0 {spice_number(self.vdd * level)} 1 "
                  f"{spice_number(self.vdd * level)})" for pin, level in levels.items()]
        return {
            "cell": self.cell,
            "models": self.models,
            "netlist": self.netlist,
            "temp": spice_number(self.corner.temp),
            "ports": " ".join(port.lower() for port in self.ports),
            "supplies": "\n".join(f"v{port.lower()} {port.lower()} 0 {spice_number(self.supply(port))}"
                                  for port in self.ports if port in self.kit.supplies),
            "inputs": "\n".join(inputs),
        }

    def edge(self, slew, rising, start=EDGE_START):
        before = 0.0 if rising else 1.0
        points = [(0.0, before)] + [(start + t, v) for t, v in self.header.input_edge(slew, rising)]
        return [(t, v * self.vdd) for t, v in points], points[-1][0]

    def step(self, at, rising):
        """A fast prepared edge starting at `at`, as (time, volts) pairs."""
        low, high = (0.0, self.vdd) if rising else (self.vdd, 0.0)
        return [(at, low), (at + PREPARE_EDGE, high)]

    def stored(self, level):
        """Gate and data before a launch: a gate pulse stores `level`, then the data moves to the other level."""
        gate = [(0.0, 0.0)] + self.step(STORE_FROM, True) + self.step(STORE_TO, False)
        data = [(0.0, level * self.vdd)] + self.step(DATA_MOVE, level == 0)
        return gate, data

    def arc_run(self, arc, points, folder):
        """One ngspice run over `points` of an arc: (slew, load, stop, max_step) each."""
        levels = {arc.related: 0 if arc.input_rising else 1, **dict(arc.static)}
        threshold = self.header.threshold
        in_edge = "rise" if arc.input_rising else "fall"
        rising_out = arc.edge == "rise"
        lower = threshold("slew_lower_threshold_pct", arc.edge) * self.vdd
        upper = threshold("slew_upper_threshold_pct", arc.edge) * self.vdd
        values = {
            **self.common(levels),
            "related": arc.related.lower(),
            "output": arc.output.lower(),
            "timing_type": arc.timing_type,
            "edge": arc.edge,
            "release_start": spice_number(RELEASE[0]),
            "release_end": spice_number(RELEASE[1]),
            "hold_siemens": spice_number(HOLD_SIEMENS if arc.hold is not None else 0.0),
            "hold_level": spice_number((arc.hold or 0) * self.vdd),
            "trig_level": spice_number(threshold("input_threshold_pct", in_edge) * self.vdd),
            "trig_direction": in_edge,
            "targ_level": spice_number(threshold("output_threshold_pct", arc.edge) * self.vdd),
            "targ_direction": arc.edge,
            "slew_from": spice_number(lower if rising_out else upper),
            "slew_to": spice_number(upper if rising_out else lower),
        }
        rows = []
        for slew, load, stop, step in points:
            shape, _ = self.edge(slew, arc.input_rising, arc.start)
            row = {"edge_pwl": pwl(shape), "load": spice_number(load),
                   "stop": spice_number(stop), "max_step": spice_number(step)}
            if arc.launch:
                data, level = arc.static[0]
                gate, data_shape = self.stored(1 - level)
                row["edge_pwl"] = pwl(gate + shape[1:])
                row["data_pwl"] = pwl(data_shape)
            if arc.clear:
                # the gate stores 1 and closes, D moves to 0, then the clear pin moves
                (data, _), (gate_pin, _) = arc.static[:2]
                gate, data_shape = self.stored(1)
                row["gate_pwl"] = pwl(gate)
                row["data_pwl"] = pwl(data_shape)
            rows.append(row)
        if arc.clear:
            values.update({"data": data.lower(), "gate": gate_pin.lower(), "launch": spice_number(arc.start),
                           "release_start": spice_number(arc.start - LAUNCH_RELEASE[0]),
                           "release_end": spice_number(arc.start - LAUNCH_RELEASE[1]),
                           "hold_siemens": spice_number(HOLD_SIEMENS),
                           "hold_level": spice_number(self.vdd)})
            deck = render("clear.sp", values, rows)
            return Run(folder, deck, len(rows), ("before", "delay", "transition"), tuple(self.kit.osdi),
                       may_fail=("delay", "transition"))
        if arc.launch:
            values.update({"data": data.lower(), "launch": spice_number(arc.start),
                           "release_start": spice_number(arc.start - LAUNCH_RELEASE[0]),
                           "release_end": spice_number(arc.start - LAUNCH_RELEASE[1]),
                           "hold_siemens": spice_number(HOLD_SIEMENS),
                           "hold_level": spice_number((1 - level) * self.vdd)})
            deck = render("launch.sp", values, rows)
            # an unstored latch launches no edge, and its stored level is the first thing to report
            return Run(folder, deck, len(rows), ("before", "delay", "transition"), tuple(self.kit.osdi),
                       may_fail=("delay", "transition"))
        deck = render("arc.sp", values, rows)
        return Run(folder, deck, len(rows), ("delay", "transition"), tuple(self.kit.osdi))

    def disable_run(self, arc, points, folder, share):
        """One ngspice run over `points` of a disable arc: (slew, stop, max_step) each."""
        levels = {arc.related: 0 if arc.input_rising else 1, **dict(arc.static)}
        in_edge = "rise" if arc.input_rising else "fall"
        values = {
            **self.common(levels),
            "related": arc.related.lower(),
            "output": arc.output.lower(),
            "edge": arc.edge,
            "held_level": spice_number(self.header.threshold("output_threshold_pct", arc.edge) * self.vdd),
            "share": spice_number(share),
            "share_pct": f"{share * 100:g}",
            "upper": spice_number(self.header.threshold("slew_upper_threshold_pct", arc.edge)),
            "lower": spice_number(self.header.threshold("slew_lower_threshold_pct", arc.edge)),
            # the source takes current from a driver pulling up, and gives it to one pulling down
            "current_direction": "fall" if arc.edge == "fall" else "rise",
            "before": spice_number(EDGE_START),
            "trig_level": spice_number(self.header.threshold("input_threshold_pct", in_edge) * self.vdd),
            "trig_direction": in_edge,
        }
        rows = []
        for slew, stop, step in points:
            shape, _ = self.edge(slew, arc.input_rising)
            rows.append({"edge_pwl": pwl(shape), "stop": spice_number(stop),
                         "max_step": spice_number(step)})
        deck = render("disable.sp", values, rows)
        return Run(folder, deck, len(rows), ("initial", "delay", "transition"), tuple(self.kit.osdi))

    def capacitance_runs(self, slew, folder):
        """Charge over swing of every input, and of a three-state output with the driver off, where the
        charge up to the output's delay threshold is measured as well."""
        runs, plans = [], []
        pins = [(pin, [p for p in self.kit_cell.inputs if p != pin], {}, False) for pin in self.kit_cell.inputs]
        for output, logic in self.kit_cell.outputs.items():
            if logic["three_state"]:
                enable, enable_inverted = literal(logic["three_state"], self.cell)
                data, _ = literal(logic["function"], self.cell)
                pins.append((output, [data], {enable: 0 if enable_inverted else 1}, True))
        for pin, sides, fixed, three_state in pins:
            levels = {p: 0 for p in self.kit_cell.inputs}
            levels.update(fixed)
            levels[pin] = 0
            rows, plan = [], []
            for states in itertools.product((0, 1), repeat=len(sides)):
                for rising in (True, False):
                    edge = "rise" if rising else "fall"
                    shape, end = self.edge(slew, rising)
                    side_lines = [f"alter @v{p.lower()}[pwl] = [ 0 {spice_number(level * self.vdd)} 1 "
                                  f"{spice_number(level * self.vdd)} ]"
                                  for p, level in list(zip(sides, states)) + list(fixed.items())]
                    measure, swing = "", None
                    if three_state:
                        share = self.header.threshold("output_threshold_pct", edge)
                        swing = abs(share * self.vdd - shape[0][1])
                        at = crossing([(t, v / self.vdd) for t, v in shape], share)
                        measure = (f"meas tran threshold_charge integ i(v{pin.lower()}) from={spice_number(EDGE_START)} "
                                   f"to={spice_number(at)}")
                    rows.append({"side_states": "\n".join(side_lines), "edge_pwl": pwl(shape),
                                 "from": spice_number(EDGE_START), "stop": spice_number(end + CAP_SETTLE),
                                 "max_step": spice_number((end - EDGE_START) / 40), "threshold_measure": measure})
                    plan.append((edge, swing))
            values = {**self.common(levels), "pin": pin.lower()}
            deck = render("capacitance.sp", values, rows)
            measures = ("charge", "threshold_charge") if three_state else ("charge",)
            runs.append(Run(Path(folder) / f"capacitance-{pin}", deck, len(rows), measures, tuple(self.kit.osdi)))
            plans.append((pin, plan))
        return runs, plans


    def run(self, arc, points, folder, share):
        """A run over (slew, load, stop, step) points of any arc; a disable arc ignores the load."""
        if arc.disable:
            return self.disable_run(arc, [(s, stop, step) for s, _, stop, step in points], folder, share)
        return self.arc_run(arc, points, folder)


def pin_capacitances(plans, results, vdd):
    """Each pin's rise and fall capacitance from its capacitance runs.

    An input takes the largest charge over the swing of every state of the other inputs. A
    three-state output, ramped with the driver off, takes the charge up to its delay threshold over
    the voltage swung to it, the mean of the data input's two levels: a disabled inverting driver
    takes most of its charge after the threshold at one level and before it at the other, and on a
    shared bus only the charge before the threshold sets the delay.
    """
    values = {}
    for (pin, plan), result in zip(plans, results):
        if result is None or len(result.values) != len(plan):
            raise SwbusError(f"pin {pin}: the capacitance run has no value for every edge")
        if {edge for edge, _ in plan} != {"rise", "fall"}:
            raise SwbusError(f"pin {pin}: the capacitance run does not ramp the pin both ways")
        found, shares = {"rise": 0.0, "fall": 0.0}, {"rise": [], "fall": []}
        for (edge, swing), value in zip(plan, result.values):
            if value is None or value.get("charge") is None:
                raise SwbusError(f"pin {pin} {edge}: no charge was measured")
            if swing is None:
                found[edge] = max(found[edge], abs(value["charge"]) / vdd)
            elif value.get("threshold_charge") is None or not swing > 0:
                raise SwbusError(f"pin {pin} {edge}: no charge to the delay threshold was measured")
            else:
                shares[edge].append(abs(value["threshold_charge"]) / swing)
        for edge, taken in shares.items():
            if taken:
                found[edge] = sum(taken) / len(taken)
        values[pin] = found
    return values


def point_values(arc, value, derate, vdd=None):
    """Delay and transition of one measured point, with the checks of its start: the held output
    current of a disable arc, the stored level of a launch."""
    if arc.disable:
        check_initial(arc, value["initial"])
    if arc.stored:
        check_stored(arc, value["before"], vdd)
        if value["delay"] is None or value["transition"] is None:
            raise SwbusError(f"{arc.name}: Q makes no full edge after the {'clear' if arc.clear else 'launch'}")
    return {"delay": value["delay"], "transition": value["transition"] / derate}
