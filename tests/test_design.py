import re
from pathlib import Path

import pytest

from milcos import cli
from milcos.design import CRYSTAL_KEYS, DESIGN_CRYSTAL, DESIGN_KEYS, DESIGN_POINT, DesignError, load_crystal, load_design
from milcos.layout.pierce_core import centroid_order, generate

CASES = Path(__file__).parent / "cases"


def reason(error, path):
    """The message of a reader's DesignError without its leading file name."""
    text = str(error.value)
    assert text.startswith(f"{path}: "), text
    return text[len(f"{path}: "):]


def with_value(text, key, value):
    """The file's text with one key's line set to value, written as TOML."""
    section, _, name = key.rpartition(".")
    lines = text.splitlines()
    current = ""
    for index, line in enumerate(lines):
        header = re.fullmatch(r"\[(\w+)\]", line.strip())
        if header:
            current = header.group(1)
        elif current == section and re.match(rf"{name}\s*=", line):
            lines[index] = f"{name} = {value}"
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no line for {key}")


def written(tmp_path, key, value, source=DESIGN_POINT):
    path = tmp_path / source.name
    path.write_text(with_value(source.read_text(), key, value))
    return path


def past(bound, kind, side):
    """The nearest value beyond a bound: one step for a whole number, a thousandth for a float."""
    if kind is int:
        return bound + side
    return bound + side * (abs(bound) * 1e-3 or 1e-18)


def test_design_point_reads():
    design = load_design()
    assert design["core.fingers"] == 16
    assert isinstance(design["core.fingers"], int)


def test_design_crystal_reads():
    crystal = load_crystal()
    assert crystal.lm == pytest.approx(8.1057e-3, rel=1e-4)


# cases, each the design point with one fault

@pytest.mark.parametrize(
    "case, expected",
    [
        ("design_text_width.toml", r"core\.finger_width must be a number, not 'ten'"),
        ("design_missing_length.toml", r"missing key core\.length"),
        ("design_fractional_fingers.toml", r"core\.fingers must be a whole number, not 16\.5"),
        ("design_garbled.toml", r"not valid TOML \(.*\)"),
    ],
)
def test_bad_design_names_key(case, expected):
    with pytest.raises(DesignError) as error:
        load_design(CASES / case)
    assert re.fullmatch(expected, reason(error, CASES / case))


def test_missing_design_fails(tmp_path):
    with pytest.raises(DesignError) as error:
        load_design(tmp_path / "absent.toml")
    assert reason(error, tmp_path / "absent.toml") == "no such file"


def test_build_stops_on_bad_design(capsys):
    assert cli.main(["--design", str(CASES / "design_text_width.toml"), "netlist"]) == 2
    assert "core.finger_width must be a number" in capsys.readouterr().err


def test_odd_unit_fingers_stop_layout(tmp_path):
    design = load_design(CASES / "design_odd_unit_fingers.toml")
    assert design["source.unit_fingers"] == 3
    with pytest.raises(DesignError, match=r"^source\.unit_fingers must be even"):
        generate(design, tmp_path)


# bounds of every key

BOUNDS = [(key, kind, bound, side) for keys in (DESIGN_KEYS, CRYSTAL_KEYS)
          for key, (kind, low, high) in keys.items() for bound, side in ((low, -1), (high, 1))]


# Where a crystal key's bound would break the crystal's own cross-checks (cm under c0, cl over
# c_pin / 2), the other key is moved out of the way, so that the bound alone is tested.
PARTNERS = {("c0", -1): ("cm", 1e-17), ("cm", 1): ("c0", 1e-9), ("cl", -1): ("c_pin", 0.0), ("c_pin", 1): ("cl", 1e-9)}


@pytest.mark.parametrize("key, kind, bound, side", BOUNDS)
def test_bound_holds_and_just_past_it_fails(tmp_path, key, kind, bound, side):
    source, load = (DESIGN_POINT, load_design) if key in DESIGN_KEYS else (DESIGN_CRYSTAL, load_crystal)
    if (key, side) in PARTNERS:
        other, value = PARTNERS[(key, side)]
        moved = tmp_path / "partner" / source.name
        moved.parent.mkdir()
        moved.write_text(with_value(source.read_text(), other, repr(value)))
        source = moved
    low, high = {**DESIGN_KEYS, **CRYSTAL_KEYS}[key][1:]
    value = past(bound, kind, side)
    path = written(tmp_path, key, repr(value), source)
    with pytest.raises(DesignError) as error:
        load(path)
    assert reason(error, path) == f"{key} = {value} lies outside {low} to {high}"

    path = written(tmp_path, key, repr(bound), source)
    read = load(path)
    assert (read[key] if key in DESIGN_KEYS else getattr(read, key)) == bound


@pytest.mark.parametrize("value", ["inf", "-inf", "nan"])
@pytest.mark.parametrize("key, source, load", [
    ("core.length", DESIGN_POINT, load_design),
    ("rm", DESIGN_CRYSTAL, load_crystal),
])
def test_value_that_is_not_finite_fails(tmp_path, key, source, load, value):
    path = written(tmp_path, key, value, source)
    with pytest.raises(DesignError) as error:
        load(path)
    assert reason(error, path) == f"{key} must be finite, not {float(value)!r}"


@pytest.mark.parametrize("value", ["inf", "nan"])
def test_whole_number_that_is_not_finite_fails(tmp_path, value):
    path = written(tmp_path, "core.fingers", value)
    with pytest.raises(DesignError) as error:
        load_design(path)
    assert reason(error, path) == f"core.fingers must be a whole number, not {float(value)!r}"


# kinds

@pytest.mark.parametrize("key, value, expected", [
    ("core.fingers", "true", "core.fingers must be a number, not True"),
    ("core.finger_width", "false", "core.finger_width must be a number, not False"),
    ("core.fingers", '"16"', "core.fingers must be a number, not '16'"),
    ("core.length", "[0.5]", "core.length must be a number, not [0.5]"),
    ("ptat.source_width", "2024-01-01", "ptat.source_width must be a number, not datetime.date(2024, 1, 1)"),
])
def test_value_of_the_wrong_kind_fails(tmp_path, key, value, expected):
    path = written(tmp_path, key, value)
    with pytest.raises(DesignError) as error:
        load_design(path)
    assert reason(error, path) == expected


def test_whole_float_reads_as_int_and_int_as_float(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(with_value(with_value(DESIGN_POINT.read_text(), "core.fingers", "16.0"), "core.length", "1"))
    design = load_design(path)
    assert design["core.fingers"] == 16 and isinstance(design["core.fingers"], int)
    assert design["core.length"] == 1.0 and isinstance(design["core.length"], float)


def test_boolean_crystal_value_fails(tmp_path):
    path = written(tmp_path, "c_pin", "true", DESIGN_CRYSTAL)
    with pytest.raises(DesignError) as error:
        load_crystal(path)
    assert reason(error, path) == "c_pin must be a number, not True"


# unknown keys

@pytest.mark.parametrize(
    "extra, key",
    [
        ("[core]\nfinger_widht = 2.5\n", "core.finger_widht"),
        ("[amplitude]\ntarget = 0.55\n", "amplitude.target"),
    ],
)
def test_unknown_design_key_is_named(tmp_path, extra, key):
    text = DESIGN_POINT.read_text()
    section, line = extra.split("\n", 1)
    if section in text:
        text = text.replace(f"{section}\n", f"{section}\n{line}", 1)
    else:
        text += f"\n{extra}"
    path = tmp_path / "design.toml"
    path.write_text(text)
    assert "finger_width = 10.0" in text
    with pytest.raises(DesignError) as error:
        load_design(path)
    assert reason(error, path) == f"unknown key {key}"


def test_several_unknown_keys_are_counted(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(DESIGN_POINT.read_text() + "\n[amplitude]\ntarget = 0.55\nmargin = 0.1\n")
    with pytest.raises(DesignError) as error:
        load_design(path)
    assert reason(error, path) == "unknown key amplitude.target and 1 more"


def test_unknown_crystal_key_is_named(tmp_path):
    path = tmp_path / "crystal.toml"
    path.write_text(DESIGN_CRYSTAL.read_text() + "esr_drift = 1.0\n")
    with pytest.raises(DesignError) as error:
        load_crystal(path)
    assert reason(error, path) == "unknown key esr_drift"


# crystal cases

@pytest.mark.parametrize(
    "case, expected",
    [
        ("crystal_missing_rm.toml", "missing key rm"),
        ("crystal_text_c0.toml", "c0 must be a number, not '3 pF'"),
        ("crystal_negative_cm.toml", "cm = -5e-15 lies outside 1e-19 to 1e-10"),
        ("crystal_zero_c0.toml", "c0 = 0.0 lies outside 1e-15 to 1e-09"),
        ("crystal_zero_cl.toml", "cl = 0.0 lies outside 1e-15 to 1e-09"),
    ],
)
def test_bad_crystal_names_field(case, expected):
    with pytest.raises(DesignError) as error:
        load_crystal(CASES / case)
    assert reason(error, CASES / case) == expected


def test_second_crystal_reads():
    crystal = load_crystal(CASES / "crystal_second.toml")
    assert crystal.frequency == 16e6 and crystal.rm == 80.0


# centroid order of the mirror

def test_centroid_order_symmetric():
    order = centroid_order(16, 1)
    assert order[8] == "reference" and order.count("reference") == 1
    assert order == order[::-1]
    two = centroid_order(16, 2)
    assert two == two[::-1] and two.count("reference") == 2


def test_centroid_order_refuses_asymmetric():
    with pytest.raises(DesignError, match="symmetrically"):
        centroid_order(15, 2)
