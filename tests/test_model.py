import dataclasses
import json
import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from swbus import SwbusError
from swbus import model
from swbus.target import target_of

from conftest import run_patched

TAU = 10e-12


def exact_peak(eta, consts):
    grid = np.linspace(0, 10 * consts.G1 * TAU, 200001)
    pulse = -model.exact_noise(grid, eta, TAU, 2)
    index = np.argmax(pulse)
    return grid[index], pulse[index]


def moments(values, grid):
    """Area and first moment of a sampled response."""
    return np.trapezoid(values, grid), np.trapezoid(grid * values, grid)


@pytest.mark.parametrize("eta", [0.5, 1.0, 2.0])
def test_constants_against_numerical_inverse_laplace(eta):
    # each constant pair keeps the area and first moment of its response; both are taken here from
    # the fixed-Talbot inversion of the s-domain expressions, sampled to 80 G0 tau
    consts = model.constants(eta, TAU, 2)
    step, pulse, noisy = model.transforms(eta, TAU, 2)
    grid = np.linspace(1e-16, 80 * consts.G0 * TAU, 20001)

    area, first = moments(1 - model.talbot(step, grid), grid)
    assert (first / area / TAU, area**2 / first) == (pytest.approx(consts.G0, rel=0.01),
                                                     pytest.approx(consts.A0, rel=0.01))
    area, first = moments(model.talbot(pulse, grid), grid)
    time = first / (2 * area)
    assert (time / TAU, area / time**2) == (pytest.approx(consts.G1, rel=0.01), pytest.approx(consts.A1, rel=0.01))
    area, first = moments(1 - model.talbot(noisy, grid), grid)
    assert (first / area / TAU, area**2 / first) == (pytest.approx(consts.G2, rel=0.01),
                                                     pytest.approx(consts.A2, rel=0.01))


@pytest.mark.parametrize("aggressor_tau", [2.5 * TAU, 0.4 * TAU])
def test_unequal_noise_constants_against_numerical_inverse_laplace(aggressor_tau):
    # aggressors slower and faster than the victim
    consts, base = model.noise_constants(0.7, TAU, aggressor_tau, 2)
    _, pulse, _ = model.transforms(0.7, TAU, 2, aggressor_tau)
    grid = np.linspace(1e-16, 200 * max(TAU, aggressor_tau), 40001)
    area, first = moments(model.talbot(pulse, grid), grid)
    time = first / (2 * area)
    assert time == pytest.approx(consts.G1 * base, rel=0.01)
    assert area / time**2 == pytest.approx(consts.A1, rel=0.01)
    assert area == pytest.approx(2 * 0.7 * TAU, rel=0.01)


def node_solution(eta, tau, aggressor_tau, s, victim_input, aggressor_input):
    """Victim voltage from the three node equations: each line CT to ground and Cc = eta CT to each
    neighbour, the neighbours' outer Cc grounded."""
    ground = 10e-15
    coupling = eta * ground
    victim, aggressor = ground / tau, ground / aggressor_tau
    admittance = np.array([
        [victim + s * ground + 2 * s * coupling, -s * coupling, -s * coupling],
        [-s * coupling, aggressor + s * ground + 2 * s * coupling, 0.0],
        [-s * coupling, 0.0, aggressor + s * ground + 2 * s * coupling],
    ])
    currents = np.array([victim * victim_input, aggressor * aggressor_input, aggressor * aggressor_input])
    return np.linalg.solve(admittance, currents)[0]


def test_unequal_tau_transforms_against_node_equations():
    # DR-29: the step's zero lies at the aggressors' tau; main's code gave 2.630e-11 here
    eta, aggressor_tau, s = 0.7, 4e-12, 3e10
    step, pulse, _ = model.transforms(eta, TAU, 2, aggressor_tau)
    expected = node_solution(eta, TAU, aggressor_tau, s, 1 / s, 0.0)
    assert expected == pytest.approx(1.969e-11, rel=1e-3)
    assert step(s) == pytest.approx(expected, rel=1e-12)
    assert pulse(s) == pytest.approx(node_solution(eta, TAU, aggressor_tau, s, 0.0, 1 / s), rel=1e-12)
    # and in the other order, aggressors slower than the victim
    step, pulse, _ = model.transforms(eta, aggressor_tau, 2, TAU)
    assert step(s) == pytest.approx(node_solution(eta, aggressor_tau, TAU, s, 1 / s, 0.0), rel=1e-12)
    assert pulse(s) == pytest.approx(node_solution(eta, aggressor_tau, TAU, s, 0.0, 1 / s), rel=1e-12)


def test_noise_constants_at_equal_tau_are_the_papers():
    consts, base = model.noise_constants(1.0, TAU, TAU, 2)
    assert base == TAU
    assert consts == model.constants(1.0, TAU, 2)


def test_talbot_against_partial_fractions():
    step, pulse, _ = model.transforms(1.0, TAU, 2)
    grid = np.array([0.3, 1.0, 4.0, 20.0]) * TAU
    assert model.talbot(step, grid) == pytest.approx(model.exact_signal(grid, 1.0, TAU), abs=1e-7)
    assert model.talbot(pulse, grid) == pytest.approx(model.exact_noise(grid, 1.0, TAU, 2, sign=1), abs=1e-7)
    with pytest.raises(SwbusError):
        model.talbot(step, np.array([0.0, TAU]))


@pytest.mark.parametrize("aggressor_tau", [TAU, 0.4 * TAU, 2.5 * TAU])
def test_linear_circuit_against_talbot(aggressor_tau):
    circuit = model.LinearCircuit(0.7, TAU, aggressor_tau, 2)
    step, pulse, _ = model.transforms(0.7, TAU, 2, aggressor_tau)
    grid = np.array([0.3, 1.0, 4.0, 20.0, 60.0]) * TAU
    assert circuit.signal(grid) == pytest.approx(model.talbot(step, grid), abs=1e-7)
    assert circuit.noise(grid, sign=1) == pytest.approx(model.talbot(pulse, grid), abs=1e-7)
    assert circuit.noise(grid) == pytest.approx(-model.talbot(pulse, grid), abs=1e-7)
    assert circuit.signal(np.array([-TAU, 0.0])) == pytest.approx([0.0, 0.0], abs=1e-12)


def test_linear_circuit_at_equal_tau_is_the_exact_response():
    circuit = model.LinearCircuit(1.0, TAU, TAU, 2)
    grid = np.array([0.3, 1.0, 4.0, 20.0]) * TAU
    assert circuit.signal(grid) == pytest.approx(model.exact_signal(grid, 1.0, TAU), abs=1e-12)
    assert circuit.noise(grid) == pytest.approx(model.exact_noise(grid, 1.0, TAU, 2), abs=1e-12)


def test_linear_circuit_needs_distinct_poles():
    with pytest.raises(SwbusError, match="coincide"):
        model.LinearCircuit(0.0, TAU, TAU, 2)
    # uncoupled with unequal taus the zero cancels the aggressors' pole and leaves a plain RC
    circuit = model.LinearCircuit(0.0, TAU, 0.4 * TAU, 2)
    grid = np.array([0.5, 2.0]) * TAU
    assert circuit.signal(grid) == pytest.approx(1 - np.exp(-grid / TAU), abs=1e-12)
    assert circuit.noise(grid) == pytest.approx([0.0, 0.0], abs=1e-12)
    for values in ((1.0, 0.0, TAU, 2), (1.0, TAU, math.nan, 2), (1.0, TAU, TAU, 3)):
        with pytest.raises(SwbusError):
            model.LinearCircuit(*values)


def bisected_crossing(total, start, stop, points=40001):
    """A second search, written here: the last change of side on a sampled grid, closed by halving."""
    grid = np.linspace(start, stop, points)
    above = total(grid) >= 0.5
    change = np.nonzero(above[1:] != above[:-1])[0][-1]
    low, high = grid[change], grid[change + 1]
    for _ in range(100):
        middle = 0.5 * (low + high)
        if middle in (low, high):
            break
        low, high = (low, middle) if total(np.array([middle]))[0] >= 0.5 else (middle, high)
    return high


def test_delays_in_blocks_match_a_second_search():
    # offsets on both sides, one of them just after the crossing where the sum crosses three times
    consts = model.constants(1.0, TAU, 2)
    nominal = model.nominal_delay(consts, TAU)
    offsets = np.array([-60e-12, nominal + 0.1 * TAU, 0.0, 5e-12, -3e-12])
    found = model.delays(offsets, consts, TAU)
    for offset, value in zip(offsets, found):
        def total(t):
            return model.signal(t, consts, TAU) + model.noise(t - offset, consts, TAU)

        stop = max(0.0, offset) + 40 * max(consts.G0, consts.G1) * TAU
        assert value == pytest.approx(bisected_crossing(total, min(0.0, offset), stop), rel=1e-12, abs=0)
        assert model.delay(offset, consts, TAU) == value
    assert found[1] > nominal * 1.05


def test_linear_delays_take_the_last_crossing():
    circuit = model.LinearCircuit(1.0, TAU, 0.4 * TAU, 2)
    quiet = model.last_crossing(circuit.signal, 0.0, 200 * TAU)
    far, simultaneous, late = circuit.delays([-400 * TAU, 0.0, quiet + 0.1 * TAU])
    assert far == pytest.approx(quiet, rel=1e-9, abs=0)
    assert simultaneous > quiet
    total = circuit.signal(np.array([late * (1 - 1e-6)])) + circuit.noise(np.array([late * (1 - 1e-6)]) - quiet - 0.1 * TAU)
    assert total[0] < 0.5 and late > quiet + 0.1 * TAU
    with pytest.raises(SwbusError, match="still below"):
        circuit.delays([0.0, 1e-9], window=0.5)


def test_block_search_fails_on_any_row():
    def ramp(t, rows):
        return t / np.array([1.0, 4.0])[rows, None]

    assert model.last_crossings(ramp, [0.0, 0.0], [1.0, 4.0]) == pytest.approx([0.5, 2.0])
    with pytest.raises(SwbusError, match="still below"):
        model.last_crossings(ramp, [0.0, 0.0], [1.0, 1.0])
    with pytest.raises(SwbusError, match="never crosses"):
        model.last_crossings(ramp, [0.0, 2.5], [1.0, 4.0])
    with pytest.raises(SwbusError, match="forward"):
        model.last_crossings(ramp, [0.0, 1.0], [1.0, 1.0])


# Listed miss: the single-pole fit places the half-swing crossing 1.9 %, 2.5 % and 2.1 % late
# against the exact two-pole step (doc/crosstalk.rst, accuracy of the fits), beyond this 1 %.
@pytest.mark.xfail(strict=True, reason="listed miss: eq. 7 is 1.9 to 2.5 % late against the exact step")
@pytest.mark.parametrize("eta", [0.5, 1.0, 2.0])
def test_nominal_delay_against_exact_step(eta):
    consts = model.constants(eta, TAU, 2)
    exact = model.last_crossing(lambda t: model.exact_signal(t, eta, TAU), 0, 40 * consts.G0 * TAU)
    assert model.nominal_delay(consts, TAU) == pytest.approx(exact, rel=0.01, abs=0)


# The double pole at G1*tau keeps the area and centroid of the two-pole pulse, which peaks earlier
# and higher. The tolerances are the measured misses rounded up to the next 0.1 %.
@pytest.mark.parametrize("eta, time_tolerance, height_tolerance", [
    (0.5, 0.094, 0.022),
    (1.0, 0.185, 0.040),
    (2.0, 0.298, 0.058),
])
def test_noise_peak_against_exact_pulse(eta, time_tolerance, height_tolerance):
    consts = model.constants(eta, TAU, 2)
    time, height = exact_peak(eta, consts)
    assert consts.G1 * TAU == pytest.approx(time, rel=time_tolerance, abs=0)
    assert consts.A1 * consts.G1 * TAU / math.e == pytest.approx(height, rel=height_tolerance, abs=0)


# measured misses 0.39 %, 0.10 % and 0.12 %
@pytest.mark.parametrize("eta, tolerance", [(0.5, 0.004), (1.0, 0.001), (2.0, 0.0012)])
def test_noisy_transition_against_exact_response(eta, tolerance):
    consts = model.constants(eta, TAU, 2)

    def response(t):
        return model.exact_signal(t, eta, TAU) + model.exact_noise(t, eta, TAU, 2)

    exact = model.last_crossing(response, 0, 60 * consts.G2 * TAU, 0.9)
    assert model.transition_time(consts, TAU, noisy=True) == pytest.approx(exact, rel=tolerance, abs=0)


def test_quiet_neighbours_leave_signal_constants():
    consts = model.constants(1.0, TAU, 0)
    assert (consts.G2, consts.A2, consts.A1) == (consts.G0, consts.A0, 0.0)


def test_nominal_delay_hand_calculation():
    # eta 1: G0 = 11/3, A0 = 9/11
    # tDnom = 11/3 * 10 ps * ln(18/11) = 36.6667 ps * 0.492477 = 18.0575 ps
    consts = model.constants(1.0, TAU, 2)
    assert consts.G0 == pytest.approx(11 / 3)
    assert consts.A0 == pytest.approx(9 / 11)
    assert model.nominal_delay(consts, TAU) == pytest.approx(18.0575e-12, rel=1e-5, abs=0)


def test_overlap_threshold_hand_calculation():
    # eta 1, SW 2, tau 10 ps, Nlim 0.05: G1 = 3, A1 tau = 2/9, peak = 2/(3e) = 0.245253
    # peak * k / e^(k-1) for k = 1 to 4: 0.2453, 0.1804, 0.0996, 0.0488, so k = 4 and dk = 120 ps
    # n(dk) = -(2/9) * 12 * e^-4 = -0.048842
    # t(dk) = 36.6667 ps * ln(1.636364 / 0.902317) = 36.6667 ps * 0.595266 = 21.8264 ps
    # alpha = 21.8264 ps - 120 ps = -98.1736 ps
    consts = model.constants(1.0, TAU, 2)
    threshold = model.overlap_threshold(consts, TAU, 0.05)
    assert threshold.k == 4
    assert threshold.duration == pytest.approx(120e-12, rel=1e-12, abs=0)
    assert threshold.delay == pytest.approx(21.8264e-12, rel=1e-5, abs=0)
    assert threshold.offset == pytest.approx(-98.1736e-12, rel=1e-5, abs=0)
    assert model.delay(threshold.offset, consts, TAU) == pytest.approx(threshold.delay, rel=1e-9, abs=0)


def test_bounds_hand_calculation():
    # simultaneous: 2 A1 G1 tau = 4/3, 2 A0 e / (e - 4/3) = 3.211742, ln = 1.166814, times 36.6667 ps
    # offset, Nlim 0.05: ln(1.636364 / 0.9) = 0.597837, times 36.6667 ps
    consts = model.constants(1.0, TAU, 2)
    assert model.simultaneous_bound(consts, TAU) == pytest.approx(42.7832e-12, rel=1e-5, abs=0)
    assert model.offset_bound(consts, TAU, 0.05) == pytest.approx(21.9207e-12, rel=1e-5, abs=0)


def test_transition_time_hand_calculation():
    # noise-free: 11/3 * ln(90/11) = 3.66667 * 2.101914, noisy SW 2: G2 = 23/5, A2 = 25/23
    # and 4.6 * ln(250/23) = 4.6 * 2.385967
    consts = model.constants(1.0, TAU, 2)
    assert (consts.G2, consts.A2) == (pytest.approx(4.6), pytest.approx(25 / 23))
    assert model.transition_time(consts, TAU) == pytest.approx(77.0702e-12, rel=1e-5, abs=0)
    assert model.transition_time(consts, TAU, noisy=True) == pytest.approx(109.7545e-12, rel=1e-5, abs=0)


@pytest.mark.parametrize("eta, tau, sw", [
    (1.0, 0.0, 2),
    (-1e-12, TAU, 2),
    (1.0, TAU, 3),
    (1.0, TAU, -1e-9),
    (1.0, TAU, 2 + 1e-9),
    (math.nan, TAU, 2),
    (1.0, math.inf, 2),
    (1.0, TAU, math.nan),
])
def test_invalid_inputs_raise(eta, tau, sw):
    with pytest.raises(SwbusError):
        model.constants(eta, tau, sw)


def test_limits_of_constants_accepted():
    assert model.constants(0.0, TAU, 2).A1 == 0.0
    assert model.constants(1.0, TAU, 0).A1 == 0.0
    assert model.constants(1.0, TAU, 2).A1 > 0


def test_invalid_waveform_arguments_raise():
    consts = model.constants(1.0, TAU, 2)
    with pytest.raises(SwbusError):
        model.signal(np.array([0.0, math.nan]), consts, TAU)
    with pytest.raises(SwbusError):
        model.noise(1e-12, consts, TAU, sign=0)
    with pytest.raises(SwbusError):
        model.delay(math.nan, consts, TAU)
    with pytest.raises(SwbusError):
        dataclasses.replace(consts, G0=0.0)


def test_exact_response_needs_coupling():
    with pytest.raises(SwbusError):
        model.exact_signal(1e-12, 0.0, TAU)
    response = model.exact_signal(np.array([0.0, 1e-9]), 1e-3, TAU)
    assert response == pytest.approx([0.0, 1.0], abs=1e-9)


def test_delay_search_that_never_crosses_raises():
    # quiet neighbours cross at ln(2 A0) = 0.4925 of G0 tau
    consts = model.constants(1.0, TAU, 0)
    with pytest.raises(SwbusError):
        model.delay(0.0, consts, TAU, window=0.49)
    nominal = model.nominal_delay(consts, TAU)
    assert model.delay(0.0, consts, TAU, window=0.50) == pytest.approx(nominal, rel=1e-9, abs=0)


def test_delay_moves_with_noise_direction():
    consts = model.constants(1.0, TAU, 2)
    nominal = model.nominal_delay(consts, TAU)
    assert model.delay(0.0, consts, TAU, sign=1) < nominal < model.delay(0.0, consts, TAU, sign=-1)


def test_delay_takes_last_crossing_after_early_noise():
    # noise peaking at 0.8 of the swing well before the victim switches crosses half swing twice
    quiet = model.constants(1.0, TAU, 0)
    consts = dataclasses.replace(quiet, A1=0.8 * math.e / (quiet.G1 * TAU))
    offset = -10 * consts.G1 * TAU
    assert model.noise(-9 * consts.G1 * TAU - offset, consts, TAU, sign=1) > 0.5
    result = model.delay(offset, consts, TAU, sign=1)
    assert result == pytest.approx(model.nominal_delay(consts, TAU), rel=0.01, abs=0)


def test_delay_takes_last_crossing_after_late_noise():
    # opposite noise just after the victim's crossing pulls it back below half swing
    consts = model.constants(1.0, TAU, 2)
    nominal = model.nominal_delay(consts, TAU)
    offset = nominal + 0.1 * TAU
    result = model.delay(offset, consts, TAU)

    def total(t):
        return model.signal(t, consts, TAU) + model.noise(t - offset, consts, TAU)

    dip = np.linspace(offset, result, 1001)[1:-1]
    assert total(np.array([nominal * 1.001])) > 0.5
    assert np.any(total(dip) < 0.5)

    after = np.linspace(result * (1 + 1e-9), result + 40 * consts.G0 * TAU, 10001)
    assert np.all(total(after) > 0.5)


def test_noise_duration_takes_least_step():
    consts = model.constants(1.0, TAU, 2)
    peak = consts.A1 * consts.G1 * TAU / math.e
    for k in (1, 2, 3):
        level = peak * k / math.exp(k - 1)
        assert model.noise_duration(consts, TAU, level * (1 + 1e-9), steps=10).k == k
        assert model.noise_duration(consts, TAU, level * (1 - 1e-9), steps=10).k == k + 1


def test_overlap_threshold_undecided_past_step_limit():
    consts = model.constants(1.0, TAU, 2)
    assert model.overlap_threshold(consts, TAU, 0.05, steps=4).k == 4

    undecided = model.overlap_threshold(consts, TAU, 0.05, steps=3)
    assert undecided.offset is None and undecided.delay is None
    assert "3 steps" in undecided.reason


def test_overlap_threshold_limit_below_half_swing():
    consts = model.constants(1.0, TAU, 2)
    assert model.overlap_threshold(consts, TAU, 0.5 - 1e-9).k == 1
    with pytest.raises(SwbusError):
        model.overlap_threshold(consts, TAU, 0.5)


def test_simultaneous_bound_needs_noise_below_half_swing():
    consts = model.constants(1.0, TAU, 2)
    edge = math.e / (2 * consts.G1 * TAU)
    assert model.simultaneous_bound(dataclasses.replace(consts, A1=edge * (1 - 1e-9)), TAU) > 0
    with pytest.raises(SwbusError, match="not positive"):
        model.simultaneous_bound(dataclasses.replace(consts, A1=edge * (1 + 1e-9)), TAU)


def test_offset_bound_needs_limit_below_half_swing():
    consts = model.constants(1.0, TAU, 2)
    assert model.offset_bound(consts, TAU, 0.5 - 1e-9) > 0
    with pytest.raises(SwbusError, match="not positive"):
        model.offset_bound(consts, TAU, 0.5)


# the model against the study's runs

RUNS = Path(__file__).resolve().parent / "cases" / "model"


def quiet_copy(tmp_path, edge, replace=None, kind=None):
    """A copy of a committed quiet run, with one log line replaced or another kind in its record."""
    folder = tmp_path / f"quiet-{edge}-copy{len(list(tmp_path.glob('quiet-*')))}"
    shutil.copytree(RUNS / f"quiet-{edge}-run", folder)
    if replace:
        log = folder / "ngspice.log"
        text = log.read_text()
        assert replace[0] in text
        log.write_text(text.replace(*replace))
    if kind:
        record = json.loads((folder / "result.json").read_text())
        record["kind"] = kind
        (folder / "result.json").write_text(json.dumps(record))
    return folder


def test_quiet_bus_delay_from_the_run_log(tmp_path):
    assert model.quiet_bus_delay(quiet_copy(tmp_path, "rise"), "rise") == 2.826481e-10
    assert model.quiet_bus_delay(quiet_copy(tmp_path, "fall"), "fall") == 7.07502e-10


def test_quiet_run_that_never_crosses_fails(tmp_path):
    line = "bus                 =  2.826481e-10 targ=  6.844045e-09 trig=  6.561397e-09"
    failed = "meas tran bus trig v(q_v) val=0.9 fall=1 td=6.3e-09 targ v(receive_v:A) val=0.9 fall=last failed!"
    with pytest.raises(SwbusError, match="failed"):
        model.quiet_bus_delay(quiet_copy(tmp_path, "rise", (line, failed)), "rise")


def test_garbled_quiet_log_fails(tmp_path):
    line = "bus                 =  2.826481e-10"
    with pytest.raises(SwbusError, match="no value for bus"):
        model.quiet_bus_delay(quiet_copy(tmp_path, "rise", (line, "bus                 =  2.82#481e-10")), "rise")


def test_fit_takes_only_a_quiet_run_of_its_edge(tmp_path):
    with pytest.raises(SwbusError, match="nothing else"):
        model.quiet_bus_delay(quiet_copy(tmp_path, "rise", kind="opposite04of09"), "rise")
    with pytest.raises(SwbusError, match="nothing else"):
        model.quiet_bus_delay(quiet_copy(tmp_path, "rise"), "fall")
    folder = quiet_copy(tmp_path, "rise")
    (folder / "ngspice.log").unlink()
    with pytest.raises(SwbusError, match="does not exist"):
        model.quiet_bus_delay(folder, "rise")


def test_fit_hand_calculation():
    # CT 20 fF of which 5 fF pins, Cc 10 fF (eta 0.5), 100 ohm of line:
    # 100 ps / (ln 2 * 20 fF * 2) = 3606.74 ohm in all; the line's 35 fF spread and 5 fF at the end
    # weigh its 100 ohm by (17.5 + 5) / 40 = 0.5625, so the driver has 3606.74 - 56.25 = 3550.49 ohm
    line = model.Line(100.0, 20e-15, 10e-15, 5e-15)
    assert line.lumped_resistance == pytest.approx(56.25)
    assert model.fit_driver(100e-12, line) == pytest.approx(3550.49, rel=1e-5)


def test_line_needs_its_parts():
    for values in ((100.0, 0.0, 1e-15, 0.0), (-1.0, 1e-15, 1e-15, 0.0), (100.0, 1e-15, 1e-15, 2e-15),
                   (100.0, math.nan, 1e-15, 0.0)):
        with pytest.raises(SwbusError):
            model.Line(*values)


def test_fit_needs_more_than_the_line():
    # 56.25 ohm in all at 1.5596 fs; just past it the driver is left with nothing
    line = model.Line(100.0, 20e-15, 10e-15, 5e-15)
    edge = 56.25 * math.log(2) * 40e-15
    assert model.fit_driver(edge * (1 + 1e-6), line) > 0
    with pytest.raises(SwbusError, match="less than the line"):
        model.fit_driver(edge * (1 - 1e-6), line)
    with pytest.raises(SwbusError):
        model.fit_driver(math.nan, line)


def test_band_hand_calculation():
    # eta 1: 2 * 0.05 * G0 tau = 0.1 * 36.6667 ps
    consts = model.constants(1.0, TAU, 2)
    assert model.quiet_band(consts, TAU, 0.05) == pytest.approx(3.66667e-12, rel=1e-5)


def test_simulated_threshold_worked_list():
    # from the centre outward; the point at 1 leaves the band, so the threshold is the one after it
    points = [(0.0, 1.00), (1.0, 1.30), (2.0, 1.05), (3.0, 0.92)]
    assert model.simulated_threshold(points, 1.0, 0.1) == (2.0, None)
    assert model.simulated_threshold(points[:1] + points[2:], 1.0, 0.1) == (0.0, None)


def test_simulated_threshold_just_past_the_band():
    inside = [(0.0, 1.3), (1.0, 1.0 + 0.1 * (1 - 1e-9))]
    outside = [(0.0, 1.3), (1.0, 1.0 - 0.1 * (1 + 1e-9))]
    assert model.simulated_threshold(inside, 1.0, 0.1) == (1.0, None)
    value, reason = model.simulated_threshold(outside, 1.0, 0.1)
    assert value is None and reason.startswith("undecided")


def test_simulated_threshold_needs_points_and_a_band():
    with pytest.raises(SwbusError):
        model.simulated_threshold([], 1.0, 0.1)
    with pytest.raises(SwbusError):
        model.simulated_threshold([(0.0, 1.0)], 1.0, 0.0)
    with pytest.raises(SwbusError):
        model.simulated_threshold([(0.0, 1.0)], math.nan, 0.1)


def test_sides_split_at_the_centre():
    late, early = model.sides([(2.0, 12), (-1.0, 9), (0.0, 10), (1.0, 11), (-2.0, 8)])
    assert late == [(0.0, 10), (1.0, 11), (2.0, 12)]
    assert early == [(0.0, 10), (-1.0, 9), (-2.0, 8)]
    with pytest.raises(SwbusError):
        model.sides([(0.0, 1), (1.0, 2)])


@pytest.mark.parametrize("side", ["early", "late"])
def test_threshold_is_the_band_edge_on_either_side(side):
    consts = model.constants(1.0, TAU, 2)
    nominal = model.nominal_delay(consts, TAU)
    band = model.quiet_band(consts, TAU, 0.05)
    scan = model.early_threshold if side == "early" else model.late_threshold
    for sign in (-1, 1):
        threshold = scan(consts, TAU, 0.05, sign)
        assert threshold < 0 if side == "early" else threshold > 0
        outer = model.delay(threshold * 1.001, consts, TAU, sign, points=8001)
        inner = model.delay(threshold * 0.999, consts, TAU, sign, points=8001)
        assert abs(outer - nominal) <= band < abs(inner - nominal)


def test_quiet_neighbours_leave_no_threshold():
    consts = model.constants(1.0, TAU, 0)
    assert model.early_threshold(consts, TAU, 0.05) == 0.0
    assert model.late_threshold(consts, TAU, 0.05) == 0.0


# the sky130 ebufn_1 case at N = 4, eta 1, victim bus rising, opposite switching, from the model
# report of this release
REVIEW_ETA = 0.7027662751462186
REVIEW_TAU = 4.243277842073404e-10
REVIEW_AGGRESSOR_TAU = (9562.604442192054 + 36.11624388298066) * 1.7660209999999998e-14


def test_early_scan_and_eq17_differ_on_the_review_case():
    # DR-28: eq. 17 rounds the noise duration up to whole steps of G1 tau, so its offset lies
    # 0.53 ns beyond the offset at which the model's own delay enters the band
    consts = model.constants(REVIEW_ETA, REVIEW_TAU, 2)
    aggressor = model.noise_constants(REVIEW_ETA, REVIEW_TAU, REVIEW_AGGRESSOR_TAU, 2)
    eq17 = model.overlap_threshold(consts, REVIEW_TAU, 0.05, -1, aggressor=aggressor)
    scan = model.early_threshold(consts, REVIEW_TAU, 0.05, -1, aggressor=aggressor)
    assert eq17.offset == pytest.approx(-2.862e-9, abs=1e-12)
    assert scan == pytest.approx(-2.334e-9, abs=1e-12)
    nominal = model.nominal_delay(consts, REVIEW_TAU)
    band = model.quiet_band(consts, REVIEW_TAU, 0.05)
    inside = model.delay(scan - 1e-12, consts, REVIEW_TAU, aggressor=aggressor)
    outside = model.delay(scan + 1e-12, consts, REVIEW_TAU, aggressor=aggressor)
    assert abs(inside - nominal) <= band < abs(outside - nominal)


def test_band_scan_fails_short_of_the_noise():
    consts = model.constants(1.0, TAU, 2)
    with pytest.raises(SwbusError, match="still outside"):
        model._band_scan(consts, TAU, 0.05, -1, None, -10e-12, 201, 8001)
    with pytest.raises(SwbusError, match="2 offsets"):
        model._band_scan(consts, TAU, 0.05, -1, None, -1e-9, 1, 8001)
    with pytest.raises(SwbusError, match="no early offset"):
        model.early_threshold(consts, TAU, 0.05, steps=2)


def test_histogram_counts_with_an_error_on_a_bin_edge():
    errors = [12.3, -7.5, 5.0, 0.0, -5.0, 4.999]
    rows = model.histogram(errors, 5.0)
    assert rows == [(-10.0, -5.0, 1), (-5.0, 0.0, 1), (0.0, 5.0, 2), (5.0, 10.0, 1), (10.0, 15.0, 1)]
    assert sum(count for _, _, count in rows) == len(errors)
    for low, high, count in rows:
        assert count == sum(1 for e in errors if low <= e < high)


def test_histogram_needs_finite_errors():
    for errors, width in (([], 5.0), ([1.0, math.nan], 5.0), ([1.0], 0.0)):
        with pytest.raises(SwbusError):
            model.histogram(errors, width)


GRID = 21
SLOPE = 2.5e9


def study_figure(bus_edge, scale=1.0):
    """One edge of a study record written out in the test: three offsets a sweep."""
    other = "rise" if bus_edge == "fall" else "fall"
    new = 1 if bus_edge == "rise" else 0
    return {"bus_edge": bus_edge,
            "aggressor_bus": {"opposite": [new, 1 - new], "same": [1 - new, new]},
            "held_bus": {"held0": 200e-12 * scale, "held1": 210e-12 * scale},
            "held_slope": {"held0": SLOPE / scale, "held1": SLOPE / scale},
            "bus_curves": {"opposite": [(-1e-9, 300e-12 * scale), (0.0, 400e-12 * scale), (1e-9, 205e-12 * scale)],
                           "same": [(-1e-9, 150e-12 * scale), (0.0, 120e-12 * scale), (1e-9, 202e-12 * scale)]},
            "_other": other}


def hand_study(scale=1.0):
    return {"case": "hand", "offsets": 3,
            "edges": {"rise": study_figure("fall", scale), "fall": study_figure("rise", scale)}}


QUIET = {"rise": 2.826481e-10, "fall": 7.07502e-10}


def runs_folder(tmp_path, factor=1.0):
    """The committed quiet runs, with both bus delays times `factor` in their logs."""
    folder = tmp_path / f"runs{factor:g}"
    if not folder.is_dir():
        for edge, value in QUIET.items():
            shutil.copytree(RUNS / f"quiet-{edge}-run", folder / f"quiet-{edge}-run")
            if factor != 1.0:
                log = folder / f"quiet-{edge}-run" / "ngspice.log"
                text = log.read_text()
                line = f"bus                 =  {value:.6e}"
                assert line in text
                log.write_text(text.replace(line, f"bus                 =  {value * factor:.6e}"))
    return folder


def modelled(tmp_path, monkeypatch, scale=1.0, study=None, factor=1.0):
    line = model.Line(64.0, 17.7e-15, 12.4e-15, 4.0e-15)
    monkeypatch.setattr(model, "line_of", lambda case, cells, library, target: line)
    return model.model_case(SimpleNamespace(name="hand"), study or hand_study(scale), None, None,
                            runs_folder(tmp_path, factor), grid=GRID)


def test_fit_never_sees_an_offset_point(tmp_path, monkeypatch):
    # every offset point and held run three times slower leaves both fits as they were
    plain = modelled(tmp_path, monkeypatch)
    slower = modelled(tmp_path, monkeypatch, scale=3.0)
    assert plain["fits"] == slower["fits"]
    for edge in ("rise", "fall"):
        assert plain["edges"][edge]["tau"] == slower["edges"][edge]["tau"]
        assert [p["model"] for p in plain["edges"][edge]["sweeps"]["opposite"]["points"]] == \
            [p["model"] for p in slower["edges"][edge]["sweeps"]["opposite"]["points"]]


def test_noise_takes_the_aggressors_edge_in_both_orders(tmp_path, monkeypatch):
    # the bus falls on the rise edge (the committed runs are of an inverting receiver); the two bus
    # edges have unequal drivers, so opposite noise must take the other edge's and same noise the victim's
    found = modelled(tmp_path, monkeypatch)
    line = model.Line(64.0, 17.7e-15, 12.4e-15, 4.0e-15)
    ohm = {fit["bus_edge"]: fit["driver_ohm"] for fit in found["fits"].values()}
    assert ohm["rise"] > 2 * ohm["fall"]
    for edge, victim in (("rise", "fall"), ("fall", "rise")):
        other = "rise" if victim == "fall" else "fall"
        figure = found["edges"][edge]
        assert figure["tau"] == pytest.approx((ohm[victim] + line.lumped_resistance) * line.ground)
        opposite, same = figure["sweeps"]["opposite"], figure["sweeps"]["same"]
        assert (opposite["aggressor_edge"], opposite["sign"]) == (other, -1)
        assert (same["aggressor_edge"], same["sign"]) == (victim, 1)
        assert opposite["aggressor_tau"] == pytest.approx((ohm[other] + line.lumped_resistance) * line.ground)
        assert same["aggressor_tau"] == pytest.approx(figure["tau"])
        # each side's reference is the held run at the aggressors' value on that side
        old, new = study_figure(victim)["aggressor_bus"]["opposite"]
        assert opposite["thresholds"]["late"]["reference"] == hand_study()["edges"][edge]["held_bus"][f"held{old}"]
        assert opposite["thresholds"]["early"]["reference"] == hand_study()["edges"][edge]["held_bus"][f"held{new}"]


def test_errors_of_a_hand_case(tmp_path, monkeypatch):
    found = modelled(tmp_path, monkeypatch)
    figure = found["edges"]["rise"]
    assert figure["quiet_bus_delay"] == QUIET["rise"]
    for mode in ("opposite", "same"):
        sweep = figure["sweeps"][mode]
        for point in sweep["points"]:
            assert point["error_pct"] == pytest.approx(100 * (point["model"] / point["simulated"] - 1))
            assert point["linear_error_pct"] == pytest.approx(100 * (point["linear"] / point["simulated"] - 1))
        circuit = model.LinearCircuit(found["line"]["eta"], figure["tau"], sweep["aggressor_tau"], 2)
        offsets = [point["offset"] for point in sweep["points"]]
        assert [point["linear"] for point in sweep["points"]] == \
            pytest.approx(list(circuit.delays(offsets, sweep["sign"])), rel=1e-12)


def test_offset_error_of_a_hand_case(tmp_path, monkeypatch):
    # the rise edge's same sweep: the single-pole curve falls from the quiet delay to below 120 ps at
    # offset 0, so each simulated delay is met on the dense curve at an offset of its own
    found = modelled(tmp_path, monkeypatch)
    figure = found["edges"]["rise"]
    sweep = figure["sweeps"]["same"]
    dense = np.union1d(np.linspace(-1e-9, 1e-9, GRID), [-1e-9, 0.0, 1e-9])
    curve = model.delays(dense, model.constants(found["line"]["eta"], figure["tau"], 2), figure["tau"], 1,
                         aggressor=model.noise_constants(found["line"]["eta"], figure["tau"],
                                                         sweep["aggressor_tau"], 2))
    for point in sweep["points"]:
        expected = model.equal_delay_offset(point["offset"], point["simulated"], dense, curve)
        if expected is None:
            assert point["offset_error_pct"] is None
        else:
            assert point["offset_error_pct"] == pytest.approx(100 * (expected - point["offset"]) / QUIET["rise"])
    assert any(point["offset_error_pct"] is not None for point in sweep["points"])


def test_case_without_both_bus_edges_fails(tmp_path, monkeypatch):
    modelled(tmp_path, monkeypatch)
    study = hand_study()
    study["edges"]["fall"]["bus_edge"] = "fall"
    with pytest.raises(SwbusError, match="not both"):
        model.model_case(SimpleNamespace(name="hand"), study, None, None, runs_folder(tmp_path), grid=GRID)


def test_planted_fit_on_an_offset_point_fails_the_test_that_forbids_it(tmp_path):
    found = run_patched(tmp_path, "model_fit_sees_offset", "tests/test_model.py::test_fit_never_sees_an_offset_point",
                        "model")
    assert "1 failed" in found, found


# bounds of eq. 19 (DR-26)

def test_bound_check_takes_the_largest_in_either_order():
    bound = 1.0
    assert model.bound_check(bound, [])["status"] == "not tested"
    for values in ([1 + 1e-9, 0.5], [0.5, 1 + 1e-9]):
        check = model.bound_check(bound, values)
        assert (check["status"], check["largest"], check["points"]) == ("failed", 1 + 1e-9, 2)
    for values in ([1.0, 0.5], [0.5, 1 - 1e-9]):
        assert model.bound_check(bound, values)["status"] == "held"


def test_offset_bound_is_not_tested_on_a_side_without_points_beyond_its_threshold(tmp_path, monkeypatch):
    # the rise edge's model thresholds lie at -1.887 ns and +0.183 ns, so the early side of a
    # sweep that ends at -1 ns has no point to hold the offset bound against
    found = modelled(tmp_path, monkeypatch)
    sweep = found["edges"]["rise"]["sweeps"]["opposite"]
    assert sweep["thresholds"]["early"]["model"] < -1e-9 < 0 < sweep["thresholds"]["late"]["model"] < 1e-9
    bounds = sweep["bounds"]
    assert (bounds["offset_early"]["status"], bounds["offset_early"]["points"]) == ("not tested", 0)
    assert (bounds["offset_late"]["status"], bounds["offset_late"]["points"]) == ("held", 1)
    assert bounds["offset_late"]["largest"] == 205e-12


def wide_study(early, inside, centre, late):
    """The hand study with the rise edge's opposite sweep from -3 ns to +3 ns."""
    study = hand_study()
    study["edges"]["rise"]["bus_curves"]["opposite"] = [(-3e-9, early), (-1e-9, inside), (0.0, centre),
                                                         (1e-9, late), (3e-9, 0.5 * late)]
    return study


def test_offset_bound_fails_on_each_side_just_past_it(tmp_path, monkeypatch):
    figure = modelled(tmp_path, monkeypatch)["edges"]["rise"]
    bound = figure["offset_bound"]
    # the point at -1 ns lies inside the model's window and never counts
    for early, late, verdicts in ((1 + 1e-9, 1 - 1e-9, ("failed", "held")),
                                  (1 - 1e-9, 1 + 1e-9, ("held", "failed"))):
        study = wide_study(early * bound, 1.2 * bound, 1.1 * bound, late * bound)
        bounds = modelled(tmp_path, monkeypatch, study=study)["edges"]["rise"]["sweeps"]["opposite"]["bounds"]
        assert (bounds["offset_early"]["status"], bounds["offset_late"]["status"]) == verdicts
        assert (bounds["offset_early"]["points"], bounds["offset_late"]["points"]) == (1, 2)


def test_simultaneous_bound_applies_to_opposite_sweeps_only(tmp_path, monkeypatch):
    figure = modelled(tmp_path, monkeypatch)["edges"]["rise"]
    bound = figure["sweeps"]["opposite"]["bounds"]["simultaneous"]["bound"]
    for factor, status in ((1 - 1e-9, "held"), (1 + 1e-9, "failed")):
        study = hand_study()
        study["edges"]["rise"]["bus_curves"]["opposite"][1] = (0.0, bound * factor)
        study["edges"]["rise"]["bus_curves"]["same"][1] = (0.0, 2 * bound)
        sweeps = modelled(tmp_path, monkeypatch, study=study)["edges"]["rise"]["sweeps"]
        opposite = sweeps["opposite"]["bounds"]["simultaneous"]
        assert (opposite["status"], opposite["largest"], opposite["points"]) == (status, bound * factor, 3)
        assert sweeps["same"]["bounds"]["simultaneous"]["status"] == "not applied"


# the simulated band (DR-27)

def test_simulated_thresholds_stay_when_the_fit_moves(tmp_path, monkeypatch):
    # the late point of each sweep lies 60 ps from its reference, inside the model's own band of
    # the doubled quiet delay and outside that of the plain one; the held runs' band is 20 ps
    study = hand_study()
    for figure in study["edges"].values():
        for mode, (old, new) in figure["aggressor_bus"].items():
            reference = figure["held_bus"][f"held{old}"]
            figure["bus_curves"][mode] = [(-1e-9, figure["held_bus"][f"held{new}"] + 10e-12), (0.0, 400e-12),
                                          (1e-9, reference + 60e-12)]
    plain = modelled(tmp_path, monkeypatch, study=study)
    slower = modelled(tmp_path, monkeypatch, study=study, factor=2.0)

    def thresholds(found, key):
        return [found["edges"][edge]["sweeps"][mode]["thresholds"][side][key]
                for edge in ("rise", "fall") for mode in ("opposite", "same") for side in ("early", "late")]

    for edge in ("rise", "fall"):
        assert slower["edges"][edge]["tau"] > 1.9 * plain["edges"][edge]["tau"]
    assert thresholds(slower, "simulated") == thresholds(plain, "simulated") == [-1e-9, None] * 4
    assert thresholds(slower, "reason") == thresholds(plain, "reason")
    assert all(before != after for before, after in zip(thresholds(plain, "model"), thresholds(slower, "model")))
    assert thresholds(slower, "band") == thresholds(plain, "band") == [pytest.approx(0.05 / SLOPE)] * 8


def test_each_side_takes_the_slope_of_its_own_held_run(tmp_path, monkeypatch):
    # the rise edge's opposite sweep: late reference held1, early reference held0
    for slopes in ({"held0": 1e9, "held1": 4e9}, {"held0": 4e9, "held1": 1e9}):
        study = hand_study()
        study["edges"]["rise"]["held_slope"] = slopes
        old, new = study["edges"]["rise"]["aggressor_bus"]["opposite"]
        thresholds = modelled(tmp_path, monkeypatch, study=study)["edges"]["rise"]["sweeps"]["opposite"]["thresholds"]
        assert thresholds["late"]["band"] == 0.05 / slopes[f"held{old}"]
        assert thresholds["early"]["band"] == 0.05 / slopes[f"held{new}"]


@pytest.mark.parametrize("slopes", [None, {"held0": 2.5e9}, {"held0": 2.5e9, "held1": 0.0},
                                    {"held0": 2.5e9, "held1": -2.5e9}, {"held0": 2.5e9, "held1": math.nan},
                                    {"held0": 2.5e9, "held1": math.inf}, {"held0": 2.5e9, "held1": "fast"},
                                    {"held0": 2.5e9, "held1": None}, "2.5e9"])
def test_missing_or_garbled_held_slope_fails(tmp_path, monkeypatch, slopes):
    study = hand_study()
    if slopes is None:
        del study["edges"]["fall"]["held_slope"]
    else:
        study["edges"]["fall"]["held_slope"] = slopes
    with pytest.raises(SwbusError, match="run swbus study again"):
        modelled(tmp_path, monkeypatch, study=study)


def test_held_band_just_inside_zero():
    figure = {"held_slope": {"held0": 1e-300, "held1": 2.5e9}}
    assert model.held_band(figure, "held1", 0.05) == pytest.approx(20e-12)
    assert model.held_band(figure, "held0", 0.05) > 0
    with pytest.raises(SwbusError, match="run swbus study again"):
        model.held_band({"held_slope": {"held0": -1e-300}}, "held0", 0.05)


# offset error

def test_equal_delay_offset_between_grid_points():
    grid = [0.0, 1.0, 2.0, 3.0]
    curve = [10.0, 20.0, 10.0, 30.0]
    # 15 is met at 0.5, 1.5 and 2.25; the nearest to each point is taken in either direction
    assert model.equal_delay_offset(0.6, 15.0, grid, curve) == pytest.approx(0.5)
    assert model.equal_delay_offset(1.4, 15.0, grid, curve) == pytest.approx(1.5)
    assert model.equal_delay_offset(2.0, 15.0, grid, curve) == pytest.approx(2.25)
    # in the last interval and on its end
    assert model.equal_delay_offset(3.0, 25.0, grid, curve) == pytest.approx(2.75)
    assert model.equal_delay_offset(3.0, 30.0, grid, curve) == pytest.approx(3.0)
    # beyond the curve's reach
    assert model.equal_delay_offset(1.0, 30.0 + 1e-9, grid, curve) is None
    assert model.equal_delay_offset(1.0, 10.0 - 1e-9, grid, curve) is None


def test_equal_delay_offset_on_a_flat_stretch():
    grid = [0.0, 1.0, 2.0, 3.0]
    curve = [5.0, 10.0, 10.0, 20.0]
    assert model.equal_delay_offset(1.7, 10.0, grid, curve) == pytest.approx(1.7)
    assert model.equal_delay_offset(2.6, 10.0, grid, curve) == pytest.approx(2.0)


def test_equal_delay_offset_needs_a_curve():
    for grid, curve in (([0.0], [1.0]), ([0.0, 1.0], [1.0]), ([1.0, 0.0], [1.0, 2.0]),
                        ([0.0, 1.0], [1.0, math.nan]), ([0.0, 0.0], [1.0, 2.0])):
        with pytest.raises(SwbusError):
            model.equal_delay_offset(0.5, 1.5, grid, curve)
    assert model.offset_error_pct(0.0, 15.0, [0.0, 1.0], [10.0, 20.0], 2.0) == pytest.approx(25.0)
    assert model.offset_error_pct(0.0, 25.0, [0.0, 1.0], [10.0, 20.0], 2.0) is None


def test_summary_takes_the_largest_size_in_either_order():
    assert model.summary([-30.0, 20.0, 1.0]) == (20.0, -30.0)
    assert model.summary([30.0, -20.0, 1.0]) == (20.0, 30.0)
    assert model.summary([4.0, -1.0, 2.0, -3.0]) == (2.5, 4.0)
    for errors in ([], [1.0, math.inf]):
        with pytest.raises(SwbusError):
            model.summary(errors)


def test_sweep_with_a_missing_or_zero_delay_fails(tmp_path, monkeypatch):
    modelled(tmp_path, monkeypatch)
    for point in ((1e-9, 0.0), (1e-9, None), (None, 202e-12), (math.nan, 202e-12)):
        study = hand_study()
        curve = study["edges"]["rise"]["bus_curves"]["same"]
        curve[2] = point
        with pytest.raises(SwbusError):
            model.model_case(SimpleNamespace(name="hand"), study, None, None, runs_folder(tmp_path), grid=GRID)


def test_garbled_study_record_fails(build, monkeypatch):
    from swbus.kit import load_kit

    kit = load_kit("sky130hd")
    case = SimpleNamespace(name="hand")
    folder = build / "study" / kit.name
    folder.mkdir(parents=True)
    with pytest.raises(SwbusError, match="does not exist"):
        model.run_model(target_of(kit), [case], None, report=lambda line: None)
    for text in ('{"edges": ', '{"offsets": 3}', "[]"):
        (folder / "hand.json").write_text(text)
        with pytest.raises(SwbusError, match="garbled"):
            model.run_model(target_of(kit), [case], None, report=lambda line: None)


def test_study_record_without_held_slopes_fails(build, monkeypatch):
    from swbus.kit import load_kit

    kit = load_kit("sky130hd")
    folder = build / "study" / kit.name
    folder.mkdir(parents=True)
    study = hand_study()
    del study["edges"]["rise"]["held_slope"]
    (folder / "hand.json").write_text(json.dumps(study))
    with pytest.raises(SwbusError, match="held_slope; run swbus study again"):
        model.run_model(target_of(kit), [SimpleNamespace(name="hand")], None, report=lambda line: None)


def test_run_model_writes_both_models(build, tmp_path, monkeypatch):
    import csv

    from swbus import bus
    from swbus.kit import load_kit

    kit = load_kit("sky130hd")
    line = model.Line(64.0, 17.7e-15, 12.4e-15, 4.0e-15)
    monkeypatch.setattr(model, "line_of", lambda case, cells, library, target: line)
    monkeypatch.setattr(bus, "bus_cells", lambda target, case, library: None)
    monkeypatch.setattr(model, "OFFSET_GRID", GRID)
    (build / "study" / kit.name).mkdir(parents=True)
    (build / "study" / kit.name / "hand.json").write_text(json.dumps(hand_study()))
    shutil.copytree(runs_folder(tmp_path), build / "playback" / kit.name / "hand")
    printed = []
    found = model.run_model(target_of(kit), [SimpleNamespace(name="hand")], None, report=printed.append)

    rows = list(csv.DictReader(open(build / "model" / kit.name / "model.csv")))
    assert len(rows) == 12
    points = [point for figure in found[0]["edges"].values() for sweep in figure["sweeps"].values()
              for point in sweep["points"]]
    for row, point in zip(rows, points):
        assert float(row["linear_s"]) == pytest.approx(point["linear"], rel=1e-6)
        assert row["offset_error_pct"] == ("" if point["offset_error_pct"] is None
                                           else f"{point['offset_error_pct']:.3f}")
    assert json.loads((build / "model" / kit.name / "model.json").read_text())["cases"] == \
        json.loads(json.dumps(found))
    assert sum("single-pole" in text and "median error size" in text for text in printed) == 2
    assert sum("linear:" in text for text in printed) == 2
