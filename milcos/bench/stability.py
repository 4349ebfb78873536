"""Loop gain of a feedback loop broken at one net, by Middlebrook's double injection in ngspice."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from milcos.design import DesignError, load_crystal
from milcos.sim.spice import SpiceError, run, wrdata_rows, wrdata_values

NET = "pgate"
DRIVER_SUFFIX = "_driver"
VOLTAGE_SOURCE = "vloop_inject"
CURRENT_SOURCE = "iloop_inject"
SWEEP = "dec 50 1 10g"
MIN_POINTS = 20

# The block at its DC operating point with EN high, crystal pins loaded by the pad and C0
# as in the nr bench. The motional arm is left out, because it is open at DC.
PIERCE_FIXTURE = """Vdd vdd 0 dc {{vdd}}
Ven en 0 dc {{vdd}}
Xdut vdd 0 xin xout en pierce_xo
Cpin_in xin 0 {c_pin:.9g}
Cpin_out xout 0 {c_pin:.9g}
C0 xin xout {c0:.9g}
"""


class StabilityError(RuntimeError):
    pass


def pierce_fixture(crystal=None):
    """PIERCE_FIXTURE with the pin and C0 values of a crystal, the design crystal if none is given."""
    crystal = crystal or load_crystal()
    return PIERCE_FIXTURE.format(c_pin=crystal.c_pin, c0=crystal.c0)


@dataclass
class Split:
    text: str
    subckt: str
    path: list
    driver: list
    load: list


@dataclass
class Margin:
    degrees: float
    crossover_hz: float
    low_gain: complex
    crossings: list


# netlist reading

def logical_lines(text):
    """Each line with its continuations joined, and the indices of its first and last physical line."""
    lines = text.splitlines()
    start = None
    joined = ""
    for index, line in enumerate(lines):
        if line.startswith("+") and start is not None:
            joined += " " + line[1:]
            continue
        if start is not None:
            yield start, index - 1, joined
        start, joined = index, line
    if start is not None:
        yield start, len(lines) - 1, joined


def tokens(line):
    """Whitespace-separated fields, keeping quoted and braced expressions whole."""
    fields = []
    current = ""
    depth = 0
    quote = None
    for char in line:
        if quote:
            current += char
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
            current += char
        elif char == "{":
            depth += 1
            current += char
        elif char == "}":
            depth -= 1
            current += char
        elif char.isspace() and depth == 0:
            if current:
                fields.append(current)
            current = ""
        else:
            current += char
    if current:
        fields.append(current)
    return fields


def strip_comment(line):
    """Drops an inline '$' or ';' comment, as Magic writes after parasitic capacitors."""
    match = re.search(r"\s[$;]", line)
    return line[:match.start()] if match else line


def instance_fields(fields):
    """Nodes and subcircuit name of an X line."""
    end = len(fields)
    for index, field in enumerate(fields):
        if "=" in field or field.lower() == "params:":
            end = index
            break
    if end < 3:
        raise StabilityError(f"cannot read the instance '{' '.join(fields)}'")
    return fields[1:end - 1], fields[end - 1]


# nodes by element letter
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2, "e": 4, "g": 4, "m": 4}
CONTROLLED_OUTPUTS = set("bfheg")
FET = re.compile(r"[np]fet", re.IGNORECASE)


def terminals(fields, defined):
    """Each node of an element with the side of the break it goes to, or None where no rule applies.

    MOS drains and sources and the outputs of controlled sources drive. Gates, bulks, passives and kit
    devices other than MOS load. An instance of a subcircuit from the same netlist has no rule, because
    its inside is not looked at.
    """
    kind = fields[0][0].lower()
    if kind == "x":
        nodes, subckt = instance_fields(fields)
        if subckt.lower() in defined:
            return [(node, None) for node in nodes]
        if FET.search(subckt):
            return [(node, "driver" if position in (0, 2) else "load") for position, node in enumerate(nodes)]
        return [(node, "load") for node in nodes]
    if kind not in NODE_COUNTS:
        return [(node, None) for node in fields[1:4]]
    nodes = fields[1:1 + NODE_COUNTS[kind]]
    if kind == "m":
        return [(node, "driver" if position in (0, 2) else "load") for position, node in enumerate(nodes)]
    if kind in CONTROLLED_OUTPUTS:
        return [(node, "driver" if position < 2 else "load") for position, node in enumerate(nodes)]
    return [(node, "load") for node in nodes]


def read_subckts(text):
    """Subcircuit name -> (ports, [(first, last, fields)]) for every definition in the text."""
    subckts = {}
    current = None
    for first, last, line in logical_lines(text):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        fields = tokens(strip_comment(stripped))
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise StabilityError(f"a .subckt line without a name: '{stripped}'")
            if current is not None:
                raise StabilityError(f"subcircuit {fields[1]} is defined inside {current}")
            current = fields[1].lower()
            ports = [field.lower() for field in fields[2:] if "=" not in field and field.lower() != "params:"]
            subckts[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            subckts[current][1].append((first, last, fields))
    return subckts


def instance_path(subckts, top, owner):
    """Instance names from the top cell down to the subcircuit that owns the net; exactly one path."""
    paths = []

    def walk(name, path, seen):
        if name == owner:
            paths.append(path)
            return
        for _, _, fields in subckts[name][1]:
            if fields[0][0].lower() != "x":
                continue
            _, child = instance_fields(fields)
            child = child.lower()
            if child in subckts and child not in seen:
                walk(child, path + [fields[0].lower()], seen | {child})

    walk(top, [], {top})
    if len(paths) != 1:
        raise StabilityError(f"{len(paths)} instances of {owner} under {top}; the loop must be broken in exactly one")
    return paths[0]


def split_net(text, top, net=NET):
    """Splits net into a driver side (MOS drains and sources, controlled-source outputs) and a load side.

    The two sides are joined by a 0 V source that carries the voltage injection, and a current
    source into the load side carries the current injection. Both are placed in the subcircuit that
    owns the net, the voltage source with an AC magnitude of 1 and the current source with 0.
    """
    net = net.lower()
    top = top.lower()
    driver_net = net + DRIVER_SUFFIX
    subckts = read_subckts(text)
    if top not in subckts:
        raise StabilityError(f"no subcircuit {top} in the netlist")
    defined = set(subckts)

    owners = []
    for name, (ports, elements) in subckts.items():
        if any(node.lower() == net for _, _, fields in elements for node, _ in terminals(fields, defined)):
            owners.append(name)
    if len(owners) != 1:
        found = ", ".join(owners) if owners else "none"
        raise StabilityError(f"net {net} must belong to exactly one subcircuit (found: {found})")
    owner = owners[0]
    ports, elements = subckts[owner]
    if net in ports:
        raise StabilityError(f"net {net} is a port of {owner}, so part of it lies outside the break")

    names = {fields[0].lower() for _, _, fields in elements}
    nodes = {node.lower() for _, _, fields in elements for node, _ in terminals(fields, defined)}
    for name in (VOLTAGE_SOURCE, CURRENT_SOURCE):
        if name in names:
            raise StabilityError(f"{owner} already has an element named {name}")
    if driver_net in nodes:
        raise StabilityError(f"{owner} already has a net named {driver_net}")

    lines = text.splitlines()
    replacements = {}
    driver, load = [], []
    for first, last, fields in elements:
        sides = terminals(fields, defined)
        on_net = [side for node, side in sides if node.lower() == net]
        if not on_net:
            continue
        if None in on_net:
            raise StabilityError(f"cannot tell which side of the break {fields[0]} in {owner} is on")
        if "driver" in on_net:
            driver.append(fields[0])
            changed = list(fields)
            for position, (node, side) in enumerate(sides, start=1):
                if node.lower() == net and side == "driver":
                    changed[position] = driver_net
            replacements[first] = (last, " ".join(changed))
        if "load" in on_net:
            load.append(fields[0])
    if not driver:
        raise StabilityError(f"nothing drives {net} in {owner}")
    if not load:
        raise StabilityError(f"nothing loads {net} in {owner}")

    output = []
    current = None
    index = 0
    while index < len(lines):
        if index in replacements:
            last, line = replacements[index]
            output.append(line)
            index = last + 1
            continue
        line = lines[index]
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt" and len(fields) > 1:
            current = fields[1].lower()
        elif keyword == ".ends":
            if current == owner:
                output.append(f"{VOLTAGE_SOURCE} {net} {driver_net} dc 0 ac 1")
                output.append(f"{CURRENT_SOURCE} 0 {net} dc 0 ac 0")
            current = None
        output.append(line)
        index += 1
    return Split("\n".join(output) + "\n", owner, instance_path(subckts, top, owner), driver, load)


# deck and data

def loop_deck(split, fixture, instance, includes=(), sweep=SWEEP, net=NET):
    """Deck with the voltage injection run first and the current injection second, in one session."""
    path = ".".join([instance.lower()] + split.path)
    voltage = f"v.{path}.{VOLTAGE_SOURCE}"
    current = f"i.{path}.{CURRENT_SOURCE}"
    lines = ["* loop gain broken at " + net]
    lines += [f".include {include}" for include in includes]
    lines += [fixture.rstrip("\n"), split.text.rstrip("\n"), ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += [
        f"ac {sweep}",
        f"wrdata voltage_injection.txt v({path}.{net}{DRIVER_SUFFIX}) v({path}.{net})",
        f"alter @{voltage}[acmag] = 0",
        f"alter @{current}[acmag] = 1",
        f"ac {sweep}",
        f"wrdata current_injection.txt i({voltage})",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_wrdata(path, vectors):
    """Frequency and complex columns of a wrdata file with a single scale; anything else is an error."""
    path = Path(path)
    rows = wrdata_rows(path, StabilityError)
    if not rows or rows[0][0].lower() != "frequency":
        raise StabilityError(f"{path.name} has no header line")
    width = 1 + 2 * vectors
    if len(rows[0]) != width:
        raise StabilityError(f"{path.name} has {len(rows[0]) - 1} data columns, not {2 * vectors}")
    data = wrdata_values(rows[1:], width, path.name, StabilityError)
    if len(data) < MIN_POINTS:
        raise StabilityError(f"{path.name} holds {len(data)} points, fewer than {MIN_POINTS}")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise StabilityError(f"{path.name} frequencies are not positive and rising")
    return frequency, [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(vectors)]


def loop_gain(v_driver, v_load, i_driver, injected=1.0):
    """T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v_driver / v_load and Ti = i_driver / i_load.

    Both ratios are multiplied out, because an ideal current drive makes v_load zero and Tv infinite.
    i_driver is the current from the injection point into the driver side.
    """
    i_load = injected - i_driver
    numerator = -v_driver * i_driver - v_load * i_load
    denominator = i_driver * v_load - v_driver * i_load + 2 * v_load * i_load
    if np.any(denominator == 0):
        raise StabilityError("the two injections do not determine the loop gain at every frequency")
    return numerator / denominator


def phase_margin(frequency, gain):
    """Least of 180 + phase of T at every unity crossing, the phase unwrapped from its low-frequency value."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    low = gain[0]
    if abs(low) <= 1:
        raise StabilityError(f"the low-frequency loop gain is {abs(low):.3g}, not above 1")
    if low.real <= 0:
        raise StabilityError(f"the low-frequency loop gain {low:.3g} shows positive feedback")

    magnitude = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = []
    for k in range(len(gain) - 1):
        above, below = magnitude[k], magnitude[k + 1]
        if (above > 0) == (below > 0):
            continue
        fraction = above / (above - below)
        hertz = 10 ** (math.log10(frequency[k]) + fraction * (math.log10(frequency[k + 1]) - math.log10(frequency[k])))
        crossings.append((180 + phase[k] + fraction * (phase[k + 1] - phase[k]), hertz))
    if not crossings:
        raise StabilityError(f"the loop gain never crosses unity up to {frequency[-1]:.3g} Hz")
    if magnitude[-1] > 0:
        raise StabilityError(f"the loop gain is above unity again at {frequency[-1]:.3g} Hz, the end of the sweep")
    degrees, hertz = min(crossings)
    return Margin(degrees, hertz, low, crossings)


def measure(netlist, top, fixture, instance, folder, includes=(), net=NET, sweep=SWEEP):
    """Breaks net in the netlist text, runs both injections and returns the margin and the split."""
    folder = Path(folder)
    split = split_net(netlist, top, net)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("voltage_injection.txt", "current_injection.txt"):
        (folder / name).unlink(missing_ok=True)
    try:
        run(loop_deck(split, fixture, instance, includes, sweep, net), folder)
    except SpiceError as error:
        raise StabilityError(str(error)) from None

    frequency, (v_driver, v_load) = read_wrdata(folder / "voltage_injection.txt", 2)
    current_frequency, (i_driver,) = read_wrdata(folder / "current_injection.txt", 1)
    if len(current_frequency) != len(frequency) or not np.allclose(current_frequency, frequency, rtol=1e-6):
        raise StabilityError("the two injection runs have different frequencies")
    gain = loop_gain(v_driver, v_load, i_driver)

    # loop gain for plots and review
    with open(folder / "loop_gain.txt", "w") as handle:
        handle.write("frequency_hz magnitude_db phase_deg\n")
        phase = np.degrees(np.unwrap(np.angle(gain)))
        for hertz, value, degrees in zip(frequency, gain, phase):
            handle.write(f"{hertz:.6e} {20 * math.log10(abs(value)):.4f} {degrees:.3f}\n")
    return phase_margin(frequency, gain), split


# sign-off command bench

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m milcos.bench.stability",
                                     description="phase margin of the PTAT bias loop, for sign-off")
    parser.add_argument("--net", default=NET)
    parser.add_argument("--cell", default="pierce_xo")
    arguments = parser.parse_args(argv)

    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        print(f"stability: {error.args[0]} is not set; sign-off sets it for a command bench", file=sys.stderr)
        return 2
    try:
        text = Path(netlist).read_text()
        margin, split = measure(text, arguments.cell, pierce_fixture(), "xdut", folder, [header], arguments.net)
    except (OSError, DesignError, StabilityError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1

    print(f"loop broken at {arguments.net} in {split.subckt}")
    print(f"driver side: {' '.join(split.driver)}")
    print(f"load side: {' '.join(split.load)}")
    for degrees, hertz in margin.crossings:
        print(f"unity crossing at {hertz:.4g} Hz, margin {degrees:.2f} deg")
    print(f"bias_loop_gain_db = {20 * math.log10(abs(margin.low_gain)):.2f}")
    print(f"bias_crossover_mhz = {margin.crossover_hz / 1e6:.4g}")
    print(f"bias_pm_deg = {margin.degrees:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
