import re
import subprocess

import pytest

from olflopwindow.spice import Runner
from olflopwindow.sweep import Sweeper

# A second deck of our own: D alone moves with a 30 ps edge while CLK stays low, and the charge
# is read from the source current with ngspice's integ, so nothing is shared with the pin deck.
DECK = """* second pin charge simulation
.lib "{models}" tt
.include "{netlist}"
.temp 25
vpwr vpwr 0 1.8
vclk clk 0 0
vreset reset_b 0 1.8
vd d 0 pwl(0 0 200p 0 250p 1.8 1200p 1.8 1250p 0)
xdut clk d reset_b 0 0 vpwr vpwr q sky130_fd_sc_hd__dfrtp_4
.control
tran 1p 2000p
meas tran qrise integ i(vd) from=150p to=900p
meas tran qfall integ i(vd) from=1150p to=1900p
.endc
.end
"""


@pytest.fixture(scope="module")
def swept(flop):
    sweeper = Sweeper(flop["kit"], flop["cabin"], flop["cell"], flop["build"], Runner(flop["build"], workers=1),
                      flop["extracted"])
    return flop, sweeper.capacitance()


def test_d_capacitance_matches_a_second_simulation(swept, tmp_path):
    flop, caps = swept
    kit = flop["kit"]
    ports = kit.subckt("sky130_fd_sc_hd__dfrtp_4").splitlines()[0].split()[2:]
    assert ports == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    # the same extracted netlist that the sweep simulates
    (tmp_path / "cell.spice").write_text(flop["extracted"].path.read_text())
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (tmp_path / "second.sp").write_text(DECK.format(models=kit.models_lib, netlist="cell.spice"))
    out = subprocess.run(["ngspice", "-b", "second.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    charge = {name: abs(float(value)) for name, value in re.findall(r"^(qrise|qfall)\s*=\s*(\S+)", out, re.M)}
    assert set(charge) == {"qrise", "qfall"}, out[-2000:]

    second_rise = charge["qrise"] / 1.8 * 1e12
    second_fall = charge["qfall"] / 1.8 * 1e12
    assert caps["D"]["rise_capacitance"] == pytest.approx(second_rise, rel=0.05)
    assert caps["D"]["fall_capacitance"] == pytest.approx(second_fall, rel=0.05)

    # one to two fF for a minimum D input, so a factor of 1000 in units would show
    assert 0.0005 < caps["D"]["rise_capacitance"] < 0.003


def test_every_input_has_both_edges(swept):
    _flop, caps = swept
    assert set(caps) == {"CLK", "D", "RESET_B"}
    for pin, entry in caps.items():
        assert entry["rise_capacitance"] > 0 and entry["fall_capacitance"] > 0, pin
