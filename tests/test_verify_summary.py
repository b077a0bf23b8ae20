import json

import pytest

from olflopwindow.verify_summary import SummaryError, short_summary, worst_per_table, write


def finding(check, item, measured, limit, passed=True, method="passfail", table="rise_constraint",
            timing_type="setup_rising", detail="error ps", cell="sky130_fd_sc_hd__dfsbp_2"):
    return {"check": check, "method": method, "cell": cell, "item": item, "measured": measured, "limit": limit,
            "passed": passed, "table": table, "timing_type": timing_type, "detail": detail}


def summary(findings, checks=("offsets", "slews")):
    return {"use": "cabin", "netlist": "extracted", "checks": list(checks), "findings": findings,
            "misses": [f for f in findings if not f["passed"]]}


A = finding("slews", "dfsbp_2 setup_rising rise_constraint at 0.017/0.024 ns", 1.9, 2.0)
B = finding("slews", "dfsbp_2 setup_rising rise_constraint at 1.22/1.06 ns", 3.2, 5.0)


@pytest.mark.parametrize("order", [(A, B), (B, A)])
def test_worst_is_the_largest_share_of_its_limit_in_either_order(order):
    worst = worst_per_table(list(order), "slews")
    assert worst == {("sky130_fd_sc_hd__dfsbp_2", "passfail", "setup_rising rise_constraint"): A}


def test_q_n_tables_are_kept_apart_from_q():
    q = finding("slews", "dfsbp_2 cell_rise at 0.988 ns, 0.00926 pF", 8.0, 30.0, table="cell_rise",
                timing_type="rising_edge")
    qn = finding("slews", "dfsbp_2 Q_N cell_rise at 0.988 ns, 0.00926 pF", 9.0, 30.0, table="cell_rise",
                 timing_type="rising_edge")
    worst = worst_per_table([q, qn], "slews")
    assert set(table for _cell, _method, table in worst) == {"Q cell_rise", "Q_N cell_rise"}


def test_summary_names_command_commit_version_and_misses():
    miss = finding("offsets", "dfsbp_2 hold_rising fall_constraint at 0.3/1.5 ns", 2.667, 2.0, passed=False,
                   method="slope", table="fall_constraint", timing_type="hold_rising")
    straddle = finding("offsets", "dfsbp_2 setup_rising rise_constraint at 0.5/0.01 ns", 2.0, 2.0, method="slope",
                       detail="local fit inf ps away, but slope -1.184 at -2 ps and -0.861 at +2 ps straddle -1")
    text = short_summary(summary([A, B, miss, straddle]), "olflopwindow verify --cells all --use cabin", "abc1234",
                         "45", written="2026-12-21")
    assert "checks run by: olflopwindow verify --cells all --use cabin" in text
    assert "commit abc1234, ngspice-45, summary written 2026-12-21" in text
    assert "MISS 2.667 ps of 2.000 at 0.3/1.5 ns" in text
    assert "under 2 ps, by fresh slopes that straddle -1" in text
    assert "4 items, 1 misses" in text


@pytest.mark.parametrize("broken", [
    {"use": "cabin"},
    summary([finding("slews", "dfsbp_2 setup_rising rise_constraint at 1/1 ns", 1.0, 0.0)]),
    summary([A], checks=("offsets", "slews")) | {"findings": [A]},
])
def test_missing_or_garbled_summary_fails(broken):
    with pytest.raises(SummaryError):
        short_summary(broken, "verify", "abc1234", "45")


def test_unreadable_summary_file_fails(tmp_path):
    (tmp_path / "verify").mkdir()
    (tmp_path / "verify" / "cabin.json").write_text("{garbled")
    with pytest.raises(SummaryError):
        write(tmp_path, "cabin", "extracted", tmp_path / "out.txt", "verify", "abc1234", "45")
    with pytest.raises(SummaryError):
        write(tmp_path, "underhood", "extracted", tmp_path / "out.txt", "verify", "abc1234", "45")
    assert not (tmp_path / "out.txt").exists()
    json.dumps(summary([A]))
