"""Our own extraction for simulation: Magic's, with parallel fingers merged into one instance that keeps their count for mismatch."""

import functools
import re
import shutil
import subprocess
from pathlib import Path

from milcos.design import ROOT
from milcos.sim.spice import combined_models
from milcos.layout.magic import LAYOUT_DIR, LayoutError, magicrc

MERGED_DIR = ROOT / "build" / "extracted_merged"
UNMERGED_DIR = ROOT / "build" / "extracted_unmerged"

FLATTEN = """\
crashbackups stop
drc off
gds read {gds}
cellname rename {cell} {cell}_drawn
load {cell}_drawn
select top cell
expand
flatten {cell}
load {cell}
select top cell
"""

EXTRACT = """\
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
{merge}
ext2spice -o {out}
"""

KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+")
PARAMETER = re.compile(r"(\w+)=(\S+)")
VALUE = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*")
COUNT = re.compile(r"[1-9]\d*")
INLINE_COMMENT = re.compile(r"\s\$(\s.*)?$")
KIT_SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)(.*(?:\n\+.*)*)", re.IGNORECASE | re.MULTILINE)


def run_flat(gds, cell, work, commands, product, timeout=600):
    """Reads a cell's GDS into batch Magic, flattens it, runs commands and returns the product file."""
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise LayoutError(f"no layout at {gds}")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    product = Path(product)
    product.unlink(missing_ok=True)
    tcl = work / "extract.tcl"
    tcl.write_text(FLATTEN.format(gds=gds, cell=cell) + commands + "quit -noprompt\n")
    log = work / "extract.log"
    try:
        with log.open("w") as handle:
            result = subprocess.run(
                ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(tcl)],
                cwd=work, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=timeout,
            )
    except subprocess.TimeoutExpired:
        raise LayoutError(f"magic took over {timeout} s on {cell}, see {log}") from None
    if result.returncode != 0 or not product.is_file():
        raise LayoutError(f"magic did not extract {cell}, see {log}")
    errors = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("Error")]
    if errors:
        raise LayoutError(f"magic reported '{errors[0]}' on {cell}, see {log}")
    return product


def extract(cell, layout_dir=LAYOUT_DIR, out_dir=MERGED_DIR, timeout=600, merge=True):
    out = Path(out_dir).resolve() / f"{cell}.spice"
    merging = "ext2spice merge conservative" if merge else "ext2spice merge none"
    commands = EXTRACT.format(out=out, merge=merging)
    netlist = run_flat(Path(layout_dir) / f"{cell}.gds", cell, Path(out_dir) / cell, commands, out, timeout)

    # A netlist that fails the pass is removed, so that nothing simulates merged fingers on one draw.
    try:
        netlist.write_text(carry_fingers(netlist.read_text(), scaled_models(), netlist.name))
    except Exception:
        netlist.unlink(missing_ok=True)
        raise
    return netlist


def logical_lines(text, source):
    """Numbered lines with SPICE continuations joined to the line they continue."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines or not lines[-1][1].strip() or lines[-1][1].startswith("*"):
                raise LayoutError(f"{source} line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
        else:
            lines.append((number, line))
    return lines


@functools.cache
def scaled_models():
    """Names of the kit's subcircuits that take mult, which their mismatch terms divide by."""
    names = set()
    base = combined_models()
    for folder in ("continuous", "rescap", "corners"):
        for path in sorted((base / folder).rglob("*.spice")):
            for match in KIT_SUBCIRCUIT.finditer(path.read_text(errors="replace")):
                if re.search(r"\bmult\s*=", match[2], re.IGNORECASE):
                    names.add(match[1].lower())
    if not names:
        raise LayoutError(f"no kit subcircuit in {base} takes mult")
    return frozenset(names)


def carry_fingers(text, scaled, source="netlist"):
    """Writes mult=N beside every M=N that ext2spice puts on merged fingers.

    The kit draws a device's mismatch once an instance and divides it by sqrt(mult), so N merged
    fingers with M alone would share one draw with the sigma of a single finger.
    """
    out = []
    for number, line in logical_lines(text, source):
        where = f"{source} line {number}"
        remark = INLINE_COMMENT.search(line)
        remark = line[remark.start():] if remark else ""
        words = line[:len(line) - len(remark)].split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue

        # cards and parasitics
        kind = words[0][0].upper()
        if kind == ".":
            if words[0].lower() not in (".subckt", ".ends", ".end"):
                raise LayoutError(f"{where}: unexpected card {words[0]}")
            out.append(line)
            continue
        if kind in "CR":
            if len(words) != 4 or not VALUE.fullmatch(words[3]):
                raise LayoutError(f"{where}: garbled parasitic '{line}'")
            out.append(line)
            continue
        if kind != "X":
            raise LayoutError(f"{where}: unexpected element '{line}'")

        # kit device: name, nodes, model, parameters
        first = next((index for index, word in enumerate(words) if "=" in word), len(words))
        model, nodes, parameters = words[first - 1], words[1:first - 1], words[first:]
        if len(nodes) < 2 or not KIT_DEVICE.fullmatch(model):
            raise LayoutError(f"{where}: no kit device in '{line}'")
        values = {}
        for word in parameters:
            match = PARAMETER.fullmatch(word)
            if not match or match[1].lower() in values:
                raise LayoutError(f"{where}: garbled parameter '{word}' in '{line}'")
            values[match[1].lower()] = match[2]
        if "m" not in values:
            out.append(line)
            continue

        # merged fingers
        if not COUNT.fullmatch(values["m"]):
            raise LayoutError(f"{where}: finger count M={values['m']} is no whole number")
        if "mult" in values:
            raise LayoutError(f"{where}: mult is already set in '{line}'")
        if model.lower() not in scaled:
            raise LayoutError(f"{where}: the kit's {model} takes no mult, so its {values['m']} merged fingers would share one mismatch draw")
        index = next(index for index, word in enumerate(words) if word.lower().startswith("m="))
        out.append(" ".join([*words[:index + 1], f"mult={values['m']}", *words[index + 1:]]) + remark)
    return "\n".join(out) + "\n"
