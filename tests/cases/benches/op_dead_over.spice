* Stand-in that sits just over a tenth of the start floor
.subckt bgr_0v6 vdd vref vss
bref vref vss v = 0.0571
iload vdd vss dc 0.1u
.ends bgr_0v6
