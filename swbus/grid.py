import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import SwbusError
from .table import bilinear, linear

from .kit import ROOT
START_POINTS = 7
MAX_POINTS = 16
MAX_TRANSIENTS = 2000
REFINE_SHARE = 0.5
INNER = 1.0 / 3.0


@dataclass(frozen=True)
class Bound:
    pct: float
    seconds: float

    def of(self, value):
        return max(abs(value) * self.pct / 100.0, self.seconds)


def arc_bound(kit_name):
    path = ROOT / "signoff" / f"{kit_name}.limits.toml"
    if not path.is_file():
        raise SwbusError(f"limits file {path} does not exist")
    limits = tomllib.loads(path.read_text()).get("limits", {})
    try:
        return Bound(float(limits["arc_error_pct"]), float(limits["arc_error_ps"]) * 1e-12)
    except KeyError as error:
        raise SwbusError(f"{path} lacks limits.{error.args[0]}") from None


def round6(value):
    return float(f"{value:.6g}")


def log_axis(low, high, count=START_POINTS):
    if not 0 < low < high:
        raise SwbusError(f"axis {low:g} to {high:g} cannot be spaced on a logarithmic scale")
    step = math.log(high / low) / (count - 1)
    return [round6(low * math.exp(step * k)) for k in range(count)]


def midpoint(a, b):
    return round6((a + b) / 2.0)


def key(x, y):
    return (round6(x), round6(y))


def grid_points(slews, loads):
    if loads is None:
        return [(slew, 0.0) for slew in slews]
    return [(slew, load) for slew in slews for load in loads]


def validation_points(slews, loads):
    """Points between grid points at which interpolation is checked, away from every cell centre.

    Edge midpoints lie halfway along one axis on a grid line of the other, so an error along one
    axis cannot hide behind an opposite one along the other; the inner point of each cell sits a
    third of the way in. A table with one index is checked a third and two thirds into each
    interval, so that its midpoints stay unseen for the disable bench.
    """
    if loads is None:
        return [("slew", i, k, round6(slews[i] + share * (slews[i + 1] - slews[i])), 0.0)
                for i in range(len(slews) - 1) for k, share in enumerate((INNER, 1.0 - INNER))]
    points = []
    for i in range(len(slews) - 1):
        for j, load in enumerate(loads):
            points.append(("slew", i, j, midpoint(slews[i], slews[i + 1]), load))
    for i, slew in enumerate(slews):
        for j in range(len(loads) - 1):
            points.append(("load", i, j, slew, midpoint(loads[j], loads[j + 1])))
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            points.append(("inner", i, j, round6(slews[i] + INNER * (slews[i + 1] - slews[i])),
                           round6(loads[j] + INNER * (loads[j + 1] - loads[j]))))
    return points


def miss_ratio(slews, loads, simulated, x, y, bound):
    """Worst ratio of interpolation error to the bound over the quantities simulated at (x, y)."""
    worst = 0.0
    for quantity, truth in simulated[key(x, y)].items():
        if loads is None:
            guess = linear(slews, [simulated[key(s, 0.0)][quantity] for s in slews], x)
        else:
            values = [[simulated[key(s, l)][quantity] for l in loads] for s in slews]
            guess = bilinear(slews, loads, values, x, y)
        worst = max(worst, abs(guess - truth) / bound.of(truth))
    return worst


def choose_splits(checks):
    """Axis intervals to split, from the miss ratios of the validation points.

    `checks` maps (kind, i, j) to a ratio. An edge midpoint that misses splits its own interval.
    An inner point that misses while none of its four edges do splits the axis whose edge
    midpoints around that cell miss by more.
    """
    slew_splits, load_splits = {}, {}

    def note(splits, index, ratio):
        splits[index] = max(splits.get(index, 0.0), ratio)

    for (kind, i, j), ratio in checks.items():
        if ratio <= REFINE_SHARE:
            continue
        if kind == "slew":
            note(slew_splits, i, ratio)
        elif kind == "load":
            note(load_splits, j, ratio)
    for (kind, i, j), ratio in checks.items():
        if kind != "inner" or ratio <= REFINE_SHARE or i in slew_splits or j in load_splits:
            continue
        along_slew = max(checks.get(("slew", i, j), 0.0), checks.get(("slew", i, j + 1), 0.0))
        along_load = max(checks.get(("load", i, j), 0.0), checks.get(("load", i + 1, j), 0.0))
        if along_slew >= along_load:
            note(slew_splits, i, ratio)
        else:
            note(load_splits, j, ratio)
    return slew_splits, load_splits


def split_axis(axis, splits, limit=MAX_POINTS):
    """The axis with the midpoints of the worst-missing intervals added, up to `limit` points."""
    room = max(0, limit - len(axis))
    chosen = sorted(splits, key=lambda index: (-splits[index], index))[:room]
    return sorted(set(axis) | {midpoint(axis[i], axis[i + 1]) for i in chosen})
