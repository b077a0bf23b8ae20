import json
import shutil
from pathlib import Path

import made_up
import numpy as np
import pytest

from olflopwindow import digest
from olflopwindow.assemble import assemble, find_parts
from olflopwindow.cells import get_cell
from olflopwindow.kit import load_kit, plain
from olflopwindow.liberty import model_from_cell, read_library
from olflopwindow.parts import (Finding, PartError, read_groups, read_record, record_text, study_summary,
                                write_record)
from olflopwindow.store import results_digest, summary_path
from olflopwindow.uses import get_use
from olflopwindow.write import write_use

ROOT = Path(__file__).parent.parent
FLOP = "sky130_fd_sc_hd__dfrtp_4"
MODULES = ["olflopwindow/methods/slope.py", "olflopwindow/decks_build.py", "olflopwindow/sweep.py"]


# digest

@pytest.fixture
def package(tmp_path):
    copy = tmp_path / "olflopwindow"
    shutil.copytree(ROOT / "olflopwindow", copy, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def code_digest(package):
    return digest.digest(digest.code_inputs(MODULES, package))


def test_comment_and_docstring_edits_keep_the_digest(package):
    before = code_digest(package)
    edit(package / "decks" / "search.sp", "* passfail search: relaxed run,", "* passfail search: the relaxed run,")
    edit(package / "methods" / "slope.py", '"""PCHIP through (offset, t_CQ) of passing runs',
         '"""A PCHIP fit through (offset, t_CQ) of the passing runs')
    edit(package / "methods" / "slope.py", "CRITERION = -1.0\n", "CRITERION = -1.0  # the slope that defines S\n")
    assert code_digest(package) == before


@pytest.mark.parametrize("file, old, new", [
    ("decks/run.sp", "let d2 = d1\n", "let d2 = d1 + 0\n"),
    ("methods/slope.py", "CRITERION = -1.0\n", "CRITERION = -0.9\n"),
    ("decks_build.py", "QLOAD_PF = 0.005\n", "QLOAD_PF = 0.010\n"),
])
def test_value_edits_change_the_digest_and_are_named(package, file, old, new):
    before = digest.code_inputs(MODULES, package)
    edit(package / file, old, new)
    after = digest.code_inputs(MODULES, package)
    assert digest.digest(after) != digest.digest(before)
    assert digest.changed(before, after) == [f"olflopwindow/{file}"]


def test_missing_or_garbled_module_and_missing_templates(package):
    before = digest.code_inputs(MODULES, package)
    (package / "sweep.py").unlink()
    after = digest.code_inputs(MODULES, package)
    assert after["olflopwindow/sweep.py"] == "missing"
    assert digest.changed(before, after) == digest.changed(after, before) == ["olflopwindow/sweep.py"]
    (package / "sweep.py").write_text("def broken(:\n")
    with pytest.raises(digest.DigestError, match="sweep.py"):
        digest.code_inputs(MODULES, package)
    shutil.rmtree(package / "decks")
    with pytest.raises(digest.DigestError, match="no deck template"):
        digest.code_inputs(["olflopwindow/cells.py"], package)


def test_runs_on_different_code_do_not_merge():
    assert digest.merge_code({"a.py": "1"}, {"a.py": "1", "b.py": "2"}) == {"a.py": "1", "b.py": "2"}
    for first, second in (({"a.py": "1"}, {"a.py": "2"}), ({"a.py": "2"}, {"a.py": "1"})):
        with pytest.raises(digest.DigestError, match="a.py changed between"):
            digest.merge_code(first, second)


def test_imported_modules_are_the_package_alone():
    import olflopwindow.methods.slope  # noqa: F401
    found = digest.imported_modules()
    assert {"olflopwindow/digest.py", "olflopwindow/methods/slope.py"} <= set(found)
    assert all(name.startswith("olflopwindow/") and name.endswith(".py") for name in found)


# run as `python -m olflopwindow.cli`, the command's own module is __main__ and not olflopwindow.cli
def test_module_run_as_main_counts_among_the_imported(monkeypatch):
    import sys
    import types
    main = types.ModuleType("__main__")
    main.__file__ = str(digest.PACKAGE / "cli.py")
    monkeypatch.setitem(sys.modules, "__main__", main)
    monkeypatch.delitem(sys.modules, "olflopwindow.cli", raising=False)
    assert "olflopwindow/cli.py" in digest.imported_modules()


# parts and assemble, on a copy of the committed parts

@pytest.fixture
def parts(tmp_path):
    folder = tmp_path / "cells"
    shutil.copytree(ROOT / "lib" / "cells" / FLOP, folder / FLOP)
    return folder


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def tables_of(model):
    found = {}
    for arc in model.constraints:
        for name in ("rise_constraint", "fall_constraint"):
            if getattr(arc, name) is not None:
                found[(arc.pin, arc.timing_type, name)] = getattr(arc, name)
    for arc in model.delays:
        for name, table in arc.tables.items():
            found[(arc.pin, arc.related_pin, name)] = table
    return found


def same(first, second):
    return list(first.index_1) == list(second.index_1) and list(first.index_2) == list(second.index_2) and \
        np.array_equal(first.values, second.values)


@pytest.mark.parametrize("use_name", ["cabin", "underhood"])
def test_every_assembled_table_is_its_parts(parts, tmp_path, kit, use_name):
    use = get_use(kit, use_name)
    written = assemble(kit, use, parts, tmp_path / "out", [get_cell(FLOP)])
    assert len(written) == (6 if use_name == "underhood" else 3)
    found = find_parts(parts)
    for method in ("slope", "pushout", "passfail"):
        library = read_library(tmp_path / "out" / "full" / f"olflopwindow_{method}_{use_name}.lib")
        cell = model_from_cell(library.get_groups("cell")[0])
        merged = tables_of(cell)
        wanted, capacitance = {}, {}
        for kind in ("delay", "pin_D"):
            model = read_groups(found[(FLOP, use_name, "extracted", kind)], method)
            wanted.update(tables_of(model))
            capacitance.update(model.capacitance)
        assert set(merged) == set(wanted) and len(wanted) >= 6
        assert all(same(merged[key], wanted[key]) for key in wanted)
        assert cell.capacitance == capacitance
        comment = str(plain(library["comment"]))
        leftout = [f"dfrtp_4 {group} {table}" for who, group, table in
                   found[(FLOP, use_name, "extracted", "pin_D")].leftout if who == method]
        for name in leftout:
            assert name in comment
        assert "signoff/pending" in comment or not leftout


def test_committed_libraries_are_what_assemble_writes(tmp_path, kit):
    for use_name in ("cabin", "underhood"):
        cells = [get_cell(name) for name in ("sky130_fd_sc_hd__dfxtp_1", FLOP, "sky130_fd_sc_hd__dfsbp_2")]
        assemble(kit, get_use(kit, use_name), ROOT / "lib" / "cells", tmp_path, cells)
    for path in sorted((tmp_path / "full").glob("*.lib")) + sorted(tmp_path.glob("*.lib")):
        committed = ROOT / "lib" / path.relative_to(tmp_path)
        assert committed.read_text() == path.read_text(), committed


def test_missing_part_fails(parts, tmp_path, kit):
    (parts / FLOP / "cabin.delay.toml").unlink()
    with pytest.raises(PartError, match="no part dfrtp_4:cabin:delay"):
        assemble(kit, get_use(kit, "cabin"), parts, tmp_path / "out", [get_cell(FLOP)])


def test_missing_groups_fail(parts, tmp_path, kit):
    (parts / FLOP / "cabin.pin_D.pushout.lib").unlink()
    with pytest.raises(PartError, match="cabin.pin_D.pushout.lib is missing"):
        assemble(kit, get_use(kit, "cabin"), parts, tmp_path / "out", [get_cell(FLOP)])


def test_part_of_the_other_use_fails(parts, tmp_path, kit):
    folder = parts / FLOP
    underhood = (folder / "underhood.pin_D.toml").read_text()
    # the underhood record under the cabin name, as it is
    shutil.copy(folder / "underhood.pin_D.toml", folder / "cabin.pin_D.toml")
    with pytest.raises(PartError, match="dfrtp_4:underhood:pin_D is given twice"):
        assemble(kit, get_use(kit, "cabin"), parts, tmp_path / "out", [get_cell(FLOP)])
    (folder / "underhood.pin_D.toml").unlink()
    with pytest.raises(PartError, match="belongs in"):
        assemble(kit, get_use(kit, "cabin"), parts, tmp_path / "out", [get_cell(FLOP)])
    # and renamed throughout, so that only its process tells
    text = underhood.replace('use = "underhood"', 'use = "cabin"')
    (folder / "cabin.pin_D.toml").write_text(text.replace('"underhood.pin_D.', '"cabin.pin_D.'))
    for method in ("slope", "pushout", "passfail"):
        shutil.copy(folder / f"underhood.pin_D.{method}.lib", folder / f"cabin.pin_D.{method}.lib")
    with pytest.raises(PartError, match="process ss, but cabin is tt"):
        assemble(kit, get_use(kit, "cabin"), parts, tmp_path / "out", [get_cell(FLOP)])


def test_same_part_twice_fails(parts, tmp_path, kit):
    shutil.copy(parts / FLOP / "cabin.pin_D.toml", parts / FLOP / "cabin.pin_D.again.toml")
    with pytest.raises(PartError, match="given twice"):
        assemble(kit, get_use(kit, "cabin"), parts, tmp_path / "out", [get_cell(FLOP)])


def test_tables_of_another_kind_fail(parts, tmp_path, kit):
    folder = parts / FLOP
    shutil.copy(folder / "cabin.pin_D.slope.lib", folder / "cabin.delay.lib")
    with pytest.raises(PartError, match="clock-to-output part holds constraint tables"):
        assemble(kit, get_use(kit, "cabin"), parts, tmp_path / "out", [get_cell(FLOP)])


def _rewrite(path, change):
    part = read_record(path)
    change(part)
    write_record(part, "changed for a test")


@pytest.mark.parametrize("load, says", [(0.010, "load Q with 0.005, 0.01 pF"), (None, "not with one load")])
def test_parts_of_one_library_with_another_q_load_fail(tmp_path, kit, load, says):
    folder = tmp_path / "cells"
    for cell in (FLOP, "sky130_fd_sc_hd__dfxtp_1"):
        shutil.copytree(ROOT / "lib" / "cells" / cell, folder / cell)
    _rewrite(folder / "sky130_fd_sc_hd__dfxtp_1" / "cabin.pin_D.toml", lambda part: setattr(part, "qload_pf", load))
    cells = [get_cell(FLOP), get_cell("sky130_fd_sc_hd__dfxtp_1")]
    with pytest.raises(PartError, match=says):
        assemble(kit, get_use(kit, "cabin"), folder, tmp_path / "out", cells)


def test_parts_of_one_cell_on_another_netlist_fail(parts, tmp_path, kit):
    _rewrite(parts / FLOP / "cabin.pin_D.toml",
             lambda part: part.comments.__setitem__(0, "netlist extracted, sha256 0000000000000000"))
    with pytest.raises(PartError, match="netlist and priming differ"):
        assemble(kit, get_use(kit, "cabin"), parts, tmp_path / "out", [get_cell(FLOP)])


@pytest.mark.parametrize("old, new, says", [
    ('kind = "pin_D"', 'kind = "pin_D', "cabin.pin_D.toml"),
    ('"ngspice" = "45"', '"ngspice" = "44"', "digest does not match"),
    ('slope = "cabin.pin_D.slope.lib"', 'slope = "cabin.pin_D.passfail.lib"', "not the part's own files"),
    ("commit = ", "", "no commit"),
])
def test_garbled_or_edited_record_fails(parts, old, new, says):
    path = parts / FLOP / "cabin.pin_D.toml"
    commit = read_record(path).commit
    assert commit
    if old == "commit = ":
        # the record's own commit line, whichever run wrote it
        old = f'commit = "{commit}"\n'
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(PartError, match=says):
        read_record(path)


def test_record_reads_back_as_written(parts):
    part = read_record(with_entry(parts, PLAIN))
    again = part.path.with_name("copy.toml")
    again.write_text(record_text(part, "a copy"))
    assert record_text(part, "a copy") == again.read_text()
    assert part.leftout == [("passfail", "setup_rising", "fall_constraint")] and part.found == {}


# a table left out after a miss that another run found

PLAIN = '[[leftout]]\nmethod = "passfail"\ngroup = "setup_rising"\ntable = "fall_constraint"\n'
DRAW = "the held-out draw at review (Design review of the architecture, the note after R26)"
ENTRY = ('[[leftout]]\nmethod = "slope"\ngroup = "hold_rising"\ntable = "rise_constraint"\n'
         f'found_by = "{DRAW}"\nerror_ps = 2.6\nbound_ps = 2.0\nwhere = "first clock and data interval"\n')


def with_entry(parts, entry):
    path = parts / FLOP / "cabin.pin_D.toml"
    path.write_text(path.read_text().replace("[inputs]", entry + "\n[inputs]"))
    return path


def test_record_with_a_finding_reads_back_as_written(parts):
    part = read_record(with_entry(parts, ENTRY))
    key = ("slope", "hold_rising", "rise_constraint")
    assert part.leftout[-1] == key
    assert part.found == {key: Finding(DRAW, 2.6, 2.0, "first clock and data interval")}
    assert record_text(part, "a copy").split("\n", 1)[1] == part.path.read_text().split("\n", 1)[1]


@pytest.mark.parametrize("old, new, says", [
    (f'found_by = "{DRAW}"\n', "", "needs exactly method, group and table"),
    ('where = "first clock and data interval"\n', "", "needs exactly method, group and table"),
    ("error_ps = 2.6\n", "error_ps = 2.6\nseed = 7\n", "needs exactly method, group and table"),
    (f'found_by = "{DRAW}"', 'found_by = ""', "needs found_by and where as text"),
    (f'found_by = "{DRAW}"', "found_by = 26", "needs found_by and where as text"),
    ("error_ps = 2.6", 'error_ps = "2.6"', "past a positive bound_ps"),
    ("error_ps = 2.6", "error_ps = 2.0", "past a positive bound_ps"),
    ("error_ps = 2.6", "error_ps = nan", "past a positive bound_ps"),
    ("bound_ps = 2.0", "bound_ps = 0.0", "past a positive bound_ps"),
    ('method = "slope"', 'method = "slopes"', "names no constraint table"),
    (f'found_by = "{DRAW}"', f'found_by = "{DRAW}', "cabin.pin_D.toml"),
    ("found_by", ENTRY.split("found_by")[0] + "\n" + ENTRY.split("found_by")[0] + "found_by", "left out twice"),
])
def test_garbled_or_missing_finding_fails(parts, old, new, says):
    entry = ENTRY.replace(old, new)
    assert entry != ENTRY
    with pytest.raises(PartError, match=says) as error:
        read_record(with_entry(parts, entry))
    assert "\n" not in str(error.value)


def test_leftout_that_is_no_list_fails(parts):
    path = parts / FLOP / "cabin.pin_D.toml"
    _rewrite(path, lambda part: setattr(part, "leftout", []))
    path.write_text(path.read_text().replace("[groups]", "leftout = 3\n\n[groups]"))
    with pytest.raises(PartError, match="leftout is not a list"):
        read_record(path)


def test_finding_just_past_its_bound_reads(parts):
    part = read_record(with_entry(parts, ENTRY.replace("error_ps = 2.6", "error_ps = 2.001")))
    assert part.found[("slope", "hold_rising", "rise_constraint")].error_ps == 2.001


def test_assemble_leaves_out_a_table_that_another_run_found(parts, tmp_path, kit):
    # the part's own groups still hold the table, and the record alone decides
    with_entry(parts, ENTRY)
    assemble(kit, get_use(kit, "cabin"), parts, tmp_path / "out", [get_cell(FLOP)])
    for method, gone in (("slope", True), ("pushout", False)):
        library = read_library(tmp_path / "out" / "full" / f"olflopwindow_{method}_cabin.lib")
        merged = tables_of(model_from_cell(library.get_groups("cell")[0]))
        assert (("D", "hold_rising", "rise_constraint") not in merged) == gone
        assert ("D", "hold_rising", "fall_constraint") in merged
        comment = str(plain(library["comment"]))
        assert ("dfrtp_4 hold_rising rise_constraint" in comment) == gone


@pytest.mark.parametrize("group, table, lost", [("setup_rising", "rise_constraint", "setup of D rising"),
                                               ("setup_rising", "fall_constraint", "setup of D falling"),
                                               ("hold_rising", "rise_constraint", "hold of D rising"),
                                               ("hold_rising", "fall_constraint", "hold of D falling")])
def test_assemble_warns_of_the_data_edge_a_left_out_table_leaves_unchecked(parts, tmp_path, kit, capsys, group,
                                                                            table, lost):
    with_entry(parts, ENTRY.replace('"slope"', '"passfail"').replace('"hold_rising"', f'"{group}"')
               .replace('"rise_constraint"', f'"{table}"'))
    assemble(kit, get_use(kit, "cabin"), parts, tmp_path / "out", [get_cell(FLOP)])
    warnings = [line for line in capsys.readouterr().err.splitlines() if "olflopwindow_passfail" in line]
    library = tmp_path / "out" / "full" / "olflopwindow_passfail_cabin.lib"
    assert warnings == [f"olflopwindow: warning: {library} has no {group} {table} for {FLOP} pin D, so a timing "
                        f"run on it checks no {lost}"]
    comment = str(plain(read_library(library)["comment"]))
    assert comment.endswith(f"; a timing run on this library gives no warning and checks no "
                            f"{lost.replace('D', f'{FLOP} pin D')}")


# parts written by liberty from stored results, through assemble back to the library liberty wrote

def full_results():
    results = made_up.results("extracted")
    for record in results["points"]:
        record["pushout"] = {"value": record["passfail"]["passing"] + 12.5, "tcq": 550.0, "error": None,
                             "rounds": 2}
    results["methods"] = ["passfail", "pushout", "slope"]
    results["output_delays"] = {}
    results["use"] = {"name": "cabin", "process": "tt"}
    results["code"] = digest.code_inputs()
    return results


@pytest.fixture
def swept(tmp_path):
    build = tmp_path / "build"
    path = made_up.store(build, "extracted")
    path.write_text(json.dumps(full_results()))
    report = summary_path(build, "cabin", "extracted")
    report.parent.mkdir(parents=True, exist_ok=True)
    miss = {"check": "offsets", "method": "slope", "cell": FLOP, "passed": False, "limit": 2.0, "measured": 5.2,
            "item": "dfrtp_4 hold_rising fall_constraint at 0.01/0.02 ns", "table": "fall_constraint",
            "timing_type": "hold_rising", "detail": "error ps", "extra": {}}
    report.write_text(json.dumps({"use": "cabin", "netlist": "extracted", "checks": ["offsets", "slews", "definition"],
                                  "results": {FLOP: results_digest(build, "cabin", FLOP, "extracted")},
                                  "findings": [miss], "misses": [miss], "code": digest.code_inputs()}))
    return build


def test_liberty_parts_assemble_into_the_libraries_liberty_wrote(swept, tmp_path, kit):
    use = get_use(kit, "cabin")
    write_use(kit, use, swept, tmp_path / "lib", "extracted", cells=[get_cell(FLOP)], parts=tmp_path / "cells")
    part = read_record(tmp_path / "cells" / FLOP / "cabin.pin_D.toml")
    assert part.leftout == [("slope", "hold_rising", "fall_constraint")]
    assert part.summary == "cabin.pin_D.summary.json"
    assemble(kit, use, tmp_path / "cells", tmp_path / "out", [get_cell(FLOP)])
    for method in ("slope", "pushout", "passfail"):
        name = f"olflopwindow_{method}_cabin.lib"
        direct = model_from_cell(read_library(tmp_path / "lib" / name).get_groups("cell")[0])
        merged = model_from_cell(read_library(tmp_path / "out" / "full" / name).get_groups("cell")[0])
        first, second = tables_of(direct), tables_of(merged)
        assert set(first) == set(second) and all(same(first[k], second[k]) for k in first)
        assert direct.capacitance == merged.capacitance and direct.comments == merged.comments


def test_parts_need_checked_results_of_every_method(swept, tmp_path, kit):
    from olflopwindow.write import WriteError
    use = get_use(kit, "cabin")
    report = summary_path(swept, "cabin", "extracted")
    data = json.loads(report.read_text())
    report.write_text(json.dumps(dict(data, checks=["offsets"])))
    with pytest.raises(WriteError, match="not every check"):
        write_use(kit, use, swept, tmp_path / "lib", "extracted", parts=tmp_path / "cells")
    report.write_text(json.dumps(dict(data, code={"olflopwindow/sweep.py": "0" * 64})))
    with pytest.raises(WriteError, match="sweep.py changed between"):
        write_use(kit, use, swept, tmp_path / "lib", "extracted", parts=tmp_path / "cells")
    report.unlink()
    with pytest.raises(WriteError, match="no verify summary"):
        write_use(kit, use, swept, tmp_path / "lib", "extracted", parts=tmp_path / "cells")


def test_study_summary_at_one_point_against_a_hand_calculation():
    results = full_results()
    summary = study_summary(results, "D")
    record = next(r for r in results["points"] if (r["case"], r["clock_slew"], r["data_slew"]) == ("DF-QF", 0.1, 0.2))
    passing = record["passfail"]["passing"]
    case = summary["cases"]["DF-QF"]
    # made-up slope value is 30 ps past the passing bound with t_CQ 500 ps, so t_DQ is their sum
    assert case["methods"]["slope"]["value_ps"][1][1] == round(passing + 30.0, 3)
    assert summary["inputs"]["0"]["tdq_ps"]["slope"][1][1] == round(passing + 30.0 + 500.0, 3)
    assert case["methods"]["passfail"]["tcq_ps"][1][1] == 700.0
    assert case["tccq_ps"][1][1] == 480.0 and case["group"] == "setup_rising" and case["input"] == 0
    assert summary["inputs"]["0"]["setup"] == "DF-QF" and summary["inputs"]["1"]["hold"] == "DF-QR"


def test_study_summary_keeps_a_point_with_no_value():
    results = full_results()
    record = results["points"][0]
    record["slope"] = {"value": None, "tcq": None, "error": "no crossing is bracketed", "rounds": 1}
    summary = study_summary(results, "D")
    case = summary["cases"][record["case"]]
    assert case["methods"]["slope"]["value_ps"][0][0] is None
    assert any("no crossing is bracketed" in line for line in case["no_value"])
    del results["points"][1]
    with pytest.raises(PartError, match="no result"):
        study_summary(results, "D")


def test_assemble_command(parts, tmp_path, capsys):
    from olflopwindow.cli import main
    command = ["assemble", "--use", "underhood", "--cells", FLOP, "--parts", str(parts), "-o", str(tmp_path / "out")]
    assert main(command) == 0
    assert (tmp_path / "out" / "olflopwindow_slope_underhood.lib").is_file()
    (parts / FLOP / "underhood.delay.lib").unlink()
    assert main(command) == 1
    assert "underhood.delay.lib is missing" in capsys.readouterr().err
