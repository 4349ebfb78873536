"""The ISF prediction against transient noise and against the frequency shift of DC currents, on the
extracted block at the typical corner."""

import os
from pathlib import Path

import pytest

from milcos.design import ROOT, load_crystal
from milcos.sim.corners import corner
from milcos.sim.spice import model_lines
from milcos.noise import isfcheck
from milcos.bench.osc import ISF_SESSIONS

NETLIST = ROOT / "build" / "extracted_merged" / "pierce_xo.spice"
LOW_Q = ROOT / "tests" / "cases" / "crystal_lowq.toml"
JOBS = os.cpu_count() or 1


def check(folder, crystal, band, record, currents):
    if not NETLIST.is_file():
        pytest.fail(f"no extracted block at {NETLIST}; the build comes first")
    where = corner("typical")
    header = Path(folder) / "header.spice"
    header.write_text("\n".join(model_lines(where.process, where.temp)) + "\n")
    # the ISF in the osc bench's two sessions: one session of all 32 pulses fitted a slowest mode too long
    # for its record on the filtered block (the ISF notes); the noise runs go side by side
    measured, preset, isf_cpu, isf_points = isfcheck.steady_isf(header, NETLIST, crystal, where.vdd, where.name,
                                                                folder, ISF_SESSIONS)
    comparison, shifts, cpu, points = isfcheck.run_check(header, NETLIST, crystal, where.vdd, folder, preset,
                                                         measured, band, record, [1], 1e-19, currents=currents,
                                                         jobs=JOBS)
    print("\n".join(isfcheck.report(comparison, shifts, isf_cpu, isf_points, cpu, points, 1e-19, [1])))
    return comparison, {shift.node: shift for shift in shifts}


@pytest.fixture(scope="module")
def design(tmp_path_factory):
    return check(tmp_path_factory.mktemp("isf_design"), load_crystal(), (0.5e6, 5e6), 40e-6,
                 isfcheck.DEFAULT_CURRENTS)


@pytest.fixture(scope="module")
def low_q(tmp_path_factory):
    return check(tmp_path_factory.mktemp("isf_low_q"), load_crystal(LOW_Q), (40e3, 300e3), 300e-6, None)


def test_transient_noise_at_1_mhz_on_the_design_crystal(design):
    comparison, _ = design
    assert abs(isfcheck.judge_noise(comparison)) <= isfcheck.NOISE_TOLERANCE_DB


@pytest.mark.parametrize("node", ["xout", "xin"])
def test_dc_current_shifts_the_frequency_as_the_isf_mean_predicts(design, node):
    _, shifts = design
    ratio = isfcheck.judge_dc(shifts[node])
    assert abs(ratio - 1) <= isfcheck.DC_TOLERANCE


def test_transient_noise_inside_the_1_over_f2_region_of_a_low_q_crystal(low_q):
    comparison, _ = low_q
    assert abs(isfcheck.judge_noise(comparison)) <= isfcheck.NOISE_TOLERANCE_DB
