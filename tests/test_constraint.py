import math

import pytest

from swbus import SwbusError
from swbus.constraint import (DEGRADE, GUARD, PRECISION, SETTLE_SHARE, Constraint, Search,
                              from_edges, passes, pulse, run_searches)
from swbus.constraint_bench import bench_points
from swbus.spice import RunFailed, crossing, parse_log

SETUP_RISE = Constraint("setup_falling", "D", "GATE", "Q", "rise")
HOLD_FALL = Constraint("hold_falling", "D", "GATE", "Q", "fall")
HOLD_RISE = Constraint("hold_falling", "D", "GATE", "Q", "rise")
PULSE = Constraint("min_pulse_width", "GATE", "GATE", "Q", "rise")
VDD = 1.8


def boundary(at):
    """Margins that change smoothly through zero at `at`, as a setup's or a hold's do."""
    return lambda names: {name: [(at - s) / 1e-12 for s in separations] for name, separations in names.items()}


def step(at):
    """Margins of an outcome that either happens or not, as a pulse width's."""
    return lambda names: {name: [-1.0 if s >= at else math.inf for s in separations]
                          for name, separations in names.items()}


@pytest.mark.parametrize("seed, width", [(0.0, 100e-12), (37e-12, 2e-12), (80e-12, 2e-12), (-3e-9, 2e-12)])
def test_search_settles_at_the_crossing_of_its_margins(seed, width):
    found = run_searches({"a": Search(seed, width)}, boundary(42.3e-12))
    # the guard stops at the separation that passed
    assert 42.3e-12 <= found["a"] <= 42.3e-12 + GUARD + 1e-16


@pytest.mark.parametrize("seed, width", [(0.0, 100e-12), (80e-12, 2e-12)])
def test_search_of_an_outcome_without_margin_takes_the_passing_end(seed, width):
    found = run_searches({"a": Search(seed, width)}, step(42.3e-12))
    assert 42.3e-12 <= found["a"] <= 42.3e-12 + PRECISION


def test_search_of_two_points_in_either_order():
    for order in (("a", "b"), ("b", "a")):
        at = {"a": 10e-12, "b": -150e-12}

        def evaluate(names):
            return {name: [(at[name] - s) / 1e-12 for s in separations] for name, separations in names.items()}

        found = run_searches({name: Search(0.0, 100e-12) for name in order}, evaluate)
        assert 10e-12 <= found["a"] <= 10e-12 + GUARD + 1e-16
        assert -150e-12 <= found["b"] <= -150e-12 + GUARD + 1e-16


def test_outcome_that_does_not_grow_with_separation_fails():
    search = Search(0.0, 10e-12)
    search.tell(5e-12, -0.5)
    with pytest.raises(SwbusError, match="does not grow"):
        search.tell(8e-12, 0.5)
    search = Search(0.0, 10e-12)
    search.tell(5e-12, 0.5)
    with pytest.raises(SwbusError, match="does not grow"):
        search.tell(2e-12, -0.5)


def test_search_that_never_settles_fails():
    with pytest.raises(SwbusError, match="no constraint was settled"):
        run_searches({"a": Search(0.0, 1e-12)}, lambda names: {n: [math.inf] * len(s) for n, s in names.items()})


def test_search_given_too_few_answers_fails():
    with pytest.raises(SwbusError, match="asked for 2 runs and got 1"):
        run_searches({"a": Search(0.0, 1e-12)}, lambda names: {n: [-1.0] for n in names})


def run(**values):
    base = {"before": 0.0, "final": VDD, "low": 0.0, "high": VDD, "delay": 100e-12}
    base.update(values)
    return base


def test_setup_just_inside_and_just_past_the_push_out():
    reference = 100e-12
    assert passes(SETUP_RISE, 1, run(delay=reference * (1 + DEGRADE) * 0.999), reference, VDD)
    assert not passes(SETUP_RISE, 1, run(delay=reference * (1 + DEGRADE) * 1.001), reference, VDD)


def test_setup_with_q_at_the_wrong_level_or_no_crossing_fails():
    assert not passes(SETUP_RISE, 1, run(final=VDD * (1 - SETTLE_SHARE) - 0.01), 100e-12, VDD)
    assert passes(SETUP_RISE, 1, run(final=VDD * (1 - SETTLE_SHARE) + 0.01), 100e-12, VDD)
    assert not passes(SETUP_RISE, 1, run(delay=None), 100e-12, VDD)


def test_margins_of_setup_and_hold_by_hand():
    from swbus.constraint import margin
    # setup: a delay of 121 ps against 1.1 times a settled 100 ps is 10% over
    assert margin(SETUP_RISE, 1, run(delay=121e-12), 100e-12, VDD) == pytest.approx(0.1)
    assert margin(SETUP_RISE, 1, run(delay=None), 100e-12, VDD) == math.inf
    # hold keeping 1: a dip to 1.71 V is half of the 0.18 V allowed
    assert margin(HOLD_FALL, 0, run(low=1.71), None, VDD) == pytest.approx(-0.5)
    assert margin(HOLD_RISE, 1, run(high=0.27), None, VDD) == pytest.approx(0.5)
    assert margin(PULSE, 1, run(final=0.5), None, VDD) == math.inf


def test_hold_keeps_the_other_level_within_ten_percent():
    # data falling after the gate closed: Q keeps 1
    assert passes(HOLD_FALL, 0, run(low=VDD * (1 - SETTLE_SHARE) + 0.001), None, VDD)
    assert not passes(HOLD_FALL, 0, run(low=VDD * (1 - SETTLE_SHARE) - 0.001), None, VDD)
    # data rising: Q keeps 0
    assert passes(HOLD_RISE, 1, run(high=VDD * SETTLE_SHARE - 0.001), None, VDD)
    assert not passes(HOLD_RISE, 1, run(high=VDD * SETTLE_SHARE + 0.001), None, VDD)


def test_pulse_stores_each_level():
    assert passes(PULSE, 1, run(final=VDD * 0.95), None, VDD)
    assert not passes(PULSE, 0, run(final=VDD * 0.95), None, VDD)
    assert passes(PULSE, 0, run(final=0.05), None, VDD)


def test_failed_delay_measure_is_none_and_a_missing_one_fails_the_run():
    log = ("before = 0\nfinal = 1.8\nlow = 0\nhigh = 1.8\n"
           "Error: measure  delay  trig : out of interval\n meas tran delay trig v(d) val=0.9 failed!\n"
           "swbus_point 0\n")
    values = parse_log(log, 1, ("before", "final", "low", "high", "delay"), "case", may_fail=("delay",))
    assert values[0]["delay"] is None and values[0]["final"] == 1.8
    with pytest.raises(RunFailed, match="out of interval"):
        parse_log(log, 1, ("before", "final", "low", "high", "delay"), "case")
    garbled = log.replace("final = 1.8", "final = high")
    with pytest.raises(RunFailed, match="no value for final"):
        parse_log(garbled, 1, ("before", "final", "low", "high", "delay"), "case", may_fail=("delay",))


def test_run_that_stops_short_of_its_end_fails_and_a_sliver_after_it_does_not():
    short = ("doAnalyses: TRAN:  Timestep too small; time = 2e-09, timestep = 1e-24\n"
             "tran simulation(s) aborted\nswbus_end 2E-09 6e-09\nfinal = 1\nswbus_point 0\n")
    with pytest.raises(RunFailed, match="stopped short"):
        parse_log(short, 1, ("final",), "case")
    at_end = short.replace("swbus_end 2E-09", "swbus_end 6E-09")
    assert parse_log(at_end, 1, ("final",), "case") == [{"final": 1.0}]
    with pytest.raises(RunFailed, match="stopped short"):
        parse_log(short.replace("swbus_end 2E-09 6e-09\n", ""), 1, ("final",), "case")


def test_seed_from_corners_off_the_grid_in_both_axes():
    known = {(1.0, 10.0): 5.0, (3.0, 10.0): 9.0, (1.0, 30.0): 13.0, (3.0, 30.0): 25.0}
    # hand calculation, u = 0.75 and v = 0.25: 5*.25*.75 + 9*.75*.75 + 13*.25*.25 + 25*.75*.25
    assert from_edges(known, (2.5, 15.0)) == pytest.approx(0.9375 + 5.0625 + 0.8125 + 4.6875)
    assert from_edges({(1.0,): 2.0, (5.0,): 10.0}, (4.0,)) == pytest.approx(8.0)


def test_seed_inside_follows_a_bent_edge():
    # the edge at y = 10 bends up to 11 at x = 2; the other edges are straight
    known = {(1.0, 10.0): 5.0, (2.0, 10.0): 11.0, (3.0, 10.0): 9.0, (1.0, 30.0): 13.0, (3.0, 30.0): 25.0,
             (1.0, 20.0): 9.0, (3.0, 20.0): 17.0, (2.0, 30.0): 19.0}
    # Coons patch at (2, 20), u = v = 0.5: edges 11, 19, 9, 17 average to 28, less the corners' 13
    assert from_edges(known, (2.0, 20.0)) == pytest.approx(0.5 * 11 + 0.5 * 19 + 0.5 * 9 + 0.5 * 17 - 13.0)
    assert from_edges(known, (1.5, 10.0)) == pytest.approx(8.0)


def test_clipped_pulse_takes_the_lower_edge():
    rise = [(0.0, 0.0), (10.0, 1.0)]
    fall = [(4.0, 1.0), (14.0, 0.0)]
    shape = pulse(rise, fall)
    apex = max(shape, key=lambda point: point[1])
    assert apex[0] == pytest.approx(7.0) and apex[1] == pytest.approx(0.7)
    assert crossing([(t, v) for t, v in shape if t <= 7.0], 0.5) == pytest.approx(5.0)


def test_bench_points_lie_off_the_grid_and_reach_every_last_interval():
    xs, ys = [1.0, 2.0, 4.0, 8.0], [10.0, 20.0, 40.0]
    points = bench_points((xs, ys))
    assert all(x not in xs and y not in ys for x, y in points)
    assert (6.0, 30.0) in points and (6.0, 15.0) in points and (1.5, 30.0) in points
    assert bench_points(([1.0, 3.0, 7.0],)) == [(2.0,), (5.0,)]


@pytest.mark.parametrize("transpose", [False, True])
def test_a_miss_splits_the_axis_that_bends_more(transpose):
    from swbus.constraint import bent_axis
    xs, ys = (1.0, 2.0, 3.0), (10.0, 20.0, 30.0)
    # the data axis bends (a kink at its middle point); the gate axis is a straight line
    values = {(x, y): (5.0 if x == 2.0 else 0.0) + y / 10.0 for x in xs for y in ys}
    if transpose:
        values = {(x, y): (5.0 if y == 20.0 else 0.0) + x for x in xs for y in ys}
    assert bent_axis((xs, ys), values, (0, 1)) == (1 if transpose else 0)
    assert bent_axis((xs,), {(x,): x * x for x in xs}, (1,)) == 0


def test_quadratic_seed_off_the_grid_and_in_the_last_interval():
    from swbus.constraint import quadratic
    xs = (1.0, 2.0, 3.0, 4.0)
    assert quadratic((xs,), {(x,): x * x for x in xs}, (2.5,)) == pytest.approx(6.25)
    assert quadratic((xs,), {(x,): x * x for x in xs}, (3.5,)) == pytest.approx(12.25)
    ys = (10.0, 20.0, 40.0)
    values = {(x, y): x * x + 0.5 * y + 0.01 * x * y for x in xs for y in ys}
    # on the grid line y = 20, a parabola along x is exact for x squared plus terms linear in x
    assert quadratic((xs, ys), values, (3.5, 20.0)) == pytest.approx(12.25 + 10.0 + 0.7)
    # off both axes the seed is bilinear: hand calculation at x = 1.5 (u = 0.5), y = 15 (v = 0.5)
    corners = [values[(1.0, 10.0)], values[(2.0, 10.0)], values[(1.0, 20.0)], values[(2.0, 20.0)]]
    assert quadratic((xs, ys), values, (1.5, 15.0)) == pytest.approx(sum(corners) / 4)


class StubTables:
    """Runs whose outcome passes at separations at or above a fixed boundary."""

    def __init__(self, boundary):
        self.boundary = boundary
        self.references = {}
        self.bench = type("Bench", (), {"vdd": VDD})()

    def reference(self, names):
        pass

    def settled(self, name):
        return None

    def simulate(self, asked, stage):
        def run(level, stored):
            final = VDD * (level if stored else 1 - level)
            return {"before": 0.0, "final": final, "low": final, "high": final, "delay": None}

        return {(constraint, point): [[run(level, s >= self.boundary) for level in constraint.levels]
                                      for s in separations]
                for (constraint, point), separations in asked.items()}


@pytest.mark.parametrize("boundary, inside", [(100e-12, True), (103.7e-12, True), (103.8e-12, False),
                                              (96.3e-12, True), (96.2e-12, False)])
def test_check_is_inside_only_within_its_share_of_the_bound(boundary, inside):
    from swbus.constraint import LatchConstraints
    from swbus.grid import Bound
    constraint = PULSE
    checker = LatchConstraints.__new__(LatchConstraints)
    checker.tables = StubTables(boundary)
    checker.bound = Bound(5.0, 2e-12)
    # three quarters of the bound at 100 ps is 0.75 of 5%, 3.75 ps either side
    found = checker.check({(constraint, (1e-10,)): 100e-12})
    assert found[(constraint, (1e-10,))] is inside


def test_seed_in_roots_is_exact_for_a_square_root():
    from swbus.constraint import seed_in_roots
    known = {(x,): 3.0 - 2.0 * x ** 0.5 for x in (1.0, 100.0)}
    assert seed_in_roots(known, (25.0,)) == pytest.approx(3.0 - 10.0)


def test_constraint_axis_is_even_in_the_fourth_root():
    from swbus.constraint import constraint_axis
    axis = constraint_axis(16e-12, 1296e-12, count=3)
    # fourth roots of 16 and 1296 (in ps) are 2 and 6, so the middle point is 4 to the fourth, 256 ps
    assert axis == pytest.approx((16e-12, 256e-12, 1296e-12), rel=1e-9, abs=0)
    with pytest.raises(SwbusError, match="cannot be spaced"):
        constraint_axis(0.0, 1e-9)


def test_a_failed_point_runs_again_alone_and_a_second_failure_stops(monkeypatch, tmp_path):
    from types import SimpleNamespace
    import swbus.constraint as module

    monkeypatch.setattr(module, "constraint_run",
                        lambda bench, rows, folder, load, max_step=None: SimpleNamespace(rows=rows, folder=folder,
                                                                                         points=len(rows)))
    calls = []

    def execute(runs, partial=False):
        calls.append([len(run.rows) for run in runs])
        found = []
        for run in runs:
            values = [{"before": VDD, "final": VDD, "low": VDD - 0.01 * k, "high": VDD, "delay": None}
                      for k, _ in enumerate(run.rows)]
            failed = {}
            if partial and len(run.rows) > 1:
                values[1], failed = None, {1: "point 1 stopped short of its end"}
            elif not partial and fail_alone:
                raise module.SwbusError("alone too")
            found.append(SimpleNamespace(values=values, cpu=0.0, failed=failed))
        return found

    bench = SimpleNamespace(vdd=VDD)
    tables = module.Tables(bench, [HOLD_FALL], 1e-15, tmp_path, execute)
    fail_alone = False
    values = tables.simulate({(HOLD_FALL, (1e-11, 1e-11)): [1e-12, 2e-12, 3e-12]}, "s")
    assert calls == [[3], [1]]
    # the retried point comes back from its own run, as the first row of that run
    assert [v[0]["low"] for v in values[(HOLD_FALL, (1e-11, 1e-11))]] == [VDD, VDD, VDD - 0.02]
    fail_alone = True
    with pytest.raises(module.SwbusError, match="alone too"):
        tables.simulate({(HOLD_FALL, (1e-11, 1e-11)): [1e-12, 2e-12, 3e-12]}, "s")


def test_a_measuring_search_settles_only_at_its_own_precision():
    from swbus.constraint import MEASURE_PRECISION, Search

    search = Search(0.0, 10e-12, MEASURE_PRECISION)
    search.tell(0.0, 1.0)
    search.tell(0.3e-12, -1.0)
    assert not search.done
    search.tell(0.1e-12, 1.0)
    assert search.done and 0.1e-12 < search.value <= 0.3e-12
    coarse = Search(0.0, 10e-12)
    coarse.tell(0.0, 1.0)
    coarse.tell(0.3e-12, -1.0)
    assert coarse.done


def confirmed(seed, threshold):
    """A confirming search against a made-up latch that passes at and above `threshold`."""
    from swbus.constraint import Search

    search = Search(seed, 1e-12, confirm=True)
    asked = []
    while not search.done:
        for separation in search.asks():
            asked.append(separation)
            search.tell(separation, -1.0 if separation >= threshold else 1.0)
    return search.value, asked


def test_a_confirmed_value_is_kept_exactly_and_a_stale_one_searched_again():
    value, asked = confirmed(30.3e-12, 29.8e-12)
    assert value == 30.3e-12 and asked == [pytest.approx(29.3e-12, rel=1e-12, abs=0), 30.3e-12]
    # the seed fails: the search goes up from it and settles within a step of the threshold
    value, _ = confirmed(30.3e-12, 31.9e-12)
    assert value != 30.3e-12 and 31.9e-12 <= value <= 31.9e-12 + 1e-12
    # the separation below the seed passes too: searched down, not kept
    value, _ = confirmed(30.3e-12, 27.5e-12)
    assert 27.5e-12 <= value <= 28.5e-12


def kinked_hold(data, gate):
    """A made-up hold time in seconds: square roots of both slews and a kink at a gate slew of 0.6 ns."""
    ns = 1e-9
    return (-20e-12 + 15e-12 * math.sqrt(data / ns) + 30e-12 * math.sqrt(gate / ns)
            + 40e-12 * max(0.0, gate / ns - 0.6))


def made_up_latch(monkeypatch, tmp_path, limit):
    """The refinement of both hold tables of a made-up latch, whose runs are worked out from
    kinked_hold and never simulated: Q moves by a tenth of the swing at the hold time and by a
    tenth more for every picosecond that the data edge comes earlier."""
    from types import SimpleNamespace

    import swbus.constraint as module
    from swbus.grid import Bound

    monkeypatch.setattr(module, "constraint_run",
                        lambda bench, rows, folder, load, max_step=None: SimpleNamespace(rows=rows, folder=folder))

    def value(row):
        constraint, level, point, separation = row
        excursion = max(0.0, 0.1 * VDD * (1.0 + (kinked_hold(*point) - separation) / 1e-12))
        if level == 1:
            return {"before": 0.0, "final": 0.0, "low": 0.0, "high": excursion, "delay": None}
        return {"before": VDD, "final": VDD, "low": VDD - excursion, "high": VDD, "delay": None}

    def execute(runs, partial=False):
        return [SimpleNamespace(values=[value(row) for row in run.rows], cpu=0.0, failed={}) for run in runs]

    bench = SimpleNamespace(vdd=VDD)
    latch = module.LatchConstraints(bench, [HOLD_RISE, HOLD_FALL], 1e-15, tmp_path, execute, Bound(5.0, 2e-12),
                                    limit=limit)
    axis = module.constraint_axis(0.0186e-9, 2.5074e-9)
    return latch, latch.refine({HOLD_RISE: (axis, axis), HOLD_FALL: (axis, axis)})


def test_a_refinement_under_its_limit_spends_no_more_and_names_the_cells_it_could_not_afford(monkeypatch, tmp_path):
    from swbus.constraint import table_points

    # the 7 by 7 tables cost 574 transients to settle and check, and the split of one more gate
    # interval with the reserve for measuring the misses would take them past 660; measuring the
    # misses takes them to exactly 660
    latch, (axes, found, checks) = made_up_latch(monkeypatch, tmp_path, 660)
    assert latch.tables.transients == 660
    assert sum(latch.tables.ledger.values()) == latch.tables.transients
    missing = [name for name, ratio in checks.items() if ratio > 1.0]
    assert missing and set(missing) == set(latch.unsplit)
    assert all("the limit of 660 transients cannot pay" in reason for reason in latch.unsplit.values())
    # the misses lie in the gate interval of the kink, 0.4387 to 0.8565 ns
    assert all(point[1] == pytest.approx(5.77938e-10, rel=1e-6) for _, point in missing)
    assert all(axes[c] == axes[HOLD_RISE] for c in (HOLD_RISE, HOLD_FALL))
    for (constraint, point), value in found.items():
        assert constraint in (HOLD_RISE, HOLD_FALL) and point in table_points(axes[constraint])
        assert kinked_hold(*point) <= value <= kinked_hold(*point) + 1e-12


def test_a_refinement_that_cannot_measure_its_misses_within_its_limit_fails(monkeypatch, tmp_path):
    with pytest.raises(SwbusError, match="past the limit of 640"):
        made_up_latch(monkeypatch, tmp_path, 640)


def test_the_same_made_up_table_passes_under_a_larger_limit(monkeypatch, tmp_path):
    latch, (axes, found, checks) = made_up_latch(monkeypatch, tmp_path, 1000)
    assert latch.tables.transients <= 1000
    assert max(checks.values()) <= 0.75 and latch.unsplit == {}
    # refinement put a gate point near the kink
    assert any(0.45e-9 < gate < 0.75e-9 for gate in axes[HOLD_FALL][1])


def test_settling_stages_of_a_table_and_of_a_pulse_width():
    from swbus.constraint import settle_stage, table_points

    xs = (1.0, 2.0, 3.0, 4.0, 5.0)
    points = table_points((xs, xs))
    stages = {p: settle_stage(points, p) for p in points}
    assert [p for p, stage in stages.items() if stage == "corner"] == [(1.0, 1.0), (1.0, 5.0), (5.0, 1.0), (5.0, 5.0)]
    assert sorted(p for p, stage in stages.items() if stage == "middle") == [(1.0, 3.0), (3.0, 1.0), (3.0, 5.0),
                                                                              (5.0, 3.0)]
    assert sum(stage == "edge" for stage in stages.values()) == 8
    assert sum(stage == "inside" for stage in stages.values()) == 9 and stages[(2.0, 4.0)] == "inside"
    line = table_points((xs,))
    assert [settle_stage(line, p) for p in line] == ["corner", "edge", "middle", "edge", "corner"]


@pytest.mark.parametrize("fixed", [0, 1])
def test_edge_seed_is_a_parabola_in_roots_off_the_grid_and_in_the_last_interval(fixed):
    from swbus.constraint import seed_on_edge

    def value(x, y):
        # a parabola in the square root of the slew along the edge, with unequal corners
        along = math.sqrt(y if fixed == 0 else x)
        return 3.0 - 2.0 * along + 0.5 * along ** 2 + (0.1 if fixed == 0 else 0.2) * (x + 2 * y)

    def at(end, along):
        return (end, along) if fixed == 0 else (along, end)

    known = {at(end, along): value(*at(end, along)) for end in (1.0, 16.0) for along in (1.0, 16.0)}
    known[at(1.0, 4.0)] = value(*at(1.0, 4.0))
    # roots 1, 2 and 4 settled; 1.5 lies between the first two and 3 in the last interval
    for along in (2.25, 9.0):
        assert seed_on_edge(known, at(1.0, along)) == pytest.approx(value(*at(1.0, along)), rel=1e-12)
    assert seed_on_edge({(1.0,): 1.0, (4.0,): 0.0, (16.0,): 4.0}, (9.0,)) == pytest.approx(1.0)


def test_edge_seed_with_two_points_on_its_line_fails():
    from swbus.constraint import seed_on_edge

    known = {(1.0, 1.0): 1.0, (16.0, 1.0): 2.0, (1.0, 16.0): 3.0, (16.0, 16.0): 5.0}
    with pytest.raises(SwbusError, match="three settled points"):
        seed_on_edge(known, (4.0, 1.0))


@pytest.mark.parametrize("transpose", [False, True])
def test_each_axis_error_alone_off_the_grid_and_in_the_last_interval(transpose):
    from swbus.constraint import axis_errors, split_axes

    xs, ys = (1.0, 2.0, 3.0, 4.0), (10.0, 20.0, 40.0)

    def f(x, y):
        # a sum of a function of each axis with curvature of opposite signs, so their errors cancel
        return x * x - 2.0 * y * y + 3.0

    axes, point = ((xs, ys), (3.5, 30.0))
    values = {(x, y): f(x, y) for x in xs for y in ys}
    if transpose:
        axes, point = ((ys, xs), (30.0, 3.5))
        values = {(y, x): f(x, y) for x in xs for y in ys}
    # hand calculation: a line through x squared misses (x - 3) (4 - x) = 0.25 at 3.5, and through
    # 2 y squared misses 2 (y - 20) (40 - y) = 200 at 30
    expected = [0.25, 200.0]
    if transpose:
        expected.reverse()
    assert axis_errors(axes, values, point) == pytest.approx(expected)
    assert split_axes(axes, values, (2, 1) if not transpose else (1, 2), point, 1.0) == [1 if not transpose else 0]
    assert sorted(split_axes(axes, values, (2, 1) if not transpose else (1, 2), point, 0.4)) == [0, 1]


def test_an_axis_error_just_past_half_the_tolerance_splits_that_axis():
    from swbus.constraint import split_axes

    xs, ys = (1.0, 2.0, 3.0), (10.0, 20.0, 30.0)
    # a line through x squared misses 0.25 at 1.5, and through 0.04 y squared 1.0 at 15
    values = {(x, y): x * x + 0.04 * y * y for x in xs for y in ys}
    assert split_axes((xs, ys), values, (0, 0), (1.5, 15.0), 0.5 - 1e-9) == [0, 1]
    assert split_axes((xs, ys), values, (0, 0), (1.5, 15.0), 0.5) == [1]
    # where neither axis alone passes half the tolerance, the axis that bends more is split
    assert split_axes((xs, ys), values, (0, 0), (1.5, 15.0), 1e6) == [1]
    steep = {(x, y): 10.0 * x * x + 0.04 * y * y for x in xs for y in ys}
    assert split_axes((xs, ys), steep, (0, 0), (1.5, 15.0), 1e6) == [0]


def test_axis_error_of_a_pulse_width_table():
    from swbus.constraint import axis_errors

    xs = (1.0, 2.0, 4.0)
    assert axis_errors((xs,), {(x,): x * x for x in xs}, (3.0,)) == pytest.approx([1.0])
