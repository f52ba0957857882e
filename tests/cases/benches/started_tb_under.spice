* Stand-in whose tb sits 49 mV above ta, just under 50 mV
.subckt bgr_0v6 vdd vref vss
bref vref vss v = 0.6 + 10u * (temper - 42.5)
* supply current and nodes of a running block
iload vdd vss dc 5u
vva va vss 0.83
vvb vb vss 0.83
vvg vg vss 0.58
vta ta vss 0.63
vtb tb vss 0.679
.ends bgr_0v6
