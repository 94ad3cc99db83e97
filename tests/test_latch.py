import subprocess

import pytest

from swbus import SwbusError
from swbus.arcs import latch_arcs, latch_pins
from swbus.bench import Bench, point_values
from swbus.constraint import Constraint
from swbus.kit import ROOT
from swbus.kitlib import Liberty
from swbus.liberty import CONSTRAINT_TABLES
from swbus.spice import execute

from conftest import reference

LIBRARIES = {"sky130hd": ROOT / "lib" / "sky130hd" / "swbus_sky130hd_tt_025C_1v80.lib",
             "sg13g2": ROOT / "lib" / "sg13g2" / "swbus_sg13g2_typ_1p20V_25C.lib"}


def latch_bench(kit_name):
    target = reference(kit_name)
    kit = target.kit
    return Bench(target, target.header, kit.latch, target.library.kit_cell(kit.latch))


@pytest.mark.parametrize("kit_name", ["sky130hd", "sg13g2"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_launch_stores_the_other_value_first(tools, tmp_path, kit_name, edge):
    bench = latch_bench(kit_name)
    arc = next(a for a in latch_arcs(bench.kit_cell) if a.launch and a.edge == edge)
    _, end = bench.edge(0.1e-9, True, arc.start)
    value = execute(bench.arc_run(arc, [(0.1e-9, 5e-15, end + 3e-9, 1e-12)], tmp_path / "launch")).values[0]
    timed = point_values(arc, value, bench.header.slew_derate, bench.vdd)
    assert abs(value["before"] - (0.0 if edge == "rise" else bench.vdd)) < 0.1 * bench.vdd
    assert 20e-12 < timed["delay"] < 1e-9


def test_launch_without_the_store_pulse_fails(tools, tmp_path):
    # with the gate low from the operating point sky130_fd_sc_hd__dlxtp_1 solves to Q = 1.8 V
    bench = latch_bench("sky130hd")
    arc = next(a for a in latch_arcs(bench.kit_cell) if a.launch and a.edge == "rise")
    _, end = bench.edge(0.1e-9, True, arc.start)
    run = bench.arc_run(arc, [(0.1e-9, 5e-15, end + 3e-9, 1e-12)], tmp_path / "unstored")
    run.deck = run.deck.replace("1e-10 0 1.5e-10 1.8 6e-10 1.8 6.5e-10 0", "1e-10 0 1.5e-10 0 6e-10 0 6.5e-10 0")
    value = execute(run).values[0]
    with pytest.raises(SwbusError, match="just before the launching edge"):
        point_values(arc, value, bench.header.slew_derate, bench.vdd)


def ramp(at_middle, slew, rising, vdd):
    """A straight full-swing edge whose 20 to 80% time is `slew`, placed by its 50% crossing."""
    full = slew / 0.6
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return f"{at_middle - full / 2:.6e} {low} {at_middle + full / 2:.6e} {high}"


def second_simulation(tmp_path, bench, rows, load):
    """Q at the end, its lowest level and the data-to-Q delay of each row, from a deck written here."""
    enable, data, output = bench.latch
    kit = bench.kit
    vdd = bench.vdd
    ports = " ".join(port.lower() for port in bench.ports)
    lines = [f"* second view of {bench.cell} constraints", *bench.corner.models, f'.include "{kit.spice}"',
             f".temp {bench.corner.temp}", f"xdut {ports} {bench.cell}", f"c1 {output.lower()} 0 {load:.4e}"]
    for port in bench.ports:
        if port in kit.supplies:
            lines.append(f"v{port.lower()} {port.lower()} 0 {bench.supply(port)}")
    lines += [f"vd {data.lower()} 0 0", f"vg {enable.lower()} 0 0", ".option method=gear reltol=1e-4",
              ".control", "set num_threads=1"]
    for index, (data_pwl, gate_pwl, stop, direction) in enumerate(rows):
        lines += [f"alter @vd[pwl] = [ {data_pwl} ]", f"alter @vg[pwl] = [ {gate_pwl} ]",
                  f"tran 1e-12 {stop:.6e} 0 1e-12",
                  f"meas tran final find v({output.lower()}) at={stop - 10e-12:.6e}",
                  f"meas tran low min v({output.lower()}) from=100e-12 to={stop - 10e-12:.6e}",
                  f"meas tran delay trig v({data.lower()}) val={vdd / 2} {direction}=1 "
                  f"targ v({output.lower()}) val={vdd / 2} {direction}=1",
                  f"echo row {index}", "destroy all"]
    lines += [".endc", ".end", ""]
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "deck.sp").write_text("\n".join(lines))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{p}'\n" for p in kit.osdi))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    found, current = [], {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0] in ("final", "low", "delay"):
            current[words[0]] = float(words[2])
        if line.startswith("row "):
            found.append(current)
            current = {}
    assert len(found) == len(rows)
    return found


@pytest.mark.parametrize("kit_name", ["sky130hd", "sg13g2"])
def test_written_setup_against_a_second_simulation(tools, tmp_path, kit_name):
    bench = latch_bench(kit_name)
    enable, data, output = bench.latch
    constraint = Constraint("setup_falling", data, enable, output, "rise")
    axes, values = Liberty(LIBRARIES[kit_name]).constraint(bench.cell, constraint, CONSTRAINT_TABLES[constraint.edge])
    point = (axes[0][0], axes[1][0])
    setup = values[point]
    vdd, start = bench.vdd, 1e-9
    gate_middle = start + 1e-9

    def row(separation):
        gate = f"0 {vdd} {ramp(gate_middle, point[1], False, vdd)}"
        data_wave = f"0 0 {ramp(gate_middle - separation, point[0], True, vdd)}"
        return data_wave, gate, gate_middle + 3e-9, "rise"

    settled, at, short = second_simulation(tmp_path, bench, [row(0.9e-9), row(setup), row(setup - 2e-12)],
                                           bench.kit_cell.load_range[0] * 1e-12)
    assert settled["final"] > 0.9 * vdd
    assert at["final"] > 0.9 * vdd and at["delay"] <= 1.1 * settled["delay"]
    assert short["final"] < 0.9 * vdd or short.get("delay", float("inf")) > 1.1 * settled["delay"]


@pytest.mark.parametrize("kit_name", ["sky130hd", "sg13g2"])
def test_written_hold_against_a_second_simulation(tools, tmp_path, kit_name):
    bench = latch_bench(kit_name)
    enable, data, output = bench.latch
    constraint = Constraint("hold_falling", data, enable, output, "fall")
    axes, values = Liberty(LIBRARIES[kit_name]).constraint(bench.cell, constraint, CONSTRAINT_TABLES[constraint.edge])
    point = (axes[0][0], axes[1][0])
    hold = values[point]
    vdd, gate_middle = bench.vdd, 2e-9

    def row(separation):
        gate = f"0 {vdd} {ramp(gate_middle, point[1], False, vdd)}"
        data_wave = f"0 {vdd} {ramp(gate_middle + separation, point[0], False, vdd)}"
        return data_wave, gate, gate_middle + 3e-9, "fall"

    at, short = second_simulation(tmp_path, bench, [row(hold), row(hold - 2e-12)],
                                  bench.kit_cell.load_range[0] * 1e-12)
    assert at["low"] >= 0.9 * vdd
    assert short["low"] < 0.9 * vdd
