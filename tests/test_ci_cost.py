import hashlib
import importlib.util
import json
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "ci_cost"

spec = importlib.util.spec_from_file_location("ci_cost", ROOT / "tools" / "ci_cost.py")
ci_cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ci_cost)

TAG = "dfrtp_4_cabin"
SEARCH = (f"{TAG}_search0", "search.txt")
DELAY = (f"{TAG}_delay0", "delay.txt")
CHECK = (f"{TAG}_offgrid_search0", "check.txt")


def make_build(root, decks, results=True):
    """A build folder with one cache entry, deck and log per (name, case log, start, end)."""
    build = root / "build"
    for folder in ("cache", "decks", "runs/sweep-cabin-worker0"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    for name, case, start, end in decks:
        log = (CASES / case).read_text() if isinstance(case, str) else case(CASES)
        key = hashlib.sha256(name.encode()).hexdigest()
        seal = hashlib.sha256(f"{key}\n{name}\n{log}".encode()).hexdigest()
        (build / "cache" / f"{key}.json").write_text(json.dumps({"key": key, "name": name, "log": log,
                                                                  "sha256": seal}))
        deck = build / "decks" / f"{name}.sp"
        deck.write_text(f"* olflopwindow {name}\n")
        os.utime(deck, (start, start))
        ran = build / "runs" / "sweep-cabin-worker0" / f"{name}.log"
        ran.write_text(log)
        os.utime(ran, (end, end))
    if results:
        path = build / "results" / "cabin" / "extracted" / "sky130_fd_sc_hd__dfrtp_4.json"
        path.parent.mkdir(parents=True)
        path.write_text((CASES / "results.json").read_text())
    return build


def standard(root):
    return make_build(root, [(*SEARCH, 100, 110), (*DELAY, 105, 120), (*CHECK, 200, 203)])


def fails(build, capsys, *options):
    assert ci_cost.main([*options, str(build)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("ci_cost: ") and error.count("\n") == 1
    return error


# sums and the split between sweep and checks
def test_sums(tmp_path):
    cost = ci_cost.measure(standard(tmp_path), "sky130_fd_sc_hd__dfrtp_4", "cabin", "extracted", 2)
    sweep, checks = cost["sweep"], cost["checks"]
    assert cost["points"] == 4
    assert cost["runs_per_point"] == {"passfail": 13.25, "slope": 6.75, "pushout": 3.5, "total": 23.5}
    assert (sweep["decks"], sweep["runs"], sweep["time_points"]) == (2, 5, 5000)
    assert (checks["decks"], checks["runs"], checks["time_points"]) == (1, 3, 2500)
    assert sweep["time_points_per_point"] == 1250 and checks["time_points_per_point"] == 625
    # each constraint run's last transient alone, without the short one before it or the delay decks
    assert sweep["own_points_per_point"] == pytest.approx((340 + 540 + 940) / 4)
    assert sweep["core_seconds"] == pytest.approx(6.0) and checks["core_seconds"] == pytest.approx(3.0)


def test_fine_share(tmp_path):
    cost = ci_cost.measure(standard(tmp_path), "sky130_fd_sc_hd__dfrtp_4", "cabin", "extracted", 2)
    # search0: 1000 of its 2000 points at 1 ps, so 2 of its 4 s; delay0 has none
    assert cost["sweep"]["fine_point_share"] == pytest.approx(0.2)
    assert cost["sweep"]["fine_core_share"] == pytest.approx(2.0 / 6.0)
    assert cost["checks"]["fine_point_share"] == pytest.approx(0.4)
    assert cost["checks"]["fine_core_share"] == pytest.approx(0.4)


@pytest.mark.parametrize("times", [((100, 110), (105, 120)), ((105, 120), (100, 110))])
def test_idle_overlapping(tmp_path, times):
    build = make_build(tmp_path, [(*SEARCH, *times[0]), (*DELAY, *times[1]), (*CHECK, 200, 203)])
    cost = ci_cost.measure(build, "sky130_fd_sc_hd__dfrtp_4", "cabin", "extracted", 2)
    # busy 10 + 15 s over a 20 s span of 2 workers
    assert cost["sweep"]["idle_share"] == pytest.approx(1 - 25 / 40)
    assert cost["checks"]["idle_share"] == pytest.approx(0.5)


def test_idle_limit(tmp_path, capsys):
    build = make_build(tmp_path, [(*SEARCH, 100, 110), (*DELAY, 100, 110), (*CHECK, 200, 203)])
    cost = ci_cost.measure(build, "sky130_fd_sc_hd__dfrtp_4", "cabin", "extracted", 2)
    assert cost["sweep"]["idle_share"] == pytest.approx(0.0)
    assert "more than 1 workers" in fails(build, capsys, "--workers", "1")


def test_print(tmp_path, capsys):
    build = standard(tmp_path)
    assert ci_cost.main([str(build)]) == 0
    out = capsys.readouterr().out
    assert "37.5%" in out and "passfail 13.2" in out
    assert ci_cost.main(["--json", str(build)]) == 0
    assert json.loads(capsys.readouterr().out)["checks"]["runs"] == 3


@pytest.mark.parametrize("label, group", [
    ("probe0", "sweep"), ("search12", "sweep"), ("search_retry0", "sweep"), ("slope2_0", "sweep"),
    ("slope2__retry0", "sweep"), ("pushout1_3", "sweep"), ("delay0", "sweep"), ("delay_q_n1", "sweep"),
    ("pins", "sweep"), ("unseen_pushout0", "checks"), ("unseen_pushout_limit0", "checks"),
    ("unseen_passfail_0", "checks"), ("unseen_passfail__retry1", "checks"), ("unseen_slope_retry0", "checks"),
    ("unseen_bracket2", "checks"), ("offgrid_search0", "checks"), ("offgrid_slope3_1", "checks"),
    ("offgrid_pushout1__retry0", "checks"), ("offgrid_delay4", "checks"), ("definition0", "checks")])
def test_labels(label, group):
    assert ci_cost.classify(f"{TAG}_{label}", TAG) == (group, label)


@pytest.mark.parametrize("name", [f"{TAG}_scan_clock_slew_search0", f"{TAG}_search", "dfxtp_1_cabin_search0",
                                  f"{TAG}_plain_search0"])
def test_unknown_name(tmp_path, capsys, name):
    with pytest.raises(ci_cost.CostError):
        ci_cost.classify(name, TAG)
    build = make_build(tmp_path, [(*SEARCH, 100, 110), (*DELAY, 105, 120), (*CHECK, 200, 203),
                                  (name, "search.txt", 100, 110)])
    assert name in fails(build, capsys)


def edited(case, old, new):
    def edit(cases):
        text = (cases / case).read_text()
        assert old in text
        return text.replace(old, new)
    return edit


@pytest.mark.parametrize("log, message", [
    (edited("search.txt", "DECK done runs=3\n", ""), "no closing DECK done"),
    (edited("search.txt", "Total elapsed time (seconds) = 4.000 \n", ""), "no Total elapsed time"),
    (edited("search.txt", "DECK done runs=3", "DECK done runs=4"), "the deck counted 4"),
    (edited("search.txt", "ts=1 ", ""), "without ts"),
    (edited("search.txt", "ts=1 ", "ts=2 "), "2 ps step"),
    (edited("search.txt", "ts=1 ", "ts=1p "), "'1p' is no number"),
    (edited("search.txt", "= 4.000", "= 4.0.0"), "'4.0.0' is no number"),
    (edited("search.txt", "RUN 1 0", "RUX 1 0"), "before the one before it"),
    (edited("search.txt", "BEGIN 0\n", ""), "outside any run")])
def test_garbled_log(tmp_path, capsys, log, message):
    build = make_build(tmp_path, [(SEARCH[0], log, 100, 110), (*DELAY, 105, 120), (*CHECK, 200, 203)])
    assert message in fails(build, capsys)


def test_missing_inputs(tmp_path, capsys):
    assert "results file" in fails(make_build(tmp_path / "a", [(*SEARCH, 100, 110), (*CHECK, 200, 203)],
                                              results=False), capsys)
    assert "no checks decks" in fails(make_build(tmp_path / "b", [(*SEARCH, 100, 110)]), capsys)

    build = standard(tmp_path / "c")
    (build / "decks" / f"{DELAY[0]}.sp").unlink()
    assert "is missing" in fails(build, capsys)

    build = standard(tmp_path / "d")
    (build / "runs" / "sweep-cabin-worker0" / f"{DELAY[0]}.log").unlink()
    assert "no log" in fails(build, capsys)

    build = standard(tmp_path / "e")
    os.utime(build / "decks" / f"{DELAY[0]}.sp", (130, 130))
    assert "never finished" in fails(build, capsys)


def test_garbled_cache(tmp_path, capsys):
    build = standard(tmp_path)
    entry = sorted((build / "cache").glob("*.json"))[0]
    stored = json.loads(entry.read_text())
    entry.write_text(json.dumps(stored | {"log": stored["log"] + "\n"}))
    assert "does not match its own digest" in fails(build, capsys)
    entry.write_text("{\"name\": ")
    assert "cannot be read" in fails(build, capsys)
    entry.write_text(json.dumps({key: stored[key] for key in ("name", "log", "sha256")}))
    assert "cannot be read" in fails(build, capsys)
    other = sorted((build / "cache").glob("*.json"))[1]
    entry.write_text(other.read_text())
    assert "carries another key" in fails(build, capsys)


def test_uncached_deck(tmp_path, capsys):
    # a deck with a void run has no cache entry and counts from its log; unfinished, it fails
    build = standard(tmp_path)
    name = f"{TAG}_slope1_0"
    (build / "decks" / f"{name}.sp").write_text("* void\n")
    os.utime(build / "decks" / f"{name}.sp", (110, 110))
    log = build / "runs" / "sweep-cabin-worker0" / f"{name}.log"
    log.write_text((CASES / "search.txt").read_text())
    os.utime(log, (112, 112))
    cost = ci_cost.measure(build, "sky130_fd_sc_hd__dfrtp_4", "cabin", "extracted", 2)
    assert (cost["sweep"]["decks"], cost["sweep"]["uncached"], cost["sweep"]["time_points"]) == (3, 1, 7000)
    log.write_text((CASES / "search.txt").read_text().split("DECK done")[0])
    assert "no closing DECK done" in fails(build, capsys)


# the unseen-offset slope check's later rounds and their retries, and the delay check's decks per slew
@pytest.mark.parametrize("label", ["unseen_bracket0", "unseen_bracket10", "unseen_bracket1_retry0",
                                   "offgrid_delay_slew3_0", "unseen_pushout_limit0"])
def test_check_deck_names(label):
    assert ci_cost.classify(f"{TAG}_{label}", TAG) == ("checks", label)


@pytest.mark.parametrize("label", ["unseen_brackets0", "bracket1", "offgrid_bracket0"])
def test_other_deck_names_fail(label):
    with pytest.raises(ci_cost.CostError):
        ci_cost.classify(f"{TAG}_{label}", TAG)
