import json
import shutil
from pathlib import Path

import made_up
import pytest

from olflopwindow.kit import load_kit
from olflopwindow.leftout import LeftOutError, judge, row_key
from olflopwindow.parts import Finding, read_record, write_record
from olflopwindow.uses import get_use
from olflopwindow.cells import get_cell
from olflopwindow.store import results_digest, summary_path
from olflopwindow.verify import library_tables
from olflopwindow.kit import plain
from olflopwindow.liberty import read_library
from olflopwindow.write import WriteError, unchecked, write_use

FLOP = made_up.FLOP
ROOT = Path(__file__).resolve().parent.parent
KEY = "leftout:dfrtp_4:slope_cabin:hold_rising/fall_constraint"
OFFSET_MISS = {"check": "offsets", "method": "slope", "cell": FLOP, "passed": False, "limit": 2.0,
               "item": "dfrtp_4 hold_rising fall_constraint at 0.01/0.03 ns", "measured": 5.231,
               "table": "fall_constraint", "timing_type": "hold_rising", "detail": "error ps", "extra": {}}
SLEW_MISS = dict(OFFSET_MISS, check="slews", item="dfrtp_4 hold_rising fall_constraint at 0.017321/0.017321 ns",
                 measured=2.383)
ROW = f"{KEY}  unseen-offset error 5.231 ps at 0.01/0.03 ns and unseen-slew error 2.383 ps at 0.017321/0.017321 ns"


def summary(build, misses, checks=("offsets", "slews", "definition"), netlist="extracted"):
    path = summary_path(build, "cabin", netlist)
    path.parent.mkdir(parents=True, exist_ok=True)
    digests = {FLOP: results_digest(build, "cabin", FLOP, netlist)}
    path.write_text(json.dumps({"use": "cabin", "netlist": netlist, "checks": list(checks), "results": digests,
                                "findings": misses, "misses": misses}))


@pytest.fixture
def build(tmp_path):
    build = tmp_path / "build"
    made_up.store(build, "extracted")
    return build


def written(build, misses):
    summary(build, misses)
    kit = load_kit()
    write_use(kit, get_use(kit, "cabin"), build, build / "lib", "extracted")


def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("planned:cell:other     a row of another kind\n" + "".join(row + "\n" for row in rows))
    return path


def test_row_key_names_cell_corner_and_table():
    assert row_key(FLOP, "slope", "cabin", "extracted", "hold_rising", "fall_constraint") == KEY
    assert row_key(FLOP, "passfail", "cabin", "plain", "setup_rising", "rise_constraint") == \
        "leftout:dfrtp_4:passfail_cabin_plain:setup_rising/rise_constraint"


def test_left_out_and_listed_passes(build, tmp_path):
    written(build, [OFFSET_MISS, SLEW_MISS])
    assert judge(build, "cabin", "extracted", pending(tmp_path, ROW), build / "lib") == []


@pytest.mark.parametrize("order", [(OFFSET_MISS, SLEW_MISS), (SLEW_MISS, OFFSET_MISS)])
def test_both_items_must_be_named_in_either_order(build, tmp_path, order):
    written(build, list(order))
    only_one = f"{KEY}  unseen-offset error 5.231 ps at 0.01/0.03 ns"
    problems = judge(build, "cabin", "extracted", pending(tmp_path, only_one), build / "lib")
    assert len(problems) == 1 and "0.017321/0.017321" in problems[0]


def test_unlisted_miss_fails(build, tmp_path):
    written(build, [OFFSET_MISS])
    problems = judge(build, "cabin", "extracted", pending(tmp_path), build / "lib")
    assert problems == [f"{KEY}: not in the pending list (dfrtp_4 hold_rising fall_constraint at 0.01/0.03 ns 5.231)"]


def test_table_still_in_the_library_fails(build, tmp_path):
    written(build, [])
    summary(build, [OFFSET_MISS, SLEW_MISS])
    problems = judge(build, "cabin", "extracted", pending(tmp_path, ROW), build / "lib")
    assert problems == [f"{KEY}: olflopwindow_slope_cabin.lib still holds the table"]


def test_row_with_another_error_fails(build, tmp_path):
    written(build, [OFFSET_MISS, SLEW_MISS])
    problems = judge(build, "cabin", "extracted", pending(tmp_path, ROW.replace("5.231", "5.232")), build / "lib")
    assert len(problems) == 1 and "5.231" in problems[0]


def test_row_with_nothing_missed_fails(build, tmp_path):
    written(build, [])
    problems = judge(build, "cabin", "extracted", pending(tmp_path, ROW), build / "lib", tmp_path / "no_parts")
    assert problems == [f"{KEY}: nothing missed under this row in this run"]


def test_row_with_nothing_missed_stands_for_a_part_that_leaves_the_table_out(build, tmp_path):
    written(build, [])
    folder = tmp_path / "cells"
    shutil.copytree(ROOT / "lib" / "cells" / FLOP, folder / FLOP)
    path = folder / FLOP / "cabin.pin_D.toml"
    part = read_record(path)
    part.leftout = [("slope", "hold_rising", "rise_constraint")]
    write_record(part, "changed for a test")
    problems = judge(build, "cabin", "extracted", pending(tmp_path, ROW), build / "lib", folder)
    assert problems == [f"{KEY}: nothing missed under this row in this run"]
    part.leftout = [("slope", "hold_rising", "fall_constraint")]
    write_record(part, "changed for a test")
    assert judge(build, "cabin", "extracted", pending(tmp_path, ROW), build / "lib", folder) == []
    path.write_text("garbled = [\n")
    with pytest.raises(LeftOutError):
        judge(build, "cabin", "extracted", pending(tmp_path, ROW), build / "lib", folder)


def test_row_stands_for_a_part_that_another_run_found_missing(build, tmp_path):
    written(build, [])
    folder = tmp_path / "cells"
    shutil.copytree(ROOT / "lib" / "cells" / FLOP, folder / FLOP)
    part = read_record(folder / FLOP / "cabin.pin_D.toml")
    table = ("slope", "hold_rising", "fall_constraint")
    draw = "the held-out draw at review (Design review of the architecture, the note after R26)"
    part.leftout, part.found = [table], {table: Finding(draw, 2.6, 2.0, "first clock and data interval")}
    write_record(part, "changed for a test")
    found = f"{KEY}  left out after {draw} found 2.60 ps against the 2.0 ps bound"
    assert judge(build, "cabin", "extracted", pending(tmp_path, found), build / "lib", folder) == []
    unnamed = f"{KEY}  unseen-offset error 2.60 ps at 0.01/0.03 ns"
    assert judge(build, "cabin", "extracted", pending(tmp_path, unnamed), build / "lib", folder) == \
        [f"{KEY}: the row does not name the run that found the miss ({draw})"]
    other = found.replace("hold_rising/fall", "hold_rising/rise")
    assert judge(build, "cabin", "extracted", pending(tmp_path, other), build / "lib", folder) == \
        [f"{KEY.replace('fall', 'rise')}: nothing missed under this row in this run"]


def test_rows_of_other_corners_are_not_judged(build, tmp_path):
    written(build, [])
    rows = [ROW.replace("slope_cabin:", "slope_underhood:"), ROW.replace("slope_cabin:", "slope_cabin_plain:")]
    assert judge(build, "cabin", "extracted", pending(tmp_path, *rows), build / "lib") == []


def test_garbled_row_key_fails(build, tmp_path):
    written(build, [])
    problems = judge(build, "cabin", "extracted", pending(tmp_path, "leftout:dfrtp_4:slope_cabin  no table"),
                     build / "lib")
    assert len(problems) == 1 and "not a leftout" in problems[0]


# inputs that are missing or garbled
def test_missing_summary_fails(build, tmp_path):
    with pytest.raises(LeftOutError, match="verify"):
        judge(build, "cabin", "extracted", pending(tmp_path), build / "lib")


def test_garbled_summary_fails(build, tmp_path):
    path = summary_path(build, "cabin", "extracted")
    path.parent.mkdir(parents=True)
    path.write_text('{"use": "cabin", "misses": [')
    with pytest.raises(LeftOutError, match="not a verify summary"):
        judge(build, "cabin", "extracted", pending(tmp_path), build / "lib")


def test_summary_of_some_checks_only_fails(build, tmp_path):
    summary(build, [], checks=("definition",))
    with pytest.raises(LeftOutError, match="not every check"):
        judge(build, "cabin", "extracted", pending(tmp_path), build / "lib")


def test_summary_of_the_other_netlist_fails(build, tmp_path):
    path = summary_path(build, "cabin", "extracted")
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"use": "cabin", "netlist": "plain", "checks": [], "misses": [],
                                "results": {FLOP: "x"}}))
    with pytest.raises(LeftOutError, match="plain"):
        judge(build, "cabin", "extracted", pending(tmp_path), build / "lib")


def test_summary_that_judged_no_cell_fails(build, tmp_path):
    path = summary_path(build, "cabin", "extracted")
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"use": "cabin", "netlist": "extracted", "checks": [], "misses": [], "results": {}}))
    with pytest.raises(LeftOutError, match="names no cell"):
        judge(build, "cabin", "extracted", pending(tmp_path), build / "lib")


# the sample's run judges dfrtp_4 alone; a row of another cell is the main job's, and a stale row of a
# judged cell still fails
def test_row_of_a_cell_this_run_did_not_judge_is_left_to_its_own_run(build, tmp_path):
    written(build, [OFFSET_MISS, SLEW_MISS])
    other = "leftout:dfxtp_1:slope_cabin:hold_rising/fall_constraint  unseen-offset error 2.584 ps at 0.03/0.75 ns"
    stale = "leftout:dfrtp_4:passfail_cabin:hold_rising/fall_constraint  unseen-slew error 2.1 ps at 0.1/0.1 ns"
    assert judge(build, "cabin", "extracted", pending(tmp_path, ROW, other), build / "lib") == []
    problems = judge(build, "cabin", "extracted", pending(tmp_path, ROW, other, stale), build / "lib")
    assert problems == ["leftout:dfrtp_4:passfail_cabin:hold_rising/fall_constraint: nothing missed under this row "
                        "in this run"]


def test_miss_without_a_table_fails(build, tmp_path):
    summary(build, [dict(OFFSET_MISS, table="", timing_type="")])
    with pytest.raises(LeftOutError, match="names no table"):
        judge(build, "cabin", "extracted", pending(tmp_path), build / "lib")


def test_missing_pending_list_fails(build, tmp_path):
    written(build, [])
    with pytest.raises(LeftOutError, match="pending"):
        judge(build, "cabin", "extracted", tmp_path / "absent", build / "lib")


def test_row_without_a_reason_fails(build, tmp_path):
    written(build, [])
    path = tmp_path / "pending"
    path.write_text(f"{KEY}\n")
    with pytest.raises(LeftOutError, match="key and a reason"):
        judge(build, "cabin", "extracted", path, build / "lib")


def test_summary_of_other_results_stops_liberty(build):
    summary(build, [OFFSET_MISS])
    path = made_up.store(build, "extracted")
    stored = json.loads(path.read_text())
    stored["points"][0]["passfail"]["passing"] += 0.5
    path.write_text(json.dumps(stored))
    kit = load_kit()
    with pytest.raises(WriteError, match="judged other results"):
        write_use(kit, get_use(kit, "cabin"), build, build / "lib", "extracted")


def test_summary_without_results_stops_liberty(build):
    path = summary_path(build, "cabin", "extracted")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"use": "cabin", "netlist": "extracted", "checks": [], "misses": []}))
    kit = load_kit()
    with pytest.raises(WriteError, match="names no results"):
        write_use(kit, get_use(kit, "cabin"), build, build / "lib", "extracted")


def test_full_tables_for_verify_keep_what_missed(build):
    # verify judges the full tables, so a second verify after liberty still sees the table that missed
    summary(build, [OFFSET_MISS])
    kit = load_kit()
    use = get_use(kit, "cabin")
    write_use(kit, use, build, build / "full", "extracted", leave_out=False)
    write_use(kit, use, build, build / "lib", "extracted")
    cell = get_cell(FLOP)
    full = library_tables(build / "full" / "olflopwindow_slope_cabin.lib", cell)[0]
    left = library_tables(build / "lib" / "olflopwindow_slope_cabin.lib", cell)[0]
    assert ("hold_rising", "fall_constraint") in full
    assert ("hold_rising", "fall_constraint") not in left


# OpenSTA reads a library without a left-out table quietly and checks nothing on that data edge, so each
# left-out table is warned of and the comment says which checks a timing run loses
EDGES = [("setup_rising", "rise_constraint", "setup of D rising"),
         ("setup_rising", "fall_constraint", "setup of D falling"),
         ("hold_rising", "rise_constraint", "hold of D rising"),
         ("hold_rising", "fall_constraint", "hold of D falling")]


@pytest.mark.parametrize("timing_type, table, lost", EDGES)
def test_liberty_warns_of_the_data_edge_a_left_out_table_leaves_unchecked(build, capsys, timing_type, table, lost):
    miss = dict(OFFSET_MISS, method="passfail", timing_type=timing_type, table=table,
                item=f"dfrtp_4 {timing_type} {table} at 0.01/0.03 ns")
    written(build, [miss])
    captured = capsys.readouterr()
    warnings = [line for line in captured.err.splitlines() if "warning" in line]
    library = build / "lib" / "olflopwindow_passfail_cabin.lib"
    assert warnings == [f"olflopwindow: warning: {library} has no {timing_type} {table} for "
                        f"{FLOP} pin D, so a timing run on it checks no {lost}"]
    assert "warning" not in captured.out
    comment = str(plain(read_library(library)["comment"]))
    assert f"; a timing run on this library gives no warning and checks no {lost.replace('D', f'{FLOP} pin D')}" \
        in comment
    assert "checks no" not in str(plain(read_library(build / "lib" / "olflopwindow_slope_cabin.lib")["comment"]))


def test_comment_names_every_left_out_table_in_one_sentence(build, capsys):
    misses = [dict(OFFSET_MISS, timing_type=timing_type, table=table) for timing_type, table, _lost in EDGES[1:3]]
    written(build, misses)
    assert capsys.readouterr().err.count("olflopwindow_slope_cabin.lib has no") == 2
    comment = str(plain(read_library(build / "lib" / "olflopwindow_slope_cabin.lib")["comment"]))
    assert comment.endswith(f"; a timing run on this library gives no warning and checks no hold of {FLOP} pin D "
                            f"rising and no setup of {FLOP} pin D falling")


@pytest.mark.parametrize("timing_type, table", [("setup_rising", "values"), ("recovery_rising", "rise_constraint"),
                                                ("setup_rising", "")])
def test_table_that_is_no_setup_or_hold_table_fails(timing_type, table):
    with pytest.raises(WriteError, match="is not a setup or hold table"):
        unchecked(timing_type, table, "D")
