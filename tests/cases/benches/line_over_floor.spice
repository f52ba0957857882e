* Stand-in whose VREF falls just over the start floor at the lowest supply
.subckt bgr_0v6 vdd vref vss
bref vref vss v = v(vdd) < 1.09 ? 0.5701 : 0.6
.ends bgr_0v6
