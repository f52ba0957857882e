* Stand-in with its VREF dip at 0 C and its high end at 125 C
.subckt bgr_0v6 vdd vref vss
bref vref vss v = 0.6 + 3.81e-7 * temper * temper
* supply current and nodes of a running block
iload vdd vss dc 5u
vva va vss 0.83
vvb vb vss 0.83
vvg vg vss 0.58
vta ta vss 0.63
vtb tb vss 0.63
.ends bgr_0v6
