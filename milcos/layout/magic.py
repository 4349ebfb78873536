"""Batch Magic runner and the small drawing vocabulary shared by the cell generators."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from milcos.design import ROOT

LAYOUT_DIR = ROOT / "build" / "layout"


class LayoutError(RuntimeError):
    pass


PORT_LABEL = re.compile(r"^rlabel \S+ (?:-?\d+ ){5}(\S+)\n(?:port (\d+))?", re.MULTILINE)


def labels(mag):
    """(name, port number or None) of every label in a .mag's text, in the order Magic wrote them."""
    return [(name, int(port) if port else None) for name, port in PORT_LABEL.findall(mag)]


def magicrc():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LayoutError("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise LayoutError(f"no magicrc at {path}")
    return path


def um(value):
    """Magic internal units (5 nm with magscale 1 2) from um, for box and paint commands."""
    return round(value * 200)


class Script:
    """Tcl lines for one cell, in um, drawn into the cell being edited."""

    def __init__(self, cell):
        self.cell = cell
        self.drawn = [cell]
        self.lines = [
            "drc off",
            "snap internal",
            f"load {cell}",
        ]

    def add(self, line):
        self.lines.append(line)

    def box(self, x0, y0, x1, y1):
        self.add(f"box {um(min(x0, x1))} {um(min(y0, y1))} {um(max(x0, x1))} {um(max(y0, y1))}")

    def paint(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.add(f"paint {layer}")

    def label(self, text, layer, x0, y0, x1, y1, port=None):
        self.box(x0, y0, x1, y1)
        self.add(f"label {text} c {layer}")
        if port is not None:
            self.add(f"port make {port}")

    def device(self, name, generator, parameters, x, y):
        """Draws a kit device with Magic's own sky130 procedure into a child cell, placed centred at (x, y)."""
        self.draw(name, generator, parameters)
        self.place(name, x, y)

    def draw(self, name, generator, parameters):
        """Draws a kit device with Magic's own sky130 procedure into the child cell name, placing nothing."""
        pairs = " ".join(f"{key} {value}" for key, value in parameters.items())
        if name not in self.drawn:
            self.drawn.append(name)
        self.add(f"load {name}")
        self.add("box 0 0 0 0")
        self.add(f"sky130::{generator}_draw [dict merge [sky130::{generator}_defaults] {{{pairs}}}]")
        self.add(f"load {self.cell}")

    def place(self, name, x, y, orientation=None):
        """Places an existing cell with its origin at (x, y), turned first by a Magic orientation such as 90."""
        self.box(x, y, x, y)
        turn = f" {orientation}" if orientation else ""
        self.add(f"getcell {name}{turn} child 0 0")

    def text(self, directory):
        # Only the cells drawn here are saved. Magic's writeall would also write back the kit's own
        # fixed cells (the pnp's), which a root session is allowed to overwrite.
        directory = Path(directory)
        saves = [line for name in self.drawn for line in (f"load {name}", f"save {name}")]
        return "\n".join(
            self.lines
            + saves
            + [
                f"load {self.cell}",
                "select top cell",
                f"gds write {directory / self.cell}.gds",
                "quit -noprompt",
                "",
            ]
        )


def run(script, directory=LAYOUT_DIR, timeout=600):
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    directory = Path(directory).resolve()
    (directory / "mag").mkdir(parents=True, exist_ok=True)

    # Magic loads a cell from disk if it finds one, so the last run's views go first
    for stale in [*(directory / "mag").glob(f"{script.cell}.mag"), *(directory / "mag").glob(f"{script.cell}_*.mag")]:
        stale.unlink()
    tcl = directory / f"{script.cell}.tcl"
    tcl.write_text(script.text(directory))
    log = directory / f"{script.cell}.log"
    with log.open("w") as handle:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(tcl)],
            cwd=directory / "mag",
            stdout=handle,
            stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL,
            timeout=timeout,
        )
    gds = directory / f"{script.cell}.gds"
    if result.returncode != 0 or not gds.is_file():
        raise LayoutError(f"magic failed on {script.cell}, see {log}")
    text = log.read_text(errors="replace")
    for marker in ("Error", "error:", "Unknown command", "invalid command"):
        if marker in text:
            raise LayoutError(f"magic reported '{marker}' on {script.cell}, see {log}")
    return gds
