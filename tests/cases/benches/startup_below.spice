* Stand-in that settles from 30 % below with a 4 us time constant
.subckt bgr_0v6 vdd vref vss
bref vref vss v = time < 10u ? 0.5 * v(vdd) : 0.6 * (1 - 0.3 * exp(-(time - 10u) / 4u))
.ends bgr_0v6
