import re

import pytest

from conftest import ROOT, itera, snapshot
from itera import IteraError, bench, build, schematic
from itera.bench import drive as reader
from itera.cells import drive

SUPPLY = 1.2
PS = 1e-12


def one_line(error):
    assert "\n" not in str(error.value)


# GENERATORS

@pytest.mark.parametrize("make, widths", [
    (drive.inverter, lambda width: {"nmos": width}),
    (drive.inverter, lambda width: {"pmos": width}),
    (drive.buffer, lambda width: {"first": (width, 1.40)}),
    (drive.buffer, lambda width: {"first": (0.74, width)}),
    (drive.buffer, lambda width: {"second": (width, 1.30)}),
    (drive.buffer, lambda width: {"second": (0.74, width)}),
])
def test_a_width_under_the_contact_fails_and_at_it_passes(make, widths):
    assert make("it_try", **widths(0.30)).name == "it_try"
    with pytest.raises(IteraError, match=r"it_try: \w+ width 0.295 um is under 0.3 um") as error:
        make("it_try", **widths(0.295))
    one_line(error)


def test_a_garbled_width_fails():
    with pytest.raises(IteraError, match="nmos width '0.74u' is not a number of um") as error:
        drive.inverter("it_try", nmos="0.74u")
    one_line(error)


def test_cells_at_the_minimum_width_draw_with_their_access_points(tmp_path):
    for cell in (drive.inverter("it_inv_4", nmos=0.30, pmos=0.30),
                 drive.buffer("it_buf_2", first=(0.30, 0.30), second=(0.30, 0.30))):
        canvas = build.draw(cell, tmp_path)
        assert len(canvas.access_points("A")) >= 2


def test_the_cells_build_and_two_builds_are_identical(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    for folder in (first, second):
        folder.mkdir()
        result = itera(["cells", "--only", "it_inv_4", "it_buf_2"], folder)
        assert result.returncode == 0, result.stderr
    one, two = snapshot(first), snapshot(second)
    assert {"build/it_inv_4.gds", "build/it_buf_2.gds", "build/lef/it_inv_4.lef", "build/lef/it_buf_2.lef"} <= \
        {str(path) for path in one}
    assert one == two
    for name, width in (("it_inv_4", "2.880"), ("it_buf_2", "2.400")):
        text = (first / "build" / "lef" / f"{name}.lef").read_text()
        assert f"  SIZE {width} BY 4.620 ;" in text

        # A reaches every gate of the input stage: w x nf x l
        cell = drive.CELLS[name]
        gates = sum(device.w * device.nf * device.l for device in cell.devices if device.gate == "A")
        block = text[text.index("  PIN A\n"):text.index("  END A\n")]
        found = re.search(r"ANTENNAGATEAREA ([0-9.]+) LAYER Metal1 ;", block)
        assert found and float(found.group(1)) == pytest.approx(gates, abs=1e-4)


def test_the_schematics_hold_the_drawn_widths():
    assert reader.sizes_of(schematic.subcircuit(ROOT / "cells" / "it_inv_4.cdl")) == ("2.96", "5.20", "4")
    assert reader.sizes_of(schematic.subcircuit(ROOT / "cells" / "it_buf_2.cdl")) == ("0.74+1.48", "1.40+2.60", "1+2")
    inverter = drive.CELLS["it_inv_4"].devices
    assert [(device.w * device.nf, device.nf) for device in inverter] == [(pytest.approx(2.96), 4),
                                                                         (pytest.approx(5.20), 4)]


# KIT SCHEMATICS

def test_a_kit_cell_is_read_from_the_kit_cdl():
    text = schematic.kit_subcircuit("sg13g2_inv_4")
    assert text.splitlines()[0] == ".SUBCKT sg13g2_inv_4 Y A VDD VSS"
    assert reader.sizes_of(text) == ("2.96", "4.48", "4")


def test_a_missing_kit_cell_or_file_fails(tmp_path):
    with pytest.raises(IteraError, match="sg13g2_stdcell.cdl has no subcircuit sg13g2_inv_5") as error:
        schematic.kit_subcircuit("sg13g2_inv_5")
    one_line(error)
    with pytest.raises(IteraError, match="the kit has no standard-cell CDL"):
        schematic.kit_subcircuit("sg13g2_inv_4", tmp_path / "none.cdl")
    garbled = tmp_path / "kit.cdl"
    garbled.write_text(".SUBCKT sg13g2_inv_4 Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u\n")
    with pytest.raises(IteraError, match="subcircuit sg13g2_inv_4 has no .ENDS"):
        schematic.kit_subcircuit("sg13g2_inv_4", garbled)


# FO4 READER

def waves(points, grid):
    """Piecewise-linear values on a time grid from (time, value) corners."""
    values = []
    for moment in grid:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= moment <= t1:
                values.append(v0 + (v1 - v0) * (moment - t0) / (t1 - t0))
                break
    return values


def inverter(rise, fall, dip=0.0, grid_step=1 * PS):
    """An inverter's input and output: the input passes half the supply rising at 100 ps and falling at 1100 ps,
    the output falls fall later and rises rise later, each in 40 ps. dip is the output's lowest level."""
    source = [(0.0, 0.0), (80 * PS, 0.0), (120 * PS, SUPPLY), (1080 * PS, SUPPLY), (1120 * PS, 0.0), (2000 * PS, 0.0)]
    down, up = 100 * PS + fall, 1100 * PS + rise
    target = [(0.0, SUPPLY), (down - 20 * PS, SUPPLY), (down + 20 * PS, dip), (up - 20 * PS, dip),
              (up + 20 * PS, SUPPLY), (2000 * PS, SUPPLY)]
    grid = [index * grid_step for index in range(int(round(2000 * PS / grid_step)) + 1)]
    return grid, waves(source, grid), waves(target, grid)


@pytest.mark.parametrize("rise, fall", [(50, 40), (40, 50)])
def test_the_slower_edge_is_picked_in_either_order(rise, fall):
    delays = reader.edge_delays(*inverter(rise * PS, fall * PS), SUPPLY, "it_test")
    assert [round(delay / PS, 6) for delay in delays] == [rise, fall]
    row = reader.Row("it_test", "2.96", "5.20", "4", *delays)
    edge, delay = row.slower
    assert edge == ("rise" if rise > fall else "fall") and round(delay / PS, 6) == max(rise, fall)


def test_an_output_that_never_crosses_half_the_supply_fails():
    # 1 mV below half the supply is a fall, 1 mV above it is none
    reader.edge_delays(*inverter(50 * PS, 40 * PS, dip=SUPPLY / 2 - 0.002), SUPPLY, "it_test")
    with pytest.raises(IteraError, match="it_test output never rises through 0.6 V") as error:
        reader.edge_delays(*inverter(50 * PS, 40 * PS, dip=SUPPLY / 2 + 0.001), SUPPLY, "it_test")
    one_line(error)


def test_an_input_that_never_crosses_fails():
    time, _, target = inverter(50 * PS, 40 * PS)
    with pytest.raises(IteraError, match="it_test input never passes 0.6 V before the output rises"):
        reader.edge_delays(time, [0.0] * len(time), target, SUPPLY, "it_test")


def test_a_glitch_counts_until_the_output_has_settled():
    time, source, _ = inverter(50 * PS, 40 * PS)
    # falls through half the supply at 140 ps, comes back at 175 ps and falls for good at 210 ps
    target = waves([(0.0, SUPPLY), (120 * PS, SUPPLY), (160 * PS, 0.0), (170 * PS, 0.0), (180 * PS, SUPPLY),
                    (190 * PS, SUPPLY), (230 * PS, 0.0), (1130 * PS, 0.0), (1170 * PS, SUPPLY),
                    (2000 * PS, SUPPLY)], time)
    rise, fall = reader.edge_delays(time, source, target, SUPPLY, "it_test")
    assert (round(rise / PS, 6), round(fall / PS, 6)) == (50, 110)


def write_waves(path, chains):
    time = chains[0][0]
    names = [f"v({node}{chain}) " for chain in range(1, len(chains) + 1) for node in ("a", "y")]
    lines = [" time " + "".join(names)]
    for index, moment in enumerate(time):
        values = [moment] + [column[index] for _, source, target in chains for column in (source, target)]
        lines.append(" " + " ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


TRIED = "fo4 chain=1 cell=inv4 nmos=2.96 pmos=5.20 fingers=4 waves=fo4.txt\n"


def test_rows_are_read_from_the_printed_lines_and_the_waves(tmp_path):
    write_waves(tmp_path / "fo4.txt", [inverter(45 * PS, 38 * PS)])
    [row] = reader.rows("Note: noise\n" + TRIED, tmp_path, SUPPLY, "log", {})
    assert (row.cell, row.nmos, row.pmos, row.fingers, row.area) == ("inv4", "2.96", "5.20", "4", None)
    assert (round(row.rise / PS, 6), round(row.fall / PS, 6)) == (45, 38)
    assert "inv4" in reader.table([row]).splitlines()[1] and "rise  45.0" in reader.table([row])


def test_missing_or_garbled_rows_fail(tmp_path):
    with pytest.raises(IteraError, match="log has no fo4 line"):
        reader.rows("fo5 chain=1\n", tmp_path, SUPPLY, "log", {})
    with pytest.raises(IteraError, match="log line 1: no chain="):
        reader.rows(TRIED.replace("chain=1 ", ""), tmp_path, SUPPLY, "log", {})
    with pytest.raises(IteraError, match="log line 1: no pmos= for the widths tried"):
        reader.rows(TRIED.replace("pmos=5.20 ", ""), tmp_path, SUPPLY, "log", {})
    with pytest.raises(IteraError, match="log line 1: 'fingers' is not key=value"):
        reader.rows(TRIED.replace("fingers=4", "fingers"), tmp_path, SUPPLY, "log", {})
    with pytest.raises(IteraError, match="no waveform file"):
        reader.rows(TRIED, tmp_path, SUPPLY, "log", {})
    write_waves(tmp_path / "fo4.txt", [inverter(45 * PS, 38 * PS)])
    with pytest.raises(IteraError, match=r"has no column v\(a2\)"):
        reader.rows(TRIED.replace("chain=1", "chain=2"), tmp_path, SUPPLY, "log", {})
    with pytest.raises(IteraError, match="no subcircuit"):
        reader.rows(TRIED.replace("cell=inv4", "cell=it_inv_4"), tmp_path, SUPPLY, "log", {})


def test_lengths_in_spice_units():
    assert [reader.length(text, "here") for text in ("740.00n", "2.96u", "1e-06", "1.4U")] == \
        pytest.approx([0.74, 2.96, 1.0, 1.4])
    with pytest.raises(IteraError, match="here: '0.74q' is not a length"):
        reader.length("0.74q", "here")


# BENCH

def test_the_bench_simulates_the_schematics_at_the_widths_tried(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "FOLDER", tmp_path / "benches")
    table = bench.run("drive_fo4")
    rows = [line.split() for line in table.splitlines()[1:]]
    found = {(row[0], row[1], row[2]): row[4:6] for row in rows}

    # the CDL and the kit's own netlist give the delays of the same widths in the deck
    assert found[("it_inv_4", "2.96", "5.20")] == found[("inv4", "2.96", "5.20")]
    assert found[("sg13g2_inv_4", "2.96", "4.48")] == found[("inv4", "2.96", "4.48")]
    assert found[("it_buf_2", "0.74+1.48", "1.40+2.60")] == found[("buf2", "0.74+1.48", "1.40+2.60")]
    assert [row[-1] for row in rows if row[0] in ("it_inv_4", "it_buf_2")] == ["13.31", "11.09"]
    assert (tmp_path / "benches" / "drive_fo4" / "sg13g2_buf_2.spice").is_file()
    assert not (ROOT / "benches" / "sg13g2_buf_2.spice").exists()
