bgr_0v6 operating point
xdut vdd vref 0 bgr_0v6
vdd vdd 0 {vdd}

.control
* Find the operating point by a 50 us transient from power-on. Newton, gmin
* and source stepping can land on a false solution at hundreds of volts on a
* kit resistor node, where the body resistance of res_xhigh_po turns negative.
* The op that optran leaves still carries the capacitor currents of its last
* step in i(vdd), so the figures are read at the end of a 10 us transient
* started from it.
optran 0 0 0 0.2u 50u 0
save vref vdd#branch
tran 0.2u 10u

* Read the last point
let last = length(time) - 1
let idd_ua = -i(vdd)[last] * 1e6
let vref = v(vref)[last]

* Void the run at the zero-current state, where VREF sits within millivolts
* of ground and the supply current would pass its row. A mismatch sample may
* lie under the start floor itself, so the bound is a tenth of it. Compare
* with ge and not, because > and < redirect output in a control block.
let vref_dead = @START_FLOOR@ / 10
if not (vref ge vref_dead)
  echo "Error: VREF is $&vref V, under a tenth of the start floor, so the block has not started"
  quit 1
end
print vref idd_ua
.endc

.end
