* Stand-in that sits just under a tenth of the start floor
.subckt bgr_0v6 vdd vref vss
bref vref vss v = 0.0569
iload vdd vss dc 0.1u
* nodes that the benches hold to the rails
vva va vss 0.83
vvb vb vss 0.83
vvg vg vss 0.58
vta ta vss 0.63
vtb tb vss 0.63
.ends bgr_0v6
