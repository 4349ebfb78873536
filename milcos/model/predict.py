"""Operating point of the core from the gm/ID tables, and the negative-resistance curve."""

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from milcos.design import DESIGN_KEYS, ROOT, DesignError, load_design
from milcos.sim.corners import corner as named_corner
from milcos.sim.spice import combined_models
from milcos.model.amplitude import steady_amplitude
from milcos.model.block import NO_WIRING, RUN_DIR, output_curve, pin_wiring, reference_current, views
from milcos.model.negres import Pierce, effective_load, gm_crit, load_rated_frequency, loaded_resonance, negative_resistance
from milcos.model.tables import cached_table

# res_high_po as Magic's sky130 procedure draws it: sheet resistance and each contacted end
RHO_HIGH_PO = 319.8
END_RESISTANCE = 194.82
RESISTOR_WIDTH = 0.35

MIRROR_PASSES = 30
CURVE_RATIOS = (0.5, 1, 2, 3, 5, 7, 10, 15, 20)
# a load further than this from the crystal's CL is warned of
LOAD_WARNING = 0.10
# array sizes tried for the load's reach, from 1 fF to the largest array
REACH_STEPS = 200
REACH_SMALLEST = 1e-15


def mim_coefficients(cap):
    """Area capacitance (F/um^2) and edge growth (um) of cap_mim_m3_1 at a capacitor corner."""
    path = combined_models() / "continuous" / f"parameters_cap_{cap}.spice"
    try:
        text = path.read_text()
    except OSError:
        raise DesignError(f"no capacitor parameters at {path}") from None
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(
            rf"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}",
            text,
            re.MULTILINE,
        )
        if not match:
            raise DesignError(f"{path}: no {name}")
        values[name] = float(match.group(1)) + float(match.group(2))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def feedback_resistance(design):
    segment = RHO_HIGH_PO * design["feedback.segment_length"] / RESISTOR_WIDTH + 2 * END_RESISTANCE
    return design["feedback.segments"] * segment


def load_cap_array(design, cap):
    area, growth = mim_coefficients(cap)
    unit = area * (design["load_caps.unit_width"] + growth) * (design["load_caps.unit_length"] + growth)
    return design["load_caps.units"] * unit


@dataclass(frozen=True)
class OperatingPoint:
    reference_current: float
    core_current: float
    vgs: float
    vsg: float
    gm: float
    circuit: Pierce
    wiring: object = NO_WIRING
    bias_source: str = "a given reference current"


def operating_point(design, crystal, corner, reference, tables_dir=None, wiring=NO_WIRING):
    table = cached_table(corner.process, corner.temp, tables_dir)

    core_width = design["core.finger_width"] * design["core.fingers"]
    core_length = design["core.length"]
    reference_width = design["source.unit_width"] * design["source.reference_units"]
    source_width = design["source.unit_width"] * design["source.source_units"]
    source_length = design["source.length"]

    # mirror output depends on XOUT, which sits at the core's VGS
    vsg = table.vgs_for_current("pfet", source_length, reference / reference_width)
    current = reference * source_width / reference_width
    for _ in range(MIRROR_PASSES):
        vgs = table.vgs_for_current("nfet", core_length, current / core_width)
        updated = source_width * table.point("pfet", source_length, vsg, corner.vdd - vgs, noise=False)["id"]
        settled = abs(updated - current) <= 1e-9 * current
        current = updated
        if settled:
            break
    else:
        raise DesignError(f"the mirror did not settle in {MIRROR_PASSES} passes")
    vgs = table.vgs_for_current("nfet", core_length, current / core_width)

    core = table.point("nfet", core_length, vgs, vgs, noise=False)
    source = table.point("pfet", source_length, vsg, corner.vdd - vgs, noise=False)
    array = load_cap_array(design, corner.cap)
    circuit = Pierce(
        c1=array + crystal.c_pin + wiring.xin + core_width * (core["cgg"] - core["cgd"]),
        c2=array + crystal.c_pin + wiring.xout + core_width * core["cdb"] + source_width * (source["cdb"] + source["cgd"]),
        gm=core_width * core["gm"],
        cgd=wiring.bridge + core_width * core["cgd"],
        go=core_width * core["gds"] + source_width * source["gds"],
        rf=feedback_resistance(design),
    )
    return OperatingPoint(reference, current, vgs, vsg, circuit.gm, circuit, wiring)


def block_point(design, crystal, corner, chosen=None, tables_dir=None, run_dir=RUN_DIR):
    """The core as the block biases it: the PTAT's current at the corner, and the layout's pin wiring
    when an extracted layout exists."""
    chosen = chosen or views()
    table = cached_table(corner.process, corner.temp, tables_dir)
    length = design["source.length"]
    width = design["source.unit_width"] * design["source.reference_units"]
    curve = output_curve(corner, chosen.bias, Path(run_dir) / corner.name)
    reference = reference_current(curve, lambda current: table.vgs_for_current("pfet", length, current / width))
    wiring = pin_wiring(chosen.wiring) if chosen.wiring else NO_WIRING
    point = operating_point(design, crystal, corner, reference, tables_dir, wiring)
    return replace(point, bias_source=chosen.label)


def first_preset(crystal, corner_name, design=None):
    """The tool's steady Cm voltage for the design point at the corner, where the osc bench's first
    pass starts."""
    design = design or load_design()
    where = named_corner(corner_name)
    point = block_point(design, crystal, where)
    return steady_amplitude(design, crystal, where, point).cm_voltage


def curve(crystal, circuit, ratios=CURVE_RATIOS):
    critical = gm_crit(crystal, circuit.c1, circuit.c2)
    return [(ratio, ratio * critical, negative_resistance(crystal, circuit.with_gm(ratio * critical)))
            for ratio in ratios]


def load_offset(crystal, circuit):
    """The load the block presents against the crystal's CL, as a fraction, and the oscillation's
    offset from the crystal's load-rated frequency in ppm."""
    omega, _ = loaded_resonance(crystal, circuit)
    load = effective_load(crystal, circuit)
    return load / crystal.cl - 1, (omega / (2 * math.pi) / load_rated_frequency(crystal) - 1) * 1e6


def largest_array(cap):
    """One load array at the upper bound of every load_caps key of the design point."""
    return load_cap_array({key: DESIGN_KEYS[key][2] for key in DESIGN_KEYS if key.startswith("load_caps.")}, cap)


def load_reach(design, crystal, corner, point, steps=REACH_STEPS):
    """The least and greatest load that the block presents to the crystal with each array anywhere from
    no MiM at all to the largest that the design keys allow, the rest of the operating point kept."""
    array = load_cap_array(design, corner.cap)
    loads = []
    for size in np.concatenate([[0.0], np.geomspace(REACH_SMALLEST, largest_array(corner.cap), steps)]):
        circuit = replace(point.circuit, c1=point.circuit.c1 - array + size, c2=point.circuit.c2 - array + size)
        loads.append(effective_load(crystal, circuit))
    return min(loads), max(loads)


def reachable_load(design, crystal, corner, point):
    """Refuses a crystal whose CL no load array could give, since the tool then has nothing to size."""
    least, greatest = load_reach(design, crystal, corner, point)
    if not least <= crystal.cl <= greatest:
        margin = negative_resistance(crystal, point.circuit) / crystal.rm
        raise DesignError(f"at {crystal.frequency / 1e6:g} MHz and {corner.name} the load runs only from "
                          f"{least * 1e12:.3g} to {greatest * 1e12:.3g} pF for load arrays from none to the largest "
                          f"the design keys allow, so no array reaches the crystal's CL of {crystal.cl * 1e12:.3g} pF "
                          f"(the design point's gain margin there is {margin:.4g})")
    return least, greatest


def summary(design, crystal, corner, point):
    circuit = point.circuit
    critical = gm_crit(crystal, circuit.c1, circuit.c2)
    omega, impedance = loaded_resonance(crystal, circuit)
    load = effective_load(crystal, circuit)
    mismatch, offset = load_offset(crystal, circuit)
    wiring = point.wiring
    lines = [
        f"crystal      {crystal.frequency / 1e6:.4g} MHz, Rm {crystal.rm:g} ohm, C0 {crystal.c0 * 1e12:g} pF, "
        f"Cm {crystal.cm * 1e15:g} fF, Lm {crystal.lm * 1e3:.4g} mH",
        f"corner       {corner.name}: {corner.process}, {corner.temp:g} C, {corner.vdd:g} V, "
        f"res {corner.res}, cap {corner.cap}",
        f"bias         {point.bias_source}",
        f"             reference {point.reference_current * 1e6:.4g} uA, core {point.core_current * 1e6:.4g} uA, "
        f"VGS {point.vgs:.3f} V, mirror VSG {point.vsg:.3f} V",
        f"wiring       XIN {wiring.xin * 1e12:.3f} pF, XOUT {wiring.xout * 1e12:.3f} pF, "
        f"between {wiring.bridge * 1e15:.1f} fF ({wiring.source})",
        f"pins         C1 {circuit.c1 * 1e12:.3f} pF, C2 {circuit.c2 * 1e12:.3f} pF, Cgd {circuit.cgd * 1e15:.1f} fF, "
        f"go {circuit.go * 1e6:.1f} uS, Rf {circuit.rf / 1e3:.0f} kohm",
        f"gm           {circuit.gm * 1e3:.3f} mS, gm_crit {critical * 1e3:.3f} mS, ratio {circuit.gm / critical:.2f}",
        f"crystal port -Re(Z) {-impedance.real:.1f} ohm, gain margin {-impedance.real / crystal.rm:.2f}, "
        f"pulled {(omega / (2 * math.pi) / crystal.frequency - 1) * 1e6:.1f} ppm from series resonance",
        f"load         {load * 1e12:.3f} pF against the crystal's CL of {crystal.cl * 1e12:.3g} pF ({mismatch:+.1%}), "
        f"{offset:+.1f} ppm from its load-rated frequency",
    ]
    if abs(mismatch) > LOAD_WARNING:
        lines.append(f"warning      the load is {mismatch:+.1%} off the crystal's CL (more than {LOAD_WARNING:.0%})")

    try:
        steady = steady_amplitude(design, crystal, corner, point)
    except DesignError as error:
        lines.append(f"amplitude    none, {error}")
    else:
        lines += [
            f"amplitude    XIN {steady.xin_vpp:.3f} Vpp, XOUT {steady.xout_vpp:.3f} Vpp, "
            f"arm {steady.arm_current * 1e3:.3f} mA, Cm {steady.cm_voltage:.0f} V, drive {steady.drive_uw:.1f} uW",
            f"             gate bias {steady.gate_bias:.3f} V, Gm {steady.gm_large * 1e3:.3f} mS, "
            f"core in triode {steady.triode_fraction:.0%} of the cycle, mirror headroom {steady.mirror_headroom:.2f} V",
        ]
        if not steady.mirror_saturated:
            lines.append("warning      XOUT's peak comes within the mirror's VSD,sat of VDD, so the swing is overstated")
    lines += [
        "",
        f"{'gm/gm_crit':>10} {'gm_mS':>8} {'-Re(Z)_ohm':>11} {'margin':>7}",
    ]
    for ratio, gm, resistance in curve(crystal, circuit):
        lines.append(f"{ratio:>10g} {gm * 1e3:>8.3f} {resistance:>11.1f} {resistance / crystal.rm:>7.2f}")
    return "\n".join(lines)


PLOT_FORMATS = (".png", ".pdf", ".svg")
PLOT_DIR = ROOT / "build" / "predict"


def plot_path(path, name):
    """Where the plot goes: the file given, or name inside a folder given or build/predict."""
    path = PLOT_DIR / name if path is None else Path(path)
    if path.is_dir():
        path = path / name
    if path.suffix.lower() not in PLOT_FORMATS:
        raise DesignError(f"{path}: a plot is written as {', '.join(PLOT_FORMATS)}, not {path.suffix or 'a bare name'}")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise DesignError(f"{path.parent}: cannot make the folder ({error.strerror})") from None
    return path


def plot(crystal, corner, point, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    circuit = point.circuit
    critical = gm_crit(crystal, circuit.c1, circuit.c2)
    ratios = np.geomspace(0.2, 40, 120)
    resistance = [negative_resistance(crystal, circuit.with_gm(ratio * critical)) for ratio in ratios]

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    axes.semilogx(ratios * critical * 1e3, resistance, label="-Re(Z) at the crystal port")
    axes.axhline(crystal.rm, color="gray", linestyle="--", label="ESR")
    axes.axhline(5 * crystal.rm, color="black", linestyle=":", label="5 x ESR")
    axes.plot([circuit.gm * 1e3], [negative_resistance(crystal, circuit)], "o", label="operating point")
    axes.set_xlabel("core gm (mS)")
    axes.set_ylabel("-Re(Z) (ohm)")
    axes.set_title(f"{crystal.frequency / 1e6:g} MHz crystal, {corner.name}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    try:
        figure.savefig(path, dpi=120)
    except OSError as error:
        raise DesignError(f"{path}: cannot write the plot ({error.strerror})") from None
    finally:
        plt.close(figure)
    return path
