import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import IteraError, kit

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ROOT / "corners"

# Kit's Liberty indices, ns and pF, which the kit reference cells keep
KIT_SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# A driven output's delay and transition bend hard between the kit's 1 and 23.4 fF at slow input ramps, where
# bilinear interpolation fell up to 16% short, and it_inv_4's between its 18.6 and 96.6 ps, so our driven outputs
# take the pass outputs' points in both spans.
SLEWS = (0.0186, 0.0424, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0028, 0.0078, 0.013, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# A pass output slows with the load far more than a driven one, so its loads end at 0.1 pF. Its delay bends
# hardest below 7.8 fF, between 0.33 and 0.64 ns and above 1.26 ns, and its transition follows the input ramp below
# 0.1 ns, so each of those gaps gets its geometric mean.
PASS_SLEWS = (0.0186, 0.0424, 0.0966, 0.174, 0.3294, 0.4594, 0.6408, 1.263, 1.78, 2.5074)
PASS_LOADS = (0.001, 0.0028, 0.0047, 0.0078, 0.013, 0.0216, 0.036, 0.06, 0.1)

# Slew thresholds, as fractions of the supply
LOWER, UPPER = 0.2, 0.8

# TIMING (ns)
START = 0.05  # first edge, which sets the state before the measured one
PRESET = 0.05 / (UPPER - LOWER)  # ramp of that first edge, a 50 ps slew
# A pass output at 0.1 pF still lies over 10% from its rail 5 ns after an edge at slow, hence 8 ns. A driven
# output settles sooner, but its leakage is read at the end of the run: it_inv_1 at 0.3 pF lost 12% of its rise
# energy with 5 ns of settling, so every cell keeps 8 ns.
HOLD = 8.0  # from the end of the first edge to the measured edge
SETTLE = 8.0  # after the measured ramp
EDGE = START + PRESET + HOLD  # start of the measured ramp

OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09"

# LEVERS
# step: the largest step is half the measured ramp only on that ramp, whose inner points ngspice takes as
# breakpoints, and FAR_STEP elsewhere (doc/characterisation.md, Levers)
LEVERS = ("step",)
FAR_STEP = 0.05  # ns
RAMP_SPLIT = 2  # segments of the measured ramp


# Supplies that --vdd accepts, V
SUPPLIES = (0.8, 1.5)


@dataclass(frozen=True)
class Corner:
    key: str  # typ or slow, with the supply where it is not the file's (typ_1p00V)
    name: str
    vdd: float
    temp: float
    models: tuple


def volts(vdd):
    return f"{vdd:.2f}".replace(".", "p") + "V"


def corner(key, vdd=None, folder=None):
    """A corner file's models and temperature, at its own supply or at vdd, named for the supply."""
    folder = Path(folder) if folder else CORNERS
    path = folder / f"{key}.toml"
    if not path.is_file():
        known = ", ".join(sorted(item.stem for item in folder.glob("*.toml")))
        raise IteraError(f"no corner '{key}': use one of {known}")
    try:
        data = tomllib.loads(path.read_text())
        models = tuple((str(library), str(section)) for library, section in data["models"])
        chosen = Corner(key, str(data["name"]), float(data["vdd"]), float(data["temp"]), models)
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise IteraError(f"{path} is not a corner file (name, vdd, temp, models): {error}") from None
    if vdd is None or round(vdd, 2) == round(chosen.vdd, 2):
        return chosen
    if not SUPPLIES[0] <= vdd <= SUPPLIES[1]:
        raise IteraError(f"supply {vdd:g} V is outside {SUPPLIES[0]:g} to {SUPPLIES[1]:g} V")
    own = volts(chosen.vdd)
    if own not in chosen.name:
        raise IteraError(f"{path} names corner {chosen.name}, which does not carry its supply {own}")
    return Corner(f"{key}_{volts(vdd)}", chosen.name.replace(own, volts(vdd)), round(vdd, 2), chosen.temp, models)


def models(chosen):
    """The corner's model sections, seed, temperature and supply (.param vdd), as every deck takes them."""
    folder = kit.root() / "libs.tech" / "ngspice" / "models"
    lines = [f".lib {folder / library} {section}" for library, section in chosen.models]
    return lines + [f".include {folder / 'sg13g2_bondpad.lib'}", ".option seed=1", f".temp {chosen.temp:g}",
                    f".param vdd={chosen.vdd:g}"]


def header(title, chosen, netlist):
    return [f"* {title}", *models(chosen), f".include \"{Path(netlist).resolve()}\"", OPTIONS]


def header_file(chosen):
    """The corner as a file for a bench deck to include, named on its first line."""
    return "\n".join([f"* {chosen.name}", *models(chosen)]) + "\n"


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple  # subcircuit port order
    inputs: tuple
    outputs: tuple
    loads: dict  # output -> loads in pF, one a copy
    slews: tuple = SLEWS  # ns

    @property
    def count(self):
        return len(next(iter(self.loads.values())))


def read_ports(netlist, name):
    """Port order of the subcircuit in an extracted netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise IteraError(f"no extracted netlist {path}; run signoff extract first")
    text = path.read_text(errors="replace")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            if words[1] != name:
                raise IteraError(f"{path} holds subcircuit {words[1]}, not {name}")
            if ".ends" not in text.lower():
                raise IteraError(f"{path} has no .ends")
            return tuple(words[2:])
    raise IteraError(f"{path} holds no .subckt line")


def node(port, copy):
    if port == "VSS":
        return "0"
    return f"{port.lower()}_{copy}"


def load(cell, output, copy):
    """Every output of a copy carries the load of the copy's index in its own range, as signoff loads them."""
    return cell.loads[output][copy]


def copies(cell, chosen, count=None):
    """Instances, one a load index, each with its own supply and input sources and its own loads."""
    lines = []
    for copy in range(cell.count if count is None else count):
        lines.append(f"x{copy} {' '.join(node(port, copy) for port in cell.ports)} {cell.name}")
        lines.append(f"vvdd_{copy} vdd_{copy} 0 {chosen.vdd:g}")
        for pin in cell.inputs:
            lines.append(f"v{pin.lower()}_{copy} {pin.lower()}_{copy} 0 pwl(0 0 1000 0)")
        for output in cell.outputs:
            lines.append(f"c{output.lower()}_{copy} {output.lower()}_{copy} 0 {load(cell, output, copy) * 1e-12:.6g}")
    return lines


@dataclass(frozen=True)
class Transient:
    name: str
    state: tuple  # (pin, 0 or 1) of the side pins
    pin: str
    edge: str  # of the related pin
    slew: float  # ns, between the thresholds


def ramp(slew):
    return slew / (UPPER - LOWER)


def stop_time(slew):
    return EDGE + ramp(slew) + SETTLE


def source(level_from, level_to, slew, vdd, levers=LEVERS):
    """PWL points of the related pin: an edge to the starting level, then the measured edge back. With the step
    lever the measured ramp carries a point every RAMP_SPLIT of it, which ngspice takes as breakpoints, so no
    step crosses more of the measured edge than the small maximum step did."""
    first, second = vdd * level_from, vdd * level_to
    begin = EDGE
    length = ramp(slew)
    inner = []
    if "step" in levers:
        inner = [(begin + length * index / RAMP_SPLIT, first + (second - first) * index / RAMP_SPLIT)
                 for index in range(1, RAMP_SPLIT)]
    points = [(0, second), (START, second), (START + PRESET, first), (begin, first), *inner, (begin + length, second),
              (1000, second)]
    return " ".join(f"{time * 1e-9:.9g} {value:g}" for time, value in points)


def columns(cell, count):
    names = []
    for copy in range(count):
        names += [f"v({pin.lower()}_{copy})" for pin in cell.inputs]
        names += [f"v({output.lower()}_{copy})" for output in cell.outputs]
        names += [f"i(vvdd_{copy})"] + [f"i(v{pin.lower()}_{copy})" for pin in cell.inputs]
    return names


def transient_deck(cell, chosen, netlist, transients, title, count=None, levers=LEVERS):
    count = cell.count if count is None else count
    lines = header(title, chosen, netlist) + copies(cell, chosen, count)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for transient in transients:
        state = dict(transient.state)
        for copy in range(count):
            for pin in cell.inputs:
                if pin == transient.pin:
                    start, end = (0, 1) if transient.edge == "rise" else (1, 0)
                    points = source(start, end, transient.slew, chosen.vdd, levers)
                else:
                    level = chosen.vdd * state[pin]
                    points = f"0 {level:g} 1000 {level:g}"
                lines.append(f"alter @v{pin.lower()}_{copy}[pwl] = [ {points} ]")
        stop = stop_time(transient.slew)
        begin = EDGE - 0.1
        step = max(ramp(transient.slew) / 20, 0.001)
        largest = max(10 * step, FAR_STEP) if "step" in levers else 10 * step
        lines.append(f"tran {step * 1e-9:.6g} {stop * 1e-9:.6g} {begin * 1e-9:.6g} {largest * 1e-9:.6g}")
        lines.append(f"wrdata {transient.name}.txt {' '.join(columns(cell, count))}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell, chosen, netlist, states, title):
    """One operating point for each input state; prints the power of the supply and of every source."""
    lines = header(title, chosen, netlist)
    lines.append(f"x0 {' '.join(node(port, 0) for port in cell.ports)} {cell.name}")
    lines.append(f"vvdd_0 vdd_0 0 {chosen.vdd:g}")
    lines += [f"v{pin.lower()}_0 {pin.lower()}_0 0 pwl(0 0 1000 0)" for pin in cell.inputs]
    lines += [".control", "set num_threads=1"]
    for index, state in enumerate(states):
        for pin, value in state:
            level = chosen.vdd * value
            lines.append(f"alter @v{pin.lower()}_0[pwl] = [ 0 {level:g} 1000 {level:g} ]")
        lines.append("op")
        inputs = " ".join(f"- {chosen.vdd * value:g} * i(v{pin.lower()}_0)" for pin, value in state)
        lines.append(f"let supply{index} = -{chosen.vdd:g} * i(vvdd_0)")
        lines.append(f"let every{index} = -{chosen.vdd:g} * i(vvdd_0) {inputs}")
        pattern = "".join(str(value) for _, value in state)
        lines.append(f"echo \"leakage state={pattern} supply=$&supply{index} every=$&every{index}\"")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
