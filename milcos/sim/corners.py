"""The specification's corners, read from the sign-off limits."""

import tomllib
from dataclasses import dataclass

from milcos.design import ROOT, DesignError

LIMITS = ROOT / "signoff" / "pierce_xo.limits.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


def load_corners(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: cannot read the corners ({error})") from None
    entries = table.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise DesignError(f"{path}: the corners must be a list of [[corner]] tables")
    corners = []
    for entry in entries:
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  entry.get("res", "nom"), entry.get("cap", "nom")))
        except (KeyError, TypeError, ValueError) as error:
            raise DesignError(f"{path}: corner {entry.get('name', '?')} is incomplete ({error})") from None
    if not corners:
        raise DesignError(f"{path}: no corners")
    return corners


def corner(name, path=LIMITS):
    for entry in load_corners(path):
        if entry.name == name:
            return entry
    raise DesignError(f"no corner named {name} in {path}")
