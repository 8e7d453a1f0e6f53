import pytest

from conftest import ROOT
from itera.char import between, deck

# THE REPORTED POINT
# it_inv_1 A to Y at slow, 2.126 ns and 10.1 fF, where bilinear interpolation between the kit's 1 and 23.4 fF fell
# 16% short. A second copy at twice the load serves the characteriser's energy fit.
REPORTED = ("slow", "it_inv_1", (2.126,), (0.0101, 0.0202))


def needs(config, corner):
    path = ROOT / between.library_path(config, deck.corner(corner))
    if not path.is_file():
        pytest.fail(f"no {path.relative_to(ROOT)}: run make char first")


@pytest.fixture(scope="module")
def reported(tmp_path_factory):
    corner, name, slews, loads = REPORTED
    needs("core", corner)
    entries, _, _ = between.measure("core", corner, only=[name], root=tmp_path_factory.mktemp("reported"),
                                    at=(slews, loads))
    return [entry for entry in entries if entry.load == loads[0]]


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_the_reported_point_is_within_the_bound(reported, table):
    [entry] = [entry for entry in reported if entry.table == table]
    assert entry.within, entry.describe()


# SAMPLE OF EVERY CELL
# Each configuration's Liberty at typ and slow, at the middles of between.SAMPLE: the sharpest, middle and slowest
# slew cells, each with the middle of every load cell, in every side state (doc/characterisation.md, Between grid
# points). The core's cells are built by make char, the logic and arith cells by the itera step.
CONFIGS = [pytest.param(("core", "typ"), id="core-typ"), pytest.param(("core", "slow"), id="core-slow"),
           pytest.param(("logic", "typ"), id="logic-typ", marks=pytest.mark.itera),
           pytest.param(("logic", "slow"), id="logic-slow", marks=pytest.mark.itera),
           pytest.param(("arith", "typ"), id="arith-typ", marks=pytest.mark.itera),
           pytest.param(("arith", "slow"), id="arith-slow", marks=pytest.mark.itera)]

# Groups that miss with the index points of doc/characterisation.md: (config, corner, cell, pin, output, when or ""
# for the default arc, table) -> the band that holds the group's largest gap, (Liberty - ngspice) / ngspice, about
# today's gap at the end of the line, and the reason.
MAXIMUM = ("the default transition is the entry-by-entry largest over the side states, and where the largest state "
           "changes inside an index cell a bilinear table overstates it")
STEP = "at sharp slews and small loads the pass state's output bends or jumps between index points"
LISTED = {
    ('core', 'slow', 'it_fa21', 'B', 'CO', '', 'fall_transition'): ((0.039, 0.117), MAXIMUM),  # +7.8%
    ('core', 'slow', 'it_fa21', 'B', 'CO', '!A&CI', 'cell_rise'): ((0.069, 0.207), STEP),  # +13.8%
    ('core', 'slow', 'it_fa21', 'B', 'CO', '!A&CI', 'rise_transition'): ((-0.113, -0.037), STEP),  # -7.5%
    ('core', 'slow', 'it_fa21', 'B', 'CO', 'A&!CI', 'cell_fall'): ((0.149, 0.447), STEP),  # +29.8%
    ('core', 'slow', 'it_fa21', 'B', 'CO', 'A&!CI', 'fall_transition'): ((0.029, 0.087), STEP),  # +5.8%
    ('core', 'slow', 'it_fa21', 'CI', 'S', '', 'fall_transition'): ((0.028, 0.084), MAXIMUM),  # +5.6%
    ('core', 'slow', 'it_fa21', 'CI', 'S', '', 'rise_transition'): ((0.029, 0.087), MAXIMUM),  # +5.8%
    ('core', 'slow', 'it_xx11', 'A', 'X', '', 'fall_transition'): ((0.034, 0.101), MAXIMUM),  # +6.7%
    ('core', 'slow', 'it_xx11', 'A', 'XN', '', 'fall_transition'): ((0.025, 0.075), MAXIMUM),  # +5.0%
    ('core', 'slow', 'it_xx11', 'B', 'X', '', 'fall_transition'): ((0.033, 0.099), MAXIMUM),  # +6.6%
    ('core', 'typ', 'it_fa21', 'B', 'CO', '', 'fall_transition'): ((0.025, 0.076), MAXIMUM),  # +5.1%
    ('core', 'typ', 'it_fa21', 'B', 'CO', '', 'rise_transition'): ((0.033, 0.099), MAXIMUM),  # +6.6%
    ('core', 'typ', 'it_fa21', 'B', 'CO', '!A&CI', 'cell_rise'): ((0.036, 0.108), STEP),  # +7.2%
    ('core', 'typ', 'it_fa21', 'B', 'CO', 'A&!CI', 'cell_fall'): ((0.047, 0.141), STEP),  # +9.4%
    ('core', 'typ', 'it_fa21', 'B', 'CO', 'A&!CI', 'fall_transition'): ((0.025, 0.076), STEP),  # +5.1%
    ('core', 'typ', 'it_fa21', 'CI', 'S', '', 'fall_transition'): ((0.035, 0.106), MAXIMUM),  # +7.1%
    ('core', 'typ', 'it_fa21', 'CI', 'S', '', 'rise_transition'): ((0.027, 0.081), MAXIMUM),  # +5.4%
    ('core', 'typ', 'it_xx11', 'A', 'X', '', 'fall_transition'): ((0.046, 0.138), MAXIMUM),  # +9.2%
    ('core', 'typ', 'it_xx11', 'B', 'XN', '', 'rise_transition'): ((0.026, 0.078), MAXIMUM),  # +5.2%
    ('arith', 'slow', 'it_fa20tg', 'A', 'CO', '!B&CI', 'cell_rise'): ((0.057, 0.171), STEP),  # +11.4%
    ('arith', 'slow', 'it_fa20tg', 'A', 'CO', '!B&CI', 'rise_transition'): ((-0.087, -0.029), STEP),  # -5.8%
    ('arith', 'slow', 'it_fa20tg', 'A', 'CO', 'B&!CI', 'cell_fall'): ((0.089, 0.267), STEP),  # +17.8%
    ('arith', 'slow', 'it_fa20tg', 'A', 'CO', 'B&!CI', 'fall_transition'): ((-0.134, -0.045), STEP),  # -8.9%
    ('arith', 'slow', 'it_fa20tg', 'CI', 'S', '', 'fall_transition'): ((0.027, 0.081), MAXIMUM),  # +5.4%
    ('arith', 'slow', 'it_fa20tg', 'CI', 'S', '', 'rise_transition'): ((0.030, 0.091), MAXIMUM),  # +6.1%
    ('arith', 'typ', 'it_fa20tg', 'A', 'CO', '', 'fall_transition'): ((0.027, 0.081), MAXIMUM),  # +5.4%
    ('arith', 'typ', 'it_fa20tg', 'A', 'CO', '', 'rise_transition'): ((0.025, 0.076), MAXIMUM),  # +5.1%
    ('arith', 'typ', 'it_fa20tg', 'A', 'CO', '!B&CI', 'cell_rise'): ((0.038, 0.114), STEP),  # +7.6%
    ('arith', 'typ', 'it_fa20tg', 'A', 'CO', 'B&!CI', 'cell_fall'): ((0.093, 0.280), STEP),  # +18.7%
    ('arith', 'typ', 'it_fa20tg', 'A', 'CO', 'B&!CI', 'fall_transition'): ((-0.144, -0.048), STEP),  # -9.6%
    ('arith', 'typ', 'it_fa20tg', 'CI', 'S', '', 'fall_transition'): ((0.041, 0.121), MAXIMUM),  # +8.1%
    ('arith', 'typ', 'it_fa20tg', 'CI', 'S', '', 'rise_transition'): ((0.028, 0.083), MAXIMUM),  # +5.5%
}


def group(entry):
    return entry.cell, entry.pin, entry.output, entry.when, entry.table


SAMPLES = {}


def sampled_entries(config, corner, tmp_path_factory):
    """The sample of a configuration at a corner, simulated once for every test that reads it."""
    if (config, corner) not in SAMPLES:
        needs(config, corner)
        entries, _, _ = between.measure(config, corner, root=tmp_path_factory.mktemp(f"{config}-{corner}"))
        assert entries
        SAMPLES[(config, corner)] = entries
    return SAMPLES[(config, corner)]


@pytest.mark.parametrize("place", CONFIGS)
def test_every_sampled_entry_is_within_the_bound_or_listed(place, tmp_path_factory):
    config, corner = place
    entries = sampled_entries(config, corner, tmp_path_factory)
    unlisted = [entry.describe() for entry in entries
                if not entry.within and (config, corner, *group(entry)) not in LISTED]
    assert not unlisted, f"{len(unlisted)} entries miss at {corner}, the first: {unlisted[0]}"


def listed(key):
    marks = [] if key[0] == "core" else [pytest.mark.itera]
    return pytest.param(key, marks=marks, id="-".join(part or "default" for part in key))


def listed_group(key, tmp_path_factory):
    config, corner, *rest = key
    found = [entry for entry in sampled_entries(config, corner, tmp_path_factory) if group(entry) == tuple(rest)]
    assert found, f"the sample holds no entry of {key}"
    return found


@pytest.mark.parametrize("key", [listed(key) for key in LISTED])
def test_a_listed_group_of_the_sample(request, key, tmp_path_factory):
    request.applymarker(pytest.mark.xfail(reason=LISTED[key][1], raises=AssertionError, strict=True))
    missed = [entry.describe() for entry in listed_group(key, tmp_path_factory) if not entry.within]
    assert not missed, missed[0]


@pytest.mark.parametrize("key", [listed(key) for key in LISTED])
def test_a_listed_group_stays_in_its_band(key, tmp_path_factory):
    worst = max(listed_group(key, tmp_path_factory), key=lambda entry: abs(entry.gap))
    low, high = LISTED[key][0]
    assert low <= worst.gap <= high, worst.describe()
