import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from .. import IteraError, liberty, usable_cores
from ..ngspice import log_time
from . import deck, logic, run
from .transient import Job, simulate

FOLDER = Path("build") / "between"

# signoff's arcs bound
PERCENT, PICOSECONDS = 5.0, 2.0

# The sample takes these middles of the slew index, the sharpest, the one in the middle and the slowest, each with
# the middle of every load cell, so every cell, arc, state and load cell is reached.
SAMPLE = (0, "middle", -1)

TABLES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall", ("slew", "rise"): "rise_transition",
          ("slew", "fall"): "fall_transition"}


@dataclass(frozen=True)
class Entry:
    cell: str
    pin: str
    output: str
    when: str  # "" for the default arc
    table: str
    slew: float  # ns
    load: float  # pF
    liberty: float  # ns
    simulated: float  # ns

    @property
    def gap(self):
        """(Liberty - ngspice) / ngspice."""
        return (self.liberty - self.simulated) / abs(self.simulated)

    @property
    def within(self):
        apart = abs(self.liberty - self.simulated)
        return apart <= PERCENT / 100 * abs(self.simulated) or apart <= PICOSECONDS * 1e-3

    def describe(self):
        arc = f"when {self.when}" if self.when else "default"
        return (f"{self.cell} {self.pin} to {self.output} {self.table} ({arc}) at {self.slew:.4g} ns, "
                f"{self.load * 1e3:.3g} fF: Liberty {self.liberty * 1e3:.1f} ps, "
                f"ngspice {self.simulated * 1e3:.1f} ps, {self.gap * 100:+.1f}%")


def middles(index):
    """The middle of every cell of an index."""
    if len(index) < 2 or any(high <= low for low, high in zip(index, index[1:])):
        raise IteraError(f"index {tuple(index)} does not rise through two values or more")
    return tuple((low + high) / 2 for low, high in zip(index, index[1:]))


def sample(index, full=False):
    """The middles of the slew index that a run takes: all of them, or those of SAMPLE."""
    found = middles(index)
    if full:
        return found
    positions = [len(found) // 2 if place == "middle" else place for place in SAMPLE]
    return tuple(sorted({found[position] for position in positions}))


def between_cell(cell, full=False):
    """The deck record of a cell at the middles: the sampled slews, and a copy at the middle of every load cell."""
    return replace(cell, slews=sample(cell.slews, full),
                   loads={output: middles(loads) for output, loads in cell.loads.items()})


# COMPARISON

def default_arc(cell_library, pin, output):
    arcs = [arc for arc in cell_library.arcs_between(pin, output) if not arc.when]
    if len(arcs) != 1:
        raise IteraError(f"{cell_library.name}: {len(arcs)} default arcs from {pin} to {output}")
    return arcs[0]


def state_arc(cell_library, pin, output, when):
    arcs = [arc for arc in cell_library.arcs_between(pin, output) if arc.when == when]
    if len(arcs) != 1:
        raise IteraError(f"{cell_library.name}: {len(arcs)} arcs from {pin} to {output} when {when}")
    return arcs[0]


def compare(jobs, results, cell_library):
    """Entries of one related pin, from the jobs of both its edges: every default arc entry against the largest
    delay and, apart, the largest transition of the states that move the output along that edge, whichever edge
    of the pin does it, and every state-dependent entry against its own state."""
    job = jobs[0]
    cell, pin = job.cell, job.pin
    if any(other.cell != cell or other.pin != pin for other in jobs):
        raise IteraError(f"{cell.name}: jobs of different cells or pins compared together")
    cases = [case for other in jobs for case in other.cases()]
    found = []
    for output in cell.outputs:
        for edge in ("rise", "fall"):
            moving = [case for case in cases if job.logic.moves(pin, case).get(output) == edge]
            if not moving:
                continue
            default = default_arc(cell_library, pin, output)
            for figure in ("delay", "slew"):
                table = TABLES[(figure, edge)]
                for slew_index, slew in enumerate(cell.slews):
                    for copy, load in enumerate(cell.loads[output]):
                        values = [getattr(results[(case, slew_index)][(output, copy)], figure) * 1e9
                                  for case in moving]
                        found.append(Entry(cell.name, pin, output, "", table, slew, load,
                                           default.tables[table].interpolate(slew, load), max(values)))
                        if not job.conditional:
                            continue
                        for case, value in zip(moving, values):
                            if not case.state:
                                continue
                            when = logic.when(case.state)
                            arc = state_arc(cell_library, pin, output, when)
                            found.append(Entry(cell.name, pin, output, when, table, slew, load,
                                               arc.tables[table].interpolate(slew, load), value))
    return found


# RUN

def library_path(config, chosen):
    return run.LIBRARIES / f"{run.library_name(config, chosen)}.lib"


def measure(config, corner_key, full=False, only=None, cores=None, root=FOLDER, at=None):
    """Every entry of a configuration's Liberty at the middles that the run takes, or at the (slews, loads) of
    at on every output, simulated on the extracted cells, with the run's wall and CPU seconds."""
    chosen = deck.corner(corner_key)
    path = library_path(config, chosen)
    if not path.is_file():
        raise IteraError(f"no Liberty {path}; run make char first")
    library = liberty.read(path)
    names = run.cells_of(config)
    if only:
        unknown = [name for name in only if name not in names]
        if unknown:
            raise IteraError(f"{unknown[0]} is no characterised cell of {config}: use {', '.join(names)}")
        names = [name for name in names if name in only]
    jobs = []
    for name in names:
        netlist = run.EXTRACTED / f"{name}.spice"
        cell, function = run.describe(name, netlist)
        if name not in library.names:
            raise IteraError(f"{path} holds no cell {name}")
        if at:
            slews, loads = at
            placed = replace(cell, slews=tuple(slews), loads={output: tuple(loads) for output in cell.outputs})
            folder = Path(root) / "points"
        else:
            placed, folder = between_cell(cell, full), Path(root) / ("full" if full else "sample")
        jobs += [Job(config, chosen, placed, function, netlist, pin, edge, folder)
                 for pin in cell.inputs for edge in ("rise", "fall")]
    jobs.sort(key=lambda job: -job.cost)

    def one(job):
        results = {}
        wall, cpu = simulate(job, "between", job.cases(), range(len(job.cell.slews)), results)
        return results, wall, cpu

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=cores or usable_cores()) as pool:
        outcomes = [(job, pool.submit(one, job)) for job in jobs]
        outcomes = [(job, future.result()) for job, future in outcomes]
    entries, cpu, pins = [], 0.0, {}
    for job, (results, _, job_cpu) in outcomes:
        jobs, merged = pins.setdefault((job.cell.name, job.pin), ([], {}))
        jobs.append(job)
        merged.update(results)
        cpu += job_cpu
    for (name, _), (jobs, merged) in pins.items():
        entries += compare(jobs, merged, library.cell(name))
    return entries, time.monotonic() - start, cpu


def report(entries):
    """One line for each entry, misses first and largest first."""
    ordered = sorted(entries, key=lambda entry: (entry.within, -abs(entry.gap)))
    return [("miss  " if not entry.within else "within  ") + entry.describe() for entry in ordered]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itera.char.between",
                                     description="Liberty entries between index points against ngspice")
    parser.add_argument("--config", default="core", help="configuration or part whose Liberty is read")
    parser.add_argument("--corner", required=True, help="a corner of corners/, typ or slow")
    parser.add_argument("--only", nargs="+", metavar="CELL")
    parser.add_argument("--full", action="store_true", help="the middle of every index cell, not the sample")
    parser.add_argument("--cores", type=int, help="ngspice sessions at once; every usable core by default")
    args = parser.parse_args(argv)
    try:
        if args.cores is not None and args.cores < 1:
            raise IteraError(f"--cores must be 1 or more, not {args.cores}")
        entries, wall, cpu = measure(args.config, args.corner, args.full, args.only, args.cores)
    except IteraError as error:
        print(f"itera: {error}", file=sys.stderr)
        return 1
    log_time(f"between {args.corner} {args.config}{' full' if args.full else ''}", wall, cpu)
    out = FOLDER / ("full" if args.full else "sample") / f"{args.config}_{args.corner}.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    lines = report(entries)
    out.write_text("\n".join(lines) + "\n")
    misses = [line for line in lines if line.startswith("miss")]
    print(f"{args.config} at {args.corner}: {len(entries)} entries between index points, {len(misses)} outside "
          f"{PERCENT:g}% or {PICOSECONDS:g} ps ({out})")
    for line in misses[:20]:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
