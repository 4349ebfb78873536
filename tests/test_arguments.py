import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

from conftest import exit_code
from milcos.design import ROOT, load_crystal, load_design
from milcos.sim.corners import corner
from milcos.sim.spice import KIT_TEMPERATURES, SpiceError, model_lines, run
from milcos.model import proof as proof_runs, ptat
from milcos.model.predict import block_point, load_reach
from milcos.noise import isfcheck
from milcos.bench import spread as spread_runs

EXTRACTED = ROOT / "build" / "extracted_merged"


def refused(capsys, argv, reason):
    """The command exits 2 with one milcos: line that gives the reason, and no traceback."""
    assert exit_code(argv) == 2
    error = capsys.readouterr().err
    assert error.startswith("milcos: ") and reason in error and "Traceback" not in error, error
    return error


@pytest.fixture
def nothing_runs(monkeypatch):
    """Every simulation that the commands below could start fails the test if it is reached."""
    def reached(*arguments, **keywords):
        raise AssertionError("a simulation started")

    for module, name in ((proof_runs, "prove"), (proof_runs, "prove_block"), (ptat, "operating_points"),
                         (spread_runs.subprocess, "run"), (isfcheck, "steady_isf"), (isfcheck, "run_check")):
        monkeypatch.setattr(module, name, reached)


# jobs

@pytest.mark.parametrize("command", ["proof", "ptat-op", "mc-osc", "spread", "tables", "isf", "isf-check", "quiet"])
def test_negative_jobs_are_refused_before_anything_runs(capsys, nothing_runs, command):
    refused(capsys, [command, "--jobs", "-1"], f"milcos: {command}: argument --jobs: -1 jobs; give 1 or more, "
                                                "or 0 for every core")


@pytest.mark.parametrize("count", ["1.5", "two", ""])
def test_jobs_that_are_no_whole_number_are_refused(capsys, nothing_runs, count):
    refused(capsys, ["proof", "--jobs", count], "is not a whole number of jobs")


@pytest.fixture
def six_cores(monkeypatch):
    monkeypatch.setattr(os, "cpu_count", lambda: 6)


@pytest.mark.parametrize("jobs, workers", [(["--jobs", "0"], 6), ([], 6), (["--jobs", "1"], 1)])
def test_proof_and_ptat_op_take_every_core_for_zero(monkeypatch, tmp_path, six_cores, jobs, workers):
    seen = []
    monkeypatch.setattr(proof_runs, "prove", lambda design, crystals, workers=None: seen.append(workers) or [])
    monkeypatch.setattr(proof_runs, "prove_block", lambda design, crystals, chosen=None, workers=None: [])
    monkeypatch.setattr(proof_runs, "RUN_DIR", tmp_path / "proof")
    assert exit_code(["proof", *jobs]) == 0

    monkeypatch.setattr(ptat, "operating_points", lambda corners, netlist, jobs, samples: seen.append(jobs) or [])
    monkeypatch.setattr(ptat, "report", lambda points: "")
    monkeypatch.setattr(ptat, "RUN_DIR", tmp_path / "ptat")
    assert exit_code(["ptat-op", *jobs]) == 0
    assert seen == [workers, workers]


def signoff_command(monkeypatch):
    """Records the sign-off command that a run would start, and stops it there."""
    commands = []

    def record(command, **keywords):
        commands.append(command)
        return subprocess.CompletedProcess(command, 3, "", "")

    monkeypatch.setattr(spread_runs.subprocess, "run", record)
    monkeypatch.setattr(spread_runs.shutil, "which", lambda name: "/bin/true")
    return commands


@pytest.mark.parametrize("command", [["mc-osc"], ["spread", "--samples", "2"]])
@pytest.mark.parametrize("jobs, given", [(["--jobs", "0"], "6"), ([], "6"), (["--jobs", "2"], "2")])
def test_sign_off_gets_every_core_for_zero(monkeypatch, tmp_path, six_cores, capsys, command, jobs, given):
    commands = signoff_command(monkeypatch)
    monkeypatch.setattr(spread_runs, "RUN_DIR", tmp_path)
    table = ["--table", str(tmp_path / "table.rst")] if command[0] == "mc-osc" else []
    refused(capsys, [*command, *jobs, *table], "exited with 3")
    assert commands[0][:2] == ["signoff", "sim"]
    assert commands[0][commands[0].index("-j") + 1] == given


# sign-off configuration of the spread

@pytest.fixture
def inside(tmp_path):
    """A folder inside the repository, where sign-off can reach a configuration."""
    (ROOT / "build").mkdir(exist_ok=True)
    folder = Path(tempfile.mkdtemp(dir=ROOT / "build", prefix="test_arguments_"))
    yield folder
    shutil.rmtree(folder)


@pytest.mark.parametrize("text, reason", [
    (b"include = \"signoff/pierce_xo.limits.toml\"\n[library\ncells = []\n", "is not valid TOML"),
    (b"# \xb5\ninclude = \"signoff/pierce_xo.limits.toml\"\n", "is not UTF-8 text"),
])
def test_spread_refuses_a_garbled_configuration(capsys, nothing_runs, inside, text, reason):
    config = inside / "garbled.toml"
    config.write_bytes(text)
    refused(capsys, ["spread", "--config", str(config), "--samples", "2"], reason)


def test_spread_refuses_a_configuration_outside_the_repository(capsys, nothing_runs, tmp_path):
    config = tmp_path / "pierce_xo.toml"
    config.write_text(spread_runs.CONFIG.read_text())
    refused(capsys, ["spread", "--config", str(config), "--samples", "2"], "lies outside the repository")


@pytest.mark.parametrize("name, reason", [("absent.toml", "cannot be read"), ("", "is a folder")])
def test_spread_refuses_a_missing_configuration(capsys, nothing_runs, inside, name, reason):
    refused(capsys, ["spread", "--config", str(inside / name), "--samples", "2"], reason)


def test_mc_osc_checks_the_corner_and_table_first(capsys, nothing_runs, tmp_path):
    refused(capsys, ["mc-osc", "--corner", "nokit_corner"], "no corner named nokit_corner")
    refused(capsys, ["mc-osc", "--table", str(tmp_path)], "is a folder, not a file for the table")
    refused(capsys, ["mc-osc", "--table", str(tmp_path / "none" / "table.rst")], "is not a folder")
    refused(capsys, ["mc-osc", "--samples", "0"], "argument --samples: 0; give at least 1")


# ngspice's output

def test_output_that_is_not_utf8_is_named(tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\nprintf 'Error: unknown subckt: x0 pfet\\351\\n'\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SpiceError, match=r"not UTF-8 \(0xe9 on line 1 of .*ngspice.out\)"):
        run("* deck\n.end\n", tmp_path / "run")
    assert (tmp_path / "run" / "ngspice.out").read_bytes().endswith(b"pfet\xe9\n")


def test_predict_on_a_netlist_that_ngspice_echoes_in_latin1(capsys, tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    shutil.copy(EXTRACTED / "pierce_xo.spice", folder)
    text = (EXTRACTED / "ptat_bias.spice").read_bytes()
    first = text.index(b"sky130_fd_pr__pfet_01v8")
    (folder / "ptat_bias.spice").write_bytes(text[:first] + b"sky130_fd_pr__pfet_01v8\xe9" + text[first + 23:])
    refused(capsys, ["predict", "--extracted", str(folder), "--plot", str(tmp_path / "curve.png")],
            "ngspice printed a byte that is not UTF-8 (0xe9")


# temperatures of the models

@pytest.mark.parametrize("temp", ["nan", "1e9", "inf", "-inf"])
def test_models_refuse_a_temperature_that_is_no_temperature(capsys, temp):
    refused(capsys, ["models", "tt", "--", temp], "outside the kit's -40 to 150 C")


@pytest.mark.parametrize("edge", [0, 1])
def test_models_hold_the_kit_range_and_refuse_just_past_it(capsys, edge):
    bound = KIT_TEMPERATURES[edge]
    assert exit_code(["models", "tt", repr(bound)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == f".temp {bound}"
    past = bound + (1e-3 if edge else -1e-3)
    refused(capsys, ["models", "tt", repr(past)], f"a temperature of {past:g} C lies outside")
    with pytest.raises(SpiceError):
        model_lines("tt", past)


# crystals that contradict themselves or the block

def crystal_file(folder, name="crystal.toml", **values):
    fields = {"frequency": 25e6, "rm": 50.0, "c0": 3e-12, "cm": 5e-15, "cl": 8e-12, "c_pin": 1e-12, **values}
    path = folder / name
    path.write_text("".join(f"{key} = {value!r}\n" for key, value in fields.items()))
    return path


@pytest.mark.parametrize("values, reason", [
    ({"cm": 5e-12, "c0": 3e-12}, "cm = 5e-12 is not below c0 = 3e-12"),
    ({"cm": 3e-12, "c0": 3e-12}, "cm = 3e-12 is not below c0 = 3e-12"),
    ({"cl": 0.4e-12, "c_pin": 1e-12}, "cl = 4e-13 is not above c_pin / 2 = 5e-13"),
    ({"cl": 0.5e-12, "c_pin": 1e-12}, "cl = 5e-13 is not above c_pin / 2 = 5e-13"),
])
def test_crystal_that_contradicts_itself_is_refused(capsys, nothing_runs, tmp_path, values, reason):
    path = crystal_file(tmp_path, **values)
    refused(capsys, ["predict", "--crystal", str(path), "--plot", str(tmp_path / "curve.png")], reason)
    assert not (tmp_path / "curve.png").exists()


@pytest.mark.parametrize("values", [{"cm": 2.99e-12, "c0": 3e-12}, {"cl": 0.501e-12, "c_pin": 1e-12}])
def test_crystal_just_inside_its_own_checks_reads(tmp_path, values):
    crystal = load_crystal(crystal_file(tmp_path, **values))
    assert all(getattr(crystal, key) == value for key, value in values.items())


def test_crystal_whose_load_no_array_reaches_is_refused(capsys, tmp_path):
    path = crystal_file(tmp_path, frequency=1e5)
    error = refused(capsys, ["predict", "--crystal", str(path), "--plot", str(tmp_path / "curve.png")],
                    "no array reaches the crystal's CL of 8 pF")
    assert "at 0.1 MHz and typical" in error and "gain margin there is -3" in error
    assert not (tmp_path / "curve.png").exists()


@pytest.fixture(scope="module")
def greatest_load():
    crystal = load_crystal()
    where = corner("typical")
    design = load_design()
    return load_reach(design, crystal, where, block_point(design, crystal, where))[1]


@pytest.mark.parametrize("share, reached", [(0.99, True), (1.01, False)])
def test_load_just_inside_the_reach_warns_and_just_past_it_is_refused(capsys, tmp_path, greatest_load, share,
                                                                       reached):
    path = crystal_file(tmp_path, cl=greatest_load * share)
    argv = ["predict", "--crystal", str(path), "--plot", str(tmp_path / "curve.png")]
    if reached:
        assert exit_code(argv) == 0
        assert "warning      the load is" in capsys.readouterr().out
    else:
        refused(capsys, argv, "no array reaches the crystal's CL")


# ISF commands: every argument checked before any simulation

@pytest.mark.parametrize("argv, reason", [
    (["--record", "0"], "argument --record: 0; give a finite number above zero"),
    (["--record=-4e-5"], "argument --record: -4e-5; give a finite number above zero"),
    (["--record", "nan"], "argument --record: nan; give a finite number above zero"),
    (["--record", "5.9e-6"], "fewer than 3: too short for the offset"),
    (["--record", "1e-6", "--band", "5e6", "6e6"], "bins from 5e+06 to 6e+06 Hz, fewer than 8"),
    (["--density", "0"], "argument --density: 0; give a finite number above zero"),
    (["--density=-1e-19"], "argument --density: -1e-19; give a finite number above zero"),
    (["--density", "inf"], "argument --density: inf; give a finite number above zero"),
    (["--seeds", "0"], "argument --seeds: 0; give at least 1"),
])
def test_isf_check_refuses_a_bad_record_or_density(capsys, nothing_runs, argv, reason):
    refused(capsys, ["isf-check", *argv], reason)


def test_isf_check_refuses_a_report_it_could_not_write(capsys, nothing_runs, tmp_path):
    refused(capsys, ["isf-check", "--report", str(tmp_path)], "is a folder, not a file for the report")
    refused(capsys, ["isf-check", "--report", str(tmp_path / "none" / "isf_long.rst")], "is not a folder")


@pytest.mark.parametrize("record, fails", [(5.9e-6, True), (6.1e-6, False)])
def test_record_just_long_enough_for_the_band(record, fails):
    if fails:
        with pytest.raises(isfcheck.CheckError, match="too short for the offset"):
            isfcheck.planned_band(0.5e6, 5e6, record)
    else:
        isfcheck.planned_band(0.5e6, 5e6, record)


@pytest.mark.parametrize("tail", ["0", "-1e-6", "nan"])
def test_isf_refuses_a_tail_that_is_no_record(capsys, monkeypatch, tail):
    from milcos.noise import isfbench

    monkeypatch.setattr(isfbench, "phase_noise", lambda *arguments, **keywords: pytest.fail("the ISF ran"))
    refused(capsys, ["isf", f"--tail={tail}"], f"argument --tail: {tail}; give a finite number above zero")


# extracted cells named on the command line

def test_predict_names_a_missing_folder_of_extracted_cells(capsys, tmp_path):
    missing = tmp_path / "extracted"
    refused(capsys, ["predict", "--extracted", str(missing), "--plot", str(tmp_path / "curve.png")],
            f"{missing}: no such folder of extracted cells")


def test_proof_names_a_missing_folder_of_extracted_cells(capsys, nothing_runs, tmp_path):
    refused(capsys, ["proof", "--extracted", str(tmp_path / "extracted")], "no such folder of extracted cells")


# proof runs as sign-off runs

def test_proof_runs_ngspice_with_the_kit_init(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(proof_runs, "run", lambda deck, folder, **keywords: seen.append(keywords) or "")
    with pytest.raises(SpiceError):
        proof_runs.run_block_nr(corner("typical"), load_crystal(), EXTRACTED / "pierce_xo.spice", tmp_path)
    with pytest.raises(SpiceError):
        proof_runs.run_nr(corner("typical"), load_crystal(), 20e-6, tmp_path)
    assert seen == [{"as_signoff": True}, {"as_signoff": True}]


def test_kit_init_is_read_from_the_kit_and_a_missing_one_fails(tmp_path, monkeypatch):
    run("* kit init\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n", tmp_path / "run", as_signoff=True)
    init = (tmp_path / "run" / ".spiceinit").read_text().splitlines()
    assert init[0] == "set num_threads=1" and "set ngbehavior=hsa" in init
    (tmp_path / "nokit" / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError, match="cannot read the kit's ngspice init"):
        run("* kit init\n.end\n", tmp_path / "again", as_signoff=True)
