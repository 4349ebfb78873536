import math

import numpy as np
import pytest

from milcos import cli
from milcos.design import DesignError, DesignPoint, load_crystal, load_design
from milcos.sim.corners import corner
from milcos.model.amplitude import Device, cycle, devices, fundamental, steady_amplitude
from milcos.model.predict import block_point, operating_point
from milcos.model.tables import TableError, cached_table

TYPICAL = corner("typical")


class SquareLaw:
    """Stands in for a gm/ID table: id = k/2 (vgs - vt)^2 above vt, nothing below, no drain dependence."""

    vgs = tuple(np.arange(0, 1801, 25) / 1000)
    vds = tuple(np.arange(50, 2001, 50) / 1000)

    def __init__(self, k, vt):
        self.k, self.vt = k, vt

    def point(self, device, length, vgs, vds, noise=True):
        overdrive = max(vgs - self.vt, 0.0)
        return {"id": self.k / 2 * overdrive**2, "gm": self.k * overdrive, "gds": 0.0}


# Hand analysis of a square-law device whose mean current is held at I0 = k Vov0^2 / 2, so that its
# small-signal gm is gm0 = k Vov0. Let v = VG0 - VT and put the gate at v + A cos(theta).
#
# While the device never cuts off (A < v), the mean is k/2 (v^2 + A^2/2) = I0, so v = sqrt(Vov0^2 - A^2/2).
# The fundamental of k/2 (v + A cos)^2 is k v A, so Gm = k v = gm0 sqrt(1 - A^2 / (2 Vov0^2)). This is the
# small-signal gm at the lowered bias v, and it already falls below gm0 before any cut-off. Cut-off
# begins where A = v, at A = Vov0 sqrt(2/3).
#
# Past cut-off the device conducts for |theta| < acos(-v/A). At v = 0 it conducts half the cycle:
# the mean is (1/2 pi) integral over |theta| < pi/2 of k/2 A^2 cos^2 = k A^2 / 8 = I0, so A = 2 Vov0,
# and Gm = (1/(pi A)) integral of k/2 A^2 cos^3 = 2 k A / (3 pi) = 4 gm0 / (3 pi).
#
# With k = 10 mA/V^2 and Vov0 = 0.2 V (I0 = 0.2 mA, gm0 = 2 mS):
#   A = 0.1 V: v = 0.18708 V, Gm = 1.8708 mS
#   A = 0.4 V: v = 0, Gm = 0.8488 mS
K, VT, OVERDRIVE = 10e-3, 0.4, 0.2
MEAN = K / 2 * OVERDRIVE**2


@pytest.mark.parametrize("amplitude, bias, gm", [(0.1, VT + 0.18708, 1.8708e-3), (0.4, VT, 0.8488e-3)])
def test_square_law_against_the_hand_values(amplitude, bias, gm):
    device = Device(SquareLaw(K, VT), "nfet", 1.0, 1.0)
    found_bias, found_gm = fundamental(device, amplitude, 0.0, lambda drain: (MEAN, 0.0), VT + OVERDRIVE)
    assert found_gm == pytest.approx(gm, rel=0.01)
    assert found_bias == pytest.approx(bias, abs=1e-3)


def test_square_law_gm_falls_through_cut_off():
    device = Device(SquareLaw(K, VT), "nfet", 1.0, 1.0)
    amplitudes = [0.001, 0.05, 0.1, 0.15, 0.163, 0.2, 0.3, 0.4, 0.5]
    gms = [fundamental(device, a, 0.0, lambda drain: (MEAN, 0.0), VT + OVERDRIVE)[1] for a in amplitudes]
    assert gms[0] == pytest.approx(K * OVERDRIVE, rel=1e-4)
    assert all(later < earlier for earlier, later in zip(gms, gms[1:]))


def test_drain_below_the_grid_is_a_resistor():
    table = cached_table(TYPICAL.process, TYPICAL.temp, None)
    device = Device(table, "nfet", 0.5, 160.0)
    floor = device.figures(1.0, table.vds[0])[0]
    assert device.figures(1.0, table.vds[0] / 2)[0] == pytest.approx(floor / 2, rel=1e-12)
    assert device.figures(1.0, 0.0)[0] == 0.0
    assert device.figures(1.0, -table.vds[0] / 4)[0] == pytest.approx(-floor / 4, rel=1e-12)


@pytest.fixture(scope="module")
def design_point():
    design, crystal = load_design(), load_crystal()
    return design, crystal, block_point(design, crystal, TYPICAL)


def test_gm_falls_with_the_swing_from_the_small_signal_gm(design_point):
    design, _, point = design_point
    table = cached_table(TYPICAL.process, TYPICAL.temp, None)
    core, _, source = devices(design, TYPICAL, point, table)
    amplitudes = [0.001, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7]
    gms = [fundamental(core, a, a, source, point.vgs, cycle())[1] for a in amplitudes]
    assert gms[0] == pytest.approx(point.gm, rel=0.02)
    assert all(later < earlier for earlier, later in zip(gms, gms[1:]))


def test_design_point_swing_at_typical(design_point):
    design, crystal, point = design_point
    steady = steady_amplitude(design, crystal, TYPICAL, point)
    assert 0.5 < steady.xin_vpp < 3 and 0.5 < steady.xout_vpp < 3
    assert steady.mirror_saturated
    assert steady.gm_large < point.gm and steady.gate_bias < point.vgs

    # the arm's figures follow from its current
    omega = 2 * math.pi * steady.frequency
    assert steady.cm_voltage == pytest.approx(steady.arm_current / (omega * crystal.cm), rel=1e-12)
    assert steady.drive_uw == pytest.approx(crystal.rm * steady.arm_current**2 / 2 * 1e6, rel=1e-12)


@pytest.mark.parametrize("references", [(15e-6, 25e-6), (25e-6, 15e-6)])
def test_swing_rises_with_the_reference_current(references):
    design, crystal = load_design(), load_crystal()
    swings = {}
    for reference in references:
        point = operating_point(design, crystal, TYPICAL, reference)
        swings[reference] = steady_amplitude(design, crystal, TYPICAL, point).xin_vpp
    assert swings[25e-6] > swings[15e-6]


def test_margin_below_one_has_no_amplitude():
    design, crystal = load_design(), load_crystal()
    weak = DesignPoint({**design.values, "source.source_units": 1})
    point = operating_point(weak, crystal, TYPICAL, 20e-6)
    with pytest.raises(DesignError, match="below 1"):
        steady_amplitude(weak, crystal, TYPICAL, point)


def test_point_from_another_design_is_refused(design_point):
    design, crystal, point = design_point
    other = DesignPoint({**design.values, "core.fingers": 12})
    with pytest.raises(DesignError, match="not the operating point"):
        steady_amplitude(other, crystal, TYPICAL, point)


def test_missing_table_fails(design_point, tmp_path):
    design, crystal, point = design_point
    with pytest.raises(TableError, match="no table"):
        steady_amplitude(design, crystal, TYPICAL, point, tables_dir=tmp_path)


def test_predict_prints_the_amplitude(tmp_path, capsys):
    assert cli.main(["predict", "--reference", "20e-6", "--plot", str(tmp_path / "curve.png")]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("amplitude")]
    assert len(lines) == 1
    assert " Vpp, XOUT " in lines[0] and " mA, Cm " in lines[0] and lines[0].endswith(" uW")
