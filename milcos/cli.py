"""The milcos command."""

import argparse
import sys
from pathlib import Path

from milcos.design import DESIGN_CRYSTAL, DESIGN_POINT, ROOT, DesignError, load_design

NETLIST_FILE = ROOT / "build" / "netlist" / "pierce_xo.spice"
EXTRACTED_DIR = ROOT / "build" / "extracted_merged"
SECOND_CRYSTAL = ROOT / "tests" / "cases" / "crystal_second.toml"
from milcos.layout.magic import LayoutError
from milcos.negres import ModelError
from milcos.spice import SpiceError
from milcos.osc import OscError
from milcos.isf import IsfError
from milcos.phasenoise import PhaseNoiseError
from milcos.sources import SourceError
from milcos.isfcheck import CheckError
from milcos.envelope import EnvelopeError
from milcos.spread import SpreadError
from milcos.tables import TableError
from milcos.timing import TimingError
from milcos.quiet import QuietError


def netlist(arguments):
    from milcos.schematic import write_all

    for path in write_all(arguments.design):
        print(f"wrote {path}")


def layout(arguments):
    from milcos.layout import load_caps, pierce_core, pierce_xo, ptat_bias, quiet_bias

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
    from milcos.layout.extract import MERGED_DIR, UNMERGED_DIR, extract as extract_cell

    folder = UNMERGED_DIR if arguments.unmerged else MERGED_DIR
    for cell in arguments.cells or ("pierce_core", "load_caps", "ptat_bias", "quiet_bias", "pierce_xo"):
        print(f"wrote {extract_cell(cell, out_dir=folder, merge=not arguments.unmerged)}")


def models(arguments):
    from milcos.corners import load_corners
    from milcos.spice import model_lines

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
    from milcos.block import views
    from milcos.corners import corner
    from milcos.design import load_crystal
    from milcos.predict import block_point, operating_point, plot, plot_path, summary

    design = load_design(arguments.design)
    crystal = load_crystal(arguments.crystal)
    where = corner(arguments.corner)
    path = plot_path(arguments.plot, f"{arguments.crystal.stem}_{where.name}.png")
    if arguments.reference is None:
        point = block_point(design, crystal, where, views(arguments.extracted))
    else:
        point = operating_point(design, crystal, where, arguments.reference)
    print(summary(design, crystal, where, point))
    print(f"wrote {plot(crystal, where, point, path)}")


def proof(arguments):
    from milcos.block import views
    from milcos.design import load_crystal
    from milcos.proof import RUN_DIR, prove, prove_block, report

    if arguments.crystal:
        crystals = {}
        for path in arguments.crystal:
            name = path.stem if path.stem not in crystals else f"{path.stem}_{len(crystals)}"
            crystals[name] = load_crystal(path)
    else:
        crystals = {"design": load_crystal(), "second": load_crystal(SECOND_CRYSTAL)}
    design = load_design(arguments.design)
    chosen = views(arguments.extracted)
    points = prove(design, crystals, workers=arguments.jobs)
    points += prove_block(design, crystals, chosen=chosen, workers=arguments.jobs)
    text = report(points)
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    (RUN_DIR / "report.txt").write_text(text + "\n")
    print(text)
    misses = [point.key for point in points if point.misses]
    print(f"{len(points) - len(misses)} of {len(points)} points within tolerance")
    if misses:
        print(f"milcos: outside the tolerance: {', '.join(misses)}", file=sys.stderr)
        raise SystemExit(2)


def tables(arguments):
    from milcos.tables import TABLES, build_tables

    paths = build_tables(workers=arguments.jobs)
    for path in paths:
        print(f"wrote {path}")
    print((TABLES / "timing.txt").read_text(), end="")


def ptat_op(arguments):
    from milcos.corners import corner
    from milcos.ptat import RUN_DIR, budget_report, mismatch_budget, operating_points, report

    corners = [corner(name) for name in arguments.corner] or None
    if arguments.budget:
        where = corner(arguments.budget)
        text = budget_report(where, mismatch_budget(where, arguments.netlist))
    else:
        text = report(operating_points(corners, netlist=arguments.netlist, jobs=arguments.jobs,
                                       samples=arguments.samples))
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    (RUN_DIR / "report.txt").write_text(text + "\n")
    print(text)


def timing(arguments):
    from milcos.timing import run_timing

    run_timing(arguments.report, arguments.extracted)


def spread(arguments):
    from milcos.spread import compare

    text, agree = compare(arguments.config.resolve(), arguments.bench, arguments.corner, arguments.samples)
    print(text)
    if not agree:
        print("milcos: the merged netlist's spread differs from Magic's by more than the tolerance", file=sys.stderr)
        raise SystemExit(2)


def mc_osc(arguments):
    from milcos.osc import MISMATCH_FIGURES, SUMMED, TABLE, mismatch_table, swing_limit
    from milcos.spread import RUN_DIR, CONFIG, simulate

    if arguments.samples < 1:
        raise DesignError(f"a count of {arguments.samples} samples")
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    values, seconds = simulate(CONFIG, "osc", arguments.corner, arguments.samples, MISMATCH_FIGURES,
                               arguments.jobs, "command.log", SUMMED)
    command = f"make mc-osc CORNER={arguments.corner} SAMPLES={arguments.samples}"
    text, misses = mismatch_table(values, arguments.corner, command, swing_limit())
    table = arguments.table or Path(str(TABLE).format(corner=arguments.corner))
    table.write_text(text)
    print(text, end="")
    print(f"wrote {table} in {seconds:.0f} s")
    if misses:
        print(f"listed misses: samples {', '.join(map(str, misses))} under the swing limit")


def quiet(arguments):
    from milcos.corners import corner as named_corner, load_corners
    from milcos.quiet import TABLE, run_corners, table

    corners = [named_corner(name) for name in arguments.corner] if arguments.corner else load_corners()
    if arguments.table and not arguments.table.parent.is_dir():
        raise DesignError(f"{arguments.table.parent} is not a folder")
    results = run_corners(corners, arguments.extracted / "pierce_xo.spice", jobs=arguments.jobs)
    command = "make quiet" if not arguments.corner else "milcos quiet " + " ".join(
        f"--corner {name}" for name in arguments.corner)
    text, misses = table(results, command)
    print(text, end="")
    if not arguments.corner or arguments.table:
        path = arguments.table or TABLE
        path.write_text(text)
        print(f"wrote {path}")
    if misses:
        print(f"milcos: {len(misses)} quiet-bias limits missed", file=sys.stderr)
        raise SystemExit(2)


def extracted_block(arguments):
    """The crystal, the corner and the extracted block's netlist that an ISF command runs on."""
    from milcos.corners import corner
    from milcos.design import load_crystal

    crystal = load_crystal(arguments.crystal)
    where = corner(arguments.corner)
    netlist = arguments.extracted / "pierce_xo.spice"
    if not netlist.is_file():
        raise DesignError(f"no extracted block at {netlist}; run 'make layouts'")
    return crystal, where, netlist


def corner_header(folder, where):
    from milcos.spice import model_lines

    header = folder / "header.spice"
    header.write_text("\n".join(model_lines(where.process, where.temp, where.res, where.cap)) + "\n")
    return header


def isf(arguments):
    import os

    from milcos.isf import TAIL
    from milcos.isfbench import RUN_DIR, charge_swings, phase_noise, plot, report
    from milcos.osc import first_preset
    from milcos.predict import plot_path

    design = load_design(arguments.design)
    crystal, where, netlist = extracted_block(arguments)
    folder = RUN_DIR / where.name
    folder.mkdir(parents=True, exist_ok=True)
    path = plot_path(arguments.plot or folder, f"isf_{where.name}.png")
    header = corner_header(folder, where)
    preset = first_preset(crystal, where.name)
    result = phase_noise(header, netlist, crystal, where.vdd, where.process, where.temp, folder, preset,
                         jobs=arguments.jobs or os.cpu_count() or 1, tail=arguments.tail or TAIL)
    swings = charge_swings(design, crystal, where, {node: response.amplitude
                                                    for node, response in result.isf.responses.items()})
    text = "\n".join(report(result, swings))
    (folder / "report.txt").write_text(text + "\n")
    print(text)
    for name, value in result.figures.items():
        print(f"{name} = {value:.2f}")
    print(f"cpu_s = {result.cpu_s:.1f}")
    print(f"points = {result.points}")
    print(f"wrote {plot(result, swings, where.name, path)}")


def isf_check(arguments):
    import math
    import os
    import time

    from milcos.isfcheck import (DEFAULT_CURRENTS, CheckError, judge_dc, judge_noise, report, run_check,
                                 steady_isf)
    from milcos.isfbench import RUN_DIR

    started = time.monotonic()
    crystal, where, netlist = extracted_block(arguments)
    low, high = arguments.band
    if not 0 < low < high:
        raise DesignError(f"a band from {low:g} to {high:g} Hz")
    if arguments.report and not arguments.report.parent.is_dir():
        raise DesignError(f"{arguments.report.parent} is not a folder")
    folder = RUN_DIR / f"check_{arguments.crystal.stem}_{where.name}"
    folder.mkdir(parents=True, exist_ok=True)
    header = corner_header(folder, where)
    jobs = arguments.jobs or os.cpu_count() or 1
    if arguments.isf:
        from milcos.isf import load, load_preset

        measured, preset, isf_cpu, isf_points = load(arguments.isf), load_preset(arguments.isf), math.nan, 0
    else:
        measured, preset, isf_cpu, isf_points = steady_isf(header, netlist, crystal, where.vdd, where.name, folder,
                                                           jobs)
    seeds = list(range(1, arguments.seeds + 1))
    comparison, shifts, transient_cpu, points = run_check(
        header, netlist, crystal, where.vdd, folder, preset, measured, (low, high), arguments.record, seeds,
        arguments.density, currents=DEFAULT_CURRENTS if arguments.dc else None, jobs=jobs)
    lines = report(comparison, shifts, isf_cpu, isf_points, transient_cpu, points, arguments.density, seeds)
    lines.append(f"wall time {time.monotonic() - started:.0f} s with {jobs} runs side by side")
    print("\n".join(lines))
    misses = []
    for judge, item in [(judge_noise, comparison)] + [(judge_dc, shift) for shift in shifts]:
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


def check_layout(arguments):
    from milcos.layout.checker import RULES, run_checks
    from milcos.layout.magic import LAYOUT_DIR

    if not run_checks(arguments.cells, arguments.rules or RULES, arguments.layouts or LAYOUT_DIR):
        print("milcos: the layout check failed, see the FAIL lines above", file=sys.stderr)
        raise SystemExit(2)


def jobs(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError("at least one job")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="milcos")
    parser.add_argument("--design", type=Path, default=DESIGN_POINT, help="design point (TOML)")
    commands = parser.add_subparsers(dest="command", required=True)

    commands.add_parser("netlist", help="write the schematic netlists into build/netlist").set_defaults(run=netlist)

    layout_parser = commands.add_parser("layout", help="write the layouts into build/layout")
    layout_parser.add_argument("cells", nargs="*")
    layout_parser.set_defaults(run=layout)

    predict_parser = commands.add_parser("predict", help="gm_crit, gm and -Re(Z) of the design point for a crystal")
    predict_parser.add_argument("--crystal", type=Path, default=DESIGN_CRYSTAL)
    predict_parser.add_argument("--corner", default="typical")
    predict_parser.add_argument("--reference", type=float, default=None,
                                help="mirror reference current in A, in place of the PTAT's")
    predict_parser.add_argument("--extracted", type=Path, default=EXTRACTED_DIR,
                                help="folder of the extracted cells; the schematic and no wiring if absent")
    predict_parser.add_argument("--plot", type=Path, default=None, help="a .png, .pdf or .svg file, or a folder")
    predict_parser.set_defaults(run=predict)

    proof_parser = commands.add_parser("proof", help="the tool's gm and -Re(Z) against ngspice, on the core and the block")
    proof_parser.add_argument("--crystal", type=Path, action="append", default=[],
                              help="a crystal file, more than once; the design and second crystals if none")
    proof_parser.add_argument("--extracted", type=Path, default=EXTRACTED_DIR, help="folder of the extracted cells")
    proof_parser.add_argument("--jobs", type=int, default=None, help="ngspice runs side by side, the cores if not given")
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
    ptat_parser.add_argument("--jobs", type=int, default=None, help="ngspice runs side by side, the cores if not given")
    ptat_parser.add_argument("--corner", action="append", default=[], help="a corner by name, more than once; all if none")
    ptat_parser.add_argument("--samples", type=int, default=0, help="mismatch samples at each corner, seeds 1 to N")
    ptat_parser.add_argument("--netlist", type=Path, default=NETLIST_FILE, help="pierce_xo schematic netlist")
    ptat_parser.add_argument("--budget", metavar="CORNER", default=None,
                             help="each fet's share of the supply current's mismatch at CORNER instead")
    ptat_parser.set_defaults(run=ptat_op)

    tables_parser = commands.add_parser("tables", help="write the gm/ID tables into build/tables")
    tables_parser.add_argument("--jobs", type=jobs, default=None, help="ngspice runs side by side, the cores if not given")
    tables_parser.set_defaults(run=tables)

    timing_parser = commands.add_parser("timing", help="time the crystal transient on the extracted core")
    timing_parser.add_argument("--report", type=Path, default=None)
    timing_parser.add_argument("--extracted", type=Path, default=None, help="folder of extracted netlists")
    timing_parser.set_defaults(run=timing)

    spread_parser = commands.add_parser("spread", help="mismatch spread of the merged extraction against Magic's netlist")
    spread_parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "pierce_xo.toml")
    spread_parser.add_argument("--bench", default="nr")
    spread_parser.add_argument("--corner", default="slow_low_cold")
    spread_parser.add_argument("--samples", type=int, default=30)
    spread_parser.set_defaults(run=spread)

    mc_parser = commands.add_parser("mc-osc", help="the osc bench in mismatch samples at one corner, as a table")
    mc_parser.add_argument("--corner", default="slow_low_cold")
    mc_parser.add_argument("--samples", type=int, default=30)
    mc_parser.add_argument("--jobs", type=int, default=None, help="signoff's cores, the machine's if not given")
    mc_parser.add_argument("--table", type=Path, default=None, help="doc/osc_mismatch_CORNER.rst if not given")
    mc_parser.set_defaults(run=mc_osc)

    isf_parser = commands.add_parser("isf", help="the ISF at XIN and XOUT and the phase noise at XOUT, on the extracted block")
    isf_parser.add_argument("--crystal", type=Path, default=DESIGN_CRYSTAL)
    isf_parser.add_argument("--corner", default="typical")
    isf_parser.add_argument("--extracted", type=Path, default=EXTRACTED_DIR, help="folder of the extracted cells")
    isf_parser.add_argument("--jobs", type=jobs, default=None, help="sessions side by side, the cores if not given")
    isf_parser.add_argument("--plot", type=Path, default=None, help="a .png, .pdf or .svg file, or a folder")
    isf_parser.add_argument("--tail", type=float, default=None,
                            help="record after the last pulse in s, at least three time constants of the slowest "
                                 "mode; 14 us if not given")
    isf_parser.set_defaults(run=isf)

    check_isf_parser = commands.add_parser("isf-check", help="the ISF's phase noise against transient noise, and its "
                                                           "mean against a DC current's frequency shift")
    check_isf_parser.add_argument("--crystal", type=Path, default=DESIGN_CRYSTAL)
    check_isf_parser.add_argument("--corner", default="typical")
    check_isf_parser.add_argument("--extracted", type=Path, default=EXTRACTED_DIR, help="folder of the extracted cells")
    check_isf_parser.add_argument("--band", type=float, nargs=2, default=(0.5e6, 5e6), metavar=("LOW", "HIGH"),
                                  help="offsets in Hz over which L is compared, 0.5 to 5 MHz if not given")
    check_isf_parser.add_argument("--record", type=float, default=40e-6, help="record of each noisy run after settling, s")
    check_isf_parser.add_argument("--seeds", type=jobs, default=1, help="noisy runs, each with its own seed")
    check_isf_parser.add_argument("--density", type=float, default=1e-19,
                                  help="one-sided density of the white noise current into XOUT, A^2/Hz")
    check_isf_parser.add_argument("--dc", action="store_true", help="also the frequency shift of DC currents")
    check_isf_parser.add_argument("--jobs", type=jobs, default=None, help="ngspice runs side by side, the cores if not given")
    check_isf_parser.add_argument("--report", type=Path, default=None, help="a reStructuredText report of the run")
    check_isf_parser.add_argument("--isf", type=Path, default=None,
                                  help="an isf.npz saved by an earlier run for the same crystal and corner, in place of "
                                       "measuring the ISF again")
    check_isf_parser.set_defaults(run=isf_check)

    quiet_parser = commands.add_parser("quiet", help="start-up, shut-down, leakage and opening step of the quiet-bias "
                                                     "filter at every corner, on the extracted block")
    quiet_parser.add_argument("--corner", action="append", default=[], help="a corner by name, more than once; all if none")
    quiet_parser.add_argument("--extracted", type=Path, default=EXTRACTED_DIR, help="folder of the extracted cells")
    quiet_parser.add_argument("--jobs", type=jobs, default=None, help="ngspice runs side by side, the cores if not given")
    quiet_parser.add_argument("--table", type=Path, default=None,
                              help="the table's file, doc/quiet_bias_corners.rst when every corner is run")
    quiet_parser.set_defaults(run=quiet)

    check_parser = commands.add_parser("check-layout", help="check centroids, end dummies and p+ rings of the layouts")
    check_parser.add_argument("cells", nargs="*", help="cells of the rules file, all of them if none")
    check_parser.add_argument("--rules", type=Path, default=None, help="signoff/layout_checks.toml if not given")
    check_parser.add_argument("--layouts", type=Path, default=None, help="folder of the GDS, build/layout if not given")
    check_parser.set_defaults(run=check_layout)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (DesignError, LayoutError, SpiceError, SpreadError, TableError, TimingError, ModelError, OscError, IsfError,
            PhaseNoiseError, SourceError, EnvelopeError, CheckError, QuietError, OSError) as error:
        print(f"milcos: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
