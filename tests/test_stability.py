import math

import numpy as np
import pytest
from scipy.optimize import brentq

from milcos.design import ROOT
from milcos.bench import stability
from milcos.bench.stability import StabilityError, loop_gain, measure, phase_margin, read_wrdata, split_net

LOOP = (ROOT / "tests" / "cases" / "loop_three_pole.spice").read_text()
R = 100e3


def fixture(gm=100e-6, c1=1e-9, c2=0.5e-12, c3=10e-15, sign=1):
    return f"Xdut 0 three_pole gm1={sign * gm} gm2={gm} gm3={gm} r={R} c1={c1} c2={c2} c3={c3}\n"


def closed_form(gm=100e-6, c1=1e-9, c2=0.5e-12, c3=10e-15):
    gain = (gm * R) ** 3
    poles = [1 / (2 * math.pi * R * c) for c in (c1, c2, c3)]

    def log_magnitude(f):
        return math.log10(gain) - 0.5 * sum(math.log10(1 + (f / p) ** 2) for p in poles)

    crossover = brentq(log_magnitude, 1.0, 1e10)
    return 180 - sum(math.degrees(math.atan(crossover / p)) for p in poles), crossover


# the method on ideal loops

def test_margin_matches_closed_form(tmp_path):
    expected, crossover = closed_form()
    margin, split = measure(LOOP, "three_pole", fixture(), "xdut", tmp_path)
    assert 55 < expected < 75
    assert margin.degrees == pytest.approx(expected, abs=2)
    assert margin.crossover_hz == pytest.approx(crossover, rel=0.05)
    assert split.driver == ["G1"]
    assert abs(margin.low_gain) == pytest.approx(1000, rel=0.01)


def test_thirty_degree_loop_misses_the_limit(tmp_path):
    expected, _ = closed_form(c2=2e-12, c3=0.2e-12)
    margin, _ = measure(LOOP, "three_pole", fixture(c2=2e-12, c3=0.2e-12), "xdut", tmp_path)
    assert 28 < expected < 34
    assert margin.degrees == pytest.approx(expected, abs=2)
    assert margin.degrees < 45


def test_loop_below_unity_fails(tmp_path):
    with pytest.raises(StabilityError, match="not above 1"):
        measure(LOOP, "three_pole", fixture(gm=7e-6), "xdut", tmp_path)


def test_positive_feedback_fails(tmp_path):
    with pytest.raises(StabilityError, match="positive feedback"):
        measure(LOOP, "three_pole", fixture(sign=-1), "xdut", tmp_path)


def test_loop_still_above_unity_at_the_end_fails(tmp_path):
    with pytest.raises(StabilityError, match="never crosses unity"):
        measure(LOOP, "three_pole", fixture(c1=1e-22, c2=1e-22, c3=1e-22), "xdut", tmp_path)


def test_combination_recovers_the_return_ratio():
    # a transconductor g sensing the load side, with finite impedances on both sides
    g = 2e-3
    driver_impedance = 1 / (1 / 50e3 + 1j * 2e-6)
    load_impedance = 1 / (1 / 20e3 + 1j * 5e-6)

    # voltage injection, v_load - v_driver = 1
    v_load = 1 / (1 + driver_impedance / load_impedance + g * driver_impedance)
    v_driver = v_load - 1
    voltage_run = (v_driver, v_load)

    # current injection of 1 into the load side
    v = 1 / (1 / load_impedance + 1 / driver_impedance + g)
    i_driver = v * (1 / driver_impedance + g)

    expected = g * driver_impedance * load_impedance / (driver_impedance + load_impedance)
    assert loop_gain(*voltage_run, i_driver) == pytest.approx(expected, rel=1e-9)
    assert -v_driver / v_load != pytest.approx(expected, rel=0.01)


# crossing rules

def piecewise(frequency, points):
    """Values linear in log frequency between (frequency, value) points."""
    return np.interp(np.log10(frequency), [math.log10(f) for f, _ in points], [value for _, value in points])


def shaped_loop(magnitude_db, phase_deg):
    frequency = np.logspace(0, 8, 401)
    gain = 10 ** (piecewise(frequency, magnitude_db) / 20) * np.exp(1j * np.radians(piecewise(frequency, phase_deg)))
    return frequency, gain


# down through unity at 1 kHz, up at 10 kHz, down again at 100 kHz
RIPPLE = [(1, 40), (1e3, 0), (3e3, -6), (1e4, 0), (3e4, 6), (1e5, 0), (1e8, -60)]


@pytest.mark.parametrize("first, last", [(-140, -110), (-110, -140)])
def test_least_of_several_crossings(first, last):
    frequency, gain = shaped_loop(RIPPLE, [(1, 0), (1e3, first), (1e4, -90), (1e5, last), (1e8, last)])
    margin = phase_margin(frequency, gain)
    assert len(margin.crossings) == 3
    assert margin.degrees == pytest.approx(40, abs=0.01)
    assert margin.crossover_hz == pytest.approx(1e3 if first < last else 1e5, rel=0.01)


def test_phase_past_minus_180_gives_a_negative_margin():
    frequency, gain = shaped_loop([(1, 40), (1e4, 0), (1e8, -80)], [(1, 0), (1e4, -200), (1e8, -300)])
    assert phase_margin(frequency, gain).degrees == pytest.approx(-20, abs=0.01)


def test_gain_above_unity_at_the_end_of_the_sweep_fails():
    frequency, gain = shaped_loop([(1, 40), (1e3, 0), (1e5, -10), (1e8, 10)], [(1, 0), (1e8, -90)])
    with pytest.raises(StabilityError, match="end of the sweep"):
        phase_margin(frequency, gain)


# splitting the net

EXTRACTED = """* extracted
.subckt top VDD VSS EN
X5 pgate load VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 w=2 l=2
X10 VDD pgate e1 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 M=2
X20 VDD EN pgate VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
X38 pgate e1 tail VSS
+ sky130_fd_pr__nfet_01v8 w=4 l=1
X18 VDD pgate sky130_fd_pr__cap_mim_m3_1 l=22 w=22
C86 VDD pgate 52.1f
C151 pgate VSS 13.4f $ **FLOATING
.ends
"""

HIERARCHICAL = """.subckt bias VDD VSS
xout pgate e1 tail VSS sky130_fd_pr__nfet_01v8 w='4' l='1' ad='int((nf+1)/2) * w/nf * 0.29'
xsource e1 pgate VDD VDD sky130_fd_pr__pfet_01v8 w='8' l='1'
xcomp VDD pgate sky130_fd_pr__cap_mim_m3_1 w='22' l='22'
.ends bias
.subckt block VDD VSS
xbias VDD VSS bias
.ends block
"""


def test_split_of_an_extracted_netlist():
    split = split_net(EXTRACTED, "top")
    assert split.driver == ["X5", "X20", "X38"]
    assert split.load == ["X10", "X18", "C86", "C151"]
    assert split.path == []
    lines = split.text.splitlines()
    assert "X5 pgate_driver load VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 w=2 l=2" in lines
    assert "X20 VDD EN pgate_driver VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5" in lines
    assert "X38 pgate_driver e1 tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1" in lines
    assert "X10 VDD pgate e1 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 M=2" in lines
    assert lines.index("vloop_inject pgate pgate_driver dc 0 ac 1") < lines.index(".ends")


def test_split_of_a_hierarchical_netlist():
    split = split_net(HIERARCHICAL, "block")
    assert (split.subckt, split.path, split.driver, split.load) == ("bias", ["xbias"], ["xout"], ["xsource", "xcomp"])
    assert "ad='int((nf+1)/2) * w/nf * 0.29'" in split.text
    assert split.text.index("iloop_inject") < split.text.index(".ends bias")


FOREIGN = """.subckt top VDD VSS
X38 pgate e1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
X18 VDD pgate amplifier
.ends
.subckt amplifier a b
R1 a b 1k
.ends
"""


@pytest.mark.parametrize("text, top, message", [
    (EXTRACTED.replace("pgate", "ngate"), "top", "exactly one subcircuit"),
    (EXTRACTED.replace(".subckt top VDD VSS EN", ".subckt top VDD VSS EN pgate"), "top", "is a port"),
    (FOREIGN, "top", "cannot tell"),
    ("\n".join(line for line in EXTRACTED.splitlines() if line.startswith(("X10", "X18", "C", ".", "*"))), "top",
     "nothing drives"),
    (HIERARCHICAL.replace("xbias VDD VSS bias", "xbias VDD VSS bias\nxspare VDD VSS bias"), "block", "2 instances"),
    (EXTRACTED.replace("C86 VDD pgate", "C86 VDD pgate_driver"), "top", "already has a net"),
    (EXTRACTED, "pierce_xo", "no subcircuit pierce_xo"),
])
def test_split_refuses(text, top, message):
    with pytest.raises(StabilityError, match=message):
        split_net(text, top)


# simulator output

HEADER = "frequency v(a) v(a) v(b) v(b)\n"


def write_rows(path, rows):
    path.write_text(HEADER + "".join(" ".join(str(value) for value in row) + "\n" for row in rows))
    return path


def good_rows(count=30):
    return [(10.0 ** (k / 10), 1.0, 0.0, 2.0, 0.5) for k in range(count)]


def test_wrdata_is_read(tmp_path):
    frequency, (first, second) = read_wrdata(write_rows(tmp_path / "data.txt", good_rows()), 2)
    assert len(frequency) == 30
    assert second[0] == 2 + 0.5j


@pytest.mark.parametrize("edit, message", [
    (lambda rows: rows[:5], "fewer than"),
    (lambda rows: rows[:10] + [(rows[10][0], 1.0, 0.0, "nan", 0.0)] + rows[11:], "not finite"),
    (lambda rows: rows[:10] + [(rows[10][0], 1.0, 0.0, "2.0e+00x", 0.0)] + rows[11:], "not numeric"),
    (lambda rows: rows[:10] + [rows[10][:4]] + rows[11:], "fields"),
    (lambda rows: rows[::-1], "rising"),
])
def test_garbled_wrdata_fails(tmp_path, edit, message):
    with pytest.raises(StabilityError, match=message):
        read_wrdata(write_rows(tmp_path / "data.txt", edit(good_rows())), 2)


def test_missing_or_headless_wrdata_fails(tmp_path):
    with pytest.raises(StabilityError, match="wrote no"):
        read_wrdata(tmp_path / "absent.txt", 2)
    (tmp_path / "headless.txt").write_text("".join(" ".join(map(str, row)) + "\n" for row in good_rows()))
    with pytest.raises(StabilityError, match="header"):
        read_wrdata(tmp_path / "headless.txt", 2)
    with pytest.raises(StabilityError, match="data columns"):
        read_wrdata(write_rows(tmp_path / "data.txt", good_rows()), 1)


def test_truncated_current_run_fails(tmp_path, monkeypatch):
    def truncated(deck, folder):
        write_rows(folder / "voltage_injection.txt", good_rows())
        (folder / "current_injection.txt").write_text("frequency i(v) i(v)\n1 0.5 0\n")
        return ""

    monkeypatch.setattr(stability, "run", truncated)
    with pytest.raises(StabilityError, match="fewer than"):
        measure(LOOP, "three_pole", fixture(), "xdut", tmp_path)


def test_failed_simulation_fails(tmp_path):
    broken = LOOP.replace("R1 pgate vss {r}", "X1 pgate vss no_such_resistor")
    with pytest.raises(StabilityError):
        measure(broken, "three_pole", fixture(), "xdut", tmp_path)


# the sign-off entry

def test_bench_without_its_environment_exits_non_zero(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert stability.main([]) == 2
    assert "bias_pm_deg" not in capsys.readouterr().out


# the loop wrapped in a cell with the block's ports, its pins tied down for the DC solution
WRAPPED = LOOP + """.subckt pierce_xo vdd vss xin xout en
xloop vss three_pole gm1=GM
Rxin xin vss 1k
Rxout xout vss 1k
Ren en vss 1k
.ends pierce_xo
"""


def signoff_environment(tmp_path, monkeypatch, gm):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(WRAPPED.replace("GM", gm))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_bench_prints_the_margin(tmp_path, monkeypatch, capsys):
    signoff_environment(tmp_path, monkeypatch, "100u")
    assert stability.main([]) == 0
    printed = capsys.readouterr().out
    assert "in three_pole" in printed
    value = float(printed.split("bias_pm_deg = ")[1].split()[0])
    assert value == pytest.approx(closed_form()[0], abs=2)


def test_bench_on_a_failing_loop_prints_no_margin(tmp_path, monkeypatch, capsys):
    signoff_environment(tmp_path, monkeypatch, "50n")
    assert stability.main([]) == 1
    captured = capsys.readouterr()
    assert "bias_pm_deg" not in captured.out
    assert "not above 1" in captured.err
