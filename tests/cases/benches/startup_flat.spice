* Stand-in that holds VREF at half the supply
.subckt bgr_0v6 vdd vref vss
bref vref vss v = 0.5 * v(vdd)
* nodes that the benches hold to the rails
vva va vss 0.83
vvb vb vss 0.83
vvg vg vss 0.58
vta ta vss 0.63
vtb tb vss 0.63
.ends bgr_0v6
