from pathlib import Path

import pytest

from milcos import cli
from milcos.design import DESIGN_KEYS, DesignError, load_crystal, load_design
from milcos.layout.pierce_core import centroid_order, generate

CASES = Path(__file__).parent / "cases"


def test_design_point_reads():
    design = load_design()
    assert design["core.fingers"] == 16
    assert isinstance(design["core.fingers"], int)


def test_design_crystal_reads():
    crystal = load_crystal()
    assert crystal.lm == pytest.approx(8.1057e-3, rel=1e-4)


@pytest.mark.parametrize(
    "case, key",
    [
        ("design_text_width.toml", "core.finger_width"),
        ("design_missing_length.toml", "core.length"),
        ("design_fractional_fingers.toml", "core.fingers"),
    ],
)
def test_bad_design_names_key(case, key):
    with pytest.raises(DesignError, match=key.replace(".", r"\.")):
        load_design(CASES / case)


def test_garbled_design_fails():
    with pytest.raises(DesignError, match="not valid TOML"):
        load_design(CASES / "design_garbled.toml")


def test_missing_design_fails(tmp_path):
    with pytest.raises(DesignError, match="no such file"):
        load_design(tmp_path / "absent.toml")


def test_bound_just_past_limit(tmp_path):
    low = DESIGN_KEYS["core.length"][1]
    text = (Path(load_design.__defaults__[0])).read_text().replace("length = 0.5", f"length = {low - 0.01}", 1)
    path = tmp_path / "short.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match=r"core\.length"):
        load_design(path)
    path.write_text(text.replace(f"length = {low - 0.01}", f"length = {low}", 1))
    assert load_design(path)["core.length"] == low


def test_build_stops_on_bad_design(capsys):
    assert cli.main(["--design", str(CASES / "design_text_width.toml"), "netlist"]) == 2
    assert "core.finger_width" in capsys.readouterr().err


def test_odd_unit_fingers_stop_layout(tmp_path):
    with pytest.raises(DesignError, match="unit_fingers"):
        generate(load_design(CASES / "design_odd_unit_fingers.toml"), tmp_path)


def test_centroid_order_symmetric():
    order = centroid_order(16, 1)
    assert order[8] == "reference" and order.count("reference") == 1
    assert order == order[::-1]
    two = centroid_order(16, 2)
    assert two == two[::-1] and two.count("reference") == 2


def test_centroid_order_refuses_asymmetric():
    with pytest.raises(DesignError, match="symmetrically"):
        centroid_order(15, 2)


@pytest.mark.parametrize(
    "case, field",
    [
        ("crystal_missing_rm.toml", "rm"),
        ("crystal_text_c0.toml", "c0"),
        ("crystal_negative_cm.toml", "cm"),
        ("crystal_zero_c0.toml", "c0"),
        ("crystal_zero_cl.toml", "cl"),
    ],
)
def test_bad_crystal_names_field(case, field):
    with pytest.raises(DesignError, match=rf"\b{field}\b"):
        load_crystal(CASES / case)


def test_second_crystal_reads():
    crystal = load_crystal(CASES / "crystal_second.toml")
    assert crystal.frequency == 16e6 and crystal.rm == 80.0


@pytest.mark.parametrize(
    "extra, key",
    [
        ("[core]\nfinger_widht = 2.5\n", "core.finger_widht"),
        ("[amplitude]\ntarget = 0.55\n", "amplitude.target"),
    ],
)
def test_unknown_design_key_is_named(tmp_path, extra, key):
    text = Path(load_design.__defaults__[0]).read_text()
    section, line = extra.split("\n", 1)
    if section in text:
        text = text.replace(f"{section}\n", f"{section}\n{line}", 1)
    else:
        text += f"\n{extra}"
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match=f"unknown key {key.replace('.', '[.]')}"):
        load_design(path)


def test_unknown_crystal_key_is_named(tmp_path):
    text = Path(load_crystal.__defaults__[0]).read_text() + "esr_drift = 1.0\n"
    path = tmp_path / "crystal.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match="unknown key esr_drift"):
        load_crystal(path)
