* olflopwindow {{title}}
.include "{{models}}"
.include "{{netlist}}"
.temp {{temperature}}
.option klu

.param vdd={{vdd}}

* The priming pulse stores d0; it and the quiet time after it scale with the netlist's relaxed t_CQ.
* The measured clock edge and the two D edges are sources of their own in series, placed by their
* td, which alter sets to double precision. alterparam needs a reset that re-reads the models, and
* that cost about 0.15 s of a run.
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clkp 0 pwl(0 0 {{prime_rise}}p 0 {{prime_high}}p {vdd} {{prime_fall}}p {vdd} {{prime_low}}p 0)
vedge clk clkp pwl(0 0 16.6667p {vdd}) td={{tedge}}p
vd0 dlow 0 0
vd1 dmid dlow pwl(0 0 16.6667p {vdd}) td={{tedge}}p
vd2 d dmid pwl(0 0 16.6667p 0) td={{tedge}}p
{{side_sources}}
xdut {{instance}}
cload q 0 {{qload}}

.control
set noaskquit
{{control}}
.endc
.end
