import argparse
import sys
import tomllib
from pathlib import Path

from diggmid import netlist
from diggmid.layout import leaf
from diggmid.pdk import Pdk, PdkError


def read_design(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SystemExit(f"diggmid: design file {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise SystemExit(f"diggmid: design file {path} cannot be read: {error}") from None


def build_leaves(args):
    design = read_design(args.design)
    cells = design.get("leaf")
    if not cells:
        raise SystemExit(f"diggmid: design file {args.design} lists no [leaf.*] cells")
    pdk = Pdk()
    out = Path(args.out)
    for name, entry in cells.items():
        if args.cells and name not in args.cells:
            continue
        try:
            layout, cell, record = leaf.draw(name, entry["device"], float(entry["w"]), float(entry["l"]), pdk)
        except KeyError as error:
            raise SystemExit(f"diggmid: leaf cell {name} has no {error.args[0]}") from None
        leaf.write(record, layout, cell, out / "gds" / f"{name}.gds", out / "cells" / f"{name}.json")
        netlist.write_leaf(record, out / "spice" / f"{name}.spice")
        print(f"{name}: {record.device} W={record.w} L={record.l} pitch {record.pitch[0]} x {record.pitch[1]} um")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="diggmid")
    commands = parser.add_subparsers(dest="command", required=True)

    leaves = commands.add_parser("leaf", help="draw the leaf cells of a design and write their netlists")
    leaves.add_argument("--design", default="designs/ota.toml")
    leaves.add_argument("--out", default="build")
    leaves.add_argument("cells", nargs="*")
    leaves.set_defaults(run=build_leaves)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except PdkError as error:
        print(f"diggmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
