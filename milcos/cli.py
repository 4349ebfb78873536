"""The milcos command."""

import argparse
import sys
from pathlib import Path

from milcos.design import DESIGN_POINT, DesignError, load_design
from milcos.layout.magic import LayoutError


def netlist(arguments):
    from milcos.schematic import write_all

    for path in write_all(arguments.design):
        print(f"wrote {path}")


def layout(arguments):
    from milcos.layout import load_caps, pierce_core

    design = load_design(arguments.design)
    generators = {"pierce_core": pierce_core.generate, "load_caps": load_caps.generate}
    for cell in arguments.cells or generators:
        if cell not in generators:
            raise DesignError(f"no layout generator for {cell}")
        print(f"wrote {generators[cell](design)}")


def extract(arguments):
    from milcos.layout.extract import extract as extract_cell

    for cell in arguments.cells or ("pierce_core", "load_caps"):
        print(f"wrote {extract_cell(cell)}")


def timing(arguments):
    from milcos.timing import run_timing

    run_timing(arguments.report, arguments.extracted)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="milcos")
    parser.add_argument("--design", type=Path, default=DESIGN_POINT, help="design point (TOML)")
    commands = parser.add_subparsers(dest="command", required=True)

    commands.add_parser("netlist", help="write the schematic netlists into build/netlist").set_defaults(run=netlist)

    layout_parser = commands.add_parser("layout", help="write the layouts into build/layout")
    layout_parser.add_argument("cells", nargs="*")
    layout_parser.set_defaults(run=layout)

    extract_parser = commands.add_parser("extract", help="extract the layouts with merged fingers for simulation")
    extract_parser.add_argument("cells", nargs="*")
    extract_parser.set_defaults(run=extract)

    timing_parser = commands.add_parser("timing", help="time the crystal transient on the extracted core")
    timing_parser.add_argument("--report", type=Path, default=None)
    timing_parser.add_argument("--extracted", type=Path, default=None, help="folder of extracted netlists")
    timing_parser.set_defaults(run=timing)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (DesignError, LayoutError) as error:
        print(f"milcos: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
