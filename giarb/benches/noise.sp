bgr_0v6 output noise
xdut vdd vref 0 bgr_0v6
vdd supply 0 dc {vdd} ac 1
* Supply ramp of 1 us for optran, which drops 0.1 uV at the block's current
* and is kept out of the noise figure
rramp supply vdd 10m noisy=0
cramp vdd 0 100u
cl vref 0 {cload}

.control
* Compare with lt, gt and eq, because > and < redirect output in a control block
let run_vdd = @vdd[dc]
let rail_low = -0.1
let rail_high = run_vdd + 0.1

* Judge a start by the block's current and taps, never by VREF. A dead
* block draws leakage (0.2 uA at ff, 125 C and 1.32 V) against 5.3 uA
* running at ss_cold_low, and a pair in regulation holds its taps within
* its offset of about a millivolt.
let idd_dead = @IDD_MAX@ / 10
let taps_apart = 0.05

* Declare the working vectors here, because a vector first made while a
* run's plot is current goes when that plot is destroyed
let tries = 0
let outside = 0
let here = 0
let volts = 0
let idd_ua = 0
let taps = 0

* Find the operating point by a 100 us transient from power-on, through the
* start-up, with the supply rising through rramp and cramp. Newton, gmin and
* source stepping can settle at hundreds of volts on a kit resistor node,
* where the voltage coefficient of res_xhigh_po makes its body resistance
* negative. ngspice 45 leaves voltage sources at full value under optran's
* own ramp argument, so the ramp is built here. The analysis below
* linearises at the last step of optran, and with the load on vref the block
* needs about 100 us to come within tens of microvolts of its settled point
* at ff_hot_low.
optran 0 0 0 0.1u 100u 0

* Hold every node of that point to the rails, and find a point outside them
* once more in finer steps with a faster ramp. Each analysis finds the point
* again from power-on, so op sees the point that noise linearises at.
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
    echo "noise: $culprit is at $&volts V, outside the rails, so the point is found again in 0.05 us steps with a 0.5 us ramp"
    destroy $curplot
    optran 0 0 0 0.05u 100u 0
    alter cramp = 50u
  else
    echo "Error: $culprit is at $&volts V, outside -0.1 V to VDD + 0.1 V with VDD at $&run_vdd V"
    quit 1
  end
end

* Void the run if the block has not started
let idd_ua = -i(vdd) * 1e6
let taps = abs(v(xdut.ta) - v(xdut.tb))
destroy $curplot
if idd_ua lt idd_dead
  echo "Error: the block draws $&idd_ua uA, under the $&idd_dead uA of a dead block, so it has not started"
  quit 1
end
if taps gt taps_apart
  echo "Error: the taps are $&taps V apart, over $&taps_apart V, so the amplifier does not hold them and the block has not started"
  quit 1
end

* Integrate the output noise over the band
noise v(vref) vdd dec 50 10 100k
let vn_uvrms = noise2.onoise_total * 1e6
print vn_uvrms

* Read the output at the end of a short run from that point, because the op
* that optran leaves still carries the capacitor currents of its last step
tran 0.2u 10u
let vref = v(vref)[length(v(vref))-1]
print vref
.endc

.end
