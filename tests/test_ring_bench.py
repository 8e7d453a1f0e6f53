import pytest

from conftest import ROOT
from itera import IteraError, kit, liberty, ring, waves
from itera.bench import ring as bench
from itera.char import deck

EXTRACTED = ROOT / "build" / "extracted"
SUPPLY = 1.2
GRID = 2e-12
RAMP = 40e-12


def refused(words, call, *args):
    with pytest.raises(IteraError) as error:
        call(*args)
    assert "\n" not in str(error.value) and words in str(error.value), str(error.value)


# SYNTHETIC WAVEFORMS
# OUT on a 2 ps grid: low until the first rise, then a square wave with 40 ps ramps.

def trace(points, stop):
    time = [index * GRID for index in range(round(stop / GRID) + 1)]
    moments, values = [moment for moment, _ in points], [value for _, value in points]
    return waves.Waves("synthetic", time, {"time": time, "v(out)": [waves.value_at(moments + [stop + GRID],
                                                                                  values + [values[-1]], moment)
                                                                    for moment in time]})


def oscillation(rises, period=1e-9, start=0.5e-9, lows=None, highs=None, stop=None):
    """A wave with the given number of rising edges from start, each period's low and high given as fractions
    of the supply where they differ from the rails."""
    lows, highs = lows or {}, highs or {}
    points = [(0.0, lows.get(-1, 0.0) * SUPPLY)]
    for index in range(rises):
        rise = start + index * period
        points += [(rise - RAMP / 2, lows.get(index - 1, 0.0) * SUPPLY),
                   (rise + RAMP / 2, highs.get(index, 1.0) * SUPPLY)]
        if index < rises - 1:
            fall = rise + period / 2
            points += [(fall - RAMP / 2, highs.get(index, 1.0) * SUPPLY),
                       (fall + RAMP / 2, lows.get(index, 0.0) * SUPPLY)]
    stop = stop or start + rises * period
    return trace(points, stop)


@pytest.mark.parametrize("periods, kept", [(4, False), (5, True)])
def test_four_whole_periods_are_refused_and_five_accepted(periods, kept):
    found = bench.count(oscillation(periods + 1), SUPPLY, "synthetic")
    assert found.periods == periods
    if kept:
        assert found.period == pytest.approx(1e-9, rel=1e-4)
    else:
        assert found.period is None and found.periods < bench.WHOLE


@pytest.mark.parametrize("low, periods", [(0.09, 6), (0.11, 2)])
def test_a_period_that_misses_the_low_margin_ends_the_count(low, periods):
    # the third period falls only to low
    found = bench.count(oscillation(7, lows={2: low}), SUPPLY, "synthetic")
    assert found.periods == periods


@pytest.mark.parametrize("high, periods", [(0.91, 6), (0.89, 3)])
def test_a_period_that_misses_the_high_margin_ends_the_count(high, periods):
    found = bench.count(oscillation(7, highs={3: high}), SUPPLY, "synthetic")
    assert found.periods == periods


def test_the_count_starts_at_the_first_full_swing():
    # the first three periods grow from a small swing about half the supply
    lows = {-1: 0.4, 0: 0.4, 1: 0.2, 2: 0.15}
    highs = {0: 0.6, 1: 0.8, 2: 0.95}
    found = bench.count(oscillation(10, lows=lows, highs=highs), SUPPLY, "synthetic")
    # the fourth rise ramps from 15% of the supply, so it crosses half the supply early in its ramp
    crossing = 3.5e-9 - RAMP / 2 + RAMP * (0.5 - 0.15) / (1 - 0.15)
    assert found.periods == 6 and found.start == pytest.approx(crossing, abs=GRID)


def periods(lengths):
    """A square wave from 0.5 ns with the given periods, which ends 0.3 ns after its last rise."""
    points, moment = [(0.0, 0.0)], 0.5e-9
    for period in lengths:
        points += [(moment - RAMP / 2, 0.0), (moment + RAMP / 2, SUPPLY),
                   (moment + period / 2 - RAMP / 2, SUPPLY), (moment + period / 2 + RAMP / 2, 0.0)]
        moment += period
    points += [(moment - RAMP / 2, 0.0), (moment + RAMP / 2, SUPPLY)]
    return trace(points, moment + 0.3e-9)


def test_the_period_is_the_mean_of_the_second_half():
    # 0.8 ns periods in the first half, 1.2 ns in the second
    found = bench.count(periods([0.8e-9] * 6 + [1.2e-9] * 5), SUPPLY, "synthetic")
    assert found.periods == 11 and found.period == pytest.approx(1.2e-9, rel=1e-3)


@pytest.mark.parametrize("level", [0.09, 0.91])
def test_a_ring_resting_at_a_rail_reports_no_period(level):
    found = bench.count(trace([(0.0, level * SUPPLY)], 5e-9), SUPPLY, "synthetic")
    assert found == bench.Count(0, None, None)


@pytest.mark.parametrize("level", [0.11, 0.45, 0.89])
def test_a_run_that_never_crosses_half_the_supply_fails(level):
    refused("OUT never crosses half the supply", bench.count, trace([(0.0, level * SUPPLY)], 5e-9), SUPPLY,
            "synthetic")


def test_the_window_takes_fifteen_predicted_periods_with_a_floor():
    assert bench.window(0.5e-9) == bench.FLOOR
    assert bench.window(2e-9) == pytest.approx(30e-9)


# END OF A START'S WINDOW

def test_the_end_period_is_the_mean_of_the_last_whole_periods():
    # 0.8 ns periods first, then 1.2 ns, the last six of which make the end period
    assert bench.ending(periods([0.8e-9] * 6 + [1.2e-9] * 7), SUPPLY) == pytest.approx(1.2e-9, rel=1e-3)


def test_three_edges_read_as_a_third_of_the_period():
    # uneven spacing, as three edges set apart travel round a ring that holds them
    assert bench.ending(periods([0.84e-9, 1.18e-9, 0.92e-9] * 4), SUPPLY) == pytest.approx(0.98e-9, rel=1e-3)


@pytest.mark.parametrize("rises, found", [(bench.LAST, False), (bench.LAST + 1, True)])
def test_the_end_needs_as_many_whole_periods_as_it_averages(rises, found):
    period = bench.ending(oscillation(rises), SUPPLY)
    assert (period is not None) == found
    if found:
        assert period == pytest.approx(1e-9, rel=1e-4)


@pytest.mark.parametrize("low, found", [(0.09, True), (0.11, False)])
def test_a_short_swing_among_the_last_periods_gives_no_end(low, found):
    # the second of the last six periods falls only to low
    rises = bench.LAST + 3
    assert (bench.ending(oscillation(rises, lows={rises - 5: low}), SUPPLY) is not None) == found


@pytest.mark.parametrize("rest, found", [(1.9e-9, True), (2.1e-9, False)])
def test_a_ring_that_stopped_before_the_end_gives_no_end(rest, found):
    # the ring's last rise, then OUT high for rest after the last whole period
    rises = bench.LAST + 2
    wave = oscillation(rises, stop=0.5e-9 + (rises - 1) * 1e-9 + rest)
    assert (bench.ending(wave, SUPPLY) is not None) == found


def test_a_flat_end_gives_no_end():
    assert bench.ending(trace([(0.0, 0.0)], 5e-9), SUPPLY) is None


def result(ends):
    lap = bench.Lap("rise", (bench.Row("lap_in", "", "rise", None, 0.05, 0.0, 0.0),
                             bench.Row("u_carry_0/CO", "it_fa21", "rise", 0.003, 0.05, 0.5, 0.5)))
    prediction = bench.Prediction({"rise": lap, "fall": lap}, True, 1.0)
    return bench.Result("kit", bench.Count(10, 3e-9, 1e-9), prediction, 45e-9, 1.0, ends)


@pytest.mark.parametrize("end, off", [(3.3e-9, 10.0), (2.7e-9, 10.0), (0.99e-9, 67.0)])
def test_a_ramps_end_is_read_against_the_one_edge_period_in_both_senses(end, off):
    found = result({"edge": 3e-9, "ramp100ns": end, "ramp1ns": 3e-9})
    assert found.off("ramp100ns") == pytest.approx(off)
    figures = found.figures()
    assert figures["kit_ramp100ns_pct"] == f"{off:.2f}" and figures["kit_ramp1ns_pct"] == "0.00"
    assert figures["kit_edge_ps"] == "3000.0" and "kit_edge_pct" not in figures


@pytest.mark.parametrize("ends", [{"edge": None, "ramp1ns": 3e-9}, {"edge": 3e-9, "ramp1ns": None}])
def test_a_start_with_no_end_prints_no_figure_for_signoff_to_miss(ends):
    figures = result(ends).figures()
    assert "kit_ramp1ns_pct" not in figures
    assert ("kit_ramp1ns_ps" in figures) == (ends["ramp1ns"] is not None)


def test_one_edge_sets_every_stage_but_the_last_to_agree():
    levels = dict(bench.one_edge(3))
    assert levels == {"ring_0": 0, "carry_0": 0, "ring_1": 1, "carry_1": 1, "ring_2": 0, "carry_2": 0}


def test_the_start_windows():
    assert bench.start_window(bench.ONE_EDGE, 2e-9) == pytest.approx(bench.EDGE_PERIODS * 2e-9)
    assert bench.start_window(bench.RAMPS[1], 2e-9) == pytest.approx(100e-9 + bench.AFTER_PERIODS * 2e-9)


# OPENSTA REPORT
# A report in OpenSTA's layout, with made-up numbers, for a three-stage ring of each style.

def report(chosen, count, edits=None):
    edits = edits or {}
    lines = ["lap passes 2"]
    for start in ("rise", "fall"):
        lines += [f"lap {start}", "Startpoint: lap_in (input port)", "",
                  "                         0.000000   0.000000 ^ input external delay"]
        moment = 0.0
        for index, (pin, edge) in enumerate(bench.expected(chosen, count, start)):
            if (start, pin) in edits:
                edit = edits[(start, pin)]
                if edit is None:
                    continue
                edge = edit
            delay = 0.030 if index % 2 == 0 and index else 0.0
            moment += delay
            mark = "^" if edge == "rise" else "v"
            cap = "  0.003290" if index % 2 == 0 else "          "
            lines.append(f"{cap}   0.050000   {delay:.6f}   {moment:.6f} {mark} {pin} (cell)")
        lines += ["                                    0.190000   data arrival time", ""]
    lines.append("lap end")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name", ["it_fa21", "it_fa20tg", "kit"])
def test_a_report_reads_back_as_two_laps(name):
    chosen = ring.style(name)
    laps = bench.parse(report(chosen, 3), "lap.log", chosen, 3)
    assert set(laps) == {"rise", "fall"}
    assert len(laps["rise"].rows) == 13 and laps["rise"].delay == pytest.approx(0.18)
    assert laps["rise"].rows[-1].edge == "fall" and laps["fall"].rows[-1].edge == "rise"


def test_a_lap_ends_on_the_carry_that_drove_the_cut():
    chosen = ring.style("kit")
    rows = bench.expected(chosen, 3, "rise")
    assert rows[:3] == [("lap_in", "rise"), ("u_invert_0/A", "rise"), ("u_invert_0/Y", "fall")]
    assert rows[-2:] == [("u_carry_0/A", "fall"), ("u_carry_0/X", "fall")]
    assert bench.cut(chosen) == ("u_invert_0/A", "u_carry_0/X")


@pytest.mark.parametrize("edits, words", [
    ({("fall", "u_carry_1/CI"): None, ("fall", "u_carry_1/CO"): None}, "the fall lap misses u_carry_1/CI"),
    ({("rise", "u_invert_2/Y"): "rise"}, "the rise lap is rise at u_invert_2/Y, where the ring gives fall"),
    ({("rise", "u_carry_1/CO"): "rise"}, "the rise lap is rise at u_carry_1/CO, where the ring gives fall")])
def test_a_report_with_a_missing_stage_or_a_wrong_edge_fails(edits, words):
    chosen = ring.style("it_fa21")
    refused(words, bench.parse, report(chosen, 3, edits), "lap.log", chosen, 3)


@pytest.mark.parametrize("text, words", [
    ("", "holds no rise lap"),
    ("Error: 1570 No network has been linked.\n", "holds no rise lap"),
    ("lap rise\nlap fall\nlap end\n", "holds no rise lap"),
    ("\x00\x13garbage\nlap rise\n  0.1 ^ nothing\n", "holds no rise lap")])
def test_an_unparsed_report_fails(text, words):
    chosen = ring.style("it_fa21")
    refused(words, bench.parse, text, "lap.log", chosen, 3)


def test_a_report_cut_short_fails():
    chosen = ring.style("it_fa21")
    text = report(chosen, 3).replace("lap end\n", "")
    refused("stops before the end of the report", bench.parse, text, "lap.log", chosen, 3)


ANNOTATION = "lap annotation\nFound 3 unannotated drivers.\n VDD\n lap_in\n u_carry_0/S\n" \
             "Found 0 partially unannotated drivers.\n"


def test_every_driver_of_the_ring_carries_the_spef():
    chosen = ring.style("it_fa21")
    text = ANNOTATION + report(chosen, 3)
    laps = bench.parse(text, "lap.log", chosen, 3)
    bench.check_wires(text, "lap.log", laps)
    assert bench.unannotated(text) == {"VDD", "lap_in", "u_carry_0/S"}
    bare = ANNOTATION.replace("Found 3", "Found 4").replace(" VDD\n", " VDD\n u_invert_1/Y\n") + report(chosen, 3)
    refused("no parasitics for u_invert_1/Y", bench.check_wires, bare, "lap.log", laps)
    refused("holds no parasitic annotation report", bench.check_wires, report(chosen, 3), "lap.log", laps)


def test_parasitics_come_after_the_cut_and_replace_the_pin_load():
    chosen = ring.style("it_fa21")
    with_wires = bench.script(chosen, 3, "ring.v", ["a.lib"], "ring.spef")
    without = bench.script(chosen, 3, "ring.v", ["a.lib"], None)
    assert with_wires.index("connect_pin lap_in $cut") < with_wires.index("read_spef {ring.spef}")
    assert "set_load" not in with_wires and "set_load $pin_cap $net" in without


# NETLISTS

def test_a_missing_netlist_fails(tmp_path):
    refused("no extracted netlist", bench.read_ports, tmp_path / "none.spice", "ring_it_fa21_9")


@pytest.mark.parametrize("text, words", [
    ("* ring\n.subckt it_inv_1 A Y VDD VSS\n.ends\n", "holds subcircuit it_inv_1, not ring_it_fa21_9"),
    ("* ring\n.subckt ring_it_fa21_9 OUT VDD\n.ends\n", "ports OUT VDD, not OUT VDD VSS"),
    ("* ring\n.subckt ring_it_fa21_9 OUT VDD VSS\nX0 OUT VDD VSS it_inv_1\n", "has no .ends"),
    ("\x00\x13garbage\n", "holds no .subckt line")])
def test_a_garbled_netlist_fails(tmp_path, text, words):
    path = tmp_path / "ring.spice"
    path.write_text(text)
    refused(words, bench.read_ports, path, "ring_it_fa21_9")


def test_a_kit_ring_without_its_enable_fails(tmp_path):
    path = tmp_path / "ring.spice"
    path.write_text("* ring\n.subckt ring_kit_9 OUT VDD VSS\n.ends\n")
    refused("ports OUT VDD VSS, not EN OUT VDD VSS", bench.read_ports, path, "ring_kit_9",
            ring.ports(ring.style("kit")))


def test_the_ring_may_follow_its_cells_and_continue_its_port_line(tmp_path):
    path = tmp_path / "ring.spice"
    path.write_text("* ring\n.subckt it_inv_1 A Y VDD VSS\n.ends\n.subckt ring_it_fa21_9 VDD\n+ OUT VSS\n.ends\n")
    assert bench.read_ports(path, "ring_it_fa21_9") == ("VDD", "OUT", "VSS")


def test_the_command_fails_in_one_line_on_a_missing_netlist(tmp_path, capsys):
    code = bench.main(["--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path)], {})
    captured = capsys.readouterr()
    assert code == 1 and captured.out == ""
    assert len(captured.err.splitlines()) == 1 and "no extracted netlist" in captured.err, captured.err


def test_the_command_fails_in_one_line_on_a_garbled_netlist(tmp_path, capsys):
    path = tmp_path / "ring.spice"
    path.write_text("* ring\n.subckt ring_it_fa21_9 OUT VDD VSS\n")
    code = bench.main(["--netlist", str(path), "--folder", str(tmp_path)], {})
    captured = capsys.readouterr()
    assert code == 1 and captured.out == ""
    assert len(captured.err.splitlines()) == 1 and "has no .ends" in captured.err, captured.err


def test_signoff_supply_must_agree_with_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.param vdd=1.2\n")
    args = bench.argparse.Namespace(corner=None, folder=tmp_path, netlist=None, schematic=False)
    refused("SIGNOFF_VDD is 1.08", bench.settings, args, {"SIGNOFF_HEADER": str(header), "SIGNOFF_VDD": "1.08",
                                                          "SIGNOFF_CORNER": "typ_1p20V_25C"})
    refused("SIGNOFF_CORNER is not", bench.settings, args, {"SIGNOFF_HEADER": str(header)})


# DECK

def test_the_deck_starts_from_the_dc_point_on_its_own_supply(tmp_path):
    text = bench.ring_deck("ring_kit_9", ("VDD", "OUT", "VSS"), tmp_path / "h.spice", tmp_path / "n.spice", 1.2,
                           30e-9)
    lines = text.lower().splitlines()
    assert not any(line.startswith(".ic") for line in lines) and " uic" not in text.lower()
    assert "xring ring_supply out 0 ring_kit_9" in lines and "vring ring_supply 0 1.2" in lines
    assert "tran 1p 3e-08 0 5e-12" in lines and "optran 1 1 1 1p 1p 0" in lines


def test_a_ramp_start_ramps_the_supply_with_no_initial_condition(tmp_path):
    text = bench.ring_deck("ring_kit_9", ("VDD", "OUT", "VSS"), tmp_path / "h.spice", tmp_path / "n.spice", 1.2,
                           200e-9, bench.RAMPS[1])
    lines = text.lower().splitlines()
    assert "vring ring_supply 0 pwl(0 0 1e-07 1.2)" in lines
    assert not any(line.startswith(".ic") for line in lines) and " uic" not in text.lower()


@pytest.mark.parametrize("start, source", [
    (bench.OPERATING_POINT, "venable enable 0 pwl(0 0 1e-09 0 1.05e-09 1.2)"),
    (bench.ONE_EDGE, "venable enable 0 1.2"),
    (bench.RAMPS[1], "venable enable 0 pwl(0 0 1.01e-07 0 1.0105e-07 1.2)")])
def test_an_enable_is_held_low_until_the_supply_stands_and_high_for_one_edge(tmp_path, start, source):
    text = bench.ring_deck("ring_kit_9", ("EN", "OUT", "VDD", "VSS"), tmp_path / "h.spice", tmp_path / "n.spice",
                           1.2, 200e-9, start)
    lines = text.splitlines()
    assert source in lines and "xring enable out ring_supply 0 ring_kit_9" in lines


def test_a_ring_without_an_enable_gets_no_enable_source(tmp_path):
    text = bench.ring_deck("ring_it_fa21_9", ("OUT", "VDD", "VSS"), tmp_path / "h.spice", tmp_path / "n.spice",
                           1.2, 30e-9)
    assert "venable" not in text


def test_the_kit_rings_enable_stands_high_in_the_prediction():
    kit_script = bench.script(ring.style("kit"), 3, "ring.v", ["a.lib"], None)
    assert "set_case_analysis 1 [get_ports EN]" in kit_script.splitlines()
    assert "set_case_analysis" not in bench.script(ring.style("it_fa21"), 3, "ring.v", ["a.lib"], None)


def test_the_one_edge_start_sets_the_ring_nodes(tmp_path):
    text = bench.ring_deck("ring_kit_3", ("VDD", "OUT", "VSS"), tmp_path / "h.spice", tmp_path / "n.spice", 1.08,
                           30e-9, bench.ONE_EDGE, 3)
    [line] = [line for line in text.splitlines() if line.startswith(".ic")]
    assert line == (".ic v(xring.ring_0)=0 v(xring.carry_0)=0 v(xring.ring_1)=1.08 v(xring.carry_1)=1.08 "
                    "v(xring.ring_2)=0 v(xring.carry_2)=0")
    assert "vring ring_supply 0 1.08" in text.splitlines()


def test_a_run_that_fell_back_to_a_transient_operating_point_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "ring.spice"
    netlist.write_text("* ring\n.subckt ring_kit_9 OUT VDD VSS\n.ends\n")
    printed = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    monkeypatch.setattr(bench, "session", lambda folder, name, text: (printed, 1.0, 1.0))
    refused("found no DC operating point for ring_kit_9", bench.simulate, "ring_kit_9", netlist,
            tmp_path / "h.spice", 1.2, tmp_path, 10e-9)


# PREDICTION AGAINST THE LIBERTY
# The sum of the Liberty entries at OpenSTA's own slews and loads, read here with itera.liberty.

def liberty_files(chosen):
    corner = deck.corner("typ").name
    if chosen.kit:
        return [kit.root() / bench.KIT_LIBRARY / f"sg13g2_stdcell_{corner}.lib"]
    return [ROOT / "build" / "lib" / f"itera_{batch}_{corner}.lib" for batch in ("core", "logic", "arith")]


def tied(chosen):
    """Each cell's constant pins in the ring, as bits."""
    bits = {"one": 1, "zero": 0}
    return {cell: {pin: bits[net] for pin, net in pins.items() if net in bits}
            for cell, pins in (chosen.stage.carry, chosen.stage.invert)}


def arc_of(cell, related, pin, state):
    """The arc that the ring's constants select: the conditional arc whose when holds, else the default."""
    arcs = cell.arcs_between(related, pin)
    inputs = [name for name, found in cell.pins.items() if found.direction == "input"]
    held = [arc for arc in arcs if arc.when and liberty.Function(arc.when, inputs).value(state | {related: 0})]
    plain = [arc for arc in arcs if not arc.when]
    chosen = held or plain
    assert len(chosen) == 1, f"{cell.name} {related} to {pin}: {len(chosen)} arcs"
    return chosen[0]


def liberty_stages(chosen, prediction):
    """(lap, output pin, OpenSTA's delay, the Liberty entry) of every cell arc of both laps, in ns."""
    cells = {}
    for path in liberty_files(chosen):
        library = liberty.read(path)
        for name in library.names:
            cells.setdefault(name, library)
    constants = tied(chosen)
    found = []
    for edge, lap in prediction.laps.items():
        for before, after in zip(lap.rows, lap.rows[1:]):
            instance, into = before.pin.split("/") if "/" in before.pin else (before.pin, "")
            if after.pin.split("/")[0] != instance:
                continue
            cell = cells[after.cell].cell(after.cell)
            arc = arc_of(cell, into, after.pin.split("/")[1], constants[after.cell])
            table = arc.tables["cell_rise" if after.edge == "rise" else "cell_fall"]
            found.append((edge, after.pin, after.delay, table.interpolate(before.slew, after.cap)))
    return found


@pytest.mark.itera
@pytest.mark.parametrize("name", ["it_fa21", "it_fa20tg", "kit"])
def test_the_predicted_period_is_the_sum_of_the_liberty_delays(tmp_path, name):
    chosen = ring.style(name)
    prediction = bench.predict(chosen, deck.corner("typ").name, tmp_path, 3)
    stages = liberty_stages(chosen, prediction)
    assert not prediction.wires and len(stages) == 2 * 2 * 3
    assert prediction.period == pytest.approx(sum(entry for *_, entry in stages) * 1e-9, rel=0.05)


@pytest.mark.itera
@pytest.mark.parametrize("name", ["it_fa21", "it_fa20tg", "kit"])
def test_each_stage_takes_its_liberty_entry_for_its_own_edge(tmp_path, name):
    chosen = ring.style(name)
    prediction = bench.predict(chosen, deck.corner("typ").name, tmp_path, 3)
    for edge, pin, delay, entry in liberty_stages(chosen, prediction):
        assert delay == pytest.approx(entry, rel=0.05), f"{edge} lap, {pin}"


def test_a_ring_of_an_arith_cell_needs_the_arith_liberty(tmp_path, monkeypatch):
    corner = deck.corner("typ").name
    for batch in ("core", "logic"):
        (tmp_path / f"itera_{batch}_{corner}.lib").write_text("library (x) { }\n")
    monkeypatch.setattr(bench, "LIBRARY", tmp_path)
    assert [path.name for path in bench.libraries(ring.style("it_fa21"), corner)] == [
        f"itera_core_{corner}.lib", f"itera_logic_{corner}.lib"]
    refused(f"no Liberty {tmp_path / f'itera_arith_{corner}.lib'} for corner {corner}", bench.libraries,
            ring.style("it_fa20tg"), corner)


@pytest.mark.itera
def test_the_prediction_fails_in_one_line_when_the_cut_pin_is_missing(tmp_path):
    chosen = ring.style("it_fa21")
    netlist = tmp_path / "ring_it_fa21_3.v"
    netlist.write_text(ring.verilog(chosen, 3).replace("u_invert_0", "u_other_0"))
    liberty_paths = bench.libraries(chosen, deck.corner("typ").name)
    text = bench.script(chosen, 3, netlist, liberty_paths, None)
    refused("the netlist has no pin u_invert_0/A", bench.run_sta, tmp_path, text)


# SIMULATION
# A three-stage ring of each of our adders from its schematic and the extracted cells, and a copy of the it_fa21 ring
# whose second inverter is an it_buf_2, so that it latches. The three-stage it_fa21 ring rests at its DC point for
# 3.5 ns at typ before it swings, hence 10 ns.

@pytest.fixture(scope="module")
def corner_header(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring")
    header = folder / "header.spice"
    header.write_text(deck.header_file(deck.corner("typ")))
    return header


def simulated(folder, header, text, name="it_fa21"):
    netlist = folder / "ring.spice"
    netlist.write_text(text)
    traces, _ = bench.simulate(f"ring_{name}_3", netlist, header, SUPPLY, folder, 10e-9)
    return bench.count(traces, SUPPLY, f"ring_{name}_3")


@pytest.mark.itera
@pytest.mark.parametrize("name", ["it_fa21", "it_fa20tg"])
def test_the_three_stage_ring_runs(tmp_path, corner_header, name):
    found = simulated(tmp_path, corner_header, bench.schematic_text(ring.style(name), 3, EXTRACTED), name)
    assert found.periods >= bench.WHOLE and 0.2e-9 < found.period < 1e-9


@pytest.mark.itera
def test_a_ring_with_a_stage_that_does_not_invert_reports_no_period(tmp_path, corner_header):
    text = bench.schematic_text(ring.style("it_fa21"), 3, EXTRACTED)
    latched = text.replace("carry_1 ring_2 VDD VSS it_inv_1", "carry_1 ring_2 VDD VSS it_buf_2")
    assert latched != text
    found = simulated(tmp_path, corner_header, latched)
    assert found.periods == 0 and found.period is None and found.periods < bench.WHOLE
