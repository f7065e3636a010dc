"""Command line: python3 -m sorge COMMAND --kit KIT."""

import argparse
import sys

from sorge.kits import KitError, load_kit
from sorge.netlist import TopologyError
from sorge.gmid.table import TableError
from sorge.sizing.device import SizingError
from sorge.spec import SpecError


class KitIncomplete(Exception):
    pass


def _block_kit(name):
    """A kit that describes the block, not only its tables."""
    kit = load_kit(name)
    missing = [section for section in ("resistors", "mim", "layers", "rules") if section not in kit]
    if missing:
        raise KitIncomplete(f"kit {name} does not describe the block yet (no {', '.join(missing)} in "
                            f"kits/{name}.toml); only its gm/ID tables can be built")
    return kit


def _netlist(args):
    from sorge.netlist import write_netlist

    kit = _block_kit(args.kit)
    path = write_netlist(kit)
    print(f"wrote {path}")


def _layout(args):
    from sorge.layout import write_layouts

    kit = _block_kit(args.kit)
    paths = write_layouts(kit)
    if not paths:
        print(f"the layout generators do not draw {kit['name']} yet; no layout written")
    for path in paths:
        print(f"wrote {path}")


def _design(args):
    from sorge.design import design

    from sorge.sizing.predict import short_of
    from sorge.spec import load_spec

    kit = _block_kit(args.kit)
    path, margins, traded, notes = design(args.spec, kit)
    print(f"wrote {path.parent / 'sizes.toml'}, predictions.csv, the netlist, the layout and {path.name}")
    wanted = load_spec(args.spec)["sizing"]["margin_db"]
    short = short_of(margins, wanted)
    print(f"predicted rows under {wanted:g} dB of margin (gain, NF, IIP3) or under their target: "
          f"{len(short)} of {len(margins)}")
    for row, corner, value, unit in short:
        print(f"  {row} at {corner}: {value:+.2f} {unit}")
    print("worst predicted margins of the rows R_FB trades, at its choice: "
          + ", ".join(f"{row} {value:.2f} dB" for row, value in traded.items()))
    for note in notes:
        print(f"  {note}")


def _report(args):
    from sorge.report import main as report_main

    return report_main([args.spec, "--kit", args.kit])


def _tables(args):
    from sorge.gmid.build import main as build_tables

    return build_tables(["--kit", args.kit] + (["--force"] if args.force else []))


def _check_layout(args):
    from sorge.checks.shield import check_shield

    problems = check_shield(args.gds, args.cell)
    if problems:
        for problem in problems:
            print(f"layout check: {problem}")
        print("LAYOUT CHECK FAIL")
        return 1
    print("LAYOUT CHECK PASS")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sorge")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write the block's SPICE netlist")
    netlist.add_argument("--kit", required=True)
    netlist.set_defaults(run=_netlist)

    layout = commands.add_parser("layout", help="write the GDS of every drawn cell")
    layout.add_argument("--kit", required=True)
    layout.set_defaults(run=_layout)

    design = commands.add_parser("design", help="predict the figures and write sizes, netlist, layout and manifest")
    design.add_argument("spec")
    design.add_argument("--kit", required=True)
    design.set_defaults(run=_design)

    report = commands.add_parser("report", help="the last sign-off run beside the predictions")
    report.add_argument("spec")
    report.add_argument("--kit", required=True)
    report.set_defaults(run=_report)

    tables = commands.add_parser("tables", help="build the kit's gm/ID tables")
    tables.add_argument("--kit", required=True)
    tables.add_argument("--force", action="store_true")
    tables.set_defaults(run=_tables)

    check = commands.add_parser("check-layout", help="LO shield check on a GDS")
    check.add_argument("gds")
    check.add_argument("--cell", default=None)
    check.set_defaults(run=_check_layout)

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except (KitError, KitIncomplete, TopologyError, SpecError, SizingError, TableError) as error:
        print(f"sorge: {error}", file=sys.stderr)
        return 2
