"""The tool against ngspice: gm and -Re(Z) at points from 0.5 to 10 gm_crit."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from milcos.design import ROOT, DesignError
from milcos.sim.corners import corner as find_corner
from milcos.sim.spice import SpiceError, corner_deck, figure, run
from milcos.model.block import views
from milcos.model.negres import effective_load, gm_crit, negative_resistance
from milcos.model.predict import block_point, operating_point
from milcos.model.tables import rising_root

NR_DECK = ROOT / "benches" / "nr.sp"
NETLIST_DIR = ROOT / "build" / "netlist"

# The proof holds the core to the model, so its wrapper feeds the mirror from a testbench
# current in place of the PTAT bias.
CORE_WRAPPER = """\
.subckt pierce_xo VDD VSS XIN XOUT EN
xcore VDD VSS XIN XOUT ibias ibias pierce_core
xcaps XIN XOUT VSS load_caps
Ireference ibias VSS {reference:.9g}
.ends pierce_xo
"""
RUN_DIR = ROOT / "build" / "proof"

CORNERS = ("typical", "slow_low_cold", "fast_high_hot")
RATIOS = (0.5, 1, 2, 5, 10)
GM_TOLERANCE = 0.15
RESISTANCE_TOLERANCE = 0.20
LOAD_TOLERANCE = 0.05
SEARCH_STEPS = 60
CORE_GM = "@m.xdut.xcore.xcore.msky130_fd_pr__nfet_01v8[gm]"


def with_param(deck, name, value):
    pattern = re.compile(rf"(\b{re.escape(name)}\s*=\s*)\S+")
    if not pattern.search(deck):
        raise SpiceError(f"the nr deck has no parameter {name}")
    return pattern.sub(lambda match: f"{match.group(1)}{value:.9g}", deck, count=1)


def with_crystal(body, crystal):
    for name, value in (
        ("crystal_frequency", crystal.frequency),
        ("crystal_rm", crystal.rm),
        ("crystal_c0", crystal.c0),
        ("crystal_cm", crystal.cm),
        ("crystal_cpin", crystal.c_pin),
    ):
        body = with_param(body, name, value)
    return body


def with_gm_probe(body, vector):
    anchor = "let idd_ua = "
    lines = body.split("\n")
    found = [number for number, line in enumerate(lines) if line.startswith(anchor)]
    if len(found) != 1:
        raise SpiceError("the nr deck does not take idd_ua once after its operating point")
    lines[found[0] + 1:found[0] + 1] = [f"let gm_op = {vector}", "print gm_op"]
    return "\n".join(lines)


def nr_deck(corner, crystal, reference, netlist_dir=NETLIST_DIR):
    """The nr bench as sign-off runs it, on the core's schematic, with the core's op gm printed too."""
    body = with_gm_probe(with_crystal(NR_DECK.read_text().split("\n", 1)[1], crystal), CORE_GM)
    body = "\n".join(line for line in body.splitlines() if not line.startswith(".nodeset"))
    netlists = [Path(netlist_dir) / f"{cell}.spice" for cell in ("pierce_core", "load_caps")]
    return corner_deck("nr proof", corner, netlists, CORE_WRAPPER.format(reference=reference) + body)


def block_nr_deck(corner, netlist, crystal=None, gm_vector=None):
    """The nr bench on a pierce_xo netlist of our choosing, unchanged but for the crystal and a gm probe."""
    body = NR_DECK.read_text().split("\n", 1)[1]
    if crystal is not None:
        body = with_crystal(body, crystal)
    if gm_vector is not None:
        body = with_gm_probe(body, gm_vector)
    return corner_deck("nr", corner, [netlist], body)


NR_FIGURES = ("gm_op", "rneg_ohm", "gm_ratio", "gain_margin", "idd_ua", "cload_pf")


def run_nr(corner, crystal, reference, folder):
    output = run(nr_deck(corner, crystal, reference), folder, as_signoff=True)
    return {name: figure(output, name) for name in NR_FIGURES}


CORE_LINE = re.compile(r"^(X\S+)\s+XOUT\s+XIN\s+VSS\s+VSS\s+sky130_fd_pr__nfet_01v8\b", re.MULTILINE)


def core_gm_vector(netlist):
    """The op gm of the extracted core: the one nfet with its drain on XOUT and gate on XIN."""
    text = Path(netlist).read_text()
    found = CORE_LINE.findall(text)
    if len(found) != 1:
        raise DesignError(f"{netlist}: {len(found)} nfets from XIN to XOUT where the core should be one merged device")
    return f"@m.xdut.{found[0].lower()}.msky130_fd_pr__nfet_01v8[gm]"


def run_block_nr(corner, crystal, netlist, folder):
    output = run(block_nr_deck(corner, netlist, crystal, core_gm_vector(netlist)), folder,
                 as_signoff=True)
    return {name: figure(output, name) for name in NR_FIGURES}


def reference_for_ratio(design, crystal, corner, ratio, tables_dir=None):
    """Mirror reference current at which the tool predicts gm = ratio x gm_crit."""

    def predicted(reference):
        point = operating_point(design, crystal, corner, reference, tables_dir)
        return point.gm / gm_crit(crystal, point.circuit.c1, point.circuit.c2)

    low, high = math.log(1e-9), math.log(60e-6)
    if not predicted(math.exp(low)) < ratio < predicted(math.exp(high)):
        raise DesignError(f"gm/gm_crit = {ratio} is out of the mirror's reach at {corner.name}")
    return math.exp(rising_root(lambda level: predicted(math.exp(level)) - ratio, low, high, SEARCH_STEPS))


def relative_error(value, reference):
    """value / reference - 1, infinite where the reference is zero."""
    return value / reference - 1 if reference != 0 else math.inf


@dataclass(frozen=True)
class ProofPoint:
    crystal: str
    corner: str
    ratio: float
    reference: float
    tool_gm: float
    spice_gm: float
    tool_resistance: float
    spice_resistance: float
    spice_ratio: float
    tool_load: float
    spice_load: float
    bench: str = "core"

    @property
    def gm_error(self):
        return relative_error(self.tool_gm, self.spice_gm)

    @property
    def resistance_error(self):
        return relative_error(self.tool_resistance, self.spice_resistance)

    @property
    def ratio_error(self):
        return relative_error(self.ratio, self.spice_ratio)

    @property
    def load_error(self):
        return relative_error(self.tool_load, self.spice_load)

    @property
    def key(self):
        if self.bench == "block":
            return f"{self.crystal}:{self.corner}:block"
        return f"{self.crystal}:{self.corner}:{self.ratio:g}"

    @property
    def misses(self):
        reasons = []
        if not abs(self.gm_error) <= GM_TOLERANCE:
            reasons.append(f"gm off by {self.gm_error:+.1%}")
        if not abs(self.resistance_error) <= RESISTANCE_TOLERANCE:
            reasons.append(f"-Re(Z) off by {self.resistance_error:+.1%}")
        if not abs(self.ratio_error) <= GM_TOLERANCE:
            reasons.append(f"gm/gm_crit off by {self.ratio_error:+.1%}")
        if not abs(self.load_error) <= LOAD_TOLERANCE:
            reasons.append(f"load capacitance off by {self.load_error:+.1%}")
        return reasons


def prove(design, crystals, corners=CORNERS, ratios=RATIOS, tables_dir=None, run_dir=RUN_DIR, workers=None):
    """crystals maps a short name to a Crystal; returns one ProofPoint a crystal, corner and ratio."""
    jobs = []
    for name, crystal in crystals.items():
        for corner_name in corners:
            where = find_corner(corner_name)
            for ratio in ratios:
                reference = reference_for_ratio(design, crystal, where, ratio, tables_dir)
                point = operating_point(design, crystal, where, reference, tables_dir)
                jobs.append((name, crystal, where, ratio, reference, point))

    def simulate(job):
        name, crystal, where, ratio, reference, point = job
        folder = Path(run_dir) / name / where.name / f"ratio_{ratio:g}"
        spice = run_nr(where, crystal, reference, folder)
        return ProofPoint(name, where.name, ratio, reference, point.gm, spice["gm_op"],
                          negative_resistance(crystal, point.circuit), spice["rneg_ohm"], spice["gm_ratio"],
                          effective_load(crystal, point.circuit), spice["cload_pf"] * 1e-12)

    with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        return list(pool.map(simulate, jobs))


def prove_block(design, crystals, corners=CORNERS, chosen=None, tables_dir=None, run_dir=RUN_DIR, workers=None):
    """The tool's prediction of the built block (the PTAT's current and the pin wiring of the extracted
    layout) against the nr bench on the extracted block, one point a crystal and corner.

    The bench's side of -Re(Z) is its gain margin times Rm, so a block that does not start reads zero.
    """
    chosen = chosen or views()
    if chosen.wiring is None:
        raise DesignError("the block comparison needs the extracted layout; run milcos layout and milcos extract")
    jobs = [(name, crystal, find_corner(corner_name)) for name, crystal in crystals.items() for corner_name in corners]

    def simulate(job):
        name, crystal, where = job
        folder = Path(run_dir) / name / where.name
        point = block_point(design, crystal, where, chosen, tables_dir, folder / "ptat_out")
        spice = run_block_nr(where, crystal, chosen.wiring, folder / "block")
        critical = gm_crit(crystal, point.circuit.c1, point.circuit.c2)
        return ProofPoint(name, where.name, point.gm / critical, point.reference_current, point.gm, spice["gm_op"],
                          negative_resistance(crystal, point.circuit), spice["gain_margin"] * crystal.rm,
                          spice["gm_ratio"], effective_load(crystal, point.circuit), spice["cload_pf"] * 1e-12, "block")

    with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        return list(pool.map(simulate, jobs))


def report(points):
    lines = [f"{'crystal':<10} {'corner':<14} {'bench':<5} {'ratio':>5} {'iref_uA':>8} {'gm_tool':>8} {'gm_spice':>8} "
             f"{'gm_err':>7} {'rneg_tool':>9} {'rneg_spice':>10} {'rneg_err':>8} {'ratio_nr':>8} "
             f"{'load_pF':>7} {'load_nr':>7}  verdict"]
    for point in points:
        verdict = "; ".join(point.misses) or "within"
        lines.append(
            f"{point.crystal:<10} {point.corner:<14} {point.bench:<5} {point.ratio:>5.3g} {point.reference * 1e6:>8.3f} "
            f"{point.tool_gm * 1e3:>8.3f} {point.spice_gm * 1e3:>8.3f} {point.gm_error:>+7.1%} "
            f"{point.tool_resistance:>9.1f} {point.spice_resistance:>10.1f} {point.resistance_error:>+8.1%} "
            f"{point.spice_ratio:>8.3f} {point.tool_load * 1e12:>7.3f} {point.spice_load * 1e12:>7.3f}  {verdict}"
        )
    return "\n".join(lines)
