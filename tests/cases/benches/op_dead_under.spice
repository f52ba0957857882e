* Stand-in that sits just under a tenth of the start floor
.subckt bgr_0v6 vdd vref vss
bref vref vss v = 0.0569
iload vdd vss dc 0.1u
.ends bgr_0v6
