"""Time-point rate of a crystal transient on the extracted core, for the bench budgets."""

import re
import resource
import time
from pathlib import Path

from milcos.design import ROOT, load_crystal
from milcos.sim.spice import NUMBER, SpiceError, model_lines, run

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
        match = re.search(rf"^\s*{name}\s*(?:\(seconds\))?\s*=[ \t]*(\S*)", text, re.MULTILINE)
        if not match:
            raise TimingError(f"ngspice printed no {name}")
        if not re.fullmatch(NUMBER, match.group(1)):
            raise TimingError(f"ngspice printed {name} = '{match.group(1)}', which is not a number")
        figures[key] = float(match.group(1))

    # every later figure divides by one of these
    for key in ("points", "transient_s", "witness_start"):
        if not figures[key] > 0:
            raise TimingError(f"ngspice printed {FIGURES[key]} = {figures[key]:g}, expected a positive value")
    return figures


def crystal_values(crystal=None):
    """The design crystal's BVD elements as deck text, for the timing deck's fields."""
    crystal = crystal or load_crystal()
    values = {"rm": crystal.rm, "lm": crystal.lm, "cm": crystal.cm, "c0": crystal.c0, "cpin": crystal.c_pin}
    return {name: f"{value:.9g}" for name, value in values.items()}


def run_step(label, step, extracted=EXTRACTED, timeout=3600):
    extracted = Path(extracted).resolve()
    for cell in ("pierce_core", "load_caps"):
        if not (extracted / f"{cell}.spice").is_file():
            raise TimingError(f"no extracted netlist of {cell} in {extracted}")
    folder = RUN_DIR / f"{extracted.name}_{label}"

    try:
        template = DECK.read_text()
    except OSError as error:
        raise TimingError(f"cannot read the timing deck {DECK} ({error.strerror or error})") from None
    try:
        models = "\n".join(model_lines("tt", 27))
        deck = template.format(models=models, extracted=extracted, step=step, **crystal_values())
    except SpiceError as error:
        raise TimingError(f"step {step}: {error}") from None
    except (KeyError, IndexError, ValueError) as error:
        raise TimingError(f"{DECK.name} has a field that the timing run does not fill ({error})") from None

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        output = run(deck, folder, timeout)
    except SpiceError as error:
        raise TimingError(f"step {step}: {error}") from None
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    try:
        figures = parse(output)
    except TimingError as error:
        raise TimingError(f"step {step}: {error}, see {folder / 'ngspice.out'}") from None
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if not cpu > 0:
        raise TimingError(f"step {step}: no CPU time was counted for ngspice")
    figures.update(step=step, wall_s=wall, cpu_s=cpu, points_per_s=figures["points"] / cpu)
    return figures


def run_timing(report=None, extracted=None):
    extracted = extracted or EXTRACTED
    if report:
        try:
            Path(report).parent.mkdir(parents=True, exist_ok=True)
        except OSError as error:
            raise TimingError(f"cannot make the report's folder for {report} ({error.strerror or error})") from None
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
        try:
            Path(report).write_text(text + "\n")
        except OSError as error:
            raise TimingError(f"cannot write the report {report} ({error.strerror or error})") from None
    return rows
