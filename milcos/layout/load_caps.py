"""Layout of load_caps: the XIN and XOUT MiM arrays over their own substrate taps."""

import math
from dataclasses import dataclass

from milcos.design import load_design
from milcos.layout.magic import LAYOUT_DIR, Script, run

CELL = "load_caps"
UNIT_CELL = "load_caps_unit"
DEVICE = "sky130_fd_pr__cap_mim_m3_1"
PINS = ("XIN", "XOUT")

# Unit outline as sky130::cap_device draws it, measured from the capm edge; these follow the
# kit's procedure, so check them against it when the kit moves.
PLATE_MARGIN = 0.2
CONTACT_INSET = 0.2
TOP_MARGIN = 0.005
CONTACT_REACH = 1.46
BAR_SHORTFALL = 0.06
UNIT_SPACING = 1.2

# tap ring, straps and pins
RING_WIDTH = 1.2
# Plates sit this far inside the ring, so that the via stack's metal3 on the ring keeps the
# 1.34 um from capm that capm.11 asks of unrelated metal3.
RING_CLEARANCE = 1.5
STRAP_SPACING = 0.5
TAB_WIDTH = 2.0
TAB_CLEARANCE = 1.0
CONTACT_MARGIN = 0.2


@dataclass(frozen=True)
class Unit:
    """One capm, placed by the centre of its plate."""

    pin: str
    index: int
    x: float
    y: float


class Floorplan:
    """Places both arrays, the tap ring and the VSS strap from the design point."""

    def __init__(self, design):
        self.width = design["load_caps.unit_width"]
        self.length = design["load_caps.unit_length"]
        self.units = design["load_caps.units"]

        self.pitch_x = self.width + 2 * PLATE_MARGIN + CONTACT_REACH + UNIT_SPACING
        self.pitch_y = self.length + 2 * PLATE_MARGIN + UNIT_SPACING
        self.columns = self._squarest_columns()
        self.rows = math.ceil(self.units / self.columns)
        self.plate_width = self.columns * self.pitch_x - UNIT_SPACING
        self.plate_height = self.rows * self.pitch_y - UNIT_SPACING

        self.plate_bottom = RING_WIDTH + RING_CLEARANCE
        self.plate_top = self.plate_bottom + self.plate_height
        self.plate_left = {
            "XIN": RING_WIDTH + RING_CLEARANCE,
            "XOUT": 2 * RING_WIDTH + 3 * RING_CLEARANCE + self.plate_width,
        }
        self.middle = RING_WIDTH + 2 * RING_CLEARANCE + self.plate_width
        self.cell_width = 3 * RING_WIDTH + 4 * RING_CLEARANCE + 2 * self.plate_width
        self.ring_top = self.plate_top + RING_CLEARANCE
        self.cell_height = self.ring_top + RING_WIDTH
        self.strap_bottom = self.plate_top - BAR_SHORTFALL + STRAP_SPACING

    def _squarest_columns(self):
        def outline(columns):
            width = 2 * columns * self.pitch_x
            height = math.ceil(self.units / columns) * self.pitch_y
            return (max(width, height), width * height)

        return min(range(1, self.units + 1), key=outline)

    def array(self, pin):
        left = self.plate_left[pin]
        for index in range(self.units):
            row, column = divmod(index, self.columns)
            yield Unit(
                pin,
                index,
                left + PLATE_MARGIN + self.width / 2 + column * self.pitch_x,
                self.plate_bottom + PLATE_MARGIN + self.length / 2 + row * self.pitch_y,
            )

    def tab(self, pin):
        centre = self.plate_left[pin] + self.plate_width / 2
        return (centre - TAB_WIDTH / 2, centre + TAB_WIDTH / 2)

    def plate(self, unit):
        return (
            unit.x - self.width / 2,
            unit.y - self.length / 2,
            unit.x + self.width / 2,
            unit.y + self.length / 2,
        )

    def top_contact(self, unit):
        return inset(self.plate(unit), CONTACT_INSET)

    def stack_spans(self):
        edges = [0.0]
        for pin in PINS:
            left, right = self.tab(pin)
            edges += [left - TAB_CLEARANCE, right + TAB_CLEARANCE]
        edges.append(self.cell_width)
        return list(zip(edges[::2], edges[1::2]))


def inset(rect, margin):
    x0, y0, x1, y1 = rect
    return (x0 + margin, y0 + margin, x1 - margin, y1 - margin)


def tap(script, *rect):
    for layer in ("psubdiff", "locali", "metal1"):
        script.paint(layer, *rect)
    for layer in ("psubdiffcont", "mcon"):
        script.paint(layer, *inset(rect, CONTACT_MARGIN))


def draw_units(script, plan):
    # Magic's procedure always contacts the top plate itself; painting capm in place of
    # that contact leaves each plate's via3 to draw_top_contacts, one place per unit.
    parameters = {"w": plan.width, "l": plan.length, "cap_contact_type": "mimcap"}
    for pin in PINS:
        for unit in plan.array(pin):
            script.device(UNIT_CELL, DEVICE, parameters, unit.x + CONTACT_REACH / 2, unit.y)


def draw_top_contacts(script, plan):
    for pin in PINS:
        for unit in plan.array(pin):
            script.paint("mimcc", *plan.top_contact(unit))


def draw_plates(script, plan):
    for pin in PINS:
        left = plan.plate_left[pin]
        script.paint("metal3", left, plan.plate_bottom, left + plan.plate_width, plan.plate_top)

        tab_left, tab_right = plan.tab(pin)
        script.paint("metal3", tab_left, plan.plate_top, tab_right, plan.cell_height)


def draw_strap(script, plan):
    # metal4 fingers up each column
    reach = plan.width / 2 - CONTACT_INSET + TOP_MARGIN
    for pin in PINS:
        for unit in list(plan.array(pin))[: plan.columns]:
            bottom = unit.y - plan.length / 2 + CONTACT_INSET - TOP_MARGIN
            script.paint("metal4", unit.x - reach, bottom, unit.x + reach, plan.strap_bottom)

    script.paint("metal4", 0, plan.strap_bottom, plan.cell_width, plan.cell_height)


def draw_taps(script, plan):
    # ring, and a strip between the arrays
    top = plan.ring_top
    tap(script, 0, 0, plan.cell_width, RING_WIDTH)
    tap(script, 0, top, plan.cell_width, plan.cell_height)
    tap(script, 0, 0, RING_WIDTH, plan.cell_height)
    tap(script, plan.cell_width - RING_WIDTH, 0, plan.cell_width, plan.cell_height)
    tap(script, plan.middle, 0, plan.middle + RING_WIDTH, plan.cell_height)

    # via stacks up to the strap, clear of the pin tabs
    for left, right in plan.stack_spans():
        span = (left, top, right, plan.cell_height)
        for layer in ("metal2", "metal3"):
            script.paint(layer, *span)
        for layer in ("via1", "via2", "via3"):
            script.paint(layer, *inset(span, CONTACT_MARGIN))


def draw_pins(script, plan):
    for port, pin in enumerate(PINS, start=1):
        left, right = plan.tab(pin)
        script.label(pin, "metal3", left, plan.ring_top, right, plan.cell_height, port=port)

    centre = plan.cell_width / 2
    left, right = centre - TAB_WIDTH / 2, centre + TAB_WIDTH / 2
    script.label("VSS", "metal3", left, plan.ring_top, right, plan.cell_height, port=len(PINS) + 1)


def build(design):
    plan = Floorplan(design)
    script = Script(CELL)
    draw_units(script, plan)
    draw_top_contacts(script, plan)
    draw_plates(script, plan)
    draw_strap(script, plan)
    draw_taps(script, plan)
    draw_pins(script, plan)
    return script


def generate(design, directory=LAYOUT_DIR):
    return run(build(design), directory)


if __name__ == "__main__":
    print(generate(load_design()))
