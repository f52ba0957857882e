Loop gain of the auxiliary loop of bgr_0v6 at sg by Tian's probe
vdd supply 0 {vdd}
* Supply ramp of 1 us for optran, which drops 0.1 uV at the block's current
rramp supply vdd 10m
cramp vdd 0 100u
xdut vdd vref 0 bgr_0v6
cl vref 0 {cload}

.control
* Find the operating point by a 100 us transient from power-on, through the
* start-up, with the supply rising through rramp and cramp. Newton, gmin and
* source stepping can settle at hundreds of volts on a kit resistor node,
* where the voltage coefficient of res_xhigh_po makes its body resistance
* negative. ngspice 45 leaves voltage sources at full value under optran's
* own ramp argument, so the ramp is built here. The analysis below
* linearises at the last step of optran, and with the load on vref the
* block needs about 100 us to come within tens of microvolts of its settled
* point at ff_hot_low.
optran 0 0 0 0.1u 100u 0

* Hold every node of that point to the rails, and find a point outside them
* once more in finer steps with a faster ramp. Each analysis finds the point
* again from power-on, so op sees the point that ac linearises at. Compare
* with lt, gt and eq, because > and < redirect output in a control block.
let run_vdd = @vdd[dc]
let rail_low = -0.1
let rail_high = run_vdd + 0.1
let tries = 0
let outside = 0
let here = 0
let volts = 0
while tries lt 2
  op
  let tries = tries + 1
  let outside = 0
  foreach node vref xdut.va xdut.vb xdut.vg xdut.ta xdut.tb
    * Mark the node unread, because a let that fails leaves its vector as it was
    let here = 1e30
    let here = v($node)
    if here eq 1e30
      echo "Error: the run has no node $node to hold to the rails"
      quit 1
    end
    if outside eq 0
      if here lt rail_low
        let outside = 1
        let volts = here
        set culprit = $node
      end
      if here gt rail_high
        let outside = 1
        let volts = here
        set culprit = $node
      end
    end
  end
  if outside eq 0
    break
  end
  if tries eq 1
    echo "stb_aux: $culprit is at $&volts V, outside the rails, so the point is found again in 0.05 us steps with a 0.5 us ramp"
    destroy $curplot
    optran 0 0 0 0.05u 100u 0
    alter cramp = 50u
  else
    echo "Error: $culprit is at $&volts V, outside -0.1 V to VDD + 0.1 V with VDD at $&run_vdd V"
    quit 1
  end
end
destroy $curplot

* Inject a voltage, then a current
alter @v.xdut.vi[acmag]=1
alter @i.xdut.ii[acmag]=0
ac dec 50 1 1e9
let v1 = v(xdut.sg)
let i1 = i(v.xdut.vi)
alter @v.xdut.vi[acmag]=0
alter @i.xdut.ii[acmag]=1
ac dec 50 1 1e9
let v2 = v(xdut.sg)
let i2 = i(v.xdut.vi)

* Combine both runs into the loop gain
let t = -1/(1 - 1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))
let gain_db = db(t)
let phase_deg = cph(t)*180/pi
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain_db phase_deg

* Read the output at the end of a short run from that point, because the op
* that optran leaves still carries the capacitor currents of its last step.
* Keep the run, so that a loop that still swings cannot pass as settled.
tran 0.2u 40u
let vref = v(vref)[length(v(vref))-1]
print vref
wrdata settle.txt v(vref)
.endc

.end
