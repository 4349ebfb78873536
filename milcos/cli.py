"""The milcos command."""

import argparse
import math
import os
import sys
import time
from pathlib import Path

from milcos.design import DESIGN_CRYSTAL, DESIGN_POINT, ROOT, DesignError, load_crystal, load_design
from milcos.sim.corners import corner as named_corner, load_corners
from milcos.sim.envelope import EnvelopeError
from milcos.sim.spice import SpiceError, model_lines
from milcos.sim.steady import OscError
from milcos.sim.timing import TimingError, run_timing
from milcos.model import proof as proof_runs, ptat
from milcos.model.block import views
from milcos.model.negres import ModelError
from milcos.model.predict import block_point, first_preset, operating_point, plot_path, reachable_load, summary
from milcos.model.predict import plot as plot_curve
from milcos.model.tables import TABLES, TableError, build_tables
from milcos.noise import isfbench, isfcheck, shared as shared_isf
from milcos.noise.isf import TAIL, IsfError, load as load_isf, load_preset
from milcos.noise.isfcheck import CheckError
from milcos.noise.phasenoise import PhaseNoiseError
from milcos.noise.sources import SourceError
from milcos.bench import isfshared, osc, osclong, quiet as quiet_runs, spread as spread_runs
from milcos.bench.isfshared import SharedError
from milcos.bench.quiet import QuietError
from milcos.bench.spread import SpreadError
from milcos.layout import load_caps, pierce_core, pierce_xo, ptat_bias, quiet_bias
from milcos.layout.checker import RULES, run_checks
from milcos.layout.extract import MERGED_DIR, UNMERGED_DIR, extract as extract_cell
from milcos.layout.magic import LAYOUT_DIR, LayoutError

NETLIST_FILE = ROOT / "build" / "netlist" / "pierce_xo.spice"
EXTRACTED_DIR = ROOT / "build" / "extracted_merged"
SECOND_CRYSTAL = ROOT / "tests" / "cases" / "crystal_second.toml"
CELLS = ("pierce_core", "load_caps", "ptat_bias", "quiet_bias", "pierce_xo")


class Parser(argparse.ArgumentParser):
    """argparse that reports a bad argument on one milcos: line, as every other failure is reported."""

    def error(self, message):
        command = self.prog.removeprefix("milcos").strip()
        self.exit(2, f"milcos: {command + ': ' if command else ''}{message}\n")


# argument types

def jobs(text):
    """Runs side by side: a whole number, 0 for every core."""
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of jobs") from None
    if count < 0:
        raise argparse.ArgumentTypeError(f"{count} jobs; give 1 or more, or 0 for every core")
    return count or os.cpu_count() or 1


def count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value}; give at least 1")
    return value


def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text}; give a finite number above zero")
    return value


# checks made before any simulation

def output_file(path, what):
    """A file that a command writes at its end: its folder must exist and it must not be a folder itself."""
    if path.is_dir():
        raise DesignError(f"{path} is a folder, not a file for the {what}")
    if not path.parent.is_dir():
        raise DesignError(f"{path.parent} is not a folder, so the {what} cannot be written")
    if not os.access(path.parent, os.W_OK):
        raise DesignError(f"{path.parent} cannot be written, so the {what} cannot be either")
    return path


def chosen_views(extracted):
    """The extracted cells given, or the default folder with the schematic as a fallback."""
    if extracted is None:
        return views(EXTRACTED_DIR)
    return views(extracted, required=True)


# commands

def netlist(arguments):
    # hdl21 takes about 1.5 s to import, which no other command should pay
    from milcos.schematic import write_all

    for path in write_all(arguments.design):
        print(f"wrote {path}")


def layout(arguments):
    design = load_design(arguments.design)
    generators = {
        "pierce_core": pierce_core.generate,
        "load_caps": load_caps.generate,
        "ptat_bias": ptat_bias.generate,
        "quiet_bias": quiet_bias.generate,
        "pierce_xo": pierce_xo.generate,
    }
    for cell in arguments.cells or generators:
        if cell not in generators:
            raise DesignError(f"no layout generator for {cell}")
        print(f"wrote {generators[cell](design)}")


def extract(arguments):
    folder = UNMERGED_DIR if arguments.unmerged else MERGED_DIR
    for cell in arguments.cells or CELLS:
        print(f"wrote {extract_cell(cell, out_dir=folder, merge=not arguments.unmerged)}")


def models(arguments):
    if arguments.temp is not None:
        lines = model_lines(arguments.name, arguments.temp, arguments.res or "nom", arguments.cap or "nom")
    else:
        if arguments.res or arguments.cap:
            raise DesignError("--res and --cap go with a process and a temperature; a corner carries its own")
        corners = {corner.name: corner for corner in load_corners()}
        if arguments.name not in corners:
            raise DesignError(f"no corner named {arguments.name}; give one of {', '.join(corners)}, "
                              "or a process and a temperature")
        where = corners[arguments.name]
        lines = model_lines(where.process, where.temp, where.res, where.cap)
    print("\n".join(lines))


def predict(arguments):
    design = load_design(arguments.design)
    crystal = load_crystal(arguments.crystal)
    where = named_corner(arguments.corner)
    path = plot_path(arguments.plot, f"{arguments.crystal.stem}_{where.name}.png")
    if arguments.reference is None:
        point = block_point(design, crystal, where, chosen_views(arguments.extracted))
    else:
        point = operating_point(design, crystal, where, arguments.reference)
    reachable_load(design, crystal, where, point)
    print(summary(design, crystal, where, point))
    print(f"wrote {plot_curve(crystal, where, point, path)}")


def proof(arguments):
    if arguments.crystal:
        crystals = {}
        for path in arguments.crystal:
            name = path.stem if path.stem not in crystals else f"{path.stem}_{len(crystals)}"
            crystals[name] = load_crystal(path)
    else:
        crystals = {"design": load_crystal(), "second": load_crystal(SECOND_CRYSTAL)}
    design = load_design(arguments.design)
    chosen = chosen_views(arguments.extracted)
    points = proof_runs.prove(design, crystals, workers=arguments.jobs)
    points += proof_runs.prove_block(design, crystals, chosen=chosen, workers=arguments.jobs)
    text = proof_runs.report(points)
    proof_runs.RUN_DIR.mkdir(parents=True, exist_ok=True)
    (proof_runs.RUN_DIR / "report.txt").write_text(text + "\n")
    print(text)
    misses = [point.key for point in points if point.misses]
    print(f"{len(points) - len(misses)} of {len(points)} points within tolerance")
    if misses:
        print(f"milcos: outside the tolerance: {', '.join(misses)}", file=sys.stderr)
        raise SystemExit(2)


def tables(arguments):
    paths = build_tables(workers=arguments.jobs)
    for path in paths:
        print(f"wrote {path}")
    print((TABLES / "timing.txt").read_text(), end="")


def ptat_op(arguments):
    corners = [named_corner(name) for name in arguments.corner] or None
    if arguments.budget:
        where = named_corner(arguments.budget)
        text = ptat.budget_report(where, ptat.mismatch_budget(where, arguments.netlist))
    else:
        text = ptat.report(ptat.operating_points(corners, netlist=arguments.netlist, jobs=arguments.jobs,
                                                 samples=arguments.samples))
    ptat.RUN_DIR.mkdir(parents=True, exist_ok=True)
    (ptat.RUN_DIR / "report.txt").write_text(text + "\n")
    print(text)


def timing(arguments):
    run_timing(arguments.report, arguments.extracted)


def spread(arguments):
    named_corner(arguments.corner)
    text, agree = spread_runs.compare(arguments.config, arguments.bench, arguments.corner, arguments.samples,
                                      jobs=arguments.jobs)
    print(text)
    if not agree:
        print("milcos: the merged netlist's spread differs from Magic's by more than the tolerance", file=sys.stderr)
        raise SystemExit(2)


def mc_osc(arguments):
    named_corner(arguments.corner)
    table = output_file(arguments.table or Path(str(osc.TABLE).format(corner=arguments.corner)), "table")
    spread_runs.RUN_DIR.mkdir(parents=True, exist_ok=True)
    values, seconds = spread_runs.simulate(spread_runs.CONFIG, "osc", arguments.corner, arguments.samples,
                                           osc.MISMATCH_FIGURES, arguments.jobs, "command.log", osc.SUMMED)
    command = f"make mc-osc CORNER={arguments.corner} SAMPLES={arguments.samples}"
    text, misses = osc.mismatch_table(values, arguments.corner, command, osc.swing_limit())
    table.write_text(text)
    print(text, end="")
    print(f"wrote {table} in {seconds:.0f} s")
    if misses:
        print(f"listed misses: samples {', '.join(map(str, misses))} under the swing limit")


def quiet(arguments):
    corners = [named_corner(name) for name in arguments.corner] if arguments.corner else load_corners()
    if arguments.table:
        output_file(arguments.table, "table")
    results = quiet_runs.run_corners(corners, arguments.extracted / "pierce_xo.spice", jobs=arguments.jobs)
    command = "make quiet" if not arguments.corner else "milcos quiet " + " ".join(
        f"--corner {name}" for name in arguments.corner)
    text, misses = quiet_runs.table(results, command)
    print(text, end="")
    if not arguments.corner or arguments.table:
        path = arguments.table or quiet_runs.TABLE
        path.write_text(text)
        print(f"wrote {path}")
    if misses:
        print(f"milcos: {len(misses)} quiet-bias limits missed", file=sys.stderr)
        raise SystemExit(2)


def extracted_block(arguments):
    """The crystal, the corner and the extracted block's netlist that an ISF command runs on."""
    crystal = load_crystal(arguments.crystal)
    where = named_corner(arguments.corner)
    netlist = arguments.extracted / "pierce_xo.spice"
    if not netlist.is_file():
        raise DesignError(f"no extracted block at {netlist}; run 'make layouts'")
    return crystal, where, netlist


def corner_header(folder, where):
    header = folder / "header.spice"
    header.write_text("\n".join(model_lines(where.process, where.temp, where.res, where.cap)) + "\n")
    return header


def isf(arguments):
    design = load_design(arguments.design)
    crystal, where, netlist = extracted_block(arguments)
    if arguments.shared and where.name != shared_isf.SHARED_CORNER:
        raise DesignError(f"the shared ISF is measured at {shared_isf.SHARED_CORNER}, not at {where.name}")
    folder = isfbench.RUN_DIR / where.name
    folder.mkdir(parents=True, exist_ok=True)
    path = plot_path(arguments.plot or folder, f"isf_{where.name}.png")
    header = corner_header(folder, where)
    preset = first_preset(crystal, where.name, design)
    result = isfbench.phase_noise(header, netlist, crystal, where.vdd, where.process, where.temp, folder, preset,
                                  jobs=arguments.jobs, tail=arguments.tail)
    swings = isfbench.charge_swings(design, crystal, where, {node: response.amplitude
                                                             for node, response in result.isf.responses.items()})
    text = "\n".join(isfbench.report(result, swings))
    (folder / "report.txt").write_text(text + "\n")
    if arguments.shared:
        print(f"wrote {shared_isf.save_shared(result.isf, shared_isf.SHARED, result.preset, where.name, netlist)}")
    print(text)
    for name, value in result.figures.items():
        print(f"{name} = {value:.2f}")
    print(f"cpu_s = {result.cpu_s:.1f}")
    print(f"points = {result.points}")
    print(f"wrote {isfbench.plot(result, swings, where.name, path)}")


def isf_check(arguments):
    started = time.monotonic()
    crystal, where, netlist = extracted_block(arguments)
    low, high = arguments.band
    isfcheck.planned_band(low, high, arguments.record)
    if arguments.report:
        output_file(arguments.report, "report")
    folder = isfbench.RUN_DIR / f"check_{arguments.crystal.stem}_{where.name}"
    folder.mkdir(parents=True, exist_ok=True)
    header = corner_header(folder, where)
    if arguments.isf:
        measured, preset, isf_cpu, isf_points = load_isf(arguments.isf), load_preset(arguments.isf), math.nan, 0
    else:
        measured, preset, isf_cpu, isf_points = isfcheck.steady_isf(header, netlist, crystal, where.vdd, where.name,
                                                                    folder, arguments.jobs)
    seeds = list(range(1, arguments.seeds + 1))
    comparison, shifts, transient_cpu, points = isfcheck.run_check(
        header, netlist, crystal, where.vdd, folder, preset, measured, (low, high), arguments.record, seeds,
        arguments.density, currents=isfcheck.DEFAULT_CURRENTS if arguments.dc else None, jobs=arguments.jobs)
    lines = isfcheck.report(comparison, shifts, isf_cpu, isf_points, transient_cpu, points, arguments.density, seeds)
    lines.append(f"wall time {time.monotonic() - started:.0f} s with {arguments.jobs} runs side by side")
    print("\n".join(lines))
    misses = []
    for judge, item in [(isfcheck.judge_noise, comparison)] + [(isfcheck.judge_dc, shift) for shift in shifts]:
        try:
            judge(item)
        except CheckError as error:
            misses.append(str(error))
    if arguments.report:
        command = " ".join(["milcos isf-check", *sys.argv[2:]]) if len(sys.argv) > 2 else "milcos isf-check"
        text = [".. Generated by make isf-long (milcos isf-check --report); do not edit.", "",
                f"``{command}`` at {where.name} for the crystal of ``{arguments.crystal.name}`` gave:", "",
                *[f"| {line}" for line in lines], ""]
        text += [f"Miss: {miss}" for miss in misses] or ["Every comparison is within its limit."]
        arguments.report.write_text("\n".join(text) + "\n")
        print(f"wrote {arguments.report}")
    if misses:
        for miss in misses:
            print(f"milcos: {miss}", file=sys.stderr)
        raise SystemExit(2)


def isf_shared_check(arguments):
    named_corner(isfshared.SAMPLE_CORNER)
    for name in arguments.corner:
        named_corner(name)
    output_file(arguments.report, "report")
    rows, seconds = isfshared.run_check(corners=arguments.corner or isfshared.CORNERS, samples=arguments.samples,
                                        jobs=arguments.jobs)
    text, missed = isfshared.report(rows, seconds, "make isf-shared-check")
    arguments.report.write_text(text)
    print(text, end="")
    print(f"wrote {arguments.report}")
    if missed:
        print(f"milcos: the shared ISF lies beyond {shared_isf.AGREEMENT_DB:g} dB of a full ISF in {len(missed)} "
              f"figure(s)", file=sys.stderr)
        raise SystemExit(2)


def osc_long(arguments):
    design = load_design(arguments.design)
    crystal, where, netlist = extracted_block(arguments)
    report = output_file(arguments.report or Path(str(osclong.REPORT).format(corner=where.name)), "report")
    folder = osclong.RUN_DIR / where.name
    folder.mkdir(parents=True, exist_ok=True)
    header = corner_header(folder, where)
    preset = first_preset(crystal, where.name, design)
    result = osclong.run_corner(header, netlist, crystal, where.vdd, where.name, preset, folder, jobs=arguments.jobs)
    command = f"make osc-long CORNER={where.name}"
    text, missed = osclong.report(result, command)
    report.write_text(text)
    print(text, end="")
    print(f"wrote {report}")
    if missed:
        for row in missed:
            print(f"milcos: the osc bench's {row.name} lies {row.worst * 100:+.3f} % from a long run, beyond its "
                  f"{osclong.LIMIT * 100:g} % settling limit", file=sys.stderr)
        raise SystemExit(2)


def check_layout(arguments):
    if not run_checks(arguments.cells, arguments.rules or RULES, arguments.layouts or LAYOUT_DIR):
        print("milcos: the layout check failed, see the FAIL lines above", file=sys.stderr)
        raise SystemExit(2)


def main(argv=None):
    parser = Parser(prog="milcos")
    parser.add_argument("--design", type=Path, default=DESIGN_POINT, help="design point (TOML)")
    commands = parser.add_subparsers(dest="command", required=True)
    cores = "ngspice runs side by side, 0 or not given for every core"

    commands.add_parser("netlist", help="write the schematic netlists into build/netlist").set_defaults(run=netlist)

    layout_parser = commands.add_parser("layout", help="write the layouts into build/layout")
    layout_parser.add_argument("cells", nargs="*")
    layout_parser.set_defaults(run=layout)

    predict_parser = commands.add_parser("predict", help="gm_crit, gm and -Re(Z) of the design point for a crystal")
    predict_parser.add_argument("--crystal", type=Path, default=DESIGN_CRYSTAL)
    predict_parser.add_argument("--corner", default="typical")
    predict_parser.add_argument("--reference", type=float, default=None,
                                help="mirror reference current in A, in place of the PTAT's")
    predict_parser.add_argument("--extracted", type=Path, default=None,
                                help="folder of the extracted cells; if not given, build/extracted_merged, or the "
                                     "schematic and no wiring where that is absent")
    predict_parser.add_argument("--plot", type=Path, default=None, help="a .png, .pdf or .svg file, or a folder")
    predict_parser.set_defaults(run=predict)

    proof_parser = commands.add_parser("proof", help="the tool's gm and -Re(Z) against ngspice, on the core and the block")
    proof_parser.add_argument("--crystal", type=Path, action="append", default=[],
                              help="a crystal file, more than once; the design and second crystals if none")
    proof_parser.add_argument("--extracted", type=Path, default=None,
                              help="folder of the extracted cells, build/extracted_merged if not given")
    proof_parser.add_argument("--jobs", type=jobs, default="0", help=cores)
    proof_parser.set_defaults(run=proof)

    models_parser = commands.add_parser("models", help="print the model lines of one corner for a deck")
    models_parser.add_argument("name", metavar="CORNER|PROCESS", help="a corner of the limits file, or a process")
    models_parser.add_argument("temp", type=float, nargs="?", default=None, help="temperature in C, with a process")
    models_parser.add_argument("--res", default=None, help="resistor corner with a process, nom if not given")
    models_parser.add_argument("--cap", default=None, help="capacitor corner with a process, nom if not given")
    models_parser.set_defaults(run=models)

    extract_parser = commands.add_parser("extract", help="extract the layouts with merged fingers for simulation")
    extract_parser.add_argument("cells", nargs="*")
    extract_parser.add_argument("--unmerged", action="store_true", help="one instance a finger, for timing")
    extract_parser.set_defaults(run=extract)

    ptat_parser = commands.add_parser("ptat-op", help="the PTAT's start-up node and kick current at every corner")
    ptat_parser.add_argument("--jobs", type=jobs, default="0", help=cores)
    ptat_parser.add_argument("--corner", action="append", default=[], help="a corner by name, more than once; all if none")
    ptat_parser.add_argument("--samples", type=int, default=0, help="mismatch samples at each corner, seeds 1 to N")
    ptat_parser.add_argument("--netlist", type=Path, default=NETLIST_FILE, help="pierce_xo schematic netlist")
    ptat_parser.add_argument("--budget", metavar="CORNER", default=None,
                             help="each fet's share of the supply current's mismatch at CORNER instead")
    ptat_parser.set_defaults(run=ptat_op)

    tables_parser = commands.add_parser("tables", help="write the gm/ID tables into build/tables")
    tables_parser.add_argument("--jobs", type=jobs, default="0", help=cores)
    tables_parser.set_defaults(run=tables)

    timing_parser = commands.add_parser("timing", help="time the crystal transient on the extracted core")
    timing_parser.add_argument("--report", type=Path, default=None)
    timing_parser.add_argument("--extracted", type=Path, default=None, help="folder of extracted netlists")
    timing_parser.set_defaults(run=timing)

    spread_parser = commands.add_parser("spread", help="mismatch spread of the merged extraction against Magic's netlist")
    spread_parser.add_argument("--config", type=Path, default=spread_runs.CONFIG,
                               help="a sign-off configuration inside the repository")
    spread_parser.add_argument("--bench", default="nr")
    spread_parser.add_argument("--corner", default="slow_low_cold")
    spread_parser.add_argument("--samples", type=int, default=30)
    spread_parser.add_argument("--jobs", type=jobs, default="0", help="sign-off's runs side by side, 0 or not given "
                                                                      "for every core")
    spread_parser.set_defaults(run=spread)

    mc_parser = commands.add_parser("mc-osc", help="the osc bench in mismatch samples at one corner, as a table")
    mc_parser.add_argument("--corner", default="slow_low_cold")
    mc_parser.add_argument("--samples", type=count, default=30)
    mc_parser.add_argument("--jobs", type=jobs, default="0", help="sign-off's runs side by side, 0 or not given for "
                                                                  "every core")
    mc_parser.add_argument("--table", type=Path, default=None, help="doc/osc_mismatch_CORNER.rst if not given")
    mc_parser.set_defaults(run=mc_osc)

    isf_parser = commands.add_parser("isf", help="the ISF at XIN and XOUT and the phase noise at XOUT, on the extracted block")
    isf_parser.add_argument("--crystal", type=Path, default=DESIGN_CRYSTAL)
    isf_parser.add_argument("--corner", default="typical")
    isf_parser.add_argument("--extracted", type=Path, default=EXTRACTED_DIR, help="folder of the extracted cells")
    isf_parser.add_argument("--jobs", type=jobs, default="0", help="sessions side by side, 0 or not given for every core")
    isf_parser.add_argument("--plot", type=Path, default=None, help="a .png, .pdf or .svg file, or a folder")
    isf_parser.add_argument("--tail", type=positive, default=TAIL,
                            help="record after the last pulse in s, at least three time constants of the slowest "
                                 f"mode; {TAIL * 1e6:g} us if not given")
    isf_parser.add_argument("--shared", action="store_true",
                            help="also save the ISF as the shared one that every osc run scales (typical corner only)")
    isf_parser.set_defaults(run=isf)

    shared_parser = commands.add_parser("isf-shared-check", help="the shared ISF's phase noise against full ISFs at "
                                                                 "the extreme corners and in samples")
    shared_parser.add_argument("--corner", action="append", default=[],
                               help="a corner by name, more than once; slow_low_cold, slow_high_cold and "
                                    "fast_high_hot if none")
    shared_parser.add_argument("--samples", type=count, default=isfshared.SAMPLES,
                               help=f"mismatch samples at the typical corner, {isfshared.SAMPLES} if not given")
    shared_parser.add_argument("--jobs", type=jobs, default="0", help=cores)
    shared_parser.add_argument("--report", type=Path, default=isfshared.REPORT)
    shared_parser.set_defaults(run=isf_shared_check)

    check_isf_parser = commands.add_parser("isf-check", help="the ISF's phase noise against transient noise, and its "
                                                           "mean against a DC current's frequency shift")
    check_isf_parser.add_argument("--crystal", type=Path, default=DESIGN_CRYSTAL)
    check_isf_parser.add_argument("--corner", default="typical")
    check_isf_parser.add_argument("--extracted", type=Path, default=EXTRACTED_DIR, help="folder of the extracted cells")
    check_isf_parser.add_argument("--band", type=positive, nargs=2, default=(0.5e6, 5e6), metavar=("LOW", "HIGH"),
                                  help="offsets in Hz over which L is compared, 0.5 to 5 MHz if not given")
    check_isf_parser.add_argument("--record", type=positive, default=40e-6,
                                  help="record of each noisy run after settling, s")
    check_isf_parser.add_argument("--seeds", type=count, default=1, help="noisy runs, each with its own seed")
    check_isf_parser.add_argument("--density", type=positive, default=1e-19,
                                  help="one-sided density of the white noise current into XOUT, A^2/Hz")
    check_isf_parser.add_argument("--dc", action="store_true", help="also the frequency shift of DC currents")
    check_isf_parser.add_argument("--jobs", type=jobs, default="0", help=cores)
    check_isf_parser.add_argument("--report", type=Path, default=None, help="a reStructuredText report of the run")
    check_isf_parser.add_argument("--isf", type=Path, default=None,
                                  help="an isf.npz saved by an earlier run for the same crystal and corner, in place of "
                                       "measuring the ISF again")
    check_isf_parser.set_defaults(run=isf_check)

    quiet_parser = commands.add_parser("quiet", help="start-up, shut-down, leakage and opening step of the quiet-bias "
                                                     "filter at every corner, on the extracted block")
    quiet_parser.add_argument("--corner", action="append", default=[], help="a corner by name, more than once; all if none")
    quiet_parser.add_argument("--extracted", type=Path, default=EXTRACTED_DIR, help="folder of the extracted cells")
    quiet_parser.add_argument("--jobs", type=jobs, default="0", help=cores)
    quiet_parser.add_argument("--table", type=Path, default=None,
                              help="the table's file, doc/quiet_bias_corners.rst when every corner is run")
    quiet_parser.set_defaults(run=quiet)

    long_parser = commands.add_parser("osc-long", help="the osc bench against its last pass run for a millisecond from "
                                                       "presets either side, on the extracted block")
    long_parser.add_argument("--crystal", type=Path, default=DESIGN_CRYSTAL)
    long_parser.add_argument("--corner", default="typical")
    long_parser.add_argument("--extracted", type=Path, default=EXTRACTED_DIR, help="folder of the extracted cells")
    long_parser.add_argument("--jobs", type=jobs, default="0", help="long runs side by side (two at most), 0 or not "
                                                                   "given for every core")
    long_parser.add_argument("--report", type=Path, default=None, help="doc/osc_long_CORNER.rst if not given")
    long_parser.set_defaults(run=osc_long)

    check_parser = commands.add_parser("check-layout", help="check centroids, end dummies and p+ rings of the layouts")
    check_parser.add_argument("cells", nargs="*", help="cells of the rules file, all of them if none")
    check_parser.add_argument("--rules", type=Path, default=None, help="signoff/layout_checks.toml if not given")
    check_parser.add_argument("--layouts", type=Path, default=None, help="folder of the GDS, build/layout if not given")
    check_parser.set_defaults(run=check_layout)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (DesignError, LayoutError, SpiceError, SpreadError, TableError, TimingError, ModelError, OscError, IsfError,
            PhaseNoiseError, SourceError, EnvelopeError, CheckError, QuietError, SharedError, OSError) as error:
        print(f"milcos: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
