"""The ISF of the block from charge injected at XIN and XOUT in steady oscillation (see the ISF notes)."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from milcos.design import ROOT
from milcos.sim import steady
from milcos.sim.envelope import EnvelopeError, cycles, read_wrdata, witness_holds, witness_loss, witness_resistance
from milcos.sim.spice import fill_bench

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
# candidate time constants of the slow modes
TAU_GRID = tuple(np.geomspace(0.2e-6, 20e-6, 81))
# a slow mode is taken as present where it leaves less than this part of the residual without it
SLOW_MODE_GAIN = 0.5
# two slow modes are told apart only where the best pair's time constants lie at least this ratio apart
MODE_SEPARATION = 1.5
# residuals under this part of the steps' own rms are rounding
ROUNDING = 1e-9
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


def step_columns(middles, times, *taus):
    """An immediate step for each pulse, and a step that builds up with each tau."""
    columns = []
    for time in times:
        since = np.clip(middles - time, 0, None)
        after = (middles > time).astype(float)
        columns.append(after)
        columns += [after * (1 - np.exp(-since / tau)) for tau in taus]
    return np.array(columns).T


def least_squares(matrix, values, keep):
    if np.count_nonzero(keep) <= matrix.shape[1]:
        raise IsfError(f"{np.count_nonzero(keep)} windows for {matrix.shape[1]} unknowns; the fit is not determined")
    solution = np.linalg.lstsq(matrix[keep], values[keep], rcond=None)[0]
    residual = values[keep] - matrix[keep] @ solution
    return solution, float(np.sqrt(np.mean(residual ** 2)))


def orthonormal(matrix):
    """An orthonormal basis of the columns, without the directions that they barely span."""
    if matrix.shape[1] == 0:
        return matrix
    basis, values, _ = np.linalg.svd(matrix, full_matrices=False)
    if not values[0] > 0:
        return basis[:, :0]
    return basis[:, values > values[0] * 1e-12]


def off(matrix, basis):
    return matrix - basis @ (basis.T @ matrix)


def pair_squares(middles, steps, times, keep, grid=TAU_GRID):
    """Sums of squared residuals of two modes at each pair of the grid, faster first, infinite elsewhere.

    The immediate steps and then the faster mode are projected out before the slower mode is fitted, so
    that each pair costs one small fit rather than a fit of every column.
    """
    middles, values = middles[keep], steps[keep]
    immediate = orthonormal(step_columns(middles, times))
    values = off(values, immediate)
    builds = [off(step_columns(middles, times, tau)[:, 1::2], immediate) for tau in grid]
    bases = [orthonormal(build) for build in builds]
    left = [off(values, basis) for basis in bases]
    table = np.full((len(grid), len(grid)), np.inf)
    for fast in range(len(grid)):
        for slow in range(fast + 1, len(grid)):
            rest = off(left[fast], orthonormal(off(builds[slow], bases[fast])))
            table[fast, slow] = float(rest @ rest)
    return table


@dataclass(frozen=True)
class ModeSearch:
    """Sums of squares over one record's kept windows: the steps themselves, and the residuals of plain
    steps, of one mode at each time constant of the grid, of two modes at each pair (faster index first,
    infinite elsewhere), and of the best single mode with a free scale on the AM to PM drift."""

    steps: float
    plain: float
    single: np.ndarray
    paired: np.ndarray
    windows: int
    tail: float
    drifted: float


def mode_search(middles, steps, times, keep, record_end, grid=TAU_GRID, drift=None):
    """The fits of one record's steps, with the AM to PM drift already taken out; drift is that drift,
    whose scale the last fit frees."""
    middles, steps, keep = np.asarray(middles, dtype=float), np.asarray(steps, dtype=float), np.asarray(keep, dtype=bool)
    if steps.ndim != 1 or steps.shape != middles.shape or keep.shape != middles.shape:
        raise IsfError("the phase steps, their windows and the kept windows differ in length")
    if not np.all(np.isfinite(steps[keep])):
        raise IsfError("a phase step is not finite")
    if len(times) == 0:
        raise IsfError("no pulse to fit")
    windows = int(np.count_nonzero(keep))

    def squares(*taus, extra=()):
        columns = np.column_stack([step_columns(middles, times, *taus), *extra])
        return least_squares(columns, steps, keep)[1] ** 2 * windows

    single = np.array([squares(tau) for tau in grid])
    if drift is None:
        drifted = float(np.min(single))
    else:
        drift = np.asarray(drift, dtype=float)
        if drift.shape != steps.shape or not np.all(np.isfinite(drift[keep])):
            raise IsfError("the AM to PM drift is not one finite value a window")
        drifted = min(squares(tau, extra=(drift,)) for tau in grid)
    return ModeSearch(float(steps[keep] @ steps[keep]), squares(), single,
                      pair_squares(middles, steps, times, keep, grid), windows, float(record_end - max(times)),
                      float(drifted))


def slow_modes(searches, grid=TAU_GRID):
    """The slow modes of each record, as time constants faster first: none, one, or two.

    The records are one node's sessions, which share the circuit, so the decision is taken on their
    residuals pooled. Two modes are taken where the pair that fits all records best leaves less than
    SLOW_MODE_GAIN of the residual of one mode, less than one mode with a rescaled AM to PM drift leaves,
    and its time constants lie at least MODE_SEPARATION apart. A best pair closer than that is one mode
    whose shape is not quite exponential, and a residual that the drift explains as well belongs to the
    drift rather than to a second mode. Otherwise one mode is
    taken where it leaves less than SLOW_MODE_GAIN of the residual of plain steps, each record with its
    own best time constant. A mode at either end of the grid, or a record that runs less than TAIL_FACTOR
    time constants of its slowest mode past the last pulse, fails the run.
    """
    if not searches:
        raise IsfError("no record to find the slow modes in")
    steps = sum(search.steps for search in searches)
    plain = sum(search.plain for search in searches)
    drifted = sum(search.drifted for search in searches)
    single = sum(float(np.min(search.single)) for search in searches)
    joint = sum(search.paired for search in searches)
    fast, slow = (int(index) for index in np.unravel_index(int(np.argmin(joint)), joint.shape))
    paired = float(joint[fast, slow])
    if not all(math.isfinite(value) and value >= 0 for value in (steps, plain, single, paired, drifted)):
        raise IsfError("a step fit left a residual that is not finite")
    # residuals this far under the steps themselves are rounding, and no mode is fitted to them
    floor = (ROUNDING ** 2) * steps
    gain = SLOW_MODE_GAIN ** 2
    if plain <= floor:
        return [()] * len(searches)
    if (single > floor and paired < gain * single and paired < drifted
            and grid[slow] / grid[fast] >= MODE_SEPARATION):
        chosen = [(fast, slow)] * len(searches)
    elif single < gain * plain:
        chosen = [(int(np.argmin(search.single)),) for search in searches]
    else:
        return [()] * len(searches)
    found = []
    for search, indices in zip(searches, chosen):
        if indices[0] == 0 or indices[-1] == len(grid) - 1:
            raise IsfError(f"a slow mode's time constant lies at the end of the searched range "
                           f"({grid[0]:.3g} to {grid[-1]:.3g} s); it is not resolved")
        taus = tuple(float(grid[index]) for index in indices)
        if search.tail < TAIL_FACTOR * taus[-1]:
            raise IsfError(f"the record runs {search.tail * 1e6:.3g} us past the last pulse, shorter than "
                           f"{TAIL_FACTOR} time constants of the slowest mode ({taus[-1] * 1e6:.3g} us): "
                           "too short to read the step")
        found.append(taus)
    return found


@dataclass(frozen=True)
class NodeResponse:
    """Per pulse at one node, in rad/C (immediate, bias, amplitude) and rad s/C (short-term).

    bias and tau_b belong to the slowest mode. Where a second, faster mode is fitted, second and
    relative_second hold its parts and tau_second its time constant, which is otherwise zero.
    """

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
    second: np.ndarray = None
    relative_second: np.ndarray = None
    tau_second: float = 0.0

    @property
    def taus(self):
        return (self.tau_second, self.tau_b) if self.tau_second > 0 else (self.tau_b,)

    def slow_parts(self):
        """Each slow mode's steps with its time constant, faster first."""
        if self.tau_second > 0:
            return ((self.second, self.tau_second), (self.bias, self.tau_b))
        return ((self.bias, self.tau_b),)

    def persistent(self, omega, tau_a):
        """Gamma per coulomb at each pulse's phase, for noise at offset omega."""
        value = (self.immediate + self.bias / (1 + 1j * omega * self.tau_b)
                 + self.ampm / (1 + 1j * omega * tau_a))
        if self.tau_second > 0:
            value = value + self.second / (1 + 1j * omega * self.tau_second)
        return value

    def short_term(self, omega, tau_a):
        """XOUT's phase apart from the crystal's, integrated over time, per coulomb."""
        value = (self.fast + self.relative_bias * self.tau_b / (1 + 1j * omega * self.tau_b)
                 + self.relative_ampm * tau_a / (1 + 1j * omega * tau_a))
        if self.tau_second > 0:
            value = value + self.relative_second * self.tau_second / (1 + 1j * omega * self.tau_second)
        return value


@dataclass(frozen=True)
class NodeRecord:
    """One node's +q and -q runs against the zero-charge run, per window: the crystal's phase step, its
    amplitude step and XOUT's phase apart from the crystal's."""

    node: str
    edges: np.ndarray
    middles: np.ndarray
    times: np.ndarray
    keep: np.ndarray
    steps: np.ndarray
    swing: np.ndarray
    relative: np.ndarray
    drift: np.ndarray
    theta: np.ndarray
    stop: float
    period: float
    charge: float
    amplitude: float

    def search(self, grid=TAU_GRID):
        return mode_search(self.middles, self.steps - self.drift, self.times, self.keep, self.stop, grid, self.drift)


def node_record(node, plus, minus, zero, session_plan, frequency, ampm_k, start):
    """The windows of one node's runs. ampm_k is K, the change of the crystal's angular frequency with
    ln(amplitude), which gives the AM to PM drift inside the record."""
    period = 1 / frequency
    edges = window_grid(start, session_plan.stop, period)
    middles = (edges[1:] + edges[:-1]) / 2
    times = np.array(session_plan.times)

    arm = [demodulate(run.time, run.arm, frequency, edges) for run in (plus, minus, zero)]
    out = [demodulate(run.time, run.nodes["xout"], frequency, edges) for run in (plus, minus, zero)]
    steps = (phase_difference(arm[0], arm[2]) - phase_difference(arm[1], arm[2])) / 2
    swing = (np.abs(arm[0]) - np.abs(arm[1])) / 2 / np.abs(arm[2])
    relative = ((phase_difference(out[0], out[2]) - phase_difference(out[1], out[2])) / 2) - steps

    # phase of XOUT's fundamental at each pulse, from the zero-charge run
    index = np.clip(np.searchsorted(edges, times) - 1, 0, len(middles) - 1)
    theta = np.mod(2 * math.pi * frequency * times + np.angle(out[2][index]), 2 * math.pi)

    drift = ampm_k * np.cumsum(swing) * period
    amplitude = float(np.mean(np.abs(demodulate(zero.time, zero.nodes[node], frequency, edges))))
    return NodeRecord(node, edges, middles, times, kept_windows(edges, times), steps, swing, relative, drift, theta,
                      session_plan.stop, period, session_plan.charge, amplitude)


def node_response(record, taus, ampm, tau_a):
    """The fits of one node's record with the slow modes given (time constants, faster first).

    ampm is (K, kappa): the change of the crystal's angular frequency and of XOUT's phase apart from the
    crystal's with ln(amplitude), from the AM to PM runs.
    """
    ampm_k, kappa = ampm
    middles, times, keep, charge = record.middles, record.times, record.keep, record.charge
    period = record.period
    count = len(times)
    # without a slow mode the bias part is empty, and the amplitude's and XOUT's slow parts take a nominal
    # time constant
    modes = tuple(taus) or (TAU_GRID[0],)

    # the AM to PM drift inside the record, from the measured amplitude, comes out before the fit
    solution, residual = least_squares(step_columns(middles, times, *taus), record.steps - record.drift, keep)
    parts = solution.reshape(count, 1 + len(taus))
    immediate = parts[:, 0]
    builds = parts[:, 1:] if taus else np.zeros((count, 1))

    # the amplitude's step and its build-up, decaying with the envelope
    envelope = np.exp(-np.clip(middles[:, None] - np.repeat(times, 1 + len(modes))[None, :], 0, None) / tau_a)
    swings, _ = least_squares(step_columns(middles, times, *modes) * envelope, record.swing, keep)
    swings = swings.reshape(count, 1 + len(modes))
    swing_final = swings.sum(axis=1)
    ampm_steps = ampm_k * (tau_a * swing_final - swings[:, 1:] @ np.array(modes))

    # XOUT apart from the arm: its amplitude part from kappa, the slow modes' part fitted, and the fast
    # part summed over each pulse's own windows
    shifted = record.relative - kappa * record.swing
    since = np.clip(middles[:, None] - times[None, :], 0, None)
    after = step_columns(middles, times)
    decay = np.concatenate([after * np.exp(-since / tau) for tau in modes], axis=1)
    slow, _ = least_squares(decay, shifted, keep)
    model = decay @ slow
    slow = slow.reshape(len(modes), count)
    fast = np.empty(count)
    for number, time in enumerate(times):
        own = (record.edges[1:] > time - WIDTH) & (record.edges[:-1] < time + FAST)
        fast[number] = period * float(np.sum(shifted[own] - model[own]))

    second = {}
    if len(taus) == 2:
        second = {"second": builds[:, 0] / charge, "relative_second": slow[0] / charge, "tau_second": taus[0]}
    return NodeResponse(record.node, record.theta, immediate / charge, builds[:, -1] / charge, ampm_steps / charge,
                        fast / charge, slow[-1] / charge, kappa * swing_final / charge, modes[-1], residual / charge,
                        record.amplitude, **second)


def apparent_steps(zero_a, zero_b, session_plan, frequency, taus, start):
    """The step that the fit reads from the zero-charge pair, half their difference, per coulomb."""
    edges = window_grid(start, session_plan.stop, 1 / frequency)
    middles = (edges[1:] + edges[:-1]) / 2
    first = demodulate(zero_a.time, zero_a.arm, frequency, edges)
    second = demodulate(zero_b.time, zero_b.arm, frequency, edges)
    half = phase_difference(first, second) / 2
    times = np.array(session_plan.times)
    solution, _ = least_squares(step_columns(middles, times, *taus), half, kept_windows(edges, times))
    worst_fs = float(np.max(np.abs(2 * half)) / (2 * math.pi * frequency))
    steps = solution.reshape(len(times), 1 + len(taus)).sum(axis=1)
    return steps / session_plan.charge, worst_fs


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

DECK = ROOT / "benches" / "isf.sp"
VECTORS = ("i(vpreset)", "v(xin)", "v(xout)", "i(vwitness)")


def session_deck(header, netlist, crystal, vdd, preset, session_plan, step, ampm=False, hold=None):
    """A session of the block: the six injection runs, or with ampm the two AM to PM runs. hold is the
    filtered gate's level, held as the osc bench holds it."""
    if hold is None:
        raise IsfError("an ISF session needs the filtered gate's hold level")
    fields = {
        "hold": steady.hold_lines(hold, vdd),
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
    # read at the call, so that a shortened settling (tests) reaches the sessions too
    settle = steady.SETTLE if settle is None else settle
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
    records = {node: [] for node in NODES}
    for session in sessions:
        for name, run in session.runs.items():
            check_witness(run, crystal, name)
        runs = session.runs
        for node in NODES:
            records[node].append(node_record(node, runs[f"{node}_plus"], runs[f"{node}_minus"], runs["zero_a"],
                                             session.plan, measured, ampm[0], settle))
    parts = {}
    for node, items in records.items():
        found = slow_modes([item.search() for item in items])
        parts[node] = [node_response(item, taus, ampm, tau_a) for item, taus in zip(items, found)]
    apparent, worst = [], 0.0
    for session, response in zip(sessions, parts["xout"]):
        runs = session.runs
        steps, fs = apparent_steps(runs["zero_a"], runs["zero_b"], session.plan, measured, response.taus, settle)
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

    counts = {len(item.taus) for item in items}
    if len(counts) != 1:
        raise IsfError(f"the sessions at {items[0].node.upper()} differ in their number of slow modes")
    second = {}
    if counts == {2}:
        second = {"second": joined("second"), "relative_second": joined("relative_second"),
                  "tau_second": float(np.mean([item.tau_second for item in items]))}
    taus = [item.tau_b for item in items]
    return NodeResponse(items[0].node, theta[order], joined("immediate"), joined("bias"), joined("ampm"),
                        joined("fast"), joined("relative_bias"), joined("relative_ampm"),
                        float(np.mean(taus)), float(max(item.residual for item in items)),
                        float(np.mean([item.amplitude for item in items])), **second)


# saved results

RESPONSE_ARRAYS = ("theta", "immediate", "bias", "ampm", "fast", "relative_bias", "relative_ampm")
SECOND_ARRAYS = ("second", "relative_second")


def save(measured, path, preset=None, extra=None):
    """The ISF and what it was measured with, and the preset of its runs, as an .npz beside the run; extra
    holds more named values to keep with it."""
    arrays = {"preset": np.nan if preset is None else preset, "frequency": measured.frequency, "tau_a": measured.tau_a, "ampm_k": measured.ampm_k,
              "kappa": measured.kappa, "zero_fs": measured.zero_fs, "zero_ratio": measured.zero_ratio}
    for node, response in measured.responses.items():
        for name in RESPONSE_ARRAYS:
            arrays[f"{node}_{name}"] = getattr(response, name)
        for name in SECOND_ARRAYS:
            values = getattr(response, name)
            arrays[f"{node}_{name}"] = np.zeros_like(response.theta) if values is None else values
        for name in ("tau_b", "residual", "amplitude", "tau_second"):
            arrays[f"{node}_{name}"] = getattr(response, name)
    for node, values in (measured.waveforms or {}).items():
        arrays[f"waveform_{node}"] = values
    arrays.update(extra or {})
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
                                        *(float(arrays[f"{node}_{name}"]) for name in ("tau_b", "residual", "amplitude")),
                                        *(arrays[f"{node}_{name}"] for name in SECOND_ARRAYS),
                                        float(arrays[f"{node}_tau_second"]))
                     for node in NODES}
        waveforms = {node: arrays[f"waveform_{node}"] for node in NODES if f"waveform_{node}" in arrays}
        return Isf(float(arrays["frequency"]), float(arrays["tau_a"]), float(arrays["ampm_k"]), responses,
                   float(arrays["zero_fs"]), float(arrays["zero_ratio"]), kappa=float(arrays["kappa"]),
                   waveforms=waveforms or None)
    except (OSError, ValueError, KeyError, EOFError) as error:
        raise IsfError(f"{path}: no saved ISF can be read ({error})") from None
