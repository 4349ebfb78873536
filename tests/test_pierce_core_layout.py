import re
from dataclasses import replace

import pytest

from milcos.design import load_design
from milcos.sim.timing import TimingError, parse
from milcos.layout import checker, pierce_core
from milcos.layout.extract import extract
from milcos.layout.magic import LayoutError, Script, um
from milcos.layout.route import STRIP_HALF


@pytest.fixture(scope="module")
def core_layout(tmp_path_factory):
    directory = tmp_path_factory.mktemp("layout")
    pierce_core.generate(load_design(), directory)
    return directory


def test_rows_carry_a_dummy_at_each_end(core_layout):
    design = load_design()
    tcl = (core_layout / "pierce_core.tcl").read_text()
    nfet = re.search(r"nfet_01v8_draw .*\{w (\S+) l (\S+) nf (\d+)", tcl)
    pfet = re.search(r"pfet_01v8_draw .*\{w (\S+) l (\S+) nf (\d+)", tcl)
    assert int(nfet.group(3)) == design["core.fingers"] + 2
    units = design["source.source_units"] + design["source.reference_units"]
    assert int(pfet.group(3)) == units * design["source.unit_fingers"] + 2


def test_layout_uses_one_cell_a_row(core_layout):
    cell = (core_layout / "mag" / "pierce_core.mag").read_text()
    uses = re.findall(r"^use (\S+)", cell, re.MULTILINE)
    assert sorted(uses) == ["pierce_core_feedback", "pierce_core_nfet", "pierce_core_pfet"]


def test_extraction_merges_fingers_and_keeps_ports(core_layout, tmp_path):
    netlist = extract("pierce_core", core_layout, tmp_path).read_text()
    design = load_design()
    assert ".subckt pierce_core VDD VSS XIN XOUT IBIAS GATE" in netlist
    core = re.search(r"^X\S* XOUT XIN VSS VSS sky130_fd_pr__nfet_01v8 .* M=(\d+)", netlist, re.MULTILINE)
    assert int(core.group(1)) == design["core.fingers"]
    source = re.search(r"^X\S* VDD GATE XOUT VDD sky130_fd_pr__pfet_01v8 .* M=(\d+)", netlist, re.MULTILINE)
    assert int(source.group(1)) == design["source.source_units"] * design["source.unit_fingers"]
    # the reference keeps its gate on its own drain, apart from the source's gates
    reference = re.search(r"^X\S* (?:VDD IBIAS IBIAS|IBIAS IBIAS VDD) VDD sky130_fd_pr__pfet_01v8 .* M=(\d+)", netlist,
                          re.MULTILINE)
    assert int(reference.group(1)) == design["source.reference_units"] * design["source.unit_fingers"]
    resistors = re.findall(r"sky130_fd_pr__res_high_po_0p35", netlist)
    assert len(resistors) == design["feedback.segments"]


def test_extraction_of_missing_layout_fails(tmp_path):
    with pytest.raises(LayoutError, match="no layout"):
        extract("pierce_core", tmp_path, tmp_path)


def test_timing_parse_reads_figures():
    text = (
        "points = 5.0e+05\nxout_pp = 9.7e-01 from=1 to=2\nwitness_pp = 1.9e-03\nwitness_start = 2.5e-03\n"
        "Netlist loading time = 8.3 \nTotal analysis time (seconds) = 40.1 \nTransient analysis time = 39.9 \n"
    )
    figures = parse(text)
    assert figures["points"] == 5e5 and figures["transient_s"] == 39.9 and figures["load_s"] == 8.3


@pytest.mark.parametrize("text", ["", "points = 5.0e+05\n", "points = lots\nxout_pp = 1\nwitness_pp = 1\nwitness_start = 1\n"])
def test_timing_parse_refuses_missing_or_garbled(text):
    with pytest.raises(TimingError):
        parse(text)


def test_unmerged_extraction_keeps_one_instance_a_finger(core_layout, tmp_path):
    netlist = extract("pierce_core", core_layout, tmp_path, merge=False).read_text()
    assert " M=" not in netlist
    core = re.findall(r"^X\S* (?:XOUT XIN VSS|VSS XIN XOUT) VSS sky130_fd_pr__nfet_01v8 ", netlist, re.MULTILINE)
    assert len(core) == load_design()["core.fingers"]


@pytest.mark.parametrize("half, gap, inset", [(5.0, 0.5, 1.0), (1.0, 0.3, 0.3)])
def test_buses_shrink_on_narrow_fingers(half, gap, inset):
    upper, lower = pierce_core.split_buses(0.0, half, 1.0)
    assert upper == pytest.approx((gap, half - inset))
    assert lower == pytest.approx((-half + inset, -gap))


@pytest.mark.parametrize("finger, strip", [(0, 0), (9, 10)])
def test_dummy_gate_pad_reaches_its_outer_strip_at_either_end(finger, strip):
    script = Script("test")
    row = pierce_core.Row(0.0, 0.0, 10, 2.0, 0.5)
    pierce_core.dummy_gate(script, row, finger, strip)
    x0, _, x1, _ = (int(value) for value in script.lines[-4].split()[1:])
    finger_x, strip_x = row.finger_x(finger), row.strip_x(strip)
    assert (x0, x1) == (um(min(finger_x - 0.23, strip_x - STRIP_HALF)), um(max(finger_x + 0.23, strip_x + STRIP_HALF)))
    assert x1 - x0 > um(0.46)


@pytest.mark.parametrize("segment_length", [13.5, 2.0])
def test_p_ring_clears_the_taller_of_row_and_resistor(tmp_path, segment_length):
    # the design's resistor reaches above the core row; a 2 um one stays under it
    design = load_design()
    design = replace(design, values={**design.values, "feedback.segment_length": segment_length})
    resistor_top = design["feedback.segment_length"] + pierce_core.RESISTOR_PAD_END + 2.1 - 0.5
    assert (resistor_top > design["core.finger_width"]) is (segment_length == 13.5)
    gds = pierce_core.generate(design, tmp_path)
    findings = checker.check(gds, "pierce_core", checker.load_rules(), tmp_path / "work")
    assert [finding.line() for finding in findings if finding.check == "ring"] == [
        "PASS ring core: closed p+ tap ring encloses all 18 core nfets"]


@pytest.mark.parametrize("length", [1.0, 0.5])
def test_output_bus_joins_the_mirror_and_the_xout_spine(core_layout, tmp_path, length):
    # 1 um units run the mirror row past the XOUT spine, 0.5 um units end short of it
    design = load_design()
    directory = core_layout
    if length != design["source.length"]:
        design = replace(design, values={**design.values, "source.length": length})
        directory = tmp_path / "layout"
        pierce_core.generate(design, directory)
    netlist = extract("pierce_core", directory, tmp_path / "extract").read_text()
    source = re.search(r"^X\S* VDD GATE XOUT VDD sky130_fd_pr__pfet_01v8 .* M=(\d+)", netlist, re.MULTILINE)
    assert source and int(source.group(1)) == design["source.source_units"] * design["source.unit_fingers"]


@pytest.mark.parametrize("order, runs", [
    (["source", "reference", "source"], [("source", 0, 1), ("reference", 1, 2), ("source", 2, 3)]),
    (["source", "source", "reference", "reference", "source", "source"],
     [("source", 0, 2), ("reference", 2, 4), ("source", 4, 6)]),
    (["reference", "source", "reference"], [("reference", 0, 1), ("source", 1, 2), ("reference", 2, 3)]),
    (["source"], [("source", 0, 1)]),
])
def test_gate_bus_parts_follow_the_runs_of_units(order, runs):
    assert pierce_core.unit_runs(order) == runs


def test_gate_bus_parts_leave_the_pad_gap_between_them(core_layout):
    # the metal1 parts over the pfet row's pads: two on GATE either side of the one on IBIAS
    design = load_design()
    tcl = (core_layout / "pierce_core.tcl").read_text().splitlines()
    pfet = re.search(r"pfet_01v8_draw .*\{w (\S+) l (\S+) nf (\d+)", "\n".join(tcl))
    pitch = float(pfet.group(2)) + 0.29
    boxes = [tuple(int(value) for value in line.split()[1:]) for line, after in zip(tcl, tcl[1:])
             if line.startswith("box ") and after == "paint metal1"]
    height = um(pierce_core.PAD_END + 0.3 - pierce_core.PAD_START)
    parts = sorted(box for box in boxes if box[3] - box[1] == height and box[2] - box[0] > um(pitch))
    top_row = max(box[1] for box in parts)
    parts = [box for box in parts if box[1] == top_row]
    assert len(parts) == 3
    gaps = [right[0] - left[2] for left, right in zip(parts, parts[1:])]
    assert gaps == [um(pierce_core.PART_GAP)] * 2
    reference = parts[1][2] - parts[1][0]
    assert reference == um(design["source.reference_units"] * design["source.unit_fingers"] * pitch
                           - pierce_core.PART_GAP)
