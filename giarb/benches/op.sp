bgr_0v6 operating point
xdut vdd vref 0 bgr_0v6
vdd vdd 0 {vdd}

.control
* Find the operating point by a 300 us transient from power-on. Newton, gmin
* and source stepping can land on a false solution at hundreds of volts on a
* kit resistor node, where the body resistance of res_xhigh_po turns negative.
* The op that optran leaves still carries the capacitor currents of its last
* step in i(vdd), so the figures are read at the end of a short transient
* started from it.
optran 0 0 0 0.1u 300u 0
save vref vdd#branch
tran 0.2u 100u

* Read the last point
let last = length(time) - 1
let idd_ua = -i(vdd)[last] * 1e6
let vref = v(vref)[last]
print vref idd_ua
.endc

.end
