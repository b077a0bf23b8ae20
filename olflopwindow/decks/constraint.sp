* olflopwindow {{title}}
.lib "{{models_lib}}" {{process}}
.include "{{netlist}}"
.temp {{temperature}}
.option klu

* times in ps, split into whole and fractional parts to keep sub-fs resolution through alterparam
.param vdd={{vdd}} cr=16.6667 dr=16.6667 d0=0 d1=1 d2=1
.param tci={{tci}} tcf=0 t1i={{t1i}} t1f=0 t2i={{t2i}} t2f=0

* the priming pulse stores d0; it and the quiet time after it scale with the netlist's relaxed t_CQ
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 {{prime_rise}}p 0 {{prime_high}}p {vdd} {{prime_fall}}p {vdd} {{prime_low}}p 0
+ {(tci+tcf-cr/2)*1p} 0 {(tci+tcf+cr/2)*1p} {vdd})
vd d 0 pwl(0 {d0*vdd} {(t1i+t1f-dr/2)*1p} {d0*vdd} {(t1i+t1f+dr/2)*1p} {d1*vdd}
+ {(t2i+t2f-dr/2)*1p} {d1*vdd} {(t2i+t2f+dr/2)*1p} {d2*vdd})
{{side_sources}}
xdut {{instance}}
cload q 0 {{qload}}

.control
set noaskquit
{{control}}
.endc
.end
