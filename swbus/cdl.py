"""The deck set-up of a kit whose schematic is CDL (sky130_fd_sc_hdll): ngspice cannot read it as it is.

ngspice refuses the CDL in two ways. Each transistor is an M line whose model is the device's short
name (nfet_01v8, pfet_01v8_hvt), while sky130A's combined models define each device only as a
subcircuit (sky130_fd_pr__nfet_01v8), so ngspice finds no model; and `topography=normal` is read as
an expression whose `normal` is an undefined parameter, which ngspice stops at. The conversion
writes each transistor as an instance X<name> of the kit's device subcircuit with the CDL's own
parameters in their order: m, ngspice's instance multiplier, and w, l, mult and the stress
distances sa, sb, sd, which the subcircuit takes. The CDL's topography, area and perim are dropped:
the subcircuit takes no such parameter. Every other line is kept as it is.

A third refusal lies in the models: sky130A's nfet_01v8 has no bin narrower than 0.42 um, so
ngspice finds no valid model for the CDL's 0.36 um nfet_01v8 devices (sky130_fd_sc_hdll__dlrtp_1's
MI19 among them; "could not find a valid modelname"). The kit's layout draws those devices as
special_nfet_01v8, the latch device whose bins reach 0.36 um and which sky130_fd_sc_hd's own
SPICE uses for its 0.36 um devices, and the kit description's `cdl_narrow` names that
substitution, which the conversion makes below the least width that it gives.

The stress distances matter: sky130_fd_sc_hdll__inv_1 at 100 ps and 10 fF gave a fall delay of
64.3 ps with them and 61.0 ps without, a rise of 108.0 ps and 121.8 ps. The sign-off's own
schematic of that cell (build/signoff/NAME/netlists/CELL.schematic.spice, read after a run of its
arcs check) holds the same instances and parameters as this conversion.
"""
import hashlib
import os
import re
from pathlib import Path

from . import SwbusError

# parameters that the device subcircuits of sky130A's combined models take, and m, ngspice's own
KEPT = ("m", "w", "l", "mult", "sa", "sb", "sd", "nf", "ad", "as", "pd", "ps")
DROPPED = ("topography", "area", "perim")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def logical_lines(text):
    """The CDL's lines with each continuation line joined to the last line before it that is neither
    blank nor a comment, as ngspice joins them, and the number of the first physical line of each."""
    lines, last = [], None
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if last is None:
                raise SwbusError(f"CDL line {number}: a continuation line follows no statement")
            lines[last] = (lines[last][0], lines[last][1] + " " + raw[1:].strip())
            continue
        lines.append((number, raw.rstrip()))
        if raw.strip() and not raw.lstrip().startswith("*"):
            last = len(lines) - 1
    return lines


def transistor(line, prefix, where, narrow=None):
    """One M line as an instance of the device subcircuit `prefix` + its model name; `narrow` maps a
    model to (least width, model of a narrower device)."""
    words = line.split()
    if len(words) < 6 or any("=" in word for word in words[:6]):
        raise SwbusError(f"{where}: transistor line {line!r} does not give drain, gate, source, bulk and model")
    name, nodes, model = words[0], words[1:5], words[5]
    params, order = {}, []
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep or not key or not value:
            raise SwbusError(f"{where}: {word!r} of {name} is not a key=value parameter")
        key = key.lower()
        if key in params:
            raise SwbusError(f"{where}: {name} gives {key} twice")
        params[key] = value
        order.append(key)
    unknown = sorted(set(params) - set(KEPT) - set(DROPPED))
    if unknown:
        raise SwbusError(f"{where}: {name} has parameters {', '.join(unknown)} that the conversion does not know")
    for key in ("w", "l"):
        if key not in params:
            raise SwbusError(f"{where}: {name} has no {key}")
    for key in ("m", "mult"):
        value = params.get(key, "1")
        if not value.isdigit() or int(value) < 1:
            raise SwbusError(f"{where}: {key}={value} of {name} is not a whole number of devices")
    for key in KEPT:
        if key in params and not NUMBER.match(params[key]):
            raise SwbusError(f"{where}: {key}={params[key]} of {name} is not a number")
    if model in (narrow or {}):
        least, other = narrow[model]
        if float(params["w"]) < least:
            model = other
    kept = " ".join(f"{key}={params[key]}" for key in order if key in KEPT)
    return f"X{name} {' '.join(nodes)} {prefix}{model} {kept}"


def convert(text, prefix, source="CDL", narrow=None):
    """The SPICE text of a CDL library: transistors as device subcircuits, every other line as it is."""
    out = [f"* written by swbus.cdl from {source}: M lines as {prefix}* subcircuits "
           f"(m, w, l, mult, sa, sb, sd kept; topography, area, perim dropped)"]
    out += [f"* {model} narrower than {least:g} um as {other}" for model, (least, other) in sorted((narrow or {}).items())]
    for number, line in logical_lines(text):
        stripped = line.lstrip()
        if stripped[:1] in ("M", "m"):
            out.append(transistor(stripped, prefix, f"{source} line {number}", narrow))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def converted(cdl, prefix, folder, narrow=None):
    """The converted netlist of a CDL file under `folder`, written when it is missing or differs.

    Each writer writes its own temporary file and renames it, so workers that set up decks at once
    never read a half-written netlist.
    """
    cdl = Path(cdl)
    if not cdl.is_file():
        raise SwbusError(f"CDL netlist {cdl} does not exist")
    text = convert(cdl.read_text(), prefix, cdl.name, narrow)
    path = Path(folder) / f"{cdl.stem}.spice"
    if path.is_file() and path.read_text() == text:
        return path
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.{os.getpid()}.{hashlib.sha256(text.encode()).hexdigest()[:8]}")
    partial.write_text(text)
    os.replace(partial, path)
    return path
