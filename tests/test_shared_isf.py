"""The shared ISF: its scaling to a run's own amplitude, carrier and time constant, its file, and the
check that holds it to full ISFs."""

import math
import shutil
from dataclasses import replace

import numpy as np
import pytest

from conftest import exit_code
from milcos.noise import isf, phasenoise, shared, sources
from milcos.noise.isf import IsfError
from milcos.bench import isfshared
from milcos.bench.isfshared import SharedError

TAU_A = 180e-6
COUNT = 32


def response(node, amplitude, second=False):
    theta = 2 * math.pi * (np.arange(COUNT) + 0.3) / COUNT
    ramp = np.linspace(1.0, 2.0, COUNT)
    extra = {"second": 5 * ramp, "relative_second": 6 * ramp, "tau_second": 1e-6} if second else {}
    return isf.NodeResponse(node, theta, 1e7 * -np.sin(theta) + 2e6, 3 * ramp, 4 * ramp, 7 * ramp, 8 * ramp,
                            9 * ramp, 2.7e-6, 0.0, amplitude, **extra)


def measured(second=False):
    return isf.Isf(25e6, TAU_A, -5600.0, {"xin": response("xin", 0.54, second), "xout": response("xout", 0.57)},
                   1e-16, 0.01, kappa=0.27, waveforms={"xin": np.zeros(isf.GRID), "xout": np.zeros(isf.GRID)})


def test_each_part_scales_with_the_shared_amplitude_over_the_run_s():
    typical = measured(second=True)
    waveforms = {"xin": np.ones(isf.GRID), "xout": np.ones(isf.GRID)}
    # XIN at half the shared swing doubles every part per coulomb there; XOUT at the same swing keeps it
    own = shared.scaled(typical, {"xin": 0.27, "xout": 0.57}, 25.0001e6, TAU_A, waveforms)
    xin, before = own.responses["xin"], typical.responses["xin"]
    for name in ("immediate", "bias", "ampm", "fast", "relative_bias", "relative_ampm", "second", "relative_second"):
        assert getattr(xin, name) == pytest.approx(2 * getattr(before, name)), name
        assert getattr(own.responses["xout"], name, None) is None or np.allclose(
            getattr(own.responses["xout"], name), getattr(typical.responses["xout"], name)), name
    assert np.array_equal(xin.theta, before.theta) and xin.taus == before.taus and xin.amplitude == 0.27
    assert own.frequency == 25.0001e6 and own.waveforms is waveforms and own.ampm_k == typical.ampm_k


def test_the_am_to_pm_part_also_scales_with_the_envelope_s_time_constant():
    typical = measured()
    own = shared.scaled(typical, {"xin": 0.54, "xout": 0.57}, 25e6, 1.5 * TAU_A, typical.waveforms)
    assert own.tau_a == 1.5 * TAU_A
    assert own.responses["xin"].ampm == pytest.approx(1.5 * typical.responses["xin"].ampm)
    assert own.responses["xin"].immediate == pytest.approx(typical.responses["xin"].immediate)


def test_half_the_swing_reads_6_dB_more_white_phase_noise():
    """A white source at XOUT: L grows with Gamma squared, so half the swing at both pins reads +6.02 dB."""
    typical = measured()
    density = 1e-22
    frequencies = [1e3, 1e6]
    white = np.array([[np.zeros(2), np.zeros(2)], [np.zeros(2), np.full(2, density)]])
    carrier = np.array([[np.zeros(1), np.zeros(1)], [np.zeros(1), np.full(1, density)]])
    spectra = sources.Spectra(np.array(frequencies), {("x1", "thermal"): white}, {("x1", "thermal"): carrier}, {})
    flat = {("x1", "thermal"): np.ones(isf.GRID)}
    before = phasenoise.total(phasenoise.contributions(typical, spectra, flat))
    own = shared.scaled(typical, {"xin": 0.27, "xout": 0.285}, 25e6, TAU_A, typical.waveforms)
    after = phasenoise.total(phasenoise.contributions(own, spectra, flat))
    assert 10 * np.log10(after / before) == pytest.approx(20 * math.log10(2), abs=1e-6)


@pytest.mark.parametrize("amplitudes, reason", [({"xin": 0.0, "xout": 0.5}, "XIN"), ({"xin": 0.5}, "XOUT"),
                                                ({"xin": 0.5, "xout": math.nan}, "XOUT"),
                                                ({"xin": -0.5, "xout": 0.5}, "XIN")])
def test_an_amplitude_that_is_no_swing_fails(amplitudes, reason):
    with pytest.raises(IsfError, match=reason):
        shared.scaled(measured(), amplitudes, 25e6, TAU_A, None)


@pytest.mark.parametrize("frequency, tau", [(0.0, TAU_A), (25e6, 0.0), (math.inf, TAU_A), (25e6, math.nan)])
def test_a_carrier_or_time_constant_that_is_no_number_fails(frequency, tau):
    with pytest.raises(IsfError, match="finite and above zero"):
        shared.scaled(measured(), {"xin": 0.5, "xout": 0.5}, frequency, tau, None)


def test_run_state_reads_each_pin_s_amplitude_and_waveform():
    frequency = 25e6
    time = np.arange(0, 3e-6, 0.2e-9)
    xout = 0.9 - 0.57 * np.cos(2 * math.pi * frequency * time)
    xin = 0.53 + 0.54 * np.cos(2 * math.pi * frequency * time)
    amplitudes, waveforms = shared.run_state(time, xin, xout, frequency)
    assert amplitudes["xin"] == pytest.approx(0.54, rel=2e-3) and amplitudes["xout"] == pytest.approx(0.57, rel=2e-3)
    # XIN and XOUT in opposite phase: where XOUT peaks on the grid, XIN is at its least
    assert waveforms["xout"].argmax() == waveforms["xin"].argmin()


def test_run_state_of_a_record_under_the_cycles_it_needs_fails():
    time = np.arange(0, 0.5e-6, 0.2e-9)
    wave = np.cos(2 * math.pi * 25e6 * time)
    with pytest.raises(IsfError, match="fewer than"):
        shared.run_state(time, wave, wave, 25e6)


# the file

@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "pierce_xo.spice"
    path.write_text("* extracted block\n")
    return path


def test_a_shared_isf_reads_back_on_its_own_extraction(tmp_path, netlist):
    path = shared.save_shared(measured(second=True), tmp_path / "shared" / "isf.npz", 2373.35, "typical", netlist)
    back = shared.load_shared(path, netlist)
    assert back.responses["xin"].immediate == pytest.approx(measured().responses["xin"].immediate)
    assert back.responses["xin"].tau_second == 1e-6


def test_a_shared_isf_of_another_extraction_is_refused(tmp_path, netlist):
    path = shared.save_shared(measured(), tmp_path / "isf.npz", 2373.35, "typical", netlist)
    netlist.write_text("* extracted block, changed by one character\n")
    with pytest.raises(IsfError, match="another extraction"):
        shared.load_shared(path, netlist)


def test_only_the_typical_corner_is_saved_as_shared(tmp_path, netlist):
    with pytest.raises(IsfError, match="typical"):
        shared.save_shared(measured(), tmp_path / "isf.npz", 2373.35, "slow_low_cold", netlist)


def test_a_plain_isf_file_is_not_taken_as_shared(tmp_path, netlist):
    path = isf.save(measured(), tmp_path / "isf.npz", 2373.35)
    with pytest.raises(IsfError, match="not saved as a shared ISF"):
        shared.load_shared(path, netlist)


def test_a_shared_file_of_another_corner_is_refused(tmp_path, netlist):
    path = isf.save(measured(), tmp_path / "isf.npz", 2373.35,
                    extra={"corner": "fast_high_hot", "netlist_sha256": shared.digest(netlist)})
    with pytest.raises(IsfError, match="fast_high_hot"):
        shared.load_shared(path, netlist)


@pytest.mark.parametrize("content", [None, b"not a numpy file"])
def test_a_missing_or_garbled_shared_file_fails(tmp_path, netlist, content):
    path = tmp_path / "isf.npz"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(IsfError):
        shared.load_shared(path, netlist)


def test_a_missing_extraction_fails(tmp_path, netlist):
    path = shared.save_shared(measured(), tmp_path / "isf.npz", 2373.35, "typical", netlist)
    with pytest.raises(IsfError, match="cannot read"):
        shared.load_shared(path, tmp_path / "none.spice")


# the check against full ISFs

def row(run, shared_1k, full_1k, shared_1m=-165.0, full_1m=-165.0):
    return isfshared.Row(run, {"1k": shared_1k, "1m": shared_1m}, {"1k": full_1k, "1m": full_1m}, 1400.0, 1500.0)


@pytest.mark.parametrize("shared_1k, missed", [(-138.51, True), (-138.49, False), (-137.49, True), (-137.51, False)])
def test_a_figure_just_past_half_a_db_either_way_is_a_miss(shared_1k, missed):
    # the full ISF reads -138.0, so -138.51 and -137.49 lie 0.51 dB off and -138.49 and -137.51 0.49 dB
    found = isfshared.misses([row("slow_low_cold", shared_1k, -138.0)])
    assert [item[:2] for item in found] == ([("slow_low_cold", "1k")] if missed else [])


def test_misses_are_found_at_either_offset_and_in_any_row():
    rows = [row("slow_low_cold", -138.0, -138.0, -164.0, -165.0), row("fast_high_hot", -135.0, -133.7)]
    assert isfshared.misses(rows) == [("slow_low_cold", "1m", pytest.approx(1.0)),
                                      ("fast_high_hot", "1k", pytest.approx(-1.3))]
    assert isfshared.misses(list(reversed(rows))) == [("fast_high_hot", "1k", pytest.approx(-1.3)),
                                                      ("slow_low_cold", "1m", pytest.approx(1.0))]


def test_a_figure_that_is_no_number_is_a_miss():
    assert isfshared.misses([row("typical", math.nan, -138.0)]) == [("typical", "1k", pytest.approx(math.nan,
                                                                                                   nan_ok=True))]


LOG = """pn_xout_1k = -138.37
pn_xout_1m = -165.39
full_pn_xout_1k = -139.07
full_pn_xout_1m = -164.08
isf_cpu_s = 1403.2
cpu_s = 1530.0
"""


def test_a_run_s_log_is_read_into_a_row(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG)
    read = isfshared.read_row("slow_low_cold", log)
    assert read.shared == {"1k": -138.37, "1m": -165.39} and read.full == {"1k": -139.07, "1m": -164.08}
    assert read.difference("1k") == pytest.approx(0.70)


@pytest.mark.parametrize("text", [LOG.replace("full_pn_xout_1m = -164.08\n", ""),
                                  LOG.replace("-139.07", "-139.07dB"),
                                  LOG + "pn_xout_1k = -138.40\n"])
def test_a_log_without_each_figure_once_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(SharedError, match="slow_low_cold"):
        isfshared.read_row("slow_low_cold", log)


def test_the_configuration_copy_asks_the_osc_bench_for_its_own_isf(tmp_path):
    copy = isfshared.full_config(isfshared.CONFIG, tmp_path)
    text = copy.read_text()
    assert 'command = ".venv/bin/python -m milcos.bench.osc --full-isf"' in text
    assert text.count("--full-isf") == 1 and text.startswith(f"patience = {isfshared.PATIENCE}\n")
    import tomllib
    assert tomllib.loads(text)["patience"] == isfshared.PATIENCE


@pytest.mark.parametrize("times", [0, 2])
def test_a_configuration_without_one_osc_command_fails(tmp_path, monkeypatch, times):
    root = isfshared.ROOT
    config = root / "build" / "isf_shared_test" / "config.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    line = 'command = ".venv/bin/python -m milcos.bench.osc"\n'
    config.write_text("".join(f"[[bench]]\nname = \"osc{number}\"\n{line}" for number in range(times)))
    try:
        with pytest.raises(SharedError, match=f"{times} times"):
            isfshared.full_config(config, tmp_path)
    finally:
        shutil.rmtree(config.parent)


def test_the_check_needs_signoff(tmp_path, monkeypatch):
    monkeypatch.setattr(isfshared.shutil, "which", lambda name: None)
    with pytest.raises(SharedError, match="signoff is not on PATH"):
        isfshared.simulate(tmp_path / "config.toml", "typical", 0, 1, tmp_path / "out")


def test_the_report_names_each_miss():
    rows = [row("slow_low_cold", -138.37, -139.07, -165.39, -164.08), row("typical", -137.6, -137.6)]
    text, missed = isfshared.report(rows, 1800.0, "make isf-shared-check")
    assert text.startswith(".. Generated by make isf-shared-check; do not edit.")
    assert "Miss: at slow_low_cold the shared form lies +0.70 dB from the full ISF at 1 kHz" in text
    assert "-1.31 dB from the full ISF at 1 MHz" in text and len(missed) == 2


def test_the_check_refuses_a_report_it_could_not_write(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(isfshared, "run_check", lambda **keywords: pytest.fail("a simulation started"))
    assert exit_code(["isf-shared-check", "--report", str(tmp_path / "none" / "isf_shared.rst")]) == 2
    assert "cannot be written" in capsys.readouterr().err


def test_the_check_refuses_an_unknown_corner(capsys, monkeypatch):
    monkeypatch.setattr(isfshared, "run_check", lambda **keywords: pytest.fail("a simulation started"))
    assert exit_code(["isf-shared-check", "--corner", "nokit_corner"]) == 2
    assert capsys.readouterr().err.startswith("milcos: ")


def test_a_run_whose_bench_failed_is_a_miss_with_its_reason(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("passes = 3\nosc: phase noise: the record runs 14 us past the last pulse, shorter than 3 time "
                   "constants of the slowest mode (4.74 us): too short to read the step\n")
    failed = isfshared.read_row("slow_low_cold", log)
    assert "too short to read the step" in failed.failure
    rows = [failed, row("slow_high_cold", -138.36, -139.26)]
    text, missed = isfshared.report(rows, 100.0, "make isf-shared-check")
    assert "Miss: at slow_low_cold the run gave no figures to compare." in text
    assert "the run failed: phase noise: the record runs 14 us" in text
    assert {item[0] for item in missed} == {"slow_low_cold", "slow_high_cold"}
    assert text.count("Miss: at slow_low_cold") == 1
