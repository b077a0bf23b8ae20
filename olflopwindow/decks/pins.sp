* olflopwindow {{title}}
.include "{{models}}"
.include "{{netlist}}"
.temp {{temperature}}
.option klu

* input charge over swing: each pin moves while the others hold, one window per edge
.param vdd={{vdd}}
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
{{sources}}
xdut {{instance}}

.control
set noaskquit
let runs = 0
echo "BEGIN 0"
tran {{tstep}} {{stop}}p
{{measures}}
echo "RUN 0 0 {{report}} valid=1"
echo "DECK done runs=1"
.endc
.end
