"""Our own extraction for simulation: Magic's, with parallel fingers merged into one instance each."""

import shutil
import subprocess
from pathlib import Path

from milcos.design import ROOT
from milcos.layout.magic import LAYOUT_DIR, LayoutError, magicrc

MERGED_DIR = ROOT / "build" / "extracted_merged"
UNMERGED_DIR = ROOT / "build" / "extracted_unmerged"

SCRIPT = """\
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
quit -noprompt
"""


def extract(cell, layout_dir=LAYOUT_DIR, out_dir=MERGED_DIR, timeout=600, merge=True):
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    gds = Path(layout_dir).resolve() / f"{cell}.gds"
    if not gds.is_file():
        raise LayoutError(f"no layout at {gds}")
    work = Path(out_dir).resolve() / cell
    work.mkdir(parents=True, exist_ok=True)
    out = Path(out_dir).resolve() / f"{cell}.spice"
    out.unlink(missing_ok=True)
    tcl = work / "extract.tcl"
    merging = "ext2spice merge conservative" if merge else "ext2spice merge none"
    tcl.write_text(SCRIPT.format(gds=gds, cell=cell, out=out, merge=merging))
    log = work / "extract.log"
    with log.open("w") as handle:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(tcl)],
            cwd=work, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=timeout,
        )
    if result.returncode != 0 or not out.is_file():
        raise LayoutError(f"magic did not extract {cell}, see {log}")
    return out
