"""The osc bench: the block in steady oscillation on sign-off's netlist, settled by count of passes."""

import argparse
import os
import resource
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np

from milcos.design import ROOT, DesignError, load_crystal
from milcos.sim.corners import LIMITS
from milcos.sim.envelope import EnvelopeError, cycles, frequency
from milcos.sim.spice import SpiceError
from milcos.sim.steady import OscError, ngspice_pass, settle, switch_check
from milcos.model.negres import load_rated_frequency
from milcos.model.predict import first_preset
from milcos.model.tables import TableError
from milcos.noise.isf import IsfError
from milcos.noise.isfbench import arm_frequency, children_cpu, phase_noise, with_noise
from milcos.noise.phasenoise import PhaseNoiseError
from milcos.noise.shared import SHARED, load_shared, run_state, scaled
from milcos.noise.sources import SourceError

FIGURE_CYCLES = 20
REFERENCE_LOAD = 8e-12
# One session of 32 pulses fitted a slowest mode of 5.6 us at the typical corner with the quiet bias,
# which its 14 us record cannot hold; two sessions of 16 fit 2.7 and 2.8 us.
ISF_SESSIONS = 2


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


def figure_lines(values):
    """The figures as sign-off reads them. A supply current of zero or less is left out with the
    reason, because sign-off passes a negative figure against a lone max."""
    lines = []
    for name, value in values.items():
        if name == "idd_ua" and not value > 0:
            lines.append(f"no idd_ua: the block drew {value:.6g} uA from VDD in the window, which is no supply current")
        else:
            lines.append(f"{name} = {value:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m milcos.bench.osc", description="the block in steady oscillation")
    parser.add_argument("--preset", type=float, default=None, help="first pass's Cm voltage; the tool's if not given")
    parser.add_argument("--crystal", type=Path, default=None)
    parser.add_argument("--isf", type=Path, default=SHARED, help="the shared ISF, from make isf-shared")
    parser.add_argument("--full-isf", action="store_true",
                        help="also measure this run's own ISF and print its phase noise beside the shared form's")
    parser.add_argument("--no-phase-noise", action="store_true",
                        help="leave the phase noise out, for studies of the steady figures alone")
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

    noise = full = None
    if not arguments.no_phase_noise:
        try:
            process, temp = os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            print(f"osc: SIGNOFF_PROCESS or SIGNOFF_TEMP is not usable ({error})", file=sys.stderr)
            return 2
        final = passes[-1]
        try:
            start = children_cpu()
            frequency = arm_frequency(final.record)
            amplitudes, waveforms = run_state(final.record.time, final.record.xin, final.record.xout, frequency)
            own = scaled(load_shared(arguments.isf), amplitudes, frequency, tau, waveforms)
            noise = with_noise(header, netlist, vdd, process, temp, Path(folder) / "shared", own, len(passes),
                               final.preset, start)
            if arguments.full_isf:
                full = phase_noise(header, netlist, crystal, vdd, process, temp, Path(folder) / "isf", final.preset,
                                   jobs=ISF_SESSIONS, settled=(passes, tau))
        except (OSError, SpiceError, EnvelopeError, IsfError, PhaseNoiseError, SourceError, TableError) as error:
            print(f"osc: phase noise: {error}", file=sys.stderr)
            return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    for number, item in enumerate(passes, 1):
        print(f"pass {number}: preset {item.preset:.5g} V, first window {item.first * 1e3:.5g} mA, "
              f"arm {item.amplitude * 1e3:.5g} mA, growth {item.rate:.4g} /s, "
              + (f"bias mode {item.bias_tau * 1e6:.3g} us fitted out" if item.bias_tau else "no bias mode fitted"))
    print(f"envelope time constant {tau * 1e6:.4g} us")
    print(f"passes = {len(passes)}")
    print(f"settle_error_pct = {error * 100:.3f}")
    print("\n".join(figure_lines(values)))
    print(f"filtered gate held at {passes[-1].record.hold:.6g} V until READY in the last pass")
    print(f"gate_offset_mv = {offset * 1e3:.4f}")
    if noise is None:
        print("phase noise: not run, as --no-phase-noise asked")
    else:
        print(f"phase noise from the shared ISF, scaled to XIN {amplitudes['xin']:.5g} V and XOUT "
              f"{amplitudes['xout']:.5g} V at {frequency:.9g} Hz with a time constant of {tau * 1e6:.4g} us")
        for name, value in noise.figures.items():
            print(f"{name} = {value:.2f}")
        print(f"noise_cpu_s = {noise.cpu_s:.1f}")
    if full is not None:
        for name, value in full.figures.items():
            print(f"full_{name} = {value:.2f}")
        print(f"isf_cpu_s = {full.cpu_s:.1f}")
        print(f"isf_points = {full.points}")
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    return 0


# mismatch at one corner, through make

MISMATCH_FIGURES = ("xout_vpp", "idd_ua", "freq_ppm", "settle_error_pct", "passes")
SUMMED = ("xout_vpp", "idd_ua")
TABLE = ROOT / "doc" / "osc_mismatch_{corner}.rst"


def swing_limit(limits=None):
    """The xout_swing row's minimum, from the specification's limits."""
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


if __name__ == "__main__":
    sys.exit(main())
