"""Small-signal Pierce model: the impedance that the crystal's motional arm sees."""

import math
from dataclasses import dataclass, replace

import numpy as np

# a crystal pulled by a picofarad of Cm settles in tens of passes, the specification's in a few
RESONANCE_PASSES = 200


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Pierce:
    """Everything at the crystal pins, in SI units. c1 and c2 are the totals to ground."""

    c1: float
    c2: float
    gm: float
    cgd: float = 0.0
    go: float = 0.0
    rf: float = math.inf

    def with_gm(self, gm):
        return replace(self, gm=gm)


def load_capacitance(c1, c2):
    return c1 * c2 / (c1 + c2)


def load_rated_frequency(crystal):
    """The crystal's frequency with its specified load CL in series, fs sqrt(1 + Cm / (C0 + CL))."""
    return crystal.frequency * math.sqrt(1 + crystal.cm / (crystal.c0 + crystal.cl))


def gm_crit(crystal, c1, c2):
    """Critical transconductance of the ideal Pierce, Rm w^2 C1 C2 (1 + C0/CL)^2."""
    omega = 2 * math.pi * crystal.frequency
    cl = load_capacitance(c1, c2)
    return crystal.rm * omega**2 * c1 * c2 * (1 + crystal.c0 / cl) ** 2


def node_voltages(circuit, c0, omega):
    """V(XIN) and V(XOUT) for 1 A into XIN and out of XOUT, with C0 across the pins."""
    bridge = 1j * omega * (circuit.cgd + c0) + (0.0 if math.isinf(circuit.rf) else 1.0 / circuit.rf)
    admittance = np.array(
        [
            [1j * omega * circuit.c1 + bridge, -bridge],
            [circuit.gm - bridge, 1j * omega * circuit.c2 + circuit.go + bridge],
        ]
    )
    xin, xout = np.linalg.solve(admittance, np.array([1.0, -1.0]))
    return complex(xin), complex(xout)


def port_impedance(circuit, c0, omega):
    """(V(XIN) - V(XOUT)) / I for a test current into XIN and out of XOUT, with C0 across."""
    xin, xout = node_voltages(circuit, c0, omega)
    return xin - xout


def loaded_resonance(crystal, circuit):
    """Angular frequency where w Lm - 1/(w Cm) + Im(Z) = 0, and Z there."""
    omega = 2 * math.pi * crystal.frequency
    for _ in range(RESONANCE_PASSES):
        reactance = port_impedance(circuit, crystal.c0, omega).imag
        updated = (-reactance + math.sqrt(reactance**2 + 4 * crystal.lm / crystal.cm)) / (2 * crystal.lm)
        settled = abs(updated - omega) < 1e-12 * omega
        omega = updated
        if settled:
            return omega, port_impedance(circuit, crystal.c0, omega)
    raise ModelError(f"the loaded resonance did not settle in {RESONANCE_PASSES} passes")


def negative_resistance(crystal, circuit):
    """-Re(Z) at the loaded resonance, in ohm."""
    return -loaded_resonance(crystal, circuit)[1].real


def gain_margin(crystal, circuit):
    return negative_resistance(crystal, circuit) / crystal.rm


def effective_load(crystal, circuit):
    """Load capacitance that the motional arm sees besides C0, in F."""
    omega, impedance = loaded_resonance(crystal, circuit)
    arm = 1.0 / (1.0 / impedance - 1j * omega * crystal.c0)
    return -1.0 / (omega * arm.imag)
