from dataclasses import replace

import pytest

from milcos.model.proof import ProofPoint

# tool and ngspice in exact agreement
AGREED = ProofPoint(crystal="design", corner="typical", ratio=2.0, reference=10e-6,
                    tool_gm=1.2e-3, spice_gm=1.2e-3, tool_resistance=250.0, spice_resistance=250.0,
                    spice_ratio=2.0, tool_load=8e-12, spice_load=8e-12)

# reason each figure gives, its tolerance in percent, and the field set to the tool's share of ngspice
FIGURES = {
    "gm": ("gm off by", 15, lambda share: {"tool_gm": AGREED.spice_gm * share}),
    "ratio": ("gm/gm_crit off by", 15, lambda share: {"spice_ratio": AGREED.ratio / share}),
    "resistance": ("-Re(Z) off by", 20, lambda share: {"tool_resistance": AGREED.spice_resistance * share}),
    "load": ("load capacitance off by", 5, lambda share: {"tool_load": AGREED.spice_load * share}),
}


def test_agreeing_point_has_no_misses():
    assert AGREED.misses == []


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("figure", FIGURES)
def test_tolerance_edge(figure, sign):
    text, tolerance, fields = FIGURES[figure]
    inside = replace(AGREED, **fields(1 + sign * (tolerance - 0.1) / 100))
    outside = replace(AGREED, **fields(1 + sign * (tolerance + 0.1) / 100))
    assert inside.misses == []
    [miss] = outside.misses
    assert miss == f"{text} {sign * (tolerance + 0.1):+.1f}%"


@pytest.mark.parametrize("field, figure", [
    ("tool_gm", "gm"), ("spice_gm", "gm"), ("tool_resistance", "resistance"), ("spice_resistance", "resistance"),
    ("ratio", "ratio"), ("spice_ratio", "ratio"), ("tool_load", "load"), ("spice_load", "load"),
])
def test_nan_in_a_figure_is_a_miss(field, figure):
    point = replace(AGREED, **{field: float("nan")})
    assert point.misses == [f"{FIGURES[figure][0]} +nan%"]


@pytest.mark.parametrize("field, text", [("spice_gm", "gm off by"), ("spice_resistance", "-Re(Z) off by"),
                                         ("spice_ratio", "gm/gm_crit off by"), ("spice_load", "load capacitance")])
def test_zero_from_ngspice_is_a_miss(field, text):
    [miss] = replace(AGREED, **{field: 0.0}).misses
    assert miss.startswith(text) and "inf" in miss
