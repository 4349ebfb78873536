import math

import numpy as np
import pytest

from milcos.sim.envelope import (MIN_CYCLES, Cycle, EnvelopeError, cycles, frequency, growth, read_wrdata,
                             remaining_error, settled, steady, warp_ppm, witness_holds, witness_loss)

FREQUENCY = 25e6
STEP = 0.2e-9
TAU = 250e-6
STEADY = 1.2e-3
OFFSET = 3e-6
PASS = 15e-6

# the design crystal's motional arm
RM = 50.0
CM = 5e-15
LM = 1 / ((2 * math.pi * FREQUENCY) ** 2 * CM)


def envelope(start, times):
    return STEADY - (STEADY - start) * np.exp(-times / TAU)


def record(start=STEADY, duration=PASS, hertz=FREQUENCY, offset=OFFSET, phase=0.3):
    """A sinusoid on the crystal's envelope, starting from amplitude start, sampled at STEP."""
    times = np.arange(round(duration / STEP) + 1) * STEP
    return times, offset + envelope(start, times) * np.sin(2 * math.pi * hertz * times + phase)


def start_for(centre_amplitude, duration=PASS):
    """The starting amplitude that puts the envelope at centre_amplitude in the middle of the pass."""
    return STEADY - (STEADY - centre_amplitude) * math.exp(duration / 2 / TAU)


def measured(start):
    fit = growth(cycles(*record(start)))
    return fit.amplitude, fit.rate


# steady state

def test_two_passes_either_side_give_the_steady_state():
    result = steady([measured(0.95 * STEADY), measured(1.05 * STEADY)])
    assert result.amplitude == pytest.approx(STEADY, rel=5e-4)
    assert result.tau == pytest.approx(TAU, rel=0.05)


def test_three_passes_fit_by_least_squares():
    result = steady([measured(0.95 * STEADY), measured(0.98 * STEADY), measured(1.05 * STEADY)])
    assert result.amplitude == pytest.approx(STEADY, rel=5e-4)
    assert result.tau == pytest.approx(TAU, rel=0.05)


def test_steady_takes_the_passes_in_either_order():
    below, above = (0.9e-3, 250.0), (1.4e-3, -120.0)
    forward, backward = steady([below, above]), steady([above, below])
    assert forward.amplitude == pytest.approx(backward.amplitude, rel=1e-12)
    assert forward.tau == pytest.approx(backward.tau, rel=1e-12)

    # exact through two points
    for amplitude, rate in (below, above):
        assert rate * amplitude == pytest.approx((forward.amplitude - amplitude) / forward.tau, rel=1e-9)


@pytest.mark.parametrize("start", [0.95 * STEADY, 1.05 * STEADY], ids=["rising", "falling"])
def test_rising_and_falling_envelopes(start):
    fit = growth(cycles(*record(start)))
    centre = envelope(start, np.array(PASS / 2))
    assert math.copysign(1, fit.rate) == math.copysign(1, STEADY - start)
    assert fit.rate * fit.amplitude == pytest.approx((STEADY - centre) / TAU, rel=1e-3)

    # the amplitude is the one at the window's centre, not at either end
    assert fit.amplitude == pytest.approx(centre, rel=2e-5)
    assert fit.amplitude * (1 + fit.rate * TAU) == pytest.approx(STEADY, rel=5e-4)


# settling

@pytest.mark.parametrize("distance, expected", [(0.0049, True), (0.0051, False), (-0.0049, True), (-0.0051, False)])
def test_settled_at_the_limit(distance, expected):
    amplitude = STEADY / (1 + distance)
    rate = (STEADY - amplitude) / (TAU * amplitude)
    assert remaining_error(rate, TAU) == pytest.approx(abs(distance), rel=1e-9)
    assert settled(rate, TAU) is expected


@pytest.mark.parametrize("distance, expected", [(0.0049, True), (0.0051, False), (-0.0049, True), (-0.0051, False)])
def test_settled_from_a_fitted_pass(distance, expected):
    _, rate = measured(start_for(STEADY / (1 + distance)))
    assert settled(rate, TAU) is expected


@pytest.mark.parametrize("rate, tau", [(math.nan, TAU), (10.0, math.inf), (-math.inf, TAU)])
def test_settled_refuses_non_finite_input(rate, tau):
    with pytest.raises(EnvelopeError, match="cannot decide settling"):
        settled(rate, tau)


# refused records and fits

def test_too_short_to_decide():
    short = cycles(*record(duration=(MIN_CYCLES + 0.5) / FREQUENCY))
    assert len(short) == MIN_CYCLES - 1
    with pytest.raises(EnvelopeError, match="too short to decide"):
        growth(short)

    # one more cycle is enough
    assert growth(cycles(*record(duration=(MIN_CYCLES + 1.5) / FREQUENCY))).count == MIN_CYCLES


def test_fewer_than_two_whole_cycles():
    with pytest.raises(EnvelopeError, match="whole cycles in the record, fewer than 2"):
        cycles(*record(duration=1.5 / FREQUENCY))


def test_nan_in_values():
    times, values = record(duration=1e-6)
    values[1234] = math.nan
    with pytest.raises(EnvelopeError, match="a value is not finite"):
        cycles(times, values)


@pytest.mark.parametrize("kind", ["repeated", "falling"])
def test_time_not_rising(kind):
    times, values = record(duration=1e-6)
    if kind == "repeated":
        times[700] = times[699]
    else:
        times[700], times[701] = times[701], times[700]
    with pytest.raises(EnvelopeError, match="time is not strictly rising"):
        cycles(times, values)


def test_lengths_differ():
    times, values = record(duration=1e-6)
    with pytest.raises(EnvelopeError, match="5001 times but 5000 values"):
        cycles(times, values[:-1])


def test_equal_amplitudes():
    with pytest.raises(EnvelopeError, match="equal within 1e-6"):
        steady([(1.2e-3, 40.0), (1.2e-3 * (1 + 5e-7), -40.0)])


def test_envelope_growing_without_bound():
    # r*a rising with a, which is tau < 0
    with pytest.raises(EnvelopeError, match="no steady state"):
        steady([(1.0e-3, 100.0), (1.1e-3, 200.0)])


def test_negative_steady_amplitude():
    with pytest.raises(EnvelopeError, match="steady amplitude .* is not positive"):
        steady([(1e-3, -2000.0), (2e-3, -1500.0)])


def test_one_pass_is_not_enough():
    with pytest.raises(EnvelopeError, match="at least 2"):
        steady([(1.2e-3, 40.0)])


def test_cycles_out_of_order():
    found = cycles(*record(duration=3e-6))
    with pytest.raises(EnvelopeError, match="not in time order"):
        growth(found[::-1])
    with pytest.raises(EnvelopeError, match="not in time order"):
        frequency(found[::-1])
    with pytest.raises(EnvelopeError, match="not in time order"):
        witness_loss(found[::-1], RM, LM)


# frequency

@pytest.mark.parametrize("start", [STEADY, 0.95 * STEADY, 1.05 * STEADY], ids=["steady", "rising", "falling"])
def test_frequency_of_a_sinusoid(start):
    assert frequency(cycles(*record(start))) == pytest.approx(FREQUENCY, rel=1e-8)


@pytest.mark.parametrize("phase", [0.0, 0.7, 2.0])
def test_frequency_between_sample_grids(phase):
    hertz = 25.0013e6
    assert frequency(cycles(*record(hertz=hertz, phase=phase))) == pytest.approx(hertz, rel=1e-8)


def test_frequency_of_a_clipped_sinusoid():
    times, values = record()
    floor = OFFSET - STEADY + 0.3 * 2 * STEADY
    found = cycles(times, np.maximum(values, floor))
    assert len(found) == len(cycles(times, values))
    assert frequency(found) == pytest.approx(FREQUENCY, rel=1e-7)


@pytest.mark.parametrize("drift", [40e-6, -40e-6], ids=["rising", "falling"])
def test_frequency_is_of_the_last_cycles(drift):
    # linear chirp over the pass, read against its frequency at the middle of the last 20 cycles
    times = np.arange(round(PASS / STEP) + 1) * STEP
    hertz = FREQUENCY * (1 + drift * times / PASS)
    phase = 2 * math.pi * FREQUENCY * (times + drift * times ** 2 / (2 * PASS))
    found = cycles(times, OFFSET + STEADY * np.sin(phase))
    middle = (found[-20].start + found[-1].end) / 2
    expected = np.interp(middle, times, hertz)
    assert frequency(found) == pytest.approx(expected, rel=0.05 * abs(drift))


def test_frequency_needs_count_cycles():
    found = cycles(*record(duration=19.5 / FREQUENCY))
    assert len(found) == 18
    with pytest.raises(EnvelopeError, match="18 cycles, fewer than 20"):
        frequency(found)


# cycle extremes

@pytest.mark.parametrize("phase", [0.0, math.pi * FREQUENCY * STEP, 0.123], ids=["on_sample", "half_sample", "between"])
def test_swing_of_a_sinusoid(phase):
    found = cycles(*record(duration=1e-6, phase=phase))
    for cycle in found:
        assert cycle.swing == pytest.approx(2 * STEADY, rel=1e-5)


def test_swing_needs_the_parabola():
    # half a sample off the peak, the samples alone are 1.2e-4 short
    times, values = record(duration=1e-6, phase=math.pi * FREQUENCY * STEP)
    assert (values.max() - values.min()) / (2 * STEADY) < 1 - 1e-4
    assert cycles(times, values)[0].swing == pytest.approx(2 * STEADY, rel=1e-5)


@pytest.mark.parametrize("offset", [0.4 * STEADY, -0.4 * STEADY], ids=["above", "below"])
def test_high_and_low_with_an_offset(offset):
    found = cycles(*record(duration=1e-6, offset=offset, phase=0.123))
    for cycle in found:
        assert cycle.high == pytest.approx(offset + STEADY, rel=1e-5)
        assert cycle.low == pytest.approx(offset - STEADY, rel=1e-5)


def test_cycle_figures():
    cycle = Cycle(start=1e-6, end=1.04e-6, high=0.5, low=-0.3)
    assert cycle.period == pytest.approx(40e-9)
    assert cycle.swing == pytest.approx(0.8)
    assert cycle.amplitude == pytest.approx(0.4)
    assert cycle.middle == pytest.approx(1.02e-6)


def test_crossings_of_a_record():
    found = cycles(*record(duration=25.25 / FREQUENCY, phase=0.0))
    assert len(found) == 24
    for cycle in found:
        assert cycle.period == pytest.approx(1 / FREQUENCY, rel=1e-9)

    # rising crossings of the offset, where the phase is a whole turn
    assert found[0].start == pytest.approx(1 / FREQUENCY, abs=1e-15)


# witness

def witness_record(extra_loss=0.0, duration=20e-6):
    """The lone arm ringing down by Rm, with an extra loss over the whole record on top."""
    times = np.arange(round(duration / STEP) + 1) * STEP
    rate = RM / (2 * LM) - math.log(1 - extra_loss) / duration
    return times, 1.26e-3 * np.exp(-rate * times) * np.sin(2 * math.pi * FREQUENCY * times + 0.3)


def test_witness_decaying_by_rm():
    assert witness_loss(cycles(*witness_record()), RM, LM) == pytest.approx(1, abs=1e-4)


@pytest.mark.parametrize("extra_loss, holds", [(0.01, True), (0.019, True), (0.021, False), (0.03, False)])
def test_witness_limit(extra_loss, holds):
    ratio = witness_loss(cycles(*witness_record(extra_loss)), RM, LM)
    assert ratio == pytest.approx(1 - extra_loss, abs=2e-3)
    assert witness_holds(ratio) is holds


def test_witness_that_gains():
    # the last cycle over the first, not the other way round
    ratio = witness_loss(cycles(*witness_record(-0.03)), RM, LM)
    assert ratio == pytest.approx(1.03, abs=2e-3)
    assert witness_holds(ratio)


def test_witness_holds_at_the_edge():
    assert witness_holds(0.98)
    assert not witness_holds(0.9799)
    with pytest.raises(EnvelopeError, match="cannot judge the witness"):
        witness_holds(math.nan)


def test_witness_needs_an_inductance():
    with pytest.raises(EnvelopeError, match="Lm > 0"):
        witness_loss(cycles(*witness_record(duration=1e-6)), RM, 0.0)


def test_trapezoidal_warp():
    assert warp_ppm(FREQUENCY, 0.2e-9) == pytest.approx(-82.25, abs=0.01)
    assert warp_ppm(FREQUENCY, 0.1e-9) == pytest.approx(-20.56, abs=0.01)
    assert warp_ppm(FREQUENCY, 0.1e-9) == pytest.approx(warp_ppm(FREQUENCY, 0.2e-9) / 4)


# wrdata files

NAMES = ("time", "i(vpreset)")


def write(folder, text):
    path = folder / "witness.txt"
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    path = write(tmp_path, " time            i(vpreset)     \n 0.0e+00  1.0e-03 \n 2.0e-10  9.5e-04 \n")
    times, current = read_wrdata(path, NAMES)
    assert list(times) == [0.0, 2e-10]
    assert list(current) == [1e-3, 9.5e-4]


@pytest.mark.parametrize("text, message", [
    ("", "does not begin with the header"),
    (" 0.0e+00  1.0e-03 \n 2.0e-10  9.5e-04 \n", "does not begin with the header"),
    (" time  v(xout) \n 0.0e+00  1.0e-03 \n", "does not begin with the header"),
    (" time  i(vpreset) \n", "holds no data"),
    (" time  i(vpreset) \n 0.0e+00  1.0e-03 \n 2.0e-10 \n", "line 3 has 1 fields, not 2"),
    (" time  i(vpreset) \n 0.0e+00  1.0e-03 \n 2.0e-10  9.5e-04  1.0 \n", "line 3 has 3 fields, not 2"),
    (" time  i(vpreset) \n 0.0e+00  1.0e-03 \n 2.0e-10  high \n", "line 3 is not numeric"),
    (" time  i(vpreset) \n 0.0e+00  nan \n", "not finite"),
], ids=["empty", "no_header", "other_vector", "header_only", "short_row", "long_row", "text", "nan"])
def test_read_wrdata_refuses(tmp_path, text, message):
    with pytest.raises(EnvelopeError, match=message):
        read_wrdata(write(tmp_path, text), NAMES)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(EnvelopeError, match="ngspice wrote no witness.txt"):
        read_wrdata(tmp_path / "witness.txt", NAMES)


def test_witness_resistance_is_rm_unless_the_arm_would_die_within_its_ring():
    from milcos.sim.envelope import WITNESS_RING, witness_resistance

    lm = 8.1057e-3
    limit = 2 * lm / WITNESS_RING
    assert witness_resistance(50.0, lm) == 50.0
    assert witness_resistance(limit * 0.99, lm) == pytest.approx(limit * 0.99)
    assert witness_resistance(limit * 1.01, lm) == pytest.approx(limit)
    with pytest.raises(EnvelopeError):
        witness_resistance(50.0, 0.0)
    with pytest.raises(EnvelopeError):
        witness_resistance(float("nan"), lm)
