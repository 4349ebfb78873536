"""Start-up, shut-down, leakage and opening step of the quiet-bias filter, at every corner."""

import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from milcos.design import ROOT, DesignError, load_crystal
from milcos.sim.corners import load_corners
from milcos.sim.spice import SpiceError, corner_deck, figure, run, wrdata_rows, wrdata_values

START_DECK = ROOT / "benches" / "quiet_start.sp"
MAP_DECK = ROOT / "benches" / "quiet_map.sp"
EXTRACTED = ROOT / "build" / "extracted_merged" / "pierce_xo.spice"
RUN_DIR = ROOT / "build" / "quiet"
TABLE = ROOT / "doc" / "quiet_bias_corners.rst"

# EN rises at ENABLE and falls at DISABLE, each edge 10 ns; the ramp takes VDD from 0 V to the corner's
ENABLE = 1e-6
DISABLE = 71e-6
ENABLE_STOP = 81e-6
RAMP = 10e-6
RAMP_STOP = 75e-6
EDGE = 10e-9
STEP = 20e-9
MAP_STEP = 2e-3
LOWEST_SUPPLY = 1.62

# limits
POLE_LIMIT = 300.0
START_LIMIT = 50e-6
START_BAND = 0.10
STOP_LIMIT = 5e-6
STOP_FRACTION = 0.01
SHIFT_LIMIT = 0.02
# The step at the switch's opening is the filtered gate against the mirror diode this long after
# READY rises; the diode's node rings for about 1 us with the switch's charge.
OPENING_DELAY = 2e-6

COLUMNS = ("time", "v(vdd)", "v(xdut.filtered_gate)", "v(xdut.ibias)", "v(xdut.ready)", "v(en)")


class QuietError(RuntimeError):
    pass


@dataclass(frozen=True)
class Trace:
    time: np.ndarray
    supply: np.ndarray
    gate: np.ndarray
    ibias: np.ndarray
    ready: np.ndarray
    enable: np.ndarray


@dataclass(frozen=True)
class CoreMap:
    """Core current against the source's VSG at the corner's supply, from the forced-gate sweep."""

    vsg: np.ndarray
    current: np.ndarray

    def __call__(self, vsg):
        vsg = np.asarray(vsg, dtype=float)
        if np.any(vsg > self.vsg[-1] + 1e-9):
            raise QuietError(f"a VSG of {float(np.max(vsg)):.4g} V lies beyond the map's {self.vsg[-1]:.4g} V")
        return np.interp(vsg, self.vsg, self.current, left=0.0)


@dataclass(frozen=True)
class Result:
    corner: str
    pole_hz: float
    current_ua: float
    start_us: float
    ramp_us: float
    stop_us: float
    ready_us: float
    leakage_pct: float
    opening_pct: float

    def misses(self):
        found = []
        if not self.pole_hz <= POLE_LIMIT:
            found.append(f"the filter's pole lies at {self.pole_hz:.4g} Hz, over {POLE_LIMIT:g} Hz")
        if not self.start_us <= START_LIMIT * 1e6:
            found.append(f"core current {self.start_us:.3g} us after EN rises, over {START_LIMIT * 1e6:g} us")
        if not self.ramp_us <= START_LIMIT * 1e6:
            found.append(f"core current {self.ramp_us:.3g} us after VDD passes {LOWEST_SUPPLY:g} V, "
                         f"over {START_LIMIT * 1e6:g} us")
        if not self.stop_us <= STOP_LIMIT * 1e6:
            found.append(f"core stops {self.stop_us:.3g} us after EN falls, over {STOP_LIMIT * 1e6:g} us")
        for name, value in (("leakage", self.leakage_pct), ("the step at opening", self.opening_pct)):
            if not abs(value) < SHIFT_LIMIT * 100:
                found.append(f"{name} moves the core current {value:+.3g} %, not under {SHIFT_LIMIT:.0%}")
        return found


# reading

def read_trace(path):
    rows = wrdata_rows(path, QuietError)
    if not rows or [field.lower() for field in rows[0]] != list(COLUMNS):
        raise QuietError(f"{Path(path).name} does not begin with the header '{' '.join(COLUMNS)}'")
    values = wrdata_values(rows[1:], len(COLUMNS), Path(path).name, QuietError)
    if len(values) < 10 or not np.all(np.diff(values[:, 0]) > 0):
        raise QuietError(f"{Path(path).name} holds no rising time record")
    return Trace(*values.T)


def read_map(path):
    rows = wrdata_rows(path, QuietError)
    if not rows or len(rows[0]) != 3 or [field.lower() for field in rows[0][1:]] != ["vsg", "supply"]:
        raise QuietError(f"{Path(path).name} does not carry the columns vsg and supply")
    values = wrdata_values(rows[1:], 3, Path(path).name, QuietError)
    order = np.argsort(values[:, 1])
    vsg, supply = values[order, 1], values[order, 2]
    if len(vsg) < 10 or not np.all(np.diff(vsg) > 0):
        raise QuietError(f"{Path(path).name} holds no rising VSG sweep")
    if not vsg[0] <= 1e-6:
        raise QuietError(f"{Path(path).name} does not reach VSG = 0, where the core is off")
    # at VSG = 0 the source is off, so what is left is the rest of the block's current
    current = supply - supply[0]
    if not np.all(np.diff(current) >= -1e-9):
        raise QuietError(f"{Path(path).name}: the supply current falls as the source's VSG rises")
    return CoreMap(vsg, current)


# measures

def settling_time(time, current, final, band, start):
    """Time from start to the last point outside band of final; infinite if the record ends outside it."""
    if not final > 0:
        raise QuietError(f"a final core current of {final:.3g} A")
    after = time >= start
    outside = np.abs(current[after] / final - 1) > band
    if not np.any(after):
        raise QuietError("the record ends before the edge")
    if outside[-1]:
        return np.inf
    if not np.any(outside):
        return 0.0
    return float(time[after][np.nonzero(outside)[0][-1]] - start)


def stopping_time(time, current, final, fraction, start):
    """Time from start to the last point at or above fraction of final; infinite if it is still there at the end."""
    after = time >= start
    if not np.any(after):
        raise QuietError("the record ends before the edge")
    above = current[after] >= fraction * final
    if above[-1]:
        return np.inf
    if not np.any(above):
        return 0.0
    return float(time[after][np.nonzero(above)[0][-1]] - start)


def crossing(time, values, level, start=0.0):
    """First time at or after start that values reach level."""
    found = np.nonzero((time >= start) & (values >= level))[0]
    if not len(found):
        raise QuietError(f"the record never reaches {level:.3g} after {start * 1e6:.3g} us")
    return float(time[found[0]])


def at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise QuietError(f"{moment * 1e6:.3g} us lies outside the record")
    return float(np.interp(moment, time, values))


def measure(corner, vdd, operating, enable, ramp, core, pole=math.nan):
    """The figures of one corner from its operating point (gate and ibias in V), its two traces, its map
    and the filter's pole in Hz."""
    gate, ibias = operating
    final = float(core(vdd - gate))
    if not final > 0:
        raise QuietError(f"{corner}: no core current at the operating point")
    leakage = (core(vdd - gate) - core(vdd - ibias)) / final * 100

    enable_current = core(enable.supply - enable.gate)
    start = settling_time(enable.time, np.where(enable.time < DISABLE, enable_current, final), final, START_BAND,
                          ENABLE)
    stop = stopping_time(enable.time, enable_current, final, STOP_FRACTION, DISABLE + EDGE)

    opened = crossing(enable.time, enable.ready, vdd / 2, ENABLE)
    if opened >= DISABLE:
        raise QuietError(f"{corner}: READY did not rise while EN was high")
    moment = opened + OPENING_DELAY
    opening = (core(vdd - at(enable.time, enable.gate, moment)) - core(vdd - at(enable.time, enable.ibias, moment))) \
        / final * 100

    passed = crossing(ramp.time, ramp.supply, LOWEST_SUPPLY - 1e-6)
    ramp_current = core(np.clip(ramp.supply - ramp.gate, 0, None))
    ramped = settling_time(ramp.time, ramp_current, final, START_BAND, passed)
    return Result(corner, pole, final * 1e6, start * 1e6, ramped * 1e6, stop * 1e6, (opened - ENABLE) * 1e6,
                  float(leakage), float(opening))


# runs

def fields(vdd, crystal):
    return {
        "vdd": f"{vdd:g}", "crystal_cpin": f"{crystal.c_pin:.9g}", "crystal_c0": f"{crystal.c0:.9g}",
        "enable": f"{ENABLE:.9g}", "enable_edge": f"{ENABLE + EDGE:.9g}", "disable": f"{DISABLE:.9g}",
        "disable_edge": f"{DISABLE + EDGE:.9g}", "enable_stop": f"{ENABLE_STOP:.9g}", "ramp": f"{RAMP:.9g}",
        "ramp_stop": f"{RAMP_STOP:.9g}", "step": f"{STEP:.9g}", "map_step": f"{MAP_STEP:.9g}",
    }


def fill(template, values):
    body = Path(template).read_text().split("\n", 1)[1]
    for name, value in values.items():
        body = body.replace("{" + name + "}", value)
    if "{" in body:
        raise QuietError(f"{Path(template).name} has a field that nothing fills")
    return body


def run_corner(corner, netlist, folder, crystal, seed=None):
    name = corner.name if seed is None else f"{corner.name}_sample_{seed}"
    where = Path(folder) / name
    values = fields(corner.vdd, crystal)
    output = run(corner_deck("quiet_start", corner, [netlist], fill(START_DECK, values), seed), where / "start")
    operating = (figure(output, "gate_v"), figure(output, "ibias_v"))
    if not figure(output, "ready_v") > corner.vdd / 2:
        raise QuietError(f"{name}: READY is low at the operating point with EN high")
    run(corner_deck("quiet_map", corner, [netlist], fill(MAP_DECK, values), seed), where / "map")
    return measure(name, corner.vdd, operating, read_trace(where / "start" / "enable.txt"),
                   read_trace(where / "start" / "ramp.txt"), read_map(where / "map" / "map.txt"),
                   figure(output, "pole_hz"))


def run_corners(corners=None, netlist=EXTRACTED, folder=RUN_DIR, jobs=None, crystal=None):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DesignError(f"no block at {netlist}; run 'make layouts'")
    crystal = crystal or load_crystal()
    corners = corners or load_corners()
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        return list(pool.map(lambda corner: run_corner(corner, netlist, folder, crystal), corners))


def worst(results, name, sign=1):
    """The result with the greatest value of a figure times sign; the first one on a tie."""
    if not results:
        raise QuietError("no results")
    return max(results, key=lambda result: sign * getattr(result, name))


def table(results, command):
    lines = [
        ".. Generated by make quiet (milcos quiet); do not edit.",
        "",
        f"``{command}`` gave these figures on the extracted block.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Pole (Hz)",
        "     - Core current (uA)",
        "     - READY after EN (us)",
        "     - Within 10 % after EN (us)",
        "     - Within 10 % after the ramp (us)",
        "     - Stopped after EN falls (us)",
        "     - Leakage (%)",
        "     - Step at opening (%)",
    ]
    for item in results:
        lines += [f"   * - {item.corner}", f"     - {item.pole_hz:.1f}", f"     - {item.current_ua:.1f}", f"     - {item.ready_us:.2f}",
                  f"     - {item.start_us:.2f}", f"     - {item.ramp_us:.2f}", f"     - {item.stop_us:.2f}",
                  f"     - {item.leakage_pct:+.3f}", f"     - {item.opening_pct:+.3f}"]
    pole = worst(results, "pole_hz")
    slowest = worst(results, "start_us")
    ramp = worst(results, "ramp_us")
    stop = worst(results, "stop_us")
    leak = max(results, key=lambda item: abs(item.leakage_pct))
    step = max(results, key=lambda item: abs(item.opening_pct))
    lines += ["", f"The filter's pole lies at most at {pole.pole_hz:.1f} Hz ({pole.corner}). The core current settles at most {slowest.start_us:.2f} us after EN rises ({slowest.corner}) and "
                  f"{ramp.ramp_us:.2f} us after the supply passes {LOWEST_SUPPLY:g} V ({ramp.corner}), and stops at most "
                  f"{stop.stop_us:.2f} us after EN falls ({stop.corner}). The leakage across the filter resistor moves "
                  f"the core current by at most {leak.leakage_pct:+.3f} % ({leak.corner}) and the switch's opening by "
                  f"{step.opening_pct:+.3f} % ({step.corner})."]
    misses = [f"{item.corner}: {miss}" for item in results for miss in item.misses()]
    lines.append("Every corner meets its limits." if not misses else "Misses: " + "; ".join(misses) + ".")
    return "\n".join(lines) + "\n", misses
