import os
from pathlib import Path

import pytest

from conftest import CASES
from itera import IteraError, liberty

SMALL = CASES / "small.lib"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"


def garbled(tmp_path, old, new):
    text = SMALL.read_text()
    assert old in text, old
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def one_line(call, words):
    with pytest.raises(IteraError) as error:
        call()
    assert "\n" not in str(error.value) and words in str(error.value), str(error.value)


def test_small_library():
    library = liberty.read(SMALL)
    assert library.name == "itera_small_typ_1p20V_25C"
    assert (library.voltage, library.temperature) == (1.2, 25)
    assert library.names == ["it_inv_1", "it_xx11", "it_fa21"]

    inverter = library.cell("it_inv_1")
    assert inverter.area == 6.6528
    assert inverter.leakage == (("A&!Y", 52.5), ("!A&Y", 28.5))
    assert inverter.pins["A"] == liberty.Pin("A", "input", "", 0.00215, None)
    assert inverter.pins["Y"].function == "!(A)" and inverter.pins["Y"].max_capacitance == 0.04
    arc, = inverter.arcs
    assert (arc.related, arc.pin, arc.sense, arc.when) == ("A", "Y", "negative_unate", "")
    rise = arc.tables["cell_rise"]
    assert rise.index_1 == (0.02, 0.1, 0.4) and rise.index_2 == (0.001, 0.01, 0.04)
    assert rise.values[2] == (0.045, 0.068, 0.121)
    assert arc.tables["fall_transition"].at((1, 2)) == 0.079
    power, = inverter.power
    assert power.tables["fall_power"].at((0, 1)) == 0.00085

    xor = library.cell("it_xx11")
    assert [(arc.related, arc.pin, arc.when) for arc in xor.arcs_between("A", "X")] == [("A", "X", "!B"),
                                                                                          ("A", "X", "B")]
    assert xor.arcs_between("B", "XN")[0].sense == "non_unate"


def test_kit_inverter():
    cell = liberty.read(KIT / "sg13g2_stdcell_typ_1p20V_25C.lib").cell("sg13g2_inv_1")
    assert cell.pins["A"].capacitance == 0.00286745
    rise = cell.arcs_between("A", "Y")[0].tables["cell_rise"]
    assert rise.at((rise.index_1.index(0.0186), rise.index_2.index(0.001))) == 0.0205647


def test_point_at_the_edge_reads_and_one_past_fails():
    arcs = liberty.read(SMALL).cell("it_inv_1").arcs
    assert liberty.greatest(arcs, "cell_rise", (2, 2)) == (0.121, (0.4, 0.04))
    one_line(lambda: liberty.greatest(arcs, "cell_rise", (3, 2)), "outside the 3 x 3 cell_rise table")
    one_line(lambda: liberty.greatest(arcs, "cell_rise", (2, 3)), "outside the 3 x 3 cell_rise table")


def test_greatest_over_conditions_in_both_orders():
    xor = liberty.read(SMALL).cell("it_xx11")
    conditional = xor.arcs_between("A", "X")
    # one group holds the greater rise and the other the greater fall
    assert [arc.tables["cell_rise"].at((1, 1)) for arc in conditional] == [0.09, 0.08]
    assert [arc.tables["cell_fall"].at((1, 1)) for arc in conditional] == [0.06, 0.07]
    for arcs in (conditional, conditional[::-1]):
        assert liberty.greatest(arcs, "cell_rise", (1, 1))[0] == 0.09
        assert liberty.greatest(arcs, "cell_fall", (1, 1))[0] == 0.07


def test_group_without_condition_wins_in_both_orders():
    arcs = liberty.read(SMALL).cell("it_xx11").arcs_between("B", "X")
    assert [arc.when for arc in arcs] == ["", "A"]
    assert arcs[1].tables["cell_rise"].at((1, 1)) > arcs[0].tables["cell_rise"].at((1, 1))
    for order in (arcs, arcs[::-1]):
        assert liberty.greatest(order, "cell_rise", (1, 1))[0] == 0.05


def test_missing_file_and_cell_fail(tmp_path):
    one_line(lambda: liberty.read(tmp_path / "none.lib"), "cannot read Liberty")
    one_line(lambda: liberty.read(SMALL).cell("it_nand9"), "no cell it_nand9")


@pytest.mark.parametrize("old, new, words", [
    ("    }\n  }\n}\n", "    }\n  }\n", "is never closed"),
    ("    }\n  }\n}\n", "    }\n  }\n}\n}\n", "text after the library group"),
    ('"0.021, 0.037, 0.083"', '"0.021, 0.037"', "cell_rise has rows of 3, 2, 3 values for a 3 x 3 index"),
    ('"0.021, 0.037, 0.083"', '"0.021, 0.037, 0.0x83"', "not a number"),
    ("area : 6.6528;", "area : 6.6528", "expected ';'"),
    ("not measured. */", "not measured.", "comment is never closed"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit is 1ps, not 1ns"),
    ("cell_rise (delay_3x3)", "cell_rise (delay_4x4)", "undefined template 'delay_4x4'"),
])
def test_garbled_input_fails_on_one_line(tmp_path, old, new, words):
    path = garbled(tmp_path, old, new)
    one_line(lambda: [liberty.read(path).cell(name) for name in ("it_inv_1", "it_xx11", "it_fa21")], words)


def test_row_error_names_its_line(tmp_path):
    path = garbled(tmp_path, '"0.021, 0.037, 0.083"', '"0.021, 0.037"')
    one_line(lambda: liberty.read(path).cell("it_inv_1"), f"{path}:65:")


# INTERPOLATION
def test_interpolation_meets_the_entries_and_the_middle():
    table = liberty.Table("cell_rise", (0.1, 0.3), (0.01, 0.05), ((1.0, 3.0), (2.0, 8.0)))
    assert table.interpolate(0.1, 0.01) == pytest.approx(1.0)
    assert table.interpolate(0.3, 0.05) == pytest.approx(8.0)
    assert table.interpolate(0.2, 0.03) == pytest.approx((1.0 + 3.0 + 2.0 + 8.0) / 4)
    assert table.interpolate(0.3, 0.03) == pytest.approx(5.0)    # along the load, not the slew
    assert table.interpolate(0.2, 0.05) == pytest.approx(5.5)


@pytest.mark.parametrize("slew, load, words", [(0.0999, 0.02, "slew 0.0999 ns lies outside"),
                                               (0.2, 0.0501, "load 0.0501 pF lies outside")])
def test_interpolation_just_past_the_index_fails(slew, load, words):
    table = liberty.Table("cell_rise", (0.1, 0.3), (0.01, 0.05), ((1.0, 3.0), (2.0, 8.0)))
    one_line(lambda: table.interpolate(slew, load), words)
