"""gm/ID tables of the sky130 1.8 V devices at the specification's corners."""

import bisect
import functools
import math
import os
import re
import resource
import tempfile
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from milcos.design import ROOT, DesignError
from milcos.sim import spice
from milcos.sim.corners import LIMITS, load_corners

TABLES = ROOT / "build" / "tables"

DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
LENGTHS = (0.15, 0.5, 1.0, 2.0)
WIDTH = 10.0

# grids in integer millivolts so that ngspice and numpy agree on every point
VGS = np.arange(0, 1801, 25) / 1000
VDS = np.arange(50, 2001, 50) / 1000
NOISE_VGS = np.arange(300, 1801, 100) / 1000
NOISE_VDS = np.array([0.3, 0.9, 1.5])
NOISE_FREQUENCIES = (1e3, 10e6)

SMALL_SIGNAL = ("id", "gm", "gds", "cgg", "cgs", "cgd", "cdb")
NOISE = ("thermal", "flicker")
QUANTITIES = SMALL_SIGNAL + NOISE
LOG_VGS = ("id", "gm", "gds", "thermal", "flicker")
LOG_VDS = ("gds",)
BSIM4 = ("id", "gm", "gds", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd")

RUN_TIMEOUT = 600
CHECK_TIMEOUT = 120
BISECTIONS = 60
NOISE_TAG = "milcos_noise"


class TableError(ValueError):
    pass


def table_corners(limits=LIMITS):
    """Distinct (process, temp) pairs of the limits file's corners, in order of first use."""
    try:
        corners = load_corners(limits)
    except DesignError as error:
        raise TableError(str(error)) from None
    pairs = []
    for corner in corners:
        pair = (corner.process, corner.temp)
        if pair not in pairs:
            pairs.append(pair)
    return pairs


def temp_label(temp):
    text = f"{abs(temp):g}".replace(".", "p")
    return f"m{text}" if temp < 0 else text


def table_path(process, temp, directory=None):
    return Path(directory or TABLES) / f"{process}_{temp_label(temp)}.npz"


def instance(device, index):
    return f"m.x{device[0]}{index}.m{DEVICES[device]}"


def deck(process, temp):
    lines = [f"* gm/ID sweep of the 1.8 V devices, {process} {temp} C", *spice.model_lines(process, temp), ""]

    # sweep sources; the pfet follows them as VSG and VSD below its supply
    lines += [
        "Vgs g 0 dc 0 ac 1",
        "Vds d 0 dc 0.9",
        "Vsup sup 0 2.0",
        "Egp sup gp g 0 1",
        "Edp sup dp d 0 1",
        "",
    ]

    # The drain sits on the sweep source through a large inductor and sees the 1-ohm noiseless resistor
    # at AC, so the voltage across that resistor is the drain current noise times one ohm.
    geometry = f"w={WIDTH:g} l={{length}} nf=1 ad={0.29 * WIDTH:g} as={0.29 * WIDTH:g} " \
               f"pd={2 * (WIDTH + 0.29):g} ps={2 * (WIDTH + 0.29):g} nrd={0.29 / WIDTH:g} nrs={0.29 / WIDTH:g}"
    for index, length in enumerate(LENGTHS):
        for device, drain, gate, rail in (("nfet", "d", "g", "0"), ("pfet", "dp", "gp", "sup")):
            name = f"{device[0]}{index}"
            lines += [
                f"L{name} {drain} d{name} 1k",
                f"R{name} d{name} a{name} 1 noisy=0",
                f"C{name} a{name} 0 1",
                f"X{name} d{name} {gate} {rail} {rail} {DEVICES[device]} {geometry.format(length=length)}",
            ]
    lines.append("")

    # Noise runs first, since a save list would also drop the noise vectors. The flicker generator is
    # read on its own: sky130's 1/f slope is shallow enough that it still lifts the total at 10 MHz.
    lines += [".control", f"foreach bias_vds {' '.join(f'{v:g}' for v in NOISE_VDS)}", "alter vds dc = $bias_vds",
              f"foreach bias_vgs {' '.join(f'{v:g}' for v in NOISE_VGS)}", "alter vgs dc = $bias_vgs"]
    low, high = NOISE_FREQUENCIES
    for index in range(len(LENGTHS)):
        for device in DEVICES:
            name = f"{device[0]}{index}"
            flicker = f"onoise.{instance(device, index)}.1overf"
            lines += [
                f"noise v(d{name},a{name}) vgs lin 2 {low:g} {high:g} 1",
                "setplot noise1",
                "let hertz = frequency",
                "let total = onoise_spectrum * onoise_spectrum",
                f"let flicker = {flicker} * {flicker}",
                "let white = total - flicker",
                f"echo {NOISE_TAG} {device} {index} $bias_vds $bias_vgs $&hertz $&total $&flicker $&white",
                "destroy all",
            ]
    lines += ["end", "end", ""]

    # DC sweep with the operating-point parameters of every device
    saves = ["v(g)", "v(d)"]
    for index in range(len(LENGTHS)):
        for device in DEVICES:
            saves += [f"@{instance(device, index)}[{name}]" for name in BSIM4]
    lines += [f"save {' '.join(saves)}",
              f"dc vgs {VGS[0]:g} {VGS[-1]:g} {VGS[1] - VGS[0]:g} vds {VDS[0]:g} {VDS[-1]:g} {VDS[1] - VDS[0]:g}",
              "set filetype=ascii", "write dc.raw", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: '{text}' is not finite")
    return value


def parse_raw(text, where="dc.raw"):
    """Vectors of an ngspice ASCII raw file, each checked for count and value."""
    # header
    header, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise TableError(f"{where}: no Values section")
    names, points = spice.raw_header(header, where, TableError, fields_per_variable=3)
    variables = len(names)

    # values, each point led by its number
    tokens = body.split()
    if len(tokens) != points * (variables + 1):
        raise TableError(f"{where}: {len(tokens)} values for {points} points of {variables} variables")
    numbering = tokens[::variables + 1]
    if numbering != [str(point) for point in range(points)]:
        raise TableError(f"{where}: the points are not numbered 0 to {points - 1}")
    del tokens[::variables + 1]
    try:
        rows = np.array(tokens, dtype=float).reshape(points, variables)
    except ValueError as error:
        raise TableError(f"{where}: {error}") from None
    if not np.all(np.isfinite(rows)):
        raise TableError(f"{where}: non-finite values")
    return {name: rows[:, column] for column, name in enumerate(names)}


def parse_noise(output, where="ngspice output"):
    """White drain current noise at 10 MHz and flicker at 1 kHz, keyed by (device, length index, vds, vgs)."""
    densities = {}
    for line in output.splitlines():
        if not line.startswith(NOISE_TAG):
            continue
        parts = line.split()
        if len(parts) != 13 or parts[1] not in DEVICES or not parts[2].isdigit():
            raise TableError(f"{where}: garbled noise line '{line}'")
        device, index = parts[1], int(parts[2])
        vds, vgs, low, high, *spectra = (number(value, where) for value in parts[3:])
        total, flicker, white = spectra[0:2], spectra[2:4], spectra[4:6]
        if not (math.isclose(low, NOISE_FREQUENCIES[0]) and math.isclose(high, NOISE_FREQUENCIES[1])):
            raise TableError(f"{where}: noise taken at {low:g} and {high:g} Hz")
        if min(spectra) <= 0:
            raise TableError(f"{where}: non-positive noise density in '{line}'")
        if not math.isclose(total[0], flicker[0] + white[0], rel_tol=1e-4):
            raise TableError(f"{where}: white and flicker do not add up to the total in '{line}'")
        key = (device, index, round(vds * 1000), round(vgs * 1000))
        if key in densities:
            raise TableError(f"{where}: noise printed twice for '{line}'")
        densities[key] = (white[1], flicker[0])
    return densities


def tabulate(vectors, densities, where):
    """Per-um arrays of both devices on the grids, pfet as magnitudes."""
    # sweep against the grid
    shape = (len(VDS), len(VGS))
    for name in ("v(g)", "v(d)"):
        if name not in vectors:
            raise TableError(f"{where}: no {name}")
        if vectors[name].size != VGS.size * VDS.size:
            raise TableError(f"{where}: {vectors[name].size} sweep points, expected {VGS.size * VDS.size}")
    gate, drain = vectors["v(g)"].reshape(shape), vectors["v(d)"].reshape(shape)
    if not (np.allclose(gate, VGS[None, :], atol=1e-6) and np.allclose(drain, VDS[:, None], atol=1e-6)):
        raise TableError(f"{where}: the sweep does not follow the table grid")

    # ngspice writes current-like parameters as i(@...)
    saved = {}
    for name, values in vectors.items():
        match = re.search(r"@(m\.[^\[\]]+)\[(\w+)\]", name)
        if match:
            saved[match.groups()] = values.reshape(shape).T

    arrays = {}
    for device in DEVICES:
        per_length = {quantity: [] for quantity in QUANTITIES}
        for index in range(len(LENGTHS)):
            raw = {}
            for name in BSIM4:
                key = (instance(device, index), name)
                if key not in saved:
                    raise TableError(f"{where}: no @{key[0]}[{name}]")
                raw[name] = saved[key]

            # BSIM4's cgg, cgs, cgd and cdd are intrinsic charge derivatives, so add the overlaps and
            # the drain junction to get the capacitances an AC analysis sees at the terminals.
            values = {
                "id": raw["id"],
                "gm": raw["gm"],
                "gds": raw["gds"],
                "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
                "cgs": -raw["cgs"] + raw["cgso"],
                "cgd": -raw["cgd"] + raw["cgdo"],
                "cdb": raw["cdd"] + raw["cgd"] + raw["capbd"],
            }
            # ngspice gives the pfet's id as a magnitude too; a sign flip would invert every lookup
            if not values["id"][-1, -1] > 0:
                raise TableError(f"{where}: {device} L={LENGTHS[index]} carries {values['id'][-1, -1]:g} A "
                                 "fully on, expected a positive current")
            for quantity, array in values.items():
                per_length[quantity].append(array / WIDTH)

            # noise sub-grid
            thermal = np.empty((len(NOISE_VGS), len(NOISE_VDS)))
            flicker = np.empty_like(thermal)
            for i, vgs in enumerate(NOISE_VGS):
                for j, vds in enumerate(NOISE_VDS):
                    key = (device, index, round(vds * 1000), round(vgs * 1000))
                    if key not in densities:
                        raise TableError(f"{where}: no noise for {device} L={LENGTHS[index]} at "
                                         f"VGS={vgs:g} VDS={vds:g}")
                    thermal[i, j], flicker[i, j] = densities[key]
            per_length["thermal"].append(thermal / WIDTH)
            per_length["flicker"].append(flicker / WIDTH)

        for quantity, stack in per_length.items():
            arrays[f"{device}_{quantity}"] = np.stack(stack)
    expected = len(DEVICES) * len(LENGTHS) * len(NOISE_VGS) * len(NOISE_VDS)
    if len(densities) != expected:
        raise TableError(f"{where}: {len(densities)} noise points, expected {expected}")
    return arrays


def build_one(process, temp, out_dir):
    # stale results out first, so a failed run leaves nothing to load
    path = table_path(process, temp, out_dir)
    folder = Path(out_dir) / "runs" / f"{process}_{temp_label(temp)}"
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / "dc.raw"
    for stale in (path, raw):
        stale.unlink(missing_ok=True)

    output = spice.run(deck(process, temp), folder, RUN_TIMEOUT)
    if not raw.is_file():
        raise TableError(f"ngspice wrote no {raw}")
    arrays = tabulate(parse_raw(raw.read_text(), str(raw)), parse_noise(output, str(folder)), str(folder))

    np.savez(path, process=np.array(process), temp=np.array(float(temp)), width=np.array(WIDTH),
             lengths=np.array(LENGTHS), vgs=VGS, vds=VDS, noise_vgs=NOISE_VGS, noise_vds=NOISE_VDS, **arrays)
    Table.load(process, temp, out_dir)
    return path


def check_tools(corners):
    """Raises TableError unless the kit holds every corner's model files and ngspice simulates one of them."""
    if not corners:
        raise TableError("no corners to tabulate")
    try:
        for process, temp in corners:
            spice.model_lines(process, temp)
        process, temp = corners[0]
        deck = "\n".join([
            "* ngspice and the kit, before any table is replaced",
            *spice.model_lines(process, temp),
            "Vg g 0 0.9",
            f"Xcheck g g 0 0 {DEVICES['nfet']} w=1 l=0.15 nf=1",
            ".control", "op", "let check_ua = -i(vg) * 1e6", "print check_ua", "quit", ".endc", ".end", "",
        ])
        with tempfile.TemporaryDirectory(prefix="milcos_tables_") as folder:
            current = spice.figure(spice.run(deck, folder, CHECK_TIMEOUT), "check_ua")
    except spice.SpiceError as error:
        raise TableError(f"tables left as they were: {error}") from None
    if not current > 0:
        raise TableError(f"tables left as they were: a diode-connected nfet carried {current:g} uA in the check run")


def build_tables(out_dir=None, workers=None, corners=None):
    """One table per (process, temp) of the corners, each from its own ngspice run, all side by side."""
    out_dir = Path(out_dir or TABLES)
    corners = table_corners() if corners is None else list(corners)
    workers = workers or os.cpu_count() or 1
    if workers < 1:
        raise TableError(f"{workers} jobs; give at least one")

    # A missing kit or ngspice would otherwise cost every table its stale copy and leave none.
    check_tools(corners)
    out_dir.mkdir(parents=True, exist_ok=True)

    # runs side by side, timed
    before = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=min(workers, len(corners))) as pool:
        paths = list(pool.map(lambda corner: build_one(*corner, out_dir), corners))
    wall = time.monotonic() - start
    after = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    cpu, own = ((end.ru_utime - begin.ru_utime) + (end.ru_stime - begin.ru_stime)
                for begin, end in zip(before, after))

    (out_dir / "timing.txt").write_text(
        f"runs = {len(corners)}\nworkers = {min(workers, len(corners))}\n"
        f"cpu_s = {cpu:.1f}\npython_cpu_s = {own:.1f}\nwall_s = {wall:.1f}\n")
    return paths


def rising_root(excess, low, high, passes=BISECTIONS):
    """Where excess, negative at low and not at high, crosses zero, by bisection."""
    for _ in range(passes):
        middle = 0.5 * (low + high)
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def interpolate(axis, value, what):
    """Index of the lower neighbour and the weight of the upper one."""
    if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
        raise TableError(f"{what} = {value:g} V lies outside the table's {axis[0]:g} to {axis[-1]:g} V")
    index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    weight = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, min(max(weight, 0.0), 1.0)


def blend(low, high, weight, geometric):
    if geometric:
        return low ** (1 - weight) * high ** weight
    return low + (high - low) * weight


class Table:
    """Per-um figures of both devices at one process and temperature; pfet biases and currents are magnitudes."""

    def __init__(self, path, arrays):
        self.path = Path(path)
        self.process = str(arrays["process"])
        self.temp = float(arrays["temp"])
        self.lengths = tuple(float(length) for length in arrays["lengths"])
        # plain tuples, because scalar lookups on them are several times faster than on arrays
        self.vgs, self.vds = tuple(arrays["vgs"].tolist()), tuple(arrays["vds"].tolist())
        self.noise_vgs = tuple(arrays["noise_vgs"].tolist())
        self.noise_vds = tuple(arrays["noise_vds"].tolist())
        self.arrays = arrays

    @classmethod
    def load(cls, process, temp, directory=None):
        path = table_path(process, temp, directory)
        if not path.is_file():
            raise TableError(f"no table at {path}; run 'milcos tables'")
        try:
            with np.load(path, allow_pickle=False) as data:
                arrays = {name: data[name] for name in data.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path}: garbled table ({error})") from None

        # contents
        grids = ("process", "temp", "width", "lengths", "vgs", "vds", "noise_vgs", "noise_vds")
        names = grids + tuple(f"{device}_{quantity}" for device in DEVICES for quantity in QUANTITIES)
        missing = [name for name in names if name not in arrays]
        if missing:
            raise TableError(f"{path}: garbled table, missing {', '.join(missing)}")
        text = [name for name in names if name != "process" and not np.issubdtype(arrays[name].dtype, np.number)]
        if text:
            raise TableError(f"{path}: garbled table, {', '.join(text)} not numbers")
        try:
            table = cls(path, arrays)
        except (TypeError, ValueError) as error:
            raise TableError(f"{path}: garbled table ({error})") from None
        if table.process != process or table.temp != float(temp):
            raise TableError(f"{path}: holds {table.process} {table.temp:g} C, not {process} {temp:g} C")
        for name in ("vgs", "vds", "noise_vgs", "noise_vds"):
            axis = arrays[name]
            if axis.ndim != 1 or len(axis) < 2 or not np.all(np.diff(axis) > 0):
                raise TableError(f"{path}: garbled table, a bias axis is not rising")
        for device in DEVICES:
            for quantity in QUANTITIES:
                problem = table.check(device, quantity)
                if problem:
                    raise TableError(f"{path}: garbled table, {device}_{quantity} {problem}")
        return table

    def check(self, device, quantity):
        array = self.arrays[f"{device}_{quantity}"]
        grid = (self.vgs, self.vds) if quantity in SMALL_SIGNAL else (self.noise_vgs, self.noise_vds)
        if array.shape != (len(self.lengths), len(grid[0]), len(grid[1])):
            return f"has shape {array.shape}"
        if not np.all(np.isfinite(array)):
            return "has non-finite values"
        if quantity in LOG_VGS and not np.all(array > 0):
            return "has non-positive values"
        return None

    def length_index(self, length):
        for index, known in enumerate(self.lengths):
            if math.isclose(length, known, rel_tol=1e-9):
                return index
        raise TableError(f"length {length:g} um is not in {self.path.name}, which holds "
                         f"{', '.join(f'{known:g}' for known in self.lengths)} um")

    def device(self, device):
        if device not in DEVICES:
            raise TableError(f"no device {device!r}; the tables hold {', '.join(DEVICES)}")
        return device

    def lookup(self, device, index, quantity, vgs, vds):
        noise = quantity in NOISE
        gates, drains = (self.noise_vgs, self.noise_vds) if noise else (self.vgs, self.vds)
        grid = " of the noise grid" if noise else ""
        i, u = interpolate(gates, vgs, f"VGS{grid}")
        j, v = interpolate(drains, vds, f"VDS{grid}")
        array = self.arrays[f"{device}_{quantity}"][index]
        low, high = (blend(array[i, k], array[i + 1, k], u, quantity in LOG_VGS) for k in (j, j + 1))
        return float(blend(low, high, v, quantity in LOG_VDS))

    def point(self, device, length, vgs, vds, noise=True):
        """Per-um figures at one bias; noise=False skips the coarser noise grid.

        Between grid points, currents, conductances and noise follow a straight line in their logarithm
        along VGS, which is exact below threshold where a straight line overshoots by several percent;
        gds does so along VDS as well, and everything else is linear.
        """
        device, index = self.device(device), self.length_index(length)
        quantities = QUANTITIES if noise else SMALL_SIGNAL
        return {quantity: self.lookup(device, index, quantity, vgs, vds) for quantity in quantities}

    def vgs_for_current(self, device, length, id_per_um, vds=None):
        """VGS at which ID per um meets the target, at a fixed VDS or diode-connected (vds=None)."""
        device, index = self.device(device), self.length_index(length)
        if not id_per_um > 0:
            raise TableError(f"target current {id_per_um!r} A/um must be positive")
        # search points along the sweep
        if vds is None:
            knots = np.union1d(np.array(self.vgs), np.array(self.vds))
            knots = knots[(knots >= max(self.vgs[0], self.vds[0])) & (knots <= min(self.vgs[-1], self.vds[-1]))]
        else:
            interpolate(self.vds, vds, "VDS")
            knots = np.array(self.vgs)

        def excess(vgs):
            return self.lookup(device, index, "id", vgs, vgs if vds is None else vds) - id_per_um

        # last rising crossing, past any leakage bump at low VGS
        values = [excess(knot) for knot in knots]
        brackets = [k for k in range(len(knots) - 1) if values[k] < 0 <= values[k + 1]]
        if not brackets:
            currents = np.array(values) + id_per_um
            raise TableError(f"{device} L={length:g} um: {id_per_um:.4g} A/um lies outside the table's "
                             f"{currents.min():.4g} to {currents.max():.4g} A/um")
        return float(rising_root(excess, knots[brackets[-1]], knots[brackets[-1] + 1]))


@functools.lru_cache(maxsize=16)
def cached_table(process, temp, directory):
    return Table.load(process, temp, directory)
