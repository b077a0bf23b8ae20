import os
from pathlib import Path

import pytest

from olflopwindow.spice import VOID_PATTERNS, SpiceError, deck_hash, included_files, parse_log, render

FIXTURES = Path(__file__).parent / "fixtures"


def recorded(name):
    return (FIXTURES / f"{name}.txt").read_text()


# recorded logs
def test_clean_log_two_good_runs():
    result = parse_log(recorded("rc_clean"), "rc_clean")
    assert result.total == 2
    assert [run.index for run in result.runs] == [0, 1]
    assert [run.item for run in result.runs] == [0, 1]
    assert not any(run.void for run in result.runs)
    assert all(run.values["valid"] == 1 for run in result.runs)
    assert result.runs[0].values["r"] == 1000
    # doubling R doubles the RC delay
    assert result.runs[1].values["delay"] == pytest.approx(2 * result.runs[0].values["delay"], rel=1e-3)


def test_unknown_alterparam_voids_run():
    result = parse_log(recorded("rc_alterparam"), "rc_alterparam")
    first, second = result.runs
    assert not first.void

    # ngspice kept the old resistance, so the run looks clean apart from the log
    assert second.values["valid"] == 1
    assert second.values["delay"] == pytest.approx(first.values["delay"])
    assert second.void
    assert any("not found" in line for line in second.log)


def test_timestep_too_small_voids_run():
    result = parse_log(recorded("rc_stuck"), "rc_stuck")
    first, second = result.runs
    assert not first.void
    assert second.void
    assert any("Timestep too small" in line for line in second.log)
    assert second.values["tend"] < 20000


def test_timestep_message_alone_matches():
    line = 'doAnalyses: TRAN:  Timestep too small; time = 1.69364e-09, timestep = 1.25e-23: trouble with node "z"'
    assert VOID_PATTERNS.search(line)


def test_missing_deck_line_raises():
    text = "\n".join(line for line in recorded("rc_clean").splitlines() if not line.startswith("DECK "))
    with pytest.raises(SpiceError, match="closing line"):
        parse_log(text, "rc_clean")


@pytest.mark.parametrize("count", [1, 3])
def test_deck_count_differs_raises(count):
    text = recorded("rc_clean").replace("DECK done runs=2", f"DECK done runs={count}")
    with pytest.raises(SpiceError, match="2 runs"):
        parse_log(text, "rc_clean")


def test_log_cut_after_first_run_raises():
    text = recorded("rc_clean")
    text = text[:text.index("BEGIN 1")]
    with pytest.raises(SpiceError):
        parse_log(text, "rc_clean")


def test_valid_zero_voids_clean_run():
    result = parse_log(recorded("rc_flagged"), "rc_flagged")
    first, second = result.runs
    assert not first.void
    assert second.log == []
    assert second.values["valid"] == 0
    assert second.void


# deck rendering
def test_render_fills_placeholders():
    text = render("* {{title}}\nr1 a 0 {{value}}\n.end\n", {"title": "divider", "value": "1k"})
    assert text == "* divider\nr1 a 0 1k\n.end\n"


def test_render_left_placeholder_raises():
    with pytest.raises(SpiceError, match="value"):
        render("* {{title}}\nr1 a 0 {{value}}\n.end\n", {"title": "divider"})


def test_render_product_deck_without_values_raises():
    with pytest.raises(SpiceError, match="title"):
        render("pins.sp", {})


# includes and hashing
def write_tree(root):
    (root / "models").mkdir()
    (root / "models" / "corners.lib").write_text(".lib tt\n.include \"devices.spice\"\n.endl tt\n")
    (root / "models" / "devices.spice").write_text("* devices\n.model nch nmos level=1\n")
    (root / "cell.spice").write_text(".subckt inv a y\n.ends\n")
    return "* top\n.lib \"models/corners.lib\" tt\n.include cell.spice\n.end\n"


def test_included_files_follows_nested(tmp_path):
    text = write_tree(tmp_path)
    found = {path.relative_to(tmp_path.resolve()).as_posix() for path in included_files(text, tmp_path)}
    assert found == {"models/corners.lib", "models/devices.spice", "cell.spice"}


def test_included_files_missing_raises(tmp_path):
    text = write_tree(tmp_path)
    (tmp_path / "models" / "devices.spice").unlink()
    with pytest.raises(SpiceError, match="devices.spice"):
        included_files(text, tmp_path)


def test_missing_top_include_raises(tmp_path):
    with pytest.raises(SpiceError, match="absent.spice"):
        included_files(".include absent.spice\n.end\n", tmp_path)


def test_deck_hash_follows_included_content(tmp_path):
    text = write_tree(tmp_path)
    devices = tmp_path / "models" / "devices.spice"
    before = deck_hash(text, tmp_path, "45")
    assert deck_hash(text, tmp_path, "45") == before

    stamp = devices.stat().st_mtime_ns
    devices.write_text("* devices\n.model nch nmos level=1 vto=0.4\n")
    os.utime(devices, ns=(stamp + 10**9, stamp + 10**9))
    assert deck_hash(text, tmp_path, "45") != before


def test_deck_hash_same_mtime_new_content(tmp_path):
    text = write_tree(tmp_path)
    devices = tmp_path / "models" / "devices.spice"
    before = deck_hash(text, tmp_path, "45")

    # Two writes inside one clock tick leave the mtime unchanged, so we pin it here.
    stamp = devices.stat().st_mtime_ns
    devices.write_text("* devices\n.model nch nmos level=3\n")
    os.utime(devices, ns=(stamp, stamp))
    assert deck_hash(text, tmp_path, "45") != before


def test_deck_hash_follows_version(tmp_path):
    text = write_tree(tmp_path)
    assert deck_hash(text, tmp_path, "45") != deck_hash(text, tmp_path, "44")


# numbers sent as whole and fractional parts
def test_parts_add_up_on_both_sides_of_zero():
    text = "BEGIN 0\nRUN 0 0 x_w=100 x_p=0.4946537 y_w=-39 y_p=0.2435 valid=1\nDECK done runs=1\n"
    run, = parse_log(text, "parts").runs
    assert run.values["x"] == pytest.approx(100.4946537, abs=1e-12)
    assert run.values["y"] == pytest.approx(-38.7565, abs=1e-12)
    assert "x_w" not in run.values and "x_p" not in run.values


def test_whole_part_alone_fails():
    with pytest.raises(SpiceError, match="x"):
        parse_log("BEGIN 0\nRUN 0 0 x_w=100 valid=1\nDECK done runs=1\n", "parts")
