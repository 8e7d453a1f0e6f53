import importlib
import re
from dataclasses import dataclass

from .. import IteraError
from ..kit import LV_LENGTH, LV_MIN_WIDTH

DIRECTIONS = {"input", "output", "inout", "power", "ground"}
SUPPLIES = ("VDD", "VSS")
SIDES = ("", "left", "right", "both")
ROLES = ("logic", "spacer", "welltap")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str           # nmos or pmos
    w: float            # um, each finger
    x: float            # Activ centre in the cell, um
    y: float
    nf: int = 1
    l: float = LV_LENGTH
    left: str = ""      # nets of the left diffusion, the gate and the right diffusion; with
                        # several fingers, left is on the even diffusions and right on the odd ones
    gate: str = ""
    right: str = ""
    bare: str = ""      # side drawn without Cont: a series node, or one the neighbour contacts


@dataclass(frozen=True)
class Port:
    name: str
    direction: str


@dataclass(frozen=True)
class Cell:
    name: str
    sites: int
    ports: tuple
    devices: tuple
    draw: object        # draw(canvas, placed devices)
    role: str = "logic" # logic, spacer or welltap, as the LEF class

    def __post_init__(self):
        check(self)


def fail(cell, reason):
    raise IteraError(f"cell description {getattr(cell, 'name', '?')}: {reason}")


def check(cell):
    if not isinstance(cell.name, str) or not re.fullmatch(r"it_[a-z0-9]+(_[a-z0-9]+)*", cell.name):
        fail(cell, f"name {cell.name!r} is not it_ followed by lower-case words")
    if not isinstance(cell.sites, int) or isinstance(cell.sites, bool) or cell.sites < 1:
        fail(cell, f"sites must be a whole number of at least 1, not {cell.sites!r}")
    names = []
    for port in cell.ports:
        if not isinstance(port, Port) or port.direction not in DIRECTIONS:
            fail(cell, f"port {port!r} needs a name and one of {', '.join(sorted(DIRECTIONS))}")
        names.append(port.name)
    if len(set(names)) != len(names):
        fail(cell, "a port is listed twice")
    for supply in ("VDD", "VSS"):
        if supply not in names:
            fail(cell, f"no {supply} port")
    seen = set()
    for device in cell.devices:
        if not isinstance(device, Device):
            fail(cell, f"{device!r} is not a Device")
        if device.name in seen:
            fail(cell, f"device {device.name} is listed twice")
        seen.add(device.name)
        if device.kind not in ("nmos", "pmos"):
            fail(cell, f"device {device.name} is a {device.kind!r}, not nmos or pmos")
        for key in ("w", "x", "y", "l"):
            value = getattr(device, key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                fail(cell, f"device {device.name} has {key} = {value!r}, not a number of um")
        if not isinstance(device.nf, int) or isinstance(device.nf, bool) or device.nf < 1:
            fail(cell, f"device {device.name} has nf = {device.nf!r}, not a whole number of fingers")
        if device.w < LV_MIN_WIDTH - 1e-9:
            fail(cell, f"device {device.name} is {device.w} um wide, under the kit's {LV_MIN_WIDTH} um")
        if abs(device.l - LV_LENGTH) > 1e-9:
            fail(cell, f"device {device.name} has l = {device.l} um; the library uses {LV_LENGTH} um")
        if device.bare not in SIDES:
            fail(cell, f"device {device.name} has bare = {device.bare!r}, not one of left, right, both")
    check_nets(cell, names)
    if cell.role not in ROLES:
        fail(cell, f"role {cell.role!r} is not one of {', '.join(ROLES)}")
    if not callable(cell.draw):
        fail(cell, "draw is not a function")


def check_nets(cell, ports):
    """Every signal port reaches a device and every inner net joins at least two terminals."""
    terminals = {}
    for device in cell.devices:
        for key in ("left", "gate", "right"):
            net = getattr(device, key)
            if not isinstance(net, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", net):
                fail(cell, f"device {device.name} has {key} = {net!r}, not a net name")
            terminals[net] = terminals.get(net, 0) + 1
    for port in ports:
        if port not in SUPPLIES and port not in terminals:
            fail(cell, f"port {port} is unconnected")
    for net, count in sorted(terminals.items()):
        if net not in ports and count < 2:
            fail(cell, f"net {net} has one terminal")


# BATCHES
MODULES = {"it_inv_1": "inv", "it_tap": "tie", "it_fill": "tie", "it_xx11": "adder", "it_fa21": "adder",
           "it_inv_4": "drive", "it_buf_2": "drive", "it_tiehi": "const", "it_tielo": "const"}
CORE = ["it_inv_1", "it_xx11", "it_fa21", "it_tap", "it_fill"]
LOGIC = ["it_inv_4", "it_buf_2", "it_tiehi", "it_tielo"]
BATCHES = {"core": CORE, "logic": LOGIC, "itera": CORE + LOGIC}


def batch(name):
    if name not in BATCHES:
        raise IteraError(f"unknown batch '{name}'; batches are {', '.join(BATCHES)}")
    return BATCHES[name]


def drawn(names):
    return [name for name in names if name in MODULES]


def load(name):
    if name not in MODULES:
        known = sorted({cell for cells in BATCHES.values() for cell in cells})
        if name in known:
            raise IteraError(f"{name} has no generator yet")
        raise IteraError(f"unknown cell '{name}'; cells are {', '.join(known)}")
    module = importlib.import_module(f"{__name__}.{MODULES[name]}")
    return module.CELLS[name]
