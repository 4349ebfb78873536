"""The phase noise of the block at XOUT: the osc bench's steady state, the ISF sessions and the noise bench."""

import math
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from milcos.design import ROOT
from milcos.sim.spice import run
from milcos.sim.steady import STEP, hold_level, ngspice_pass, settle, steady_level
from milcos.model.predict import block_point
from milcos.model.tables import Table
from milcos.noise import isf, phasenoise, sources

# ngspice's time limit for one session, a guard against a hung run rather than a measure
SESSION_TIMEOUT = 7200


@dataclass(frozen=True)
class Result:
    isf: object
    spectra: object
    found: dict
    values: np.ndarray
    labels: dict
    groups: dict
    passes: int
    preset: float
    cpu_s: float
    points: int

    @property
    def figures(self):
        return phasenoise.figures(self.spectra.offsets, self.values)


def session_runner(header, netlist, crystal, vdd, preset, folder, hold, step=STEP):
    counted = []

    def runner(session_plan, ampm, name):
        where = Path(folder) / name
        deck = isf.session_deck(header, netlist, crystal, vdd, preset, session_plan, step, ampm=ampm, hold=hold)
        run(deck, where, timeout=SESSION_TIMEOUT)
        names = isf.AMPM_RUNS if ampm else isf.RUNS
        runs = isf.read_session(where, names)
        counted.append(sum(len(item.time) for item in runs.values()))
        return runs

    return runner, counted


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure_steady(header, netlist, crystal, vdd, folder, preset, frequency, tau_a, jobs=1, tail=isf.TAIL,
                   saved=None, hold=None):
    """The ISF sessions from a steady preset, saved with that preset; the ISF and its time points. The
    filtered gate's hold level comes from the operating point unless it is given."""
    if hold is None:
        hold = hold_level(header, netlist, crystal, vdd, folder).gate
    runner, counted = session_runner(header, netlist, crystal, vdd, preset, folder, hold)
    measured = isf.measure(runner, crystal, frequency, preset, tau_a, jobs=jobs, tail=tail)
    isf.save(measured, saved or Path(folder) / "isf.npz", preset)
    return measured, sum(counted)


def arm_frequency(record):
    return isf.record_frequency(record.time, record.arm, record.time[-1] - 6e-6)


def phase_noise(header, netlist, crystal, vdd, process, temp, folder, preset, jobs=1, tables_dir=None, settled=None,
                tail=isf.TAIL):
    """Settle the block (or take the osc bench's settled passes and time constant), measure its ISF and
    noise sources, and combine them into L(f) at XOUT."""
    folder = Path(folder)
    before = children_cpu()
    if settled is None:
        passes, tau_a, _ = settle(ngspice_pass(header, netlist, crystal, vdd, folder / "settle"), preset, crystal)
    else:
        passes, tau_a = settled
    final = passes[-1]
    frequency = arm_frequency(final.record)
    steady_preset = final.preset

    measured, points = measure_steady(header, netlist, crystal, vdd, folder, steady_preset, frequency, tau_a, jobs,
                                      tail, hold=steady_level(final.record))
    return with_noise(header, netlist, vdd, process, temp, folder, measured, len(passes), steady_preset, before, points,
                      tables_dir)


def with_noise(header, netlist, vdd, process, temp, folder, measured, passes, preset, before, points=0,
               tables_dir=None):
    """The noise bench at the corner, with the switch open, combined with an ISF into L(f) at XOUT."""
    ports, devices = sources.read_block(netlist)
    noise_folder = Path(folder) / "noise"
    run(sources.noise_deck(header, netlist, ports, vdd, phasenoise.offsets(), measured.frequency), noise_folder)
    spectra = sources.read_spectra(noise_folder, phasenoise.offsets(), measured.frequency)
    sources.switch_open(spectra, vdd)
    table = Table.load(process, temp, tables_dir)
    modulation, groups = sources.modulations(devices, spectra, table, measured.waveforms, vdd)
    found = phasenoise.contributions(measured, spectra, modulation)
    values = phasenoise.total(found)
    labels = {name: device.label() for name, device in devices.items()}
    return Result(measured, spectra, found, values, labels, groups, passes, preset, children_cpu() - before, points)


def charge_swings(design, crystal, corner, response_amplitudes):
    """q_max at XIN and XOUT: the tool's pin capacitance times each pin's amplitude."""
    circuit = block_point(design, crystal, corner).circuit
    return {"xin": circuit.c1 * response_amplitudes["xin"], "xout": circuit.c2 * response_amplitudes["xout"]}


def report(result, swings=None):
    """Lines for the terminal: Gamma at both pins, L(f), contributors at 1 kHz and 1 MHz, and the figures."""
    measured = result.isf
    lines = [f"steady state: {result.passes} osc passes, preset {result.preset:.6g} V, "
             f"envelope time constant {measured.tau_a * 1e6:.4g} us",
             f"AM to PM: K = {measured.ampm_k:.5g} rad/s per ln(amplitude), XOUT apart from the crystal "
             f"{measured.kappa:.4g} rad per ln(amplitude)",
             f"zero-charge runs: {measured.zero_fs * 1e15:.3g} fs apart, apparent step "
             f"{measured.zero_ratio:.2%} of the smallest |Gamma| used"]
    for node in isf.NODES:
        response = measured.responses[node]
        gamma = np.real(response.persistent(0.0, measured.tau_a))
        rms, mean = isf.summary(gamma)
        scale = swings[node] if swings else None
        unit = "" if scale else " (rad/C)"
        modes = " and ".join(f"{tau * 1e6:.3g}" for tau in response.taus)
        lines += ["", f"Gamma at {node.upper()}{unit}, slow modes {modes} us, "
                      f"fit residual {response.residual:.3g} rad/C"
                      + (f", q_max {scale * 1e12:.4g} pC" if scale else ""),
                  f"{'phase (deg)':>12} {'Gamma':>11} {'immediate':>11} {'bias loop':>11} {'AM to PM':>11} "
                  f"{'short (rad s/C)':>16}"]
        factor = scale or 1.0
        built = sum(values for values, _ in response.slow_parts())
        for k in range(len(gamma)):
            lines.append(f"{math.degrees(response.theta[k]):12.2f} {gamma[k] * factor:11.4g} "
                         f"{response.immediate[k] * factor:11.4g} {built[k] * factor:11.4g} "
                         f"{response.ampm[k] * factor:11.4g} {response.fast[k]:16.4g}")
        lines.append(f"rms {rms * factor:.4g}, mean {mean * factor:+.4g}")
    lines += ["", "L(f) at XOUT", f"{'offset (Hz)':>12} {'dBc/Hz':>9}"]
    for frequency, value in zip(result.spectra.offsets, result.values):
        lines.append(f"{frequency:12.4g} {phasenoise.dbc(value):9.2f}")
    for name, frequency in phasenoise.FIGURES.items():
        lines += ["", f"contributors at {frequency:g} Hz"]
        shares = phasenoise.group_shares(result.spectra.offsets, result.found, result.groups, frequency)
        lines.append("groups: " + ", ".join(f"{group} {share:.1%}" for group, share in
                                            sorted(shares.items(), key=lambda item: -item[1])))
        rows = phasenoise.contributor_table(result.spectra.offsets, result.found, result.labels, result.groups,
                                            frequency)
        for label, group, level, share in rows[:10]:
            lines.append(f"  {level:8.2f} dBc/Hz {share:7.2%}  {group:5} {label}")
    return lines


RUN_DIR = ROOT / "build" / "isf"


def plot(result, swings, corner_name, path):
    """Gamma at both pins and L(f) at XOUT, in one figure."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(15, 4.2))
    for axis, node in zip(axes, isf.NODES):
        response = result.isf.responses[node]
        gamma = np.real(response.persistent(0.0, result.isf.tau_a)) * swings[node]
        axis.plot(np.degrees(response.theta), gamma, "o-")
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.set_xlabel("phase of XOUT's fundamental (deg), 0 at its peak")
        axis.set_ylabel("Gamma, persistent step at low offset")
        axis.set_title(f"ISF at {node.upper()}, {corner_name} (q_max {swings[node] * 1e12:.3g} pC)")
    right = axes[2]
    right.semilogx(result.spectra.offsets, [phasenoise.dbc(value) for value in result.values], "o-")
    right.set_xlabel("offset (Hz)")
    right.set_ylabel("L(f) at XOUT (dBc/Hz)")
    right.set_title("phase noise at XOUT")
    right.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return path
