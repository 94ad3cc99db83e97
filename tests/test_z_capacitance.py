import dataclasses
import re
import subprocess

import numpy as np
import pytest

from swbus import SwbusError
from swbus.arcs import EDGE_START
from swbus.bench import CAP_SETTLE, Bench, pin_capacitances
from swbus.kit import load_kit
from swbus.spice import Result, crossing, execute, pwl, spice_number

from conftest import reference

CELL = "sg13g2_ebufn_2"
SLEW = 0.1e-9


def bench_of(header=None):
    target = reference("sg13g2")
    return Bench(target, header or target.header, CELL, target.library.kit_cell(CELL))


def z_run(bench, folder):
    runs, plans = bench.capacitance_runs(SLEW, folder)
    chosen = [index for index, (pin, _) in enumerate(plans) if pin == "Z"]
    assert len(chosen) == 1
    return runs[chosen[0]], plans[chosen[0]]


# made-up runs

def made_up(values):
    return Result([dict(value) for value in values], 0.0)


def test_z_takes_the_mean_of_both_data_levels_up_to_the_threshold():
    plan = ("Z", [("rise", 0.6), ("fall", 0.6), ("rise", 0.6), ("fall", 0.6)])
    low_first = [{"charge": 6e-15, "threshold_charge": 1.2e-15}, {"charge": -6e-15, "threshold_charge": -3.0e-15},
                 {"charge": 5e-15, "threshold_charge": 3.6e-15}, {"charge": -5e-15, "threshold_charge": -0.6e-15}]
    high_first = low_first[2:] + low_first[:2]
    for values in (low_first, high_first):
        found = pin_capacitances([plan], [made_up(values)], 1.2)["Z"]
        # (1.2 + 3.6) / 0.6 / 2 and (3.0 + 0.6) / 0.6 / 2, not the whole-swing charge over 1.2 V
        assert found["rise"] == pytest.approx(4e-15)
        assert found["fall"] == pytest.approx(3e-15)


def test_z_divides_by_the_swing_to_the_threshold():
    plan = ("Z", [("rise", 0.48), ("fall", 0.72)])
    values = [{"charge": 6e-15, "threshold_charge": 0.96e-15}, {"charge": -6e-15, "threshold_charge": -2.16e-15}]
    found = pin_capacitances([plan], [made_up(values)], 1.2)["Z"]
    assert found == {"rise": pytest.approx(2e-15), "fall": pytest.approx(3e-15)}


def test_an_input_still_takes_the_larger_whole_swing_charge_in_both_orders():
    plan = ("A", [("rise", None), ("fall", None), ("rise", None), ("fall", None)])
    values = [{"charge": 2.4e-15}, {"charge": -1.2e-15}, {"charge": 3.6e-15}, {"charge": -2.4e-15}]
    for ordered in (values, values[2:] + values[:2]):
        found = pin_capacitances([plan], [made_up(ordered)], 1.2)["A"]
        assert found == {"rise": pytest.approx(3e-15), "fall": pytest.approx(2e-15)}


@pytest.mark.parametrize("value, message", [
    ({"charge": 6e-15, "threshold_charge": None}, "no charge to the delay threshold"),
    ({"charge": 6e-15}, "no charge to the delay threshold"),
    ({"charge": None, "threshold_charge": 1e-15}, "no charge was measured"),
])
def test_a_missing_measure_fails(value, message):
    plan = ("Z", [("rise", 0.6), ("fall", 0.6)])
    with pytest.raises(SwbusError, match=message):
        pin_capacitances([plan], [made_up([value, {"charge": -6e-15, "threshold_charge": -1e-15}])], 1.2)


def test_a_short_or_missing_run_fails():
    plan = ("Z", [("rise", 0.6), ("fall", 0.6)])
    with pytest.raises(SwbusError, match="no value for every edge"):
        pin_capacitances([plan], [made_up([{"charge": 1e-15, "threshold_charge": 1e-16}])], 1.2)
    with pytest.raises(SwbusError, match="no value for every edge"):
        pin_capacitances([plan], [None], 1.2)


def test_a_run_that_ramps_one_way_only_fails():
    # a value of 0 for the edge that was never ramped would be written otherwise
    for plan, values in ((("Z", [("rise", 0.6), ("rise", 0.6)]), [{"charge": 1e-15, "threshold_charge": 1e-16}] * 2),
                         (("A", [("fall", None)]), [{"charge": -1e-15}])):
        with pytest.raises(SwbusError, match="does not ramp the pin both ways"):
            pin_capacitances([plan], [made_up(values)], 1.2)


def test_a_zero_swing_fails():
    plan = ("Z", [("rise", 0.0), ("fall", 0.6)])
    values = [{"charge": 1e-15, "threshold_charge": 1e-16}, {"charge": -1e-15, "threshold_charge": -1e-16}]
    with pytest.raises(SwbusError, match="no charge to the delay threshold"):
        pin_capacitances([plan], [made_up(values)], 1.2)


def test_an_edge_that_never_reaches_the_level_fails():
    with pytest.raises(SwbusError, match="never reaches 1.2 of the swing"):
        crossing([(0.0, 0.0), (1e-10, 1.0)], 1.2)
    with pytest.raises(SwbusError, match="never reaches -0.1 of the swing"):
        crossing([(0.0, 1.0), (1e-10, 0.0)], -0.1)
    # just inside, on both edges
    assert crossing([(0.0, 0.0), (1e-10, 1.0)], 1.0) == pytest.approx(1e-10)
    assert crossing([(0.0, 1.0), (1e-10, 0.0)], 0.25) == pytest.approx(0.75e-10)


# the deck

def test_the_threshold_comes_from_the_header_of_each_edge():
    target = reference("sg13g2")
    header = dataclasses.replace(target.header, thresholds={**target.header.thresholds,
                                                            "output_threshold_pct_rise": 40.0,
                                                            "output_threshold_pct_fall": 70.0})
    bench = bench_of(header)
    run, (_, plan) = z_run(bench, "/nonexistent")
    assert [swing for _, swing in plan] == pytest.approx([0.48, 0.36, 0.48, 0.36])
    ends = [float(t) for t in re.findall(r"threshold_charge integ i\(vz\) from=\S+ to=(\S+)", run.deck)]
    assert len(ends) == 4
    for (edge, _), end in zip(plan, ends):
        shape, _ = bench.edge(SLEW, edge == "rise")
        # a straight ramp from its first point reaches 40% or 70% of the supply
        (t0, v0), (t1, v1) = shape[1], shape[-1]
        level = (0.4 if edge == "rise" else 0.7) * bench.vdd
        assert end == pytest.approx(t0 + (level - v0) * (t1 - t0) / (v1 - v0), rel=1e-9)
    # inputs measure the whole swing alone
    runs, plans = bench.capacitance_runs(SLEW, "/nonexistent")
    for input_run, (pin, _) in zip(runs, plans):
        if pin != "Z":
            assert "threshold_charge" not in input_run.deck and input_run.measures == ("charge",)


def test_z_capacitance_against_a_waveform_integrated_here(tools, tmp_path):
    """The written Z capacitance of sg13g2_ebufn_2 against the source current of the same ramps,
    written out by ngspice and integrated here up to the pin's own crossing of the threshold."""
    bench = bench_of()
    run, plan = z_run(bench, tmp_path / "product")
    measured = pin_capacitances([plan], [execute(run)], bench.vdd)["Z"]

    kit = load_kit("sg13g2")
    vdd, half = bench.vdd, 0.5 * bench.vdd
    found = {"rise": [], "fall": []}
    for level in (0, 1):
        for rising in (True, False):
            shape, end = bench.edge(SLEW, rising)
            lines = ["* Z of a disabled sg13g2_ebufn_2, ramped", *bench.corner.models, f'.include "{kit.spice}"',
                     ".temp 25", "xdut z a te_b vdd 0 sg13g2_ebufn_2", f"vdd vdd 0 {vdd}", f"vte te_b 0 {vdd}",
                     f"va a 0 {level * vdd}", f"vz z 0 pwl({pwl(shape)})",
                     ".option method=gear reltol=1e-4", ".control", "set num_threads=1",
                     f"tran 0.5p {spice_number(end + CAP_SETTLE)} 0 0.5p", "wrdata wave.txt i(vz) v(z)",
                     ".endc", ".end"]
            folder = tmp_path / f"a{level}-{'rise' if rising else 'fall'}"
            folder.mkdir()
            (folder / "deck.sp").write_text("\n".join(lines) + "\n")
            (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{p}'\n" for p in kit.osdi))
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
            assert done.returncode == 0, done.stdout[-2000:]
            data = np.loadtxt(folder / "wave.txt")
            time, current, volts = data[:, 0], data[:, 1], data[:, 3]
            past = volts >= half if rising else volts <= half
            k = int(np.argmax(past))
            assert k > 0 and past[k]
            at = time[k - 1] + (half - volts[k - 1]) * (time[k] - time[k - 1]) / (volts[k] - volts[k - 1])
            keep = (time >= EDGE_START) & (time <= at)
            charge = np.trapezoid(current[keep], time[keep])
            found["rise" if rising else "fall"].append(abs(charge) / half)

    for edge, values in found.items():
        # the two levels differ by far more than the tolerance, so one level alone would fail
        assert max(values) > 1.5 * min(values), (edge, values)
        assert measured[edge] == pytest.approx(sum(values) / 2, rel=0.02), (edge, measured, found)
    # the edges differ by more than the tolerance, so a swapped edge fails
    assert abs(measured["rise"] - measured["fall"]) > 0.05 * measured["rise"]
