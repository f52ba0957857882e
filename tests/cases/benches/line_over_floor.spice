* Stand-in whose VREF falls just over the start floor at the lowest supply
.subckt bgr_0v6 vdd vref vss
bref vref vss v = v(vdd) < 1.09 ? 0.5701 : 0.6
* supply current and nodes of a running block
iload vdd vss dc 5u
vva va vss 0.83
vvb vb vss 0.83
vvg vg vss 0.58
vta ta vss 0.63
vtb tb vss 0.63
.ends bgr_0v6
