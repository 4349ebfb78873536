"""The ISF of the block from charge injected at XIN and XOUT in steady oscillation (see the ISF notes)."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from milcos.envelope import EnvelopeError, cycles, read_wrdata, witness_holds, witness_loss, witness_resistance

PHASES = 32
# charge of one pulse, about 1.2 % of either pin's charge swing at the typical corner
CHARGE = 1e-13
# base of the triangular pulse, 1 % of a 25 MHz period
WIDTH = 0.4e-9
# time between injections in one run; the fit carries each pulse's tail across the next
SPACING = 0.5e-6
# record after the last pulse, at least TAIL_FACTOR time constants of the slowest mode at the typical corner
TAIL = 14e-6
# windows that start within this time after a pulse hold its fast transient and are left out of the slow fits
FAST = 80e-9
# cycles at the end of the zero-charge run that give the steady waveforms
FOLD_CYCLES = 20
# the record after the last pulse must span this many time constants of the slowest mode
TAIL_FACTOR = 3
# candidate time constants of the slowest mode
TAU_GRID = tuple(np.geomspace(0.2e-6, 20e-6, 81))
# a slow mode is taken as present where it leaves less than this part of the residual of plain steps
SLOW_MODE_GAIN = 0.5
# the zero-charge pair's apparent step against the smallest |Gamma| used, and the two zero runs' agreement
ZERO_GATE = 0.10
ZERO_AGREEMENT = 1e-15
# presets of the two AM to PM runs, about the steady one
AMPM_STEP = 0.05
# the AM to PM runs' frequency is read over this last part of their record
AMPM_WINDOW = 6e-6

RUNS = ("xin_plus", "xin_minus", "xout_plus", "xout_minus", "zero_a", "zero_b")
AMPM_RUNS = ("ampm_high", "ampm_low")
NODES = ("xin", "xout")


class IsfError(RuntimeError):
    pass


# phase of a record

def checked(times, values, what="record"):
    try:
        times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise IsfError(f"the {what} holds values that are not numbers") from None
    if times.ndim != 1 or times.shape != values.shape or len(times) < 4:
        raise IsfError(f"the {what} is not two equal columns of at least 4 points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise IsfError(f"the {what} holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise IsfError(f"the {what}'s time does not rise")
    return times, values


def demodulate(times, values, frequency, edges):
    """The complex fundamental Z of each window between edges, so that the record is |Z| cos(wt + arg Z).

    The integral of the record times exp(-jwt) is taken by the trapezoidal rule on the record's own
    points, and its running sum is read at the window edges by linear interpolation.
    """
    times, values = checked(times, values)
    edges = np.asarray(edges, dtype=float)
    if not (frequency > 0 and math.isfinite(frequency)):
        raise IsfError(f"cannot demodulate at {frequency!r} Hz")
    if edges.ndim != 1 or len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise IsfError("the window edges must rise")
    if edges[0] < times[0] or edges[-1] > times[-1]:
        raise IsfError(f"windows from {edges[0]:.6g} to {edges[-1]:.6g} s lie outside the record "
                       f"({times[0]:.6g} to {times[-1]:.6g} s)")
    omega = 2 * math.pi * frequency
    product = values * np.exp(-1j * omega * times)
    running = np.concatenate(([0], np.cumsum(np.diff(times) * (product[1:] + product[:-1]) / 2)))
    at = np.interp(edges, times, running.real) + 1j * np.interp(edges, times, running.imag)
    return 2 * np.diff(at) / np.diff(edges)


def record_frequency(times, values, start):
    """Mean frequency of the whole cycles after start, from their rising crossings."""
    times, values = checked(times, values)
    after = times >= start
    try:
        found = cycles(times[after], values[after])
    except EnvelopeError as error:
        raise IsfError(f"no frequency after {start:.6g} s: {error}") from None
    if len(found) < 10:
        raise IsfError(f"{len(found)} whole cycles after {start:.6g} s, fewer than 10")
    return len(found) / (found[-1].end - found[0].start)


def phase_difference(injected, reference):
    """Phase of each injected window against the reference window, in rad, advanced positive."""
    return np.angle(injected * np.conj(reference))


# waveforms over the cycle

GRID = 64


def grid(points=GRID):
    """Phases of XOUT's fundamental, 0 at its peak, at which modulations and ISFs are combined."""
    return 2 * math.pi * np.arange(points) / points


def folded(times, values, reference, frequency, start, points=GRID):
    """A waveform averaged over its cycles after start, on the grid of XOUT's fundamental phase."""
    period = 1 / frequency
    count = int((times[-1] - start) / period)
    if count < 5:
        raise IsfError(f"{count} whole cycles to fold, fewer than 5")
    edges = times[-1] - period * np.arange(count, -1, -1)
    offset = float(np.angle(np.mean(demodulate(times, reference, frequency, edges))))
    keep = times >= edges[0]
    theta = np.mod(2 * math.pi * frequency * times[keep] + offset, 2 * math.pi)
    bins = np.minimum((theta / (2 * math.pi) * points).astype(int), points - 1)
    sums = np.bincount(bins, weights=values[keep], minlength=points)
    counts = np.bincount(bins, minlength=points)
    if np.any(counts == 0):
        raise IsfError("a phase bin holds no sample; the record is too coarse to fold")
    return sums / counts


# the plan of a session

@dataclass(frozen=True)
class Plan:
    """Injection times of one session, the same at both nodes, and the record's end."""

    times: tuple
    settle: float
    stop: float
    charge: float = CHARGE
    width: float = WIDTH


def plan(frequency, phases, settle, spacing=SPACING, tail=TAIL, charge=CHARGE, width=WIDTH):
    """Pulses after settle, each spacing plus a thirty-second of a period after the last, so that the
    phases given (indices 0 to 31) are visited in order."""
    if not frequency > 0:
        raise IsfError(f"cannot plan injections at {frequency!r} Hz")
    phases = list(phases)
    if not phases or any(not 0 <= phase < PHASES for phase in phases):
        raise IsfError(f"phases must be indices from 0 to {PHASES - 1}")
    if spacing < FAST + 2 / frequency:
        raise IsfError(f"a spacing of {spacing:.3g} s leaves no window between pulses")
    period = 1 / frequency
    # a whole number of periods between pulses, so that the phase offsets alone set each pulse's phase
    spacing = round(spacing / period) * period
    times = tuple(settle + spacing * (index + 1) + phase * period / PHASES for index, phase in enumerate(phases))
    return Plan(times, settle, times[-1] + tail, charge, width)


def pulse_source(times, parameter, width):
    """A PWL current of triangles of base width, each carrying the charge named by parameter."""
    points = ["0 0"]
    for time in times:
        points += [f"{time - width / 2:.12g} 0", f"{time:.12g} {{2*{parameter}/{width:.6g}}}",
                   f"{time + width / 2:.12g} 0"]
    return "pwl(" + " ".join(points) + ")"


def control(session_plan, step, vectors, preset, ampm=False):
    """The .control block: the six runs of a session, or the two AM to PM runs, each written to its own file."""
    charge = session_plan.charge
    if ampm:
        runs = [(name, 0.0, 0.0, preset * (1 + sign * AMPM_STEP)) for name, sign in zip(AMPM_RUNS, (1, -1))]
    else:
        runs = [("xin_plus", charge, 0.0), ("xin_minus", -charge, 0.0), ("xout_plus", 0.0, charge),
                ("xout_minus", 0.0, -charge), ("zero_a", 0.0, 0.0), ("zero_b", 0.0, 0.0)]
        runs = [(*run, preset) for run in runs]
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
    for name, q_xin, q_xout, run_preset in runs:
        lines += [f"alterparam q_xin={q_xin:.6g}", f"alterparam q_xout={q_xout:.6g}",
                  f"alterparam preset={run_preset:.9g}", "reset",
                  f"tran {step:.6g} {session_plan.stop:.9g} 0 {step:.6g}",
                  f"wrdata {name}.txt {' '.join(vectors)}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


def injection_lines(session_plan, nodes):
    """The charge parameters and one pulse source for each node."""
    lines = [".param " + " ".join(f"q_{node}=0" for node in nodes)]
    for node in nodes:
        lines.append(f"Iq_{node} 0 {node} {pulse_source(session_plan.times, f'q_{node}', session_plan.width)}")
    return lines


# reading a session

@dataclass(frozen=True)
class Run:
    time: np.ndarray
    arm: np.ndarray
    nodes: dict
    witness: np.ndarray


def read_run(path, nodes):
    columns = ("time", "i(vpreset)", *(f"v({node})" for node in nodes), "i(vwitness)")
    try:
        values = read_wrdata(path, columns)
    except EnvelopeError as error:
        raise IsfError(str(error)) from None
    time, arm, *voltages, witness = values
    checked(time, arm, Path(path).name)
    return Run(time, arm, dict(zip(nodes, voltages)), witness)


def check_witness(run, crystal, name):
    try:
        ratio = witness_loss(cycles(run.time, run.witness), witness_resistance(crystal.rm, crystal.lm), crystal.lm)
        holds = witness_holds(ratio)
    except EnvelopeError as error:
        raise IsfError(f"{name}: the witness cannot be read: {error}") from None
    if not holds:
        raise IsfError(f"{name}: the witness kept {ratio:.4f} of the amplitude that its Rm predicts; "
                       "the integration damps")


def same_length(runs):
    ends = sorted({float(run.time[-1]) for run in runs.values()})
    if len(ends) != 1:
        raise IsfError(f"the runs of a session end at different times ({ends})")


# fits

def window_grid(start, stop, period):
    count = int(math.floor((stop - start) / period))
    if count < 20:
        raise IsfError(f"{count} whole windows between {start:.6g} and {stop:.6g} s, fewer than 20")
    return start + period * np.arange(count + 1)


def kept_windows(edges, times, fast=FAST):
    """Windows that overlap no pulse's fast span [t, t + fast]."""
    keep = np.ones(len(edges) - 1, dtype=bool)
    for time in times:
        keep &= ~((edges[1:] > time - WIDTH) & (edges[:-1] < time + fast))
    return keep


def step_columns(middles, times, tau):
    """An immediate step and a step that builds up with tau, for each pulse."""
    columns = []
    for time in times:
        since = np.clip(middles - time, 0, None)
        after = (middles > time).astype(float)
        columns += [after, after * (1 - np.exp(-since / tau))]
    return np.array(columns).T


def least_squares(matrix, values, keep):
    solution = np.linalg.lstsq(matrix[keep], values[keep], rcond=None)[0]
    residual = values[keep] - matrix[keep] @ solution
    return solution, float(np.sqrt(np.mean(residual ** 2)))


def slowest_mode(middles, steps, times, keep, record_end, grid=TAU_GRID):
    """The time constant of the slowest mode, where the step fit leaves the least residual, or None
    where a slow mode takes away less than half of the residual of immediate steps alone.

    A resolved mode's least residual must lie inside the grid, and the record after the last pulse must
    span TAIL_FACTOR time constants; otherwise the run fails.
    """
    plain = least_squares(step_columns(middles, times, 1.0)[:, 0::2], steps, keep)[1]
    residuals = [least_squares(step_columns(middles, times, tau), steps, keep)[1] for tau in grid]
    best = int(np.argmin(residuals))
    if not residuals[best] < SLOW_MODE_GAIN * plain:
        return None
    if best in (0, len(grid) - 1):
        raise IsfError(f"the slowest mode's time constant lies at the end of the searched range "
                       f"({grid[0]:.3g} to {grid[-1]:.3g} s); it is not resolved")
    tau = float(grid[best])
    tail = record_end - max(times)
    if tail < TAIL_FACTOR * tau:
        raise IsfError(f"the record runs {tail * 1e6:.3g} us past the last pulse, shorter than {TAIL_FACTOR} "
                       f"time constants of the slowest mode ({tau * 1e6:.3g} us): too short to read the step")
    return tau


@dataclass(frozen=True)
class NodeResponse:
    """Per pulse at one node, in rad/C (immediate, bias, amplitude) and rad s/C (short-term)."""

    node: str
    theta: np.ndarray
    immediate: np.ndarray
    bias: np.ndarray
    ampm: np.ndarray
    fast: np.ndarray
    relative_bias: np.ndarray
    relative_ampm: np.ndarray
    tau_b: float
    residual: float
    amplitude: float

    def persistent(self, omega, tau_a):
        """Gamma per coulomb at each pulse's phase, for noise at offset omega."""
        return (self.immediate + self.bias / (1 + 1j * omega * self.tau_b)
                + self.ampm / (1 + 1j * omega * tau_a))

    def short_term(self, omega, tau_a):
        """XOUT's phase apart from the crystal's, integrated over time, per coulomb."""
        return (self.fast + self.relative_bias * self.tau_b / (1 + 1j * omega * self.tau_b)
                + self.relative_ampm * tau_a / (1 + 1j * omega * tau_a))


def node_response(node, plus, minus, zero, session_plan, frequency, ampm, tau_a, start):
    """The fits of one node's +q and -q runs against the zero-charge run.

    ampm is (K, kappa): the change of the crystal's angular frequency and of XOUT's phase apart from the
    crystal's with ln(amplitude), from the AM to PM runs.
    """
    ampm_k, kappa = ampm
    period = 1 / frequency
    edges = window_grid(start, session_plan.stop, period)
    middles = (edges[1:] + edges[:-1]) / 2
    times = np.array(session_plan.times)
    charge = session_plan.charge

    arm = [demodulate(run.time, run.arm, frequency, edges) for run in (plus, minus, zero)]
    out = [demodulate(run.time, run.nodes["xout"], frequency, edges) for run in (plus, minus, zero)]
    steps = (phase_difference(arm[0], arm[2]) - phase_difference(arm[1], arm[2])) / 2
    swing = (np.abs(arm[0]) - np.abs(arm[1])) / 2 / np.abs(arm[2])
    relative = ((phase_difference(out[0], out[2]) - phase_difference(out[1], out[2])) / 2) - steps

    # phase of XOUT's fundamental at each pulse, from the zero-charge run
    index = np.clip(np.searchsorted(edges, times) - 1, 0, len(middles) - 1)
    theta = np.mod(2 * math.pi * frequency * times + np.angle(out[2][index]), 2 * math.pi)

    keep = kept_windows(edges, times)
    # the AM to PM drift inside the record, from the measured amplitude, comes out before the fit
    drift = ampm_k * np.cumsum(swing) * period
    tau_b = slowest_mode(middles, steps - drift, times, keep, session_plan.stop)
    if tau_b is None:
        # no slow mode: immediate steps alone, with a nominal time constant for the empty bias part
        tau_b = TAU_GRID[0]
        solution, residual = least_squares(step_columns(middles, times, tau_b)[:, 0::2], steps - drift, keep)
        immediate, bias = solution, np.zeros_like(solution)
    else:
        solution, residual = least_squares(step_columns(middles, times, tau_b), steps - drift, keep)
        immediate, bias = solution[0::2], solution[1::2]

    # the amplitude's step and its build-up, decaying with the envelope
    amplitude_columns = step_columns(middles, times, tau_b)
    for column, time in enumerate(np.repeat(times, 2)):
        amplitude_columns[:, column] *= np.exp(-np.clip(middles - time, 0, None) / tau_a)
    swings, _ = least_squares(amplitude_columns, swing, keep)
    swing_now, swing_built = swings[0::2], swings[1::2]
    swing_final = swing_now + swing_built
    ampm_steps = ampm_k * (tau_a * swing_final - tau_b * swing_built)

    # XOUT apart from the arm: its amplitude part from kappa, the bias loop's part fitted, and the fast
    # part summed over each pulse's own windows
    shifted = relative - kappa * swing
    decay = step_columns(middles, times, tau_b)[:, 0::2] * np.exp(
        -np.clip(middles[:, None] - times[None, :], 0, None) / tau_b)
    slow, _ = least_squares(decay, shifted, keep)
    model = decay @ slow
    fast = np.empty(len(times))
    for number, time in enumerate(times):
        own = (edges[1:] > time - WIDTH) & (edges[:-1] < time + FAST)
        fast[number] = period * float(np.sum(shifted[own] - model[own]))

    amplitude = float(np.mean(np.abs(demodulate(zero.time, zero.nodes[node], frequency, edges))))
    return NodeResponse(node, theta, immediate / charge, bias / charge, ampm_steps / charge, fast / charge,
                        slow / charge, kappa * swing_final / charge, tau_b, residual / charge, amplitude)


def apparent_steps(zero_a, zero_b, session_plan, frequency, tau_b, start):
    """The step that the fit reads from the zero-charge pair, half their difference, per coulomb."""
    edges = window_grid(start, session_plan.stop, 1 / frequency)
    middles = (edges[1:] + edges[:-1]) / 2
    first = demodulate(zero_a.time, zero_a.arm, frequency, edges)
    second = demodulate(zero_b.time, zero_b.arm, frequency, edges)
    half = phase_difference(first, second) / 2
    times = np.array(session_plan.times)
    solution, _ = least_squares(step_columns(middles, times, tau_b), half, kept_windows(edges, times))
    worst_fs = float(np.max(np.abs(2 * half)) / (2 * math.pi * frequency))
    return (solution[0::2] + solution[1::2]) / session_plan.charge, worst_fs


def zero_agreement(worst_fs):
    """The two zero-charge runs must agree within ZERO_AGREEMENT at every window."""
    if not math.isfinite(worst_fs) or not worst_fs <= ZERO_AGREEMENT:
        raise IsfError(f"the two zero-charge runs differ by {worst_fs * 1e15:.3g} fs, more than "
                       f"{ZERO_AGREEMENT * 1e15:g} fs")
    return worst_fs


def smallest_used(gammas):
    """The least of the rms and of the mean's magnitude over every node's Gamma per coulomb."""
    if not gammas:
        raise IsfError("no Gamma to judge the zero-charge pair against")
    return min(min(rms, abs(mean)) for rms, mean in (summary(values) for values in gammas))


def zero_gate(apparent, smallest):
    """The zero pair's apparent step per coulomb against ZERO_GATE of the smallest |Gamma| used."""
    if not (math.isfinite(apparent) and math.isfinite(smallest)) or smallest <= 0:
        raise IsfError(f"cannot judge an apparent step of {apparent!r} against {smallest!r}")
    if not abs(apparent) < ZERO_GATE * smallest:
        raise IsfError(f"the zero-charge pair shows an apparent step of {abs(apparent):.4g} rad/C, not under "
                       f"{ZERO_GATE:.0%} of the smallest |Gamma| used ({smallest:.4g} rad/C)")
    return abs(apparent) / smallest


def ampm_coefficients(high, low, frequency, window=AMPM_WINDOW):
    """K and kappa from two runs preset either side of steady: the change of the crystal's angular
    frequency, and of XOUT's phase apart from the crystal's, with ln(amplitude)."""
    end = min(high.time[-1], low.time[-1])
    period = 1 / frequency
    edges = window_grid(end - window, end, period)
    middles = (edges[1:] + edges[:-1]) / 2
    arm = [demodulate(run.time, run.arm, frequency, edges) for run in (high, low)]
    out = [demodulate(run.time, run.nodes["xout"], frequency, edges) for run in (high, low)]
    ratio = float(np.mean(np.log(np.abs(arm[0]) / np.abs(arm[1]))))
    if not abs(ratio) > 1e-3:
        raise IsfError(f"the AM to PM runs differ by {ratio:.3g} in ln(amplitude); their presets did not hold apart")
    slope = np.polyfit(middles, np.unwrap(phase_difference(arm[0], arm[1])), 1)[0]
    relative = phase_difference(out[0], arm[0]) - phase_difference(out[1], arm[1])
    return float(slope / ratio), float(np.mean(np.angle(np.exp(1j * relative))) / ratio)


@dataclass(frozen=True)
class Isf:
    frequency: float
    tau_a: float
    ampm_k: float
    responses: dict
    zero_fs: float
    zero_ratio: float
    kappa: float = 0.0
    waveforms: dict = None


def summary(values):
    """rms and mean of Gamma over one cycle, from its values at the sampled phases."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 4 or not np.all(np.isfinite(values)):
        raise IsfError("Gamma needs at least 4 finite values over the cycle")
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))


# the block's sessions

DECK = Path(__file__).resolve().parent.parent / "benches" / "isf.sp"
VECTORS = ("i(vpreset)", "v(xin)", "v(xout)", "i(vwitness)")


def session_deck(header, netlist, crystal, vdd, preset, session_plan, step, ampm=False):
    """A session of the block: the six injection runs, or with ampm the two AM to PM runs."""
    from milcos.spice import fill_bench

    fields = {
        "preset": f"{preset:.9g}", "vdd": f"{vdd:g}", "crystal_cpin": f"{crystal.c_pin:.9g}",
        "crystal_c0": f"{crystal.c0:.9g}", "crystal_rm": f"{crystal.rm:.9g}", "crystal_lm": f"{crystal.lm:.9g}",
        "witness_rm": f"{witness_resistance(crystal.rm, crystal.lm):.9g}", "crystal_cm": f"{crystal.cm:.9g}",
        "injections": "\n".join(injection_lines(session_plan, NODES)),
        "control": control(session_plan, step, VECTORS, preset, ampm=ampm),
    }
    return fill_bench(DECK, fields, header, netlist, IsfError)


def read_session(folder, names):
    runs = {}
    for name in names:
        path = Path(folder) / f"{name}.txt"
        try:
            runs[name] = read_run(path, NODES)
        finally:
            path.unlink(missing_ok=True)
    same_length(runs)
    return runs


@dataclass(frozen=True)
class Session:
    plan: Plan
    runs: dict


def split_phases(jobs):
    """Phase indices for each of jobs sessions, interleaved so that each covers the whole cycle."""
    jobs = max(1, min(int(jobs), PHASES))
    return [list(range(start, PHASES, jobs)) for start in range(jobs)]


def measure(runner, crystal, frequency, preset, tau_a, jobs=1, settle=None, spacing=SPACING, tail=TAIL):
    """The ISF of an oscillator from sessions run side by side.

    runner(plan, ampm, name) runs one session in its own folder and returns its runs. The phases are
    split over jobs sessions. Where the envelope's time constant tau_a is too long for the record to hold
    the amplitude's recovery, one more session holds the two AM to PM runs; otherwise the recovery is
    read in the record itself, as part of the slow fit, and K and kappa are zero.
    """
    from concurrent.futures import ThreadPoolExecutor

    from milcos.osc import SETTLE

    settle = SETTLE if settle is None else settle
    plans = [plan(frequency, phases, settle, spacing=spacing, tail=tail) for phases in split_phases(jobs)]
    work = [(f"session_{number + 1}", item, False) for number, item in enumerate(plans)]
    outside = TAIL_FACTOR * tau_a > tail
    if outside:
        work.append(("ampm", Plan((), settle, settle + AMPM_WINDOW), True))
    with ThreadPoolExecutor(max_workers=max(1, int(jobs))) as pool:
        results = list(pool.map(lambda job: runner(job[1], job[2], job[0]), work))
    count = len(plans)
    sessions = [Session(item[1], runs) for item, runs in zip(work[:count], results[:count])]
    ampm_runs = results[count] if outside else None
    return assemble(sessions, ampm_runs, crystal, tau_a, settle)


def assemble(sessions, ampm_runs, crystal, tau_a, settle):
    """Fits of every session, gathered per node in order of phase, with the zero-charge checks."""
    measured = record_frequency(sessions[0].runs["zero_a"].time, sessions[0].runs["zero_a"].arm, settle)
    if ampm_runs is None:
        ampm = (0.0, 0.0)
    else:
        for name, run in ampm_runs.items():
            check_witness(run, crystal, name)
        ampm = ampm_coefficients(ampm_runs["ampm_high"], ampm_runs["ampm_low"], measured)
    parts = {node: [] for node in NODES}
    apparent, worst = [], 0.0
    for session in sessions:
        for name, run in session.runs.items():
            check_witness(run, crystal, name)
        runs = session.runs
        for node in NODES:
            parts[node].append(node_response(node, runs[f"{node}_plus"], runs[f"{node}_minus"], runs["zero_a"],
                                             session.plan, measured, ampm, tau_a, settle))
        steps, fs = apparent_steps(runs["zero_a"], runs["zero_b"], session.plan, measured,
                                   parts["xout"][-1].tau_b, settle)
        apparent.append(float(np.max(np.abs(steps))))
        worst = max(worst, fs)
    zero_agreement(worst)
    responses = {node: merge(items) for node, items in parts.items()}
    smallest = smallest_used([np.real(response.persistent(0.0, tau_a)) for response in responses.values()])
    ratio = zero_gate(max(apparent), smallest)
    reference = sessions[0].runs["zero_a"]
    start = reference.time[-1] - FOLD_CYCLES / measured
    waveforms = {node: folded(reference.time, reference.nodes[node], reference.nodes["xout"], measured, start)
                 for node in NODES}
    return Isf(measured, tau_a, ampm[0], responses, worst, ratio, kappa=ampm[1], waveforms=waveforms)


def merge(items):
    """One node's responses from several sessions, in order of phase."""
    theta = np.concatenate([item.theta for item in items])
    order = np.argsort(theta)

    def joined(name):
        return np.concatenate([getattr(item, name) for item in items])[order]

    taus = [item.tau_b for item in items]
    return NodeResponse(items[0].node, theta[order], joined("immediate"), joined("bias"), joined("ampm"),
                        joined("fast"), joined("relative_bias"), joined("relative_ampm"),
                        float(np.mean(taus)), float(max(item.residual for item in items)),
                        float(np.mean([item.amplitude for item in items])))


# saved results

RESPONSE_ARRAYS = ("theta", "immediate", "bias", "ampm", "fast", "relative_bias", "relative_ampm")


def save(measured, path, preset=None):
    """The ISF and what it was measured with, and the preset of its runs, as an .npz beside the run."""
    arrays = {"preset": np.nan if preset is None else preset, "frequency": measured.frequency, "tau_a": measured.tau_a, "ampm_k": measured.ampm_k,
              "kappa": measured.kappa, "zero_fs": measured.zero_fs, "zero_ratio": measured.zero_ratio}
    for node, response in measured.responses.items():
        for name in RESPONSE_ARRAYS:
            arrays[f"{node}_{name}"] = getattr(response, name)
        for name in ("tau_b", "residual", "amplitude"):
            arrays[f"{node}_{name}"] = getattr(response, name)
    for node, values in (measured.waveforms or {}).items():
        arrays[f"waveform_{node}"] = values
    np.savez(path, **arrays)
    return Path(path)


def load_preset(path):
    try:
        with np.load(Path(path), allow_pickle=False) as data:
            preset = float(data["preset"])
    except (OSError, ValueError, KeyError, EOFError) as error:
        raise IsfError(f"{path}: no saved preset can be read ({error})") from None
    if not math.isfinite(preset):
        raise IsfError(f"{path} was saved without its preset")
    return preset


def load(path):
    path = Path(path)
    try:
        with np.load(path, allow_pickle=False) as data:
            arrays = {name: data[name] for name in data.files}
        responses = {node: NodeResponse(node, *(arrays[f"{node}_{name}"] for name in RESPONSE_ARRAYS),
                                        *(float(arrays[f"{node}_{name}"]) for name in ("tau_b", "residual", "amplitude")))
                     for node in NODES}
        waveforms = {node: arrays[f"waveform_{node}"] for node in NODES if f"waveform_{node}" in arrays}
        return Isf(float(arrays["frequency"]), float(arrays["tau_a"]), float(arrays["ampm_k"]), responses,
                   float(arrays["zero_fs"]), float(arrays["zero_ratio"]), kappa=float(arrays["kappa"]),
                   waveforms=waveforms or None)
    except (OSError, ValueError, KeyError, EOFError) as error:
        raise IsfError(f"{path}: no saved ISF can be read ({error})") from None
