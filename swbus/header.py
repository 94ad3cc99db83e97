import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import SwbusError

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
UNITS = {
    "time_unit": "s",
    "voltage_unit": "v",
    "current_unit": "a",
    "pulling_resistance_unit": "ohm",
    "leakage_power_unit": "w",
}
THRESHOLDS = [
    f"{kind}_{edge}"
    for kind in ("input_threshold_pct", "output_threshold_pct",
                 "slew_lower_threshold_pct", "slew_upper_threshold_pct")
    for edge in ("rise", "fall")
]
OVERRIDE = "swbus_disable_current_pct"


@dataclass
class Header:
    source: Path
    unit_text: dict
    scale: dict
    thresholds: dict
    slew_derate: float
    waveform: tuple | None
    nom_voltage: float
    nom_temperature: float
    operating_conditions: str
    conditions: dict
    default_max_transition: float
    voltage_map: dict
    disable_current_pct: float | None

    def threshold(self, kind, edge):
        return self.thresholds[f"{kind}_{edge}"] / 100.0

    def input_edge(self, slew, rising=True):
        """Times (s, from the edge start) and levels (share of swing) of an input edge of library slew `slew` (s)."""
        if self.waveform is None:
            lower = self.threshold("slew_lower_threshold_pct", "rise")
            upper = self.threshold("slew_upper_threshold_pct", "rise")
            full = slew * self.slew_derate / (upper - lower)
            points = [(0.0, 0.0), (full, 1.0)]
        else:
            slews, levels, times = self.waveform
            slew_unit = slew / self.scale["time_unit"]
            row = np.array([np.interp(slew_unit, slews, times[:, k]) if slew_unit <= slews[-1]
                            else times[-1, k] * slew_unit / slews[-1] for k in range(len(levels))])
            points = [(float(t) * self.scale["time_unit"], float(v)) for t, v in zip(row, levels)]
            start = points[0][0]
            points = [(t - start, v) for t, v in points]
        if not rising:
            points = [(t, 1.0 - v) for t, v in points]
        return points


def _text(value):
    return str(value).strip().strip('"')


def _unit_scale(name, text, path):
    match = re.fullmatch(r"\s*([\d.eE+-]+)\s*([fpnumk]?)([a-zA-Z]+)\s*", text)
    if not match or match.group(3).lower() != UNITS[name]:
        raise SwbusError(f"{path}: attribute {name} is garbled ({text!r})")
    return float(match.group(1)) * SCALE[match.group(2)]


def header_text(text):
    match = re.search(r"^\s*cell\s*\(", text, re.M)
    return text if match is None else text[: match.start()] + "}\n"


def parse_header(text, path):
    """The header of a Liberty file's text; `path` names it in errors. swbus/kitlib.py parses it
    once a file opened."""
    try:
        library = parse_liberty(header_text(text))
    except Exception as error:
        raise SwbusError(f"{path}: garbled Liberty header ({type(error).__name__}: {error})") from None

    names = {attribute.name for attribute in library.attributes}

    def need(name):
        if name not in names:
            raise SwbusError(f"{path}: attribute {name} is missing from the library header")
        return library[name]

    def number(name):
        value = need(name)
        try:
            return float(_text(value))
        except ValueError:
            raise SwbusError(f"{path}: attribute {name} is garbled ({value!r})") from None

    unit_text, scale = {}, {}
    for name in UNITS:
        unit_text[name] = _text(need(name))
        scale[name] = _unit_scale(name, unit_text[name], path)
    load = library.get_attributes("capacitive_load_unit")
    if not load:
        raise SwbusError(f"{path}: attribute capacitive_load_unit is missing from the library header")
    try:
        amount, unit = float(load[0][0]), _text(load[0][1]).lower()
        scale["capacitive_load_unit"] = amount * SCALE[unit[:-1]] if unit.endswith("f") else None
    except (ValueError, KeyError, IndexError, TypeError):
        scale["capacitive_load_unit"] = None
    if not scale["capacitive_load_unit"]:
        raise SwbusError(f"{path}: attribute capacitive_load_unit is garbled ({load[0]!r})")
    unit_text["capacitive_load_unit"] = (amount, unit)

    thresholds = {name: number(name) for name in THRESHOLDS}
    for name, value in thresholds.items():
        if not 0 < value < 100:
            raise SwbusError(f"{path}: attribute {name} is {value}, outside 0 to 100")
    for edge in ("rise", "fall"):
        if thresholds[f"slew_lower_threshold_pct_{edge}"] >= thresholds[f"slew_upper_threshold_pct_{edge}"]:
            raise SwbusError(f"{path}: slew_lower_threshold_pct_{edge} is not below slew_upper_threshold_pct_{edge}")
    derate = number("slew_derate_from_library")
    if not 0 < derate <= 1:
        raise SwbusError(f"{path}: attribute slew_derate_from_library is {derate}, outside (0, 1]")

    waveform = None
    groups = library.get_groups("normalized_driver_waveform")
    if groups:
        group = groups[0]
        try:
            slews = group.get_array("index_1").ravel()
            levels = group.get_array("index_2").ravel()
            times = group.get_array("values")
        except Exception:
            raise SwbusError(f"{path}: normalized_driver_waveform is garbled") from None
        if times.shape != (len(slews), len(levels)) or levels[0] != 0 or levels[-1] != 1:
            raise SwbusError(f"{path}: normalized_driver_waveform is garbled (shape {times.shape})")
        waveform = (slews, levels, times)

    conditions_name = _text(need("default_operating_conditions"))
    conditions = {}
    for group in library.get_groups("operating_conditions"):
        if _text(group.args[0]) == conditions_name:
            conditions = {key: float(group[key]) for key in ("process", "voltage", "temperature")}
    if not conditions:
        raise SwbusError(f"{path}: operating_conditions {conditions_name} is missing from the library header")

    override = None
    if OVERRIDE in names:
        override = number(OVERRIDE)
        if not 0 < override < 100:
            raise SwbusError(f"{path}: attribute {OVERRIDE} is {override}, outside 0 to 100")

    return Header(
        source=path,
        unit_text=unit_text,
        scale=scale,
        thresholds=thresholds,
        slew_derate=derate,
        waveform=waveform,
        nom_voltage=number("nom_voltage"),
        nom_temperature=number("nom_temperature"),
        operating_conditions=conditions_name,
        conditions=conditions,
        default_max_transition=number("default_max_transition"),
        voltage_map={_text(k): float(v) for k, v in library.get_attributes("voltage_map")},
        disable_current_pct=override,
    )


def disable_current_pct(header, kit):
    """The share of the output-stage current at which a disabled output counts as off."""
    return header.disable_current_pct if header.disable_current_pct is not None else kit.disable_current_pct


def check_corner(header, corner):
    if abs(header.nom_voltage - corner.vdd) > 1e-6 or abs(header.nom_temperature - corner.temp) > 1e-6:
        raise SwbusError(
            f"{header.source}: nom_voltage {header.nom_voltage} and nom_temperature {header.nom_temperature} "
            f"differ from corner {corner.name} ({corner.vdd} V, {corner.temp} C)")
