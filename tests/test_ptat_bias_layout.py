import re
from dataclasses import replace

import pytest

from milcos.design import DesignError, load_design
from milcos.layout import checker, ptat_bias, route
from milcos.layout.extract import extract
from milcos.layout.magic import labels

PNP_USE = re.compile(rf"^use {ptat_bias.PNP_CELL} .*\ntimestamp \d+\ntransform 1 0 (-?\d+) 0 1 (-?\d+)$", re.MULTILINE)


@pytest.fixture(scope="module")
def bias_layout(tmp_path_factory):
    directory = tmp_path_factory.mktemp("layout")
    gds = ptat_bias.generate(load_design(), directory)
    return gds, (directory / "mag" / "ptat_bias.mag").read_text()


def test_generate_writes_gds(bias_layout):
    gds, _ = bias_layout
    assert gds.name == "ptat_bias.gds" and gds.stat().st_size > 0


def test_pnps_form_a_three_by_three_array(bias_layout):
    _, mag = bias_layout
    unit = 0.005 if "magscale 1 2" in mag else 0.01
    places = [(int(x) * unit, int(y) * unit) for x, y in PNP_USE.findall(mag)]
    assert len(places) == 9
    xs = sorted({round(x, 3) for x, _ in places})
    ys = sorted({round(y, 3) for _, y in places})
    assert len(xs) == 3 and len(ys) == 3
    assert [b - a for a, b in zip(xs, xs[1:])] == pytest.approx([ptat_bias.PNP_PITCH] * 2)
    assert [b - a for a, b in zip(ys, ys[1:])] == pytest.approx([ptat_bias.PNP_PITCH] * 2)


def test_single_pnp_sits_in_the_centre_of_the_eight(bias_layout, tmp_path):
    gds, _ = bias_layout
    layout, top = checker.read_layout(gds, ptat_bias.CELL)
    records = checker.parse_ext(checker.run_magic(gds, ptat_bias.CELL, tmp_path), {ptat_bias.PNP})
    devices = checker.locate(records, checker.device_regions(layout, top), layout.dbu)

    emitters = {}
    for device in devices:
        emitter = dict(zip(checker.ROLES["pnp"], device.terminals))["emitter"]
        emitters.setdefault(emitter, []).append(device.centre)
    assert sorted((net, len(centres)) for net, centres in emitters.items()) == [("e1", 1), ("e8", 8)]
    [single] = emitters["e1"]
    eight = emitters["e8"]
    assert sum(point.x for point in eight) / 8 == pytest.approx(single.x, abs=1e-3)
    assert sum(point.y for point in eight) / 8 == pytest.approx(single.y, abs=1e-3)
    assert min(single.distance(point) for point in eight) == pytest.approx(ptat_bias.PNP_PITCH, abs=1e-3)


def test_ports_in_order_and_probed_nets_labelled(bias_layout):
    _, mag = bias_layout
    found = labels(mag)
    assert [(name, port) for name, port in found if port] == [
        (name, index) for index, name in enumerate(ptat_bias.PORTS, start=1)
    ]
    assert {"pgate", "e1", "ea", "nd"} <= {name for name, port in found if port is None}


def test_extraction_keeps_the_ports_and_merges_the_sink(bias_layout, tmp_path):
    gds, _ = bias_layout
    netlist = extract(ptat_bias.CELL, gds.parent, tmp_path).read_text()
    design = load_design()
    assert ".subckt ptat_bias VDD VSS EN IBIAS" in netlist
    sink = re.search(r"^X\S* (?:IBIAS nd VSS|VSS nd IBIAS) VSS sky130_fd_pr__nfet_01v8 .* M=(\d+)", netlist, re.MULTILINE)
    assert int(sink.group(1)) == design["ptat.sink_units"]
    assert len(re.findall(r"sky130_fd_pr__res_high_po_1p41", netlist)) == design["ptat.resistor_segments"]


def test_strip_tracks_keep_their_pitch():
    plan = ptat_bias.Plan(load_design())
    for channel in plan.nstrips + plan.ngates + plan.pstrips + plan.pgates:
        ys = sorted(channel.y.values())
        assert all(b - a >= route.TRACK_PITCH - 1e-9 for a, b in zip(ys, ys[1:]))


def test_a_pnp_ratio_the_array_cannot_hold_is_refused():
    design = load_design()
    with pytest.raises(DesignError, match="3 x 3"):
        ptat_bias.Plan(replace(design, values={**design.values, "ptat.pnp_ratio": 6}))


@pytest.mark.parametrize("sink_units, widest", [(4, "pfet"), (8, "nfet")])
def test_ring_clears_the_widest_row(sink_units, widest):
    design = load_design()
    plan = ptat_bias.Plan(replace(design, values={**design.values, "ptat.sink_units": sink_units}))
    rights = {"nfet": max(row.right for row in plan.nrows), "pfet": max(row.right for row in plan.prows)}
    assert max(rights, key=rights.get) == widest
    inside = plan.ring_right - ptat_bias.RING_WIDTH - ptat_bias.RING_CLEARANCE
    assert inside == pytest.approx(rights[widest])
    assert all(right <= inside + 1e-9 for right in rights.values())


@pytest.mark.parametrize("end", [-1, 1])
def test_resistor_pads_are_drawn_left_to_right_at_either_end(end):
    plan = ptat_bias.Plan(load_design())
    x0, y0, x1, y1 = plan.pad(0, end)
    assert x0 < x1 and y0 < y1
    # each pad laps onto its bar and runs outward from the bar's end
    bar_end = plan.resistor_x + end * plan.segment_length / 2
    assert sorted((end * (x0 - bar_end), end * (x1 - bar_end))) == pytest.approx(ptat_bias.RESISTOR_PAD)


def test_rows_and_their_strip_tracks_stay_over_their_floor():
    # a row whose strip tracks dip under its diffusion is lifted by the dip, the others sit on the floor
    plan = ptat_bias.Plan(load_design())
    step = ptat_bias.RING_WIDTH + ptat_bias.BLOCK_GAP
    blocks = [
        (plan.nrows, plan.nstrips, [plan.resistor_y + plan.resistor_half + 2 * ptat_bias.BLOCK_GAP, plan.bars[0] + step]),
        (plan.prows, plan.pstrips, [plan.pring_bottom + ptat_bias.RING_WIDTH + ptat_bias.RING_CLEARANCE,
                                    plan.bars[1] + step, plan.bars[2] + step]),
    ]
    lifted = []
    for rows, strips, floors in blocks:
        for row, channel, floor in zip(rows, strips, floors, strict=True):
            assert min(row.bottom, channel.low) == pytest.approx(floor)
            lifted.append(channel.low < row.bottom)
    assert lifted == [False, True, False, True, True]


def test_ready_leaves_at_the_right_edge(bias_layout, tmp_path):
    gds, _ = bias_layout
    netlist = extract(ptat_bias.CELL, gds.parent, tmp_path).read_text()
    assert ".subckt ptat_bias VDD VSS EN IBIAS READY" in netlist
    # the output inverter drives READY from delayb, and the delay MiM units hang on its input
    design = load_design()
    mims = re.findall(r"^X\S* (\S+) VSS sky130_fd_pr__cap_mim_m3_1 l=(\S+) w=(\S+)", netlist, re.MULTILINE)
    delay = [(float(length), float(width)) for node, length, width in mims if node != "VDD"]
    assert delay == [(design["ptat.delay_length"], design["ptat.delay_width"])] * design["ptat.delay_units"]
    assert re.search(r"^X\S* (?:READY \S+ VSS|VSS \S+ READY) VSS sky130_fd_pr__nfet_01v8 ", netlist, re.MULTILINE)
    assert re.search(r"^X\S* (?:READY \S+ VDD|VDD \S+ READY) VDD sky130_fd_pr__pfet_01v8 ", netlist, re.MULTILINE)


@pytest.mark.parametrize("width, columns", [(19.6, 2), (19.8, 1)])
def test_delay_units_sit_side_by_side_while_the_ptat_is_wide_enough(width, columns):
    # two 19.6 um units and their plates just fit across the cell, 19.8 um ones stack
    design = load_design()
    plan = ptat_bias.Plan(replace(design, values={**design.values, "ptat.delay_width": width, "ptat.delay_units": 2}))
    assert (plan.delay_columns, plan.delay_rows) == (columns, 2 // columns)
    assert plan.delay_bottom > max(plan.pnp_ring[3], plan.mim_y + plan.mim_length / 2)
    capm_bottom = plan.delay_bottom + ptat_bias.PLATE_MARGIN_Y
    assert plan.delay_landing() + route.LANDING / 2 + ptat_bias.CAPM_CLEARANCE <= capm_bottom + 1e-9


@pytest.mark.parametrize("width, refused", [(42.4, False), (42.6, True)])
def test_a_delay_unit_wider_than_the_ptat_is_refused(width, refused):
    # past the design bounds, as a wider PTAT would allow: the plates need 1.86 um beside the capm
    design = replace(load_design(), values={**load_design().values, "ptat.delay_width": width,
                                            "ptat.delay_length": 10.0})
    if refused:
        with pytest.raises(DesignError, match="wider than the PTAT"):
            ptat_bias.Plan(design)
    else:
        assert ptat_bias.Plan(design).delay_columns == 1
