import math
import re
from decimal import Decimal
from pathlib import Path

import pytest

from conftest import exit_code
from milcos import cli
from milcos.design import DESIGN_CRYSTAL, DESIGN_POINT, ROOT, DesignError, load_crystal, load_design
from milcos.sim import timing
from milcos.bench import stability

BENCHES = ROOT / "benches"
SECOND_CRYSTAL = ROOT / "tests" / "cases" / "crystal_second.toml"
SCALES = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "m": "1e-3", "u": "1e-6", "n": "1e-9", "p": "1e-12",
          "f": "1e-15"}


def spice_number(text):
    # Decimal keeps 5f and 5e-15 the same float, so an exact comparison is fair
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise AssertionError(f"'{text}' is not a SPICE number")
    return float(Decimal(match.group(1)) * Decimal(SCALES.get(match.group(2), "1")))


def deck_params(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param "):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param "):]):
                values[name] = spice_number(value)
    return values


# reading the design and crystal files

def latin1_copy(source, folder):
    path = folder / source.name
    text = source.read_bytes()
    assert text.startswith(b"# ")
    path.write_bytes(b"# 30 \xb5m units\n" + text)
    return path


@pytest.mark.parametrize("loader, source", [(load_design, DESIGN_POINT), (load_crystal, DESIGN_CRYSTAL)])
def test_non_utf8_file_is_named(tmp_path, loader, source):
    path = latin1_copy(source, tmp_path)
    with pytest.raises(DesignError, match=r"not UTF-8 text \(byte 0xb5 on line 1\)") as error:
        loader(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("loader", [load_design, load_crystal])
def test_folder_is_no_file(tmp_path, loader):
    with pytest.raises(DesignError, match="is a folder") as error:
        loader(tmp_path)
    assert str(tmp_path) in str(error.value)


def refuse_reading(monkeypatch, path):
    # root reads a file whatever its mode, so the refusal is raised where the reader asks for the bytes
    read_bytes = Path.read_bytes

    def guarded(self):
        if self == path:
            raise PermissionError(13, "Permission denied", str(self))
        return read_bytes(self)

    monkeypatch.setattr(Path, "read_bytes", guarded)


@pytest.mark.parametrize("loader, source", [(load_design, DESIGN_POINT), (load_crystal, DESIGN_CRYSTAL)])
def test_unreadable_file_is_named(tmp_path, monkeypatch, loader, source):
    path = tmp_path / source.name
    path.write_bytes(source.read_bytes())
    refuse_reading(monkeypatch, path)
    with pytest.raises(DesignError, match=r"cannot be read \(Permission denied\)") as error:
        loader(path)
    assert str(path) in str(error.value)


def bad_copy(source, tmp_path, monkeypatch, fault):
    if fault == "latin1":
        return latin1_copy(source, tmp_path)
    if fault == "folder":
        return tmp_path
    path = tmp_path / source.name
    path.write_bytes(source.read_bytes())
    refuse_reading(monkeypatch, path)
    return path


@pytest.mark.parametrize("kind", ["design", "crystal"])
@pytest.mark.parametrize("fault, reason", [("latin1", "not UTF-8"), ("folder", "is a folder"),
                                           ("unreadable", "Permission denied")])
def test_bad_input_file_exits_2(tmp_path, monkeypatch, capsys, kind, fault, reason):
    plot = tmp_path / "curve.png"
    if kind == "design":
        path = bad_copy(DESIGN_POINT, tmp_path, monkeypatch, fault)
        arguments = ["--design", str(path), "netlist"]
    else:
        path = bad_copy(DESIGN_CRYSTAL, tmp_path, monkeypatch, fault)
        arguments = ["predict", "--crystal", str(path), "--plot", str(plot)]
    assert exit_code(arguments) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"milcos: {path}") and reason in error and "Traceback" not in error
    assert not plot.exists()


def test_unknown_crystal_key_exits_2(tmp_path, capsys):
    path = tmp_path / "crystal.toml"
    path.write_text(DESIGN_CRYSTAL.read_text() + "drive_level = 1e-4\n")
    assert exit_code(["predict", "--crystal", str(path), "--plot", str(tmp_path / "curve.png")]) == 2
    error = capsys.readouterr().err
    assert error.startswith("milcos: ") and "unknown key drive_level" in error


# crystal values in the decks

CRYSTAL_PARAMS = {"crystal_frequency": "frequency", "crystal_rm": "rm", "crystal_c0": "c0", "crystal_cm": "cm",
                  "crystal_cpin": "c_pin"}


def test_nr_defaults_are_the_design_crystal():
    crystal = load_crystal()
    params = deck_params(BENCHES / "nr.sp")
    found = {field: params.get(name) for name, field in CRYSTAL_PARAMS.items()}
    assert found == {field: getattr(crystal, field) for field in CRYSTAL_PARAMS.values()}


def test_core_op_frequency_is_the_design_crystal():
    assert deck_params(BENCHES / "core_op.sp").get("crystal_frequency") == load_crystal().frequency


def test_timing_deck_takes_the_crystal():
    crystal = load_crystal(SECOND_CRYSTAL)
    values = timing.crystal_values(crystal)
    deck = timing.DECK.read_text().format(models="", extracted="extracted", step="0.1n", **values)
    elements = dict(re.findall(r"^([A-Z]\w*) \S+ \S+ (\S+)$", deck, re.MULTILINE))
    expected = {"Rm": crystal.rm, "Lm": crystal.lm, "Cm": crystal.cm, "C0": crystal.c0, "Cpin_in": crystal.c_pin,
                "Cpin_out": crystal.c_pin, "Rw": crystal.rm, "Lw": crystal.lm, "Cw": crystal.cm}
    for name, value in expected.items():
        assert float(elements[name]) == pytest.approx(value, rel=1e-8), name
    assert timing.crystal_values() == timing.crystal_values(load_crystal())


@pytest.mark.parametrize("path", [None, SECOND_CRYSTAL])
def test_stability_fixture_takes_the_crystal(path):
    crystal = load_crystal(path) if path else load_crystal()
    fixture = stability.pierce_fixture(crystal) if path else stability.pierce_fixture()
    elements = dict(re.findall(r"^(C\w+) \S+ \S+ (\S+)$", fixture, re.MULTILINE))
    assert {name: float(value) for name, value in elements.items()} == {
        "Cpin_in": crystal.c_pin, "Cpin_out": crystal.c_pin, "C0": crystal.c0}
    assert "dc {vdd}" in fixture


CRYSTAL_ELEMENT = re.compile(r"^(C0|Cpin\w*|Rm|Lm|Cm|Rw|Lw|Cw)\s+\S+\s+\S+\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def crystal_texts():
    texts = {path.name: path.read_text() for path in sorted(BENCHES.glob("*.sp"))}
    texts["stability.PIERCE_FIXTURE"] = stability.PIERCE_FIXTURE
    return texts


@pytest.mark.parametrize("name, text", crystal_texts().items(), ids=list(crystal_texts()))
def test_no_crystal_value_is_written_into_a_deck(name, text):
    crystal = load_crystal()
    for element, value in CRYSTAL_ELEMENT.findall(text):
        assert value.startswith("{"), f"{name}: {element} is written as {value}"

    # the frequency and Lm in any spelling, outside the .param defaults that the tests above hold
    for line in text.splitlines():
        if line.lower().startswith((".param", "*")):
            continue
        for token in re.findall(r"(?<![\w.{])(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[tgkmunpf])?(?![\w.])",
                                line.lower()):
            value = spice_number(token)
            for field in ("frequency", "lm"):
                assert not math.isclose(value, getattr(crystal, field), rel_tol=1e-4), f"{name}: {line}"
