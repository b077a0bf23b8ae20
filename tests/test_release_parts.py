import shutil
from pathlib import Path

import pytest

from olflopwindow import netlists
from olflopwindow.cli import main
from olflopwindow.kit import load_kit
from olflopwindow.parts import Finding, read_record, write_record
from olflopwindow.release import (check_parts, current_inputs, judge_part, judge_summary, release_rows,
                                  stale_key)
from olflopwindow.spice import ngspice_version

ROOT = Path(__file__).parent.parent
FLOP = "sky130_fd_sc_hd__dfrtp_4"
USES = ("cabin", "underhood")
# a module that every part imports
MODULE = "olflopwindow/sweep.py"


# the judgement of one part, on made-up inputs

@pytest.fixture
def part(tmp_path):
    folder = tmp_path / FLOP
    shutil.copytree(ROOT / "lib" / "cells" / FLOP, folder)
    return read_record(folder / "cabin.pin_D.toml")


def test_current_part_needs_no_row_and_must_not_have_one(part):
    key = stale_key(part)
    assert key == "stale:dfrtp_4:cabin:pin_D"
    assert judge_part(part, dict(part.inputs), {}) == []
    assert judge_part(part, dict(part.inputs), {key: "changed in olflopwindow/cli.py"}) == \
        [f"{key}: the part is current, so the row must go"]


def test_stale_part_must_be_listed_with_every_changed_input(part):
    key = stale_key(part)
    current = dict(part.inputs, **{MODULE: "0" * 64, "grid": "1" * 64})
    assert judge_part(part, current, {}) == [f"{key}: the part's digest changed (grid, {MODULE}), and "
                                             "signoff/pending does not list it"]
    assert judge_part(part, current, {key: f"changed: grid and {MODULE}"}) == []
    assert judge_part(part, current, {key: f"changed: {MODULE}"}) == [f"{key}: the row does not name the changed grid"]
    assert judge_part(part, current, {key: "changed: grid"}) == [f"{key}: the row does not name the changed {MODULE}"]
    gone = {name: value for name, value in part.inputs.items() if name != MODULE}
    assert judge_part(part, gone, {key: f"{MODULE} is gone"}) == []


def test_summary_row_follows_the_summary(part):
    key = "planned:summary:dfrtp_4:cabin:pin_D"
    # as a part split from a run whose results are gone
    part.summary = ""
    assert judge_summary(part, {key: "the run's results are gone"}) == []
    assert judge_summary(part, {}) == [f"{key}: the part has no study summary, and signoff/pending does not list it"]
    part.summary = "cabin.pin_D.summary.json"
    (part.path.parent / part.summary).write_text("{}\n")
    assert judge_summary(part, {}) == []
    assert judge_summary(part, {key: "waiting"}) == [f"{key}: the part has its study summary, so the row must go"]
    (part.path.parent / part.summary).unlink()
    assert "is missing" in judge_summary(part, {})[0]


def test_release_needs_an_empty_list(tmp_path):
    path = tmp_path / "pending"
    path.write_text("")
    assert release_rows(path) == []
    path.write_text("planned:cell:other     not built yet\n")
    assert release_rows(path) == ["planned:cell:other: still pending (not built yet)"]
    path.unlink()
    with pytest.raises(Exception, match="is missing"):
        release_rows(path)


# the whole check on a copy of the project with the sample's parts, extracted afresh each time

@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "olflopwindow.limits.toml", tmp_path / "signoff")
    (tmp_path / "lib").mkdir()
    shutil.copy(ROOT / "lib" / "olflopwindow_slope_underhood.lib", tmp_path / "lib")
    shutil.copytree(ROOT / "lib" / "cells" / FLOP, tmp_path / "lib" / "cells" / FLOP)
    config = tmp_path / "signoff" / "release.toml"
    config.write_text('include = "signoff/olflopwindow.limits.toml"\nname = "release"\n\n[[corner]]\n'
                      'name = "slope_underhood"\nlib = ["lib/olflopwindow_slope_underhood.lib"]\n\n'
                      f'[library]\ncells = ["{FLOP}"]\nparasitics = "c"\n')
    monkeypatch.chdir(tmp_path)
    kit = load_kit()
    netlist = netlists.extracted(kit, FLOP, "build", "signoff/release.toml")
    for path in sorted((tmp_path / "lib" / "cells" / FLOP).glob("*.toml")):
        part = read_record(path)
        part.inputs = current_inputs(part, kit, netlist.digest, ngspice_version())
        part.leftout = []
        if part.kind != "delay":
            part.summary = path.name.replace(".toml", ".summary.json")
            (path.parent / part.summary).write_text("{}\n")
        write_record(part, "made current for a test")
    (tmp_path / "signoff" / "pending").write_text("")
    return {"kit": kit, "root": tmp_path, "config": "signoff/release.toml", "pending": tmp_path / "signoff" / "pending"}


def judged(project):
    return check_parts(project["config"], project["kit"], "build", USES, project["pending"])


def spoil(project, name, inputs=None, leftout=None, found=None):
    path = project["root"] / "lib" / "cells" / FLOP / name
    part = read_record(path)
    part.inputs.update(inputs or {})
    part.leftout += leftout or []
    part.found.update(found or {})
    write_record(part, "changed for a test")


def test_current_parts_pass_and_release(project, capsys):
    assert judged(project) == []
    assert main(["release-inputs", project["config"], "--pending", str(project["pending"]), "--release"]) == 0
    project["pending"].write_text("planned:command:paths    not built\n")
    assert main(["release-inputs", project["config"], "--pending", str(project["pending"]), "--release"]) == 1
    assert "planned:command:paths: still pending" in capsys.readouterr().err
    assert main(["release-inputs", project["config"], "--pending", str(project["pending"])]) == 0


def test_stale_part_listed_and_unlisted(project):
    spoil(project, "underhood.delay.toml", {MODULE: "0" * 64})
    key = "stale:dfrtp_4:underhood:delay"
    assert judged(project) == [f"{key}: the part's digest changed ({MODULE}), and signoff/pending does not list it"]
    project["pending"].write_text(f"{key}    made by other code; {MODULE} has changed since\n")
    assert judged(project) == []
    project["pending"].write_text(f"{key}    made by other code\n")
    assert judged(project) == [f"{key}: the row does not name the changed {MODULE}"]


def test_stale_row_for_a_current_part_fails(project):
    project["pending"].write_text(f"stale:dfrtp_4:cabin:pin_D    {MODULE} has changed\n"
                                  f"stale:dfxtp_1:cabin:pin_D    {MODULE} has changed\n")
    assert judged(project) == ["stale:dfrtp_4:cabin:pin_D: the part is current, so the row must go",
                               "stale:dfxtp_1:cabin:pin_D: no part of the release has this name"]


def test_left_out_tables_and_their_rows_agree(project):
    key = "leftout:dfrtp_4:slope_cabin:hold_rising/fall_constraint"
    spoil(project, "cabin.pin_D.toml", leftout=[("slope", "hold_rising", "fall_constraint")])
    assert judged(project) == [f"{key}: cabin.pin_D.toml leaves the table out, and signoff/pending does not list it"]
    project["pending"].write_text(f"{key}    unseen-offset error 2.667 ps at 0.3/1.5 ns\n"
                                  "leftout:dfrtp_4:pushout_underhood:hold_rising/rise_constraint    error 3 ps\n")
    assert judged(project) == ["leftout:dfrtp_4:pushout_underhood:hold_rising/rise_constraint: no part of the "
                               "release and no committed sample library leaves this table out"]


DRAW = "the held-out draw at review (Design review of the architecture, the note after R26)"


@pytest.mark.parametrize("reason, says", [
    (f"left out after {DRAW} found 2.60 ps against the 2.0 ps bound", None),
    ("unseen-offset error 2.60 ps at 0.01/0.02 ns", "does not name the run that found the miss"),
    (f"left out after {DRAW} found a miss", "does not give the measured error 2.60 ps"),
    (f"left out after {DRAW} found 2.61 ps against the 2.0 ps bound", "does not give the measured error 2.60 ps"),
])
def test_row_of_a_miss_that_another_run_found(project, capsys, reason, says):
    key = "leftout:dfrtp_4:slope_cabin:hold_rising/fall_constraint"
    table = ("slope", "hold_rising", "fall_constraint")
    spoil(project, "cabin.pin_D.toml", leftout=[table], found={table: Finding(DRAW, 2.6, 2.0, "first intervals")})
    project["pending"].write_text(f"{key}    {reason}\n")
    command = ["release-inputs", project["config"], "--pending", str(project["pending"])]
    if says is None:
        assert judged(project) == []
        assert main(command) == 0
        return
    assert judged(project) == [f"{key}: the row {says}" + (f" ({DRAW})" if "name" in says else "")]
    assert main(command) == 1
    assert says in capsys.readouterr().err


def test_row_naming_a_run_that_no_part_backs_fails(project):
    key = "leftout:dfrtp_4:slope_cabin:hold_rising/rise_constraint"
    project["pending"].write_text(f"{key}    left out after {DRAW} found 2.60 ps against the 2.0 ps bound\n")
    assert judged(project) == [f"{key}: no part of the release and no committed sample library leaves this "
                               "table out"]


def without_table(text, timing_type, table):
    """Liberty text with one constraint table of the timing group of that type cut out."""
    start = text.index(f"{table} (", text.index(f"timing_type : {timing_type};"))
    depth, end = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        end += 1
        if depth == 0:
            break
    line = text.rindex("\n", 0, start) + 1
    return text[:line] + text[end + 1:]


def test_row_borne_out_by_the_committed_sample_library_alone(project):
    # the sample library at underhood lacks dfrtp_4's slope setup fall table and holds its hold fall one, and
    # the fixture's parts leave nothing out
    sample = project["root"] / "lib" / "olflopwindow_slope_underhood.lib"
    sample.write_text(without_table(sample.read_text(), "setup_rising", "fall_constraint"))
    lacking = "leftout:dfrtp_4:slope_underhood:setup_rising/fall_constraint"
    holding = "leftout:dfrtp_4:slope_underhood:hold_rising/fall_constraint"
    project["pending"].write_text(f"{lacking}    unseen-offset error 6.818 ps at 1/1.5 ns\n")
    assert judged(project) == []
    project["pending"].write_text(f"{holding}    unseen-offset error 6.818 ps at 1/1.5 ns\n")
    assert judged(project) == [f"{holding}: no part of the release and no committed sample library leaves this "
                               "table out"]
    (project["root"] / "lib" / "olflopwindow_slope_underhood.lib").write_text("library (garbled\n")
    project["pending"].write_text(f"{lacking}    unseen-offset error 6.818 ps at 1/1.5 ns\n")
    assert judged(project) == [f"{lacking}: no part of the release and no committed sample library leaves this "
                               "table out"]


def test_changed_netlist_or_missing_part_fails(project):
    spoil(project, "cabin.delay.toml", {"netlist": "0" * 64})
    (project["root"] / "lib" / "cells" / FLOP / "underhood.pin_D.toml").unlink()
    problems = judged(project)
    assert problems[0] == ("stale:dfrtp_4:cabin:delay: the part's digest changed (netlist), and signoff/pending "
                           "does not list it")
    assert problems[1].startswith("part dfrtp_4:underhood:pin_D is missing")
    assert len(problems) == 2


def test_garbled_record_is_a_problem_not_a_pass(project):
    path = project["root"] / "lib" / "cells" / FLOP / "cabin.delay.toml"
    path.write_text(path.read_text().replace("[inputs]", "[inputs"))
    problems = judged(project)
    assert len(problems) == 1 and "cabin.delay.toml" in problems[0]
