"""Layout of quiet_bias: the filter resistor and the switches' nfets in a p+ tap ring, the MOS
capacitor and the pull-ups in an n-well beside it, and the MiM units over the MOS capacitor."""

from milcos.design import DesignError, load_design
from milcos.layout.magic import LAYOUT_DIR, Script, run
from milcos.layout.pierce_core import tap_ring
from milcos.layout.route import (
    DEVICE_GAP,
    DIFFUSION_MARGIN,
    LANDING,
    PAD_SPAN,
    SPINE_PITCH,
    STRIP_HALF,
    Fet,
    Router,
    Row,
    gate_channel,
    horizontal,
    stack,
    strip_channel,
    via1,
    via2,
    via3,
    vertical,
)

CELL = "quiet_bias"
PORTS = ("VDD", "VSS", "EN", "READY", "IBIAS", "GATE")
# the inverter's sizes as the schematic fixes them
INVERTER_P = (0.84, 0.15)
INVERTER_N = (0.42, 0.15)

# res_xhigh_po_0p35 as Magic's procedure snakes it, one device of bars 0.83 um apart joined in
# poly. With an even number of bars both end contacts hang under the first and the last bar, from
# 0.52 to 2.68 um below the body, and the drawing is centred, so the body sits 1.34 um high. The
# procedure leaves the contacts at local interconnect; mcon and metal1 are added as its straight
# resistors have them.
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
RESISTOR_CELL = f"{CELL}_resistor"
RESISTOR_PITCH = 0.83
BAR_HALF = 0.175
SNAKE_SHIFT = 1.34
END_CONTACT = 2.16
# the resistor's ends land on metal1 stubs this far out from their bars
LANDING_OFFSET = 0.6

# pfet MOS capacitor rows in pairs about a shared gate bus, an n+ tap bar under each pair
CAPACITOR = "sky130_fd_pr__pfet_01v8"
CAPACITOR_CELL = f"{CELL}_capacitor"
CONTACTED_PITCH = 0.29
GATE_DROP = 0.18
TAP_GAP = 0.5
GATE_GAP = 1.3

# cap_mim_m3_1 drawn about the origin: the capm sits 0.73 um left of centre, the metal3 plate
# reaches 0.2 um past the capm on the left and 1.66 um on the right, where the procedure's
# bottom-plate via3 sits under a metal4 strip from 1.16 to 1.64 um past the capm. The top
# plate's metal4 stops 0.195 um inside the capm.
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_CELL = f"{CELL}_mim"
CAPM_SHIFT = 0.73
PLATE_LEFT = 0.2
PLATE_RIGHT = 1.66
PLATE_Y = 0.2
TOP_INSET = 0.195
MIM_SPACING = 1.2
# capm.11: unrelated metal3 keeps this far from the capm
CAPM_CLEARANCE = 1.34

RING_WIDTH = 0.6
RING_CLEARANCE = 1.0
RESISTOR_CLEARANCE = 1.0
CAPACITOR_CLEARANCE = 0.6
WELL_GAP = 0.6
WELL_MARGIN = 0.4
PAD_CLEARANCE = 0.5
PIN_Y = 0.3


def switch_row(design):
    """The nfets and the pfets of the bypass, the inverter and the pull-ups, left to right."""
    switch = (design["quiet_bias.switch_width"], design["quiet_bias.switch_length"])
    pullup = (design["quiet_bias.pullup_width"], design["quiet_bias.pullup_length"])
    nfets = [
        Fet("nfet", *switch, ("readyb",), ("IBIAS", "GATE")),
        Fet("nfet", *INVERTER_N, ("READY",), ("readyb", "VSS")),
    ]
    pfets = [
        Fet("pfet", *switch, ("READY",), ("GATE", "IBIAS")),
        Fet("pfet", *INVERTER_P, ("READY",), ("readyb", "VDD")),
        Fet("pfet", *pullup, ("EN",), ("VDD", "pullup_mid")),
        Fet("pfet", *pullup, ("EN",), ("pullup_mid", "GATE")),
    ]
    return nfets, pfets


class Plan:
    """Places the resistor column on the left over the switches' nfets, and the capacitor column on
    the right over the pull-ups, with the MiM units on top of the capacitor rows."""

    def __init__(self, design):
        self.segments = design["quiet_bias.resistor_segments"]
        self.segment_length = design["quiet_bias.resistor_segment_length"]
        if self.segments % 2:
            raise DesignError("quiet_bias.resistor_segments must be even, so that both ends of the snake sit "
                              "at the bottom")
        self.unit_width = design["quiet_bias.capacitor_width"]
        self.unit_length = design["quiet_bias.capacitor_length"]
        self.units = design["quiet_bias.capacitor_units"]
        self.mim_width = design["quiet_bias.mim_width"]
        self.mim_length = design["quiet_bias.mim_length"]
        self.mim_units = design["quiet_bias.mim_units"]

        # resistor column, inside the p+ ring
        self.first_bar = RING_WIDTH + RESISTOR_CLEARANCE + BAR_HALF
        self.pring_right = self.bar_x(self.segments - 1) + BAR_HALF + RESISTOR_CLEARANCE + RING_WIDTH

        # capacitor column, inside the n-well
        self.well_left = self.pring_right + WELL_GAP
        self.nring_left = self.well_left + WELL_MARGIN
        self.pitch = self.unit_length + CONTACTED_PITCH
        self.row_left = self.nring_left + RING_WIDTH + CAPACITOR_CLEARANCE

        # switches along the bottom, nfets against the p+ ring's right side, pfets past the walls
        nfets, pfets = switch_row(design)
        walls = 2 * RING_CLEARANCE + 2 * RING_WIDTH + WELL_GAP + WELL_MARGIN
        nspan = sum(fet.span for fet in nfets) + DEVICE_GAP * (len(nfets) - 1)
        left = self.pring_right - RING_WIDTH - RING_CLEARANCE - nspan
        floor = WELL_MARGIN + RING_WIDTH + RING_CLEARANCE
        probe = Row([nfets, pfets], left, 0.0, group_gap=walls)
        self.row = Row([nfets, pfets], left, floor + max(0.0, -strip_channel(probe).low), group_gap=walls)
        self.strips = strip_channel(self.row)
        self.gates = gate_channel(self.row)

        # resistor over the switches, its end contacts at the bottom
        self.resistor_bottom = self.gates.high + PAD_CLEARANCE
        self.resistor_y = self.resistor_bottom + self.segment_length / 2 + SNAKE_SHIFT
        resistor_top = self.resistor_y + self.segment_length / 2 + SNAKE_SHIFT
        self.pring_top = resistor_top + RESISTOR_CLEARANCE + RING_WIDTH

        # capacitor rows over the pull-ups, in the fewest fingers a row that keep the column
        # no taller than the resistor's
        self.first_tap = self.gates.high + 0.4
        self.pair_pitch = RING_WIDTH + 2 * TAP_GAP + 2 * self.unit_width + GATE_GAP
        self.fingers, self.pairs = self.arrangement()
        span = self.fingers * self.pitch + 2 * DIFFUSION_MARGIN
        self.capacitor_x = self.row_left + span / 2
        self.nring_right = self.row_left + span + CAPACITOR_CLEARANCE + RING_WIDTH
        self.width = self.nring_right + WELL_MARGIN
        self.nring_top = self.first_tap + self.pairs * self.pair_pitch + RING_WIDTH
        self.well_top = self.nring_top + WELL_MARGIN
        if self.row.right > self.nring_right - RING_WIDTH - RING_CLEARANCE:
            raise DesignError("the pull-ups do not fit under the MOS capacitor")

        self.place_mims()
        self.spines = self.place_spines()

    def arrangement(self):
        for fingers in range(1, self.units + 1):
            if self.units % (2 * fingers):
                continue
            pairs = self.units // (2 * fingers)
            if self.first_tap + pairs * self.pair_pitch + RING_WIDTH + WELL_MARGIN <= self.pring_top + 1e-9:
                return fingers, pairs
        raise DesignError(f"quiet_bias.capacitor_units = {self.units} cannot be drawn in pairs of equal rows "
                          "beside the resistor")

    # resistor

    def bar_x(self, index):
        return self.first_bar + index * RESISTOR_PITCH

    def landings(self):
        """Where the resistor's two ends, both at the bottom, meet their spines."""
        y = self.resistor_bottom + END_CONTACT / 2
        return {"IBIAS": (self.bar_x(0) - LANDING_OFFSET, y),
                "GATE": (self.bar_x(self.segments - 1) + LANDING_OFFSET, y)}

    # capacitor

    def tap_bar(self, pair):
        return self.first_tap + pair * self.pair_pitch

    def capacitor_rows(self, pair):
        """Lower edges of the pair's lower row, its gate pads on top, and upper row, its pads below."""
        lower = self.tap_bar(pair) + RING_WIDTH + TAP_GAP
        return lower, lower + self.unit_width + GATE_GAP

    def strip_x(self, index):
        return self.capacitor_x + (index - self.fingers / 2) * self.pitch

    def bus(self, pair):
        lower, upper = self.capacitor_rows(pair)
        return lower + self.unit_width + PAD_SPAN["pfet"][0], upper - PAD_SPAN["pfet"][0]

    # MiM

    def place_mims(self):
        self.mim_pitch_x = self.mim_width + PLATE_LEFT + PLATE_RIGHT + MIM_SPACING
        self.mim_pitch_y = self.mim_length + 2 * PLATE_Y + MIM_SPACING
        room = self.width - self.well_left + MIM_SPACING
        self.mim_columns = min(max(1, int(room // self.mim_pitch_x)), max(1, self.mim_units))
        self.mim_rows = -(-self.mim_units // self.mim_columns)
        array_width = self.mim_columns * self.mim_pitch_x - MIM_SPACING
        if self.mim_units and self.well_left + array_width > self.width + 1e-9:
            raise DesignError(f"a {self.mim_width} um MiM unit is wider than the MOS capacitor")

        # plates from just above the hop on the first tap bar; the gate's junction above the array
        self.plate_left = self.well_left + (self.width - self.well_left - array_width) / 2
        self.plate_bottom = self.first_tap + RING_WIDTH / 2 + LANDING / 2 + CAPM_CLEARANCE - PLATE_Y
        self.plate_top = self.plate_bottom + self.mim_rows * self.mim_pitch_y - MIM_SPACING
        self.junction_y = self.plate_top - PLATE_Y + CAPM_CLEARANCE + LANDING / 2
        if self.junction_y + LANDING / 2 > self.nring_top - RING_WIDTH:
            raise DesignError(f"{self.mim_units} MiM units of {self.mim_width} x {self.mim_length} um do not fit "
                              "over the MOS capacitor")

    def mim_units_placed(self):
        """Row, column and capm centre of every unit, row by row from the bottom."""
        for index in range(self.mim_units):
            row, column = divmod(index, self.mim_columns)
            x = self.plate_left + column * self.mim_pitch_x + PLATE_LEFT + self.mim_width / 2
            y = self.plate_bottom + row * self.mim_pitch_y + PLATE_Y + self.mim_length / 2
            yield row, column, x, y

    # spines

    def place_spines(self):
        landings = self.landings()
        spines = {
            "IBIAS": landings["IBIAS"][0],
            "EN": landings["IBIAS"][0] + SPINE_PITCH,
            "READY": landings["IBIAS"][0] + 2 * SPINE_PITCH,
            "GATE": landings["GATE"][0],
            "readyb": self.pring_right + WELL_GAP / 2,
        }
        taken = sorted([*spines.values(), self.capacitor_x])
        if any(b - a < SPINE_PITCH - 1e-9 for a, b in zip(taken, taken[1:])):
            raise DesignError(f"quiet_bias spines collide: {sorted(spines.items(), key=lambda item: item[1])}")
        return spines


def draw_resistor(script, plan):
    script.draw(RESISTOR_CELL, RESISTOR, {"l": plan.segment_length, "nx": plan.segments, "snake": 1, "guard": 0})
    script.place(RESISTOR_CELL, (plan.bar_x(0) + plan.bar_x(plan.segments - 1)) / 2, plan.resistor_y)

    # end contacts up to metal1, and out to their landings
    top = plan.resistor_bottom + END_CONTACT
    for (x, y), bar in zip(plan.landings().values(), (0, plan.segments - 1)):
        bar_x = plan.bar_x(bar)
        script.paint("viali", bar_x - 0.095, plan.resistor_bottom + 0.085, bar_x + 0.095, top - 0.09)
        script.paint("metal1", bar_x - 0.125, plan.resistor_bottom + 0.025, bar_x + 0.125, top - 0.03)
        script.paint("metal1", min(x, bar_x) - 0.13, y - 0.18, max(x, bar_x) + 0.13, y + 0.18)
        stack(script, x, y)


def draw_capacitor(script, plan):
    lower_cell, upper_cell = f"{CAPACITOR_CELL}_lower", f"{CAPACITOR_CELL}_upper"
    common = {"w": plan.unit_width, "l": plan.unit_length, "nf": plan.fingers, "guard": 0}
    script.draw(lower_cell, CAPACITOR, {**common, "topc": 1, "botc": 0})
    script.draw(upper_cell, CAPACITOR, {**common, "topc": 0, "botc": 1})
    strips = [plan.strip_x(index) for index in range(plan.fingers + 1)]
    for pair in range(plan.pairs):
        lower, upper = plan.capacitor_rows(pair)
        script.place(lower_cell, plan.capacitor_x, lower + plan.unit_width / 2 + GATE_DROP)
        script.place(upper_cell, plan.capacitor_x, upper + plan.unit_width / 2 - GATE_DROP)

        # sources and drains down and up to the tap bars, gate pads into one bus
        below = plan.tap_bar(pair) + RING_WIDTH / 2
        above = plan.tap_bar(pair + 1) + RING_WIDTH / 2
        for x in strips:
            script.paint("metal1", x - STRIP_HALF, below, x + STRIP_HALF, lower + 0.1)
            script.paint("metal1", x - STRIP_HALF, upper + plan.unit_width - 0.1, x + STRIP_HALF, above)
        script.paint("metal1", strips[0], plan.bus(pair)[0], strips[-1], plan.bus(pair)[1])
        via1(script, plan.capacitor_x, sum(plan.bus(pair)) / 2)

    # a tap bar across the ring under each pair; the ring's top side serves the last pair
    for pair in range(plan.pairs):
        y = plan.tap_bar(pair)
        for layer, inset in (("nsubdiff", 0.0), ("nsubdiffcont", 0.2), ("locali", 0.1), ("viali", 0.2),
                             ("metal1", 0.1)):
            script.paint(layer, plan.nring_left + inset, y + inset, plan.nring_right - inset, y + RING_WIDTH - inset)

    # gate strap on metal2 over the rows, from the hop on the first tap bar past the MiM junction
    bottom = plan.first_tap + RING_WIDTH / 2
    top = max(plan.junction_y, sum(plan.bus(plan.pairs - 1)) / 2)
    vertical(script, "metal2", plan.capacitor_x, bottom, top, 0.3)
    via2(script, plan.capacitor_x, bottom)


def draw_mims(script, plan):
    if not plan.mim_units:
        return
    script.draw(MIM_CELL, MIM, {"w": plan.mim_width, "l": plan.mim_length})
    units = {(row, column): (x, y) for row, column, x, y in plan.mim_units_placed()}
    for x, y in units.values():
        script.place(MIM_CELL, x + CAPM_SHIFT, y)

    # bottom plates in one metal3 sheet on VDD, down to the n+ ring's right side
    right = plan.plate_left + plan.mim_columns * plan.mim_pitch_x - MIM_SPACING
    script.paint("metal3", plan.plate_left, plan.plate_bottom, max(right, plan.nring_right), plan.plate_top)
    ring_x = plan.nring_right - RING_WIDTH / 2
    for pair in range(plan.pairs + 1):
        y = plan.tap_bar(pair) + RING_WIDTH / 2
        if plan.plate_bottom + LANDING < y < plan.plate_top - LANDING:
            stack(script, ring_x, y)

    # top plates joined on metal4 up each column, and the columns by a bar above the array
    reach = plan.mim_length / 2 - TOP_INSET
    tops = {}
    for (row, column), (x, y) in units.items():
        above = units.get((row + 1, column))
        if above:
            script.paint("metal4", x - 0.26, y + reach, x + 0.26, above[1] - reach)
        else:
            tops[column] = x
            script.paint("metal4", x - 0.26, y + reach, x + 0.26, plan.junction_y)
    xs = [*tops.values(), plan.capacitor_x]
    horizontal(script, "metal4", min(xs), max(xs), plan.junction_y, LANDING)
    via3(script, plan.capacitor_x, plan.junction_y)
    via2(script, plan.capacitor_x, plan.junction_y)


def draw_rings(script, plan):
    tap_ring(script, "p", 0.0, 0.0, plan.pring_right, plan.pring_top)
    script.paint("nwell", plan.well_left, 0.0, plan.width, plan.well_top)
    tap_ring(script, "n", plan.nring_left, WELL_MARGIN, plan.nring_right, plan.nring_top)


def wire(script, plan):
    router = Router(script)
    strips, gates = router.add(plan.strips), router.add(plan.gates)
    router.wire_row(plan.row, strips, gates)
    router.tie(strips, "VSS", plan.pring_right - RING_WIDTH / 2)
    router.tie(strips, "VDD", plan.nring_left + RING_WIDTH / 2)

    for net, x in plan.spines.items():
        router.spine(net, x)
    for net, (_, y) in plan.landings().items():
        router.land(net, y)
        router.land(net, PIN_Y)
    pin_top = plan.resistor_y
    router.land("EN", pin_top)
    router.land("READY", pin_top)

    # the strap over the capacitor rows hops over the gate tracks on metal3
    track = plan.strips.y["GATE"]
    strips.reach["GATE"].append(plan.capacitor_x)
    via2(script, plan.capacitor_x, track)
    vertical(script, "metal3", plan.capacitor_x, track, plan.first_tap + RING_WIDTH / 2, 0.4)
    router.finish()

    # GATE leaves at the bottom on metal2
    via2(script, plan.spines["GATE"], PIN_Y)


def draw_labels(script, plan):
    gate_x = plan.spines["GATE"]
    ibias_x = plan.spines["IBIAS"]
    places = {
        "VDD": ("metal1", plan.nring_left + 1.0, WELL_MARGIN + 0.1, plan.nring_right - 1.0,
                WELL_MARGIN + RING_WIDTH - 0.1),
        "VSS": ("metal1", 1.0, 0.1, plan.pring_right - 1.0, RING_WIDTH - 0.1),
        "EN": ("metal3", plan.spines["EN"] - 0.2, plan.gates.y["EN"], plan.spines["EN"] + 0.2, plan.resistor_y),
        "READY": ("metal3", plan.spines["READY"] - 0.2, plan.gates.y["READY"], plan.spines["READY"] + 0.2,
                  plan.resistor_y),
        "IBIAS": ("metal3", ibias_x - 0.2, PIN_Y - 0.2, ibias_x + 0.2, PIN_Y + 0.2),
        "GATE": ("metal2", gate_x - 0.2, PIN_Y - 0.14, gate_x + 0.2, PIN_Y + 0.14),
    }
    for port, name in enumerate(PORTS, start=1):
        script.label(name, *places[name], port=port)


def build(design):
    plan = Plan(design)
    script = Script(CELL)
    draw_rings(script, plan)
    draw_resistor(script, plan)
    for fet in plan.row.fets:
        name = fet.cell(CELL)
        if name not in script.drawn:
            script.draw(name, fet.generator, fet.parameters)
        script.place(name, *fet.origin())
    draw_capacitor(script, plan)
    draw_mims(script, plan)
    wire(script, plan)
    draw_labels(script, plan)
    return script


def generate(design, directory=LAYOUT_DIR):
    return run(build(design), directory)


if __name__ == "__main__":
    print(generate(load_design()))
