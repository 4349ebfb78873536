"""The block's noise sources as short-circuit noise currents at XIN and XOUT, and their modulation over the cycle."""

import math
import re
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from milcos.sim.spice import raw_header, spice_number
from milcos.model.tables import TableError

SENSE = "* pins held by the noise bench"
NODES = ("xin", "xout")
SUPPLIES = ("vdd", "vss", "0", "en")
FET_MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
RESISTOR = re.compile(r"sky130_fd_pr__res_")
# offsets at which the baseband noise is read, per decade
PER_DECADE = 4


class SourceError(RuntimeError):
    pass


# the netlist

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple
    length: float

    @property
    def kind(self):
        return FET_MODELS.get(self.model)

    @property
    def short_model(self):
        return self.model.replace("sky130_fd_pr__", "")

    def label(self):
        if self.kind:
            drain, gate, source = self.nets[:3]
            return f"{self.name} {self.short_model} d={drain} g={gate} s={source}"
        return f"{self.name} {self.short_model} " + "-".join(self.nets)


def read_block(path, cell="pierce_xo"):
    """The top cell's devices, by instance name in lower case, from a SPICE netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SourceError(f"cannot read {path}: {error}") from None
    text = re.sub(r"\n\+", " ", text)
    inside, ports, devices = False, None, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside, ports = True, [word.lower() for word in words[2:]]
            continue
        if inside and head.startswith(".ends"):
            inside = False
            continue
        if inside and head.startswith("x"):
            nets = [word.lower() for word in words[1:] if "=" not in word]
            if len(nets) < 2:
                raise SourceError(f"{path}: garbled device line '{line.strip()}'")
            lengths = [word.split("=", 1)[1].strip("'") for word in words if word.lower().startswith("l=")]
            length = spice_number(lengths[0]) if lengths else math.nan
            if length is None:
                raise SourceError(f"{path}: garbled length in '{line.strip()}'")
            devices[head] = Device(head, nets[-1], tuple(nets[:-1]), length)
    if ports is None:
        raise SourceError(f"{path} holds no subcircuit {cell}")
    if not devices:
        raise SourceError(f"{path}: {cell} holds no devices")
    missing = [node for node in NODES if node not in ports]
    if missing:
        raise SourceError(f"{path}: {cell} has no port {', '.join(missing)}")
    return ports, devices


def port_map(ports):
    """The block's port names, in order, against the bench's nets (vdd 0 xin xout en)."""
    names = {"vdd": "vdd", "vss": "0", "xin": "xin", "xout": "xout", "en": "en"}
    if sorted(ports) != sorted(names):
        raise SourceError(f"the block's ports are {' '.join(ports)}, not VDD VSS XIN XOUT EN")
    return " ".join(names[port] for port in ports)


def path_fet(devices, node):
    """The transistor through which the bias reaches a pin: its drain on the pin, its gate off both pins."""
    found = [device for device in devices.values()
             if device.kind and node in (device.nets[0], device.nets[2]) and device.nets[1] not in NODES]
    if len(found) > 1:
        raise SourceError(f"more than one transistor feeds {node}: {', '.join(item.name for item in found)}")
    return found[0] if found else None


def groups(devices):
    """'pin' for devices on XIN or XOUT or on resistor chains between them, 'bias' for those reached from
    the gate of a pin's current source, 'other' for the rest."""
    group = {}
    # resistor chains from the pins through their inner nets
    chain, queue = set(), deque(NODES)
    while queue:
        net = queue.popleft()
        for device in devices.values():
            if RESISTOR.match(device.model) and net in device.nets[:2] and device.name not in chain:
                chain.add(device.name)
                queue.extend(item for item in device.nets[:2] if item not in NODES and item not in SUPPLIES)
    for device in devices.values():
        if device.name in chain or any(net in NODES for net in device.nets):
            group[device.name] = "pin"
    # the bias chain, from each path transistor's gate through every net but the supplies and pins
    seen = set()
    queue = deque(fet.nets[1] for fet in (path_fet(devices, node) for node in NODES) if fet)
    while queue:
        net = queue.popleft()
        if net in seen or net in SUPPLIES or net in NODES:
            continue
        seen.add(net)
        for device in devices.values():
            if net in device.nets and device.name not in group:
                group[device.name] = "bias"
                queue.extend(device.nets)
    return {name: group.get(name, "other") for name in devices}


# the bench

# The kit's res_xhigh_po body is a resistor whose value depends on its own voltage, and ngspice
# makes such a resistor noiseless, so .noise would see only the heads. The noise bench therefore
# wraps each one: its body's 4kT/R comes from a plain resistor of the body's value at the corner
# and temperature (the kit's own equations at zero bias, less the heads), whose conductance a
# noiseless resistor of the opposite sign takes back out.
XHIGH = re.compile(r"\bsky130_fd_pr__res_xhigh_po_(\d+)p(\d+)\b")
XHIGH_NOISE = """.subckt noisy_xhigh_po_{tag} r0 r1 sub l=1 mult=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po_{tag} l={{l}} mult={{mult}}
rthermal r0 r1 xhigh_body r={{{body}}}
rcancel r0 r1 xhigh_body r={{-{body}}} noisy=0
.ends noisy_xhigh_po_{tag}"""
XHIGH_MODEL = ".model xhigh_body r tc1={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2=2.7e-6 tnom=25"


def xhigh_body(width):
    """The kit's zero-bias body resistance of res_xhigh_po of this width, as an ngspice expression in l and mult."""
    return (f"sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)/(({width:g}-0.056+2*sw_polycd)"
            f"-0.0672*{max(0.69 - width, 0.0):.6g})/mult")


def with_noisy_xhigh(text):
    """The netlist's text with every res_xhigh_po wrapped so that its body's thermal noise is counted."""
    tags = sorted(set(XHIGH.findall(text)))
    if not tags:
        return text
    wrappers = [XHIGH_MODEL]
    for whole, fraction in tags:
        tag = f"{whole}p{fraction}"
        wrappers.append(XHIGH_NOISE.format(tag=tag, body=xhigh_body(float(f"{whole}.{fraction}"))))
    return XHIGH.sub(lambda match: f"noisy_xhigh_po_{match.group(1)}p{match.group(2)}", text) + "\n" + \
        "\n".join(wrappers) + "\n"


def noise_deck(header, netlist, ports, vdd, offsets, carrier):
    """The noise bench's deck: the operating point, then .noise at the offsets and at the carrier for
    each pin and their sum."""
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SourceError(f"cannot read {netlist}: {error}") from None
    lines = ["* noise: short-circuit noise currents at XIN and XOUT, EN high",
             f".include {Path(header).resolve()}", with_noisy_xhigh(text),
             f"Vdd vdd 0 {vdd:g}", f"Ven en 0 {vdd:g}", f"Xdut {port_map(ports)} pierce_xo",
             SENSE,
             "Rsense_xin xin sense_xin 1 noisy=0", "Chold_xin sense_xin 0 1",
             "Rsense_xout xout sense_xout 1 noisy=0", "Chold_xout sense_xout 0 1",
             "Esum_a sum_a 0 xin sense_xin 1", "Esum sum sum_a xout sense_xout 1",
             "Vprobe probe 0 dc 0 ac 1", "Rprobe probe 0 1k noisy=0",
             ".control", "set filetype=ascii", "op", "write op.raw"]
    low, high = offsets[0], offsets[-1]
    decades = math.log10(high / low)
    # ngspice 45 numbers the plots: a sweep leaves its spectra and then its integrated noise, a single
    # frequency its spectra alone; read_spectra checks the frequencies of what was written
    plot = 1
    for name, output in (("xin", "v(xin,sense_xin)"), ("xout", "v(xout,sense_xout)"), ("sum", "v(sum)")):
        lines += [f"noise {output} vprobe dec {PER_DECADE} {low:g} {high:g} 1", f"setplot noise{plot}",
                  f"write {name}_offsets.raw",
                  f"noise {output} vprobe lin 1 {carrier:.9g} {carrier:.9g} 1", f"setplot noise{plot + 2}",
                  f"write {name}_carrier.raw"]
        plot += 3
    if not decades > 0:
        raise SourceError("the offsets must rise")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_raw(path):
    """Vectors of an ngspice ASCII raw file with one plot, each checked for count and value."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SourceError(f"cannot read {path.name}: {error}") from None
    header, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise SourceError(f"{path.name}: no Values section")
    names, points = raw_header(header, path.name, SourceError)
    count = len(names)
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise SourceError(f"{path.name}: {len(tokens)} values for {points} points of {count} variables")
    del tokens[::count + 1]
    try:
        rows = np.array(tokens, dtype=float).reshape(points, count)
    except ValueError:
        raise SourceError(f"{path.name}: a value is not a number") from None
    if not np.all(np.isfinite(rows)):
        raise SourceError(f"{path.name}: a value is not finite")
    return {name: rows[:, column] for column, name in enumerate(names)}


def generators(vectors):
    """Squared densities per (device, class), class 'flicker' or 'thermal', summed over generators.

    A vector is a generator when its name is another vector's name (the device's total) followed by
    '.' or '_' and a generator's name; totals are left out, so nothing is counted twice.
    """
    names = [name for name in vectors if name.startswith("onoise")and name != "onoise_spectrum"]
    totals = {name for name in names if any(other.startswith(name + ".") or other.startswith(name + "_")
                                            for other in names if other != name)}
    found = {}
    for name in names:
        if name in totals:
            continue
        match = re.search(r"xdut\.(x[^.]+)", name)
        if not match:
            raise SourceError(f"noise vector {name} names no device of the block")
        kind = "flicker" if re.search(r"[._]1overf$", name) else "thermal"
        key = (match.group(1), kind)
        found[key] = found.get(key, 0.0) + vectors[name] ** 2
    if not found:
        raise SourceError("the noise run gave no device contributions")
    return found


@dataclass(frozen=True)
class Spectra:
    """Noise current densities (A^2/Hz) per (device, class): at the offsets, and at the carrier,
    each a 2x2 matrix over (XIN, XOUT) with the real cross-spectrum off the diagonal."""

    offsets: np.ndarray
    baseband: dict
    carrier: dict
    operating_point: dict


def read_spectra(folder, offsets, carrier):
    """The three noise runs' spectra, each checked to lie at the offsets asked for and at the carrier."""
    folder = Path(folder)
    matrices = {}
    for where, asked in (("offsets", np.asarray(offsets, dtype=float)), ("carrier", np.array([carrier]))):
        parts = {name: parse_raw(folder / f"{name}_{where}.raw") for name in ("xin", "xout", "sum")}
        if any("frequency" not in vectors for vectors in parts.values()):
            raise SourceError(f"a {where} file holds no frequency; ngspice wrote another plot")
        frequencies = parts["xin"]["frequency"]
        if frequencies.shape != asked.shape or not np.allclose(frequencies, asked, rtol=1e-6):
            raise SourceError(f"the {where} noise lies at {frequencies} Hz, not at {asked} Hz")
        if any(not np.array_equal(parts[name]["frequency"], frequencies) for name in parts):
            raise SourceError(f"the {where} runs were taken at different frequencies")
        densities = {name: generators(vectors) for name, vectors in parts.items()}
        keys = set().union(*densities.values())
        table = {}
        for key in keys:
            xin = densities["xin"].get(key, np.zeros_like(frequencies))
            xout = densities["xout"].get(key, np.zeros_like(frequencies))
            total = densities["sum"].get(key, np.zeros_like(frequencies))
            cross = (total - xin - xout) / 2
            table[key] = np.array([[xin, cross], [cross, xout]])
        matrices[where] = (frequencies, table)
    op = parse_raw(folder / "op.raw")
    voltages = {name[2:-1] if name.startswith("v(") else name: float(values[0]) for name, values in op.items()}
    return Spectra(matrices["offsets"][0], matrices["offsets"][1], matrices["carrier"][1], voltages)


def switch_open(spectra, vdd, net="xdut.ready"):
    """The noise bench's operating point has READY high, so that .noise sees the filter with its
    bypass switch open."""
    ready = spectra.operating_point.get(net)
    if ready is None:
        raise SourceError(f"the noise bench's operating point holds no {net}")
    if not ready > vdd / 2:
        raise SourceError(f"{net} is {ready:.3g} V at the noise bench's operating point; the bypass switch is closed")
    return ready


# modulation over the cycle

def density(table, device, kind, vgs, vds):
    """Noise density of a transistor per um at a bias, from the tables.

    Inside the noise grid the tables are read directly. Outside it, the density at the nearest grid
    point is scaled by (gm + gds) for the thermal part and by the drain current squared for flicker,
    both from the finer small-signal grid; gate and drain voltages beyond that grid are clamped to it.
    """
    quantity = "thermal" if kind == "thermal" else "flicker"
    gates, drains = table.noise_vgs, table.noise_vds
    inside = (min(max(vgs, gates[0]), gates[-1]), min(max(vds, drains[0]), drains[-1]))
    clamp = (min(max(vgs, table.vgs[0]), table.vgs[-1]), min(max(vds, table.vds[0]), table.vds[-1]))
    try:
        base = table.point(device.kind, device.length, *inside)
        here = table.point(device.kind, device.length, *clamp, noise=False)
    except TableError as error:
        raise SourceError(f"{device.name}: {error}") from None
    if quantity == "thermal":
        scale = (here["gm"] + here["gds"]) / (base["gm"] + base["gds"])
    else:
        scale = (here["id"] / base["id"]) ** 2
    return base[quantity] * scale


def bias_of(device, voltages, vdd):
    """VGS and VDS of a transistor (magnitudes for a pfet) from net voltages.

    An extracted netlist does not tell drain from source, so the source is taken as the lower of the
    two for an nfet and the higher for a pfet.
    """
    first, gate, second = (voltages[net] for net in device.nets[:3])
    if device.kind == "pfet":
        source, drain = max(first, second), min(first, second)
        return source - gate, source - drain
    source, drain = min(first, second), max(first, second)
    return gate - source, drain - source


def net_voltages(operating_point, vdd):
    voltages = {"vdd": vdd, "vss": 0.0, "0": 0.0, "en": vdd}
    for name, value in operating_point.items():
        if name.startswith("xdut."):
            voltages[name[len("xdut."):]] = value
    for node in NODES:
        if node not in operating_point:
            raise SourceError(f"the operating point holds no {node}")
        voltages[node] = operating_point[node]
    return voltages


def modulation(device, kind, table, operating, waveforms, vdd):
    """sqrt of the density's ratio over the cycle to its value at the operating point."""
    at_rest = density(table, device, kind, *bias_of(device, operating, vdd))
    if not at_rest > 0:
        raise SourceError(f"{device.name} has no {kind} noise at its operating point")
    samples = len(next(iter(waveforms.values())))
    ratio = np.empty(samples)
    for index in range(samples):
        voltages = dict(operating, **{node: float(values[index]) for node, values in waveforms.items()})
        ratio[index] = density(table, device, kind, *bias_of(device, voltages, vdd)) / at_rest
    return np.sqrt(ratio)


def gm_modulation(device, table, operating, waveforms, vdd):
    """The transistor's gm over the cycle against its gm at the operating point."""
    def gm(voltages):
        vgs, vds = bias_of(device, voltages, vdd)
        vgs = min(max(vgs, table.vgs[0]), table.vgs[-1])
        vds = min(max(vds, table.vds[0]), table.vds[-1])
        try:
            return table.point(device.kind, device.length, vgs, vds, noise=False)["gm"]
        except TableError as error:
            raise SourceError(f"{device.name}: {error}") from None

    at_rest = gm(operating)
    samples = len(next(iter(waveforms.values())))
    return np.array([gm(dict(operating, **{node: float(values[index]) for node, values in waveforms.items()}))
                     for index in range(samples)]) / at_rest


def modulations(devices, spectra, table, waveforms, vdd):
    """Modulation over the cycle for each (device, class) that the spectra hold."""
    operating = net_voltages(spectra.operating_point, vdd)
    group = groups(devices)
    path = path_fet(devices, "xout")
    samples = len(next(iter(waveforms.values())))
    through_path = gm_modulation(path, table, operating, waveforms, vdd) if path else np.ones(samples)
    found = {}
    for name, kind in spectra.baseband:
        if name not in devices:
            raise SourceError(f"the noise run names {name}, which the netlist does not hold")
        device = devices[name]
        if group[name] == "pin" and device.kind:
            found[(name, kind)] = modulation(device, kind, table, operating, waveforms, vdd)
        elif group[name] == "bias":
            found[(name, kind)] = through_path
        else:
            found[(name, kind)] = np.ones(samples)
    return found, group
