bgr_0v6 temperature coefficient
xdut vdd vref 0 bgr_0v6
vdd vdd 0 {vdd}

.control
* Compare with lt, ge and not, because > and < redirect output in a control block
let temp_low = @TEMP_LOW@
let temp_high = @TEMP_HIGH@
let vref_floor = @START_FLOOR@
let count = ceil((temp_high - temp_low) / 5) + 1
let vrefs = vector(count)
let index = 0

* Find each point by the transient op, as the op bench does. VREF settles
* within it, so no further transient is needed for this figure.
optran 0 0 0 0.2u 200u 0
repeat $&count
  let celsius = temp_low + 5 * index
  if celsius gt temp_high
    let celsius = temp_high
  end
  option temp = $&celsius
  op
  let vrefs[index] = v(vref)
  destroy $curplot

  * Void the run on a point under the floor, where the block sits at its
  * zero-current state and the box figure would mean nothing. signoff voids a
  * run on an Error line in the log, and the exit status of 1 says so as well.
  let point = vrefs[index]
  if not (point ge vref_floor)
    echo "Error: VREF is $&point V at $&celsius C, under the start floor of $&vref_floor V"
    quit 1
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
