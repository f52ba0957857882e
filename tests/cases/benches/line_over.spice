* Stand-in whose VREF spreads just over the line bound over the supply range
.subckt bgr_0v6 vdd vref vss
bref vref vss v = 0.6 + 8.4m * (v(vdd) - 1.2)
.ends bgr_0v6
