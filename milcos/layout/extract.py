"""Our own extraction for simulation: Magic's, with parallel fingers merged into one instance each."""

import shutil
import subprocess
from pathlib import Path

from milcos.design import ROOT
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
    return run_flat(Path(layout_dir) / f"{cell}.gds", cell, Path(out_dir) / cell, commands, out, timeout)
