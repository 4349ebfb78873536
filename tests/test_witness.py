import math

import pytest

from milcos.design import ROOT
from milcos.sim.envelope import cycles, frequency, read_wrdata, warp_ppm, witness_holds, witness_loss
from milcos.sim.spice import run

DECK = (ROOT / "tests" / "cases" / "witness_lone_arm.sp").read_text()
PLACEHOLDER = "{max_step}"
METHOD = ".options method=trap"

# the arm in the deck
FREQUENCY = 25e6
RM = 50.0
CM = 5e-15
LM = 1 / ((2 * math.pi * FREQUENCY) ** 2 * CM)

STEPS = {"0.2n": 0.2e-9, "0.1n": 0.1e-9}


def ring(folder, step, method="trap"):
    """The witness deck run at a maximum step and integration method, as its cycles of arm current."""
    assert DECK.count(PLACEHOLDER) == 2 and DECK.count(METHOD) == 1
    deck = DECK.replace(PLACEHOLDER, step).replace(METHOD, f".options method={method}")
    run(deck, folder)
    return cycles(*read_wrdata(folder / "witness.txt", ("time", "i(vpreset)")))


@pytest.fixture(scope="module", params=list(STEPS))
def trapezoidal(request, tmp_path_factory):
    step = request.param
    return STEPS[step], ring(tmp_path_factory.mktemp(f"trap_{step}"), step)


def test_frequency_shows_the_trapezoidal_warp(trapezoidal):
    step, found = trapezoidal
    exact = 1 / (2 * math.pi * math.sqrt(LM * CM))
    error_ppm = (frequency(found) / exact - 1) * 1e6
    expected = warp_ppm(exact, step)
    assert error_ppm == pytest.approx(expected, rel=0.15)


def test_trapezoidal_ringing_loses_only_rm(trapezoidal):
    _, found = trapezoidal
    assert len(found) > 400
    assert witness_loss(found, RM, LM) == pytest.approx(1, abs=0.005)


@pytest.mark.parametrize("step", [
    "0.2n",
    pytest.param("0.1n", marks=pytest.mark.xfail(
        strict=True, reason="gear's damping at 0.1 ns is about 0.3 % over the 20 us record, inside the 2 % limit")),
])
def test_gear_damping_fails_the_witness(tmp_path, step):
    ratio = witness_loss(ring(tmp_path, step, method="gear"), RM, LM)
    assert not witness_holds(ratio)
