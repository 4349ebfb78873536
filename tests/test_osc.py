import math
from dataclasses import replace

import numpy as np
import pytest

from milcos.design import Crystal
from milcos.sim import steady as settling
from milcos.sim.envelope import EnvelopeError, cycles, growth, settled
from milcos.sim.steady import OscError, Record, arm_amplitude, measure_pass, settle
from milcos.bench.osc import figures, load_rated, mismatch_table, swing_limit

CRYSTAL = Crystal(frequency=25e6, rm=50.0, c0=3e-12, cm=5e-15, cl=8e-12, c_pin=1e-12)
STEADY = 2.0e-3
TAU = 250e-6


def synthetic(preset, crystal=CRYSTAL, steady=STEADY, tau=TAU, length=settling.SETTLE + settling.WINDOW, step=settling.STEP,
              offset_ppm=240.0):
    """A pass of a first-order envelope from the preset's arm current towards steady."""
    time = np.arange(0.0, length, step)
    start = arm_amplitude(preset, crystal)
    envelope = steady - (steady - start) * np.exp(-time / tau)
    omega = 2 * math.pi * crystal.frequency * (1 + offset_ppm * 1e-6)
    phase = omega * time
    arm = envelope * np.cos(phase)
    xout = 0.6 - 0.5 * envelope / steady * np.cos(phase)
    xin = 0.6 + 0.45 * envelope / steady * np.cos(phase)
    supply = -300e-6 * (1 + 0.1 * np.sin(2 * phase))
    witness = start * np.exp(-time * crystal.rm / (2 * crystal.lm)) * np.cos(2 * math.pi * crystal.frequency * time)
    return Record(time, arm, xout, xin, supply, witness)


def runner_of(**settings):
    calls = []

    def runner(preset, index):
        calls.append(preset)
        return synthetic(preset, **settings)

    runner.calls = calls
    return runner


@pytest.mark.parametrize("start", [0.6, 1.3])
def test_settles_from_below_and_above(start):
    preset = start * STEADY / arm_amplitude(1.0, CRYSTAL)
    runner = runner_of()
    passes, tau, error = settle(runner, preset, CRYSTAL)
    assert error < settling.LIMIT
    assert passes[-1].amplitude == pytest.approx(STEADY, rel=settling.LIMIT)
    assert tau == pytest.approx(TAU, rel=0.05)
    assert 2 <= len(passes) <= 4


def test_envelope_that_grows_faster_with_amplitude_fails():
    # the growth rate rises with the amplitude, so no steady amplitude exists
    def runner(preset, index):
        record = synthetic(preset)
        start = arm_amplitude(preset, CRYSTAL)
        envelope = start * np.exp(record.time * 2e6 * start)
        return replace(record, arm=envelope * np.cos(2 * math.pi * 25.006e6 * record.time))

    with pytest.raises(EnvelopeError):
        settle(runner, 1600.0, CRYSTAL)


@pytest.mark.parametrize("passes, fails", [(2, True), (6, False)])
def test_pass_count_is_a_limit(passes, fails):
    preset = 0.6 * STEADY / arm_amplitude(1.0, CRYSTAL)
    if fails:
        with pytest.raises(OscError, match="not settled in 2 passes"):
            settle(runner_of(), preset, CRYSTAL, max_passes=passes)
    else:
        settle(runner_of(), preset, CRYSTAL, max_passes=passes)


def test_one_pass_cannot_settle():
    with pytest.raises(OscError, match="at least two passes"):
        settle(runner_of(), 1600.0, CRYSTAL, max_passes=1)


@pytest.mark.parametrize("share, fails", [(1.09, False), (1.11, True), (0.91, False), (0.89, True)])
def test_first_window_must_meet_the_preset(share, fails):
    record = synthetic(2400.0 * share)
    if fails:
        with pytest.raises(OscError, match="first window"):
            measure_pass(record, 2400.0, CRYSTAL)
    else:
        measure_pass(record, 2400.0, CRYSTAL)


@pytest.mark.parametrize("extra, fails", [(0.01, False), (0.03, True)])
def test_witness_losing_more_than_its_rm_fails(extra, fails):
    record = synthetic(2400.0)
    loss = np.exp(np.log(1 - extra) * record.time / record.time[-1])
    record = replace(record, witness=record.witness * loss)
    if fails:
        with pytest.raises(OscError, match="witness"):
            measure_pass(record, 2400.0, CRYSTAL)
    else:
        measure_pass(record, 2400.0, CRYSTAL)


def test_figures_of_a_known_record():
    record = synthetic(STEADY / arm_amplitude(1.0, CRYSTAL), offset_ppm=300.0)
    values = figures(measure_pass(record, STEADY / arm_amplitude(1.0, CRYSTAL), CRYSTAL), CRYSTAL)
    assert values["xout_vpp"] == pytest.approx(1.0, rel=1e-4)
    assert values["xin_vpp"] == pytest.approx(0.9, rel=1e-4)
    assert values["idd_ua"] == pytest.approx(300.0, rel=1e-3)
    assert values["arm_ma"] == pytest.approx(2.0, rel=1e-4)
    assert values["drive_uw"] == pytest.approx(50 * 2e-3**2 / 2 * 1e6, rel=1e-3)
    # the oscillation runs 300 ppm over fs and the witness rings at fs, so against the 8 pF load's frequency
    expected = ((1 + 300e-6) * CRYSTAL.frequency / load_rated(CRYSTAL) - 1) * 1e6
    assert values["freq_ppm"] == pytest.approx(expected, abs=0.05)


def test_witness_correction_cancels_a_warp():
    record = synthetic(STEADY / arm_amplitude(1.0, CRYSTAL), offset_ppm=300.0 - 82.0)
    slow = 2 * math.pi * CRYSTAL.frequency * (1 - 82e-6)
    witness = record.witness[0] * np.exp(-record.time * CRYSTAL.rm / (2 * CRYSTAL.lm)) * np.cos(slow * record.time)
    record = replace(record, witness=witness)
    final = measure_pass(record, STEADY / arm_amplitude(1.0, CRYSTAL), CRYSTAL)
    expected = ((1 + 300e-6) * CRYSTAL.frequency / load_rated(CRYSTAL) - 1) * 1e6
    assert figures(final, CRYSTAL)["freq_ppm"] == pytest.approx(expected, abs=0.1)


def values_of(swings):
    count = len(swings)
    return {"xout_vpp": list(swings), "idd_ua": [230.0] * count, "freq_ppm": [10.0] * count,
            "settle_error_pct": [0.2] * count, "passes": [3.0] * count}


@pytest.mark.parametrize("swings, misses", [([0.81, 0.8, 0.95], []), ([0.81, 0.7999, 0.95], [2])])
def test_samples_under_the_swing_limit_are_listed(swings, misses):
    text, found = mismatch_table(values_of(swings), "slow_low_cold", "make mc-osc", 0.8)
    assert found == misses
    assert ("listed misses" in text) == bool(misses)


@pytest.mark.parametrize("swings", [[0.85, 0.97], [0.97, 0.85]])
def test_least_and_greatest_swing_in_either_order(swings):
    text, _ = mismatch_table(values_of(swings), "slow_low_cold", "make mc-osc", 0.8)
    least = swings.index(0.85) + 1
    assert f"least swing is 0.8500 Vpp (sample {least}) and the greatest 0.9700 Vpp" in text


@pytest.mark.parametrize("currents", [[410.0, 470.0], [470.0, 410.0]])
def test_greatest_supply_current_in_either_order(currents):
    values = values_of([0.9, 0.9])
    values["idd_ua"] = currents
    text, _ = mismatch_table(values, "fast_high_hot", "make mc-osc", 0.8)
    assert f"greatest in sample {currents.index(470.0) + 1}, at 470.0 uA" in text


def test_samples_missing_a_figure_fail():
    values = values_of([0.9, 0.9])
    values["idd_ua"] = [230.0]
    with pytest.raises(OscError, match="every figure"):
        mismatch_table(values, "slow_low_cold", "make mc-osc", 0.8)


def test_swing_limit_is_read_from_the_limits(tmp_path):
    assert swing_limit() == 0.8
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[spec]]\nname = 'xout_swing'\nmin = 'low'\n")
    with pytest.raises(OscError, match="no minimum"):
        swing_limit(garbled)
    missing = tmp_path / "none.toml"
    with pytest.raises(OscError, match="no minimum"):
        swing_limit(missing)


def sample_logs(folder, swings):
    for index, swing in enumerate(swings, 1):
        run = folder / "osc" / f"slow_low_cold_sample_{index}"
        run.mkdir(parents=True)
        run.joinpath("command.log").write_text(f"passes = {index + 1}\nxout_vpp = {swing}\nidd_ua = 230\n")


@pytest.mark.parametrize("printed, fails", [("0.9..0.95(sigma 0.0354)", False), ("0.9..0.96(sigma 0.0354)", True)])
def test_mismatch_runs_are_held_to_the_summary_of_the_summed_figures(tmp_path, printed, fails):
    from milcos.bench.spread import SpreadError, read_runs

    sample_logs(tmp_path, [0.9, 0.95])
    output = (f"osc slow_low_cold mismatch: xout_vpp={printed}, idd_ua=230..230(sigma 0)\n"
              f"Not a sign-off. Extracted netlists; runs in {tmp_path}\n")
    arguments = (output, "osc", "slow_low_cold", 2, ("xout_vpp", "idd_ua", "passes"), "command.log",
                 ("xout_vpp", "idd_ua"))
    if fails:
        with pytest.raises(SpreadError, match="xout_vpp in the logs"):
            read_runs(*arguments)
    else:
        values = read_runs(*arguments)
        assert values["passes"] == [2.0, 3.0] and values["xout_vpp"] == [0.9, 0.95]


# the quiet-bias switch and the filtered gate's hold

def switched(ready_at, gate_offset=0.0, vdd=1.8, length=settling.SETTLE + settling.WINDOW):
    record = synthetic(1000.0, length=length)
    time = record.time
    ibias = 0.63 + 1e-3 * np.sin(2 * math.pi * 25e6 * time)
    return replace(record, ready=np.where(time >= ready_at, vdd, 0.0), gate=np.full_like(time, 0.63 + gate_offset),
                   ibias=ibias, hold=0.63)


def test_switch_open_before_the_window_passes_and_late_fails():
    window_start = settling.SETTLE
    assert settling.switch_check(switched(window_start - 0.1e-6), 1.8) == pytest.approx(0.0, abs=1e-5)
    with pytest.raises(OscError, match="READY was low"):
        settling.switch_check(switched(window_start + 0.1e-6), 1.8)


@pytest.mark.parametrize("offset, holds", [(0.99e-3, True), (-0.99e-3, True), (1.01e-3, False), (-1.01e-3, False)])
def test_filtered_gate_off_the_diode_by_just_past_a_millivolt_fails(offset, holds):
    record = switched(1e-6, gate_offset=offset)
    if holds:
        assert settling.switch_check(record, 1.8) == pytest.approx(offset, abs=2e-5)
    else:
        with pytest.raises(OscError, match="hold level"):
            settling.switch_check(record, 1.8)


def test_hold_lines_release_with_ready_and_a_deck_without_a_hold_level_fails(tmp_path):
    lines = settling.hold_lines(0.6284, 1.8)
    assert "Vhold hold_level 0 0.6284" in lines
    assert "Bready hold_ready 0 V = v(xdut.ready)" in lines
    assert "1 - v(hold_lag) / 1.8" in lines
    with pytest.raises(OscError, match="hold level"):
        settling.deck(tmp_path / "header.spice", tmp_path / "cells.spice", CRYSTAL, 1.8, 1000.0, 16e-6)
    deck = settling.deck(tmp_path / "header.spice", tmp_path / "cells.spice", CRYSTAL, 1.8, 1000.0, 16e-6, hold=0.6284)
    assert "Bhold xdut.filtered_gate 0" in deck and "v(xdut.ready)" in deck.split("wrdata")[1]


STAND_IN = """* stand-in block: READY, the filtered gate and IBIAS held by sources
.subckt pierce_xo VDD VSS XIN XOUT EN
Vready ready VSS {ready}
Vgate filtered_gate VSS {gate}
Vibias ibias VSS 0.63
R1 XIN VSS 1k
R2 XOUT VSS 1k
.ends
"""


@pytest.mark.parametrize("ready, gate, message", [(1.8, 0.6302, None), (0.0, 0.63, "READY is 0"),
                                                  (1.8, 1.9, "outside the supply")])
def test_hold_level_comes_from_an_operating_point_with_ready_high(tmp_path, ready, gate, message):
    netlist = tmp_path / "block.spice"
    netlist.write_text(STAND_IN.format(ready=ready, gate=gate))
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    if message is None:
        operating = settling.hold_level(header, netlist, CRYSTAL, 1.8, tmp_path)
        assert operating.gate == pytest.approx(gate) and operating.ibias == pytest.approx(0.63)
        assert operating.drop == pytest.approx(gate - 0.63)
    else:
        with pytest.raises(OscError, match=message):
            settling.hold_level(header, netlist, CRYSTAL, 1.8, tmp_path)


def test_steady_level_is_the_window_mean_of_the_diode_plus_the_drop():
    record = replace(switched(1e-6), drop=2e-4)
    time = record.time
    # the diode sits 1 mV higher in the window than before it
    ibias = np.where(time >= time[-1] - settling.WINDOW, 0.631, 0.630) + 1e-3 * np.sin(2 * math.pi * 25e6 * time)
    record = replace(record, ibias=ibias)
    assert settling.steady_level(record) == pytest.approx(0.631 + 2e-4, abs=2e-6)


def test_ready_low_at_the_last_point_of_the_window_fails():
    record = switched(1e-6)
    ready = record.ready.copy()
    ready[-1] = 0.8
    with pytest.raises(OscError, match="READY was low"):
        settling.ready_check(replace(record, ready=ready), 1.8)
    settling.ready_check(record, 1.8)


# the bias's own settling under the envelope

BIAS_TAU = 2.6e-6


def drifting(preset, excess=0.01, bias_tau=BIAS_TAU, cancel_at=13e-6, envelope_tau=183e-6):
    """A pass 1 % above steady, so its envelope falls at -excess / tau, with a bias mode whose slope cancels
    that fall in the middle of the last window, as the feedback resistor's loop did at the typical corner."""
    record = synthetic(preset)
    rate = -excess / envelope_tau
    mode = rate * bias_tau * math.exp(cancel_at / bias_tau)
    time = record.time
    start = arm_amplitude(preset, CRYSTAL)
    logs = np.log(start) + rate * time + mode * np.exp(-time / bias_tau)
    phase = 2 * math.pi * CRYSTAL.frequency * (1 + 240e-6) * time
    return replace(record, arm=np.exp(logs) * np.cos(phase)), rate


def test_a_bias_mode_under_the_envelope_is_fitted_out():
    record, rate = drifting(2400.0)
    window = record.time >= record.time[-1] - settling.WINDOW
    alone = growth(cycles(record.time[window], record.arm[window])).rate
    found = measure_pass(record, 2400.0, CRYSTAL)
    # the last window alone reads under a fifth of the fall; the fit with the mode reads it within 15 %, since
    # its square term, there for the envelope's own curvature, takes a little of the mode
    assert abs(alone) < 0.2 * abs(rate)
    assert found.rate == pytest.approx(rate, rel=0.15)
    assert found.bias_tau == pytest.approx(BIAS_TAU, rel=0.1)


def test_a_pass_whose_bias_hides_the_envelope_is_not_read_as_settled():
    record, rate = drifting(2400.0)
    window = record.time >= record.time[-1] - settling.WINDOW
    alone = growth(cycles(record.time[window], record.arm[window])).rate
    found = measure_pass(record, 2400.0, CRYSTAL)
    # 1 % from steady against the 0.5 % limit: the window alone would call it settled
    assert settled(alone, 183e-6, settling.LIMIT)
    assert not settled(found.rate, 183e-6, settling.LIMIT)


def test_a_clean_envelope_takes_no_bias_mode():
    found = measure_pass(synthetic(0.6 * STEADY / arm_amplitude(1.0, CRYSTAL)), 0.6 * STEADY / arm_amplitude(1.0, CRYSTAL),
                         CRYSTAL)
    assert found.bias_tau == 0.0


@pytest.mark.parametrize("bias_tau", [0.3e-6, 12e-6])
def test_a_mode_outside_the_searched_range_is_not_fitted(bias_tau):
    # a mode faster than 0.4 us has gone before the fit starts, and one slower than 8 us is not fitted
    # out: this is a limit of the estimate, and the osc notes name it
    record, _ = drifting(2400.0, bias_tau=bias_tau, cancel_at=1e-6 if bias_tau < 1e-6 else 13e-6)
    assert measure_pass(record, 2400.0, CRYSTAL).bias_tau == 0.0


def test_the_fit_starts_after_ready_and_the_hold():
    record = switched(7.0e-6)
    assert settling.fit_start(record) == pytest.approx(7.0e-6 + settling.HOLD_LAG + settling.BIAS_FIT_MARGIN,
                                                       abs=0.3e-9)
    assert settling.fit_start(switched(1.0e-6)) == settling.BIAS_FIT_START
    # with the lag and margin, READY at 12.3 us leaves the fit 3.1 us of the 16 us pass and at 12.5 us 2.9 us,
    # under the 3 us that it needs
    assert settling.fit_start(switched(12.3e-6)) == pytest.approx(12.9e-6, abs=0.3e-9)
    with pytest.raises(OscError, match="too late"):
        settling.fit_start(switched(12.5e-6))
