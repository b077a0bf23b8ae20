* olflopwindow sky130_fd_sc_hd__dfrtp_4 underhood extracted offgrid_search_retry 0
.include "../../models/ss_b6d57cef.spice"
.include "../../extracted/sky130_fd_sc_hd__dfrtp_4.spice"
.temp 125
.option klu

.param vdd=1.62

* The priming pulse stores d0; it and the quiet time after it scale with the netlist's relaxed t_CQ.
* The measured clock edge and the two D edges are sources of their own in series, placed by their
* td, which alter sets to double precision. alterparam needs a reset that re-reads the models, and
* that cost a quarter of a second a run.
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clkp 0 pwl(0 0 100p 0 116.666667p {vdd} 2496.66667p {vdd} 2513.33333p 0)
vedge clk clkp pwl(0 0 16.6667p {vdd}) td=7274p
vd0 dlow 0 0
vd1 dmid dlow pwl(0 0 16.6667p {vdd}) td=7274p
vd2 d dmid pwl(0 0 16.6667p 0) td=7274p
vreset_b reset_b 0 {1*vdd}
xdut clk d reset_b vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_4
cload q 0 5f

.control
set noaskquit
* passfail search: relaxed run, coarse steps inward and bisection at the coarse time step, then the
* bracket is confirmed again and bisected to under 0.1 ps at the fine time step.
* Where the three neighbours (clock - 1, data - 1, both - 1) were searched earlier in this deck, their
* values predict this one (a + b - c), and a bracket of +-1.55 ps around the prediction,
* confirmed by a capture at its top and a failure at its bottom, replaces the coarse steps; when either
* confirmation fails, coarse steps go on outward from the run that failed it. The confirmation runs at
* the coarse step, because a fine run costs about five coarse ones and the coarse bisection narrows
* the bracket for the fine finish. A repeated search moves its given starting offsets (relaxed run,
* bracket, prediction) by shift, and every later offset follows from the runs.
let runs = 0
let tp = 7274
let settle = 1590
let shift = 0.03
let vdd = 1.62
let vh = 0.81
let x = 0
let ts = 0
let cr = 0
let dr = 0
let d0 = 0
let d1 = 0
let d2 = 0
let kind = 0
let tc = 0
let t1 = 0
let t2 = 0
let stop = 0
let crs = 0
let drs = 0
let a0 = 0
let a1 = 0
let a2 = 0
let tdc = 0
let td1 = 0
let td2 = 0
let stops = 0
let tsteps = 0
let tpause = 0
let tw = 0
let tq = 0
let tend = 0
let tcq = 0
let xm = 0
let qpre = 0
let qmove = 0
let qend = 0
let ncross = 0
let exc = 0
let cap = 0
let valid = 0
let x_w = 0
let x_p = 0
let vsettle = 0
let bracket = 0
let nsearch = 1
let s_cr = vector(2)
let s_cr[0] = 40.825
let s_dr = vector(2)
let s_dr[0] = 288.675
let s_d0 = vector(2)
let s_d0[0] = 0
let s_kind = vector(2)
let s_kind[0] = 1
let s_case = vector(2)
let s_case[0] = 3
let prev = vector(4)
let prev[0] = -1e+09
let prev[1] = -1e+09
let prev[2] = -1e+09
let prev[3] = -1e+09
let s_top = vector(2)
let s_top[0] = -1e+09
let s_bottom = vector(2)
let s_bottom[0] = -1e+09
let s_bracket_fine = vector(2)
let s_bracket_fine[0] = 0
let s_pred = vector(2)
let s_pred[0] = -1e+09
let s_n1 = vector(2)
let s_n1[0] = -1
let s_n2 = vector(2)
let s_n2[0] = -1
let s_n3 = vector(2)
let s_n3[0] = -1
let s_seed = vector(2)
let s_seed[0] = -1
let res = vector(2)
let res[0] = -1e+09
let j = 0
let phase = 0
let retry = 0
let nudge = 0
let done = 0
let lo = 0
let hi = 0
let lofine = 0
let hifine = 0
let havehi = 0
let finished = 0
let dir = -1
let cur = 0
let step = 0
let nrun = 0
let seed = 0
let relax = 0
let xmin = 0
let pred = 0
let predicted = 0
let fellback = 0
let coarse = 0
let n1 = -1
let n2 = -1
let n3 = -1
while j lt nsearch
  let cr = s_cr[j]
  let dr = s_dr[j]
  let d0 = s_d0[j]
  let d1 = 1 - d0
  let kind = s_kind[j]
  let tcase = s_case[j]
  let relax = 500 + cr/2 + dr/2
  let xmin = -(500 + cr/2 + dr/2)
  let bracket = s_top[j] gt -1e8
  let ts = 5
  * a bracket given at the fine step is confirmed at its top and bottom there, stepping outward from
  * either end that does not hold, with no relaxed run and no coarse runs
  if phase eq 0 and bracket
    if s_bracket_fine[j] gt 0
      let phase = 3
      let cur = s_top[j] + shift
      let hi = s_bottom[j] + shift + 0.07
      let step = 0.07
      let havehi = 0
    end
  end
  if phase eq 0
    let x = relax + shift
    if bracket
      let x = s_top[j] + shift
    end
  end
  if phase eq 1
    let x = cur
  end
  if phase eq 2
    let x = (lo + hi)/2
  end
  if phase ge 3
    let x = cur
  end
  if phase ge 3 and phase le 5
    let ts = 1
  end
  if phase eq 5
    let x = (lofine + hifine)/2
  end
  let x = x + nudge
  * stimulus for offset x
  let d2 = d1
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
    let t1 = tp + dr/2
    let tc = tp + dr + 500 + cr/2
    if tc lt tp + 1.5*dr + 50 - x
      let tc = tp + 1.5*dr + 50 - x
    end
    let t2 = tc + x
    let stop = tc + cr/2 + settle
    if stop lt t2 + dr/2 + 200
      let stop = t2 + dr/2 + 200
    end
  end
  let stop = floor(stop) + 1
  let stops = stop*1e-12
  let tw = (tc - cr/2)*1e-12
  let tq = (tc - cr/2 - 100)*1e-12
  let tsteps = ts*1e-12
  let tpause = (tp - 150)*1e-12

  * one transient
  destroy all
  let tend = -1
  let tcq = 0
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
  let a0 = d0*vdd
  let a1 = (d1 - d0)*vdd
  let a2 = (d2 - d1)*vdd
  let tdc = (tc - cr/2)*1e-12
  let td1 = (t1 - dr/2)*1e-12
  let td2 = (t2 - dr/2)*1e-12
  alter @vd0[dc] = a0
  alter @vedge[pwl] = [ 0 0 $&crs $&vdd ]
  alter @vedge[td] = tdc
  alter @vd1[pwl] = [ 0 0 $&drs $&a1 ]
  alter @vd1[td] = td1
  alter @vd2[pwl] = [ 0 0 $&drs $&a2 ]
  alter @vd2[td] = td2

  * The priming pulse and the quiet time run at the step that ngspice's error control picks, up to
  * a fiftieth of the run, and the maximum step holds from 150 ps before tp until Q is within
  * 2% of the new rail, when only the settling is left. ngspice takes the step limit afresh each time a
  * paused transient resumes. With no reset between runs the circuit's time is still that of the last
  * run, and a stop set in the past sets no breakpoint, so a 1 ps transient brings it back first. When the
  * last run's stop on Q was met at its very last point, ngspice keeps the pause pending and the next
  * transient stops at once; this short one takes that pause, and resume finishes it.
  tran 1p 1p
  resume
  set nostepsizelimit
  stop when time > $&tpause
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
    if abs(xm - x) lt 0.005 and abs(qpre - d0) lt 0.1 and qmove lt 0.01
      let valid = 1
    end
    if valid eq 1 and ncross eq 1 and abs(qend - d1) lt 0.1
      let cap = 1
    end
  end
  let x_w = floor(x)
  let x_p = x - x_w
  echo "RUN $&runs $&j x_w=$&x_w x_p=$&x_p ts=$&ts xm=$&xm stop=$&stop tend=$&tend qpre=$&qpre qmove=$&qmove qend=$&qend ncross=$&ncross tcq=$&tcq exc=$&exc valid=$&valid cap=$&cap"
  let runs = runs + 1
  let nrun = nrun + 1
  if valid eq 0
    if retry eq 0
      let retry = 1
      let nudge = 0.03
    else
      echo "SEARCH $&j void"
      let done = 1
    end
  else
    let retry = 0
    let nudge = 0

    * fine bisection
    if phase eq 5
      if cap eq 1
        let lofine = x
      else
        let hifine = x
      end
      if lofine - hifine lt 0.1
        let finished = 1
      end
    end

    * fine confirmation below the coarse bracket: step down until a run fails
    if phase eq 4
      if cap eq 1
        let lofine = x
        let step = 2*step
        let cur = x - step
      else
        let hifine = x
        let phase = 5
        if lofine - hifine lt 0.1
          let finished = 1
        end
      end
    end

    * fine confirmation above the coarse bracket: step up until a run captures
    if phase eq 3
      if cap eq 1
        let lofine = x
        let cur = hi - 0.07
        let step = 0.07
        let phase = 4
        if havehi
          let phase = 5
        end
      else
        let hifine = x
        let havehi = 1
        let step = 2*step
        let cur = x + step
      end
      if phase eq 5
        if lofine - hifine lt 0.1
          let finished = 1
        end
      end
    end

    * coarse bisection
    if phase eq 2
      if cap eq 1
        let lo = x
      else
        let hi = x
      end
      if lo - hi lt 0.05
        let coarse = 1
        let phase = 3
        let havehi = 0
        let step = 0.07
        let cur = lo + step
      end
    end

    * coarse steps inward, or outward when the first step from a seed fails
    if phase eq 1
      if cap eq 1 and bracket
        echo "SEARCH $&j wide"
        let done = 1
      end
      if dir gt 0 and done eq 0
        if cap eq 1
          let lo = x
          let phase = 2
        else
          let hi = x
          let step = 2*step
          let cur = x + step
          if cur ge lo
            let phase = 2
          end
        end
      end
      if dir le 0 and done eq 0
        if cap eq 1
          let lo = x
          let dir = -1
          let step = 2*step
          let cur = x - step
          if cur lt xmin
            let cur = xmin
          end
          if x le xmin
            echo "SEARCH $&j nofail"
            let done = 1
          end
        else
          let hi = x
          let phase = 2
          if dir eq 0
            let dir = 1
            let step = 2*step
            let cur = x + step
            if cur lt lo
              let phase = 1
            end
          end
        end
      end
    end

    * predicted bracket: its bottom must fail, or coarse steps go on down from it
    if phase eq 7
      if cap eq 1
        let fellback = 1
        let lo = x
        let phase = 1
        let step = 8.0
        let cur = x - step
        let dir = -1
      else
        let hi = x
        let phase = 2
      end
    end

    * predicted bracket: its top must capture, or coarse steps go up from it towards the relaxed run
    if phase eq 6
      if cap eq 1
        let lo = x
        let cur = pred - 1.55
        let phase = 7
      else
        let fellback = 1
        let hi = x
        let phase = 1
        let step = 8.0
        let cur = x + step
        let dir = 1
        if cur ge lo
          let phase = 2
        end
      end
    end

    * relaxed run, or the top of a given bracket
    if phase eq 0
      if cap eq 1
        let lo = x
        let phase = 1
        let step = 50.0
        let cur = x - step
        let seed = prev[$&tcase]
        * on the first data slew, the point one clock slew lower seeds the search, not the row before
        let ns = s_seed[j]
        if ns ge 0
          if res[$&ns] gt -1e8
            let seed = res[$&ns]
          end
        end
        if bracket
          let cur = s_bottom[j] + shift
        end
        let dir = -1
        if seed gt xmin and bracket eq 0
          let step = 8.0
          let cur = seed + step
          let dir = 0
          if cur ge x
            let cur = x - step
            let dir = -1
          end
        end
        * a prediction given with the search, or one from all three neighbours, each finished earlier
        * in this deck
        let n1 = s_n1[j]
        let n2 = s_n2[j]
        let n3 = s_n3[j]
        let known = 0
        let given = 0
        if bracket eq 0 and s_pred[j] gt -1e8
          let given = 1
          let known = 1
          let pred = s_pred[j] + shift
        end
        if bracket eq 0 and given eq 0 and n1 ge 0 and n2 ge 0 and n3 ge 0
          let known = 1
          if res[$&n1] lt -1e8
            let known = 0
          end
          if res[$&n2] lt -1e8
            let known = 0
          end
          if res[$&n3] lt -1e8
            let known = 0
          end
          if known eq 1
            let pred = res[$&n1] + res[$&n2] - res[$&n3]
          end
        end
        if known eq 1
          if pred + 1.55 lt x
            let predicted = 1
            let phase = 6
            let cur = pred + 1.55
          end
        end
      else
        if bracket
          echo "SEARCH $&j narrow"
        else
          echo "SEARCH $&j norelax"
        end
        let done = 1
      end
    end
  end
  * both bounds as whole and fractional parts, because echo keeps six digits
  if finished eq 1
    let lo_w = floor(lofine)
    let hi_w = floor(hifine)
    let lo_p = lofine - lo_w
    let hi_p = hifine - hi_w
    if coarse eq 1
      let lo5_w = floor(lo)
      let hi5_w = floor(hi)
      let lo5_p = lo - lo5_w
      let hi5_p = hi - hi5_w
      echo "RESULT $&j lo_w=$&lo_w lo_p=$&lo_p hi_w=$&hi_w hi_p=$&hi_p lo5_w=$&lo5_w lo5_p=$&lo5_p hi5_w=$&hi5_w hi5_p=$&hi5_p nrun=$&nrun predicted=$&predicted fellback=$&fellback"
    else
      echo "RESULT $&j lo_w=$&lo_w lo_p=$&lo_p hi_w=$&hi_w hi_p=$&hi_p nrun=$&nrun predicted=$&predicted fellback=$&fellback"
    end
    let prev[$&tcase] = lofine
    let res[$&j] = lofine
    let done = 1
    let finished = 0
  end
  if nrun ge 48
    if done eq 0
      echo "SEARCH $&j limit"
      let done = 1
    end
  end
  if done eq 1
    let j = j + 1
    let phase = 0
    let retry = 0
    let nudge = 0
    let done = 0
    let nrun = 0
    let havehi = 0
    let dir = -1
    let predicted = 0
    let fellback = 0
    let coarse = 0
  end
end
echo "DECK done runs=$&runs"

.endc
.end
