import re
import subprocess

import numpy as np
import pytest

from swbus import SwbusError
from swbus.arcs import literal, tristate_arcs
from swbus.bench import Bench, pin_capacitances
from swbus.characterise import record_path
from swbus.cli import main
from swbus.kit import load_kit
from swbus.kitlib import KitCell
from swbus.spice import execute

from conftest import CASES, reference


def kit_cell(function, three_state, enable):
    return KitCell("case", ["A", enable], {"Z": {"function": function, "three_state": three_state}}, (0.01, 1), (0.001, 0.1))


@pytest.mark.parametrize("function, three_state, enable, data_sense, enable_sense", [
    ("A", "TE_B", "TE_B", "positive_unate", "negative_unate"),     # ebufn
    ("(!A)", "(TE_B)", "TE_B", "negative_unate", "negative_unate"),  # einvn
    ("(!A)", "(TE')", "TE", "negative_unate", "positive_unate"),    # einvp
    ("!(A)", "TE_B", "TE_B", "negative_unate", "negative_unate"),    # sg13g2 einvn
])
def test_arcs_follow_function_and_three_state(function, three_state, enable, data_sense, enable_sense):
    arcs = {(a.timing_type, a.edge): a for a in tristate_arcs(kit_cell(function, three_state, enable))}
    assert arcs["combinational", "rise"].timing_sense == data_sense
    assert arcs["three_state_enable", "fall"].timing_sense == enable_sense
    enabling_level = 1 if enable_sense == "positive_unate" else 0
    assert arcs["combinational", "rise"].static == ((enable, enabling_level),)
    rise = arcs["three_state_enable", "rise"]
    fall = arcs["three_state_enable", "fall"]
    assert (rise.hold, fall.hold) == (0, 1)
    assert rise.input_rising == (enabling_level == 1)
    inverted = "!" in function
    assert rise.static == (("A", 0 if inverted else 1),)
    assert fall.static == (("A", 1 if inverted else 0),)


def broken_kit(tmp_path, monkeypatch, replace):
    text = load_kit("sg13g2").source.read_text()
    for old, new in replace.items():
        assert old in text
        text = text.replace(old, new)
    kits = tmp_path / "kits"
    kits.mkdir()
    (kits / "sg13g2.toml").write_text(text)
    monkeypatch.setenv("SWBUS_KITS", str(kits))
    monkeypatch.setenv("SWBUS_GRIDS", str(tmp_path / "grids"))


def stale_record():
    path = record_path(reference("sg13g2"), "sg13g2_ebufn_2")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("{}\n")
    return path


def test_failed_measure_leaves_no_record(tools, tmp_path, monkeypatch, build, capsys):
    netlist = CASES / "netlists" / "open_output.spice"
    broken_kit(tmp_path, monkeypatch, {
        'spice = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"': f'spice = "{netlist}"'})
    record = stale_record()
    assert main(["characterise", "sg13g2", "--cells", "sg13g2_ebufn_2", "--refine"]) != 0
    assert not record.exists()
    assert "out of interval" in capsys.readouterr().err


def test_ngspice_error_exit_leaves_no_record(tools, tmp_path, monkeypatch, build, capsys):
    broken_kit(tmp_path, monkeypatch, {"cornerMOSlv.lib mos_tt": "nokit_models.lib mos_tt"})
    record = stale_record()
    assert main(["characterise", "sg13g2", "--cells", "sg13g2_ebufn_2", "--refine"]) != 0
    assert not record.exists()
    assert "exited with 1" in capsys.readouterr().err


def sg13g2_bench():
    target = reference("sg13g2")
    cell = "sg13g2_ebufn_2"
    return target.kit, target.corner, Bench(target, target.header, cell, target.library.kit_cell(cell))


def ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{p}'\n" for p in load_kit("sg13g2").osdi))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:]
    return run.stdout


def test_z_capacitance_against_ac_admittance(tools, tmp_path, build):
    """The Z run's charge over the whole swing against the small-signal capacitance averaged over the
    swing. The written value is the charge to the delay threshold, which a quasi-static view cannot
    give (tests/test_z_capacitance.py), but the deck's integral over the whole swing it can."""
    kit, corner, bench = sg13g2_bench()
    runs, plans = bench.capacitance_runs(0.1e-9, tmp_path / "product")
    z_run, z_plan = next((run, plan) for run, plan in zip(runs, plans) if plan[0] == "Z")
    measured = {"rise": 0.0, "fall": 0.0}
    for (edge, _), value in zip(z_plan[1], execute(z_run).values):
        measured[edge] = max(measured[edge], abs(value["charge"]) / bench.vdd)

    biases = np.linspace(0.0, bench.vdd, 5)
    lines = ["* second view of the Z capacitance", *bench.corner.models,
             f'.include "{kit.spice}"', ".temp 25",
             "xdut z a te_b vdd 0 sg13g2_ebufn_2", f"vdd vdd 0 {bench.vdd}", f"vte te_b 0 {bench.vdd}",
             "va a 0 0", "vz z 0 dc 0 ac 1", ".control"]
    for level in (0.0, bench.vdd):
        lines.append(f"alter va dc = {level}")
        for bias in biases:
            lines += [f"alter vz dc = {bias}", "ac lin 1 1e6 1e6",
                      "let c = -imag(i(vz))/(2*pi*1e6)", "print c", "destroy all"]
    lines += [".endc", ".end"]
    output = ngspice(tmp_path / "ac", "\n".join(lines) + "\n")
    values = [float(v) for v in re.findall(r"^c\s*=\s*(\S+)", output, re.M)]
    assert len(values) == 2 * len(biases)
    averages = []
    for state in range(2):
        c = values[state * len(biases):(state + 1) * len(biases)]
        averages.append(np.trapezoid(c, biases) / bench.vdd)
    second = max(averages)
    assert max(measured.values()) == pytest.approx(second, rel=0.10, abs=0)
    for edge in ("rise", "fall"):
        assert measured[edge] == pytest.approx(second, rel=0.20, abs=0)


def waveform_crossing(times, values, level, rising):
    above = values >= level if rising else values <= level
    k = int(np.argmax(above))
    assert k > 0 and above[k]
    return times[k - 1] + (level - values[k - 1]) * (times[k] - times[k - 1]) / (values[k] - values[k - 1])


def test_enable_delay_against_waveform(tools, tmp_path, build):
    """The enable rise delay of one point against crossings read from a waveform of a deck written here."""
    kit, corner, bench = sg13g2_bench()
    slew, load = 0.2e-9, 50e-15
    arcs = {(a.timing_type, a.edge): a for a in bench_arcs(bench)}
    delays = {}
    for edge in ("rise", "fall"):
        run = bench.arc_run(arcs["three_state_enable", edge], [(slew, load, 3e-9, 1e-12)], tmp_path / edge)
        delays[edge] = execute(run).values[0]["delay"]

    shape, _ = bench.edge(slew, rising=False)
    pwl = " ".join(f"{t:.6e} {v:.6e}" for t, v in shape)
    deck = "\n".join([
        "* enable edge written out", *bench.corner.models, f'.include "{kit.spice}"', ".temp 25",
        "xdut z a te_b vdd 0 sg13g2_ebufn_2", f"vdd vdd 0 {bench.vdd}", f"va a 0 {bench.vdd}",
        f"vte te_b 0 pwl({pwl})", f"cl z 0 {load}", ".ic v(z)=0",
        ".option method=gear reltol=1e-5", ".control", "tran 0.2p 3n 0 0.2p",
        "wrdata wave.txt v(te_b) v(z)", ".endc", ".end", ""])
    ngspice(tmp_path / "wave", deck)
    data = np.loadtxt(tmp_path / "wave" / "wave.txt")
    time, te_b, z = data[:, 0], data[:, 1], data[:, 3]
    assert z[0] < 0.05 * bench.vdd and z[-1] > 0.95 * bench.vdd
    half = bench.vdd / 2
    second = waveform_crossing(time, z, half, True) - waveform_crossing(time, te_b, half, False)
    assert delays["rise"] == pytest.approx(second, abs=1e-12)
    assert abs(delays["rise"] - delays["fall"]) > 3e-12


def bench_arcs(bench):
    return tristate_arcs(bench.kit_cell)


@pytest.mark.parametrize("expression, pin, inverted", [
    ("A", "A", False), ("(A)", "A", False), ("!A", "A", True), ("!(A)", "A", True), ("(!A)", "A", True),
    ("A'", "A", True), ("(TE')", "TE", True), ("!(!A)", "A", False)])
def test_literal(expression, pin, inverted):
    assert literal(expression, "case") == (pin, inverted)


@pytest.mark.parametrize("expression", ["A&B", "(A|B)", "", "!"])
def test_literal_refuses_more_than_a_pin(expression):
    with pytest.raises(SwbusError, match="single pin"):
        literal(expression, "case")
