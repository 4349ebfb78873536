"""Cycles, growth rate and steady amplitude of an oscillator transient, and the witness arm's checks."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from milcos.sim.spice import wrdata_rows, wrdata_values

MIN_CYCLES = 50


class EnvelopeError(ValueError):
    pass


@dataclass(frozen=True)
class Cycle:
    start: float
    end: float
    high: float
    low: float

    @property
    def period(self):
        return self.end - self.start

    @property
    def swing(self):
        return self.high - self.low

    @property
    def amplitude(self):
        return self.swing / 2

    @property
    def middle(self):
        return (self.start + self.end) / 2


@dataclass(frozen=True)
class Growth:
    rate: float
    amplitude: float
    count: int


@dataclass(frozen=True)
class Steady:
    amplitude: float
    tau: float


# record and cycles

def checked_record(times, values):
    try:
        times = np.asarray(times, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise EnvelopeError("times and values must be numbers") from None
    if times.ndim != 1 or values.ndim != 1:
        raise EnvelopeError("times and values must be flat sequences")
    if len(times) != len(values):
        raise EnvelopeError(f"{len(times)} times but {len(values)} values")
    if not np.all(np.isfinite(times)):
        raise EnvelopeError("a time is not finite")
    if not np.all(np.isfinite(values)):
        raise EnvelopeError("a value is not finite")
    if np.any(np.diff(times) <= 0):
        raise EnvelopeError("time is not strictly rising")
    return times, values


def rising_crossings(times, values, level):
    """Sample indices just before each rising crossing of level, and the linearly interpolated times."""
    below = values < level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return index, times[index] + fraction * (times[index + 1] - times[index])


def crossing_level(times, values):
    """Time-weighted mean between the first and last rising crossing of the plain mean, which part cycles do not pull."""
    level = values.mean()
    index, crossed = rising_crossings(times, values, level)
    if len(index) < 3:
        raise EnvelopeError(f"{max(len(index) - 1, 0)} whole cycles in the record, fewer than 2")
    inside = slice(index[0] + 1, index[-1] + 1)
    span_times = np.concatenate(([crossed[0]], times[inside], [crossed[-1]]))
    span_values = np.concatenate(([level], values[inside], [level]))
    return np.trapezoid(span_values, span_times) / (crossed[-1] - crossed[0])


def vertex(times, values, index):
    """Extreme of the parabola through the sample at index and its two neighbours."""
    t0, _, t2 = times[index - 1:index + 2] - times[index]
    v0, v1, v2 = values[index - 1:index + 2]
    curvature = ((v2 - v1) / t2 - (v0 - v1) / t0) / (t2 - t0)
    if curvature == 0:
        return float(v1)
    slope = (v2 - v1) / t2 - curvature * t2
    return float(v1 - slope ** 2 / (4 * curvature))


def cycles(times, values):
    """Every whole cycle between rising crossings of the record's mean over whole cycles."""
    times, values = checked_record(times, values)
    index, crossed = rising_crossings(times, values, crossing_level(times, values))
    if len(index) < 3:
        raise EnvelopeError(f"{max(len(index) - 1, 0)} whole cycles in the record, fewer than 2")
    found = []
    for first, last, start, end in zip(index[:-1], index[1:], crossed[:-1], crossed[1:]):
        inside = values[first + 1:last + 1]
        high = vertex(times, values, first + 1 + int(np.argmax(inside)))
        low = vertex(times, values, first + 1 + int(np.argmin(inside)))
        found.append(Cycle(float(start), float(end), high, low))
    return found


def in_order(cycles, least):
    if len(cycles) < least:
        raise EnvelopeError(f"{len(cycles)} cycles, fewer than {least}")
    if any(later.start < earlier.end for earlier, later in zip(cycles, cycles[1:])):
        raise EnvelopeError("the cycles are not in time order")


# growth and steady state

def growth(cycles):
    """Slope of ln(amplitude) against cycle middle, and the fitted amplitude at the window's centre."""
    if len(cycles) < MIN_CYCLES:
        raise EnvelopeError(f"{len(cycles)} cycles, fewer than {MIN_CYCLES}: too short to decide")
    in_order(cycles, 2)
    centre = (cycles[0].start + cycles[-1].end) / 2
    middles = np.array([cycle.middle for cycle in cycles]) - centre
    amplitudes = np.array([cycle.amplitude for cycle in cycles])
    rate, intercept = np.polyfit(middles, np.log(amplitudes), 1)
    return Growth(float(rate), float(np.exp(intercept)), len(cycles))


# time constants searched for the bias's own settling under the envelope: the feedback resistor's loop
# at XIN and the PTAT, 2 to 3.3 us at the corners (the ISF notes)
BIAS_TAUS = tuple(np.geomspace(0.4e-6, 8e-6, 53))
# a bias mode is fitted out only where it leaves at most this share of the residual without it
BIAS_GAIN = 0.5


def growth_after_bias(cycles, centre, taus=BIAS_TAUS):
    """Slope of ln(amplitude) with the bias's own settling fitted out, and the fitted amplitude at centre.

    ln a = c + r (t - centre) + s (t - centre)^2 + b exp(-(t - t0) / tau_b), with tau_b from taus by the
    least residual and t0 the first cycle. The square term takes the envelope's own curvature, which a pass
    far from steady shows. The fit without the mode stands, and tau_b is zero, where the mode leaves more
    than BIAS_GAIN of its residual or fits best at either end of taus: a clean envelope's higher curvature
    fits best at the longest time constant searched, and no mode of the bias is that slow.
    """
    if len(cycles) < MIN_CYCLES:
        raise EnvelopeError(f"{len(cycles)} cycles, fewer than {MIN_CYCLES}: too short to decide")
    in_order(cycles, 2)
    middles = np.array([cycle.middle for cycle in cycles])
    logs = np.log(np.array([cycle.amplitude for cycle in cycles]))
    start = middles[0]

    def fit(tau):
        columns = [np.ones_like(middles), middles - centre, (middles - centre) ** 2]
        columns += [np.exp(-(middles - start) / tau)] if tau else []
        matrix = np.stack(columns, axis=1)
        solution = np.linalg.lstsq(matrix, logs, rcond=None)[0]
        return float(np.sqrt(np.mean((logs - matrix @ solution) ** 2))), solution

    straight, line = fit(0.0)
    residual, tau_b = min((fit(tau)[0], tau) for tau in taus)
    if not residual <= BIAS_GAIN * straight or tau_b in (taus[0], taus[-1]):
        return Growth(float(line[1]), float(np.exp(line[0])), len(cycles)), 0.0
    _, solution = fit(tau_b)
    amplitude = np.exp(solution[0] + solution[3] * np.exp(-(centre - start) / tau_b))
    return Growth(float(solution[1]), float(amplitude), len(cycles)), float(tau_b)


def steady(points):
    """a_inf and tau from r*a = (a_inf - a) / tau, fitted to (amplitude, rate) pairs of the passes."""
    try:
        points = np.asarray(points, dtype=float)
    except (TypeError, ValueError):
        raise EnvelopeError("each pass must be an (amplitude, rate) pair of numbers") from None
    if points.ndim != 2 or points.shape[1] != 2:
        raise EnvelopeError("each pass must be an (amplitude, rate) pair")
    if len(points) < 2:
        raise EnvelopeError(f"{len(points)} passes, but a steady state needs at least 2")
    if not np.all(np.isfinite(points)):
        raise EnvelopeError("a pass's amplitude or rate is not finite")
    amplitude, rate = points.T
    if np.ptp(amplitude) <= 1e-6 * np.max(np.abs(amplitude)):
        raise EnvelopeError("the passes' amplitudes are equal within 1e-6, so they fix no line")

    slope, intercept = np.polyfit(amplitude, rate * amplitude, 1)
    if not slope < 0:
        raise EnvelopeError(f"r*a rises with amplitude (slope {slope:.3g} 1/s), so there is no steady state")
    tau = -1 / slope
    level = intercept * tau
    if not math.isfinite(tau) or not math.isfinite(level):
        raise EnvelopeError("the fit of r*a against amplitude is not finite")
    if level <= 0:
        raise EnvelopeError(f"the fitted steady amplitude {level:.3g} is not positive")
    return Steady(float(level), float(tau))


def remaining_error(rate, tau):
    return abs(rate * tau)


def settled(rate, tau, limit=0.005):
    if not all(math.isfinite(value) for value in (rate, tau, limit)):
        raise EnvelopeError(f"cannot decide settling from rate {rate}, tau {tau} and limit {limit}")
    return remaining_error(rate, tau) < limit


# frequency and witness

def frequency(cycles, count=20):
    """Mean frequency of the last count cycles, from the span of their crossings."""
    if count < 1:
        raise EnvelopeError(f"a frequency needs at least 1 cycle, not {count}")
    in_order(cycles, count)
    last = cycles[-count:]
    return count / (last[-1].end - last[0].start)


def witness_loss(cycles, rm, lm):
    """Measured amplitude decay from the first to the last cycle, over the decay that Rm alone gives."""
    if not (math.isfinite(rm) and rm >= 0 and math.isfinite(lm) and lm > 0):
        raise EnvelopeError(f"the witness needs Rm >= 0 and Lm > 0, not Rm {rm} and Lm {lm}")
    in_order(cycles, 2)
    first, last = cycles[0], cycles[-1]
    predicted = math.exp(-(last.middle - first.middle) * rm / (2 * lm))
    return last.amplitude / first.amplitude / predicted


# the witness must ring at least this long, so a low-Q crystal's witness takes less than its Rm
WITNESS_RING = 100e-6


def witness_resistance(rm, lm, ring=WITNESS_RING):
    """The witness arm's resistance: the crystal's Rm, or less where Rm would damp the arm within ring."""
    if not (math.isfinite(rm) and rm >= 0 and math.isfinite(lm) and lm > 0):
        raise EnvelopeError(f"the witness needs Rm >= 0 and Lm > 0, not Rm {rm} and Lm {lm}")
    return min(rm, 2 * lm / ring)


def witness_holds(ratio, limit=0.02):
    if not (math.isfinite(ratio) and math.isfinite(limit)):
        raise EnvelopeError(f"cannot judge the witness from ratio {ratio} and limit {limit}")
    return ratio >= 1 - limit


def warp_ppm(frequency, step):
    """Trapezoidal integration's frequency error at a fixed step, in ppm."""
    return -(2 * math.pi * frequency * step) ** 2 / 12 * 1e6


# ngspice data

def read_wrdata(path, names):
    """One array a column of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    rows = wrdata_rows(path, EnvelopeError)
    expected = [name.lower() for name in names]
    if not rows or [field.lower() for field in rows[0]] != expected:
        raise EnvelopeError(f"{path.name} does not begin with the header '{' '.join(names)}'")
    if len(rows) < 2:
        raise EnvelopeError(f"{path.name} holds no data")
    return tuple(wrdata_values(rows[1:], len(names), path.name, EnvelopeError).T)
