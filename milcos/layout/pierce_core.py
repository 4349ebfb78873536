"""Layout of pierce_core: the nfet core row and the feedback resistor inside a p+ tap ring,
and the pfet mirror row inside an n-well with its n+ tap ring."""

from dataclasses import dataclass

from milcos.design import DesignError
from milcos.layout.magic import LAYOUT_DIR, Script, run
from milcos.layout.route import CONTACTED_PITCH, LANDING, STRIP_HALF, via2

# Magic's sky130 procedures draw fingers at a pitch of L + 0.29 um, metal1 source and drain
# strips 0.23 um wide, and gate pads from 0.16 um past the diffusion edge.
PAD_START = 0.16
PAD_END = 0.44
RESISTOR_PITCH = 0.83
RESISTOR_PAD_START = 0.2
RESISTOR_PAD_END = 1.9

RING_WIDTH = 0.6
VIA_SIZE = 0.26
# Gate pads stop 0.165 um short of the strip between two fingers, so a split gate bus is cut there.
PART_GAP = 0.33


@dataclass
class Row:
    """A row of fingers drawn as one Magic device, wired finger by finger."""

    x: float
    y: float
    fingers: int
    finger_width: float
    length: float

    @property
    def pitch(self):
        return self.length + CONTACTED_PITCH

    def strip_x(self, index):
        return self.x + (index - self.fingers / 2) * self.pitch

    def finger_x(self, index):
        return self.x + (index - (self.fingers - 1) / 2) * self.pitch

    @property
    def half_height(self):
        return self.finger_width / 2

    @property
    def left(self):
        return self.strip_x(0) - STRIP_HALF

    @property
    def right(self):
        return self.strip_x(self.fingers) + STRIP_HALF


def centroid_order(source_units, reference_units):
    """Unit sequence with the reference units placed symmetrically about the row's centre."""
    total = source_units + reference_units
    order = ["source"] * total
    for index in range(reference_units):
        position = (index + 0.5) * total / reference_units - 0.5
        if abs(position - round(position)) > 1e-9:
            raise DesignError(
                f"source.reference_units = {reference_units} cannot sit symmetrically among {total} units"
            )
        order[round(position)] = "reference"
    if order != order[::-1]:
        raise DesignError("mirror units are not in common-centroid order")
    return order


def unit_runs(order):
    """(kind, first unit, unit past the last) of each run of equal units in a row."""
    runs = []
    for index, kind in enumerate(order):
        if runs and runs[-1][0] == kind:
            runs[-1][2] = index + 1
        else:
            runs.append([kind, index, index + 1])
    return [tuple(run) for run in runs]


def split_buses(centre, half, inset):
    """Upper and lower metal2 bus spans over a row's strips; narrow fingers shrink the gap and insets."""
    gap = min(0.5, 0.3 * half)
    inset = min(inset, 0.3 * half)
    return (centre + gap, centre + half - inset), (centre - half + inset, centre - gap)


def via1(script, x, y0, y1):
    """A via1 column on a vertical metal1 strip, cuts from y0 to y1."""
    script.paint("metal1", x - VIA_SIZE / 2, y0 - 0.05, x + VIA_SIZE / 2, y1 + 0.05)
    script.paint("via1", x - VIA_SIZE / 2, y0, x + VIA_SIZE / 2, y1)


def ring(script, layers, x0, y0, x1, y1, width=RING_WIDTH):
    """A closed rectangular ring, the same outline painted in each layer."""
    for layer, inset in layers:
        sides = [
            (x0 + inset, y0 + inset, x1 - inset, y0 + width - inset),
            (x0 + inset, y1 - width + inset, x1 - inset, y1 - inset),
            (x0 + inset, y0 + inset, x0 + width - inset, y1 - inset),
            (x1 - width + inset, y0 + inset, x1 - inset, y1 - inset),
        ]
        for side in sides:
            script.paint(layer, *side)


def guard_ring(script, x0, y0, x1, y1):
    """The core's p+ tap ring up to its local interconnect; its metal1 is drawn apart."""
    ring(script, [("psubdiff", 0.0), ("psubdiffcont", 0.2), ("locali", 0.1), ("viali", 0.2)], x0, y0, x1, y1)


def tap_ring(script, kind, x0, y0, x1, y1):
    diffusion, contact = ("psubdiff", "psubdiffcont") if kind == "p" else ("nsubdiff", "nsubdiffcont")
    ring(script, [(diffusion, 0.0), (contact, 0.2), ("locali", 0.1), ("viali", 0.2), ("metal1", 0.1)], x0, y0, x1, y1)


def dummy_gate(script, row, finger, outer_strip):
    """Ties a dummy finger's bottom gate pad to its outer strip, which is on the supply."""
    finger_x = row.finger_x(finger)
    strip_x = row.strip_x(outer_strip)
    bottom = row.y - row.half_height
    low_x = min(finger_x - 0.23, strip_x - STRIP_HALF)
    high_x = max(finger_x + 0.23, strip_x + STRIP_HALF)
    script.paint("metal1", low_x, bottom - PAD_END, high_x, bottom - PAD_START)
    script.paint("metal1", strip_x - STRIP_HALF, bottom - PAD_END, strip_x + STRIP_HALF, bottom + 0.2)


def generate(design, directory=LAYOUT_DIR):
    core_fingers = design["core.fingers"]
    unit_fingers = design["source.unit_fingers"]
    if unit_fingers % 2:
        raise DesignError("source.unit_fingers must be even, so that every unit has its drain inside")
    order = centroid_order(design["source.source_units"], design["source.reference_units"])
    segments = design["feedback.segments"]
    segment_length = design["feedback.segment_length"]

    script = Script("pierce_core")

    # nfet core row, a dummy finger at each end
    nrow = Row(0.0, 0.0, core_fingers + 2, design["core.finger_width"], design["core.length"])
    script.device(
        "pierce_core_nfet",
        "sky130_fd_pr__nfet_01v8",
        {"w": nrow.finger_width, "l": nrow.length, "nf": nrow.fingers, "guard": 0},
        nrow.x,
        nrow.y,
    )
    top = nrow.y + nrow.half_height
    bottom = nrow.y - nrow.half_height
    drain_bus, source_bus = split_buses(nrow.y, nrow.half_height, 1.0)
    for strip in range(nrow.fingers + 1):
        x = nrow.strip_x(strip)
        inside = 1 <= strip <= nrow.fingers - 1
        is_drain = inside and (strip - 1) % 2 == 1
        via1(script, x, *(drain_bus if is_drain else source_bus))

    # core gate bus on metal1 across the core fingers' top pads
    gate_low = nrow.finger_x(1) - 0.23
    gate_high = nrow.finger_x(nrow.fingers - 2) + 0.23
    script.paint("metal1", gate_low, top + PAD_START, gate_high, top + PAD_END + 0.3)
    dummy_gate(script, nrow, 0, 0)
    dummy_gate(script, nrow, nrow.fingers - 1, nrow.fingers)

    # feedback resistor to the right of the core row
    bar_height = segment_length / 2 + 2.1
    resistor_x = nrow.right + 3.0 + (segments - 1) * RESISTOR_PITCH / 2
    resistor_y = bottom - 0.5 + bar_height
    script.device(
        "pierce_core_feedback",
        "sky130_fd_pr__res_high_po_0p35",
        {"l": segment_length, "nx": segments, "snake": 0, "guard": 0},
        resistor_x,
        resistor_y,
    )

    def bar_x(index):
        return resistor_x + (index - (segments - 1) / 2) * RESISTOR_PITCH

    pad_top = (resistor_y + segment_length / 2 + RESISTOR_PAD_START, resistor_y + segment_length / 2 + RESISTOR_PAD_END)
    pad_bottom = (resistor_y - segment_length / 2 - RESISTOR_PAD_END, resistor_y - segment_length / 2 - RESISTOR_PAD_START)
    for index in range(segments - 1):
        pads = pad_bottom if index % 2 == 0 else pad_top
        script.paint("metal1", bar_x(index) - 0.125, pads[0], bar_x(index + 1) + 0.125, pads[1])
    last_pads = pad_top if segments % 2 == 0 else pad_bottom

    # XIN from the gate bus up the resistor's left side to the first bar's top pad
    xin_x = bar_x(0) - 1.0
    # the run clears the dummy's top pad, which sits on VSS
    script.paint("metal1", gate_high - 0.3, top + 0.55, xin_x + 0.3, top + 1.1)
    script.paint("metal1", xin_x - 0.3, top + 0.55, xin_x + 0.3, pad_top[1])
    script.paint("metal1", xin_x - 0.3, pad_top[0], bar_x(0) + 0.125, pad_top[1])

    # p+ tap ring around the core row and the resistor
    ring_left = nrow.left - 2.0
    ring_right = bar_x(segments - 1) + 2.0
    ring_bottom = min(bottom - 2.0, pad_bottom[0] - 2.0)
    ring_top = max(top + 2.0, pad_top[1] + 2.0)
    guard_ring(script, ring_left, ring_bottom, ring_right, ring_top)
    ring(script, [("metal1", 0.1)], ring_left, ring_bottom, ring_right, ring_top)
    script.paint("metal2", ring_left, source_bus[0], ring_right - 1.5, source_bus[1])
    via1(script, ring_left + RING_WIDTH / 2, *source_bus)
    script.paint("metal2", nrow.left, drain_bus[0], ring_right + 3.0, drain_bus[1])

    # pfet mirror row above, reference units in the middle
    unit_width = design["source.unit_width"] / unit_fingers
    prow_fingers = len(order) * unit_fingers + 2
    prow_length = design["source.length"]
    prow_span = prow_fingers * (prow_length + CONTACTED_PITCH)
    well_margin = 2.5
    prow = Row(ring_left + well_margin + prow_span / 2, ring_top + 3.0 + well_margin + unit_width / 2,
               prow_fingers, unit_width, prow_length)
    script.device(
        "pierce_core_pfet",
        "sky130_fd_pr__pfet_01v8",
        {"w": prow.finger_width, "l": prow.length, "nf": prow.fingers, "guard": 0},
        prow.x,
        prow.y,
    )
    ptop = prow.y + prow.half_height
    pbottom = prow.y - prow.half_height
    supply_bus, output_bus = split_buses(prow.y, prow.half_height, 0.8)
    for unit, kind in enumerate(order):
        first = 1 + unit * unit_fingers
        for offset in range(unit_fingers + 1):
            x = prow.strip_x(first + offset)
            if offset % 2 == 0:
                via1(script, x, *supply_bus)
            elif kind == "source":
                via1(script, x, *output_bus)
            else:
                # diode connection, the drain strip runs up into the gate bus
                script.paint("metal1", x - STRIP_HALF, ptop - 0.2, x + STRIP_HALF, ptop + PAD_START + 0.05)
    via1(script, prow.strip_x(0), *supply_bus)
    via1(script, prow.strip_x(prow.fingers), *supply_bus)
    dummy_gate(script, prow, 0, 0)
    dummy_gate(script, prow, prow.fingers - 1, prow.fingers)

    # gate bus over the top pads, one part a run of units: the reference's on IBIAS, the source's on GATE
    bus = (ptop + PAD_START, ptop + PAD_END + 0.3)
    parts = {"source": [], "reference": []}
    for kind, start, stop in unit_runs(order):
        low = prow.strip_x(1 + start * unit_fingers) + PART_GAP / 2 if start else prow.finger_x(1) - 0.5
        high = (prow.strip_x(1 + stop * unit_fingers) - PART_GAP / 2 if stop < len(order)
                else prow.finger_x(prow.fingers - 2) + 0.5)
        script.paint("metal1", low, bus[0], high, bus[1])
        parts[kind].append((low, high))

    # source parts joined by a metal2 bridge over the reference
    bridge_y = (bus[0] + bus[1]) / 2
    bridge = (parts["source"][0][0], bridge_y - 0.15, parts["source"][-1][1], bridge_y + 0.15)
    for low, high in parts["source"]:
        via1(script, (low + high) / 2, bridge_y - 0.13, bridge_y + 0.13)
    script.paint("metal2", *bridge)

    # reference parts led up past the bridge to metal3
    tab_y = bus[1] + 0.7
    tabs = [(low + high) / 2 for low, high in parts["reference"]]
    for x in tabs:
        script.paint("metal1", x - 0.23, bus[1] - 0.1, x + 0.23, tab_y + 0.18)
        via1(script, x, tab_y - 0.13, tab_y + 0.13)
        via2(script, x, tab_y)
    ibias = (tabs[0] - LANDING / 2, tab_y - LANDING / 2, tabs[-1] + LANDING / 2, tab_y + LANDING / 2)
    script.paint("metal3", *ibias)

    # n-well with its n+ tap ring
    nring = (prow.left - well_margin, pbottom - well_margin, prow.right + well_margin, ptop + well_margin)
    script.paint("nwell", nring[0] - 0.4, nring[1] - 0.4, nring[2] + 0.4, nring[3] + 0.4)
    tap_ring(script, "n", *nring)
    script.paint("metal2", prow.strip_x(0) - 0.2, supply_bus[0], nring[2], supply_bus[1])
    via1(script, nring[2] - RING_WIDTH / 2, *supply_bus)

    # XOUT spine on metal2 from the core drain bus to the mirror's output bus
    spine = (ring_right + 1.5, ring_right + 3.0)
    output_right = max(prow.strip_x(prow.fingers) + 0.2, spine[1])
    script.paint("metal2", prow.strip_x(0) - 0.2, output_bus[0], output_right, output_bus[1])
    script.paint("metal2", spine[0], drain_bus[0], spine[1], output_bus[1])

    # last resistor pad to the spine, on metal2 over the tap ring
    last_x = bar_x(segments - 1)
    landing = last_x + 0.6
    script.paint("metal1", last_x - 0.125, last_pads[0], landing + 0.2, last_pads[1])
    via1(script, landing, last_pads[0] + 0.3, last_pads[1] - 0.3)
    script.paint("metal2", landing - 0.2, last_pads[0] + 0.2, spine[1], last_pads[1] - 0.2)

    # ports
    script.label("XIN", "metal1", gate_low, top + PAD_START, gate_high, top + PAD_END + 0.3, port=3)
    script.label("XOUT", "metal2", spine[0], drain_bus[0], spine[1], output_bus[1], port=4)
    script.label("IBIAS", "metal3", *ibias, port=5)
    script.label("GATE", "metal2", *bridge, port=6)
    script.label("VDD", "metal1", nring[0], nring[3] - RING_WIDTH, nring[2], nring[3], port=1)
    script.label("VSS", "metal1", ring_left, ring_bottom, ring_right, ring_bottom + RING_WIDTH, port=2)

    return run(script, directory)
