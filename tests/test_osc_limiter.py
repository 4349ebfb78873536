import math
import os
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from milcos.design import load_crystal
from milcos.sim import steady
from milcos.sim.corners import corner
from milcos.sim.spice import model_lines
from milcos.bench import osc

CASES = Path(__file__).parent / "cases"
CURRENT = 6e-6
KNEE = 0.2
BRIDGE = 1 / 20e6
HIGH_PASS = 10e-12 * 10e3


def describing_function(amplitude):
    """Fundamental conductance of CURRENT tanh(v / KNEE) under a sinusoid of the amplitude."""
    theta = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    current = CURRENT * np.tanh(amplitude * np.cos(theta) / KNEE)
    return 2 * np.mean(current * np.cos(theta)) / amplitude


def expected(crystal):
    """Port amplitude where -Re(Z) of the limiter behind its high-pass, C0, the pins in series and the bleed
    resistors meets Rm, and the arm current and frequency there."""
    capacitance = crystal.c0 + crystal.c_pin / 2
    omega = 2 * math.pi * crystal.frequency * math.sqrt(1 + crystal.cm / capacitance)
    high_pass = 1j * omega * HIGH_PASS / (1 + 1j * omega * HIGH_PASS)

    def admittance(amplitude):
        return BRIDGE + 1j * omega * capacitance - describing_function(abs(high_pass) * amplitude) * high_pass

    amplitude = brentq(lambda value: -(1 / admittance(value)).real - crystal.rm, 0.05, 5.0)
    return amplitude, amplitude * abs(admittance(amplitude)), omega / (2 * math.pi)


def test_bench_settles_to_the_limiter_amplitude(tmp_path, monkeypatch, capsys):
    crystal = load_crystal()
    amplitude, arm, frequency = expected(crystal)
    preset = limiter_bench(tmp_path, monkeypatch)
    # the limiter stands in for the core alone; it has no devices whose noise the ISF could weigh
    assert osc.main(["--preset", f"{preset:.6g}", "--no-phase-noise"]) == 0
    output = capsys.readouterr().out
    print(output)
    printed = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert float(printed["arm_ma"]) == pytest.approx(arm * 1e3, rel=0.03)
    assert float(printed["xout_vpp"]) == pytest.approx(amplitude, rel=0.03)
    rated = crystal.frequency * math.sqrt(1 + crystal.cm / (crystal.c0 + 8e-12))
    assert float(printed["freq_ppm"]) == pytest.approx((frequency / rated - 1) * 1e6, abs=3)
    assert float(printed["idd_ua"]) == pytest.approx(18.0, rel=1e-3)
    assert float(printed["settle_error_pct"]) < 0.5


def limiter_bench(tmp_path, monkeypatch):
    crystal = load_crystal()
    _, arm, _ = expected(crystal)
    where = corner("typical")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* typical", *model_lines(where.process, where.temp), ".param vdd=1.8", ""]))
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", CASES / "osc_limiter.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_CORNER", "typical")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(steady, "SETTLE", 2e-6)
    return 0.8 * arm / (2 * math.pi * crystal.frequency * crystal.cm)


@pytest.mark.parametrize("seed", [None, "7"])
def test_phase_noise_that_cannot_run_fails_the_bench(tmp_path, monkeypatch, capsys, seed):
    """Every run, at a corner or in a sample, must give the phase noise or fail: without the corner's
    process it exits 2, without a shared ISF it exits 1."""
    preset = limiter_bench(tmp_path, monkeypatch)
    if seed:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    assert osc.main(["--preset", f"{preset:.6g}"]) == 2
    assert "SIGNOFF_PROCESS" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert osc.main(["--preset", f"{preset:.6g}", "--isf", str(tmp_path / "none.npz")]) == 1
    error = capsys.readouterr().err
    assert "phase noise: no shared ISF at" in error and "make isf-shared" in error


def test_phase_noise_left_out_on_request_is_named(tmp_path, monkeypatch, capsys):
    preset = limiter_bench(tmp_path, monkeypatch)
    assert osc.main(["--preset", f"{preset:.6g}", "--no-phase-noise"]) == 0
    output = capsys.readouterr().out
    assert "phase noise: not run, as --no-phase-noise asked" in output
    assert "pn_xout_1k" not in output
