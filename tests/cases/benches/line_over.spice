* Stand-in whose VREF spreads just over the line bound over the supply range
.subckt bgr_0v6 vdd vref vss
bref vref vss v = 0.6 + 8.4m * (v(vdd) - 1.2)
* supply current and nodes of a running block
iload vdd vss dc 5u
vva va vss 0.83
vvb vb vss 0.83
vvg vg vss 0.58
vta ta vss 0.63
vtb tb vss 0.63
.ends bgr_0v6
