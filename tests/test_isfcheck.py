"""The code of the transient noise and DC current checks: phase extraction, bands, gates and decks."""

import math

import numpy as np
import pytest

from milcos.noise import isf, isfcheck

F0 = 25e6
STEP = 0.2e-9


def carrier(times, phase=0.0):
    return 0.6 + 0.5 * np.cos(2 * math.pi * F0 * times + phase)


def run_of(times, values):
    return isf.Run(times, np.zeros_like(times), {"xout": values, "xin": values}, np.zeros_like(times))


@pytest.mark.parametrize("offset, index", [(1e6, 1e-3), (250e3, 3e-4)])
def test_phase_extraction_recovers_a_known_modulation(offset, index):
    """A tone of phase modulation beta sin(2 pi fm t): L integrated over its peak is beta^2 / 4."""
    times = np.arange(0, 80e-6, STEP)
    modulated = carrier(times, index * np.sin(2 * math.pi * offset * times))
    phase = isfcheck.phase_track(run_of(times, modulated), run_of(times, carrier(times)), "xout", F0, 0.0)
    offsets, values = isfcheck.phase_spectrum(phase, F0)
    resolution = offsets[1] - offsets[0]
    peak = int(np.argmax(values))
    assert offsets[peak] == pytest.approx(offset, abs=resolution)
    power = np.sum(values[peak - 3:peak + 4]) * resolution
    assert 10 * math.log10(power / (index ** 2 / 4)) == pytest.approx(0.0, abs=0.5)


def test_phase_extraction_sees_the_sign_of_a_phase_step():
    times = np.arange(0, 8e-6, STEP)
    late = carrier(times, -1e-3 * (times > 4e-6))
    phase = isfcheck.phase_track(run_of(times, late), run_of(times, carrier(times)), "xout", F0, 0.0)
    assert phase[-1] == pytest.approx(-1e-3, rel=1e-3)
    assert abs(phase[0]) < 1e-9


def test_a_record_too_short_for_the_offset_fails():
    offsets = np.linspace(0, 12.5e6, 1001)
    values = np.ones_like(offsets)
    with pytest.raises(isfcheck.CheckError, match="too short"):
        isfcheck.band(offsets, values, 29e3, 2e6, record=100e-6)
    assert isfcheck.band(offsets, values, 31e3, 2e6, record=100e-6)[0] == 1.0
    with pytest.raises(isfcheck.CheckError, match="bins"):
        isfcheck.band(offsets, values, 1e6, 1.05e6, record=100e-6)
    with pytest.raises(isfcheck.CheckError):
        isfcheck.band(offsets, values, 2e6, 1e6, record=100e-6)


@pytest.mark.parametrize("bad", ["nan", "short"])
def test_garbled_phase_records_fail(bad):
    phase = np.zeros(1000)
    if bad == "nan":
        phase[10] = np.nan
    else:
        phase = phase[:10]
    with pytest.raises(isfcheck.CheckError):
        isfcheck.phase_spectrum(phase, F0)


def test_missing_runs_fail(tmp_path):
    from milcos.design import load_crystal

    with pytest.raises(isfcheck.CheckError):
        isfcheck.read_runs(tmp_path, ["noisy_1"], load_crystal())


def test_noise_samples_carry_the_density():
    times, values = isfcheck.noise_samples(1e-19, STEP, 2e-3, seed=4)
    assert np.var(values) * 2 * STEP == pytest.approx(1e-19, rel=0.01)
    assert np.all(np.diff(times) > 0)
    with pytest.raises(isfcheck.CheckError):
        isfcheck.noise_samples(-1e-19, STEP, 1e-6, seed=1)


def shift(measured, predicted, resolution=1.0):
    return isfcheck.DcShift("xout", 1e-6, measured, predicted, resolution)


def test_dc_judge_just_inside_and_just_outside_in_both_directions():
    assert isfcheck.judge_dc(shift(11.9, 10.0)) == pytest.approx(1.19)
    assert isfcheck.judge_dc(shift(8.1, 10.0)) == pytest.approx(0.81)
    with pytest.raises(isfcheck.CheckError, match="outside"):
        isfcheck.judge_dc(shift(12.1, 10.0))
    with pytest.raises(isfcheck.CheckError, match="outside"):
        isfcheck.judge_dc(shift(7.9, 10.0))
    with pytest.raises(isfcheck.CheckError, match="outside"):
        isfcheck.judge_dc(shift(-12.1, -10.0))


def test_dc_judge_refuses_the_wrong_sign_an_unresolved_shift_and_nan():
    with pytest.raises(isfcheck.CheckError, match="opposite sign"):
        isfcheck.judge_dc(shift(-10.0, 10.0))
    with pytest.raises(isfcheck.CheckError, match="not resolved"):
        isfcheck.judge_dc(shift(0.99, 1.0, resolution=1.0))
    assert isfcheck.judge_dc(shift(1.01, 1.0, resolution=1.0)) == pytest.approx(1.01)
    with pytest.raises(isfcheck.CheckError):
        isfcheck.judge_dc(shift(float("nan"), 1.0))


def test_a_bench_field_left_unfilled_fails(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("* title\nV1 a 0 {vdd}\nR1 a 0 {{value}}\nC1 a 0 {cap}\n")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    with pytest.raises(isfcheck.CheckError, match="cap"):
        isfcheck.fill(template, {"vdd": "1.8"}, header, netlist)
    with pytest.raises(isfcheck.CheckError, match="no field"):
        isfcheck.fill(template, {"vdd": "1.8", "cap": "1p", "other": "2"}, header, netlist)
    deck = isfcheck.fill(template, {"vdd": "1.8", "cap": "1p"}, header, netlist)
    assert "R1 a 0 {value}" in deck and "C1 a 0 1p" in deck


def test_binary_raw_reader(tmp_path):
    """A raw file as ngspice writes it reads back; a short body, a missing vector and a file that is not
    binary fail."""
    names = ("v(a)", "i(v1)")
    header = ("Title: * t\nDate: today\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\n"
              "No. Points: 4\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\ti(v1)\tcurrent\nBinary:\n")
    values = np.arange(12, dtype="<f8")
    path = tmp_path / "run.raw"
    path.write_bytes(header.encode() + values.tobytes())
    time, first, second = isfcheck.read_binary(path, names)
    assert list(time) == [0, 3, 6, 9] and list(second) == [2, 5, 8, 11]
    path.write_bytes(header.encode() + values[:-1].tobytes())
    with pytest.raises(isfcheck.CheckError, match="bytes"):
        isfcheck.read_binary(path, names)
    path.write_bytes(header.encode() + values.tobytes())
    with pytest.raises(isfcheck.CheckError, match="holds no"):
        isfcheck.read_binary(path, ("v(b)",))
    path.write_text(header.replace("Binary:", "Values:"))
    with pytest.raises(isfcheck.CheckError, match="not a binary"):
        isfcheck.read_binary(path, names)
    with pytest.raises(isfcheck.CheckError):
        isfcheck.read_binary(tmp_path / "none.raw", names)


@pytest.mark.parametrize("drift", [[0.0, 3e-6, -5e-6, 1e-6], [0.0, -5e-6, 3e-6, 1e-6]])
def test_resolution_takes_the_greatest_drift_of_the_zero_runs(drift):
    expected = isfcheck.RESOLUTION_FACTOR * 5e-6 / isfcheck.DC_WINDOW
    assert isfcheck.shift_resolution(drift, F0) == pytest.approx(expected)


def test_resolution_has_a_floor_and_refuses_garbled_drift():
    floor = isfcheck.RESOLUTION_FLOOR * 2 * math.pi * F0 / isfcheck.DC_WINDOW
    assert isfcheck.shift_resolution([0.0, 0.0, 0.0], F0) == pytest.approx(floor)
    with pytest.raises(isfcheck.CheckError):
        isfcheck.shift_resolution([0.0, float("nan")], F0)
    with pytest.raises(isfcheck.CheckError):
        isfcheck.shift_resolution([0.0], F0)


def test_isf_check_command_refuses_bad_inputs(tmp_path):
    from conftest import exit_code

    assert exit_code(["isf-check", "--extracted", str(tmp_path)]) == 2
    assert exit_code(["isf-check", "--band", "2e6", "1e6"]) == 2
    assert exit_code(["isf-check", "--report", str(tmp_path / "none" / "report.rst")]) == 2
    assert exit_code(["isf-check", "--isf", str(tmp_path / "none.npz"), "--band", "0", "1e6"]) == 2
    assert exit_code(["isf-check", "--seeds", "0"]) == 2
