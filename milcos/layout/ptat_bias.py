"""Layout of ptat_bias."""

import math

from milcos.design import DesignError, load_design
from milcos.layout.magic import LAYOUT_DIR, Script, run
from milcos.layout.pierce_core import ring, tap_ring
from milcos.layout.route import (
    LANDING,
    SPINE_PITCH,
    SPINE_WIDTH,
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

CELL = "ptat_bias"
PORTS = ("VDD", "VSS", "EN", "IBIAS", "READY")
PROBED = ("pgate", "e1", "ea", "nd", "e8", "load", "tail", "su")

# The pnp procedure places the kit's fixed cell with its lower left corner on the origin; its
# own array step makes neighbouring collector rings abut. Offsets are from that corner.
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_CELL = f"{CELL}_pnp"
PNP_PITCH = 6.44
PNP_EMITTER = 3.35
PNP_COLLECTOR_EDGE = 0.13
PNP_COLLECTOR_FAR = 6.57
PNP_ARRAY = 3
# locali from the base's n+ ring to the collector's p+ ring, below the emitter
BASE_STRAP = (3.0, 0.45, 3.7, 1.15)
EMITTER_RING = 1.0

# res_high_po_1p41 as Magic's procedure draws it, bars 1.89 um apart; each end's metal1 pad
# runs from 0.05 um inside the body's end to 2.05 um past it, 1.31 um wide about the bar.
RESISTOR = "sky130_fd_pr__res_high_po_1p41"
RESISTOR_CELL = f"{CELL}_resistor"
RESISTOR_PITCH = 1.89
BAR_HALF = 0.705
RESISTOR_PAD = (-0.05, 2.05)
RESISTOR_PAD_HALF = 0.655
# the two landings on one pad, apart along the pad
LANDING_OFFSET = 0.45

# cap_mim_m3_1 drawn about the origin: the capm sits 0.73 um left of centre, and the metal3
# plate reaches 0.93 um past the capm's width either side and 0.2 um past its length.
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_CELL = f"{CELL}_mim"
PLATE_MARGIN_X = 0.93
PLATE_MARGIN_Y = 0.2
# capm.11: unrelated metal3 keeps this far from the capm
CAPM_CLEARANCE = 1.34
# the top plate's metal4 stops 0.195 um inside the capm
TOP_INSET = 0.195
CAPM_SHIFT = 0.73
DELAY_CELL = f"{CELL}_delay"
DELAY_BAR = 0.5

RING_WIDTH = 0.6
RING_CLEARANCE = 1.0
WELL_MARGIN = 0.4
BLOCK_GAP = 0.6
EDGE = 0.5
BAND_GAP = 2.0
DELAY_SPACING = 1.2


def fet_rows(design):
    """The nfet rows and the pfet rows, bottom up, each as groups of fets left to right."""
    diode = (design["ptat.diode_width"], design["ptat.diode_length"])
    tail = (design["ptat.tail_width"], design["ptat.diode_length"])
    inputs = (design["ptat.input_width"] / 2, design["ptat.input_length"])
    switch = (design["ptat.switch_width"], design["ptat.switch_length"])
    source = (design["ptat.source_width"] / 2, design["ptat.source_length"])
    loads = (design["ptat.load_width"] / 2, design["ptat.load_length"])

    def nfet(size, gates, strips):
        return Fet("nfet", *size, tuple(gates), tuple(strips))

    def pfet(size, gates, strips):
        return Fet("pfet", *size, tuple(gates), tuple(strips))

    def nfet_dummy(size):
        return nfet(size, ["VSS"], ["VSS", "VSS"])

    def pfet_dummy(size):
        return pfet(size, ["VDD"], ["VDD", "VDD"])

    # sink units either side of the diode
    sinks = design["ptat.sink_units"]
    mirror = [nfet(diode, ["nd"], ["IBIAS", "VSS"] if index % 2 else ["VSS", "IBIAS"])
              for index in range(sinks)]
    mirror.insert(sinks // 2, nfet(diode, ["nd"], ["nd", "VSS"]))
    mirror = [nfet_dummy(diode), *mirror, nfet_dummy(diode)]

    # input pair as ea e1 e1 ea about the shared tail strips
    pair = [nfet_dummy(inputs),
            nfet(inputs, ["ea", "e1", "e1", "ea"], ["load", "tail", "pgate", "tail", "load"]),
            nfet_dummy(inputs)]

    # amplifier tail, start-up detector and kick, the EN switches and the inverter's nfet
    start = [
        nfet(tail, ["nd"], ["VSS", "tail"]),
        nfet((design["ptat.detector_width"], design["ptat.detector_length"]), ["nd"], ["su", "VSS"]),
        nfet((design["ptat.kick_width"], design["ptat.kick_length"]), ["su"], ["pgate", "kick"]),
        nfet(switch, ["EN", "enb"], ["kick", "VSS", "nd"]),
        nfet(switch, ["EN"], ["enb", "VSS"]),
    ]

    # READY's delay: the capacitor's reset, and the nfets of the sense and output inverters
    ready = [
        nfet(switch, ["su"], ["delay", "VSS"]),
        nfet(switch, ["delay"], ["VSS", "delayb"]),
        nfet(switch, ["delayb"], ["READY", "VSS"]),
    ]

    # sources as e1 nd ea ea nd e1, all three about one centroid
    units = ["e1", "nd", "ea"]
    order = units + units[::-1]
    sources = [pfet(source, ["pgate"], ["VDD", net] if index < len(units) else [net, "VDD"])
               for index, net in enumerate(order)]
    sources = [pfet_dummy(source), *sources, pfet_dummy(source)]

    # load mirror as diode, output, output, diode about the shared supply strips
    load = [pfet_dummy(loads),
            pfet(loads, ["load"] * 4, ["load", "VDD", "pgate", "VDD", "load"]),
            pfet_dummy(loads)]

    # start-up pull-up, the EN switches and the inverter's pfet
    enable = [
        pfet((design["ptat.pullup_width"], design["ptat.pullup_length"]), ["VSS"], ["su", "VDD"]),
        pfet(switch, ["EN", "EN"], ["pgate", "VDD", "IBIAS"]),
        pfet((2 * switch[0], switch[1]), ["EN"], ["enb", "VDD"]),
    ]

    # READY's delay: the charge source, the keeper and the inverters' pfets
    delay = [
        pfet((design["ptat.charge_width"], design["ptat.charge_length"]), ["pgate"], ["VDD", "delay"]),
        pfet((switch[0], 2 * switch[1]), ["delayb"], ["delay", "VDD"]),
        pfet((2 * switch[0], switch[1]), ["delay"], ["VDD", "delayb"]),
        pfet((2 * switch[0], switch[1]), ["delayb"], ["READY", "VDD"]),
    ]
    return [[mirror], [pair, start, ready]], [[sources], [load, enable], [delay]]


class Plan:
    """Places the blocks bottom up: the nfet block with the resistor in its p+ ring, the pfet block
    in its n-well, above them the MiM and the pnp array, and on top the delay's MiM units."""

    def __init__(self, design):
        if design["ptat.pnp_ratio"] != PNP_ARRAY**2 - 1:
            raise DesignError(f"the {PNP_ARRAY} x {PNP_ARRAY} pnp array holds one pnp against {PNP_ARRAY**2 - 1}")
        self.segments = design["ptat.resistor_segments"]
        self.segment_length = design["ptat.resistor_segment_length"]
        self.mim_width = design["ptat.compensation_width"]
        self.mim_length = design["ptat.compensation_length"]
        nrows, prows = fet_rows(design)
        self.bars = []
        self.left = EDGE + RING_WIDTH + RING_CLEARANCE

        # resistor at the bottom of the nfet block
        self.nring_bottom = EDGE
        self.resistor_half = (self.segments * RESISTOR_PITCH - RESISTOR_PITCH) / 2 + BAR_HALF
        self.resistor_y = self.nring_bottom + RING_WIDTH + RING_CLEARANCE + self.resistor_half

        # nfet rows over the resistor
        self.nrows, self.nstrips, self.ngates = self.stack(nrows, self.resistor_y + self.resistor_half + 2 * BLOCK_GAP)
        self.nring_top = self.ngates[-1].high + RING_CLEARANCE + RING_WIDTH

        # pfet rows in the n-well
        self.well_bottom = self.nring_top + BLOCK_GAP
        self.pring_bottom = self.well_bottom + WELL_MARGIN
        self.prows, self.pstrips, self.pgates = self.stack(prows, self.pring_bottom + RING_WIDTH + RING_CLEARANCE)
        self.pring_top = self.pgates[-1].high + RING_CLEARANCE + RING_WIDTH
        self.well_top = self.pring_top + WELL_MARGIN

        self.ring_right = max(row.right for row in self.nrows + self.prows) + RING_CLEARANCE + RING_WIDTH
        self.width = self.ring_right + EDGE

        # pnp array at the top right, inside its own p+ ring
        array = 2 * PNP_PITCH + PNP_COLLECTOR_FAR
        self.pnp_x = self.ring_right - RING_WIDTH - array
        self.pnp_y = self.well_top + BAND_GAP + RING_WIDTH - PNP_COLLECTOR_EDGE
        self.pnp_ring = (
            self.pnp_x + PNP_COLLECTOR_EDGE - RING_WIDTH,
            self.pnp_y + PNP_COLLECTOR_EDGE - RING_WIDTH,
            self.pnp_x + array + RING_WIDTH,
            self.pnp_y + array + RING_WIDTH,
        )
        self.pnp_centre = (self.pnp_x + PNP_PITCH + PNP_EMITTER, self.pnp_y + PNP_PITCH + PNP_EMITTER)

        # MiM at the top left
        self.mim_x = EDGE + self.mim_width / 2 + PLATE_MARGIN_X
        self.mim_y = self.pring_top + BAND_GAP + self.mim_length / 2 + PLATE_MARGIN_Y
        self.plate_right = self.mim_x + self.mim_width / 2 + PLATE_MARGIN_X
        if self.plate_right + CAPM_CLEARANCE > self.pnp_ring[0]:
            raise DesignError("the compensation MiM and the pnp array do not fit side by side")

        # READY's delay MiM units over both, in as few rows as the cell's width allows
        self.delay_width = design["ptat.delay_width"]
        self.delay_length = design["ptat.delay_length"]
        self.delay_units = design["ptat.delay_units"]
        self.delay_pitch_x = self.delay_width + 2 * PLATE_MARGIN_X + DELAY_SPACING
        self.delay_pitch_y = self.delay_length + 2 * PLATE_MARGIN_Y + DELAY_SPACING
        room = self.ring_right - EDGE + DELAY_SPACING
        self.delay_columns = min(self.delay_units, int(room // self.delay_pitch_x))
        if self.delay_columns < 1:
            raise DesignError(f"a {self.delay_width} um delay MiM unit is wider than the PTAT")
        self.delay_rows = -(-self.delay_units // self.delay_columns)
        self.delay_bottom = max(self.mim_y + self.mim_length / 2 + PLATE_MARGIN_Y, self.pnp_ring[3]) + BAND_GAP
        self.delay_top = self.delay_bottom + self.delay_rows * self.delay_pitch_y - DELAY_SPACING

        # resistor against the block's right side, ea and e8 at that end
        self.resistor_x = self.ring_right - RING_WIDTH - RING_CLEARANCE - RESISTOR_PAD[1] - self.segment_length / 2
        if self.resistor_x - self.segment_length / 2 - RESISTOR_PAD[1] < self.left:
            raise DesignError("the PTAT resistor is longer than the nfet block")

        self.spines = self.place_spines()

    def stack(self, rows, floor):
        """Rows from floor up, each over its strip tracks and under its gate tracks."""
        placed, strips, gates = [], [], []
        for groups in rows:
            probe = Row(groups, self.left, 0.0)
            row = Row(groups, self.left, floor + max(0.0, -strip_channel(probe).low))
            placed.append(row)
            strips.append(strip_channel(row))
            gates.append(gate_channel(row))
            floor = gates[-1].high + BLOCK_GAP
            # a tap bar between stacked rows keeps every diffusion near a tap
            if len(placed) < len(rows):
                self.bars.append(floor)
                floor += RING_WIDTH + BLOCK_GAP
        return placed, strips, gates

    def channel(self, channels, net):
        """The one channel of a list that carries net."""
        found = [channel for channel in channels if net in channel.y]
        if len(found) != 1:
            raise DesignError(f"{net} runs in {len(found)} channels, expected one")
        return found[0]

    # resistor

    def bar_y(self, index):
        """Centre of bar index; Magic's 90 degree turn puts the procedure's first bar on top."""
        return self.resistor_y + ((self.segments - 1) / 2 - index) * RESISTOR_PITCH

    def pad(self, index, end):
        """Metal1 pad of bar index at its left (-1) or right (+1) end."""
        xs = [self.resistor_x + end * (self.segment_length / 2 + offset) for offset in RESISTOR_PAD]
        y = self.bar_y(index)
        return min(xs), y - RESISTOR_PAD_HALF, max(xs), y + RESISTOR_PAD_HALF

    def terminal_ends(self):
        """Ends of the first bar (ea) and the last (e8); bridges take the others in turn."""
        last_end = 1 if self.segments % 2 == 0 else -1
        return 1, last_end

    def landings(self):
        first, last = self.terminal_ends()
        ea_pad = self.pad(0, first)
        e8_pad = self.pad(self.segments - 1, last)
        ea = ((ea_pad[0] + ea_pad[2]) / 2 + LANDING_OFFSET, (ea_pad[1] + ea_pad[3]) / 2)
        e8 = ((e8_pad[0] + e8_pad[2]) / 2 - LANDING_OFFSET, (e8_pad[1] + e8_pad[3]) / 2)
        return {"ea": ea, "e8": e8}

    # delay MiM

    def delay_units_placed(self):
        """(row, column) and origin of every delay unit, row by row from the bottom."""
        for index in range(self.delay_units):
            row, column = divmod(index, self.delay_columns)
            x = EDGE + self.delay_width / 2 + PLATE_MARGIN_X + column * self.delay_pitch_x
            y = self.delay_bottom + PLATE_MARGIN_Y + self.delay_length / 2 + row * self.delay_pitch_y
            yield (row, column), (x, y)

    def delay_landing(self):
        """The delay spine's top, clear of the band's capm by capm.11."""
        return self.delay_bottom + PLATE_MARGIN_Y - CAPM_CLEARANCE - LANDING / 2

    # spines

    def place_spines(self):
        landings = self.landings()
        # pgate climbs along the MiM plate's right edge, overlapping it
        fixed = {
            "pgate": self.plate_right + SPINE_WIDTH / 2 - 0.1,
            "e1": self.pnp_centre[0],
            "VSS": self.pnp_centre[0] - 2 * SPINE_PITCH,
            "ea": landings["ea"][0],
            "e8": landings["e8"][0],
        }
        free = ["nd", "load", "su", "enb", "EN", "IBIAS", "delay", "delayb", "READY"]
        spines = dict(fixed)
        x = fixed["pgate"]
        for net in free:
            x += SPINE_PITCH
            spines[net] = x
        taken = sorted(spines.values())
        if any(b - a < SPINE_PITCH - 1e-9 for a, b in zip(taken, taken[1:])):
            raise DesignError(f"PTAT spines collide: {sorted(spines.items(), key=lambda item: item[1])}")
        return spines


def draw_fets(script, plan):
    drawn = set()
    for row in plan.nrows + plan.prows:
        for fet in row.fets:
            name = fet.cell(CELL)
            if name not in drawn:
                script.draw(name, fet.generator, fet.parameters)
                drawn.add(name)
            script.place(name, *fet.origin())


def draw_rings(script, plan):
    tap_ring(script, "p", EDGE, plan.nring_bottom, plan.ring_right, plan.nring_top)
    script.paint("nwell", EDGE - WELL_MARGIN, plan.well_bottom, plan.ring_right + WELL_MARGIN, plan.well_top)
    tap_ring(script, "n", EDGE, plan.pring_bottom, plan.ring_right, plan.pring_top)

    # tap bars across the rings, up to local interconnect only, so that row stubs cross them on metal1
    for y in plan.bars:
        kind = "p" if y < plan.nring_top else "n"
        diffusion, contact = ("psubdiff", "psubdiffcont") if kind == "p" else ("nsubdiff", "nsubdiffcont")
        for layer, inset in ((diffusion, 0.0), (contact, 0.2), ("locali", 0.1)):
            script.paint(layer, EDGE + inset, y + inset, plan.ring_right - inset, y + RING_WIDTH - inset)


def draw_resistor(script, plan):
    script.draw(RESISTOR_CELL, RESISTOR, {"l": plan.segment_length, "nx": plan.segments, "snake": 0, "guard": 0})
    script.place(RESISTOR_CELL, plan.resistor_x, plan.resistor_y, 90)

    # series bridges, the first at the far end from ea
    first, _ = plan.terminal_ends()
    for index in range(plan.segments - 1):
        end = -first if index % 2 == 0 else first
        upper = plan.pad(index, end)
        lower = plan.pad(index + 1, end)
        outer = (upper[0], upper[2] - 0.55) if end < 0 else (upper[0] + 0.55, upper[2])
        script.paint("metal1", outer[0], lower[1], outer[1], upper[3])

    for x, y in plan.landings().values():
        stack(script, x, y)


def draw_pnps(script, plan):
    script.draw(PNP_CELL, PNP, {})
    for column in range(PNP_ARRAY):
        for row in range(PNP_ARRAY):
            x = plan.pnp_x + column * PNP_PITCH
            y = plan.pnp_y + row * PNP_PITCH
            script.place(PNP_CELL, x, y)
            script.paint("locali", x + BASE_STRAP[0], y + BASE_STRAP[1], x + BASE_STRAP[2], y + BASE_STRAP[3])

    # p+ ring abutting the outer collector rings, its locali reaching over theirs
    x0, y0, x1, y1 = plan.pnp_ring
    ring(script, [("psubdiff", 0.0), ("psubdiffcont", 0.2), ("locali", 0.1), ("viali", 0.2), ("metal1", 0.1)],
         x0, y0, x1, y1)
    ring(script, [("locali", 0.1)], x0, y0, x1, y1, width=RING_WIDTH + 0.25)

    # e8 ring on metal2 through the outer emitters, e1 up from the centre
    cx, cy = plan.pnp_centre
    for dx in (-1, 0, 1):
        for dy in (-1, 0, 1):
            if dx or dy:
                via1(script, cx + dx * PNP_PITCH, cy + dy * PNP_PITCH)
    low, high = -PNP_PITCH - EMITTER_RING / 2, PNP_PITCH + EMITTER_RING / 2
    ring(script, [("metal2", 0.0)], cx + low, cy + low, cx + high, cy + high, width=EMITTER_RING)
    stack(script, cx, cy)


def draw_mim(script, plan):
    script.draw(MIM_CELL, MIM, {"w": plan.mim_width, "l": plan.mim_length})
    script.place(MIM_CELL, plan.mim_x, plan.mim_y)

    # top plate on metal4 down to a stack on the n+ ring, clear of the capm by capm.11
    ring_y = plan.pring_top - RING_WIDTH / 2
    capm_bottom = plan.mim_y - plan.mim_length / 2
    if capm_bottom - ring_y < CAPM_CLEARANCE + 0.25:
        raise DesignError("the MiM sits too close to the n+ ring for its VDD stack")
    stack(script, plan.mim_x, ring_y, top="metal4")
    vertical(script, "metal4", plan.mim_x, ring_y, plan.mim_y, 1.0)


def draw_delay(script, plan):
    script.draw(DELAY_CELL, MIM, {"w": plan.delay_width, "l": plan.delay_length})
    units = dict(plan.delay_units_placed())
    for x, y in units.values():
        script.place(DELAY_CELL, x, y)

    # bottom plates in one metal3 sheet on VSS, down to the pnp array's ring
    tab_x = plan.pnp_centre[0] + PNP_PITCH
    ring_y = plan.pnp_ring[3] - RING_WIDTH / 2
    right = max(x for x, _ in units.values()) + plan.delay_width / 2 + PLATE_MARGIN_X
    script.paint("metal3", EDGE, plan.delay_bottom, max(right, tab_x + LANDING / 2), plan.delay_top)
    stack(script, tab_x, ring_y)
    vertical(script, "metal3", tab_x, ring_y, plan.delay_bottom, LANDING)

    # top plates joined on metal4 up each column and across a bar above the band, and over to the
    # delay spine below the band
    reach = plan.delay_length / 2 - TOP_INSET
    bar_y = plan.delay_top + DELAY_BAR / 2 + 0.3
    columns = {}
    for (row, column), (x, y) in units.items():
        capm_x = x - CAPM_SHIFT
        above = units.get((row + 1, column))
        top = above[1] - reach if above else bar_y
        script.paint("metal4", capm_x - 0.26, y + reach, capm_x + 0.26, top)
        columns[column] = capm_x
    horizontal(script, "metal4", min(columns.values()), max(columns.values()), bar_y, DELAY_BAR)
    spine_x = plan.spines["delay"]
    landing = plan.delay_landing()
    bottom_row = [x - CAPM_SHIFT for (row, _), (x, _) in units.items() if row == 0]
    nearest = min(bottom_row, key=lambda x: abs(x - spine_x))
    via3(script, spine_x, landing)
    horizontal(script, "metal4", spine_x, nearest, landing, DELAY_BAR)
    inside = plan.delay_bottom + PLATE_MARGIN_Y + TOP_INSET + DELAY_BAR
    vertical(script, "metal4", nearest, landing, inside, DELAY_BAR)


def wire(script, plan):
    router = Router(script)
    ring_x = EDGE + RING_WIDTH / 2
    for rows, strips, gates, supply in ((plan.nrows, plan.nstrips, plan.ngates, "VSS"),
                                        (plan.prows, plan.pstrips, plan.pgates, "VDD")):
        for row, strip, gate in zip(rows, strips, gates):
            router.wire_row(row, router.add(strip), router.add(gate))

            # supply to the ring's left side
            router.tie(strip, supply, ring_x)

    for net, x in plan.spines.items():
        router.spine(net, x)

    # ends beyond the rows: the resistor, the MiMs' plates, the emitters
    router.land("delay", plan.delay_landing())
    landings = plan.landings()
    router.land("ea", landings["ea"][1])
    router.land("e8", landings["e8"][1])
    router.land("pgate", plan.mim_y)
    cx, cy = plan.pnp_centre
    router.land("e1", cy)
    e8_x, e8_y = plan.spines["e8"], cy - PNP_PITCH
    router.land("e8", e8_y)
    via2(script, e8_x, e8_y)
    if abs(e8_x - cx) > PNP_PITCH:
        horizontal(script, "metal2", e8_x, cx + math.copysign(PNP_PITCH, e8_x - cx), e8_y, EMITTER_RING)

    # VSS from the nfet block's ring up to the pnp array's
    nring_y = plan.nring_top - RING_WIDTH / 2
    pnp_ring_y = plan.pnp_ring[1] + RING_WIDTH / 2
    stack(script, plan.spines["VSS"], nring_y)
    stack(script, plan.spines["VSS"], pnp_ring_y)
    router.land("VSS", nring_y)
    router.land("VSS", pnp_ring_y)

    # EN out at both edges, IBIAS and READY at the right towards the core and the filter
    plan.channel(plan.pgates, "EN").reach["EN"] += [0.0, plan.width]
    plan.channel(plan.pstrips, "IBIAS").reach["IBIAS"].append(plan.width)
    plan.channel(plan.pstrips, "READY").reach["READY"].append(plan.width)
    router.finish()


def draw_labels(script, plan):
    en_y = plan.channel(plan.pgates, "EN").y["EN"]
    ibias_y = plan.channel(plan.pstrips, "IBIAS").y["IBIAS"]
    ready_y = plan.channel(plan.pstrips, "READY").y["READY"]
    places = {
        "VDD": ("metal1", EDGE + 1.0, plan.pring_top - RING_WIDTH + 0.1, plan.ring_right - 1.0, plan.pring_top - 0.1),
        "VSS": ("metal1", EDGE + 1.0, plan.nring_bottom + 0.1, plan.ring_right - 1.0,
                plan.nring_bottom + RING_WIDTH - 0.1),
        "EN": ("metal2", -0.3, en_y - 0.1, 0.0, en_y + 0.1),
        "IBIAS": ("metal2", plan.width - 0.3, ibias_y - 0.1, plan.width, ibias_y + 0.1),
        "READY": ("metal2", plan.width - 0.3, ready_y - 0.1, plan.width, ready_y + 0.1),
    }
    for port, name in enumerate(PORTS, start=1):
        script.label(name, *places[name], port=port)

    # probed nets on their spines between the blocks, or on their metal2 track where they have no spine
    y = (plan.nring_top + plan.pring_bottom) / 2
    for net in PROBED:
        if net in plan.spines:
            x = plan.spines[net]
            script.label(net, "metal3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            continue
        x = next(x for row in plan.nrows for fet in row.fets for name, x in fet.strip_terminals() if name == net)
        track = plan.channel(plan.nstrips, net).y[net]
        script.label(net, "metal2", x - 0.1, track - 0.1, x + 0.1, track + 0.1)


def build(design):
    plan = Plan(design)
    script = Script(CELL)
    draw_fets(script, plan)
    draw_rings(script, plan)
    draw_resistor(script, plan)
    draw_pnps(script, plan)
    draw_mim(script, plan)
    wire(script, plan)
    draw_delay(script, plan)
    draw_labels(script, plan)
    return script


def generate(design, directory=LAYOUT_DIR):
    return run(build(design), directory)


if __name__ == "__main__":
    print(generate(load_design()))
