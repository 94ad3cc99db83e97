import pytest

from swbus import SwbusError
from swbus.axes import MeasuredPins
from swbus.kit import ROOT
from swbus.kitlib import Liberty

from conftest import reference

LIBRARY = ROOT / "lib" / "sky130hdll" / "swbus_sky130hdll_tt_025C_1v80.lib"


def test_a_new_kit_sizes_its_axes_from_its_own_capacitance_runs(tools, tmp_path, monkeypatch):
    monkeypatch.setenv("SWBUS_BUILD", str(tmp_path))
    pins = MeasuredPins(reference("sky130hdll"))
    measured = pins.pin_capacitance("sky130_fd_sc_hdll__inv_1", "A")
    # the committed library's capacitance is the larger edge of the same runs, written to 6 significant digits
    written = Liberty(LIBRARY).pin_capacitance("sky130_fd_sc_hdll__inv_1", "A")
    assert measured == pytest.approx(written, rel=1e-5)
    assert 0.5e-15 < measured < 5e-15


def test_a_pin_that_was_not_measured_fails(tools, tmp_path, monkeypatch):
    monkeypatch.setenv("SWBUS_BUILD", str(tmp_path))
    pins = MeasuredPins(reference("sky130hdll"))
    with pytest.raises(SwbusError, match="no measured capacitance of pin Q"):
        pins.pin_capacitance("sky130_fd_sc_hdll__inv_1", "Q")
    assert pins.has_cell("sky130_fd_sc_hdll__inv_1") and not pins.has_cell("nokit_inv")
