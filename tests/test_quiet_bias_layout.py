import re
from dataclasses import replace

import pytest

from milcos.design import DesignError, load_design
from milcos.layout import checker, quiet_bias
from milcos.layout.extract import extract
from milcos.layout.magic import labels


def design_with(**values):
    design = load_design()
    return replace(design, values={**design.values, **{f"quiet_bias.{key}": value for key, value in values.items()}})


@pytest.fixture(scope="module")
def quiet_layout(tmp_path_factory):
    directory = tmp_path_factory.mktemp("layout")
    gds = quiet_bias.generate(load_design(), directory)
    return gds, (directory / "mag" / "quiet_bias.mag").read_text()


def test_generate_writes_gds(quiet_layout):
    gds, mag = quiet_layout
    assert gds.name == "quiet_bias.gds" and gds.stat().st_size > 0
    uses = set(re.findall(r"^use (\S+) ", mag, re.MULTILINE))
    assert {quiet_bias.RESISTOR_CELL, quiet_bias.MIM_CELL, f"{quiet_bias.CAPACITOR_CELL}_lower",
            f"{quiet_bias.CAPACITOR_CELL}_upper"} <= uses


def test_ports_in_order(quiet_layout):
    _, mag = quiet_layout
    assert [(name, port) for name, port in labels(mag) if port] == [
        (name, index) for index, name in enumerate(quiet_bias.PORTS, start=1)
    ]


def test_extraction_keeps_the_ports_and_every_device(quiet_layout, tmp_path):
    gds, _ = quiet_layout
    netlist = extract(quiet_bias.CELL, gds.parent, tmp_path).read_text()
    design = load_design()
    assert ".subckt quiet_bias VDD VSS EN READY IBIAS GATE" in netlist

    # the MOS capacitor's fingers merged into one device, gate on GATE and all else on VDD
    capacitor = re.search(r"^X\S* VDD GATE VDD VDD sky130_fd_pr__pfet_01v8 .*w=(\S+) l=(\S+) M=(\d+)", netlist,
                          re.MULTILINE)
    assert capacitor, "no MOS capacitor from GATE to VDD"
    assert (float(capacitor.group(1)), float(capacitor.group(2))) == (design["quiet_bias.capacitor_width"],
                                                                      design["quiet_bias.capacitor_length"])
    assert int(capacitor.group(3)) == design["quiet_bias.capacitor_units"]

    # MiM units with the top plate on GATE and the bottom plate on VDD
    mims = re.findall(r"^X\S* GATE VDD sky130_fd_pr__cap_mim_m3_1 l=(\S+) w=(\S+)", netlist, re.MULTILINE)
    assert [(float(length), float(width)) for length, width in mims] == [
        (design["quiet_bias.mim_length"], design["quiet_bias.mim_width"])] * design["quiet_bias.mim_units"]

    # one snaked resistor over the substrate, its bends within a percent of the bars' length
    [(ends, length)] = re.findall(r"^X\S* (\S+ \S+) VSS sky130_fd_pr__res_xhigh_po_0p35 l=(\S+)", netlist,
                                  re.MULTILINE)
    assert sorted(ends.split()) == ["GATE", "IBIAS"]
    total = design["quiet_bias.resistor_segments"] * design["quiet_bias.resistor_segment_length"]
    drawn = float(length[:-1]) * 1e3 if length.endswith("k") else float(length)
    assert total <= drawn <= 1.01 * total

    # the bypass pair between IBIAS and GATE, and the EN pull-ups onto GATE
    assert re.search(r"^X\S* (?:IBIAS \S+ GATE|GATE \S+ IBIAS) VSS sky130_fd_pr__nfet_01v8 ", netlist, re.MULTILINE)
    assert re.search(r"^X\S* (?:IBIAS READY GATE|GATE READY IBIAS) VDD sky130_fd_pr__pfet_01v8 ", netlist,
                     re.MULTILINE)
    assert re.search(r"^X\S* (?:GATE EN \S+|\S+ EN GATE) VDD sky130_fd_pr__pfet_01v8 ", netlist, re.MULTILINE)


def test_checker_finds_both_nfets_in_the_p_ring(quiet_layout, tmp_path, capsys):
    gds, _ = quiet_layout
    assert checker.run_checks(["quiet_bias"], layout_dir=gds.parent, work_dir=tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[1].strip() for line in lines[:-1]] == ["PASS ring bypass", "PASS ring inverter"]
    assert lines[-1] == "LAYOUT CHECK PASS"


def test_both_ends_of_the_snake_land_at_the_bottom():
    plan = quiet_bias.Plan(load_design())
    landings = plan.landings()
    assert landings["IBIAS"][0] < plan.bar_x(0) and landings["GATE"][0] > plan.bar_x(plan.segments - 1)
    # on the end contacts, under the snake's body
    body = plan.resistor_y - plan.segment_length / 2 + quiet_bias.SNAKE_SHIFT
    for _, y in landings.values():
        assert plan.resistor_bottom < y < plan.resistor_bottom + quiet_bias.END_CONTACT < body
    assert plan.spines["IBIAS"] == landings["IBIAS"][0] and plan.spines["GATE"] == landings["GATE"][0]


def test_an_odd_snake_is_refused():
    with pytest.raises(DesignError, match="even"):
        quiet_bias.Plan(design_with(resistor_segments=39))


@pytest.mark.parametrize("width, fingers", [(10.0, 5), (10.1, 6)])
def test_capacitor_rows_take_the_fewest_fingers_that_stay_beside_the_resistor(width, fingers):
    # six pairs of 10 um rows stand beside the resistor; 10.1 um rows need five wider pairs
    plan = quiet_bias.Plan(design_with(capacitor_width=width))
    assert plan.fingers == fingers
    assert 2 * plan.fingers * plan.pairs == plan.units
    assert plan.well_top <= plan.pring_top + 1e-9


@pytest.mark.parametrize("units", [59, 1])
def test_capacitor_units_that_cannot_pair_are_refused(units):
    with pytest.raises(DesignError, match="pairs of equal rows"):
        quiet_bias.Plan(design_with(capacitor_units=units))


@pytest.mark.parametrize("units, rows", [(10, 5), (11, None)])
def test_mim_units_stay_over_the_capacitor(units, rows):
    # five rows of two 25 um units and the gate's junction fit under the n+ ring's top side
    if rows is None:
        with pytest.raises(DesignError, match="do not fit"):
            quiet_bias.Plan(design_with(mim_units=units))
        return
    plan = quiet_bias.Plan(design_with(mim_units=units))
    assert (plan.mim_columns, plan.mim_rows) == (2, rows)
    assert plan.junction_y + quiet_bias.LANDING / 2 <= plan.nring_top - quiet_bias.RING_WIDTH


@pytest.mark.parametrize("width, refused", [(53.0, False), (53.1, True)])
def test_mim_unit_wider_than_the_capacitor_is_refused(width, refused):
    # past the design bounds: a unit's plate reaches 1.86 um beyond its capm, and the 5-finger
    # capacitor's n-well is 54.94 um wide
    design = design_with(mim_width=width, mim_units=1)
    if refused:
        with pytest.raises(DesignError, match="wider than the MOS capacitor"):
            quiet_bias.Plan(design)
    else:
        assert quiet_bias.Plan(design).mim_columns == 1


@pytest.mark.parametrize("length, refused", [(5.7, False), (5.65, True)])
def test_pull_ups_must_fit_under_the_capacitor(length, refused):
    # one pair of single fingers leaves a column as narrow as the finger is long
    design = design_with(capacitor_units=2, capacitor_length=length, mim_units=0)
    if refused:
        with pytest.raises(DesignError, match="pull-ups do not fit"):
            quiet_bias.Plan(design)
    else:
        plan = quiet_bias.Plan(design)
        assert plan.row.right <= plan.nring_right - quiet_bias.RING_WIDTH - quiet_bias.RING_CLEARANCE


def test_mim_plates_keep_clear_of_the_hop_on_the_first_tap_bar():
    plan = quiet_bias.Plan(load_design())
    hop_top = plan.first_tap + quiet_bias.RING_WIDTH / 2 + quiet_bias.LANDING / 2
    capm_bottom = plan.plate_bottom + quiet_bias.PLATE_Y
    assert capm_bottom - hop_top == pytest.approx(quiet_bias.CAPM_CLEARANCE)

