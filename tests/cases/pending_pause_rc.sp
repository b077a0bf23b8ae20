* an RC deck whose stop is met at the last point of its first transient, so the pause stays pending
v1 a 0 pwl(0 0 2n 1)
r1 a 0 1k
.control
stop when v(a) > 0.99999
tran 10p 2n
delete all
{{prelude}}
let nreset = length(time)
echo "RESET $&nreset"
tran 10p 2n
let n = length(time)
echo "POINTS $&n"
.endc
.end
