import argparse
import bisect
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import IteraError, kit, ring, usable_cores, waves
from ..char import deck
from ..ngspice import log_time, session
from . import energy
from .energy import supply_of

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
EXTRACTED = BUILD / "extracted"
LIBRARY = BUILD / "lib"
LAYOUT = BUILD / "ring"
FOLDER = BUILD / "ring_bench"
KIT_LIBRARY = Path("libs.ref") / "sg13g2_stdcell" / "lib"
STAGES = 9
PORTS = ("OUT", "VDD", "VSS")  # of a ring with no enable

# TIMING (s)
PERIODS = 15  # predicted periods in the window
FLOOR = 10e-9  # least window
STEP = 5e-12  # largest time step

# A whole period swings OUT below this fraction of the supply and above one minus it
MARGIN = 0.1
WHOLE = 5  # whole periods for a ring that runs

# The characteriser's options without klu and with a 1 TOhm shunt on every node, which draws 1.2 pA a node. A ring
# with no enable rests at its metastable point in the DC solve, which KLU or gmin and source stepping alone can miss.
OPTIONS = ".option noinit method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09 rshunt=1e12"

# ngspice falls back to a transient of the whole circuit when the DC solve fails, which for a ring ends mid-swing
# and runs for minutes. It is cut to 1 ps and a run that used it is refused.
FALLBACK = "optran 1 1 1 1p 1p 0"

# STARTS
# Besides the study's run from the operating point, each ring starts by .ic with one edge in the loop and from
# supply ramps with no initial condition. At the end of a ramp's window its period must lie within 10% of the
# one-edge period (the ring_start rows of signoff/itera.toml), or the ring has come up with several edges that stay.
# These runs need no more precision than that, so they take ngspice's default trtol of 7 and a 20 ps step, which
# cost a third of the study's options and gave one-edge periods 0.5% to 0.7% longer at typ.
@dataclass(frozen=True)
class Start:
    name: str
    ramp: float = 0.0  # s, supply ramp from 0 V, or 0 for a supply that stands from the start
    edge: bool = False  # one edge set by .ic on the ring's nodes


OPERATING_POINT = Start("op")
ONE_EDGE = Start("edge", edge=True)
RAMPS = (Start("ramp1ns", 1e-9), Start("ramp100ns", 100e-9))
STARTS = (ONE_EDGE, *RAMPS)
START_OPTIONS = OPTIONS.replace("trtol=0.15", "trtol=7")
START_STEP = 20e-12  # s
EDGE_PERIODS = 12  # predicted periods in the one-edge window
AFTER_PERIODS = 12  # predicted periods in a ramp's window after its end
LAST = 6  # whole periods at the end of a window that give its period

# A ring with an enable holds EN low at its operating point and through a supply ramp, and releases it this long
# after the supply stands; the one-edge run holds it high.
RELEASE = 1e-9  # s
RELEASE_RAMP = 50e-12  # s

# OpenSTA's slew at the cut must equal the slew of the cut's own driver within this (ns), in at most PASSES passes
SETTLED = 1e-6
PASSES = 20


# NETLISTS

def top(chosen, stages=STAGES):
    return ring.name(chosen, stages)


def read_ports(path, name, wanted=PORTS):
    """Port order of the ring's subcircuit in a netlist that may hold other subcircuits, which must be the
    ring's ports."""
    order = tuple(word.upper() for word in energy.read_ports(path, name) if "=" not in word)
    if sorted(order) != sorted(wanted):
        raise IteraError(f"{path} gives {name} ports {' '.join(order) or 'none'}, not {' '.join(wanted)}")
    return order


def schematic_text(chosen, stages=STAGES, extracted=EXTRACTED):
    """The ring's CDL calling the cells' extracted subcircuits, which must keep the schematic's port order."""
    cells = sorted({instance.cell for instance in ring.instances(chosen, stages)})
    lines = [f"* {top(chosen, stages)} from its schematic and the extracted cells"]
    for cell in cells:
        path = Path(extracted) / f"{cell}.spice"
        order = deck.read_ports(path, cell)
        if list(order) != ring.cell_ports(cell):
            raise IteraError(f"{path} gives {cell} ports {' '.join(order)}, not the schematic's "
                             f"{' '.join(ring.cell_ports(cell))}")
        lines.append(f".include \"{path.resolve()}\"")
    return "\n".join(lines) + "\n" + ring.cdl(chosen, stages)


def write_schematic(chosen, folder, stages=STAGES, extracted=EXTRACTED):
    path = Path(folder) / f"{top(chosen, stages)}.schematic.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(schematic_text(chosen, stages, extracted))
    return path


# PREDICTION

@dataclass(frozen=True)
class Row:
    pin: str  # instance/pin, or the cut's port
    cell: str
    edge: str  # rise or fall
    cap: float  # pF on a driver pin, None on a load pin
    slew: float  # ns
    delay: float  # ns
    time: float  # ns


@dataclass(frozen=True)
class Lap:
    edge: str  # at the cut, where the lap starts
    rows: tuple

    @property
    def delay(self):
        return self.rows[-1].time - self.rows[0].time


@dataclass(frozen=True)
class Prediction:
    laps: dict  # start edge -> Lap
    wires: bool  # whether OpenROAD's SPEF was read
    cpu: float

    @property
    def period(self):
        """s: a lap that starts rising and one that starts falling, since the odd ring turns each lap's edge
        over."""
        return sum(lap.delay for lap in self.laps.values()) * 1e-9


def edge_pins(chosen):
    """The pins that pass the ring's edge: carry input and output, then the inverting cell's input and output."""
    carry_pins, invert_pins = chosen.stage.carry[1], chosen.stage.invert[1]
    return (next(pin for pin, net in carry_pins.items() if net == "{here}"),
            next(pin for pin, net in carry_pins.items() if net.startswith("carry_")),
            next(pin for pin, net in invert_pins.items() if net.startswith("carry_")),
            next(pin for pin, net in invert_pins.items() if net == "{next}"))


def cut(chosen):
    """The loop opens at the input of the first stage's inverting cell, which moves to a port of its own, and
    each lap ends at the carry output that drove it."""
    _, carry_out, invert_in, _ = edge_pins(chosen)
    return f"u_invert_0/{invert_in}", f"u_carry_0/{carry_out}"


def expected(chosen, stages, edge):
    """(pin, edge) of every row of a lap that starts with edge. Each carry follows its input with the ring's
    constants, and each inverting cell turns the edge over."""
    carry_in, carry_out, invert_in, invert_out = edge_pins(chosen)
    other = {"rise": "fall", "fall": "rise"}
    rows = [("lap_in", edge), (f"u_invert_0/{invert_in}", edge)]
    edge = other[edge]
    rows.append((f"u_invert_0/{invert_out}", edge))
    for index in list(range(1, stages)) + [0]:
        rows += [(f"u_carry_{index}/{carry_in}", edge), (f"u_carry_{index}/{carry_out}", edge)]
        if index:
            rows.append((f"u_invert_{index}/{invert_in}", edge))
            edge = other[edge]
            rows.append((f"u_invert_{index}/{invert_out}", edge))
    return rows


def libraries(chosen, corner):
    if chosen.kit:
        found = [kit.root() / KIT_LIBRARY / f"sg13g2_stdcell_{corner}.lib"]
    else:
        found = [LIBRARY / f"itera_{batch}_{corner}.lib" for batch in ring.batches(chosen)]
    for path in found:
        if not path.is_file():
            raise IteraError(f"no Liberty {path} for corner {corner}")
    return found


def layout(chosen, stages=STAGES, folder=LAYOUT):
    """OpenROAD's routed Verilog and SPEF of the ring, each None until the layout step has written it."""
    base = Path(folder) / chosen.name / top(chosen, stages)
    routed, spef = base.with_name(base.name + ".routed.v"), base.with_name(base.name + ".spef")
    return (routed if routed.is_file() else None), (spef if spef.is_file() else None)


def script(chosen, stages, netlist, liberty, spef):
    pin, end = cut(chosen)
    instance, port = pin.split("/")
    lines = ["# LIBRARIES AND NETLIST"]
    lines += [f"read_liberty {{{path}}}" for path in liberty]
    lines += [f"read_verilog {{{netlist}}}", f"link_design {top(chosen, stages)}", ""]

    lines += ["# CUT",
              f"set cut [get_pins -quiet {pin}]",
              f"if {{[llength $cut] != 1}} {{ puts \"lap error: the netlist has no pin {pin}\"; exit 2 }}",
              f"set end [get_pins -quiet {end}]",
              f"if {{[llength $end] != 1}} {{ puts \"lap error: the netlist has no pin {end}\"; exit 2 }}",
              "set net [get_nets -of_objects $cut]",
              f"set cell [get_property [get_cells {instance}] ref_name]",
              f"set pin_cap [get_property [get_lib_pins */$cell/{port}] capacitance]",
              "disconnect_pin $net $cut",
              "make_port lap_in input",
              "make_net lap_in",
              "connect_pin lap_in [get_ports lap_in]",
              "connect_pin lap_in $cut", ""]

    lines.append("# PARASITICS")
    if spef:
        lines += ["# Read after the cut, so the cut pin stays a node of its old net with its pin capacitance. Read",
                  "# before it, OpenSTA drops the node and its wire capacitance with it.",
                  f"read_spef {{{spef}}}", "puts \"lap annotation\"", "report_parasitic_annotation -report_unannotated"]
    else:
        lines.append("set_load $pin_cap $net")
    lines.append("")

    lines += ["# TIES",
              "# The arcs from tied pins never switch, but OpenSTA merges their slews into the stage output, which",
              "# doubled the slew at it_fa21 CO. They are disabled, and the tie constants still select the arcs.",
              f"foreach tie {{{chosen.high[0]} {chosen.low[0]}}} {{",
              "  foreach instance [get_cells -quiet -filter \"ref_name == $tie\"] {",
              "    foreach output [get_pins -quiet -of_objects $instance -filter \"direction == output\"] {",
              "      set_disable_timing [get_pins -quiet -of_objects [get_nets -of_objects $output] "
              "-filter \"direction == input\"]",
              "    }",
              "  }",
              "}", ""]

    if chosen.enable:
        lines += ["# ENABLE", "# EN stands high while the ring runs, and its arc never switches",
                  f"set_case_analysis 1 [get_ports {ring.ENABLE}]", ""]

    lines += ["# SLEW AT THE CUT",
              "# Each start edge takes the slew that its own driver gives at the end of the other lap.",
              "set rise 0.05",
              "set fall 0.05",
              "set passes 0",
              f"while {{$passes < {PASSES}}} {{",
              "  incr passes",
              "  set_input_transition -rise $rise [get_ports lap_in]",
              "  set_input_transition -fall $fall [get_ports lap_in]",
              "  set next_rise [get_property $end slew_max_rise]",
              "  set next_fall [get_property $end slew_max_fall]",
              f"  set settled [expr {{abs($next_rise - $rise) < {SETTLED} && abs($next_fall - $fall) < {SETTLED}}}]",
              "  set rise $next_rise",
              "  set fall $next_fall",
              "  if {$settled} break",
              "}",
              "if {!$settled} { puts \"lap error: the slew at the cut did not settle in $passes passes\"; exit 2 }",
              "puts \"lap passes $passes\"", ""]

    lines.append("# LAPS")
    for edge in ("rise", "fall"):
        lines += [f"puts \"lap {edge}\"",
                  f"report_checks -unconstrained -{edge}_from [get_ports lap_in] -to $end "
                  "-fields {slew cap input_pins} -digits 6"]
    lines.append("puts \"lap end\"")
    return "\n".join(lines) + "\n"


ROW = re.compile(r"^\s*(?:(?P<cap>-?\d+\.\d+)\s+)?(?P<slew>-?\d+\.\d+)\s+(?P<delay>-?\d+\.\d+)\s+(?P<time>-?\d+\.\d+)"
                 r"\s+(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)\s*$")
EDGES = {"^": "rise", "v": "fall"}


def unannotated(text):
    """Driver pins that OpenSTA lists as having no parasitics, or None when no SPEF was read."""
    match = re.search(r"^lap annotation\s*\nFound \d+ unannotated drivers\.\s*\n((?:\s+\S+\s*\n)*)", text, re.M)
    return set(match.group(1).split()) if match else None


def parse(text, source, chosen, stages):
    """Both laps from OpenSTA's report, each checked pin by pin and edge by edge against the ring."""
    blocks = re.split(r"^lap (rise|fall|end|annotation)\s*$", text, flags=re.M)
    found = {}
    for edge, block in zip(blocks[1::2], blocks[2::2]):
        if edge not in ("rise", "fall"):
            continue
        rows = []
        for line in block.splitlines():
            match = ROW.match(line)
            if match:
                rows.append(Row(match["pin"], match["cell"], EDGES[match["edge"]],
                                float(match["cap"]) if match["cap"] else None, float(match["slew"]),
                                float(match["delay"]), float(match["time"])))
        found[edge] = Lap(edge, tuple(rows))
    for edge in ("rise", "fall"):
        if edge not in found or not found[edge].rows:
            raise IteraError(f"{source} holds no {edge} lap; OpenSTA's report was not read")
    if "lap end" not in text:
        raise IteraError(f"{source} stops before the end of the report")

    for edge, lap in found.items():
        wanted = expected(chosen, stages, edge)
        pins = [row.pin for row in lap.rows]
        for (pin, turn), row in zip(wanted, lap.rows):
            if row.pin != pin:
                where = f"misses {pin}" if pin not in pins else f"has {row.pin} where the ring has {pin}"
                raise IteraError(f"{source}: the {edge} lap {where}")
            if row.edge != turn:
                raise IteraError(f"{source}: the {edge} lap is {row.edge} at {pin}, where the ring gives {turn}")
        if len(pins) != len(wanted):
            raise IteraError(f"{source}: the {edge} lap has {len(pins)} pins, not the ring's {len(wanted)}")
        if lap.delay <= 0:
            raise IteraError(f"{source}: the {edge} lap takes {lap.delay:g} ns")
    return found


def check_wires(text, source, laps):
    """Every driver of a lap, the cut's port aside, must carry parasitics once a SPEF is read."""
    missing = unannotated(text)
    if missing is None:
        raise IteraError(f"{source} holds no parasitic annotation report")
    bare = [row.pin for lap in laps.values() for row in lap.rows[1:] if row.cap is not None and row.pin in missing]
    if bare:
        raise IteraError(f"{source}: the SPEF gives no parasitics for {bare[0]}, a driver of the ring")


def run_sta(folder, text):
    binary = shutil.which("sta")
    if not binary:
        raise IteraError("'sta' is not on PATH; the ring bench predicts the period with OpenSTA 3.1.0")
    folder = Path(folder)
    (folder / "lap.tcl").write_text(text)
    log = folder / "lap.log"
    with log.open("w") as out:
        process = subprocess.Popen([binary, "-no_init", "-no_splash", "-exit", "lap.tcl"], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    printed = log.read_text(errors="replace")
    if code != 0:
        reason = next((line.strip() for line in printed.splitlines()
                       if line.startswith(("lap error", "Error"))), "no reason printed")
        raise IteraError(f"sta stopped with code {code} on {folder / 'lap.tcl'}: {reason}")
    return printed, usage.ru_utime + usage.ru_stime


def predict(chosen, corner, folder, stages=STAGES, layout_folder=LAYOUT):
    """The ring's period from OpenSTA: the routed netlist and SPEF where the layout step wrote them, else the
    structural netlist with no wire parasitics."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    routed, spef = layout(chosen, stages, layout_folder)
    netlist = routed
    if netlist is None:
        netlist = folder / f"{top(chosen, stages)}.v"
        text = ring.verilog(chosen, stages)
        ring.check(text, chosen, str(netlist))
        netlist.write_text(text)
    spef = spef and spef.resolve()
    printed, cpu = run_sta(folder, script(chosen, stages, netlist.resolve(), libraries(chosen, corner), spef))
    laps = parse(printed, folder / "lap.log", chosen, stages)
    if spef:
        check_wires(printed, folder / "lap.log", laps)
    return Prediction(laps, spef is not None, cpu)


# SIMULATION

def one_edge(stages):
    """Ring nodes and their levels (0 or 1) with a single edge in the loop: each carry follows its input and each
    stage inverts, so only the last stage disagrees with the first."""
    levels = []
    for index in range(stages):
        levels += [(f"ring_{index}", index % 2), (f"carry_{index}", index % 2)]
    return levels


def ring_deck(name, order, header, netlist, supply, stop, start=OPERATING_POINT, stages=STAGES):
    """The ring alone on its own supply. The study's run starts from the DC operating point with no .ic and no
    uic, so a ring with no enable must start by itself; the other starts set one edge by .ic or ramp the supply
    from 0 V."""
    nodes = {"OUT": "out", "VDD": "ring_supply", "VSS": "0", ring.ENABLE: "enable"}
    if start.ramp:
        source = f"vring ring_supply 0 pwl(0 0 {start.ramp:.6g} {supply:g})"
    else:
        source = f"vring ring_supply 0 {supply:g}"
    study = start == OPERATING_POINT
    lines = [f"* ring oscillator {name}, start {start.name}", f".include \"{Path(header).resolve()}\"",
             f".include \"{Path(netlist).resolve()}\"", OPTIONS if study else START_OPTIONS, source]
    if ring.ENABLE in order:
        release = start.ramp + RELEASE
        lines.append(f"venable enable 0 {supply:g}" if start.edge else
                     f"venable enable 0 pwl(0 0 {release:.6g} 0 {release + RELEASE_RAMP:.6g} {supply:g})")
    lines.append(f"xring {' '.join(nodes[port] for port in order)} {name}")
    if start.edge:
        lines.append(".ic " + " ".join(f"v(xring.{node})={level * supply:g}" for node, level in one_edge(stages)))
    lines += [".control", "set num_threads=1", FALLBACK, "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.6g} 0 {STEP if study else START_STEP:g}", "wrdata ring.txt v(out)", "quit",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(name, netlist, header, supply, folder, stop, start=OPERATING_POINT, stages=STAGES, ports=PORTS):
    """The waves at OUT and the CPU seconds of the session."""
    order = read_ports(netlist, name, ports)
    printed, _, cpu = session(Path(folder), "ring.sp", ring_deck(name, order, header, netlist, supply, stop, start,
                                                                 stages))
    if re.search(r"^\s*Note: Transient op started", printed, re.M):
        raise IteraError(f"ngspice found no DC operating point for {name} and fell back to a transient; see "
                         f"{Path(folder) / 'ring.out'}")
    return waves.read(Path(folder) / "ring.txt"), cpu


@dataclass(frozen=True)
class Count:
    periods: int  # whole periods in a row from the start
    period: float  # s, mean of those in the second half of the window; None for a ring that does not run
    start: float  # s, None for a ring that never started


def whole(time, values, start, stop, supply):
    first, last = bisect.bisect_left(time, start), bisect.bisect_right(time, stop)
    between = values[first:last]
    return bool(between) and min(between) < MARGIN * supply and max(between) > (1 - MARGIN) * supply


def count(traces, supply, what):
    """Whole periods at OUT between rising crossings of half the supply. The ring has started at the first
    rising crossing after which OUT swings past both margins before it rises again, and the count runs until a
    period falls short of either margin or the window ends."""
    time, values = traces.time, traces["v(out)"]
    half = supply / 2
    middle = (time[0] + time[-1]) / 2
    moments = waves.crossings(time, values, half)
    if not moments:
        # A ring that latched or never left its DC point rests at a rail; OUT anywhere else is no reading
        rest = values[bisect.bisect_left(time, middle):]
        if max(rest) < MARGIN * supply or min(rest) > (1 - MARGIN) * supply:
            return Count(0, None, None)
        raise IteraError(f"{what}: OUT never crosses half the supply ({half:.3g} V) in "
                         f"{(time[-1] - time[0]) * 1e9:.4g} ns, and rests between {min(rest):.3g} and "
                         f"{max(rest):.3g} V, off both rails")
    rises = [moment for moment, direction in moments if direction == "rise"]
    spans = list(zip(rises, rises[1:]))
    swings = [whole(time, values, start, stop, supply) for start, stop in spans]
    if True not in swings:
        return Count(0, None, None)
    first = swings.index(True)
    after = swings[first:]
    periods = after.index(False) if False in after else len(after)
    kept = spans[first:first + periods]
    late = [stop - start for start, stop in kept if start >= middle]
    if periods < WHOLE or not late:
        return Count(periods, None, kept[0][0])
    return Count(periods, sum(late) / len(late), kept[0][0])


def ending(traces, supply, last=LAST):
    """Mean of the last whole periods at OUT, or None when the ring does not run to the end of its window: fewer
    than last whole periods at the end, or none in the last two periods' time."""
    time, values = traces.time, traces["v(out)"]
    rises = [moment for moment, direction in waves.crossings(time, values, supply / 2) if direction == "rise"]
    spans = list(zip(rises, rises[1:]))[-last:]
    if len(spans) < last or not all(whole(time, values, begin, end, supply) for begin, end in spans):
        return None
    period = (spans[-1][1] - spans[0][0]) / last
    if time[-1] - spans[-1][1] > 2 * period:
        return None
    return period


# RESULTS

@dataclass(frozen=True)
class Result:
    style: str
    count: Count
    prediction: Prediction
    window: float  # s
    cpu: float  # s, sta and ngspice
    ends: dict = None  # start name -> period at the end of its window (s), None where the ring did not run

    @property
    def gap(self):
        if self.count.period is None:
            return None
        return (self.prediction.period - self.count.period) / self.count.period * 100

    def off(self, start):
        """How far a ramp's end period lies from the one-edge period, in percent, or None where either is
        missing."""
        ends = self.ends or {}
        reference, found = ends.get(ONE_EDGE.name), ends.get(start)
        if reference is None or found is None:
            return None
        return abs(found - reference) / reference * 100

    def figures(self):
        name = self.style
        found = {f"{name}_periods": str(self.count.periods)}
        if self.count.period is not None:
            found[f"{name}_period_ps"] = f"{self.count.period * 1e12:.1f}"
        found[f"{name}_predicted_ps"] = f"{self.prediction.period * 1e12:.1f}"
        found[f"{name}_predicted_wires"] = str(int(self.prediction.wires))
        if self.gap is not None:
            found[f"{name}_gap_pct"] = f"{self.gap:.2f}"
        for start, period in (self.ends or {}).items():
            if period is not None:
                found[f"{name}_{start}_ps"] = f"{period * 1e12:.1f}"
            if start != ONE_EDGE.name and self.off(start) is not None:
                found[f"{name}_{start}_pct"] = f"{self.off(start):.2f}"
        return found


def window(predicted):
    return max(FLOOR, PERIODS * predicted)


def start_window(start, predicted):
    """A one-edge run starts at once; a ramp's run goes on after the ramp's end."""
    if start.edge:
        return max(FLOOR, EDGE_PERIODS * predicted)
    return start.ramp + max(FLOOR, AFTER_PERIODS * predicted)


def measure_all(styles, netlists, header, supply, corner, folder, stages=STAGES, layout_folder=LAYOUT, cores=None):
    """Every ring: OpenSTA's period first, which sets the windows, then every run of it, one ngspice session each
    in a pool of its own. A ring that fails is kept as its IteraError."""
    folder = Path(folder)
    results, runs = {}, {}
    with ThreadPoolExecutor(max_workers=cores or usable_cores()) as pool:
        predictions = {}
        for chosen in styles:
            name = top(chosen, stages)
            try:
                read_ports(netlists[chosen.name], name, ring.ports(chosen))
            except IteraError as error:
                results[chosen.name] = error
                continue
            predictions[chosen.name] = pool.submit(predict, chosen, corner, folder / chosen.name, stages,
                                                   layout_folder)
        for chosen in styles:
            if chosen.name not in predictions:
                continue
            try:
                prediction = predictions[chosen.name].result()
            except IteraError as error:
                results[chosen.name] = error
                continue
            name, netlist = top(chosen, stages), netlists[chosen.name]
            own = folder / chosen.name
            study = pool.submit(simulate, name, netlist, header, supply, own, window(prediction.period),
                                OPERATING_POINT, stages, ring.ports(chosen))
            others = {start.name: pool.submit(simulate, name, netlist, header, supply, own / start.name,
                                              start_window(start, prediction.period), start, stages,
                                              ring.ports(chosen))
                      for start in STARTS}
            runs[chosen.name] = (prediction, study, others)
    for chosen in styles:
        if chosen.name not in runs:
            continue
        prediction, study, others = runs[chosen.name]
        name = top(chosen, stages)
        try:
            traces, cpu = study.result()
            found = count(traces, supply, name)
            ends = {}
            for start, future in others.items():
                start_traces, start_cpu = future.result()
                ends[start] = ending(start_traces, supply)
                cpu += start_cpu
        except IteraError as error:
            results[chosen.name] = error
            continue
        results[chosen.name] = Result(chosen.name, found, prediction, window(prediction.period),
                                      cpu + prediction.cpu, ends)
    return {chosen.name: results[chosen.name] for chosen in styles}


def measure(chosen, netlist, header, supply, corner, folder, stages=STAGES, layout_folder=LAYOUT):
    """One ring with every start; its IteraError is raised."""
    found = measure_all([chosen], {chosen.name: netlist}, header, supply, corner, folder, stages,
                        layout_folder)[chosen.name]
    if isinstance(found, IteraError):
        raise found
    return found


# COMMAND

@dataclass(frozen=True)
class Settings:
    header: Path
    corner: str  # name of the corner, which the Liberty files carry
    folder: Path
    supply: float
    netlists: dict  # style -> extracted ring


def settings(args, environment):
    """Header, corner, run folder and netlists from the options, then signoff's variables, then the defaults."""
    header = None if args.corner else environment.get("SIGNOFF_HEADER")
    chosen = None if header else deck.corner(args.corner or "typ")
    if chosen:
        corner = chosen.name
    else:
        corner = environment.get("SIGNOFF_CORNER")
        if not corner:
            raise IteraError("SIGNOFF_HEADER is set but SIGNOFF_CORNER is not, so no Liberty corner is known")
    folder = Path(args.folder or environment.get("SIGNOFF_DIR") or FOLDER / (chosen.key if chosen else corner))
    folder.mkdir(parents=True, exist_ok=True)
    if chosen:
        header = folder / "header.spice"
        header.write_text(deck.header_file(chosen))
    header = Path(header).resolve()
    supply = supply_of(header)
    if not args.corner:
        energy.agree(environment, header, supply)

    # signoff's netlist holds every ring that the bench's cell list names
    extracted = args.netlist or (None if args.corner else environment.get("SIGNOFF_NETLIST"))
    netlists = {}
    for name in ring.STYLES:
        chosen_style = ring.style(name)
        if args.schematic:
            netlists[name] = write_schematic(chosen_style, folder / name)
        elif extracted:
            netlists[name] = Path(extracted)
        else:
            netlists[name] = EXTRACTED / f"{top(chosen_style)}.spice"
    for name, path in netlists.items():
        read_ports(path, top(ring.style(name)), ring.ports(ring.style(name)))
    return Settings(header, corner, folder.resolve(), supply, {name: Path(path).resolve()
                                                              for name, path in netlists.items()})


def run_all(chosen):
    """Every ring at once; a ring that fails is kept as its IteraError."""
    styles = [ring.style(name) for name in chosen.netlists]
    return measure_all(styles, chosen.netlists, chosen.header, chosen.supply, chosen.corner, chosen.folder)


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(prog="python -m itera.bench.ring",
                                     description="period of each ring oscillator, simulated and predicted by "
                                                 "OpenSTA")
    parser.add_argument("--corner", help="corner file of corners/ (typ when signoff gives none)")
    parser.add_argument("--folder", type=Path, help="run folder; build/ring_bench/CORNER by default")
    parser.add_argument("--netlist", type=Path, help="extracted netlist that holds every ring; "
                                                     "build/extracted/RING.spice by default")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate each ring's schematic with the extracted cells, while no extracted ring exists")
    args = parser.parse_args(argv)
    environment = dict(os.environ if environment is None else environment)
    start = time.monotonic()
    try:
        chosen = settings(args, environment)
        results = run_all(chosen)
        cpu = sum(result.cpu for result in results.values() if isinstance(result, Result))
        log_time(f"bench ring {chosen.corner}", time.monotonic() - start, cpu)
    except IteraError as error:
        print(f"itera: ring: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"itera: ring: {error.filename or 'a file'}: {error.strerror}", file=sys.stderr)
        return 1

    return energy.print_figures("ring", results)


if __name__ == "__main__":
    sys.exit(main())
