* passfail search: relaxed run, coarse steps inward, then bisection to under {{resolution}} ps
{{setup}}
let j = 0
let phase = 0
let retry = 0
let nudge = 0
let done = 0
let lo = 0
let hi = 0
let cur = 0
let step = 0
let nrun = 0
let seed = 0
let relax = 0
let xmin = 0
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
  if phase eq 0
    let x = relax
    if bracket
      let x = s_top[j]
    end
  end
  if phase eq 1
    let x = cur
  end
  if phase eq 2
    let x = (lo + hi)/2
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
    if phase eq 2
      if cap eq 1
        let lo = x
      else
        let hi = x
      end
      if lo - hi lt {{resolution}}
        echo "RESULT $&j lo=$&lo hi=$&hi nrun=$&nrun"
        let prev[$&tcase] = lo
        let done = 1
      end
    end
    if phase eq 1
      if cap eq 1 and bracket
        echo "SEARCH $&j wide"
        let done = 1
      end
      if cap eq 1 and done eq 0
        let lo = x
        let step = 2*step
        let cur = x - step
        if cur lt xmin
          let cur = xmin
        end
        if x le xmin
          echo "SEARCH $&j nofail"
          let done = 1
        end
      end
      if cap eq 0
        let hi = x
        let phase = 2
      end
    end
    if phase eq 0
      if cap eq 1
        let lo = x
        let phase = 1
        let step = {{coarse_step}}
        let cur = x - step
        let seed = prev[$&tcase]
        if bracket
          let cur = s_bottom[j]
        end
        if seed gt xmin and bracket eq 0
          let step = {{seeded_step}}
          let cur = seed + step
          if cur ge x
            let cur = x - step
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
  end
end
echo "DECK done runs=$&runs"
