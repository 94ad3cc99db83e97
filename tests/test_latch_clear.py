import subprocess

import pytest

from swbus.arcs import latch_arcs
from swbus.bench import Bench
from swbus import SwbusError
from swbus.constraint import (MAX_RECOVERY_TRANSIENTS, MAX_TRANSIENTS, Constraint, constraint_run, latch_constraints,
                              limit_groups)
from swbus.kit import ROOT
from swbus.kitlib import Liberty, unquoted
from swbus.liberty import CONSTRAINT_TABLES

from conftest import reference

LIBRARY = ROOT / "lib" / "sky130hdll" / "swbus_sky130hdll_tt_025C_1v80.lib"
CELL = "sky130_fd_sc_hdll__dlrtp_1"


@pytest.fixture(scope="module")
def bench():
    target = reference("sky130hdll")
    return Bench(target, target.header, CELL, target.library.kit_cell(CELL))


def ramp(at_middle, slew, rising, header, vdd):
    """A straight full-swing edge of library slew `slew`, placed by its 50% crossing: the 20 to 80%
    time is the slew times slew_derate_from_library, so the whole ramp is that over 0.6."""
    full = slew * header.slew_derate / 0.6
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return f"{at_middle - full / 2:.6e} {low} {at_middle + full / 2:.6e} {high}"


def simulate(tmp_path, bench, rows, load, measures):
    """Each row (D, GATE, RESET_B waveforms, stop) in a deck written here, with its own measures."""
    vdd = bench.vdd
    ports = " ".join(port.lower() for port in bench.ports)
    lines = [f"* second view of {CELL}", *bench.corner.models, f'.include "{bench.kit.schematic()}"',
             f".temp {bench.corner.temp}", f"xdut {ports} {CELL}", f"c1 q 0 {load:.4e}"]
    lines += [f"v{port.lower()} {port.lower()} 0 {bench.supply(port)}" for port in bench.ports
              if port in bench.kit.supplies]
    lines += ["vd d 0 0", "vg gate 0 0", "vr reset_b 0 0", ".option method=gear reltol=1e-4",
              ".control", "set num_threads=1"]
    for index, (data, gate, reset, stop) in enumerate(rows):
        lines += [f"alter @vd[pwl] = [ {data} ]", f"alter @vg[pwl] = [ {gate} ]",
                  f"alter @vr[pwl] = [ {reset} ]", f"tran 1e-12 {stop:.6e} 0 1e-12"]
        lines += [line.format(stop=stop, half=vdd / 2) for line in measures]
        lines += [f"echo row {index}", "destroy all"]
    lines += [".endc", ".end", ""]
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "deck.sp").write_text("\n".join(lines))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    found, current = [], {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=":
            try:
                current[words[0]] = float(words[2])
            except ValueError:
                pass
        if line.startswith("row "):
            found.append(current)
            current = {}
    assert len(found) == len(rows)
    return found


def reset_against_gate(point, reset_middle, gate_middle, header, vdd):
    """D held high, GATE falling and RESET_B rising, each edge placed by its 50% crossing."""
    gate = f"0 {vdd} {ramp(gate_middle, point[1], False, header, vdd)}"
    reset = f"0 0 {ramp(reset_middle, point[0], True, header, vdd)}"
    return f"0 {vdd}", gate, reset, gate_middle + 3e-9


def written(bench, kind, edge):
    constraint = Constraint(kind, "RESET_B", "GATE", "Q", edge, "RESET_B")
    axes, values = Liberty(LIBRARY).constraint(CELL, constraint, CONSTRAINT_TABLES[edge])
    point = (axes[0][1], axes[1][1])
    return point, values[point]


def test_clear_arc_is_positive_unate_without_when():
    timings = [t for t in Liberty(LIBRARY).timings(CELL, "Q") if unquoted(t["related_pin"]) == "RESET_B"]
    assert len(timings) == 1
    (timing,) = timings
    assert unquoted(timing["timing_type"]) == "clear"
    assert unquoted(timing["timing_sense"]) == "positive_unate"
    assert timing["when"] is None
    assert timing.get_groups("cell_fall") and timing.get_groups("fall_transition")
    assert not timing.get_groups("cell_rise") and not timing.get_groups("rise_transition")


def test_clear_arc_runs_from_a_stored_one_with_the_gate_low(bench):
    (arc,) = [a for a in latch_arcs(bench.kit_cell) if a.clear]
    assert (arc.related, arc.edge, arc.input_rising) == ("RESET_B", "fall", False)
    assert dict(arc.static) == {"D": 1, "GATE": 0}


def test_clear_table_is_the_slowest_side_state(tools, tmp_path, bench):
    """With no `when`, the table must be the slowest state in which RESET_B falling clears Q: the
    gate high with D high, or the gate low after storing 1 with D at either level."""
    library = Liberty(LIBRARY)
    slews, loads, delays = library.table(CELL, "Q", "RESET_B", "clear", "cell_fall")
    time, load_unit = library.header.scale["time_unit"], library.header.scale["capacitive_load_unit"]
    slew, load, table = slews[2] * time, loads[2] * load_unit, delays[2][2] * time
    vdd, header = bench.vdd, library.header
    edge = ramp(2e-9, slew, False, header, vdd)
    store = f"0 0 1e-10 0 1.5e-10 {vdd} 6e-10 {vdd} 6.5e-10 0"
    rows = [(f"0 {vdd}", f"0 {vdd}", f"0 {vdd} {edge}", 4e-9),
            (f"0 {vdd} 1e-9 {vdd} 1.05e-9 0", store, f"0 {vdd} {edge}", 4e-9),
            (f"0 {vdd}", store, f"0 {vdd} {edge}", 4e-9)]
    measures = ["meas tran before find v(q) at=1.9e-9",
                "meas tran delay trig v(reset_b) val={half} fall=1 targ v(q) val={half} fall=1"]
    gate_high, stored_low, stored_high = simulate(tmp_path, bench, rows, load, measures)
    assert all(row["before"] > 0.9 * vdd for row in (gate_high, stored_low, stored_high))
    slowest = max(row["delay"] for row in (gate_high, stored_low, stored_high))
    assert slowest > gate_high["delay"]
    assert abs(table - slowest) <= max(0.05 * slowest, 2e-12)


def test_recovery_stores_one_ps_ahead_of_the_written_value_and_not_one_ps_after(tools, tmp_path, bench):
    """Recovery: RESET_B rises `separation` ahead of GATE falling with D high; Q must reach 1 no more
    than 10% later than with RESET_B 2 ns ahead."""
    point, recovery = written(bench, "recovery_falling", "rise")
    header, vdd, gate_middle = Liberty(LIBRARY).header, bench.vdd, 3e-9

    def row(separation):
        return reset_against_gate(point, gate_middle - separation, gate_middle, header, vdd)

    measures = ["meas tran final find v(q) at={stop}-10e-12",
                "meas tran delay trig v(reset_b) val={half} rise=1 targ v(q) val={half} rise=1"]
    settled, ahead, after = simulate(tmp_path, bench, [row(2e-9), row(recovery + 1e-12), row(recovery - 1e-12)],
                                     bench.kit_cell.load_range[0] * 1e-12, measures)
    assert settled["final"] > 0.9 * vdd
    assert ahead["final"] > 0.9 * vdd and ahead["delay"] <= 1.1 * settled["delay"]
    assert after["final"] < 0.9 * vdd or after.get("delay", float("inf")) > 1.1 * settled["delay"]


def test_removal_keeps_q_low_one_ps_after_the_written_value_and_not_one_ps_before(tools, tmp_path, bench):
    """Removal: RESET_B rises `separation` after GATE falls with D high; Q must stay within 10% of 0 V."""
    point, removal = written(bench, "removal_falling", "rise")
    header, vdd, gate_middle = Liberty(LIBRARY).header, bench.vdd, 2e-9

    def row(separation):
        return reset_against_gate(point, gate_middle + separation, gate_middle, header, vdd)

    measures = ["meas tran high max v(q) from=100e-12 to={stop}-10e-12"]
    later, earlier = simulate(tmp_path, bench, [row(removal + 1e-12), row(removal - 1e-12)],
                              bench.kit_cell.load_range[0] * 1e-12, measures)
    assert later["high"] <= 0.1 * vdd
    assert earlier["high"] > 0.1 * vdd


def test_reset_pulse_clears_one_ps_wider_than_the_written_value_and_not_one_ps_narrower(tools, tmp_path, bench):
    """The reset's pulse width: a low pulse of RESET_B between its 50% crossings after the latch stored 1
    with D held high; Q must end within 10% of 0 V."""
    library = Liberty(LIBRARY)
    constraint = Constraint("min_pulse_width", "RESET_B", "RESET_B", "Q", "fall", "RESET_B")
    axes, values = library.constraint(CELL, constraint, CONSTRAINT_TABLES["fall"])
    slew = axes[0][0]
    width = values[(slew,)]
    header, vdd, start = library.header, bench.vdd, 2e-9
    full = slew * header.slew_derate / 0.6
    # the written width is far wider than its edges here, so the pulse needs no clipping
    assert width > 2 * full
    store = f"0 0 1e-10 0 1.5e-10 {vdd} 6e-10 {vdd} 6.5e-10 0"

    def row(pulse):
        reset = f"0 {vdd} {ramp(start, slew, False, header, vdd)} {ramp(start + pulse, slew, True, header, vdd)}"
        return f"0 {vdd}", store, reset, start + 3e-9

    measures = ["meas tran before find v(q) at=1.9e-9", "meas tran final find v(q) at={stop}-10e-12"]
    wider, narrower = simulate(tmp_path, bench, [row(width + 1e-12), row(width - 1e-12)],
                               bench.kit_cell.load_range[0] * 1e-12, measures)
    assert wider["before"] > 0.9 * vdd and narrower["before"] > 0.9 * vdd
    assert wider["final"] < 0.1 * vdd
    assert narrower["final"] > 0.1 * vdd


def test_recovery_and_removal_have_a_limit_of_their_own():
    constraints = latch_constraints("GATE", "D", "Q", ("RESET_B", 0))
    (data, first), (recovery, second) = limit_groups(constraints)
    assert (first, second) == (MAX_TRANSIENTS, MAX_RECOVERY_TRANSIENTS) == (3000, 1500)
    assert {c.kind for c in recovery} == {"recovery_falling", "removal_falling"}
    assert {c.name for c in data} >= {"GATE-GATE.min_pulse_width.rise", "RESET_B-RESET_B.min_pulse_width.fall"}
    # a latch without a clear pin keeps one group
    assert [limit for _, limit in limit_groups(latch_constraints("GATE", "D", "Q"))] == [3000]


def test_an_active_high_clear_is_refused():
    with pytest.raises(SwbusError, match="active-high"):
        latch_constraints("GATE", "D", "Q", ("CLEAR", 1))


def test_levels_of_the_clear_constraints():
    by_name = {c.name: c for c in latch_constraints("GATE", "D", "Q", ("RESET_B", 0))}
    assert by_name["RESET_B-GATE.recovery_falling.rise"].levels == (1,)
    assert by_name["RESET_B-GATE.removal_falling.rise"].levels == (1,)
    assert by_name["RESET_B-RESET_B.min_pulse_width.fall"].levels == (0,)
    assert by_name["GATE-GATE.min_pulse_width.rise"].levels == (1, 0)


def test_a_run_that_mixes_d_and_reset_rows_fails(tmp_path, bench):
    by_name = {c.name: c for c in latch_constraints("GATE", "D", "Q", ("RESET_B", 0))}
    point = (0.1e-9, 0.1e-9)
    rows = [(by_name["D-GATE.setup_falling.rise"], 1, point, 0.1e-9),
            (by_name["RESET_B-GATE.recovery_falling.rise"], 1, point, 0.1e-9)]
    with pytest.raises(SwbusError, match="mixes"):
        constraint_run(bench, rows, tmp_path, 1e-15)
    setup, recovery = (constraint_run(bench, [row], tmp_path / row[0].kind, 1e-15).deck for row in rows)
    # D moves with RESET_B held high; RESET_B moves with D held high
    assert "alter @vd[pwl]" in setup and "vreset_b reset_b 0 pwl(0 1.8 1 1.8)" in setup
    assert "alter @vreset_b[pwl]" in recovery and "vd d 0 pwl(0 1.8 1 1.8)" in recovery
