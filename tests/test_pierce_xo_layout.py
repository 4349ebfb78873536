import re
from dataclasses import replace

import pytest

from milcos.design import load_design
from milcos.layout import checker, load_caps, pierce_core, pierce_xo, ptat_bias
from milcos.layout.extract import extract
from milcos.layout.magic import labels


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    directory = tmp_path_factory.mktemp("layout")
    gds = pierce_xo.generate(load_design(), directory)
    return gds, (directory / "mag" / "pierce_xo.mag").read_text()


def test_generate_writes_gds_of_the_block_and_its_cells(block):
    gds, mag = block
    assert gds.name == "pierce_xo.gds" and gds.stat().st_size > 0
    for cell in ("pierce_core", "load_caps", "ptat_bias"):
        assert (gds.parent / f"{cell}.gds").is_file()
    uses = re.findall(r"^use (\S+) ", mag, re.MULTILINE)
    assert sorted(uses) == ["load_caps", "pierce_core", "ptat_bias"]


def test_ports_in_order_and_probed_nets_labelled_in_the_top_cell(block):
    _, mag = block
    found = labels(mag)
    assert [(name, port) for name, port in found if port] == [
        ("VDD", 1), ("VSS", 2), ("XIN", 3), ("XOUT", 4), ("EN", 5),
    ]
    assert pierce_xo.PORTS == ("VDD", "VSS", "XIN", "XOUT", "EN")
    assert {"pgate", "e1", "ea", "nd", "ibias"} <= {name for name, port in found if port is None}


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
        for cell in (pierce_core, load_caps, ptat_bias):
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
    assert {"pgate", "e1", "ea", "nd", "ibias"} <= nets


def test_checker_finds_the_pnp_pair_and_the_core_ring(block, tmp_path, capsys):
    gds, _ = block
    assert checker.run_checks(["pierce_xo"], layout_dir=gds.parent, work_dir=tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert "pierce_xo: PASS centroid pnp" in "\n".join(lines)
    assert any(line.startswith("pierce_xo: PASS ring core") for line in lines)
    assert lines[-1] == "LAYOUT CHECK PASS"
