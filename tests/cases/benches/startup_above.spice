* Stand-in that settles from 20 % above with a 5 us time constant
.subckt bgr_0v6 vdd vref vss
bref vref vss v = time < 10u ? 0.5 * v(vdd) : 0.6 * (1 + 0.2 * exp(-(time - 10u) / 5u))
.ends bgr_0v6
