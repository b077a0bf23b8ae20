* olflopwindow {{title}}
.include "{{models}}"
.include "{{netlist}}"
.temp {{temperature}}
.option klu

* clock ramp cr in ps, load cl in fF on the measured output {{out}}, the others unloaded; edge A stores 1
* and edge B stores 0, so {{out}} {{a_dir}}s at A and {{b_dir}}s at B. D falls {{d_quiet}} ps (3 relaxed t_CQ)
* before edge B's ramp; 500 ps there moved cell_fall at underhood by 1.3 ps.
.param vdd={{vdd}} cr=16.6667 cl=1 ta={{ta}} tb={{tb}} tf={{tf}}
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 {{prime_rise}}p 0 {{prime_high}}p {vdd} {{prime_fall}}p {vdd} {{prime_low}}p 0
+ {(ta-cr/2)*1p} 0 {(ta+cr/2)*1p} {vdd} {tf*1p} {vdd} {tf*1p+{{prime_ramp}}p} 0
+ {(tb-cr/2)*1p} 0 {(tb+cr/2)*1p} {vdd})
vd d 0 pwl(0 0 {{d_rise}}p 0 {{d_high}}p {vdd} {tf*1p+200p} {vdd} {tf*1p+200p+{{prime_ramp}}p} 0)
{{side_sources}}
xdut {{instance}}
cload {{out}} 0 {cl*1f}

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
    meas tran qalow min v({{out}}) from=$&taq to=$&tas
    meas tran qahigh max v({{out}}) from=$&taq to=$&tas
    meas tran qblow min v({{out}}) from=$&tbq to=$&tbs
    meas tran qbhigh max v({{out}}) from=$&tbq to=$&tbs
    let qmove = (qahigh - qalow)/vdd
    if (qbhigh - qblow)/vdd gt qmove
      let qmove = (qbhigh - qblow)/vdd
    end
    * differences straight from meas, which keeps about seven digits of an absolute time
    meas tran dqr trig v(clk) val=$&v50 rise={{rise_edge}} targ v({{out}}) val=$&v50 td=$&{{rise_from}} rise=1
    meas tran sqr trig v({{out}}) val=$&v20 td=$&{{rise_from}} rise=1 targ v({{out}}) val=$&v80 td=$&{{rise_from}} rise=1
    meas tran dqf trig v(clk) val=$&v50 rise={{fall_edge}} targ v({{out}}) val=$&v50 td=$&{{fall_from}} fall=1
    meas tran sqf trig v({{out}}) val=$&v80 td=$&{{fall_from}} fall=1 targ v({{out}}) val=$&v20 td=$&{{fall_from}} fall=1
    let cell_rise = dqr*1e12
    let rise_transition = sqr*1e12
    let cell_fall = dqf*1e12
    let fall_transition = sqf*1e12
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
