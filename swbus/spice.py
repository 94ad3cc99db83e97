import hashlib
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import SwbusError

DECKS = Path(__file__).resolve().parent.parent / "decks"
PLACEHOLDER = re.compile(r"<<(\w+)>>")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
MEASURE_FAILED = re.compile(r"^\s*(?:Error: measure\s+(\w+)\s|meas\w*\s+\w+\s+(\w+)\s.*failed!)")
FAILURE = re.compile(r"^\s*error|failed!|doanalyses|can't find|cannot find|unknown (?:model|subckt)|no such", re.I)
ABORT = re.compile(r"timestep too small|simulation\(s\) aborted", re.I)
END = re.compile(r"^swbus_end\s+(\S+)\s+(\S+)\s*$")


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


def crossing(points, share):
    """First time a piecewise-linear edge of (time, share of swing) pairs passes `share`; an edge
    that never reaches it fails."""
    times = [t for t, _ in points]
    levels = [v for _, v in points]
    if not min(levels) <= share <= max(levels):
        raise SwbusError(f"the edge never reaches {share:g} of the swing")
    if levels[-1] < levels[0]:
        levels = [1.0 - v for v in levels]
        share = 1.0 - share
    return float(np.interp(share, levels, times))


@dataclass
class Run:
    folder: Path
    deck: str
    points: int
    measures: tuple
    osdi: tuple = ()
    may_fail: tuple = ()


@dataclass
class Result:
    values: list
    cpu: float
    failed: dict = field(default_factory=dict)


def spiceinit(osdi):
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi '{path}'" for path in osdi]
    return "\n".join(lines) + "\n"


def excused(line, may_fail):
    """A failed measure that the run expects, such as a crossing that a constraint search may not reach."""
    match = MEASURE_FAILED.match(line)
    return match is not None and (match.group(1) or match.group(2)) in may_fail


def parse_log(text, points, measures, where, may_fail=(), partial=False):
    """Measured values for each point of a run; a failed or short run raises RunFailed.

    A measure named in `may_fail` may fail and is then None; every other failure fails the run.
    With `partial` a failed point is None among the values and its reason is returned beside
    them, so that it can be run again on its own; the run as a whole must still be whole.
    """
    results, failed, current, aborted, end, problem = [], {}, {}, None, None, None
    for line in text.splitlines():
        if FAILURE.search(line) and not ABORT.search(line) and not excused(line, may_fail):
            if not partial:
                raise RunFailed(f"{where}: ngspice reports '{line.strip()}'")
            problem = problem or f"ngspice reports '{line.strip()}'"
        if ABORT.search(line):
            aborted = aborted or line.strip()
        ending = END.match(line)
        if ending:
            try:
                end = (float(ending.group(1)), float(ending.group(2)))
            except ValueError:
                raise RunFailed(f"{where}: end line {line.strip()!r} is garbled") from None
        marker = re.match(r"^swbus_point (\d+)\s*$", line)
        if marker:
            if int(marker.group(1)) != len(results):
                raise RunFailed(f"{where}: point {marker.group(1)} out of order")
            # ngspice can give up on a sliver of a step after the stop time; the point is whole
            # only if its last time point reached the stop
            if aborted and (end is None or end[0] < end[1] * (1.0 - 1e-9)):
                problem = problem or f"point {len(results)} stopped short of its end ({aborted})"
            missing = [name for name in measures if name not in current and name not in may_fail]
            if missing:
                problem = problem or f"point {len(results)} has no value for {', '.join(missing)}"
            if problem and not partial:
                raise RunFailed(f"{where}: {problem}")
            if problem:
                failed[len(results)] = problem
                results.append(None)
            else:
                results.append({name: current.get(name) for name in measures})
            current, aborted, end, problem = {}, None, None, None
            continue
        value = VALUE.match(line)
        if value and value.group(1) in measures:
            current[value.group(1)] = float(value.group(2))
    if problem or aborted:
        raise RunFailed(f"{where}: after its last point, {problem or aborted}")
    if len(results) != points:
        raise RunFailed(f"{where}: the run stopped after {len(results)} of {points} points")
    return (results, failed) if partial else results


def execute(run, partial=False):
    folder = Path(run.folder)
    log = folder / "ngspice.log"
    done = folder / "done"
    digest = hashlib.sha256(run.deck.encode()).hexdigest()
    if done.is_file() and done.read_text().strip() == digest and log.is_file():
        cpu = float((folder / "cpu").read_text()) if (folder / "cpu").is_file() else 0.0
        return outcome(log.read_text(), run, folder, cpu, partial)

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
    result = outcome(text, run, folder, cpu, partial)
    done.write_text(digest + "\n")
    return result


def outcome(text, run, folder, cpu, partial):
    if partial:
        values, failed = parse_log(text, run.points, run.measures, folder, run.may_fail, partial=True)
        return Result(values, cpu, failed)
    return Result(parse_log(text, run.points, run.measures, folder, run.may_fail), cpu)
