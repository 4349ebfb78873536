"""One settling pass of the block in oscillation after another, until the envelope's remaining error is small."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from milcos.design import ROOT
from milcos.sim.envelope import cycles, growth_after_bias, read_wrdata, settled, steady, witness_holds, witness_loss, \
    witness_resistance
from milcos.sim.spice import figure, run

DECK = ROOT / "benches" / "osc.sp"
OPERATING_DECK = ROOT / "benches" / "osc_op.sp"
STEP = 0.2e-9
SETTLE = 10e-6
WINDOW = 6e-6
MAX_PASSES = 6
FIRST_WINDOW = 0.5e-6
PRESET_TOLERANCE = 0.10
LIMIT = 0.005
# The growth rate is fitted from BIAS_FIT_START, or from READY's rise plus the hold's lag and the margin
# below, to the pass's end, with the bias's own settling (the feedback resistor's loop at XIN, about 2.6 us
# at the typical corner) fitted out as one mode. A rate from the last window alone read -2 /s where the
# amplitude went on falling at -20 /s once that mode had gone (a 60 us pass at the typical corner).
BIAS_FIT_START = 3e-6
BIAS_FIT_MARGIN = 0.5e-6
# time constant assumed for the second pass's preset only, before the envelope's own is measured
TAU_GUESS = 250e-6
# a pass moves the preset by at most this factor, so a poor first estimate cannot overshoot far
LARGEST_STEP = 1.5
COLUMNS = ("time", "i(vpreset)", "v(xout)", "v(xin)", "i(vdd)", "i(vwitness)", "v(xdut.ready)",
           "v(xdut.filtered_gate)", "v(xdut.ibias)")
# The filtered gate is held until READY opens the bypass switch and the lag below has passed, so
# that the pass does not wait out the filter's 2 ms. The hold is a bench source and is off in the
# window. The first pass holds the gate at its operating-point level; oscillation moves the mirror
# diode's mean by up to about 1.3 mV at the hot corners, so each later pass holds it at the last
# window's mean diode level plus the operating point's drop across the filter resistor.
HOLD_CONDUCTANCE = 0.1
HOLD_LAG = 100e-9
# the window's mean filtered gate against the mirror diode's: about 0.1 mV of leakage across the
# filter resistor, so a wrong hold level shows long before it moves the core current by 2 %
GATE_TOLERANCE = 1e-3


class OscError(RuntimeError):
    pass


@dataclass(frozen=True)
class Record:
    time: np.ndarray
    arm: np.ndarray
    xout: np.ndarray
    xin: np.ndarray
    supply: np.ndarray
    witness: np.ndarray
    ready: np.ndarray = None
    gate: np.ndarray = None
    ibias: np.ndarray = None
    hold: float = None
    drop: float = 0.0


@dataclass(frozen=True)
class OperatingPoint:
    """The filtered gate and the mirror diode at the block's operating point with EN high."""

    gate: float
    ibias: float

    @property
    def drop(self):
        return self.gate - self.ibias


@dataclass(frozen=True)
class Pass:
    preset: float
    first: float
    amplitude: float
    rate: float
    record: Record
    bias_tau: float = 0.0


def hold_lines(level, vdd, release=True):
    """Bench lines that hold the filtered gate at level while READY is low and for HOLD_LAG after it rises,
    or, without release, for the whole run."""
    if not release:
        return "\n".join([
            "* filtered gate held at the level given for the whole run",
            f"Vhold hold_level 0 {level:.9g}",
            f"Bhold xdut.filtered_gate 0 I = {HOLD_CONDUCTANCE:g} * (v(xdut.filtered_gate) - v(hold_level))",
        ])
    return "\n".join([
        "* filtered gate held at its operating-point level until the bypass switch has opened",
        f"Vhold hold_level 0 {level:.9g}",
        "Bready hold_ready 0 V = v(xdut.ready)",
        f"Rhold hold_ready hold_lag {HOLD_LAG / 100e-12:.6g}",
        "Chold hold_lag 0 100p",
        f"Bhold xdut.filtered_gate 0 I = {HOLD_CONDUCTANCE:g} * (v(xdut.filtered_gate) - v(hold_level))"
        f" * max(0, min(1, 1 - v(hold_lag) / {vdd:g}))",
    ])


def hold_level(header, netlist, crystal, vdd, folder):
    """The filtered gate and the mirror diode at the block's operating point with EN high, where READY
    must be high."""
    body = OPERATING_DECK.read_text()
    for name, value in (("vdd", f"{vdd:g}"), ("crystal_cpin", f"{crystal.c_pin:.9g}"),
                        ("crystal_c0", f"{crystal.c0:.9g}")):
        body = body.replace("{" + name + "}", value)
    title, rest = body.split("\n", 1)
    output = run("\n".join([title, *(f".include {Path(path).resolve()}" for path in (header, netlist)), rest]),
                 Path(folder) / "operating_point")
    gate, ibias, ready = figure(output, "gate_v"), figure(output, "ibias_v"), figure(output, "ready_v")
    if not ready > vdd / 2:
        raise OscError(f"READY is {ready:.3g} V at the operating point with EN high; the bias has not started there")
    for name, value in (("filtered gate", gate), ("mirror diode", ibias)):
        if not 0 < value < vdd:
            raise OscError(f"the {name} sits at {value:.4g} V at the operating point, outside the supply")
    return OperatingPoint(gate, ibias)


def window(record, length=WINDOW):
    return record.time >= record.time[-1] - length


def steady_level(record):
    """Where the filter would settle: the window's mean diode level plus the operating point's drop."""
    return float(np.mean(record.ibias[window(record)])) + record.drop


def ready_check(record, vdd):
    """READY high through the measured window, so that the bypass switch is open."""
    if not np.all(record.ready[window(record)] > vdd / 2):
        raise OscError("READY was low in the measured window; the quiet-bias switch had not opened")


def switch_check(record, vdd):
    """The bypass switch is open through the window and the filtered gate sits on the mirror diode's level."""
    ready_check(record, vdd)
    inside = window(record)
    offset = float(np.mean(record.gate[inside]) - np.mean(record.ibias[inside]))
    if not abs(offset) <= GATE_TOLERANCE:
        raise OscError(f"the filtered gate lies {offset * 1e3:+.3g} mV from the mirror diode in the window, "
                       f"more than {GATE_TOLERANCE * 1e3:g} mV; the hold level was wrong")
    return offset


def deck(header, netlist, crystal, vdd, preset, stop, data="osc.txt", step=STEP, hold=None, start=0.0, release=True):
    """The pass deck to stop, written out from start on, with the filtered gate held until READY or, without
    release, throughout."""
    if hold is None:
        raise OscError("the osc deck needs the filtered gate's hold level")
    fields = {
        "vdd": f"{vdd:g}", "preset": f"{preset:.6g}", "stop": f"{stop:.6g}", "step": f"{step:.6g}", "data": data,
        "start": f"{start:.9g}",
        "hold": hold_lines(hold, vdd, release),
        "crystal_cpin": f"{crystal.c_pin:.9g}", "crystal_c0": f"{crystal.c0:.9g}", "crystal_rm": f"{crystal.rm:.9g}",
        "witness_rm": f"{witness_resistance(crystal.rm, crystal.lm):.9g}",
        "crystal_lm": f"{crystal.lm:.9g}", "crystal_cm": f"{crystal.cm:.9g}",
    }
    body = DECK.read_text()
    for name, value in fields.items():
        body = body.replace("{" + name + "}", value)
    if "{" in body:
        raise OscError(f"{DECK.name} has a field that the bench does not fill")
    title, rest = body.split("\n", 1)
    return "\n".join([title, *(f".include {Path(path).resolve()}" for path in (header, netlist)), rest])


def ngspice_pass(header, netlist, crystal, vdd, folder, operating=None):
    """A runner: one pass in its own folder, read back, READY checked and its data file removed. The
    first pass holds the filtered gate at the operating point's level and each later one at the last
    pass's steady level."""
    operating = operating or hold_level(header, netlist, crystal, vdd, folder)
    level = [operating.gate]

    def runner(preset, index):
        where = Path(folder) / f"pass_{index + 1}"
        run(deck(header, netlist, crystal, vdd, preset, SETTLE + WINDOW, hold=level[0]), where, timeout=3600)
        path = where / "osc.txt"
        try:
            columns = read_wrdata(path, COLUMNS)
        finally:
            path.unlink(missing_ok=True)
        record = Record(*columns, hold=level[0], drop=operating.drop)
        ready_check(record, vdd)
        level[0] = steady_level(record)
        return record

    return runner


def arm_amplitude(preset, crystal):
    """The arm current's peak that a Cm voltage of preset starts."""
    return preset * 2 * math.pi * crystal.frequency * crystal.cm


def measure_pass(record, preset, crystal):
    start = record.time <= FIRST_WINDOW
    first = cycles(record.time[start], record.arm[start])
    opening = float(np.mean([cycle.amplitude for cycle in first]))
    expected = arm_amplitude(preset, crystal)
    if not abs(opening / expected - 1) <= PRESET_TOLERANCE:
        raise OscError(f"the first window's arm current is {opening * 1e3:.4g} mA against {expected * 1e3:.4g} mA "
                       f"preset, more than {PRESET_TOLERANCE:.0%} apart")

    ratio = witness_loss(cycles(record.time, record.witness), witness_resistance(crystal.rm, crystal.lm), crystal.lm)
    if not witness_holds(ratio):
        raise OscError(f"the witness kept {ratio:.4f} of the amplitude that its Rm predicts; the integration damps")

    start = fit_start(record)
    fitted = [cycle for cycle in cycles(record.time, record.arm) if cycle.start >= start]
    fit, bias_tau = growth_after_bias(fitted, record.time[-1] - WINDOW / 2)
    return Pass(preset, opening, fit.amplitude, fit.rate, record, bias_tau)


def fit_start(record, earliest=BIAS_FIT_START):
    """Where the growth fit begins: at earliest, or later where READY rises later, once the hold has let go."""
    start = earliest
    if record.ready is not None:
        high = record.ready > np.max(record.ready) / 2
        if np.any(high):
            start = max(start, float(record.time[np.argmax(high)]) + HOLD_LAG + BIAS_FIT_MARGIN)
    if start > record.time[-1] - WINDOW / 2:
        raise OscError(f"the growth fit would start {start * 1e6:.3g} us into a pass of {record.time[-1] * 1e6:.3g} us, "
                       f"too late to leave it {WINDOW / 2 * 1e6:g} us")
    return start


def next_preset(passes):
    """Where the next pass starts: the Cm voltage that should bring the measured window to the secant
    estimate of the steady amplitude.

    The arm loses some amplitude while the bias comes up after EN rises, so the window sits a little
    under the preset; the preset is scaled by the last pass's ratio of target to window amplitude.
    """
    last = passes[-1]
    if len(passes) == 1:
        target = last.amplitude * (1 + last.rate * TAU_GUESS)
    else:
        target = steady([(item.amplitude, item.rate) for item in passes[-2:]]).amplitude
    ratio = min(max(target / last.amplitude, 1 / LARGEST_STEP), LARGEST_STEP)
    return last.preset * ratio


def settle(runner, preset, crystal, max_passes=MAX_PASSES, limit=LIMIT):
    """Passes until the remaining error of the amplitude is under the limit; the passes and the
    envelope's time constant and remaining error at the last one."""
    if max_passes < 2:
        raise OscError("the time constant needs at least two passes")
    passes, error = [], math.inf
    for index in range(max_passes):
        passes.append(measure_pass(runner(preset, index), preset, crystal))
        if len(passes) >= 2:
            estimate = steady([(item.amplitude, item.rate) for item in passes[-2:]])
            error = abs(passes[-1].rate * estimate.tau)
            if settled(passes[-1].rate, estimate.tau, limit):
                return passes, estimate.tau, error
        preset = next_preset(passes)
    raise OscError(f"not settled in {max_passes} passes; the last remaining error was {error:.2%} against {limit:.1%}")
