import hashlib
import json
import os
import re
from pathlib import Path

from . import SwbusError
from .kit import ROOT, place

# `write` simulates every cell of a bench and writes its committed record; `check`, the default,
# simulates the sample cells alone and reads every other cell from its record
MODES = ("check", "write")
DECKS = ROOT / "decks"


def mode():
    chosen = os.environ.get("SWBUS_BENCH_RECORDS", "check")
    if chosen not in MODES:
        raise SwbusError(f"SWBUS_BENCH_RECORDS is {chosen!r}, not one of {', '.join(MODES)}")
    return chosen


def subcircuit_text(text, cell):
    """A cell's .subckt of a netlist as it stands, from its .subckt line to its .ends, or None."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b", text, re.M | re.S | re.I)
    return match.group(0) if match else None


def subcircuit(text, cell):
    """A cell's .subckt of a netlist with its whitespace folded, or None."""
    found = subcircuit_text(text, cell)
    return None if found is None else " ".join(found.split())


def normalised(text):
    """Text with the project root and PDK_ROOT replaced, so that another clone hashes alike."""
    pdk = os.environ.get("PDK_ROOT", "").rstrip("/")
    text = text.replace(str(ROOT), "<ROOT>")
    return text.replace(pdk, "<PDK_ROOT>") if pdk else text


def sha(text):
    return hashlib.sha256(text.encode()).hexdigest()


def deck_text(settings, deck):
    """A rendered deck with the sign-off's header and netlist paths, which differ from run to run,
    replaced; their contents enter the inputs on their own."""
    text = deck.replace(settings["SIGNOFF_HEADER"], "<SIGNOFF_HEADER>")
    return normalised(text.replace(settings["SIGNOFF_NETLIST"], "<SIGNOFF_NETLIST>"))


def edge_settings(header):
    """The written library's thresholds and input edge, which shape a bench's input ramps."""
    waveform = None if header.waveform is None else [[float(v) for v in part.ravel()] for part in header.waveform]
    return {"thresholds": header.thresholds, "slew_derate": header.slew_derate, "waveform": waveform}


def inputs(settings, cell, deck, **values):
    """What a bench's runs of one cell follow from: the sign-off's model header, the cell's subcircuit in
    the sign-off's netlist, the deck template and the bench's own values (rendered decks, or points,
    seeds and edge settings where a search renders its decks as it goes)."""
    netlist = Path(settings["SIGNOFF_NETLIST"]).read_text()
    found = subcircuit(netlist, cell)
    if found is None:
        raise SwbusError(f"the sign-off's netlist {settings['SIGNOFF_NETLIST']} has no subcircuit {cell}")
    parts = {"header": sha(normalised(Path(settings["SIGNOFF_HEADER"]).read_text())), "cell": sha(found),
             "deck": sha((DECKS / deck).read_text()), "values": values}
    return sha(json.dumps(parts, sort_keys=True))


def record_path(target, bench, cell):
    return place("benches") / target.kit.name / target.view / target.corner / bench / f"{cell}.json"


def read(target, bench, cell, digest):
    """The recorded results of a cell's bench runs; a missing, garbled or stale record fails."""
    path = record_path(target, bench, cell)
    rerun = f"SWBUS_BENCH_RECORDS=write signoff sim signoff/CONFIG.toml {bench}"
    if not path.is_file():
        raise SwbusError(f"{cell} has no {bench} bench record {path}; write it with {rerun}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SwbusError(f"{path} is garbled ({error})") from None
    if not isinstance(record, dict) or not isinstance(record.get("results"), list) or "inputs" not in record:
        raise SwbusError(f"{path} lacks its inputs or results")
    if record.get("cell") != cell or record.get("bench") != bench:
        raise SwbusError(f"{path} is the record of {record.get('bench')} {record.get('cell')}, not {bench} {cell}")
    if record["inputs"] != digest:
        raise SwbusError(f"{path} was written for other inputs than the bench's now (header, netlist, deck or "
                         f"tables changed); write it again with {rerun}")
    return record["results"]


def write(target, bench, cell, digest, results, folder):
    """The record of a cell's fresh runs, under the bench's run folder and, when writing, committed."""
    text = json.dumps({"bench": bench, "cell": cell, "kit": target.kit.name, "view": target.view,
                       "corner": target.corner, "inputs": digest, "results": results},
                      indent=1, sort_keys=True) + "\n"
    fresh = Path(folder) / "records" / f"{cell}.json"
    fresh.parent.mkdir(parents=True, exist_ok=True)
    fresh.write_text(text)
    if mode() == "write":
        path = record_path(target, bench, cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
