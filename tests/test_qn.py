"""Q_N of dfsbp_2: its clock-to-Q_N tables against a second simulation written apart from the decks."""

import subprocess
from pathlib import Path

import pytest

from olflopwindow import cells as cellmod
from olflopwindow import models, netlists
from olflopwindow.decks_build import ports
from olflopwindow.spice import Runner
from olflopwindow.sweep import Sweeper

QN_CELL = "sky130_fd_sc_hd__dfsbp_2"
SLEW_NS, LOAD_PF = 0.1, 0.005
TOLERANCE_PS = 1.0
DECK = Path(__file__).parent / "cases" / "qn_edge.sp"


@pytest.fixture(scope="module")
def dfsbp(flop):
    kit, use, cell = flop["kit"], flop["cabin"], cellmod.get_cell(QN_CELL)
    netlist = netlists.prepare(kit, cell.name, flop["build"], "extracted")
    sweeper = Sweeper(kit, use, cell, flop["build"], Runner(flop["build"], workers=2), netlist)
    sweeper.probe()
    return sweeper


@pytest.fixture(scope="module")
def second(dfsbp, tmp_path_factory):
    """Q_N's rise and Q's fall at the edge that stores 0, in ps, from tests/cases/qn_edge.sp."""
    cell, use = dfsbp.cell, dfsbp.use
    inst, sources = cellmod.instance(cell, ports(dfsbp.kit, cell))
    used = models.prepare(dfsbp.kit, use.process, dfsbp.netlist, dfsbp.build)
    values = {"models": str(used.path.resolve()), "netlist": str(dfsbp.netlist.path.resolve()),
              "temperature": f"{use.temperature:g}", "vdd": f"{use.vdd:g}",
              "edge_end": f"{9000 + SLEW_NS * 1000 / 0.6:.6g}", "side_sources": sources, "instance": inst,
              "load": f"{LOAD_PF * 1000:g}f"}
    text = DECK.read_text()
    for key, value in values.items():
        text = text.replace("{{" + key + "}}", value)
    assert "{{" not in text
    folder = tmp_path_factory.mktemp("qn_edge")
    (folder / DECK.name).write_text(text)
    out = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True).stdout
    lines = [line for line in out.splitlines() if line.startswith("EDGE ")]
    assert len(lines) == 1, out[-2000:]
    fields = dict(part.split("=") for part in lines[0].split()[1:])
    return float(fields["qn_rise"]), float(fields["q_fall"])


@pytest.fixture(scope="module")
def tables(dfsbp):
    return {output: dfsbp.delays([SLEW_NS], [LOAD_PF], label="qn_test", output=output)
            for output in ("Q", "Q_N")}


def test_qn_rise_is_the_edge_where_q_falls(tables, second):
    qn_rise, q_fall = second
    # in the second simulation both outputs switch at the edge that stores 0
    assert 0 < q_fall < 2000 and 0 < qn_rise < 2000
    table = tables["Q_N"]["cell_rise"][0][0] * 1000
    assert table == pytest.approx(qn_rise, abs=TOLERANCE_PS)
    # a swapped edge would read Q_N's fall, which lies further off than the tolerance
    assert abs(tables["Q_N"]["cell_fall"][0][0] * 1000 - qn_rise) > 5 * TOLERANCE_PS


def test_qn_tables_are_not_q_tables(tables):
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert tables["Q_N"][name] != tables["Q"][name], name


def test_unknown_output_fails(dfsbp):
    with pytest.raises(cellmod.CellError, match="no output QB"):
        dfsbp.delays([SLEW_NS], [LOAD_PF], output="QB")
