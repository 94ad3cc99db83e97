import os
import re
import shutil
import subprocess
import time
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import SwbusError
from .jobs import workers
from .kit import ROOT, expand, place

SCRIPT = ROOT / "magic" / "extract.tcl"
MAGIC_STEPS = ("ext", "spice")
# a Magic step of one standard cell takes seconds; a hung one fails
MAGIC_TIMEOUT = 300
# widths of one device summed over its fingers agree to this share
WIDTH_SHARE = 1e-6
# the area and perimeter of a transistor's two diffusions, which go with them when they are exchanged
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise SwbusError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    params: tuple

    def value(self, key, default=None):
        for name, text in self.params:
            if name == key:
                return spice_value(text)
        if default is None:
            raise SwbusError(f"device {self.name} ({self.model}) has no {key}")
        return default


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list
    capacitors: list


def joined_lines(text):
    """SPICE lines with their + continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SwbusError(f"continuation line {raw!r} follows nothing")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuit(text, cell, where):
    """One .subckt of a netlist: its ports, transistors (X or M lines) and capacitors; any other line fails."""
    inside, found = None, None
    for line in joined_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise SwbusError(f"{where}: {line!r} names no subcircuit")
            inside = words[1] == cell
            if inside:
                if found is not None:
                    raise SwbusError(f"{where}: {cell} is defined twice")
                found = Subcircuit(cell, [w for w in words[2:] if "=" not in w], [], [])
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head[0] in "xm":
            plain = [w for w in words[1:] if "=" not in w]
            params = tuple((w.split("=", 1)[0].lower(), w.split("=", 1)[1]) for w in words[1:] if "=" in w)
            if len(plain) != 5:
                raise SwbusError(f"{where}: {cell}: {line!r} is no four-terminal transistor")
            found.devices.append(Device(words[0], tuple(plain[:4]), plain[4], params))
        elif head[0] == "c":
            if len(words) != 4:
                raise SwbusError(f"{where}: {cell}: {line!r} is no two-node capacitor")
            spice_value(words[3])
            found.capacitors.append((words[1], words[2], words[3]))
        else:
            raise SwbusError(f"{where}: {cell}: line {line!r} is neither a transistor nor a capacitor")
    if found is None:
        raise SwbusError(f"{where} has no .subckt {cell}")
    return found


def merged_devices(circuit):
    """Transistors with the same model, length, gate, bulk and pair of diffusions, as one: their fingers
    (ng times m, one for each device of an extraction) and their total width."""
    merged = defaultdict(lambda: [0, 0.0])
    for device in circuit.devices:
        drain, gate, source, bulk = device.nodes
        key = (device.model, round(device.value("l"), 15), gate, tuple(sorted((drain, source))), bulk)
        count = device.value("m", 1.0)
        merged[key][0] += int(round(count * device.value("ng", 1.0)))
        merged[key][1] += count * device.value("w")
    return dict(merged)


def net_classes(merged, ports, rounds=None):
    """A label for every net, refined from its devices until no class splits; ports keep their names."""
    nets = {net for key in merged for net in (key[2], *key[3], key[4])}
    label = {net: (f"port {net}" if net in ports else "inner") for net in nets}
    for _ in range(rounds or len(nets) + 1):
        touching = defaultdict(list)
        for key, (fingers, width) in merged.items():
            model, length, gate, pair, bulk = key
            shape = (model, length, fingers, round(width, 12))
            touching[gate].append(("gate", shape, tuple(sorted(label[n] for n in pair)), label[bulk]))
            for index, net in enumerate(pair):
                other = pair[1 - index]
                touching[net].append(("diffusion", shape, label[gate], label[other], label[bulk]))
            touching[bulk].append(("bulk", shape, label[gate], tuple(sorted(label[n] for n in pair))))
        refined = {net: repr((label[net], sorted(touching[net]))) for net in nets}
        if len(set(refined.values())) == len(set(label.values())):
            return label
        label = refined
    return label


def compare_devices(cell, schematic, extracted):
    """The extraction's transistors against the schematic's by type, finger count and total width on each
    net, inner nets matched by their devices; every difference fails with the cell's name."""
    missing = [port for port in schematic.ports if port not in extracted.ports]
    if missing:
        raise SwbusError(f"{cell}: the layout has no port {', '.join(missing)}")
    extra = [port for port in extracted.ports if port not in schematic.ports]
    if extra:
        raise SwbusError(f"{cell}: the layout has ports {', '.join(extra)} that the schematic lacks")

    ours, theirs = merged_devices(extracted), merged_devices(schematic)
    ports = set(schematic.ports)
    labels_ours, labels_theirs = net_classes(ours, ports), net_classes(theirs, ports)
    rename = {}
    for side, labels in (("layout", labels_ours), ("schematic", labels_theirs)):
        counts = defaultdict(int)
        for value in labels.values():
            counts[value] += 1
        tied = sorted(net for net, value in labels.items() if counts[value] > 1 and net not in ports)
        if tied:
            raise SwbusError(f"{cell}: the {side}'s inner nets {', '.join(tied)} cannot be told apart by their devices")
    by_label = {value: net for net, value in labels_ours.items()}
    for net, value in labels_theirs.items():
        if value not in by_label:
            raise SwbusError(f"{cell}: schematic net {net} has no like net in the layout")
        rename[net] = by_label[value]

    mapped = {}
    for (model, length, gate, pair, bulk), shape in theirs.items():
        key = (model, length, rename[gate], tuple(sorted(rename[n] for n in pair)), rename[bulk])
        mapped[key] = shape
    if set(mapped) != set(ours):
        lost = sorted(set(mapped) - set(ours))
        more = sorted(set(ours) - set(mapped))
        raise SwbusError(f"{cell}: the layout's transistors differ from the schematic's "
                         f"(schematic only: {lost[:3]}; layout only: {more[:3]})")
    for key, (fingers, width) in mapped.items():
        have_fingers, have_width = ours[key]
        if have_fingers != fingers:
            raise SwbusError(f"{cell}: {key[0]} on {key[2]} {key[3]} has {have_fingers} fingers in the layout "
                             f"and {fingers} in the schematic")
        if abs(have_width - width) > WIDTH_SHARE * width:
            raise SwbusError(f"{cell}: {key[0]} on {key[2]} {key[3]} is {have_width:g} wide in the layout "
                             f"and {width:g} in the schematic")
    return rename


def canonical(cell, ports, extracted, gds, labelled=()):
    """The extraction as a fixed text: the schematic's ports, transistors sorted with their diffusions in
    name order, capacitors with their nodes sorted, then sorted and renumbered. `labelled` are ports
    that the layout names by a text label and not a pin, which the title line says."""
    devices = []
    for device in extracted.devices:
        drain, gate, source, bulk = device.nodes
        params = device.params
        if source < drain:
            drain, source = source, drain
            values = {SWAPPED.get(key, key): value for key, value in params}
            params = tuple((key, values[key]) for key, _ in device.params)
        devices.append([drain, gate, source, bulk, device.model] + [f"{key}={value}" for key, value in params])
    devices.sort(key=lambda words: (words[4], words[1], words[0], words[2], words[3], words[5:]))

    capacitors = sorted((min(a, b), max(a, b), spice_value(value), value) for a, b, value in extracted.capacitors)
    lines = [f"* {cell} from the kit's layout ({Path(gds).name}), extracted by Magic with capacitance and no "
             f"resistance; written by swbus extract with magic/extract.tcl, do not edit"]
    if labelled:
        lines.append(f"* ports labelled in the layout as text, not as pins: {' '.join(labelled)}")
    lines += [f".subckt {cell} {' '.join(ports)}"]
    lines += [f"X{number} {' '.join(words)}" for number, words in enumerate(devices)]
    lines += [f"C{number} {a} {b} {text}" for number, (a, b, _, text) in enumerate(capacitors)]
    lines += [".ends", ""]
    return "\n".join(lines)


def run_magic(kit, cell, folder, step):
    environment = dict(os.environ, SWBUS_GDS=str(kit_gds(kit)), SWBUS_CELL=cell, SWBUS_STEP=step)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit_magicrc(kit)), str(SCRIPT)]
    if shutil.which("magic") is None:
        raise SwbusError("magic is not on PATH")
    try:
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=MAGIC_TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SwbusError(f"{cell}: Magic's {step} step took more than {MAGIC_TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / f"{step}.log").write_text(log)
    if done.returncode != 0:
        raise SwbusError(f"{cell}: Magic's {step} step exited with {done.returncode}; see {folder / f'{step}.log'}")
    return log


def kit_gds(kit):
    return Path(expand(kit.gds))


def kit_magicrc(kit):
    return Path(expand(kit.magicrc))


def extract_cell(kit, cell, folder):
    """Magic's netlist of one cell, run in its own folder; returns the canonical text."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for path, what in ((kit_gds(kit), "GDS"), (kit_magicrc(kit), "magicrc"), (SCRIPT, "extraction script")):
        if not path.is_file():
            raise SwbusError(f"{cell}: the {what} {path} does not exist")

    log = run_magic(kit, cell, folder, "ext")
    if f"swbus: no cell {cell}" in log:
        raise SwbusError(f"{cell}: the GDS {kit_gds(kit)} has no such cell")
    if f"swbus: extracted {cell}" not in log or not (folder / f"{cell}.ext").is_file():
        raise SwbusError(f"{cell}: Magic wrote no {cell}.ext; see {folder / 'ext.log'}")
    return spice_from_ext(kit, cell, folder)


def spice_from_ext(kit, cell, folder):
    """ext2spice on the .ext file in `folder`, checked against the schematic and made canonical."""
    raw = folder / "raw.spice"
    raw.unlink(missing_ok=True)
    log = run_magic(kit, cell, folder, "spice")
    if not raw.is_file() or "exttospice finished" not in log:
        raise SwbusError(f"{cell}: ext2spice wrote no netlist from {cell}.ext; see {folder / 'spice.log'}")
    problems = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    if problems:
        raise SwbusError(f"{cell}: ext2spice reported {problems[0].strip()!r}; see {folder / 'spice.log'}")

    extracted = read_subcircuit(raw.read_text(), cell, raw)
    if not extracted.devices:
        raise SwbusError(f"{cell}: the extraction holds no transistor")
    schematic = read_subcircuit(kit.schematic().read_text(), cell, kit.spice)
    labelled = text_ports(extracted, schematic)
    extracted.ports += labelled
    compare_devices(cell, schematic, extracted)
    return canonical(cell, schematic.ports, extracted, kit_gds(kit), labelled)


def text_ports(extracted, schematic):
    """Ports of the schematic that the layout names by a text label rather than a pin: Magic keeps the
    label as the net's name but makes no port of it (sky130_fd_sc_hdll__ebufn_8's TE_B). A port whose
    name no net of the layout carries stays missing."""
    nets = {node for device in extracted.devices for node in device.nodes}
    nets |= {node for a, b, _ in extracted.capacitors for node in (a, b)}
    return [port for port in schematic.ports if port not in extracted.ports and port in nets]


def check_netlist(kit, cell, path):
    """A written netlist of a cell holds the schematic's ports in their order and its transistors."""
    path = Path(path)
    if not path.is_file():
        raise SwbusError(f"cell {cell} has no extracted netlist {path}")
    circuit = read_subcircuit(path.read_text(), cell, path)
    schematic = read_subcircuit(kit.schematic().read_text(), cell, kit.spice)
    if circuit.ports != schematic.ports:
        raise SwbusError(f"{path}: the ports of {cell} are {' '.join(circuit.ports)}, not the schematic's "
                         f"{' '.join(schematic.ports)}")
    compare_devices(cell, schematic, circuit)
    return circuit


def extract(kit, cells, jobs=None, report=print):
    """Extract each cell in its own run folder under build/extract and write netlists/KIT/CELL.spice;
    a cell that fails writes nothing, and every failure is raised together."""
    out = place("netlists") / kit.name
    runs = place("build") / "extract" / kit.name

    def one(cell):
        start = time.monotonic()
        text = extract_cell(kit, cell, runs / cell)
        return text, time.monotonic() - start

    with ThreadPoolExecutor(max_workers=workers(jobs)) as pool:
        futures = {cell: pool.submit(one, cell) for cell in cells}
    failed = []
    for cell, future in futures.items():
        try:
            text, seconds = future.result()
        except SwbusError as error:
            failed.append(str(error))
            continue
        out.mkdir(parents=True, exist_ok=True)
        (out / f"{cell}.spice").write_text(text)
        report(f"{cell}: {seconds:.1f} s, {out / f'{cell}.spice'}")
    if failed:
        raise SwbusError("; ".join(failed))
