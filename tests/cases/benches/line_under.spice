* Stand-in whose VREF spreads just under the line bound over the supply range
.subckt bgr_0v6 vdd vref vss
bref vref vss v = 0.6 + 8.3m * (v(vdd) - 1.2)
.ends bgr_0v6
