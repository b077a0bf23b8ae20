* olflopwindow test deck, resistor-capacitor step, second run flags itself with valid=0
.param rval=1k
vin in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out {rval}
c1 out 0 1p

.control
set noaskquit
let runs = 0
let s_r = vector(2)
let s_r[0] = 1000
let s_r[1] = 2000
let stop = 20000
let stops = stop*1e-12
let j = 0
while j lt 2
  let r = s_r[j]
  let tend = -1
  let delay = 0
  let valid = 0
  destroy all
  echo "BEGIN $&runs"
  alterparam rval = $&r
  reset
  tran 10p $&stops
  let tend = time[length(time)-1]*1e12
  if tend ge stop - 0.01
    meas tran t50 when v(out)=0.5 rise=1
    let delay = t50*1e12 - 1000.5
    let valid = delay lt 1000
  end
  echo "RUN $&runs $&j r=$&r delay=$&delay tend=$&tend valid=$&valid"
  let runs = runs + 1
  let j = j + 1
end
echo "DECK done runs=$&runs"
.endc
.end
