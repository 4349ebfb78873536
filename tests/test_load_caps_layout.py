from dataclasses import replace

import pytest

from milcos.design import load_design
from milcos.layout import load_caps
from milcos.layout.magic import um


def design_with(units):
    design = load_design()
    return replace(design, values={**design.values, "load_caps.units": units})


def painted(script, layer):
    rects = []
    for previous, line in zip(script.lines, script.lines[1:]):
        if line == f"paint {layer}":
            rects.append(tuple(int(value) for value in previous.split()[1:]))
    return rects


def inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def test_every_unit_is_drawn_and_contacted():
    design = design_with(5)
    script = load_caps.build(design)
    plan = load_caps.Floorplan(design)

    draws = [line for line in script.lines if "sky130_fd_pr__cap_mim_m3_1_draw" in line]
    assert len(draws) == 10
    assert sum(line.startswith(f"getcell {load_caps.UNIT_CELL} ") for line in script.lines) == 10

    contacts = painted(script, "mimcc")
    assert len(contacts) == 10
    for pin in load_caps.PINS:
        for unit in plan.array(pin):
            plate = tuple(um(value) for value in plan.plate(unit))
            assert sum(inside(contact, plate) for contact in contacts) == 1


def test_top_plates_reach_the_vss_strap_on_metal4():
    design = design_with(3)
    script = load_caps.build(design)
    plan = load_caps.Floorplan(design)

    metal4 = painted(script, "metal4")
    strap = (0, um(plan.strap_bottom), um(plan.cell_width), um(plan.cell_height))
    assert strap in metal4
    fingers = [rect for rect in metal4 if rect != strap]
    for contact in painted(script, "mimcc"):
        finger = next(rect for rect in fingers if inside(contact, rect))
        assert finger[3] == strap[1]


def test_ports_in_order():
    script = load_caps.build(load_design())
    ports = [
        (line.split()[1], next_line.split()[-1])
        for line, next_line in zip(script.lines, script.lines[1:])
        if line.startswith("label ") and next_line.startswith("port make")
    ]
    assert ports == [("XIN", "1"), ("XOUT", "2"), ("VSS", "3")]
    assert all(line.endswith("metal3") for line in script.lines if line.startswith("label "))


def test_generate_writes_gds(tmp_path):
    design = load_design()
    gds = load_caps.generate(design, tmp_path)

    assert gds == tmp_path / "load_caps.gds"
    assert gds.stat().st_size > 0
    cell = (tmp_path / "mag" / "load_caps.mag").read_text()
    assert cell.count(f"use {load_caps.UNIT_CELL} ") == 2 * design["load_caps.units"]
    contacts = cell.split("<< mimcapcontact >>")[1].split("<<")[0]
    assert contacts.count("rect ") == 2 * design["load_caps.units"]


@pytest.mark.parametrize("width, length, units, columns, rows", [
    (30.0, 28.0, 8, 2, 4),
    # wide units stack in one column, tall ones spread along the row
    (30.0, 2.0, 8, 1, 8),
    (2.0, 30.0, 16, 8, 2),
    # four to seven columns all give two rows; four takes the least area
    (2.0, 30.0, 8, 4, 2),
])
def test_arrays_take_the_squarest_outline(width, length, units, columns, rows):
    design = load_design()
    plan = load_caps.Floorplan(replace(design, values={**design.values, "load_caps.unit_width": width,
                                                       "load_caps.unit_length": length, "load_caps.units": units}))
    assert (plan.columns, plan.rows) == (columns, rows)
