import json
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import SwbusError
from .kitlib import opened
from .spice import fill
from .table import bilinear

SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "path.tcl"
TIMEOUT = 300
FAILURE = re.compile(r"\b(warning|error)\b", re.I)
COUPLING = re.compile(r"^(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
EDGES = ("rise", "fall")


def scaled_spef(text, factor):
    """A SPEF whose coupling capacitors are multiplied by `factor`.

    OpenSTA 3.1.0 here reads a SPEF with -coupling_reduction_factor 0.5, 1, 2 or 4 alike (design
    review DR-23), so each OpenSTA session reads its factor from a SPEF scaled here, and the
    capacitors it grounds carry the factor already.
    """
    out, section = [], None
    for line in text.splitlines():
        word = line.split()[0] if line.split() else ""
        if not word:
            pass
        elif word.startswith("*"):
            section = word
        elif section == "*CAP":
            match = COUPLING.match(line)
            if match:
                number, first, second, value = match.groups()
                try:
                    line = f"{number} {first} {second} {float(value) * factor:.9g}"
                except ValueError:
                    raise SwbusError(f"SPEF capacitor line {line!r} is garbled") from None
            elif len(line.split()) != 3:
                raise SwbusError(f"SPEF capacitor line {line!r} is garbled")
        out.append(line)
    return "\n".join(out) + "\n"


@dataclass
class Session:
    folder: Path
    paths: dict
    log: Path


def run_sta(folder, values, name):
    """One OpenSTA session from sta/path.tcl; any warning or error fails it."""
    if shutil.which("sta") is None:
        raise SwbusError("sta (OpenSTA) is not on PATH")
    folder = Path(folder)
    script = folder / f"{name}.tcl"
    script.write_text(fill(SCRIPT.read_text(), values, SCRIPT))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name], cwd=folder,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace", timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SwbusError(f"{script}: sta ran past {TIMEOUT} s") from None
    log = folder / f"{name}.log"
    log.write_text(done.stdout)
    flagged = [line.strip() for line in done.stdout.splitlines() if FAILURE.search(line)]
    if done.returncode != 0:
        raise SwbusError(f"{log}: sta exited with {done.returncode}" + (f" ('{flagged[0]}')" if flagged else ""))
    if flagged:
        raise SwbusError(f"{log}: sta reports '{flagged[0]}'")
    return log


ARRIVAL = re.compile(r"^\s*(-?[\d.]+)\s+data arrival time\s*$")
PIN_LINE = re.compile(r"^\s*(?:-?[\d.]+\s+){2,3}(-?[\d.]+)\s+[v^]\s+(\S+)\s+\(.*\)\s*$")


def pin_arrivals(text, time_scale):
    """Arrival at each pin of a text report's data path, in seconds; a pin given twice fails."""
    arrivals = {}
    for line in text.splitlines():
        if "data arrival time" in line:
            break
        match = PIN_LINE.match(line)
        if not match:
            continue
        pin = match.group(2)
        if pin in arrivals:
            raise SwbusError(f"pin {pin} is given twice in a path report")
        arrivals[pin] = float(match.group(1)) * time_scale
    return arrivals


def read_paths(prefix, time_scale):
    """The victim's rising and falling paths of a session: the JSON path, its arrival in seconds, and the
    arrival at each of its pins.

    The JSON report gives four significant digits, so the arrivals are taken from the text report,
    which gives six decimals of the library's time unit.
    """
    paths = {}
    for edge in EDGES:
        path = Path(f"{prefix}.{edge}.json")
        text = Path(f"{prefix}.{edge}.txt")
        if not path.is_file() or not text.is_file():
            raise SwbusError(f"sta wrote no {path} or {text}")
        try:
            checks = json.loads(path.read_text())["checks"]
        except (json.JSONDecodeError, KeyError) as error:
            raise SwbusError(f"{path} is garbled ({error})") from None
        if len(checks) != 1:
            raise SwbusError(f"{path}: {len(checks)} paths where one was asked for")
        # the slack summary repeats the arrival with its sign turned
        arrivals = [float(m.group(1)) for m in map(ARRIVAL.match, text.read_text().splitlines()) if m]
        if len(arrivals) != 2 or arrivals[0] != -arrivals[1]:
            raise SwbusError(f"{text}: the data arrival time is not given once, then negated, in the summary")
        paths[edge] = {**checks[0], "arrival": arrivals[0] * time_scale,
                       "arrivals": pin_arrivals(text.read_text(), time_scale)}
    return paths


@dataclass(frozen=True)
class Stage:
    """One step of a path: a cell arc (from an input pin to an output pin) or a wire."""
    instance: str
    cell: str
    start: str
    end: str
    delay: float
    slew_in: float
    slew_out: float
    load: float | None

    @property
    def wire(self):
        return self.cell == ""


def stages(path, clock_transition):
    """Cell and wire steps of a path, from the launching clock pin on; that pin's slew is the clock transition.

    The JSON report gives the launching clock pin a slew of 0 although the text report shows the
    clock transition, so the clock transition of the SDC is taken there. Delays come from the text
    report's arrivals, and a pin that it lacks fails.
    """
    clock = path.get("source_clock_path", [])
    points = clock[-1:] + path.get("source_path", [])
    if len(points) < 3 or not clock:
        raise SwbusError(f"path to {path.get('endpoint')} has {len(points)} points")
    arrivals = path.get("arrivals", {})
    missing = [point["pin"] for point in points if point["pin"] not in arrivals]
    if missing:
        raise SwbusError(f"path to {path.get('endpoint')}: the text report gives no arrival at {', '.join(missing)}")
    found = []
    for before, after in zip(points, points[1:]):
        slew_in = clock_transition if before is points[0] else before["slew"]
        delay = arrivals[after["pin"]] - arrivals[before["pin"]]
        if before.get("instance") and before.get("instance") == after.get("instance"):
            found.append(Stage(before["instance"], before["cell"], before["pin"].split("/")[-1],
                               after["pin"].split("/")[-1], delay, slew_in, after["slew"],
                               after.get("capacitance")))
        else:
            found.append(Stage("", "", before["pin"], after["pin"], delay, slew_in, after["slew"], None))
    return found


class AxisError(SwbusError):
    """A cell stage whose slew or load lies beyond its table."""


def check_axes(path_stages, library, time_scale, load_scale):
    """Every cell stage lies inside its table's axes in a written library; OpenSTA would extrapolate silently."""
    for stage in path_stages:
        if stage.wire:
            continue
        (slew_low, slew_high), loads = library.delay_axes(stage.cell, stage.end, stage.start)
        slew = stage.slew_in / time_scale
        if not slew_low <= slew <= slew_high:
            raise AxisError(f"stage {stage.instance} {stage.start} to {stage.end}: input slew {slew:.4g} lies "
                             f"outside its table ({slew_low:g} to {slew_high:g})")
        if loads is not None and stage.load is not None:
            load = stage.load / load_scale
            if not loads[0] <= load <= loads[1]:
                raise AxisError(f"stage {stage.instance} {stage.start} to {stage.end}: load {load:.4g} lies "
                                 f"outside its table ({loads[0]:g} to {loads[1]:g})")


def spef_for(folder, factor):
    """The case's SPEF with its coupling scaled for one OpenSTA session."""
    folder = Path(folder)
    source = folder / "bus.spef"
    if not source.is_file():
        raise SwbusError(f"{source} does not exist; run swbus bus first")
    target = folder / f"bus.factor{factor:g}.spef"
    target.write_text(scaled_spef(source.read_text(), factor))
    return target


def session_values(folder, liberty, cells, name, parasitics, sdf_line):
    return {"liberty": Path(liberty).resolve(), "verilog": "path.v", "sdc": "path.sdc",
            "parasitics": parasitics, "start": f"latch_v/{cells.latch_gate}", "end": "out_v",
            "report": name, "net": "bus_v", "sdf": sdf_line}


def time_factor(folder, library, cells, factor):
    """OpenSTA at one coupling factor, then again from the SDF that it wrote; both must agree."""
    folder = Path(folder)
    liberty = library.path
    spef = spef_for(folder, factor)
    name = f"factor{factor:g}"
    sdf = folder / f"path.{name}.sdf"
    sdf.unlink(missing_ok=True)
    run_sta(folder, session_values(folder, liberty, cells, name, f'read_spef "{spef.name}"',
                                   f'write_sdf -digits 6 "{sdf.name}"'), name)
    if not sdf.is_file():
        raise SwbusError(f"sta wrote no {sdf}")
    time_scale = library.header.scale["time_unit"]
    paths = read_paths(folder / name, time_scale)
    back = f"{name}.sdf"
    run_sta(folder, session_values(folder, liberty, cells, back, f'read_sdf "{sdf.name}"', ""), back)
    again = read_paths(folder / back, time_scale)
    for edge in EDGES:
        first, second = paths[edge]["arrival"], again[edge]["arrival"]
        if abs(first - second) > SDF_AGREEMENT:
            raise SwbusError(f"{folder.name} factor {factor:g} {edge}: {first * 1e12:.2f} ps from the SPEF and "
                             f"{second * 1e12:.2f} ps from the SDF that it wrote")
    return paths


# write_sdf rounds to six decimals of a nanosecond; four stages can add that up
SDF_AGREEMENT = 5e-15


def driver_stage(path_stages, cells):
    found = [s for s in path_stages if s.cell == cells.driver and s.end == cells.driver_out]
    if len(found) != 1:
        raise SwbusError(f"the path holds {len(found)} stages of the driver {cells.driver}")
    return found[0]


def z_share(library, cells, stage, edge):
    """Share of a driver stage's delay that OpenSTA's adding of the driver's own Z pin capacitance makes.

    It is the table's delay at the stage's input slew and total load, less the delay with the Z
    capacitance taken off, over the stage delay. OpenSTA looks its tables up at an effective
    capacitance below the total, so this is an estimate, stated as such in the report.
    """
    header = library.header
    time, load = header.scale["time_unit"], header.scale["capacitive_load_unit"]
    slews, loads, values = library.table(cells.driver, cells.driver_out, cells.driver_in, "combinational",
                                         "cell_rise" if edge == "rise" else "cell_fall")
    own = library.pin_capacitance(cells.driver, cells.driver_out)
    full = bilinear(slews, loads, values, stage.slew_in / time, stage.load / load) * time
    without = bilinear(slews, loads, values, stage.slew_in / time, (stage.load - own) / load) * time
    return (full - without) / stage.delay, own


def time_case(folder, library, cells, factors, clock_transition):
    """Both victim edges of a case at each factor, with the stages and the checks of their table axes;
    `library` is the written library, an opened Liberty object."""
    library = opened(library)
    header = library.header
    result = {}
    for factor in factors:
        paths = time_factor(folder, library, cells, factor)
        edges = {}
        for edge, path in paths.items():
            found = stages(path, clock_transition)
            check_axes(found, library, header.scale["time_unit"], header.scale["capacitive_load_unit"])
            driver = driver_stage(found, cells)
            index = found.index(driver)
            wire = found[index + 1]
            receiver = [s for s in found if s.cell == cells.receiver][0]
            limit = header.default_max_transition * header.scale["time_unit"]
            if factor == 1 and receiver.slew_in > limit:
                raise SwbusError(f"{Path(folder).name} {edge}: the quiet far-end slew {receiver.slew_in * 1e9:.3f} ns "
                                 f"exceeds the header's default_max_transition {limit * 1e9:g} ns")
            bus_edge = ("fall" if edge == "rise" else "rise") if cells.receiver_inverted else edge
            share, own = z_share(library, cells, driver, bus_edge)
            edges[edge] = {"delay": path["arrival"], "stages": [stage.__dict__ for stage in found],
                           "driver_load": driver.load, "bus_delay": driver.delay + wire.delay,
                           "bus_edge": bus_edge, "z_capacitance": own, "z_share": share}
        result[f"{factor:g}"] = edges
    return result
