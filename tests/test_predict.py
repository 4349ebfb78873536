from milcos import cli


def test_predict_prints_and_plots(tmp_path, capsys):
    plot = tmp_path / "curve.png"
    assert cli.main(["predict", "--plot", str(plot)]) == 0
    text = capsys.readouterr().out
    assert "gain margin" in text and "gm_crit" in text
    assert plot.stat().st_size > 1000


def test_predict_without_tables_fails(tmp_path, capsys, monkeypatch):
    from milcos import predict, tables

    monkeypatch.setattr(tables, "TABLES", tmp_path)
    predict.cached_table.cache_clear()
    assert cli.main(["predict", "--plot", str(tmp_path / "curve.png")]) == 2
    assert "no table" in capsys.readouterr().err
    predict.cached_table.cache_clear()
