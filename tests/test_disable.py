import numpy as np
import pytest

from swbus import SwbusError
from swbus.arcs import tristate_arcs
from swbus.bench import Bench, check_initial
from swbus.header import disable_current_pct
from swbus.spice import execute

from conftest import CASES, reference
from test_characterise import broken_kit, ngspice, waveform_crossing

SLEW = 0.1e-9


def stand_in_bench(tmp_path, monkeypatch, netlist):
    broken_kit(tmp_path, monkeypatch, {
        'spice = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"':
            f'spice = "{CASES / "netlists" / netlist}"'})
    target = reference("sg13g2")
    return Bench(target, target.header, "sg13g2_ebufn_2", target.library.kit_cell("sg13g2_ebufn_2"))


def disable_values(bench, folder, share):
    values = {}
    for arc in tristate_arcs(bench.kit_cell):
        if arc.disable:
            run = bench.disable_run(arc, [(SLEW, 8e-9, 1e-12)], folder / arc.edge, share)
            values[arc.edge] = execute(run).values[0]
    return values


def disable_delays(bench, folder, share):
    return {edge: value["delay"] for edge, value in disable_values(bench, folder, share).items()}


def trigger(bench):
    edge = bench.header.input_edge(SLEW)
    return 100e-12 + np.interp(0.5, [v for _, v in edge], [t for t, _ in edge])


@pytest.mark.parametrize("netlist, low_to_z, high_to_z", [
    ("disable_order_a.spice", 3.005e-9, 3.505e-9),
    ("disable_order_b.spice", 3.505e-9, 3.005e-9),
])
def test_criterion_either_side_of_its_share(tools, tmp_path, monkeypatch, build, netlist, low_to_z, high_to_z):
    """The current holds 20.1% of its first value for a nanosecond before it drops to 19.9%."""
    bench = stand_in_bench(tmp_path, monkeypatch, netlist)
    share = disable_current_pct(bench.header, bench.kit) / 100
    assert share == 0.2
    delays = disable_delays(bench, tmp_path / "runs", share)
    start = trigger(bench)
    assert delays["rise"] == pytest.approx(low_to_z - start, abs=5e-12)
    assert delays["fall"] == pytest.approx(high_to_z - start, abs=5e-12)


def test_criterion_follows_the_share(tools, tmp_path, monkeypatch, build):
    bench = stand_in_bench(tmp_path, monkeypatch, "disable_order_a.spice")
    delays = disable_delays(bench, tmp_path / "runs", 0.10)
    assert delays["rise"] == pytest.approx(5.005e-9 - trigger(bench), abs=5e-12)
    assert delays["fall"] == pytest.approx(5.505e-9 - trigger(bench), abs=5e-12)


def test_disable_delay_against_waveform(tools, tmp_path, build):
    """One disable delay against the current read from a waveform of a deck written here."""
    target = reference("sg13g2")
    kit, header = target.kit, target.header
    cell = "sg13g2_ebufn_2"
    bench = Bench(target, header, cell, target.library.kit_cell(cell))
    share = disable_current_pct(header, kit) / 100
    values = disable_values(bench, tmp_path / "product", share)
    delays = {edge: value["delay"] for edge, value in values.items()}
    transitions = {edge: value["transition"] for edge, value in values.items()}

    vdd = bench.vdd
    shape, _ = bench.edge(SLEW, rising=True)
    pwl = " ".join(f"{t:.6e} {v:.6e}" for t, v in shape)
    deck = "\n".join([
        "* driver turned off against a source at half the supply", *bench.corner.models,
        f'.include "{kit.spice}"', ".temp 25",
        f"xdut z a te_b vdd 0 {cell}", f"vdd vdd 0 {vdd}", "va a 0 0", f"vte te_b 0 pwl({pwl})",
        f"vz z 0 {vdd / 2}", ".option method=gear reltol=1e-5", ".control", "tran 0.1p 2n 0 0.1p",
        "wrdata wave.txt v(te_b) i(vz)", ".endc", ".end", ""])
    ngspice(tmp_path / "wave", deck)
    data = np.loadtxt(tmp_path / "wave" / "wave.txt")
    time, te_b, current = data[:, 0], data[:, 1], np.abs(data[:, 3])
    initial = np.interp(100e-12, time, current)
    level = share * initial
    above = np.nonzero(current > level)[0]
    k = above[-1]
    off = time[k] + (level - current[k]) * (time[k + 1] - time[k]) / (current[k + 1] - current[k])
    on = waveform_crossing(time, te_b, vdd / 2, True)
    assert delays["rise"] == pytest.approx(off - on, abs=1e-12)
    assert abs(delays["rise"] - delays["fall"]) > 10e-12

    def last_fall(share_of_initial):
        level = share_of_initial * initial
        k = np.nonzero(current > level)[0][-1]
        return time[k] + (level - current[k]) * (time[k + 1] - time[k]) / (current[k + 1] - current[k])

    transition = last_fall(header.threshold("slew_lower_threshold_pct", "rise")) - \
        last_fall(header.threshold("slew_upper_threshold_pct", "rise"))
    assert transitions["rise"] == pytest.approx(transition, abs=1e-12)
    assert abs(transitions["rise"] - transitions["fall"]) > 3e-12


@pytest.mark.parametrize("edge, current, good", [
    ("rise", -1.1e-6, True), ("rise", -0.9e-6, False), ("rise", 1e-3, False),
    ("fall", 1.1e-6, True), ("fall", 0.9e-6, False), ("fall", -1e-3, False)])
def test_current_before_the_edge(edge, current, good):
    arc = next(a for a in tristate_arcs(reference("sg13g2").library.kit_cell("sg13g2_ebufn_2"))
               if a.disable and a.edge == edge)
    if good:
        check_initial(arc, current)
    else:
        with pytest.raises(SwbusError, match="carries"):
            check_initial(arc, current)
