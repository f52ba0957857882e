* Stand-in whose VREF sits just under -0.1 V
.subckt bgr_0v6 vdd vref vss
bref vref vss v = -0.101
* supply current and nodes of a running block
iload vdd vss dc 5u
vva va vss 0.83
vvb vb vss 0.83
vvg vg vss 0.58
vta ta vss 0.63
vtb tb vss 0.63
.ends bgr_0v6
