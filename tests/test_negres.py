import math

import pytest

from milcos.design import Crystal, load_crystal
from milcos.model.negres import Pierce, gm_crit, negative_resistance, port_impedance

IDEAL_C = 16e-12


def ideal(gm):
    return Pierce(c1=IDEAL_C, c2=IDEAL_C, gm=gm)


def test_gm_crit_matches_hand_value():
    assert gm_crit(load_crystal(), IDEAL_C, IDEAL_C) == pytest.approx(0.597e-3, rel=2e-3)


@pytest.mark.parametrize("ratio, expected", [(1, 50), (2, 100), (5, 244), (10, 453), (20, 704)])
def test_ideal_pierce_matches_hand_values(ratio, expected):
    crystal = load_crystal()
    critical = gm_crit(crystal, IDEAL_C, IDEAL_C)
    assert negative_resistance(crystal, ideal(ratio * critical)) == pytest.approx(expected, rel=0.01)


def test_largest_negative_resistance():
    crystal = load_crystal()
    values = [(negative_resistance(crystal, ideal(gm * 1e-4)), gm * 1e-4) for gm in range(100, 400)]
    best, at = max(values)
    assert best == pytest.approx(772, rel=0.01)
    assert at == pytest.approx(18.4e-3, rel=0.02)


def test_matches_closed_form_with_output_conductance():
    # Z = 1/(jwC1) + (1 + gm/(jwC1)) / (jwC2 + go); unequal caps and go at XOUT catch a swap
    omega = 2 * math.pi * 25e6
    c1, c2, gm, go = 10e-12, 22e-12, 3e-3, 200e-6
    expected = 1 / (1j * omega * c1) + (1 + gm / (1j * omega * c1)) / (1j * omega * c2 + go)
    model = port_impedance(Pierce(c1=c1, c2=c2, gm=gm, go=go), 0.0, omega)
    assert model == pytest.approx(expected, rel=1e-9)
    swapped = port_impedance(Pierce(c1=c2, c2=c1, gm=gm, go=go), 0.0, omega)
    assert abs(swapped.real - expected.real) > 0.1 * abs(expected.real)


def test_losses_lower_the_margin():
    crystal = load_crystal()
    gm = 5 * gm_crit(crystal, IDEAL_C, IDEAL_C)
    lossless = negative_resistance(crystal, ideal(gm))
    lossy = negative_resistance(crystal, Pierce(c1=IDEAL_C, c2=IDEAL_C, gm=gm, go=100e-6, rf=200e3))
    assert lossy < lossless


def test_no_gain_means_positive_resistance():
    crystal = Crystal(frequency=25e6, rm=50, c0=3e-12, cm=5e-15, cl=8e-12, c_pin=1e-12)
    assert negative_resistance(crystal, Pierce(c1=IDEAL_C, c2=IDEAL_C, gm=0, rf=200e3)) < 0
    assert math.isfinite(negative_resistance(crystal, ideal(1e-9)))
