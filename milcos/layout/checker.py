"""Matching checks on a drawn cell: common centroids, end dummies and the p+ guard ring."""

import math
import re
import tomllib
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from milcos.design import ROOT
from milcos.layout.extract import run_flat
from milcos.layout.magic import LAYOUT_DIR, LayoutError

RULES = ROOT / "signoff" / "layout_checks.toml"
WORK_DIR = ROOT / "build" / "layout_check"

# GDS layers, sky130
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
PSDM = (94, 20)
PNP_MARKER = (82, 44)

# Terminal roles in the order Magic lists a device's terminals; source and drain swap freely.
ROLES = {
    "mos": ("gate", "diffusion", "diffusion"),
    "pnp": ("base", "emitter", "collector"),
}
RULE_ROLES = {
    "mos": {"gate": "gate", "source": "diffusion", "drain": "diffusion"},
    "pnp": {"base": "base", "emitter": "emitter", "collector": "collector"},
}

ROW_TOLERANCE = 0.005

# The (si) style keeps the .ext's scale line in centimicrons, as ext(5) documents; the kit's
# default style scales it by 1e6 to suit the kit's SPICE models.
EXTRACT = """\
extract style ngspice(si)
extract no all
extract do local
extract all
"""


class CheckError(LayoutError):
    pass


@dataclass(frozen=True)
class Finding:
    check: str
    item: str
    passed: bool
    text: str
    figure: float | None = None

    def line(self):
        return f"{'PASS' if self.passed else 'FAIL'} {self.check} {self.item}: {self.text}"


@dataclass(frozen=True)
class Device:
    kind: str
    outline: db.DBox
    size: float
    terminals: tuple[str, ...]

    @property
    def centre(self):
        return self.outline.center()


@dataclass
class Group:
    name: str
    kind: str
    members: dict[str, dict[str, str]]
    dummy: str | None = None


@dataclass
class CellRules:
    cell: str
    tolerance: float
    reach: float = 1.5
    groups: dict[str, Group] = field(default_factory=dict)
    rings: dict[str, str] = field(default_factory=dict)


def family(kind):
    if "fet" in kind:
        return "mos"
    if "pnp" in kind:
        return "pnp"
    raise CheckError(f"no matching rule for device kind {kind}")


# rules file

def load_rules(path=RULES):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no rules file at {path}")
    try:
        data = tomllib.loads(path.read_bytes().decode("utf-8"))
    except OSError as error:
        raise CheckError(f"{path} cannot be read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise CheckError(f"{path.name} is not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path.name} is not valid TOML: {error}") from None

    unknown = set(data) - {"centroid_tolerance_um", "dummy_reach_um", "cell"}
    if unknown:
        raise CheckError(f"{path.name}: unknown keys {sorted(unknown)}")
    limits = {}
    for key in ("centroid_tolerance_um", "dummy_reach_um"):
        value = data.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not 0 < value < math.inf:
            raise CheckError(f"{path.name}: {key} must be a positive number in um")
        limits[key] = float(value)
    cells = data.get("cell")
    if not isinstance(cells, dict) or not cells:
        raise CheckError(f"{path.name}: no [cell.NAME] sections")
    return {name: cell_rules(name, section, limits["centroid_tolerance_um"], limits["dummy_reach_um"])
            for name, section in cells.items()}


def cell_rules(cell, section, tolerance, reach=1.5):
    where = f"cell.{cell}"
    if not isinstance(section, dict) or set(section) - {"group", "ring"}:
        raise CheckError(f"{where}: only group and ring tables belong here")
    rules = CellRules(cell, tolerance, reach)
    for table in ("group", "ring"):
        if not isinstance(section.get(table, {}), dict):
            raise CheckError(f"{where}.{table}: must be a table of named entries")

    for name, entry in section.get("group", {}).items():
        place = f"{where}.group.{name}"
        if not isinstance(entry, dict) or set(entry) - {"kind", "dummy", "member"}:
            raise CheckError(f"{place}: takes kind, dummy and member only")
        kind = entry.get("kind")
        if not isinstance(kind, str):
            raise CheckError(f"{place}: kind must name a device, e.g. sky130_fd_pr__nfet_01v8")
        roles = RULE_ROLES[family(kind)]
        members = entry.get("member")
        if not isinstance(members, dict) or not members:
            raise CheckError(f"{place}: needs at least one member")
        for member, nets in members.items():
            if not isinstance(nets, dict) or not nets or set(nets) - set(roles):
                raise CheckError(f"{place}.member.{member}: give nets by terminal, one of {sorted(roles)}")
            if not all(isinstance(net, str) for net in nets.values()):
                raise CheckError(f"{place}.member.{member}: nets must be strings")
        dummy = entry.get("dummy")
        if dummy is not None and not isinstance(dummy, str):
            raise CheckError(f"{place}: dummy must name the supply net")
        rules.groups[name] = Group(name, kind, members, dummy)

    for name, entry in section.get("ring", {}).items():
        place = f"{where}.ring.{name}"
        if not isinstance(entry, dict) or set(entry) != {"encloses"}:
            raise CheckError(f"{place}: takes encloses only")
        if not isinstance(entry["encloses"], str) or entry["encloses"] not in rules.groups:
            raise CheckError(f"{place}: encloses {entry['encloses']!r}, which is no group of {cell}")
        rules.rings[name] = entry["encloses"]

    if not rules.groups and not rules.rings:
        raise CheckError(f"{where}: nothing to check")
    return rules


# GDS

def read_layout(gds, cell):
    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"no layout at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"cannot read {gds}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise CheckError(f"{gds} has no cell {cell}")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


@dataclass(frozen=True)
class Loop:
    """The inside of one closed p+ tap ring, in database units."""

    hole: db.Region
    dbu: float

    def holds(self, outline):
        return (db.Region(outline.to_itype(self.dbu)) - self.hole).is_empty()


def p_tap_loops(layout, top):
    taps = (region(layout, top, TAP) & region(layout, top, PSDM)) - region(layout, top, NWELL)
    loops = []
    for polygon in taps.merged().each():
        if polygon.holes():
            hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
            loops.append(Loop(hull - db.Region(polygon), layout.dbu))
    return loops


def device_regions(layout, top):
    return {
        "mos": list((region(layout, top, POLY) & region(layout, top, DIFF)).merged().each()),
        "pnp": list((region(layout, top, NWELL) & region(layout, top, PNP_MARKER)).merged().each()),
    }


# Magic extraction

def run_magic(gds, cell, work, timeout=300):
    work = Path(work).resolve()
    try:
        ext = run_flat(gds, cell, work, EXTRACT, work / f"{cell}.ext", timeout)
    except LayoutError as error:
        raise CheckError(str(error)) from None
    return ext.read_text()


TOKEN = re.compile(r'"([^"]*)"|(\S+)')


@dataclass(frozen=True)
class ExtDevice:
    kind: str
    square: tuple[float, float, float, float]
    parameters: dict[str, float]
    terminals: tuple[str, ...]
    attributes: tuple[str, ...]
    unit: float
    line: int


def parse_ext(text, kinds):
    """Device records of the given kinds from a flat .ext, positions in um."""
    unit = None
    style = None
    ports = set()
    equivalents = []
    records = []
    for number, raw in enumerate(text.splitlines(), 1):
        tokens = [(quoted, bare) for quoted, bare in TOKEN.findall(raw)]
        if not tokens:
            continue
        keyword = tokens[0][1]

        if keyword == "style":
            style = raw.split(None, 1)[1].strip() if len(tokens) > 1 else ""
        elif keyword == "scale":
            try:
                unit = float(tokens[3][1]) / 100
            except (IndexError, ValueError):
                raise CheckError(f".ext line {number}: cannot read the scale: {raw!r}") from None
            if unit <= 0:
                raise CheckError(f".ext line {number}: non-positive length scale: {raw!r}")
        elif keyword == "port" and len(tokens) > 1:
            ports.add(tokens[1][0] or tokens[1][1])
        elif keyword == "equiv" and len(tokens) == 3:
            equivalents.append((tokens[1][0] or tokens[1][1], tokens[2][0] or tokens[2][1]))
        elif keyword == "use":
            raise CheckError(f".ext line {number}: subcell use in what should be a flat extraction: {raw!r}")
        elif keyword == "device" and len(tokens) > 2 and tokens[2][1] in kinds:
            if unit is None:
                raise CheckError(f".ext line {number}: device before the scale line")
            if style != "ngspice(si)":
                raise CheckError(f".ext extracted in style {style!r}, whose scale this reader does not know")
            records.append(parse_device(tokens, unit, number, raw))

    if unit is None:
        raise CheckError(".ext has no scale line")
    names = port_names(ports, equivalents)
    return [
        ExtDevice(record.kind, record.square, record.parameters,
                  tuple(names.get(net, net) for net in record.terminals), record.attributes, unit, record.line)
        for record in records
    ]


def parse_device(tokens, unit, number, raw):
    def fail(reason):
        return CheckError(f".ext line {number}: {reason}: {raw!r}")

    if tokens[1][1] not in ("msubckt", "subckt"):
        raise fail(f"device class {tokens[1][1] or tokens[1][0]} is not read")
    try:
        square = tuple(int(tokens[index][1]) * unit for index in range(3, 7))
    except (IndexError, ValueError):
        raise fail("no location square") from None

    index = 7
    parameters = {}
    while index < len(tokens) and tokens[index][1] and "=" in tokens[index][1]:
        name, value = tokens[index][1].split("=", 1)
        try:
            parameters[name] = float(value)
        except ValueError:
            raise fail(f"parameter {name} is not a number") from None
        index += 1

    # substrate node, then (node, length, attributes) for each terminal
    rest = tokens[index + 1:]
    if index >= len(tokens) or not tokens[index][0] or len(rest) < 6 or len(rest) % 3:
        raise fail("terminals do not come in node, length, attribute triples")
    terminals = []
    attributes = []
    for position in range(0, len(rest), 3):
        node, length, attribute = rest[position:position + 3]
        if not node[0] or not length[1].lstrip("-").isdigit() or not attribute[1]:
            raise fail("terminals do not come in node, length, attribute triples")
        terminals.append(node[0])
        attributes.append(attribute[1])
    return ExtDevice(tokens[2][1], square, parameters, tuple(terminals), tuple(attributes), unit, number)


def port_names(ports, equivalents):
    """Maps every node name to the port label among its aliases, if it has one."""
    parent = {}

    def root(name):
        while parent.get(name, name) != name:
            name = parent[name]
        return name

    for first, second in equivalents:
        parent[root(first)] = root(second)
    labels = {}
    for port in ports:
        labels.setdefault(root(port), port)
    names = {}
    for name in {*parent, *ports}:
        if root(name) in labels:
            names[name] = labels[root(name)]
    return names


def locate(records, regions, dbu):
    """Devices with the outline of their gate (or base) taken from the GDS."""
    devices = []
    for record in records:
        kind = family(record.kind)
        x0, y0, x1, y1 = record.square
        point = db.DPoint((x0 + x1) / 2, (y0 + y1) / 2)
        found = [polygon for polygon in regions[kind] if polygon.to_dtype(dbu).inside(point)]
        where = f"{record.kind} at ({x0:.3f}, {y0:.3f}) um, .ext line {record.line}"
        if len(found) != 1:
            raise CheckError(f"{where}: {len(found)} matching shapes in the GDS, expected one")
        outline = found[0].bbox().to_dtype(dbu)

        if kind == "mos":
            if "w" not in record.parameters or len(record.terminals) != 3:
                raise CheckError(f"{where}: expected a width and gate, source and drain")
            size = record.parameters["w"] * record.unit
            if min(abs(outline.width() - size), abs(outline.height() - size)) > 2 * dbu:
                raise CheckError(f"{where}: width {size:.3f} um does not match its gate in the GDS")
        else:
            if len(record.terminals) != 3:
                raise CheckError(f"{where}: expected base, emitter and collector")
            try:
                size = int(record.attributes[1].split(",")[0]) * record.unit**2
            except ValueError:
                raise CheckError(f"{where}: no emitter area") from None
        devices.append(Device(record.kind, outline, size, record.terminals))
    return devices


# judgement

def matches(device, nets):
    kind = family(device.kind)
    roles = RULE_ROLES[kind]
    wanted = Counter((roles[terminal], net) for terminal, net in nets.items())
    present = Counter(zip(ROLES[kind], device.terminals))
    return not wanted - present


def is_dummy(device, supply):
    return all(net == supply for net in device.terminals)


def centroid(devices):
    total = sum(device.size for device in devices)
    x = sum(device.size * device.centre.x for device in devices) / total
    y = sum(device.size * device.centre.y for device in devices) / total
    return x, y


def describe(device):
    centre = device.centre
    return f"at ({centre.x:.3f}, {centre.y:.3f}) with terminals {', '.join(device.terminals)}"


def height(device):
    return round(device.centre.y / ROW_TOLERANCE)


def row_ends(members, devices, kind):
    """For each row the members sit in: its y, its members left to right, and the nearest device
    of the kind beyond each end with the gap between outlines (None and inf where there is none)."""
    rows = []
    for level in sorted({height(device) for device in members}):
        inside = sorted((device for device in members if height(device) == level), key=lambda device: device.centre.x)
        others = [device for device in devices if device.kind == kind and height(device) == level
                  and all(device is not member for member in inside)]
        first, last = inside[0].outline, inside[-1].outline
        before = [device for device in others if device.centre.x < inside[0].centre.x]
        after = [device for device in others if device.centre.x > inside[-1].centre.x]
        left = max(before, key=lambda device: device.centre.x, default=None)
        right = min(after, key=lambda device: device.centre.x, default=None)
        ends = {
            "left": (left, first.left - left.outline.right if left else math.inf),
            "right": (right, right.outline.left - last.right if right else math.inf),
        }
        rows.append((inside[0].centre.y, inside, ends))
    return rows


def judge_group(group, devices, tolerance, reach=1.5):
    findings = []
    members = {name: [device for device in devices if device.kind == group.kind and matches(device, nets)]
               for name, nets in group.members.items()}

    empty = [name for name, found in members.items() if not found]
    if empty:
        names = ", ".join(empty)
        return [Finding("devices", group.name, False, f"no {group.kind} found for member {names}")], []
    claimed = Counter(id(device) for found in members.values() for device in found)
    shared = [device for found in members.values() for device in found if claimed[id(device)] > 1]
    if shared:
        text = f"device {describe(shared[0])} fits more than one member"
        return [Finding("devices", group.name, False, text)], []

    if len(members) > 1:
        centres = {name: centroid(found) for name, found in members.items()}
        names = list(centres)
        pairs = [(math.dist(centres[a], centres[b]), a, b) for i, a in enumerate(names) for b in names[i + 1:]]
        distance, first, second = max(pairs)
        places = ", ".join(f"{name} at ({x:.3f}, {y:.3f})" for name, (x, y) in centres.items())
        passed = distance <= tolerance + 1e-9
        text = f"{places}: {first} and {second} {distance:.3f} um apart (limit {tolerance:.3f} um)"
        findings.append(Finding("centroid", group.name, passed, text, distance))

    rows = row_ends([device for found in members.values() for device in found], devices, group.kind)
    if group.dummy is not None:
        for y, inside, ends in rows:
            problems = []
            for side, (device, gap) in ends.items():
                if device is None:
                    problems.append(f"no device beyond the {side} end")
                elif gap > reach + 1e-9:
                    problems.append(f"{side} end has its nearest device {gap:.3f} um away (reach {reach:.3f} um)")
                elif not is_dummy(device, group.dummy):
                    problems.append(f"{side} end {describe(device)} is not a {group.dummy} dummy")
            found = len(ends) - len(problems)
            if problems:
                text = f"row at y = {y:.3f} um, {len(inside)} members: {'; '.join(problems)}"
            else:
                text = f"row at y = {y:.3f} um, {len(inside)} members, a {group.dummy} dummy at each end"
            findings.append(Finding("dummies", group.name, not problems, text, found))
    enclosed = [device for _, inside, ends in rows for device in inside]
    enclosed += [device for _, _, ends in rows for device, gap in ends.values() if device is not None and gap <= reach]
    return findings, enclosed


def judge_ring(name, group, enclosed, loops):
    nfets = "nfets" if "nfet" in group.kind else "devices"
    if not enclosed:
        return Finding("ring", name, False, f"no devices of {group.name} to enclose")
    best = max((sum(loop.holds(device.outline) for device in enclosed) for loop in loops), default=0)
    if best == len(enclosed):
        return Finding("ring", name, True,
                       f"closed p+ tap ring encloses all {len(enclosed)} {group.name} {nfets}", best)
    if loops:
        detail = f"{len(loops)} closed p+ tap loops, the best holds {best} of {len(enclosed)}"
    else:
        detail = "the cell has no closed p+ tap loop"
    text = f"no closed p+ tap ring encloses the {group.name} {nfets} ({detail})"
    return Finding("ring", name, False, text, best)


def judge(devices, loops, rules):
    findings = []
    rows = {}
    for group in rules.groups.values():
        group_findings, rows[group.name] = judge_group(group, devices, rules.tolerance, rules.reach)
        findings += group_findings
    for name, group_name in rules.rings.items():
        findings.append(judge_ring(name, rules.groups[group_name], rows[group_name], loops))
    return findings


def check(gds, cell, rules, work=None):
    if cell not in rules:
        return [Finding("rules", cell, False, f"no rules for {cell} in the rules file")]
    cell_rules = rules[cell]
    try:
        layout, top = read_layout(gds, cell)
        kinds = {group.kind for group in cell_rules.groups.values()}
        text = run_magic(gds, cell, work or WORK_DIR / cell)
        records = parse_ext(text, kinds)
        devices = locate(records, device_regions(layout, top), layout.dbu)
        return judge(devices, p_tap_loops(layout, top), cell_rules)
    except (LayoutError, OSError, UnicodeDecodeError) as error:
        return [Finding("layout", cell, False, str(error))]


def run_checks(cells=(), rules_path=RULES, layout_dir=LAYOUT_DIR, work_dir=WORK_DIR):
    try:
        rules = load_rules(rules_path)
    except CheckError as error:
        print(Finding("rules", Path(rules_path).name, False, str(error)).line())
        print("LAYOUT CHECK FAIL")
        return False

    failed = False
    for cell in cells or rules:
        findings = check(Path(layout_dir) / f"{cell}.gds", cell, rules, Path(work_dir) / cell)
        if not findings:
            findings = [Finding("layout", cell, False, "nothing was checked")]
        for finding in findings:
            print(f"{cell}: {finding.line()}")
            failed |= not finding.passed
    print("LAYOUT CHECK FAIL" if failed else "LAYOUT CHECK PASS")
    return not failed
