import argparse
import shutil
import subprocess
import sys
import tomllib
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
        names = cells.batch(batch)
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
    levers = () if args.plain else run.deck.LEVERS
    path, wall, cpu = run.run(args.config, args.corner, only=args.only, cores=args.cores, vdd=args.vdd,
                              levers=levers)
    print(f"{path}: {wall:.1f} s wall, {cpu / 60:.2f} CPU-minutes")
    # Views come from the corners at their own supplies only
    own_supply = run.deck.corner(args.corner, args.vdd) == run.deck.corner(args.corner)
    if args.config != "kitref" and own_supply and set(levers) == set(run.deck.LEVERS):
        for written in views.write(args.config):
            print(written)
    return 0


def command_ro(args):
    from . import ring, ringflow
    from .bench import ring as bench
    from .char import deck
    for tool in ("openroad", "signoff", "ngspice", "sta"):
        if not shutil.which(tool):
            raise IteraError(f"'{tool}' is not on PATH; itera ro needs it")
    chosen = ring.style(args.adder)
    count = ring.stages(args.stages)
    corner = deck.corner(args.corner)
    name = ring.name(chosen, count)
    out = ringflow.folder(chosen)

    # LAYOUT AND EXTRACTION
    ringflow.netlists(chosen, count, out)
    ringflow.layout(chosen, count, out)
    config = out / f"{name}.toml"
    config.write_text(extraction(chosen, count, out))
    result = subprocess.run(["signoff", "extract", str(config), name], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
        raise IteraError(f"signoff extract failed: {tail[0]}")

    # SIMULATION AND PREDICTION
    header = out / f"{corner.key}.header.spice"
    header.write_text(deck.header_file(corner))
    found = bench.measure(chosen, Path("build") / "extracted" / f"{name}.spice", header, corner.vdd, corner.name,
                          out / corner.key, count, out.parent)
    figures = found.figures()
    print(f"{name} at {corner.name}: {figures[f'{chosen.name}_periods']} whole periods")
    measured = figures.get(f"{chosen.name}_period_ps", "none, the ring did not start")
    print(f"measured period  {measured} ps")
    print(f"predicted period {figures[f'{chosen.name}_predicted_ps']} ps (OpenSTA, "
          f"{'with' if found.prediction.wires else 'without'} OpenROAD's parasitics)")
    if found.gap is None:
        raise IteraError(f"{name} did not oscillate, so no gap")
    print(f"gap              {found.gap:+.2f} % (predicted less measured, over measured)")
    return 0


def extraction(chosen, count, out):
    """A configuration of the ring alone, with the library's cells for its subcircuits, for signoff extract. It
    includes the locked limits of itera, whose cells and rows it does not change."""
    from . import ring
    library = tomllib.loads((Path("signoff") / "itera.toml").read_text())["library"]
    name = f"ring_{chosen.name}_{count}"
    cells = ", ".join(f'"{cell}"' for cell in library["cells"])
    return "\n".join([
        'include = "signoff/itera.limits.toml"', "", "[library]", f"cells = [{cells}]",
        f'layout = "{library["layout"]}"', f'schematic = "{library["schematic"]}"', "", "[[cell]]",
        f'name = "{name}"', "row = false", f'layout = "{out / (name + ".gds")}"',
        f'schematic = "{out / (name + ".cdl")}"', f'ports = "{" ".join(ring.ports(chosen))}"', 'bench = "ring"',
        'reason = "an oscillator has no logic"', 'verilog = ""', ""])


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
    three.add_argument("--cores", type=int, help="ngspice sessions at once; every usable core by default")
    three.add_argument("--plain", action="store_true", help="without the levers, into build/plain")
    sub.add_parser("views", help="copy the views in build/ into lef/, lib/, verilog/ and datasheets/")
    four = sub.add_parser("ro", help="lay out, extract and simulate a ring oscillator, with OpenSTA's period")
    four.add_argument("--adder", required=True, help="ring style: it_fa21, it_fa20tg, or kit for sg13g2_xor2_1 "
                                                       "and sg13g2_nand2_1")
    four.add_argument("--stages", type=int, default=9, help="odd, at least 3")
    four.add_argument("--corner", default="typ", help="a corner of corners/, typ or slow")
    args = parser.parse_args(argv)
    try:
        kit.root(args.kit)
        if args.command == "cells":
            command_cells(args)
            code = 0
        elif args.command == "char":
            code = command_char(args)
        elif args.command == "ro":
            code = command_ro(args)
        elif args.command == "views":
            from . import views
            print(f"{len(views.copy())} views copied")
            code = 0
        else:
            code = command_check(args)
    except IteraError as error:
        print(f"itera: {error}", file=sys.stderr)
        return 1
    return code


if __name__ == "__main__":
    sys.exit(main())
