"""The correlation study: the real bus, its neighbours held or switching at an offset, against OpenSTA.

Every run is a playback of the case's own files (swbus/playback.py), with all three signal lines in
place and each driven by its own latch. The offset of a run is measured, from the victim's and the
first aggressor's driver inputs crossing half the supply, not taken from the shift of their gate
clocks, because the latch's rise and fall delays differ (design review DR-6).
"""
import json

from . import SwbusError
from .bus import CLOCK_TRANSITION, case_folder
from .playback import STEP_SHARE, Plan, driver_inverted, plan_run, run_plans, victim_levels
from .sta import time_case

OFFSETS_MAKE = 41
OFFSETS_CI = 9
WINDOW_SHARE = 3.0
SWEEPS = ("opposite", "same")
HELD = (0, 1)
GROUNDED = (2.0, 3.0, 4.0)
STA_FACTORS = (0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0)
AGGRESSORS = ("a1", "a2")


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


def offsets(count, window):
    """`count` target offsets evenly over [-window, +window], both ends included."""
    if count < 3 or count % 2 == 0:
        raise SwbusError(f"a sweep needs an odd count of three or more offsets, not {count}")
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


def sta_levels(case, cells, liberty, factors=STA_FACTORS):
    """OpenSTA's path delay of each edge at each coupling factor."""
    timed = time_case(case_folder(case), liberty, cells, factors, CLOCK_TRANSITION)
    return {edge: {factor: timed[f"{factor:g}"][edge]["delay"] for factor in factors} for edge in ("rise", "fall")}


def study_case(case, cells, kit, header, liberty, count, jobs=None):
    """Every run of the study of one case, both victim edges; the figures of each edge."""
    folder = case_folder(case)
    timed = json.loads((folder / "sta.json").read_text())["factors"]
    inverted = driver_inverted(cells, kit)
    edges = ("rise", "fall")

    # the timed quiet run of each edge: the bus delay that sets the step and the window
    quiet = dict(zip(edges, run_plans(
        [(plan_run(case, "quiet", edge, timed, timed["1"][edge]["bus_delay"] / STEP_SHARE), cells) for edge in edges],
        kit, header, jobs)))
    figures = {}
    asked, keys = [], []
    for edge in edges:
        new, _, _ = victim_levels(edge, cells, kit)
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
                               {line: (*q, None) for line in AGGRESSORS}, "study"), cells))
        for mode in SWEEPS:
            q = aggressor_q(mode, new, inverted)
            for k, target in enumerate(offsets(count, window)):
                shift = target + skew[mode]
                keys.append((edge, mode, target))
                asked.append((Plan(case, f"{mode}{k:02d}of{count}", edge, ("v", "a1", "a2"), 1.0, launch, stop,
                                   step, {line: (*q, launch + shift) for line in AGGRESSORS}, "study"), cells))
        for factor in GROUNDED:
            keys.append((edge, f"grounded{factor:g}", None))
            asked.append((Plan(case, f"grounded{factor:g}", edge, ("v",), factor, base.launch, base.stop, step,
                               {}, "study"), cells))
    results = run_plans(asked, kit, header, jobs)
    levels = sta_levels(case, cells, liberty)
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
        new, bus_edge, _ = victim_levels(edge, cells, kit)
        aggressor_bus = {mode: aggressor_levels(mode, new, inverted) for mode in SWEEPS}
        figure = {"quiet_delay": quiet[edge]["delay"], "quiet_bus_delay": quiet[edge]["bus_delay"],
                  "held": held, "curves": curves, "sta": {f"{f:g}": d for f, d in levels[edge].items()},
                  "grounded": {f"{f:g}": d for f, d in grounded}, "multiple_crossings": crossings,
                  "bus_edge": bus_edge, "aggressor_bus": aggressor_bus, "held_bus": held_bus,
                  "bus_curves": bus_curves}
        try:
            offset, maximum = sweep_maximum(curves["opposite"])
            figure["maximum"] = maximum
            figure["maximum_offset"] = offset
            figure["sta2_error_pct"] = 100.0 * (levels[edge][2.0] - maximum) / maximum
            sta_factor, sta_beyond = effective_factor(list(levels[edge].items()), maximum)
            spice_points = [(1.0, quiet[edge]["delay"])] + grounded
            spice_factor, spice_beyond = effective_factor(spice_points, maximum)
            figure["factor_sta"] = {"value": sta_factor, "beyond": sta_beyond}
            figure["factor_spice"] = {"value": spice_factor, "beyond": spice_beyond}
        except SwbusError as error:
            figure["failure"] = str(error)
        figures[edge] = figure
    return figures


def describe_factor(found):
    if found is None:
        return "none"
    return f"beyond {found['value']:g}" if found["beyond"] else f"{found['value']:.2f}"


def run_study(kit, cases, library, header, count, jobs=None, report=print):
    """The study of every case; writes build/study/KIT/CASE.json and returns the figures by case."""
    from .bus import bus_cells
    from .kit import place

    out = place("build") / "study" / kit.name
    out.mkdir(parents=True, exist_ok=True)
    found = {}
    for case in cases:
        cells = bus_cells(kit, case, library)
        figures = study_case(case, cells, kit, header, library, count, jobs)
        (out / f"{case.name}.json").write_text(json.dumps({"case": case.name, "offsets": count, "edges": figures},
                                                          indent=1) + "\n")
        for edge, figure in figures.items():
            if "failure" in figure:
                report(f"FAIL {case.name} {edge}: {figure['failure']}")
            else:
                report(f"{case.name} {edge}: maximum {figure['maximum'] * 1e9:.4f} ns at "
                       f"{figure['maximum_offset'] * 1e9:+.4f} ns, OpenSTA factor 2 {figure['sta2_error_pct']:+.1f}%, "
                       f"factor {describe_factor(figure['factor_sta'])} (OpenSTA), "
                       f"{describe_factor(figure['factor_spice'])} (grounded runs)")
        found[case.name] = figures
    return found
