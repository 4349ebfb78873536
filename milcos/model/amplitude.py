"""Steady amplitude of the oscillation, from a describing function of the core."""

import math
from dataclasses import dataclass, replace

import numpy as np

from milcos.design import DesignError
from milcos.model.negres import ModelError, loaded_resonance, negative_resistance, node_voltages
from milcos.model.tables import cached_table, rising_root

# Points per cycle for the midpoint rule. The cycle is even about theta = 0, so only half are evaluated.
SAMPLES = 128

# gate amplitudes in V peak
SMALLEST = 1e-3
BRACKET = (0.05, 0.1, 0.2, 0.4, 0.8, 1.6)

# searches
AMPLITUDE_PASSES = 18
GM_PASSES = 40
BIAS_PASSES = 60
BIAS_STEP = 0.05
BIAS_TOLERANCE = 1e-9
MATCH_TOLERANCE = 1e-6

# k/q in V/K
BOLTZMANN_VOLTS = 8.617333e-5


@dataclass(frozen=True)
class Device:
    """A transistor of the tables, scaled to its width, with the bias grid's ends handled."""

    table: object
    kind: str
    length: float
    width: float

    def figures(self, vgs, vds):
        """Drain current, gm and gds at one bias.

        VGS is clamped to the grid. VDS above the grid reads the top row. Below the grid's lowest VDS
        the channel is taken as a plain resistor, so the current and gm fall linearly to zero at
        VDS = 0 and turn negative past it, as they do when drain and source swap roles.
        """
        gates, drains = self.table.vgs, self.table.vds
        floor = drains[0]
        gate, drain = min(max(vgs, gates[0]), gates[-1]), min(max(vds, floor), drains[-1])
        figures = self.table.point(self.kind, self.length, gate, drain, noise=False)
        current = self.width * figures["id"]
        gm = self.width * figures["gm"] if gate == vgs else 0.0
        gds = self.width * figures["gds"] if drain == vds else 0.0
        if vds < floor:
            scale = vds / floor
            return current * scale, gm * scale, current / floor
        return current, gm, gds


def cycle(samples=SAMPLES):
    half = samples // 2
    return np.cos((np.arange(half) + 0.5) * math.pi / half)


def fundamental(core, amplitude, drain_amplitude, source, start, cosines=None):
    """Gate bias and large-signal Gm of the core for a gate swing of amplitude (V peak).

    The gate is at bias + amplitude cos(theta) and the drain at bias - drain_amplitude cos(theta),
    since Rf holds the two DC levels equal. The bias is where the core's cycle mean current equals
    source(bias), the current that the mirror delivers at that drain voltage, with its slope.
    Gm is the fundamental of the drain current over the amplitude, so it holds the drain swing's
    effect as well as the gate's.

    The fundamental (1/pi) integral of Id cos(theta) is taken after integrating by parts, as
    (1/pi) integral of (gm - gds drain_amplitude / amplitude) sin^2(theta). The two agree for a real
    device, but the tables' gm is ngspice's own derivative, while the slope of the interpolated Id
    between 25 mV grid points is off by a few percent, which at small swings would read straight
    into Gm.
    """
    cosines = cycle() if cosines is None else cosines

    def mismatch(bias):
        points = np.array([core.figures(bias + amplitude * c, bias - drain_amplitude * c) for c in cosines])
        currents, gms, conductances = points.T
        supplied, source_slope = source(bias)
        first = 2 * np.mean((gms - conductances * drain_amplitude / amplitude) * (1 - cosines**2))
        return currents.mean() - supplied, np.mean(gms + conductances) - source_slope, supplied, first

    # safeguarded Newton inside a bracket that widens until it holds the root
    low, high = start - BIAS_STEP, start + BIAS_STEP
    for _ in range(BIAS_PASSES):
        if mismatch(low)[0] < 0:
            break
        low -= 2 * (high - low)
    else:
        raise ModelError(f"no gate bias low enough for the mirror's current at {amplitude:g} V")
    for _ in range(BIAS_PASSES):
        if mismatch(high)[0] > 0:
            break
        high += 2 * (high - low)
    else:
        raise ModelError(f"no gate bias high enough for the mirror's current at {amplitude:g} V")
    bias = start
    for _ in range(BIAS_PASSES):
        error, slope, supplied, gm = mismatch(bias)
        if abs(error) <= BIAS_TOLERANCE * abs(supplied):
            return float(bias), float(gm)
        if error < 0:
            low = bias
        else:
            high = bias
        step = bias - error / slope if slope > 0 else None
        bias = step if step is not None and low < step < high else 0.5 * (low + high)
    raise ModelError(f"the core's gate bias did not settle in {BIAS_PASSES} passes at {amplitude:g} V")


@dataclass(frozen=True)
class Amplitude:
    """The steady oscillation. Voltages in V, currents in A, amplitudes peak unless named Vpp."""

    xin_vpp: float
    xout_vpp: float
    arm_current: float
    cm_voltage: float
    drive_uw: float
    gm_large: float
    gm_small: float
    gate_bias: float
    frequency: float
    triode_fraction: float
    mirror_headroom: float
    mirror_saturated: bool


def triode_fraction(core, gate_bias, amplitude, drain_amplitude, temp, cosines):
    """Share of the cycle with VDS below the core's VDS,sat, estimated as 2 Id/gm but at least 4 kT/q."""
    floor = 4 * BOLTZMANN_VOLTS * (temp + 273.15)
    count = 0
    for c in cosines:
        vds = gate_bias - drain_amplitude * c
        current, gm, _ = core.figures(gate_bias + amplitude * c, vds)
        if vds < (max(2 * current / gm, floor) if gm > 0 else floor):
            count += 1
    return count / len(cosines)


def devices(design, corner, point, table):
    """The core, and the mirror's current with its slope against the drain voltage."""
    core = Device(table, "nfet", design["core.length"], design["core.finger_width"] * design["core.fingers"])
    mirror = Device(table, "pfet", design["source.length"], design["source.unit_width"] * design["source.source_units"])

    def source(drain):
        current, _, gds = mirror.figures(point.vsg, corner.vdd - drain)
        return current, -gds

    return core, mirror, source


def sustaining_gm(crystal, circuit, ceiling):
    """The core gm at which -Re(Z) equals Rm, below the small-signal gm."""
    def excess(gm):
        return negative_resistance(crystal, circuit.with_gm(gm)) - crystal.rm

    if excess(0.0) >= 0:
        raise ModelError("-Re(Z) reaches Rm with no gain in the core")
    if excess(ceiling) < 0:
        raise DesignError(f"-Re(Z) stays below Rm up to the small-signal gm of {ceiling * 1e3:.3f} mS")
    return rising_root(excess, 0.0, ceiling, GM_PASSES)


def steady_amplitude(design, crystal, corner, point, tables_dir=None, table=None, samples=SAMPLES):
    """The oscillation's steady state for an operating point of predict, by the describing function."""
    # a design short of gain never settles
    margin = negative_resistance(crystal, point.circuit) / crystal.rm
    if margin < 1:
        raise DesignError(f"the small-signal margin is {margin:.2f}, below 1, so the oscillation dies away "
                          "and has no steady amplitude")

    if table is None:
        table = cached_table(corner.process, corner.temp, tables_dir)
    core, mirror, source = devices(design, corner, point, table)

    # the point must come from this design and table
    rest = core.figures(point.vgs, point.vgs)
    if not math.isclose(rest[0], point.core_current, rel_tol=MATCH_TOLERANCE):
        raise DesignError(f"the design's core carries {rest[0] * 1e6:.4g} uA at VGS {point.vgs:.3f} V, "
                          f"not the operating point's {point.core_current * 1e6:.4g} uA")

    # The core's gds is left out of go, because Gm already holds the drain swing's share.
    circuit = replace(point.circuit, go=max(point.circuit.go - rest[2], 0.0))
    cosines = cycle(samples)

    # Gm that just holds the oscillation, and XOUT's swing against XIN there
    gm_steady = sustaining_gm(crystal, circuit, point.circuit.gm)
    steady = circuit.with_gm(gm_steady)
    omega, _ = loaded_resonance(crystal, steady)
    xin, xout = node_voltages(steady, crystal.c0, omega)
    ratio = float(abs(xout / xin))

    # XOUT is taken in exact antiphase with XIN, at the two-node model's magnitude ratio.
    def shortfall(amplitude):
        return gm_steady - fundamental(core, amplitude, ratio * amplitude, source, point.vgs, cosines)[1]

    low = SMALLEST
    if shortfall(low) >= 0:
        raise DesignError(f"the core's Gm at a {SMALLEST * 1e3:g} mV swing is already below the "
                          f"{gm_steady * 1e3:.3f} mS that holds the oscillation")
    for high in [*(step for step in BRACKET if step < corner.vdd), corner.vdd]:
        if shortfall(high) >= 0:
            break
        low = high
    else:
        raise DesignError(f"the core's Gm stays above {gm_steady * 1e3:.3f} mS up to a gate swing of "
                          f"{corner.vdd:g} V peak")
    amplitude = rising_root(shortfall, low, high, AMPLITUDE_PASSES)
    gate_bias, gm_large = fundamental(core, amplitude, ratio * amplitude, source, point.vgs, cosines)

    # mirror headroom at the top of XOUT
    current, gm, _ = mirror.figures(point.vsg, corner.vdd - gate_bias)
    headroom = float(corner.vdd - 2 * current / gm - (gate_bias + ratio * amplitude))

    arm = amplitude / abs(xin)
    return Amplitude(
        xin_vpp=2 * amplitude,
        xout_vpp=2 * ratio * amplitude,
        arm_current=arm,
        cm_voltage=arm / (omega * crystal.cm),
        drive_uw=crystal.rm * arm**2 / 2 * 1e6,
        gm_large=gm_large,
        gm_small=point.circuit.gm,
        gate_bias=gate_bias,
        frequency=omega / (2 * math.pi),
        triode_fraction=triode_fraction(core, gate_bias, amplitude, ratio * amplitude, corner.temp, cosines),
        mirror_headroom=headroom,
        mirror_saturated=headroom > 0,
    )
