* olflopwindow {{title}}
.lib "{{models_lib}}" {{process}}
.include "{{netlist}}"
.temp {{temperature}}
.option klu

* clock ramp cr in ps, Q load cl in fF; edge A stores 1 and edge B stores 0
.param vdd={{vdd}} cr=16.6667 cl=1 ta=1300 tb=9000 tf=5000
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 100p 0 {100p+{{prime_ramp}}p} {vdd} 400p {vdd} {400p+{{prime_ramp}}p} 0
+ {(ta-cr/2)*1p} 0 {(ta+cr/2)*1p} {vdd} {tf*1p} {vdd} {tf*1p+{{prime_ramp}}p} 0
+ {(tb-cr/2)*1p} 0 {(tb+cr/2)*1p} {vdd})
vd d 0 pwl(0 0 600p 0 {600p+{{prime_ramp}}p} {vdd} {tf*1p+200p} {vdd} {tf*1p+200p+{{prime_ramp}}p} 0)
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
  let ta = 1300 + cr/2
  let tf = ta + cr/2 + window
  let tb = tf + 200 + {{prime_ramp}} + 500 + cr/2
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
  let nr = -1
  let nf = -1
  if tend ge stop - 0.01
    let v20 = 0.2*vdd
    let v50 = 0.5*vdd
    let v80 = 0.8*vdd
    let tas = (ta - cr/2)*1e-12
    let tbs = (tb - cr/2)*1e-12
    meas tran ca when v(clk)=$&v50 rise=2
    meas tran cb when v(clk)=$&v50 rise=3
    meas tran qr50 when v(q)=$&v50 rise=1 td=$&tas
    meas tran qr20 when v(q)=$&v20 rise=1 td=$&tas
    meas tran qr80 when v(q)=$&v80 rise=1 td=$&tas
    meas tran qf50 when v(q)=$&v50 fall=1 td=$&tbs
    meas tran qf80 when v(q)=$&v80 fall=1 td=$&tbs
    meas tran qf20 when v(q)=$&v20 fall=1 td=$&tbs
    let cell_rise = (qr50 - ca)*1e12
    let rise_transition = (qr80 - qr20)*1e12
    let cell_fall = (qf50 - cb)*1e12
    let fall_transition = (qf20 - qf80)*1e12
    let valid = 1
    echo "RUN $&runs $&j cr=$&cr cl=$&cl cell_rise=$&cell_rise rise_transition=$&rise_transition cell_fall=$&cell_fall fall_transition=$&fall_transition tend=$&tend valid=$&valid"
  else
    echo "RUN $&runs $&j cr=$&cr cl=$&cl tend=$&tend valid=0"
  end
  let runs = runs + 1
  let j = j + 1
end
echo "DECK done runs=$&runs"
.endc
.end
