import re
from pathlib import Path

import pytest

from milcos.design import load_design
from milcos.schematic import write_netlist
from milcos.sim.corners import corner
from milcos.sim.spice import figure, run
from milcos.model.proof import NR_DECK, block_nr_deck

CASES = Path(__file__).parent / "cases"
CRYSTAL_RM = float(re.search(r"\bcrystal_rm=(\S+)", NR_DECK.read_text()).group(1))
STARTED_LIMIT = 0.5
HEALTHY_MARGIN = 5


def without_kick(netlist):
    """The block with the start-up kick device taken out of ptat_bias."""
    cut, count = re.subn(r"^xkick_device\n(?:\+.*\n)+", "", netlist, flags=re.MULTILINE)
    assert count == 1
    return cut


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return write_netlist("pierce_xo", load_design(), tmp_path_factory.mktemp("netlist"))


def nr_bench(netlist, folder):
    """The nr figures at the typical corner, with each transient's ratio to the DC current. A current
    of zero or less is read from the line that explains why idd_ua is not printed."""
    output = run(block_nr_deck(corner("typical"), netlist), folder)
    names = ("gain_margin", "started", "rneg_ohm", "idd_after_ramp", "idd_after_enable")
    figures = {name: figure(output, name) for name in names}
    refused = re.findall(r"^no idd_ua: the block draws (\S+) uA from VDD at rest", output, re.MULTILINE)
    figures["refused"] = bool(refused)
    figures["idd_ua"] = float(refused[0]) if refused else figure(output, "idd_ua")
    if figures["idd_ua"] > 0:
        figures["ramp_ratio"] = -figures["idd_after_ramp"] * 1e6 / figures["idd_ua"]
        figures["enable_ratio"] = -figures["idd_after_enable"] * 1e6 / figures["idd_ua"]
    figures["flagged"] = re.search(r"^no_dc_current\s*=\s*1", output, re.MULTILINE) is not None
    return figures


# real block

def test_block_starts_from_rest(netlist, tmp_path):
    figures = nr_bench(netlist, tmp_path)
    assert figures["gain_margin"] >= HEALTHY_MARGIN and figures["started"] > 0.9
    assert not figures["flagged"]


def test_margin_collapses_without_the_start_up_circuit(netlist, tmp_path):
    broken = tmp_path / "pierce_xo_no_kick.spice"
    broken.write_text(without_kick(netlist.read_text()))
    figures = nr_bench(broken, tmp_path / "run")
    assert figures["gain_margin"] == 0 and figures["started"] < 0.01


# stand-ins that start in one transient only
# Each one starts fully in the other transient, so a bench that took the greater ratio would
# report its healthy margin and fail these tests.

@pytest.mark.parametrize("case, starts, fails", [
    ("startup_ramp_only.spice", "ramp_ratio", "enable_ratio"),
    ("startup_enable_only.spice", "enable_ratio", "ramp_ratio"),
])
def test_start_in_one_transient_alone_gives_no_margin(tmp_path, case, starts, fails):
    figures = nr_bench(CASES / case, tmp_path)
    assert figures[starts] == pytest.approx(1, abs=1e-3)
    assert figures[fails] < 1e-3
    assert figures["started"] == pytest.approx(figures[fails])
    assert figures["rneg_ohm"] / CRYSTAL_RM >= HEALTHY_MARGIN
    assert figures["gain_margin"] == 0


# stand-ins on either side of the limit

@pytest.mark.parametrize("share", [0.45, 0.55])
def test_started_ratio_limit(share, tmp_path):
    figures = nr_bench(CASES / f"startup_share_{round(share * 100)}.spice", tmp_path)
    assert figures["ramp_ratio"] == pytest.approx(share, abs=1e-3)
    assert figures["enable_ratio"] == pytest.approx(share, abs=1e-3)
    assert figures["started"] == pytest.approx(share, abs=1e-3)
    assert figures["rneg_ohm"] / CRYSTAL_RM >= HEALTHY_MARGIN
    if share < STARTED_LIMIT:
        assert figures["gain_margin"] == 0
    else:
        assert figures["gain_margin"] == pytest.approx(figures["rneg_ohm"] / CRYSTAL_RM, rel=1e-4)
    assert not figures["flagged"]


# stand-ins without a positive DC current
# Both have a healthy amplifier, so only the current check can hold their margin at zero.

@pytest.mark.parametrize("case, current_ua", [("startup_no_current", 0), ("startup_reverse_current", -300)])
def test_block_without_dc_current_fails(case, current_ua, tmp_path):
    figures = nr_bench(CASES / f"{case}.spice", tmp_path)
    assert figures["idd_ua"] == pytest.approx(current_ua, abs=1e-6)
    assert figures["refused"] and figures["flagged"]
    assert figures["started"] == 0
    assert figures["rneg_ohm"] / CRYSTAL_RM >= HEALTHY_MARGIN
    assert figures["gain_margin"] == 0
