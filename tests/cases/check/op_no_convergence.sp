op that cannot converge
* A node whose current balance has no real root, 1 + v + v^2 = 0
b1 a 0 i=1 + v(a)*v(a)
r1 a 0 1
c1 a 0 1p
.control
optran 0 0 0 0.1u 300u 0
tran 0.2u 100u
let last = length(time) - 1
let idd = v(a)[last]
print idd
echo giarb: run complete
.endc
.end
