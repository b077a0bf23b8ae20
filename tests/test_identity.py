import json
import shutil
from dataclasses import replace

import made_up
import pytest

from olflopwindow.kit import load_kit
from olflopwindow.liberty import read_library
from olflopwindow.models import prepare as prepare_models
from olflopwindow.netlists import Netlist
from olflopwindow.sweep import SweepError, load_results, results_path, sweeper_for
from olflopwindow.uses import get_use
from olflopwindow.write import write_use

FLOP = "sky130_fd_sc_hd__dfrtp_4"
@pytest.fixture(scope="module")
def kit():
    return load_kit()


store = made_up.store
SETUP = made_up.SETUP
DIGEST = made_up.DIGEST


def test_results_paths_differ(tmp_path):
    assert results_path(tmp_path, "cabin", FLOP, "extracted") != results_path(tmp_path, "cabin", FLOP, "plain")


def test_results_of_one_netlist_are_never_read_as_the_other(tmp_path):
    store(tmp_path, "extracted")
    assert load_results(tmp_path, "cabin", FLOP, "extracted")["netlist"]["kind"] == "extracted"
    with pytest.raises(SweepError, match="--netlist plain"):
        load_results(tmp_path, "cabin", FLOP, "plain")

    # a file moved into the other netlist's folder is refused by what it says of itself
    moved = results_path(tmp_path, "cabin", FLOP, "plain")
    moved.parent.mkdir(parents=True)
    shutil.copy(results_path(tmp_path, "cabin", FLOP, "extracted"), moved)
    with pytest.raises(SweepError, match="extracted netlist, not the plain"):
        load_results(tmp_path, "cabin", FLOP, "plain")


def test_results_without_a_netlist_fail(tmp_path):
    path = store(tmp_path, "extracted")
    stored = json.loads(path.read_text())
    del stored["netlist"]
    path.write_text(json.dumps(stored))
    with pytest.raises(SweepError):
        load_results(tmp_path, "cabin", FLOP, "extracted")


def test_a_changed_netlist_needs_a_new_sweep(kit, tmp_path):
    from olflopwindow.cells import get_cell
    stored = made_up.results("extracted")
    netlist = Netlist("extracted", FLOP, tmp_path / "extracted" / f"{FLOP}.spice", DIGEST["extracted"])
    use, cell = get_use(kit, "cabin"), get_cell(FLOP)
    sweeper = sweeper_for(kit, use, cell, tmp_path, None, netlist, stored)
    assert sweeper.priming.quiet == 2920.0
    with pytest.raises(SweepError, match="run the sweep again"):
        sweeper_for(kit, use, cell, tmp_path, None, replace(netlist, digest="f" * 64), stored)
    with pytest.raises(SweepError, match="run the sweep again"):
        sweeper_for(kit, use, cell, tmp_path, None, replace(netlist, kind="plain"), stored)


@pytest.mark.parametrize("kind, suffix", [("extracted", ""), ("plain", "_plain")])
def test_library_names_and_comments_carry_the_netlist(kit, tmp_path, kind, suffix):
    build = tmp_path / "build"
    store(build, "extracted")
    store(build, "plain")
    written = write_use(kit, get_use(kit, "cabin"), build, tmp_path / "lib", kind)
    assert sorted(path.name for path in written) == sorted(
        f"olflopwindow_{method}_cabin{suffix}.lib" for method in ("passfail", "slope"))
    for path in written:
        library = read_library(path)
        assert library.args[0] == path.stem
        assert f"netlist {kind}:" in library["comment"].value
        cell = library.get_group("cell", FLOP)
        assert f"netlist {kind}, sha256 {DIGEST[kind][:16]}" in cell["comment"].value

    # the values are those of the named netlist: the made-up extracted setup lies 7 ps later
    passfail = read_library(tmp_path / "lib" / f"olflopwindow_passfail_cabin{suffix}.lib")
    pin = passfail.get_group("cell", FLOP).get_group("pin", "D")
    setup = [timing for timing in pin.get_groups("timing") if str(timing["timing_type"]) == "setup_rising"][0]
    first = setup.get_groups("rise_constraint")[0].get_array("values")[0][0]
    expected = SETUP["DR-QR"] + (7.0 if kind == "extracted" else 0.0) + 0.1234567
    assert first * 1000 == pytest.approx(expected, abs=0.002)


# the netlist's contents reach every deck hash
def test_deck_hash_follows_the_netlist(kit, tmp_path):
    from olflopwindow import netlists
    from olflopwindow.cells import get_cell
    from olflopwindow.decks_build import Point, Priming, constraint_deck
    from olflopwindow.spice import deck_hash

    use, cell = get_use(kit, "cabin"), get_cell(FLOP)
    runs = tmp_path / "runs" / "worker0"
    runs.mkdir(parents=True)
    plain = netlists.plain(kit, FLOP, tmp_path)
    fake = tmp_path / "extracted" / f"{FLOP}.spice"
    fake.parent.mkdir()
    fake.write_text(plain.path.read_text())
    extracted = Netlist("extracted", FLOP, fake, "0" * 64)
    priming = Priming(1460.0, 2920.0, 1460.0)

    def digest(netlist):
        models = prepare_models(kit, use.process, netlist, tmp_path)
        text = constraint_deck(kit, use, cell, netlist, models, priming, [Point("DR-QR", 0.01, 0.01)], True,
                               "hash")
        return deck_hash(text, runs, "45")

    first = digest(extracted)
    assert first != digest(plain)
    # one capacitor more in the extracted file, same path, same text of the deck
    fake.write_text(fake.read_text().replace(".ends", "Cextra Q VGND 1f\n.ends"))
    assert digest(extracted) != first
