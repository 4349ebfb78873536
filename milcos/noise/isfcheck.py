"""Checks of the ISF prediction that share none of its code: transient noise, and the frequency shift of a DC current."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from milcos.design import ROOT
from milcos.sim import steady
from milcos.sim.envelope import witness_resistance
from milcos.sim.spice import fill_bench, raw_header, run
from milcos.sim.steady import SETTLE, STEP, hold_level, hold_lines, ngspice_pass, steady_level
from milcos.model.predict import first_preset
from milcos.noise import isf, phasenoise, sources
from milcos.noise.isfbench import arm_frequency, children_cpu, measure_steady

BENCHES = ROOT / "benches"
NOISE_DECK = BENCHES / "transient_noise.sp"
DC_DECK = BENCHES / "dc_shift.sp"
VECTORS = ("i(vpreset)", "v(xin)", "v(xout)", "i(vwitness)")
# a band must hold this many bins of the record's spectrum, and its low end this many cycles of the offset
LEAST_BINS = 8
# the Hann window's main lobe spans two bins either side, so the third bin is the first clear of the trend
LEAST_CYCLES = 3
# the DC current switches on after the bias settles, and its shift is read over the last part of the run
DC_RAMP = 10e-9
DC_WAIT = 10e-6
DC_WINDOW = 8e-6
# a shift must carry this many times the phase by which the two zero-current runs disagree, and at least
# this much phase over its window, to count as resolved
RESOLUTION_FACTOR = 10
RESOLUTION_FLOOR = 1e-15
DC_TOLERANCE = 0.20


class CheckError(RuntimeError):
    pass


def fill(template, fields, header, netlist):
    return fill_bench(template, fields, header, netlist, CheckError)


def crystal_fields(crystal, vdd, preset, hold):
    return {"hold": hold_lines(hold, vdd),
            "preset": f"{preset:.9g}", "vdd": f"{vdd:g}", "crystal_cpin": f"{crystal.c_pin:.9g}",
            "crystal_c0": f"{crystal.c0:.9g}", "crystal_rm": f"{crystal.rm:.9g}", "crystal_lm": f"{crystal.lm:.9g}",
            "crystal_cm": f"{crystal.cm:.9g}", "witness_rm": f"{witness_resistance(crystal.rm, crystal.lm):.9g}"}


def control(runs, stop, step=STEP):
    """Runs of one session, each a set of parameters and a binary raw file of the vectors that the checks
    read; only those are kept, because a record of milliseconds of every node would not fit in memory."""
    lines = [".control", "set filetype=binary"]
    for name, parameters in runs:
        lines += [f"alterparam {key}={value:.9g}" for key, value in parameters.items()]
        # reset forgets the save list, so it is given again for every run
        lines += ["reset", f"save {' '.join(VECTORS)}", f"tran {step:.6g} {stop:.9g} 0 {step:.6g}",
                  f"write {name}.raw {' '.join(VECTORS)}", "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end"])


def read_binary(path, names):
    """The columns of an ngspice binary raw file of real vectors, time first, in the order of names."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise CheckError(f"ngspice wrote no {path.name} ({error.strerror})") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise CheckError(f"{path.name} is not a binary raw file")
    try:
        header = blob[:marker].decode("ascii")
    except UnicodeDecodeError:
        raise CheckError(f"{path.name} has a garbled header") from None
    listed, points = raw_header(header, path.name, CheckError)
    listed = [name.lower() for name in listed]
    count = len(listed)
    wanted = ["time", *(name.lower() for name in names)]
    missing = [name for name in wanted if name not in listed]
    if missing:
        raise CheckError(f"{path.name} holds no {', '.join(missing)}")
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) != points * count * 8:
        raise CheckError(f"{path.name}: {len(body)} bytes for {points} points of {count} variables")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise CheckError(f"{path.name} holds a value that is not finite")
    return [np.array(data[:, listed.index(name)]) for name in wanted]


def read_runs(folder, names, crystal):
    runs = {}
    for name in names:
        path = Path(folder) / f"{name}.raw"
        try:
            time, arm, xin, xout, witness = read_binary(path, VECTORS)
        finally:
            path.unlink(missing_ok=True)
        isf.checked(time, arm, path.name)
        runs[name] = isf.Run(time, arm, {"xin": xin, "xout": xout}, witness)
        isf.check_witness(runs[name], crystal, name)
    isf.same_length(runs)
    return runs


# sampled white noise

def noise_samples(density, step, stop, seed):
    """Times and currents whose straight-line interpolation has the one-sided density given (A^2/Hz).

    Samples of variance s^2 every h, joined by straight lines, have a one-sided density of 2 s^2 h well
    below 1/h; the trapezoidal rule on the same points integrates them exactly.
    """
    if not (density > 0 and step > 0 and stop > step):
        raise CheckError(f"cannot sample a density of {density!r} at {step!r} s to {stop!r} s")
    times = np.arange(0.0, stop + 2 * step, step)
    sigma = math.sqrt(density / (2 * step))
    return times, np.random.default_rng(seed).normal(0.0, sigma, len(times))


def write_samples(path, times, values):
    np.savetxt(path, np.column_stack([times, values]), fmt="%.15e")
    return path


# the phase spectrum of a transient

def phase_track(noisy, quiet, node, frequency, start):
    """XOUT's (or the node's) phase in the noisy run against the quiet one, one value a whole cycle."""
    stop = min(noisy.time[-1], quiet.time[-1])
    edges = isf.window_grid(start, stop, 1 / frequency)
    values = [run.nodes[node] if node in run.nodes else run.arm for run in (noisy, quiet)]
    first = isf.demodulate(noisy.time, values[0], frequency, edges)
    second = isf.demodulate(quiet.time, values[1], frequency, edges)
    return np.unwrap(isf.phase_difference(first, second))


def phase_spectrum(phase, frequency):
    """L(f) of a phase sampled once a cycle: the one-sided density of the phase over 2, Hann-windowed,
    after a straight line is taken out."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or len(phase) < 16 or not np.all(np.isfinite(phase)):
        raise CheckError("the phase record is too short or not finite")
    if not (frequency > 0 and math.isfinite(frequency)):
        raise CheckError(f"cannot take a spectrum at {frequency!r} Hz")
    index = np.arange(len(phase))
    detrended = phase - np.polyval(np.polyfit(index, phase, 1), index)
    window = np.hanning(len(phase))
    transform = np.fft.rfft(window * detrended)
    density = 2 * np.abs(transform) ** 2 / (frequency * np.sum(window ** 2))
    return np.fft.rfftfreq(len(phase), 1 / frequency), density / 2


def band(offsets, values, low, high, record):
    """Mean of values over the bins from low to high, which the record must resolve."""
    if not 0 < low < high:
        raise CheckError(f"a band from {low:g} to {high:g} Hz")
    if low * record < LEAST_CYCLES:
        raise CheckError(f"a record of {record * 1e6:.4g} us holds {low * record:.3g} cycles of {low:g} Hz, "
                         f"fewer than {LEAST_CYCLES}: too short for the offset")
    chosen = (offsets >= low) & (offsets <= high)
    if np.count_nonzero(chosen) < LEAST_BINS:
        raise CheckError(f"{np.count_nonzero(chosen)} bins from {low:g} to {high:g} Hz, fewer than {LEAST_BINS}")
    return float(np.mean(values[chosen])), chosen


def planned_band(low, high, record):
    """The band against the bins of a record of that length, checked before any run."""
    offsets = np.arange(math.floor(high * record) + 2) / record
    band(offsets, np.zeros_like(offsets), low, high, record)


def predicted_white(measured, node, density, offsets):
    """L(f) at the given offsets that the ISF predicts for white noise of the density at one pin."""
    offsets = np.asarray(offsets, dtype=float)
    count = len(offsets)
    matrix = np.zeros((2, 2, count))
    carrier = np.zeros((2, 2, 1))
    slot = isf.NODES.index(node)
    matrix[slot, slot] = density
    carrier[slot, slot, 0] = density
    spectra = sources.Spectra(offsets, {("injected", "thermal"): matrix}, {("injected", "thermal"): carrier}, {})
    found = phasenoise.contributions(measured, spectra, {("injected", "thermal"): np.ones(isf.GRID)})
    return found[("injected", "thermal")]


@dataclass(frozen=True)
class NoiseComparison:
    low: float
    high: float
    bins: int
    measured_db: float
    predicted_db: float
    record: float

    @property
    def difference_db(self):
        return self.measured_db - self.predicted_db


def noise_session(header, netlist, crystal, vdd, preset, folder, node, density, record, seeds, hold, settle=SETTLE,
                  step=STEP):
    """The noisy runs, one for each seed, and the quiet run, each in its own ngspice run side by side."""
    folder = Path(folder)
    stop = settle + record
    names = [f"noisy_{seed}" for seed in seeds] + ["quiet"]

    def one(name):
        where = folder / name
        where.mkdir(parents=True, exist_ok=True)
        seed = int(name.split("_")[1]) if name.startswith("noisy") else 0
        samples = write_samples(where / "samples.txt", *noise_samples(density, step, stop, seed))
        gain = 1.0 if name.startswith("noisy") else 0.0
        fields = dict(crystal_fields(crystal, vdd, preset, hold), samples=str(samples.resolve()), node=node,
                      control=control([(name, {"gain": gain})], stop, step))
        run(fill(NOISE_DECK, fields, header, netlist), where, timeout=24 * 3600)
        try:
            return read_runs(where, [name], crystal)[name]
        finally:
            samples.unlink(missing_ok=True)

    return names, one


def compare_noise(runs, quiet, measured, node, density, low, high, settle=SETTLE):
    """Measured L at XOUT over the band, averaged over the noisy runs, against the ISF's prediction."""
    levels, bins, record = [], 0, 0.0
    frequency = measured.frequency
    predicted = None
    for noisy in runs:
        phase = phase_track(noisy, quiet, "xout", frequency, settle)
        record = len(phase) / frequency
        offsets, values = phase_spectrum(phase, frequency)
        level, chosen = band(offsets, values, low, high, record)
        levels.append(level)
        bins += int(np.count_nonzero(chosen))
        if predicted is None:
            predicted = float(np.mean(predicted_white(measured, node, density, offsets[chosen])))
    return NoiseComparison(low, high, bins, 10 * math.log10(np.mean(levels)), 10 * math.log10(predicted), record)


# the DC current's frequency shift

@dataclass(frozen=True)
class DcShift:
    node: str
    current: float
    measured: float
    predicted: float
    resolution: float

    @property
    def ratio(self):
        return self.measured / self.predicted


def dc_runs(currents):
    """+I and -I at each pin, and two runs with no current."""
    runs = []
    for node, current in currents.items():
        for sign, label in ((1, "plus"), (-1, "minus")):
            runs.append((f"{node}_{label}", {"i_xin": 0.0, "i_xout": 0.0, f"i_{node}": sign * current}))
    runs += [("zero_a", {"i_xin": 0.0, "i_xout": 0.0}), ("zero_b", {"i_xin": 0.0, "i_xout": 0.0})]
    return runs


def dc_deck(header, netlist, crystal, vdd, preset, currents, hold, settle=SETTLE, step=STEP):
    stop = settle + DC_WAIT + DC_WINDOW
    fields = dict(crystal_fields(crystal, vdd, preset, hold), start=f"{settle:.9g}", ramp=f"{settle + DC_RAMP:.9g}",
                  control=control(dc_runs(currents), stop, step))
    return fill(DC_DECK, fields, header, netlist)


def slope(times, phase):
    return float(np.polyfit(times - times.mean(), phase, 1)[0])


def window_phase(run, zero, frequency, start, stop):
    edges = isf.window_grid(start, stop, 1 / frequency)
    middles = (edges[1:] + edges[:-1]) / 2
    first = isf.demodulate(run.time, run.arm, frequency, edges)
    second = isf.demodulate(zero.time, zero.arm, frequency, edges)
    return middles, np.unwrap(isf.phase_difference(first, second))


def predicted_shift(response, tau_a, current, middles, start):
    """The arm's angular frequency shift that the ISF predicts over the window, as a fitted slope.

    A current step I from start moves the phase by I times the integral of the mean step response,
    a + b (1 - exp(-t / tau_b)) + c (1 - exp(-t / tau_a)), with a further such term where a second slow
    mode was fitted, so the frequency follows that response.
    """
    def mean(values):
        return float(np.mean(phasenoise.on_grid(response.theta, values)))

    since = middles - start
    rate = mean(response.immediate) + mean(response.ampm) * (1 - np.exp(-since / tau_a))
    for values, tau in response.slow_parts():
        rate = rate + mean(values) * (1 - np.exp(-since / tau))
    return float(np.mean(current * rate))


def shift_resolution(apart, frequency):
    """The least shift that counts as resolved, in rad/s: RESOLUTION_FACTOR times the greatest phase by
    which the zero-current runs drift apart over the window, or RESOLUTION_FLOOR of time, whichever is
    more, spread over the window."""
    apart = np.asarray(apart, dtype=float)
    if apart.ndim != 1 or len(apart) < 2 or not np.all(np.isfinite(apart)):
        raise CheckError("the zero-current runs give no phase to judge the resolution by")
    spread = float(np.max(np.abs(apart - apart[0])))
    return max(RESOLUTION_FACTOR * spread, RESOLUTION_FLOOR * 2 * math.pi * frequency) / DC_WINDOW


def dc_shifts(runs, measured, currents, settle=SETTLE):
    """Measured against predicted frequency shift of each pin's current, with the resolution gate."""
    frequency = measured.frequency
    stop = min(run.time[-1] for run in runs.values())
    start = stop - DC_WINDOW
    _, apart = window_phase(runs["zero_a"], runs["zero_b"], frequency, start, stop)
    resolution = shift_resolution(apart, frequency)
    results = []
    for node, current in currents.items():
        middles, plus = window_phase(runs[f"{node}_plus"], runs["zero_a"], frequency, start, stop)
        _, minus = window_phase(runs[f"{node}_minus"], runs["zero_a"], frequency, start, stop)
        shift = (slope(middles, plus) - slope(middles, minus)) / 2
        predicted = predicted_shift(measured.responses[node], measured.tau_a, current, middles, settle)
        results.append(DcShift(node, current, shift, predicted, resolution))
    return results


def judge_dc(shift):
    """Within DC_TOLERANCE of the prediction with the same sign, and resolved; otherwise an error."""
    if not all(math.isfinite(value) for value in (shift.measured, shift.predicted, shift.resolution)):
        raise CheckError(f"{shift.node}: the shift is not a number")
    if not abs(shift.measured) > shift.resolution:
        raise CheckError(f"{shift.node}: a shift of {shift.measured:.4g} rad/s is not resolved above "
                         f"{shift.resolution:.4g} rad/s; a larger current is needed")
    if shift.predicted == 0 or not shift.measured / shift.predicted > 0:
        raise CheckError(f"{shift.node}: measured {shift.measured:.4g} rad/s against {shift.predicted:.4g} rad/s "
                         "predicted, of opposite sign")
    if not abs(shift.ratio - 1) <= DC_TOLERANCE:
        raise CheckError(f"{shift.node}: measured {shift.measured:.4g} rad/s against {shift.predicted:.4g} rad/s "
                         f"predicted, {shift.ratio - 1:+.1%}, outside {DC_TOLERANCE:.0%}")
    return shift.ratio


# a whole check

NOISE_TOLERANCE_DB = 2.0
DEFAULT_CURRENTS = {"xin": 25e-9, "xout": 1e-6}


def run_check(header, netlist, crystal, vdd, folder, preset, measured, band_edges, record, seeds, density,
              currents=None, jobs=1, settle=SETTLE):
    """The transient noise runs and, where currents are given, the DC current session, side by side."""
    folder = Path(folder)
    start = children_cpu()
    hold = hold_level(header, netlist, crystal, vdd, folder).gate
    names, one = noise_session(header, netlist, crystal, vdd, preset, folder / "noise", "xout", density, record,
                               seeds, hold, settle)
    work = [("noise", name) for name in names]
    if currents:
        work.append(("dc", None))

    def task(item):
        kind, name = item
        if kind == "noise":
            return one(name)
        where = folder / "dc"
        run(dc_deck(header, netlist, crystal, vdd, preset, currents, hold, settle), where, timeout=24 * 3600)
        return read_runs(where, [name for name, _ in dc_runs(currents)], crystal)

    with ThreadPoolExecutor(max_workers=max(1, int(jobs))) as pool:
        results = list(pool.map(task, work))
    noisy, quiet = results[:len(seeds)], results[len(seeds)]
    points = sum(len(item.time) for item in results[:len(names)])
    comparison = compare_noise(noisy, quiet, measured, "xout", density, *band_edges, settle=settle)
    shifts = []
    if currents:
        dc = results[-1]
        points += sum(len(item.time) for item in dc.values())
        shifts = dc_shifts(dc, measured, currents, settle)
    return comparison, shifts, children_cpu() - start, points


def steady_isf(header, netlist, crystal, vdd, corner_name, folder, jobs=1):
    """The ISF of the block for a crystal, from its steady state: settled by the osc bench's passes, or,
    for a crystal whose arm decays within the ISF runs' own settling, from one pass that gives the
    frequency, with 2 Lm / Rm standing for the envelope's time constant."""
    folder = Path(folder)
    start = children_cpu()
    preset = first_preset(crystal, corner_name)
    arm_time = 2 * crystal.lm / crystal.rm
    if arm_time < SETTLE:
        first = ngspice_pass(header, netlist, crystal, vdd, folder / "settle")(preset, 0)
        frequency = isf.record_frequency(first.time, first.arm, first.time[-1] - 6e-6)
        tau_a = arm_time
    else:
        passes, tau_a, _ = steady.settle(ngspice_pass(header, netlist, crystal, vdd, folder / "settle"), preset, crystal)
        frequency, preset = arm_frequency(passes[-1].record), passes[-1].preset
    measured, points = measure_steady(header, netlist, crystal, vdd, folder / "isf", preset, frequency, tau_a, jobs,
                                      saved=folder / "isf.npz",
                                      hold=steady_level(first if arm_time < SETTLE else passes[-1].record))
    return measured, preset, children_cpu() - start, points


def judge_noise(comparison):
    if not abs(comparison.difference_db) <= NOISE_TOLERANCE_DB:
        raise CheckError(f"transient noise gives {comparison.measured_db:.2f} dBc/Hz from {comparison.low:g} to "
                         f"{comparison.high:g} Hz against {comparison.predicted_db:.2f} dBc/Hz from the ISF, "
                         f"{comparison.difference_db:+.2f} dB, outside {NOISE_TOLERANCE_DB:g} dB")
    return comparison.difference_db


def report(comparison, shifts, isf_cpu, isf_points, transient_cpu, transient_points, density, seeds):
    lines = [f"transient noise: white {density:.3g} A^2/Hz into XOUT, {len(seeds)} record(s) of "
             f"{comparison.record * 1e6:.4g} us, {comparison.bins} bins from {comparison.low:g} to {comparison.high:g} Hz",
             f"  L at XOUT: transient {comparison.measured_db:.2f} dBc/Hz, ISF {comparison.predicted_db:.2f} dBc/Hz, "
             f"{comparison.difference_db:+.2f} dB (limit {NOISE_TOLERANCE_DB:g} dB)"]
    for shift in shifts:
        lines.append(f"DC current at {shift.node.upper()}: {shift.current:.3g} A, shift {shift.measured:.5g} rad/s "
                     f"against {shift.predicted:.5g} rad/s from the ISF's mean, ratio {shift.ratio:.3f} "
                     f"(resolution {shift.resolution:.3g} rad/s, limit {DC_TOLERANCE:.0%})")
    if math.isfinite(isf_cpu):
        lines.append(f"cost: ISF {isf_cpu:.0f} CPU s for {isf_points} points, transient runs {transient_cpu:.0f} "
                     f"CPU s for {transient_points} points, ratio {transient_cpu / isf_cpu:.3g}")
    else:
        lines.append(f"cost: ISF read from a saved run, transient runs {transient_cpu:.0f} CPU s for "
                     f"{transient_points} points")
    return lines
