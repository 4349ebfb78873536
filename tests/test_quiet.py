import math

import numpy as np
import pytest

from milcos.design import ROOT, load_crystal
from milcos.sim.corners import corner
from milcos.sim.spice import corner_deck, figure, run
from milcos.bench import quiet

VDD = 1.8
TIME = np.linspace(0, quiet.ENABLE_STOP, 8101)


def linear_map(slope=1e-3, top=VDD):
    vsg = np.linspace(0, top, 181)
    return quiet.CoreMap(vsg, slope * vsg)


def trace(time, gate, ibias=None, ready=None, supply=VDD):
    ones = np.ones_like(time)
    return quiet.Trace(time, supply * ones, gate, gate if ibias is None else ibias,
                       (VDD * (time > 5e-6)) if ready is None else ready, VDD * ones)


# settling and stopping

@pytest.mark.parametrize("tau, settled", [(49.5e-6 / math.log(10), True), (50.5e-6 / math.log(10), False)])
def test_settling_time_of_an_exponential_is_tau_ln10(tau, settled):
    time = np.linspace(0, 300e-6, 30001)
    current = 1e-3 * (1 - np.exp(-time / tau))
    found = quiet.settling_time(time, current, 1e-3, 0.10, 0.0)
    assert found == pytest.approx(tau * math.log(10), abs=0.02e-6)
    assert (found <= quiet.START_LIMIT) is settled


def test_settling_time_counts_an_overshoot_and_an_unsettled_end():
    time = np.linspace(0, 100e-6, 1001)
    current = np.where(time < 20e-6, 1.2e-3, 1e-3)
    assert quiet.settling_time(time, current, 1e-3, 0.10, 0.0) == pytest.approx(19.9e-6)
    assert quiet.settling_time(time, 0.5 * current, 1e-3, 0.10, 0.0) == math.inf
    with pytest.raises(quiet.QuietError):
        quiet.settling_time(time, current, 0.0, 0.10, 0.0)


@pytest.mark.parametrize("tau, stopped", [(4.95e-6 / math.log(100), True), (5.05e-6 / math.log(100), False)])
def test_stopping_time_of_a_decay_is_tau_ln100(tau, stopped):
    time = np.linspace(0, 30e-6, 30001)
    current = 1e-3 * np.exp(-time / tau)
    found = quiet.stopping_time(time, current, 1e-3, 0.01, 0.0)
    assert found == pytest.approx(tau * math.log(100), abs=0.002e-6)
    assert (found <= quiet.STOP_LIMIT) is stopped
    assert quiet.stopping_time(time, np.full_like(time, 1e-3), 1e-3, 0.01, 0.0) == math.inf


def test_edges_after_the_record_fail():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(quiet.QuietError):
        quiet.stopping_time(time, time, 1.0, 0.01, 20e-6)
    with pytest.raises(quiet.QuietError):
        quiet.crossing(time, time, 1.0)
    with pytest.raises(quiet.QuietError):
        quiet.at(time, time, 11e-6)


# the map

def test_map_interpolates_and_refuses_beyond_its_sweep():
    core = linear_map()
    assert core(0.9) == pytest.approx(0.9e-3)
    assert core(-0.1) == 0.0
    with pytest.raises(quiet.QuietError):
        core(VDD + 0.01)


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_read_map_takes_the_rest_current_at_zero_vsg(tmp_path):
    vsg = np.linspace(VDD, 0, 91)
    rows = [(VDD - value, value, 40e-6 + 1e-3 * value**2) for value in vsg]
    core = quiet.read_map(write(tmp_path / "map.txt", ["v-sweep", "vsg", "supply"], rows))
    assert core.vsg[0] == 0 and core(1.0) == pytest.approx(1e-3, rel=1e-3)


@pytest.mark.parametrize("problem", ["falling", "no zero", "garbled", "header", "missing"])
def test_read_map_refuses_a_bad_sweep(tmp_path, problem):
    vsg = np.linspace(VDD, 0, 91)
    rows = [(VDD - value, value, 40e-6 + 1e-3 * value**2) for value in vsg]
    header = ["v-sweep", "vsg", "supply"]
    if problem == "falling":
        rows = [(a, b, 1e-3 - c) for a, b, c in rows]
    if problem == "no zero":
        rows = rows[:-5]
    if problem == "header":
        header = ["v-sweep", "vgs", "supply"]
    path = write(tmp_path / "map.txt", header, rows)
    if problem == "garbled":
        path.write_text(path.read_text().replace("e-04", "e-O4", 1))
    if problem == "missing":
        path.unlink()
    with pytest.raises(quiet.QuietError):
        quiet.read_map(path)


def test_read_trace_refuses_garbled_and_short_records(tmp_path):
    header = list(quiet.COLUMNS)
    rows = [(t, VDD, 0.6, 0.6, VDD, VDD) for t in np.linspace(0, 1e-6, 20)]
    assert len(quiet.read_trace(write(tmp_path / "good.txt", header, rows)).time) == 20
    with pytest.raises(quiet.QuietError):
        quiet.read_trace(write(tmp_path / "short.txt", header, rows[:5]))
    with pytest.raises(quiet.QuietError):
        quiet.read_trace(write(tmp_path / "order.txt", header, rows[::-1]))
    with pytest.raises(quiet.QuietError):
        quiet.read_trace(write(tmp_path / "columns.txt", header[:-1], [row[:-1] for row in rows]))
    with pytest.raises(quiet.QuietError):
        quiet.read_trace(tmp_path / "absent.txt")


# one corner's figures

def synthetic(gate_offset=0.0, opening_offset=0.0, start_tau=2e-6, stop_tau=0.3e-6):
    """Operating point, EN trace and ramp trace of a block whose gate settles to 0.8 V (VSG 1.0 V)."""
    final_gate = VDD - 1.0
    time = TIME
    ready_at = quiet.ENABLE + 4e-6
    vsg = 1.0 * (1 - np.exp(-np.clip(time - quiet.ENABLE, 0, None) / start_tau))
    after = time >= quiet.DISABLE + quiet.EDGE
    vsg = np.where(after, 1.0 * np.exp(-(time - quiet.DISABLE - quiet.EDGE) / stop_tau), vsg)
    gate = VDD - vsg
    ibias = gate.copy()
    gate = np.where((time > ready_at) & ~after, gate + opening_offset, gate)
    ready = np.where((time > ready_at) & ~after, VDD, 0.0)
    enable = trace(time, gate, ibias, ready)
    ramp_time = np.linspace(0, quiet.RAMP_STOP, 7501)
    supply = np.clip(ramp_time / quiet.RAMP, 0, 1) * VDD
    ramp_vsg = 1.0 * (1 - np.exp(-np.clip(ramp_time - quiet.RAMP, 0, None) / start_tau))
    ramp = trace(ramp_time, supply - ramp_vsg, supply=supply, ready=VDD * (ramp_time > 15e-6))
    return (final_gate + gate_offset, final_gate), enable, ramp


def test_measure_reads_times_from_a_synthetic_block():
    operating, enable, ramp = synthetic()
    result = quiet.measure("made", VDD, operating, enable, ramp, linear_map(), 100.0)
    assert result.current_ua == pytest.approx(1000, rel=1e-6)
    assert result.start_us == pytest.approx(2 * math.log(10), abs=0.02)
    assert result.ramp_us == pytest.approx(2 * math.log(10) + (quiet.RAMP - quiet.RAMP * 1.62 / VDD) * 1e6, abs=0.03)
    assert result.stop_us == pytest.approx(0.3 * math.log(100), abs=0.02)
    assert result.ready_us == pytest.approx(4.0, abs=0.02)
    assert result.leakage_pct == 0 and result.opening_pct == 0
    assert result.misses() == []


def test_a_gate_below_the_diode_reads_as_more_current_and_above_as_less():
    operating, enable, ramp = synthetic(gate_offset=-0.005, opening_offset=0.003)
    result = quiet.measure("made", VDD, operating, enable, ramp, linear_map(), 100.0)
    assert result.current_ua == pytest.approx(1005, rel=1e-6)
    assert result.leakage_pct == pytest.approx(0.5 / 1.005, rel=1e-3)
    assert result.opening_pct == pytest.approx(-0.3 / 1.005, rel=1e-3)


# the gate offset x moves the current by x / (1 + x) of the linear map's, which is 2 % at x = 0.0204
@pytest.mark.parametrize("offset, missed", [(0.0203, False), (0.0206, True)])
def test_leakage_just_past_two_percent_is_a_miss(offset, missed):
    operating, enable, ramp = synthetic(gate_offset=-offset)
    result = quiet.measure("made", VDD, operating, enable, ramp, linear_map(), 100.0)
    assert bool(result.misses()) is missed


@pytest.mark.parametrize("offset, missed", [(0.0199, False), (0.0201, True)])
def test_opening_step_just_past_two_percent_is_a_miss(offset, missed):
    operating, enable, ramp = synthetic(opening_offset=offset)
    result = quiet.measure("made", VDD, operating, enable, ramp, linear_map(), 100.0)
    assert bool(result.misses()) is missed


def test_a_slow_stop_and_a_slow_start_are_misses():
    operating, enable, ramp = synthetic(stop_tau=1.2e-6)
    assert any("stops" in miss for miss in quiet.measure("made", VDD, operating, enable, ramp, linear_map(), 100.0).misses())
    operating, enable, ramp = synthetic(start_tau=25e-6)
    misses = quiet.measure("made", VDD, operating, enable, ramp, linear_map(), 100.0).misses()
    assert any("after EN rises" in miss for miss in misses) and any("passes" in miss for miss in misses)


def test_ready_that_never_rises_fails():
    operating, enable, ramp = synthetic()
    stuck = quiet.Trace(enable.time, enable.supply, enable.gate, enable.ibias, np.zeros_like(enable.time),
                        enable.enable)
    with pytest.raises(quiet.QuietError):
        quiet.measure("made", VDD, operating, stuck, ramp, linear_map(), 100.0)


def result(name, **values):
    base = dict(pole_hz=100.0, current_ua=300.0, start_us=2.0, ramp_us=1.0, stop_us=0.3, ready_us=5.0, leakage_pct=0.1,
                opening_pct=0.5)
    base.update(values)
    return quiet.Result(name, **base)


@pytest.mark.parametrize("order", [1, -1])
def test_table_names_the_worst_corner_in_either_order(order):
    results = [result("first", start_us=3.0, opening_pct=-1.5, pole_hz=120.0),
               result("second", start_us=4.0, opening_pct=0.2, pole_hz=110.0)][::order]
    text, misses = quiet.table(results, "test")
    assert "at most at 120.0 Hz (first)" in text
    assert "4.00 us after EN rises (second)" in text
    assert "-1.500 % (first)" in text
    assert misses == [] and "Every corner meets its limits." in text
    assert quiet.worst(results, "start_us").corner == "second"
    assert quiet.worst(results, "start_us", sign=-1).corner == "first"


@pytest.mark.parametrize("pole, missed", [(299.9, False), (300.1, True)])
def test_a_pole_just_past_300_hz_is_a_miss(pole, missed):
    assert bool(result("made", pole_hz=pole).misses()) is missed
    assert bool(result("made", pole_hz=math.nan).misses())


def test_table_lists_a_miss():
    text, misses = quiet.table([result("late", stop_us=5.1)], "test")
    assert len(misses) == 1 and "late: core stops 5.1 us" in misses[0] and "Misses:" in text


# the map's core current against the device's own, on the schematic

SCHEMATIC = ROOT / "build" / "netlist" / "pierce_xo.spice"


def test_core_current_from_the_map_matches_the_source_device(tmp_path):
    where = corner("typical")
    found = quiet.run_corner(where, SCHEMATIC, tmp_path, load_crystal())
    body = "\n".join([
        f"Vdd vdd 0 {where.vdd}", f"Ven en 0 {where.vdd}", "Xdut vdd 0 xin xout en pierce_xo",
        ".control", "op", "let core_ua = abs(@m.xdut.xcore.xsource.msky130_fd_pr__pfet_01v8[id]) * 1e6",
        "print core_ua",
        "quit", ".endc", ".end"])
    output = run(corner_deck("core current", where, [SCHEMATIC], body), tmp_path / "device")
    device = figure(output, "core_ua")
    assert device > 100
    assert found.current_ua == pytest.approx(device, rel=0.02)
