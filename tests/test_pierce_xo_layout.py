import math
import re
from dataclasses import replace
from types import SimpleNamespace

import pytest

from milcos.design import DesignError, load_design
from milcos.layout import checker, load_caps, pierce_core, pierce_xo, ptat_bias, quiet_bias
from milcos.layout.extract import extract
from milcos.layout.magic import LayoutError, labels


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    directory = tmp_path_factory.mktemp("layout")
    gds = pierce_xo.generate(load_design(), directory)
    return gds, (directory / "mag" / "pierce_xo.mag").read_text()


def test_generate_writes_gds_of_the_block_and_its_cells(block):
    gds, mag = block
    assert gds.name == "pierce_xo.gds" and gds.stat().st_size > 0
    for cell in ("pierce_core", "load_caps", "ptat_bias", "quiet_bias"):
        assert (gds.parent / f"{cell}.gds").is_file()
    uses = re.findall(r"^use (\S+) ", mag, re.MULTILINE)
    assert sorted(uses) == ["load_caps", "pierce_core", "ptat_bias", "quiet_bias"]


def test_ports_in_order_and_probed_nets_labelled_in_the_top_cell(block):
    _, mag = block
    found = labels(mag)
    assert [(name, port) for name, port in found if port] == [
        ("VDD", 1), ("VSS", 2), ("XIN", 3), ("XOUT", 4), ("EN", 5),
    ]
    assert pierce_xo.PORTS == ("VDD", "VSS", "XIN", "XOUT", "EN")
    probed = {"pgate", "e1", "ea", "nd", "ibias", "filtered_gate", "ready"}
    assert probed <= {name for name, port in found if port is None}


def test_xin_and_xout_run_equal_lengths(block):
    gds, _ = block
    runs = pierce_xo.Floorplan(load_design(), gds.parent).crystal_runs()
    assert runs["XIN"] == pytest.approx(runs["XOUT"], abs=1e-6)


@pytest.mark.parametrize("unit_width, held_by_the_ptat", [(30.0, False), (28.0, True)])
def test_core_sits_clear_of_the_ptat_with_equal_runs(block, tmp_path, unit_width, held_by_the_ptat):
    # narrower caps bring the XIN tab in, so that the equal-run place would overlap the PTAT
    design = load_design()
    design = replace(design, values={**design.values, "load_caps.unit_width": unit_width})
    directory = block[0].parent
    if unit_width != load_design()["load_caps.unit_width"]:
        directory = tmp_path
        for cell in (pierce_core, load_caps, ptat_bias, quiet_bias):
            cell.generate(design, directory)
    plan = pierce_xo.Floorplan(design, directory)
    clear = plan.bias.box()[2] + pierce_xo.CELL_GAP - plan.core.outline[0]
    assert plan.core.x >= clear - 1e-9
    assert (plan.core.x == pytest.approx(clear)) is held_by_the_ptat
    runs = plan.crystal_runs()
    assert runs["XIN"] == pytest.approx(runs["XOUT"], abs=1e-6)


def test_extraction_keeps_port_order_and_probed_names(block, tmp_path):
    gds, _ = block
    netlist = extract(pierce_xo.CELL, gds.parent, tmp_path).read_text()
    assert ".subckt pierce_xo VDD VSS XIN XOUT EN" in netlist
    nets = set(re.findall(r"\S+", "\n".join(line for line in netlist.splitlines() if line.startswith("X"))))
    assert {"pgate", "e1", "ea", "nd", "ibias", "filtered_gate", "ready"} <= nets
    # the source's gates on the filter's output, the reference's on ibias
    assert re.search(r"^X\S* VDD filtered_gate XOUT VDD sky130_fd_pr__pfet_01v8 ", netlist, re.MULTILINE)
    assert re.search(r"^X\S* (?:VDD ibias ibias|ibias ibias VDD) VDD sky130_fd_pr__pfet_01v8 ", netlist, re.MULTILINE)


def test_checker_finds_the_pnp_pair_and_the_core_ring(block, tmp_path, capsys):
    gds, _ = block
    assert checker.run_checks(["pierce_xo"], layout_dir=gds.parent, work_dir=tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert "pierce_xo: PASS centroid pnp" in "\n".join(lines)
    assert any(line.startswith("pierce_xo: PASS ring core") for line in lines)
    assert lines[-1] == "LAYOUT CHECK PASS"


def test_filter_sits_over_the_core_inside_the_area_aim(block):
    gds, _ = block
    plan = pierce_xo.Floorplan(load_design(), gds.parent)
    core, quiet, bias = plan.core.box(), plan.quiet.box(), plan.bias.box()
    assert quiet[1] == pytest.approx(core[3] + pierce_xo.CELL_GAP)
    assert quiet[0] == pytest.approx(bias[2] + pierce_xo.CELL_GAP)
    # the block keeps the load caps' width and stays under 45,000 um2
    outline = [child.box() for child in (plan.caps, plan.core, plan.bias, plan.quiet)]
    width = max(box[2] for box in outline) - min(box[0] for box in outline)
    height = max(box[3] for box in outline) - min(box[1] for box in outline)
    assert width == pytest.approx(plan.caps.box()[2] - plan.caps.box()[0])
    assert width * height < 45000


def test_gate_wire_runs_clear_of_xout(block):
    # GATE drops on metal2 from the filter to the core's bridge, well above the top of XOUT's spine;
    # XOUT leaves the spine lower down, on metal3
    gds, _ = block
    plan = pierce_xo.Floorplan(load_design(), gds.parent)
    pin, bridge, spine = plan.quiet.pin("GATE"), plan.core.pin("GATE"), plan.core.pin("XOUT")
    assert plan.quiet.pins["GATE"][0] == plan.core.pins["GATE"][0] == "metal2"
    assert bridge[0] < pin[0] < pin[2] < bridge[2]
    gap = math.dist((pin[2], bridge[1]), (spine[0], spine[3])) if pin[2] < spine[0] else bridge[1] - spine[3]
    assert gap > 4.0
    assert plan.xout[1] < spine[3] < bridge[1]


def test_floorplan_without_the_filter_layout_fails(block, tmp_path):
    for name in ("pierce_core", "load_caps", "ptat_bias"):
        (tmp_path / "mag").mkdir(exist_ok=True)
        (tmp_path / f"{name}.gds").write_bytes((block[0].parent / f"{name}.gds").read_bytes())
        (tmp_path / "mag" / f"{name}.mag").write_text((block[0].parent / "mag" / f"{name}.mag").read_text())
    with pytest.raises(LayoutError, match="no layout of quiet_bias"):
        pierce_xo.Floorplan(load_design(), tmp_path)


def gate_plan(gate_x):
    """A core with its bridge from 10 to 50 um and the IBIAS tab at 30 um, and the filter's GATE at gate_x."""
    core = pierce_xo.Child("pierce_core", pins={"GATE": ("metal2", 10.0, 4.85, 50.0, 5.15),
                                                "IBIAS": ("metal3", 29.75, 5.75, 30.25, 6.25)})
    quiet = pierce_xo.Child("quiet_bias", y=10.0, pins={"GATE": ("metal2", gate_x - 0.2, 0.16, gate_x + 0.2, 0.44)})
    return SimpleNamespace(core=core, quiet=quiet, channel_y=9.0)


@pytest.mark.parametrize("gate_x, fault", [
    (31.3, None), (31.2, "IBIAS tab"), (28.7, None), (28.8, "IBIAS tab"),
    (10.4, None), (10.3, "gate bridge"), (49.6, None), (49.7, "gate bridge"),
])
def test_gate_lands_on_the_bridge_clear_of_the_reference_tab(gate_x, fault):
    script = pierce_xo.Script("test")
    if fault:
        with pytest.raises(DesignError, match=fault):
            pierce_xo.draw_gate_wire(script, gate_plan(gate_x))
    else:
        assert pierce_xo.draw_gate_wire(script, gate_plan(gate_x)) == (pytest.approx(gate_x), 9.0)
        assert "paint metal2" in script.lines
