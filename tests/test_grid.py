import pytest

from swbus import SwbusError
from swbus.grid import (MAX_POINTS, REFINE_SHARE, Bound, arc_bound, choose_splits, key, log_axis,
                        midpoint, miss_ratio, split_axis, validation_points)

BOUND = Bound(5.0, 2e-12)


def test_bound_crossover():
    assert BOUND.of(40e-12) == pytest.approx(2e-12)
    assert BOUND.of(39e-12) == pytest.approx(2e-12)
    assert BOUND.of(41e-12) == pytest.approx(2.05e-12)
    assert BOUND.of(-100e-12) == pytest.approx(5e-12)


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
