import os
from pathlib import Path

import pytest

from milcos import cli
from milcos.design import load_crystal, load_design
from milcos.sim.corners import corner
from milcos.sim.spice import SpiceError
from milcos.model import proof
from milcos.model.proof import CORNERS, RATIOS, ProofPoint, nr_deck, prove, prove_block, report, with_param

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


# block points outside the tolerance, kept as listed misses: key -> what was seen
KNOWN_BLOCK_MISSES = {}


def test_prediction_agrees_with_the_extracted_block(tmp_path):
    crystals = {"design": load_crystal(), "second": load_crystal(CASES / "crystal_second.toml"),
                "40mhz": load_crystal(CASES / "crystal_40mhz.toml")}
    points = prove_block(load_design(), crystals, run_dir=tmp_path)
    print(report(points))
    assert len(points) == len(crystals) * len(CORNERS)
    assert all(point.bench == "block" and point.spice_resistance > 0 for point in points)

    missed = {point.key: point.misses for point in points if point.misses}
    unlisted = {key: reasons for key, reasons in missed.items() if key not in KNOWN_BLOCK_MISSES}
    assert not unlisted, f"block points outside the tolerance and not listed: {unlisted}"
    recovered = set(KNOWN_BLOCK_MISSES) - set(missed)
    assert not recovered, f"listed misses that now agree, take them off the list: {recovered}"


def point(crystal, resistance_error):
    return ProofPoint(crystal, "typical", 5.0, 20e-6, 1e-3, 1e-3, 100.0 * (1 + resistance_error), 100.0, 5.0,
                      8e-12, 8e-12, "block")


def test_proof_takes_each_crystal_given_and_fails_on_a_miss(monkeypatch, capsys, tmp_path):
    seen = []

    def fake_prove(design, crystals, workers=None):
        seen.append((sorted(crystals), workers))
        return [point(name, 0.0) for name in crystals]

    def fake_block(design, crystals, chosen=None, workers=None):
        return [point(name, 0.25 if name == "crystal_40mhz" else 0.0) for name in crystals]

    monkeypatch.setattr(proof, "prove", fake_prove)
    monkeypatch.setattr(proof, "prove_block", fake_block)
    monkeypatch.setattr(proof, "RUN_DIR", tmp_path)
    arguments = ["proof", "--jobs", "3", "--crystal", str(CASES / "crystal_second.toml")]
    assert cli.main(arguments) == 0
    assert seen[-1] == (["crystal_second"], 3)

    arguments += ["--crystal", str(CASES / "crystal_40mhz.toml")]
    with pytest.raises(SystemExit) as stop:
        cli.main(arguments)
    assert stop.value.code == 2
    assert "crystal_40mhz:typical:block" in capsys.readouterr().err

    monkeypatch.setattr(os, "cpu_count", lambda: 5)
    assert cli.main(["proof"]) == 0
    assert seen[-1] == (["design", "second"], 5)


def test_proof_of_an_unknown_crystal_file_exits_2(capsys):
    assert cli.main(["proof", "--crystal", str(CASES / "no_such_crystal.toml")]) == 2
    assert "no such file" in capsys.readouterr().err
