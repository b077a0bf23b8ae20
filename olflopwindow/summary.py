"""The study's figures per input: setup, hold, t_pcq, t_ccq and t_DQ at the setup point."""

import csv
from pathlib import Path

INPUTS = {0: ("DF-QF", "DR-QF"), 1: ("DR-QR", "DF-QR")}


class SummaryError(Exception):
    pass


def tcq_at(record, offset, key="samples"):
    for x, tcq in record.get(key, []):
        if abs(x - offset) < 1e-6:
            return tcq
    raise SummaryError(f"{record['case']} at {record['clock_slew']:g}/{record['data_slew']:g} ns: "
                       f"no run at {offset:.4f} ps")


def setup_point(record, method):
    """(setup or hold offset, t_CQ there) by one method, in ps."""
    if method == "passfail":
        offset = record["passfail"]["passing"]
        return offset, tcq_at(record, offset, "fine_samples")
    entry = record.get(method)
    if not entry or entry.get("error") or entry.get("value") is None:
        return None, None
    return entry["value"], entry["tcq"]


def rows(results, method):
    by_point = {(r["case"], r["clock_slew"], r["data_slew"]): r for r in results["points"]}
    table = []
    for clock in results["grid"]["clock_slew"]:
        for data in results["grid"]["data_slew"]:
            for value, (setup_case, hold_case) in INPUTS.items():
                setup_record = by_point[(setup_case, clock, data)]
                hold_record = by_point[(hold_case, clock, data)]
                setup, tpcq = setup_point(setup_record, method)
                hold, _ = setup_point(hold_record, method)
                if setup is None or hold is None:
                    continue
                table.append({"method": method, "input": value, "clock_slew_ns": clock, "data_slew_ns": data,
                              "setup_ps": setup, "hold_ps": hold, "tpcq_ps": tpcq,
                              "tccq_ps": setup_record["tccq"], "tdq_ps": tpcq + setup})
    return table


def write_csv(results, path):
    table = [row for method in results["methods"] for row in rows(results, method)]
    if not table:
        raise SummaryError(f"{results['cell']}: no method has a value at any grid point")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(table[0]))
        writer.writeheader()
        for row in table:
            writer.writerow({k: (f"{v:.3f}" if isinstance(v, float) else v) for k, v in row.items()})
    return table
