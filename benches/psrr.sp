bgr_0v6 supply rejection
xdut vdd vref 0 bgr_0v6
vdd vdd 0 dc {vdd} ac 1
cl vref 0 {cload}

.control
* Find the operating point by a 100 us transient from power-on, through the
* start-up. Newton, gmin and source stepping can settle at hundreds of volts
* on a kit resistor node, where the voltage coefficient of res_xhigh_po makes
* its body resistance negative. The analysis below linearises at the last
* step of optran, and with the load on vref the block needs about 100 us to
* come within tens of microvolts of its settled point at ff_hot_low.
optran 0 0 0 0.1u 100u 0

* Take the rejection at 100 Hz. Leave v(vref) unindexed, because ngspice
* treats a one-point vector as a scalar and refuses [0] on it.
ac lin 1 100 100
let psrr_db = -db(v(vref))
print psrr_db

* Read the output at the end of a short run from that point, because the op
* that optran leaves still carries the capacitor currents of its last step
tran 0.2u 10u
let vref = v(vref)[length(v(vref))-1]
print vref
.endc

.end
