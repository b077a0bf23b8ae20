* olflopwindow {{title}}
.include "{{models}}"
.include "{{netlist}}"
.temp {{temperature}}
.option klu

* clock ramp cr in ps, Q load cl in fF; edge A stores 1 and edge B stores 0. D falls {{d_quiet}} ps
* (3 relaxed t_CQ) before edge B's ramp; 500 ps there moved cell_fall at underhood by 1.3 ps.
.param vdd={{vdd}} cr=16.6667 cl=1 ta={{ta}} tb={{tb}} tf={{tf}}
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 {{prime_rise}}p 0 {{prime_high}}p {vdd} {{prime_fall}}p {vdd} {{prime_low}}p 0
+ {(ta-cr/2)*1p} 0 {(ta+cr/2)*1p} {vdd} {tf*1p} {vdd} {tf*1p+{{prime_ramp}}p} 0
+ {(tb-cr/2)*1p} 0 {(tb+cr/2)*1p} {vdd})
vd d 0 pwl(0 0 {{d_rise}}p 0 {{d_high}}p {vdd} {tf*1p+200p} {vdd} {tf*1p+200p+{{prime_ramp}}p} 0)
{{side_sources}}
xdut {{instance}}
cload q 0 {cl*1f}

.control
set noaskquit
let runs = 0
let vdd = {{vdd}}
let window = {{window}}
{{setup}}
let j = 0
while j lt nlist
  let cr = s_cr[j]
  let cl = s_cl[j]
  let ta = {{tp}} + cr/2
  let tf = ta + cr/2 + window
  let tb = tf + 200 + {{prime_ramp}} + {{d_quiet}} + cr/2
  let stop = tb + cr/2 + window
  let stop = floor(stop) + 1
  let stops = stop*1e-12
  let tend = -1
  let valid = 0
  destroy all
  echo "BEGIN $&runs"
  alterparam cr = $&cr
  alterparam cl = $&cl
  alterparam ta = $&ta
  alterparam tb = $&tb
  alterparam tf = $&tf
  reset
  tran {{tstep}} $&stops
  let tend = time[length(time)-1]*1e12
  if tend ge stop - 0.01
    let v20 = 0.2*vdd
    let v50 = 0.5*vdd
    let v80 = 0.8*vdd
    let tas = (ta - cr/2)*1e-12
    let tbs = (tb - cr/2)*1e-12
    let taq = tas - {{quiet_window}}*1e-12
    let tbq = tbs - {{quiet_window}}*1e-12
    meas tran qalow min v(q) from=$&taq to=$&tas
    meas tran qahigh max v(q) from=$&taq to=$&tas
    meas tran qblow min v(q) from=$&tbq to=$&tbs
    meas tran qbhigh max v(q) from=$&tbq to=$&tbs
    let qmove = (qahigh - qalow)/vdd
    if (qbhigh - qblow)/vdd gt qmove
      let qmove = (qbhigh - qblow)/vdd
    end
    * differences straight from meas, which keeps about seven digits of an absolute time
    meas tran dra trig v(clk) val=$&v50 rise=2 targ v(q) val=$&v50 td=$&tas rise=1
    meas tran sra trig v(q) val=$&v20 td=$&tas rise=1 targ v(q) val=$&v80 td=$&tas rise=1
    meas tran dfb trig v(clk) val=$&v50 rise=3 targ v(q) val=$&v50 td=$&tbs fall=1
    meas tran sfb trig v(q) val=$&v80 td=$&tbs fall=1 targ v(q) val=$&v20 td=$&tbs fall=1
    let cell_rise = dra*1e12
    let rise_transition = sra*1e12
    let cell_fall = dfb*1e12
    let fall_transition = sfb*1e12
    if qmove lt {{quiet_move}}
      let valid = 1
    end
    echo "RUN $&runs $&j cr=$&cr cl=$&cl qmove=$&qmove cell_rise=$&cell_rise rise_transition=$&rise_transition cell_fall=$&cell_fall fall_transition=$&fall_transition tend=$&tend valid=$&valid"
  else
    echo "RUN $&runs $&j cr=$&cr cl=$&cl tend=$&tend valid=0"
  end
  let runs = runs + 1
  let j = j + 1
end
echo "DECK done runs=$&runs"
.endc
.end
