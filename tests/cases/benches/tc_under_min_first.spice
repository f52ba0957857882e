* Stand-in with its VREF dip at 0 C and its high end at 125 C
.subckt bgr_0v6 vdd vref vss
bref vref vss v = 0.6 + 3.81e-7 * temper * temper
.ends bgr_0v6
