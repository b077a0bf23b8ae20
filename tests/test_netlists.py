import os
import stat
from pathlib import Path

import pytest

from olflopwindow import netlists
from olflopwindow.kit import load_kit
from olflopwindow.netlists import NetlistError

CASES = Path(__file__).parent / "cases"
FLOP = "sky130_fd_sc_hd__dfrtp_4"


def case(name):
    return (CASES / name).read_text()


@pytest.fixture(scope="module")
def schematic():
    from olflopwindow.kit import load_kit
    return load_kit().subckt(FLOP)


def fake_signoff(folder, body):
    """A stand-in signoff command, first on PATH."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "signoff"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return folder


# names
def test_unknown_netlist_lists_the_known_ones():
    with pytest.raises(NetlistError) as error:
        netlists.check_kind("layout")
    assert "layout" in str(error.value)
    for name in netlists.NETLISTS:
        assert name in str(error.value)


def test_file_names_carry_only_the_other_netlist():
    assert netlists.suffix("extracted") == ""
    assert netlists.suffix("plain") == "_plain"
    with pytest.raises(NetlistError):
        netlists.suffix("layout")


# ports
@pytest.mark.parametrize("name", ["ports_continued.spice", "ports_all_continued.spice"])
def test_ports_on_continuation_lines_pass(schematic, name):
    assert netlists.ports(case(name), FLOP, "case") == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    netlists.check_ports(case(name), schematic, FLOP, "case")


@pytest.mark.parametrize("name, said", [
    ("ports_renamed.spice", "DATA"),
    ("ports_reordered.spice", "D CLK"),
    ("ports_unclosed.spice", "no .ends"),
    ("ports_other_cell.spice", "no subckt"),
])
def test_wrong_ports_fail(schematic, name, said):
    with pytest.raises(NetlistError, match=said):
        netlists.check_ports(case(name), schematic, FLOP, name)


# extraction failures stop, and nothing falls back to the plain netlist
def test_missing_signoff_stops(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(NetlistError, match="not on PATH"):
        netlists.extract(FLOP, tmp_path / "build")
    assert not (tmp_path / "build" / "extracted").exists()


def test_missing_configuration_stops(tmp_path):
    with pytest.raises(NetlistError, match="configuration"):
        netlists.extract(FLOP, tmp_path / "build", config=tmp_path / "absent.toml")


def test_failed_extraction_stops(tmp_path):
    # signoff itself, asked for a cell that the kit does not have
    with pytest.raises(NetlistError, match=r"failed \(exit 1\).*nocell"):
        netlists.extract("sky130_fd_sc_hd__nocell_1", tmp_path / "build")


def test_extraction_that_writes_nothing_stops(tmp_path, monkeypatch):
    folder = fake_signoff(tmp_path / "bin", "exit 0")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    build = tmp_path / "build"
    stale = build / "extracted" / f"{FLOP}.spice"
    stale.parent.mkdir(parents=True)
    stale.write_text(case("ports_continued.spice"))
    with pytest.raises(NetlistError, match="wrote no"):
        netlists.extract(FLOP, build)
    # a file left by an earlier extraction is never read in its place
    assert not stale.exists()


def test_prepare_never_falls_back(tmp_path, monkeypatch):
    folder = fake_signoff(tmp_path / "bin", "echo broken >&2; exit 3")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    from olflopwindow.kit import load_kit
    with pytest.raises(NetlistError, match="exit 3.*broken"):
        netlists.prepare(load_kit(), FLOP, tmp_path / "build", "extracted")
    assert not (tmp_path / "build" / "netlists").exists()


def test_renamed_port_in_an_extraction_stops(tmp_path, monkeypatch):
    build = tmp_path / "build"
    # signoff extract CONFIG CELL --to FOLDER --out WORK
    body = f'mkdir -p "$5" && cp "{CASES / "ports_renamed.spice"}" "$5/{FLOP}.spice"'
    folder = fake_signoff(tmp_path / "bin", body)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    from olflopwindow.kit import load_kit
    with pytest.raises(NetlistError, match="DATA"):
        netlists.prepare(load_kit(), FLOP, build, "extracted")


# the real extraction
def test_extracted_keeps_the_schematic_ports(flop, schematic):
    extracted = flop["extracted"]
    text = extracted.path.read_text()
    assert netlists.ports(text, FLOP, "extracted") == netlists.ports(schematic, FLOP, "schematic")
    # wiring and junction capacitance that the schematic lacks
    assert sum(1 for line in text.splitlines() if line[:1].upper() == "C") > 50


def test_the_two_netlists_differ_in_name_path_and_digest(flop):
    extracted, plain = flop["extracted"], flop["plain"]
    assert (extracted.kind, plain.kind) == ("extracted", "plain")
    assert extracted.include != plain.include
    assert extracted.digest != plain.digest
    assert extracted.identity() != plain.identity()


# two commands on one build extract the same cell at once, as CI's two uses do
def test_side_by_side_extractions_take_turns(tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    kit = load_kit()
    build = tmp_path / "build"
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = list(pool.map(lambda _k: netlists.extracted(kit, FLOP, build), range(2)))
    assert found[0].digest == found[1].digest
    assert found[0].path.is_file()
