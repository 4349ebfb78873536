import os
from pathlib import Path

import pytest

from conftest import exit_code
from milcos import cli
from milcos.design import load_design
from milcos.sim import timing
from milcos.sim.spice import model_lines
from milcos.model import tables
from milcos.layout import checker, pierce_core


def fake_ngspice(folder, script):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return folder


# milcos models

def test_corner_name_gives_its_models(capsys):
    assert exit_code(["models", "slow_low_cold"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == model_lines("ss", -20.0, "high", "high")
    assert all(line.startswith((".param MC_", ".param corner_factor", ".param process_mc_factor",
                                ".param mismatch_factor", ".include ", ".temp ")) for line in lines)
    assert not any("vdd" in line for line in lines)


def test_process_and_temperature_still_work(capsys):
    assert exit_code(["models", "ss", "-20", "--res", "high", "--cap", "high"]) == 0
    assert capsys.readouterr().out.splitlines() == model_lines("ss", -20.0, "high", "high")
    assert exit_code(["models", "tt", "27"]) == 0
    assert capsys.readouterr().out.splitlines() == model_lines("tt", 27.0)


@pytest.mark.parametrize("argv, reason", [
    (["models", "slow_low_warm"], "no corner named slow_low_warm"),
    (["models", "tt"], "no corner named tt"),
    (["models", "typical", "--res", "high"], "--res and --cap go with a process"),
    (["models", "nokit", "27"], "unknown process 'nokit'"),
])
def test_unknown_model_names_exit_2(capsys, argv, reason):
    assert exit_code(argv) == 2
    error = capsys.readouterr().err
    assert error.startswith("milcos: ") and reason in error


# milcos tables

@pytest.fixture
def old_tables(tmp_path, monkeypatch):
    folder = tmp_path / "tables"
    folder.mkdir()
    (folder / "tt_27.npz").write_bytes(b"the last good table")
    monkeypatch.setattr(tables, "TABLES", folder)
    return folder


def untouched(folder):
    return sorted(path.name for path in folder.iterdir()) == ["tt_27.npz"] and \
        (folder / "tt_27.npz").read_bytes() == b"the last good table"


def test_tables_without_pdk_root_keep_the_old_ones(old_tables, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert exit_code(["tables"]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert untouched(old_tables)


def test_tables_without_the_kit_keep_the_old_ones(old_tables, tmp_path, monkeypatch, capsys):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert exit_code(["tables"]) == 2
    assert "no combined model library" in capsys.readouterr().err
    assert untouched(old_tables)


def test_tables_without_ngspice_keep_the_old_ones(old_tables, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    assert exit_code(["tables"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("milcos: tables left as they were") and "ngspice is not on PATH" in error
    assert untouched(old_tables)


def test_tables_with_a_broken_ngspice_keep_the_old_ones(old_tables, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path / "bin", "exit 1\n")) + os.pathsep + os.environ["PATH"])
    assert exit_code(["tables"]) == 2
    assert "ngspice failed" in capsys.readouterr().err
    assert untouched(old_tables)


@pytest.mark.parametrize("argv, cores, workers", [(["tables", "--jobs", "2"], 8, 2), (["tables"], 3, 3),
                                                   (["tables", "--jobs", "0"], 5, 5)])
def test_tables_take_jobs_or_the_cores(old_tables, monkeypatch, capsys, argv, cores, workers):
    built = []

    def build_one(process, temp, out_dir):
        built.append((process, temp))
        return tables.table_path(process, temp, out_dir)

    monkeypatch.setattr(tables, "build_one", build_one)
    monkeypatch.setattr(os, "cpu_count", lambda: cores)
    assert exit_code(argv) == 0
    assert sorted(built) == sorted(tables.table_corners())
    assert f"workers = {workers}\n" in (old_tables / "timing.txt").read_text()


@pytest.mark.parametrize("count", ["-1", "two"])
def test_tables_refuse_a_bad_job_count(count, capsys):
    assert exit_code(["tables", "--jobs", count]) == 2
    assert capsys.readouterr().err.startswith("milcos: tables: argument --jobs: ")


# milcos timing

@pytest.fixture
def extracted(tmp_path, monkeypatch):
    folder = tmp_path / "extracted"
    folder.mkdir()
    for cell in ("pierce_core", "load_caps"):
        (folder / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    monkeypatch.setattr(timing, "RUN_DIR", tmp_path / "timing")
    return folder


def test_timing_without_extraction_exits_2(tmp_path, capsys):
    (tmp_path / "empty").mkdir()
    assert exit_code(["timing", "--extracted", str(tmp_path / "empty")]) == 2
    error = capsys.readouterr().err
    assert error.startswith("milcos: no extracted netlist of pierce_core") and "Traceback" not in error


PRINTED = ("points = 1000\nxout_pp = 0.5\nwitness_pp = 3.0\nwitness_start = 3.1\n"
           "Netlist loading time (seconds) = 0.4\nTransient analysis time (seconds) = 2.0\n")


@pytest.mark.parametrize("script, reason", [
    ("exit 1\n", "ngspice failed"),
    (f"printf '{PRINTED.replace('points = 1000', 'points = 1.0.0')}'\n", "points = '1.0.0', which is not a number"),
    (f"printf '{PRINTED.replace('witness_start = 3.1', 'witness_start = 0')}'\n", "witness_start = 0"),
    ("echo 'xout_pp = 0.5'\n", "ngspice printed no points"),
    (f"printf '{PRINTED.replace('Transient analysis time (seconds) = 2.0', '')}'\n",
     "ngspice printed no Transient analysis time"),
])
def test_timing_run_failures_exit_2(extracted, tmp_path, monkeypatch, capsys, script, reason):
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path / "bin", script)) + os.pathsep + os.environ["PATH"])
    assert exit_code(["timing", "--extracted", str(extracted), "--report", str(tmp_path / "report.txt")]) == 2
    error = capsys.readouterr().err
    assert error.startswith("milcos: step 0.2n: ") and reason in error
    assert not (tmp_path / "report.txt").exists()


def test_timing_report_in_a_file_exits_2(extracted, tmp_path, capsys):
    (tmp_path / "plain").write_text("")
    assert exit_code(["timing", "--extracted", str(extracted), "--report", str(tmp_path / "plain" / "report.txt")]) == 2
    assert capsys.readouterr().err.startswith("milcos: cannot make the report's folder")


# milcos check-layout

@pytest.fixture(scope="module")
def core_layouts(tmp_path_factory):
    return pierce_core.generate(load_design(), tmp_path_factory.mktemp("layout")).parent


def test_clean_layout_exits_0(core_layouts, capsys):
    assert exit_code(["check-layout", "--layouts", str(core_layouts), "pierce_core"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "LAYOUT CHECK PASS"


def check_layout_fails(argv, capsys):
    assert exit_code(["check-layout", *argv]) == 2
    output = capsys.readouterr()
    assert output.out.splitlines()[-1] == "LAYOUT CHECK FAIL"
    assert output.err == "milcos: the layout check failed, see the FAIL lines above\n"
    return output.out


def test_failed_check_exits_2(core_layouts, tmp_path, capsys):
    rules = tmp_path / "rules.toml"
    rules.write_text(checker.RULES.read_text().replace("dummy_reach_um = 1.5", "dummy_reach_um = 0.01", 1))
    out = check_layout_fails(["--rules", str(rules), "--layouts", str(core_layouts), "pierce_core"], capsys)
    assert "FAIL dummies core" in out


def test_missing_and_garbled_layouts_exit_2(tmp_path, capsys):
    out = check_layout_fails(["--layouts", str(tmp_path), "pierce_core"], capsys)
    assert "FAIL layout pierce_core: no layout at" in out
    (tmp_path / "pierce_core.gds").write_bytes(b"\x00\x06\x00\x02not a stream file")
    out = check_layout_fails(["--layouts", str(tmp_path), "pierce_core"], capsys)
    assert "FAIL layout pierce_core: cannot read" in out


@pytest.mark.parametrize("text, reason", [
    (None, "no rules file"),
    (b"centroid_tolerance_um = 0.1\n# \xb5m\n", "not UTF-8"),
    (b"centroid_tolerance_um = 0.1\ndummy_reach_um =\n", "not valid TOML"),
    (b"centroid_tolerance_um = 0.1\ndummy_reach_um = 1.5\n[cell.pierce_core]\ngroup = 3\n", "table of named entries"),
    (b"centroid_tolerance_um = 0.1\ndummy_reach_um = 1.5\n[cell.pierce_core.group.core]\n"
     b"kind = \"sky130_fd_pr__nfet_01v8\"\nmember.core = { gate = \"XIN\" }\n"
     b"[cell.pierce_core.ring.core]\nencloses = [\"core\"]\n", "which is no group"),
])
def test_bad_rules_file_exits_2(core_layouts, tmp_path, capsys, text, reason):
    rules = tmp_path / "rules.toml"
    if text is None:
        rules.mkdir()
    else:
        rules.write_bytes(text)
    out = check_layout_fails(["--rules", str(rules), "--layouts", str(core_layouts)], capsys)
    assert out.startswith("FAIL rules rules.toml") and reason in out
