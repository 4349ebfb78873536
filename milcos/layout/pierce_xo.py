"""Layout of pierce_xo: the PTAT bias and the core side by side over the load caps."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from milcos.design import DesignError, load_design
from milcos.layout import load_caps, pierce_core, ptat_bias
from milcos.layout.magic import LAYOUT_DIR, LayoutError, Script, run
from milcos.layout.route import horizontal, stack, via2, vertical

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
    placed so that XIN and XOUT run equal lengths to their tabs."""

    def __init__(self, design, directory):
        self.caps_plan = load_caps.Floorplan(design)
        self.bias_plan = ptat_bias.Plan(design)
        self.caps = Child(load_caps.CELL).read(directory)
        self.core = Child(CORE_CELL).read(directory)
        self.bias = Child(ptat_bias.CELL).read(directory)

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

    def crystal_runs(self):
        """Wire length of XIN and XOUT from the core to the top of their tabs."""
        tab_top = self.caps_plan.cell_height
        return {
            pin: (y - tab_top) + abs(x - self.tab[pin])
            for pin, (x, y) in (("XIN", self.xin), ("XOUT", self.xout))
        }


def place_children(script, plan):
    for child in (plan.caps, plan.core, plan.bias):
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
    """IBIAS on metal3 from the PTAT's right edge to the left end of the core's mirror gate bus."""
    pin = plan.bias.pin("IBIAS")
    bus = plan.core.pin("IBIAS")
    start = (pin[0] - 0.1, centre(pin)[1])
    end = (bus[0] + PIN_WIRE / 2, centre(bus)[1])
    via2(script, *start)
    horizontal(script, "metal3", start[0], plan.riser, start[1], PIN_WIRE)
    vertical(script, "metal3", plan.riser, start[1], end[1], PIN_WIRE)
    horizontal(script, "metal3", plan.riser, end[0], end[1], PIN_WIRE)
    stack(script, *end)
    return plan.riser, (start[1] + end[1]) / 2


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
    """VSS straps of metal1 from both p+ rings down to the load caps' top tap strip."""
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
    return straps[0]


def draw_labels(script, plan, vdd, vss, ibias):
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


def build(design, directory):
    plan = Floorplan(design, directory)
    script = Script(CELL)
    place_children(script, plan)
    draw_crystal_pins(script, plan)
    ibias = draw_bias_wire(script, plan)
    vdd = draw_vdd(script, plan)
    vss = draw_vss(script, plan)
    draw_labels(script, plan, vdd, vss, ibias)
    return script


def generate(design, directory=LAYOUT_DIR):
    directory = Path(directory)
    pierce_core.generate(design, directory)
    load_caps.generate(design, directory)
    ptat_bias.generate(design, directory)
    return run(build(design, directory), directory)


if __name__ == "__main__":
    print(generate(load_design()))
