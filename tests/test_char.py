import pytest

from itera import IteraError, liberty, waves
from itera.char import arcs, deck, library, logic, measure, run, transient

PS = 1e-12


def ramp(points, step=1 * PS):
    """Time and value lists of a piecewise-linear trace given as (time, value) corners."""
    time, values = [], []
    count = round((points[-1][0] - points[0][0]) / step)
    for index in range(count + 1):
        moment = points[0][0] + index * step
        value = points[-1][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= moment < t1:
                value = v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
                break
        time.append(moment)
        values.append(value)
    return time, values


# FUNCTIONS AND CASES

def test_xor_moves_its_output_both_ways():
    ports = ("A", "B", "X", "XN", "VDD", "VSS")
    rising = logic.of("it_xx11", ports).cases("A", "X", "rise")
    assert rising == [logic.Case((("B", 0),), "rise"), logic.Case((("B", 1),), "fall")]
    assert logic.of("it_xx11", ports).sense("A", "X") == "non_unate"
    assert logic.of("it_inv_1", ("A", "Y", "VDD", "VSS")).sense("A", "Y") == "negative_unate"


def test_carry_follows_a_only_where_b_and_ci_differ():
    ports = ("A", "B", "CI", "S", "CO", "VDD", "VSS")
    found = logic.of("it_fa21", ports).cases("A", "CO", "fall")
    assert found == [logic.Case((("B", 0), ("CI", 1)), "fall"), logic.Case((("B", 1), ("CI", 0)), "fall")]
    assert logic.of("it_fa21", ports).sense("A", "CO") == "positive_unate"


def test_liberty_precedence():
    assert liberty.Function("A^B&C").value({"A": 1, "B": 1, "C": 0}) == 0
    assert liberty.Function("A|B&C").value({"A": 1, "B": 0, "C": 0}) == 1
    assert liberty.Function("(!S*A0)+(S*A1)").value({"S": 1, "A0": 1, "A1": 0}) == 0


@pytest.mark.parametrize("text, words", [("A&", "unexpected 'end'"), ("(A|B", "bracket is not closed"),
                                         ("(A|B))", "unexpected '\\)'"), ("A%B", "unexpected '%'"),
                                         ("&A", "unexpected '&'")])
def test_garbled_functions_fail(text, words):
    with pytest.raises(IteraError, match=words):
        liberty.Function(text)


def test_unknown_cell_fails():
    with pytest.raises(IteraError, match="no logic function for cell 'it_nand2_1'"):
        logic.of("it_nand2_1", ("A", "B", "Y", "VDD", "VSS"))


# SCREEN

def figures(delays, transitions):
    return list(zip(delays, transitions))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_screen_keeps_the_slowest_case_in_either_order(order):
    fast = (logic.Case((("B", 0),), "rise"), figures([10, 20, 30, 40, 25], [5, 5, 5, 5, 5]))
    slow = (logic.Case((("B", 1),), "fall"), figures([11, 21, 31, 41, 26], [6, 6, 6, 6, 6]))
    candidates = [(fast, slow)[index] for index in order]
    assert transient.kept(candidates) == [slow[0]]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_delay_and_transition_won_by_opposite_states_are_both_kept(order):
    late = (logic.Case((("B", 0),), "rise"), figures([30, 30, 30, 30, 30], [5, 5, 5, 5, 5]))
    slow_edge = (logic.Case((("B", 1),), "fall"), figures([10, 10, 10, 10, 10], [9, 9, 9, 9, 9]))
    found = transient.kept([(late, slow_edge)[index] for index in order])
    assert sorted(found, key=str) == sorted([late[0], slow_edge[0]], key=str)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_case_slowest_at_one_point_only_is_kept_too(order):
    small = (logic.Case((("B", 0),), "rise"), figures([12, 20, 30, 40, 25], [1, 1, 1, 1, 1]))
    large = (logic.Case((("B", 1),), "fall"), figures([10, 21, 31, 41, 26], [2, 2, 2, 2, 2]))
    found = transient.kept([(small, large)[index] for index in order])
    assert sorted(found, key=str) == sorted([small[0], large[0]], key=str)


def test_no_case_to_screen_fails():
    with pytest.raises(IteraError, match="no side state"):
        transient.kept([])


# DEFAULT ARC OVER STATES

def uniform(delay, slew, energy, size=2):
    return {"delay": [[delay] * size] * size, "slew": [[slew] * size] * size, "energy": [[energy] * size] * size}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_default_arc_takes_delay_and_transition_apart(order):
    late = uniform(0.300, 0.100, 0.004)
    slow_edge = uniform(0.120, 0.900, 0.002)
    merged = arcs.worst([(late, slow_edge)[index] for index in order])
    assert merged["delay"][1][1] == 0.300 and merged["slew"][1][1] == 0.900
    assert merged["energy"][0][0] == pytest.approx(0.003)


def test_the_default_arc_picks_entry_by_entry():
    first = {"delay": [[1, 5]], "slew": [[7, 2]], "energy": [[1, 1]]}
    second = {"delay": [[4, 2]], "slew": [[3, 8]], "energy": [[3, 3]]}
    for tables in ([first, second], [second, first]):
        merged = arcs.worst(tables)
        assert merged["delay"] == [[4, 5]] and merged["slew"] == [[7, 8]] and merged["energy"] == [[2, 2]]


# EVENTS AND ENERGY SPLIT

def test_every_event_of_the_adder_runs_once():
    ports = ("A", "B", "CI", "S", "CO", "VDD", "VSS")
    events = logic.of("it_fa21", ports).events("CI")
    assert len(events) == 8 and len(set(events)) == 8
    both = logic.Case((("A", 0), ("B", 1)), "rise")
    assert logic.of("it_fa21", ports).moves("CI", both) == {"S": "fall", "CO": "rise"}
    assert logic.of("it_fa21", ports).moves("CI", logic.Case((("A", 0), ("B", 0)), "rise")) == {"S": "rise"}


def test_a_two_output_event_books_its_energy_once(tmp_path):
    """Both outputs of it_fa21 move on CI rise with A=0, B=1: each arc gets half of the event's energy."""
    ports = ("A", "B", "CI", "S", "CO", "VDD", "VSS")
    cell = deck.Cell("it_fa21", ports, ("A", "B", "CI"), ("S", "CO"), {"S": (0.001, 0.002), "CO": (0.001, 0.002)},
                     (0.0186,))
    job = transient.Job("core", deck.corner("typ"), cell, logic.of("it_fa21", ports), tmp_path / "it_fa21.spice", "CI",
                  "rise")
    case = logic.Case((("A", 0), ("B", 1)), "rise")
    begin, stop = deck.EDGE * 1e-9, deck.stop_time(0.0186) * 1e-9
    ramp = deck.ramp(0.0186) * 1e-9
    time = [0, begin - 0.1e-9, begin, begin + ramp, begin + ramp + 1e-10, begin + ramp + 2e-10, stop]
    columns = {"time": time}
    for copy in range(2):
        columns[f"v(s_{copy})"] = [1.2, 1.2, 1.2, 1.2, 0.6, 0.0, 0.0]
        columns[f"v(co_{copy})"] = [0.0, 0.0, 0.0, 0.0, 0.6, 1.2, 1.2]
        # a 0.2 ns triangle of 2 mA, 0.2 pC alike in both copies, so the supply charges no load
        columns[f"i(vvdd_{copy})"] = [0, 0, 0, 0, -2e-3, 0, 0]
    points = transient.measure_transient(job, case, 0, waves.Waves("case", time, columns))
    event = 1.2 * 0.2e-12
    assert set(points) == {("S", 0), ("S", 1), ("CO", 0), ("CO", 1)}
    assert points[("S", 0)].energy == pytest.approx(event / 2, rel=1e-6)
    assert points[("S", 0)].energy + points[("CO", 0)].energy == pytest.approx(event, rel=1e-6)


# MEASUREMENT

# MEASUREMENT

def test_delay_and_slew_of_a_clean_edge():
    time, output = ramp([(0, 1.2), (100 * PS, 1.2), (200 * PS, 0.0), (400 * PS, 0.0)])
    assert measure.delay(time, output, "fall", 1.2, 120 * PS, 400 * PS, "Y") == pytest.approx(30 * PS, abs=1e-15)
    assert measure.slew(time, output, "fall", 1.2, 0.2, 0.8, 0, 400 * PS, "Y") == pytest.approx(60 * PS, abs=1e-15)


def test_a_negative_delay_is_kept():
    time, output = ramp([(0, 0.0), (100 * PS, 0.0), (140 * PS, 1.2), (400 * PS, 1.2)])
    assert measure.delay(time, output, "rise", 1.2, 150 * PS, 400 * PS, "Y") == pytest.approx(-30 * PS, abs=1e-15)


def test_a_glitch_counts_until_it_has_settled():
    time, output = ramp([(0, 1.2), (100 * PS, 0.3), (150 * PS, 1.1), (250 * PS, 0.0), (400 * PS, 0.0)])
    assert measure.delay(time, output, "fall", 1.2, 50 * PS, 400 * PS, "Y") == pytest.approx(145.45 * PS, abs=0.1 * PS)


def test_an_output_that_never_crosses_is_an_error_not_a_zero():
    time, output = ramp([(0, 1.2), (100 * PS, 1.2), (200 * PS, 0.7), (400 * PS, 0.7)])
    with pytest.raises(IteraError, match="Y never falls through 0.6 V"):
        measure.delay(time, output, "fall", 1.2, 120 * PS, 400 * PS, "Y")
    with pytest.raises(IteraError, match="never falls through 0.24 V"):
        measure.slew(time, output, "fall", 1.2, 0.2, 0.8, 0, 400 * PS, "Y")


def test_levels_just_inside_and_outside_the_margin():
    measure.settled(0.119, 0, 1.2, "Y")
    with pytest.raises(IteraError, match="Y is 0.121 V, not within 10% of 0 V"):
        measure.settled(0.121, 0, 1.2, "Y")


def test_integral_of_a_square_pulse():
    time, current = ramp([(0, 0.0), (10 * PS, 0.0), (11 * PS, 1e-3), (20 * PS, 1e-3), (21 * PS, 0.0), (40 * PS, 0.0)])
    assert waves.integral(time, current, 0, 40 * PS) == pytest.approx(1e-14, rel=1e-6)
    with pytest.raises(IteraError, match="cannot integrate"):
        waves.integral(time, current, 0, 50 * PS)


@pytest.mark.parametrize("share", [1.0, 0.0, 0.5])
def test_the_fit_gives_the_share_of_the_load_that_the_supply_charges(share):
    loads = [0.001e-12 * (1 + 2 * copy) for copy in range(7)]
    rows = [[1.0, load * 1.2] for load in loads]
    charges = [3e-15 + share * load * 1.2 for load in loads]
    offset, slope = measure.fit(rows, charges)
    assert slope == pytest.approx(share, abs=1e-9) and offset == pytest.approx(3e-15, rel=1e-9)


def test_equal_loads_cannot_be_fitted():
    with pytest.raises(IteraError, match="do not separate"):
        measure.fit([[1.0, 1e-15]] * 7, [1e-15] * 7)


def test_garbled_waveform_files_fail(tmp_path):
    with pytest.raises(IteraError, match="no waveform file"):
        waves.read(tmp_path / "none.txt")
    path = tmp_path / "waves.txt"
    path.write_text(" time v(y_0) vvdd_0#branch\n 0 1.2 0\n 1e-12 x 0\n")
    with pytest.raises(IteraError, match="line 3 holds a word that is not a number"):
        waves.read(path)
    path.write_text(" time v(y_0) vvdd_0#branch\n 0 1.2 0\n 1e-12 1.1 0\n")
    assert list(waves.read(path).columns) == ["time", "v(y_0)", "i(vvdd_0)"]


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_a_value_that_is_not_finite_fails(tmp_path, word):
    path = tmp_path / "waves.txt"
    path.write_text(f" time v(y_0)\n 0 1.2\n 1e-12 {word}\n")
    with pytest.raises(IteraError, match="line 3 holds a value that is not finite") as error:
        waves.read(path)
    assert "\n" not in str(error.value)


def test_a_time_written_twice_keeps_the_later_row_and_a_step_back_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(y_0)\n 0 1.2\n 1.14e-07 0.5\n 1.14e-07 0.4\n")
    traces = waves.read(path)
    assert traces.time == [0, 1.14e-07] and traces["v(y_0)"] == [1.2, 0.4]
    path.write_text(" time v(y_0)\n 0 1.2\n 1.14e-07 0.5\n 1.13e-07 0.4\n")
    with pytest.raises(IteraError, match="line 4 goes back in time"):
        waves.read(path)


# NETLISTS AND CORNERS

def test_missing_or_garbled_netlists_fail_in_one_line(tmp_path):
    with pytest.raises(IteraError, match="no extracted netlist .*run signoff extract first"):
        deck.read_ports(tmp_path / "it_inv_1.spice", "it_inv_1")
    path = tmp_path / "it_inv_1.spice"
    path.write_text("* it_inv_1\nX0 Y A VDD VDD sg13_lv_pmos w=1.3u l=0.13u\n")
    with pytest.raises(IteraError, match="holds no .subckt line"):
        deck.read_ports(path, "it_inv_1")
    path.write_text(".subckt it_inv_1 A Y VDD VSS\nX0 Y A VDD VDD sg13_lv_pmos w=1.3u l=0.13u\n")
    with pytest.raises(IteraError, match="has no .ends"):
        deck.read_ports(path, "it_inv_1")
    path.write_text(".subckt it_inv_2 A Y VDD VSS\n.ends\n")
    with pytest.raises(IteraError, match="holds subcircuit it_inv_2, not it_inv_1"):
        deck.read_ports(path, "it_inv_1")
    path.write_text(".subckt it_inv_1 A Y VDD VSS EN\n.ends\n")
    with pytest.raises(IteraError, match="has port EN"):
        run.describe("it_inv_1", path)


def test_corner_files_name_the_kit_corners():
    typ, slow = deck.corner("typ"), deck.corner("slow")
    assert (typ.name, typ.vdd, typ.temp, typ.models[0]) == ("typ_1p20V_25C", 1.2, 25, ("cornerMOSlv.lib", "mos_tt"))
    assert (slow.name, slow.vdd, slow.temp, slow.models[0]) == ("slow_1p08V_125C", 1.08, 125,
                                                                ("cornerMOSlv.lib", "mos_ss"))
    with pytest.raises(IteraError, match="no corner 'nokit'"):
        deck.corner("nokit")


@pytest.mark.parametrize("levers", [(), deck.LEVERS])
def test_the_ramp_is_the_slew_over_the_thresholds(levers):
    points = deck.source(0, 1, 0.0186, 1.2, levers).split()
    moments, values = [float(word) for word in points[0::2]], [float(word) for word in points[1::2]]
    begin = max(index for index, value in enumerate(values) if value == 0)
    end = values.index(1.2, begin)
    assert moments[begin] == pytest.approx(deck.EDGE * 1e-9)
    assert moments[end] - moments[begin] == pytest.approx(0.0186e-9 / 0.6)


# LIBERTY

def written(tmp_path, states=()):
    table = [[0.01 * (row + 1) + 0.001 * column for column in range(len(deck.LOADS))] for row in range(len(deck.SLEWS))]
    arc = {"sense": "negative_unate", "rise": {"delay": table, "slew": table, "energy": table},
           "fall": {"delay": table, "slew": table, "energy": table}, "states": list(states)}
    result = {"name": "it_inv_1", "ports": ("A", "Y", "VDD", "VSS"), "inputs": ("A",), "area": 6.6528,
              "leakage": [((("A", 0),), 40.0), ((("A", 1),), 80.0)], "capacitance": {"A": 0.0033},
              "slews": deck.SLEWS, "loads": {"Y": deck.LOADS}, "arcs": {("A", "Y"): arc}}
    path = tmp_path / "one.lib"
    path.write_text(library.write("itera_test_typ_1p20V_25C", deck.corner("typ"), [result]))
    return path


def test_the_written_liberty_reads_back(tmp_path):
    cell = liberty.read(written(tmp_path)).cell("it_inv_1")
    assert cell.area == pytest.approx(6.6528)
    assert cell.pins["A"].capacitance == pytest.approx(0.0033)
    assert dict(cell.leakage) == {"!A": 40.0, "A": 80.0}
    assert cell.cell_leakage == pytest.approx(60.0)
    [arc] = cell.arcs_between("A", "Y")
    assert arc.sense == "negative_unate"
    assert arc.tables["cell_rise"].at((2, 5)) == pytest.approx(0.035)


def test_state_dependent_arcs_read_back_with_their_conditions(tmp_path):
    pass_table = [[0.5] * len(deck.PASS_LOADS)] * len(deck.PASS_SLEWS)
    tables = {"delay": pass_table, "slew": pass_table, "energy": pass_table}
    states = [{"when": "!B", "sdf_cond": "B == 1'b0", "sense": "positive_unate", "rise": tables, "fall": tables},
              {"when": "B", "sdf_cond": "B == 1'b1", "sense": "negative_unate", "rise": tables, "fall": tables}]
    arc = {"sense": "non_unate", "rise": tables, "fall": tables, "states": states}
    result = {"name": "it_xx11", "ports": ("A", "B", "X", "XN", "VDD", "VSS"), "inputs": ("A", "B"),
              "area": 19.958, "leakage": [((("A", 0), ("B", 0)), 50.0)], "capacitance": {"A": 0.004, "B": 0.005},
              "slews": deck.PASS_SLEWS, "loads": {"X": deck.PASS_LOADS, "XN": deck.PASS_LOADS},
              "arcs": {("A", "X"): arc}}
    path = tmp_path / "pass.lib"
    path.write_text(library.write("itera_test_typ_1p20V_25C", deck.corner("typ"), [result]))
    cell = liberty.read(path).cell("it_xx11")
    found = {(arc.when, arc.sdf_cond, arc.sense) for arc in cell.arcs_between("A", "X")}
    assert found == {("", "", "non_unate"), ("!B", "B == 1'b0", "positive_unate"),
                     ("B", "B == 1'b1", "negative_unate")}
    assert {power.when for power in cell.power_between("A", "X")} == {"", "!B", "B"}
    table = cell.arcs_between("A", "X")[0].tables["cell_rise"]
    assert (table.index_1, table.index_2) == (deck.PASS_SLEWS, deck.PASS_LOADS)


def test_a_tie_cell_has_its_constant_and_one_leakage(tmp_path):
    result = {"name": "it_tiehi", "ports": ("HI", "VDD", "VSS"), "inputs": (), "area": 4.4352,
              "leakage": [((), 31.5)], "capacitance": {}, "slews": deck.SLEWS, "loads": {"HI": deck.LOADS},
              "arcs": {}}
    path = tmp_path / "tie.lib"
    path.write_text(library.write("itera_test_typ_1p20V_25C", deck.corner("typ"), [result]))
    cell = liberty.read(path).cell("it_tiehi")
    assert cell.pins["HI"].function == "1" and cell.pins["HI"].direction == "output"
    assert cell.leakage == () and cell.cell_leakage == pytest.approx(31.5)
    assert cell.arcs == () and cell.power == ()
    assert "when" not in path.read_text()


def bare_result(name, role, leakage=-0.0):
    return {"name": name, "ports": ("VDD", "VSS"), "role": role, "leakage": [((), leakage)], "area": 2.2176}


def test_a_tap_and_a_filler_read_back_with_their_flags(tmp_path):
    path = tmp_path / "bare.lib"
    path.write_text(library.write("itera_test_typ_1p20V_25C", deck.corner("typ"),
                                  [bare_result("it_tap", "welltap"), bare_result("it_fill", "spacer")]))
    tap, fill = (liberty.read(path).cell(name) for name in ("it_tap", "it_fill"))
    for cell in (tap, fill):
        assert cell.pins == {} and cell.arcs == () and cell.leakage == ()
        assert cell.area == pytest.approx(2.2176)
        assert cell.attributes["cell_leakage_power"] == "0"
        assert (cell.attributes["dont_touch"], cell.attributes["dont_use"]) == ("true", "true")
    assert (tap.attributes["cell_footprint"], fill.attributes["cell_footprint"]) == ("tap", "fill")
    assert fill.attributes["is_filler_cell"] == "true" and "is_filler_cell" not in tap.attributes
    assert "template" not in path.read_text()


def test_a_bare_cell_of_another_role_or_with_states_fails():
    with pytest.raises(IteraError, match="it_inv_1 is a logic cell, not a tap or filler"):
        library.bare_group(bare_result("it_inv_1", "logic"))
    result = bare_result("it_tap", "welltap") | {"leakage": [((("A", 0),), 0.0), ((("A", 1),), 0.0)]}
    with pytest.raises(IteraError, match="it_tap has 2 leakage states, not the one of a cell without inputs"):
        library.bare_group(result)


def test_a_tap_netlist_with_a_signal_port_fails(tmp_path):
    path = tmp_path / "it_tap.spice"
    path.write_text(".subckt it_tap VDD VSS\nCw0 VDD VSS 2e-16\n.ends it_tap\n")
    cell, function = run.describe_bare("it_tap", path)
    assert (cell.ports, cell.inputs, cell.outputs, function.states()) == (("VDD", "VSS"), (), (), [()])
    path.write_text(".subckt it_tap VDD VSS A\n.ends it_tap\n")
    with pytest.raises(IteraError, match="has port A, but it_tap has no logic and only VDD and VSS"):
        run.describe_bare("it_tap", path)


def test_taps_and_fillers_join_the_core_liberty_after_the_logic_cells():
    assert run.bare_of("core") == ["it_tap", "it_fill"]
    assert run.in_library("core") == ["it_inv_1", "it_xx11", "it_fa21", "it_tap", "it_fill"]
    assert run.bare_of("logic") == [] and run.bare_of("kitref") == []


def test_only_refuses_an_unknown_cell_and_names_the_tap_and_filler():
    with pytest.raises(IteraError) as error:
        run.run("core", "typ", only=["it_nokit"])
    assert str(error.value) == ("it_nokit is no characterised cell of core: use it_inv_1, it_xx11, it_fa21, it_tap, "
                                "it_fill")


def test_a_part_takes_its_batch_and_the_configuration_that_lists_it():
    assert run.listed("logic") == ["it_inv_4", "it_buf_2", "it_tiehi", "it_tielo"]
    assert run.signed("logic") == "itera" and run.signed("core") == "core"


def test_a_grid_with_no_template_fails(tmp_path):
    with pytest.raises(IteraError, match="no table template for slews"):
        library.template_name("delay", deck.SLEWS, deck.PASS_LOADS)


def test_the_command_refuses_bad_input_in_one_line(built):
    from conftest import itera
    kept = {path: path.read_bytes() for path in (built / "build").rglob("*") if path.is_file()}
    result = itera(["char", "--corner", "nokit"], built)
    assert result.returncode == 1 and result.stderr.startswith("itera: no corner 'nokit'")
    assert len(result.stderr.splitlines()) == 1
    result = itera(["char", "--corner", "typ", "--config", "nokit"], built)
    assert (result.returncode, result.stderr) == (1, "itera: no sign-off configuration signoff/nokit.toml\n")
    assert {path: path.read_bytes() for path in (built / "build").rglob("*") if path.is_file()} == kept


# SUPPLY

def test_another_supply_names_its_own_corner():
    chosen = deck.corner("typ", 1.0)
    assert (chosen.key, chosen.name, chosen.vdd, chosen.temp) == ("typ_1p00V", "typ_1p00V_25C", 1.0, 25)
    assert chosen.models == deck.corner("typ").models
    assert run.library_name("core", chosen) == "itera_core_typ_1p00V_25C"
    assert deck.corner("typ", 1.2) == deck.corner("typ")
    assert deck.corner("slow", 0.8).name == "slow_0p80V_125C" and deck.corner("slow", 1.5).vdd == 1.5


@pytest.mark.parametrize("vdd", [0.79, 1.51])
def test_a_supply_just_past_the_range_fails(vdd):
    with pytest.raises(IteraError, match=f"supply {vdd:g} V is outside 0.8 to 1.5 V"):
        deck.corner("typ", vdd)


def test_the_command_takes_a_supply_and_refuses_one_out_of_range(built):
    from conftest import itera
    kept = {path: path.read_bytes() for path in (built / "build").rglob("*") if path.is_file()}
    result = itera(["char", "--corner", "typ", "--vdd", "1.6"], built)
    assert (result.returncode, result.stderr) == (1, "itera: supply 1.6 V is outside 0.8 to 1.5 V\n")
    result = itera(["char", "--corner", "typ", "--vdd", "1.2", "--config", "nokit"], built)
    assert (result.returncode, result.stderr) == (1, "itera: no sign-off configuration signoff/nokit.toml\n")
    assert {path: path.read_bytes() for path in (built / "build").rglob("*") if path.is_file()} == kept


def test_a_broken_static_step_stops_the_run_before_any_transient(monkeypatch):
    started = []

    def broken(*args, **keywords):
        raise IteraError("leakage.out has no leakage of state 0")

    monkeypatch.setattr(run, "extract", lambda config, names: None)
    monkeypatch.setattr(run, "static", broken)
    monkeypatch.setattr(run, "characterise", lambda job: started.append(job))
    if not (run.EXTRACTED / "it_inv_1.spice").is_file():
        pytest.fail("no build/extracted/it_inv_1.spice: run make char first")
    with pytest.raises(IteraError, match="has no leakage of state 0"):
        run.run("core", "typ", only=["it_inv_1"])
    assert started == []


def test_no_side_state_is_refused_in_one_line():
    with pytest.raises(IteraError, match="no side state's tables to take the default arc from"):
        arcs.worst([])


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_a_level_that_is_no_number_is_refused(value):
    with pytest.raises(IteraError, match="is (nan|inf), not a voltage") as error:
        measure.settled(value, 1, 1.2, "it_inv_1 Y at the end,")
    assert "\n" not in str(error.value)
