import math
from dataclasses import replace

import numpy as np
import pytest

from conftest import exit_code
from milcos.design import Crystal
from milcos.sim import steady as settling
from milcos.sim.steady import LIMIT, OscError, Record, arm_amplitude
from milcos.bench import osclong

CRYSTAL = Crystal(frequency=25e6, rm=50.0, c0=3e-12, cm=5e-15, cl=8e-12, c_pin=1e-12)
BENCH = {"arm_ma": 1.0, "xout_vpp": 1.0, "idd_ua": 300.0, "freq_ppm": 4.0}


def test_equal_figures_differ_by_nothing():
    rows = osclong.compare(BENCH, BENCH, BENCH)
    assert [row.worst for row in rows] == [0.0] * 4
    assert osclong.misses(rows) == []


@pytest.mark.parametrize("scale, missed", [(1 + LIMIT * 1.02, True), (1 + LIMIT * 0.98, False),
                                           (1 / (1 + LIMIT * 1.02), True), (1 / (1 + LIMIT * 0.98), False)])
def test_swing_just_past_the_settling_limit_is_a_miss(scale, missed):
    bench = dict(BENCH, xout_vpp=scale)
    rows = osclong.compare(bench, BENCH, BENCH)
    assert [row.name for row in osclong.misses(rows)] == (["xout_vpp"] if missed else [])


@pytest.mark.parametrize("below, above", [(1.004, 0.998), (0.998, 1.004)])
def test_the_farther_long_run_is_taken_in_either_order(below, above):
    rows = osclong.compare(BENCH, dict(BENCH, arm_ma=below), dict(BENCH, arm_ma=above))
    arm = rows[0]
    # the bench at 1.0 lies 0.398 % under the run at 1.004, farther than 0.2 % over the one at 0.998
    assert arm.name == "arm_ma" and arm.worst == pytest.approx(1 / 1.004 - 1)
    assert (arm.below, arm.above) == (below, above)


def test_frequency_is_compared_as_a_fraction_of_the_frequency():
    # 2 ppm apart is 2e-6 of the frequency, far inside 0.5 %; its sign is the bench's minus the run's
    rows = osclong.compare(BENCH, dict(BENCH, freq_ppm=6.0), BENCH)
    assert rows[3].worst == pytest.approx(-2e-6)
    assert osclong.misses(rows) == []


def test_frequency_just_past_the_limit_is_a_miss():
    rows = osclong.compare(dict(BENCH, freq_ppm=4.0 + LIMIT * 1.01e6), BENCH, BENCH)
    assert [row.name for row in osclong.misses(rows)] == ["freq_ppm"]


@pytest.mark.parametrize("bad", [math.nan, math.inf, 0.0])
def test_a_figure_that_cannot_be_compared_is_a_miss(bad):
    rows = osclong.compare(BENCH, dict(BENCH, idd_ua=bad), BENCH)
    assert [row.name for row in osclong.misses(rows)] == ["idd_ua"]


def test_a_missing_figure_fails():
    below = dict(BENCH)
    del below["xout_vpp"]
    with pytest.raises(OscError, match="xout_vpp is missing"):
        osclong.compare(BENCH, below, BENCH)


def witness_record(preset, loss, start=1e-3 - 2e-6, stop=1e-3, step=0.2e-9):
    """The end of a long run whose witness has decayed by its Rm and, on top, by the factor loss."""
    time = np.arange(start, stop, step)
    rw = settling.witness_resistance(CRYSTAL.rm, CRYSTAL.lm)
    amplitude = arm_amplitude(preset, CRYSTAL) * np.exp(-time * rw / (2 * CRYSTAL.lm)) * loss
    witness = amplitude * np.cos(2 * math.pi * CRYSTAL.frequency * time)
    zeros = np.zeros_like(time)
    return Record(time, zeros, zeros, zeros, zeros, witness)


@pytest.mark.parametrize("loss, holds", [(1.0, True), (0.985, True), (0.975, False)])
def test_witness_at_the_end_of_a_long_run(loss, holds):
    ratio = osclong.witness_ratio(witness_record(1200.0, loss), 1200.0, CRYSTAL)
    assert ratio == pytest.approx(loss, rel=2e-3)
    assert settling.witness_holds(ratio) is holds


def test_witness_read_against_the_wrong_preset_fails_the_check():
    # a run started from 20 % above, read as if from the bench's preset, keeps 1.2 of its prediction, and
    # one read as if from 20 % above when it started 20 % below keeps 0.8 / 1.2, which must fail
    record = witness_record(0.8 * 1200.0, 1.0)
    assert not settling.witness_holds(osclong.witness_ratio(record, 1.2 * 1200.0, CRYSTAL))


def test_a_saved_end_without_witness_cycles_fails():
    record = witness_record(1200.0, 1.0)
    record = replace(record, witness=np.zeros_like(record.time))
    with pytest.raises(Exception, match="witness|cycle"):
        osclong.witness_ratio(record, 1200.0, CRYSTAL)


def test_the_long_deck_writes_out_only_its_end(tmp_path):
    deck = settling.deck(tmp_path / "header.spice", tmp_path / "cells.spice", CRYSTAL, 1.8, 1000.0, 1e-3,
                         hold=0.6284, start=1e-3 - 2e-6)
    assert "tran 2e-10 0.001 0.000998 2e-10" in deck
    short = settling.deck(tmp_path / "header.spice", tmp_path / "cells.spice", CRYSTAL, 1.8, 1000.0, 16e-6,
                          hold=0.6284)
    assert "tran 2e-10 1.6e-05 0 2e-10" in short


def result(rows):
    run = osclong.LongRun(1000.0, BENCH, 1.0001, 2e-5)
    return osclong.Result("typical", 3, 0.001, 1250.0, BENCH, replace(run, preset=1000.0),
                          replace(run, preset=1500.0), rows, 60.0, 1700.0)


def test_report_names_each_miss_and_the_run():
    rows = osclong.compare(dict(BENCH, arm_ma=1.0066), BENCH, BENCH)
    text, missed = osclong.report(result(rows), "make osc-long CORNER=typical")
    assert text.startswith(".. Generated by make osc-long CORNER=typical; do not edit.")
    assert "Miss: ``arm_ma``" in text and "+0.660 %" in text
    assert [row.name for row in missed] == ["arm_ma"]


def test_report_without_misses_says_so():
    text, missed = osclong.report(result(osclong.compare(BENCH, BENCH, BENCH)), "make osc-long CORNER=typical")
    assert missed == [] and "Every figure is within" in text and "Miss:" not in text


def test_osc_long_refuses_a_report_it_could_not_write(capsys, tmp_path, monkeypatch):
    def reached(*arguments, **keywords):
        raise AssertionError("a simulation started")

    monkeypatch.setattr(osclong, "run_corner", reached)
    assert exit_code(["osc-long", "--report", str(tmp_path / "none" / "report.rst")]) == 2
    assert "cannot be written" in capsys.readouterr().err


def test_osc_long_refuses_an_unknown_corner(capsys, monkeypatch):
    monkeypatch.setattr(osclong, "run_corner", lambda *arguments, **keywords: pytest.fail("a simulation started"))
    assert exit_code(["osc-long", "--corner", "nokit_corner"]) == 2
    assert capsys.readouterr().err.startswith("milcos: ")


def test_the_long_deck_holds_the_filtered_gate_throughout(tmp_path):
    held = settling.deck(tmp_path / "header.spice", tmp_path / "cells.spice", CRYSTAL, 1.8, 1000.0, 1e-3,
                         hold=0.6284, start=1e-3 - 2e-6, release=False)
    released = settling.deck(tmp_path / "header.spice", tmp_path / "cells.spice", CRYSTAL, 1.8, 1000.0, 1e-3,
                             hold=0.6284)
    hold = [line for line in held.splitlines() if line.startswith("Bhold")]
    assert hold == ["Bhold xdut.filtered_gate 0 I = 0.1 * (v(xdut.filtered_gate) - v(hold_level))"]
    assert "Vhold hold_level 0 0.6284" in held and "hold_lag" not in held
    assert "v(hold_lag)" in released
