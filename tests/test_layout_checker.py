import shutil

import klayout.db as db
import pytest

from milcos import cli
from milcos.design import load_design
from milcos.layout import checker, pierce_core

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RING_LINE = "FAIL ring core: no closed p+ tap ring encloses the core nfets"


def fet(x, terminals, y=0.0, width=1.0, length=0.5, kind=NFET):
    outline = db.DBox(x - length / 2, y - width / 2, x + length / 2, y + width / 2)
    return checker.Device(kind, outline, width, tuple(terminals))


def rules(groups, rings=None):
    return checker.cell_rules("test", {"group": groups, "ring": rings or {}}, 0.1)


PAIR = {"pair": {"kind": NFET, "member": {"a": {"gate": "INA"}, "b": {"gate": "INB"}}}}
CORE = {"core": {"kind": NFET, "dummy": "VSS", "member": {"core": {"gate": "XIN", "drain": "XOUT"}}}}


def core_row(left="VSS", right="VSS"):
    return [
        fet(-1.5, [left, left, left]),
        fet(-0.5, ["XIN", "VSS", "XOUT"]),
        fet(0.5, ["XIN", "XOUT", "VSS"]),
        fet(1.5, [right, right, right]),
    ]


# centroids

@pytest.mark.parametrize("offset, passed", [(0.09, True), (0.11, False)])
def test_centroid_limit(offset, passed):
    # a: widths 2 and 1 at x = 0 and 3, so its centroid sits at x = (0 * 2 + 3 * 1) / 3 = 1
    devices = [
        fet(0.0, ["INA", "S", "D"], width=2.0),
        fet(3.0, ["INA", "S", "D"], width=1.0),
        fet(1.0 + offset, ["INB", "S", "D"], width=3.0),
    ]
    [finding] = checker.judge(devices, [], rules(PAIR))
    assert finding.check == "centroid" and finding.item == "pair"
    assert finding.passed is passed
    assert finding.figure == pytest.approx(offset, abs=1e-9)
    assert "a at (1.000, 0.000)" in finding.text


def test_unequal_members_fail_alike_in_either_order():
    a_left = [fet(0.0, ["INA", "S", "D"]), fet(1.0, ["INB", "S", "D"])]
    b_left = [fet(0.0, ["INB", "S", "D"]), fet(1.0, ["INA", "S", "D"])]
    [first] = checker.judge(a_left, [], rules(PAIR))
    [second] = checker.judge(b_left, [], rules(PAIR))
    assert not first.passed and not second.passed
    assert first.figure == pytest.approx(1.0) and second.figure == pytest.approx(first.figure)


TRIO = {"trio": {"kind": NFET, "member": {name: {"gate": f"IN{name.upper()}"} for name in "abc"}}}


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("far, passed", [(0.15, False), (0.09, True)])
def test_group_is_judged_by_its_farthest_pair(reverse, far, passed):
    # a to b 0.05 um, well inside the 0.1 um limit, and a to c the distance judged
    devices = [fet(0.0, ["INA", "S", "D"]), fet(0.05, ["INB", "S", "D"]), fet(far, ["INC", "S", "D"])]
    members = TRIO["trio"]["member"]
    group = {"trio": {"kind": NFET, "member": dict(reversed(members.items())) if reverse else members}}
    [finding] = checker.judge(devices[::-1] if reverse else devices, [], rules(group))
    assert finding.passed is passed
    assert finding.figure == pytest.approx(far, abs=1e-9)
    assert ("c and a" if reverse else "a and c") in finding.text


def test_member_without_devices_fails():
    [finding] = checker.judge([fet(0.0, ["INA", "S", "D"])], [], rules(PAIR))
    assert not finding.passed and finding.check == "devices" and "member b" in finding.text


# dummies

def test_row_with_dummies_at_both_ends_passes():
    [finding] = checker.judge(core_row(), [], rules(CORE))
    assert finding.check == "dummies" and finding.passed and finding.figure == 2


@pytest.mark.parametrize("side", ["left", "right"])
def test_row_missing_a_dummy_fails(side):
    row = core_row(left="XIN") if side == "left" else core_row(right="XIN")
    [finding] = checker.judge(row, [], rules(CORE))
    assert not finding.passed and finding.figure == 1
    assert f"{side} end" in finding.text and ("right end" if side == "left" else "left end") not in finding.text


def spaced_row(left_gap, right_gap, left_net="VSS", right_net="VSS"):
    """The core pair with one device beyond each end, its outline the given gap away (0.5 um gates)."""
    return [
        fet(-0.5 - 0.5 - left_gap, [left_net] * 3),
        fet(-0.5, ["XIN", "VSS", "XOUT"]),
        fet(0.5, ["XIN", "XOUT", "VSS"]),
        fet(0.5 + 0.5 + right_gap, [right_net] * 3),
    ]


@pytest.mark.parametrize("gap, passed", [(1.49, True), (1.51, False)])
@pytest.mark.parametrize("side", ["left", "right"])
def test_dummy_reach_limit(side, gap, passed):
    row = spaced_row(gap, 0.5) if side == "left" else spaced_row(0.5, gap)
    [finding] = checker.judge(row, [], rules(CORE))
    assert finding.passed is passed
    if not passed:
        assert f"{side} end has its nearest device {gap:.3f} um away" in finding.text


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("side", ["left", "right"])
def test_nearest_device_beyond_an_end_is_judged_in_either_order(side, reverse):
    # beyond one end: a signal device 0.5 um away and a dummy 1.0 um away
    sign = 1 if side == "right" else -1
    signal_net = {f"{side}_net": "XOUT"}
    near_signal = [*spaced_row(0.5, 0.5, **signal_net), fet(3.0 * sign, ["VSS"] * 3)]
    # and the other way round: the dummy near, the signal device far
    near_dummy = [*spaced_row(0.5, 0.5), fet(3.0 * sign, ["EN", "VSS", "OUT"])]
    other = "left" if side == "right" else "right"
    for devices, passed in ((near_signal, False), (near_dummy, True)):
        ordered = devices[::-1] if reverse else devices
        [finding] = checker.judge(ordered, [], rules(CORE))
        assert finding.passed is passed
        if not passed:
            assert f"{side} end at ({1.5 * sign:.3f}, 0.000)" in finding.text and f"{other} end" not in finding.text


def test_row_without_a_device_beyond_its_end_fails():
    [finding] = checker.judge(core_row()[:-1], [], rules(CORE))
    assert not finding.passed and finding.figure == 1
    assert "no device beyond the right end" in finding.text


@pytest.mark.parametrize("value", [None, 0, -1.0, "1.5", float("inf")])
def test_rules_need_a_positive_dummy_reach(tmp_path, value):
    text = checker.RULES.read_text()
    line = "" if value is None else f"dummy_reach_um = {value!r}".replace("'", '"').replace("inf", "inf")
    path = tmp_path / "rules.toml"
    path.write_text(text.replace("dummy_reach_um = 1.5", line))
    with pytest.raises(checker.CheckError, match="dummy_reach_um must be a positive number"):
        checker.load_rules(path)


# guard ring

def ring_layout(path, kind="p", gap=False, outer=5.0):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring")

    def draw(layer, box):
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))

    width = 0.6
    sides = [
        (-outer, -outer, outer, -outer + width),
        (-outer, outer - width, outer, outer),
        (-outer, -outer, -outer + width, outer),
        (outer - width, -outer, outer, outer),
    ]
    if gap:
        sides[3] = (outer - width, -outer, outer, -0.5)
        sides.append((outer - width, 0.5, outer, outer))
    implant = checker.PSDM if kind == "p" else (93, 44)
    for side in sides:
        draw(checker.TAP, side)
        draw(implant, side)
    if kind == "n":
        draw(checker.NWELL, (-outer - 0.4, -outer - 0.4, outer + 0.4, outer + 0.4))
    layout.write(str(path))
    return checker.read_layout(path, "ring")


def judge_ring(path, **drawing):
    layout, top = ring_layout(path, **drawing)
    ring_rules = rules(CORE, {"core": {"encloses": "core"}})
    findings = checker.judge(core_row(), checker.p_tap_loops(layout, top), ring_rules)
    return findings[-1]


def test_closed_p_ring_passes(tmp_path):
    finding = judge_ring(tmp_path / "ring.gds")
    assert finding.passed and finding.line() == "PASS ring core: closed p+ tap ring encloses all 4 core nfets"


def test_p_ring_with_a_gap_fails(tmp_path):
    finding = judge_ring(tmp_path / "ring.gds", gap=True)
    assert not finding.passed and finding.line().startswith(RING_LINE)


def test_p_ring_around_part_of_the_row_fails(tmp_path):
    finding = judge_ring(tmp_path / "ring.gds", outer=1.7)
    assert not finding.passed and finding.line().startswith(RING_LINE) and "holds 2 of 4" in finding.text


def two_rings(path):
    """A closed p+ ring round the whole row and a smaller one round its middle two devices."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rings")
    for outer in (5.0, 1.7):
        for side in [(-outer, -outer, outer, -outer + 0.6), (-outer, outer - 0.6, outer, outer),
                     (-outer, -outer, -outer + 0.6, outer), (outer - 0.6, -outer, outer, outer)]:
            for layer in (checker.TAP, checker.PSDM):
                top.shapes(layout.layer(*layer)).insert(db.DBox(*side))
    layout.write(str(path))
    return checker.p_tap_loops(*checker.read_layout(path, "rings"))


@pytest.mark.parametrize("reverse", [False, True])
def test_ring_is_judged_by_the_loop_that_holds_most(tmp_path, reverse):
    loops = two_rings(tmp_path / "rings.gds")
    row = core_row()
    held = [sum(loop.holds(device.outline) for device in row) for loop in loops]
    assert sorted(held) == [2, 4]
    ordered = loops[::-1] if reverse else loops
    [*_, finding] = checker.judge(row, ordered, rules(CORE, {"core": {"encloses": "core"}}))
    assert finding.passed and finding.figure == 4


def test_n_well_ring_does_not_count(tmp_path):
    finding = judge_ring(tmp_path / "ring.gds", kind="n")
    assert not finding.passed and finding.line().startswith(RING_LINE)


# reading

def test_garbled_device_line_fails():
    device = 'device msubckt sky130_fd_pr__nfet_01v8 0 0 1 1 w=200 "VSS" "XIN" 10'
    text = f"style ngspice(si)\nscale 1000 1 0.5\n{device}\n"
    with pytest.raises(checker.CheckError, match="triples"):
        checker.parse_ext(text, {NFET})


@pytest.mark.parametrize("across", ["x", "y"])
def test_gate_width_is_matched_along_either_side(across):
    # a 1 um wide, 0.5 um long gate, drawn with its width along x or along y
    box = db.Box(0, 0, 1000, 500) if across == "x" else db.Box(0, 0, 500, 1000)
    regions = {"mos": [db.Polygon(box)], "pnp": []}
    square = (0.2, 0.2, 0.3, 0.3)
    fits = checker.ExtDevice(NFET, square, {"w": 100.0}, ("G", "S", "D"), (), 0.01, 1)
    [device] = checker.locate([fits], regions, 0.001)
    assert device.size == pytest.approx(1.0)
    narrow = checker.ExtDevice(NFET, square, {"w": 80.0}, ("G", "S", "D"), (), 0.01, 2)
    with pytest.raises(checker.CheckError, match="does not match its gate"):
        checker.locate([narrow], regions, 0.001)


def test_ext_without_scale_fails():
    with pytest.raises(checker.CheckError, match="no scale line"):
        checker.parse_ext("style ngspice(si)\nnode \"VSS\" 0 0 0 0 m1\n", {NFET})


def test_missing_garbled_and_wrong_cell_layouts_fail(tmp_path, capsys):
    rule_book = checker.load_rules()
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02garbage, not a stream file")
    ring_layout(tmp_path / "other.gds")
    for name, reason in [("absent", "no layout"), ("garbled", "cannot read"), ("other", "has no cell")]:
        [finding] = checker.check(tmp_path / f"{name}.gds", "pierce_core", rule_book, tmp_path / "work")
        assert not finding.passed and reason in finding.text

    shutil.copy(tmp_path / "garbled.gds", tmp_path / "pierce_core.gds")
    with pytest.raises(SystemExit) as stop:
        cli.main(["check-layout", "--layouts", str(tmp_path), "pierce_core"])
    assert stop.value.code != 0
    assert capsys.readouterr().out.splitlines()[-1] == "LAYOUT CHECK FAIL"


# pierce_core as built, through Magic

@pytest.fixture(scope="module")
def core_gds(tmp_path_factory):
    return pierce_core.generate(load_design(), tmp_path_factory.mktemp("layout"))


def test_pierce_core_passes(core_gds, tmp_path, capsys):
    assert checker.run_checks(["pierce_core"], layout_dir=core_gds.parent, work_dir=tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[1].strip() for line in lines[:-1]] == [
        "PASS centroid mirror", "PASS dummies mirror", "PASS dummies core", "PASS ring core",
    ]
    assert lines[-1] == "LAYOUT CHECK PASS"


def test_mirror_centroids_match_the_row_pitch(core_gds, tmp_path):
    design = load_design()
    layout, top = checker.read_layout(core_gds, "pierce_core")
    records = checker.parse_ext(checker.run_magic(core_gds, "pierce_core", tmp_path), {PFET})
    devices = checker.locate(records, checker.device_regions(layout, top), layout.dbu)
    row = sorted(devices, key=lambda device: device.centre.x)

    # 17 units of 2 fingers between two dummy fingers, the reference unit in the middle
    pitch = design["source.length"] + 0.29
    assert len(row) == 36
    steps = [second.centre.x - first.centre.x for first, second in zip(row, row[1:])]
    assert steps == pytest.approx([pitch] * 35, abs=1e-6)
    left = row[0].centre.x
    reference_x = left + (17 + 18) / 2 * pitch
    source_indices = [*range(1, 17), *range(19, 35)]
    source_x = left + sum(source_indices) / len(source_indices) * pitch
    assert reference_x == pytest.approx(source_x)
    y = row[0].centre.y

    [centroid] = [finding for finding in checker.judge(row, [], checker.load_rules()["pierce_core"])
                  if finding.check == "centroid"]
    assert f"reference at ({reference_x:.3f}, {y:.3f}), source at ({source_x:.3f}, {y:.3f})" in centroid.text
    assert centroid.passed and centroid.figure == pytest.approx(0.0, abs=1e-6)


def test_pierce_core_without_its_p_ring_fails(core_gds, tmp_path):
    layout, top = checker.read_layout(core_gds, "pierce_core")
    top.flatten(True)
    tap = layout.find_layer(*checker.TAP)
    wells = checker.region(layout, top, checker.NWELL)
    for shape in list(top.shapes(tap).each()):
        if not db.Region(shape.polygon).interacting(wells).count():
            top.shapes(tap).erase(shape)
    broken = tmp_path / "pierce_core.gds"
    layout.write(str(broken))

    findings = checker.check(broken, "pierce_core", checker.load_rules(), tmp_path / "work")
    assert [finding.line() for finding in findings if not finding.passed][0].startswith(RING_LINE)
    assert [finding.check for finding in findings if not finding.passed] == ["ring"]
