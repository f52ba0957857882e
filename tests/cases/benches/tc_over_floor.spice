* Stand-in whose VREF stays just over the start floor at 5 C
.subckt bgr_0v6 vdd vref vss
bref vref vss v = abs(temper - 5) < 1 ? 0.5701 : 0.6
.ends bgr_0v6
