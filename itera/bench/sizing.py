from dataclasses import dataclass
from pathlib import Path

from .. import IteraError, waves
from . import levels

DECK = Path(__file__).resolve().parents[2] / "benches" / "fa21_sizing.sp"
CHAIN_DECK = Path(__file__).resolve().parents[2] / "benches" / "fa21_chain.sp"
CELL = "it_fa21"
SUBCIRCUITS = ("it_inv_1", CELL)

# Levels are read this long before the next vector starts
SETTLE = 10e-12


@dataclass(frozen=True)
class Waves:
    time: list
    signals: dict


@dataclass(frozen=True)
class Delay:
    start: str
    end: str
    output: str
    edge: str
    delay: float


@dataclass(frozen=True)
class Result:
    nmos: float
    pmos: float
    energy: float
    worst: Delay
    levels: list


def read_waves(path, names):
    """Columns v(name) of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    found = waves.read(path)
    return Waves(found.time, {name: found[f"v({name.lower()})"] for name in names})


def value_at(traces, name, moment):
    return waves.value_at(traces.time, traces.signals[name], moment)


def crossings(traces, name, level, start, stop):
    """Times in [start, stop) where the signal passes level."""
    return [moment for moment, _ in waves.crossings(traces.time, traces.signals[name], level, start, stop)
            if moment < stop]


def patterns(waves, period, vectors, supply):
    inputs = levels.FUNCTIONS[CELL].inputs
    result = []
    for vector in range(vectors):
        moment = (vector + 1) * period - SETTLE
        result.append("".join("1" if value_at(waves, name, moment) > supply / 2 else "0" for name in inputs))
    return result


def level_text(waves, period, vectors, supply):
    """The sampled levels as the level reader's lines, one a vector."""
    function = levels.FUNCTIONS[CELL]
    lines = [f"supply={supply:g}"]
    for vector, pattern in enumerate(patterns(waves, period, vectors, supply)):
        moment = (vector + 1) * period - SETTLE
        values = " ".join(f"{name}={value_at(waves, name, moment):.6g}" for name in (*function.inputs, *function.outputs))
        lines.append(f"level cell={CELL} vector={vector} pattern={pattern} {values}")
    return "\n".join(lines) + "\n"


def delays(waves, period, vectors, supply):
    """Input-to-output delays at half the supply, one for each output that passes it in a vector.

    The delay runs from the first changing input to the output's last crossing in that vector,
    so a glitch through half the supply counts until it has settled."""
    function = levels.FUNCTIONS[CELL]
    sequence = patterns(waves, period, vectors, supply)
    half = supply / 2
    found = []
    for vector in range(1, vectors):
        start, stop = vector * period, (vector + 1) * period
        before, after = sequence[vector - 1], sequence[vector]
        changed = [name for name, old, new in zip(function.inputs, before, after) if old != new]
        if not changed:
            raise IteraError(f"vector {vector} repeats pattern {after}, so it has no transition")
        first = []
        for name in changed:
            moments = crossings(waves, name, half, start, stop)
            if not moments:
                raise IteraError(f"input {name} changes in vector {vector} but never passes {half:g} V")
            first.append(moments[0])
        trigger = min(first)
        old, new = levels.expectation(CELL, before), levels.expectation(CELL, after)
        for name in function.outputs:
            moments = crossings(waves, name, half, start, stop)
            if not moments:
                if old[name] != new[name]:
                    raise IteraError(f"output {name} should change from {before} to {after} "
                                     f"but never passes {half:g} V")
                continue
            edge = "rise" if value_at(waves, name, stop - SETTLE) > half else "fall"
            found.append(Delay(before, after, name, edge, moments[-1] - trigger))
    if not found:
        raise IteraError("no output passed half the supply in any vector")
    return found


def worst(found):
    if not found:
        raise IteraError("no delays to pick from")
    return max(found, key=lambda delay: delay.delay)


def energy(adder, drivers, reference, supply, vectors):
    """Energy per add from the charge of the adder's supply and of the drivers less their unloaded twins."""
    if vectors < 2:
        raise IteraError(f"{vectors} vectors hold no transition")
    charge = adder + drivers - reference
    if charge <= 0:
        raise IteraError(f"the adder drew {charge:g} C over the sequence, which is not a charge drawn")
    return charge * supply / (vectors - 1)


SIZING_FIELDS = ("nmos", "pmos", "supply", "period", "vectors", "adder", "drivers", "reference", "waves")


def printed_rows(text, source, tag, keys, words=()):
    """The bench's lines that begin with tag, as dicts: every key a number, those in words kept as text."""
    found = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.split()[:1] != [tag]:
            continue
        where = f"{source} line {line_number}"
        values = levels.fields(line, where)
        missing = [key for key in keys if key not in values]
        if missing:
            raise IteraError(f"{where}: no {missing[0]}=")
        row = {key: values[key] if key in words else levels.number(values[key], f"{where}, {key}") for key in keys}
        found.append((where, row))
    if not found:
        raise IteraError(f"{source} has no {tag} line")
    return found


def sizing_lines(text, source):
    found = []
    for where, row in printed_rows(text, source, "sizing", SIZING_FIELDS, words=("waves",)):
        if row["vectors"] != int(row["vectors"]):
            raise IteraError(f"{where}: vectors is not a whole number")
        found.append(row | {"vectors": int(row["vectors"])})
    return found


def analyse(text, folder, supply, source):
    results = []
    for row in sizing_lines(text, source):
        if abs(row["supply"] - supply) > 1e-3:
            raise IteraError(f"{source} ran at {row['supply']:g} V, not at {supply:g} V")
        names = (*levels.FUNCTIONS[CELL].inputs, *levels.FUNCTIONS[CELL].outputs)
        waves = read_waves(Path(folder) / row["waves"], names)
        period, vectors = row["period"], row["vectors"]
        judged = levels.judge(level_text(waves, period, vectors, supply), supply, cells=(CELL,),
                              source=f"{row['waves']} levels")
        results.append(Result(row["nmos"], row["pmos"],
                              energy(row["adder"], row["drivers"], row["reference"], supply, vectors),
                              worst(delays(waves, period, vectors, supply)), judged))
    return results


def table(results):
    lines = [f"{'NMOS um':>7} {'PMOS um':>7} {'energy fJ':>9} {'worst ps':>8}  worst transition   "
             f"{'S low uV':>8} {'S high V':>8} {'CO low uV':>9} {'CO high V':>9} levels"]
    for result in results:
        bounds = levels.extremes(result.levels)
        slow = result.worst
        wrong = sum(not level.ok for level in result.levels)
        lines.append(
            f"{result.nmos * 1e6:7.2f} {result.pmos * 1e6:7.2f} {result.energy * 1e15:9.2f} {slow.delay * 1e12:8.1f}  "
            f"{slow.start}->{slow.end} {slow.output:2} {slow.edge:4}    "
            f"{bounds[(CELL, 'S')][0] * 1e6:8.2f} {bounds[(CELL, 'S')][1]:8.5f} "
            f"{bounds[(CELL, 'CO')][0] * 1e6:9.2f} {bounds[(CELL, 'CO')][1]:9.5f} "
            f"{'all valid' if not wrong else f'{wrong} WRONG'}")
    return "\n".join(lines)


CHAIN_FIELDS = ("nmos", "pmos", "stages", "supply", "rise", "fall", "adder")


def chain_lines(text, source):
    """Rows of the carry chain bench; a negative delay or a charge given back is an error."""
    found = []
    for where, row in printed_rows(text, source, "chain", CHAIN_FIELDS):
        for key in ("rise", "fall"):
            if row[key] <= 0:
                raise IteraError(f"{where}: the carry {key} took {row[key]:g} s, so the chain did not ripple")
        if row["adder"] >= 0:
            raise IteraError(f"{where}: the adders drew {-row['adder']:g} C, which is not a charge drawn")
        found.append(row)
    return found


def chain_table(rows):
    lines = [f"{'NMOS um':>7} {'PMOS um':>7} {'stages':>6} {'rise ps':>8} {'fall ps':>8} {'charge fC':>9}"]
    for row in rows:
        lines.append(f"{row['nmos'] * 1e6:7.2f} {row['pmos'] * 1e6:7.2f} {int(row['stages']):6d} "
                     f"{row['rise'] * 1e12:8.1f} {row['fall'] * 1e12:8.1f} {-row['adder'] * 1e15:9.1f}")
    return "\n".join(lines)
