import numpy as np
import pytest

from swbus.arcs import tristate_arcs
from swbus.bench import Bench, point_values
from swbus.grid import arc_bound
from swbus.kit import ROOT
from swbus.kitlib import Liberty
from swbus.spice import execute
from swbus.table import linear

from conftest import reference

# The end of the straight input ramp steps the output current of sg13g2_einvn_2 up by about 1% of
# its value before the edge. Where the ramp ends just as the current falls through 20%, the current
# crosses that level again, and the last crossing, which the disable delay takes, moves later by
# about 2.7 ps. These cases keep the waveform that shows it and the point that the grid once missed.

LIBRARIES = {"sky130hd": ROOT / "lib" / "sky130hd" / "swbus_sky130hd_tt_025C_1v80.lib",
             "sg13g2": ROOT / "lib" / "sg13g2" / "swbus_sg13g2_typ_1p20V_25C.lib"}


def disable_fall(kit_name, cell):
    target = reference(kit_name)
    kit_cell = target.library.kit_cell(cell)
    bench = Bench(target, target.header, cell, kit_cell)
    arc = next(a for a in tristate_arcs(kit_cell) if a.disable and a.edge == "fall")
    return bench, arc


def waveform(tmp_path, slew):
    bench, arc = disable_fall("sg13g2", "sg13g2_einvn_2")
    run = bench.disable_run(arc, [(slew, 0.4e-9, 0.05e-12)], tmp_path / f"wave{slew * 1e12:.1f}", 0.2)
    run.deck = run.deck.replace("meas tran initial", "wrdata current.txt i(vheld)\nmeas tran initial", 1)
    value = execute(run).values[0]
    data = np.loadtxt(run.folder / "current.txt")
    _, ramp_end = bench.edge(slew, arc.input_rising)
    return data[:, 0], data[:, 1] / value["initial"], ramp_end, value["delay"]


def falls_through(times, share, level):
    below = share < level
    return [times[k + 1] for k in np.flatnonzero(~below[:-1] & below[1:])]


def test_ramp_end_steps_the_current_back_through_the_level(tools, tmp_path):
    times, share, ramp_end, late = waveform(tmp_path, 24.4e-12)
    before = np.interp(ramp_end - 0.05e-12, times, share)
    after = np.interp(ramp_end + 0.1e-12, times, share)
    assert after - before > 0.005
    crossings = falls_through(times, share, 0.2)
    assert len(crossings) >= 2 and crossings[0] < ramp_end < crossings[-1]

    times, share, ramp_end, early = waveform(tmp_path, 24.8e-12)
    crossings = falls_through(times, share, 0.2)
    assert len(crossings) == 1 and crossings[0] < ramp_end
    assert late - early > 1.5e-12


@pytest.mark.parametrize("kit_name, cell, slew", [("sg13g2", "sg13g2_einvn_2", 23.51e-12)])
def test_point_once_missed_is_within_the_bound(tools, tmp_path, kit_name, cell, slew):
    bench, arc = disable_fall(kit_name, cell)
    library = LIBRARIES[kit_name]
    scale = bench.header.scale["time_unit"]
    run = bench.disable_run(arc, [(slew, bench.edge(slew, arc.input_rising)[1] + 2e-9, 0.1e-12)],
                            tmp_path / "point", 0.2)
    truth = point_values(arc, execute(run).values[0], bench.header.slew_derate)
    bound = arc_bound(kit_name)
    for quantity, name in (("delay", "cell_fall"), ("transition", "fall_transition")):
        slews, _, values = Liberty(library).table(cell, arc.output, arc.related, arc.timing_type, name)
        table = linear(slews, values, slew / scale) * scale
        assert abs(table - truth[quantity]) <= bound.of(truth[quantity]), (quantity, table, truth[quantity])
