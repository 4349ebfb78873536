import pytest

from milcos.sim import spice
from milcos.sim.spice import SpiceError, figure, model_lines, run

DECK = """* divider
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
print v(b)
let half = v(b)
print half
.endc
.end
"""


def test_run_reads_a_figure(tmp_path):
    assert figure(run(DECK, tmp_path), "half") == pytest.approx(0.5)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        run(DECK, tmp_path)


def test_failed_run_fails(tmp_path):
    with pytest.raises(SpiceError):
        run(DECK.replace("R2 b 0 1k", "X2 b 0 no_such_subcircuit"), tmp_path)


@pytest.mark.parametrize("text", ["", "other = 1\n", "half = 5.0e-01x\n", "half = nan\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(SpiceError):
        figure(text, "half")


def test_last_printed_value_counts():
    assert figure("half = 1\nhalf = 2\n", "half") == 2


def test_model_lines_refuse_unknown_corners():
    with pytest.raises(SpiceError, match="nokit"):
        model_lines("nokit", 27)
    with pytest.raises(SpiceError):
        model_lines("tt", 27, res="high", cap="nom")


def test_model_lines_need_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        spice.model_lines("tt", 27)


def test_missing_vector_fails(tmp_path):
    with pytest.raises(SpiceError, match="not available"):
        run(DECK.replace("print half", "let third = no_such_vector / 3\nprint half"), tmp_path)


@pytest.mark.parametrize("text, value", [("5.40627k", 5406.27), ("2meg", 2e6), ("1e-6", 1e-6), ("3.5", 3.5),
                                         ("10M", 10e-3), ("4.7p", 4.7e-12), ("'135'", None), ("1x", None), ("", None)])
def test_spice_numbers_take_their_scale_letter(text, value):
    from milcos.sim.spice import spice_number

    found = spice_number(text)
    assert found == (pytest.approx(value) if value is not None else None)
