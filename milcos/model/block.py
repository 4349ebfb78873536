"""What the core sees inside the built block: the PTAT's current at a corner and the pin wiring."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from milcos.design import ROOT, DesignError
from milcos.sim.spice import SpiceError, corner_deck, run
from milcos.model.tables import rising_root

DECK = ROOT / "benches" / "ptat_out.sp"
SCHEMATIC = ROOT / "build" / "netlist" / "pierce_xo.spice"
EXTRACTED = ROOT / "build" / "extracted_merged"
RUN_DIR = ROOT / "build" / "ptat_out"

# mirror diode VSG range swept, in mV
VSG_FIRST = 400
VSG_STEP = 25
VSG_MARGIN = 100

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*(?:\$.*)?$")


@dataclass(frozen=True)
class Wiring:
    """Layout capacitance at the crystal pins besides the devices', in F, and where it was read."""

    xin: float
    xout: float
    bridge: float
    source: str


NO_WIRING = Wiring(0.0, 0.0, 0.0, "none added")


def capacitance(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnu]?)", text)
    if not match:
        raise DesignError(f"{where}: capacitance {text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def pin_wiring(path):
    """Sums the extracted capacitors at XIN and XOUT: to any other net, and between the two.

    Every net but the other pin counts as AC ground, which holds for the supplies and is within a
    few fF for the mirror and PTAT nodes that couple to XOUT.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: cannot read the extracted block ({error})") from None
    totals = {"XIN": 0.0, "XOUT": 0.0, "bridge": 0.0}
    seen = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("C"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise DesignError(f"{path}:{number}: unreadable capacitor line {line.strip()!r}")
        first, second, value = match.groups()
        farads = capacitance(value, f"{path}:{number}")
        seen += 1
        pins = {first, second} & {"XIN", "XOUT"}
        if pins == {"XIN", "XOUT"}:
            totals["bridge"] += farads
        elif pins:
            totals[pins.pop()] += farads
    if not seen:
        raise DesignError(f"{path}: no extracted capacitors, so no pin wiring to add")
    return Wiring(totals["XIN"], totals["XOUT"], totals["bridge"], str(path))


def bias_deck(corner, netlist, levels):
    body = DECK.read_text().split("\n", 1)[1]
    body = body.replace("{vdd}", f"{corner.vdd}").replace("{levels}", " ".join(f"{level:.3f}" for level in levels))
    return corner_deck("ptat_out", corner, [netlist], body)


def sweep_levels(corner):
    last = round(corner.vdd * 1000) - VSG_MARGIN
    return [millivolts / 1000 for millivolts in range(VSG_FIRST, last + 1, VSG_STEP)]


def output_curve(corner, netlist, folder):
    """The PTAT's output current (A) against the mirror diode's VSG (V) at a corner."""
    levels = sweep_levels(corner)
    output = run(bias_deck(corner, netlist, levels), folder)
    points = []
    for line in output.splitlines():
        if line.startswith("sink "):
            fields = line.split()
            try:
                points.append((float(fields[1]), float(fields[2]) * 1e-6))
            except (IndexError, ValueError):
                raise SpiceError(f"unreadable line {line!r} in {folder}") from None
    if [round(vsg, 3) for vsg, _ in points] != [round(level, 3) for level in levels]:
        raise SpiceError(f"the PTAT sweep in {folder} printed {len(points)} of {len(levels)} points")
    if not all(current > 0 for _, current in points):
        raise SpiceError(f"the PTAT gives no output current at {corner.name} ({folder})")
    return np.array([vsg for vsg, _ in points]), np.array([current for _, current in points])


def reference_current(curve, diode_vsg):
    """Where the PTAT's output curve meets the mirror diode: I = I_ptat(VSG(I)).

    diode_vsg(current) is the diode's VSG for a current. The sink's output conductance is small, so
    I - I_ptat(VSG(I)) rises with I and a bisection over the curve's range finds the crossing.
    """
    levels, currents = curve

    def excess(current):
        vsg = diode_vsg(current)
        if not levels[0] <= vsg <= levels[-1]:
            raise DesignError(f"the mirror diode needs {vsg:.3f} V at {current * 1e6:.3g} uA, outside the "
                              f"PTAT sweep of {levels[0]:.3f} to {levels[-1]:.3f} V")
        return current - float(np.interp(vsg, levels, currents))

    # the crossing lies between the curve's least and greatest current, where the excess changes sign
    return rising_root(excess, float(currents.min()), float(currents.max()))


@dataclass(frozen=True)
class Views:
    """Netlists that the tool reads for the bias and the pins, and what it says about them."""

    bias: Path
    wiring: Path | None

    @property
    def label(self):
        if self.wiring is None:
            return f"PTAT on the schematic ({self.bias}), no pin wiring (no extracted layout)"
        return f"PTAT and pin wiring from the extracted layout ({self.bias.parent})"


def views(extracted=EXTRACTED, schematic=SCHEMATIC, required=False):
    """The extracted PTAT and block where both exist, else the schematic and no wiring. A folder that is
    required (given by name) must exist."""
    extracted = Path(extracted)
    bias, block = extracted / "ptat_bias.spice", extracted / "pierce_xo.spice"
    if bias.is_file() and block.is_file():
        return Views(bias, block)
    if required and not extracted.is_dir():
        raise DesignError(f"{extracted}: no such folder of extracted cells")
    if not Path(schematic).is_file():
        raise DesignError(f"no schematic netlist at {schematic} and no extracted layout in {extracted}; "
                          "run milcos netlist")
    return Views(Path(schematic), None)
