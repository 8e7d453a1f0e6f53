import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from . import IteraError, cells, kit
from .build import build


def command_cells(args):
    if args.only and args.batch:
        raise IteraError("give --only or --batch, not both")
    if args.only:
        names, batch = args.only, None
    else:
        batch = args.batch or "core"
        names = cells.drawn(cells.batch(batch))
    return build(names, Path("build"), batch)


def command_check(args):
    config = Path("signoff") / f"{args.batch}.toml"
    cells.batch(args.batch)
    if not config.is_file():
        raise IteraError(f"no sign-off configuration {config}")
    if not shutil.which("signoff"):
        raise IteraError("'signoff' is not on PATH")
    result = subprocess.run(["signoff", "run", str(config), "--only", "drc,abutment,lvs,lef,original"])
    return result.returncode


def command_char(args):
    from .char import run, views
    path, wall, cpu = run.run(args.config, args.corner, only=args.only, cores=args.cores, vdd=args.vdd)
    print(f"{path}: {wall:.1f} s wall, {cpu / 60:.2f} CPU-minutes")
    # Views come from the corners at their own supplies only
    if args.config != "kitref" and run.deck.corner(args.corner, args.vdd) == run.deck.corner(args.corner):
        for written in views.write(args.config):
            print(written)
    return 0


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"itera: {message}", file=sys.stderr)
        sys.exit(2)


def main(argv=None):
    parser = Parser(prog="python -m itera", description="itera-carry cell library")
    parser.add_argument("--kit", default=kit.KIT, help="process kit under PDK_ROOT")
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("cells", help="generate cells into build/")
    one.add_argument("--only", nargs="+", metavar="CELL")
    one.add_argument("--batch")
    two = sub.add_parser("check", help="drc, abutment, lvs, lef and original through signoff")
    two.add_argument("--batch", default="core")
    three = sub.add_parser("char", help="characterise the extracted cells into build/lib")
    three.add_argument("--corner", required=True, help="a corner of corners/, typ or slow")
    three.add_argument("--only", nargs="+", metavar="CELL")
    three.add_argument("--vdd", type=float, help="supply in V, 0.8 to 1.5; the corner file's own by default")
    three.add_argument("--config", default="core", help="sign-off configuration whose cells are characterised")
    three.add_argument("--cores", type=int, help="ngspice sessions at once; every core by default")
    args = parser.parse_args(argv)
    try:
        kit.root(args.kit)
        if args.command == "cells":
            command_cells(args)
            code = 0
        elif args.command == "char":
            code = command_char(args)
        else:
            code = command_check(args)
    except IteraError as error:
        print(f"itera: {error}", file=sys.stderr)
        return 1
    return code


if __name__ == "__main__":
    sys.exit(main())
