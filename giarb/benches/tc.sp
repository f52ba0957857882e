bgr_0v6 temperature coefficient
xdut vdd vref 0 bgr_0v6
vdd supply 0 {vdd}
* Supply ramp of 1 us for optran, which drops 0.1 uV at the block's current
rramp supply vdd 10m
cramp vdd 0 100u

.control
* Compare with lt, gt and eq, because > and < redirect output in a control block
let temp_low = @TEMP_LOW@
let temp_high = @TEMP_HIGH@
let step = 15
let count = ceil((temp_high - temp_low) / step) + 1
let vrefs = vector(count)
let index = 0

* Set the rails from the run's own supply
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
let lowest = 0
let highest = 0
let volts = 0
let last = 0
let point = 0
let idd_ua = 0
let taps = 0

* Find each point by optran with the supply rising through rramp and cramp,
* then a short transient from it. ngspice 45 leaves voltage sources at full
* value under optran's own ramp argument and ramps only current sources, on
* a raised cosine that is not held at its end, so the ramp is built here.
optran 0 0 0 0.2u 50u 0
save vref xdut.va xdut.vb xdut.vg xdut.ta xdut.tb vdd#branch
repeat $&count
  let celsius = temp_low + step * index
  if celsius gt temp_high
    let celsius = temp_high
  end
  option temp = $&celsius

  * Hold every node to the rails over the whole run, and find a point
  * outside them once more in finer steps with a faster ramp
  let tries = 0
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
      echo "tc: $culprit reaches $&volts V at $&celsius C, outside the rails, so the point is found again in 0.1 us steps with a 0.5 us ramp"
      destroy $curplot
      optran 0 0 0 0.1u 50u 0
      alter cramp = 50u
    else
      echo "Error: $culprit reaches $&volts V at $&celsius C, outside -0.1 V to VDD + 0.1 V with VDD at $&run_vdd V"
      quit 1
    end
  end

  * Read the point
  let last = length(time) - 1
  let point = v(vref)[last]
  let idd_ua = -i(vdd)[last] * 1e6
  let taps = abs(v(xdut.ta)[last] - v(xdut.tb)[last])
  let vrefs[index] = point
  destroy $curplot
  echo "tc: VREF is $&point V at $&celsius C"

  * Void the run if the block has not started. signoff voids a run on an
  * Error line in the log, and the exit status of 1 says so as well.
  if idd_ua lt idd_dead
    echo "Error: the block draws $&idd_ua uA at $&celsius C, under the $&idd_dead uA of a dead block, so it has not started"
    quit 1
  end
  if taps gt taps_apart
    echo "Error: the taps are $&taps V apart at $&celsius C, over $&taps_apart V, so the amplifier does not hold them and the block has not started"
    quit 1
  end

  * Go back to the first steps and ramp
  if tries eq 2
    optran 0 0 0 0.2u 50u 0
    alter cramp = 100u
  end
  let index = index + 1
end

* Take the box figure
let vref_min = vecmin(vrefs)
let vref_max = vecmax(vrefs)
let tc_ppm = (vref_max - vref_min) / (mean(vrefs) * (temp_high - temp_low)) * 1e6
print tc_ppm vref_min vref_max
.endc

.end
