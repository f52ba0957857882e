Loop gain of bgr_0v6 at vg by Tian's probe
vdd vdd 0 {vdd}
xdut vdd vref 0 bgr_0v6
cl vref 0 {cload}

.control
* Find the operating point by a 50 us transient from power-on, through the
* start-up. Newton, gmin and source stepping can settle at hundreds of volts
* on a kit resistor node, where the voltage coefficient of res_xhigh_po makes
* its body resistance negative. The analysis below linearises at the last
* step of optran. The block is not quite settled there at ff_hot_low with its
* load on vref, but the margin moved by under 0.003 deg against 100 us.
optran 0 0 0 0.1u 50u 0

* Inject a voltage, then a current
alter @v.xdut.vi[acmag]=1
alter @i.xdut.ii[acmag]=0
ac dec 50 1 1e9
let v1 = v(xdut.vg)
let i1 = i(v.xdut.vi)
alter @v.xdut.vi[acmag]=0
alter @i.xdut.ii[acmag]=1
ac dec 50 1 1e9
let v2 = v(xdut.vg)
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
