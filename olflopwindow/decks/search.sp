* passfail search: relaxed run, coarse steps inward and bisection at the coarse time step, then the
* bracket is found again and bisected to under {{resolution}} ps at the fine time step. The fine runs
* start in the middle of the coarse bracket and step {{fine_probe}} ps away from it towards the boundary
* until the result turns, with {{fine_even_steps}} steps of that size and doubling steps after them; a
* boundary within {{fine_probe}} ps of the middle takes two fine runs.
* Where the three neighbours (clock - 1, data - 1, both - 1) were searched earlier in this deck, their
* values predict this one (a + b - c), and a bracket of +-{{predict_margin}} ps around the prediction,
* confirmed by a capture at its top and a failure at its bottom, replaces the coarse steps; when either
* confirmation fails, coarse steps go on outward from the run that failed it. The confirmation runs at
* the coarse step, because a fine run costs about five coarse ones and the coarse bisection narrows
* the bracket for the fine finish. A repeated search moves its given starting offsets (relaxed run,
* bracket, prediction) by shift, and every later offset follows from the runs.
{{setup}}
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
let nout = 0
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
  let ts = {{coarse_tstep}}
  * a bracket given at the fine step is confirmed at its top and bottom there, stepping outward from
  * either end that does not hold, with no relaxed run and no coarse runs
  if phase eq 0 and bracket
    if s_bracket_fine[j] gt 0
      let phase = 3
      let cur = s_top[j] + shift
      let hi = s_bottom[j] + shift + {{fine_margin}}
      let step = {{fine_margin}}
      let nout = 0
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
    let ts = {{fine_tstep}}
  end
  if phase eq 8
    let ts = {{fine_tstep}}
  end
  if phase eq 5
    let x = (lofine + hifine)/2
  end
  let x = x + nudge
{{run}}
  let nrun = nrun + 1
  if valid eq 0
    if retry eq 0
      let retry = 1
      let nudge = {{nudge}}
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
      if lofine - hifine lt {{resolution}}
        let finished = 1
      end
    end

    * fine steps down until a run fails
    if phase eq 4
      if cap eq 1
        let lofine = x
        let nout = nout + 1
        if nout ge {{fine_even_steps}}
          let step = 2*step
        end
        let cur = x - step
      else
        let hifine = x
        let phase = 5
        if lofine - hifine lt {{resolution}}
          let finished = 1
        end
      end
    end

    * fine steps up until a run captures
    if phase eq 3
      if cap eq 1
        let lofine = x
        let cur = hi - {{fine_margin}}
        let step = {{fine_margin}}
        let nout = 0
        let phase = 4
        if havehi
          let phase = 5
        end
      else
        let hifine = x
        let havehi = 1
        let nout = nout + 1
        if nout ge {{fine_even_steps}}
          let step = 2*step
        end
        let cur = x + step
      end
      if phase eq 5
        if lofine - hifine lt {{resolution}}
          let finished = 1
        end
      end
    end

    * first fine run, in the middle of the coarse bracket: step down from it if it captures, else up
    if phase eq 8
      let step = {{fine_probe}}
      let nout = 0
      if cap eq 1
        let lofine = x
        let cur = x - step
        let phase = 4
      else
        let hifine = x
        let havehi = 1
        let cur = x + step
        let phase = 3
      end
    end

    * coarse bisection
    if phase eq 2
      if cap eq 1
        let lo = x
      else
        let hi = x
      end
      if lo - hi lt {{coarse_resolution}}
        let coarse = 1
        let phase = 8
        let havehi = 0
        let cur = (lo + hi)/2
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
        let step = {{seeded_step}}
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
        let cur = pred - {{predict_margin}}
        let phase = 7
      else
        let fellback = 1
        let hi = x
        let phase = 1
        let step = {{seeded_step}}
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
        let step = {{coarse_step}}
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
          let step = {{seeded_step}}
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
          if pred + {{predict_margin}} lt x
            let predicted = 1
            let phase = 6
            let cur = pred + {{predict_margin}}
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
  if nrun ge {{max_runs}}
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
