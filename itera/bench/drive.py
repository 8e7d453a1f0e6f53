import re
from dataclasses import dataclass
from pathlib import Path

from .. import IteraError, cells, template as t, waves
from . import levels

DECK = Path(__file__).resolve().parents[2] / "benches" / "drive_fo4.sp"
CELLS = ("it_inv_4", "it_buf_2")
KIT_CELLS = ("sg13g2_inv_4", "sg13g2_buf_2")
EDGES = ("rise", "fall")
UNITS = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}   # SPICE lengths in um


@dataclass(frozen=True)
class Row:
    cell: str
    nmos: str
    pmos: str
    fingers: str
    rise: float
    fall: float
    area: float = None

    @property
    def slower(self):
        return slower(self.rise, self.fall)


def slower(rise, fall):
    """The slower edge and its delay."""
    return ("rise", rise) if rise >= fall else ("fall", fall)


def edge_delays(time, source, target, supply, what):
    """Rise and fall delay of target from the last crossing of source at half the supply before each edge.

    Each edge is read at its last crossing, so a glitch counts until it has settled."""
    half = supply / 2
    inputs = [moment for moment, _ in waves.crossings(time, source, half)]
    delays = {}
    for edge in EDGES:
        moment = waves.last_crossing(time, target, half, edge, time[0], time[-1], f"{what} output")
        earlier = [start for start in inputs if start < moment]
        if not earlier:
            raise IteraError(f"{what} input never passes {half:.4g} V before the output {edge}s")
        delays[edge] = moment - earlier[-1]
    return delays["rise"], delays["fall"]


# SIZES FROM THE NETLISTS
def length(text, where):
    """A SPICE length in um: 740.00n, 2.96u or 1e-06."""
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not found:
        raise IteraError(f"{where}: '{text}' is not a length")
    number = levels.number(found[1], where)
    return number * UNITS[found[2]] if found[2] else number * 1e6


def sizes(path):
    path = Path(path)
    if not path.is_file():
        raise IteraError(f"no subcircuit {path}")
    return sizes_of(path.read_text(), path.name)


def sizes_of(text, source="subcircuit"):
    """Widths and fingers of a converted subcircuit, NMOS and PMOS apart, the stage that a port drives first."""
    ports, devices = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:1] == [".SUBCKT"]:
            ports = words[2:]
        elif words and words[0].upper().startswith("X") and len(words) > 5:
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            where = f"{source} line {number}"
            if "w" not in params:
                raise IteraError(f"{where} gives no w")
            fingers = int(levels.number(params.get("ng", "1"), where))
            devices.append((words[5], words[2] not in ports, length(params["w"], where), fingers))
    if not devices:
        raise IteraError(f"{source} holds no device")
    found = {}
    for kind in ("sg13_lv_nmos", "sg13_lv_pmos"):
        chosen = sorted((device for device in devices if device[0] == kind), key=lambda device: device[1])
        found[kind] = ("+".join(f"{device[2]:.2f}" for device in chosen),
                       "+".join(str(device[3]) for device in chosen))
    return found["sg13_lv_nmos"][0], found["sg13_lv_pmos"][0], found["sg13_lv_nmos"][1]


def area(cell, kit_sizes):
    if cell in kit_sizes:
        width, height = kit_sizes[cell]
        return width * height
    return t.width(cells.load(cell).sites) * t.HEIGHT


# REPORT
def rows(text, folder, supply, source, kit_sizes):
    folder = Path(folder)
    found = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.split()[:1] != ["fo4"]:
            continue
        where = f"{source} line {line_number}"
        values = levels.fields(line, where)
        for key in ("chain", "cell", "waves"):
            if key not in values:
                raise IteraError(f"{where}: no {key}=")
        cell, chain = values["cell"], values["chain"]
        if cell in CELLS or cell in KIT_CELLS:
            nmos, pmos, fingers = sizes(folder / f"{cell}.spice")
            size = area(cell, kit_sizes)
        else:
            missing = [key for key in ("nmos", "pmos", "fingers") if key not in values]
            if missing:
                raise IteraError(f"{where}: no {missing[0]}= for the widths tried")
            nmos, pmos, fingers, size = values["nmos"], values["pmos"], values["fingers"], None
        traces = waves.read(folder / values["waves"])
        rise, fall = edge_delays(traces.time, traces[f"v(a{chain})"], traces[f"v(y{chain})"], supply,
                                 f"chain {chain} ({cell})")
        found.append(Row(cell, nmos, pmos, fingers, rise, fall, size))
    if not found:
        raise IteraError(f"{source} has no fo4 line")
    return found


def table(found):
    lines = [f"{'cell':<13} {'NMOS um':>10} {'PMOS um':>10} {'fingers':>7} {'rise ps':>8} {'fall ps':>8} "
             f"{'slower ps':>10} {'area um2':>8}"]
    for row in found:
        edge, delay = row.slower
        size = f"{row.area:8.2f}" if row.area is not None else f"{'':8}"
        lines.append(f"{row.cell:<13} {row.nmos:>10} {row.pmos:>10} {row.fingers:>7} {row.rise * 1e12:8.1f} "
                     f"{row.fall * 1e12:8.1f} {edge:>4} {delay * 1e12:5.1f} {size}")
    return "\n".join(lines)
