bgr_0v6 line regulation
xdut vdd vref 0 bgr_0v6
vdd vdd 0 {vdd}

.control
* Compare with lt, eq, ge and not, because > and < redirect output in a control block
let vdd_low = @VDD_LOW@
let vdd_high = @VDD_HIGH@
let count = 5
let run_vdd = @vdd[dc]
let vrefs = vector(count)
let at_run = 0
let found = 0
let index = 0

* Settle each supply as the op bench does
optran 0 0 0 0.2u 50u 0
save vref
repeat $&count
  let supply = vdd_low + (vdd_high - vdd_low) * index / (count - 1)
  alter vdd dc = supply
  tran 0.2u 10u
  let vrefs[index] = v(vref)[length(time) - 1]
  destroy $curplot
  if abs(supply - run_vdd) lt 1u
    let at_run = vrefs[index]
    let found = 1
  end
  let index = index + 1
end

* Run the supply of the corner on its own when the sweep misses it
if found eq 0
  alter vdd dc = run_vdd
  tran 0.2u 10u
  let at_run[0] = v(vref)[length(time) - 1]
  destroy $curplot
end

* Void the run on a supply where the block sits at its zero-current state
let lowest = vecmin(vrefs)
if not (lowest ge @START_FLOOR@)
  echo "Error: VREF is $&lowest V at one supply, under the start floor of @START_FLOOR@ V"
  quit 1
end

* Print the spread
let line_mv = (vecmax(vrefs) - vecmin(vrefs)) * 1e3
let vref = at_run
print line_mv vref
.endc

.end
