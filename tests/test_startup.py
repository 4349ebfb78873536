import re

import pytest

from milcos.corners import corner
from milcos.design import load_design
from milcos.proof import block_nr_deck
from milcos.schematic import write_netlist
from milcos.spice import figure, run


def without_kick(netlist):
    """The block with the start-up kick device taken out of ptat_bias."""
    cut, count = re.subn(r"^xkick_device\n(?:\+.*\n)+", "", netlist, flags=re.MULTILINE)
    assert count == 1
    return cut


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return write_netlist("pierce_xo", load_design(), tmp_path_factory.mktemp("netlist"))


def margin(deck_netlist, folder):
    output = run(block_nr_deck(corner("typical"), deck_netlist), folder)
    return figure(output, "gain_margin"), figure(output, "started")


def test_block_starts_from_rest(netlist, tmp_path):
    gain, started = margin(netlist, tmp_path)
    assert gain >= 5 and started > 0.9


def test_margin_collapses_without_the_start_up_circuit(netlist, tmp_path):
    broken = tmp_path / "pierce_xo_no_kick.spice"
    broken.write_text(without_kick(netlist.read_text()))
    gain, started = margin(broken, tmp_path / "run")
    assert gain == 0 and started < 0.01
