* Stand-in with a VREF slope of 5 mV/V and 10 uV/C
.subckt bgr_0v6 vdd vref vss
bref vref vss v = 0.6 + 5m * (v(vdd) - 1.2) + 10u * (temper - 27)
.ends bgr_0v6
