* Stand-in that settles from 30 % below with a 4 us time constant
.subckt bgr_0v6 vdd vref vss
bref vref vss v = time < 10u ? 0.5 * v(vdd) : 0.6 * (1 - 0.3 * exp(-(time - 10u) / 4u))
* nodes that the benches hold to the rails
vva va vss 0.83
vvb vb vss 0.83
vvg vg vss 0.58
vta ta vss 0.63
vtb tb vss 0.63
.ends bgr_0v6
