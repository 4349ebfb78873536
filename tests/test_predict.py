from pathlib import Path

import pytest

from milcos import cli

CASES = Path(__file__).parent / "cases"


def test_predict_prints_and_plots(tmp_path, capsys):
    plot = tmp_path / "curve.png"
    assert cli.main(["predict", "--plot", str(plot)]) == 0
    text = capsys.readouterr().out
    assert "gain margin" in text and "gm_crit" in text
    assert "PTAT and pin wiring from the extracted layout" in text
    assert "against the crystal's CL of 8 pF" in text and "warning" not in text
    assert plot.stat().st_size > 1000


def test_predict_without_extraction_says_so(tmp_path, capsys):
    assert cli.main(["predict", "--extracted", str(tmp_path), "--plot", str(tmp_path / "curve.svg")]) == 0
    text = capsys.readouterr().out
    assert "PTAT on the schematic" in text and "no pin wiring" in text
    assert "XIN 0.000 pF, XOUT 0.000 pF" in text


def test_predict_with_a_given_reference(tmp_path, capsys):
    assert cli.main(["predict", "--reference", "20e-6", "--plot", str(tmp_path / "curve.png")]) == 0
    text = capsys.readouterr().out
    assert "a given reference current" in text and "reference 20 uA" in text


def test_predict_warns_of_a_load_far_from_the_crystal_cl(tmp_path, capsys):
    arguments = ["predict", "--crystal", str(CASES / "crystal_40mhz.toml"), "--plot", str(tmp_path)]
    assert cli.main(arguments) == 0
    text = capsys.readouterr().out
    assert "warning      the load is +29.9% off" in text
    assert (tmp_path / "crystal_40mhz_typical.png").stat().st_size > 1000
    assert f"wrote {tmp_path / 'crystal_40mhz_typical.png'}" in text


@pytest.mark.parametrize("name, message", [("curve.xyz", "not .xyz"), ("curve", "not a bare name")])
def test_plot_format_is_refused_before_any_run(tmp_path, capsys, name, message):
    assert cli.main(["predict", "--plot", str(tmp_path / name)]) == 2
    captured = capsys.readouterr()
    assert message in captured.err and "gain margin" not in captured.out


def test_unwritable_plot_path_exits_2(tmp_path, capsys):
    blocker = tmp_path / "file.txt"
    blocker.write_text("a file where a folder should be\n")
    assert cli.main(["predict", "--plot", str(blocker / "curve.png")]) == 2
    assert "cannot make the folder" in capsys.readouterr().err


def test_predict_without_tables_fails(tmp_path, capsys, monkeypatch):
    from milcos.model import tables

    monkeypatch.setattr(tables, "TABLES", tmp_path)
    tables.cached_table.cache_clear()
    assert cli.main(["predict", "--plot", str(tmp_path / "curve.png")]) == 2
    assert "no table" in capsys.readouterr().err
    tables.cached_table.cache_clear()


def test_amplitude_follows_the_design_given(tmp_path, capsys):
    from milcos.design import DESIGN_POINT

    design = tmp_path / "design.toml"
    design.write_text(DESIGN_POINT.read_text().replace("fingers = 16", "fingers = 20"))
    assert cli.main(["--design", str(design), "predict", "--plot", str(tmp_path / "curve.png")]) == 0
    text = capsys.readouterr().out
    assert "amplitude    XIN" in text and "amplitude    none" not in text
