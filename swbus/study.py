"""The correlation study: the real bus, its neighbours held or switching at an offset, against OpenSTA.

Every run is a playback of the case's own files (swbus/playback.py), with all three signal lines in
place and each driven by its own latch. The offset of a run is measured, from the victim's and the
first aggressor's driver inputs crossing half the supply, not taken from the shift of their gate
clocks, because the latch's rise and fall delays differ (design review DR-6).
"""
import json
import math
from dataclasses import dataclass, replace

from . import SwbusError
from .bus import CLOCK_TRANSITION, bus_cells, case_folder
from .kit import place
from .playback import STEP_SHARE, Plan, driver_inverted, plan_run, run_plans, victim_levels
from .sta import AxisError, time_case

OFFSETS_MAKE = 41
OFFSETS_CI = 9
WINDOW_SHARE = 3.0
SWEEPS = ("opposite", "same")
HELD = (0, 1)
GROUNDED = (2.0, 3.0, 4.0)
STA_FACTORS = (0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0)
AGGRESSORS = ("a1", "a2")
REFINE_SHARE = 0.01
REFINE_RUNS = 16
GOLDEN = (3 - math.sqrt(5)) / 2


def aggressor_q(mode, new, inverted):
    """Q of the aggressor latches before and after their launch, in units of the supply.

    `new` is the victim's Q after its launch. Opposite switching moves the aggressors' Q the other
    way, same-direction switching the same way; a held neighbour keeps its bus at `mode` (0 or 1).
    """
    if mode == "opposite":
        return new, 1 - new
    if mode == "same":
        return 1 - new, new
    if mode in HELD:
        q = 1 - mode if inverted else mode
        return q, q
    raise SwbusError(f"no aggressor mode {mode!r}")


def aggressor_levels(mode, new, inverted):
    """The aggressors' bus before and after their launch, in units of the supply; `new` is the victim's Q."""
    return [1 - q if inverted else q for q in aggressor_q(mode, new, inverted)]


def check_count(count):
    if isinstance(count, bool) or not isinstance(count, int) or count < 3 or count % 2 == 0:
        raise SwbusError(f"a sweep needs an odd count of three or more offsets, not {count}")


def offsets(count, window):
    """`count` target offsets evenly over [-window, +window], both ends included."""
    check_count(count)
    if not window > 0:
        raise SwbusError(f"a sweep window of {window:g} s is not a window")
    return [-window + 2.0 * window * k / (count - 1) for k in range(count)]


def sweep_maximum(points):
    """The largest delay of a sweep and its offset; a maximum at either end of the window fails.

    `points` holds (offset, delay) pairs in any order.
    """
    if len(points) < 3:
        raise SwbusError(f"a sweep of {len(points)} points has no inside")
    ordered = sorted(points)
    index = max(range(len(ordered)), key=lambda k: (ordered[k][1], -k))
    if index in (0, len(ordered) - 1):
        end = "first" if index == 0 else "last"
        raise SwbusError(f"the largest delay {ordered[index][1] * 1e9:.4f} ns lies at the {end} offset "
                         f"{ordered[index][0] * 1e9:+.4f} ns of the window, so its maximum was not found")
    return ordered[index]


def effective_factor(points, target):
    """The coupling factor at which delay meets `target`, interpolated along (factor, delay) points.

    Returns (factor, beyond): beyond is True, and factor the largest one given, when the target
    lies above every delay; a target below the delay of the smallest factor fails.
    """
    ordered = sorted(points)
    if len(ordered) < 2:
        raise SwbusError("an effective factor needs two factors or more")
    if target > max(delay for _, delay in ordered):
        return ordered[-1][0], True
    if target < ordered[0][1]:
        raise SwbusError(f"{target * 1e9:.4f} ns lies below the delay at factor {ordered[0][0]:g}")
    for (f0, d0), (f1, d1) in zip(ordered, ordered[1:]):
        if d0 <= target <= d1 and d1 > d0:
            return f0 + (f1 - f0) * (target - d0) / (d1 - d0), False
        if d0 == target:
            return f0, False
    raise SwbusError(f"the delays {[d for _, d in ordered]} do not rise through {target * 1e9:.4f} ns")


def timed_case(case, target):
    """What swbus sta wrote for a case."""
    path = case_folder(case, target) / "sta.json"
    if not path.is_file():
        raise SwbusError(f"case {case.name} has not been timed at {target.name}; run swbus sta first")
    try:
        return json.loads(path.read_text())["factors"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SwbusError(f"{path} is garbled ({error})") from None


def sta_levels(case, cells, target, library, factors=STA_FACTORS):
    """OpenSTA's path delay of each edge at each coupling factor up to the last that the tables hold.

    Returns the delays and, when a factor's slew or load lies beyond a table, the reason for
    which the scan ends there. Factors 1 and 2 must lie inside the tables.
    """
    folder = case_folder(case, target)
    if not (folder / "path.v").is_file():
        raise SwbusError(f"case {case.name} has no bus files in {folder}; run swbus bus first")
    levels = {"rise": {}, "fall": {}}
    for factor in sorted(factors):
        try:
            timed = time_case(case_folder(case, target), library, cells, [factor], CLOCK_TRANSITION)
        except AxisError as error:
            reason = f"{case.name} factor {factor:g}: {error}"
            if factor <= 2.0:
                raise SwbusError(reason) from None
            return levels, reason
        for edge in levels:
            levels[edge][factor] = timed[f"{factor:g}"][edge]["delay"]
    return levels, None


class Refinement:
    """Golden-section search for the largest delay of one sweep, from the grid's largest point and its neighbours.

    Points are (target, offset, delay): the aggressors' planned offset, the measured one and the
    path delay. The search ends when the bracket of targets is `width` wide; a search that needs
    more than `runs` runs fails.
    """

    def __init__(self, grid, width, runs=REFINE_RUNS):
        if not width > 0:
            raise SwbusError(f"a bracket width of {width:g} s is not a width")
        ordered = sorted(grid)
        target, _ = sweep_maximum([(t, d) for t, _, d in ordered])
        index = [t for t, _, _ in ordered].index(target)
        self.grid = ordered[index]
        self.bracket = ordered[index - 1:index + 2]
        self.width = width
        self.runs = runs
        self.taken = []

    @property
    def best(self):
        return self.bracket[1]

    def next_target(self):
        """The next target offset to run, or None once the bracket is narrow enough."""
        (low, _, _), (middle, _, _), (high, _, _) = self.bracket
        if high - low <= self.width:
            return None
        if len(self.taken) >= self.runs:
            raise SwbusError(f"the bracket of the largest delay is still {(high - low) * 1e12:.1f} ps wide after "
                             f"{self.runs} runs, against {self.width * 1e12:.1f} ps")
        if high - middle > middle - low:
            return middle + GOLDEN * (high - middle)
        return middle - GOLDEN * (middle - low)

    def take(self, point):
        """A run at the target that next_target gave."""
        self.taken.append(point)
        low, middle, high = self.bracket
        if point[2] > middle[2]:
            self.bracket = [low, point, middle] if point[0] < middle[0] else [middle, point, high]
        else:
            self.bracket = [point, middle, high] if point[0] < middle[0] else [low, middle, point]


@dataclass
class Search:
    """The refinement of one edge of one case, with what it needs to plan its runs."""

    cells: object
    refinement: Refinement
    plan: Plan
    skew: float
    count: int
    figure: dict
    failure: str | None = None


def grid_points(keys, results, edge, mode):
    return sorted((aim, result["offset"], result["delay"]) for (e, m, aim), result in zip(keys, results)
                  if e == edge and m == mode)


def refine(searches, target, jobs=None):
    """Every search in lockstep, one run of each open search a round, so that the workers stay busy."""
    while True:
        asked = []
        for search in searches:
            if search.failure is not None:
                continue
            try:
                aim = search.refinement.next_target()
            except SwbusError as error:
                search.failure = str(error)
                continue
            if aim is None:
                continue
            step = len(search.refinement.taken)
            base = search.plan
            shift = {line: (old, new, base.launch + aim + search.skew) for line, (old, new, _) in
                     base.aggressors.items()}
            plan = replace(base, kind=f"oppositer{step:02d}of{search.count}", aggressors=shift)
            asked.append((search, aim, (plan, search.cells)))
        if not asked:
            return
        results = run_plans([item for _, _, item in asked], target, jobs)
        for (search, aim, _), result in zip(asked, results):
            search.refinement.take((aim, result["offset"], result["delay"]))


def study_case(case, cells, target, library, count, jobs=None):
    """The grid runs of the study of one case, both victim edges.

    Returns the figures of each edge without their maximum, and the search of each edge's
    opposite sweep that refine() runs.
    """
    folder = case_folder(case, target)
    inverted = driver_inverted(cells, target)
    edges = ("rise", "fall")

    # OpenSTA first, with the checks of swbus sta: a case that it refuses or that lies past the
    # tables must not cost its simulations
    levels, table_end = sta_levels(case, cells, target, library)
    timed = timed_case(case, target)

    # the timed quiet run of each edge: the bus delay that sets the step and the window
    quiet = dict(zip(edges, run_plans(
        [(plan_run(case, "quiet", edge, timed, timed["1"][edge]["bus_delay"] / STEP_SHARE), cells) for edge in edges],
        target, jobs)))
    figures, bases = {}, {}
    asked, keys = [], []
    for edge in edges:
        new, _, _ = victim_levels(edge, cells, target)
        bus = quiet[edge]["bus_delay"]
        step = bus / STEP_SHARE
        base = plan_run(case, "quiet", edge, timed, step)
        window = WINDOW_SHARE * bus
        # the aggressors launch this much later than the victim for their driver inputs to cross together
        skew = {}
        for mode in SWEEPS:
            other = edge if mode == "same" else ("fall" if edge == "rise" else "rise")
            skew[mode] = quiet[edge]["q_delay"] - quiet[other]["q_delay"]
        reach = window + max(abs(s) for s in skew.values())
        launch = base.launch + reach
        stop = launch + reach + (base.stop - base.launch)
        for mode in HELD:
            q = aggressor_q(mode, new, inverted)
            keys.append((edge, f"held{mode}", None))
            asked.append((Plan(case, f"held{mode}", edge, ("v", "a1", "a2"), 1.0, launch, stop, step,
                               {line: (*q, None) for line in AGGRESSORS}, "study", slope=True), cells))
        for mode in SWEEPS:
            q = aggressor_q(mode, new, inverted)
            plan = Plan(case, "", edge, ("v", "a1", "a2"), 1.0, launch, stop, step,
                        {line: (*q, launch) for line in AGGRESSORS}, "study")
            if mode == "opposite":
                bases[edge] = (plan, skew[mode])
            for k, aim in enumerate(offsets(count, window)):
                shift = aim + skew[mode]
                keys.append((edge, mode, aim))
                asked.append((replace(plan, kind=f"{mode}{k:02d}of{count}",
                                      aggressors={line: (*q, launch + shift) for line in AGGRESSORS}), cells))
        for factor in GROUNDED:
            keys.append((edge, f"grounded{factor:g}", None))
            asked.append((Plan(case, f"grounded{factor:g}", edge, ("v",), factor, base.launch, base.stop, step,
                               {}, "study"), cells))
    results = run_plans(asked, target, jobs)
    searches = []
    for edge in edges:
        mine = [(key, result) for key, result in zip(keys, results) if key[0] == edge]
        curves = {mode: sorted((result["offset"], result["delay"]) for (e, m, _), result in mine if m == mode)
                  for mode in SWEEPS}
        grounded = [(float(m[len("grounded"):]), result["delay"]) for (e, m, _), result in mine
                    if m.startswith("grounded")]
        held = {m: result["delay"] for (e, m, _), result in mine if m.startswith("held")}
        crossings = sum(1 for _, result in mine if result["crossings"] > 1)
        # the bus part of every run, driver input to the last receiver input crossing, for the
        # crosstalk model (swbus/model.py), and the bus edge of the victim and of each sweep's aggressors
        bus_curves = {mode: sorted((result["offset"], result["bus_delay"]) for (e, m, _), result in mine
                                   if m == mode) for mode in SWEEPS}
        held_bus = {m: result["bus_delay"] for (e, m, _), result in mine if m.startswith("held")}
        held_slope = {m: result["bus_slope"] for (e, m, _), result in mine if m.startswith("held")}
        new, bus_edge, _ = victim_levels(edge, cells, target)
        aggressor_bus = {mode: aggressor_levels(mode, new, inverted) for mode in SWEEPS}
        figure = {"quiet_delay": quiet[edge]["delay"], "quiet_bus_delay": quiet[edge]["bus_delay"],
                  "held": held, "curves": curves, "sta": {f"{f:g}": d for f, d in levels[edge].items()},
                  "grounded": {f"{f:g}": d for f, d in grounded}, "multiple_crossings": crossings,
                  "bus_edge": bus_edge, "aggressor_bus": aggressor_bus, "held_bus": held_bus,
                  "held_slope": held_slope, "bus_curves": bus_curves}
        if table_end is not None:
            figure["sta_table_end"] = table_end
        try:
            width = REFINE_SHARE * quiet[edge]["bus_delay"]
            plan, skew = bases[edge]
            refinement = Refinement(grid_points(keys, results, edge, "opposite"), width)
            searches.append(Search(cells, refinement, plan, skew, count, figure))
        except SwbusError as error:
            figure["failure"] = str(error)
        figures[edge] = figure
    return figures, searches


def finish_figure(figure, refinement):
    """The refined maximum of an edge and OpenSTA's and the grounded runs' factors that meet it."""
    levels = {float(f): d for f, d in figure["sta"].items()}
    _, grid_offset, grid_maximum = refinement.grid
    _, offset, maximum = refinement.best
    figure.update({"grid_maximum": grid_maximum, "grid_maximum_offset": grid_offset, "maximum": maximum,
                   "maximum_offset": offset, "refined": [[o, d] for _, o, d in refinement.taken],
                   "refine_runs": len(refinement.taken),
                   "refine_bracket": refinement.bracket[2][0] - refinement.bracket[0][0]})
    figure["sta2_error_pct"] = 100.0 * (levels[2.0] - maximum) / maximum
    sta_factor, sta_beyond = effective_factor(list(levels.items()), maximum)
    spice_points = [(1.0, figure["quiet_delay"])] + [(float(f), d) for f, d in figure["grounded"].items()]
    spice_factor, spice_beyond = effective_factor(spice_points, maximum)
    figure["factor_sta"] = {"value": sta_factor, "beyond": sta_beyond,
                            "table_end": sta_beyond and "sta_table_end" in figure}
    figure["factor_spice"] = {"value": spice_factor, "beyond": spice_beyond}


def describe_factor(found):
    if found is None:
        return "none"
    if found["beyond"]:
        return f"beyond {found['value']:g}" + (" (table end)" if found.get("table_end") else "")
    return f"{found['value']:.2f}"


def run_study(target, cases, library, count, jobs=None, report=print):
    """The study of every case of a target with a written library (a Liberty object); writes
    build/study/KIT/CASE.json (with the view and corner after KIT for a target other than the
    reference) and returns the figures by case.

    The grid of each case runs first, then the refinement of every case's maxima together.
    """
    check_count(count)
    out = target.case_folder(place("build") / "study")
    found, searches = {}, []
    for case in cases:
        cells = bus_cells(target, case, library)
        found[case.name], mine = study_case(case, cells, target, library, count, jobs)
        searches += mine
    refine(searches, target, jobs)
    for search in searches:
        try:
            if search.failure is not None:
                raise SwbusError(search.failure)
            finish_figure(search.figure, search.refinement)
        except SwbusError as error:
            search.figure["failure"] = str(error)
    out.mkdir(parents=True, exist_ok=True)
    for case in cases:
        figures = found[case.name]
        (out / f"{case.name}.json").write_text(json.dumps({"case": case.name, "offsets": count, "edges": figures},
                                                          indent=1) + "\n")
        for edge, figure in figures.items():
            if "failure" in figure:
                report(f"FAIL {case.name} {edge}: {figure['failure']}")
            else:
                report(f"{case.name} {edge}: maximum {figure['maximum'] * 1e9:.4f} ns at "
                       f"{figure['maximum_offset'] * 1e9:+.4f} ns (grid {figure['grid_maximum'] * 1e9:.4f} ns at "
                       f"{figure['grid_maximum_offset'] * 1e9:+.4f} ns, {figure['refine_runs']} refining runs), "
                       f"OpenSTA factor 2 {figure['sta2_error_pct']:+.1f}%, "
                       f"factor {describe_factor(figure['factor_sta'])} (OpenSTA), "
                       f"{describe_factor(figure['factor_spice'])} (grounded runs)")
    return found
