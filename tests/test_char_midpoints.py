from dataclasses import replace

import pytest

from conftest import ROOT
from itera import liberty
from itera.char import deck, run, transient

NETLIST = ROOT / "build" / "extracted" / "it_fa21.spice"
LIBRARIES = {"typ": ROOT / "build" / "lib" / "itera_core_typ_1p20V_25C.lib",
             "slow": ROOT / "build" / "lib" / "itera_core_slow_1p08V_125C.lib"}

# Points where the kit's index missed by 5.9% (typ) and 7.6% (slow) between entries, ns and pF
MISSED = {"typ": (0.058, 0.0044), "slow": (1.885, 0.0044)}

# signoff's arcs bound
PERCENT, PICOSECONDS = 5.0, 2.0


def middle(index, value):
    """Middle of the index cell that holds value, which must lie strictly inside it."""
    position = liberty.bracket(index, value, f"{value:g}", "index")
    low, high = index[position], index[position + 1]
    assert low < value < high, f"{value:g} lies on the index {index}"
    return (low + high) / 2


@pytest.fixture(scope="module", params=["typ", "slow"])
def between(request, tmp_path_factory):
    """CI to CO of it_fa21 simulated in every side state at the middle of the index cell around the missed point."""
    key = request.param
    for path in (NETLIST, LIBRARIES[key]):
        if not path.is_file():
            pytest.fail(f"no {path.relative_to(ROOT)}: run make char first")
    cell, function = run.describe("it_fa21", NETLIST)
    slew, load = (middle(index, value) for index, value in zip((cell.slews, cell.loads["CO"]), MISSED[key]))
    assert slew not in cell.slews and load not in cell.loads["CO"]
    # A second copy at twice the load only serves the characteriser's energy fit
    single = replace(cell, slews=(slew,), loads={output: (load, 2 * load) for output in cell.outputs})

    found = {}
    for edge in ("rise", "fall"):
        job = transient.Job("midpoints", deck.corner(key), single, function, NETLIST, "CI", edge,
                      tmp_path_factory.mktemp(key))
        results = {}
        cases = [case for case in job.cases() if "CO" in job.moves(case)]
        transient.simulate(job, "middle", cases, [0], results)
        found[edge] = [results[(case, 0)][("CO", 0)] for case in cases]
    cell_library = liberty.read(LIBRARIES[key]).cell("it_fa21")
    [default] = [arc for arc in cell_library.arcs_between("CI", "CO") if not arc.when]
    return key, slew, load, found, default


def within(table_value, simulated):
    gap = abs(table_value - simulated)
    return gap <= PERCENT / 100 * abs(simulated) or gap <= PICOSECONDS * 1e-3


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("table_name, figure", [("cell_{edge}", "delay"), ("{edge}_transition", "slew")])
def test_between_the_new_index_points(between, edge, table_name, figure):
    key, slew, load, found, default = between
    simulated = max(getattr(point, figure) for point in found[edge]) * 1e9
    name = table_name.format(edge=edge)
    table = default.tables[name].interpolate(slew, load)
    assert within(table, simulated), (f"{key}: CI to CO {name} at {slew:.4g} ns, {load * 1e3:.3g} fF: "
                                      f"Liberty {table * 1e3:.1f} ps, ngspice {simulated * 1e3:.1f} ps")


def test_the_middle_of_an_index_cell_is_never_on_the_grid():
    assert middle((1.0, 4.0), 2.0) == pytest.approx(2.5)
    with pytest.raises(AssertionError, match="lies on the index"):
        middle((1.0, 4.0, 9.0), 4.0)


# OFF-GRID CASES OF THE REVIEW AFTER STAGE 7
# Each point lies between index entries; the case is simulated at the middle of the index cell that holds it.
# (corner, related pin, output, output edge, when or None for the default arc, table, slew ns, load pF)
OFF_GRID = {
    "b_to_co_when": ("slow", "B", "CO", "fall", "A&!CI", "cell_fall", 0.0576, 0.0044),
    "ci_to_s_transition": ("typ", "CI", "S", "rise", None, "rise_transition", 0.4851, 0.0288),
}
# The first misses with the index points of doc/characterisation.md too, and keeps a band around its present gap,
# (Liberty - ngspice) / ngspice, so that a regression still fails.
OFF_GRID_MISSES = {
    "b_to_co_when": "in the pass states the delay of B to CO steps across a line of slew and load at sharp slews, "
                    "which no bilinear table follows",
}
OFF_GRID_BANDS = {"b_to_co_when": (0.08, 0.24)}


def simulated_off_grid(name, folder):
    key, pin, output, edge, when, table_name, slew_point, load_point = OFF_GRID[name]
    for path in (NETLIST, LIBRARIES[key]):
        if not path.is_file():
            pytest.fail(f"no {path.relative_to(ROOT)}: run make char first")
    cell, function = run.describe("it_fa21", NETLIST)
    slew, load = middle(cell.slews, slew_point), middle(cell.loads[output], load_point)
    single = replace(cell, slews=(slew,), loads={name: (load, 2 * load) for name in cell.outputs})
    figures = []
    for pin_edge in ("rise", "fall"):
        job = transient.Job("offgrid", deck.corner(key), single, function, NETLIST, pin, pin_edge, folder / pin_edge)
        cases = [case for case in job.cases() if job.moves(case).get(output) == edge
                 and (when is None or logic_when(case) == when)]
        results = {}
        if cases:
            transient.simulate(job, "middle", cases, [0], results)
        kind = "delay" if table_name.startswith("cell_") else "slew"
        figures += [getattr(results[(case, 0)][(output, 0)], kind) * 1e9 for case in cases]
    arcs = [arc for arc in liberty.read(LIBRARIES[key]).cell("it_fa21").arcs_between(pin, output)
            if (arc.when or None) == when]
    assert len(arcs) == 1 and figures
    return slew, load, arcs[0].tables[table_name].interpolate(slew, load), max(figures)


def logic_when(case):
    from itera.char import logic
    return logic.when(case.state)


@pytest.fixture(scope="module")
def off_grid(request, tmp_path_factory):
    return request.param, *simulated_off_grid(request.param, tmp_path_factory.mktemp(request.param))


@pytest.mark.parametrize("off_grid", list(OFF_GRID), indirect=True)
def test_the_off_grid_cases_of_the_review(request, off_grid):
    name, slew, load, table, simulated = off_grid
    if name in OFF_GRID_MISSES:
        request.applymarker(pytest.mark.xfail(reason=OFF_GRID_MISSES[name], raises=AssertionError, strict=True))
    assert within(table, simulated), (f"{name} at {slew:.4g} ns, {load * 1e3:.3g} fF: Liberty {table * 1e3:.1f} ps, "
                                      f"ngspice {simulated * 1e3:.1f} ps")


@pytest.mark.parametrize("off_grid", list(OFF_GRID_MISSES), indirect=True)
def test_the_off_grid_misses_stay_in_their_bands(off_grid):
    name, slew, load, table, simulated = off_grid
    assert set(OFF_GRID_BANDS) == set(OFF_GRID_MISSES)
    low, high = OFF_GRID_BANDS[name]
    assert low <= (table - simulated) / simulated <= high, (f"{name}: Liberty {table * 1e3:.1f} ps, ngspice "
                                                            f"{simulated * 1e3:.1f} ps")
