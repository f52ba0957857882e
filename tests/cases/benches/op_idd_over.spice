* Stand-in that draws just over the supply current bound
.subckt bgr_0v6 vdd vref vss
bref vref vss v = 0.6
iload vdd vss dc 10.01u
.ends bgr_0v6
