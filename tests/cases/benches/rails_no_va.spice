* Stand-in without va
.subckt bgr_0v6 vdd vref vss
bref vref vss v = 0.6
* supply current and the other nodes of a running block
iload vdd vss dc 5u
vvb vb vss 0.83
vvg vg vss 0.58
vta ta vss 0.63
vtb tb vss 0.63
.ends bgr_0v6
