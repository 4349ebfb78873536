"""Phase noise at XOUT from the ISF and the noise sources, after Hajimiri and Lee (see the ISF notes)."""

import math

import numpy as np

from milcos.noise.isf import GRID, NODES, grid

OFFSETS_PER_DECADE = 4
LOWEST, HIGHEST = 100.0, 10e6
FIGURES = {"pn_xout_1k": 1e3, "pn_xout_1m": 1e6}


class PhaseNoiseError(ValueError):
    pass


def offsets():
    decades = round(math.log10(HIGHEST / LOWEST))
    return np.logspace(math.log10(LOWEST), math.log10(HIGHEST), decades * OFFSETS_PER_DECADE + 1)


def on_grid(theta, values, points=GRID):
    """Periodic linear interpolation of values at the phases theta (any order) onto the grid."""
    theta = np.mod(np.asarray(theta, dtype=float), 2 * math.pi)
    values = np.asarray(values)
    if theta.ndim != 1 or theta.shape != values.shape or len(theta) < 4:
        raise PhaseNoiseError("Gamma needs at least 4 phases, each with a value")
    order = np.argsort(theta)
    theta, values = theta[order], values[order]
    if np.any(np.diff(theta) <= 0):
        raise PhaseNoiseError("two pulses landed on the same phase")
    if np.max(np.diff(np.concatenate([theta, [theta[0] + 2 * math.pi]]))) > 2 * math.pi / 8:
        raise PhaseNoiseError("the pulses leave a gap wider than an eighth of the cycle")
    wrapped = np.concatenate([theta - 2 * math.pi, theta, theta + 2 * math.pi])
    extended = np.concatenate([values, values, values])
    target = grid(points)
    if np.iscomplexobj(extended):
        return np.interp(target, wrapped, extended.real) + 1j * np.interp(target, wrapped, extended.imag)
    return np.interp(target, wrapped, extended)


def transfer(isf, node, omega):
    """H_n on the grid: the persistent step over jw plus the short-term part, per coulomb."""
    response = isf.responses[node]
    persistent = on_grid(response.theta, response.persistent(omega, isf.tau_a))
    short = on_grid(response.theta, response.short_term(omega, isf.tau_a))
    return persistent / (1j * omega) + short


def contributions(isf, spectra, modulation):
    """L at each offset of spectra, per (device, class)."""
    frequencies = spectra.offsets
    found = {}
    for key, base in spectra.baseband.items():
        if key not in spectra.carrier:
            raise PhaseNoiseError(f"{key[0]} has no {key[1]} noise at the carrier")
        if key not in modulation:
            raise PhaseNoiseError(f"{key[0]} has no modulation for its {key[1]} noise")
        found[key] = np.zeros(len(frequencies))
    for index, frequency in enumerate(frequencies):
        omega = 2 * math.pi * frequency
        transfers = [transfer(isf, node, omega) for node in NODES]
        for key, base in spectra.baseband.items():
            alpha = modulation[key]
            weighted = [item * alpha for item in transfers]
            means = [np.mean(item) for item in weighted]
            carrier = spectra.carrier[key][:, :, 0]
            total = 0.0
            for n in range(len(NODES)):
                for m in range(len(NODES)):
                    slow = means[n] * np.conj(means[m])
                    wide = np.mean(weighted[n] * np.conj(weighted[m])) - slow
                    total += (base[n, m, index] * slow + carrier[n, m] * wide).real
            found[key][index] = total / 2
    return found


def total(found):
    values = sum(found.values())
    if np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise PhaseNoiseError("the phase noise is not a positive finite number at every offset")
    return values


def dbc(value):
    return 10 * math.log10(value)


def at(frequencies, values, frequency):
    """A value at one of the offsets computed."""
    matches = np.flatnonzero(np.isclose(frequencies, frequency, rtol=1e-9))
    if len(matches) != 1:
        raise PhaseNoiseError(f"{frequency:g} Hz is not one of the offsets computed")
    return float(values[matches[0]])


def figures(frequencies, values):
    return {name: dbc(at(frequencies, values, frequency)) for name, frequency in FIGURES.items()}


def contributor_table(frequencies, found, labels, groups, frequency):
    """(label, group, dBc/Hz, share) per device at one offset, greatest first."""
    per_device = {}
    for (name, _), values in found.items():
        per_device[name] = per_device.get(name, 0.0) + at(frequencies, values, frequency)
    whole = sum(per_device.values())
    rows = [(labels[name], groups[name], dbc(value) if value > 0 else -math.inf, value / whole)
            for name, value in per_device.items()]
    return sorted(rows, key=lambda row: -row[3])


def group_shares(frequencies, found, groups, frequency):
    shares = {}
    for (name, _), values in found.items():
        shares[groups[name]] = shares.get(groups[name], 0.0) + at(frequencies, values, frequency)
    whole = sum(shares.values())
    return {group: value / whole for group, value in shares.items()}


