import shutil
import subprocess

import pytest

from conftest import ROOT
from itera import IteraError, liberty
from itera.char import deck, library, logic, measure, run

PS = 1e-12
LIBRARIES = [ROOT / "lib" / f"itera_core_{corner}.lib" for corner in ("typ_1p20V_25C", "slow_1p08V_125C")]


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
    rising = logic.cases("it_xx11", ports, "A", "X", "rise")
    assert rising == [logic.Case((("B", 0),), "rise"), logic.Case((("B", 1),), "fall")]
    assert logic.sense("it_xx11", ports, "A", "X") == "non_unate"
    assert logic.sense("it_inv_1", ("A", "Y", "VDD", "VSS"), "A", "Y") == "negative_unate"


def test_carry_follows_a_only_where_b_and_ci_differ():
    ports = ("A", "B", "CI", "S", "CO", "VDD", "VSS")
    found = logic.cases("it_fa21", ports, "A", "CO", "fall")
    assert found == [logic.Case((("B", 0), ("CI", 1)), "fall"), logic.Case((("B", 1), ("CI", 0)), "fall")]
    assert logic.sense("it_fa21", ports, "A", "CO") == "positive_unate"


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
        logic.logic("it_nand2_1")


# SCREEN

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_screen_keeps_the_slowest_case_in_either_order(order):
    fast = (logic.Case((("B", 0),), "rise"), [10, 20, 30, 40, 25])
    slow = (logic.Case((("B", 1),), "fall"), [11, 21, 31, 41, 26])
    candidates = [(fast, slow)[index] for index in order]
    assert run.slowest(candidates) == [slow[0]]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_case_slowest_at_one_point_only_is_kept_too(order):
    small = (logic.Case((("B", 0),), "rise"), [12, 20, 30, 40, 25])
    large = (logic.Case((("B", 1),), "fall"), [10, 21, 31, 41, 26])
    found = run.slowest([(small, large)[index] for index in order])
    assert sorted(found, key=str) == sorted([small[0], large[0]], key=str)


def test_no_case_to_screen_fails():
    with pytest.raises(IteraError, match="no side state"):
        run.slowest([])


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
    assert measure.integral(time, current, 0, 40 * PS) == pytest.approx(1e-14, rel=1e-6)
    with pytest.raises(IteraError, match="cannot integrate"):
        measure.integral(time, current, 0, 50 * PS)


@pytest.mark.parametrize("share, supplied", [(1.0, True), (0.0, False)])
def test_the_fit_tells_who_charges_the_load(share, supplied):
    loads = [0.001e-12 * (1 + 2 * copy) for copy in range(7)]
    rows = [[1.0, load * 1.2] for load in loads]
    charges = [3e-15 + share * load * 1.2 for load in loads]
    assert (measure.fit(rows, charges)[1] > 0.5) == supplied


def test_equal_loads_cannot_be_fitted():
    with pytest.raises(IteraError, match="do not separate"):
        measure.fit([[1.0, 1e-15]] * 7, [1e-15] * 7)


def test_garbled_waveform_files_fail(tmp_path):
    with pytest.raises(IteraError, match="no waveform file"):
        measure.read(tmp_path / "none.txt")
    path = tmp_path / "waves.txt"
    path.write_text(" time v(y_0) vvdd_0#branch\n 0 1.2 0\n 1e-12 x 0\n")
    with pytest.raises(IteraError, match="line 3 holds a word that is not a number"):
        measure.read(path)
    path.write_text(" time v(y_0) vvdd_0#branch\n 0 1.2 0\n 1e-12 1.1 0\n")
    assert list(measure.read(path).columns) == ["time", "v(y_0)", "i(vvdd_0)"]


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


def test_the_ramp_is_the_slew_over_the_thresholds():
    points = deck.source(0, 1, 0.0186, 1.2).split()
    moments = [float(word) for word in points[0::2]]
    assert moments[4] - moments[3] == pytest.approx(0.0186e-9 / 0.6)


# LIBERTY

def written(tmp_path):
    table = [[0.01 * (row + 1) + 0.001 * column for column in range(7)] for row in range(7)]
    arc = {"sense": "negative_unate", "rise": {"delay": table, "slew": table, "energy": table},
           "fall": {"delay": table, "slew": table, "energy": table}}
    result = {"name": "it_inv_1", "ports": ("A", "Y", "VDD", "VSS"), "inputs": ("A",), "area": 6.6528,
              "leakage": [((("A", 0),), 40.0), ((("A", 1),), 80.0)], "capacitance": {"A": 0.0033},
              "loads": {"Y": deck.LOADS}, "arcs": {("A", "Y"): arc}}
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


def test_opensta_and_yosys_read_our_liberty_without_warning(tmp_path):
    for path in LIBRARIES:
        assert path.is_file(), f"no {path}; run make char and make views"
    assert shutil.which("sta") and shutil.which("yosys"), "sta and yosys must be on PATH"
    script = tmp_path / "read.tcl"
    script.write_text("".join(f"read_liberty {path}\n" for path in LIBRARIES))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "warning" not in output.lower() and "error" not in output.lower(), output
    for path in LIBRARIES:
        result = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
        output = result.stdout + result.stderr
        assert result.returncode == 0 and "warning" not in output.lower(), output


def test_the_command_refuses_bad_input_in_one_line(built):
    from conftest import itera
    kept = {path: path.read_bytes() for path in (built / "build").rglob("*") if path.is_file()}
    result = itera(["char", "--corner", "nokit"], built)
    assert result.returncode == 1 and result.stderr.startswith("itera: no corner 'nokit'")
    assert len(result.stderr.splitlines()) == 1
    result = itera(["char", "--corner", "typ", "--config", "nokit"], built)
    assert (result.returncode, result.stderr) == (1, "itera: no sign-off configuration signoff/nokit.toml\n")
    assert {path: path.read_bytes() for path in (built / "build").rglob("*") if path.is_file()} == kept
