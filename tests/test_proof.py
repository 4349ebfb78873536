from pathlib import Path

import pytest

from milcos.corners import corner
from milcos.design import load_crystal, load_design
from milcos.proof import CORNERS, RATIOS, nr_deck, prove, report, with_param
from milcos.spice import SpiceError

CASES = Path(__file__).parent / "cases"

# points outside the tolerance, kept as listed misses: key -> what was seen
KNOWN_MISSES = {}


def test_with_param_refuses_unknown_name():
    with pytest.raises(SpiceError, match="no parameter iref_typo"):
        with_param(".param iref=20u\n", "iref_typo", 1e-6)


def test_nr_deck_takes_the_crystal_and_corner():
    crystal = load_crystal(CASES / "crystal_second.toml")
    deck = nr_deck(corner("slow_low_cold"), crystal, 3e-6)
    assert "crystal_frequency=16000000" in deck and "Ireference ibias VSS 3e-06" in deck
    assert "parameters_fet_ss.spice" in deck and "parameters_cap_high.spice" in deck
    assert ".param vdd=1.62" in deck and ".temp -20" in deck
    assert "print gm_op" in deck and ".nodeset" not in deck


def test_tool_agrees_with_ngspice(tmp_path):
    crystals = {"design": load_crystal(), "second": load_crystal(CASES / "crystal_second.toml")}
    points = prove(load_design(), crystals, run_dir=tmp_path)
    print(report(points))
    assert len(points) == len(crystals) * len(CORNERS) * len(RATIOS)

    missed = {point.key: point.misses for point in points if point.misses}
    unlisted = {key: reasons for key, reasons in missed.items() if key not in KNOWN_MISSES}
    assert not unlisted, f"points outside the tolerance and not listed: {unlisted}"
    recovered = set(KNOWN_MISSES) - set(missed)
    assert not recovered, f"listed misses that now agree, take them off the list: {recovered}"
