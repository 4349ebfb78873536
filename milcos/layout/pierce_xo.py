"""Layout of pierce_xo: the PTAT bias and the core side by side over the load caps, the quiet-bias
filter over the core."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from milcos.design import DesignError, load_design
from milcos.layout import load_caps, pierce_core, ptat_bias, quiet_bias
from milcos.layout.magic import LAYOUT_DIR, LayoutError, Script, run
from milcos.layout.route import LANDING, horizontal, stack, via2, vertical

CELL = "pierce_xo"
CORE_CELL = "pierce_core"
PORTS = ("VDD", "VSS", "XIN", "XOUT", "EN")
PROBED = ptat_bias.PROBED

# XIN and XOUT turn towards their tabs in the gap over the load caps
CAPS_GAP = 3.0
CELL_GAP = 2.0
PIN_WIRE = 1.0
SUPPLY_WIRE = 1.0
STRAP_WIDTH = 2.0
GATE_WIRE = 0.4
CONTROL_WIRE = 0.34

LABEL = re.compile(r"^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$", re.MULTILINE)


@dataclass
class Child:
    """A cell placed with its origin at (x, y), its labels and outline read back from what Magic wrote."""

    name: str
    x: float = 0.0
    y: float = 0.0
    pins: dict = field(default_factory=dict)
    outline: tuple = (0.0, 0.0, 0.0, 0.0)

    def read(self, directory):
        mag = Path(directory) / "mag" / f"{self.name}.mag"
        gds = Path(directory) / f"{self.name}.gds"
        if not mag.is_file() or not gds.is_file():
            raise LayoutError(f"no layout of {self.name} in {directory}")
        text = mag.read_text()
        unit = 0.005 if "magscale 1 2" in text else 0.01
        for layer, *corners, name in LABEL.findall(text):
            self.pins[name] = (layer, *(int(value) * unit for value in corners))
        layout = db.Layout()
        layout.read(str(gds))
        box = layout.cell(self.name).dbbox()
        self.outline = (box.left, box.bottom, box.right, box.top)
        return self

    def pin(self, name):
        if name not in self.pins:
            raise LayoutError(f"{self.name} has no label {name}")
        _, x0, y0, x1, y1 = self.pins[name]
        return x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y

    def box(self):
        x0, y0, x1, y1 = self.outline
        return x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y


def centre(rect):
    return (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2


class Floorplan:
    """The load caps at the origin; above them the PTAT at the left edge and the core to its right,
    placed so that XIN and XOUT run equal lengths to their tabs, and the filter over the core."""

    def __init__(self, design, directory):
        self.caps_plan = load_caps.Floorplan(design)
        self.bias_plan = ptat_bias.Plan(design)
        self.caps = Child(load_caps.CELL).read(directory)
        self.core = Child(CORE_CELL).read(directory)
        self.bias = Child(ptat_bias.CELL).read(directory)
        self.quiet = Child(quiet_bias.CELL).read(directory)

        caps_top = self.caps.box()[3]
        self.turn_y = caps_top + CAPS_GAP / 2
        self.bias.x = self.caps.box()[0] - self.bias.outline[0]
        self.bias.y = caps_top + CAPS_GAP - self.bias.outline[1]
        self.core.y = caps_top + CAPS_GAP - self.core.outline[1]
        self.tab = {pin: sum(self.caps_plan.tab(pin)) / 2 for pin in load_caps.PINS}

        # The core sits where XIN and XOUT run equally far across to their tabs, or as near that
        # as the PTAT lets it; XOUT then leaves the spine higher or lower by what is left over.
        self.core.x = 0.0
        across = self.tab["XOUT"] - centre(self.core.pin("XOUT"))[0] - (self.core.pin("XIN")[0] + PIN_WIRE / 2
                                                                          - self.tab["XIN"])
        self.core.x = max(self.bias.box()[2] + CELL_GAP - self.core.outline[0], across / 2)
        # IBIAS and VDD climb beside the PTAT
        self.riser = self.bias.box()[2] + CELL_GAP / 2

        gate_bus = self.core.pin("XIN")
        spine = self.core.pin("XOUT")
        self.xin = (gate_bus[0] + PIN_WIRE / 2, centre(gate_bus)[1])
        xin_run = self.xin[0] - self.tab["XIN"]
        xout_run = self.tab["XOUT"] - centre(spine)[0]
        self.xout = (centre(spine)[0], self.xin[1] + xin_run - xout_run)
        if xin_run < 0 or xout_run < 0:
            raise DesignError("the core does not sit between the load caps' XIN and XOUT tabs")
        if not spine[1] + PIN_WIRE <= self.xout[1] <= spine[3] - PIN_WIRE:
            raise DesignError(f"XOUT cannot match XIN's {xin_run:.2f} um run from the core's spine")

        # filter over the core and right of the PTAT, IBIAS along the gap under it
        core_top = self.core.box()[3]
        self.channel_y = core_top + CELL_GAP / 2
        self.quiet.x = self.bias.box()[2] + CELL_GAP - self.quiet.outline[0]
        self.quiet.y = core_top + CELL_GAP - self.quiet.outline[1]

    def crystal_runs(self):
        """Wire length of XIN and XOUT from the core to the top of their tabs."""
        tab_top = self.caps_plan.cell_height
        return {
            pin: (y - tab_top) + abs(x - self.tab[pin])
            for pin, (x, y) in (("XIN", self.xin), ("XOUT", self.xout))
        }


def place_children(script, plan):
    for child in (plan.caps, plan.core, plan.bias, plan.quiet):
        script.place(child.name, child.x, child.y)

    # Magic reads subcells only when it needs them, so the kit's pnp cell is read here first
    script.add("select top cell")
    script.add("expand")


def draw_crystal_pins(script, plan):
    """XIN and XOUT on metal3, down from the core to the turn over the caps and on to their tabs."""
    tab_top = plan.caps_plan.cell_height
    for pin, (x, y), via in (("XIN", plan.xin, stack), ("XOUT", plan.xout, via2)):
        via(script, x, y)
        tab = plan.tab[pin]
        vertical(script, "metal3", x, y, plan.turn_y, PIN_WIRE)
        horizontal(script, "metal3", x, tab, plan.turn_y, PIN_WIRE)
        vertical(script, "metal3", tab, plan.turn_y, tab_top - PIN_WIRE / 2, PIN_WIRE)


def draw_bias_wire(script, plan):
    """IBIAS on metal3 from the PTAT's right edge down beside the core, then along under the filter
    to the tab of the core's reference and the filter's resistor."""
    pin = plan.bias.pin("IBIAS")
    tab = centre(plan.core.pin("IBIAS"))
    resistor = centre(plan.quiet.pin("IBIAS"))
    start = (pin[0] - 0.1, centre(pin)[1])
    via2(script, *start)
    horizontal(script, "metal3", start[0], plan.riser, start[1], PIN_WIRE)
    vertical(script, "metal3", plan.riser, start[1], plan.channel_y, PIN_WIRE)
    horizontal(script, "metal3", plan.riser, max(tab[0], resistor[0]), plan.channel_y, PIN_WIRE)
    vertical(script, "metal3", tab[0], plan.channel_y, tab[1], PIN_WIRE)
    vertical(script, "metal3", resistor[0], plan.channel_y, resistor[1], PIN_WIRE)
    return plan.riser, (start[1] + plan.channel_y) / 2


def draw_gate_wire(script, plan):
    """GATE on metal2 straight down from the filter to the bridge over the core's source gates, clear
    of the reference's tab and of the metal3 that XOUT runs on."""
    pin = centre(plan.quiet.pin("GATE"))
    bridge = plan.core.pin("GATE")
    tab = plan.core.pin("IBIAS")
    if not bridge[0] + GATE_WIRE <= pin[0] <= bridge[2] - GATE_WIRE:
        raise DesignError("the filter's GATE does not sit over the core's gate bridge")
    if tab[0] - PIN_WIRE < pin[0] < tab[2] + PIN_WIRE:
        raise DesignError("the filter's GATE would land on the core's IBIAS tab")
    vertical(script, "metal2", pin[0], pin[1], centre(bridge)[1], GATE_WIRE)
    return pin[0], plan.channel_y


def draw_control_wires(script, plan):
    """READY and EN on metal2 from the PTAT's right edge to the filter's spines."""
    bias = plan.bias_plan
    exits = {
        "READY": centre(plan.bias.pin("READY"))[1],
        "EN": plan.bias.y + bias.channel(bias.pgates, "EN").y["EN"],
    }
    edge = plan.bias.x + bias.width
    middles = {}
    for net, y in exits.items():
        spine = plan.quiet.pin(net)
        x = centre(spine)[0]
        if not spine[1] + LANDING <= y <= spine[3] - LANDING:
            raise DesignError(f"the PTAT's {net} leaves at y = {y:.2f} um, beside no part of the filter's {net} spine")
        horizontal(script, "metal2", edge, x, y, CONTROL_WIRE)
        via2(script, x, y)
        middles[net] = ((edge + x) / 2, y)
    return middles


def draw_vdd(script, plan):
    """VDD on metal4 from the PTAT's MiM stack on its n+ ring to the core's n+ ring."""
    bias = plan.bias_plan
    start = (plan.bias.x + bias.mim_x, plan.bias.y + bias.pring_top - ptat_bias.RING_WIDTH / 2)
    ring = plan.core.pin("VDD")
    end = (ring[0] + 2.0, centre(ring)[1])
    horizontal(script, "metal4", start[0], plan.riser, start[1], SUPPLY_WIRE)
    vertical(script, "metal4", plan.riser, start[1], end[1], SUPPLY_WIRE)
    horizontal(script, "metal4", plan.riser, end[0], end[1], SUPPLY_WIRE)
    stack(script, *end, top="metal4")
    return end


def draw_vss(script, plan):
    """VSS straps of metal1 from both p+ rings down to the load caps' top tap strip, and one down the
    gap from the filter's p+ ring."""
    bias = plan.bias_plan
    core_ring = plan.core.pin("VSS")
    rings = [
        (core_ring[0], core_ring[2], centre(core_ring)[1]),
        (plan.bias.x + ptat_bias.EDGE, plan.bias.x + bias.ring_right,
         plan.bias.y + bias.nring_bottom + ptat_bias.RING_WIDTH / 2),
    ]
    bottom = plan.caps_plan.ring_top + 0.2
    straps = []
    for left, right, y in rings:
        for x in (left + STRAP_WIDTH, (left + right) / 2, right - STRAP_WIDTH):
            script.paint("metal1", x - STRAP_WIDTH / 2, bottom, x + STRAP_WIDTH / 2, y + 0.1)
            straps.append((x, bottom))

    ring = plan.quiet.pin("VSS")
    corner = (plan.quiet.x + quiet_bias.RING_WIDTH, centre(ring)[1])
    vertical(script, "metal1", plan.riser, bottom + SUPPLY_WIRE / 2, corner[1], SUPPLY_WIRE)
    horizontal(script, "metal1", plan.riser, corner[0], corner[1], SUPPLY_WIRE / 2)
    return straps[0]


def draw_filter_vdd(script, plan):
    """VDD straps of metal1 from the core's n+ ring up to the filter's."""
    core = plan.core.pin("VDD")
    quiet = plan.quiet.pin("VDD")
    left, right = max(core[0], quiet[0]), min(core[2], quiet[2])
    if right - left < STRAP_WIDTH:
        raise DesignError("the filter's n+ ring does not reach over the core's")
    for x in (left + STRAP_WIDTH / 2, right - STRAP_WIDTH / 2):
        script.paint("metal1", x - STRAP_WIDTH / 2, core[1], x + STRAP_WIDTH / 2, quiet[3])


def draw_labels(script, plan, vdd, vss, ibias, gate, controls):
    """Ports and probed nets, each on a patch of the metal it names."""

    def tag(text, layer, x, y, port=None):
        script.paint(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        script.label(text, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1, port=port)

    places = {
        "VDD": ("metal4", *vdd),
        "VSS": ("metal1", vss[0], vss[1] + 1.5),
        "XIN": ("metal3", plan.tab["XIN"], plan.turn_y),
        "XOUT": ("metal3", plan.tab["XOUT"], plan.turn_y),
        "EN": ("metal2", *centre(plan.bias.pin("EN"))),
    }
    for port, name in enumerate(PORTS, start=1):
        tag(name, *places[name], port=port)

    for net in PROBED:
        tag(net, plan.bias.pins[net][0], *centre(plan.bias.pin(net)))
    tag("ibias", "metal3", *ibias)
    tag("filtered_gate", "metal2", *gate)
    tag("ready", "metal2", *controls["READY"])


def build(design, directory):
    plan = Floorplan(design, directory)
    script = Script(CELL)
    place_children(script, plan)
    draw_crystal_pins(script, plan)
    ibias = draw_bias_wire(script, plan)
    gate = draw_gate_wire(script, plan)
    controls = draw_control_wires(script, plan)
    vdd = draw_vdd(script, plan)
    vss = draw_vss(script, plan)
    draw_filter_vdd(script, plan)
    draw_labels(script, plan, vdd, vss, ibias, gate, controls)
    return script


def generate(design, directory=LAYOUT_DIR):
    directory = Path(directory)
    pierce_core.generate(design, directory)
    load_caps.generate(design, directory)
    ptat_bias.generate(design, directory)
    quiet_bias.generate(design, directory)
    return run(build(design, directory), directory)


if __name__ == "__main__":
    print(generate(load_design()))
