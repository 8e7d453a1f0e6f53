from dataclasses import dataclass

import pytest

from itera import IteraError, liberty
from itera.char import between, logic
from itera.char.logic import Case


def refused(words, call, *args):
    with pytest.raises(IteraError) as error:
        call(*args)
    assert "\n" not in str(error.value) and words in str(error.value), str(error.value)


# MIDDLES

def test_the_middles_of_an_index():
    assert between.middles((1.0, 4.0, 9.0)) == (2.5, 6.5)


@pytest.mark.parametrize("index", [(1.0,), (), (1.0, 1.0), (4.0, 1.0), (1.0, 4.0, 3.0)])
def test_an_index_that_does_not_rise_is_refused(index):
    refused("does not rise", between.middles, index)


def test_the_sample_takes_the_sharpest_the_middle_and_the_slowest_cell():
    index = (1.0, 2.0, 4.0, 8.0, 16.0, 32.0)
    assert between.sample(index) == (1.5, 6.0, 24.0)
    assert between.sample(index, full=True) == (1.5, 3.0, 6.0, 12.0, 24.0)
    assert between.sample((1.0, 3.0)) == (2.0,)


# BOUND

def entry(liberty_ns, simulated_ns):
    return between.Entry("it_inv_1", "A", "Y", "", "cell_rise", 1.0, 0.01, liberty_ns, simulated_ns)


@pytest.mark.parametrize("liberty_ns, simulated_ns, within", [
    (0.1049, 0.1, True), (0.1051, 0.1, False), (0.0951, 0.1, True), (0.0949, 0.1, False),
    (0.0219, 0.02, True), (0.0221, 0.02, False), (0.0181, 0.02, True), (0.0179, 0.02, False)])
def test_an_entry_is_within_five_percent_or_two_picoseconds_in_both_senses(liberty_ns, simulated_ns, within):
    assert entry(liberty_ns, simulated_ns).within == within


def test_the_gap_is_liberty_over_ngspice():
    assert entry(0.11, 0.1).gap == pytest.approx(0.1)
    assert entry(0.09, 0.1).gap == pytest.approx(-0.1)


# COMPARISON
# A two-input cell whose output follows A in two side states, B = 0 and B = 1, with made-up figures.

@dataclass(frozen=True)
class Point:
    delay: float  # s
    slew: float  # s


@dataclass(frozen=True)
class FakeCell:
    name: str
    outputs: tuple
    slews: tuple
    loads: dict


class FakeJob:
    conditional = True

    def __init__(self, edge):
        self.cell = FakeCell("two", ("Y",), (0.5,), {"Y": (0.01,)})
        self.pin, self.edge = "A", edge
        self.logic = self

    def cases(self):
        return [Case((("B", 0),), self.edge), Case((("B", 1),), self.edge)]

    def moves(self, pin, case):
        return {"Y": case.edge}


def table(kind, value):
    return liberty.Table(kind, (0.1, 1.0), (0.001, 0.1), ((value, value), (value, value)))


def arc(when, delay, slew):
    tables = {"cell_rise": table("cell_rise", delay), "cell_fall": table("cell_fall", delay),
              "rise_transition": table("rise_transition", slew), "fall_transition": table("fall_transition", slew)}
    return liberty.Arc("A", "Y", "positive_unate", when, "combinational", tables)


def library_cell(arcs):
    return liberty.Cell("two", 1.0, 0.0, (), {}, tuple(arcs), ())


def results(first, second):
    """(delay, slew) in ns of the states B = 0 and B = 1, on both edges of A."""
    found = {}
    for edge in ("rise", "fall"):
        for state, (delay, slew) in ((0, first), (1, second)):
            found[(Case((("B", state),), edge), 0)] = {("Y", 0): Point(delay * 1e-9, slew * 1e-9)}
    return found


@pytest.mark.parametrize("first, second", [((0.2, 0.5), (0.3, 0.1)), ((0.3, 0.1), (0.2, 0.5))])
def test_the_default_arc_takes_the_largest_delay_and_apart_the_largest_transition_in_either_order(first, second):
    cell = library_cell([arc("", 0.3, 0.5), arc("!B", *first), arc("B", *second)])
    entries = between.compare([FakeJob("rise"), FakeJob("fall")], results(first, second), cell)
    defaults = [item for item in entries if not item.when]
    assert {(item.table, item.simulated) for item in defaults} == {
        ("cell_rise", 0.3), ("cell_fall", 0.3), ("rise_transition", 0.5), ("fall_transition", 0.5)}
    assert all(item.within for item in entries)
    states = {(item.when, item.table): item.simulated for item in entries if item.when}
    assert states[("!B", "cell_rise")] == pytest.approx(first[0])
    assert states[("B", "rise_transition")] == pytest.approx(second[1])


def test_a_state_arc_read_against_another_states_figures_misses():
    cell = library_cell([arc("", 0.3, 0.5), arc("!B", 0.3, 0.1), arc("B", 0.2, 0.5)])
    entries = between.compare([FakeJob("rise"), FakeJob("fall")], results((0.2, 0.5), (0.3, 0.1)), cell)
    missed = {(item.when, item.table) for item in entries if not item.within}
    assert ("!B", "cell_rise") in missed and ("B", "fall_transition") in missed
    assert not [item for item in entries if not item.when and not item.within]


@pytest.mark.parametrize("arcs, words", [
    ([arc("!B", 0.2, 0.5), arc("B", 0.3, 0.1)], "0 default arcs from A to Y"),
    ([arc("", 0.3, 0.5), arc("", 0.3, 0.5), arc("!B", 0.2, 0.5), arc("B", 0.3, 0.1)], "2 default arcs from A to Y"),
    ([arc("", 0.3, 0.5), arc("!B", 0.2, 0.5)], "0 arcs from A to Y when B")])
def test_a_liberty_that_lacks_an_arc_fails(arcs, words):
    refused(words, between.compare, [FakeJob("rise"), FakeJob("fall")], results((0.2, 0.5), (0.3, 0.1)),
            library_cell(arcs))


def test_a_point_outside_the_table_fails():
    cell = library_cell([arc("", 0.3, 0.5), arc("!B", 0.2, 0.5), arc("B", 0.3, 0.1)])
    job = FakeJob("rise")
    job.cell = FakeCell("two", ("Y",), (2.0,), {"Y": (0.01,)})
    refused("outside the cell_rise index", between.compare, [job], results((0.2, 0.5), (0.3, 0.1)), cell)


def test_jobs_of_two_pins_are_not_compared_together():
    other = FakeJob("fall")
    other.pin = "B"
    refused("different cells or pins", between.compare, [FakeJob("rise"), other], {}, library_cell([]))


# COMMAND

def test_a_missing_liberty_fails_in_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert between.main(["--config", "core", "--corner", "slow"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and len(captured.err.splitlines()) == 1 and "no Liberty" in captured.err


@pytest.mark.parametrize("args, words", [(["--corner", "nokit"], "no corner 'nokit'"),
                                         (["--corner", "slow", "--cores", "0"], "--cores must be 1 or more")])
def test_a_bad_option_fails_in_one_line(tmp_path, monkeypatch, capsys, args, words):
    monkeypatch.chdir(tmp_path)
    assert between.main(args) == 1
    captured = capsys.readouterr()
    assert len(captured.err.splitlines()) == 1 and words in captured.err


def test_a_garbled_liberty_fails_in_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build" / "lib").mkdir(parents=True)
    (tmp_path / "build" / "lib" / "itera_core_slow_1p08V_125C.lib").write_text("library (x) { cell ( \x00\n")
    assert between.main(["--config", "core", "--corner", "slow"]) == 1
    captured = capsys.readouterr()
    assert len(captured.err.splitlines()) == 1 and captured.err.startswith("itera: ")


def test_when_names_the_state():
    assert logic.when((("B", 0),)) == "!B"
