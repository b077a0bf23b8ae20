* A second simulation of one clock-to-Q_N point of dfsbp_2, written apart from olflopwindow's decks:
* a fast clock pulse stores 1 with D high, D falls, and one clock edge of the given slew stores 0, so
* Q falls and Q_N rises there. Q_N drives the load, Q drives nothing, and the step is held to 1 ps.
.include "{{models}}"
.include "{{netlist}}"
.temp {{temperature}}
.option klu
.param vdd={{vdd}}
vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 100p 0 116.667p {{vdd}} 3000p {{vdd}} 3016.667p 0 9000p 0 {{edge_end}}p {{vdd}})
vd d 0 pwl(0 {{vdd}} 4000p {{vdd}} 4016.667p 0)
{{side_sources}}
xdut {{instance}}
cload q_n 0 {{load}}
.control
set noaskquit
tran 1p 14000p 0 1p
let vh = {{vdd}}/2
meas tran qn_rise trig v(clk) val=$&vh rise=2 targ v(q_n) val=$&vh rise=1 td=8000p
meas tran q_fall trig v(clk) val=$&vh rise=2 targ v(q) val=$&vh fall=1 td=8000p
let qn_ps = qn_rise*1e12
let q_ps = q_fall*1e12
echo "EDGE qn_rise=$&qn_ps q_fall=$&q_ps"
.endc
.end
