"""The osc bench held to brute force: its last pass run for a millisecond from presets either side of its
final one, and the steady figures of both long runs compared with the bench's."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from milcos.design import ROOT
from milcos.sim.envelope import cycles, read_wrdata, witness_holds, witness_resistance
from milcos.sim.spice import run
from milcos.sim.steady import COLUMNS, LIMIT, OscError, Pass, Record, arm_amplitude, deck, ngspice_pass, ready_check, \
    settle, switch_check
from milcos.noise.isfbench import children_cpu
from milcos.bench.osc import figures

RUN_DIR = ROOT / "build" / "osc_long"
REPORT = ROOT / "doc" / "osc_long_{corner}.rst"
# Simulated time of each long run: about 5.5 of the design crystal's envelope time constants (182 us),
# so a preset 20 % off steady is left about 0.1 % off at the end.
STOP = 1e-3
# the long runs start this far below and above the bench's final preset
SPREAD = 0.2
# only the end of each long run is written out; 50 cycles hold the 20 that the figures take
SAVED = 2e-6
COMPARED = ("arm_ma", "xout_vpp", "idd_ua", "freq_ppm")
# ngspice's limit for one long run, a guard against a hung run rather than a measure (47 to 49 CPU
# minutes each in make osc-long on 2026-12-21)
LONG_TIMEOUT = 4 * 3600


@dataclass(frozen=True)
class LongRun:
    preset: float
    values: dict
    witness: float
    gate_offset: float


@dataclass(frozen=True)
class Difference:
    name: str
    bench: float
    below: float
    above: float
    worst: float


def relative(name, bench, long):
    """The bench's figure against a long run's: a fraction of the long run's value, and for the
    frequency, whose figure is in ppm already, its difference as a fraction of the frequency."""
    if not (math.isfinite(bench) and math.isfinite(long)):
        return math.nan
    if name == "freq_ppm":
        return (bench - long) * 1e-6
    if long == 0:
        return math.nan
    return bench / long - 1


def compare(bench, below, above, names=COMPARED):
    """One row a figure, with the greater difference of the bench from the two long runs."""
    rows = []
    for name in names:
        try:
            values = bench[name], below[name], above[name]
        except KeyError:
            raise OscError(f"the figure {name} is missing from the bench or a long run") from None
        differences = [relative(name, values[0], other) for other in values[1:]]
        if any(math.isnan(item) for item in differences):
            worst = math.nan
        else:
            worst = max(differences, key=abs)
        rows.append(Difference(name, *values, worst))
    return rows


def misses(rows, tolerance=LIMIT):
    """The rows whose difference is over the tolerance, or could not be found."""
    return [row for row in rows if not abs(row.worst) <= tolerance]


def witness_ratio(record, preset, crystal):
    """The witness's mean amplitude over the saved end, against the preset's amplitude decayed by its Rm."""
    ring = cycles(record.time, record.witness)
    if len(ring) < 2:
        raise OscError("the long run's saved end holds under two witness cycles")
    resistance = witness_resistance(crystal.rm, crystal.lm)
    start = arm_amplitude(preset, crystal)
    ratios = [cycle.amplitude / (start * math.exp(-cycle.middle * resistance / (2 * crystal.lm))) for cycle in ring]
    return float(np.mean(ratios))


# The long runs hold the filtered gate at the bench's last hold level throughout. Released, it drifted
# -8.7 uV/us at the typical corner at ngspice's reltol of 1e-4 (-18.7 at 1e-3, -0.5 at 1e-5), an integration
# error on the 50 pF, 40 Mohm node that over a millisecond would move the core current by several percent.
def long_run(header, netlist, crystal, vdd, preset, hold, folder, stop=STOP, saved=SAVED):
    """The bench's pass deck run to stop from preset, with only its end written, and its figures."""
    folder = Path(folder)
    run(deck(header, netlist, crystal, vdd, preset, stop, hold=hold, start=stop - saved, release=False), folder,
        timeout=LONG_TIMEOUT)
    path = folder / "osc.txt"
    try:
        columns = read_wrdata(path, COLUMNS)
    finally:
        path.unlink(missing_ok=True)
    record = Record(*columns, hold=hold)
    ratio = witness_ratio(record, preset, crystal)
    if not witness_holds(ratio):
        raise OscError(f"the witness of the long run from {preset:.6g} V kept {ratio:.4f} of the amplitude that its "
                       f"Rm predicts; the integration damps")
    ready_check(record, vdd)
    offset = float(np.mean(record.gate) - np.mean(record.ibias))
    values = figures(Pass(preset, math.nan, math.nan, math.nan, record), crystal)
    return LongRun(preset, values, ratio, offset)


@dataclass(frozen=True)
class Result:
    corner: str
    passes: int
    settle_error: float
    preset: float
    bench: dict
    below: LongRun
    above: LongRun
    rows: list
    bench_cpu: float
    long_cpu: float
    stop: float = STOP


def run_corner(header, netlist, crystal, vdd, corner_name, preset, folder, jobs=2, stop=STOP):
    """The bench as sign-off runs it, then its last pass's deck for STOP from SPREAD below and above."""
    folder = Path(folder)
    start = children_cpu()
    passes, _, error = settle(ngspice_pass(header, netlist, crystal, vdd, folder / "settle"), preset, crystal)
    switch_check(passes[-1].record, vdd)
    bench = figures(passes[-1], crystal)
    bench_cpu = children_cpu() - start
    final, hold = passes[-1].preset, passes[-1].record.hold
    presets = {"below": final * (1 - SPREAD), "above": final * (1 + SPREAD)}
    start = children_cpu()
    with ThreadPoolExecutor(max_workers=max(1, min(int(jobs), 2))) as pool:
        futures = {name: pool.submit(long_run, header, netlist, crystal, vdd, value, hold, folder / name, stop)
                   for name, value in presets.items()}
        below, above = futures["below"].result(), futures["above"].result()
    long_cpu = children_cpu() - start
    rows = compare(bench, below.values, above.values)
    return Result(corner_name, len(passes), error, final, bench, below, above, rows, bench_cpu, long_cpu, stop)


UNITS = {"arm_ma": "mA", "xout_vpp": "Vpp", "idd_ua": "uA", "freq_ppm": "ppm"}


def report(result, command):
    """The comparison as reStructuredText for the osc notes, with its misses."""
    lines = [f".. Generated by {command}; do not edit.", "",
             f"``{command}`` at {result.corner}: the bench settled in {result.passes} passes "
             f"(remaining error {result.settle_error * 100:.3f} %) at a preset of {result.preset:.6g} V, in "
             f"{result.bench_cpu:.0f} CPU s. Its last pass's deck then ran for {result.stop * 1e3:g} ms at its step from "
             f"{result.below.preset:.6g} V and {result.above.preset:.6g} V, {SPREAD * 100:g} % either side, in "
             f"{result.long_cpu:.0f} CPU s for both; each was measured over its last cycles as the bench measures "
             f"its window. The witnesses kept {result.below.witness:.4f} and {result.above.witness:.4f} of the "
             f"amplitude that their Rm predicts. The filtered gate was held at the bench's last hold level throughout "
             f"and lay {result.below.gate_offset * 1e3:+.3f} and {result.above.gate_offset * 1e3:+.3f} mV from the "
             f"mirror diode at the end.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - Bench", "     - From below", "     - From above", "     - Bench against the "
             "farther"]
    for row in result.rows:
        unit = UNITS.get(row.name, "")
        worst = (f"{row.worst * 1e6:+.3f} ppm of the frequency" if row.name == "freq_ppm"
                 else f"{row.worst * 100:+.3f} %")
        lines += [f"   * - ``{row.name}`` ({unit})", f"     - {row.bench:.6g}", f"     - {row.below:.6g}",
                  f"     - {row.above:.6g}", f"     - {worst}"]
    lines.append("")
    missed = misses(result.rows)
    if missed:
        lines += [f"Miss: ``{row.name}`` differs by more than the bench's {LIMIT * 100:g} % settling limit." for row in missed]
    else:
        lines.append(f"Every figure is within the bench's {LIMIT * 100:g} % settling limit of both long runs.")
    return "\n".join(lines) + "\n", missed
