"""Stored results of made-up values, for the tests that write and judge libraries without ngspice."""

import json

from olflopwindow.sweep import results_path

FLOP = "sky130_fd_sc_hd__dfrtp_4"
CLOCKS, DATAS = [0.01, 0.1], [0.02, 0.2]
SLEWS, LOADS = [0.01, 0.5], [0.001, 0.05]
SETUP = {"DR-QR": 40.0, "DF-QF": 55.0, "DR-QF": -20.0, "DF-QR": -35.0}
DIGEST = {"extracted": "e" * 64, "plain": "a" * 64}


def results(kind):
    # values that differ between the netlists, so a library shows which results it was written from
    shift = 7.0 if kind == "extracted" else 0.0
    points = []
    for case, base in SETUP.items():
        for i, clock in enumerate(CLOCKS):
            for j, data in enumerate(DATAS):
                passing = base + shift + 2.5 * i + 0.75 * j + 0.1234567
                points.append({"case": case, "clock_slew": clock, "data_slew": data,
                               "passfail": {"passing": passing, "failing": passing - 0.05, "runs": 20,
                                            "coarse_passing": passing + 0.1, "coarse_failing": passing + 0.02},
                               "slope": {"value": passing + 30.0, "tcq": 500.0, "error": None, "rounds": 2},
                               "samples": [[passing + 30.0, 500.0]], "fine_samples": [[passing, 700.0]],
                               "tccq": 480.0})
    delay = {name: [[0.3 + 0.1 * a + 0.01 * b for b in range(2)] for a in range(2)]
             for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    return {"cell": FLOP, "use": {"name": "cabin"}, "netlist": {"kind": kind, "sha256": DIGEST[kind]},
            "priming": {"width": 1460.0, "quiet": 2920.0, "settle": 1460.0},
            "probe_tcq": {"DR-QR": 389.9, "DF-QF": 484.6}, "ngspice": "45", "methods": ["passfail", "slope"],
            "qload_pf": 0.005, "grid": {"clock_slew": CLOCKS, "data_slew": DATAS, "slew": SLEWS, "load": LOADS},
            "points": points, "delay": delay,
            "capacitance": {pin: {"rise_capacitance": 0.0018, "fall_capacitance": 0.0017}
                            for pin in ("CLK", "D", "RESET_B")}}


def store(build, kind):
    path = results_path(build, "cabin", FLOP, kind)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(results(kind)))
    return path
