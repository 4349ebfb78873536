"""The typical corner's ISF standing for every other corner and sample.

One full ISF of the extracted block at the typical corner is saved by ``make isf-shared``. Each run of
the osc bench scales it by its own amplitude at XIN and XOUT, takes its own carrier and envelope time
constant, and combines it with its own waveforms and its own noise sources. ``make isf-shared-check``
holds this form to full ISFs at the extreme corners and in samples.
"""

import hashlib
import math
from dataclasses import replace
from pathlib import Path

import numpy as np

from milcos.design import ROOT
from milcos.noise import isf
from milcos.noise.isf import IsfError

SHARED = ROOT / "build" / "isf" / "shared" / "isf.npz"
EXTRACTED = ROOT / "build" / "extracted_merged" / "pierce_xo.spice"
SHARED_CORNER = "typical"
# the shared form stands where it lies within this of a full ISF at 1 kHz and at 1 MHz
AGREEMENT_DB = 0.5
# parts of a node's response in rad/C or rad s/C, each inversely proportional to the pin's amplitude
PER_AMPLITUDE = ("immediate", "bias", "fast", "relative_bias", "relative_ampm")


def digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise IsfError(f"cannot read {path} to match the shared ISF to it ({error.strerror})") from None


def save_shared(measured, path, preset, corner_name, netlist=EXTRACTED):
    """The ISF with the corner it was measured at and the digest of the extracted block it was measured on."""
    if corner_name != SHARED_CORNER:
        raise IsfError(f"the shared ISF is the {SHARED_CORNER} corner's, not {corner_name}'s")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    return isf.save(measured, path, preset, extra={"corner": corner_name, "netlist_sha256": digest(netlist)})


def load_shared(path=SHARED, netlist=EXTRACTED):
    """The shared ISF, refused unless it was saved as one, at the shared corner, on this extraction."""
    path = Path(path)
    if not path.is_file():
        raise IsfError(f"no shared ISF at {path}; run 'make isf-shared'")
    measured = isf.load(path)
    try:
        with np.load(path, allow_pickle=False) as data:
            corner_name, saved = str(data["corner"]), str(data["netlist_sha256"])
    except (OSError, ValueError, KeyError, EOFError) as error:
        raise IsfError(f"{path} was not saved as a shared ISF ({error})") from None
    if corner_name != SHARED_CORNER:
        raise IsfError(f"{path} holds the ISF of {corner_name}, not of {SHARED_CORNER}")
    if saved != digest(netlist):
        raise IsfError(f"{path} was measured on another extraction than {netlist}; run 'make isf-shared'")
    return measured


def run_state(time, xin, xout, frequency, cycles=isf.FOLD_CYCLES):
    """Each pin's fundamental amplitude over the last whole cycles of a record, and its waveforms there
    on the grid of XOUT's phase."""
    time = np.asarray(time, dtype=float)
    period = 1 / frequency
    if not (math.isfinite(period) and period > 0) or time[-1] - time[0] < cycles * period:
        raise IsfError(f"the record holds fewer than {cycles} cycles to read the run's amplitudes from")
    edges = time[-1] - period * np.arange(cycles, -1, -1)
    start = edges[0]
    nodes = {"xin": np.asarray(xin, dtype=float), "xout": np.asarray(xout, dtype=float)}
    amplitudes = {node: float(np.mean(np.abs(isf.demodulate(time, values, frequency, edges))))
                  for node, values in nodes.items()}
    waveforms = {node: isf.folded(time, values, nodes["xout"], frequency, start) for node, values in nodes.items()}
    return amplitudes, waveforms


def scaled(measured, amplitudes, frequency, tau_a, waveforms):
    """The shared ISF for a run with its own pin amplitudes, carrier, envelope time constant and waveforms.

    A charge moves the phase and the amplitude in proportion to the charge over the pin's swing, so every
    part per coulomb scales with the shared run's amplitude over this run's. The AM to PM part is the
    frequency's shift with ln(amplitude) integrated over the envelope's recovery, so it also scales with
    this run's time constant over the shared run's. The bias modes keep their time constants.
    """
    if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(tau_a) and tau_a > 0):
        raise IsfError(f"a run's carrier {frequency!r} Hz and time constant {tau_a!r} s must be finite and above zero")
    recovery = tau_a / measured.tau_a
    responses = {}
    for node, response in measured.responses.items():
        own = amplitudes.get(node)
        if own is None or not (math.isfinite(own) and own > 0):
            raise IsfError(f"the run's amplitude at {node.upper()} is {own!r}, not a positive number")
        ratio = response.amplitude / own
        fields = {name: getattr(response, name) * ratio for name in PER_AMPLITUDE}
        fields["ampm"] = response.ampm * ratio * recovery
        if response.second is not None:
            fields["second"] = response.second * ratio
            fields["relative_second"] = response.relative_second * ratio
        responses[node] = replace(response, amplitude=own, **fields)
    return replace(measured, frequency=frequency, tau_a=tau_a, responses=responses, waveforms=waveforms)
