import shutil
from pathlib import Path

import pytest

from olflopwindow.cli import main
from olflopwindow.release import ReleaseError, check_inputs

ROOT = Path(__file__).parent.parent
SAMPLE = "sky130_fd_sc_hd__dfrtp_4"


def config(tmp_path, cells=(SAMPLE,), corners=("slope_cabin", "passfail_underhood")):
    (tmp_path / "lib").mkdir(exist_ok=True)
    lines = []
    for corner in corners:
        lines += ["[[corner]]", f'name = "{corner}"', f'lib = ["lib/olflopwindow_{corner}.lib"]', ""]
    lines += ["[library]", "cells = [" + ", ".join(f'"{c}"' for c in cells) + "]"]
    path = tmp_path / "release.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def place(tmp_path, corner):
    shutil.copy(ROOT / "lib" / f"olflopwindow_{corner}.lib", tmp_path / "lib")


def test_every_library_in_place(tmp_path, capsys):
    path = config(tmp_path)
    for corner in ("slope_cabin", "passfail_underhood"):
        place(tmp_path, corner)
    assert check_inputs(path, tmp_path) == []


def test_missing_library_fails(tmp_path):
    path = config(tmp_path)
    place(tmp_path, "slope_cabin")
    assert check_inputs(path, tmp_path) == ["corner passfail_underhood: lib/olflopwindow_passfail_underhood.lib is "
                                            "missing"]


def test_missing_library_fails_the_command(tmp_path, capsys, monkeypatch):
    path = config(tmp_path)
    place(tmp_path, "slope_cabin")
    monkeypatch.chdir(tmp_path)
    assert main(["release-inputs", str(path)]) == 1
    assert "is missing" in capsys.readouterr().err


def test_cell_the_library_lacks_fails(tmp_path):
    path = config(tmp_path, cells=(SAMPLE, "sky130_fd_sc_hd__dfxtp_1"), corners=("slope_cabin",))
    place(tmp_path, "slope_cabin")
    assert check_inputs(path, tmp_path) == ["corner slope_cabin: lib/olflopwindow_slope_cabin.lib has no cell "
                                            "sky130_fd_sc_hd__dfxtp_1"]


def test_cell_the_configuration_does_not_name_fails(tmp_path):
    path = config(tmp_path, cells=("sky130_fd_sc_hd__dfxtp_1",), corners=("slope_cabin",))
    place(tmp_path, "slope_cabin")
    problems = check_inputs(path, tmp_path)
    assert any(f"holds {SAMPLE}" in p for p in problems) and any("has no cell" in p for p in problems)


def test_library_of_another_corner_fails(tmp_path):
    path = config(tmp_path, corners=("slope_cabin",))
    shutil.copy(ROOT / "lib" / "olflopwindow_pushout_cabin.lib", tmp_path / "lib" / "olflopwindow_slope_cabin.lib")
    assert "not olflopwindow_slope_cabin" in check_inputs(path, tmp_path)[0]


def test_garbled_library_or_configuration_fails(tmp_path):
    path = config(tmp_path, corners=("slope_cabin",))
    (tmp_path / "lib" / "olflopwindow_slope_cabin.lib").write_text("library (x) { cell (")
    assert "cannot be read" in check_inputs(path, tmp_path)[0]
    path.write_text("[[corner]\n")
    with pytest.raises(ReleaseError):
        check_inputs(path, tmp_path)
    path.write_text('[library]\ncells = ["a"]\n')
    with pytest.raises(ReleaseError, match="no \\[library\\] cells or no"):
        check_inputs(path, tmp_path)
