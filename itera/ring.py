import re
from dataclasses import dataclass
from pathlib import Path

from . import IteraError, kit
from .cells import BATCHES, load as record

CELLS = Path(__file__).resolve().parents[1] / "cells"
KIT_CDL = Path("libs.ref") / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
LEAST = 3  # stages


@dataclass(frozen=True)
class Stage:
    """One stage: the cell that carries the ring's edge through a path chosen by constant inputs, then the cell
    that inverts it. Pins map to nets, with {here} and {next} for the stage's own ring nodes."""
    carry: tuple  # (cell, {pin: net})
    invert: tuple


@dataclass(frozen=True)
class Style:
    name: str
    high: tuple  # tie cell and its pin
    low: tuple
    buffer: tuple  # cell, input pin, output pin
    stage: Stage
    kit: bool  # cells of the kit, on the kit's own rows
    enable: str = ""  # pin of the first inverting cell that takes the input EN in place of its constant


STYLES = {
    # A = 1 and B = 0, so CO follows CI; it_inv_1 makes the stage invert
    "it_fa21": Style("it_fa21", ("it_tiehi", "HI"), ("it_tielo", "LO"), ("it_buf_2", "A", "X"),
                     Stage(("it_fa21", {"A": "one", "B": "zero", "CI": "{here}", "S": "sum_{index}",
                                        "CO": "carry_{index}"}),
                           ("it_inv_1", {"A": "carry_{index}", "Y": "{next}"})), kit=False),
    # A = 1 and B = 0 make X = 1, so CO = X ? CI : A follows CI
    "it_fa20tg": Style("it_fa20tg", ("it_tiehi", "HI"), ("it_tielo", "LO"), ("it_buf_2", "A", "X"),
                       Stage(("it_fa20tg", {"A": "one", "B": "zero", "CI": "{here}", "S": "sum_{index}",
                                            "CO": "carry_{index}"}),
                             ("it_inv_1", {"A": "carry_{index}", "Y": "{next}"})), kit=False),
    # B = 0, so X follows A; B = 1, so the nand inverts. Three restoring gates a stage let the kit ring hold three
    # edges at once, so the first nand takes B from EN: held low, it stops the ring with every node set, and its
    # release starts one edge.
    "kit": Style("kit", ("sg13g2_tiehi", "L_HI"), ("sg13g2_tielo", "L_LO"), ("sg13g2_buf_1", "A", "X"),
                 Stage(("sg13g2_xor2_1", {"A": "{here}", "B": "zero", "X": "carry_{index}"}),
                       ("sg13g2_nand2_1", {"A": "carry_{index}", "B": "one", "Y": "{next}"})), kit=True,
                 enable="B"),
}

# Constant inputs that every stage must take from a tie cell, the enabled pin aside
CONSTANTS = {"one", "zero"}
ENABLE = "EN"


def style(name):
    if name not in STYLES:
        raise IteraError(f"no ring style '{name}': use one of {', '.join(STYLES)}")
    return STYLES[name]


def batches(chosen):
    """The library's batches that hold the cells of one of our rings, each with its own Liberty."""
    used = {record(instance.cell).batch for instance in instances(chosen, LEAST)}
    return [batch for batch in BATCHES if batch in used]


def ports(chosen):
    """The ring's port order: EN where the style has one, OUT and the supplies."""
    return ((ENABLE,) if chosen.enable else ()) + ("OUT", "VDD", "VSS")


def stages(count):
    if isinstance(count, bool) or not isinstance(count, int) or count < LEAST or count % 2 == 0:
        raise IteraError(f"a ring needs an odd number of stages, at least {LEAST}, not {count}")
    return count


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict


def instances(chosen, count):
    """Every instance of the ring: ties, stages and the output buffer, which taps node ring_0."""
    found = [Instance("u_one", chosen.high[0], {chosen.high[1]: "one"}),
             Instance("u_zero", chosen.low[0], {chosen.low[1]: "zero"})]
    for index in range(count):
        nodes = {"here": f"ring_{index}", "next": f"ring_{(index + 1) % count}"}
        for role, (cell, pins) in (("carry", chosen.stage.carry), ("invert", chosen.stage.invert)):
            wired = {pin: net.format(index=index, **nodes) for pin, net in pins.items()}
            if role == "invert" and index == 0 and chosen.enable:
                wired[chosen.enable] = ENABLE
            found.append(Instance(f"u_{role}_{index}", cell, wired))
    cell, into, out = chosen.buffer
    found.append(Instance("u_out", cell, {into: "ring_0", out: "OUT"}))
    return found


def name(chosen, count):
    return f"ring_{chosen.name}_{count}"


def verilog(chosen, count):
    top = name(chosen, count)
    found = instances(chosen, count)
    signals = [port for port in ports(chosen) if port not in ("VDD", "VSS")]
    nets = sorted({net for instance in found for net in instance.pins.values()} - set(signals))
    lines = [f"// {count}-stage ring oscillator of {chosen.name}, written by python -m itera.ringflow.",
             f"module {top} ({', '.join(signals)});"]
    lines += [f"  input {ENABLE};"] if chosen.enable else []
    lines += ["  output OUT;", ""]
    lines += [f"  wire {net};" for net in nets] + [""]
    for instance in found:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def cell_ports(cell, root=None):
    """A cell's subcircuit port order: our CDL in cells/, or the kit's CDL for a kit cell."""
    if cell.startswith("sg13g2_"):
        path = (root or kit.root()) / KIT_CDL
    else:
        path = CELLS / f"{cell}.cdl"
    if not path.is_file():
        raise IteraError(f"no schematic {path} for {cell}")
    match = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*)$", path.read_text(errors="replace"), re.M | re.I)
    if not match:
        raise IteraError(f"{path} holds no subcircuit {cell}")
    return match.group(1).split()


def cdl(chosen, count):
    """The ring's schematic, calling the cells' own subcircuits, which the checker takes from their files."""
    top = name(chosen, count)
    kinds = {ENABLE: "I", "OUT": "O", "VDD": "B", "VSS": "B"}
    lines = [f"* {count}-stage ring oscillator of {chosen.name}, written by python -m itera.ringflow",
             f".SUBCKT {top} {' '.join(ports(chosen))}",
             "*.PININFO " + " ".join(f"{port}:{kinds[port]}" for port in ports(chosen))]
    orders = {}
    for instance in instances(chosen, count):
        order = orders.setdefault(instance.cell, cell_ports(instance.cell))
        supplies = {"VDD": "VDD", "VSS": "VSS"}
        missing = [pin for pin in order if pin not in instance.pins and pin not in supplies]
        if missing:
            raise IteraError(f"{instance.name}: {instance.cell} pin {missing[0]} is left open")
        nodes = [instance.pins.get(pin, supplies.get(pin)) for pin in order]
        lines.append(f"X{instance.name} {' '.join(nodes)} {instance.cell}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


# STRUCTURE
INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*)\)\s*;\s*$", re.M)
PIN = re.compile(r"\.(\w+)\(\s*([\w\[\]]*)\s*\)")


def check(text, chosen, source="netlist"):
    """Refuses a ring netlist whose stage count is even or under the least, whose stage takes a constant input
    from anything but the tie cells, or whose enable is not the input EN on the first inverting cell alone, before
    any tool runs on it."""
    found = [(cell, instance, dict(PIN.findall(pins))) for cell, instance, pins in INSTANCE.findall(text)
             if cell not in ("module", "output", "input", "wire")]
    if not found:
        raise IteraError(f"{source} holds no instance")
    tied = {}
    for cell, instance, pins in found:
        for tie, pin in (chosen.high, chosen.low):
            if cell == tie and pins.get(pin):
                tied[pins[pin]] = tie
    carries = [(instance, pins) for cell, instance, pins in found if cell == chosen.stage.carry[0]]
    inverts = [instance for cell, instance, _ in found if cell == chosen.stage.invert[0]]
    if len(carries) != len(inverts):
        raise IteraError(f"{source} has {len(carries)} carry cells but {len(inverts)} inverting cells")
    stages(len(carries))
    enabled = []
    for role, (cell, wanted) in (("carry", chosen.stage.carry), ("invert", chosen.stage.invert)):
        for instance, pins in [(instance, pins) for kind, instance, pins in found if kind == cell]:
            for pin, net in wanted.items():
                if role == "invert" and pin == chosen.enable and pins.get(pin) == ENABLE:
                    enabled.append(instance)
                elif net in CONSTANTS and pins.get(pin) not in tied:
                    raise IteraError(f"{source}: {instance} takes {pin} from {pins.get(pin) or 'nothing'}, "
                                     "not from a tie cell")
    if chosen.enable:
        if not re.search(rf"^\s*input\s+{ENABLE}\s*;", text, re.M):
            raise IteraError(f"{source} has no input {ENABLE}")
        if enabled != ["u_invert_0"]:
            raise IteraError(f"{source}: {ENABLE} drives {', '.join(enabled) or 'no cell'}, not u_invert_0 alone")
    return len(carries)
