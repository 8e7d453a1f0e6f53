import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from itera import liberty, ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "inv_second.sp"
NETLIST = ROOT / "build" / "extracted" / "it_inv_1.spice"
LIBERTY = ROOT / "build" / "lib" / "itera_core_typ_1p20V_25C.lib"

VDD = 1.2            # V
LOAD = 0.3e-12       # F, the deck's load on Y
POINT = (0, 9)       # slew 0.0186 ns, load 0.3 pF
SLEW = 0.0186e-9     # s, 20-80%

# TOLERANCES
LEAKAGE_TOLERANCE = 0.01       # relative
ENERGY_TOLERANCE = 0.03
CAPACITANCE_TOLERANCE = 0.02
SETTLED = 1e-4       # V from the rail at the end of the window

# GATE OXIDE
# TOXO and EPSROXO of sg13g2_moslv_mod.lib, with the toxo multipliers of 1.0 that mos_tt sets
EPSILON_0 = 8.8541878e-12   # F/m
EPSROXO = 3.9
GATES = {                   # TOXO, W and L in m
    "nmos": (2.2404e-9, 0.74e-6, 0.13e-6),
    "pmos": (1.9704e-9, 1.30e-6, 0.13e-6),
}

PRINTED = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
WINDOW = re.compile(r"^(\w+)\s+=\s+\S+ from=\s*(\S+) to=\s*(\S+)\s*$", re.M)


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    for path in (NETLIST, LIBERTY):
        if not path.is_file():
            pytest.fail(f"no {path.relative_to(ROOT)}: run make char first")
    binary = shutil.which("ngspice")
    if not binary:
        pytest.fail("ngspice is not on PATH")

    # RUN FOLDER
    folder = tmp_path_factory.mktemp("inv_second")
    shutil.copy(DECK, folder / DECK.name)
    shutil.copy(NETLIST, folder / NETLIST.name)
    shutil.copy(ngspice.spiceinit(), folder / ".spiceinit")
    environment = dict(os.environ) | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    result = subprocess.run([binary, "-b", DECK.name], cwd=folder, env=environment, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    log = folder / "inv_second.out"
    log.write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice stopped with code {result.returncode}; see {log}"

    # PRINTED FIGURES
    figures = {name: float(value) for name, value in PRINTED.findall(result.stdout)}
    windows = {name: (float(start), float(stop)) for name, start, stop in WINDOW.findall(result.stdout)}
    wanted = ["low_supply_current", "low_input_current", "low_power", "high_supply_current", "high_input_current",
              "high_power", "rise_energy", "fall_energy", "input_charge", "rise_end", "fall_end", "charge_end"]
    wanted += [f"{edge}_{what}" for edge in ("rise", "fall", "charge") for what in ("slew", "middle")]
    missing = [name for name in wanted if name not in figures]
    assert not missing, f"ngspice printed no {', '.join(missing)}; see {log}"
    assert {"rise_energy", "fall_energy", "input_charge"} <= set(windows), f"no integration windows in {log}"
    for edge in ("rise", "fall", "charge"):
        assert figures[f"{edge}_slew"] == pytest.approx(SLEW, rel=1e-3), f"the {edge} input ramp is not 18.6 ps"
    return figures, windows


@pytest.fixture(scope="module")
def inverter():
    if not LIBERTY.is_file():
        pytest.fail(f"no {LIBERTY.relative_to(ROOT)}: run make char first")
    return liberty.read(LIBERTY).cell("it_inv_1")


def power_table(cell, kind):
    groups = cell.power_between("A", "Y")
    assert len(groups) == 1, f"it_inv_1 has {len(groups)} internal_power groups from A to Y, not one"
    return groups[0].tables[kind]


def internal_energy(second, edge):
    """Supply energy of one Y edge in pJ, less the supply's leakage and, for a rising Y, the load's C V^2."""
    figures, windows = second
    start, stop = windows[f"{edge}_energy"]
    middle = figures[f"{edge}_middle"]
    before, after = ("high", "low") if edge == "rise" else ("low", "high")
    leakage = VDD * (figures[f"{before}_supply_current"] * (middle - start)
                     + figures[f"{after}_supply_current"] * (stop - middle))
    energy = figures[f"{edge}_energy"] - leakage
    if edge == "rise":
        energy -= LOAD * VDD ** 2
    return energy * 1e12


def pin_capacitance(second):
    """Capacitance of A in pF, from the input charge of a rising edge less gate leakage."""
    figures, windows = second
    start, stop = windows["input_charge"]
    middle = figures["charge_middle"]
    leakage = figures["low_input_current"] * (middle - start) + figures["high_input_current"] * (stop - middle)
    return (figures["input_charge"] - leakage) / VDD * 1e12


# LEAKAGE

def test_leakage_of_each_state_matches_the_second_simulation(second, inverter):
    figures, _ = second
    states = dict(inverter.leakage)
    assert set(states) == {"!A", "A"}
    assert states["!A"] == pytest.approx(figures["low_power"] * 1e12, rel=LEAKAGE_TOLERANCE)
    assert states["A"] == pytest.approx(figures["high_power"] * 1e12, rel=LEAKAGE_TOLERANCE)


# ENERGY

def test_output_settles_inside_the_energy_window(second):
    figures, _ = second
    assert abs(figures["rise_end"] - VDD) < SETTLED
    assert abs(figures["fall_end"]) < SETTLED
    assert abs(figures["charge_end"]) < SETTLED


def test_rise_power_matches_the_second_simulation(second, inverter):
    table = power_table(inverter, "rise_power")
    assert table.where(POINT) == (0.0186, 0.3)
    assert table.at(POINT) == pytest.approx(internal_energy(second, "rise"), rel=ENERGY_TOLERANCE)


def test_fall_power_matches_the_second_simulation(second, inverter):
    table = power_table(inverter, "fall_power")
    assert table.where(POINT) == (0.0186, 0.3)
    assert table.at(POINT) == pytest.approx(internal_energy(second, "fall"), rel=ENERGY_TOLERANCE)


# PIN CAPACITANCE

def test_capacitance_of_a_matches_the_second_simulation(second, inverter):
    assert inverter.pins["A"].capacitance == pytest.approx(pin_capacitance(second), rel=CAPACITANCE_TOLERANCE)


def test_capacitance_of_a_is_near_the_gate_oxide_estimate(inverter):
    # The estimate counts both channels as inverted over the whole swing and leaves out overlap, Miller and
    # wiring capacitance. The Liberty figure comes to 0.74 of it, and bounds of 0.5 and 1.2 reject a doubled or
    # a halved figure.
    estimate = sum(EPSROXO * EPSILON_0 / toxo * width * length for toxo, width, length in GATES.values()) * 1e12
    assert estimate == pytest.approx(4.444e-3, rel=1e-3)
    assert 0.5 < inverter.pins["A"].capacitance / estimate < 1.2
