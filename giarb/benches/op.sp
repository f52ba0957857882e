bgr_0v6 operating point
xdut vdd vref 0 bgr_0v6
vdd supply 0 {vdd}
* Supply ramp of 1 us for optran, which drops 0.1 uV at the block's current
rramp supply vdd 10m
cramp vdd 0 100u

.control
* Compare with lt, gt, eq, ge and not, because > and < redirect output in a control block
let run_vdd = @vdd[dc]
let rail_low = -0.1
let rail_high = run_vdd + 0.1

* Declare the working vectors here, because a vector first made while a
* run's plot is current goes when that plot is destroyed
let tries = 0
let outside = 0
let lowest = 0
let highest = 0
let volts = 0

* Find the operating point by a 50 us transient from power-on, with the
* supply rising through rramp and cramp. Newton, gmin and source stepping
* can land on a false solution at hundreds of volts on a kit resistor node,
* where the body resistance of res_xhigh_po turns negative. ngspice 45
* leaves voltage sources at full value under optran's own ramp argument and
* ramps only current sources, on a raised cosine that is not held at its
* end, so the ramp is built here. The op that optran leaves still carries
* the capacitor currents of its last step in i(vdd), so the figures are read
* at the end of a 10 us transient started from it.
optran 0 0 0 0.2u 50u 0
save vref xdut.va xdut.vb xdut.vg xdut.ta xdut.tb vdd#branch

* Hold every node to the rails over the whole run, and find a point outside
* them once more in finer steps with a faster ramp
while tries lt 2
  tran 0.2u 10u
  let tries = tries + 1
  let outside = 0
  foreach node vref xdut.va xdut.vb xdut.vg xdut.ta xdut.tb
    * Mark the node unread, because a let that fails leaves its vector as it was
    let lowest = 1e30
    let lowest = vecmin(v($node))
    let highest = vecmax(v($node))
    if lowest eq 1e30
      echo "Error: the run has no node $node to hold to the rails"
      quit 1
    end
    if outside eq 0
      if lowest lt rail_low
        let outside = 1
        let volts = lowest
        set culprit = $node
      end
      if highest gt rail_high
        let outside = 1
        let volts = highest
        set culprit = $node
      end
    end
  end
  if outside eq 0
    break
  end
  if tries eq 1
    echo "op: $culprit reaches $&volts V, outside the rails, so the point is found again in 0.1 us steps with a 0.5 us ramp"
    destroy $curplot
    optran 0 0 0 0.1u 50u 0
    alter cramp = 50u
  else
    echo "Error: $culprit reaches $&volts V, outside -0.1 V to VDD + 0.1 V with VDD at $&run_vdd V"
    quit 1
  end
end

* Read the last point
let last = length(time) - 1
let idd_ua = -i(vdd)[last] * 1e6
let vref = v(vref)[last]

* Void the run at the zero-current state, where VREF sits within millivolts
* of ground and the supply current would pass its row. A mismatch sample may
* lie under the start floor itself, so the bound is a tenth of it.
let vref_dead = @START_FLOOR@ / 10
if not (vref ge vref_dead)
  echo "Error: VREF is $&vref V, under a tenth of the start floor, so the block has not started"
  quit 1
end
print vref idd_ua
.endc

.end
