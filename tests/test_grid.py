import pytest

from swbus import SwbusError
from swbus.grid import (JUMP_MARGIN, JUMP_WIDTH, MAX_POINTS, REFINE_SHARE, SCAN_POINTS, Bound, arc_bound,
                        change_ratio, choose_splits, hold_jump, jump_candidates, key, locate_jumps, log_axis,
                        midpoint, miss_ratio, split_axis, validation_points)

BOUND = Bound(5.0, 2e-12)


def test_bound_crossover():
    assert BOUND.of(40e-12) == pytest.approx(2e-12, rel=1e-9, abs=0)
    assert BOUND.of(39e-12) == pytest.approx(2e-12, rel=1e-9, abs=0)
    assert BOUND.of(41e-12) == pytest.approx(2.05e-12, rel=1e-9, abs=0)
    assert BOUND.of(-100e-12) == pytest.approx(5e-12, rel=1e-9, abs=0)


def test_bound_from_the_locked_limits():
    assert arc_bound("sky130hd") == BOUND
    assert arc_bound("sg13g2") == BOUND
    with pytest.raises(SwbusError, match="nokit"):
        arc_bound("nokit")


def test_log_axis():
    axis = log_axis(0.01, 1.0, 3)
    assert axis == pytest.approx([0.01, 0.1, 1.0])
    with pytest.raises(SwbusError):
        log_axis(0.0, 1.0)


def test_validation_points_avoid_cell_centres():
    slews, loads = [1.0, 2.0, 4.0], [10.0, 20.0, 50.0]
    points = validation_points(slews, loads)
    centres = {(midpoint(slews[i], slews[i + 1]), midpoint(loads[j], loads[j + 1])) for i in range(2) for j in range(2)}
    assert not centres & {(x, y) for _, _, _, x, y in points}
    assert len(points) == 2 * 3 + 3 * 2 + 2 * 2


def test_edge_miss_splits_its_interval_just_past_the_share():
    just_past = REFINE_SHARE * 1.001
    slews, loads = choose_splits({("slew", 2, 0): just_past, ("load", 0, 3): REFINE_SHARE})
    assert slews == {2: just_past}
    assert loads == {}


@pytest.mark.parametrize("slew_miss, load_miss, axis", [(0.45, 0.3, "slew"), (0.3, 0.45, "load")])
def test_inner_miss_splits_the_axis_with_the_larger_edge_miss(slew_miss, load_miss, axis):
    checks = {("inner", 1, 1): 0.8, ("slew", 1, 1): slew_miss, ("slew", 1, 2): 0.1,
              ("load", 1, 1): load_miss, ("load", 2, 1): 0.2}
    slews, loads = choose_splits(checks)
    assert (slews, loads) == (({1: 0.8}, {}) if axis == "slew" else ({}, {1: 0.8}))


def test_inner_miss_beside_a_split_adds_nothing_more():
    slews, loads = choose_splits({("inner", 0, 0): 0.9, ("slew", 0, 1): 0.7, ("load", 0, 0): 0.1})
    assert (slews, loads) == ({0: 0.7}, {})


def test_split_axis_limit():
    axis = [float(k) for k in range(MAX_POINTS - 1)]
    grown = split_axis(axis, {0: 0.9, 3: 0.95})
    assert len(grown) == MAX_POINTS and 3.5 in grown and 0.5 not in grown
    full = [float(k) for k in range(MAX_POINTS)]
    assert split_axis(full, {0: 2.0}) == full


@pytest.mark.parametrize("order", [((0, 0.7), (4, 0.9)), ((4, 0.9), (0, 0.7))])
def test_split_axis_takes_the_worst_first_in_either_order(order):
    axis = [float(k) for k in range(MAX_POINTS - 1)]
    assert 4.5 in split_axis(axis, dict(order))


def test_miss_ratio_by_hand():
    slews, loads = [1e-10, 3e-10], [1e-15, 5e-15]
    simulated = {key(s, l): {"delay": d, "transition": t}
                 for (s, l), (d, t) in {(1e-10, 1e-15): (50e-12, 20e-12), (3e-10, 1e-15): (70e-12, 30e-12),
                                        (1e-10, 5e-15): (90e-12, 60e-12), (3e-10, 5e-15): (130e-12, 100e-12)}.items()}
    # interpolated delay at the slew midpoint on the first load line is 60 ps; simulated 63 ps gives 3 ps over 3.15 ps
    simulated[key(2e-10, 1e-15)] = {"delay": 63e-12, "transition": 25e-12}
    assert miss_ratio(slews, loads, simulated, 2e-10, 1e-15, BOUND) == pytest.approx(3.0 / 3.15)
    # one index: 60 ps interpolated against 58 ps simulated, 2 ps over 2.9 ps
    line = {key(1e-10, 0.0): {"delay": 50e-12}, key(3e-10, 0.0): {"delay": 70e-12}, key(2e-10, 0.0): {"delay": 58e-12}}
    assert miss_ratio(slews, None, line, 2e-10, 0.0, BOUND) == pytest.approx(2.0 / 2.9)


def jumping(step_at, size=2.7e-12):
    """Delay and transition of a made-up disable table: smooth, with one jump at `step_at`."""
    def value(slew):
        delay = 30e-12 - 0.2 * slew + (size if slew < step_at else 0.0)
        return {"delay": delay, "transition": 20e-12 + 0.1 * slew}
    return value


def scanned(slews, value):
    simulated = {key(s, 0.0): value(s) for s in slews}
    points = validation_points(slews, None)
    for _, _, _, x, _ in points:
        simulated[key(x, 0.0)] = value(x)
    checks = {(kind, i, k): miss_ratio(slews, None, simulated, x, 0.0, BOUND) for kind, i, k, x, _ in points}
    return simulated, checks


def test_one_index_scan_takes_ninths_and_never_a_quarter():
    axis = [1.0, 10.0, 19.0]
    found = [x for _, _, _, x, _ in validation_points(axis, None)]
    assert found[:8] == pytest.approx([2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0])
    assert len(found) == 2 * SCAN_POINTS
    quarters = {round(1.0 + k * 9.0 / 4, 9) for k in range(1, 4)}
    assert not quarters & {round(x, 9) for x in found}


def test_scan_sees_a_jump_narrower_than_an_interval():
    # a third-and-two-thirds check misses a jump at 23.5 ps in an interval from 18.6 to 42.1 ps
    slews = [18.6e-12, 42.1e-12, 95.4e-12]
    value = jumping(23.5e-12)
    simulated, checks = scanned(slews, value)
    assert max(checks.values()) > 1.0
    candidates = jump_candidates(slews, simulated, checks, BOUND)
    low, high = candidates[0]
    assert low < 23.5e-12 < high and 1 not in candidates


def test_located_jump_is_held_mid_interval_and_passes():
    slews = [18.6e-12, 42.1e-12, 95.4e-12]
    value = jumping(23.5e-12)
    simulated, checks = scanned(slews, value)
    low, high = jump_candidates(slews, simulated, checks, BOUND)[0]
    asked = []

    def evaluate(middles):
        asked.append(len(middles))
        return {name: value(x) for name, x in middles.items()}

    found = locate_jumps({"jump": ((low, value(low)), (high, value(high)))}, evaluate, BOUND)
    (before, before_values), (after, after_values) = found["jump"]
    assert before < 23.5e-12 <= after and after - before <= JUMP_WIDTH
    assert before_values["delay"] - after_values["delay"] == pytest.approx(2.7e-12, abs=0.01e-12)
    assert max(asked) == 1 and len(asked) < 20
    held = hold_jump(slews, before, after)
    assert len(held) == 5 and held[1] == pytest.approx(23.5e-12 - JUMP_MARGIN, abs=0.02e-12)
    simulated, checks = scanned(held, value)
    # the jump lies mid-interval, so interpolation misses by about half its size at most
    assert max(checks.values()) == pytest.approx(2.7 / 2 / 2.0, abs=0.1)
    assert max(checks.values()) < 1.0


def test_smooth_pair_is_no_jump():
    value = lambda slew: {"delay": 1e-12 + 40.0 * slew, "transition": 5e-12}
    found = locate_jumps({"smooth": ((1e-12, value(1e-12)), (2e-12, value(2e-12)))},
                         lambda middles: {n: value(x) for n, x in middles.items()}, BOUND)
    assert found == {"smooth": None}


def test_bisection_that_never_settles_fails():
    noisy = iter(range(10**6))
    value = lambda slew: {"delay": (next(noisy) % 2) * 3e-12}
    with pytest.raises(SwbusError, match="no jump was settled"):
        locate_jumps({"noise": ((0.0, {"delay": 0.0}), (1e-9, {"delay": 3e-12}))},
                     lambda middles: {n: value(x) for n, x in middles.items()}, BOUND, width=0.0, limit=5)


def test_bisection_with_a_lost_point_fails():
    with pytest.raises(SwbusError, match="asked for"):
        locate_jumps({"a": ((0.0, {"delay": 0.0}), (1e-9, {"delay": 3e-12}))}, lambda middles: {}, BOUND)


def test_change_ratio_of_unlike_samples_fails():
    with pytest.raises(SwbusError, match="different quantities"):
        change_ratio({"delay": 1e-12}, {"transition": 1e-12}, BOUND)


def test_hold_jump_leaves_out_a_point_too_near_the_grid_and_keeps_the_limit():
    axis = [10e-12, 20e-12, 40e-12]
    assert hold_jump(axis, 20.295e-12, 20.305e-12) == pytest.approx([10e-12, 20e-12, 20.8e-12, 40e-12], abs=1e-17)
    full = [float(k) * 1e-12 for k in range(MAX_POINTS - 1)]
    assert hold_jump(full, 4.5e-12, 4.51e-12) == full


def test_an_axis_past_the_kit_end_may_take_more_points():
    from swbus.grid import EXTENDED_POINTS, MAX_POINTS, point_limit

    assert point_limit(1.5e-9, 1.5e-9) == MAX_POINTS
    assert point_limit(1.5e-9 * 1.00001, 1.5e-9) == MAX_POINTS + EXTENDED_POINTS
    assert point_limit(1.4e-9, 1.5e-9) == MAX_POINTS
    with pytest.raises(SwbusError, match="not positive"):
        point_limit(0.0, 1.5e-9)
