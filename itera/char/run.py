import json
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import IteraError, cells, lef, usable_cores
from ..ngspice import log_time
from . import arcs, deck, library, logic
from .static import static
from .transient import Job, characterise

EXTRACTED = Path("build") / "extracted"
LIBRARIES = Path("build") / "lib"
# Runs without the levers, each later cell's one comparison outside CI, and runs with some of them
PLAIN = Path("build") / "plain"


def lever_folder(levers):
    """The build folder of a run with these levers: build/ for all of them, build/plain for none."""
    unknown = [name for name in levers if name not in deck.LEVERS]
    if unknown:
        raise IteraError(f"no lever '{unknown[0]}': levers are {', '.join(deck.LEVERS)}")
    if set(levers) == set(deck.LEVERS):
        return Path("build")
    if not levers:
        return PLAIN
    return Path("build") / ("levers-" + "-".join(name for name in deck.LEVERS if name in levers))


# CONFIGURATION

# Liberty files of a part of a configuration: their cells come from the batch of that name, and are extracted
# with the configuration that lists them
PARTS = {"logic": "itera", "arith": "itera"}
KIT_CONFIG = "kitref"  # the kit's cells, characterised against the kit's own tables


def signed(config):
    """The sign-off configuration that extracts a Liberty's cells."""
    return PARTS.get(config, config)


def listed(config, path=None):
    """Every cell of a sign-off configuration's [library], or of a part's batch."""
    if config in PARTS:
        return cells.batch(config)
    path = Path(path or Path("signoff") / f"{config}.toml")
    if not path.is_file():
        raise IteraError(f"no sign-off configuration {path}")
    try:
        return list(tomllib.loads(path.read_text())["library"]["cells"])
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise IteraError(f"{path} gives no [library] cells: {error}") from None


def check_listed(config, path=None):
    """A configuration's cells against the records: the cells of its batch, or the kit reference cells."""
    found = listed(config, path)
    wanted = list(logic.KIT) if config == KIT_CONFIG else cells.batch(config)
    source = path or Path("signoff") / f"{config}.toml"
    extra = [name for name in found if name not in wanted]
    if extra:
        raise IteraError(f"{source} lists {extra[0]}, which is no cell of {config}")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise IteraError(f"{source} leaves out {missing[0]}, a cell of {config}")
    return found


def cells_of(config):
    """The listed cells that have logic to characterise."""
    names = listed(config) if config in PARTS else check_listed(config)
    return [name for name in names if logic.has_logic(name)]


def bare(name):
    """Whether a cell is a tap or a filler, which the Liberty carries with its area and leakage alone."""
    return name in cells.records() and cells.load(name).role != "logic"


def bare_of(config):
    names = listed(config) if config in PARTS else check_listed(config)
    return [name for name in names if bare(name)]


def in_library(config):
    """Every cell of the configuration's Liberty, in the order of its list."""
    names = listed(config) if config in PARTS else check_listed(config)
    return [name for name in names if logic.has_logic(name) or bare(name)]


def area(name):
    """Cell area in um2 from the LEF SIZE: our build's LEF, or the kit's for its own cells."""
    if name.startswith("sg13g2_"):
        path = lef.kit_lef()
    else:
        path = Path("build") / "lef" / f"{name}.lef"
        if not path.is_file():
            raise IteraError(f"no LEF {path} for the area of {name}; build the cells first")
    width, height = lef.size(path, name)
    return width * height


def describe_bare(name, netlist):
    """The deck record of a tap or filler, with its rails as its only ports, and its Logic of one state."""
    ports = deck.read_ports(netlist, name)
    strange = [port for port in ports if port not in ("VDD", "VSS")]
    if strange:
        raise IteraError(f"{netlist} has port {strange[0]}, but {name} has no logic and only VDD and VSS")
    return deck.Cell(name, ports, (), (), {}), logic.Logic(name, (), {}, {})


def describe(name, netlist):
    """The cell's deck record and its Logic, from the port order of the netlist."""
    ports = deck.read_ports(netlist, name)
    cell = logic.of(name, tuple(ports))
    inputs = cell.inputs
    outputs = tuple(port for port in ports if port in cell.outputs)
    if set(outputs) != set(cell.outputs):
        raise IteraError(f"{netlist} lacks output {sorted(set(cell.outputs) - set(outputs))[0]}")
    strange = [port for port in ports if port not in (*inputs, *outputs, "VDD", "VSS")]
    if strange:
        raise IteraError(f"{netlist} has port {strange[0]}, which is no input, output, VDD or VSS")
    passed = [output for output in outputs if output in cell.passed]
    if passed and len(passed) != len(outputs):
        raise IteraError(f"{name} mixes pass and driven outputs, which need load ranges of one length")
    if passed:
        return deck.Cell(name, ports, inputs, outputs, {output: deck.PASS_LOADS for output in outputs},
                         deck.PASS_SLEWS), cell
    if name in logic.KIT:
        return deck.Cell(name, ports, inputs, outputs, {output: deck.KIT_LOADS for output in outputs},
                         deck.KIT_SLEWS), cell
    return deck.Cell(name, ports, inputs, outputs, {output: deck.LOADS for output in outputs}), cell


def extract(config, names):
    if not shutil.which("signoff"):
        raise IteraError("'signoff' is not on PATH; the characteriser reads its extraction")
    result = subprocess.run(["signoff", "extract", str(Path("signoff") / f"{signed(config)}.toml"), *names],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
        raise IteraError(f"signoff extract failed: {tail[0]}")


# LIBRARY

def library_name(config, chosen):
    return f"itera_{config}_{chosen.name}"


def run(config, corner_key, only=None, cores=None, vdd=None, levers=deck.LEVERS):
    """Characterise a configuration's cells at a corner and write its Liberty; with fewer levers into a folder
    of its own (lever_folder), for the comparison of the two."""
    if cores is not None and cores < 1:
        raise IteraError(f"--cores must be 1 or more, not {cores}")
    chosen = deck.corner(corner_key, vdd)
    names, physical = cells_of(config), bare_of(config)
    if only:
        unknown = [name for name in only if name not in names + physical]
        if unknown:
            raise IteraError(f"{unknown[0]} is no characterised cell of {config}: use "
                             f"{', '.join(names + physical)}")
        names = [name for name in only if name in names]
        physical = [name for name in only if name in physical]
    levers = tuple(name for name in deck.LEVERS if name in levers)
    base = lever_folder(levers)
    root, libraries = base / "char", base / "lib"
    label = "char" if base == Path("build") else f"char {base.name}"
    extract(config, names + physical)
    described = {name: describe(name, EXTRACTED / f"{name}.spice") for name in names}
    described_bare = {name: describe_bare(name, EXTRACTED / f"{name}.spice") for name in physical}
    jobs = [Job(config, chosen, cell, function, EXTRACTED / f"{name}.spice", pin, edge, root, levers)
            for name, (cell, function) in described.items() for pin in cell.inputs for edge in ("rise", "fall")]
    jobs.sort(key=lambda job: -job.cost)

    # Leakage and capacitance take seconds, so they run first and a broken static step stops the run before
    # the transients start.
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=cores or usable_cores()) as pool:
        statics = {name: pool.submit(static, config, chosen, cell, function, EXTRACTED / f"{name}.spice", root,
                                     levers)
                   for name, (cell, function) in (described | described_bare).items()}
        static_results = {name: future.result() for name, future in statics.items()}
        futures = [(job, pool.submit(characterise, job)) for job in jobs]
        outcomes = [(job, future.result()) for job, future in futures]
    wall = time.monotonic() - start

    cpu = 0.0
    for job, record in outcomes:
        log_time(f"{label} {chosen.key} {job.cell.name} {job.pin}-{job.edge}", record["wall"], record["cpu"])
        cpu += record["cpu"]
    for name, record in static_results.items():
        log_time(f"{label} {chosen.key} {name} static", record["wall"], record["cpu"])
        cpu += record["cpu"]
    log_time(f"{label} {chosen.key} {config} total", wall, cpu)

    results = {}
    for name, (cell, function) in described.items():
        own = [(job, record) for job, record in outcomes if job.cell.name == name]
        results[name] = arcs.assemble(cell, function, static_results[name], own) | {"area": area(name)}
        (root / config / chosen.key / name / "cell.json").write_text(json.dumps(serial(results[name]), indent=1))
    # taps and fillers
    for name, (cell, _) in described_bare.items():
        results[name] = {"name": name, "ports": cell.ports, "role": cells.load(name).role,
                         "leakage": static_results[name]["leakage"], "area": area(name)}
        (root / config / chosen.key / name / "cell.json").write_text(json.dumps(serial(results[name]), indent=1))
    merged = []
    for name in in_library(config):
        if name in results:
            merged.append(results[name])
            continue
        stored = root / config / chosen.key / name / "cell.json"
        if not stored.is_file():
            raise IteraError(f"{name} has never been characterised at {chosen.key}; run without --only first")
        merged.append(unserial(json.loads(stored.read_text())))
    libraries.mkdir(parents=True, exist_ok=True)
    path = libraries / f"{library_name(config, chosen)}.lib"
    path.write_text(library.write(library_name(config, chosen), chosen, merged))
    return path, wall, cpu


def serial(result):
    copy = dict(result)
    copy["leakage"] = [[list(map(list, state)), value] for state, value in result["leakage"]]
    if "arcs" in result:
        copy["arcs"] = [[pin, output, arc] for (pin, output), arc in result["arcs"].items()]
        copy["loads"] = {output: list(loads) for output, loads in result["loads"].items()}
        copy["slews"] = list(result["slews"])
    return copy


def unserial(data):
    data = dict(data)
    data["leakage"] = [(tuple(tuple(pair) for pair in state), value) for state, value in data["leakage"]]
    data["ports"] = tuple(data["ports"])
    if "arcs" in data:
        data["arcs"] = {(pin, output): arc for pin, output, arc in data["arcs"]}
        data["loads"] = {output: tuple(loads) for output, loads in data["loads"].items()}
        data["slews"] = tuple(data["slews"])
        data["inputs"] = tuple(data["inputs"])
    return data
