import itertools
import math
from dataclasses import dataclass, field

import numpy as np

from . import SwbusError
from .grid import INNER, MAX_POINTS, round6, split_axis
from .spice import Run, crossing, pwl, render, spice_number
from .table import bilinear, linear

PRECISION = 1e-12
# a value whose error is measured, against the arc bound's 2 ps floor, is searched this finely
MEASURE_PRECISION = 0.25e-12
GUARD = 0.2e-12
CORNER_WIDTH = 100e-12
SEED_WIDTH = 4e-12
KNOWN_WIDTH = 1e-12
# a seed from a parabola through settled neighbours lay within 1 ps of its value at the median and
# within 3 ps at most (sg13g2_dlhq_1, the grown points of a refinement)
NEAR_WIDTH = 1e-12
SECTIONS = 4
WIDE = 16e-12
MAX_STEPS = 40
DEGRADE = 0.10
SETTLE_SHARE = 0.10
EARLIEST = 300e-12
SETTLE_TIME = 2e-9
MAX_STEP = 1.9e-12
# a point that ngspice gives up on is run again alone with this largest step
RETRY_STEP = 1.7e-12
REFERENCE_SEPARATION = 2e-9
# a point's values do not depend on the other points of its ngspice run, so the rows of a step are
# split among the workers, with at least this many rows a run to pay for loading the models
MIN_ROWS = 48
START_POINTS = 7
SPACING_POWER = 0.25
MAX_TRANSIENTS = 3000
POINT_COST = 7
# a point that misses is searched to the full precision at the end, from a seed that may lie well off
RESERVE_COST = 12
# constraint tables are checked at three quarters of the bound, not half as the delay tables are,
# because their own limit of transients cannot pay for half everywhere. The constraints bench
# holds them to the full bound at points that no search saw.
CHECK_SHARE = 0.75
# an interval shorter than this share of its first slew is not split again, so a kink is not
# followed without end
SHORTEST_SPLIT = 0.1


@dataclass(frozen=True)
class Constraint:
    """One constraint table of a latch.

    For setup and hold `edge` is the data edge (rise_constraint or fall_constraint). A pulse width
    of the gate is a high pulse, and it must store either level. A latch with an active-low clear
    pin (`clear`, sky130_fd_sc_hdll__dlrtp_1's RESET_B) has three more, each run with D held high:
    recovery and removal of the clear pin's rising edge against the gate's falling edge, found by
    the criteria of setup and hold with Q moving to (or kept from) 1, and a low pulse of the clear
    pin after the latch stored 1 with the gate pulse, which must leave Q at 0.
    """
    kind: str
    pin: str
    related: str
    output: str
    edge: str
    clear: str | None = None

    @property
    def name(self):
        return f"{self.pin}-{self.related}.{self.kind}.{self.edge}"

    @property
    def two_index(self):
        return self.kind != "min_pulse_width"

    @property
    def moves_clear(self):
        """A constraint whose runs move the clear pin rather than D."""
        return self.clear is not None and self.pin == self.clear

    @property
    def like_setup(self):
        return self.kind in ("setup_falling", "recovery_falling")

    @property
    def like_hold(self):
        return self.kind in ("hold_falling", "removal_falling")

    @property
    def levels(self):
        """Levels that a run of this constraint stores; every one must pass."""
        if self.kind == "min_pulse_width":
            return (0,) if self.moves_clear else (1, 0)
        if self.moves_clear:
            return (1,)
        return (1 if self.edge == "rise" else 0,)


# recovery and removal have a transient limit of their own beside that of setup, hold and the pulse
# widths (design review DR-34)
RECOVERY_KINDS = ("recovery_falling", "removal_falling")
MAX_RECOVERY_TRANSIENTS = 1500


def latch_constraints(enable, data, output, clear=None):
    """Setup, hold and gate pulse width of a latch; with a clear pin (pin, active level), its recovery,
    removal and pulse width as well. Only an active-low clear is handled."""
    found = [Constraint(kind, data, enable, output, edge)
             for kind in ("setup_falling", "hold_falling") for edge in ("rise", "fall")]
    found.append(Constraint("min_pulse_width", enable, enable, output, "rise"))
    if clear is not None:
        pin, active = clear
        if active != 0:
            raise SwbusError(f"an active-high clear pin {pin} is not handled")
        found += [Constraint(kind, pin, enable, output, "rise", pin) for kind in RECOVERY_KINDS]
        found.append(Constraint("min_pulse_width", pin, pin, output, "fall", pin))
    return found


def limit_groups(constraints):
    """The constraints of a latch by transient limit: setup, hold and pulse widths within
    MAX_TRANSIENTS, recovery and removal within MAX_RECOVERY_TRANSIENTS."""
    groups = [([c for c in constraints if c.kind not in RECOVERY_KINDS], MAX_TRANSIENTS),
              ([c for c in constraints if c.kind in RECOVERY_KINDS], MAX_RECOVERY_TRANSIENTS)]
    return [(group, limit) for group, limit in groups if group]


def pulse(rise, fall):
    """A pulse made of a rising and a falling edge, clipped where the edges overlap (the lower of both).

    Points that lie on a straight line between their neighbours are dropped, because ngspice
    gave up on a time step at such a breakpoint of a clipped sg13g2 pulse.
    """
    rise_t, rise_v = zip(*rise)
    fall_t, fall_v = zip(*fall)

    def gap(t):
        return np.interp(t, rise_t, rise_v) - np.interp(t, fall_t, fall_v)

    times = sorted({t for t, _ in rise} | {t for t, _ in fall})
    for a, b in zip(list(times), times[1:]):
        if gap(a) * gap(b) < 0:
            times.append(a + (b - a) * gap(a) / (gap(a) - gap(b)))
    points = [(t, float(min(np.interp(t, rise_t, rise_v), np.interp(t, fall_t, fall_v)))) for t in sorted(times)]
    kept = points[:1]
    for (t0, v0), (t1, v1), (t2, v2) in zip(points, points[1:], points[2:]):
        if abs((v1 - v0) * (t2 - t0) - (v2 - v0) * (t1 - t0)) > 1e-9 * abs(t2 - t0):
            kept.append((t1, v1))
    return kept + points[-1:]


@dataclass
class Search:
    """Search for the separation at which a latch point starts to pass.

    Larger separations pass (data earlier for setup, later for hold, a wider pulse). `low` is a
    separation that failed and `high` one that passed, each with its margin. A wide bracket is cut
    into SECTIONS parts a step, because a step costs a model load and a transient costs little; a
    narrow one is halved. Once the bracket is PRECISION wide, the value is where a straight line
    through the two margins crosses zero, plus GUARD, and never beyond `high`; where a margin is
    not finite (a pulse width, or a setup whose Q did not take the data) the value is `high`.
    A confirming search asks the seed and the seed less `precision` first, and keeps the seed
    unchanged when that bracket holds, so a value written before is written again as it was.
    """
    seed: float
    width: float
    precision: float = PRECISION
    confirm: bool = False
    low: float | None = None
    high: float | None = None
    low_margin: float = math.inf
    high_margin: float = -math.inf
    steps: int = 0
    tried: list = field(default_factory=list)

    @property
    def confirmed(self):
        """A confirming search whose first bracket held: the seed passed and the seed less the precision
        failed. Rounding can leave that bracket a few parts in 1e16 wider than the precision."""
        return self.confirm and self.high == self.seed and self.low == self.seed - self.precision

    @property
    def done(self):
        return self.confirmed or (self.low is not None and self.high is not None
                                  and self.high - self.low <= self.precision)

    @property
    def value(self):
        if not self.done:
            raise SwbusError("the search has not settled")
        if self.confirmed:
            return self.seed
        if math.isfinite(self.low_margin) and math.isfinite(self.high_margin) and self.low_margin > self.high_margin:
            crossing = self.low + (self.high - self.low) * self.low_margin / (self.low_margin - self.high_margin)
            return min(self.high, crossing + GUARD)
        return self.high

    def asks(self):
        if self.done:
            return []
        if self.steps >= MAX_STEPS:
            raise SwbusError(f"no constraint was settled after {MAX_STEPS} steps (tried {self.tried})")
        if self.low is None and self.high is None:
            if self.confirm:
                return [self.seed - self.precision, self.seed]
            return [self.seed - self.width, self.seed + self.width]
        if self.high is None:
            self.width *= 2.0
            return [self.low + self.width]
        if self.low is None:
            self.width *= 2.0
            return [self.high - self.width]
        parts = SECTIONS if self.high - self.low > WIDE else 2
        share = (self.high - self.low) / parts
        return [self.low + k * share for k in range(1, parts)]

    def tell(self, separation, margin_found):
        self.tried.append((separation, margin_found))
        if margin_found <= 0.0:
            if self.low is not None and separation <= self.low:
                raise SwbusError(f"a separation of {separation:.4g} s passes below one of {self.low:.4g} s "
                                 f"that failed; the outcome does not grow with separation")
            if self.high is None or separation < self.high:
                self.high, self.high_margin = separation, margin_found
        else:
            if self.high is not None and separation >= self.high:
                raise SwbusError(f"a separation of {separation:.4g} s fails above one of {self.high:.4g} s "
                                 f"that passed; the outcome does not grow with separation")
            if self.low is None or separation > self.low:
                self.low, self.low_margin = separation, margin_found


def run_searches(searches, evaluate):
    """Step every open search at once until each has settled.

    `evaluate` takes {name: [separations]} and returns {name: [margin]} in the same order.
    """
    while True:
        asked = {name: search.asks() for name, search in searches.items()}
        asked = {name: separations for name, separations in asked.items() if separations}
        if not asked:
            return {name: search.value for name, search in searches.items()}
        answers = evaluate(asked)
        for name, separations in asked.items():
            if len(answers.get(name, [])) != len(separations):
                raise SwbusError(f"the search of {name} asked for {len(separations)} runs and got "
                                 f"{len(answers.get(name, []))}")
            search = searches[name]
            search.steps += 1
            # passing separations first, so an inconsistent pair is reported whichever comes first
            for separation, found in sorted(zip(separations, answers[name]), key=lambda pair: pair[1] > 0.0):
                search.tell(separation, found)


def corners(points):
    """The points of a table that lie at its axis ends."""
    axes = [sorted({p[k] for p in points}) for k in range(len(points[0]))]
    return [p for p in points if all(p[k] in (axis[0], axis[-1]) for k, axis in enumerate(axes))]


def margin(constraint, level, value, reference, vdd):
    """How far one run is from failing its criterion: zero or below passes; `level` is the level that D moves to.

    Setup: Q ends at that level, no later than 10% past its settled delay; the margin is the delay
    over 1.1 times the settled one, less one. Hold: Q keeps the other level within 10% of its rail
    all through the run; the margin is the deepest excursion over a tenth of the swing, less one.
    Both change smoothly with the separation near the limit. Recovery and removal are measured as
    setup and hold with the clear pin's edge in place of D's (design review DR-14). Pulse width: Q
    ends at that level, which either happens or not, so its margin is -1 or infinite.
    """
    if constraint.like_setup:
        if abs(value["final"] - level * vdd) > SETTLE_SHARE * vdd or value["delay"] is None:
            return math.inf
        return value["delay"] / ((1.0 + DEGRADE) * reference) - 1.0
    if constraint.like_hold:
        excursion = vdd - value["low"] if level == 0 else value["high"]
        return excursion / (SETTLE_SHARE * vdd) - 1.0
    return -1.0 if abs(value["final"] - level * vdd) <= SETTLE_SHARE * vdd else math.inf


def passes(constraint, level, value, reference, vdd):
    return margin(constraint, level, value, reference, vdd) <= 0.0


class Timeline:
    """Data and gate waveforms of one constraint run at one separation."""

    def __init__(self, bench):
        self.bench = bench
        self.threshold = bench.header.threshold

    def edge(self, slew, rising):
        points, _ = self.bench.edge(slew, rising, 0.0)
        shares = [(t, v / self.bench.vdd) for t, v in points[1:]]
        middle = crossing(shares, self.threshold("input_threshold_pct", "rise" if rising else "fall"))
        return shares, middle

    def placed(self, shares, middle, at):
        return [(at - middle + t, v * self.bench.vdd) for t, v in shares]

    def shapes(self, constraint, level, point, separation):
        """(data, gate, before, stop) of one run; times in seconds, levels in volts."""
        vdd = self.bench.vdd
        if constraint.kind == "min_pulse_width" and constraint.moves_clear:
            # the gate stores 1 with D held high and closes; then the clear pin makes a low pulse of
            # `separation` between its crossings, the higher of its falling and rising edge
            (pin_slew,) = point
            fall, fall_middle = self.edge(pin_slew, False)
            rise, rise_middle = self.edge(pin_slew, True)
            start = self.bench.launch_start
            fall_at = start + fall_middle

            def flipped(points):
                return [(t, vdd - v) for t, v in points]

            low = flipped(pulse(flipped(self.placed(fall, fall_middle, fall_at)),
                                flipped(self.placed(rise, rise_middle, fall_at + separation))))
            store_gate, _ = self.bench.stored(1)
            return [(0.0, vdd)] + low, store_gate, start, low[-1][0] + SETTLE_TIME
        if constraint.kind == "min_pulse_width":
            (gate_slew,) = point
            rise, rise_middle = self.edge(gate_slew, True)
            fall, fall_middle = self.edge(gate_slew, False)
            start = self.bench.launch_start
            rise_at = start + rise_middle
            gate = pulse(self.placed(rise, rise_middle, rise_at),
                         self.placed(fall, fall_middle, rise_at + separation))
            store_gate, data = self.bench.stored(1 - level)
            return data, store_gate + gate, start, gate[-1][0] + SETTLE_TIME

        data_slew, gate_slew = point
        rising = level == 1
        data_shares, data_middle = self.edge(data_slew, rising)
        gate_shares, gate_middle = self.edge(gate_slew, False)
        if constraint.like_setup:
            data_at = EARLIEST + max(data_middle, gate_middle - separation)
            gate_at = data_at + separation
        else:
            gate_at = EARLIEST + max(gate_middle, data_middle - separation)
            data_at = gate_at + separation
        data = [(0.0, 0.0 if rising else vdd)] + self.placed(data_shares, data_middle, data_at)
        gate = [(0.0, vdd)] + self.placed(gate_shares, gate_middle, gate_at)
        return data, gate, EARLIEST / 2.0, max(data[-1][0], gate[-1][0]) + SETTLE_TIME


def constraint_run(bench, rows, folder, load, max_step=MAX_STEP):
    """One ngspice run of constraint points of a latch: rows of (constraint, level, point, separation).

    The deck moves two inputs, the data slot and the gate. Rows of a latch's clear pin move that pin
    in the data slot with D held high; the others move D with the clear pin held off. A run holds
    rows of one kind only.
    """
    enable, data_pin, output = bench.latch
    clear = bench.clear
    moving = {constraint.moves_clear for constraint, *_ in rows}
    if len(moving) != 1:
        raise SwbusError("a constraint run mixes rows that move the clear pin with rows that move D")
    levels = {enable: 0, data_pin: 0}
    if clear is not None:
        levels[clear[0]] = 1 - clear[1]
    if moving == {True}:
        data_pin, levels = clear[0], {enable: 0, clear[0]: clear[1], bench.latch[1]: 1}
    values = {
        **bench.common(levels),
        "output": output.lower(),
        "data": data_pin.lower(),
        "enable": enable.lower(),
        "load": spice_number(load),
    }
    timeline = Timeline(bench)
    points = []
    for constraint, level, point, separation in rows:
        data, gate, before, stop = timeline.shapes(constraint, level, point, separation)
        direction = "rise" if data[-1][1] > data[0][1] else "fall"
        points.append({
            "data_pwl": pwl(data), "gate_pwl": pwl(gate), "before": spice_number(before),
            "stop": spice_number(stop), "final_at": spice_number(stop - max_step),
            "max_step": spice_number(max_step), "direction": direction,
            "data_level": spice_number(bench.header.threshold("input_threshold_pct", direction) * bench.vdd),
            "output_level": spice_number(bench.header.threshold("output_threshold_pct", direction) * bench.vdd),
        })
    deck = render("constraint.sp", values, points)
    return Run(folder, deck, len(points), ("before", "final", "low", "high", "delay"), tuple(bench.kit.osdi),
               may_fail=("delay",))


def check_before(constraint, level, value, vdd):
    """Q holds the other level before the run's edges, within 10% of its rail."""
    old = vdd * (1 - level)
    if abs(value["before"] - old) > SETTLE_SHARE * vdd:
        raise SwbusError(f"{constraint.name}: Q is at {value['before']:.3f} V before the run's edges, "
                         f"not within {SETTLE_SHARE:.0%} of {old:g} V")


class Tables:
    """Settles constraint points: the references, the corners of each table, then the rest from them."""

    def __init__(self, bench, constraints, load, folder, execute, workers=1):
        self.bench = bench
        self.limit = None
        self.constraints = constraints
        self.load = load
        self.folder = folder
        self.execute = execute
        self.workers = workers
        self.references = {}
        self.transients = 0
        self.cpu = 0.0
        self.calls = itertools.count()
        self.round = 0
        # transients by (round, stage, table), the refinement's own account of its limit
        self.ledger = {}

    def afford(self, stage, count):
        if self.limit is not None and self.transients + count > self.limit:
            raise SwbusError(f"the {stage} step needs {count} transients after {self.transients}, past the "
                             f"limit of {self.limit}")

    def count(self, stage, rows):
        for constraint, *_ in rows:
            key = (self.round, stage, constraint.name)
            self.ledger[key] = self.ledger.get(key, 0) + 1
        self.transients += len(rows)

    def simulate(self, asked, stage):
        """Run {(constraint, point): [separations]}; values as {name: [[value per level]]}.

        Loading the device models costs seconds a run, so the rows of every constraint share at most
        one run a worker.
        """
        rows = [(constraint, level, point, separation) for (constraint, point), separations in asked.items()
                for separation in separations for level in constraint.levels]
        self.afford(stage, len(rows))
        chunks = []
        for moving in (False, True):
            kind = [row for row in rows if row[0].moves_clear == moving]
            count = max(1, min(self.workers, -(-len(kind) // MIN_ROWS)))
            chunks += [kind[k::count] for k in range(count) if kind[k::count]]
        call = next(self.calls)
        runs = [constraint_run(self.bench, chunk, self.folder / f"{stage}{call}" / f"part{k}", self.load)
                for k, chunk in enumerate(chunks)]
        results = self.execute(runs, partial=True)
        self.count(stage, rows)
        self.cpu += sum(result.cpu for result in results)

        # ngspice can give up on a step at a breakpoint that falls on a whole number of largest
        # steps, so a failed point is run again alone with a slightly other largest step
        alone = [(row, runs[k].folder.parent / f"alone{k}-{index}")
                 for k, (chunk, result) in enumerate(zip(chunks, results)) for index in result.failed
                 for row in [chunk[index]]]
        self.afford(f"{stage} retry", len(alone))
        again = self.execute([constraint_run(self.bench, [row], folder, self.load, RETRY_STEP)
                              for row, folder in alone])
        self.count(f"{stage} retry", [row for row, _ in alone])
        self.cpu += sum(result.cpu for result in again)
        retried = {row: result.values[0] for (row, _), result in zip(alone, again)}

        values = {}
        for chunk, result in zip(chunks, results):
            for row, value in zip(chunk, result.values):
                constraint, level, point, separation = row
                value = retried[row] if value is None else value
                check_before(constraint, level, value, self.bench.vdd)
                values[(constraint, point, separation, level)] = value
        return {(constraint, point): [[values[(constraint, point, s, level)] for level in constraint.levels]
                                      for s in separations]
                for (constraint, point), separations in asked.items()}

    def reference(self, names):
        """The settled data-to-Q delay of every setup point named, with the data far ahead of the gate.

        With the gate falling long after, the delay depends on the data slew alone, so one run a
        data slew serves every point of that slew.
        """
        asked = {}
        for c, p in names:
            if c.like_setup and (c, p[0]) not in self.references:
                asked.setdefault((c, p[0]), ((c, p), [REFERENCE_SEPARATION + 2.0 * p[0]]))
        if not asked:
            return
        found = self.simulate(dict(asked.values()), "reference")
        for key, (name, separations) in asked.items():
            ((value,),) = found[name]
            (level,) = key[0].levels
            if value["delay"] is None or abs(value["final"] - level * self.bench.vdd) > SETTLE_SHARE * self.bench.vdd:
                raise SwbusError(f"{key[0].name} at {name[1]}: Q does not take the data even with it "
                                 f"{separations[0] * 1e9:.2f} ns ahead of the gate")
            self.references[key] = value["delay"]

    def settled(self, name):
        """The settled delay that a setup point's push-out is measured against; None for other kinds."""
        constraint, point = name
        return self.references.get((constraint, point[0])) if constraint.like_setup else None

    def search(self, seeds, width, stage, precision=PRECISION, confirm=False):
        """Settle every (constraint, point) of `seeds` from its seed and half-width, to `precision`.

        With `confirm`, each seed is a value written before: it stands when it passes and the
        separation `precision` shorter fails, and is searched afresh from there otherwise.
        """
        self.reference(seeds)
        searches = {name: Search(seed, width, precision, confirm) for name, seed in seeds.items()}

        def evaluate(asked):
            values = self.simulate(asked, stage)
            return {name: [max(margin(name[0], level, value, self.settled(name), self.bench.vdd)
                               for level, value in zip(name[0].levels, per_level))
                           for per_level in values[name]]
                    for name in asked}

        return run_searches(searches, evaluate)

    def settle(self, points, known=None):
        """Values of every point of every constraint.

        A table whose every point `known` holds is confirmed from those values. The corners of every
        other table are searched first, then its edges from the corners, then its inside from the
        edges, so that each seed lies close.
        """
        self.reference([(c, p) for c in self.constraints for p in points[c]])
        known = known or {}
        seeded = [c for c in self.constraints if all((c, p) in known for p in points[c])]
        fresh = [c for c in self.constraints if c not in seeded]
        found = {}
        if seeded:
            found.update(self.search({(c, p): known[(c, p)] for c in seeded for p in points[c]},
                                     KNOWN_WIDTH, "settle", confirm=True))
        if not fresh:
            return found
        found.update(self.search({(c, p): 0.0 for c in fresh for p in corners(points[c])}, CORNER_WIDTH, "corner"))

        # the middle of each edge from a line through its corners, the rest of the edge from a
        # parabola through those three, which lies within a few picoseconds, so a narrow bracket pays
        for stage, width in (("middle", SEED_WIDTH), ("edge", NEAR_WIDTH), ("inside", NEAR_WIDTH)):
            seeds = {}
            for c in fresh:
                settled = {p: found[(c, p)] for p in points[c] if (c, p) in found}
                for p in points[c]:
                    if (c, p) in found or settle_stage(points[c], p) != stage:
                        continue
                    seeds[(c, p)] = seed_on_edge(settled, p) if stage == "edge" else seed_in_roots(settled, p)
            if seeds:
                found.update(self.search(seeds, width, stage))
        return found


def settle_stage(points, point):
    """The stage of a fresh table's settling that searches a point other than a corner."""
    axes = [sorted({p[k] for p in points}) for k in range(len(point))]
    ends = [k for k, axis in enumerate(axes) if point[k] in (axis[0], axis[-1])]
    if len(ends) == len(point):
        return "corner"
    if len(point) == 1:
        return "middle" if point[0] == axes[0][len(axes[0]) // 2] else "edge"
    if not ends:
        return "inside"
    (fixed,) = ends
    along = axes[1 - fixed]
    return "middle" if point[1 - fixed] == along[len(along) // 2] else "edge"


def seed_on_edge(known, point):
    """A seed on an edge line from a parabola, in the square roots of the slews, through the three
    settled points of that line nearest to it."""
    root = {tuple(np.sqrt(p)): value for p, value in known.items()}
    at = tuple(np.sqrt(point))
    if len(at) == 1:
        line, x = {q[0]: value for q, value in root.items()}, at[0]
    else:
        axes = [sorted({q[k] for q in root}) for k in range(2)]
        fixed = next(k for k in range(2) if at[k] in (axes[k][0], axes[k][-1]))
        line = {q[1 - fixed]: value for q, value in root.items() if q[fixed] == at[fixed]}
        x = at[1 - fixed]
    xs = sorted(sorted(line, key=lambda q: abs(q - x))[:3])
    if len(xs) < 3:
        raise SwbusError(f"an edge seed at {point} needs three settled points on its line, not {len(xs)}")
    return parabola(xs, [line[q] for q in xs], x)


def parabola(xs, ys, x):
    """The parabola through three points, at x."""
    return float(sum(ys[i] * np.prod([(x - xs[j]) / (xs[i] - xs[j]) for j in range(3) if j != i]) for i in range(3)))


def seed_in_roots(known, point):
    """A seed from settled values, interpolated in the square roots of the slews.

    Setup and hold move with about the square root of each slew, so a straight line there
    lies much closer than one in the slews themselves.
    """
    root = {tuple(np.sqrt(p)): value for p, value in known.items()}
    return from_edges(root, tuple(np.sqrt(point)))


def from_edges(known, point):
    """A seed from settled values: linear along a settled edge line, else a Coons patch of the four edges.

    On one index the seed is linear between the nearest settled points either side.
    """
    if len(point) == 1:
        xs = sorted(x for (x,) in known)
        return float(np.interp(point[0], xs, [known[(x,)] for x in xs]))
    x, y = point
    xs = sorted({p[0] for p in known})
    ys = sorted({p[1] for p in known})
    x0, x1, y0, y1 = xs[0], xs[-1], ys[0], ys[-1]

    def along_x(at_y):
        line = sorted(p[0] for p in known if p[1] == at_y)
        return float(np.interp(x, line, [known[(q, at_y)] for q in line]))

    def along_y(at_x):
        line = sorted(p[1] for p in known if p[0] == at_x)
        return float(np.interp(y, line, [known[(at_x, q)] for q in line]))

    if y in (y0, y1):
        return along_x(y)
    if x in (x0, x1):
        return along_y(x)
    u, v = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    corner = ((1 - u) * (1 - v) * known[(x0, y0)] + u * (1 - v) * known[(x1, y0)]
              + (1 - u) * v * known[(x0, y1)] + u * v * known[(x1, y1)])
    return (1 - v) * along_x(y0) + v * along_x(y1) + (1 - u) * along_y(x0) + u * along_y(x1) - corner


def constraint_axis(low, high, count=START_POINTS):
    """An axis of a constraint table, spaced evenly in the fourth root of the slew.

    Setup and hold move with about the square root of a slew, and the error of a straight line
    between two points grows as their spacing squared over the slew to the 1.5, so points even in
    the fourth root give every interval about the same error.
    """
    if not 0 < low < high:
        raise SwbusError(f"constraint axis {low:g} to {high:g} cannot be spaced")
    first, last = low ** SPACING_POWER, high ** SPACING_POWER
    return tuple(round6((first + k * (last - first) / (count - 1)) ** (1 / SPACING_POWER)) for k in range(count))


def table_points(axes):
    """Points of a constraint table: (data slew, gate slew) pairs, or (gate slew,) for a pulse width."""
    if len(axes) == 1:
        return [(x,) for x in axes[0]]
    return [(x, y) for x in axes[0] for y in axes[1]]


def lookup(axes, values, point):
    if len(axes) == 1:
        return linear(axes[0], [values[(x,)] for x in axes[0]], point[0])
    return bilinear(axes[0], axes[1], [[values[(x, y)] for y in axes[1]] for x in axes[0]], *point)


def validation(axes):
    """Points inside every cell of a table a third of the way in, so no cell centre is searched."""
    if len(axes) == 1:
        xs = axes[0]
        return [(round6(a + share * (b - a)),) for a, b in zip(xs, xs[1:]) for share in (INNER, 1 - INNER)]
    return [(round6(a + INNER * (b - a)), round6(c + INNER * (d - c)))
            for a, b in zip(axes[0], axes[0][1:]) for c, d in zip(axes[1], axes[1][1:])]


def cell_of(axes, point):
    """Interval indices of the table cell that holds a point."""
    return tuple(max(k for k in range(len(axis) - 1) if axis[k] <= value) for axis, value in zip(axes, point))


def axis_errors(axes, values, point):
    """The error that a straight line along each axis alone makes at a point, from a parabola through
    the three grid points nearest its interval, the larger on the two grid lines beside the point.

    Setup and hold are close to a sum of a function of each slew, whose bilinear error is the sum
    of each axis's own, and the two can have opposite signs, so a check point can pass while each
    axis alone is far off and miss once the other axis is split.
    """
    cell = cell_of(axes, point)
    found = []
    for along, axis in enumerate(axes):
        if len(axis) < 3:
            found.append(0.0)
            continue
        index = cell[along]
        first = min(max(index - 1, 0), len(axis) - 3)
        xs = axis[first:first + 3]
        x = point[along]
        across = [None]
        if len(axes) == 2:
            across = axes[1 - along][cell[1 - along]:cell[1 - along] + 2]
        worst = 0.0
        for fixed in across:
            def at(value):
                return (value,) if fixed is None else ((value, fixed) if along == 0 else (fixed, value))
            low, high = axis[index], axis[index + 1]
            line = values[at(low)] + (values[at(high)] - values[at(low)]) * (x - low) / (high - low)
            worst = max(worst, abs(parabola(xs, [values[at(v)] for v in xs], x) - line))
        found.append(worst)
    return found


def bend(xs, ys, index):
    """How far the table leaves a straight line around interval `index` of one axis, in seconds."""
    if len(xs) < 3:
        return 0.0
    middle = min(max(index, 1), len(xs) - 2)
    a, b, c = xs[middle - 1], xs[middle], xs[middle + 1]
    line = ys[middle - 1] + (ys[middle + 1] - ys[middle - 1]) * (b - a) / (c - a)
    return abs(ys[middle] - line)


def split_axes(axes, values, cell, point, tolerance):
    """The axes whose intervals a missed check point splits: each axis whose own error there is
    more than half the tolerance of the check, or else the one along which the table bends more."""
    errors = axis_errors(axes, values, point)
    chosen = [axis for axis, error in enumerate(errors) if error > tolerance / 2.0]
    return chosen or [bent_axis(axes, values, cell)]


def bent_axis(axes, values, cell):
    """The axis along which a table bends more around a cell, which a miss there splits."""
    if len(axes) == 1:
        return 0
    (xs, ys), (i, j) = axes, cell
    along_data = max(bend(xs, [values[(x, y)] for x in xs], i) for y in (ys[j], ys[j + 1]))
    along_gate = max(bend(ys, [values[(x, y)] for y in ys], j) for x in (xs[i], xs[i + 1]))
    return 0 if along_data >= along_gate else 1


def quadratic(axes, values, point):
    """A seed for a new grid point: a parabola through the three nearest points along the axis it splits.

    A point that splits both axes at once lies on no grid line, and takes the bilinear value.
    """
    on_line = [k for k, axis in enumerate(axes) if point[k] in axis]
    if len(axes) == 2 and len(on_line) != 1:
        return lookup(axes, values, point)
    along = 0 if len(axes) == 1 else 1 - on_line[0]
    axis = axes[along]
    if len(axis) < 3:
        return lookup(axes, values, point)
    index = max(k for k in range(len(axis) - 1) if axis[k] <= point[along])
    first = min(max(index - 1, 0), len(axis) - 3)
    xs = axis[first:first + 3]

    def at(x):
        return tuple(x if k == along else point[k] for k in range(len(point)))

    return parabola(xs, [values[at(x)] for x in xs], point[along])


class LatchConstraints:
    """Constraint tables of one latch, with a transient limit of their own."""

    def __init__(self, bench, constraints, load, folder, execute, bound, workers=1, limit=MAX_TRANSIENTS):
        self.constraints = constraints
        self.bound = bound
        self.limit = limit
        self.tables = Tables(bench, constraints, load, folder, execute, workers)
        # check points that still miss, with the reason their cell was not split
        self.unsplit = {}

    def settle(self, axes, known=None):
        points = {c: table_points(axes[c]) for c in self.constraints}
        return self.tables.settle(points, known)

    def refine(self, axes):
        """Settle, check inside every table cell, and split the cells that miss while the limit allows.

        A check runs the two separations CHECK_SHARE of the arc bound either side of the
        interpolated value: if the lower fails and the upper passes, the table is within that share
        there, which is all that refinement needs to know, at two transients a point. A cell that
        misses splits the axes that split_axes names. Check points that still miss at the end are
        searched in full, so their error is measured, and those past the bound are kept in
        `unsplit` with the reason their cell was not split. Returns the axes, the values at every grid point and, for every
        check point, the ratio of error to the bound (CHECK_SHARE where the check passed, which
        is an upper bound).
        """
        # the limit is the grid search's own; settling a committed grid is not held to it
        self.tables.limit = self.limit
        found = self.settle(axes)
        inside = {}
        while True:
            where = {(c, p): cell_of(axes[c], p) for c in self.constraints for p in validation(axes[c])}
            asked = [name for name in where if name not in inside]
            if asked:
                inside.update(self.check({name: self.interpolate(axes, found, name) for name in asked}))
            missing = [name for name in where if not inside[name]]
            if not missing:
                break
            votes, wanted = {}, {}
            for name in missing:
                constraint, point = name
                values = {p: found[(constraint, p)] for p in table_points(axes[constraint])}
                for axis in split_axes(axes[constraint], values, where[name], point,
                                       CHECK_SHARE * self.bound.of(self.interpolate(axes, found, name))):
                    split = (constraint, axis, where[name][axis])
                    votes[split] = votes.get(split, 0) + 1
                    wanted.setdefault(name, split)

            # the intervals that most missing cells point at are split first, as far as the limit allows
            reserve = RESERVE_COST * sum(len(name[0].levels) for name in missing)
            grown, new, refused = dict(axes), [], {}
            for constraint, axis, index in sorted(votes, key=lambda s: (-votes[s], s[0].name, s[1], s[2])):
                table_axes = list(grown[constraint])
                low, high = table_axes[axis][index], table_axes[axis][index + 1]
                if len(table_axes[axis]) >= MAX_POINTS:
                    refused[(constraint, axis, index)] = f"its axis holds {MAX_POINTS} points"
                    continue
                if high - low < SHORTEST_SPLIT * low:
                    refused[(constraint, axis, index)] = "its interval is the shortest split"
                    continue
                table_axes[axis] = split_axis(table_axes[axis], {index: 1.0})
                trial = {**grown, constraint: tuple(table_axes)}
                trial_new = [(c, p) for c in self.constraints for p in table_points(trial[c]) if (c, p) not in found]
                trial_checked = [(c, p) for c in self.constraints for p in validation(trial[c]) if (c, p) not in inside]
                cost = (POINT_COST * sum(len(c.levels) for c, _ in trial_new)
                        + 2 * sum(len(c.levels) for c, _ in trial_checked))
                if self.tables.transients + cost + reserve > self.limit:
                    refused[(constraint, axis, index)] = (f"the limit of {self.limit} transients cannot pay for "
                                                          f"its split ({cost} more after {self.tables.transients})")
                    continue
                grown, new = trial, trial_new
            if not new:
                self.unsplit = {name: refused[wanted[name]] for name in missing}
                break
            seeds = {(c, p): quadratic(axes[c], {q: found[(c, q)] for q in table_points(axes[c])}, p)
                     for c, p in new}
            axes = grown
            self.tables.round += 1
            found.update(self.tables.search(seeds, NEAR_WIDTH, "grown"))

        checks = {name: CHECK_SHARE for name in where if inside[name]}
        missing = [name for name in where if not inside[name]]
        if missing:
            seeds = {name: self.interpolate(axes, found, name) for name in missing}
            for name, value in self.tables.search(seeds, SEED_WIDTH, "missed", MEASURE_PRECISION).items():
                # rounded, so that an error equal to the bound is not a miss by the last bit
                checks[name] = round(abs(seeds[name] - value) / self.bound.of(value), 9)
        self.unsplit = {name: reason for name, reason in self.unsplit.items() if checks[name] > 1.0}
        return axes, found, checks

    def check(self, seeds):
        """Whether each point's value lies within CHECK_SHARE of the arc bound of its seed, from two runs."""
        tolerance = {name: CHECK_SHARE * self.bound.of(seed) for name, seed in seeds.items()}
        asked = {name: [seed - tolerance[name], seed + tolerance[name]] for name, seed in seeds.items()}
        self.tables.reference(seeds)
        values = self.tables.simulate(asked, "check")
        inside = {}
        for name, (low, high) in values.items():
            below = all(passes(name[0], level, value, self.tables.settled(name), self.tables.bench.vdd)
                        for level, value in zip(name[0].levels, low))
            above = all(passes(name[0], level, value, self.tables.settled(name), self.tables.bench.vdd)
                        for level, value in zip(name[0].levels, high))
            inside[name] = above and not below
        return inside

    @staticmethod
    def interpolate(axes, found, name):
        constraint, point = name
        values = {p: found[(constraint, p)] for p in table_points(axes[constraint])}
        return lookup(axes[constraint], values, point)
