"""The noise sources: the netlist reader, the groups, the raw reader and the generators."""

import numpy as np
import pytest

from milcos.noise import sources

BLOCK = """* a small block
.subckt pierce_xo VDD VSS XIN XOUT EN
X3 XOUT XIN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 M=16 mult=16
X5 VDD ibias XOUT VDD sky130_fd_pr__pfet_01v8 w=8 l=1 M=32 mult=32
X13 VDD ibias ibias VDD sky130_fd_pr__pfet_01v8 w=8 l=1
X10 ibias nd VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4
X12 VSS nd nd VSS sky130_fd_pr__nfet_01v8 w=8 l=4
X63 XIN mid VSS sky130_fd_pr__res_high_po_0p35 l=13.5
X46 XOUT mid VSS sky130_fd_pr__res_high_po_0p35 l=13.5
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2
X0 VSS XOUT sky130_fd_pr__cap_mim_m3_1 l=28 w=30
.ends
"""


def test_reader_and_groups(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(BLOCK)
    ports, devices = sources.read_block(path)
    assert ports == ["vdd", "vss", "xin", "xout", "en"]
    assert devices["x3"].kind == "nfet" and devices["x3"].length == 0.5
    assert devices["x3"].nets == ("xout", "xin", "vss", "vss")
    assert sources.path_fet(devices, "xout").name == "x5"
    assert sources.path_fet(devices, "xin") is None
    groups = sources.groups(devices)
    assert groups["x3"] == groups["x5"] == groups["x63"] == groups["x46"] == groups["x0"] == "pin"
    assert groups["x13"] == groups["x10"] == groups["x12"] == "bias"
    assert groups["x6"] == "other"


@pytest.mark.parametrize("bad", ["no_cell", "no_devices", "no_port", "garbled"])
def test_reader_refuses_bad_netlists(tmp_path, bad):
    text = {
        "no_cell": BLOCK.replace("pierce_xo", "other_cell"),
        "no_devices": ".subckt pierce_xo VDD VSS XIN XOUT EN\n.ends\n",
        "no_port": BLOCK.replace("VDD VSS XIN XOUT EN", "VDD VSS XIN OUT EN"),
        "garbled": BLOCK.replace("X6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8", "X6 sky130_fd_pr__nfet_01v8"),
    }[bad]
    path = tmp_path / "block.spice"
    path.write_text(text)
    with pytest.raises(sources.SourceError):
        sources.read_block(path)


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(sources.SourceError):
        sources.read_block(tmp_path / "none.spice")


RAW = """Title: * noise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise.m.xdut.x3.msky130_fd_pr__nfet_01v8\tvoltage-density
\t2\tonoise.m.xdut.x3.msky130_fd_pr__nfet_01v8.id\tvoltage-density
\t3\tonoise.m.xdut.x3.msky130_fd_pr__nfet_01v8.1overf\tvoltage-density
\t4\tonoise_r.xdut.x63.x0.rbody_thermal\tvoltage-density
\t5\tonoise_r.xdut.x63.x0.rbody\tvoltage-density
Values:
 0\t1e3
\t5e-12
\t3e-12
\t4e-12
\t1e-13
\t1e-13
 1\t1e6
\t3e-12
\t3e-12
\t1e-13
\t1e-13
\t1e-13
"""


def test_raw_and_generators_count_each_generator_once(tmp_path):
    path = tmp_path / "xout_offsets.raw"
    path.write_text(RAW)
    vectors = sources.parse_raw(path)
    found = sources.generators(vectors)
    assert found[("x3", "thermal")] == pytest.approx(np.array([9e-24, 9e-24]))
    assert found[("x3", "flicker")] == pytest.approx(np.array([16e-24, 1e-26]))
    assert found[("x63", "thermal")] == pytest.approx(np.array([1e-26, 1e-26]))
    assert len(found) == 3


@pytest.mark.parametrize("bad", ["no_values", "count", "text", "nan", "missing"])
def test_raw_reader_refuses_garbled_files(tmp_path, bad):
    path = tmp_path / "xout_offsets.raw"
    text = {
        "no_values": RAW.replace("Values:", "Numbers:"),
        "count": RAW.replace("No. Points: 2", "No. Points: 3"),
        "text": RAW.replace("\t3e-12\n\t4e-12", "\tabc\n\t4e-12"),
        "nan": RAW.replace("\t3e-12\n\t4e-12", "\tnan\n\t4e-12"),
        "missing": None,
    }[bad]
    if text is not None:
        path.write_text(text)
    with pytest.raises(sources.SourceError):
        sources.parse_raw(path)


def test_a_noise_vector_of_no_device_fails():
    with pytest.raises(sources.SourceError):
        sources.generators({"onoise.m.xother.x3.id": np.ones(2), "onoise.m.xother.x3.1overf": np.ones(2),
                            "onoise.m.xother.x3": np.ones(2)})
    with pytest.raises(sources.SourceError):
        sources.generators({"frequency": np.ones(2)})


def test_noise_bench_reads_resistor_noise_and_its_sign_across_the_pins(tmp_path):
    """4kT/R at XOUT from a resistor to ground, and 4kT/R at both pins with a negative cross-spectrum
    from a resistor between them: catches a factor of 2 in the sense or the sum."""
    from milcos.noise import phasenoise
    from milcos.design import ROOT
    from milcos.sim.spice import run

    netlist = ROOT / "tests" / "cases" / "noise_resistors.spice"
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    ports, _ = sources.read_block(netlist)
    run(sources.noise_deck(header, netlist, ports, 1.8, phasenoise.offsets(), 25e6), tmp_path / "noise")
    spectra = sources.read_spectra(tmp_path / "noise", phasenoise.offsets(), 25e6)
    four_kt = 4 * 1.380649e-23 * 300.15
    to_ground, across = spectra.carrier[("x1", "thermal")][:, :, 0], spectra.carrier[("x2", "thermal")][:, :, 0]
    assert to_ground[1, 1] == pytest.approx(four_kt / 1e3, rel=1e-3)
    assert abs(to_ground[0, 0]) < 1e-6 * four_kt / 1e3
    assert across[0, 0] == pytest.approx(four_kt / 2e3, rel=1e-3)
    assert across[1, 1] == pytest.approx(four_kt / 2e3, rel=1e-3)
    assert across[0, 1] == pytest.approx(-four_kt / 2e3, rel=1e-3)
    assert np.allclose(spectra.baseband[("x1", "thermal")][1, 1], four_kt / 1e3, rtol=1e-3)


def test_noise_files_at_other_frequencies_fail(tmp_path):
    from milcos.noise import phasenoise
    from milcos.design import ROOT
    from milcos.sim.spice import run

    netlist = ROOT / "tests" / "cases" / "noise_resistors.spice"
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    ports, _ = sources.read_block(netlist)
    run(sources.noise_deck(header, netlist, ports, 1.8, phasenoise.offsets(), 25e6), tmp_path / "noise")
    with pytest.raises(sources.SourceError, match="noise lies at"):
        sources.read_spectra(tmp_path / "noise", phasenoise.offsets(), 26e6)


def test_noise_bench_counts_the_body_of_a_high_sheet_resistor(tmp_path):
    """The kit's res_xhigh_po body gives no noise in ngspice, so the bench adds 4kT/R of the body: the
    density at XOUT must be that of the whole resistor, its value read from an operating point."""
    from milcos.noise import phasenoise
    from milcos.design import ROOT
    from milcos.sim.spice import model_lines, run

    netlist = ROOT / "tests" / "cases" / "noise_xhigh.spice"
    header = tmp_path / "header.spice"
    header.write_text("\n".join(model_lines("tt", 27)) + "\n")
    ports, _ = sources.read_block(netlist)
    run(sources.noise_deck(header, netlist, ports, 1.8, phasenoise.offsets(), 25e6), tmp_path / "noise")
    spectra = sources.read_spectra(tmp_path / "noise", phasenoise.offsets(), 25e6)

    body = "\n".join([f".include {header}", f".include {netlist}", "Vxout xout 0 dc 0.1",
                      "Xdut 0 0 0 xout 0 pierce_xo", ".control", "op", "let ohms = -0.1 / i(vxout)", "print ohms",
                      "quit", ".endc", ".end"])
    from milcos.sim.spice import figure
    ohms = figure(run("* resistance of the stand-in\n" + body, tmp_path / "op"), "ohms")
    assert 700e3 < ohms < 780e3
    four_kt = 4 * 1.380649e-23 * 300.15
    assert spectra.carrier[("x1", "thermal")][1, 1, 0] == pytest.approx(four_kt / ohms, rel=0.01)


def test_only_high_sheet_resistors_are_wrapped():
    text = "X1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 l=100\nX2 a b VSS sky130_fd_pr__res_high_po_0p35 l=10\n"
    wrapped = sources.with_noisy_xhigh(text)
    assert "X1 a b VSS noisy_xhigh_po_0p35 l=100" in wrapped
    assert "X2 a b VSS sky130_fd_pr__res_high_po_0p35 l=10" in wrapped
    assert wrapped.count(".subckt noisy_xhigh_po_0p35") == 1
    assert sources.with_noisy_xhigh("X2 a b VSS sky130_fd_pr__res_high_po_0p35 l=10\n").count("noisy") == 0
    assert "0.0672*0.34" in sources.xhigh_body(0.35) and "0.0672*0" in sources.xhigh_body(1.41)


@pytest.mark.parametrize("voltages, message", [({"xdut.ready": 1.8}, None), ({"xdut.ready": 0.2}, "switch is closed"),
                                               ({}, "holds no xdut.ready")])
def test_noise_runs_only_with_the_quiet_bias_switch_open(voltages, message):
    spectra = sources.Spectra(np.ones(2), {}, {}, voltages)
    if message is None:
        assert sources.switch_open(spectra, 1.8) == 1.8
    else:
        with pytest.raises(sources.SourceError, match=message):
            sources.switch_open(spectra, 1.8)


def test_read_block_takes_lengths_with_a_scale_letter(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(".subckt pierce_xo VDD VSS XIN XOUT EN\n"
                    "X1 filtered_gate ibias VSS sky130_fd_pr__res_xhigh_po_0p35 l=5.40627k\n"
                    "X2 XOUT XIN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5\n.ends\n")
    _, devices = sources.read_block(path)
    assert devices["x1"].length == pytest.approx(5406.27)
    assert devices["x2"].length == pytest.approx(0.5)
    path.write_text(path.read_text().replace("l=0.5", "l=0.5q"))
    with pytest.raises(sources.SourceError, match="garbled length"):
        sources.read_block(path)
