import hashlib
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import SwbusError

DECKS = Path(__file__).resolve().parent.parent / "decks"
PLACEHOLDER = re.compile(r"<<(\w+)>>")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
FAILURE = re.compile(r"^\s*error|failed!|simulation\(s\) aborted|timestep too small|doanalyses|"
                     r"can't find|cannot find|unknown (?:model|subckt)|no such", re.I)


class RunFailed(SwbusError):
    pass


def fill(text, values, where):
    def replace(match):
        key = match.group(1)
        if key not in values:
            raise SwbusError(f"{where}: no value for <<{key}>>")
        return str(values[key])
    return PLACEHOLDER.sub(replace, text)


def render(template, values, points):
    """Fill a deck template, repeating its point block once for each entry of `points`."""
    path = DECKS / template
    text = path.read_text()
    match = re.search(r"^\*> point\n(.*?)^\*< point\n", text, re.M | re.S)
    if not match:
        raise SwbusError(f"{path} has no point block")
    block = "".join(fill(match.group(1), {**values, **point, "index": index}, path)
                    for index, point in enumerate(points))
    return fill(text[: match.start()], values, path) + block + fill(text[match.end():], values, path)


def spice_number(value):
    return f"{value:.9g}"


def pwl(points):
    return " ".join(f"{spice_number(t)} {spice_number(v)}" for t, v in points)


@dataclass
class Run:
    folder: Path
    deck: str
    points: int
    measures: tuple
    osdi: tuple = ()


@dataclass
class Result:
    values: list
    cpu: float


def spiceinit(osdi):
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi '{path}'" for path in osdi]
    return "\n".join(lines) + "\n"


def parse_log(text, points, measures, where):
    """Measured values for each point of a run; a failed or short run raises RunFailed."""
    for line in text.splitlines():
        if FAILURE.search(line):
            raise RunFailed(f"{where}: ngspice reports '{line.strip()}'")
    results, current = [], {}
    for line in text.splitlines():
        marker = re.match(r"^swbus_point (\d+)\s*$", line)
        if marker:
            if int(marker.group(1)) != len(results):
                raise RunFailed(f"{where}: point {marker.group(1)} out of order")
            missing = [name for name in measures if name not in current]
            if missing:
                raise RunFailed(f"{where}: point {len(results)} has no value for {', '.join(missing)}")
            results.append({name: current[name] for name in measures})
            current = {}
            continue
        value = VALUE.match(line)
        if value and value.group(1) in measures:
            current[value.group(1)] = float(value.group(2))
    if len(results) != points:
        raise RunFailed(f"{where}: the run stopped after {len(results)} of {points} points")
    return results


def execute(run):
    folder = Path(run.folder)
    log = folder / "ngspice.log"
    done = folder / "done"
    digest = hashlib.sha256(run.deck.encode()).hexdigest()
    if done.is_file() and done.read_text().strip() == digest and log.is_file():
        cpu = float((folder / "cpu").read_text()) if (folder / "cpu").is_file() else 0.0
        return Result(parse_log(log.read_text(), run.points, run.measures, folder), cpu)

    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(run.deck)
    (folder / ".spiceinit").write_text(spiceinit(run.osdi))
    if shutil.which("ngspice") is None:
        raise SwbusError("ngspice is not on PATH")
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   env={**os.environ, "OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    (folder / "cpu").write_text(f"{cpu:.3f}\n")
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise RunFailed(f"{folder}: ngspice exited with {process.returncode}")
    values = parse_log(text, run.points, run.measures, folder)
    done.write_text(digest + "\n")
    return Result(values, cpu)
