"""Schematic generators: hdl21 modules built from the design point, written as SPICE."""

from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky130

from milcos.design import ROOT, load_design

NETLIST_DIR = ROOT / "build" / "netlist"


def mos_params(width, length, fingers):
    return sky130.Sky130MosParams(w=width, l=length, nf=fingers, m=1)


def pierce_core(design):
    core_width = design["core.finger_width"] * design["core.fingers"]
    unit_width = design["source.unit_width"]
    unit_fingers = design["source.unit_fingers"]
    source_units = design["source.source_units"]
    reference_units = design["source.reference_units"]
    segments = design["feedback.segments"]

    @h.module
    class pierce_core:
        VDD, VSS, XIN, XOUT, IBIAS = h.Ports(5)

        core = sky130.primitives.NMOS_1p8V_STD(
            mos_params(core_width, design["core.length"], design["core.fingers"])
        )(d=XOUT, g=XIN, s=VSS, b=VSS)

        source = sky130.primitives.PMOS_1p8V_STD(
            mos_params(unit_width * source_units, design["source.length"], unit_fingers * source_units)
        )(d=XOUT, g=IBIAS, s=VDD, b=VDD)

        reference = sky130.primitives.PMOS_1p8V_STD(
            mos_params(unit_width * reference_units, design["source.length"], unit_fingers * reference_units)
        )(d=IBIAS, g=IBIAS, s=VDD, b=VDD)

    # feedback resistor chain from XIN to XOUT
    nodes = [pierce_core.XIN]
    for index in range(1, segments):
        nodes.append(pierce_core.add(h.Signal(name=f"feedback_{index}")))
    nodes.append(pierce_core.XOUT)
    segment = sky130.primitives.PP_PREC_0p35(sky130.Sky130PrecResParams(l=design["feedback.segment_length"]))
    for index in range(segments):
        pierce_core.add(segment(p=nodes[index], n=nodes[index + 1], b=pierce_core.VSS), name=f"feedback{index}")
    return pierce_core


def load_caps(design):
    unit = sky130.primitives.MIM_M3(
        sky130.Sky130MimParams(w=design["load_caps.unit_width"], l=design["load_caps.unit_length"])
    )

    @h.module
    class load_caps:
        XIN, XOUT, VSS = h.Ports(3)

    # top plate first, on VSS; the bottom plates carry the crystal pins
    for pin in ("XIN", "XOUT"):
        for index in range(design["load_caps.units"]):
            instance = unit(p=load_caps.VSS, n=getattr(load_caps, pin))
            load_caps.add(instance, name=f"{pin.lower()}{index}")
    return load_caps


def pierce_xo(design):
    core_module = pierce_core(design)
    caps_module = load_caps(design)

    @h.module
    class pierce_xo:
        VDD, VSS, XIN, XOUT, IBIAS = h.Ports(5)
        core = core_module(VDD=VDD, VSS=VSS, XIN=XIN, XOUT=XOUT, IBIAS=IBIAS)
        caps = caps_module(XIN=XIN, XOUT=XOUT, VSS=VSS)

    return pierce_xo


GENERATORS = {"pierce_core": pierce_core, "load_caps": load_caps, "pierce_xo": pierce_xo}


def write_netlist(cell, design, directory=NETLIST_DIR):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / f"{cell}.spice"
    with path.open("w") as handle:
        h.netlist(GENERATORS[cell](design), handle, fmt="spice")
    return path


def write_all(design_path=None, directory=NETLIST_DIR):
    design = load_design(design_path) if design_path else load_design()
    return [write_netlist(cell, design, directory) for cell in GENERATORS]
