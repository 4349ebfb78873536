import math
import re
from pathlib import Path

import pytest

from test_osc_limiter import expected
from milcos.design import load_crystal
from milcos.sim import steady
from milcos.sim.corners import corner
from milcos.sim.spice import figure, model_lines, run
from milcos.model.proof import block_nr_deck
from milcos.bench import osc

CASES = Path(__file__).parent / "cases"
PRINTED = re.compile(r"^idd_ua\s*=", re.MULTILINE)
REFUSED = re.compile(r"^no idd_ua: the block (?:draws|drew) (\S+) uA from VDD", re.MULTILINE)

# Sign-off passes a negative idd_ua against the lone max of the supply_current rows, so both
# benches must leave it unprinted and say why.

# nr

STAND_IN = """* stand-in pierce_xo whose supply current at rest is set by one source
.subckt pierce_xo VDD VSS XIN XOUT EN
Gcore XOUT VSS XIN VSS 3m
Rcore XOUT VSS 20k
Rfeedback XIN XOUT 1meg
Cin XIN VSS 12p
Cout XOUT VSS 12p
Isupply VDD VSS {current}
.ends pierce_xo
"""


def nr_output(netlist, folder):
    return run(block_nr_deck(corner("typical"), netlist), folder)


def test_nr_refuses_current_driven_back_into_vdd(tmp_path):
    output = nr_output(CASES / "startup_reverse_current.spice", tmp_path)
    assert not PRINTED.search(output)
    assert float(REFUSED.search(output).group(1)) == pytest.approx(-300, abs=1e-6)


@pytest.mark.parametrize("current, printed", [("-1n", False), ("0", False), ("1n", True)])
def test_nr_prints_idd_ua_only_above_zero(tmp_path, current, printed):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(STAND_IN.format(current=current))
    output = nr_output(netlist, tmp_path / "run")
    if printed:
        assert figure(output, "idd_ua") == pytest.approx(1e-3, rel=1e-6)
        assert not REFUSED.search(output)
    else:
        assert not PRINTED.search(output) and REFUSED.search(output)


# osc

@pytest.mark.parametrize("current", [-282.0, 0.0, math.nan])
def test_osc_leaves_out_a_current_of_zero_or_less(current):
    lines = osc.figure_lines({"idd_ua": current, "xout_vpp": 0.9})
    assert lines[1] == "xout_vpp = 0.9"
    assert not any(line.startswith("idd_ua") for line in lines)
    assert lines[0].startswith("no idd_ua: the block drew ")


def test_osc_prints_a_current_just_above_zero():
    assert osc.figure_lines({"idd_ua": 1e-6}) == ["idd_ua = 1e-06"]


def test_osc_refuses_current_driven_back_into_vdd(tmp_path, monkeypatch, capsys):
    crystal = load_crystal()
    where = corner("typical")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* typical", *model_lines(where.process, where.temp), ".param vdd=1.8", ""]))
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", CASES / "osc_reverse_current.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_CORNER", "typical"),
                        ("SIGNOFF_SEED", "1")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(steady, "SETTLE", 2e-6)

    _, arm, _ = expected(crystal)
    preset = 0.8 * arm / (2 * math.pi * crystal.frequency * crystal.cm)
    assert osc.main(["--preset", f"{preset:.6g}", "--no-phase-noise"]) == 0
    output = capsys.readouterr().out
    assert not PRINTED.search(output)
    assert float(REFUSED.search(output).group(1)) == pytest.approx(18.0 - 300.0, rel=1e-3)
    assert re.search(r"^xout_vpp = ", output, re.MULTILINE)
