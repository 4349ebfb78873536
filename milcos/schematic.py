"""Schematic generators: hdl21 modules built from the design point, written as SPICE."""

from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky130

from milcos.design import ROOT, load_design

NETLIST_DIR = ROOT / "build" / "netlist"


def mos_params(width, length, fingers):
    return sky130.Sky130MosParams(w=width, l=length, nf=fingers, m=1)


def unit_params(width, length, units):
    return sky130.Sky130MosParams(w=width, l=length, nf=1, m=units, mult=units)


def series_chain(module, segment, count, first, last, name):
    """count resistor segments in series from first to last, their bodies on VSS."""
    nodes = [first]
    for index in range(1, count):
        nodes.append(module.add(h.Signal(name=f"{name}_{index}")))
    nodes.append(last)
    for index in range(count):
        module.add(segment(p=nodes[index], n=nodes[index + 1], b=module.VSS), name=f"{name}{index}")


def pierce_core(design):
    core_width = design["core.finger_width"] * design["core.fingers"]
    unit_width = design["source.unit_width"]
    unit_fingers = design["source.unit_fingers"]
    source_units = design["source.source_units"]
    reference_units = design["source.reference_units"]
    segments = design["feedback.segments"]

    @h.module
    class pierce_core:
        VDD, VSS, XIN, XOUT, IBIAS, GATE = h.Ports(6)

        core = sky130.primitives.NMOS_1p8V_STD(
            mos_params(core_width, design["core.length"], design["core.fingers"])
        )(d=XOUT, g=XIN, s=VSS, b=VSS)

        # the source's gate comes back from the quiet-bias filter, the reference's stays on IBIAS
        source = sky130.primitives.PMOS_1p8V_STD(
            mos_params(unit_width * source_units, design["source.length"], unit_fingers * source_units)
        )(d=XOUT, g=GATE, s=VDD, b=VDD)

        reference = sky130.primitives.PMOS_1p8V_STD(
            mos_params(unit_width * reference_units, design["source.length"], unit_fingers * reference_units)
        )(d=IBIAS, g=IBIAS, s=VDD, b=VDD)

    # feedback resistor chain from XIN to XOUT
    segment = sky130.primitives.PP_PREC_0p35(sky130.Sky130PrecResParams(l=design["feedback.segment_length"]))
    series_chain(pierce_core, segment, segments, pierce_core.XIN, pierce_core.XOUT, "feedback")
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


def ptat_bias(design):
    # Matched devices are written as the layout's units, m of them with mult = m, so that the
    # kit draws their mismatch for the whole area as it does for the drawn units.
    def nfet(width, length, units=1):
        return sky130.primitives.NMOS_1p8V_STD(unit_params(width, length, units))

    def pfet(width, length, units=1):
        return sky130.primitives.PMOS_1p8V_STD(unit_params(width, length, units))

    source = pfet(design["ptat.source_width"] / 2, design["ptat.source_length"], 2)
    inputs = nfet(design["ptat.input_width"] / 2, design["ptat.input_length"], 2)
    loads = pfet(design["ptat.load_width"] / 2, design["ptat.load_length"], 2)
    diode_width = design["ptat.diode_width"]
    diode_length = design["ptat.diode_length"]
    switch = (design["ptat.switch_width"], design["ptat.switch_length"])
    segments = design["ptat.resistor_segments"]

    @h.module
    class ptat_bias:
        VDD, VSS, EN, IBIAS, READY = h.Ports(5)
        pgate, e1, ea, e8, nd, tail, load, su, kick, enb, delay, delayb = h.Signals(12)

        # one pnp against eight, their bases and collectors on VSS
        single = sky130.primitives.PNP_5p0V_3p40x3p40(sky130.Sky130BipolarParams(m=1))(c=VSS, b=VSS, e=e1)
        eight = sky130.primitives.PNP_5p0V_3p40x3p40(
            sky130.Sky130BipolarParams(m=design["ptat.pnp_ratio"]))(c=VSS, b=VSS, e=e8)

        # equal pfet sources
        source_single = source(d=e1, g=pgate, s=VDD, b=VDD)
        source_eight = source(d=ea, g=pgate, s=VDD, b=VDD)
        source_diode = source(d=nd, g=pgate, s=VDD, b=VDD)

        # nfet diode, amplifier tail and the sink to the core's mirror
        diode = nfet(diode_width, diode_length)(d=nd, g=nd, s=VSS, b=VSS)
        tail_source = nfet(design["ptat.tail_width"], diode_length)(d=tail, g=nd, s=VSS, b=VSS)
        sink = nfet(diode_width, diode_length, design["ptat.sink_units"])(d=IBIAS, g=nd, s=VSS, b=VSS)

        # amplifier: the resistor side drives the diode-connected load, the single emitter the output
        input_resistor = inputs(d=load, g=ea, s=tail, b=VSS)
        input_single = inputs(d=pgate, g=e1, s=tail, b=VSS)
        load_diode = loads(d=load, g=load, s=VDD, b=VDD)
        load_output = loads(d=pgate, g=load, s=VDD, b=VDD)
        compensation = sky130.primitives.MIM_M3(
            sky130.Sky130MimParams(w=design["ptat.compensation_width"], l=design["ptat.compensation_length"])
        )(p=VDD, n=pgate)

        # start-up: with no current in the diode the pull-up wins and the kick pulls the pfet gates
        # down; once the diode conducts, the detector sinks several times what the pull-up gives
        pullup = pfet(design["ptat.pullup_width"], design["ptat.pullup_length"])(d=su, g=VSS, s=VDD, b=VDD)
        detector = nfet(design["ptat.detector_width"], design["ptat.detector_length"])(d=su, g=nd, s=VSS, b=VSS)
        kick_device = nfet(design["ptat.kick_width"], design["ptat.kick_length"])(d=pgate, g=su, s=kick, b=VSS)
        kick_enable = nfet(*switch)(d=kick, g=EN, s=VSS, b=VSS)

        # EN low: pfet gates and the core's mirror to VDD, the diode to VSS
        gate_off = pfet(*switch)(d=pgate, g=EN, s=VDD, b=VDD)
        mirror_off = pfet(*switch)(d=IBIAS, g=EN, s=VDD, b=VDD)
        diode_off = nfet(*switch)(d=nd, g=enb, s=VSS, b=VSS)
        invert_p = pfet(2 * switch[0], switch[1])(d=enb, g=EN, s=VDD, b=VDD)
        invert_n = nfet(*switch)(d=enb, g=EN, s=VSS, b=VSS)

        # READY rises a fixed delay after the detector releases: a PTAT current charges MiM units
        # to VSS that su holds empty, and a keeper snaps them high past the inverter's trip. A
        # capacitor to VDD would carry the node up with a supply ramp and release READY early.
        charge = pfet(design["ptat.charge_width"], design["ptat.charge_length"])(d=delay, g=pgate, s=VDD, b=VDD)
        reset = nfet(*switch)(d=delay, g=su, s=VSS, b=VSS)
        keeper = pfet(switch[0], 2 * switch[1])(d=delay, g=delayb, s=VDD, b=VDD)
        sense_p = pfet(2 * switch[0], switch[1])(d=delayb, g=delay, s=VDD, b=VDD)
        sense_n = nfet(*switch)(d=delayb, g=delay, s=VSS, b=VSS)
        ready_p = pfet(2 * switch[0], switch[1])(d=READY, g=delayb, s=VDD, b=VDD)
        ready_n = nfet(*switch)(d=READY, g=delayb, s=VSS, b=VSS)

    delay_unit = sky130.primitives.MIM_M3(
        sky130.Sky130MimParams(w=design["ptat.delay_width"], l=design["ptat.delay_length"]))
    for index in range(design["ptat.delay_units"]):
        ptat_bias.add(delay_unit(p=ptat_bias.delay, n=ptat_bias.VSS), name=f"delay_capacitor{index}")

    # PTAT resistor from the amplifier's input down to the eight emitters
    segment = sky130.primitives.PP_PREC_1p41(sky130.Sky130PrecResParams(l=design["ptat.resistor_segment_length"]))
    series_chain(ptat_bias, segment, segments, ptat_bias.ea, ptat_bias.e8, "resistor")
    return ptat_bias


def quiet_bias(design):
    def nfet(width, length, units=1):
        return sky130.primitives.NMOS_1p8V_STD(unit_params(width, length, units))

    def pfet(width, length, units=1):
        return sky130.primitives.PMOS_1p8V_STD(unit_params(width, length, units))

    switch = (design["quiet_bias.switch_width"], design["quiet_bias.switch_length"])
    pullup = (design["quiet_bias.pullup_width"], design["quiet_bias.pullup_length"])

    @h.module
    class quiet_bias:
        VDD, VSS, EN, READY, IBIAS, GATE = h.Ports(6)
        readyb, pullup_mid = h.Signals(2)

        # filter capacitor from the gate to VDD, so that the source's VSG ignores supply ripple:
        # a pfet MOS capacitor in inversion with MiM units over it
        capacitor = pfet(design["quiet_bias.capacitor_width"], design["quiet_bias.capacitor_length"],
                         design["quiet_bias.capacitor_units"])(d=VDD, g=GATE, s=VDD, b=VDD)

        # bypass across the resistor until READY
        bypass_n = nfet(*switch)(d=IBIAS, g=readyb, s=GATE, b=VSS)
        bypass_p = pfet(*switch)(d=IBIAS, g=READY, s=GATE, b=VDD)
        invert_p = pfet(0.84, 0.15)(d=readyb, g=READY, s=VDD, b=VDD)
        invert_n = nfet(0.42, 0.15)(d=readyb, g=READY, s=VSS, b=VSS)

        # EN low stops the core through its gate; two devices in series keep the leakage at 125 C
        # off the filter's high-resistance node
        pullup_outer = pfet(*pullup)(d=pullup_mid, g=EN, s=VDD, b=VDD)
        pullup_inner = pfet(*pullup)(d=GATE, g=EN, s=pullup_mid, b=VDD)

    mim = sky130.primitives.MIM_M3(
        sky130.Sky130MimParams(w=design["quiet_bias.mim_width"], l=design["quiet_bias.mim_length"])
    )
    for index in range(design["quiet_bias.mim_units"]):
        quiet_bias.add(mim(p=quiet_bias.GATE, n=quiet_bias.VDD), name=f"mim{index}")

    # One snaked device, as the layout draws it. The kit's res_xhigh_po is a voltage-dependent
    # resistor, and each instance of it costs the transient benches about an eighth of the whole
    # block's time (40 segments ran 5.2 times slower than one).
    length = design["quiet_bias.resistor_segments"] * design["quiet_bias.resistor_segment_length"]
    resistor = sky130.primitives.PM_PREC_0p35(sky130.Sky130PrecResParams(l=length))
    quiet_bias.add(resistor(p=quiet_bias.IBIAS, n=quiet_bias.GATE, b=quiet_bias.VSS), name="resistor")
    return quiet_bias


def pierce_xo(design):
    core_module = pierce_core(design)
    caps_module = load_caps(design)
    bias_module = ptat_bias(design)
    quiet_module = quiet_bias(design)

    @h.module
    class pierce_xo:
        VDD, VSS, XIN, XOUT, EN = h.Ports(5)
        ibias, filtered_gate, ready = h.Signals(3)
        core = core_module(VDD=VDD, VSS=VSS, XIN=XIN, XOUT=XOUT, IBIAS=ibias, GATE=filtered_gate)
        caps = caps_module(XIN=XIN, XOUT=XOUT, VSS=VSS)
        ptat = bias_module(VDD=VDD, VSS=VSS, EN=EN, IBIAS=ibias, READY=ready)
        quiet = quiet_module(VDD=VDD, VSS=VSS, EN=EN, READY=ready, IBIAS=ibias, GATE=filtered_gate)

    return pierce_xo


GENERATORS = {"pierce_core": pierce_core, "load_caps": load_caps, "ptat_bias": ptat_bias, "quiet_bias": quiet_bias,
              "pierce_xo": pierce_xo}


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
