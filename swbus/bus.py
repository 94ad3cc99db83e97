import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import SwbusError
from .arcs import latch_clear, latch_pins, literal
from .kit import ROOT, expand, load_kit, place
from .kitlib import opened
from .target import PLAIN, VIEWS

LINES = ("v", "a1", "a2")
DRIVERS = ("drive", "far1", "far2")
NEIGHBOURS = {"v": ("a1", "a2"), "a1": ("v",), "a2": ("v",)}
SEGMENTS = (3, 4, 5)
KEYS = {"kit", "driver", "segments", "segment_um", "layer", "eta"}
PIN_STUB_OHM = 0.1
CLOCK_PERIOD = 20e-9
CLOCK_TRANSITION = 100e-12
PORT_LOAD = 5e-15


@dataclass(frozen=True)
class Case:
    """One bus: a driver cell, N coupled segments of one layer, and the coupling ratio eta = Cc / CT."""
    kit: str
    driver: str
    segments: int
    segment_um: float
    layer: str
    eta: float
    source: str = ""

    @property
    def name(self):
        short = f"{self.driver.rsplit('_', 2)[-2]}_{self.driver.rsplit('_', 1)[-1]}"
        return f"{short}-n{self.segments}-{self.layer}-{self.segment_um:g}um-eta{self.eta:g}"


def check_case(data, where):
    """A case from its keys; every key is required, and a wrong value names itself."""
    missing = sorted(KEYS - set(data))
    unknown = sorted(set(data) - KEYS)
    if missing or unknown:
        raise SwbusError(f"{where}: " + "; ".join(
            ([f"missing {', '.join(missing)}"] if missing else []) + ([f"unknown {', '.join(unknown)}"] if unknown else [])))
    try:
        segments = int(data["segments"])
        segment_um = float(data["segment_um"])
        eta = float(data["eta"])
    except (TypeError, ValueError) as error:
        raise SwbusError(f"{where}: {error}") from None
    if segments != data["segments"] or segments not in SEGMENTS:
        raise SwbusError(f"{where}: segments is {data['segments']!r}; a bus has 3, 4 or 5")
    if not (math.isfinite(segment_um) and segment_um > 0):
        raise SwbusError(f"{where}: segment_um is {data['segment_um']!r}, not a positive length")
    if not (math.isfinite(eta) and eta >= 0):
        raise SwbusError(f"{where}: eta is {data['eta']!r}, not a ratio of zero or more")
    kit = load_kit(str(data["kit"]))
    if data["driver"] not in kit.tristate:
        raise SwbusError(f"{where}: kit {kit.name} has no three-state driver {data['driver']!r}")
    layer_line(kit, str(data["layer"]))
    return Case(kit.name, data["driver"], segments, segment_um, str(data["layer"]), eta, str(where))


def read_case(path):
    path = Path(path)
    if not path.is_file():
        raise SwbusError(f"case file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SwbusError(f"{path}: {error}") from None
    return check_case(data, path)


def kit_cases(kit):
    """The cases that the kit description lists."""
    data = tomllib.loads(kit.source.read_text())
    entries = data.get("case", [])
    if not entries:
        raise SwbusError(f"{kit.source} lists no [[case]]")
    return [check_case({"kit": kit.name, **entry}, f"{kit.source} case {k + 1}") for k, entry in enumerate(entries)]


def rc_file(kit):
    """The flow platform's setRC.tcl of a kit's layer RC."""
    return Path(expand(f"$FLOW_HOME/platforms/{kit.rc_platform}/setRC.tcl"))


def layer_line(kit, layer):
    """Resistance and ground capacitance per micron of a layer, in the units of the kit's Liberty,
    from the setRC.tcl of the flow platform that the kit description names (design review DR-33)."""
    path = rc_file(kit)
    if not path.is_file():
        raise SwbusError(f"layer RC file {path} does not exist")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 3 and words[:3] == ["set_layer_rc", "-layer", layer]:
            options = dict(zip(words[3::2], words[4::2]))
            try:
                resistance, capacitance = float(options["-resistance"]), float(options["-capacitance"])
            except (KeyError, ValueError):
                raise SwbusError(f"{path}: layer {layer} has a garbled set_layer_rc line") from None
            return resistance, capacitance
    raise SwbusError(f"{path} has no layer {layer!r}")


def layer_rc(target, layer):
    """Resistance (ohm/um) and ground capacitance (F/um) of a layer; setRC.tcl is in the units of the
    kit's Liberty, taken from the target's header."""
    resistance, capacitance = layer_line(target.kit, layer)
    header = target.header
    return (resistance * header.scale["pulling_resistance_unit"],
            capacitance * header.scale["capacitive_load_unit"])


@dataclass
class Segment:
    resistance: float
    ground: float
    coupling: float


def segment(case, target):
    ohm_per_um, farad_per_um = layer_rc(target, case.layer)
    ground = farad_per_um * case.segment_um
    return Segment(ohm_per_um * case.segment_um, ground, case.eta * ground)


def instance(line, role):
    return f"{role}_{line}"


def bus_net(line):
    return f"bus_{line}"


def node(line, index, segments, driver_pin):
    """Node `index` (0 at the driver, `segments` at the far end) of a line, as SPEF names it."""
    if index == 0:
        return f"{instance(line, 'drive')}:{driver_pin}"
    return f"{bus_net(line)}:{index}"


def ff(value):
    return f"{value * 1e15:.6g}"


def spef(case, pins, target):
    """The bus lines as SPEF: N pi sections a line, coupling Cc = eta CT to each neighbour's same segment.

    A grounded line lies outside each aggressor, so an aggressor's outer coupling is capacitance
    to ground. `pins` holds the driver's output pin and the receiver's input pin.
    """
    seg = segment(case, target)
    n = case.segments
    driver_out, receiver_in = pins["driver_out"], pins["receiver_in"]
    lines = ['*SPEF "IEEE 1481-1998"', '*DESIGN "path"', '*DATE "none"', '*VENDOR "swbus"',
             '*PROGRAM "swbus bus"', '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /",
             "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM",
             "*L_UNIT 1 HENRY", ""]
    for line in LINES:
        ground = {k: 0.0 for k in range(n + 1)}
        couplings = []
        for k in range(n):
            for end in (k, k + 1):
                ground[end] += seg.ground / 2.0
                if line != "v":
                    ground[end] += seg.coupling / 2.0
                for other in NEIGHBOURS[line]:
                    couplings.append((node(line, end, n, driver_out), node(other, end, n, driver_out),
                                      seg.coupling / 2.0))
        merged = {}
        for a, b, value in couplings:
            merged[(a, b)] = merged.get((a, b), 0.0) + value
        far = [f"{instance(line, role)}:{pin}" for role, pin in
               (("receive", receiver_in), ("far1", driver_out), ("far2", driver_out))]
        total = sum(ground.values()) + n * seg.coupling * len(NEIGHBOURS[line])
        lines += [f"*D_NET {bus_net(line)} {ff(total)}", "*CONN", f"*I {instance(line, 'drive')}:{driver_out} O",
                  *(f"*I {pin} {'I' if pin.endswith(':' + receiver_in) else 'O'}" for pin in far), "*CAP"]
        count = 0
        for k in range(n + 1):
            count += 1
            lines.append(f"{count} {node(line, k, n, driver_out)} {ff(ground[k])}")
        for (a, b), value in merged.items():
            count += 1
            lines.append(f"{count} {a} {b} {ff(value)}")
        lines.append("*RES")
        count = 0
        for k in range(n):
            count += 1
            lines.append(f"{count} {node(line, k, n, driver_out)} {node(line, k + 1, n, driver_out)} "
                         f"{seg.resistance:.6g}")
        for pin in far:
            count += 1
            lines.append(f"{count} {node(line, n, n, driver_out)} {pin} {PIN_STUB_OHM:g}")
        lines += ["*END", ""]
    return "\n".join(lines)


@dataclass
class Cells:
    """The cells of a kit's bus and the pins that the netlist wires."""
    latch: str
    latch_data: str
    latch_gate: str
    latch_out: str
    driver: str
    driver_in: str
    driver_enable: str
    driver_out: str
    enabled: int
    receiver: str
    receiver_in: str
    receiver_out: str
    receiver_inverted: bool
    # latch inputs that the bus ties to a constant: sky130_fd_sc_hdll__dlrtp_1's RESET_B, held high
    latch_ties: dict = field(default_factory=dict)


def listed_miss(cell, pending=None):
    """The rows of signoff/pending that name a cell, which say why the written library lacks it."""
    pending = Path(pending) if pending else ROOT / "signoff" / "pending"
    rows = [line.strip() for line in pending.read_text().splitlines()
            if cell in line and not line.lstrip().startswith("#")]
    return " | ".join(rows) if rows else f"signoff/pending names no miss of {cell}"


def bus_cells(target, case, library):
    """The cells of a case from a written library (a Liberty object); a cell that the library lacks
    leaves the case out. Their pins come from the kit's Liberty of the target."""
    kit = target.kit
    # the pin capacitances that size a new kit's axes come from its own runs (swbus.axes.MeasuredPins)
    library = library if getattr(library, "measured", False) else opened(library)
    check_kit(case, target)
    missing = [cell for cell in (kit.latch, case.driver, kit.receiver) if not library.has_cell(cell)]
    if missing:
        raise SwbusError(f"case {case.name} is left out: the written library lacks {', '.join(missing)}"
                         f" ({'; '.join(listed_miss(cell) for cell in missing)})")
    latch = target.library.kit_cell(kit.latch)
    gate, data, q = latch_pins(latch)
    clear = latch_clear(latch)
    # a clear pin is held at the level that does not clear
    ties = {clear[0]: 1 - clear[1]} if clear else {}
    driver = target.library.kit_cell(case.driver)
    output, logic = next(iter(driver.outputs.items()))
    driver_in, _ = literal(logic["function"], case.driver)
    enable, enable_inverted = literal(logic["three_state"], case.driver)
    receiver = target.library.kit_cell(kit.receiver)
    receiver_out, receiver_logic = next(iter(receiver.outputs.items()))
    receiver_in, receiver_inverted = literal(receiver_logic["function"], kit.receiver)
    return Cells(kit.latch, data, gate, q, case.driver, driver_in, enable, output, 1 if enable_inverted else 0,
                 kit.receiver, receiver_in, receiver_out, receiver_inverted, ties)


def ports(line):
    return {"gate": f"gate_{line}", "data": f"d_{line}", "enable": f"te_{line}", "off": f"off_{line}",
            "idle": f"idle_{line}", "out": f"out_{line}"}


def verilog(cells):
    inputs = [name for line in LINES for key, name in ports(line).items() if key != "out"]
    outputs = [ports(line)["out"] for line in LINES]
    lines = [f"module path ({', '.join(inputs + outputs)});"]
    lines += [f"  input {name};" for name in inputs] + [f"  output {name};" for name in outputs]
    for line in LINES:
        p = ports(line)
        lines += [f"  wire q_{line};", f"  wire {bus_net(line)};",
                  f"  {cells.latch} {instance(line, 'latch')} (.{cells.latch_data}({p['data']}), "
                  f".{cells.latch_gate}({p['gate']}), "
                  + "".join(f".{pin}(1'b{level}), " for pin, level in cells.latch_ties.items())
                  + f".{cells.latch_out}(q_{line}));",
                  f"  {cells.driver} {instance(line, 'drive')} (.{cells.driver_in}(q_{line}), "
                  f".{cells.driver_enable}({p['enable']}), .{cells.driver_out}({bus_net(line)}));"]
        for role in DRIVERS[1:]:
            lines.append(f"  {cells.driver} {instance(line, role)} (.{cells.driver_in}({p['idle']}), "
                         f".{cells.driver_enable}({p['off']}), .{cells.driver_out}({bus_net(line)}));")
        lines.append(f"  {cells.receiver} {instance(line, 'receive')} (.{cells.receiver_in}({bus_net(line)}), "
                     f".{cells.receiver_out}({p['out']}));")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def sdc(cells, header):
    """Clocks on the latch gates with the playback ramp's transition, and the output of each line constrained.

    Every driver's enable is held by case analysis, and its enable-to-output arcs are disabled as
    well: OpenSTA 3.1.0 still computes the held three_state_enable and three_state_disable arcs,
    falls back to the Elmore delay for their tiny input slews and keeps the largest load delay on
    the net, which replaces the data arc's own (design review DR-25).
    """
    time = header.scale["time_unit"]
    load = header.scale["capacitive_load_unit"]
    lines = []
    for line in LINES:
        p = ports(line)
        drivers = " ".join(instance(line, role) for role in DRIVERS)
        lines += [f"create_clock -name {p['gate']} -period {CLOCK_PERIOD / time:g} [get_ports {p['gate']}]",
                  f"set_clock_transition {CLOCK_TRANSITION / time:g} [get_clocks {p['gate']}]",
                  f"set_output_delay 0 -clock {p['gate']} [get_ports {p['out']}]",
                  f"set_load {PORT_LOAD / load:g} [get_ports {p['out']}]",
                  f"set_case_analysis {cells.enabled} [get_ports {p['enable']}]",
                  f"set_case_analysis {1 - cells.enabled} [get_ports {p['off']}]",
                  f"set_case_analysis 0 [get_ports {p['idle']}]",
                  f"set_disable_timing -from {cells.driver_enable} -to {cells.driver_out} [get_cells {{{drivers}}}]"]
    return "\n".join(lines) + "\n"


def check_kit(case, target):
    if case.kit != target.kit.name:
        raise SwbusError(f"case {case.name} is a bus of kit {case.kit}, not of {target.name}")


def case_folder(case, target):
    """build/bus/KIT/CASE for the reference target, with the view and corner between for any other."""
    check_kit(case, target)
    return target.case_folder(place("build") / "bus") / case.name


def write_case(case, target, library):
    """path.v, path.sdc and bus.spef of a case of a target, with the cells of a written library."""
    cells = bus_cells(target, case, library)
    folder = case_folder(case, target)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "path.v").write_text(verilog(cells))
    (folder / "path.sdc").write_text(sdc(cells, target.header))
    (folder / "bus.spef").write_text(spef(case, {"driver_out": cells.driver_out, "receiver_in": cells.receiver_in},
                                          target))
    return folder, cells


def net_load(case, cells, library, factor, target):
    """The load that OpenSTA puts on the victim's driver at a coupling factor: wire, coupling and pins."""
    seg = segment(case, target)
    wire = case.segments * (seg.ground + factor * len(NEIGHBOURS["v"]) * seg.coupling)
    pins = (3 * library.pin_capacitance(cells.driver, cells.driver_out)
            + library.pin_capacitance(cells.receiver, cells.receiver_in))
    return wire + pins


def ci_cases(kit, view=PLAIN):
    """The cases that the paths bench compares in a view: every written driver at N = 3 and 4 with
    eta = 1, and in the plain view the sample driver at N = 5 as well. The short bus is where the
    driver stage is most of the path."""
    if view not in VIEWS:
        raise SwbusError(f"kit {kit.name} has no view {view!r} (views: {', '.join(VIEWS)})")
    chosen = []
    for case in kit_cases(kit):
        if case.eta != 1.0 or case.driver in kit.path_misses:
            continue
        sample = view == PLAIN and case.driver in kit.ci_sample and case.segments == 5
        if case.segments in (3, 4) or sample:
            chosen.append(case)
    return chosen
