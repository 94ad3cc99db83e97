import bisect

from . import SwbusError


def _interval(axis, value, name):
    if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
        raise SwbusError(f"{name} axis must rise strictly and hold two points or more: {axis}")
    if not axis[0] <= value <= axis[-1]:
        raise SwbusError(f"{name} {value:g} lies outside its axis {axis[0]:g} to {axis[-1]:g}")
    index = min(bisect.bisect_right(axis, value) - 1, len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def linear(axis, values, x):
    """Liberty's lookup along one index, inside the axis."""
    if len(values) != len(axis):
        raise SwbusError(f"table holds {len(values)} values for {len(axis)} index points")
    i, u = _interval(axis, x, "index_1")
    return values[i] * (1 - u) + values[i + 1] * u


def bilinear(axis_1, axis_2, values, x, y):
    """Liberty's lookup in a two-index table, inside its axes (values[i][j] at axis_1[i], axis_2[j])."""
    if len(values) != len(axis_1) or any(len(row) != len(axis_2) for row in values):
        raise SwbusError(f"table shape differs from its axes ({len(axis_1)} by {len(axis_2)})")
    i, u = _interval(axis_1, x, "index_1")
    j, v = _interval(axis_2, y, "index_2")
    return (values[i][j] * (1 - u) * (1 - v) + values[i + 1][j] * u * (1 - v)
            + values[i][j + 1] * (1 - u) * v + values[i + 1][j + 1] * u * v)
