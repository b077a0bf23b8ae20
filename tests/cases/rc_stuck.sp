* olflopwindow test deck, resistor-capacitor step driving a comparator loop
.param rval=1k gain=0
vin in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out {rval}
c1 out 0 1p

* With gain raised, the loop flips z faster than any step the solver can take.
b1 x 0 v = v(out) > 0.5 ? 1 : 0
r2 x y 1
c2 y 0 1f
b2 z 0 i = gain*(v(y) - 0.5)*(v(z) > 0.5 ? 1 : -1)
r3 z 0 1e6

.control
set noaskquit
let runs = 0
let s_gain = vector(2)
let s_gain[0] = 0
let s_gain[1] = 1000
let stop = 20000
let stops = stop*1e-12
let j = 0
while j lt 2
  let gain = s_gain[j]
  let tend = -1
  let delay = 0
  let valid = 0
  destroy all
  echo "BEGIN $&runs"
  alterparam gain = $&gain
  reset
  tran 10p $&stops
  let tend = time[length(time)-1]*1e12
  if tend ge stop - 0.01
    meas tran t50 when v(out)=0.5 rise=1
    let delay = t50*1e12 - 1000.5
    let valid = 1
  end
  echo "RUN $&runs $&j gain=$&gain delay=$&delay tend=$&tend valid=$&valid"
  let runs = runs + 1
  let j = j + 1
end
echo "DECK done runs=$&runs"
.endc
.end
