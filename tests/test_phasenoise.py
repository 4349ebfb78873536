"""The combination of ISF and noise sources into L(f), held to Hajimiri and Lee's closed forms."""

import math

import numpy as np
import pytest

from milcos.noise import isf, phasenoise, sources

TAU_A = 180e-6


def response(node, gamma, short=None, count=32):
    theta = 2 * math.pi * (np.arange(count) + 0.3) / count
    zeros = np.zeros(count)
    return isf.NodeResponse(node, theta, gamma(theta), zeros, zeros, short(theta) if short else zeros, zeros,
                            zeros, 2e-6, 0.0, 0.5)


def synthetic(xin, xout, xin_short=None, xout_short=None):
    responses = {"xin": response("xin", xin, xin_short), "xout": response("xout", xout, xout_short)}
    return isf.Isf(25e6, TAU_A, 0.0, responses, 0.0, 0.0)


def spectra(baseband, carrier, frequencies):
    return sources.Spectra(np.asarray(frequencies, dtype=float), baseband, carrier, {})


def matrix(xin, xout, cross, count):
    return np.array([[np.full(count, xin), np.full(count, cross)], [np.full(count, cross), np.full(count, xout)]],
                    dtype=float)


FREQUENCIES = [1e3, 1e4, 1e6]


def test_white_source_at_one_pin_gives_hajimiri_and_lee():
    """Gamma = G0 (-sin) + Gdc per coulomb, white S at XOUT: L = Gamma_rms^2 S / (2 w^2)."""
    g0, gdc, density = 2e7, 5e6, 1e-22
    measured = synthetic(lambda t: np.zeros_like(t), lambda t: -g0 * np.sin(t) + gdc)
    count = len(FREQUENCIES)
    found = phasenoise.contributions(
        measured, spectra({("x1", "thermal"): matrix(0, density, 0, count)},
                          {("x1", "thermal"): matrix(0, density, 0, 1)}, FREQUENCIES),
        {("x1", "thermal"): np.ones(isf.GRID)})
    rms2 = g0 ** 2 / 2 + gdc ** 2
    for index, frequency in enumerate(FREQUENCIES):
        expected = rms2 * density / (2 * (2 * math.pi * frequency) ** 2)
        assert found[("x1", "thermal")][index] == pytest.approx(expected, rel=2e-3)


def test_flicker_reaches_the_close_in_region_only_through_the_mean():
    """A source with density K/f at baseband and none at the carrier: L = Gdc^2 S(f) / (2 w^2)."""
    g0, gdc = 2e7, 5e6
    measured = synthetic(lambda t: np.zeros_like(t), lambda t: -g0 * np.sin(t) + gdc)
    flicker = np.array(FREQUENCIES) ** -1 * 1e-19
    base = np.zeros((2, 2, len(FREQUENCIES)))
    base[1, 1] = flicker
    found = phasenoise.contributions(
        measured, spectra({("x1", "flicker"): base}, {("x1", "flicker"): matrix(0, 0, 0, 1)}, FREQUENCIES),
        {("x1", "flicker"): np.ones(isf.GRID)})
    for index, frequency in enumerate(FREQUENCIES):
        expected = gdc ** 2 * flicker[index] / (2 * (2 * math.pi * frequency) ** 2)
        assert found[("x1", "flicker")][index] == pytest.approx(expected, rel=2e-3)


def test_a_source_across_the_pins_takes_the_difference_of_their_isfs():
    """Equal and opposite currents at XIN and XOUT (a resistor between them): Gamma_in - Gamma_out."""
    density = 1e-22
    measured = synthetic(lambda t: 3e6 * np.ones_like(t), lambda t: 1e6 * np.ones_like(t))
    count = len(FREQUENCIES)
    found = phasenoise.contributions(
        measured, spectra({("rf", "thermal"): matrix(density, density, -density, count)},
                          {("rf", "thermal"): matrix(density, density, -density, 1)}, FREQUENCIES),
        {("rf", "thermal"): np.ones(isf.GRID)})
    omega = 2 * math.pi * 1e3
    assert found[("rf", "thermal")][0] == pytest.approx((3e6 - 1e6) ** 2 * density / (2 * omega ** 2), rel=1e-6)
    # the same source uncorrelated would read (3e6^2 + 1e6^2): a factor of 2.5 apart
    assert found[("rf", "thermal")][0] < 0.5 * (3e6 ** 2 + 1e6 ** 2) * density / (2 * omega ** 2)


def test_short_term_part_gives_an_additive_floor():
    """G = G1 cos, no persistent step, white S: L = mean(G^2) S / 2, the same at every offset."""
    g1, density = 2e3, 1e-20
    measured = synthetic(lambda t: np.zeros_like(t), lambda t: np.zeros_like(t), xout_short=lambda t: g1 * np.cos(t))
    count = len(FREQUENCIES)
    found = phasenoise.contributions(
        measured, spectra({("x1", "thermal"): matrix(0, density, 0, count)},
                          {("x1", "thermal"): matrix(0, density, 0, 1)}, FREQUENCIES),
        {("x1", "thermal"): np.ones(isf.GRID)})
    assert np.allclose(found[("x1", "thermal")], g1 ** 2 / 2 * density / 2, rtol=2e-3)


def test_modulation_weights_the_isf():
    """A source on only while Gamma is positive sees Gamma_rms of the positive half."""
    density = 1e-22
    measured = synthetic(lambda t: np.zeros_like(t), lambda t: np.cos(t) * 1e7)
    alpha = (np.cos(isf.grid()) > 0).astype(float)
    count = len(FREQUENCIES)
    found = phasenoise.contributions(
        measured, spectra({("x1", "thermal"): matrix(0, density, 0, count)},
                          {("x1", "thermal"): matrix(0, density, 0, 1)}, FREQUENCIES),
        {("x1", "thermal"): alpha})
    expected = 1e14 / 4 * density / (2 * (2 * math.pi * 1e3) ** 2)
    assert found[("x1", "thermal")][0] == pytest.approx(expected, rel=0.03)


def test_missing_carrier_or_modulation_fails():
    measured = synthetic(lambda t: np.zeros_like(t), lambda t: np.sin(t))
    base = {("x1", "thermal"): matrix(0, 1e-22, 0, 3)}
    with pytest.raises(phasenoise.PhaseNoiseError):
        phasenoise.contributions(measured, spectra(base, {}, FREQUENCIES), {("x1", "thermal"): np.ones(isf.GRID)})
    with pytest.raises(phasenoise.PhaseNoiseError):
        phasenoise.contributions(measured, spectra(base, {("x1", "thermal"): matrix(0, 1e-22, 0, 1)}, FREQUENCIES), {})


def test_on_grid_refuses_gaps_and_repeats():
    theta = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    assert np.allclose(phasenoise.on_grid(theta, np.sin(theta)), np.sin(isf.grid()), atol=0.01)
    with pytest.raises(phasenoise.PhaseNoiseError, match="gap"):
        phasenoise.on_grid(theta[:20], np.sin(theta[:20]))
    with pytest.raises(phasenoise.PhaseNoiseError, match="same phase"):
        phasenoise.on_grid(np.concatenate([theta, theta[:1]]), np.concatenate([np.sin(theta), [0.0]]))


def test_figures_need_the_offsets_and_a_positive_total():
    frequencies = np.array([1e3, 1e6])
    assert phasenoise.figures(frequencies, np.array([1e-13, 1e-15])) == {"pn_xout_1k": -130.0, "pn_xout_1m": -150.0}
    with pytest.raises(phasenoise.PhaseNoiseError):
        phasenoise.figures(np.array([1e3, 2e6]), np.array([1e-13, 1e-15]))
    with pytest.raises(phasenoise.PhaseNoiseError):
        phasenoise.total({"a": np.array([1e-13, -1e-12])})


@pytest.mark.parametrize("order", [(1e-14, 3e-14), (3e-14, 1e-14)])
def test_contributors_greatest_first_in_both_orders(order):
    frequencies = np.array([1e3])
    found = {("x1", "thermal"): np.array([order[0]]), ("x2", "thermal"): np.array([order[1]]),
             ("x2", "flicker"): np.array([0.0])}
    rows = phasenoise.contributor_table(frequencies, found, {"x1": "one", "x2": "two"}, {"x1": "pin", "x2": "bias"}, 1e3)
    assert rows[0][0] == ("two" if order[1] > order[0] else "one")
    assert rows[0][3] == pytest.approx(0.75)
    assert sum(row[3] for row in rows) == pytest.approx(1.0)
