* Stand-in with its VREF peak at 0 C and its low end at 125 C
.subckt bgr_0v6 vdd vref vss
bref vref vss v = 0.6 - 3.79e-7 * temper * temper
.ends bgr_0v6
