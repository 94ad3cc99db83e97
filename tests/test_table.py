import pytest

from swbus import SwbusError
from swbus.table import bilinear, linear

SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 50.0]
# every corner of every grid cell differs
VALUES = [[1.0, 3.0, 11.0],
          [2.0, 5.0, 17.0],
          [7.0, 13.0, 40.0]]


def by_hand(x0, x1, y0, y1, f00, f10, f01, f11, x, y):
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return f00 * (1 - u) * (1 - v) + f10 * u * (1 - v) + f01 * (1 - u) * v + f11 * u * v


def test_on_grid():
    assert bilinear(SLEWS, LOADS, VALUES, 2.0, 20.0) == 5.0
    assert bilinear(SLEWS, LOADS, VALUES, 4.0, 50.0) == 40.0


def test_off_grid_both_axes_first_cell():
    expected = by_hand(1, 2, 10, 20, 1, 2, 3, 5, 1.25, 17.0)
    assert bilinear(SLEWS, LOADS, VALUES, 1.25, 17.0) == pytest.approx(expected)


def test_off_grid_both_axes_last_interval():
    # u = 0.75, v = 0.2 in the last cell: 13 + ... by hand
    expected = 5 * 0.25 * 0.8 + 13 * 0.75 * 0.8 + 17 * 0.25 * 0.2 + 40 * 0.75 * 0.2
    assert bilinear(SLEWS, LOADS, VALUES, 3.5, 26.0) == pytest.approx(expected)
    assert expected == pytest.approx(by_hand(2, 4, 20, 50, 5, 13, 17, 40, 3.5, 26.0))


def test_last_interval_one_axis_only():
    assert bilinear(SLEWS, LOADS, VALUES, 4.0, 35.0) == pytest.approx(26.5)
    assert bilinear(SLEWS, LOADS, VALUES, 3.0, 50.0) == pytest.approx(28.5)


@pytest.mark.parametrize("x, y", [(0.99, 20.0), (4.01, 20.0), (2.0, 9.9), (2.0, 50.1)])
def test_outside_fails(x, y):
    with pytest.raises(SwbusError, match="outside"):
        bilinear(SLEWS, LOADS, VALUES, x, y)


def test_shape_mismatch_fails():
    with pytest.raises(SwbusError, match="shape"):
        bilinear(SLEWS, LOADS, VALUES[:2], 2.0, 20.0)
    with pytest.raises(SwbusError, match="rise strictly"):
        bilinear([1.0, 1.0, 4.0], LOADS, VALUES, 2.0, 20.0)


def test_linear_last_interval_and_outside():
    assert linear([1.0, 2.0, 4.0], [3.0, 5.0, 13.0], 3.0) == pytest.approx(9.0)
    assert linear([1.0, 2.0, 4.0], [3.0, 5.0, 13.0], 1.5) == pytest.approx(4.0)
    with pytest.raises(SwbusError):
        linear([1.0, 2.0, 4.0], [3.0, 5.0, 13.0], 4.5)
