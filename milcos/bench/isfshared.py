"""The shared ISF held to full ISFs: the osc bench run through sign-off with its own ISF measured as well,
at the three extreme corners and in samples at the typical corner, and the two phase-noise figures compared."""

import math
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from milcos.design import ROOT
from milcos.noise.shared import AGREEMENT_DB
from milcos.bench.spread import CONFIG, SpreadError, read_config, sample_values

CORNERS = ("slow_low_cold", "slow_high_cold", "fast_high_hot")
SAMPLE_CORNER = "typical"
SAMPLES = 5
RUN_DIR = ROOT / "build" / "isf_shared_check"
REPORT = ROOT / "doc" / "isf_shared.rst"
OSC_COMMAND = re.compile(r'^(command = "\.venv/bin/python -m milcos\.bench\.osc)"$', re.MULTILINE)
OFFSETS = ("1k", "1m")
# Each run measures its own ISF besides the steady figures, about 25 CPU minutes; sign-off's time-out of the
# osc bench (30 minutes) stopped every run of the first check on a shared machine, so the copy multiplies
# sign-off's time-outs by this.
PATIENCE = 4
PRINTED = tuple(f"{kind}pn_xout_{offset}" for kind in ("", "full_") for offset in OFFSETS) + ("isf_cpu_s", "cpu_s")


class SharedError(RuntimeError):
    pass


def full_config(config, folder):
    """A copy of the sign-off configuration whose osc bench also measures each run's own ISF."""
    try:
        path, text = read_config(config)
    except SpreadError as error:
        raise SharedError(str(error)) from None
    copy, count = OSC_COMMAND.subn(r'\1 --full-isf"', text)
    if count != 1:
        raise SharedError(f"{path} names the osc bench's command {count} times, not once")
    if re.search(r"^patience\s*=", copy, re.MULTILINE):
        raise SharedError(f"{path} sets its own patience, which the copy would repeat")
    copy = f"patience = {PATIENCE}\n" + copy
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = folder / f"{path.stem}_full_isf.toml"
    written.write_text(copy)
    return written


@dataclass(frozen=True)
class Row:
    run: str
    shared: dict
    full: dict
    isf_cpu: float
    cpu: float
    failure: str = ""

    def difference(self, offset):
        """The shared form's figure minus the full ISF's, in dB."""
        return self.shared[offset] - self.full[offset]


def read_row(run, log):
    """A run's figures; a run that printed none, because its bench failed, becomes a row without figures
    that names the bench's own error, and a log that is garbled fails."""
    log = Path(log)
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise SharedError(f"{run}: {log} cannot be read ({error.strerror})") from None
    failed = re.findall(r"^osc: (.+)$", text, re.MULTILINE)
    if failed and not re.search(r"^pn_xout_1k = ", text, re.MULTILINE):
        nothing = {offset: math.nan for offset in OFFSETS}
        return Row(run, dict(nothing), dict(nothing), math.nan, math.nan, failed[-1])
    try:
        values = sample_values(log, PRINTED)
    except (SpreadError, ValueError) as error:
        raise SharedError(f"{run}: {error}") from None
    return Row(run, {offset: values[f"pn_xout_{offset}"] for offset in OFFSETS},
               {offset: values[f"full_pn_xout_{offset}"] for offset in OFFSETS}, values["isf_cpu_s"], values["cpu_s"])


def misses(rows, limit=AGREEMENT_DB):
    """(run, offset, difference) wherever the shared form lies farther than limit from the full ISF."""
    found = []
    for row in rows:
        for offset in OFFSETS:
            difference = row.difference(offset)
            if not abs(difference) <= limit:
                found.append((row.run, offset, difference))
    return found


def simulate(config, corner, samples, jobs, out):
    """One signoff sim of the osc bench; each run's name and the log that its command wrote."""
    if shutil.which("signoff") is None:
        raise SharedError("signoff is not on PATH")
    command = ["signoff", "sim", str(Path(config).relative_to(ROOT)), "osc", "--corner", corner, "--samples",
               str(samples), "--out", str(Path(out).relative_to(ROOT)), "-j", str(max(1, jobs))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (Path(out).parent / f"{Path(out).name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SharedError(f"signoff sim of osc at {corner} exited {result.returncode}; see {out}.log")
    names = [corner] if samples == 0 else [f"{corner}_sample_{number}" for number in range(1, samples + 1)]
    if samples:
        names.insert(0, corner)
    logs = []
    for name in names:
        log = Path(out) / "spec" / "osc" / name / "command.log"
        if not log.is_file():
            raise SharedError(f"signoff sim left no log of {name} at {log}")
        logs.append((name, log))
    return logs


def work_of(corners, samples):
    return [(corner, 0) for corner in corners] + ([(SAMPLE_CORNER, samples)] if samples else [])


def run_check(config=CONFIG, corners=CORNERS, samples=SAMPLES, jobs=1, folder=RUN_DIR):
    """Every run's row, in the order of the corners and then the samples, and the wall time."""
    started = time.monotonic()
    copy = full_config(config, folder)
    work = work_of(corners, samples)
    with ThreadPoolExecutor(max_workers=max(1, min(int(jobs), len(work)))) as pool:
        found = list(pool.map(lambda item: simulate(copy, item[0], item[1], jobs, Path(folder) / f"{item[0]}_{item[1]}"),
                              work))
    rows = [read_row(name, log) for logs in found for name, log in logs]
    return rows, time.monotonic() - started


def report(rows, seconds, command, limit=AGREEMENT_DB):
    missed = misses(rows, limit)
    isf_cpu = sum(row.isf_cpu for row in rows if not row.failure)
    lines = [f".. Generated by {command}; do not edit.", "",
             f"``{command}`` ran the ``osc`` bench through ``signoff sim`` with each run's own ISF measured as well, "
             f"and compared the phase noise at XOUT of the shared form with that of the full ISF. The full ISFs took "
             f"{isf_cpu:.0f} CPU s in all, and the check {seconds:.0f} s of wall time.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Run", "     - 1 kHz shared", "     - 1 kHz full", "     - 1 MHz shared", "     - 1 MHz full",
             "     - Apart (1 kHz / 1 MHz, dB)", "     - Full ISF CPU s"]
    for row in rows:
        if row.failure:
            lines += [f"   * - {row.run}", "     - none", "     - none", "     - none", "     - none",
                      f"     - the run failed: {row.failure}", "     - none"]
            continue
        lines += [f"   * - {row.run}", f"     - {row.shared['1k']:.2f}", f"     - {row.full['1k']:.2f}",
                  f"     - {row.shared['1m']:.2f}", f"     - {row.full['1m']:.2f}",
                  f"     - {row.difference('1k'):+.2f} / {row.difference('1m'):+.2f}", f"     - {row.isf_cpu:.0f}"]
    lines.append("")
    if missed:
        failed = {row.run for row in rows if row.failure}
        lines += [f"Miss: at {run} the run gave no figures to compare." for run in sorted(failed)]
        lines += [f"Miss: at {run} the shared form lies {difference:+.2f} dB from the full ISF at "
                  f"{'1 kHz' if offset == '1k' else '1 MHz'}, beyond {limit:g} dB." for run, offset, difference in missed
                  if run not in failed]
    else:
        lines.append(f"Every run is within {limit:g} dB at both offsets.")
    return "\n".join(lines) + "\n", missed

