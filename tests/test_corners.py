import re

import pytest

from milcos.design import DesignError
from milcos.sim.corners import LIMITS, Corner, corner, load_corners

TYPICAL = '[[corner]]\nname = "typical"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
HOT = '[[corner]]\nname = "hot"\nprocess = "ff"\nvdd = 1.98\ntemp = 125\nres = "low"\ncap = "low"\n'


def limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_corner_is_found():
    assert corner("slow_low_cold") == Corner("slow_low_cold", "ss", 1.62, -20.0, "high", "high")
    assert corner("typical") == Corner("typical", "tt", 1.8, 27.0, "nom", "nom")


def test_corners_of_another_file(tmp_path):
    path = limits(tmp_path, TYPICAL + HOT)
    assert [entry.name for entry in load_corners(path)] == ["typical", "hot"]
    assert corner("hot", path) == Corner("hot", "ff", 1.98, 125.0, "low", "low")


def test_unknown_corner_fails():
    with pytest.raises(DesignError, match="^no corner named warm_humid in "):
        corner("warm_humid")


@pytest.mark.parametrize("text", ["", 'title = "limits without corners"\n', "corner = []\n"])
def test_limits_without_corners_fail(tmp_path, text):
    path = limits(tmp_path, text)
    with pytest.raises(DesignError) as error:
        load_corners(path)
    assert str(error.value) == f"{path}: no corners"


@pytest.mark.parametrize("field", ["name", "process", "vdd", "temp"])
def test_corner_missing_a_field_fails(tmp_path, field):
    lines = [line for line in HOT.splitlines() if not line.startswith(f"{field} =")]
    path = limits(tmp_path, TYPICAL + "\n".join(lines) + "\n")
    with pytest.raises(DesignError) as error:
        load_corners(path)
    name = "?" if field == "name" else "hot"
    assert str(error.value).startswith(f"{path}: corner {name} is incomplete (")
    assert f"'{field}'" in str(error.value)


def test_corner_with_a_text_supply_fails(tmp_path):
    path = limits(tmp_path, TYPICAL + HOT.replace("vdd = 1.98", 'vdd = "high"'))
    with pytest.raises(DesignError, match="corner hot is incomplete"):
        load_corners(path)


@pytest.mark.parametrize("text", [TYPICAL.replace("[[corner]]", "[[corner]"), 'name = "typical\n', "\x00\x01"])
def test_garbled_limits_fail(tmp_path, text):
    path = limits(tmp_path, text)
    with pytest.raises(DesignError) as error:
        load_corners(path)
    assert str(error.value).startswith(f"{path}: cannot read the corners (")


def test_corner_table_in_place_of_a_list_fails(tmp_path):
    path = limits(tmp_path, TYPICAL.replace("[[corner]]", "[corner]"))
    with pytest.raises(DesignError, match=f"^{re.escape(str(path))}: "):
        load_corners(path)


def test_limits_that_are_not_utf8_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_bytes(TYPICAL.replace("typical", "typ\xe9").encode("latin-1"))
    with pytest.raises(DesignError, match=f"^{re.escape(str(path))}: cannot read the corners"):
        load_corners(path)


def test_folder_in_place_of_limits_fails(tmp_path):
    with pytest.raises(DesignError, match=f"^{re.escape(str(tmp_path))}: cannot read the corners"):
        load_corners(tmp_path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(DesignError, match=f"^{re.escape(str(tmp_path / 'absent.toml'))}: cannot read the corners"):
        load_corners(tmp_path / "absent.toml")


def test_limits_file_holds_the_corners():
    names = [entry.name for entry in load_corners(LIMITS)]
    assert len(names) == len(set(names)) and "typical" in names
