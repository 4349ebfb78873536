"""Rows of kit fets wired on metal2 tracks, the tracks of one net joined by a metal3 spine."""

from dataclasses import dataclass

from milcos.design import DesignError

# Magic's fet procedures with the top gate contact only (topc 1, botc 0) put the diffusion's
# centre this far below the cell origin, and the gate pad's metal1 this far above the gate.
GATE_DROP = {"nfet": 0.155, "pfet": 0.18}
PAD_SPAN = {"nfet": (0.16, 0.39), "pfet": (0.205, 0.435)}
CONTACTED_PITCH = 0.29
DIFFUSION_MARGIN = 0.145
STRIP_HALF = 0.115

STUB_HALF = 0.13
TRACK_WIDTH = 0.34
TRACK_PITCH = 0.54
TRACK_CLEARANCE = 0.35
TRACK_OVERHANG = 0.3
# a track may cross a strip of its net only this far inside the strip's ends
STRIP_REACH = 0.35
SPINE_WIDTH = 0.4
SPINE_PITCH = 0.9
DEVICE_GAP = 0.5
# metal3 and metal4 landings, square, for the 0.24 um2 minimum area
LANDING = 0.5


# vias, centred

def via1(script, x, y):
    script.paint("metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)
    script.paint("metal2", x - 0.18, y - 0.13, x + 0.18, y + 0.13)
    script.paint("via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def via2(script, x, y):
    script.paint("metal2", x - 0.2, y - 0.14, x + 0.2, y + 0.14)
    script.paint("metal3", x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, y + LANDING / 2)
    script.paint("via2", x - 0.14, y - 0.14, x + 0.14, y + 0.14)


def via3(script, x, y):
    for layer in ("metal3", "metal4"):
        script.paint(layer, x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, y + LANDING / 2)
    script.paint("via3", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def stack(script, x, y, top="metal3"):
    """Vias from metal1 up to top, one above the other."""
    via1(script, x, y)
    via2(script, x, y)
    if top == "metal4":
        via3(script, x, y)


def horizontal(script, layer, x0, x1, y, width):
    script.paint(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vertical(script, layer, x, y0, y1, width):
    script.paint(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def size_name(value):
    return f"{value:g}".replace(".", "p")


@dataclass
class Fet:
    """One kit fet of one or more fingers, its gate net by finger and its strip nets left to right."""

    kind: str
    width: float
    length: float
    gates: tuple
    strips: tuple
    x: float = 0.0
    bottom: float = 0.0

    def __post_init__(self):
        if self.kind not in GATE_DROP:
            raise DesignError(f"no fet kind {self.kind}")
        if len(self.strips) != len(self.gates) + 1:
            raise DesignError(f"{self.kind} of {len(self.gates)} fingers needs {len(self.gates) + 1} strip nets")

    @property
    def fingers(self):
        return len(self.gates)

    @property
    def pitch(self):
        return self.length + CONTACTED_PITCH

    @property
    def span(self):
        return self.fingers * self.pitch + 2 * DIFFUSION_MARGIN

    @property
    def top(self):
        return self.bottom + self.width

    @property
    def pad(self):
        start, end = PAD_SPAN[self.kind]
        return self.top + start, self.top + end

    @property
    def dummy(self):
        return len({*self.gates, *self.strips}) == 1

    @property
    def generator(self):
        return f"sky130_fd_pr__{self.kind}_01v8"

    @property
    def parameters(self):
        return {"w": self.width, "l": self.length, "nf": self.fingers, "guard": 0, "topc": 1, "botc": 0}

    def cell(self, prefix):
        return f"{prefix}_{self.kind}_{size_name(self.width)}_{size_name(self.length)}_{self.fingers}"

    def strip_x(self, index):
        return self.x + (index - self.fingers / 2) * self.pitch

    def finger_x(self, index):
        return self.x + (index - (self.fingers - 1) / 2) * self.pitch

    def origin(self):
        return self.x, self.bottom + self.width / 2 + GATE_DROP[self.kind]

    def strip_terminals(self):
        for index, net in enumerate(self.strips):
            yield net, self.strip_x(index)

    def gate_terminals(self):
        # a dummy's gate is tied to its strips where it is drawn
        if not self.dummy:
            for index, net in enumerate(self.gates):
                yield net, self.finger_x(index)


class Row:
    """Fets side by side from left, their diffusions' lower edges on bottom."""

    def __init__(self, groups, left, bottom, gap=DEVICE_GAP, group_gap=2 * DEVICE_GAP):
        self.fets = []
        cursor = left
        for group in groups:
            for fet in group:
                fet.x = cursor + fet.span / 2
                fet.bottom = bottom
                cursor += fet.span + gap
                self.fets.append(fet)
            cursor += group_gap - gap
        self.left = left
        self.right = cursor - group_gap
        self.bottom = bottom

    @property
    def pad_top(self):
        return max(fet.pad[1] for fet in self.fets)

    def gate_nets(self):
        return list(dict.fromkeys(net for fet in self.fets for net, _ in fet.gate_terminals()))


class Channel:
    """One horizontal metal2 track a net, at y[net]."""

    def __init__(self, y):
        self.y = y
        self.reach = {net: [] for net in y}

    @property
    def low(self):
        return min(self.y.values()) - TRACK_WIDTH / 2

    @property
    def high(self):
        return max(self.y.values()) + TRACK_WIDTH / 2


def strip_channel(row):
    """Tracks for the strip nets: over the row where every strip of the net reaches, else below it.

    Slots run down from the tallest strips at the track pitch, and each net, taken from the
    highest reach down, gets the highest free slot its shortest strip reaches.
    """
    ceilings = {}
    for fet in row.fets:
        for net, _ in fet.strip_terminals():
            ceilings[net] = min(ceilings.get(net, fet.top - STRIP_REACH), fet.top - STRIP_REACH)
    first = max(ceilings.values())
    lowest_direct = row.bottom + STRIP_REACH
    taken = set()
    y = {}
    for net in sorted(ceilings, key=lambda name: -ceilings[name]):
        index = 0
        while True:
            slot = first - index * TRACK_PITCH
            # below the diffusion a slot must leave room for the stubs to start
            usable = not lowest_direct > slot > row.bottom - TRACK_CLEARANCE
            if usable and index not in taken and slot <= ceilings[net] + 1e-9:
                break
            index += 1
        taken.add(index)
        y[net] = slot
    return Channel(y)


def gate_channel(row):
    base = row.pad_top + TRACK_CLEARANCE + TRACK_WIDTH / 2
    return Channel({net: base + index * TRACK_PITCH for index, net in enumerate(row.gate_nets())})


class Router:
    """Stubs and vias from fet terminals to channel tracks, tracks drawn to their reach, spines between."""

    def __init__(self, script):
        self.script = script
        self.channels = []
        self.spines = {}
        self.landings = {}

    def add(self, channel):
        self.channels.append(channel)
        return channel

    def wire_row(self, row, strips, gates):
        script = self.script
        for fet in row.fets:
            # a dummy's strips and gate pad in one piece of metal1
            if fet.dummy:
                left = fet.strip_x(0) - STRIP_HALF
                right = fet.strip_x(fet.fingers) + STRIP_HALF
                script.paint("metal1", left, fet.top - 0.3, right, fet.pad[1])
            for net, x in fet.strip_terminals():
                y = self.track(strips, net)
                if y < fet.bottom + STRIP_REACH - 1e-9:
                    script.paint("metal1", x - STUB_HALF, y - 0.18, x + STUB_HALF, fet.bottom + 0.1)
                via1(script, x, y)
                strips.reach[net].append(x)
            for net, x in fet.gate_terminals():
                y = self.track(gates, net)
                script.paint("metal1", x - STUB_HALF, fet.pad[0], x + STUB_HALF, y + 0.18)
                via1(script, x, y)
                gates.reach[net].append(x)

    @staticmethod
    def track(channel, net):
        if net not in channel.y:
            raise DesignError(f"no track for {net}")
        return channel.y[net]

    def tie(self, channel, net, x):
        """Takes a track to a tap ring's metal1 side at x."""
        via1(self.script, x, self.track(channel, net))
        channel.reach[net].append(x)

    def spine(self, net, x):
        self.spines[net] = x

    def land(self, net, y):
        """Runs net's spine to y as well, for a via stack placed there by the caller."""
        self.landings.setdefault(net, []).append(y)

    def finish(self):
        script = self.script
        ends = {net: list(ys) for net, ys in self.landings.items()}
        for channel in self.channels:
            for net, y in channel.y.items():
                xs = list(channel.reach[net])
                if net in self.spines:
                    xs.append(self.spines[net])
                    via2(script, self.spines[net], y)
                    ends.setdefault(net, []).append(y)
                if len(xs) < 2:
                    raise DesignError(f"track of {net} at y = {y:.3f} joins nothing")
                script.paint("metal2", min(xs) - TRACK_OVERHANG, y - TRACK_WIDTH / 2,
                             max(xs) + TRACK_OVERHANG, y + TRACK_WIDTH / 2)
        for net, x in self.spines.items():
            ys = ends.get(net, [])
            if len(ys) < 2:
                raise DesignError(f"spine of {net} joins nothing")
            vertical(script, "metal3", x, min(ys), max(ys), SPINE_WIDTH)
