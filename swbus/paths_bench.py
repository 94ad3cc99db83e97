import argparse
import re
import sys
from pathlib import Path

from . import SwbusError
from .benchrecord import subcircuit_text
from .bus import CLOCK_TRANSITION, bus_cells, case_folder, ci_cases
from .disable_bench import environment
from .kit import load_kit
from .kitlib import Liberty
from .playback import KINDS, check_record, included_files, local, read_record, sha256
from .sta import time_case
from .target import PLAIN, VIEWS, Target


def header_files(header):
    """Files that the sign-off's model header names, with everything that they include, by resolved path."""
    files = {str(path): path for path in included_files(Path(header).read_text().splitlines())}
    if not files:
        raise SwbusError(f"{header} names no model file")
    return files


def check_provenance(record, header, netlist, cells):
    """The record's playback used models that the sign-off's header names, unchanged, its temperature,
    and the sign-off's subcircuit of every cell."""
    name = record["case"]
    named = header_files(header)
    for model in record["models"]:
        path = str(local(model["path"]).resolve())
        if path not in named and model["wrapper"]:
            # a .lib section wrapper that the sign-off's header resolved into the files it includes,
            # each of which is checked here in its own right
            continue
        if path not in named:
            raise SwbusError(f"{name}: the playback used model file {model['path']}, which the sign-off's header "
                             f"does not name")
        if sha256(named[path]) != model["sha256"]:
            raise SwbusError(f"{name}: model file {model['path']} has changed since the playback")
    header_text = Path(header).read_text()
    temperature = re.search(r"^\.temp\s+(\S+)", header_text, re.M | re.I)
    if temperature is None or float(temperature.group(1)) != float(record["temp"]):
        raise SwbusError(f"{name}: the playback ran at {record['temp']} C and the sign-off's header at "
                         f"{temperature.group(1) if temperature else 'no temperature'}")
    played = [local(entry["path"]).read_text() for entry in record["netlists"]]
    signed = Path(netlist).read_text()
    for cell in cells:
        mine = next((found for found in (circuit_lines(text, cell) for text in played) if found), None)
        theirs = circuit_lines(signed, cell)
        if mine is None or theirs is None or mine != theirs:
            raise SwbusError(f"{name}: cell {cell} of the playback differs from the sign-off's netlist")


def circuit_lines(text, cell):
    """A cell's .subckt as its statements: comments dropped, continuation lines joined, whitespace
    folded and the dot keywords in lower case, or None. The sign-off writes the CDL kit's schematic
    in lower case and without its *.PININFO lines, which the project's conversion keeps."""
    found = subcircuit_text(text, cell)
    if found is None:
        return None
    lines = []
    for raw in found.splitlines():
        line = " ".join(raw.split())
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.split(" ", 1)
        if words[0].startswith("."):
            words[0] = words[0].lower()
        lines.append(" ".join(words))
    return lines


def record_runs(record):
    """The delay and crossing count of each kind and edge of a record, by (kind, edge)."""
    return {(kind, edge): record["runs"][kind][edge] for kind in KINDS for edge in ("rise", "fall")}


def error_pct(sta, spice):
    if spice <= 0:
        raise SwbusError(f"a playback delay of {spice:g} s is not a delay")
    return 100.0 * (sta - spice) / spice


def case_errors(name, timed, found, report=print):
    """OpenSTA's error against the playback for each kind and edge of a case, like edge with like edge.

    `timed` maps a factor ("1", "2") to OpenSTA's paths by edge and `found` maps (kind, edge) to a
    playback; an edge missing from either side fails.
    """
    errors = {}
    for kind, factor in KINDS.items():
        errors[kind] = {}
        for edge in ("rise", "fall"):
            sta = timed.get(f"{factor:g}", {}).get(edge)
            spice = found.get((kind, edge))
            if sta is None or spice is None:
                raise SwbusError(f"{name} {kind} {edge}: no " + ("OpenSTA path" if sta is None else "playback"))
            errors[kind][edge] = error_pct(sta["delay"], spice["delay"])
            report(f"{name} {kind} {edge}: OpenSTA {sta['delay'] * 1e9:.4f} ns, ngspice {spice['delay'] * 1e9:.4f} ns, "
                   f"{errors[kind][edge]:+.2f}%" + (", more than one crossing" if spice["crossings"] > 1 else ""))
    return errors


def figure(*parts):
    return "_".join(re.sub(r"\W", "_", part) for part in parts)


def compare(kit_name, liberty, report=print, view=PLAIN):
    settings = environment()
    kit = load_kit(kit_name)
    target = Target(kit, settings["SIGNOFF_CORNER"], view)
    liberty = Liberty(liberty)
    rows = {}
    for case in ci_cases(kit, view):
        cells = bus_cells(target, case, liberty)
        record = read_record(case, target)
        check_record(record, case, cells, target)
        check_provenance(record, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"],
                         {cells.latch, cells.driver, cells.receiver})
        timed = time_case(case_folder(case, target), liberty, cells, sorted(set(KINDS.values())), CLOCK_TRANSITION)
        for kind, errors in case_errors(case.name, timed, record_runs(record), report).items():
            rows[figure(case.name, kind)] = max(abs(value) for value in errors.values())
    if not rows:
        raise SwbusError(f"kit {kit_name} has no case to compare")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="swbus-paths-bench")
    parser.add_argument("kit")
    parser.add_argument("liberty")
    parser.add_argument("--view", choices=VIEWS, default=PLAIN, help="the netlist view of the library")
    args = parser.parse_args(argv)
    try:
        rows = compare(args.kit, args.liberty, view=args.view)
    except SwbusError as error:
        print(f"paths bench: {error}", file=sys.stderr)
        return 1
    print(f"worst_error_pct = {max(rows.values()):.4f}")
    for name, value in rows.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
