"""Mismatch spread of our merged extraction against Magic's own netlist, on one bench at one corner."""

import re
import shutil
import statistics
import subprocess
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from milcos.design import ROOT

CONFIG = ROOT / "signoff" / "pierce_xo.toml"
RUN_DIR = ROOT / "build" / "mismatch_spread"
FIGURES = ("gain_margin", "idd_ua")
TOLERANCE = 0.10
EXTRACTED_KEY = re.compile(r"\s*extracted\s*=")


class SpreadError(RuntimeError):
    pass


@dataclass
class Spread:
    netlist: str
    values: dict
    seconds: float

    def line(self, figure):
        numbers = self.values[figure]
        return f"| {figure} | {self.netlist} | {min(numbers):.5g} | {max(numbers):.5g} | {statistics.stdev(numbers):.4g} |"


def without_extracted(settings):
    """The parsed configuration with every extracted key taken out, and how many there were."""
    if isinstance(settings, list):
        pairs = [without_extracted(item) for item in settings]
        return [item for item, _ in pairs], sum(count for _, count in pairs)
    if not isinstance(settings, dict):
        return settings, 0
    kept, count = {}, int("extracted" in settings)
    for key, value in settings.items():
        if key != "extracted":
            kept[key], inner = without_extracted(value)
            count += inner
    return kept, count


def read_config(config):
    """A sign-off configuration's path inside the repository and its text, which must parse as TOML.
    sign-off takes the path relative to the repository's root, where it runs."""
    path = Path(config).resolve()
    if not path.is_relative_to(ROOT):
        raise SpreadError(f"{config} lies outside the repository at {ROOT}, where sign-off runs")
    try:
        text = path.read_bytes().decode("utf-8")
    except IsADirectoryError:
        raise SpreadError(f"{config} is a folder, not a sign-off configuration") from None
    except OSError as error:
        raise SpreadError(f"{config} cannot be read ({error.strerror or error})") from None
    except UnicodeDecodeError as error:
        raise SpreadError(f"{config} is not UTF-8 text (byte at offset {error.start})") from None
    try:
        tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpreadError(f"{config} is not valid TOML ({error})") from None
    return path, text


def magic_config(config, folder):
    """A copy of the configuration without the extracted key, so that sign-off simulates Magic's own netlist."""
    config, text = read_config(config)
    kept = [line for line in text.splitlines() if not EXTRACTED_KEY.match(line)]
    expected, count = without_extracted(tomllib.loads(text))
    if count == 0:
        raise SpreadError(f"{config} sets no extracted netlist, so there is no merged netlist to compare")
    copy = "\n".join(kept) + "\n"
    if tomllib.loads(copy) != expected:
        raise SpreadError(f"{config}: the extracted key could not be taken out line by line")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{config.stem}_magic.toml"
    path.write_text(copy)
    return path


def sample_values(log, figures):
    text = log.read_text(errors="replace")
    values = {}
    for figure in figures:
        found = re.findall(rf"^{figure} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise SpreadError(f"{log} prints {figure} {len(found)} times, not once")
        values[figure] = float(found[0])
    return values


def read_runs(output, bench, corner, samples, figures, log_name="run.log", checked=None):
    """Each figure's values in every sample; those of checked (all if None) against the summary that
    sign-off printed."""
    summaries = [line for line in output.splitlines() if line.startswith(f"{bench} {corner} mismatch: ")]
    folders = re.findall(r"runs in (\S+)$", output, re.MULTILINE)
    if len(summaries) != 1 or len(folders) != 1:
        raise SpreadError(f"signoff printed no mismatch summary of {bench} at {corner}")
    summary = summaries[0]
    if "failed" in summary:
        raise SpreadError(f"mismatch runs failed: {summary}")

    spec = ROOT / folders[0]
    values = {figure: [] for figure in figures}
    for sample in range(1, samples + 1):
        log = spec / bench / f"{corner}_sample_{sample}" / log_name
        if not log.is_file():
            raise SpreadError(f"no log of sample {sample} at {log}")
        for figure, value in sample_values(log, figures).items():
            values[figure].append(value)

    # the logs must be the runs that sign-off summed up
    for figure in figures if checked is None else checked:
        numbers = values[figure]
        printed = re.search(rf"\b{figure}=(\S+)\.\.(\S+)\(sigma (\S+)\)", summary)
        own = (f"{min(numbers):.5g}", f"{max(numbers):.5g}", f"{statistics.stdev(numbers):.3g}")
        if not printed or tuple(float(word) for word in printed.groups()) != tuple(map(float, own)):
            raise SpreadError(f"{figure} in the logs ({', '.join(own)}) is not what signoff printed: {summary}")
    return values


def simulate(config, bench, corner, samples, figures, jobs=None, log_name="run.log", checked=None):
    config, _ = read_config(config)
    if jobs is not None and jobs < 1:
        raise SpreadError(f"{jobs} jobs for sign-off; give at least one")
    if shutil.which("signoff") is None:
        raise SpreadError("signoff is not on PATH")
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner, "--samples", str(samples)]
    if jobs:
        command += ["-j", str(jobs)]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    log = RUN_DIR / f"{config.stem}.log"
    log.write_text(result.stdout + result.stderr)

    # Exit 1 also stands for a row missed in some sample, which is a result here, not a broken run.
    if result.returncode not in (0, 1):
        raise SpreadError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return read_runs(result.stdout, bench, corner, samples, figures, log_name, checked), seconds


def compare(config=CONFIG, bench="nr", corner="slow_low_cold", samples=30, figures=FIGURES, jobs=None):
    """Runs both netlists and returns the report and whether every sigma agrees within the tolerance."""
    if samples < 2:
        raise SpreadError("a spread needs at least two samples")
    config, _ = read_config(config)
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    spreads = []
    for netlist, path in (("merged", config), ("Magic", magic_config(config, RUN_DIR))):
        values, seconds = simulate(path, bench, corner, samples, figures, jobs)
        spreads.append(Spread(netlist, values, seconds))
    merged, magic = spreads

    lines = [
        f"{bench} at {corner}, {samples} mismatch samples",
        "",
        "| figure | netlist | min | max | sigma |",
        "|---|---|---|---|---|",
    ]
    agree = True
    ratios = []
    for figure in figures:
        lines += [merged.line(figure), magic.line(figure)]
        wide = statistics.stdev(magic.values[figure])
        ratio = statistics.stdev(merged.values[figure]) / wide if wide else float("inf")
        within = abs(ratio - 1) <= TOLERANCE
        agree &= within
        ratios.append(f"sigma ratio of {figure}, merged to Magic: {ratio:.3f} ({'within' if within else 'outside'} {TOLERANCE:.0%})")
    lines += ["", *ratios]
    lines.append(f"run time: merged {merged.seconds:.0f} s, Magic {magic.seconds:.0f} s")
    text = "\n".join(lines)
    (RUN_DIR / "report.txt").write_text(text + "\n")
    return text, agree
