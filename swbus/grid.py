import math
import tomllib
from dataclasses import dataclass

from . import SwbusError
from .table import bilinear, linear

from .kit import ROOT

START_POINTS = 7
MAX_POINTS = 16
# a table with an axis that a bus case extends past the kit's own end may take this many points
# more an axis, and this many transients a cell
EXTENDED_POINTS = 4
EXTENDED_TRANSIENTS = 3000
MAX_TRANSIENTS = 2000
MAX_ONE_INDEX_TRANSIENTS = 400
REFINE_SHARE = 0.5
INNER = 1.0 / 3.0

# one-index tables are scanned at ninths of every interval here and at quarters in the disable bench
SCAN_POINTS = 8
JUMP_WIDTH = 0.01e-12
JUMP_MARGIN = 0.5e-12
JUMP_SHARE = 0.25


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


def point_limit(end, kit_end):
    """Points an axis may hold: MAX_POINTS over the kit's own range, EXTENDED_POINTS more past its end."""
    if not (end > 0 and kit_end > 0):
        raise SwbusError(f"axis ends {end:g} and {kit_end:g} are not positive")
    return MAX_POINTS + EXTENDED_POINTS if end > kit_end * (1 + 1e-6) else MAX_POINTS


def log_axis(low, high, count=START_POINTS):
    if not 0 < low < high:
        raise SwbusError(f"axis {low:g} to {high:g} cannot be spaced on a logarithmic scale")
    step = math.log(high / low) / (count - 1)
    return [round6(low * math.exp(step * k)) for k in range(count)]


def scan(low, high, count):
    """`count` points spaced evenly inside (low, high)."""
    return [round6(low + k * (high - low) / (count + 1)) for k in range(1, count + 1)]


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
    third of the way in. A table with one index is scanned at ninths of every interval, so that a
    jump narrower than an interval is seen and the quarters stay unseen for the disable bench.
    """
    if loads is None:
        return [("slew", i, k, x, 0.0) for i in range(len(slews) - 1)
                for k, x in enumerate(scan(slews[i], slews[i + 1], SCAN_POINTS))]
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


def change_ratio(left, right, bound):
    """Largest change between two samples of a table over the bound, across the quantities of both."""
    if set(left) != set(right):
        raise SwbusError(f"samples hold different quantities: {sorted(left)} and {sorted(right)}")
    return max(abs(right[q] - left[q]) / bound.of(max(abs(right[q]), abs(left[q]))) for q in left)


def jump_candidates(slews, simulated, checks, bound, held=()):
    """The neighbouring samples with the largest change, in every interval of a one-index table whose scan misses.

    `checks` maps ("slew", interval, k) to a miss ratio; `held` lists intervals (as their two
    index values) that already hold a jump and are not searched again.
    """
    missing = {}
    for (kind, i, _), ratio in checks.items():
        if kind != "slew":
            raise SwbusError(f"a one-index table has no {kind} check")
        if ratio > REFINE_SHARE and (slews[i], slews[i + 1]) not in held:
            missing[i] = max(missing.get(i, 0.0), ratio)
    pairs = {}
    for i in sorted(missing):
        samples = [slews[i]] + scan(slews[i], slews[i + 1], SCAN_POINTS) + [slews[i + 1]]
        steps = [(change_ratio(simulated[key(a, 0.0)], simulated[key(b, 0.0)], bound), a, b)
                 for a, b in zip(samples, samples[1:])]
        _, low, high = max(steps, key=lambda step: step[0])
        pairs[i] = (low, high)
    return pairs


def locate_jumps(pairs, evaluate, bound, width=JUMP_WIDTH, limit=40):
    """Bisect each pair of samples towards the place where the table changes most.

    `pairs` maps a name to ((low, values), (high, values)); `evaluate` takes {name: index value}
    and returns {name: values}, a dict of quantities each. A pair whose change falls to
    JUMP_SHARE of the bound or below is smooth and maps to None. One narrower than `width` whose
    change still exceeds that share holds a jump and maps to its bracket, a pair like the ones
    given. Every step evaluates the midpoints of all open pairs at once.
    """
    found, open_pairs = {}, dict(pairs)
    for _ in range(limit):
        for name, ((low, low_values), (high, high_values)) in list(open_pairs.items()):
            if change_ratio(low_values, high_values, bound) <= JUMP_SHARE:
                found[name] = None
                del open_pairs[name]
            elif high - low <= width:
                found[name] = open_pairs.pop(name)
        if not open_pairs:
            return found
        middles = {name: (low + high) / 2.0 for name, ((low, _), (high, _)) in open_pairs.items()}
        values = evaluate(middles)
        if set(values) != set(middles):
            raise SwbusError(f"bisection asked for {sorted(middles)} and got {sorted(values)}")
        for name, middle in middles.items():
            (low, low_values), (high, high_values) = open_pairs[name]
            left = change_ratio(low_values, values[name], bound)
            right = change_ratio(values[name], high_values, bound)
            open_pairs[name] = (((low, low_values), (middle, values[name])) if left >= right
                                else ((middle, values[name]), (high, high_values)))
    raise SwbusError(f"no jump was settled after {limit} bisection steps: {sorted(open_pairs)}")


def hold_jump(axis, low, high, margin=JUMP_MARGIN, limit=MAX_POINTS):
    """The axis with a point `margin` before and after the jump in (low, high), so the jump sits mid-interval.

    A point that would fall within half a margin of an existing one is left out, and so are both
    when the axis has no room for them; the interval then holds the jump off centre, which the
    next scan shows.
    """
    centre = (low + high) / 2.0
    points = [round6(centre - margin), round6(centre + margin)]
    points = [p for p in points if axis[0] < p < axis[-1] and all(abs(p - x) >= margin / 2.0 for x in axis)]
    if len(axis) + len(points) > limit:
        return list(axis)
    return sorted(set(axis) | set(points))
