import bisect
import csv
import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from . import SwbusError


@dataclass(frozen=True)
class Constants:
    """Single-pole signal, double-pole noise and noisy-transition constants of one coupled segment.

    The G values are multiples of tau. A1 is in 1/s, so that A1 * t is a fraction of the swing.
    """

    G0: float
    A0: float
    G1: float
    A1: float
    G2: float
    A2: float

    def __post_init__(self):
        for field in fields(self):
            _finite(field.name, getattr(self, field.name))
        if min(self.G0, self.G1, self.G2) <= 0:
            raise SwbusError(
                f"time constants must be positive: G0 {self.G0:g}, G1 {self.G1:g}, G2 {self.G2:g}"
            )


@dataclass(frozen=True)
class NoiseDuration:
    """Noise pulse timing at aligned segments. k and duration are None when no step met the limit."""

    start: float
    peak_time: float
    peak: float
    k: int | None
    duration: float | None
    reason: str | None = None


@dataclass(frozen=True)
class OverlapThreshold:
    """Overlap threshold, or None with the reason when the noise duration is undecided."""

    offset: float | None
    delay: float | None
    duration: float | None
    k: int | None
    reason: str | None = None


def _finite(name, value):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise SwbusError(f"{name} must be a number, got {value!r}") from None
    if not np.all(np.isfinite(array)):
        raise SwbusError(f"{name} must be finite, got {value!r}")
    return array


def _check_tau(tau):
    _finite("tau", tau)
    if tau <= 0:
        raise SwbusError(f"tau must be positive, got {tau:g} s")


def _check_eta(eta):
    _finite("eta", eta)
    if eta < 0:
        raise SwbusError(f"coupling ratio eta must not be negative, got {eta:g}")


def _check_sw(sw):
    _finite("SW", sw)
    if not 0 <= sw <= 2:
        raise SwbusError(f"switching neighbours SW must lie in 0 to 2, got {sw:g}")


def _check_sign(sign):
    if sign not in (-1, 1):
        raise SwbusError(f"noise sign must be -1 (opposite) or +1 (same direction), got {sign!r}")


def _check_limit(limit):
    _finite("noise limit", limit)
    if limit < 0:
        raise SwbusError(f"noise limit must not be negative, got {limit:g}")


def constants(eta, tau, sw):
    """Moment-matched constants for coupling eta = Cc/CT, tau = RT*CT and SW neighbours switching.

    (G0, A0) fit the noise-free step response, (G1, A1) the aligned noise of SW neighbours, and
    (G2, A2) the step response with SW neighbours switching the opposite way at the same instant.
    Equation numbers here follow the paper on skew-dependent delay in multi-segment bit-lines and
    the staggered latch bus, Section III.
    """
    _check_eta(eta)
    _check_tau(tau)
    _check_sw(sw)

    first = 1 + 2 * eta
    second = 1 + 4 * eta + 6 * eta**2
    G0 = second / first
    A0 = first / G0

    G1 = first
    A1 = sw * eta / (G1**2 * tau)

    noisy_first = 1 + (2 + sw) * eta
    noisy_second = second + 2 * sw * eta * first
    G2 = noisy_second / noisy_first
    A2 = noisy_first / G2

    return Constants(G0=G0, A0=A0, G1=G1, A1=A1, G2=G2, A2=A2)


def noise_constants(eta, tau, aggressor_tau, sw):
    """Constants and time base of the aligned noise when the aggressors' RT differs from the victim's.

    With the victim at tau and both neighbours at aggressor_tau, the injected noise is
    SW tau eta / ((1 + (1+2eta) s tau)(1 + (1+2eta) s aggressor_tau) - 2 eta^2 s^2 tau aggressor_tau).
    Its area SW eta tau is set by the victim's own resistance, through which the coupled charge
    drains, and its centroid is (1+2eta)(tau + aggressor_tau). The double pole of eq. 9 that keeps
    both has G1 = 1 + 2eta on the time base (tau + aggressor_tau) / 2, which is returned with
    the constants. At equal taus this is constants(eta, tau, sw).
    """
    _check_tau(aggressor_tau)
    base = (tau + aggressor_tau) / 2
    plain = constants(eta, base, sw)
    return Constants(G0=plain.G0, A0=plain.A0, G1=plain.G1, A1=sw * eta * tau / (plain.G1 * base) ** 2,
                     G2=plain.G2, A2=plain.A2), base


def signal(t, consts, tau):
    """Noise-free normalised response 1 - A0 exp(-t / (G0 tau)) from t = 0, and 0 before."""
    _check_tau(tau)
    t = _finite("t", t)
    late = np.maximum(t, 0.0)
    return np.where(t >= 0, 1 - consts.A0 * np.exp(-late / (consts.G0 * tau)), 0.0)


def nominal_delay(consts, tau):
    _check_tau(tau)
    return consts.G0 * tau * math.log(2 * consts.A0)


def noise(t, consts, tau, sign=-1):
    """Aligned noise pulse sign * A1 t exp(-t / (G1 tau)), with sign -1 for neighbours switching opposite."""
    _check_tau(tau)
    _check_sign(sign)
    t = _finite("t", t)
    late = np.maximum(t, 0.0)
    return np.where(t >= 0, sign * consts.A1 * late * np.exp(-late / (consts.G1 * tau)), 0.0)


def noise_duration(consts, tau, limit, steps=100):
    """Duration dk = z0 + k G1 tau of the aligned noise pulse for the noise limit Nlim.

    The garbled eq. 11 was read as: k is the smallest integer from 1 up with
    n_peak * k / e**(k - 1) <= Nlim, and eq. 14 at m = 0 as n_peak = A1 G1 tau / e. At aligned
    segments the left side is exactly |vb(k G1 tau)|, so dk is the first whole step of G1 tau at
    which the pulse has fallen to the limit. The search gives up after `steps` values of k.
    """
    _check_tau(tau)
    _check_limit(limit)
    if steps < 1:
        raise SwbusError(f"step limit must be 1 or more, got {steps}")

    start = 0.0
    step = consts.G1 * tau
    peak = abs(consts.A1) * step / math.e

    for k in range(1, steps + 1):
        if peak * k / math.exp(k - 1) <= limit:
            return NoiseDuration(start, start + step, peak, k, start + k * step)

    reason = f"noise peak {peak:.4g} stays above limit {limit:.4g} for {steps} steps of G1*tau"
    return NoiseDuration(start, start + step, peak, None, None, reason)


def last_crossing(waveform, start, stop, level=0.5, points=40001):
    """Last time in [start, stop] at which waveform(t) crosses level, ending above it.

    This is last_crossings on one window: brackets come from a grid of `points` samples and are
    closed by cutting. A dip that fits between two samples is not seen.
    """
    _finite("search window and level", (start, stop, level))
    return float(last_crossings(lambda t, rows: waveform(t), [start], [stop], level, points)[0])


def _aggressor(consts, tau, aggressor):
    """The (constants, tau) of the noise: the aggressors' own, or the victim's when none is given."""
    if aggressor is None:
        return consts, tau
    noise_consts, noise_tau = aggressor
    _check_tau(noise_tau)
    return noise_consts, noise_tau


def delay(offset, consts, tau, sign=-1, window=40.0, points=40001, aggressor=None):
    """Delay of eq. 15 with the neighbours switching `offset` seconds after the victim.

    The result is the last half-swing crossing of signal(t) + noise(t - offset). The search runs
    from the earlier switching event to `window` times G0 tau past the later one, and raises
    when the sum has not settled above half swing by then. `aggressor` holds the constants and
    tau of the noise when the aggressors switch on another edge than the victim.
    """
    if np.ndim(offset) != 0:
        raise SwbusError(f"delay takes one offset, not {offset!r}; delays takes a list")
    return float(delays([offset], consts, tau, sign, window, points, aggressor)[0])


CUTS = np.linspace(0.0, 1.0, 65)


def last_crossings(total, starts, stops, level=0.5, points=40001, rows=32):
    """last_crossing of every row of a block: row r of total(t, r) on its own window starts[r] to stops[r].

    `total` takes a 2-D array of times, one row a window, and the numbers of those rows. The rows
    are searched together, `rows` at a time, on the grid of last_crossing.
    """
    starts, stops = (np.atleast_1d(_finite("search window", value)) for value in (starts, stops))
    if starts.shape != stops.shape or starts.ndim != 1:
        raise SwbusError("search windows need one start and one stop a row")
    if np.any(~(stops > starts)):
        raise SwbusError("every search window must run forward")
    if points < 3:
        raise SwbusError(f"search grid needs 3 points or more, got {points}")

    fractions = np.linspace(0.0, 1.0, points)
    found = np.empty(starts.size)
    for first in range(0, starts.size, rows):
        index = np.arange(first, min(first + rows, starts.size))
        grid = starts[index, None] + (stops - starts)[index, None] * fractions
        grid[:, -1] = stops[index]
        above = np.asarray(total(grid, index)) >= level
        below = np.nonzero(~above[:, -1])[0]
        if below.size:
            row = index[below[0]]
            raise SwbusError(f"waveform is still below {level:g} at the end of the window "
                             f"{starts[row]:g} to {stops[row]:g} s")
        changes = above[:, 1:] != above[:, :-1]
        still = np.nonzero(~changes.any(axis=1))[0]
        if still.size:
            row = index[still[0]]
            raise SwbusError(f"waveform never crosses {level:g} within {starts[row]:g} to {stops[row]:g} s")

        last = points - 2 - np.argmax(changes[:, ::-1], axis=1)
        span = np.arange(index.size)
        low, high = grid[span, last], grid[span, last + 1]

        # each bracket is cut into 64 at a time rather than halved, to keep the calls few
        for _ in range(20):
            open_rows = high - low > 4 * np.spacing(np.maximum(np.abs(low), np.abs(high)))
            if not open_rows.any():
                break
            inner = low[:, None] + (high - low)[:, None] * CUTS
            inner[:, 0], inner[:, -1] = low, high
            up = np.asarray(total(inner, index)) >= level
            below = CUTS.size - 2 - np.argmax(~up[:, -2::-1], axis=1)
            below = np.where(up[:, :-1].all(axis=1), 0, below)
            low = np.where(open_rows, inner[span, below], low)
            high = np.where(open_rows, inner[span, below + 1], high)
        found[index] = high
    return found


def delays(offsets, consts, tau, sign=-1, window=40.0, points=40001, aggressor=None):
    """delay() at every offset of a list, searched a block of offsets at a time."""
    _check_tau(tau)
    _check_sign(sign)
    offsets = np.atleast_1d(_finite("offset", offsets))
    _finite("window", window)
    if window <= 0:
        raise SwbusError(f"search window must be positive, got {window:g} G0*tau")
    noise_consts, noise_tau = _aggressor(consts, tau, aggressor)

    def total(t, rows):
        return signal(t, consts, tau) + noise(t - offsets[rows, None], noise_consts, noise_tau, sign)

    span = window * max(consts.G0 * tau, noise_consts.G1 * noise_tau)
    return last_crossings(total, np.minimum(offsets, 0.0), np.maximum(offsets, 0.0) + span, 0.5, points)


def offset_curve(sigma, consts, tau, sign=-1, aggressor=None):
    """Eq. 16: victim crossing time t(sigma) and offset alpha(sigma) = t(sigma) - sigma.

    Sigma is the age of the noise pulse at the victim's half-swing crossing, so t solves
    r(t) = 0.5 - n(sigma) on the single-pole signal.
    """
    _check_tau(tau)
    sigma = _finite("sigma", sigma)
    noise_consts, noise_tau = _aggressor(consts, tau, aggressor)
    level = 1 + 2 * noise(sigma, noise_consts, noise_tau, sign)
    if np.any(level <= 0):
        raise SwbusError("noise reaches half swing, so the victim crossing has no solution on the signal")
    time = consts.G0 * tau * np.log(2 * consts.A0 / level)
    return time, time - sigma


def overlap_threshold(consts, tau, limit, sign=-1, steps=100, aggressor=None):
    """Eq. 17: offset t(dk) - dk past which the noise stays within Nlim during the victim crossing.

    A negative offset means the neighbours switch that long before the victim. The noise value
    at dk itself enters t(dk), not Nlim. The noise duration is the aggressors' own.
    """
    _check_limit(limit)
    if limit >= 0.5:
        raise SwbusError(f"noise limit {limit:g} must stay below half swing for an overlap threshold")
    noise_consts, noise_tau = _aggressor(consts, tau, aggressor)

    duration = noise_duration(noise_consts, noise_tau, limit, steps)
    if duration.duration is None:
        return OverlapThreshold(None, None, None, None, duration.reason)

    time, offset = offset_curve(duration.duration, consts, tau, sign, aggressor)
    return OverlapThreshold(float(offset), float(time), duration.duration, duration.k)


def transition_time(consts, tau, noisy=False):
    """Eq. 18: 0 to 90 % time G tau ln(10 A), with (G2, A2) for an aligned noisy transition."""
    _check_tau(tau)
    G, A = (consts.G2, consts.A2) if noisy else (consts.G0, consts.A0)
    return G * tau * math.log(10 * A)


def simultaneous_bound(consts, tau, aggressor=None):
    """Eq. 19 for simultaneous switching, the victim crossing half swing against the full noise peak."""
    _check_tau(tau)
    noise_consts, noise_tau = _aggressor(consts, tau, aggressor)
    height = noise_consts.A1 * noise_consts.G1 * noise_tau
    margin = math.e - 2 * height
    if margin <= 0:
        raise SwbusError(
            f"noise peak {height / math.e:.4g} reaches half swing, "
            "so the log argument of the simultaneous bound is not positive and there is no bound"
        )
    return consts.G0 * tau * math.log(2 * consts.A0 * math.e / margin)


def offset_bound(consts, tau, limit):
    """Eq. 19 for offset switching, the victim crossing half swing against noise held to Nlim."""
    _check_tau(tau)
    _check_limit(limit)
    if 1 - 2 * limit <= 0:
        raise SwbusError(
            f"noise limit {limit:g} reaches half swing, "
            "so the log argument of the offset bound is not positive and there is no bound"
        )
    return consts.G0 * tau * math.log(2 * consts.A0 / (1 - 2 * limit))


def _inverse(numerator, denominator, x):
    """Inverse Laplace transform of a strictly proper rational function with simple poles."""
    poles = np.roots(denominator)
    spread = np.abs(poles[:, None] - poles[None, :]) + np.eye(poles.size)
    if np.any(spread < 1e-9 * np.max(np.abs(poles))):
        raise SwbusError("exact response needs distinct poles, and these coincide")

    slope = np.polyder(denominator)
    residues = np.polyval(numerator, poles) / np.polyval(slope, poles)
    value = np.exp(np.multiply.outer(x, poles)) @ residues
    return value.real


def _denominator(eta):
    return np.array([1 + 4 * eta + 2 * eta**2, 2 * (1 + 2 * eta), 1.0])


def exact_signal(t, eta, tau):
    """Step response (1 + s(1+2eta)tau) / (s D(eta)) by partial fractions over poles from numpy.roots.

    Time is taken in units of tau, so the poles come out near -1. At eta = 0 the two poles of
    D coincide and this raises.
    """
    _check_eta(eta)
    _check_tau(tau)
    t = _finite("t", t)
    if eta == 0:
        raise SwbusError("exact response needs eta > 0, where the poles of D(eta) are distinct")

    numerator = np.array([1 + 2 * eta, 1.0])
    denominator = np.polymul(_denominator(eta), [1.0, 0.0])
    late = np.maximum(t, 0.0) / tau
    return np.where(t >= 0, _inverse(numerator, denominator, late), 0.0)


def exact_noise(t, eta, tau, sw, sign=-1):
    """Aligned noise SW tau eta / D(eta) by partial fractions, signed like noise()."""
    _check_eta(eta)
    _check_tau(tau)
    _check_sw(sw)
    _check_sign(sign)
    t = _finite("t", t)
    if eta == 0:
        raise SwbusError("exact response needs eta > 0, where the poles of D(eta) are distinct")

    late = np.maximum(t, 0.0) / tau
    pulse = sign * sw * eta * _inverse(np.array([1.0]), _denominator(eta), late)
    return np.where(t >= 0, pulse, 0.0)


def quiet_band(consts, tau, limit):
    """The noise limit as a delay: Nlim over the slope of the quiet signal at its half-swing crossing.

    The single-pole signal falls as A0 exp(-t / (G0 tau)), so its slope there is 0.5 / (G0 tau)
    and the band is 2 Nlim G0 tau.
    """
    _check_tau(tau)
    _check_limit(limit)
    at = nominal_delay(consts, tau)
    slope = consts.A0 * math.exp(-at / (consts.G0 * tau)) / (consts.G0 * tau)
    return limit / slope


def _band_scan(consts, tau, limit, sign, aggressor, end, grid, points):
    """The offset between 0 and `end` beyond which the delay of eq. 15 stays within the band.

    The delay is sampled on `grid` offsets from 0 to `end`, and the last exit from the band is
    closed by bisection. Returns 0 when no offset leaves the band.
    """
    if grid < 2:
        raise SwbusError(f"the offset scan needs 2 offsets or more, got {grid}")
    nominal = nominal_delay(consts, tau)
    band = quiet_band(consts, tau, limit)

    def outside(offsets):
        found = delays(offsets, consts, tau, sign, points=points, aggressor=aggressor)
        return np.abs(found - nominal) > band

    offsets = np.linspace(0.0, end, grid)
    flags = outside(offsets)
    if flags[-1]:
        raise SwbusError(f"the delay is still outside the band at {end:g} s, where no noise can reach it")
    if not flags.any():
        return 0.0
    index = int(np.nonzero(flags)[0][-1])
    low, high = offsets[index], offsets[index + 1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if outside(middle)[0]:
            low = middle
        else:
            high = middle
    return float(high)


def late_threshold(consts, tau, limit, sign=-1, aggressor=None, grid=201, points=8001):
    """The least offset from which the neighbours switching later leave the delay within the band.

    The scan runs from 0 to the offset past which no noise can move the last crossing: the nominal
    delay for noise in the victim's direction, and for opposite noise the time at which the
    signal stands the full noise peak above half swing.
    """
    noise_consts, noise_tau = _aggressor(consts, tau, aggressor)
    if sign > 0:
        last = nominal_delay(consts, tau)
    else:
        peak = abs(noise_consts.A1) * noise_consts.G1 * noise_tau / math.e
        if peak >= 0.5:
            raise SwbusError(f"noise peak {peak:.4g} reaches half swing, so no late offset is free of it")
        last = consts.G0 * tau * math.log(consts.A0 / (0.5 - peak))
    return _band_scan(consts, tau, limit, sign, aggressor, last, grid, points)


def early_threshold(consts, tau, limit, sign=-1, aggressor=None, grid=201, points=8001, steps=100):
    """The offset nearest 0 before which the neighbours switching earlier leave the delay within the band.

    This is the late side's rule on negative offsets, where eq. 17 has its own figure. The scan
    ends where the pulse has fallen for good to the level that moves the single-pole crossing by
    the band at most, 0.5 (1 - exp(-band / (G0 tau))), from the victim's switching on.
    """
    noise_consts, noise_tau = _aggressor(consts, tau, aggressor)
    level = 0.5 * (1 - math.exp(-quiet_band(consts, tau, limit) / (consts.G0 * tau)))
    settled = noise_duration(noise_consts, noise_tau, level, steps)
    if settled.duration is None:
        raise SwbusError(f"no early offset is free of the noise: {settled.reason}")
    return _band_scan(consts, tau, limit, sign, aggressor, -settled.duration, grid, points)


def talbot(transform, t, terms=24):
    """Numerical inverse Laplace transform f(t) of `transform`(s) by the fixed Talbot contour.

    `transform` takes a complex numpy array. After Abate and Valko, Multi-precision Laplace
    transform inversion, Section 2, with r = 2 M / (5 t); `terms` is M. Each t > 0.
    """
    t = _finite("t", t)
    if np.any(t <= 0):
        raise SwbusError("the Talbot inversion needs times above zero")
    if terms < 4:
        raise SwbusError(f"the Talbot inversion needs 4 terms or more, got {terms}")
    theta = np.pi * np.arange(1, terms) / terms
    cot = 1 / np.tan(theta)
    time = np.asarray(t, dtype=float)[..., None]
    r = 2 * terms / (5 * time)
    nodes = r * theta * (cot + 1j)
    sigma = theta + (theta * cot - 1) * cot
    first = 0.5 * np.exp(r * time) * transform(r + 0j).real
    rest = np.sum((np.exp(nodes * time) * transform(nodes) * (1 + 1j * sigma)).real, axis=-1, keepdims=True)
    return (r / terms * (first + rest))[..., 0]


def transforms(eta, tau, sw, aggressor_tau=None):
    """The s-domain responses of the doc's transfer functions: step, aligned noise, noisy step.

    With `aggressor_tau` the neighbours have their own time constant, as in noise_constants.
    """
    _check_eta(eta)
    _check_tau(tau)
    _check_sw(sw)
    other = tau if aggressor_tau is None else aggressor_tau
    _check_tau(other)

    def denominator(s):
        return ((1 + (1 + 2 * eta) * s * tau) * (1 + (1 + 2 * eta) * s * other)
                - 2 * eta**2 * s**2 * tau * other)

    # the quiet neighbours load the victim through their own RC, so the zero sits at their tau
    def step(s):
        return (1 + (1 + 2 * eta) * s * other) / (s * denominator(s))

    def pulse(s):
        return sw * tau * eta / denominator(s)

    def noisy(s):
        return step(s) - pulse(s)

    return step, pulse, noisy


class LinearCircuit:
    """The model's lumped circuit solved exactly, victim at tau and both neighbours at aggressor_tau.

    The step response is (1 + (1+2eta) s ta) / (s P(s)) and the noise of SW neighbours
    SW tau eta / P(s), with P(s) = (1 + (1+2eta) s tau)(1 + (1+2eta) s ta) - 2 eta^2 s^2 tau ta.
    Both are sums over the residues at the two real poles of P.
    """

    def __init__(self, eta, tau, aggressor_tau, sw):
        _check_eta(eta)
        _check_tau(tau)
        _check_tau(aggressor_tau)
        _check_sw(sw)
        first = 1 + 2 * eta
        square = (first**2 - 2 * eta**2) * tau * aggressor_tau
        linear = first * (tau + aggressor_tau)
        spread = (first * (tau - aggressor_tau)) ** 2 + 8 * eta**2 * tau * aggressor_tau
        if spread <= 1e-18 * linear**2:
            raise SwbusError("the two poles of P coincide (eta 0 with equal taus), so there are no simple residues")

        # the smaller root from the product of the roots, to keep its digits
        root = -(linear + math.sqrt(spread)) / 2
        self.poles = np.array([root / square, 1 / root])
        slope = 2 * square * self.poles + linear
        self.step_residues = (1 + first * aggressor_tau * self.poles) / (self.poles * slope)
        self.noise_residues = sw * tau * eta / slope
        self.slowest = 1 / abs(self.poles.max())

    def _sum(self, t, residues):
        t = _finite("t", t)
        late = np.maximum(t, 0.0)
        total = residues[0] * np.exp(self.poles[0] * late) + residues[1] * np.exp(self.poles[1] * late)
        return np.where(t >= 0, total, 0.0)

    def signal(self, t):
        t = _finite("t", t)
        return np.where(t >= 0, 1 + self._sum(t, self.step_residues), 0.0)

    def noise(self, t, sign=-1):
        _check_sign(sign)
        return sign * self._sum(t, self.noise_residues)

    def delays(self, offsets, sign=-1, window=40.0, points=40001):
        """Last half-swing crossing of signal(t) + noise(t - offset) at every offset, searched
        from the earlier switching event to `window` slowest time constants past the later one."""
        _check_sign(sign)
        offsets = np.atleast_1d(_finite("offset", offsets))
        _finite("window", window)
        if window <= 0:
            raise SwbusError(f"search window must be positive, got {window:g} time constants")

        def total(t, rows):
            return self.signal(t) + self.noise(t - offsets[rows, None], sign)

        span = window * self.slowest
        return last_crossings(total, np.minimum(offsets, 0.0), np.maximum(offsets, 0.0) + span, 0.5, points)


# the model against the study's curves

NLIM = 0.05
SWITCHING = 2
BIN_PCT = 5.0
OFFSET_GRID = 201
SWEEPS = ("opposite", "same")


@dataclass(frozen=True)
class Line:
    """One bus line of a case: its resistance, CT (wire to ground, receiver and disabled drivers), Cc
    to each neighbour, and the part of CT that the pins at the far end hold."""

    resistance: float
    ground: float
    coupling: float
    pins: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            _finite(field.name, getattr(self, field.name))
        if self.resistance < 0 or self.ground <= 0 or self.coupling < 0 or not 0 <= self.pins <= self.ground:
            raise SwbusError(f"a line needs R >= 0, CT > 0, Cc >= 0 and pins within CT, not {self}")

    @property
    def eta(self):
        return self.coupling / self.ground

    @property
    def lumped_resistance(self):
        """The line's resistance at its Elmore weight in the quiet run, where it carries half of the
        distributed wire and coupling capacitance and all of the pins at the far end."""
        spread = self.ground - self.pins + 2 * self.coupling
        return self.resistance * (spread / 2 + self.pins) / (spread + self.pins)


def line_of(case, cells, library, target):
    """The line of a case of a target from its segments and the written library's pin capacitances.

    CT holds the wire's ground capacitance, the receiver's input and the two disabled drivers at
    the far end; the victim's own driver is in the fitted resistance. Cc is each neighbour's.
    """
    from .bus import segment

    seg = segment(case, target)
    pins = (library.pin_capacitance(cells.receiver, cells.receiver_in)
            + 2 * library.pin_capacitance(cells.driver, cells.driver_out))
    n = case.segments
    return Line(n * seg.resistance, n * seg.ground + pins, n * seg.coupling, pins)


def quiet_run(folder, edge):
    """The one quiet playback run of an edge in a case folder."""
    found = sorted(path for path in Path(folder).glob(f"quiet-{edge}-*") if path.is_dir())
    if len(found) != 1:
        raise SwbusError(f"{folder}: {len(found)} quiet runs of the {edge} edge, not one")
    return found[0]


def quiet_bus_delay(run, edge):
    """The bus delay of a quiet playback run, read from its own ngspice log.

    The run must be a quiet run of `edge`; its log must hold one whole point with a bus delay,
    so a run whose receiver input never crosses, or a garbled log, fails.
    """
    from .spice import parse_log

    run = Path(run)
    record = run / "result.json"
    log = run / "ngspice.log"
    for path in (record, log):
        if not path.is_file():
            raise SwbusError(f"{path} does not exist")
    try:
        result = json.loads(record.read_text())
    except json.JSONDecodeError as error:
        raise SwbusError(f"{record}: {error}") from None
    if result.get("kind") != "quiet" or result.get("edge") != edge:
        raise SwbusError(f"{run} is a {result.get('kind')} run of the {result.get('edge')} edge; "
                         f"the fit takes the quiet run of the {edge} edge and nothing else")
    value = parse_log(log.read_text(), 1, ("bus",), str(log))[0]["bus"]
    if not (math.isfinite(value) and value > 0):
        raise SwbusError(f"{log}: bus delay {value!r} is not a positive time")
    return value


def fit_driver(bus_delay, line):
    """Driver resistance at which a single pole meets the quiet run's bus delay.

    In the quiet run the neighbours are their coupling capacitors grounded once, so the line is
    one pole of RT CT (1 + 2 eta), whose half-swing time is that times ln 2 (eq. 7 with eta = 0).
    RT is the driver's resistance plus the line's at its Elmore weight (Line.lumped_resistance).
    """
    _finite("bus delay", bus_delay)
    if bus_delay <= 0:
        raise SwbusError(f"bus delay must be positive, got {bus_delay:g} s")
    total = bus_delay / (math.log(2) * line.ground * (1 + 2 * line.eta))
    driver = total - line.lumped_resistance
    if driver <= 0:
        raise SwbusError(f"a bus delay of {bus_delay:g} s needs {total:g} ohm in all, less than the line's "
                         f"{line.lumped_resistance:g} ohm at its Elmore weight")
    return driver


def sides(curve):
    """The late and early halves of a sweep, each ordered from its centre outward."""
    ordered = sorted((float(a), float(d)) for a, d in curve)
    if len(ordered) < 3 or len(ordered) % 2 == 0:
        raise SwbusError(f"a sweep needs an odd count of three or more points, not {len(ordered)}")
    middle = len(ordered) // 2
    return ordered[middle:], ordered[middle::-1]


def simulated_threshold(points, reference, band):
    """The offset closest to the centre beyond which every point lies within `band` of `reference`.

    `points` run from the centre outward. Returns (offset, None), or (None, reason) when the
    outermost point is outside the band, so that the sweep never settles.
    """
    if not points:
        raise SwbusError("a side of a sweep needs points")
    _finite("reference and band", (reference, band))
    if band <= 0:
        raise SwbusError(f"band must be positive, got {band:g} s")
    if abs(points[-1][1] - reference) > band:
        return None, (f"undecided: the outermost point at {points[-1][0] * 1e9:+.4f} ns is "
                      f"{(points[-1][1] - reference) * 1e12:+.1f} ps from the reference, beyond the "
                      f"{band * 1e12:.1f} ps band")
    k = len(points) - 1
    while k > 0 and abs(points[k - 1][1] - reference) <= band:
        k -= 1
    return points[k][0], None


def held_band(figure, name, limit):
    """The simulated band of a side: Nlim over the slope of its held run at its last half-swing crossing.

    The study records each held run's slope as a positive fraction of the supply per second.
    """
    slopes = figure.get("held_slope")
    if not isinstance(slopes, dict) or name not in slopes:
        raise SwbusError(f"the study record has no held_slope of its {name} run; run swbus study again")
    value = slopes[name]
    try:
        slope = float(value)
    except (TypeError, ValueError):
        slope = math.nan
    if isinstance(value, bool) or not (math.isfinite(slope) and slope > 0):
        raise SwbusError(f"the held_slope {value!r} of the {name} run is not a positive slope; "
                         "run swbus study again")
    return limit / slope


def bound_check(bound, delays):
    """A bound of eq. 19 against simulated delays: held, failed, or not tested when there are none."""
    values = [float(value) for value in delays]
    if not values:
        return {"bound": bound, "largest": None, "points": 0, "status": "not tested"}
    largest = max(values)
    return {"bound": bound, "largest": largest, "points": len(values),
            "status": "held" if largest <= bound else "failed"}


def equal_delay_offset(offset, value, grid, curve):
    """The offset nearest `offset` at which the curve, linear between its grid points, reaches `value`.

    Returns None when the curve never reaches the value between its first and last grid point.
    """
    grid = np.asarray(_finite("offset grid", grid), dtype=float)
    curve = np.asarray(_finite("delay curve", curve), dtype=float)
    _finite("offset and delay", (offset, value))
    if grid.ndim != 1 or grid.shape != curve.shape or grid.size < 2:
        raise SwbusError("a delay curve needs one delay at each of 2 offsets or more")
    if np.any(np.diff(grid) <= 0):
        raise SwbusError("the offsets of a delay curve must rise")

    low, high = curve[:-1] - value, curve[1:] - value
    hits = np.nonzero(((low <= 0) & (high >= 0)) | ((low >= 0) & (high <= 0)))[0]
    if not hits.size:
        return None
    left, right = grid[hits], grid[hits + 1]
    flat = low[hits] == high[hits]
    step = np.where(flat, 1.0, low[hits] - high[hits])
    found = np.where(flat, np.clip(offset, left, right), left + low[hits] / step * (right - left))
    return float(found[np.argmin(np.abs(found - offset))])


def offset_error_pct(offset, value, grid, curve, quiet):
    found = equal_delay_offset(offset, value, grid, curve)
    return None if found is None else 100.0 * (found - offset) / quiet


def model_edge(figure, line, drivers, quiet, limit=NLIM, grid=OFFSET_GRID):
    """The model against one edge of a studied case.

    `drivers` holds the fitted driver resistance of each bus edge. The victim takes its own
    edge's, the noise that of the aggressors' edge in each sweep. `quiet` is the victim edge's
    quiet bus delay, the unit of the offset errors, and `grid` the count of the dense offsets on
    which both models are found between the sweep's ends.
    """
    victim = figure["bus_edge"]
    tau = (drivers[victim] + line.lumped_resistance) * line.ground
    consts = constants(line.eta, tau, SWITCHING)
    nominal = nominal_delay(consts, tau)
    band = quiet_band(consts, tau, limit)
    found = {"bus_edge": victim, "tau": tau, "nominal": nominal, "band": band, "quiet_bus_delay": quiet,
             "offset_bound": offset_bound(consts, tau, limit), "sweeps": {}}
    for mode in SWEEPS:
        old, new = figure["aggressor_bus"][mode]
        if {old, new} != {0, 1}:
            raise SwbusError(f"the aggressors of the {mode} sweep move from {old} to {new}, not between 0 and 1")
        aggressor_edge = "rise" if new > old else "fall"
        sign = 1 if aggressor_edge == victim else -1
        aggressor_tau = (drivers[aggressor_edge] + line.lumped_resistance) * line.ground
        aggressor = noise_constants(line.eta, tau, aggressor_tau, SWITCHING)
        circuit = LinearCircuit(line.eta, tau, aggressor_tau, SWITCHING)
        curve = figure["bus_curves"][mode]
        _finite(f"offsets of the {mode} sweep", [a for a, _ in curve])
        names = {"late": f"held{old}", "early": f"held{new}"}
        references = {side: figure["held_bus"][name] for side, name in names.items()}
        bands = {side: held_band(figure, name, limit) for side, name in names.items()}
        for value in [d for _, d in curve] + list(references.values()):
            _finite("simulated bus delay", value)
            if value <= 0:
                raise SwbusError(f"simulated bus delay {value!r} of the {mode} sweep is not a positive time")

        # both models on the sweep's offsets and a dense grid between its ends
        ordered = sorted((float(a), float(d)) for a, d in curve)
        offsets = np.array([a for a, _ in ordered])
        dense = np.union1d(np.linspace(offsets[0], offsets[-1], grid), offsets)
        single = delays(dense, consts, tau, sign, aggressor=aggressor)
        linear = circuit.delays(dense, sign)
        points = []
        for (offset, simulated), index in zip(ordered, np.searchsorted(dense, offsets)):
            points.append({"offset": offset, "simulated": simulated,
                           "model": float(single[index]),
                           "error_pct": 100.0 * (single[index] - simulated) / simulated,
                           "offset_error_pct": offset_error_pct(offset, simulated, dense, single, quiet),
                           "linear": float(linear[index]),
                           "linear_error_pct": 100.0 * (linear[index] - simulated) / simulated,
                           "linear_offset_error_pct": offset_error_pct(offset, simulated, dense, linear, quiet)})

        # thresholds, each side's model scan against its own held run
        eq17 = overlap_threshold(consts, tau, limit, sign, aggressor=aggressor)
        modelled = {"early": early_threshold(consts, tau, limit, sign, aggressor=aggressor),
                    "late": late_threshold(consts, tau, limit, sign, aggressor=aggressor)}
        late_side, early_side = sides(curve)
        thresholds = {}
        for side, half in (("early", early_side), ("late", late_side)):
            value, reason = simulated_threshold(half, references[side], bands[side])
            thresholds[side] = {"model": modelled[side], "simulated": value, "reason": reason,
                                "reference": references[side], "band": bands[side]}
        thresholds["early"]["eq17"] = eq17.offset
        if eq17.offset is None:
            thresholds["early"]["eq17_reason"] = eq17.reason

        # bounds, each only where it applies
        simultaneous = simultaneous_bound(consts, tau, aggressor)
        if mode == "opposite":
            together = bound_check(simultaneous, [d for _, d in ordered])
        else:
            together = {"bound": simultaneous, "largest": None, "points": 0, "status": "not applied"}
        bounds = {"simultaneous": together,
                  "offset_early": bound_check(found["offset_bound"],
                                              [d for a, d in early_side if a <= modelled["early"]]),
                  "offset_late": bound_check(found["offset_bound"],
                                             [d for a, d in late_side if a >= modelled["late"]])}
        found["sweeps"][mode] = {"aggressor_edge": aggressor_edge, "sign": sign, "aggressor_tau": aggressor_tau,
                                 "noise_tau": aggressor[1],
                                 "points": points, "thresholds": thresholds, "bounds": bounds}
    return found


def model_case(case, study, cells, library, folder, grid=OFFSET_GRID, target=None):
    """The model of every edge of one studied case of a target: the fits from its quiet runs, then each sweep."""
    line = line_of(case, cells, library, target)
    edges = study["edges"]
    drivers, fits = {}, {}
    for edge, figure in edges.items():
        run = quiet_run(folder, edge)
        measured = quiet_bus_delay(run, edge)
        drivers[figure["bus_edge"]] = fit_driver(measured, line)
        fits[edge] = {"run": run.name, "bus_delay": measured, "bus_edge": figure["bus_edge"],
                      "driver_ohm": drivers[figure["bus_edge"]]}
    if set(drivers) != {"rise", "fall"}:
        raise SwbusError(f"{case.name}: the study's edges give the bus edges {sorted(drivers)}, not both")
    return {"case": case.name, "offsets": study["offsets"],
            "line": {"resistance": line.resistance, "lumped_resistance": line.lumped_resistance,
                     "ground": line.ground, "coupling": line.coupling, "pins": line.pins, "eta": line.eta},
            "fits": fits, "edges": {edge: model_edge(figure, line, drivers, fits[edge]["bus_delay"], grid=grid)
                                    for edge, figure in edges.items()}}


def summary(errors):
    """The median of the errors' sizes and the error of largest size, with its sign."""
    values = [float(v) for v in errors]
    if not values:
        raise SwbusError("a summary needs errors")
    _finite("errors", values)
    sizes = sorted(abs(v) for v in values)
    middle = len(sizes) // 2
    typical = sizes[middle] if len(sizes) % 2 else 0.5 * (sizes[middle - 1] + sizes[middle])
    return typical, max(values, key=abs)


def histogram(errors, width=BIN_PCT):
    """Counts of errors in bins [k width, (k + 1) width); an error on an edge counts in the bin above it.

    Returns (low, high, count) rows from the lowest error's bin to the highest's.
    """
    values = [float(v) for v in errors]
    if not values:
        raise SwbusError("a histogram needs errors")
    _finite("errors", values)
    _finite("bin width", width)
    if width <= 0:
        raise SwbusError(f"bin width must be positive, got {width:g}")
    first = math.floor(min(values) / width)
    last = math.floor(max(values) / width)
    edges = [k * width for k in range(first - 1, last + 2)]
    counts = [0] * (len(edges) - 1)
    for value in values:
        counts[bisect.bisect_right(edges, value) - 1] += 1
    rows = [(low, high, count) for low, high, count in zip(edges, edges[1:], counts)]
    while rows and rows[0][2] == 0:
        rows.pop(0)
    while rows and rows[-1][2] == 0:
        rows.pop()
    return rows


def run_model(target, cases, library, report=print):
    """The model of every case of a target from build/study/KIT/CASE.json; writes
    build/model/KIT/model.json and .csv (with the view and corner after KIT for a target other than
    the reference)."""
    from . import bus
    from .kit import place

    kit = target.kit
    source = target.case_folder(place("build") / "study")
    out = target.case_folder(place("build") / "model")
    out.mkdir(parents=True, exist_ok=True)
    found = []
    for case in cases:
        path = source / f"{case.name}.json"
        if not path.is_file():
            raise SwbusError(f"{path} does not exist; run swbus study first")
        try:
            study = json.loads(path.read_text())
            edges = study["edges"].items()
        except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
            raise SwbusError(f"{path} is garbled: {error!r}") from None
        for edge, figure in edges:
            missing = [key for key in ("bus_edge", "aggressor_bus", "held_bus", "held_slope", "bus_curves") if key not in figure]
            if missing:
                raise SwbusError(f"{path}: the {edge} edge has no {', '.join(missing)}; run swbus study again")
        cells = bus.bus_cells(target, case, library)
        result = model_case(case, study, cells, library, target.case_folder(place("build") / "playback") / case.name,
                            grid=OFFSET_GRID, target=target)
        found.append(result)
        for edge, figure in result["edges"].items():
            for mode, sweep in figure["sweeps"].items():
                _, worst = summary(point["error_pct"] for point in sweep["points"])
                _, linear = summary(point["linear_error_pct"] for point in sweep["points"])
                report(f"{case.name} {edge} {mode}: worst {worst:+.1f}% single-pole, {linear:+.1f}% linear; "
                       + ", ".join(f"{side} {describe_threshold(value)}" for side, value in sweep["thresholds"].items())
                       + "; bounds " + ", ".join(f"{kind} {bound['status']}" for kind, bound in sweep["bounds"].items()))
    for mode in SWEEPS:
        points = [point for result in found for figure in result["edges"].values()
                  for point in figure["sweeps"][mode]["points"]]
        for name, key in (("single-pole", "error_pct"), ("linear", "linear_error_pct")):
            if points:
                typical, worst = summary(point[key] for point in points)
                report(f"{kit.name} {mode} switching, {name}: {len(points)} offset points, median error size "
                       f"{typical:.1f}%, worst {worst:+.1f}%")
    (out / "model.json").write_text(json.dumps({"kit": kit.name, "limit": NLIM, "cases": found}, indent=1) + "\n")
    columns = ("model", "error_pct", "offset_error_pct", "linear", "linear_error_pct", "linear_offset_error_pct")
    with open(out / "model.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["case", "edge", "sweep", "offset_s", "simulated_s", "model_s", "error_pct", "offset_error_pct",
                         "linear_s", "linear_error_pct", "linear_offset_error_pct"])
        for result in found:
            for edge, figure in result["edges"].items():
                for mode, sweep in figure["sweeps"].items():
                    for point in sweep["points"]:
                        values = [point[key] for key in columns]
                        writer.writerow([result["case"], edge, mode, f"{point['offset']:.6e}", f"{point['simulated']:.6e}"]
                                        + ["" if value is None else f"{value:.6e}" if key in ("model", "linear")
                                           else f"{value:.3f}" for key, value in zip(columns, values)])
    return found


def describe_threshold(value):
    simulated = "undecided" if value["simulated"] is None else f"{value['simulated'] * 1e9:+.4f}"
    text = f"model {value['model'] * 1e9:+.4f} ns, simulated {simulated}"
    if "eq17" in value:
        text += ", eq. 17 " + ("none" if value["eq17"] is None else f"{value['eq17'] * 1e9:+.4f}")
    return text
