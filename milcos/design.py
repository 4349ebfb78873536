"""Design point and crystal files, read with every key checked."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_POINT = ROOT / "design" / "pierce_xo.toml"
DESIGN_CRYSTAL = ROOT / "design" / "crystal.toml"


class DesignError(ValueError):
    pass


# key: (kind, low bound, high bound); bounds are inclusive and None means open
DESIGN_KEYS = {
    "core.finger_width": (float, 0.42, 100.0),
    "core.length": (float, 0.15, 20.0),
    "core.fingers": (int, 1, 200),
    "source.unit_width": (float, 0.42, 100.0),
    "source.unit_fingers": (int, 1, 20),
    "source.length": (float, 0.15, 20.0),
    "source.source_units": (int, 1, 200),
    "source.reference_units": (int, 1, 20),
    "feedback.segment_length": (float, 0.5, 500.0),
    "feedback.segments": (int, 1, 100),
    "load_caps.unit_width": (float, 2.0, 30.0),
    "load_caps.unit_length": (float, 2.0, 30.0),
    "load_caps.units": (int, 1, 64),
    "ptat.pnp_ratio": (int, 2, 24),
    "ptat.resistor_segment_length": (float, 1.0, 500.0),
    "ptat.resistor_segments": (int, 1, 20),
    "ptat.source_width": (float, 0.42, 100.0),
    "ptat.source_length": (float, 0.15, 20.0),
    "ptat.input_width": (float, 0.42, 100.0),
    "ptat.input_length": (float, 0.15, 20.0),
    "ptat.load_width": (float, 0.42, 100.0),
    "ptat.load_length": (float, 0.15, 20.0),
    "ptat.tail_width": (float, 0.42, 100.0),
    "ptat.diode_width": (float, 0.42, 100.0),
    "ptat.diode_length": (float, 0.15, 20.0),
    "ptat.sink_units": (int, 1, 20),
    "ptat.compensation_width": (float, 2.0, 30.0),
    "ptat.compensation_length": (float, 2.0, 30.0),
    "ptat.pullup_width": (float, 0.42, 10.0),
    "ptat.pullup_length": (float, 0.15, 10.0),
    "ptat.detector_width": (float, 0.42, 100.0),
    "ptat.detector_length": (float, 0.15, 20.0),
    "ptat.kick_width": (float, 0.42, 100.0),
    "ptat.kick_length": (float, 0.15, 20.0),
    "ptat.switch_width": (float, 0.42, 10.0),
    "ptat.switch_length": (float, 0.15, 10.0),
    "ptat.charge_width": (float, 0.42, 10.0),
    "ptat.charge_length": (float, 0.15, 20.0),
    "ptat.delay_width": (float, 2.0, 30.0),
    "ptat.delay_length": (float, 2.0, 30.0),
    "ptat.delay_units": (int, 1, 8),
    "quiet_bias.resistor_segment_length": (float, 1.0, 500.0),
    "quiet_bias.resistor_segments": (int, 1, 200),
    "quiet_bias.capacitor_width": (float, 0.42, 100.0),
    "quiet_bias.capacitor_length": (float, 0.15, 20.0),
    "quiet_bias.capacitor_units": (int, 1, 400),
    "quiet_bias.mim_width": (float, 2.0, 30.0),
    "quiet_bias.mim_length": (float, 2.0, 30.0),
    "quiet_bias.mim_units": (int, 0, 64),
    "quiet_bias.switch_width": (float, 0.42, 10.0),
    "quiet_bias.switch_length": (float, 0.15, 10.0),
    "quiet_bias.pullup_width": (float, 0.42, 10.0),
    "quiet_bias.pullup_length": (float, 0.15, 10.0),
}

CRYSTAL_KEYS = {
    "frequency": (float, 1e5, 1e9),
    "rm": (float, 1e-3, 1e6),
    "c0": (float, 1e-15, 1e-9),
    "cm": (float, 1e-19, 1e-10),
    "cl": (float, 1e-15, 1e-9),
    "c_pin": (float, 0.0, 1e-9),
}


def _lookup(table, dotted):
    node = table
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            raise DesignError(f"missing key {dotted}")
        node = node[part]
    return node


def _leaves(table, prefix=""):
    for name, value in table.items():
        dotted = f"{prefix}{name}"
        if isinstance(value, dict):
            yield from _leaves(value, f"{dotted}.")
        else:
            yield dotted


def _checked(table, keys, source):
    # a misspelt key would otherwise leave its default in force without a word
    unknown = [key for key in _leaves(table) if key not in keys]
    if unknown:
        raise DesignError(f"{source}: unknown key {unknown[0]}" + (f" and {len(unknown) - 1} more" if len(unknown) > 1 else ""))
    values = {}
    for key, (kind, low, high) in keys.items():
        try:
            value = _lookup(table, key)
        except DesignError as error:
            raise DesignError(f"{source}: {error}") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DesignError(f"{source}: {key} must be a number, not {value!r}")
        if kind is int and not (isinstance(value, int) or float(value).is_integer()):
            raise DesignError(f"{source}: {key} must be a whole number, not {value!r}")
        value = kind(value)
        if not math.isfinite(value):
            raise DesignError(f"{source}: {key} must be finite, not {value!r}")
        if (low is not None and value < low) or (high is not None and value > high):
            raise DesignError(f"{source}: {key} = {value} lies outside {low} to {high}")
        values[key] = value
    return values


def _read_toml(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise DesignError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise DesignError(f"{path}: is a folder, not a TOML file") from None
    except OSError as error:
        raise DesignError(f"{path}: cannot be read ({error.strerror or error})") from None

    # TOML is UTF-8 by definition
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise DesignError(f"{path}: not UTF-8 text (byte 0x{data[error.start]:02x} on line {line})") from None

    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None


@dataclass(frozen=True)
class DesignPoint:
    values: dict

    def __getitem__(self, key):
        return self.values[key]


@dataclass(frozen=True)
class Crystal:
    frequency: float
    rm: float
    c0: float
    cm: float
    cl: float
    c_pin: float

    @property
    def lm(self):
        return 1.0 / ((2 * math.pi * self.frequency) ** 2 * self.cm)


def load_design(path=DESIGN_POINT):
    return DesignPoint(_checked(_read_toml(path), DESIGN_KEYS, path))


def load_crystal(path=DESIGN_CRYSTAL):
    values = _checked(_read_toml(path), CRYSTAL_KEYS, path)

    # values that no crystal and no block can have together
    if not values["cm"] < values["c0"]:
        raise DesignError(f"{path}: cm = {values['cm']:g} is not below c0 = {values['c0']:g}; a crystal's motional "
                          "capacitance is a small fraction of its shunt capacitance")
    if not values["cl"] > values["c_pin"] / 2:
        raise DesignError(f"{path}: cl = {values['cl']:g} is not above c_pin / 2 = {values['c_pin'] / 2:g}, the load "
                          "that the two pins give in series before the block adds any")
    return Crystal(**values)
