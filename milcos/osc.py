"""The osc bench: the block in steady oscillation on sign-off's netlist, settled by count of passes."""

import argparse
import math
import os
import resource
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from milcos.design import ROOT, DesignError, load_crystal
from milcos.envelope import EnvelopeError, cycles, frequency, growth, read_wrdata, settled, steady, witness_holds, \
    witness_loss, witness_resistance
from milcos.negres import load_rated_frequency
from milcos.spice import SpiceError, run

DECK = ROOT / "benches" / "osc.sp"
OPERATING_DECK = ROOT / "benches" / "osc_op.sp"
STEP = 0.2e-9
SETTLE = 10e-6
WINDOW = 6e-6
MAX_PASSES = 6
FIRST_WINDOW = 0.5e-6
PRESET_TOLERANCE = 0.10
LIMIT = 0.005
FIGURE_CYCLES = 20
REFERENCE_LOAD = 8e-12
# time constant assumed for the second pass's preset only, before the envelope's own is measured
TAU_GUESS = 250e-6
# a pass moves the preset by at most this factor, so a poor first estimate cannot overshoot far
LARGEST_STEP = 1.5
# the corner at which the budget affords the ISF sessions, outside mismatch samples
ISF_CORNER = "typical"
# One session of 32 pulses fitted a slowest mode of 5.6 us at the typical corner with the quiet bias,
# which its 14 us record cannot hold; two sessions of 16 fit 2.7 and 2.8 us.
ISF_SESSIONS = 2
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


def hold_lines(level, vdd):
    """Bench lines that hold the filtered gate at level while READY is low and for HOLD_LAG after it rises."""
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
    from milcos.spice import figure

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


def deck(header, netlist, crystal, vdd, preset, stop, data="osc.txt", step=STEP, hold=None):
    if hold is None:
        raise OscError("the osc deck needs the filtered gate's hold level")
    fields = {
        "vdd": f"{vdd:g}", "preset": f"{preset:.6g}", "stop": f"{stop:.6g}", "step": f"{step:.6g}", "data": data,
        "hold": hold_lines(hold, vdd),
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

    window = record.time >= record.time[-1] - WINDOW
    fit = growth(cycles(record.time[window], record.arm[window]))
    return Pass(preset, opening, fit.amplitude, fit.rate, record)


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


def load_rated(crystal, load=REFERENCE_LOAD):
    return load_rated_frequency(replace(crystal, cl=load))


def figures(final, crystal):
    """The steady figures over the last cycles of the settled pass."""
    record = final.record
    arm_cycles = cycles(record.time, record.arm)
    arm = arm_cycles[-FIGURE_CYCLES:]
    start, end = arm[0].start, arm[-1].end
    window = (record.time >= start) & (record.time <= end)
    xout = [cycle for cycle in cycles(record.time, record.xout) if cycle.start >= start and cycle.end <= end]
    xin = [cycle for cycle in cycles(record.time, record.xin) if cycle.start >= start and cycle.end <= end]
    if len(xout) < FIGURE_CYCLES - 2 or len(xin) < FIGURE_CYCLES - 2:
        raise OscError(f"XOUT or XIN shows {min(len(xout), len(xin))} whole cycles where the arm shows {FIGURE_CYCLES}")

    oscillation = frequency(arm_cycles, FIGURE_CYCLES)
    witness = frequency(cycles(record.time, record.witness), FIGURE_CYCLES)
    corrected = oscillation * crystal.frequency / witness
    supply = -np.trapezoid(record.supply[window], record.time[window]) / (record.time[window][-1] - record.time[window][0])
    current = float(np.mean([cycle.amplitude for cycle in arm]))
    return {
        "idd_ua": supply * 1e6,
        "xout_vpp": min(cycle.swing for cycle in xout),
        "xin_vpp": min(cycle.swing for cycle in xin),
        "freq_ppm": (corrected / load_rated(crystal) - 1) * 1e6,
        "drive_uw": crystal.rm * current**2 / 2 * 1e6,
        "arm_ma": current * 1e3,
    }


def first_preset(crystal, corner_name):
    """The tool's steady Cm voltage for the design point at the corner."""
    from milcos.amplitude import steady_amplitude
    from milcos.corners import corner
    from milcos.design import load_design
    from milcos.predict import block_point

    design = load_design()
    where = corner(corner_name)
    point = block_point(design, crystal, where)
    return steady_amplitude(design, crystal, where, point).cm_voltage


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m milcos.osc", description="the block in steady oscillation")
    parser.add_argument("--preset", type=float, default=None, help="first pass's Cm voltage; the tool's if not given")
    parser.add_argument("--crystal", type=Path, default=None)
    arguments = parser.parse_args(argv)

    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd, corner_name = float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"osc: {error.args[0]} is not set; sign-off sets it for a command bench", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"osc: SIGNOFF_VDD is not a number ({error})", file=sys.stderr)
        return 2

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        crystal = load_crystal(arguments.crystal) if arguments.crystal else load_crystal()
        preset = arguments.preset if arguments.preset is not None else first_preset(crystal, corner_name)
        passes, tau, error = settle(ngspice_pass(header, netlist, crystal, vdd, folder), preset, crystal)
        offset = switch_check(passes[-1].record, vdd)
        values = figures(passes[-1], crystal)
    except (OSError, DesignError, SpiceError, EnvelopeError, OscError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1

    noise = None
    if corner_name == ISF_CORNER and not os.environ.get("SIGNOFF_SEED"):
        from milcos.isf import IsfError
        from milcos.isfbench import phase_noise
        from milcos.phasenoise import PhaseNoiseError
        from milcos.sources import SourceError
        from milcos.tables import TableError

        try:
            process, temp = os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            print(f"osc: SIGNOFF_PROCESS or SIGNOFF_TEMP is not usable ({error})", file=sys.stderr)
            return 2
        try:
            noise = phase_noise(header, netlist, crystal, vdd, process, temp, Path(folder) / "isf", passes[-1].preset,
                                jobs=ISF_SESSIONS, settled=(passes, tau))
        except (OSError, SpiceError, EnvelopeError, IsfError, PhaseNoiseError, SourceError, TableError) as error:
            print(f"osc: phase noise: {error}", file=sys.stderr)
            return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    for number, item in enumerate(passes, 1):
        print(f"pass {number}: preset {item.preset:.5g} V, first window {item.first * 1e3:.5g} mA, "
              f"arm {item.amplitude * 1e3:.5g} mA, growth {item.rate:.4g} /s")
    print(f"envelope time constant {tau * 1e6:.4g} us")
    print(f"passes = {len(passes)}")
    print(f"settle_error_pct = {error * 100:.3f}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"filtered gate held at {passes[-1].record.hold:.6g} V until READY in the last pass")
    print(f"gate_offset_mv = {offset * 1e3:.4f}")
    if noise is None:
        print(f"phase noise: not run at {corner_name}{' in a mismatch sample' if os.environ.get('SIGNOFF_SEED') else ''}; "
              f"the budget affords the ISF at {ISF_CORNER} only")
    else:
        for name, value in noise.figures.items():
            print(f"{name} = {value:.2f}")
        print(f"isf_cpu_s = {noise.cpu_s:.1f}")
        print(f"isf_points = {noise.points}")
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


# mismatch at one corner, through make

MISMATCH_FIGURES = ("xout_vpp", "idd_ua", "freq_ppm", "settle_error_pct", "passes")
SUMMED = ("xout_vpp", "idd_ua")
TABLE = ROOT / "doc" / "osc_mismatch_{corner}.rst"


def swing_limit(limits=None):
    """The xout_swing row's minimum, from the specification's limits."""
    import tomllib

    from milcos.corners import LIMITS

    path = Path(limits or LIMITS)
    try:
        rows = tomllib.loads(path.read_text())["spec"]
        return float(next(row["min"] for row in rows if row.get("name") == "xout_swing"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, StopIteration, TypeError, ValueError):
        raise OscError(f"{path} gives no minimum of the xout_swing row") from None


def mismatch_table(values, corner, command, limit):
    """The samples as a reStructuredText table, and the samples under the swing limit."""
    count = len(values["xout_vpp"])
    if count == 0 or any(len(numbers) != count for numbers in values.values()):
        raise OscError("the samples do not carry every figure")
    misses = [index + 1 for index, swing in enumerate(values["xout_vpp"]) if not swing >= limit]
    lines = [
        ".. Generated by make mc-osc (milcos mc-osc); do not edit.",
        "",
        f"``{command}`` gave these {count} mismatch samples at {corner}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Sample",
        "     - XOUT (Vpp)",
        "     - Supply (uA)",
        "     - Frequency (ppm)",
        "     - Remaining error (%)",
        "     - Passes",
    ]
    for index in range(count):
        lines += [f"   * - {index + 1}",
                  f"     - {values['xout_vpp'][index]:.4f}",
                  f"     - {values['idd_ua'][index]:.1f}",
                  f"     - {values['freq_ppm'][index]:+.1f}",
                  f"     - {values['settle_error_pct'][index]:.3f}",
                  f"     - {values['passes'][index]:.0f}"]
    swings, currents = values["xout_vpp"], values["idd_ua"]
    lines += ["", f"The least swing is {min(swings):.4f} Vpp (sample {swings.index(min(swings)) + 1}) and the greatest "
                  f"{max(swings):.4f} Vpp. The supply current is greatest in sample {currents.index(max(currents)) + 1}, "
                  f"at {max(currents):.1f} uA."]
    if misses:
        lines.append(f"Samples {', '.join(map(str, misses))} fall under the {limit:g} Vpp of the xout_swing row; "
                     "they stand as listed misses.")
    else:
        lines.append(f"Every sample holds the {limit:g} Vpp of the xout_swing row.")
    return "\n".join(lines) + "\n", misses
