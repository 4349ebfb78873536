import math
from pathlib import Path

import numpy as np
import pytest

from milcos.design import Crystal, DesignError, load_design
from milcos.sim.corners import corner
from milcos.sim.spice import SpiceError
from milcos.model import block
from milcos.model.block import output_curve, pin_wiring, reference_current, sweep_levels
from milcos.model.negres import Pierce
from milcos.model.predict import LOAD_WARNING, load_offset, summary, OperatingPoint
from milcos.model.proof import core_gm_vector

CASES = Path(__file__).parent / "cases"


def test_wiring_sums_each_pin_and_the_bridge():
    wiring = pin_wiring(CASES / "wiring_block.spice")
    assert wiring.xin == pytest.approx(0.75e-12)
    assert wiring.xout == pytest.approx(0.73e-12)
    assert wiring.bridge == pytest.approx(12.5e-15)


@pytest.mark.parametrize("case, message", [
    ("wiring_garbled.spice", "unreadable capacitor line"),
    ("wiring_bad_value.spice", "is not a number"),
    ("wiring_none.spice", "no extracted capacitors"),
    ("no_such_block.spice", "cannot read"),
])
def test_unusable_wiring_fails(case, message):
    with pytest.raises(DesignError, match=message):
        pin_wiring(CASES / case)


def test_wiring_of_a_non_utf8_file_fails(tmp_path):
    path = tmp_path / "block.spice"
    path.write_bytes(b"* caf\xe9\nC1 XIN VSS 1p\n")
    with pytest.raises(DesignError, match="cannot read"):
        pin_wiring(path)


def test_core_device_is_found_by_its_pins():
    assert core_gm_vector(CASES / "wiring_block.spice") == "@m.xdut.x3.msky130_fd_pr__nfet_01v8[gm]"
    with pytest.raises(DesignError, match="2 nfets from XIN to XOUT"):
        core_gm_vector(CASES / "core_split.spice")
    with pytest.raises(DesignError, match="0 nfets from XIN to XOUT"):
        core_gm_vector(CASES / "wiring_garbled.spice")


# the sink falls 2 uA a volt of diode VSG and the diode needs 0.5 V + 50 kohm x I: by hand they
# meet at 10 uA and 1.0 V
def sloped_curve():
    levels = np.arange(400, 1601, 25) / 1000
    return levels, 12e-6 - 2e-6 * levels


def test_reference_meets_the_hand_crossing():
    assert reference_current(sloped_curve(), lambda current: 0.5 + 5e4 * current) == pytest.approx(10e-6, rel=1e-6)


def test_diode_outside_the_sweep_fails():
    with pytest.raises(DesignError, match="outside the PTAT sweep"):
        reference_current(sloped_curve(), lambda current: 1.7 + 0 * current)


def canned(lines):
    return lambda deck, folder: "\n".join(["Doing analysis", *lines, ""])


def test_sweep_is_read_point_by_point(monkeypatch, tmp_path):
    where = corner("typical")
    levels = sweep_levels(where)
    assert levels[0] == 0.4 and levels[-1] == pytest.approx(where.vdd - 0.1)
    monkeypatch.setattr(block, "run", canned([f"sink {level:.3f} {10 + level:g}" for level in levels]))
    vsg, current = output_curve(where, tmp_path / "net.spice", tmp_path)
    assert list(vsg) == pytest.approx(levels)
    assert current[0] == pytest.approx(10.4e-6)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1], "printed"),
    (lambda lines: lines[:3] + ["sink 0.475 lots"] + lines[4:], "unreadable line"),
    (lambda lines: lines[:3] + ["sink 0.475 0"] + lines[4:], "no output current"),
    (lambda lines: lines[:3] + ["sink 0.475 -1e-3"] + lines[4:], "no output current"),
])
def test_missing_or_garbled_sweep_fails(monkeypatch, tmp_path, edit, message):
    where = corner("typical")
    lines = [f"sink {level:.3f} 10" for level in sweep_levels(where)]
    monkeypatch.setattr(block, "run", canned(edit(lines)))
    with pytest.raises(SpiceError, match=message):
        output_curve(where, tmp_path / "net.spice", tmp_path)


# with no gain and no losses the port is C1 in series with C2; equal 17.6 pF pins give an 8.8 pF load,
# 10 % over an 8 pF crystal, and by hand fs sqrt(1 + Cm / (C0 + 8.8 pF)) / fs sqrt(1 + Cm / (C0 + 8 pF))
# is 15.41 ppm low
CRYSTAL = Crystal(frequency=25e6, rm=50.0, c0=3e-12, cm=5e-15, cl=8e-12, c_pin=1e-12)


def test_load_and_offset_against_the_hand_figures():
    mismatch, offset = load_offset(CRYSTAL, Pierce(c1=17.6e-12, c2=17.6e-12, gm=0.0))
    hand = (math.sqrt(1 + 5e-15 / 11.8e-12) / math.sqrt(1 + 5e-15 / 11e-12) - 1) * 1e6
    assert hand == pytest.approx(-15.41, abs=0.01)
    assert mismatch == pytest.approx(0.10, abs=1e-9)
    assert offset == pytest.approx(hand, abs=0.05)


def test_load_at_the_crystal_cl_sits_on_its_rated_frequency():
    mismatch, offset = load_offset(CRYSTAL, Pierce(c1=16e-12, c2=16e-12, gm=0.0))
    assert abs(mismatch) < 1e-9 and abs(offset) < 0.05


@pytest.mark.parametrize("pin_pf, warned", [(17.56, False), (17.64, True), (14.44, False), (14.36, True)])
def test_warning_just_past_ten_percent(pin_pf, warned):
    circuit = Pierce(c1=pin_pf * 1e-12, c2=pin_pf * 1e-12, gm=0.0)
    mismatch, _ = load_offset(CRYSTAL, circuit)
    assert (abs(mismatch) > LOAD_WARNING) == warned
    point = OperatingPoint(20e-6, 300e-6, 0.7, 1.1, circuit.gm, circuit)
    assert ("warning" in summary(load_design(), CRYSTAL, corner("typical"), point)) == warned
