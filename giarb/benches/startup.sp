bgr_0v6 start-up
xdut vdd vref 0 bgr_0v6
vdd vdd 0 pwl(0 0 10u {vdd})
cl vref 0 {cload}

.control
* Start every node at 0 V and leave optran out, so that the block must start itself
save vref
tran 0.2u 200u 0 0.2u uic

* Find the last sample outside the 1 % band
let last = length(time) - 1
let vref_end = v(vref)[last]
let excess = abs(v(vref) - vref_end) - 0.01 * abs(vref_end)
let outside = vecmax((excess gt 0) * vector(length(time)))

* Place the exit between that sample and the next
let leave = 0
if excess[outside] gt 0
  let step = time[outside + 1] - time[outside]
  let leave = time[outside] + step * excess[outside] / (excess[outside] - excess[outside + 1])
end
let settle_us = (leave - 10u) * 1e6
if settle_us lt 0
  let settle_us = 0
end
print vref_end settle_us
.endc

.end
