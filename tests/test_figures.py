import pytest

from olflopwindow.decks_build import Point
from olflopwindow.methods import passfail, slope

SETUP = Point("DR-QR", 0.01, 0.01)
HOLD = Point("DF-QR", 0.01, 0.01)


def at(point, offset):
    return Point(point.case, point.clock_slew, point.data_slew, offset)


# slope minus passfail, about one regeneration time constant: for DR-QR and DF-QR at 0.01/0.01 ns on the
# extracted netlist, 34.5 and 40.4 ps at cabin and 58.7 and 75.1 ps at underhood in the grid scans
BEYOND_PS = {"cabin": (10.0, 60.0), "underhood": (20.0, 120.0)}


@pytest.fixture(scope="module", params=["cabin", "underhood"])
def figures(request):
    # test_search_deck.py searches the same cabin deck, so the two files share one build folder and its cache
    sweeper = request.getfixturevalue("probed" if request.param == "cabin" else "probed_underhood")

    searched = passfail.search(sweeper, [SETUP, HOLD])
    slopes = slope.step(sweeper, searched)

    entry = slopes[SETUP]
    assert entry["error"] is None
    samples = entry["samples"]
    fastest = min(samples, key=samples.get)

    # second runs at both offsets
    again = sweeper.offsets([at(SETUP, entry["estimate"]), at(SETUP, fastest)], "figures")
    return {"use": request.param, "searched": searched, "slopes": slopes, "fastest": fastest,
            "at_estimate": again[at(SETUP, entry["estimate"])], "at_fastest": again[at(SETUP, fastest)]}


# slope setup and its t_pcq
def test_tpcq_matches_a_run_at_the_estimate(figures):
    found = figures["searched"][SETUP]
    entry = figures["slopes"][SETUP]
    run = figures["at_estimate"]
    assert run is not None
    assert run["cap"] == 1
    assert run["x"] == pytest.approx(entry["estimate"], abs=1e-3)
    assert run["tcq"] == pytest.approx(entry["tcq"], abs=0.5)

    # a swapped edge or a doubled delay would fall outside these
    at_bound = dict(found["fine"])[found["bound"].passing]
    assert found["relaxed_tcq"] < run["tcq"] < at_bound


# t_ccq, the least t_CQ of every passing run
def test_tccq_repeats_at_its_offset(figures):
    found = figures["searched"][SETUP]
    samples = figures["slopes"][SETUP]["samples"]
    tccq = min(samples.values())
    run = figures["at_fastest"]
    assert run is not None
    assert run["cap"] == 1
    assert run["tcq"] == pytest.approx(tccq, abs=0.05)
    assert tccq <= found["relaxed_tcq"]
    assert figures["fastest"] > found["bound"].passing


# slope against passfail on both sides
def test_slope_setup_beyond_passfail(figures):
    bound = figures["searched"][SETUP]["bound"]
    estimate = figures["slopes"][SETUP]["estimate"]
    low, high = BEYOND_PS[figures["use"]]
    assert low <= estimate - bound.passing <= high


def test_slope_hold_beyond_passfail(figures):
    bound = figures["searched"][HOLD]["bound"]
    entry = figures["slopes"][HOLD]
    assert entry["error"] is None

    # hold offsets are negative, and the relaxed side is toward zero
    assert bound.passing < 0
    low, high = BEYOND_PS[figures["use"]]
    assert low <= entry["estimate"] - bound.passing <= high
