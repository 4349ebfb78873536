"""The ISF code: demodulation, the fits, the gates, bad records, and a test oscillator with a known ISF."""

import math
import shutil

import numpy as np
import pytest

from conftest import exit_code
from milcos.design import ROOT, load_crystal
from milcos.sim.spice import run
from milcos.noise import isf

F0 = 25e6
CASE = ROOT / "tests" / "cases" / "isf_lc.spice"
TANK = 20e-12


def sine(times, phase, amplitude=1.0, offset=0.0, frequency=F0):
    return offset + amplitude * np.cos(2 * math.pi * frequency * times + phase)


def test_demodulate_reads_phase_and_amplitude_on_an_uneven_grid():
    rng = np.random.default_rng(3)
    times = np.sort(np.concatenate([np.linspace(0, 4e-6, 20001), rng.uniform(0, 4e-6, 3000)]))
    times = np.unique(times)
    values = sine(times, 0.7, 0.5, 0.6)
    edges = 1e-6 + np.arange(11) / F0
    found = isf.demodulate(times, values, F0, edges)
    assert np.allclose(np.angle(found), 0.7, atol=1e-5)
    assert np.allclose(np.abs(found), 0.5, rtol=1e-4)


def test_phase_difference_sign_is_advance_positive():
    times = np.linspace(0, 2e-6, 40001)
    edges = 0.5e-6 + np.arange(21) / F0
    early = isf.demodulate(times, sine(times, 0.01), F0, edges)
    late = isf.demodulate(times, sine(times, -0.02), F0, edges)
    assert np.allclose(isf.phase_difference(early, late), 0.03, atol=1e-7)
    assert np.allclose(isf.phase_difference(late, early), -0.03, atol=1e-7)


@pytest.mark.parametrize("bad", ["nan", "short", "falling", "outside"])
def test_demodulate_refuses_garbled_records(bad):
    times = np.linspace(0, 2e-6, 2001)
    values = sine(times, 0.0)
    edges = 0.5e-6 + np.arange(5) / F0
    if bad == "nan":
        values[100] = np.nan
    elif bad == "short":
        times, values = times[:3], values[:3]
    elif bad == "falling":
        times = times[::-1].copy()
    else:
        edges = edges + 2e-6
    with pytest.raises(isf.IsfError):
        isf.demodulate(times, values, F0, edges)


def test_plan_visits_every_phase_in_order_with_whole_cycles_between():
    made = isf.plan(F0 * (1 + 3e-5), range(32), 10e-6)
    period = 1 / (F0 * (1 + 3e-5))
    offsets = np.mod((np.array(made.times) - 10e-6) / period, 1.0)
    slots = offsets * 32
    assert np.allclose(slots, np.round(slots), atol=1e-6)
    assert sorted(np.round(slots).astype(int) % 32) == list(range(32))
    assert made.stop == pytest.approx(made.times[-1] + isf.TAIL)


def test_plan_refuses_bad_phases_and_spacing():
    with pytest.raises(isf.IsfError):
        isf.plan(F0, [32], 10e-6)
    with pytest.raises(isf.IsfError):
        isf.plan(F0, [], 10e-6)
    with pytest.raises(isf.IsfError):
        isf.plan(F0, [0, 1], 10e-6, spacing=50e-9)


def synthetic_steps(times, middles, immediate, bias, tau):
    steps = np.zeros_like(middles)
    for time, first, second in zip(times, immediate, bias):
        since = np.clip(middles - time, 0, None)
        steps += (middles > time) * (first + second * (1 - np.exp(-since / tau)))
    return steps


def pulse_record(tail, immediate, bias, tau=2.5e-6):
    """Eight pulses 0.5 us apart from 10 us, the record running tail past the last, and its window grid."""
    times = 10e-6 + 0.5e-6 * np.arange(1, 9)
    stop = times[-1] + tail
    edges = isf.window_grid(10e-6, stop, 1 / F0)
    middles = (edges[1:] + edges[:-1]) / 2
    return times, stop, edges, middles, synthetic_steps(times, middles, immediate, bias, tau)


def modes_of(times, stop, edges, middles, steps, grid=isf.TAU_GRID):
    search = isf.mode_search(middles, steps, times, isf.kept_windows(edges, times), stop, grid)
    return isf.slow_modes([search], grid)[0]


def test_fit_recovers_steps_and_the_slow_mode():
    immediate = np.linspace(-2e-7, 3e-7, 8)
    bias = np.full(8, 5e-7)
    times, stop, edges, middles, steps = pulse_record(10e-6, immediate, bias)
    keep = isf.kept_windows(edges, times)
    (tau,) = modes_of(times, stop, edges, middles, steps)
    assert tau == pytest.approx(2.5e-6, rel=0.03)
    solution, _ = isf.least_squares(isf.step_columns(middles, times, tau), steps, keep)
    assert np.allclose(solution[0::2], immediate, atol=2e-8)
    assert np.allclose(solution[1::2], bias, rtol=0.03)


def test_a_record_too_short_for_the_slowest_mode_fails():
    record = pulse_record(5e-6, np.full(8, 1e-7), np.full(8, 5e-7))
    with pytest.raises(isf.IsfError, match="too short"):
        modes_of(*record)


def test_a_record_just_long_enough_passes():
    (tau,) = modes_of(*pulse_record(7.8e-6, np.full(8, 1e-7), np.full(8, 5e-7)))
    assert tau < 2.6e-6


def test_steps_without_a_slow_mode_need_no_tail():
    assert modes_of(*pulse_record(1e-6, np.linspace(-2e-7, 3e-7, 8), np.zeros(8))) == ()


def test_zero_gate_just_under_and_just_over():
    assert isf.zero_gate(0.99e6, 1e7) == pytest.approx(0.099)
    with pytest.raises(isf.IsfError, match="apparent step"):
        isf.zero_gate(1.01e6, 1e7)
    with pytest.raises(isf.IsfError, match="apparent step"):
        isf.zero_gate(-1.01e6, 1e7)
    with pytest.raises(isf.IsfError):
        isf.zero_gate(float("nan"), 1e7)
    with pytest.raises(isf.IsfError):
        isf.zero_gate(0.0, 0.0)


def test_zero_agreement_just_under_and_just_over():
    assert isf.zero_agreement(0.99e-15) == 0.99e-15
    with pytest.raises(isf.IsfError, match="zero-charge runs differ"):
        isf.zero_agreement(1.01e-15)
    with pytest.raises(isf.IsfError):
        isf.zero_agreement(float("nan"))


def test_summary_picks_rms_and_mean_and_refuses_too_few():
    rms, mean = isf.summary([1.0, -1.0, 3.0, -3.0])
    assert rms == pytest.approx(math.sqrt(5)) and mean == 0.0
    with pytest.raises(isf.IsfError):
        isf.summary([1.0, 2.0])
    with pytest.raises(isf.IsfError):
        isf.summary([1.0, 2.0, float("inf"), 4.0])


def write_run(path, rows, header="time i(vpreset) v(xin) v(xout) i(vwitness)"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


@pytest.mark.parametrize("bad", ["missing", "header", "text", "short_row", "empty"])
def test_garbled_or_missing_waveforms_fail(tmp_path, bad):
    path = tmp_path / "zero_a.txt"
    rows = [[index * 1e-9, 0.0, 0.5, 0.6, 0.0] for index in range(10)]
    if bad == "header":
        write_run(path, rows, "time i(vpreset) v(xout)")
    elif bad == "text":
        write_run(path, rows)
        path.write_text(path.read_text().replace("5.000000000e-01", "abc", 1))
    elif bad == "short_row":
        write_run(path, rows)
        path.write_text(path.read_text() + "1e-8 0 0.5\n")
    elif bad == "empty":
        path.write_text("time i(vpreset) v(xin) v(xout) i(vwitness)\n")
    with pytest.raises(isf.IsfError):
        isf.read_run(path, isf.NODES)


def test_runs_of_a_session_must_end_together(tmp_path):
    first = isf.Run(np.linspace(0, 1e-6, 10), np.zeros(10), {}, np.zeros(10))
    second = isf.Run(np.linspace(0, 2e-6, 10), np.zeros(10), {}, np.zeros(10))
    with pytest.raises(isf.IsfError, match="different times"):
        isf.same_length({"a": first, "b": second})


# the test oscillator

def lc_runner(folder):
    body = CASE.read_text()

    def runner(session_plan, ampm, name):
        assert not ampm
        deck = "\n".join(["* isf test oscillator", body, *isf.injection_lines(session_plan, isf.NODES),
                          isf.control(session_plan, 0.1e-9, isf.VECTORS, 0.25)])
        where = folder / name
        run(deck, where, timeout=600)
        return isf.read_session(where, isf.RUNS)

    return runner


@pytest.fixture(scope="module")
def lc_isf(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("isf_lc")
    return isf.measure(lc_runner(folder), load_crystal(), F0, 0.25, tau_a=0.2e-6, jobs=1, settle=3e-6,
                       spacing=0.2e-6, tail=2e-6)


@pytest.mark.parametrize("node", isf.NODES)
def test_known_isf_of_the_test_oscillator(lc_isf, node):
    """Gamma at the tank is -sin(theta) q / (C A): shape within 10 % rms and the sign right."""
    response = lc_isf.responses[node]
    gamma = np.real(response.persistent(0.0, lc_isf.tau_a)) * TANK * lc_isf.responses["xout"].amplitude
    expected = -np.sin(response.theta)
    error = np.sqrt(np.mean((gamma - expected) ** 2)) / np.sqrt(np.mean(expected ** 2))
    assert error < 0.10, f"shape error {error:.3f}"
    assert np.dot(gamma, expected) > 0
    assert len(response.theta) == isf.PHASES


def test_isf_command_refuses_a_missing_block_and_a_bad_plot(tmp_path):
    assert exit_code(["isf", "--extracted", str(tmp_path)]) == 2
    assert exit_code(["isf", "--plot", str(tmp_path / "curve.txt")]) == 2
    assert exit_code(["isf", "--corner", "nokit_corner"]) == 2
    assert exit_code(["isf", "--jobs", "-1"]) == 2


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_smallest_gamma_used_is_the_least_rms_or_mean_over_both_nodes(order):
    theta = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    gammas = [3e6 * np.ones(32) + 1e6 * np.sin(theta), 5e6 * np.sin(theta) + 2e5]
    gammas = [gammas[index] for index in order]
    assert isf.smallest_used(gammas) == pytest.approx(2e5)
    with pytest.raises(isf.IsfError):
        isf.smallest_used([])


def test_session_deck_fills_every_field_and_keeps_the_preset_expression(tmp_path):
    made = isf.plan(F0, range(4), 10e-6)
    deck = isf.session_deck(tmp_path / "header.spice", tmp_path / "cells.spice", load_crystal(), 1.8, 2300.0, made,
                            0.2e-9, hold=0.63)
    assert ".param preset=2300" in deck
    assert "Vhold hold_level 0 0.63" in deck and "Bhold xdut.filtered_gate 0" in deck
    assert "Vpreset m3 xout pwl(0 {preset} 1p 0)" in deck
    assert "Rw w1 0 50" in deck
    assert deck.count("alterparam q_xout") == 6 and "{2*q_xin/" in deck
    ampm = isf.session_deck(tmp_path / "header.spice", tmp_path / "cells.spice", load_crystal(), 1.8, 2300.0,
                            isf.Plan((), 10e-6, 16e-6), 0.2e-9, ampm=True, hold=0.63)
    assert "alterparam preset=2415" in ampm and "alterparam preset=2185" in ampm
    with pytest.raises(isf.IsfError, match="hold level"):
        isf.session_deck(tmp_path / "header.spice", tmp_path / "cells.spice", load_crystal(), 1.8, 2300.0, made,
                         0.2e-9)
