import copy
import csv
from decimal import ROUND_CEILING, Decimal

import pytest

from olflopwindow import summary, write
from olflopwindow.summary import SummaryError

CLOCKS = [0.01, 0.1]
DATAS = [0.02, 0.2]
CASES = ("DR-QR", "DF-QF", "DR-QF", "DF-QR")
SETUP_BASE = {"DR-QR": 40.0, "DF-QF": 55.0, "DR-QF": -20.0, "DF-QR": -35.0}
TCQ_BASE = {"DR-QR": 280.0, "DF-QF": 300.0, "DR-QF": 320.0, "DF-QR": 340.0}


def point(case, i, j):
    offset = SETUP_BASE[case] + 2.5 * i + 0.75 * j + 0.1234567
    passing = offset - 1.5
    tcq = TCQ_BASE[case] + 3.0 * i + 1.1 * j
    tcq_passing = tcq + 4.25
    return {
        "case": case, "clock_slew": CLOCKS[i], "data_slew": DATAS[j],
        "passfail": {"passing": passing, "failing": passing - 0.05, "runs": 14},
        "slope": {"value": offset, "tcq": tcq, "error": None, "rounds": 2},
        "samples": [[passing - 0.05 + 64.0, tcq - 9.0], [passing, tcq_passing - 2.5], [offset, tcq],
                    [offset + 8.0, tcq - 6.0]],
        "fine_samples": [[passing, tcq_passing], [passing + 0.09, tcq_passing - 1.25]],
        "tccq": 250.0 + CASES.index(case) + 0.5 * i + 0.25 * j,
    }


@pytest.fixture
def results():
    return {
        "cell": "sky130_fd_sc_hd__dfrtp_4",
        "methods": ["slope", "passfail"],
        "grid": {"clock_slew": CLOCKS, "data_slew": DATAS},
        "points": [point(case, i, j) for case in CASES for i in range(2) for j in range(2)],
    }


def find(results, case, clock, data):
    for record in results["points"]:
        if (record["case"], record["clock_slew"], record["data_slew"]) == (case, clock, data):
            return record
    raise KeyError(case)


def by_input(table):
    return {(row["input"], row["clock_slew_ns"], row["data_slew_ns"]): row for row in table}


def test_all_made_up_values_differ(results):
    values = [record["slope"]["value"] for record in results["points"]]
    values += [record["passfail"]["passing"] for record in results["points"]]
    assert len(set(values)) == len(values)


# rows by input
def test_slope_rows_take_cases_by_input(results):
    table = by_input(summary.rows(results, "slope"))
    assert len(table) == 2 * len(CLOCKS) * len(DATAS)

    for clock in CLOCKS:
        for data in DATAS:
            for value, setup_case, hold_case in ((1, "DR-QR", "DF-QR"), (0, "DF-QF", "DR-QF")):
                row = table[(value, clock, data)]
                setup = find(results, setup_case, clock, data)
                hold = find(results, hold_case, clock, data)
                assert row["method"] == "slope"
                assert row["setup_ps"] == setup["slope"]["value"]
                assert row["hold_ps"] == hold["slope"]["value"]
                assert row["tpcq_ps"] == setup["slope"]["tcq"]
                assert row["tccq_ps"] == setup["tccq"]
                assert row["tdq_ps"] == pytest.approx(row["tpcq_ps"] + row["setup_ps"])


@pytest.mark.parametrize("first, second, field, clock, data", [
    ("DR-QR", "DF-QF", "setup_ps", CLOCKS[1], DATAS[0]),
    ("DF-QR", "DR-QF", "hold_ps", CLOCKS[0], DATAS[1]),
])
def test_swapped_cases_swap_rows(results, first, second, field, clock, data):
    one = find(results, first, clock, data)
    other = find(results, second, clock, data)
    before = by_input(summary.rows(results, "slope"))

    one["slope"], other["slope"] = other["slope"], one["slope"]
    after = by_input(summary.rows(results, "slope"))

    assert after[(1, clock, data)][field] == before[(0, clock, data)][field]
    assert after[(0, clock, data)][field] == before[(1, clock, data)][field]
    assert after[(1, clock, data)][field] != before[(1, clock, data)][field]


# passfail rows
def test_passfail_tpcq_is_at_passing_bound(results):
    table = by_input(summary.rows(results, "passfail"))
    for clock in CLOCKS:
        for data in DATAS:
            for value, setup_case, hold_case in ((1, "DR-QR", "DF-QR"), (0, "DF-QF", "DR-QF")):
                row = table[(value, clock, data)]
                setup = find(results, setup_case, clock, data)
                passing = setup["passfail"]["passing"]
                assert row["setup_ps"] == passing
                assert row["hold_ps"] == find(results, hold_case, clock, data)["passfail"]["passing"]
                # the passing bound is a run at the fine step, so its t_CQ is the fine one
                assert row["tpcq_ps"] == dict(map(tuple, setup["fine_samples"]))[passing]
                assert row["tpcq_ps"] != dict(map(tuple, setup["samples"]))[passing]
                assert row["tpcq_ps"] != setup["slope"]["tcq"]
                assert row["tdq_ps"] == pytest.approx(row["tpcq_ps"] + passing)


def test_passfail_without_passing_sample_raises(results):
    record = find(results, "DF-QF", CLOCKS[0], DATAS[1])
    passing = record["passfail"]["passing"]
    record["fine_samples"] = [sample for sample in record["fine_samples"] if sample[0] != passing]
    with pytest.raises(SummaryError, match="DF-QF"):
        summary.rows(results, "passfail")


def test_slope_error_leaves_row_out(results):
    clock, data = CLOCKS[1], DATAS[1]
    record = find(results, "DF-QR", clock, data)
    record["slope"] = {"value": None, "tcq": None, "error": "no crossing of -1 between the samples"}

    table = by_input(summary.rows(results, "slope"))
    assert len(table) == 2 * len(CLOCKS) * len(DATAS) - 1
    assert (1, clock, data) not in table
    assert (0, clock, data) in table
    assert len(summary.rows(results, "passfail")) == 2 * len(CLOCKS) * len(DATAS)


# csv
def test_write_csv_one_row_per_method_input_point(results, tmp_path):
    path = tmp_path / "results" / "cabin" / "sky130_fd_sc_hd__dfrtp_4.inputs.csv"
    table = summary.write_csv(results, path)

    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    header, body = lines[0], lines[1:]
    assert header == ["method", "input", "clock_slew_ns", "data_slew_ns", "setup_ps", "hold_ps", "tpcq_ps",
                      "tccq_ps", "tdq_ps"]
    assert len(body) == len(table) == 2 * 2 * len(CLOCKS) * len(DATAS)

    keys = {(row[0], row[1], row[2], row[3]) for row in body}
    assert len(keys) == len(body)
    assert {row[0] for row in body} == {"slope", "passfail"}
    assert {row[1] for row in body} == {"0", "1"}

    first = table[0]
    assert body[0][4] == f"{first['setup_ps']:.3f}"


# safe_up
def ceiling_ns(text_ps):
    femtoseconds = (Decimal(text_ps) * 1000).to_integral_value(rounding=ROUND_CEILING)
    return int(femtoseconds) / 1e6


@pytest.mark.parametrize("text", ["12.3456781", "12.345", "-5.0000004", "12.3450001", "0", "-12.3456781"])
def test_safe_up_rounds_up_to_one_fs(text):
    value = write.safe_up(float(text))
    assert value == ceiling_ns(text)
    assert value >= float(text) / 1000


def test_safe_up_known_values():
    assert write.safe_up(12.3456781) == 0.012346
    assert write.safe_up(12.345) == 0.012345
    assert write.safe_up(-5.0000004) == -0.005
    assert write.safe_up(12.3450001) == 0.012346


# constraint tables
KEYS = {
    "DR-QR": ("setup_rising", "rise_constraint"),
    "DF-QF": ("setup_rising", "fall_constraint"),
    "DR-QF": ("hold_rising", "rise_constraint"),
    "DF-QR": ("hold_rising", "fall_constraint"),
}


@pytest.mark.parametrize("method, field", [("passfail", "passing"), ("slope", "value")])
def test_tables_map_cases_to_keys(results, method, field):
    tables, missing = write.constraint_tables(results, method)
    assert missing == {}
    assert set(tables) == set(KEYS.values())

    for case, key in KEYS.items():
        table = tables[key]
        assert list(table.index_1) == CLOCKS
        assert list(table.index_2) == DATAS
        for i, clock in enumerate(CLOCKS):
            for j, data in enumerate(DATAS):
                record = find(results, case, clock, data)
                source = record["passfail"] if method == "passfail" else record["slope"]
                assert table.values[i, j] == write.safe_up(source[field])


def test_passfail_table_holds_passing_bound(results):
    tables, _ = write.constraint_tables(results, "passfail")
    record = find(results, "DR-QR", CLOCKS[0], DATAS[0])
    value = tables[KEYS["DR-QR"]].values[0, 0]

    assert value == ceiling_ns(repr(record["passfail"]["passing"]))
    assert value != write.safe_up(record["passfail"]["failing"])
    assert value > record["passfail"]["passing"] / 1000


def test_slope_error_leaves_table_out_with_reason(results):
    record = find(results, "DF-QF", CLOCKS[1], DATAS[0])
    record["slope"] = {"value": None, "tcq": None, "error": "t_CQ is not convex around 61.000 ps"}

    tables, missing = write.constraint_tables(results, "slope")
    key = KEYS["DF-QF"]
    assert tables[key] is None
    assert "not convex" in missing[key]
    assert set(missing) == {key}
    for other in set(KEYS.values()) - {key}:
        assert tables[other] is not None

    passfail_tables, passfail_missing = write.constraint_tables(copy.deepcopy(results), "passfail")
    assert passfail_missing == {}
    assert passfail_tables[key] is not None
