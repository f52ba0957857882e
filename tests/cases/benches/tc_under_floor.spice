* Stand-in whose VREF falls just under the start floor at 5 C
.subckt bgr_0v6 vdd vref vss
bref vref vss v = abs(temper - 5) < 1 ? 0.5699 : 0.6
.ends bgr_0v6
