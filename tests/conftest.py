import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from olflopwindow import netlists  # noqa: E402
from olflopwindow.cells import get_cell  # noqa: E402
from olflopwindow.kit import load_kit  # noqa: E402
from olflopwindow.uses import get_use  # noqa: E402

FLOP = "sky130_fd_sc_hd__dfrtp_4"


@pytest.fixture(scope="session")
def sweep_build(tmp_path_factory):
    """One build folder for the test files that simulate, so they share the extraction and the cache."""
    return tmp_path_factory.getbasetemp() / "sweep_build"


@pytest.fixture(scope="session")
def flop(sweep_build):
    kit = load_kit()
    return {"kit": kit, "cell": get_cell(FLOP), "build": sweep_build,
            "extracted": netlists.prepare(kit, FLOP, sweep_build, "extracted"),
            "plain": netlists.prepare(kit, FLOP, sweep_build, "plain"),
            "cabin": get_use(kit, "cabin"), "underhood": get_use(kit, "underhood")}


def _probed(flop, use):
    from olflopwindow.spice import Runner
    from olflopwindow.sweep import Sweeper
    sweeper = Sweeper(flop["kit"], flop[use], flop["cell"], flop["build"], Runner(flop["build"], workers=1),
                      flop["extracted"])
    sweeper.probe()
    return sweeper


@pytest.fixture(scope="session")
def probed(flop):
    """A sweeper of the extracted dfrtp_4 at cabin, one worker, with its priming sized by the probe."""
    return _probed(flop, "cabin")


@pytest.fixture(scope="session")
def probed_underhood(flop):
    """The same at underhood."""
    return _probed(flop, "underhood")


@pytest.fixture(autouse=True)
def forget_top_options():
    """The top-level options of a command that one test runs must not reach the hints of the next."""
    yield
    from olflopwindow.store import keep_options
    keep_options({})
