"""Operating point of the PTAT bias at every corner: the start-up node, the kick and the branch current."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from milcos.design import ROOT, DesignError
from milcos.sim.corners import load_corners
from milcos.sim.spice import SpiceError, corner_deck, figure, pdk_root, run

DECK = ROOT / "benches" / "ptat_op.sp"
NETLIST = ROOT / "build" / "netlist" / "pierce_xo.spice"
RUN_DIR = ROOT / "build" / "ptat_op"
FIGURES = ("idd_ua", "su_mv", "pgate_v", "resistor_mv", "kick_na", "pullup_ua", "branch_ua")


@dataclass(frozen=True)
class Point:
    corner: str
    values: dict

    def __getitem__(self, name):
        return self.values[name]


def deck(corner, netlist=NETLIST, seed=None):
    """The deck at a corner, nominal or as mismatch sample seed (the seed that sign-off gives that sample)."""
    body = DECK.read_text().split("\n", 1)[1]
    return corner_deck("ptat_op", corner, [netlist], body.replace("{vdd}", f"{corner.vdd}"), seed)


def operating_point(corner, folder, netlist=NETLIST, seed=None):
    name = corner.name if seed is None else f"{corner.name} sample {seed}"
    output = run(deck(corner, netlist, seed), Path(folder) / name.replace(" ", "_"))
    return Point(name, {figure_name: figure(output, figure_name) for figure_name in FIGURES})


def operating_points(corners=None, folder=RUN_DIR, netlist=NETLIST, jobs=None, samples=0):
    """Every corner nominal, or with samples > 0 that many mismatch samples at each corner."""
    if samples < 0:
        raise DesignError(f"a count of {samples} mismatch samples")
    corners = corners or load_corners()
    runs = [(corner, None) for corner in corners] if not samples else \
        [(corner, seed) for corner in corners for seed in range(1, samples + 1)]
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        return list(pool.map(lambda item: operating_point(item[0], folder, netlist, item[1]), runs))


def largest(points, name):
    """The point with the greatest value of a figure; the first one on a tie."""
    if not points:
        raise ValueError("no operating points")
    return max(points, key=lambda point: point[name])


def report(points):
    header = f"{'corner':<30}{'su (mV)':>10}{'kick (nA)':>12}{'pull-up (uA)':>14}{'branch (uA)':>13}{'IDD (uA)':>10}"
    lines = [header]
    for point in points:
        lines.append(f"{point.corner:<30}{point['su_mv']:>10.2f}{point['kick_na']:>12.3g}"
                     f"{point['pullup_ua']:>14.2f}{point['branch_ua']:>13.2f}{point['idd_ua']:>10.1f}")
    su = largest(points, "su_mv")
    kick = largest(points, "kick_na")
    lines.append(f"largest su {su['su_mv']:.2f} mV at {su.corner}, largest kick current {kick['kick_na']:.3g} nA "
                 f"at {kick.corner}")
    if len(points) > 1 and all(" sample " in point.corner for point in points):
        currents = [point["idd_ua"] for point in points]
        mean = sum(currents) / len(currents)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in currents) / (len(currents) - 1))
        lines.append(f"supply current over these runs: mean {mean:.1f} uA, sigma {sigma:.2f} uA ({100 * sigma / mean:.2f} %)")
    return "\n".join(lines)


# mismatch budget

BLOCK = re.compile(r"^(x\S+)\n\+ (\S+) (\S+) (\S+) (\S+) \n\+ (sky130_fd_pr__[np]fet_01v8)\n\+ (.*)$", re.MULTILINE)
PARAMETER = re.compile(r"\b(w|l|mult)='([^']+)'")
MATCHING = {"nfet": "sw_mm_vth0_sky130_fd_pr__nfet_01v8", "pfet": "sw_mm_vth0_sky130_fd_pr__pfet_01v8"}
STEP_MV = 1.0


@dataclass(frozen=True)
class Contribution:
    cell: str
    device: str
    kind: str
    width: float
    length: float
    mult: float
    sensitivity: float
    sigma_vt: float

    @property
    def percent(self):
        return self.sensitivity * self.sigma_vt


def matching_constants():
    """The kit's threshold matching constants of nfet_01v8 and pfet_01v8, in mV um."""
    path = pdk_root() / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    if not path.is_file():
        raise SpiceError(f"no {path}")
    text = path.read_text()
    constants = {}
    for kind, name in MATCHING.items():
        found = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", text)
        if not found:
            raise SpiceError(f"{path.name} gives no {name}")
        constants[kind] = float(found.group(1)) * 1e3
    return constants


def sigma_vt(kind, width, length, mult, constants):
    sigma = constants[kind] / math.sqrt(width * length * mult)
    if kind == "nfet":
        # the kit's nfet_01v8 scales its whole threshold shift, mismatch included, by its size terms
        sigma *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return sigma


def split_gates(text, cells=("ptat_bias", "pierce_core")):
    """The netlist with a 0 V source in series with every fet gate of the cells; returns it and the fets."""
    devices = []
    pieces = re.split(r"(?=^\.SUBCKT )", text, flags=re.MULTILINE)
    for index, piece in enumerate(pieces):
        cell = piece.split(None, 2)[1] if piece.startswith(".SUBCKT") else None
        if cell not in cells:
            continue
        sources = []

        def rewrite(match, cell=cell, sources=sources):
            name, drain, gate, source, bulk, model, parameters = match.groups()
            values = dict(PARAMETER.findall(parameters))
            if set(values) != {"w", "l", "mult"}:
                raise SpiceError(f"{cell}/{name} does not give w, l and mult")
            kind = "nfet" if "nfet" in model else "pfet"
            devices.append((cell, name, kind, float(values["w"]), float(values["l"]), float(values["mult"])))
            sources.append(f"vmismatch_{name} gate_{name} {gate} dc 0")
            return f"{name}\n+ {drain} gate_{name} {source} {bulk} \n+ {model}\n+ {parameters}"

        piece = BLOCK.sub(rewrite, piece)
        pieces[index] = re.sub(r"^\.ENDS", "\n".join(sources) + "\n.ENDS", piece, count=1, flags=re.MULTILINE)
    if not devices:
        raise SpiceError(f"no fets found in {', '.join(cells)}")
    return "".join(pieces), devices


def instances(text):
    """Instance name of each cell inside pierce_xo."""
    block = re.search(r"^\.SUBCKT pierce_xo\n(.*?)^\.ENDS", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise SpiceError("the netlist has no pierce_xo")
    found = re.findall(r"^(x\S+)\n\+ [^\n]*\n\+ (\S+)", block.group(1), re.MULTILINE)
    return {cell: name for name, cell in found}


def mismatch_budget(corner, netlist=NETLIST, folder=RUN_DIR / "budget"):
    """Each fet's share of the supply current's mismatch sigma at a corner, from a 1 mV shift of its gate."""
    text = Path(netlist).read_text()
    split, devices = split_gates(text)
    names = instances(text)
    folder = Path(folder) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "pierce_xo_split.spice"
    path.write_text(split)

    control = ["op"]
    for cell, name, *_ in devices:
        source = f"@v.xdut.{names[cell]}.vmismatch_{name}[dc]"
        control += [f"alter {source} = {STEP_MV}m", "op",
                    f"let shift_{name} = (i(vdd) - op1.vdd#branch) / op1.vdd#branch * 100 / {STEP_MV}",
                    f"print shift_{name}", f"alter {source} = 0"]
    body = ["Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "Xdut vdd 0 xin xout en pierce_xo", ".control", *control,
            "quit", ".endc", ".end"]
    deck = corner_deck("mismatch budget", corner, [path], "\n".join(body).replace("{vdd}", f"{corner.vdd}"))
    output = run(deck, folder)
    constants = matching_constants()
    return [Contribution(cell, name, kind, width, length, mult, figure(output, f"shift_{name}"),
                         sigma_vt(kind, width, length, mult, constants))
            for cell, name, kind, width, length, mult in devices]


def total_percent(contributions):
    return math.sqrt(sum(item.percent**2 for item in contributions))


def budget_report(corner, contributions):
    lines = [f"supply current mismatch at {corner.name}, from a {STEP_MV:g} mV gate shift of each fet",
             f"{'cell':<12}{'device':<18}{'W x L x m (um)':>18}{'%/mV':>8}{'sigma Vt (mV)':>15}{'sigma (%)':>11}"]
    for item in sorted(contributions, key=lambda item: -abs(item.percent)):
        if abs(item.percent) < 0.01:
            continue
        size = f"{item.width:g} x {item.length:g} x {item.mult:g}"
        lines.append(f"{item.cell:<12}{item.device:<18}{size:>18}{item.sensitivity:>8.3f}{item.sigma_vt:>15.3f}"
                     f"{abs(item.percent):>11.3f}")
    lines.append(f"total {total_percent(contributions):.2f} % (devices under 0.01 % left out of the list, not the total)")
    return "\n".join(lines)
