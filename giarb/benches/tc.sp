bgr_0v6 temperature coefficient
xdut vdd vref 0 bgr_0v6
vdd vdd 0 {vdd}

.control
* Compare with lt, ge and not, because > and < redirect output in a control block
let temp_low = @TEMP_LOW@
let temp_high = @TEMP_HIGH@
let vref_floor = @START_FLOOR@
let step = 15
let count = ceil((temp_high - temp_low) / step) + 1
let vrefs = vector(count)
let index = 0

* Find each point as the op bench does, by the transient op and a short
* transient from it
optran 0 0 0 0.2u 50u 0
save vref
repeat $&count
  let celsius = temp_low + step * index
  if celsius gt temp_high
    let celsius = temp_high
  end
  option temp = $&celsius
  tran 0.2u 10u
  let vrefs[index] = v(vref)[length(time) - 1]
  destroy $curplot

  * Void the run on a point under the floor, where the block sits at its
  * zero-current state and the box figure would mean nothing. signoff voids a
  * run on an Error line in the log, and the exit status of 1 says so as well.
  let point = vrefs[index]
  echo "tc: VREF is $&point V at $&celsius C"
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
