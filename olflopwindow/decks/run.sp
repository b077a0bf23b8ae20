* stimulus for offset x: in a setup run D moves once, at t1 with the data slew; in a hold run it moves
* away from the primed level at t1, fast and a pulse width before tp, and back at t2, the measured edge
* with the data slew
let d2 = d1
let er = dr
if kind eq 0
  let tc = tp + x + dr/2
  if tc lt tp + cr/2
    let tc = tp + cr/2
  end
  let t1 = tc - x
  let stop = tc + cr/2 + settle
  if stop lt t1 + dr/2 + 200
    let stop = t1 + dr/2 + 200
  end
  let t2 = stop + dr + 1000
else
  let d2 = d0
  let er = {{early_ramp}}
  let t1 = tearly + er/2
  let tc = tp + cr/2
  if tc lt tp + dr/2 - x
    let tc = tp + dr/2 - x
  end
  let t2 = tc + x
  let stop = tc + cr/2 + settle
  if stop lt t2 + dr/2 + 200
    let stop = t2 + dr/2 + 200
  end
end
* The run ends off the whole picosecond. Steps from the pause at a whole picosecond keep to whole
* picoseconds, and a last step of a few 1e-24 s while Q was still switching stopped ngspice with
* "Timestep too small" (DF-QR at 0.024/0.173 ns at underhood, at its passfail boundary).
let stop = floor(stop) + 1.37
let stops = stop*1e-12
let tw = (tc - cr/2)*1e-12
let tq = (tc - cr/2 - {{quiet_window}})*1e-12
let tsteps = ts*1e-12
let tpause = (tp - {{fine_from}})*1e-12
let te0 = (tearly - {{fine_from}})*1e-12

* one transient
destroy all
let tend = -1
let tcq = 0
let es = -1
let xm = -1e9
let qpre = -1
let qend = -1
let ncross = -1
let qmove = -1
let exc = -1
let cap = 0
let valid = 0
echo "BEGIN $&runs"
let crs = cr*1e-12
let drs = dr*1e-12
let ers = er*1e-12
let a0 = d0*vdd
let a1 = (d1 - d0)*vdd
let a2 = (d2 - d1)*vdd
let tdc = (tc - cr/2)*1e-12
let td1 = (t1 - er/2)*1e-12
let td2 = (t2 - dr/2)*1e-12
alter @vd0[dc] = a0
alter @vedge[pwl] = [ 0 0 $&crs $&vdd ]
alter @vedge[td] = tdc
alter @vd1[pwl] = [ 0 0 $&ers $&a1 ]
alter @vd1[td] = td1
alter @vd2[pwl] = [ 0 0 $&drs $&a2 ]
alter @vd2[td] = td2

* The priming pulse and the quiet time run at the step that ngspice's error control picks, up to
* a fiftieth of the run, and the maximum step holds from {{fine_from}} ps before tp until Q is within
* 2% of the new rail, when only the settling is left. In a hold run it holds from {{fine_from}} ps before
* the early D edge on, through that edge's whole settling. Ending that stretch a third of a t_CQ after
* the edge, and leaving the rest to error control, moved hold values of dfxtp_1 at cabin by up to
* 0.12 ps. ngspice takes the step limit afresh each time a paused
* transient resumes. With no reset between runs the circuit's time is still that of the last run, and
* a stop set in the past sets no breakpoint, so a 1 ps transient brings it back first. When the last
* run's stop on Q was met at its very last point, ngspice keeps the pause pending and the next
* transient stops at once; this short one takes that pause, and resume finishes it. Its own step limit
* of 1 ps keeps it to a few points, where ngspice's default of a fiftieth of the span gave about 50.
tran 1p 1p 0 1p
resume
set nostepsizelimit
if kind eq 1
  stop when time > $&te0
else
  stop when time > $&tpause
end
tran $&tsteps $&stops
delete all
unset nostepsizelimit
let vsettle = vdd*(0.02 + 0.96*d1)
if d1 eq 1
  stop when v(q) > $&vsettle
else
  stop when v(q) < $&vsettle
end
resume
delete all
if time[length(time)-1] lt stops - 1e-15
  set nostepsizelimit
  resume
  unset nostepsizelimit
end
let tend = time[length(time)-1]*1e12

* capture and measures
if tend ge stop - 0.01
  let nq = length(time)
  let nm1 = nq - 1
  let nm2 = nq - 2
  let qv = v(q)/vdd
  let qend = qv[nm1]
  meas tran qat find v(q) at=$&tw
  let qpre = qat/vdd
  meas tran qlow min v(q) from=$&tq to=$&tw
  meas tran qhigh max v(q) from=$&tq to=$&tw
  let qmove = (qhigh - qlow)/vdd
  let above = v(q) gt vdd/2
  let late = time gt tw
  let a1 = above[1,$&nm1]
  let a0 = above[0,$&nm2]
  let w1 = late[1,$&nm1]
  let ncross = floor(mean(abs(a1 - a0)*w1)*nm1 + 0.5)
  * differences straight from meas, which keeps about seven digits of an absolute time
  if kind eq 0
    meas tran xmeas trig v(d) val=$&vh cross=1 targ v(clk) val=$&vh rise=2
  else
    meas tran xmeas trig v(clk) val=$&vh rise=2 targ v(d) val=$&vh cross=2
  end
  let xm = xmeas*1e12
  if ncross ge 1
    meas tran tcqm trig v(clk) val=$&vh rise=2 targ v(q) val=$&vh td=$&tw cross=1
    let tcq = tcqm*1e12
    * excursion back toward the old rail, once Q came within 2% of the new one
    if abs(qend - d1) lt 0.02
      let vnear = vdd*(0.02 + 0.96*d1)
      meas tran tnear when v(q)=$&vnear cross=1 td=$&tw
      let tail = time ge tnear
      if d1 eq 1
        let exc = 0.98 - vecmin(qv + 2*(1 - tail))
      else
        let exc = vecmax(qv - 2*(1 - tail)) - 0.02
      end
      if exc lt 0
        let exc = 0
      end
    end
  end
  * The largest step from one run step before a hold run's early D edge to tpause must keep to the
  * run's own maximum step, so a plan that leaves that edge or its settling to error control voids the
  * run. The first step after the pause at te0 still takes the error-controlled size (15 ps at cabin),
  * so it is not counted.
  let es = 0
  if kind eq 1
    let t0s = time[0,$&nm2]
    let span = time[1,$&nm1] - t0s
    let tg = (tearly - ts)*1e-12
    let early = (t0s ge tg)*(t0s lt tpause)
    let es = vecmax(span*early)*1e12
  end
  if abs(xm - x) lt 0.005 and abs(qpre - d0) lt 0.1 and qmove lt {{quiet_move}} and es le ts*1.001
    let valid = 1
  end
  if valid eq 1 and ncross eq 1 and abs(qend - d1) lt 0.1
    let cap = 1
  end
end
* offset and t_CQ as whole and fractional picoseconds, because echo keeps six digits
let x_w = floor(x)
let x_p = x - x_w
let tcq_w = floor(tcq)
let tcq_p = tcq - tcq_w
echo "RUN $&runs $&j x_w=$&x_w x_p=$&x_p ts=$&ts xm=$&xm stop=$&stop tend=$&tend qpre=$&qpre qmove=$&qmove qend=$&qend ncross=$&ncross tcq_w=$&tcq_w tcq_p=$&tcq_p es=$&es exc=$&exc valid=$&valid cap=$&cap"
let runs = runs + 1
