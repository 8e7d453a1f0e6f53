import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import IteraError, kit, lef, ring

FLOW = Path(__file__).resolve().parents[1] / "flow"
BUILD = Path("build")
GENERATOR = "python -m itera.ringflow"
STAGES = 9
DIRECTIONS = {ring.ENABLE: "input", "OUT": "output", "VDD": "power", "VSS": "ground"}
UTILIZATION = {"it_fa21": 80, "it_fa20tg": 80, "kit": 80}  # percent
RESULTS = (".odb", ".def", ".gds", ".spef", ".routed.v", ".lef")
SUMMARY = re.compile(r"^floorplan:|Number of violations|stdCellPinNoAp|Total wire length =|ANT-000|Design area")


@dataclass(frozen=True)
class Rows:
    config: str  # PLATFORM_CONFIG of flow/platform, empty for our own rows
    lefs: tuple
    liberty: tuple
    cells: Path  # GDS that holds every placed cell


def rows(chosen):
    if chosen.kit:
        library = kit.root() / "libs.ref" / "sg13g2_stdcell"
        return Rows("kit", (library / "lef" / "sg13g2_stdcell.lef",),
                    (library / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",), library / "gds" / "sg13g2_stdcell.gds")
    liberty = tuple(BUILD / "lib" / f"itera_{batch}_typ_1p20V_25C.lib" for batch in ring.batches(chosen))
    return Rows("", (BUILD / "lef" / "itera.lef",), liberty, BUILD / "itera.gds")


def tech_lef():
    return kit.root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


def folder(chosen):
    return BUILD / "ring" / chosen.name


def results(out, top):
    return [out / f"{top}{suffix}" for suffix in RESULTS]


def clear(out, top):
    for path in results(out, top) + [out / "route_drc.rpt"]:
        path.unlink(missing_ok=True)


# NETLISTS
def netlists(chosen, count, out):
    """The ring's Verilog and CDL, the Verilog checked before it is written."""
    top = ring.name(chosen, count)
    text = ring.verilog(chosen, count)
    ring.check(text, chosen, source=top)
    schematic = ring.cdl(chosen, count)
    out.mkdir(parents=True, exist_ok=True)
    clear(out, top)
    (out / f"{top}.v").write_text(text)
    (out / f"{top}.cdl").write_text(schematic)
    return [out / f"{top}.v", out / f"{top}.cdl"]


# PLACE AND ROUTE
def place_and_route(chosen, count, out, utilization=None):
    """Places, routes and extracts the netlist that out holds with flow/platform/block.tcl. The previous results
    go first, and nothing of a failed run stays."""
    top = ring.name(chosen, count)
    clear(out, top)
    netlist = out / f"{top}.v"
    if not netlist.is_file():
        raise IteraError(f"no netlist {netlist}: run python -m itera.ringflow netlist first")
    found = ring.check(netlist.read_text(), chosen, source=str(netlist))
    if found != count:
        raise IteraError(f"{netlist} holds {found} stages, not {count}")

    settings = rows(chosen)
    tech = tech_lef()
    if not os.environ.get("FLOW_HOME"):
        raise IteraError("FLOW_HOME is not set; it must name the ORFS flow folder for the extraction rules")
    rules = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "rcx_patterns.rules"
    for path in (tech, *settings.lefs, *settings.liberty, rules):
        if not path.is_file():
            raise IteraError(f"no file {path}")
    environment = dict(os.environ, TECH_LEF=str(tech), LEFS=" ".join(map(str, settings.lefs)),
                       LIBERTY=" ".join(map(str, settings.liberty)), NETLIST=str(netlist), TOP=top,
                       PINS=str(FLOW / "ring" / "pins.tcl"),
                       UTILIZATION=str(utilization or UTILIZATION[chosen.name]), OUT=str(out),
                       PLATFORM_CONFIG=settings.config, RCX_RULES=str(rules))
    log = out / "openroad.log"
    try:
        with log.open("w") as handle:
            result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "platform" / "block.tcl")],
                                    env=environment, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise IteraError("openroad is not on PATH") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        clear(out, top)
        said = [line for line in text.splitlines() if line.startswith("block:") or "[ERROR" in line]
        raise IteraError(f"OpenROAD failed on {top}: {said[-1] if said else 'see ' + str(log)}")
    made = [out / f"{top}{suffix}" for suffix in (".odb", ".def", ".spef", ".routed.v")]
    absent = [path.name for path in made if not path.is_file()]
    if absent:
        clear(out, top)
        raise IteraError(f"OpenROAD wrote no {', '.join(absent)} for {top}, see {log}")
    found = [line for line in text.splitlines() if SUMMARY.search(line)]
    return [line for index, line in enumerate(found) if index == 0 or line != found[index - 1]]


# STREAM AND ABSTRACT
def stream(chosen, count, out):
    top = ring.name(chosen, count)
    settings = rows(chosen)
    layer_map = kit.root() / "libs.tech" / "klayout" / "tech" / "sg13g2.map"
    gds = out / f"{top}.gds"
    result = subprocess.run([sys.executable, str(FLOW / "stream.py"), str(out / f"{top}.def"), str(gds), "--top", top,
                             "--map", str(layer_map), "--cells", str(settings.cells), "--lef", str(tech_lef()),
                             *map(str, settings.lefs)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        gds.unlink(missing_ok=True)
        lines = (result.stderr or result.stdout).strip().splitlines()
        raise IteraError(lines[-1] if lines else f"stream failed on {top}")
    return gds


def abstract(chosen, count, out):
    top = ring.name(chosen, count)
    path = out / f"{top}.lef"
    ports = tuple((port, DIRECTIONS[port]) for port in ring.ports(chosen))
    path.write_text(lef.write_block(lef.block_lef(out / f"{top}.gds", top, ports), GENERATOR))
    return path


def layout(chosen, count, out, utilization=None):
    summary = place_and_route(chosen, count, out, utilization)
    try:
        written = [stream(chosen, count, out), abstract(chosen, count, out)]
    except IteraError:
        clear(out, ring.name(chosen, count))
        raise
    return summary, written


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="ring oscillator netlists and layout")
    parser.add_argument("step", choices=["netlist", "layout"])
    parser.add_argument("--adder", required=True, help="ring style: " + ", ".join(ring.STYLES))
    parser.add_argument("--stages", type=int, default=STAGES)
    parser.add_argument("--utilization", type=float, help="target utilisation in percent; the style's own by default")
    parser.add_argument("--out", type=Path, help="results folder; build/ring/STYLE by default")
    args = parser.parse_args(argv)
    try:
        chosen = ring.style(args.adder)
        out = args.out or folder(chosen)
        if args.step == "netlist":
            for path in netlists(chosen, ring.stages(args.stages), out):
                print(path)
        else:
            summary, written = layout(chosen, args.stages, out, args.utilization)
            print("\n".join(summary))
            for path in written:
                print(path)
    except IteraError as error:
        print(f"itera: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
