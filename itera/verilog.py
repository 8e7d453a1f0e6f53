import re

from . import IteraError, cells, liberty

POINT = (1, 1)          # second input slew and second load of each arc's own table
OPERATORS = ("|", "&", "^")


# LIBERTY FUNCTIONS
class Function:
    """Liberty's function syntax as a tree of ("pin", name), ("constant", bit), ("not", node) and (operator, nodes).

    Liberty binds XOR tighter than AND, which Verilog does the other way round, so every mixed operator is
    bracketed when written out."""

    def __init__(self, text, pins):
        self.text = text
        self.pins = pins
        self.items = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'()&*|+^]|\S", text)
        self.position = 0
        self.tree = self.either()
        if self.position != len(self.items):
            self.fail(f"unexpected {self.items[self.position]!r}")

    def fail(self, reason):
        raise IteraError(f"function {self.text!r}: {reason}")

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else ""

    def take(self):
        item = self.peek()
        self.position += 1
        return item

    def chain(self, operator, symbols, lower, implicit=False):
        nodes = [lower()]
        while self.peek() in symbols or implicit and (self.peek() in ("(", "!") or self.peek()[:1].isalnum()):
            if self.peek() in symbols:
                self.take()
            nodes.append(lower())
        return nodes[0] if len(nodes) == 1 else (operator, nodes)

    def either(self):
        return self.chain("|", ("|", "+"), self.both)

    def both(self):
        return self.chain("&", ("&", "*"), self.differ, implicit=True)

    def differ(self):
        return self.chain("^", ("^",), self.unary)

    def unary(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.unary())
        node = self.primary()
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node

    def primary(self):
        item = self.take()
        if item == "(":
            node = self.either()
            if self.take() != ")":
                self.fail("a bracket is not closed")
            return node
        if item in ("0", "1"):
            return ("constant", item)
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]]*", item):
            if self.pins is not None and item not in self.pins:
                self.fail(f"{item} is not an input of the cell")
            return ("pin", item)
        self.fail(f"unexpected {item or 'end'!r}")

    def verilog(self, node=None):
        kind, body = node or self.tree
        if kind == "pin":
            return body
        if kind == "constant":
            return f"1'b{body}"
        if kind == "not":
            inner = self.verilog(body)
            return f"~{inner}" if body[0] in ("pin", "not") else f"~({inner})"
        parts = []
        for child in body:
            text = self.verilog(child)
            parts.append(f"({text})" if child[0] in OPERATORS and child[0] != kind else text)
        return f" {kind} ".join(parts)


def expression(text, pins=None):
    return Function(text, pins).verilog()


# SPECIFY
def delays(cell, related, pin, point):
    """cell_rise and cell_fall of one pin pair in ns at a grid point, and the slew and load they sit at."""
    arcs = cell.arcs_between(related, pin)
    for arc in arcs:
        if arc.type not in liberty.COMBINATIONAL:
            raise IteraError(f"{cell.name}: {related} to {pin} is a {arc.type} arc, which has no Verilog path")
    rise, fall = (liberty.greatest(arcs, kind, point) for kind in ("cell_rise", "cell_fall"))
    if rise is None or fall is None:
        raise IteraError(f"{cell.name}: {related} to {pin} lacks a cell_rise or cell_fall table")
    if rise[1] != fall[1]:
        raise IteraError(f"{cell.name}: {related} to {pin} has cell_rise and cell_fall on different grids")
    return rise[0], fall[0], rise[1]


def number(value):
    return repr(float(value))


def specify(cell, point=POINT, inputs=None, outputs=None):
    """The specify block; the pins go in Liberty order unless given."""
    inputs = inputs or [pin.name for pin in cell.pins.values() if pin.direction == "input"]
    outputs = outputs or [pin.name for pin in cell.pins.values() if pin.direction == "output"]
    for arc in cell.arcs:
        if arc.related not in inputs or arc.pin not in outputs:
            raise IteraError(f"{cell.name}: arc {arc.related} to {arc.pin} is not from an input to an output")

    lines = ["  specify"]
    stated = None
    for pin in outputs:
        for related in inputs:
            if not cell.arcs_between(related, pin):
                continue
            rise, fall, place = delays(cell, related, pin, point)
            if place != stated:
                lines.append(f"    // delays at input slew {number(place[0])} ns and load {number(place[1])} pF")
                stated = place
            lines.append(f"    ({related} => {pin}) = ({number(rise)}, {number(fall)});")
    lines.append("  endspecify")
    return lines


# MODULE
def module(cell_name, library, point=POINT):
    description = cells.load(cell_name)
    cell = library.cell(cell_name)
    ports = [port for port in description.ports if port.direction not in ("power", "ground")]
    for port in ports:
        pin = cell.pins.get(port.name)
        if pin is None or pin.direction != port.direction:
            found = "missing" if pin is None else f"an {pin.direction}"
            raise IteraError(f"{cell_name}: {port.name} is an {port.direction} in the description and {found} "
                             f"in {library.source}")
    inputs = [port.name for port in ports if port.direction == "input"]
    outputs = [port.name for port in ports if port.direction == "output"]

    lines = [f"// Generated by python -m itera char from {library.name}; do not edit.",
             "`timescale 1ns / 1ps",
             f"module {cell_name} ({', '.join(port.name for port in ports)});"]
    lines += [f"  {port.direction} {port.name};" for port in ports]
    lines.append("")
    for name in outputs:
        function = cell.pins[name].function
        if not function:
            raise IteraError(f"{cell_name}: output {name} has no function in {library.source}")
        lines.append(f"  assign {name} = {expression(function, inputs)};")
    lines.append("")
    lines += specify(cell, point, inputs, outputs)
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
