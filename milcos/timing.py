"""Time-point rate of a crystal transient on the extracted core, for the bench budgets."""

import re
import resource
import time
from pathlib import Path

from milcos.design import ROOT
from milcos.spice import SpiceError, model_lines, run

DECK = ROOT / "benches" / "timing_core.sp"
EXTRACTED = ROOT / "build" / "extracted_merged"
RUN_DIR = ROOT / "build" / "timing"
STEPS = {"0p2": "0.2n", "0p1": "0.1n"}


class TimingError(RuntimeError):
    pass


FIGURES = {
    "points": "points",
    "xout_pp": "xout_pp",
    "witness_pp": "witness_pp",
    "witness_start": "witness_start",
    "load_s": "Netlist loading time",
    "transient_s": "Transient analysis time",
}


def parse(text):
    figures = {}
    for key, name in FIGURES.items():
        match = re.search(rf"^\s*{name}\s*(?:\(seconds\))?\s*=\s*([-+0-9.eE]+)\s", text, re.MULTILINE)
        if not match:
            raise TimingError(f"ngspice printed no {name}")
        figures[key] = float(match.group(1))
    return figures


def run_step(label, step, extracted=EXTRACTED, timeout=3600):
    extracted = Path(extracted).resolve()
    for cell in ("pierce_core", "load_caps"):
        if not (extracted / f"{cell}.spice").is_file():
            raise TimingError(f"no extracted netlist of {cell} in {extracted}")
    folder = RUN_DIR / f"{extracted.name}_{label}"

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        models = "\n".join(model_lines("tt", 27))
        output = run(DECK.read_text().format(models=models, extracted=extracted, step=step), folder, timeout)
    except SpiceError as error:
        raise TimingError(f"step {step}: {error}") from None
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    figures = parse(output)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    figures.update(step=step, wall_s=wall, cpu_s=cpu, points_per_s=figures["points"] / cpu)
    return figures


def run_timing(report=None, extracted=None):
    extracted = extracted or EXTRACTED
    rows = [run_step(label, step, extracted) for label, step in STEPS.items()]
    lines = ["step  points  cpu_s  load_s  transient_s  points_per_transient_s  xout_pp_V  witness_kept"]
    for row in rows:
        kept = row["witness_pp"] / row["witness_start"]
        lines.append(f"{row['step']}  {row['points']:.0f}  {row['cpu_s']:.1f}  {row['load_s']:.1f}  "
                     f"{row['transient_s']:.1f}  {row['points'] / row['transient_s']:.0f}  "
                     f"{row['xout_pp']:.3f}  {kept:.4f}")
    text = "\n".join(lines)
    print(text)
    if report:
        Path(report).write_text(text + "\n")
    return rows
