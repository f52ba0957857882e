* Stand-in with a known supply current
.subckt bgr_0v6 vdd vref vss
bref vref vss v = 0.6 + 20u * (temper - 27)
iload vdd vss dc 4.5u
rload vdd vss 1meg
.ends bgr_0v6
