import pytest

import olflopwindow.sweep as sweepmod
from olflopwindow.decks_build import FINE_TSTEP_PS, NUDGE_PS, RESOLUTION_PS, Point, constraint_deck
from olflopwindow.methods import passfail
from olflopwindow.spice import Runner, parse_log
from olflopwindow.sweep import Sweeper

SETUP = Point("DR-QR", 0.01, 0.01)
HOLD = Point("DF-QR", 0.01, 0.01)
CUT_AFTER = "let stops = stop*1e-12"
ABORTED_RUN = 6


@pytest.fixture(scope="module")
def bench(flop):
    runner = Runner(flop["build"], workers=1)
    sweeper = Sweeper(flop["kit"], flop["cabin"], flop["cell"], flop["build"], runner, flop["extracted"])
    sweeper.probe()
    return dict(flop, use=flop["cabin"], runner=runner, sweeper=sweeper)


def search_text(bench, points, title):
    return constraint_deck(bench["kit"], bench["use"], bench["cell"], bench["extracted"],
                           bench["sweeper"].models, bench["sweeper"].priming, points, True, title)


def cut_short(text, run):
    # halving the stop time makes that one transient end early, as an aborted run would
    assert text.count(CUT_AFTER) == 1
    block = f"\n  if runs eq {run}\n    let stops = stops/2\n  end"
    return text.replace(CUT_AFTER, CUT_AFTER + block)


def runs_at(result, item, offset):
    return [run for run in result.runs if run.item == item and run.values["x"] == pytest.approx(offset, abs=1e-6)]


# clean deck, setup and hold in one deck, named and titled as Sweeper.search names it
@pytest.fixture(scope="module")
def clean(bench):
    title = f"{bench['cell'].name} {bench['use'].name} extracted search 0"
    text = search_text(bench, [SETUP, HOLD], title)
    result, _cached = bench["runner"].run(f"{bench['sweeper'].tag}_search0", text)
    return text, result


def test_clean_search_brackets_the_boundary(clean):
    _text, result = clean
    assert result.failures == {}
    assert not any(run.void for run in result.runs)

    bound = passfail.boundary(result.results[0])
    assert bound.passing - bound.failing < RESOLUTION_PS
    assert 40.0 < bound.passing < 55.0

    # both reported bounds are runs at the fine step
    passing = runs_at(result, 0, bound.passing)
    failing = runs_at(result, 0, bound.failing)
    assert passing and failing
    assert all(run.values["cap"] == 1 and not run.void for run in passing)
    assert all(run.values["cap"] == 0 and not run.void for run in failing)
    assert all(run.values["ts"] == FINE_TSTEP_PS for run in passing + failing)


def test_clean_search_hold_side(clean):
    _text, result = clean
    bound = passfail.boundary(result.results[1])
    assert bound.passing - bound.failing < RESOLUTION_PS
    assert runs_at(result, 1, bound.passing)[0].values["cap"] == 1
    assert runs_at(result, 1, bound.failing)[0].values["cap"] == 0


# an aborted run inside the bisection
def test_aborted_run_is_retried_not_failed(bench, clean):
    text, reference = clean
    result, _cached = bench["runner"].run("aborted_search", cut_short(text, ABORTED_RUN))
    assert result.failures == {}

    aborted = result.runs[ABORTED_RUN]
    assert aborted.item == 0
    assert aborted.void
    assert aborted.values["valid"] == 0
    assert aborted.values["tend"] < aborted.values["stop"]

    # the bisection must already be under way, with a failing run before the abort
    earlier = [run for run in result.runs[:ABORTED_RUN] if run.item == 0]
    assert any(run.values["cap"] == 0 for run in earlier)

    retry = result.runs[ABORTED_RUN + 1]
    assert retry.item == 0
    assert not retry.void
    assert retry.values["x"] == pytest.approx(aborted.values["x"] + NUDGE_PS, abs=1e-3)

    bound = passfail.boundary(result.results[0])
    clean_bound = passfail.boundary(reference.results[0])
    assert bound.passing == pytest.approx(clean_bound.passing, abs=RESOLUTION_PS)
    assert bound.failing == pytest.approx(clean_bound.failing, abs=RESOLUTION_PS)
    assert aborted.values["x"] != pytest.approx(bound.passing, abs=1e-3)
    assert aborted.values["x"] != pytest.approx(bound.failing, abs=1e-3)

    hold = passfail.boundary(result.results[1])
    assert hold.passing == pytest.approx(passfail.boundary(reference.results[1]).passing, abs=1e-6)


# every run void
def test_all_runs_void_stop_the_search(bench, monkeypatch):
    # a misspelt parameter leaves the edge that moves with the offset where it was: the clock edge on
    # the setup side, the second D edge on the hold side
    def broken(*args, **kwargs):
        text = constraint_deck(*args, **kwargs)
        for source, name in (("vedge", "tdc"), ("vd2", "td2")):
            assert f"alter @{source}[td] = {name}" in text
            text = text.replace(f"alter @{source}[td] = {name}", f"alter @{source}[tdx] = {name}")
        return text

    monkeypatch.setattr(sweepmod, "constraint_deck", broken)
    sweeper = bench["sweeper"]
    with pytest.raises(passfail.SearchError, match=f"deck {sweeper.tag}_voided0"):
        passfail.search(sweeper, [SETUP, HOLD], label="voided")

    # each case has its own deck, and the setup one stops first
    log = bench["build"] / "runs" / "worker0" / f"{sweeper.tag}_voided0.log"
    result = parse_log(log.read_text(errors="replace"), log.stem)
    assert result.results == {}
    assert result.failures == {0: "void"}
    assert len(result.runs) == 2
    assert all(run.void and run.values["valid"] == 0 for run in result.runs)
    assert all(any("no such parameter" in line for line in run.log) for run in result.runs)


# searches from a bracket
def test_bracketed_searches(bench, clean):
    _text, reference = clean
    boundary = passfail.boundary(reference.results[0]).passing
    good = Point("DR-QR", 0.01, 0.01, bracket=(boundary + 1.9137, boundary - 1.8763))
    wide = Point("DR-QR", 0.01, 0.01, bracket=(boundary + 3.0, boundary + 1.0))
    narrow = Point("DR-QR", 0.01, 0.01, bracket=(boundary - 1.5, boundary - 3.0))

    found = passfail.search(bench["sweeper"], [good, wide, narrow], label="bracket",
                            tolerate=("wide", "narrow"))
    assert found[good]["bound"].passing == pytest.approx(boundary, abs=RESOLUTION_PS)
    assert found[good]["bound"].passing - found[good]["bound"].failing < RESOLUTION_PS
    assert found[wide] == {"why": "wide"}
    assert found[narrow] == {"why": "narrow"}


# a deck of one point, whose per-point vectors have length one
def test_single_point_search(bench, clean):
    _text, reference = clean
    found = passfail.search(bench["sweeper"], [SETUP], label="single")
    assert found[SETUP]["bound"].passing == pytest.approx(
        passfail.boundary(reference.results[0]).passing, abs=RESOLUTION_PS)
