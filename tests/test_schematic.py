import re

import pytest

from milcos.design import load_design
from milcos.schematic import GENERATORS, write_all

# Body terminal of each device, as its index among the nodes and the rail that it must reach. LVS
# leaves resistor bodies alone, so a body moved off VSS passes it. The pnp's collector is the substrate.
BODIES = {
    "sky130_fd_pr__nfet_01v8": (3, "VSS"),
    "sky130_fd_pr__pfet_01v8": (3, "VDD"),
    "sky130_fd_pr__res_high_po_0p35": (2, "VSS"),
    "sky130_fd_pr__res_high_po_1p41": (2, "VSS"),
    "sky130_fd_pr__res_xhigh_po_0p35": (2, "VSS"),
    "sky130_fd_pr__pnp_05v5_W3p40L3p40": (0, "VSS"),
}
WITHOUT_BODY = {"sky130_fd_pr__cap_mim_m3_1"}


class NetlistError(ValueError):
    pass


def statements(text):
    """Each statement of a SPICE netlist with its continuation lines joined, comments dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: a continuation with nothing to continue")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    # parameter values are quoted expressions that may hold spaces
    return [re.sub(r"'[^']*'", "''", statement).split() for statement in joined]


def parse(text):
    """Subcircuits by name: their ports and their instances as (name, nodes, model)."""
    cells, current = {}, None
    for words in statements(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} opens inside {current}")
            current = words[1]
            cells[current] = (words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif keyword.startswith("x"):
            if current is None:
                raise NetlistError(f"{words[0]} lies outside every subcircuit")
            fields = [word for word in words[1:] if "=" not in word]
            if len(fields) < 2:
                raise NetlistError(f"{words[0]} has no nodes or no model")
            cells[current][1].append((words[0], fields[:-1], fields[-1]))
        else:
            raise NetlistError(f"unexpected statement {' '.join(words)}")
    if current is not None:
        raise NetlistError(f"{current} is never closed")
    return cells


def devices(cells, top):
    """Every primitive under top, flattened, with its nodes named as top's nets."""
    found = []

    def walk(cell, nets, path):
        ports, instances = cells[cell]
        for name, nodes, model in instances:
            named = [nets.get(node, f"{path}{node}") for node in nodes]
            if model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(nodes):
                    raise NetlistError(f"{path}{name} gives {len(nodes)} nodes to {model}'s {len(inner_ports)} ports")
                walk(model, dict(zip(inner_ports, named)), f"{path}{name}.")
            else:
                found.append((f"{path}{name}", named, model))

    walk(top, {port: port for port in cells[top][0]}, "")
    return found


def misplaced(cells, top):
    """Each device under top whose body terminal is off its rail, or whose body is unknown."""
    wrong = []
    for name, nodes, model in devices(cells, top):
        if model in WITHOUT_BODY:
            continue
        if model not in BODIES:
            wrong.append(f"{name}: no body rail known for {model}")
            continue
        index, rail = BODIES[model]
        if len(nodes) <= index:
            wrong.append(f"{name}: {model} with {len(nodes)} nodes has no body terminal")
        elif nodes[index] != rail:
            wrong.append(f"{name}: {model} body on {nodes[index]}, not {rail}")
    return wrong


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    return write_all(directory=tmp_path_factory.mktemp("netlist"))


def test_every_cell_is_written(netlists):
    assert sorted(path.stem for path in netlists) == sorted(GENERATORS)


def test_every_body_sits_on_its_rail(netlists):
    for path in netlists:
        cells = parse(path.read_text())
        found = devices(cells, path.stem)
        assert found, f"{path.name} holds no devices"
        assert misplaced(cells, path.stem) == [], path.name


def test_every_resistor_body_is_counted(netlists):
    # 16 feedback segments, the PTAT resistor's segments and the filter's one resistor
    design = load_design()
    block = next(path for path in netlists if path.stem == "pierce_xo")
    resistors = [item for item in devices(parse(block.read_text()), "pierce_xo") if "__res_" in item[2]]
    assert len(resistors) == design["feedback.segments"] + design["ptat.resistor_segments"] + 1
    assert all(nodes[2] == "VSS" for _, nodes, _ in resistors)


# the checker itself

CORE = """\
.SUBCKT core
+ VDD VSS XIN XOUT
xfeedback0
+ XIN mid {first_body}
+ sky130_fd_pr__res_high_po_0p35
+ l='13.5' mult='1' m='1'
xfeedback1
+ mid XOUT VSS
+ sky130_fd_pr__res_high_po_0p35
+ l='13.5' mult='1' m='1'
xamplifier
+ XOUT XIN VSS {nfet_body}
+ sky130_fd_pr__nfet_01v8
+ w='10' l='0.5'
.ENDS
.SUBCKT top
+ VDD VSS XIN XOUT
xinner
+ VDD VSS XIN XOUT
+ core
.ENDS
"""


def test_body_on_its_rail_through_the_hierarchy_passes():
    assert misplaced(parse(CORE.format(first_body="VSS", nfet_body="VSS")), "top") == []


@pytest.mark.parametrize("first_body, nfet_body, reason", [
    ("XIN", "VSS", "xinner.xfeedback0: sky130_fd_pr__res_high_po_0p35 body on XIN, not VSS"),
    ("VSS", "VDD", "xinner.xamplifier: sky130_fd_pr__nfet_01v8 body on VDD, not VSS"),
    ("VSS", "xinner.mid", "xinner.xamplifier: sky130_fd_pr__nfet_01v8 body on xinner.mid, not VSS"),
])
def test_body_off_its_rail_is_named(first_body, nfet_body, reason):
    text = CORE.format(first_body=first_body, nfet_body=nfet_body.removeprefix("xinner."))
    assert misplaced(parse(text), "top") == [reason]


def test_device_without_a_known_body_fails():
    text = CORE.format(first_body="VSS", nfet_body="VSS").replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_03v3_nvt")
    assert misplaced(parse(text), "top") == ["xinner.xamplifier: no body rail known for sky130_fd_pr__nfet_03v3_nvt"]


@pytest.mark.parametrize("text, reason", [
    ("+ XIN XOUT VSS\n", "a continuation with nothing to continue"),
    (".SUBCKT core\n+ VDD VSS\nxr\n+ sky130_fd_pr__res_high_po_0p35\n.ENDS\n", "has no nodes or no model"),
    (".SUBCKT core\n+ VDD VSS\n", "core is never closed"),
    ("R1 a b 1k\n", "unexpected statement"),
])
def test_garbled_netlist_fails(text, reason):
    with pytest.raises(NetlistError, match=reason):
        parse(text)
