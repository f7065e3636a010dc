"""Command line: python3 -m sorge COMMAND --kit KIT."""

import argparse
import sys

from sorge.kits import UnknownKit, load_kit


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
    for path in write_layouts(kit):
        print(f"wrote {path}")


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
    except (UnknownKit, KitIncomplete) as error:
        print(f"sorge: {error}", file=sys.stderr)
        return 2
