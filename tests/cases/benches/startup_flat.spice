* Stand-in that holds VREF at half the supply
.subckt bgr_0v6 vdd vref vss
bref vref vss v = 0.5 * v(vdd)
.ends bgr_0v6
