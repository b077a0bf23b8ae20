import threading
import time

import pytest

from olflopwindow.spice import Runner, together

LOG = "BEGIN 0\nRUN 0 0 valid=1 value={value}\nDECK done runs=1\n"


@pytest.fixture
def runner(tmp_path, monkeypatch):
    """A runner whose simulations are stand-ins that note how many run at once and in what order."""
    runner = Runner(tmp_path / "build", workers=2)
    state = {"active": 0, "most": 0, "started": []}
    lock = threading.Lock()

    def simulate(self, name, text):
        with lock:
            state["active"] += 1
            state["most"] = max(state["most"], state["active"])
            state["started"].append(name)
        time.sleep(0.05)
        with lock:
            state["active"] -= 1
        if text == "fail":
            raise RuntimeError(f"deck {name} failed")
        return LOG.format(value=len(name))

    monkeypatch.setattr(Runner, "_simulate", simulate)
    return runner, state


def decks(prefix, count):
    return [(f"{prefix}{k}", f"* {prefix} {k}") for k in range(count)]


def test_steps_side_by_side_never_exceed_the_workers(runner):
    runner, state = runner
    first, second, third = together(lambda: runner.run_many(decks("a", 5)),
                                    lambda: runner.run_many(decks("bb", 4)),
                                    lambda: runner.run_many(decks("ccc", 1)))
    assert state["most"] == 2
    assert [len(r.runs) for r, _cached in first + second + third] == [1] * 10
    # results in the order the decks were given, whatever order they ran in
    assert [r.runs[0].values["value"] for r, _cached in first] == [2.0] * 5
    assert [r.runs[0].values["value"] for r, _cached in second] == [3.0] * 4


def test_heaviest_decks_start_first(runner):
    runner, state = runner
    given = decks("d", 4)
    results = runner.run_many(given, weights=[1.0, 5.0, 2.0, 9.0])
    # two workers take the two heaviest first, in either order
    assert set(state["started"][:2]) == {"d3", "d1"}
    assert set(state["started"][2:]) == {"d2", "d0"}
    assert len(results) == 4


def test_a_failing_step_fails_the_whole(runner):
    runner, _state = runner
    with pytest.raises(RuntimeError, match="bad"):
        together(lambda: runner.run_many(decks("ok", 2)), lambda: runner.run_many([("bad", "fail")]))


# commands side by side on one build keep to their own run folders
def test_tagged_runner_has_folders_of_its_own(tmp_path, monkeypatch):
    folders = []

    def simulate(self, name, text):
        folders.append(self._folder().name)
        return LOG.format(value=1)

    monkeypatch.setattr(Runner, "_simulate", simulate)
    Runner(tmp_path / "build", workers=1, tag="sweep-underhood").run("one", "* one")
    Runner(tmp_path / "build", workers=1).run("two", "* two")
    assert folders == ["sweep-underhood-worker0", "worker0"]
