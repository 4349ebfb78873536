import math
import re

import pytest

from milcos.design import DesignError, load_design
from milcos.schematic import write_netlist
from milcos.sim.corners import corner
from milcos.sim.spice import SpiceError, figure, run
from milcos.model import ptat

BOLTZMANN_OVER_CHARGE = 8.617333e-5


def point(name, su, kick):
    return ptat.Point(name, {"su_mv": su, "kick_na": kick})


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_picks_the_greater_in_either_order(reverse):
    points = [point("cold", 8.4, 0.001), point("hot", 7.3, 0.007)]
    points = points[::-1] if reverse else points
    assert ptat.largest(points, "su_mv").corner == "cold"
    assert ptat.largest(points, "kick_na").corner == "hot"


@pytest.mark.parametrize("reverse", [False, True])
def test_budget_lists_the_largest_share_first(reverse):
    items = [ptat.Contribution("ptat_bias", "xsink", "nfet", 8, 4, 4, -0.02, 2.0),
             ptat.Contribution("pierce_core", "xmirror", "pfet", 16, 1, 32, 0.004, 1.0),
             ptat.Contribution("ptat_bias", "xinput", "nfet", 16, 2, 2, 0.5, 1.5)]
    lines = ptat.budget_report(corner("typical"), items[::-1] if reverse else items).splitlines()
    assert [line.split()[1] for line in lines[2:-1]] == ["xinput", "xsink"]
    assert lines[-1].startswith(f"total {(0.75**2 + 0.04**2 + 0.004**2) ** 0.5:.2f} %")


def test_largest_of_nothing_fails():
    with pytest.raises(ValueError):
        ptat.largest([], "su_mv")


def test_garbled_or_missing_figures_fail(monkeypatch, tmp_path):
    printed = {
        "garbled": "idd_ua = 301.8\nsu_mv = nan\n",
        "missing": "idd_ua = 301.8\n",
    }
    for case, text in printed.items():
        monkeypatch.setattr(ptat, "run", lambda deck, folder, text=text: text)
        with pytest.raises(SpiceError):
            ptat.operating_point(corner("typical"), tmp_path / case)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return write_netlist("pierce_xo", load_design(), tmp_path_factory.mktemp("netlist"))


def probed(netlist):
    """The block with 0 V sources in series with the kick device and the eight-emitter source."""
    text = netlist.read_text()
    text, kick = re.subn(r"^(xkick_device\n\+ pgate su) kick ", r"\1 kick_probe ", text, flags=re.MULTILINE)
    text, branch = re.subn(r"^(xsource_eight\n\+) ea ", r"\1 ea_probe ", text, flags=re.MULTILINE)
    assert kick == branch == 1
    probes = "vprobe_kick kick_probe kick 0\nvprobe_branch ea_probe ea 0\n"
    text = re.sub(r"(\.SUBCKT ptat_bias\n(?:\+.*\n)+)", lambda match: match.group(1) + probes, text)
    path = netlist.parent / "pierce_xo_probed.spice"
    path.write_text(text)
    return path


def test_typical_corner_against_hand_figures_and_series_probes(netlist, tmp_path):
    typical = corner("typical")
    [found] = ptat.operating_points([typical], tmp_path / "points", netlist, jobs=1)

    # the amplifier holds kT/q ln 8 across the resistor
    assert found["resistor_mv"] == pytest.approx(1e3 * BOLTZMANN_OVER_CHARGE * 300.15 * math.log(8), rel=0.03)

    # the start-up circuit is off
    assert 0 < found["su_mv"] < 20 and abs(found["kick_na"]) < 1

    # the same currents read by 0 V sources in series, which sees a wrong sign or a lost multiplier
    body = ptat.DECK.read_text().split("\n", 1)[1].replace(
        "quit", "let kick_series_na = i(v.xdut.xptat.vprobe_kick) * 1e9\n"
                "let branch_series_ua = i(v.xdut.xptat.vprobe_branch) * 1e6\n"
                "print kick_series_na branch_series_ua\nquit")
    deck = ptat.deck(typical, probed(netlist)).split("\n")
    header = deck[:deck.index(next(line for line in deck if line.startswith(".include") and "probed" in line)) + 1]
    output = run("\n".join(header) + "\n" + body.replace("{vdd}", f"{typical.vdd}"), tmp_path / "series")
    assert figure(output, "branch_series_ua") == pytest.approx(found["branch_ua"], rel=1e-3)
    assert figure(output, "kick_series_na") == pytest.approx(found["kick_na"], rel=1e-2, abs=1e-6)


# mismatch budget

def test_input_pair_shift_against_the_hand_figure_and_the_budget_against_samples(netlist, tmp_path):
    cold = corner("slow_low_cold")
    budget = {item.device: item for item in ptat.mismatch_budget(cold, netlist, tmp_path / "budget")}

    # an offset at the amplifier's input adds to kT/q ln 8 across the resistor
    hand = 100 / (1e3 * BOLTZMANN_OVER_CHARGE * (cold.temp + 273.15) * math.log(8))
    assert budget["xinput_single"].sensitivity == pytest.approx(hand, rel=0.05)
    assert budget["xinput_resistor"].sensitivity == pytest.approx(-hand, rel=0.05)

    # the linear budget against 30 mismatch samples of the same schematic, whose own sigma is good to
    # about 13 %, so a factor of 2 in either fails
    samples = ptat.operating_points([cold], tmp_path / "samples", netlist, samples=30)
    currents = [sample["idd_ua"] for sample in samples]
    mean = sum(currents) / len(currents)
    sampled = 100 * math.sqrt(sum((value - mean) ** 2 for value in currents) / (len(currents) - 1)) / mean
    assert ptat.total_percent(budget.values()) == pytest.approx(sampled, rel=0.35)


def test_split_gates_refuses_a_fet_without_its_sizes():
    text = ("* test\n.SUBCKT ptat_bias\n+ VDD VSS EN IBIAS \n\nxdiode\n+ nd nd VSS VSS \n+ sky130_fd_pr__nfet_01v8\n"
            "+ w='4' l='2' \n\n.ENDS\n")
    with pytest.raises(SpiceError, match="w, l and mult"):
        ptat.split_gates(text)


def test_split_gates_needs_fets():
    with pytest.raises(SpiceError, match="no fets"):
        ptat.split_gates("* test\n.SUBCKT ptat_bias\n+ VDD VSS EN IBIAS \n.ENDS\n")


def test_negative_sample_count_fails():
    with pytest.raises(DesignError):
        ptat.operating_points([corner("typical")], samples=-1)
